Design review
=============

The plan was reviewed before design work against the specification, by readings that each hunted one kind of
failure and worked concrete cases by hand. The findings and their fixes are kept below with the test or run that
covers each. A finding whose part is not built yet names the part that will carry it, and is not yet covered.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The detector gain was taken at 1.5 ps of timing error, while the jitter budget leaves about 3.2 ps at the
       detector, so the tracking bandwidth fell below 2.5 MHz and a trim fixed in Hz spread it from 2 to 14 MHz.
     - serious
     - The jitter budget solves the timing error and the bandwidth together per corner, band and gear. The
       tracking step is about 0.1 LSB (26/256 in the loop filter) and the trim aims at a constant loop gain.
     - Not yet covered. The model bench will print the solved error and bandwidth at ratios 12, 16 and 18.
   * - R2
     - A nearest-band choice leaves up to 22 fine codes of error, beyond what acquisition pulls in, and the
       cycle-slipping loop gives alternating sign runs that a short balance window reads as lock.
     - serious
     - Band search ends on the nearer of the two bracketing bands, a frequency preset sets the fine code from
       one count, and lock also needs no cycle slip over the window.
     - Partly. The lock detector's no-slip condition is tested in the logic tests. Band search, preset and the
       90 MHz logic-bench case come with the next logic work.
   * - R3
     - The divider phase is arbitrary when the loop closes, so the loop hunts for about 7 us at 1 ps a cycle.
     - serious
     - The sequencer realigns the divider to a retimed reference edge, so at most one DCO period remains.
     - The divider bench prints the realignment error, and the transistor lock run closes the loop through it.
       The lock_time row over eight start phases comes with the model bench.
   * - R4
     - The transistor lock run was under-budgeted: about 470 devices at 1 ps cost 9.4 ms a step, so a full
       settling run took 80 to 95 minutes a corner.
     - serious
     - The whole transistor run at tt starts from preset codes with a small phase error and ends within
       30 minutes, with the bank drivers shared by the eight ring nodes and 480 devices at most. The slow and
       fast corners use the two-run form.
     - The loop bench logs its device count, CPU time and time points. The two-run form comes with the model.
   * - R5
     - 256 separate operating points took about 85 CPU minutes a corner, and 3% rms error on each fine step
       makes a perfect bank read 1.16.
     - serious
     - Staircase transients step the fine code every 8 or more periods, runs are split below 10^8
       device-steps, and the time step is chosen by a convergence check.
     - The ring bench, and the measurement test on equal steps with 20 fs of edge noise (at most 1.05).
   * - R6
     - CI as planned needed about 585 CPU minutes.
     - serious
     - A budget of 300 CPU minutes, with the model and loop benches fitting only what they need.
     - The wall time of a whole sign-off run on 8 cores, recorded in the README.
   * - R7
     - Equal capacitance steps give frequency steps that grow as f squared, so pooling bands reads 2.25.
     - moderate
     - The fine-step ratio is judged band by band, with 1.23 of the budget for curvature.
     - The ring bench, and the known-answer test on a synthetic f = k/(C0 + n dC) sweep.
   * - R8
     - Without a return path the spine end leads the reference pin by the spine delay.
     - serious
     - A return line copies the spine, and the reference passes through a second copy and a replica of the
       retime flop.
     - Not yet covered. The replica retime flop is built. The spine and both copies come with the spine work,
       with a planted fault that removes the reference copy.
   * - R9
     - The fine range could not hold lock over temperature and supply drift.
     - serious
     - In tracking, a code near a rail hops one band, and the ring header is held in saturation.
     - Not yet covered. Band hop and the temperature-ramp model run come with the next logic and model work.
   * - R10
     - The model detector resolved phase only to its time step.
     - serious
     - The oscillator integrates the divided phase, and the detector samples at reference edges, which are
       source breakpoints.
     - The behavioural loop bench run at two maximum time steps.

Cases from a second reading of the plan
---------------------------------------

A second reading of the plan and the specification worked four more cases by hand. Each that held for the
plan is kept here with its fix and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - The first cell's mod-out, once retimed, is high for one or two DCO periods. A detector that samples that
       level reads a feedback edge early by more than the pulse as late, so a loop that closes with the
       feedback early and the DCO fast drives the code the wrong way, towards the rail.
     - serious
     - The divider output is stretched to about half its own period (50 to 61% over ratios 12 to 18), with its
       rising edge still timed by the count. The model's detector samples the same window.
     - The lock bench with a reference step of one DCO period at closure (``benches/loop.py --step-ps 250``,
       run at tt outside CI) closed the loop with the feedback 344 ps early (1.4 DCO periods), the detector read
       early for the 34 cycles of the slew, and lock came at cycle 108. The divider bench prints the output duty.
   * - S2
     - The divider had no input for the realignment, and a temporary ratio change cannot replace it because the
       one-bit detector does not count missing periods. The loop could close up to eight DCO periods out.
     - serious
     - A reset on tspc23 and mmd, released through a latch on the divider's own clock after a reference edge,
       from a reset state that puts the first retimed edge one reference period after the release.
     - The divider bench prints the realignment error at ratio 16 and 4 GHz (within 13 ps at every corner),
       and the lock run at tt closes through the realignment.
   * - S3
     - At the slow and fast corners the short transistor run starts in lock, which the bench defines as 0 ps,
       so the static phase row reads the bench's own start rather than the settled error.
     - serious
     - At each corner the reference phase is swept through the transistor path until the decision flips, and
       the spine-end error at that point plus the detector's mismatch offset is reported.
     - Not yet covered. The offset measurement already sweeps the skew through both retime flops and the
       detector to the flip; the spine, its copies and the two-run form come later, so the row stays pending
       at ss_hot and ff_cold. At tt the figure is the settled error of the whole lock run.
   * - S4
     - A band hop in the tracking gear with a band step miscounted by one LSB leaves 0.9 LSB for the slow
       tracking integral, which throws the spine clock 83 to 330 ps out of phase, and a code that reaches the
       DCO a cycle after its band adds 184 ps.
     - serious
     - Band and fine code change on the same reference edge, each band step is measured to a fraction of an
       LSB, and the loop returns to the acquisition gear after a hop.
     - Not yet covered. Band hop is not built. Its rule is listed with it in the pending list, with a hop test
       at the worst step error at every corner.
