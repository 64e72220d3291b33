Design failures
===============

Failures met while the blocks were designed and the loop was closed. A run that stalled stopped on ngspice's
"time step too small".

Loop
----

Acquisition too slow for one DCO period
   The first transistor lock run, 340 ps early at closure, slewed about 4 ps a cycle and did not lock within the run,
   because 1 LSB moves the phase 3.9 ps a cycle at tt. Fix: a 3 LSB acquisition step (about 30 cycles).

Phase drift after the gear shift
   Tracking drifted late 1.2 ps a cycle, because it started from the integral, which the uneven limit cycle left
   about an LSB off. Fix: a running average of the output code (32 cycles) loads the integral at the shift.

Integral wound up by the closing slew
   At a 2.5 ps step lock came in cycle 140 against 108, because the closing slew wound the integral 1.7 LSB down.
   Fix: the integral joins at the first sign change after closure, or 32 cycles after.

Lock time held by the band-step counts
   Lock took 13.3 us against 3 (model, tt), because the bit that skipped the preset also skipped the band-step
   counts. Fix: a bit of their own and a 256-cycle preset count, 1.716 us on the same bench.

Preset two edges late at the release
   The preset reached the fine lines two edges late, so the loop closed 101 ps early at ratio 16 (model, tt). Fix: a
   3-cycle LOAD state, after which closure follows the start phase within 7.4 ps (model, tt).

Oscillator
----------

Fine range too large
   The first ring's fine range was 2.3 times too large, and a one-fin varactor unit too big. Fix: ring and banks
   about eight times larger, with a 4 NMOS and 6 PMOS fin unit.

Long coarse capacitors stall the simulator
   A coarse bank at l=200n stalled 0.4 ns after start-up. Fix: l=100n with more fins.

Header in triode
   The first header had 0.1 V across it (1.5% per 10 mV), and its 40 nm reference followed the supply through DIBL.
   Fix: a 200 nm reference at 16:1, an identical mirror pair and about 0.25 V across the header.

Bias settling
   An 8 ns run measured before the bias had settled, which at ss_hot takes about 16 ns to within 2e-4. Fix: longer
   leads.

Bias noise in the ring current
   The first jitter budget read 9.2 ps at tt, 9.0 ps of it from the reference (estimate from .noise). Fix: an
   800 kOhm, 16 pF filter (12 kHz), which leaves 0.15 to 0.46 ps over the corners.

Filter against gate leakage
   A 1 pF filter would drift 2.7e-3 in 180 ns on the header's 3.8 nA gate leakage (estimate). Fix: a 7000-fin
   sram-threshold header (1.2 nA at tt, 3.7 nA at ss_hot) on 16 pF.

Filter start from the reference alone
   Through a bypass switch the output diode charged 16 pF with a 20 ns time constant. Fix: a 45 times branch copy
   drives the gate for about 12 ns and lands it within 0.3 mV.

Start clamp released in the wrong order
   Cutting the clamp's current with its diode raised the gate 1.6 mV at ss_hot, and a switch on the slow timer node
   leaked 0.6 mV. Fix: the diode opens on the timer's edge and the current is cut about 1 ns later.

Clamp copied the wrong branch
   The clamp copied the reference's diode, whose drain does not follow the supply, and gave 0.67% per 10 mV at
   ss_hot. Fix: an output branch that the clamp copies exactly.

Supply sensitivity at ss_hot
   With 0.14 V across the header the ring moved 0.46 to 0.54% per 10 mV. Fix: a header replica on the reference's
   degeneration node, 0.26% from separate power-ups. Within a microsecond of a supply step it still reads 0.52%. Not
   yet fixed.

Start-up device at ff_cold
   The regular-threshold start-up device's 0.3 uA gave 0.37% per 10 mV at ff_cold. Fix: an sram-threshold device
   (0.09 uA).

Start clamp under mismatch
   With 10 mV threshold mismatch two tt seeds drifted 9.3e-4 and 2.7e-4 from 20 to 210 ns against 2e-4. Every bench
   runs the bias without mismatch. Not yet fixed.

d2s duty at ff_cold
   The first d2s drifted to 46% duty, because a plain inverter's threshold does not follow vring. Fix: ac-coupled
   inverters biased at their trip points.

Band switching transient
   A band change dipped the frequency 10% with equal drivers and overshot 15% with per-bit sizing, because a bank
   turns off near 0.2 V but on near 0 V. Fix: band-line NMOS twice the PMOS, binary-weighted fine lines.

Varactor ratio study
   nfin=0 crashes ngspice, so only 4:6, 5:5 and 6:4 were compared. 2:3 NMOS to PMOS kept the step flat within 0.3%
   over bands 4, 18 and 28, the others within 5%.

Short-term supply sensitivity at ss_hot
   A 10 mV step moves the ring 0.485% per 10 mV against 0.35% (start-up bench, run of commit c9107dc), because the
   header sits 0.151 V from triode. Three attempts missed, a fourfold header by slowing the ring 4.8%. Not fixed. The
   remaining route is a ring that reaches 4.0 GHz at a lower ring supply.

Logic
-----

vlnggen library name
   vlnggen names its library after a .v source, so .sv sources gave a library named .so. Fix: the build runs in its
   own folder and renames it.

One lock window read beats as lock
   One 32-cycle window read a ±90 MHz beat as lock for 576 to 608 of 3000 cycles. Fix: two balanced windows in a row
   and no slip.

Slip check on the rising edge
   In lock the Gray count read ±1 on the rising reference edge, where the feedback edge sits. Fix: the first
   synchroniser stage samples on the falling edge.

Yosys top module
   read_slang picked the wrapper as top and flattened into it. Fix: read_slang --top menhir_logic.

Reset at time zero in the test
   rst_n started at 0 with no falling edge, so the resets never fired and the slip check passed on an unknown count.
   Fix: the testbench starts rst_n unknown, then drives it low.

Icarus and unknown concatenations
   Icarus returns 1 for $isunknown of a concatenation and warns on constant selects in always_comb. Fix: an xor
   reduction, and a named generate loop.

Wander after a short narrowing gear
   A 16-cycle gear wandered 87 and 183 ps in the Icarus loop, because the testbench DCO held each period's starting
   code. Fix: it integrates its phase, and 16 cycles then settle within 2.1 to 3.6 ps, so 16 is the default.

Count window after a restart
   A restart during band search left its window running, to open 15.5 cycles after the next band change. Fix: a
   restart drops it.

Band steps counted too briefly
   512-cycle windows at ratio 12 erred up to 8.5 MHz against an 8.2 MHz acquisition step, and a hop slipped. Fix:
   1024-cycle windows at fine codes 16 and 48.

Divider
-------

Divider bench stalls at 2 ps at ff_cold
   Every ff_cold ratio run stalled at 2 ps, because the bench's logic input drove a net with no wire load. Fix: its
   0.15 fF, 121 CPU s at 2 ps against 176 at 1 ps (run of 2026-12-22). The detector-offset deck, which the load did
   not help, keeps its retries.

Realignment from the first cell's mod-out
   No reset state puts the first cell's mod-out on the right edge for every ratio. Fix: the second cell's mod-out,
   one input period earlier, sets the output.

Ratio 16 counted 17 at tt
   The toggle flop's floating first-stage node was coupled up to 0.29 V. Fix: the static p device next to it and
   one-fin logic PMOS, 31 mV or less at every corner.

Operating point at ff_cold
   The divider bench stalled at the operating point. Fix: it starts from zero with the divider in reset.

Dynamic output level at ss_hot
   At ratios 18 and 31 charge sharing with the idle reset stacks left the output 0.42 V high and 0.18 V low. Fix: the
   static device next to the output (at least 0.59 V, at most 14 mV).

Range extension by reset
   Holding the last cell in reset below ratio 16 would fight its running clock (found on paper). Fix: an OR gate on
   the third cell's modin.

Detector and retiming
---------------------

Reference pulse too short
   The replica's pulse lasted 130 ps with 4 fF. Fix: 18 fF, which also gives the logic hold margin at ff_cold.

Operating point with latches
   gmin and source stepping failed with the latches in the deck. Fix: the detector benches ramp the supply from zero
   and skip the operating point.

Transient ends at a breakpoint
   ngspice sometimes stalls one rounding step short of a source breakpoint. Fix: the offset measurement reruns such a
   run at a 0.97 times shorter maximum step.

Systematic offset of 18.5 ps
   The StrongARM aperture came on top of a clock buffer longer than the feedback buffer. Fix: two clock stages
   against four sized feedback stages.

Decision memory
   The NAND SR latch (0.5 ps) and the decision flop (0.2 ps) loaded the sampler with their state. Fix: inverters into
   a NOR latch, and a flop clocked through its own inverter.

Clock-to-q mismatch at ss_hot
   The retime flop's floating qb rose 35 mV above the supply every DCO cycle, a 0.4 ps clock-to-q mismatch. Fix: a
   stacked keeper on qb in both flops, within 0.01 ps.

Behavioural loop and block swaps
--------------------------------

Two Verilator libraries in one run
   ngspice crashed with two Verilator libraries loaded. Fix: the behavioural divider uses XSPICE d_tff flops.

Model detector followed the time step
   Model runs at 10 and 20 ps differed 8.5% on the correction slope, because trap erred at code-line ramp corners.
   Fix: 1 fs code-line edges, within 0.04%.

Start-phase sweep at half a period
   The phase hold parameter excluded -0.5, so that start aborted. Fix: a closed range.

DCO swap did not lock
   Band 23 did not lock on the transistor DCO, because its preset came from the first DCO cut and the band now ran at
   4.75 GHz. Fix: the preset is probed on the DCO in use.

Presets read from short probes
   8 ns probes read the DCO 2.3% low while the decoupling settled, and the loop slipped at band 18, fine 39. Fix:
   50 ns probes read over their last 8 ns, and a 20 ns lead before every staircase.

Noise runs slowed by their own plots
   96 ``.noise`` analyses took 217 CPU s, because ngspice slows with every plot kept. Fix: each plot is destroyed
   once written (4.4 s).

Lock code outside the fit's anchor bands
   The range check failed at ratio 16, whose lock code sits in band 20 or 21 while the anchors measure 17 to 19. Fix:
   the band must lie inside the measured range.

Model bench over its budget with ratio 20
   The model bench took 593 CPU s at ff_cold against 9.5 minutes. Fix: the detector's sources are folded once per
   solve (6.7 to 0.9 CPU s), and ratio 20 takes five releases.

Supply step through a series source
   A series source for the supply step changed the numerics, and the 4 ps lock run stalled at 73.2 ns. Fix: the step
   goes into the supply's own PWL source, and the run held 4 ps (commit 2888e7e).

Ring bench and measurements
---------------------------

Step check aborted at coarse steps
   The transient stalled on a d2s edge at 5 ps, and at 2.5 ps at ff_cold, because the d2s dummy drove only its own
   0.15 fF. Fix: it drives a copy of the spine's first repeater, and 5 ps passes at every corner.

Whole loop aborts at 5 ps
   At 5 ps the loop deck stalled at 1.03 ns, because the kit's BSIM-CMG has no voltage limiting or predictor in
   ngspice's OSDI load. Fix: the loop deck at 2.5 ps and the detector offset at 2 ps.

Loop at coarser steps stops on the divider's first edges
   A tt lock run at 5 ps and an ff_cold short run at 3.2 ps stalled 0.2 to 0.6 ns after the release, which guards and
   tolerances did not cure (runs of 2026-12-22). Not fixed: the loop stays at 4 ps, 2.5 ps at ff_cold.

Fine steps read through numerical noise
   At 5 ps the fine-step ratio read 1.41 at tt against 1.15, because trap left 180 fs of edge noise against the 20 fs
   the estimator bears. Fix: gear at 2.5 ps (5 to 23 fs) and a 20 fs limit in the step check.

Fine staircases at gear 2.5 ps at every corner
   Gear took 874 of the tt ring bench's 1,110 CPU s. Fix: trap at 5 ps where the noise is within 20 fs. At tt band
   17 read 1.1166 against 1.1177 at half the cost, and ff_cold stays at 2.5 ps (runs of 2026-12-22).

Step check on absolute frequency
   The step check held absolute frequency within 0.1%, which no row needs. Fix: each figure that a row uses is held
   to a tenth of its margin.

CPU time of parallel runs
   The run helper counted every child's CPU time, so parallel runs mixed figures. Fix: each run's own, taken when it
   is reaped.

Slow first code
   First codes, and the first after an 11-band jump, read 0.12 to 0.15% low while the decoupling settled. Fix: a
   20 ns lead there, and fine 0 and 63 must agree with the band-end sweep within 0.02%.

Eight periods a code
   With 20 fs of edge noise 8 periods read a fine-step ratio of 1.07 to 1.09 on equal steps. Fix: a least-squares
   slope over 16 periods, 1.02 to 1.04.

Duty test that could not fail
   A glitch test of the duty could not fail, because crossings always alternate. Fix: a clock stuck high.

Loop deck on the typical models
   A short ss_hot run ran its DCO 5% fast on the default, typical header. Fix: the deck takes the corner's header.

Supply bench without the spine segment
   The first whole run stopped the supply bench at every corner, because its cell list left out ``spine_segment``.
   Fix: the list names it, and the bench under ``signoff sim`` gives 0.166% per 10 mV at tt again.

Adjacent bands in one staircase at 5.0 GHz
   The first ratio-20 ring run failed at ss_hot, because band 28's first code, read 1.5 periods after band 27 in one
   staircase, departed 0.031%. Fix: each ratio-20 band runs from its own power-up.

Sign-off time
-------------

Sign-off over 30 minutes
   A whole ``.ci/run`` took 3,028 s against 30 minutes, 1,441 s of it in the tt loop bench. Fix: fewer periods on the
   divider and ring benches and 4 ps on the loop bench (2.5 ps at ff_cold). Whole runs then took 1,677 s (commit
   37c1519), 1,869 s (f678e64), 1,698 s (f6f39bc, under 2 minutes of margin), 1,728 s (54ad1b2) and 1,592 s
   (dd636b3).

Edge noise that was the reader's
   The step check read 30 fs of edge noise, because a line between two samples misreads a curved flank. Fix: a cubic
   through four samples (``measure.smooth_crossings``), 5 fs at ff_cold (runs of 2026-12-22).

XSPICE lowers trtol
   With ``d_cosim`` ngspice lowers trtol from 7 to 1, so the first 40 ns of the tt lock run took 136 CPU s at 4 ps.
   Fix: ``set xtrtol=7``, 98 CPU s with no step rejected (runs of 2026-12-22).

Sign of the correction read from four cycles
   A tt lock run read a correction of the wrong sign over 4 cycles, because the 20 ps step is as large as the limit
   cycle. Fix: the sign is read over every cycle after the slew (``loopmeasure.code_response``), +4.3 LSB.

Model agreement read from one run
   In the ss_hot short run the transistors corrected at 9.97 ps a cycle and the model at 12.14, 21.9% apart against
   20%, because one run carries the limit cycle's phase. Fix: the mean over every run of constant sign within
   12 cycles of the step (``loopmeasure.mean_step_slope``).

Doubled wire loads and crossings
--------------------------------

Model's counting tap on its feedback edge
   With doubled wire loads the model bench stopped at every corner on its tap check, which read 2 and 4 in turn at
   ratio 12, because the tap edge fell up to 90 ps either side of the feedback edge. Fix: ``loopmeasure.tap_counts``
   opens each window a dco period early, 3 in all 123 periods (2026-12-23).

Realignment a dco period off with doubled wire loads
   The ff_cold short run closed 205 ps early and its slew outlasted the step. Fix: a second short run takes the step
   after the slew, but its two runs overran signoff's 30 minutes (2026-12-23), so that point has no figure and stays
   pending.

Ring-noise bias points without an operating point
   At ff_cold with doubled wire loads and at ss, 0.665 V, -40 C two ring-noise bias points found no operating point.
   Not fixed: both are pending, and the tables list no figure for those runs.

Spine and feedback path
-----------------------

Closing error off centre
   The ratio 16 windows were -141 to +109 ps at tt and -160 to +90 ps at ss_hot, moved early by the return line. Fix:
   three minimum inverters before the first latch stage, -0.50 to +0.50 of a period at tt and -0.58 to +0.42 at
   ss_hot (model bench logs of 2026-12-23).

Divider's release latch name clash
   The new master stage reused the divider's device name ``Nap``. Fix: ``Nmp``, ``Nmc`` and ``Nmr``.

Replica flop's first edge lost at ff_cold
   The replica flop came up with its precharged node low, so the ff_cold window deck lost the first edge. Fix: a
   reference pulse during power-up with the release flop held set.

Lock run stopped behind the reference copy
   The tt lock run stalled at 4 ps at 97.1 ns, 107 ps after a reference edge and outside the 48 ps guard. Fix: a
   40 to 200 ps guard, and the run went through (1,104 CPU s, 2026-12-23).

Phase sweep at ff_cold
   The ff_cold sweep deck stalled at 4 and 3 ps, and with seed 1 down to 2 ps, whatever the loads or solver options.
   Fix: 2 ps down to 1 ps (238 CPU s), and 2.5 ps for the window deck.

Phase sweep cost
   The first sweep through the spine path took 197 CPU s at 2 ps. At 4 ps it took 110 s and agreed within 0.7 ps
   against ±25 ps, so it runs so at tt and ss_hot.

Short run at ff_cold at a longer step
   At 3.2 ps the ff_cold short run stalled 47 ps after a falling reference edge, and with a guard there at 72.5 ns
   (2026-12-23). Not fixed: it stays at 2.5 ps.

Logic flow
----------

Count clock missed through the kit's adder map
   The count missed setup on the 550 ps clock at the slow corner, because the half-adder map made a ripple of about
   860 ps. Fix: an empty adder map, so abc maps the prefix carries that Yosys writes.

Flow bench past its time
   The flow bench stopped at its 20 minutes, because the router needs two passes of 4 to 6 minutes. Not fixed: it has
   30 minutes and took 14.5 CPU minutes in the whole run of commit d9fdf97, against the plan's 6.

Clock uncertainty lowered to pass
   The clock uncertainty was lowered from 20 to 10 ps, where 20 ps had left 5 ps of setup slack. Fix: 20 ps again
   with 40% utilisation and M7, 27.4 ps of setup and 16.3 ps of hold slack (the flow alone on commit a276a86).

Spine bench
-----------

Spine bench at ff_cold
   The first ff_cold run stalled at 2 ps. Fix: a stalled run goes again at 1.5 and then 1 ps, and 1.5 ps reads the
   duty within 0.01% of 1 ps.

Pulse source into the d2s
   A rail-to-rail pulse read the d2s duty 0.18% high at tt. Fix: the ring's own p1 and n1 replayed as nine harmonics.

Loop gain over corners
----------------------

Tracking bandwidth spread by a step in Hz
   A tracking step in Hz spread the bandwidth from 3.46 to 8.72 MHz in the whole run of commit d9fdf97, and to
   10.22 MHz at ss, 0.665 V, 125 °C with the passives 15% low, over 10 MHz, because the detector's gain falls as the
   LSB grows. Fix: the step in 1/256 LSB (reset 10), about 4 to 7 MHz everywhere in the budget.

Tracking integral tied to the tracking step
   At 10/256 LSB the tracking integral (4.1 kHz a cycle) fell under a 165 °C ramp's 4.5 kHz, and the ratio 12 ramp of
   ``make rtl-test`` lost lock for 20,144 cycles. Fix: the integral follows the unit step.

Pair fins set by the in-band step alone
   The 4:6 pair spread the 4.0 GHz step 1.43 times over corners, because the pmos varactor's step moves −19% to +32%.
   Fix: 10 nmos to 3 pmos fins, a spread of 1.20 (technique study).

Nodesets on the code drivers
   Nodesets on every free dco node read the d2s edge's white term 41.7 ns rms at ff_cold against 0.152 ps. Fix: only
   the bias's nodes, which have more than one operating point.

Staircase near 4 GHz sized for 3.6 GHz
   At ff, 0.735 V, −40 °C with the passives 15% high band 17 runs at 3.23 GHz, so the model bench's first staircase,
   sized for 3.6 GHz, held 16 periods of 17. Fix: the bands' low ends are run first, and the staircase is sized for
   the slowest.

Start-up read on the output buffer
   At ss, 0.665 V, −40 °C the ring starts at 5.3 ns, so the check's 3 to 8 ns window on the d2s output held 8 of
   9 edges. Fix: it reads the ring's pairs until the start signal has fallen plus 20 periods.

Closing slew slowed by the preset's error
   At ss_hot with doubled wire loads the short run closed 158.9 ps late and slewed at 8.4 ps a cycle, not 11, because
   the preset sat 0.7 LSB above the lock code, so the slew had not turned by the step 20 cycles after closure. Fix:
   the step at 26 cycles.

Ring latched in its common mode at power-up
   At tt with doubled wire loads the model bench's ring at band 6, fine 32 never started, each p node resting at its
   n node, an even ring that latches. With latches at 0.4 of the forward drive that state is stable (study runs of
   2026-12-23 on commit 2f38027). Latches at 0.6 (commit 7cb5b5a) broke the loop bench and were not landed. Fix
   (commit d430976): latches at 0.5, a loop bench that places its band window from band-end probes, and the start-up
   bench (commit 424f8e7), which in its runs of 2026-12-24 (``signoff sim``, schematic) started every case at the
   three corners and at tt with doubled wire loads (slowest 7.07 ns), where a copy at 0.4 failed 6 at each.

Loop runs past their limits on a slower host
   The whole runs of commits 6a0e340 and 0d2fc39 failed on circuits that passed at commit 608c1a0, because the host
   ran 1.35 to 1.45 times slower and the loop bench bounded its runs in minutes. Fix (commit 752ba1b): each transient
   stops and fails at three times its time points. The whole runs of commits fa936c2 and c87fd60 then passed in
   1,828 and 1,936 s. Not fixed: the tt lock run and the ff_cold ring bench keep only a few minutes under 30 on a
   slow host.

Guard of the detector's clock edge
   Without the reference-edge guard, runs outside the project stalled at 0.14 ns at ff_cold and 13.08 ns at tt
   (2026-12-23), and a 40-point guard still stalled at 13.08 ns at tt. Not fixed: the full guard stays.

Lock run at 5 ps on the new ring
   With the latches at 0.5 the tt lock run holds 4 ps (loop bench, 2026-12-24). At 5 ps, outside the project, it
   stalled at 70.50 ns for a cause not yet known. Not fixed: it stays at 4 ps.

Operating points of the held-node noise runs
   Two held points found no operating point at ff_cold with doubled wire loads, and 1 Tohm shunts that fixed them
   lost two at ss, 0.665 V, −40 °C. Fix: a failed point reruns without shunts (tt jitter 1.353 ps either way).

Hop counts fixed from the earlier law
   The drift cases asked for 5 hops over 165 °C and 2 over 70 °C, but the new laws gave 4 at tt and ff_cold and 1 in
   the worst-step case, with lock held. Fix: each case asks for the hops its law requires.

Common-mode rest at a crossing with the latches at half the drive
   With the latches at 0.5 the ring at ss, 0.665 V, 125 °C with the passives 15% low failed four common-mode releases
   (crossings study, commit 9e496a9, schematic). Fix: latches at 0.6, where copies started every case (2026-12-24),
   with every bench, the fit and the studies rerun.

Band steps learned under a ramp's drag
   The first learning rule refused about one hop in three at ff_cold under a 0.6 kHz ramp, and a pair rule a step
   written 6% high at ss_hot. Fix: only the pair before the hop is judged, a run of 32 before the shift refuses the
   step, and the step is learned at the shift back to tracking.

Disturbance gear shifting twice
   9 of the logic bench's 12 steps of ±0.35% shifted twice, because the tracking integral restarted about 0.2 LSB
   off. Fix: two balanced windows before the return, and at least 64 narrowing cycles.

Hop watched in every gear and a dead detector
   A detector stuck early or late walks the band to 0 or 31 before the fine code rails (6,691 and 4,970 cycles). The
   loop test's one-sided cases check both, with hops off and on, and no lock in either.

Settled tracking phase at ss_hot on the new ring
   On the ring with latches at 0.6 the ss_hot loop bench stopped, because 32-cycle means (−1.59 to −2.92 ps) never
   held within 0.25 ps. Fix: 64-cycle windows. The CI run of commit 9fdda71 settled at −2.06 ps against a flip of
   −2.04 ps.

Band change fitted before its code source
   The fit put the ff_cold band change 69 ps before its code source, which the logic bench refused. Fix: the switch
   is searched from the code source on, which gives 0 and 6 ps (edge residual 0.42 ps rms against 0.38).

Output edge carried past the end of a ring-noise run
   At ff_cold with doubled wire loads the ring-noise runs gave 202 edges with kicks against 201 without. Fix: the
   last eight edges are matched to their nearest kicked edge (``tests/test_ringnoise.py``).

Tracking gear entered with the acquisition gear's average
   At tt (loop bench, old logic, 2026-12-25) tracking drifted late about 0.5 ps a cycle on an average still carrying
   the 3 LSB steps, and at ss_hot a 10 mV step slipped the loop. Fix: each shift hands over the mean code over whole
   limit cycles and arms the run detector.

Hand-over windows too short, or from the gear's first turn
   Windows of 16 cycles, or from the first turn, handed over codes up to 0.09 LSB off, and 5 and 3 of 35 preset runs
   at the tt fit shifted gear. Fix: windows of at least 32 cycles from the second turn (within 0.04 LSB).

Hop learning judged on a pair of windows
   The learning case at the tt fit refused to learn on windows of 9 and 12 early of 32. Fix: the four windows before
   the hop are judged over their sum (58 of 128).

Bias started only on a fast supply edge
   The bias started from an RC timer on the supply's edge, so after a 1 µs ramp the ring supply read 0.36 V at 50 µs
   (bias alone, tt). Fix: the logic drives ``bias_start``, and the ring starts 2.72 to 4.31 ns into it.

Code line without its wire
   The supply bench's ff_cold step run stalled at d0, whose node had no wire. Fix: 1 fF on every code line of the
   block benches, and the run reads 0.181% per 10 mV as before.

Start-up bench crashed on a start that never rose
   Under the fault that holds ``bias_start`` low the start-up bench stopped instead of counting failures. Fix: such a
   power-up is judged from time 0.

Regulator loop gain spread 40 times over corners
   The first regulated supply crossed over at 2 MHz at ss_hot and 159 MHz at ff_cold (AC study, schematic). Fix:
   2.2 kΩ across the first stage, a weak-inversion second stage and a diode load, 21 to 166 MHz with at least 68° of
   phase margin.

Start-up feedback through the reference
   With the start-up device on vring the regulator's low-frequency gain read 13 to 35 dB against 55 to 65 dB. Fix: it
   senses the replica's node.

Set point charged too slowly at the start, then off after it
   The set point reached 0.07 V by the start's fall at ss_hot, and later versions left it 9 to 25 mV off, so the law
   missed first codes by up to 5.3 LSB. Fix: a 4 pF, 3.2 MΩ filter and a longer short, within 1 mV 40 ns after
   power-up (fit error 0.16 LSB at tt).

Supply bench step inside the regulator's settling
   The first ss_hot supply-bench run on the regulated supply read −2.27% per 10 mV, because the step came 32 ns after
   power-up. Fix: a sized gate preset and the step at 80 ns.

Impulse-response kicks inside the bias's start
   At tt the model bench stopped on "the runs differ before the first kick", because the kicks began 5.5 ns after
   power-up. Fix: they begin at 40 ns.

Lock run cut where the disturbance gear left the tracking gear's entry
   At tt the ratio 18 lock run from −103 ps left tracking for the disturbance gear 32 cycles after entry and ended
   without ``lock_us``. Fix: the run holds again at the next tracking start, twice at most (from 2.609 µs). The
   entry's own settling still shifts the gear (left as it is).

Regulator's noise over its jitter budget
   The regulator's term read 0.693 ps rms against 0.5 (model bench at tt, the whole run of commit e9af9e4,
   estimate from ``.noise`` and simulated sensitivities). The set point's filter resistor went from 1.6 to
   6.4 MΩ (3 kHz with the same 8 pF), which lowered its density fourfold above the corner but the term only to
   0.675 ps (``python3 doc/phase_noise.py --run`` on commit 32fdc50), because from 1 to 10 MHz, which carries
   0.62 ps of it, the error amplifier's input pair and loads dominate. Not fixed; the resistor stays at 6.4 MΩ,
   which also slows the set point's drift in the ring bench from about 1.5 to 0.1 ppm a ns at tt.

Band staircase cut between two runs
   At ff_cold the fine staircases run at 2.5 ps (gear), which splits them into two runs, and the cut fell inside
   the second band, so the ring bench stopped on "staircase 1 was split between runs" (the whole run of commit
   da18a05). Fix: the sweep cuts only between whole staircases (``tests/test_dcosweep.py``).

Held states above the regulated ring supply
   At ff, 0.735 V, −40 °C with the passives 15% high, all six releases from the common-mode states stayed stopped
   (start-up bench, crossings run of commit 339fdb7). The held nodes stood at 0.6 of the supply, 0.441 V, above the
   ring supply's 0.384 V, so they drove current into it, the error amplifier shut the header and its 16 µA second
   stage slewed the header's gate back at about 1.5 mV/ns. Fix: the held and random states stand at the top of the
   ring's own swing at each code, read from that code's power-up (``tests/test_startup.py``). The slow large-signal
   recovery of the header's gate is left as it is.

Ring set point without the ring's temperature tracking
   At ss, 0.665 V, −40 °C no band reached 5 GHz (model bench), and at ff, 0.735 V, −40 °C with the passives 15%
   high 5 GHz needed band 31 and a counted span of 257, over its 8-bit register (crossings run of commit 339fdb7).
   The replica's drop falls at cold (0.415 V at ss, −40 °C against 0.508 V at ss_hot), while the ring near its
   threshold runs slower at cold. Not fixed.

Regulator in dropout at the slow hot crossing
   At ss, 0.665 V, 125 °C with the passives 15% low the set point rose to 0.537 V (the constant-gm current rises
   as the resistors fall), which left the header 0.128 V, so the ring moved 0.87% per 10 mV after a step, the
   regulator's time constant read 62 ns and the model's supply events slipped twice (crossings run of commit
   339fdb7). Not fixed.

Set point left low after a supply dip
   A dip of the supply to 0.4 V for 1 µs with ``rst_n`` high left the ring supply at 0.387 V against 0.440 V and the
   ring 15% slow at tt, climbing about 1 mV a microsecond (``make dip``, commit 32fdc50, schematic). The ring did
   not stop, so the logic's stopped-ring count did not restart the bias. The set point itself fell from 0.444 to
   0.389 V during the dip, about 0.4 µA out of its 8 pF (the same deck rerun to 1.4 µs with the bias's nodes
   saved), most likely through the set point's short switch, whose PMOS gate and body follow the supply. Not
   fixed.
