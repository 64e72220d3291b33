Design review
=============

Each row is a design-review finding, its fix and what covers it. The CPU table is the README's, from one whole sign-off run.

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
     - Detector gain taken at 1.5 ps of timing error, not 3.2 ps, put tracking below 2.5 MHz.
     - serious
     - The budget solves timing error and bandwidth together.
     - Model bench. The jitter-transfer run is not built.
   * - R2
     - A nearest-band choice left 22 codes of error, and slips read as lock.
     - serious
     - Search takes the nearer band, and lock needs no slip.
     - ``make rtl-test``, logic bench.
   * - R3
     - An arbitrary divider phase made the loop hunt for 7 µs.
     - serious
     - The divider is realigned to a reference edge.
     - Divider, model and loop benches.
   * - R4
     - A transistor settling run took 80 to 95 minutes a corner.
     - serious
     - The tt run starts from preset codes and ends 16 cycles into tracking.
     - Loop bench CPU log.
   * - R5
     - 256 operating points took 85 CPU minutes a corner, and 3% step error reads 1.16.
     - serious
     - Staircase transients, and a time step checked with edge noise.
     - Ring bench, ``tests/test_measure.py``.
   * - R6
     - CI as planned needed 585 CPU minutes.
     - serious
     - A budget of 200 CPU minutes.
     - CPU table.
   * - R7
     - Frequency steps grow as f squared, so pooled bands read 2.25.
     - moderate
     - The ratio is judged band by band.
     - Ring bench, a known-answer test.
   * - R8
     - Without a return path the spine end leads the reference pin.
     - serious
     - A return line and a reference copy of the spine.
     - Loop bench sweep, fault ``reference_copy_left_out``.
   * - R9
     - The fine range could not hold lock over temperature and supply.
     - serious
     - A code near a rail hops one band.
     - Logic bench 165 degree ramps. The 35 mV step is not covered.
   * - R10
     - Model phase resolved only to the time step.
     - serious
     - The detector samples at reference edges, which are breakpoints.
     - Model bench at two time steps.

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
     - The short retimed mod-out could drive the code to the rail at closure.
     - serious
     - The divider output is stretched to 50 to 61% duty.
     - Transistor runs, divider bench.
   * - S2
     - With no realignment input the loop could close eight periods out.
     - serious
     - A latched reset on tspc23 and mmd.
     - Divider bench, transistor runs.
   * - S3
     - Static phase at the slow and fast corners read the bench's start.
     - serious
     - The phase is swept to the flip at each corner.
     - Loop bench sweep (Y2).
   * - S4
     - A band step one LSB off put the spine clock 83 to 330 ps out.
     - serious
     - Steps are counted over 1024 cycles, and band and fine code change on one edge.
     - Logic bench hops.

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
     - Sign-off took 131 CPU minutes with only three benches.
     - serious
     - One ngspice a bench, within 200 CPU and 30 wall minutes.
     - CPU table.
   * - V2
     - The step check asked 0.1% on absolute frequency.
     - moderate
     - It holds a tenth of the rows' margins.
     - Ring bench step-check log.
   * - V3
     - A count opened at a band change read between two bands.
     - serious
     - Count windows open 78 ns after a band change.
     - Logic bench, fault ``count_window_no_settle``.
   * - V4
     - A fixed proportional step put tracking outside 2.5 to 10 MHz at one end.
     - serious
     - The trim sets the step from the counted fine step.
     - Model bench.
   * - V5
     - A CPU figure did not match its run.
     - moderate
     - Every figure comes from its run's log.
     - CPU table.
   * - W1
     - The tt loop bench overran its limit.
     - serious
     - It fits the ends of 6 bands and runs at 4 ps.
     - CPU table. The spine was not yet in the deck (R8).
   * - W2
     - The ring bench exceeded 12 CPU minutes at ff_cold.
     - serious
     - Staircases from sixteen edge sets.
     - Not met, about 19 CPU minutes at ff_cold (CPU table).
   * - W3
     - A count of the divider output was too coarse.
     - serious
     - A counting tap near a quarter of the DCO frequency.
     - Logic bench, divider bench.
   * - W4
     - Ten cycles cannot resolve 20% on an absolute slope.
     - serious
     - Slopes are means over constant-sign runs.
     - ``model_error_pct`` at three corners.
   * - W5
     - The fault allowance was under its floor.
     - moderate
     - Each fault aims at the bench of its own block.
     - CPU table.

Findings of the wire-load study and the crossings
-------------------------------------------------

The wire-load, crossings and technique tables are ``doc/wire_study.md``, ``doc/crossings.md`` and ``doc/technique.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - X1
     - An extracted ring below 0.64 to 0.66 of schematic speed loses 4.5 GHz.
     - serious
     - Not made. The layout must hold it, or the coarse bank must reach higher.
     - Wire-load table.
   * - X2
     - With doubled loads the tap count ended on the feedback edge.
     - moderate
     - ``loopmeasure.tap_counts`` opens a period early.
     - ``tests/test_loopmeasure.py``, model bench.
   * - X3
     - At ff_cold with doubled loads the realignment landed 205 ps off.
     - moderate
     - A centred window (Y1) and a later step.
     - Wire-load table.
   * - X4
     - Ring-noise runs failed at ff_cold with doubled loads and at ss, 0.665 V, -40 °C.
     - moderate
     - Nodesets and shunts (Y6).
     - Crossings and wire-load tables.
   * - X5
     - At ff with passives 15% high the first staircase found too few edges.
     - moderate
     - A second staircase (Y6).
     - Crossings table.
   * - X6
     - At ss, 0.665 V, 125 °C with low passives, tracking read 10.22 MHz and supply sensitivity 0.85% per 10 mV.
     - serious
     - Tracking is now 6.85 MHz (Y5). Supply sensitivity is not made.
     - Crossings table, ``signoff/pending``.
   * - X7
     - A PMOS-only bank came within 0.021 of the pairs' fine-step ratio.
     - minor
     - The study sets the fins (Y4).
     - Technique table.
   * - X8
     - At tt with doubled loads the ring powered up latched in its common mode.
     - serious
     - Latches at 0.6 of the forward drive.
     - Start-up bench (P1), wire-load table.

Findings of the calibrated loop's review
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - The first feedback edge landed in (-T, +30 ps], not ±T/2.
     - serious
     - A two-phase release capture.
     - Model bench window log, commit d9fdf97.
   * - Y2
     - The static phase came from an unsettled run or runs without the spine.
     - serious
     - One sweep through the whole path.
     - ``static_phase_error``, loop bench.
   * - Y3
     - The tt loop bench waited behind shorter benches.
     - serious
     - Closed-loop rows go first.
     - CPU table.
   * - Y4
     - The fine LSB at 4.0 GHz spread 1.45 times.
     - moderate
     - 10 NMOS to 3 PMOS fins (spread 1.20).
     - Technique table, ``fine_step_ratio``.
   * - Y5
     - Tracking spread from 3.46 to 8.72 MHz, and 10.22 MHz at one crossing.
     - moderate
     - The tracking step is set in 1/256 LSB.
     - Model bench, crossings table, ``make rtl-test``.
   * - Y6
     - The model bench gave no figure at the points of X4 and X5.
     - moderate
     - Nodesets, shunts and a second staircase.
     - Crossings and wire-load tables.
   * - Y7
     - The jitter budget used its own loops where the specification names SciPy.
     - moderate
     - SciPy's ``quad_vec`` and ``brentq``.
     - ``tests/test_jitter.py``.
   * - Y8
     - A d2s edge count could pass a stalled ring.
     - moderate
     - ``measure.oscillation_start`` reads the ring's pairs.
     - ``tests/test_measure.py``.
   * - Z1
     - A second short run took the ff_cold loop bench to 30 minutes.
     - serious
     - One short run, stepped after the slew.
     - Loop bench, CPU table.
   * - Z2
     - The divider bench cannot see the loop's frame.
     - serious
     - The model bench measures the window.
     - Model bench window log.
   * - Z3
     - The tt loop bench and a divider fault exceeded 30 minutes.
     - serious
     - The release sweep moved to the model bench.
     - CPU table.
   * - Z4
     - Subcircuit offsets repeat in every instance.
     - serious
     - Offsets are instance parameters.
     - ``tests/test_mismatch.py``.
   * - Z5
     - With 17 segments the previous returned edge took the sweep's data.
     - moderate
     - A launch flop on the returned clock.
     - Loop bench sweep at ss_hot.
   * - Z6
     - The stock flow takes every core.
     - moderate
     - ``NUM_CORES = 1``.
     - CPU table.

Findings of the signed-off loop's review
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - With latches at 0.4 the common-mode state is stable.
     - serious
     - Latches at 0.6 (X8).
     - Start-up bench, fault ``ring_latches_weak``.
   * - P2
     - The latch fix moved 4.0 GHz out of the loop bench's window.
     - serious
     - The window is placed from probes.
     - Loop bench, ``tests/test_loop.py``.
   * - P3
     - The DCO moved up to 0.57% per 10 mV at ss_hot after a step.
     - serious
     - Sensitivity to 0.35% per 10 mV, and a gear shift (Q1).
     - Supply and model benches, met at tt and ff_cold. Pending at ss_hot (0.485%, 3 slips) and ss, 0.665 V, 125 °C (0.876%). ``make loop-supply-step`` at tt gives -228.9 ps, the model -224.8 ps.
   * - P4
     - The jitter budget had no term for the 24 repeaters.
     - moderate
     - Their ``.noise`` enters it.
     - ``menhir/spinenoise.py``, 1.406 ps in all (commit a276a86).
   * - P5
     - Clean-clone CI took 1,909 s.
     - moderate
     - More runs side by side.
     - CPU table, ``plan_budgets``.
   * - P6
     - Clock uncertainty was cut to 10 ps.
     - moderate
     - 20 ps again.
     - ``flow/constraints.sdc``, 27.4 ps setup slack (commit a276a86).
   * - P7
     - The tt lock run ends at +5.87 ps, still drifting.
     - moderate
     - A long model run's mean is logged.
     - Loop bench log.
   * - Q1
     - At 0.52% per 10 mV the narrowing gear peaks past the 1.56 to 2.0 ns reversal.
     - serious
     - A shift to acquisition after 32 same-sign decisions.
     - Logic bench, fault ``run_length_never_cleared``. Still pending at ss_hot (P3).
   * - Q2
     - A preset clamped at fine 63 repeated in its band.
     - serious
     - A clamping preset moves the home band.
     - Logic bench, fault ``preset_clamp_band_kept``.
   * - Q3
     - The ff_cold ring bench would pass 30 CPU minutes.
     - serious
     - A start-up bench of its own.
     - CPU table.
   * - Q4
     - A disturbed learn stores a step 6 LSB wrong.
     - moderate
     - Learn only undisturbed, and reject steps 10% off.
     - Logic bench, ``tests/rtl/unit_test.sv``.
   * - L1
     - With the span skipped the band register stored the band late.
     - serious
     - It stores the band in use.
     - ``make rtl-test``.
   * - L2
     - A hop did not store its fine code.
     - moderate
     - The hop stores the mean fine code.
     - Logic bench.
   * - L3
     - A stored span below 12 retried without end.
     - moderate
     - The sequencer goes to its failure state.
     - Logic bench at tt.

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
     - The bias's start timer never fires after a 1 µs ramp.
     - serious
     - The logic drives ``bias_start``.
     - Start-up bench, fault ``bias_start_left_low``. The transistor dip (``make dip``, commit 32fdc50) keeps the
       ring running but leaves the set point 52 mV low (``supply_dip_recovery``).
   * - T2
     - ``.ci/run`` stopped at ``pip install``.
     - serious
     - A virtual environment under ``build/``.
     - ``.ci/run``.
   * - T3
     - At ss_hot 35 mV over 1 µs slipped the loop three times.
     - serious
     - A regulated ring supply.
     - Supply and model benches at the three corners, ``make regulator``, the loop on transistors through a 10 mV
       step at tt and ss_hot with no slip (``doc/transistor_runs.md``, commits fdc9ae4 and 339fdb7). At ss,
       0.665 V, 125 °C with the passives 15% low the regulator is in dropout (``crossing_supply_sensitivity``).
   * - T4
     - Sign-off took 216 CPU minutes.
     - moderate
     - Sign-off within 180 CPU minutes.
     - Not met (``plan_budgets``).
   * - T5
     - Every bench deck was a Python f-string, and the documents ran to 272 kB.
     - moderate
     - Plain decks and short documents.
     - Not covered yet.
   * - T6
     - The model-settling test stopped a good lock.
     - moderate
     - A line fit through the window means.
     - ``tests/test_loop.py``, ``make loop-ratios``.
   * - T7
     - At ss_hot the run detector stayed disarmed.
     - serious
     - The narrowing gear's hand-over arms it.
     - Logic bench, fault ``handover_running_average``, the loop on transistors at ss_hot through a 10 mV step
       (commit 339fdb7).
   * - U1
     - The first regulator sketch was unstable at the 35 Ω load or stopped.
     - serious
     - The header's gate is dominant.
     - ``make regulator`` (``doc/regulator.md``).
   * - U2
     - The regulator's noise and power were left out.
     - serious
     - At most 0.5 ps and 1.5 mW.
     - Jitter budget, power row. Noise reads 0.675 ps, over the 0.5 ps (``python3 doc/phase_noise.py --run``,
       commit 32fdc50, ``regulator_noise``).
   * - U3
     - The supply rows allowed a slip.
     - serious
     - A sustained-change row.
     - ``supply_sustained``, met at the three corners, and the model's events (whole run of commit 69e6354).
   * - U4
     - A brown-out with ``rst_n`` high was not recovered.
     - moderate
     - A stopped ring raises ``bias_start``.
     - Logic bench with the ring stopped. On transistors a 1 µs dip to 0.4 V does not stop the ring, and the set
       point is left 52 mV low (``make dip``, commit 32fdc50, ``supply_dip_recovery``).
   * - U5
     - The CPU table did not add up.
     - moderate
     - One power-up a corner.
     - Not covered yet.
