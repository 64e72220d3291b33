Design failures
===============

Each failure met while the blocks were designed and the loop was closed, with its cause and fix.

Loop
----

Acquisition too slow for one DCO period
   The first transistor lock run, with the feedback 340 ps early at closure, slewed at about 4 ps a
   reference cycle with a 1 LSB proportional step and overshot to 93 ps late, so no lock came within the run.
   Cause: the proportional step of 1 LSB moves the phase 3.9 ps a cycle at tt. Fix: a 3 LSB proportional
   step in the acquisition gear, which slews the same error in about 30 cycles.

Phase drift after the gear shift
   After lock the spine end drifted late by 1.2 ps a cycle in the tracking gear. Cause: the tracking gear
   started from the integral, but in the acquisition limit cycle the 3 LSB proportional steps are split
   unevenly between early and late, so the code that matches the reference lay about an LSB away from the
   integral. Averaging the integral alone did not help. Fix: the loop filter keeps a running average of its
   output code (32-cycle time constant) and loads it into the integral at the gear shift.

Integral wound up by the closing slew
   With the loop bench's time step raised from 2 to 2.5 ps to fit its 30 minutes under CI load, lock came a
   window later (cycle 140 against 108), too late for the run. Slewing out the 340 ps at closure had wound the
   acquisition integral 1.7 LSB down, so the limit cycle that followed split 2 early to 5 late decisions and
   failed the balance test until the integral recovered. Fix: the integral joins at the first sign change after
   closure, or 32 cycles after it, so the slew is taken by the proportional path alone.

Lock time held by the band-step counts
   The model bench gave a lock time of 13.3 us against 3 (model, tt). Its lock runs start from the stored band,
   but the control bit that skipped the preset also skipped the band-step counts, so every start counted both
   neighbouring bands and the middle band over 1024 cycles each (3,227 cycles) before the loop closed, and the
   loop then locked in 0.34 to 0.43 us. Fix: one bit skips the band-step counts alone, and another counts the
   preset by itself over 256 cycles, as the re-run after a slip now does. The same bench then gave 1.716 us.

Preset two edges late at the release
   The preset reached the fine lines two reference edges after the divider's release, one edge through the
   filter's integral and one through the modulator, so the DCO ran two cycles at fine code 32 and the loop closed
   101 ps early at ratio 16 (model, tt). Fix: a 3-cycle LOAD state holds the divider in reset until the lines
   carry the preset. The closing error then follows the start phase to within 7.4 ps (model, tt).

Oscillator
----------

Fine range too large
   On the first ring the fine range was 2.3 times too large, and even a one-fin varactor unit was too big
   against the node capacitance. Fix: the ring and banks were scaled up about eightfold, with a unit pair of
   4 NMOS and 6 PMOS fins.

Long coarse capacitors stall the simulator
   A coarse bank at l=200n stopped the transient with a time step too small 0.4 ns after start-up. Fix: l=100n
   with more fins.

Header in triode
   The first header had 0.1 V across it, giving 1.5% per 10 mV, and its reference current followed the supply
   through drain-induced barrier lowering on a 40 nm device. Fix: a 200 nm NMOS reference at a 16:1 ratio, a
   matched PMOS mirror, and a ring sized so that vring sits near 0.45 V with about 0.25 V across the header.
   Making the mirror pair unequal in length made the current follow the supply two to three times more, so
   the pair is kept identical.

Bias settling
   An 8 ns run measured the frequency before the bias had settled. At ss_hot it is still one LSB low at 12 ns
   and within 2e-4 only after about 16 ns. Fix: longer leads before the first measured code.

Bias noise in the ring current
   The first jitter budget read 9.2 ps at tt (11.0 ps at ff_cold), 9.0 ps of it from the bias: the
   constant-gm reference's own noise reached the ring current through the 125:1 header mirror (estimate from
   .noise and simulated sensitivities). Fix: an 800 kOhm and 16 pF filter (12 kHz) between the reference and
   the header's gate, which brings the bias share to 0.15 to 0.46 ps over the corners.

Filter against gate leakage
   A filter of about 1 pF with a switch across its resistor would drift about 2.7e-3 in 180 ns, because the
   5000-fin header leaked 3.8 nA from its gate at tt (estimate from the measured leakage and gate sensitivity).
   Fix: a 40 nm sram-threshold header of 7000 fins, which leaks 1.2 nA at tt and 3.7 nA at ss_hot, on 16 pF.

Filter start from the reference alone
   Through a bypass switch alone, the output diode (about 0.7 mS) charged 16 pF with a 20 ns time constant.
   Fix: for about 12 ns after power-up a 45 times copy of the output branch drives the gate as a diode, timed
   by a power-on RC and two inverters, which lands the gate within 0.3 mV of the reference.

Start clamp released in the wrong order
   Cutting the clamp's current on the edge that opened its diode disturbed the mirror node first and raised the
   gate 1.6 mV at ss_hot, and a switch driven by the slowly falling timer node leaked 0.6 mV into the gate
   within 10 ns. Fix: the diode opens on the timer's edge and the current is cut about 1 ns later, through an
   NMOS switch driven fully to ground by two inverters.

Clamp copied the wrong branch
   The first clamp copied the reference's NMOS diode, whose drain does not follow the supply as the header's
   diode does, so the landed supply sensitivity was 0.67% per 10 mV at ss_hot. Fix: a separate output branch
   that the clamp copies exactly, with a dummy device matching the clamp's switch.

Supply sensitivity at ss_hot
   The header has only 0.14 V across it at ss_hot, and deeper weak inversion alone gave 0.46 to 0.54% per
   10 mV. Fix: a replica of the header held at vring's voltage feeds the reference's degeneration node, so the
   reference current falls as the header's drain voltage rises, which gives 0.26% per 10 mV from separate
   power-ups. Within about a microsecond of a supply step only the header's own output resistance acts, and
   the step reads 0.52% per 10 mV at ss_hot. Not yet fixed.

Start-up device at ff_cold
   With the reference at 12 uA, the regular-threshold start-up device's 0.3 uA gave 0.37% per 10 mV at
   ff_cold. Fix: an sram-threshold start-up device, 0.09 uA.

Start clamp under mismatch
   With 10 mV of threshold mismatch on the bias devices, two seeds at tt left the header's gate 7.7 and
   10.2 mV off the reference after the start, which the filter removes over about 13 us, so the frequency
   drifted 9.3e-4 and 2.7e-4 from 20 to 210 ns against the 2e-4 that a staircase bears. Every bench runs the
   bias without mismatch. Not yet fixed.

d2s duty at ff_cold
   A plain inverter's threshold does not follow vring, so the first d2s drifted to 46% duty at ff_cold. Fix:
   ac-coupled inverters, each biased at its own trip point through a feedback resistor.

Band switching transient
   With equal driver inverters a band change dipped the frequency by 10% for 1.5 ns, because the heavy band
   lines switched slowly. With per-bit sizing it overshot by 15%, because a bank capacitor turns off near
   0.2 V but on only near 0 V. Fix: band-line NMOS twice the PMOS, and fine lines binary-weighted.

Varactor ratio study
   nfin=0 crashes ngspice, so a pure NMOS or PMOS varactor could not be compared directly. The ratios 4:6, 5:5
   and 6:4 were compared instead, and 2:3 NMOS to PMOS fins gave a step flat within 0.3% over bands 4, 18 and
   28, against 5% for the others.

Short-term supply sensitivity at ss_hot
   After a 10 mV step the ring moves 0.485% per 10 mV at ss_hot against 0.35% (start-up bench, run of commit
   c9107dc). The header's gate holds its source voltage for microseconds, and at ss_hot the header sits 0.151 V
   from triode, where its current moves 2.0% per 10 mV of drain voltage (0.86% at 0.21 V). Three attempts missed:
   a sink gated by the supply (0.027% off per 6 fins for 1.4% of frequency), a weak sink on the header's gate
   (0.437% at ss_hot but −0.065% at ff_cold), and the header with its mirror at four times the fins (0.24 to
   0.29% at ss_hot, but the ring 4.8% slower and every band end moved). Not fixed; a ring that reaches 4.0 GHz at
   a lower ring supply is the remaining route.

Logic
-----

vlnggen library name
   vlnggen names its library after a .v source, so .sv sources gave a library named .so. Fix: the build
   runs in its own folder and renames the result.

One lock window read beats as lock
   A single 32-cycle balance window read a free-running ±90 MHz beat as lock for 576 to 608 of 3000 cycles.
   Fix: lock needs two consecutive balanced windows as well as no slip.

Slip check on the rising edge
   In lock the feedback edge sits on the rising reference edge, so sampling the Gray count there read ±1
   and looked like slips. Fix: the first synchroniser stage samples on the falling edge.

Yosys top module
   read_slang picked the wrapper as the only top and flattened into it. Fix: read_slang --top menhir_logic.

Reset at time zero in the test
   rst_n started at 0 with no falling edge, so the asynchronous resets never fired, and an unknown count
   let the slip check pass silently. Fix: the testbench starts rst_n unknown and then drives it low.

Icarus and unknown concatenations
   Icarus returns 1 for $isunknown of a concatenation, and warns on constant selects in always_comb. Fix:
   an xor reduction, and assigns with a named generate loop.

Wander after a short narrowing gear
   With a 16-cycle narrowing gear the spine end wandered 87 ps (cold start) and 183 ps (stored start) after the
   shift to tracking in the logic's Icarus loop, and a 64-cycle gear was chosen at first. Cause: the testbench
   DCO fixed each divider period from the code at the start of that period, so a code change waited a whole
   period and the averaged code read about 0.6 LSB low. The loop filter was not at fault. Fix: the testbench DCO
   integrates its phase, after which 16 cycles enter tracking within 2.1 to 3.6 ps, and 16 is the default.

Count window after a restart
   A restart written during band search left its count window running, and the window opened 15.5 cycles after
   the next band change, inside the ring supply's settling. Fix: a restart drops any window in progress.

Band steps counted too briefly
   With 512-cycle band-step windows at ratio 12 and a 1.6 MHz LSB, the worst counting error of a band step
   (8.5 MHz) exceeded the acquisition step (8.2 MHz), and a hop slipped. Fix: 1024-cycle windows at fine codes
   16 and 48.

Divider
-------

Divider bench stalls at 2 ps at ff_cold
   At ff_cold every ratio run stopped at 2 ps with a time step too small, reported on the clock driver's input
   node, and at 1.5 ps the ratio 13 run did; at tt and ss_hot 2 ps runs through. Gear, backward Euler, a lower
   xmu, a larger gmin, a tighter reltol and KLU each kept the stall at the same or a nearby time, and for a while
   a run that stalled went again at 1 ps. Cause, read from the slopes of every node at the last accepted point
   of the ratio 12 run: the bench's logic input on the counting tap drove a net with no wire load, which every
   other net carries, so it switched 0.54 V in one 2 ps step. Fix: that net carries its 0.15 fF, and every run
   at ff_cold goes through at 2 ps, 121 CPU s against 176 at 1 ps, with the same figures (run of 2026-12-22);
   the model bench's divider deck got the same load and its clock net's. The retry at 1 ps stays for a stall on
   another edge, and the log gives each run's step. A wire load on the detector-offset deck's logic input did
   not help there: that deck then stalled on a reference clock edge instead, so its retries stay.

Realignment from the first cell's mod-out
   No reset state puts the first cell's mod-out on the right edge for every ratio, because the states before
   that edge depend on the p bits. Fix: the output is set by the second cell's mod-out, one input period
   earlier with the same count, behind an arming node that keeps the reset state from setting it at release.

Ratio 16 counted 17 at tt
   In the toggle flop the floating-low first-stage node was coupled up to 0.29 V by the mod-out rise and by
   charge from the PMOS stack, so the output rose again. Fix: the static p device next to that node and
   one-fin logic PMOS, which leave peaks of 31 mV or less at every corner.

Operating point at ff_cold
   The divider bench stopped at the operating point with a time step too small. Fix: the bench starts from
   zero with the divider held in reset.

Dynamic output level at ss_hot
   At ratios 18 and 31, 4 GHz and ss_hot, the output's high level fell to 0.42 V and its low rose to 0.18 V by
   charge sharing with the idle reset stacks. Fix: the static control device sits next to the output in each
   stack, giving at least 0.59 V high and at most 14 mV low.

Range extension by reset
   Holding the last cell in reset below ratio 16 would fight its running clock (found on paper). Fix: an OR
   gate on the third cell's modin.

Detector and retiming
---------------------

Reference pulse too short
   The replica's self-clearing pulse lasted 130 ps with a 4 fF delay capacitor. Fix: 18 fF, which also gives
   the logic hold margin at ff_cold.

Operating point with latches
   gmin and source stepping failed with the latches in the deck. Fix: the detector benches ramp the supply
   from zero and skip the operating point.

Transient ends at a breakpoint
   ngspice sometimes stops one rounding step short of a source breakpoint and ends with a time step too small.
   Series source resistors and moved edges did not help. Fix: the offset measurement repeats such a run with a
   maximum step 0.97 times shorter.

Systematic offset of 18.5 ps
   The StrongARM aperture of about 8 ps came on top of a clock buffer longer than the feedback buffer. Fix:
   two clock stages against four sized feedback stages, which centre the aperture on the reference edge.

Decision memory
   The NAND SR latch loaded the two sampler outputs differently with its state (0.5 ps), and the decision flop
   loaded the sampler's clock buffer with its state (0.2 ps). Fix: inverters between the sampler and a NOR
   latch, and a decision flop clocked through its own inverter.

Clock-to-q mismatch at ss_hot
   In the feedback retime flop the floating qb node was pushed 35 mV above the supply on every DCO cycle,
   which the replica never sees, so the two clock-to-q delays differed by 0.4 ps. Fix: a stacked keeper on qb
   in both flops, which match within 0.01 ps and also cut the output glitch from 0.18 V to 0.06 V.

Behavioural loop and block swaps
--------------------------------

Two Verilator libraries in one run
   The first behavioural divider was a second Verilator library, and ngspice crashed at start with two of
   them loaded. Fix: the behavioural divider is built from XSPICE d_tff flops.

Model detector followed the time step
   Model runs at 10 and 20 ps maximum steps differed by 8.5% on the correction slope. Trap integration of the
   phase erred where a 20 ps code-line ramp corner fell between time points, which left a 0.3 ps offset and
   flipped one decision near zero. Fix: 1 fs code-line edges in the behavioural deck, after which the two steps
   agree within 0.04%.

Start-phase sweep at half a period
   The model's phase hold parameter excluded -0.5, so a start at half a period aborted. Fix: a closed range.

DCO swap did not lock
   With the transistor DCO in the behavioural loop, band 23 did not lock, because its preset came from the
   first DCO cut and the wider ring had moved band 23 to 4.75 GHz, beyond the fine range. Fix: the preset is
   probed again on the DCO in use. The loop bench now finds its preset in the same run.

Presets read from short probes
   Probes of 8 ns read the DCO 2.3% low because the ring supply's decoupling settles over about 30 ns, and at
   band 18, fine 39 the swapped loop slipped cycles for its whole 0.9 us. Fix: 50 ns probes measured over their
   last 8 ns, and a 20 ns lead before the first code of every staircase.

Noise runs slowed by their own plots
   The spine path's ``.noise`` runs took 217 CPU s for 96 analyses, because ngspice slows with every plot that it
   keeps. Fix: every plot is destroyed once written, which gives the same densities in 4.4 s; the ring-noise and
   edge-noise runs went from 28.3 to 16.4 s and from 10.3 to 0.8 s at ss_hot.

Lock code outside the fit's anchor bands
   The first check on the fit's range required the band of each lock code to be one that the fit measured, and
   it failed at ratio 16, whose lock code sits in band 20 or 21 while the codes near 4 GHz measure bands 17 to
   19 since the latches slowed the ring. Fix: the band must lie inside the measured range, and the fit adds
   codes around 5.0 GHz for ratio 20.

Model bench over its budget with ratio 20
   The first model bench with ratio 20 took 593 CPU s at ff_cold, over its 9.5 minutes. Fix: the detector's
   sources are folded once per bandwidth solve instead of once per trial sigma (6.7 to 0.9 CPU s, the same
   result), and the window at ratio 20 takes five releases, which leaves its ends known to 11 ps.

Supply step through a series source
   The first transistor run of the loop through a supply step added the step with a behavioural source in series
   with the supply. That changed the lock run's numerics, and its 4 ps run stopped with a time step too small at
   73.2 ns, 211 ps after the reference edge of the cycle in which the loop closes. Fix: the step is written into
   the supply's own PWL source when the run pauses at the start of the tracking gear, so the circuit up to the
   step is the lock run's own, and the run held its 4 ps step to its end (commit 2888e7e).

Ring bench and measurements
---------------------------

Step check aborted at coarse steps
   At 5 ps the transient aborted with a time step too small at all three corners, and at 2.5 ps at ff_cold.
   At first an aborted run counted as not converged and the step was halved, which doubled the ring bench at
   ff_cold. The abort came at the same time in the run whatever the solver options (trtol, xmu, gear, itl4,
   gmin, rshunt, reltol, abstol, the sparse solver), always on an output edge of the d2s. Cause: the dummy
   output stage of the d2s drove nothing but its own 0.15 fF, so it switched in about 2 ps and the solver
   failed to converge on that edge at a coarse step. With 2 fF on that node the 2.5 ps run at ff_cold went
   through. Fix: the dummy drives a copy of the spine's first repeater and its segment, as the real output
   does, which also gives both halves of the d2s the same Miller load. The step check then passes at 5 ps at
   every corner.

Whole loop aborts at 5 ps
   With the oscillator converged at 5 ps, the whole loop deck still aborted with a time step too small at
   1.03 ns, on the first edge of the detector's clock buffer, and a detector deck at 5 ps aborted on its first
   feedback clock edge. Tighter truncation control (trtol, xmu) only moved the abort later, and reltol=1e-4 ran
   through at a cost above that of a 2.5 ps step. Cause: after a failed Newton iteration ngspice cuts the step
   and retries from the failed iterate, and the kit's compiled BSIM-CMG has neither voltage limiting nor a
   predictor in ngspice's OSDI load, so one diverged iterate on a fast edge is never recovered. Fix: the loop
   deck runs at 2.5 ps, and the detector offset at 2 ps.

Loop at coarser steps stops on the divider's first edges
   With the guards of the reference edges and of power-up, a tt lock run at 5 ps and an ff_cold short run at
   3.2 ps each stopped with a time step too small about 0.2 to 0.6 ns after the divider's release, on the
   first edges of the gated clock and of the second divider cell, whose nodes all start from the rails; an
   ff_cold run at 4 ps stopped at 3.9 ns on an output edge of the d2s. A guard of 2 ps breakpoints over the
   first 0.8 ns after the release only moved each stop 0.5 ns later, and reltol 2e-3 or vntol 100 uV left 3.7
   Newton iterations a time point on 40 ns of the tt deck, 92% of its time in the kit's device evaluation (runs
   of 2026-12-22). Not fixed: the loop stays at 4 ps, and 2.5 ps at ff_cold, as in "Whole loop aborts at 5 ps".

Fine steps read through numerical noise
   The first ring bench at a 5 ps step read a fine-step ratio of 1.41 at tt, against 1.15 before, with steps
   scattered by about 7% from code to code. Cause: trap at 5 ps leaves 180 fs of period-to-period noise on the
   ring's edges, and 42 fs at 2.5 ps, against the 20 fs that the fine-step estimator is built to bear, and the
   step check compared only smooth figures, on which that noise cancels. Fix: the fine staircases run gear at
   2.5 ps (5 to 23 fs over the corners), the step check also measures the edge noise and holds it within 20 fs,
   and the frequency of each code is read from all sixteen edge sets of the eight ring nodes over 7 periods.

Fine staircases at gear 2.5 ps at every corner
   The fine staircases ran gear at 2.5 ps at every corner, 874 of the 1,110 CPU s of the tt ring bench. Read by
   cubics through four samples, trap at 5 ps carries 5 to 24 fs of edge noise at tt and under 2 fs at ss_hot,
   which the six-period estimator bears, but up to 90 fs at ff_cold in bands 6, 17 and 21. Fix: the staircases
   run trap at the band ends' 5 ps where the check's trap noise is within 20 fs, and gear at 2.5 ps elsewhere;
   every code's own noise is read, and a trap staircase with a code above 40 fs runs again at gear. At tt band
   17 read a fine-step ratio of 1.1166 at trap 5 ps against 1.1177 at gear 2.5 ps, and band 21 1.1389 against
   1.1365, at half the cost. Gear at 3.3 ps carried 23 fs at ff_cold in the check and read band 18's ratio 1.9%
   high, so ff_cold stays at 2.5 ps (runs of 2026-12-22).

Step check on absolute frequency
   The step check asked the absolute frequency at a step and at half of it to agree within 0.1%, which no row
   needs, and picked a step twice as fine as the rows required. Fix: the check runs fine codes 0, 32 and 63
   of band 16 at both steps and holds each figure that a row uses to a tenth of that row's smallest margin:
   the frequency within 1%, the fine range within 1% and the tuning curve's shape (upper half of the range
   over the lower half) within 2%.

CPU time of parallel runs
   The run helper counted the CPU time of every child process, so two runs in flight mixed their figures. Fix:
   each run reports its own CPU time, taken when it is reaped.

Slow first code
   The first code of each run read 0.12 to 0.15% low, and a jump of 11 bands inside a staircase read 0.15% low
   at the new band's first code, while the ring supply's decoupling settled. Fix: a 20 ns lead before the first
   code and after any jump of more than one band, and a check that a staircase's fine 0 and 63 agree with the
   band-end sweep within 0.02%.

Eight periods a code
   On equal steps with 20 fs of edge noise, 8 measured periods read a fine-step ratio of 1.07 to 1.09. Fix: the
   frequency is the least-squares slope of edge times, and fine staircases measure 16 periods, which read 1.02
   to 1.04 at 4 MHz a code and at most 1.044 at 1.6 MHz a code.

Duty test that could not fail
   A glitch test of the duty measurement could not fail, because threshold crossings always alternate. Fix: a
   clock stuck high.

Loop deck on the typical models
   A short transistor run at ss_hot ran its DCO 5% fast. Cause: the loop deck took the default header, which is
   the typical corner's whenever the bench runs outside signoff. Fix: the deck takes the corner's header.

Supply bench without the spine segment
   The first whole run with the supply step in its own bench stopped it at every corner on an unknown subcircuit,
   because its cell list in the configuration left out ``spine_segment``, whose copy loads the d2s's dummy half,
   and a run outside signoff reads every netlist itself. Fix: the cell list names it, and the supply bench under
   ``signoff sim`` at tt gives 0.166% per 10 mV again.

Adjacent bands in one staircase at 5.0 GHz
   The first ratio-20 ring run failed at ss_hot: band 28's first code departed 0.031% from the drift line of its
   repeats, because bands 27 and 28 ran in one staircase and the sweep waits its 20 ns lead only after a jump of
   more than one band, so that code was read 1.5 periods after band 27's last. The same run refused trap at tt on
   139 fs of edge noise after the one-band jump. Fix: each band of the ratio-20 table runs from its own power-up,
   and trap at 5 ps then holds at tt and ss_hot.

Sign-off time
-------------

Sign-off over 30 minutes
   A whole ``.ci/run`` took 50 minutes (3,028 s, 1,929 s of them in the specification check) against 30. Causes:
   the tt loop bench took 1,441 s alone, 1,194 CPU s of it the lock transient (154,000 steps at 2.5 ps), and
   it could start only once a divider bench had ended, about 7 minutes in, because signoff starts the benches in
   the order of the locked rows, one core each; each planted fault reruns its row at every corner on 2 of the
   8 cores, so the divider fault ran its bench in two rounds; and the ring bench measured 8 periods a code
   for edge noise that was the edge reader's own (next entry). An earlier version of this note put the lock
   transient at 364 CPU seconds alone and blamed a fourfold slow-down under load; neither held for the
   committed circuits. Fix: the divider bench counts 2 periods a ratio at a 2 ps step (1 ps where the kit's
   models stall, "Divider bench stalls at 2 ps at ff_cold"), the loop bench probes 6 bands for its preset, runs
   at 4 ps with trtol kept at 7 ("XSPICE lowers trtol"), except at ff_cold, where 4 and 3.2 ps stalled some
   minutes into the short run and it runs at 2.5 ps, and its short runs place the step 16 cycles after closure
   in place of 28; and the ring bench measures 6 periods a code. The whole run that followed took 1,677 s on
   commit 37c1519, and the next, on commit f678e64 with the same figures, 1,869 s, every bench 5 to 20% slower.
   Then the divider bench ran at 2 ps at ff_cold too ("Divider bench stalls at 2 ps at ff_cold"), the fine
   staircases at 5 ps at tt and ss_hot ("Fine staircases at gear 2.5 ps at every corner") and the short runs
   took their step 12 cycles after closure: the whole run on commit f6f39bc took 1,698 s and 126.4 CPU minutes,
   the faults 346 s against 500. The ring benches at tt and ss_hot now end by 800 s, but the tt loop bench,
   which starts at 105 s, and the ff_cold loop bench, which starts at 360 s when the second model bench ends,
   still set the specification check at 1,294 s, so the margin under 30 minutes is under 2 minutes; the run on
   commit 54ad1b2, with the ring bench's supply runs added, took 1,728 s, and on dd636b3 1,592 s.

Edge noise that was the reader's
   The step check read 30 fs of edge noise at gear 2.5 ps at every corner, so the fine staircases measured 8
   periods a code in place of 6. Cause: each edge was read by a straight line between the two samples around the
   threshold, which misreads a curved flank by tens of fs as the sampling phase moves. Read by a cubic through
   four samples, the same ff_cold check run gives 5 fs, and the tt check 1 fs (runs of 2026-12-22). Fix: the
   ring nodes' edge sets are read by ``measure.smooth_crossings``.

XSPICE lowers trtol
   With the logic's ``d_cosim`` in the deck, ngspice lowers trtol from 7 to 1 for the whole circuit. At a 4 ps
   cap the first 40 ns of the tt lock run then rejected a fifth of its steps and took 136 CPU s, against 124 at
   2.5 ps, and a whole run at 3.3 ps took 1,389 CPU s for 110 cycles. Fix: ``set xtrtol=7`` keeps the default;
   the same 40 ns took 98 CPU s at 4 ps with no step rejected, and the tt lock run 809 CPU s (runs of
   2026-12-22).

Sign of the correction read from four cycles
   A tt lock run at 4 ps averaged fine code 36.4 over the 8 cycles before the 20 ps reference step and 37.0 over
   the 4 after it, which read as a correction of the wrong sign in a loop that locked. Cause: the step is as
   large as the acquisition gear's limit cycle (about ±20 ps at 3 LSB a cycle), so a few cycles' average reads
   the limit cycle's phase. Fix: the sign is read over every cycle after the closing slew, as the fine code in
   the cycle after a late spine end less that after an early one (``loopmeasure.code_response``), +4.3 LSB in
   that run.

Model agreement read from one run
   With the step 16 cycles after closure in the short run at ss_hot (4 ps), the transistors corrected the step
   at 9.97 ps a cycle and the model at 12.14, 21.9% apart against the row's 20%, where the same bench with the
   step 28 cycles after closure had read 4.6%, and tt runs at other steps read 0.6 to 10%. Cause: the 20 ps step
   is as large as the acquisition gear's limit cycle, so the slope of the step's own run of constant sign
   carries the limit cycle's phase at the step, which the model, started alike, matches only within a few ps.
   Fix: both slopes are the mean over every run of constant sign within 12 cycles of the step, each from its
   largest error to its change of sign (``loopmeasure.mean_step_slope``).

Doubled wire loads and crossings
--------------------------------

Model's counting tap on its feedback edge
   With every wire load doubled the model bench stopped at all three corners on its own check that the
   counting tap gives floor(ratio/4) edges a divided period, reading 2 and 4 in turn at ratio 12. Cause: in the
   behavioural oscillator the tap and the feedback edge both rise at the end of a count where the retime takes
   no whole dco period, and the solver placed the tap edge up to 90 ps to either side of the feedback edge, so
   a count taken from the feedback edge moved a tap edge from one period to the next; with single wire loads
   the same runs happened to keep one side. Fix: ``loopmeasure.tap_counts`` opens each period's window one dco
   period before the feedback edge, which reads 3 in all 123 periods of that run (2026-12-23).

Realignment a dco period off with doubled wire loads
   The ff_cold short run with doubled wire loads closed with the spine end 205 ps early, about a dco period
   less 45 ps, where single loads closed within 6 ps, and its closing slew at about 11 ps a cycle outlasted the
   step 12 cycles after closure, so the bench stopped. Fix: a slew that outlasts the step moves the step to 4
   cycles after the slew's end in a second short run, which repeats the first up to the step. There the slew
   ended 20 cycles after closure, and the second run took the step in cycle 42 and corrected it at 11.55 ps a
   cycle with the right sign and 36 feedback edges in 36 cycles, but its two runs (726 and 948 CPU s) with the
   preset and offset runs overran signoff's 30 minutes for a bench on a loaded machine (2026-12-23), so that
   point still has no figure and stays in the pending list.

Model bench anchored near 4 GHz
   At ff transistors with the resistors and capacitors 15% high the model bench stopped on its first
   staircase, which holds band 17 for dwells sized for anything above 3.6 GHz: band 17 ran below that and gave
   16 of the 17 edges needed. Not fixed: the crossing is listed in the pending list.

Ring-noise bias points without an operating point
   At ff_cold with doubled wire loads, and at ss, 0.665 V, -40 C, the model bench's ring-noise deck, which
   holds the ring at bias points over a cycle for ``.noise``, found no operating point at two of its points
   ("Transient op failed"), so their noise plots were missing and the bench stopped. Not fixed: both cases are
   in the pending list, and the two tables list those runs as giving no figure.

Spine and feedback path
-----------------------

Closing error off centre
   With the release captured on the returned clock's high phase alone, the first windows measured in the
   loop's frame were -141 to +109 ps at tt and -160 to +90 ps at ss_hot at ratio 16, -0.64 of a period at
   ss_hot, because the return line's delay (64 ps at tt, 92 ps at ss_hot) moves the window early. Fix: the
   release reaches the first latch stage through three minimum inverters, about 16 ps at tt and more at ss_hot,
   after which the windows were -0.50 to +0.50 of a period at tt and -0.58 to +0.42 at ss_hot (model bench logs
   of 2026-12-23).

Divider's release latch name clash
   The first deck with the two-stage release latch stopped with "device already exists": the new master stage
   reused the name of the divider's output-set device ``Nap``. Fix: the master stage's devices are ``Nmp``,
   ``Nmc`` and ``Nmr``.

Replica flop's first edge lost at ff_cold
   The window deck at ff_cold read no replica edge at the first release. The replica flop came out of power-up
   with its precharged node low, which only its clock's fall clears, and the reference pin had not yet fallen.
   Fix: a reference pulse during power-up while the release flop is held set.

Lock run stopped behind the reference copy
   The tt lock run with the spine stopped at 4 ps with a time step too small at 97.1 ns, 107 ps after a
   reference edge, where the detector's clock buffer switches once the edge has passed the reference copy and
   the replica flop. The guard that holds the step short covered only the first 48 ps after each edge, where
   that buffer switched before the copy was in the path. Fix: the guard covers 40 to 200 ps after each edge,
   and the run went through at 4 ps (1,104 CPU s, 2026-12-23). A stalled run's log is kept beside the rerun.

Phase sweep at ff_cold
   At ff_cold the sweep deck stopped with a time step too small at 4 and 3 ps without mismatch, and with seed
   1's offsets at every step down to 2 ps, at nodes that change with the try (the drivers' inputs, the launch
   flop's data), during power-up or at a detector clock edge. On seed 1 at 4 ps, neither a wire load on the
   driver inputs, a driver without its source resistance, gear, a looser reltol, rshunt nor a slower supply
   ramp helped, nor rshunt at 2 ps; 1 ps ran through. Fix: the sweep starts at 2 ps at ff_cold and goes down
   to 1 ps, and the window deck starts at 2.5 ps there. The ff_cold sweep then took 238 CPU s, two of its transients at 1.5 ps.

Phase sweep cost
   The first sweep through the spine path, 8-period reference cycles at 2 ps with seven skews a round, took
   197 CPU s for the flip without mismatch and two seeds at tt, about 330 s for four seeds, against about 90 s
   for the old sweep without the spine. At 4 ps with 6-period cycles and five skews a round the same took
   110 s, and agreed with the 2 ps sweep within 0.3 ps on the flip without mismatch and 0.7 ps on each seed,
   against the ±25 ps of the row, so the sweep runs so at tt and ss_hot.

Short run at ff_cold at a longer step
   To shorten the ff_cold loop bench (1,398 CPU s with the spine, 1,008 of them in the short run at 2.5 ps),
   the short run was tried at 3.2 ps. It stopped with a time step too small 47 ps after a falling reference
   edge, where the detector's clock falls behind the reference copy; with the guard on the falling edges as
   well it stopped again at 72.5 ns, away from any reference edge (2026-12-23). Not fixed: the short run stays
   at 2.5 ps at ff_cold.

Logic flow
----------

Count clock missed through the kit's adder map
   The first routed logic missed setup on the 550 ps count clock at the slow corner: the platform's half-adder
   map made the 13-bit count a ripple chain of about 860 ps. Fix: the flow's adder map is emptied, so abc maps
   the parallel-prefix carries that Yosys writes, and the count closes.

Flow bench past its time
   The first sign-off run of the flow bench stopped at its 20 minutes on a busy machine: the detailed router
   needs two full passes of 4 to 6 minutes and a shorter third for 5,529 cells on one thread. Cell padding of
   one site cut pin access from about 100 to 14 s; utilisation from 35 to 72%, the top routing layer at M5 or
   M7, the M1 and M2 rails removed and more padding gave no shorter route, since the first pass leaves about a
   thousand violations in each. Not fixed: the bench has 30 minutes and took 14.5 CPU minutes in the whole run
   of commit d9fdf97, against the plan's 6, and it sets that run's specification check.

Clock uncertainty lowered to pass
   During the flow work the clock uncertainty went from 20 to 10 ps, where 20 ps had left 5 ps of setup slack on
   the 550 ps count clock, so the timing held less margin than the constraint claimed. Fix: 20 ps again, with the
   core at 40% utilisation and routing up to M7; the flow alone on commit a276a86 gives 27.4 ps of setup slack at
   the slow corner and 16.3 ps of hold slack at the fast one, with no routing violation.

Spine bench
-----------

Spine bench at ff_cold
   At ff_cold the spine bench's first run stopped with a time step too small at 2 ps. Fix: a run that stops goes
   again at 1.5 and then 1 ps and keeps that step for the later seeds; 1.5 ps read the duty within 0.01% of
   1 ps there.

Pulse source into the d2s
   A rail-to-rail pulse with the ring's edges read the d2s duty 0.18% higher at tt than the ring's own node
   waves. Fix: the bench runs the ring once at a mid code and replays one period of p1 and n1, as nine
   harmonics, through the ring stage's resistance.

Loop gain over corners
----------------------

Tracking bandwidth spread by a step in Hz
   The trim held the tracking step as a share of the output frequency, through the unit step. The jitter budget,
   which solves the detector's timing error and the bandwidth together, puts that error mostly in the fine
   code's own dither, in proportion to the LSB, so the detector's gain falls as the LSB grows and the loop gain
   follows the step in LSB. The step in Hz spread the tracking bandwidth from 3.46 MHz (ff_cold, ratio 18, P = 8)
   to 8.72 MHz (ss_hot, ratio 12) in the whole run of commit d9fdf97, and to 10.22 MHz at ss, 0.665 V, 125 °C with
   the passives 15% low, over the 10 MHz of ``tracking_bandwidth_near``. Fix: the tracking step is the tracking
   gain register in 1/256 LSB (reset 10), not scaled by the unit step; the budget then puts every corner and
   crossing between about 4 and 7 MHz.

Tracking integral tied to the tracking step
   With the tracking step at 10/256 LSB everywhere, its integral, round(20·P/128) = 2/1024 LSB, is 4.1 kHz a
   cycle at a 2.05 MHz LSB, under the 4.5 kHz a cycle of a 165 °C ramp in 400 µs at 3.0 GHz, and the ratio 12
   ramp of ``make rtl-test`` lost lock for 20,144 cycles. Fix: the tracking integral follows the unit step,
   ceil(5·U/64)/1024 LSB, a constant share of the output frequency a cycle.

Pair fins set by the in-band step alone
   The pair's fins, 4 nmos to 6 pmos, were chosen for the flattest step within a band, where a pmos bank alone
   is as flat (ratio 1.140 against 1.139 at tt). Over corner and supply the step at 4.0 GHz then spread 1.43
   times (3.23 MHz at ss_hot, 4.63 at ff_cold), because the pmos varactor's step falls 19% from tt to ss_hot and
   rises 32% to ff_cold while the nmos varactor's moves by under 7%. Fix: 10 nmos to 3 pmos fins, whose spread
   is 1.20 with an in-band ratio of at most 1.16 at the three corners (technique study, ``doc/technique.md``).

Nodesets on the code drivers
   The first version of the ring-noise runs' nodesets took every free node of the dco from the baseline
   transient, the code drivers' outputs with the bias's nodes. At ff_cold the d2s edge's white term then read
   41.7 ns rms, against 0.152 ps with no nodesets or with the bias's alone, and the budget found no timing error
   consistent with the loop. Fix: only the bias's nodes, which have more than one operating point, are set.

Staircase near 4 GHz sized for 3.6 GHz
   At ff, 0.735 V, −40 °C with the passives 15% high, band 17 runs at 3.23 GHz and the model bench's first
   staircase, whose dwells were sized for 3.6 GHz and above, held 16 periods where 17 were needed. Fix: where a
   code holds too few periods, the low ends of the staircase's bands are run first and it runs again sized for
   the slower of them.

Start-up read on the output buffer
   The power-up check counted the d2s output's rising edges between 3 and 8 ns. At ss, 0.665 V, −40 °C the ring
   starts at 5.3 ns and the window held 8 of the 9 edges asked for, so the table read no start; the same ac-coupled
   buffer toggles at its own trip point while the ring is still. Fix: the check reads the ring's four
   differential pairs, runs until the bias's start signal has fallen plus 20 periods of a slow ring, and prints the
   start time.

Closing slew slowed by the preset's error
   At ss_hot with doubled wire loads the short run closed with the spine end 158.9 ps late and the acquisition
   gear slewed it out at 8.4 ps a cycle, not 11: the preset from the band ends sat 0.7 LSB above the lock
   code, so the gear's 3.16 LSB step moved the frequency by only 2.4 LSB against the error, and the slew had not
   turned by the reference step 20 cycles after closure. Fix: the step comes 26 cycles after closure.

Ring latched in its common mode at power-up
   At tt with doubled wire loads the model bench's second staircase powered up at band 6, fine 32 and the ring never
   started: its nodes rested at p1 = n1 = 0.325 V, p2 = n2 = 0.036 V and so on, while the ac-coupled d2s toggled at
   its own trip point. Each p node equal to its n node turns the crossed ring into an even ring of eight inverters,
   which latches with the stages alternately high and low. Cause: with the latches between the pairs at 0.4 of the
   forward drive that state is stable. A 5 fC kick on n1 did not move it; with every pair shorted for 22 ns and then
   released (study runs of 2026-12-23 on commit 2f38027, the latch fins changed for the other ratios) the ring stayed
   there at tt and ss_hot at bands 0 and 31 and both wire scales, and powered up from zero at tt with doubled wire
   loads, fine 32, it latched at band 6 and started at the 15 other even bands. Power-up reaches the state or not
   through the 3 fins of asymmetry, so the codes that start do so by chance. In the same shorted release at 0.45 of
   the forward drive the ring stayed latched at tt, ss_hot and ff, 0.665 V, 125 °C at both bands and at ss, 0.665 V,
   -40 °C at band 0, and left only at ff_cold; at 0.5, 0.55 and 0.6 it left at all five points, both bands and both
   wire scales.

   Attempt 1 (commit 7cb5b5a): latches at 0.6 of the forward drive (235 and 176 fins), a ring-bench run that holds
   the ring in both common-mode states at its lowest and highest codes for the operating point and releases it, and a
   project row asking that it starts. The ring benches passed every row at the three corners and the crossings and
   technique tables were rerun (commit d7fb91c: every crossing with its model row, the pairs' spread 1.20). The
   stronger latch slowed the ring by about a tenth, so 4.0 GHz moved from band 18 to bands 20 and 21, and the loop
   bench broke: its preset window of bands 15 to 20 held 4.0 GHz at no band at ff_cold and left the ss_hot law one
   neighbour band short, and at tt the transistor lock run stopped with a time step too small at 73 ns at 4 ps, which
   the ring at 0.4 does not do there. Its rerun at 3.2 ps passed the run's 24 minutes, but that day's host was about
   1.35 times slower than on the day of the whole run of commit 608c1a0: in the whole run of commit 6a0e340, on the
   unchanged ring, the tt lock run at 4 ps also passed its 24 minutes and the ring benches took 16.3, 15.8 and 24.9
   CPU minutes against 12.1, 11.7 and 17.9. Not landed: the ring on main keeps the latches at 0.4, and
   ``signoff/pending`` holds the fault. A fix takes the latches to 0.5 or more together with a loop bench whose
   preset bands follow the ring's band ends and a lock run that holds its time step. At 0.5 (study runs on commit
   752ba1b) the ring bench met every ring row at the three corners with 4.0 GHz one band up, and at tt with doubled
   wire loads the ring started at band 6, fine 32, where the ring at 0.4 stays latched.

   Fix (commit d430976): latches at 0.5 of the forward drive (195 and 146 fins, 149 on the one that breaks the
   symmetry), together with a loop bench that places its band window from probes of band ends, and the start-up
   bench (commit 424f8e7), which holds the ring in both common-mode states at (0, 0), (6, 32) and (31, 63) and
   releases it, starts it from three seeded random states with 10 mV mismatch and powers it up at the three
   codes. In its runs of 2026-12-24 (``signoff sim``, schematic) every case started at tt, ss_hot, ff_cold and at tt
   with doubled wire loads; the slowest was the release from the even state at band 0 at ss_hot, 7.07 ns. The
   same bench on a copy with the latches at 0.4 counted 6 failures at each corner, every release.

Loop runs past their limits on a slower host
   The whole runs of commits 6a0e340 and 0d2fc39, on the circuits, benches and logic that passed in 1,696 s at
   commit 608c1a0, failed: the tt loop bench's lock run passed its 24-minute limit and the ff_cold loop bench's
   short run its 20 minutes, and in the second the ff_cold ring bench passed signoff's 30 minutes. The host ran
   the same benches 1.35 to 1.45 times slower (tt ring bench 16.3 and 17.3 CPU minutes against 12.1). Cause: the
   loop bench bounds its transistor runs in minutes, so the verdict follows the host's speed, and the longest
   benches have too little margin under signoff's 30 minutes. Fix (commit 752ba1b): every transient stops at
   three times the time points of its fixed step (``stop after``), a third above the most that any deck took (the
   guarded short run, 1.36 times), and a run stopped there fails; the loop deck sets the same count for its lock
   part and its hold, and a pause without the tracking gear is that stop. The wall-clock limits are gone but for an
   hour's guard against a hung ngspice. The tt loop bench now runs the divider beside its lock run, after the phase
   sweep. On that commit the tt loop bench took 1,427 s of wall time (the lock run 1,356 CPU s for 132,269 time
   points, against 968 CPU s in the run of commit 608c1a0) and the ff_cold one 1,450 s, each beside five other
   ngspice runs (``signoff sim``, 2026-12-23), with the figures of commit 608c1a0. The whole run of commit fa936c2
   then passed in 1,828 s, the tt loop bench taking 1,321 s and the ff_cold one 1,370 s, and that of commit c87fd60,
   where spice.run alone judges every count stop, in 1,936 s. Not fixed: the tt lock run and
   the ff_cold ring bench still leave only a few minutes under signoff's 30 on a slow host; ``signoff/pending``
   keeps the figures under ``plan_budgets``.

Guard of the detector's clock edge
   To cut the loop's time points, the guard (breakpoints every 2 ps for 160 ps after each reference edge, which
   cost about 380 of the 1,381 points a cycle in the ss_hot short run) was tried away and narrowed, in runs of the
   first 30 reference cycles outside the project (2026-12-23). Without the guard, at 4 ps, the run stopped with a
   time step too small at 0.14 ns at ff_cold (also with ``itl4`` at 50 and with the power-up guard alone; 0.94 ns
   with gear) and at 13.08 ns at tt, on the fourth detector clock edge, and ran through at ss_hot (1,023 points a
   cycle). A guard of 40 points starting 30 ps before the clock edge, measured in those runs, stopped at the same
   13.08 ns at tt, and at ff_cold at 2.5 ps it stopped at 13.06 ns, as the run without a guard did, although the
   full guard's points, which run through there, lie within 1 ps of its own. At each stop ngspice spent 100
   iterations at every step down to 5e-24 s, with the sampler's precharged outputs coupled above the supply by
   the rising clock. A Newton iteration that fails at any step that short points to a discontinuity in the device
   equations rather than to the step's length, and the guard only moves the time points off it. Not fixed: the
   full guard stays, with the steps of the last passing runs.

Lock run at 5 ps on the new ring
   With the latches at 0.5, the whole tt lock run at 4 ps with its guard ran through (loop bench, ``signoff
   sim``, 2026-12-24: 1,640 CPU s for 130,929 time points, beside seven other ngspice runs). To shorten it, its
   deck was run to 120 ns at 5 ps outside the project, once as it is and once with the detector's clock buffer
   cut to 2 and 1 fins, so that the clock rises over about 6 ps and no 5 ps step spans it. Both stopped with a
   time step too small at 70.50 ns, 1.50 ns after the reference edge of cycle 17, the cycle before the loop
   closes, and far from the guarded detector clock edge, so the slower buffer was not kept and the stop's cause
   is not yet known. Not fixed: the lock run stays at
   4 ps.

Operating points of the held-node noise runs
   With the bias's nodesets, two held points of the ring-noise runs still found no operating point at ff_cold with
   doubled wire loads (gmin and source stepping and the transient start all failed). 1 Tohm from every node to
   ground let them converge, but the same shunts then lost two points at ss, 0.665 V, −40 °C that converge without
   them. Fix: the run goes with the shunts and, where an operating point fails, once more without them; the
   shunts add 0.017 fA²/Hz of current noise a node, and the tt model bench's jitter read 1.353 ps with and
   without them.

Hop counts fixed from the earlier law
   The logic bench's drift cases asked for at least 5 hops over 165 °C and 2 over 70 °C. With the laws refitted
   for the 10 to 3 fine bank the same ramps gave 4 hops at tt and ff_cold and 1 in the worst-step case, with lock
   never lost. Fix: each case asks for the hops that its law requires, the ramp's share of the frequency less the
   first band's fine range, in steps of that band, and at least one.


Common-mode rest at a crossing with the latches at half the drive
   The crossings study on the ring with its latches at 0.5 of the forward drive (``python3 benches/study.py
   crossings``, commit 9e496a9, schematic) found that at ss, 0.665 V, 125 °C with the passives 15% low the ring
   released from either common-mode state at codes (0, 0) and (6, 32) did not start within 15.6 ns: four start
   failures, where every corner and the other crossings had none. Its power-ups and its random starts did start
   there. Copies of the project at 0.55 and 0.6 run at that crossing (``signoff sim ... startup``, 2026-12-24)
   started every case, the slowest release after 1.58 and 0.99 ns. Fix: latches at 0.6 of the forward drive
   (235 and 176 fins, 179 on the one that breaks the symmetry), for margin at every corner and crossing; every
   bench, the model fit and the three studies were rerun on it.
Band steps learned under a ramp's drag
   The first learning rule judged the lock window before the hop and one window after it by the lock detector's
   quarter-window test. In the tracking gear's limit cycle one 32-cycle window's early tally ran from 9 to 23 at
   ff_cold under a ramp of 0.6 kHz a cycle, so about one hop in three was refused at random, and the window that
   straddled the shift into tracking was refused every time. A second rule judged pairs of windows over their sum
   (early and late within a quarter of 64) on both sides; on the ring with latches at 0.6 the pair before the
   shift read 23 early of 64 at ss_hot after a hop with the step written 6% high, because the step's own error
   drags the loop until the tracking integral has taken it up, and the step was refused. Fix: the pair before the
   hop must balance, the windows after it are not judged, a run of 32 between the hold's end and the shift
   refuses the step, and the step is learned at the shift back to tracking, as before.
   The loop test's and the logic bench's fast ramps (0.4 °C a microsecond) now learn from no hop, since their
   windows do not balance and the 10 and 30 ns settling of the loop test drags each hop into runs of 32; their
   checks take the step of before the ramp where no hop was learned, and a case of its own learns a step written
   6% high on a hop under a slow ramp.

Disturbance gear shifting twice
   With the return after one balanced window and a 16-cycle narrowing gear, 9 of the 12 steps of ±0.35% in the
   logic bench shifted twice, because the tracking integral restarted about 0.2 LSB off and dragged the phase into
   another run of 32. Fix: the return waits for two balanced windows and the narrowing gear lasts at least 64
   cycles after a shift.

Hop watched in every gear and a dead detector
   With the hop watched in every closed gear, a detector stuck early or late walks the band to 0 or 31 before the
   fine code rails, where it had railed in the band that it closed in (6,691 and 4,970 cycles at the loop test's
   law). The loop test's one-sided cases now check both: with hops disabled the rail in the closing band, with
   hops enabled the end band and its rail, and no lock in either.

Settled tracking phase at ss_hot on the new ring
   In the wire-load study on the ring with latches at 0.6 the ss_hot loop bench stopped: the model's 480-cycle
   settling run had 32-cycle means of −1.59 to −2.92 ps that never stayed within 0.25 ps of their mean, though
   after the first two windows they wandered about a fixed −2.1 ps with no drift. Fix: 64-cycle windows, whose
   means there lie within 0.21 ps of theirs; the CI run of commit 9fdda71 settled at −2.06 ps against the flip of
   −2.04 ps at ss_hot and at −1.45 ps against −1.46 ps at tt.

Band change fitted before its code source
   The model fit on the ring with latches at 0.6 put the band change at ff_cold 69 ps before the code source, with
   a 52 ps time constant, which the logic bench refused as a negative delay, so CI would have failed there. A
   first-order step with an earlier switch and a longer time constant fits the same edges along a valley. Fix:
   the switch is searched only from the code source on; the refit gives 0 ps and 6 ps at ff_cold, with an edge
   residual of 0.42 ps rms against 0.38.

Output edge carried past the end of a ring-noise run
   At ff_cold with doubled wire loads the model bench's ring-noise runs stopped with 202 output edges with kicks
   against 201 without: the kicks' total shift carried one d2s edge across the record's end. Fix: the last eight
   edges an interval before the end are matched to their nearest kicked edge, and a match farther than a quarter
   interval fails (tests/test_ringnoise.py).

Tracking gear entered with the acquisition gear's average
   On transistors at tt (loop bench, old logic, 2026-12-25) the narrowing gear had 13 late and 3 early decisions
   and the tracking gear then drifted late about 0.5 ps a cycle, since each shift loaded the exponential average,
   which still carried the acquisition gear's 3 LSB steps; at ss_hot the same entry left the run detector
   disarmed and a 10 mV step slipped the loop. Fix: each shift hands over the mean code over whole limit cycles
   of the gear before, and that hand-over arms the run detector.

Hand-over windows too short, or from the gear's first turn
   With 16-cycle windows, and with 32-cycle windows that could start at the narrowing gear's first turn, the
   logic bench's preset runs at the tt fit handed over codes up to 0.09 LSB off; the tracking gear's first run
   then reached 32, and the now-armed run detector shifted the gear (5 and 3 of 35 runs). The first turn sits in
   the acquisition gear's 10 ps swing, and a whole code of the modulator makes each end of the window uncertain
   by one LSB-cycle. Fix: windows of at least 32 cycles from the second turn, summed as the whole codes applied;
   every run then read within 0.04 LSB and none shifted. The narrowing gear then lasts 51 to 75 cycles, so it
   waits up to 96 (was 64).

Hop learning judged on a pair of windows
   After the hand-over change the learning case at the tt fit refused to learn: the two lock windows before the
   hop read 9 and 12 early of 32, outside a quarter of the pair, from the tracking gear's wandering limit cycle
   under the ramp. Fix: the four windows before the hop are judged over their sum (58 of 128 in the same run).

Bias started only on a fast supply edge
   The bias's fast start came from an RC timer on the supply's edge (16 ns). Every bench ramps the supply in
   100 ps; after a 1 µs ramp the timer never fired, and with the bias alone at tt the ring supply read 0.36 V at
   50 µs while the band search started 32 ns after reset. Fix: the logic drives ``bias_start`` through reset and
   16 cycles after, and again after a count that reads a stopped ring; from the slow ramp's state the ring starts
   2.72 to 4.31 ns into the start at the three corners.

Code line without its wire
   After the bias's start moved to the logic, the supply bench's step run at ff_cold stopped with a time step too
   small at d0, 133 ns after the step: the code line's node held only the bank driver's gate behind the bench's
   1 kΩ source, a time constant under a picosecond against the 5 ps step. Fix: the block benches give each code
   line 1 fF of wire, as the logic's lines have; the run then goes through and reads 0.181% per 10 mV as before.

Start-up bench crashed on a start that never rose
   Under the fault that leaves ``bias_start`` low, the start-up bench stopped on "the bias's start signal has not
   fallen" instead of counting start failures. Fix: a power-up whose start never rose is judged from time 0.

Regulator loop gain spread 40 times over corners
   The first regulated supply (a resistor as the standing load, a mirror-loaded first stage) crossed over at 2 MHz
   at ss_hot with the ring running and 159 MHz at ff_cold with it stopped (AC study of the bias with the ring as
   its incremental load, schematic): the header sat near triode at ss_hot, the first stage's gain ran 11 to 62 on
   its devices' output resistance, and a resistor load gives the header a gain of V/(n·Ut) with the ring stopped.
   Fix: a resistor of 2.2 kΩ across the first stage's output sets its gain, the second stage runs in weak
   inversion, and the standing load is a diode, whose conductance per current is about ten times a resistor's;
   the crossovers then span 21 to 166 MHz with a phase margin of 68° or more at the corners and crossings.

Start-up feedback through the reference
   With the reference's start-up device on vring, the regulator's loop gain at low frequency read 13 to 35 dB
   against 55 to 65 dB without it: the device fed vring back into every bias current. Fix: it senses the
   replica's node instead, which is also dead while the reference is off.

Set point charged too slowly at the start, then off after it
   The set point's 16 pF filter reached 0.07 V by the start's fall at ss_hot (sram switches across its resistor at
   mid supply), and the regulator held vring at 0.22 V. Later versions left vset 9 to 25 mV off after the start:
   a boost switched in its source's path lost headroom at ss_hot or leaked into the replica, and the cut of the
   gate clamp's sink kicked the mirror node by 24 mV, and the replica's current with it. The fitted law then
   missed the first code of each staircase by up to 5.3 LSB at ff_cold. Fix: a 4 pF filter with 3.2 MΩ, the
   boost switched at its gate and matched in its diode's drop, the replica at 0.1 mA, and the short across the
   filter held about 30 ns past the start; vset is within 1 mV 40 ns after the power-up, where every bench now
   starts to read, and the fit error at tt is 0.16 LSB.

Supply bench step inside the regulator's settling
   The first supply-bench run at ss_hot on the regulated supply read −2.27% per 10 mV: the step came 32 ns after
   the power-up, while the ring supply still settled from the start's preset (10 mV at 12 ns, τ about 9 ns).
   Fix: the gate preset is sized to the current that the ring and the standing load take, and the step comes 80
   ns after the power-up, after the set point's short has opened.

Impulse-response kicks inside the bias's start
   On the regulated supply the model bench stopped on "the runs differ before the first kick" at tt: the kicks
   began 5.5 ns after the power-up, inside the bias's start, where no ring crossing came before the first one.
   Fix: the kicks begin 40 ns after the power-up, once the ring supply has settled.

Lock run cut where the disturbance gear left the tracking gear's entry
   In the model bench at tt on the regulated supply, the lock run at ratio 18 from the window's late end (−103 ps)
   entered the tracking gear at 1.945 µs, the run detector moved it into the disturbance gear 32 cycles later, and
   the run, which held for 40 cycles after the first entry only, ended without a lock time, so ``lock_us`` was not
   printed. Fix: the run goes on to the tracking gear's next start and holds again, twice at most; that run then
   holds from 2.609 µs. The entry's own settling still shifts the gear there, which the arming is meant to avoid
   (left as it is).
