Verification
============

Sign-off is the command ``signoff``, which the project needs installed. ``signoff run signoff/menhir.toml``
judges every row of ``signoff/menhir.toml`` (the specification's locked limits, which it includes, and the
project's own rows) at the tt, ss_hot and ff_cold corners, then runs every fault. Only a last line of SIGNOFF PASS
is signed off. SIGNOFF OPEN means that every failing item is on the pending list ``signoff/pending``, where each
row gives its reason, and CI prints that list.

Benches
-------

Each bench is a command that ``signoff`` runs on its own core at each corner. Every figure is from the SPICE
netlists with no layout extracted ("schematic") or from the behavioural loop fitted at that corner from schematic
block runs ("model"). Random jitter is an estimate from ``.noise`` and simulated sensitivities.

.. list-table::
   :header-rows: 1
   :widths: 12 22 66

   * - bench
     - script
     - measures
   * - loop
     - ``benches/loop.py``
     - Preset codes from probes of band ends. At tt the whole transistor loop with the spine from those codes until
       16 cycles into the tracking gear; at ss_hot and ff_cold the model's settling run and one short transistor
       run. A 20 ps reference step compared with the model, and the static phase error from a sweep of the
       reference phase through the spine, the return line, the reference path, both retime flops and the detector
       over four mismatch seeds (``menhir/phasesweep.py``). ``--ratio`` runs ratios 12 to 20 and
       ``--supply-step`` the loop through a 10 mV supply step.
   * - ring
     - ``benches/ring.py``
     - All 32 bands at both fine ends and all 64 fine codes in the bands that hold 3.0, 4.0 and 4.5 GHz, as
       staircase transients, and the static supply sensitivity from two power-ups.
   * - startup
     - ``benches/startup.py``
     - The DCO released from each of the ring's two common-mode states at three codes, started from three seeded
       random states with mismatch, and powered up at three codes and from the state that a slow supply ramp
       leaves, with the start from reset.
   * - supply
     - ``benches/supply.py``
     - Steps of +10 and −10 mV with a 1 ns edge at the code of 4.0 GHz: the frequency in 10 ns windows for 200 ns,
       the mean from 20 to 200 ns, the ring supply's time constant and overshoot, and the static sensitivity.
   * - spine
     - ``benches/spine.py``
     - Spine-end duty over seeds 1 to 8 and no mismatch at 4.0 and 5.0 GHz, and the power at 5.0 GHz.
   * - mmd
     - ``benches/mmd.py``
     - Ratios 12 to 18 at 5 GHz and ratio 20 at 5.0 GHz and at the fastest code of a ratio-20 calibration, the
       counting tap and the realignment error.
   * - model
     - ``benches/model.py``
     - Block fits, the window of closing errors on transistors (``menhir/window.py``), lock time over eight start
       phases, tracking bandwidth and gear ratio at ratios 12 to 20, random jitter at tt with the spine path
       (``menhir/spinenoise.py``), and sixteen supply events in the tracking gear at ratios 12, 16, 18 and 20.
   * - logic
     - ``benches/logic.py``
     - The Icarus reset test, and self-checking cases around a behavioural DCO at each corner's fitted law from
       ``model/fitted.csv`` (``doc/logic.rst``).
   * - flow
     - ``flow/flow.tcl``
     - The logic through the kit's stock OpenROAD flow at the slow and fast corners with a 5% derate, its worst
       slack and its routing violations.

Faults
------

Each fault is a patch in ``tests/faults/`` that ``signoff`` applies to a copy of the project. The patch's first
lines say that it is a deliberate test bug.

.. list-table::
   :header-rows: 1
   :widths: 30 42 28

   * - fault
     - change
     - caught by
   * - ``flow_route_one_pass``
     - the detailed router stopped after its first pass
     - flow bench, ``logic_route``
   * - ``ring_latches_weak``
     - the ring's latches back at 0.4 of the forward drive
     - start-up bench
   * - ``bias_start_left_low``
     - the bias's start tied low inside the DCO
     - start-up bench
   * - ``mmd_ratio_bits_swapped``
     - the divider's ratio bits swapped
     - divider bench
   * - ``fine_bank_lines_swapped``
     - the fine bank's control lines swapped
     - model bench, ``tracking_bandwidth``
   * - ``filter_proportional_sign``
     - the loop filter's proportional sign
     - ``make rtl-test``
   * - ``handover_running_average``
     - the gear shift hands over the running average instead of the mean of whole limit cycles
     - ``make rtl-test``
   * - ``count_window_no_settle``
     - a count window opened before the band settles
     - logic bench
   * - ``hop_without_integral_shift``
     - a hop that leaves the integral where it was
     - logic bench
   * - ``run_length_never_cleared``
     - a sign change no longer ends a run of same-sign decisions
     - logic bench
   * - ``preset_clamp_band_kept``
     - a preset on a fine rail that keeps its band
     - logic bench
   * - ``reference_copy_left_out``
     - the reference path without its copy of the return line
     - ``benches/sweep.py``, the phase sweep at tt must find the flip within ±25 ps

Measurements and generated files
--------------------------------

The measurements in ``menhir/measure.py`` and ``menhir/loopmeasure.py`` are product code with their own tests in
``tests/``, as are the model fit, the jitter budget, the sweep's run splitting and the logic port.
``model/fitted.csv`` is generated by ``python3 -m menhir.modelfit --table model/fitted.csv`` and
``doc/phase_noise_tt.csv`` by ``python3 doc/phase_noise.py --run``. The study tables under ``doc/`` are generated by
the make targets below and name the runs behind them.

Studies outside CI
------------------

.. list-table::
   :header-rows: 1
   :widths: 24 24 52

   * - command
     - table
     - content
   * - ``make crossings``
     - ``doc/crossings.md``
     - the ring, start-up, supply, divider, spine and model benches at ss, 0.665 V, −40 °C; ff, 0.665 V, 125 °C;
       and the passives at the far end of their spread against each transistor corner
   * - ``make regulator``
     - ``doc/regulator.md``
     - the ring supply regulator's loop gain with the ring running and stopped at the three corners and the four
       crossings
   * - ``make wire-study``
     - ``doc/wire_study.md``
     - every bench at ``wire_scale`` 1 and 2 at the three corners, each row's margin, and the coverage left for an
       extracted ring
   * - ``make technique``
     - ``doc/technique.md``
     - the fine LSB and the in-band step ratio of the product's pairs against banks of one varactor type
   * - ``make loop-ratios``, ``make loop-supply-step``, ``make loop-ratio20``
     - ``doc/loop_ratios.md``, ``doc/transistor_runs.md``
     - the whole transistor loop at other ratios and through a supply step
   * - ``make ratio20``, ``make dip``
     - ``doc/ratio20.md``, ``doc/transistor_runs.md``
     - the ring at 5.0 GHz at the three corners, and the DCO through a 1 µs dip of the supply to 0.4 V

Study results
-------------

The crossings ran on commit 339fdb7, the regulated ring supply (``make crossings``, schematic, the model fitted
at each crossing). At ss, 0.665 V, −40 °C; ff, 0.665 V, 125 °C; and ff, 0.735 V, −40 °C with the passives 15% high
the supply rows hold: 0.030 to 0.110% per 10 mV in the farthest window, 0.013 to 0.083% as the sustained mean and
a regulator time constant of 1.4 to 2.2 ns. At ss, 0.665 V, 125 °C with the passives 15% low the set point rises
to 0.537 V and leaves the header 0.128 V, so the ring moves 0.871% per 10 mV, the time constant reads 62 ns and the
model's supply events slip twice with 2,370 ps of excursion. At ss, 0.665 V, −40 °C no band holds 5 GHz, so the
model bench gives no lock figure there, and at ff, 0.735 V, −40 °C with the passives 15% high ratio 20 needs
band 31 and a counted span of 257, over its 8-bit register. All three stand in ``signoff/pending``. In that run
the ring bench read its fine codes without the wait after a jump of fine codes and the start-up bench held its
states at 0.6 of the supply, so both ran again at the crossings on commit 69e6354, and the table takes their
figures from that run. The ring starts in every case at the four crossings (slowest 8.93 ns at ss, 0.665 V,
−40 °C), the fine-step ratio is 1.137 to 1.214, and the top band reaches 4.972 GHz at ss, 0.665 V, −40 °C, which
holds 4.5 GHz but not 5.0. At ss, 0.665 V, 125 °C with the passives 15% low the ring bench stopped on its
first-code check in both runs (+0.0102% against 0.01% on commit 69e6354), so the ring's rows have no figure there.

The wire-load study and the technique study ran on the header-current bias and were not rerun on the regulated
ring supply (``doc/wire_study.md``, ``doc/technique.md``).

Cost of a whole sign-off
------------------------

CPU minutes of the whole run of commit 69e6354 in a fresh clone on 8 cores (2026-12-25), each from the log of
its bench: the ring, start-up and supply benches log their ngspice runs, the loop bench its own process with its
ngspice runs, the model bench its runs, and the divider and spine benches their ngspice runs. Nothing else ran on
the machine but one transistor run of the DCO through a supply dip, two other runs for its first ten minutes
and a study for its last minute.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 48

   * - bench
     - tt
     - ss_hot
     - ff_cold
     - note
   * - loop
     - 45.5
     - 21.8
     - 31.5
     - tt: the whole lock run at 4 ps, 2,811 s of wall time
   * - ring
     - 24.5
     - 23.5
     - 35.8
     - band ends and fine staircases; 42.9 minutes of wall time at ff_cold, where the staircases run at 2.5 ps
   * - model
     - 20.4
     - 17.7
     - 20.1
     - fits, window, lock runs, jitter at tt, supply events; 1,425, 1,204 and 1,332 s of wall time
   * - supply
     - 11.6
     - 10.5
     - 11.7
     - two step runs of 300 ns and two power-ups
   * - startup
     - 4.7
     - 4.1
     - 4.8
     - thirteen runs at 5 ps
   * - spine
     - 4.3
     - 4.2
     - 5.3
     -
   * - divider (``mmd``)
     - 2.9
     - 2.6
     - 2.6
     -

The specification check took 3,176 s and the faults 598 s, all twelve caught. The whole ``.ci/run`` took
400 CPU minutes (its ``time``: 23,822 s user and 185 s system) and 3,893 s of wall time, against the plan's
180 CPU minutes and 30 minutes on 8 cores; ``plan_budgets`` stands in ``signoff/pending`` with these figures. The
tt loop bench and the ff_cold ring bench are the longest poles.
