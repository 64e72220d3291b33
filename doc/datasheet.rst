menhir-fabric datasheet
=======================

menhir-fabric is a bang-bang digital PLL with gear shifting that clocks the network-on-chip fabric of a switch
die at 4.0 GHz from a 250 MHz reference. It drives an eight-segment clock spine and takes its feedback from the
far end of that spine, so the spine end is aligned to the reference pin. The ring oscillator is tuned by a
5-bit coarse bank of switched MOS capacitors and a 6-bit fine bank of complementary varactor pairs, an
inversion-mode NMOS varactor beside a PMOS varactor whose C-V slope runs the other way, so that their
derivatives cancel over the ring's swing. With 10 NMOS to 3 PMOS fins a pair, the steps within a band stay within
1.16 times of each other at the three corners (NMOS varactors alone 1.21, over the stretch 1.25's margin) and the
fine LSB at 3.0, 4.0 and 4.5 GHz within 1.20 times over the corners and both supply ends (PMOS varactors alone
1.67; NMOS alone 1.09, at the cost of its in-band ratio); schematic, technique study in ``doc/technique.md``, rerun
on 2026-12-24 on the ring with latches at 0.6. The IP calibrates itself from reset and holds lock over temperature
and supply drift by hopping bands in any closed gear.

The design is a pre-layout schematic on the ASAP7 predictive FinFET PDK, for 0.7 V ±5% and −40 to 125 °C.
Every analog block is a transistor circuit, and the logic is synthesisable SystemVerilog.

Block diagram
-------------

::

   ref pin ──► reference path: copy of the return line, replica retime flop ──► refq ─┐
                                                                                     ▼
                     fb ──────────────────────────────────────────► bbpd: StrongARM, SR latch, decision flop
                      ▲                                                               │ early
               fb_retime ◄── mmd ÷8..31 ── counting tap ──────────► logic ◄───────────┘ ◄──► registers
                      ▲        ▲                                      │ band[4:0], fine[5:0], ratio, mmd_rst
                      └── returned clock ◄── return line (8 repeaters)│
                                                  ▲                   ▼
              fabric ◄── spine end ◄── spine (8 repeaters) ◄── d2s ◄── dco: 4-stage ring, coarse and fine banks,
                                                                            bank driver, bias

The divider and its retime flop run on the clock returned from the spine end through a copy of the spine, and
the reference reaches the detector through a second copy and a replica of the retime flop. Both paths into the
detector therefore carry the same delays, and in lock the spine end lines up with the reference pin to within
the mismatch of the copies.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - port
     - dir
     - function
   * - ``ref``
     - in
     - 250 MHz reference pin, rail to rail
   * - ``out``
     - out
     - spine end, 3.0 to 4.5 GHz, or 5.0 GHz at ratio 20 (ratio × 250 MHz), to the fabric's clock tree
   * - ``vdd``, ``vss``
     - supply
     - 0.7 V ±5%
   * - ``rst_n``
     - in
     - asynchronous reset of the logic, active low
   * - ``reg_write``, ``reg_addr[3:0]``, ``reg_wdata[7:0]``
     - in
     - register write port, taken on the rising reference edge
   * - ``reg_rdata[7:0]``
     - out
     - register read port
   * - ``locked``, ``tracking``, ``loop_closed``, ``cal_fail``
     - out
     - status

The analog assembly ``pll`` (``spice/pll.sp``) and the logic ``menhir_logic`` (``rtl/``) meet at the DCO codes
``band[4:0]`` and ``fine[5:0]``, the divider's ``ratio[4:0]`` and ``mmd_rst``, the bias's ``bias_start``, the
retimed feedback ``fb``, the counting tap ``count`` and the decision ``early``. ``doc/logic.rst`` gives these signals, the logic's states and
the wrapper used for co-simulation.

Registers
---------

The reset values give a full self-calibrating start at ratio 16 with no register write. ``doc/logic.rst`` gives
every bit.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 66

   * - address
     - register
     - reset
     - function
   * - 0
     - control
     - 0x02
     - restart, hop enable, and the bits that skip band search, the fine-step count, the band-step counts or
       the preset in favour of stored values
   * - 1
     - ratio
     - 16
     - divider ratio, 12 to 18 for 3.0 to 4.5 GHz and 20 for 5.0 GHz, taken at the next restart; a write
       outside 12 to 20 is ignored and the register keeps its value
   * - 2, 3
     - band, fine
     - 16, 32
     - stored DCO codes: the band in use, written by calibration and by each hop; the fine code, written by the
       preset and by each hop (its averaged code once the loop tracks again)
   * - 4
     - span
     - 120
     - counted fine range, from which the gain trim sets the loop gain
   * - 5
     - gain
     - 96
     - unit step of the loop filter as a share of the output frequency
   * - 6, 7
     - step up, step down
     - 88, 88
     - band steps to the neighbouring bands, for the hop, and relearned from each clean hop
   * - 8
     - status
     - read only
     - locked, tracking, calibration done, calibration failed, hop count
   * - 9
     - proportional
     - read only
     - tracking step in 1/256 LSB
   * - 10
     - timing
     - 0x01
     - lock window and narrowing gear lengths
   * - 11
     - tracking gain
     - 10
     - tracking step in 1/256 LSB, limited to 8 to 51
   * - 12
     - unit step
     - read only
     - unit step in 1/256 LSB

Operation
---------

Power-up: bring the supply up at any rate with the reference running and ``rst_n`` low, then release ``rst_n``.
The logic holds the bias's fast start (``bias_start``) high through reset and for 16 reference cycles after it,
which presets the ring supply's header from the bias's reference and charges the set point's filter from a
boost copy of its replica whatever state the ramp left; the filter's resistor stays shorted about 30 ns past the
start's fall, and the settling of 8 cycles counts from that fall. A supply ramp need not be fast: started from the
state that a slow ramp leaves (the header's gate at the supply, the reference off), the ring runs 5.17, 5.53 and
5.20 ns into the start at ff_cold, tt and ss_hot (start-up bench of the whole run named under Characteristics,
schematic). A count that reads fewer than one counting-tap edge a reference cycle (a ring below 1 GHz, as a
brown-out with ``rst_n`` high can leave it) raises ``bias_start`` again and restarts the calibration from its
settling; with the ring stopped for 20 µs the loop is back in tracking about 6,860 cycles after the supply's return
at each fitted law (logic bench, behavioural DCO).

A dip of the supply to 0.4 V for 1 µs with 10 ns edges and ``rst_n`` high does not stop the ring at tt: the ring
supply falls from 0.440 to 0.367 V and the ring from 2.73 to 2.16 GHz at band 6, fine 32. After the supply's return
the ring supply stands at 0.387 V (2.32 GHz, 15% low) and climbs about 1 mV a microsecond (``make dip``, commit
32fdc50, schematic). The same deck run again to 1.4 µs with the bias's nodes saved shows the set point falling from
0.444 to 0.389 V during the dip, about 0.4 µA out of its 8 pF, far faster than through the 6.4 MΩ resistor, while
the replica's node sits at 0.377 V. The set point's short switch is the one device on it whose gate and body
follow the supply, and its PMOS turns on once the supply falls below the set point. The ring runs, so no stopped count raises ``bias_start``, and the loop must relock on a
DCO that drifts back over about 100 µs. This is not fixed (``doc/failures.rst``).

After the settling the logic searches the 32 bands by counting the divider's
counting tap, ending on the nearer of the two bands that bracket the target. It counts the fine range of that
band and the steps to both neighbouring bands over 1024-cycle windows, each opened 78 ns after a band change
once the ring supply has settled, and presets the fine code from one more count. It then releases the divider
just after a reference edge and closes the loop 2 cycles later in the acquisition gear. Lock needs two
consecutive balanced sign windows with no cycle slip; the loop then spends at least 16 cycles in a narrowing
gear and goes on in the tracking gear. Each narrower gear starts from the mean code over whole limit cycles of the
gear before (windows of at least 32 cycles), so the narrowing gear hands over at the first sign change once it
holds that mean, 51 to 75 cycles after lock in the logic bench's preset runs (at most 112). The acquisition and narrowing gears' steps and the tracking gear's integral step are
trimmed from the counted fine range to a constant share of the output frequency; the tracking gear's
proportional step is the tracking gain register in 1/256 LSB, because in tracking the detector's gain follows the
fine code's own dither, which scales with the LSB, so a step in LSB holds the tracking bandwidth near 5 MHz.

The divider's release is captured in two stages, on the returned clock's high phase and then on its low phase,
so the count never starts on a runt pulse and the first feedback edge falls within 0.60 of a DCO period of the
reference on either side at every corner and ratio (model bench in the whole run named under Characteristics,
schematic). The acquisition gear slews that error out at 10 to 12 ps a reference cycle (loop bench, same run).

A start from a stored band and stored steps (control bits 2 to 5) counts only the preset over 256 cycles; with
bit 5 clear it counts nothing and closes on the stored codes, which after a hop are that hop's band and averaged
fine code. A calibration that cannot succeed sets ``cal_fail`` and leaves the DCO at the nearest code: no band
brackets the target, a counted or stored span is under 12 counts, or a preset lands on a fine rail at band 0 or 31.
In any closed gear, a fine code that stays near a rail moves the DCO one band with the integral shifted by the band
step, so lock holds through a full temperature ramp with no new band search. The band step is relearned from a
hop only where the lock windows before it balanced, no run of 32 same-sign decisions followed its hold and
the new step lies within a tenth of the old, so a supply step during a hop cannot store a wrong step. A slip
re-runs the preset in the band in use, and a preset that would land on a fine rail first moves one band towards
the target and counts again, so a supply move that slips the loop never leaves it railed; every recovery ends in
lock or in ``cal_fail`` (logic bench, behavioural DCO at the fitted laws). The lock flag falls with the loop, so it
is never set during a restart.

A disturbance that drags the phase, such as a supply step, gives a run of same-sign decisions. From the narrowing
gear's start, and on in a tracking gear that started from the narrowing gear's mean, a run of 32 such decisions
moves the loop straight into the acquisition gear, with no preset, count or divider release and with the lock
flag kept. The loop returns through a narrowing gear of at least 64 cycles after two balanced windows, armed
again from its start. A step of 0.35% of the frequency in tracking shifts the gear 31 to 34 cycles after the step
and returns to tracking 237 to 269 cycles after it with no slip, up or down, held or released, at every corner's
fitted law (logic bench of commit 0e23e16); a step of 0.48% 10 cycles into tracking shifts it 21 to 34 cycles
after the step with no slip (logic bench on the hand-over logic, 2026-12-25).

Characteristics
---------------

Every figure below is from the whole run of ``.ci/run`` on commit 69e6354 in a fresh clone on 8 cores, 2026-12-25
(``signoff run signoff/menhir.toml``, its ``spec/values.csv``, SIGNOFF PASS), on the regulated ring supply with the
ring's latches at 0.6 of the forward drive, the hand-over logic and the bias's start from reset. "Schematic" is a
transistor-level run of the SPICE netlists with estimated wire loads, no layout extracted; "model" is the
behavioural loop fitted at that corner from schematic block runs. Random jitter is an estimate from ``.noise`` and
simulated sensitivities, not a noiseless transient. Corners: tt at 0.7 V and 25 °C; ss_hot at 0.665 V and 125 °C
with resistors and capacitors 15% high; ff_cold at 0.735 V and −40 °C with them 15% low. The margin is the least
distance to the limit over the corners at which the row is held. The tracking bandwidth is also held under 25 MHz
by its own row, with the same figures, and the stretch rows are met: the fine-step ratio is at most 1.169 against
1.25 and the random jitter 1.365 ps against 3.5 ps.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 10 18

   * - row
     - limit
     - tt
     - ss_hot
     - ff_cold
     - least margin
     - from
   * - ``range_low``, lowest frequency (GHz)
     - at most 3
     - 2.372
     - 2.355
     - 2.287
     - 0.628
     - ring bench, schematic
   * - ``range_high``, highest frequency (GHz)
     - at least 4.5
     - 6.139
     - 6.002
     - 6.215
     - 1.502
     - ring bench, schematic
   * - ``band_overlap``, band overlap (%)
     - at least 20
     - 44.5
     - 42.3
     - 47.7
     - 22.3
     - ring bench, schematic
   * - ``fine_step_ratio``, fine-step ratio
     - at most 1.5
     - 1.166
     - 1.145
     - 1.169
     - 0.331
     - ring bench, schematic
   * - ``lock_time``, lock from a preset band (µs)
     - at most 3
     - 1.892
     - 2.040
     - 2.020
     - 0.960
     - model bench, model
   * - ``tracking_bandwidth_near``, tracking bandwidth (MHz)
     - 2.5 to 10
     - 5.79
     - 4.24
     - 5.73
     - 1.74
     - model bench, model estimate
   * - ``gear_ratio``, acquisition over tracking bandwidth
     - at least 2
     - 10.67
     - 11.44
     - 10.79
     - 8.67
     - model bench, model estimate
   * - ``random_jitter``, random jitter, 10 kHz to 100 MHz (ps rms)
     - at most 5
     - 1.365
     -
     -
     - 3.635
     - model bench, estimate from .noise and simulated sensitivities
   * - ``lock_corners``, lock on transistors (1 = locked)
     - at least 1
     - 1
     - 1
     - 1
     - 0
     - loop bench: whole loop at tt, two-run form elsewhere
   * - ``period_deviation``, period deviation in lock, peak to peak (ps)
     - at most 15
     - 2.34
     - 2.78
     - 2.42
     - 12.22
     - loop bench, schematic
   * - ``static_phase_error``, static phase error, spine end against the reference pin (ps)
     - -25 to 25
     - −4.41
     - −6.77
     - −3.05
     - 18.23
     - loop bench, schematic, phase sweep with four seeds
   * - ``power``, power with the spine (mW)
     - at most 14
     - 5.31
     -
     -
     - 8.69
     - loop bench, schematic
   * - ``model_agreement``, model against transistors on a 20 ps step (%)
     - at most 20
     - 4.24
     - 2.14
     - 2.02
     - 15.76
     - loop bench, model and schematic
   * - ``duty_low``, lowest spine-end duty (%)
     - at least 47
     - 49.40
     - 49.11
     - 49.70
     - 2.11
     - spine bench, schematic, nine seeds
   * - ``duty_high``, highest spine-end duty (%)
     - at most 53
     - 50.62
     - 50.77
     - 50.63
     - 2.23
     - spine bench, schematic, nine seeds
   * - ``divider_ratios``, miscounted divider periods
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - divider bench, schematic
   * - ``start_failures``, runs in which the ring does not start
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - start-up bench, schematic
   * - ``logic_slack``, logic's worst slack (ns)
     - at least 0
     - 0.0113
     -
     -
     - 0.0113
     - flow bench, stock OpenROAD flow, slow and fast corners
   * - ``logic_route``, routing violations
     - at most 0
     - 0
     -
     -
     - 0
     - flow bench, stock OpenROAD flow
   * - ``logic_bench``, logic bench failures
     - at most 0
     - 0
     -
     -
     - 0
     - logic bench, Icarus
   * - ``logic_reset``, unknown outputs after reset
     - at most 0
     - 0
     -
     -
     - 0
     - logic bench, Icarus

Tuning, lock and phase noise
----------------------------

.. image:: tuning_tt.png

DCO tuning at tt: every band at both fine ends, and the 63 fine steps in the bands that hold 3.0, 4.0 and
4.5 GHz (schematic, ring bench).

.. image:: lock_tt.png

Lock at tt from preset codes, with the spine, the return line and the reference path in the loop: the spine end
against the reference pin at each feedback edge, and the fine code. The loop closes in cycle 27, after the bias's
start from reset, with the spine end 68.7 ps early, takes a 20 ps reference step in cycle 53, locks in cycle 68 and
enters the tracking gear in cycle 136 with the narrowing gear's mean (schematic, the whole transistor loop of 560
devices with the logic co-simulated; the tt loop bench of the whole run named under Characteristics, drawn by
``python3 doc/plots.py --lock-raw``). The tuning curves come from the same run's ring bench.

.. image:: phase_noise_tt.png

Random jitter by source at tt, 10 kHz to 100 MHz, 1.365 ps rms: a model estimate from ``.noise`` at the bias
points of the ring, the ring supply's regulator, the detector, the retime flops and every repeater edge of the
spine path, and simulated sensitivities, from ``python3 doc/phase_noise.py --run`` on commit 32fdc50 (the CSV's
header names the run). The regulator's term is its output noise at the ring supply with the loop closed, times the
ring's measured frequency against its own supply. The ΔΣ modulator (0.966 ps), the regulator (0.675 ps) and the
ring's thermal noise (0.596 ps) dominate, and the regulator's term is over the plan's 0.5 ps
(``regulator_noise`` in ``signoff/pending``). The spine's eight repeaters sit inside the loop and reach the
output high-passed like the DCO (0.035 ps); the return line's and the reference copy's sit on the detector's
inputs and reach it low-passed like the reference (0.027 ps each).

Regulated ring supply
---------------------

The ring runs from its own supply, regulated to a set point. A replica of the ring's load (a PMOS of 16 fins with
its gate at ground) fed with 0.1 mA from the constant-gm reference gives the set point, so that the ring's supply
follows the devices' speed over process: 0.440, 0.508 and 0.397 V at tt, ss_hot and ff_cold with the ring running
(``make regulator``). A filter of 6.4 MΩ and 8 pF (3 kHz) keeps the replica's and the reference's noise out, and
during the bias's start a copy of the replica at 11.25 times its current charges it with the resistor shorted. A
two-stage error amplifier (an NMOS pair at 1.2 mA with a 2.2 kΩ resistor setting its gain, then a 16 µA stage)
drives the header's gate, whose 11 pF to the supply is the loop's dominant pole, so through a supply step the
header's gate-source voltage holds until the loop acts. A diode-connected standing load (0.48 mA at tt) keeps the
ring supply's pole above the crossover with the ring stopped. The regulator and the reference take about 1.8 mA
at tt.

.. list-table:: Ring supply regulator, loop gain (schematic, ``make regulator`` on commit 4edc90b, ``doc/regulator.md``)
   :header-rows: 1

   * - point
     - running: crossover (MHz), time constant (ns), phase margin (°)
     - stopped: crossover (MHz), phase margin (°), pole over crossover
   * - tt
     - 95.0, 1.68, 87.4
     - 84.4, 77.0, 4.7
   * - ss_hot
     - 30.8, 5.16, 89.3
     - 37.5, 83.7, 9.0
   * - ff_cold
     - 169.6, 0.94, 86.2
     - 123.4, 72.7, 3.6
   * - ss, 0.665 V, −40 °C
     - 81.2, 1.96, 86.9
     - 59.1, 74.6, 3.9
   * - ff, 0.665 V, 125 °C
     - 74.1, 2.15, 88.7
     - 79.9, 82.0, 7.5
   * - ss, 0.665 V, 125 °C, passives −15%
     - 29.8, 5.34, 90.0
     - 41.8, 85.7, 11.7
   * - ff, 0.735 V, −40 °C, passives +15%
     - 109.8, 1.45, 86.5
     - 68.9, 72.8, 3.5

Running, the ring is its incremental load at the regulated voltage (20.9 to 33.1 Ω), measured from the DCO on an
ideal supply; stopped, only the standing load, the 2 pF decoupling and an estimated 0.5 pF of the ring remain. The
ring's frequency moves 6.9 to 19.6 GHz per volt of its own supply over the seven points, which is why the set point
is filtered and the regulator's own noise enters the jitter budget. The study ran with the set point's resistor at
1.6 MΩ, which is outside the loop. It is a small-signal study: at ss, 0.665 V, 125 °C with the passives 15% low
the set point rises to 0.537 V and the header is in dropout for a 10 mV drop (supply bench at that crossing,
``doc/crossings.md``), and the error amplifier's second stage slews the header's gate down at about 1.5 mV/ns after
the header has been shut.

Supply steps
------------

The regulator holds the ring supply through a supply step: the header's gate follows the supply through its
capacitance, so only the header's output conductance acts in the first nanosecond, and the loop then takes the
ring supply back within its time constant. The supply bench steps the supply by +10 and −10 mV with a 1 ns edge
100 ns after a power-up at the code of 4.0 GHz, reads the frequency in 10 ns windows for 200 ns and the ring
supply in 1 ns means (schematic, trap at 5 ps). Each figure is the step of either sign farther from zero, and the
time constant the slower of the two.

.. list-table:: Ring frequency per 10 mV of supply (%) and the ring supply's settling (supply bench, schematic, the whole run named under Characteristics)
   :header-rows: 1

   * - corner
     - farthest 10 ns window in 200 ns
     - mean from 20 to 200 ns
     - static
     - time constant (ns)
   * - tt
     - 0.027
     - 0.013
     - 0.417
     - 1.73
   * - ss_hot
     - 0.237
     - 0.183
     - 0.770
     - 5.38
   * - ff_cold
     - 0.016
     - 0.013
     - 0.603
     - 0.91

The static figure comes from two power-ups 10 mV apart. It is the set point's own supply sensitivity, mostly the
replica's current source, which has about 0.15 V across it at ss_hot, and it is above the plan's 0.5% per 10 mV at
ss_hot and ff_cold. The set point's 3 kHz filter carries it over tens of microseconds, so a step moves the ring far
less within the 200 ns that the loop must ride through.

The model bench measures the response at its corner over 60 ns and applies its farthest window to the locked loop
200 cycles into the tracking gear at ratios 12, 16, 18 and 20, as a 10 mV step with a 1 ns edge and as 35 mV over
1 µs, each rising and falling, the fall as the mirror of the measured rise.

.. list-table:: The loop through supply events (model, model bench of the whole run named under Characteristics)
   :header-rows: 1

   * - corner
     - response (% per 10 mV)
     - largest excursion, 10 mV step (ps)
     - largest excursion, 35 mV in 1 µs (ps)
     - slipped cycles
   * - tt
     - 0.020
     - 25.3
     - 26.5
     - 0
   * - ss_hot
     - 0.195
     - 265.3
     - 78.4
     - 0
   * - ff_cold
     - 0.015
     - 25.6
     - 24.9
     - 0

At tt and ff_cold the events stay within the limit cycle's own swing. The lock flag stays set in every event. The
crossings are in ``doc/verification.rst``: at ss, 0.665 V, 125 °C with the passives 15% low the regulator is in
dropout and these figures do not hold.

The whole loop on transistors through the rising 10 mV step 96 cycles into the tracking gear
(``benches/loop.py --supply-step``, ``doc/transistor_runs.md``, schematic) holds lock with no slip at tt (commit
fdc9ae4: −23.5 ps against the model's −22.6 ps) and at ss_hot (commit 339fdb7: −166.1 ps against −264.0 ps), and
returns to the tracking gear 140 and 155 cycles after the step.

Ratio 20 (5.0 GHz)
------------------

Writing 20 to the ratio register and restarting runs the output at 5.0 GHz with no change to the circuit. The
mode's rows are the project's own, with the specification's limits carried to 5.0 GHz, and their figures are from
the whole run named under Characteristics. The ring's bands, overlap and steps around 5.0 GHz come from
``make ratio20`` on commit 5351546, before the ring supply was regulated, and were not rerun since.

.. list-table:: Ratio 20 at each corner
   :header-rows: 1
   :widths: 34 12 10 10 10 24

   * - figure
     - limit
     - tt
     - ss_hot
     - ff_cold
     - from
   * - bands holding 5.0 GHz
     -
     - 26, 27
     - 27, 28
     - 26, 27
     - ``make ratio20``, schematic (``doc/ratio20.md``)
   * - smallest band overlap around 5.0 GHz (%)
     - at least 20
     - 44.7
     - 43.0
     - 47.5
     - ``make ratio20``, schematic
   * - fine-step ratio, worst band holding 5.0 GHz
     - at most 1.5
     - 1.172
     - 1.160
     - 1.183
     - ``make ratio20``, schematic
   * - fine LSB in band 27 (MHz)
     -
     - 6.081
     - 5.571
     - 6.764
     - ``make ratio20``, schematic
   * - ``divider_ratio_20``, miscounted periods at 5.0 GHz and at the fastest calibration code
     - at most 0
     - 0
     - 0
     - 0
     - divider bench, schematic
   * - ``lock_time_20``, lock from a preset band (µs)
     - at most 3
     - 1.844
     - 1.836
     - 1.984
     - model bench, model
   * - ``tracking_bandwidth_20``, tracking bandwidth (MHz)
     - 2.5 to 10
     - 5.98
     - 5.29
     - 5.93
     - model bench, model estimate
   * - ``duty_low_20``, ``duty_high_20``, spine-end duty at 5.0 GHz (%)
     - 47 to 53
     - 49.24, 50.61
     - 48.95, 50.90
     - 49.48, 50.49
     - spine bench, schematic, nine seeds
   * - ``power_20``, DCO, spine and return line at 5.0 GHz (mW)
     - at most 14
     - 5.287
     -
     -
     - spine bench, schematic

The spine bench's power at 5.0 GHz holds the DCO at the code of 5.0 GHz, the spine and the return line, each on
its own supply, and leaves out the divider, the retime flops, the reference copy, the detector and the logic. The
whole transistor loop at tt at ratio 20 (``make loop-ratio20``, commit 5410b9e, ``doc/transistor_runs.md``)
gives 4.216 mW with every block, locks in cycle 60 and enters the tracking gear in cycle 77, with 3.744 ps of
peak-to-peak period deviation in lock, a static phase error of −4.41 ps from the phase sweep over four seeds, and
a correction after the 20 ps reference step within 7.4% of the model's (schematic). The closing-error window at
ratio 20 spans −0.64 to +0.36 of a DCO period at ss_hot, a little past the ±0.6 that the realignment holds from
ratio 12 to 18, and the lock time above spans it (model bench).

Doubled wire loads
------------------

Nothing analog is drawn, so the layout's effect is bounded by doubling every wire load (``make wire-study``,
table in ``doc/wire_study.md``, schematic benches and the model fitted at each point, ``signoff sim`` runs of
2026-12-24 on commits 9cec097 to 9fdda71, all on the ring with latches at 0.6). Doubled loads move the ring's
band ends and fine LSB by under 0.2%, because the banks' device capacitance dwarfs 0.15 fF a net; the rows that
move most are below.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 30

   * - row, at its worst corner
     - limit
     - wire_scale 1
     - wire_scale 2
     - run
   * - range_high, ss_hot (GHz)
     - at least 4.5
     - 6.099
     - 6.093
     - ring bench, schematic
   * - fine_step_ratio, ff_cold
     - at most 1.5
     - 1.160
     - 1.161
     - ring bench, schematic
   * - tracking_bandwidth_near, ff_cold (MHz)
     - 2.5 to 10
     - 4.62
     - 5.33
     - model bench, model estimate
   * - static_phase_error, ss_hot (ps)
     - ±25
     - -6.77
     - -11.85
     - loop bench with the spine, schematic
   * - duty_low, ss_hot (%)
     - at least 47
     - 49.11
     - 48.42
     - spine bench, schematic
   * - model_agreement, ss_hot (%)
     - at most 20
     - 13.73
     - 8.80
     - loop bench, model and schematic

The ring starts and the loop locks at the three corners with doubled loads, and the model bench at tt with doubled
loads gives lock in 1.94 µs, a tracking bandwidth of 5.68 MHz and 1.415 ps of random jitter (model estimate).
What the layout can lose is the coverage: the top band reaches 6.09 to 6.34 GHz, so 4.5 GHz stays covered while
an extracted ring keeps at least 0.71 to 0.74 of its schematic speed, 18 to 26% of the 0.45 to 0.8 expected.

Logic layout
------------

.. image:: logic_layout.png

The logic routed by the kit's stock OpenROAD flow: 6,076 standard cells after synthesis in a core of about
44 µm by 44 µm (1,925 µm² at 40% utilisation), routed up to M7 with no violation and timed at the slow and fast
corners with a 5% derate and 20 ps of clock uncertainty, with 27.4 ps of setup slack at the slow corner and
16.3 ps of hold slack at the fast one (flow bench of the whole run named under Characteristics). The picture was
drawn by ``tclsh flow/flow.tcl --png`` before the recovery paths were added (5,529 cells, a core of about 38 µm
at 50%) and has not been redrawn.

Limitations
-----------

The design is a schematic: nothing analog is drawn, and the wire loads are estimates. An extracted ring runs
at 0.45 to 0.8 of its schematic speed, and the top band reaches 6.00 GHz at ss_hot (whole run named under
Characteristics), so 4.5 GHz stays covered only while the layout keeps the ring at 0.75 of its schematic speed or
more there.

These items are open and listed in ``signoff/pending`` with their runs:

- at ss, 0.665 V, 125 °C with the resistors and capacitors 15% low the set point rises to 0.537 V and the
  regulator is in dropout, so a 10 mV step moves the ring 0.871% per 10 mV and the model's supply events slip
  twice (crossings, commit 339fdb7);
- the set point falls at cold, so at ss, 0.665 V, −40 °C no band holds 5 GHz, and at ff, 0.735 V, −40 °C with the
  passives 15% high ratio 20 needs band 31 and a counted span over its 8-bit register;
- the static supply sensitivity, 0.770% per 10 mV at ss_hot, 0.603% at ff_cold and up to 1.15% at the crossings,
  against the plan's 0.5%;
- the regulator's term in the jitter budget, 0.675 ps against the plan's 0.5 ps (the total, 1.365 ps, meets the
  specification's 5 ps and its stretch of 3.5 ps);
- after a 1 µs dip of the supply to 0.4 V the set point is left 52 mV low and recovers over tens of microseconds
  (Operation);
- the sign-off's cost, 400 CPU minutes and 3,893 s for the whole run named under Characteristics against the
  plan's 180 CPU minutes and 30 minutes.
