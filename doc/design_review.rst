Design review
=============

The plan was reviewed before design work against the specification, by readings that each hunted one kind of
failure and worked concrete cases by hand. The first closed loop was reviewed again once it had landed. The
findings and their fixes are kept below with the test or run that covers each. A finding whose part is not built
yet names the part that will carry it, and is not yet covered.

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
     - The jitter budget solves the timing error and the bandwidth together per corner and ratio. The tracking
       step is about 0.1 LSB and the gain trim holds the step in Hz over the output frequency constant.
     - The model bench logs the solved timing error and bandwidth at ratios 12, 16 and 18 at every corner
       (``menhir/jitter.py``). The jitter-transfer run with seeded phase noise and a sinusoidal reference
       modulation is not built.
   * - R2
     - A nearest-band choice leaves up to 22 fine codes of error, beyond what acquisition pulls in, and the
       cycle-slipping loop gives alternating sign runs that a short balance window reads as lock.
     - serious
     - Band search ends on the nearer of the two bracketing bands, a frequency preset sets the fine code from
       one count of the divider's counting tap, and lock also needs no cycle slip over the window.
     - ``make rtl-test`` checks band search, the preset to within 4 codes and a DCO stuck at 4.09 and 3.91 GHz
       that never reads as lock. The logic bench repeats the cold starts at ratios 12, 16 and 18 and the preset
       error at each corner's fitted law.
   * - R3
     - The divider phase is arbitrary when the loop closes, so the loop hunts for about 7 us at 1 ps a cycle.
     - serious
     - The sequencer realigns the divider to a retimed reference edge, so at most one DCO period remains.
     - The divider bench prints the realignment error, the transistor runs close the loop through it, and the
       model bench measures the window of closing errors in the loop's frame at ratios 12, 16 and 18 and runs
       its lock time over eight start phases that span it.
   * - R4
     - The transistor lock run was under-budgeted: about 470 devices at 1 ps cost 9.4 ms a step, so a full
       settling run took 80 to 95 minutes a corner.
     - serious
     - The whole transistor run at tt starts from preset codes with the realignment's own phase error and ends
       16 cycles into the tracking gear. The slow and fast corners use the two-run form.
     - The loop bench logs its device count, CPU time and time points at every corner.
   * - R5
     - 256 separate operating points took about 85 CPU minutes a corner, and 3% rms error on each fine step
       makes a perfect bank read 1.16.
     - serious
     - Staircase transients step the fine code every few periods, runs are split below 10^8 device-steps, and
       the time step is chosen by a check that includes the edge noise.
     - The ring bench, and the measurement tests on equal steps with 20 fs of edge noise (at most 1.05), for
       both the output's edges and the sixteen edge sets of the ring nodes.
   * - R6
     - CI as planned needed about 585 CPU minutes.
     - serious
     - A budget of 200 CPU minutes in all, with the model and loop benches fitting only what they need.
     - The README's table of CPU minutes per bench, corner and fault, from one whole sign-off run.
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
     - The loop deck holds the spine, the return line and the reference path (``spice/pll.sp``,
       ``spice/reference_path.sp``), and the loop bench's phase sweep through them gives
       ``static_phase_error`` at three corners. The fault ``reference_copy_left_out`` leaves the copy out and
       its short sweep at tt finds the flip outside ±25 ps.
   * - R9
     - The fine range could not hold lock over temperature and supply drift.
     - serious
     - In tracking, a code near a rail hops one band, and the ring header is held in saturation.
     - The logic bench ramps each corner's fitted DCO by 0.09% per degree over 165 degrees with the corner's
       band settling, and the loop hops bands with lock never lost and no new band search. The 35 mV supply
       step is not covered.
   * - R10
     - The model detector resolved phase only to its time step.
     - serious
     - The oscillator integrates the divided phase, and the detector samples at reference edges, which are
       source breakpoints.
     - The model bench runs its ratio-16 case at two maximum time steps and logs the difference in lock time
       and slope (within 2%).

Cases from a second reading of the plan
---------------------------------------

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
     - The transistor runs close the loop with the feedback up to a DCO period away and slew it out. The
       divider bench prints the output duty.
   * - S2
     - The divider had no input for the realignment, and a temporary ratio change cannot replace it because the
       one-bit detector does not count missing periods. The loop could close up to eight DCO periods out.
     - serious
     - A reset on tspc23 and mmd, released through a latch on the divider's own clock after a reference edge,
       from a reset state that puts the first retimed edge one reference period after the release.
     - The divider bench prints the realignment error at ratio 16 and 4 GHz at every corner, and every
       transistor run closes through the realignment.
   * - S3
     - At the slow and fast corners the short transistor run starts in lock, which the bench defines as 0 ps,
       so the static phase row reads the bench's own start rather than the settled error.
     - serious
     - At each corner the reference phase is swept through the transistor path until the decision flips, and
       the spine-end error at that point plus the worst mismatch departure is reported.
     - The loop bench's phase sweep at every corner (finding Y2 below).
   * - S4
     - A band hop in the tracking gear with a band step miscounted by one LSB leaves 0.9 LSB for the slow
       tracking integral, which throws the spine clock 83 to 330 ps out of phase, and a code that reaches the
       DCO a cycle after its band adds 184 ps.
     - serious
     - Band and fine code change on the same reference edge, each band step is counted over 1024 cycles at
       calibration and learned again from the integral after each hop, and the loop slews out the hop's drag in
       the acquisition gear.
     - The logic bench writes both band steps at their largest counting error and hops at each corner's fitted
       law; band and fine code change on the same edge in every hop.

Findings of the first loop's review
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - A whole sign-off took 35.6 minutes and 131 CPU minutes with only the ring, divider and tt lock benches.
     - serious
     - One ngspice at a time in each bench, no ``patience``, each bench's accuracy chosen from its rows, and a
       budget of 200 CPU minutes and 30 minutes of wall time.
     - The README's table of CPU minutes per bench, corner and fault, and the wall time, from one whole run.
   * - V2
     - The ring bench's step check asked for 0.1% on absolute frequency, which no row needs, and 2.5 ps aborted
       at ff_cold.
     - moderate
     - The check holds the frequency, fine range and tuning shape to a tenth of the rows' margins and the edge
       noise to 20 fs. The abort came from the d2s dummy stage, which drove nothing and switched in 2 ps; it now
       drives a copy of the spine's first repeater, as the output does.
     - The ring bench logs its step check at each corner: band ends at 5 ps (trap), fine staircases at 5 ps
       (trap) where the check's trap edge noise is within 20 fs (tt, ss_hot) and at 2.5 ps (gear) elsewhere
       (ff_cold), with each code's own edge noise.
   * - V3
     - A band change was taken to settle over about 30 ns, so a count that starts at the change reads between
       two bands, and a hop drags the phase.
     - serious
     - Every count window opens 19.5 cycles (78 ns) after its band change. The model carries the settling fitted
       at its corner, which for a one-band change is about 50 to 150 ps, since the 30 ns belonged to power-up.
     - The logic bench's hop cases use each corner's fitted settling, and a planted bug that opens the window
       on the edge after the change fails the logic bench.
   * - V4
     - The fine LSB spans 2.0 to 4.7 MHz over the output range, so a fixed proportional step puts the tracking
       bandwidth outside 2.5 to 10 MHz at one end.
     - serious
     - The gain trim sets the proportional step from the counted fine step, for a constant step in Hz over the
       output frequency.
     - The model bench logs the tracking bandwidth at ratios 12, 16 and 18 at each corner.
   * - V5
     - A CPU figure did not match its run.
     - moderate
     - Every CPU or time figure comes from the log of the run that it names.
     - The README's CPU table and every figure's run.
   * - W1
     - The tt loop bench could not hold the model work, the transistor lock and the spine within its limit.
     - serious
     - The loop bench fits only what its comparison needs (the band ends of 6 bands around the lock band), the
       lock run ends 16 cycles into tracking, it sets a 16-cycle lock window through the timing register, and
       it runs at 4 ps with trtol kept at 7, which XSPICE would lower to 1. Signoff starts the benches in the
       order of the locked rows, whatever the configuration lists first, so the tt loop bench starts when the
       second divider bench ends, 113 s into the whole run of the README's CPU table.
     - The CPU table. The spine is not in the deck yet.
   * - W2
     - The ring bench could not fit 12 CPU minutes at ff_cold.
     - serious
     - Band ends at 5 ps, fine staircases read from sixteen edge sets over 6 periods a code, each edge from a
       cubic through four samples, which read 1 to 5 fs of edge noise at gear 2.5 ps where a straight line read
       30 fs. The staircases run trap at 5 ps, at half the cost, where its edge noise is within 20 fs (tt and
       ss_hot, 2 to 24 fs over the codes) and gear at 2.5 ps at ff_cold, where trap reached 90 fs (runs of
       2026-12-22).
     - The CPU table: about 13 CPU minutes at tt and ss_hot, but about 19 at ff_cold, over the 12 of the plan.
       The bench stays one bench, because all four of its rows name it.
   * - W3
     - A count of the divider output is too coarse for the preset, the trim and the hop.
     - serious
     - The divider's second cell gives a counting tap near a quarter of the DCO frequency, the fine and band
       steps are counted over 1024 cycles, and the trim reaches 0.2 LSB.
     - The logic bench's preset cases at ratio 12 with the ff_cold law and at ratio 16 at tt, and its hop at
       the worst band-step counting error. The divider bench counts the tap's edges per divided period.
   * - W4
     - Ten transistor cycles cannot resolve 20% on an absolute slope, because a small static frequency error of
       the fit equals a fifth of it.
     - serious
     - The model starts as the transistors did, its reference step is placed where its limit cycle matches the
       transistors' before their step, and both slopes are fitted over the cycles of constant sign after the
       latency, and each slope is the mean over every run of constant sign within 12 cycles of the step, because
       the step is as large as the acquisition gear's limit cycle. The model's own two-run difference is logged
       beside it as a check.
     - ``model_error_pct`` at three corners, with its runs named in the loop bench's log.
   * - W5
     - The fault allowance and the total were under their own floor.
     - moderate
     - The divider fault aims at the divider bench, the model-row fault at the model bench, and the logic faults
       at ``make rtl-test`` and the logic bench.
     - The CPU table has a line for each fault.

Findings of the wire-load study and the crossings
-------------------------------------------------

These come from the tables of ``make wire-study`` (``doc/wire_study.md``), ``make crossings``
(``doc/crossings.md``) and ``benches/technique.py`` (``doc/technique.md``), each of which names its runs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - The highest band reaches 6.85 to 7.04 GHz on the schematic, so 4.5 GHz stays covered only while an
       extracted ring keeps 0.64 to 0.66 of its schematic speed, 41 to 46% of the 0.45 to 0.8 expected; doubled
       wire loads move that by under 0.001.
     - serious
     - Not made. The layout must keep the ring's own node capacitance within that factor, or the coarse bank
       must reach higher.
     - The wire-load table's section on the extracted ring.
   * - X2
     - With doubled wire loads the model bench stopped at every corner on its count of the counting tap, whose
       behavioural edge shares the end of a count with the feedback edge.
     - moderate
     - ``loopmeasure.tap_counts`` counts from a window one dco period before each feedback edge.
     - Its unit tests, and the model bench at tt and ss_hot with doubled wire loads in the wire-load table.
   * - X3
     - With doubled wire loads at ff_cold the realignment landed a dco period off (205 ps), and the short run's
       step came before the end of the slew.
     - moderate
     - The release capture now centres the window (finding Y1), and one short run takes its step 20 cycles
       after closure (finding Z1).
     - The wire-load table's loop rows at the three corners with doubled wire loads. At ss_hot the closing slew
       then ran at 8.4 ps a cycle from a preset 0.7 LSB off, and the step now comes 26 cycles after closure
       (``doc/failures.rst``).
   * - X4
     - The ring-noise runs of the model bench did not converge at two of their bias points at ff_cold with
       doubled wire loads and at ss, 0.665 V, -40 C, so the bench gave no figure there.
     - moderate
     - Nodesets of the bias's nodes from the baseline transient and 1 Tohm from every node to ground in the
       ring-noise runs (finding Y6).
     - The crossings table at ss, 0.665 V, -40 C and the wire-load table at ff_cold with doubled wire loads.
   * - X5
     - At ff with the resistors and capacitors 15% high the model bench's first staircase, sized for bands above
       3.6 GHz, found too few edges.
     - moderate
     - The staircase runs the low ends of its bands and runs again sized for the slower where a code holds too
       few periods (finding Y6).
     - The crossings table at ff, 0.735 V, -40 C with the passives 15% high (its slowest anchor code at 3.23
       GHz).
   * - X6
     - At ss, 0.665 V, 125 C with the resistors and capacitors 15% low the tracking bandwidth was 10.22 MHz,
       over the 10 MHz of ``tracking_bandwidth_near``, and the ring's supply sensitivity is 0.85% per 10 mV,
       over the plan's 0.5%, which it also just exceeds at ff, 0.735 V, -40 C with them 15% high (0.52%).
     - serious
     - The bandwidth is mended by the tracking step in LSB (finding Y5): 6.85 MHz there. The supply sensitivity
       is not made and stays listed in ``signoff/pending`` with both figures.
     - The crossings table.
   * - X7
     - The technique's advantage is over NMOS varactors alone: at the same fine range a bank of PMOS varactors
       alone is within 0.001 to 0.021 of the pairs' worst fine-step ratio at tt and ss_hot, where NMOS alone
       is 0.17 to 0.18 worse.
     - minor
     - The study now covers corner and supply, and the pair's fins were chosen from it (finding Y4).
     - The technique table at five points, with its ff_cold rows.
   * - X8
     - At tt with doubled wire loads the ring powered up at band 6, fine 32 in its common-mode state (each p and
       n node equal, alternating high and low around the ring) and never started, while the d2s toggled at its
       own trip point; the model bench there has no figure. The ring bench powers up only at the lowest and
       highest codes.
     - serious
     - Latches at 0.5 of the forward drive (commit d430976). Shorted and released, the ring stayed in the state
       at 0.4 (tt, ss_hot) and at 0.45 (four of five points) and left it at 0.5 to 0.6 at all five. A first fix at
       0.6 (commit 7cb5b5a) moved 4.0 GHz two bands up, out of the loop bench's fixed preset window, and was taken
       back (``doc/failures.rst``); at 0.5 it moves one band up, and the loop bench now places its window from
       probes of band ends. At 0.5 the crossings study then found the ring resting in that state at ss, 0.665 V,
       125 °C with the passives 15% low (four releases at (0, 0) and (6, 32)), so the latches went to 0.6 (commit
       5557c99), where every release there starts within 1 ns and 4.0 GHz lies in band 20 at tt and 21 at ss_hot
       and ff_cold.
     - The start-up bench (P1 below); the wire-load table's start-up and model rows at tt with doubled wire loads.

Findings of the calibrated loop's review
----------------------------------------

The calibrated loop was reviewed once it had landed, by reading its netlists, benches and logs, a clean-clone CI
run and a separate recomputation of the tt lock run's phase from its waveforms. The revised plan for the divider
realignment, the spine in the feedback path and the budget then had one reading that hunted faults at limits and
against the budgets (Z1 to Z6).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - The release latch starts the count on the first DCO edge after the release, so the first feedback edge
       lands in a window one DCO period wide that spanned about (-T, +30 ps], while the model's lock time
       placed its start errors over ±T/2.
     - serious
     - The release is captured in two stages, on the clock's high phase and then its low phase, behind three
       inverters, which moves the window half a period later with no runt on the gated clock. The model bench
       measures the window in the loop's frame and starts its lock runs over it.
     - The model bench's window log in the whole run of commit d9fdf97: at ratios 12, 16 and 18 the window is -0.49 to +0.51, -0.50 to +0.50 and
       -0.53 to +0.47 of a DCO period at tt, -0.60 to +0.40, -0.58 to +0.42 and -0.60 to +0.40 at ss_hot, and
       -0.48 to +0.52, -0.45 to +0.55 and -0.49 to +0.51 at ff_cold (schematic), and ``lock_us`` is the worst
       of the 24 runs over those windows.
   * - Y2
     - The static phase figure was the tt lock run's tracking-gear mean, which had not settled, at tt and the
       detector's flip without the spine at the other corners.
     - serious
     - One method at every corner: the reference phase is swept through the spine, the return line, the
       reference path, both retime flops and the detector to the decision's flip, plus the worst departure of
       four mismatch seeds (``menhir/phasesweep.py``). The tt lock run's mean is logged beside it and is not
       the figure.
     - ``static_phase_error`` at three corners, from the loop bench's sweep.
   * - Y3
     - Signoff queues runs in the order of the locked rows, so the longest bench, the tt loop bench, waited
       for a core behind the ring and divider benches.
     - serious
     - The locked rows now list the closed-loop rows first, and the project's copy follows them.
     - The README's CPU table and wall time from a whole run.
   * - Y4
     - Within a band the fine-step ratio is set by curvature, where a PMOS-only bank matches the pairs; the
       pairs' claim of an even step over corner and supply is not shown, and the fine LSB at 4.0 GHz spreads
       1.45 times over the corners.
     - moderate
     - The technique study (``benches/technique.py``, ``make technique``) gives the fine LSB at 3.0, 4.0 and 4.5
       GHz at tt, ss_hot, ff_cold and tt at 0.665 and 0.735 V for the pairs, an NMOS-only and a PMOS-only bank,
       with each spread, and predicts pairs of other fins by superposition. The spread falls with the NMOS
       share (NMOS alone 1.06, PMOS alone 1.65, pairs of 4 to 6 fins 1.45) while the in-band ratio rises
       towards NMOS alone's 1.31. The pair became 10 NMOS to 3 PMOS fins: spread 1.20, in-band ratio at most
       1.16 at the three corners; 8 to 4 and 10 to 3 were measured at 4.0 and 4.5 GHz first (in-band 1.11 to
       1.16), and 12 to 2 and beyond, predicted 1.12 and less, were not taken because they move the in-band
       ratio towards the stretch 1.25.
     - ``doc/technique.md`` (schematic, five points, staircases at the three corners); the ring bench's
       ``fine_step_ratio`` at every corner and crossing, which reads 1.240 at ff, 0.665 V, 125 °C, 0.010 inside
       the stretch 1.25.
   * - Y5
     - The trim holds the DCO gain per code but not the detector gain, so the tracking bandwidth spreads from
       3.46 MHz at ff_cold to 8.72 MHz at ss_hot and reaches 10.22 MHz at one crossing.
     - moderate
     - The budget finds the detector's timing error mostly in the fine code's own dither, in proportion to the
       LSB, so the loop gain follows the tracking step in LSB. The tracking step is now the tracking gain
       register in 1/256 LSB (reset 10), not scaled by the unit step, and the tracking integral follows the
       unit step (ceil(5·U/64)/1024 LSB), which holds the 165 °C ramps of ``make rtl-test`` and the logic
       bench.
     - The model bench at the three corners (4.64 to 6.45 MHz over ratios 12 to 18, wire-load table at
       ``wire_scale`` 1) and the crossings table (5.37 to 6.85 MHz); ``make rtl-test`` and the logic bench
       with the new gains, and the RTL unit test of the tracking step and integral.
   * - Y6
     - The model bench has no figure at ss, 0.665 V, -40 C and at ff_cold with doubled wire loads (ring-noise
       operating points) or at ff with the passives 15% high (first staircase).
     - moderate
     - The ring-noise runs set the bias's nodes from the baseline transient (``.nodeset``) and shunt every node
       to ground with 1 Tohm, and go once more without the shunts where an operating point fails with them;
       the first staircase, where a code holds too few periods, runs the low ends of its
       bands and runs again sized for the slower.
     - The crossings table, with every model row at the four crossings, and the wire-load table at ff_cold with
       doubled wire loads. The model bench at tt with doubled wire loads still has no figure: the ring latched
       in its common mode at power-up at band 6 (``doc/failures.rst``, ``signoff/pending``).
   * - Y7
     - The jitter budget integrates, iterates and bisects in its own loops where the specification names
       SciPy.
     - moderate
     - ``menhir/jitter.py`` integrates with SciPy's vector quadrature (``quad_vec``) over every grid segment of
       the log-log density and solves the detector's timing error and the -3 dB frequency with SciPy's
       ``brentq``; SciPy 1.17.1 is pinned in ``requirements.txt``. The scan that picks the last fixed point's
       bracket stays.
     - ``tests/test_jitter.py`` with its known answers unchanged (power-law integrals to 1e-9, the first-order
       bandwidth and fixed point), and a budget solved by the old and new code on one input: 1.05404 ps and
       7.28804 MHz from both, in 1.2 s against 2.1 s.
   * - Y8
     - The power-up check counts the d2s output's edges in a fixed window, so it reads the window rather than
       the ring, and an ac-coupled buffer that toggles at its own trip point could pass a stalled ring.
     - moderate
     - ``measure.oscillation_start`` reads the ring's four differential pairs: a pair has started at the first
       zero crossing of the run of half cycles, each swinging at least a quarter of the supply, that lasts to the
       end of the record; the ring has started when all four have. The power-up runs last until the bias's start
       signal has fallen plus 20 periods of a ring at 0.4 of the check frequency, the swings must cover 16
       periods after that fall, and the ring bench prints ``startup_low_ns`` and ``startup_high_ns``.
     - ``tests/test_measure.py`` (a known start, the later of two pairs in either order, a still ring under a
       toggling buffer, a ring that stalls, swings too little or starts too late, garbled inputs), and the
       start-up figures of the crossings and wire-load tables.
   * - Z1
     - The short run's second run, for a closing slew longer than its step's place, took the ff_cold loop bench
       to about 30 minutes.
     - serious
     - One short run, its step 20 cycles after closure, where the slew of a closing error of 0.6 of a period
       at about 11 ps a cycle has ended; the second-run path is gone, and the bench stops where a slew has not
       ended by the step.
     - The loop bench logs at ss_hot and ff_cold and the CPU table.
   * - Z2
     - The divider bench reads the error against its own clock, which is constant over a release sweep, and
       cannot see the loop's frame.
     - serious
     - The window is measured in the model bench, in the loop's frame; the divider bench keeps its cheap
       counts.
     - The model bench's window log and the CPU table.
   * - Z3
     - A 22-minute tt loop bench plus a divider fault of three corners in turn exceeded 30 minutes.
     - serious
     - The release sweep lives in the model bench; the tt loop bench runs its phase sweep beside the lock
       transient, two ngspice at most.
     - The README's CPU table and wall time.
   * - Z4
     - Offsets written into a subcircuit body repeat in every instance, so the spine's copies mismatched by
       exactly nothing.
     - serious
     - ``spine_segment`` takes its two offsets as instance parameters, zero by default, and the seed loops draw
       them per instance path, each from a generator seeded by the seed and the path (``menhir/mismatch.py``).
     - ``tests/test_mismatch.py`` (two instances with different offsets switch differently in ngspice; a seed
       gives the same offsets whatever the order of the names or the netlist) and the spine bench's duty over
       eight seeds.
   * - Z5
     - With 17 segments in the path the old sweep deck's data, placed half a period ahead of the source clock,
       was taken by the previous returned edge at ss_hot.
     - moderate
     - The sweep's data comes from a launch flop on the returned clock a period ahead of the tested edge, and
       every edge is read from windows on the delayed clock, placed from delays measured at the corner.
     - The loop bench's sweep at ss_hot.
   * - Z6
     - The stock flow takes every core by default.
     - moderate
     - ``NUM_CORES = 1`` in the flow's configuration.
     - The CPU table's flow and flow-fault lines.

Findings of the signed-off loop's review
----------------------------------------

The loop with the spine, the flow and the studies was reviewed once it had signed off, by a clean-clone CI run,
a recomputation of the tt lock run's phase and of the spine-end duty from their waveforms, and power-ups of the
DCO from zero at every band. The revised plan for the ring's start-up, supply steps, jitter with the spine and
ratio 20 then had one reading that hunted faults between its parts (Q1 to Q4), and the logic had one reading
that hunted states it cannot leave, its cases reproduced in Icarus around the behavioural DCO (L1 to L3).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - Powered up from zero at tt with doubled wire loads at band 6, fine 32, the DCO rested with each p node
       within 4 mV of its n node and never oscillated: with the latches at 0.4 of the forward drive the crossed
       ring's common-mode state, an even ring of eight inverters latched alternately high and low, is stable.
     - serious
     - Latches at 0.6 of the forward drive, which make that state unstable at every corner and crossing (X8
       above; 0.5 left it stable at one crossing).
     - The start-up bench's row ``start_failures`` at every corner, with releases from both common-mode states
       at three codes, seeded random states with mismatch and power-ups; the fault ``ring_latches_weak`` (the
       latches back at 0.4), which it counts as six failures at each corner.
   * - P2
     - The first latch fix moved 4.0 GHz two bands up, and the loop bench's fixed window of bands 15 to 20 then
       held it at no band at ff_cold, so a sound ring change could not land.
     - serious
     - The loop bench places its window from a few probes of band ends at its own step around an estimate, and
       takes the ratio (12 to 18) and writes the ratio register itself.
     - The loop bench at the three corners in CI on the new ring; ``tests/test_loop.py``.
   * - P3
     - No supply step had been applied to the locked loop; the DCO alone moved 0.17% per 10 mV at tt and 0.53
       to 0.57% at ss_hot for at least 160 ns after a 10 mV step, far beyond the tracking gear's reach.
     - serious
     - The supply response measured at every corner, the short-term sensitivity brought to 0.35% per 10 mV,
       and a gear shift on the disturbance (Q1).
     - The start-up bench's supply step and ``supply_step_sensitivity`` at every corner, repeated in the
       crossings table; the model bench's ``supply_excursion``, ``supply_slips`` and ``supply_period_deviation``
       at three ratios. Met at tt (0.166%, 229 ps) and ff_cold; at ss_hot (0.485%, 2,924 ps and 3 slips over
       35 mV in 1 µs) and at ss, 0.665 V, 125 °C with low passives (0.876%) the rows stand pending after three
       recorded attempts on the bias (``doc/failures.rst``). The supply step now has a bench of its own
       (``benches/supply.py``). One transistor run of the whole loop at tt through the 10 mV step in the tracking
       gear (``make loop-supply-step``, ``doc/transistor_runs.md``) gives −228.9 ps, no slip and the lock flag
       held, against the model's −224.8 ps.
   * - P4
     - The jitter budget has no term for the 24 repeaters of the spine, the return line and the reference copy.
     - moderate
     - The spine's noise high-passed like the DCO's, the two copies' low-passed like the reference's, each from
       ``.noise``.
     - ``menhir/spinenoise.py``: ``.noise`` at four bias points of each of the 24 repeater edges in the phase
       sweep's path deck, the spine's terms high-passed with their aliases low-passed and the two copies'
       low-passed; 0.035, 0.027 and 0.027 ps at tt and 1.406 ps in all (model estimate, model bench and
       ``doc/phase_noise.py --run`` on commit a276a86), with the sources in the phase-noise plot.
   * - P5
     - A clean-clone CI run took 1,909 s, the specification check 1,436 s (the ff_cold loop bench) and the faults
       400 s.
     - moderate
     - The phase sweep and the divider run beside the short transistor run at ss_hot and ff_cold, as at tt; the
       start-up runs live in their own bench; the longest fault is listed first.
     - The README's CPU table from the whole run; ``plan_budgets`` in ``signoff/pending`` while a budget is over.
   * - P6
     - The flow's clock uncertainty was lowered from 20 to 10 ps during the flow work, where 20 ps had left
       +5 ps of setup slack.
     - moderate
     - 20 ps again, with the slack met at both corners or the row listed with its figure.
     - ``flow/constraints.sdc`` at 20 ps, with the core at 40% and routing up to M7: 27.4 ps of setup slack at
       the slow corner and 16.3 ps of hold slack at the fast one (flow alone on commit a276a86), and the flow
       bench's ``logic_slack`` in CI.
   * - P7
     - The tt lock run ends 16 cycles into the tracking gear with its mean at +5.87 ps against the sweep's flip
       of −1.46 ps, still drifting, so no run shows the loop settling at the flip.
     - moderate
     - The loop bench logs the settled tracking-gear mean of a long model run at its corner, whose detector
       flips where the sweep found, beside the static phase error.
     - The loop bench's log at every corner.
   * - Q1
     - At 0.52% per 10 mV the narrowing gear peaks near 3.4 ns even when it takes over at once, past the 1.56 to
       2.0 ns where the decision reverses, and a 35 mV ramp over 1 µs outruns the acquisition integral.
     - serious
     - Short-term sensitivity at most 0.35% per 10 mV at every corner and crossing, and a shift straight into
       the acquisition gear after about 32 same-sign decisions once the first tracking window has balanced.
     - The disturbance gear in ``rtl/sequencer.sv``: logic-bench cases of ±0.35% steps held and released at
       every corner's law, a settled stretch that never shifts, ``rtl_test``, and the fault
       ``run_length_never_cleared``. The short-term sensitivity is still over 0.35% at ss_hot (P3).
   * - Q2
     - A slip returns to the preset in the same band, so at ss_hot a preset that clamps at fine 63 after a 35 mV
       drop closes railed and repeats without a state that changes band.
     - serious
     - The hop watched in every closed gear, and a preset that clamps moves the home band one band towards the
       target and counts again there; at band 0 or 31, or straight back to the band just left, calibration fails.
     - Logic bench at ss_hot: a 35 mV ramp over 1 µs from fine codes 50 and 56, and from 56 with hops disabled,
       each back in lock with no restart; the fault ``preset_clamp_band_kept``, which the logic bench catches
       (the last case never relocks, as the previous logic did: 12 presets in 6,000 cycles).
   * - Q3
     - A supply step, four common-mode releases and the slower ring's staircases would take the ff_cold ring
       bench to 28 to 32 CPU minutes, past signoff's 30.
     - serious
     - Power-up and releases in the short start-up bench of their own (about 3.5 CPU minutes a corner), and the
       loop bench's window from a few probes instead of all 32 band ends.
     - The README's CPU table.
   * - Q4
     - A disturbance while a band step is learned stores a step about 6 LSB wrong, and the next hop then holds
       the integral the wrong way.
     - moderate
     - Learn only without a disturbance run and with both windows balanced, reject a step more than 10% from the
       counted one, and end the hold on the run length.
     - As fixed, with one departure: a run of 32 same-sign decisions (``run_length``) between the hold's end and
       the shift back to tracking, the two windows before the hop judged over their sum since one 32-cycle
       window's tally is too noisy, and no balance test after the hop, since a wrongly stored step unbalances
       those windows itself until the tracking integral takes it up (``doc/failures.rst``). Logic bench at every
       corner: a 20 MHz fall 20 cycles after a hop keeps the stored step (the previous logic stored 29.00 LSB
       against 33.29 at ss_hot), and a clean hop under a slow ramp learns a step written 6% high back to within
       5%; ``tests/rtl/unit_test.sv`` for the run length and the hold.
   * - L1
     - With the span skipped the band register stores the band lines one edge late, which carry the first
       count's band, so a later start from stored codes goes to the wrong band and never locks.
     - serious
     - The register stores the band in use (the sequencer's home), and the preset count takes its band from the
       search's choice on the edge that opens its window.
     - ``make rtl-test``: control 0x0B and 0x3B from a stored band of 5 leave the band register at 18, the band
       in use (the previous logic read 19 and 5).
   * - L2
     - A hop stores its band but not its fine code, so a start from stored codes after a hop closes about 18
       codes away and needs a counted preset.
     - moderate
     - The hop stores the averaged fine code, rounded, at the shift back to tracking.
     - Logic bench at every corner: one hop under a slow ramp, then a start from the stored codes that locks with
       no count and one divider release.
   * - L3
     - A stored span below the counted minimum of 12 is accepted, and the same-band retry runs without end.
     - moderate
     - A stored span below the minimum sends the sequencer to its failure state.
     - Logic bench at tt: a stored span of 8 with a band search and from the stored band raises ``cal_fail``
       within 11 cycles.

Findings of the supply-step review
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - T1
     - The bias's fast start is fired by an RC timer on the supply's edge, and every bench ramps the supply in
       100 ps. After a 1 µs ramp the timer never fires and the ring supply reaches its set point only after about
       100 µs, while the band search starts 32 ns after reset.
     - serious
     - The fast start driven by the logic (``bias_start``, high through reset and 16 cycles after), the
       supply-edge timer removed, the settling counted from its fall, the power-up sequence in the datasheet.
     - Start-up bench at every corner: a power-up at (6, 32) from the state that a slow ramp leaves (the header's
       gate at the supply, the reference off) with the start from reset; the fault ``bias_start_left_low``;
       ``make rtl-test`` and the ngspice wrapper test for the start's length and the release after its fall. The
       transistor dip to 0.4 V is not run.
   * - T2
     - ``.ci/run`` stopped after 3 s at its ``pip install`` where ``python3`` is an externally managed
       interpreter.
     - serious
     - The requirements go into a virtual environment under ``build/``, and every Python step runs from it.
     - ``.ci/run``; the fresh-clone run with an empty HOME is recorded in the README.
   * - T3
     - At ss_hot the ring moves 0.485% per 10 mV for 200 ns after a step, and the supply's own 35 mV over 1 µs
       slips the loop three times with 2,695 ps of excursion (model).
     - serious
     - A regulated ring supply: a replica of the ring's load fed from the constant-gm reference sets the point, a
       two-stage error amplifier drives the header's gate, whose capacitance to the supply is the dominant pole.
     - Supply bench at every corner (steps both ways, rows ``supply_step_sensitivity``, ``supply_sustained`` and
       ``regulator_time_constant``); the model's supply rows at ratios 12 to 20; ``make regulator``; the transistor
       run at ss_hot through the 10 mV step in ``doc/transistor_runs.md``.
   * - T4
     - The whole sign-off took 216 CPU minutes, and the flow started 680 s in and ended last.
     - moderate
     - The flow's rows follow the loop's in the locked limits (copied, no limit changed), and the sign-off within
       180 CPU minutes.
     - The locked limits are copied; the CPU figure stays in ``plan_budgets`` until the house work brings it
       down.
   * - T5
     - Every bench deck is a Python f-string, and the documents run to 272 kB.
     - moderate
     - Plain decks and short documents.
     - Not covered yet: the house work will carry it.
   * - T6
     - The loop bench stopped at ratio 14 at tt on its own model-settling test after a good transistor lock,
       since the model's 64-cycle means alternate by 0.6 ps about an unmoving mean, and printed no transistor
       figure.
     - moderate
     - The transistor figures are logged and printed on stderr before the model is judged, and the settling test
       fits a line through the window means: it may move at most 0.25 ps, with every mean within 1 ps of it.
     - ``tests/test_loop.py``: the alternating means of the case pass in both orders, a drift of ±0.01 ps a
       cycle under the same cycle fails, as does a cycle wider than the scatter; ``make loop-ratios`` and its
       table (``doc/loop_ratios.md``).
   * - T7
     - On transistors at ss_hot the tracking gear entered drifting, no tracking window balanced, the run detector
       stayed disarmed, and a 10 mV step slipped the loop.
     - serious
     - The narrowing gear hands over the mean code of whole limit cycles (32-cycle windows from its second turn,
       the applied whole codes summed), waits up to 96 cycles for it, and that hand-over arms the run detector.
       The cause was the acquisition gear's exponential average handed on through the narrowing gear: on the
       transistors at tt the narrowing gear had 13 late and 3 early decisions and the tracking gear drifted
       +0.5 ps a cycle.
     - Logic bench ``entry`` cases at the three fits (a 0.48% step 10 cycles into tracking, up and down, after a
       narrowing gear started 0.4 LSB off, no slip); ``tests/rtl/unit_test.sv`` for the windows' mean; the fault
       ``handover_running_average``. The transistor runs are in ``doc/transistor_runs.md``.
   * - U1
     - The regulator's compensation as first sketched cannot be stable with the ring's 35 Ω load at ss_hot and
       with the ring stopped.
     - serious
     - The header's gate node dominant (5.5 pF to the supply), a diode as the standing load (0.48 mA at tt), the
       first stage's gain set by a resistor across its output, a time constant of at most about 10 ns at ss_hot.
     - ``make regulator`` (``doc/regulator.md``): crossover, phase margin and the stopped pole over the crossover,
       running and stopped, at the three corners and four crossings; the supply bench's time constant both ways.
   * - U2
     - The regulator's noise between the loop's 5 MHz and its crossover, and its power, were left out of the
       rows.
     - serious
     - The regulator's noise within 0.5 ps rms, at up to 1.5 mW, in a 9.5 mW budget.
     - The jitter budget's ``regulator`` source: ``.noise`` of the ring supply with the loop closed and the ring at
       a held point of its cycle, times the ring's gain against its supply from two runs on an ideal supply; the
       power row, which carries the bias cell.
   * - U3
     - The supply rows allowed a slip at 4.5 GHz and at ratio 20.
     - serious
     - The mean change from 20 to 200 ns after a step at most 0.25% per 10 mV, and the model's supply events at
       ratio 20 too.
     - The row ``supply_sustained`` (supply bench, both signs); the model's supply events at ratios 12, 16, 18 and
       20.
   * - U4
     - A bias started only from reset cannot recover from a brown-out with ``rst_n`` high.
     - moderate
     - A count that reads a stopped ring raises ``bias_start`` and restarts from the settling.
     - Logic bench at the three fits: the ring stopped for 20 µs with ``rst_n`` high, alive again only from the
       next start of the bias, ends in lock. The 1 µs dip to 0.4 V on transistors is not run.
   * - U5
     - The CPU table did not add up to its limits.
     - moderate
     - One power-up from reset a corner, build and tests in the table, the divider fault on a shorter bench, the
       tt loop at 22 CPU and 20 wall minutes.
     - Not covered yet: the house work will carry it.
