Loop logic
==========

The loop logic in ``rtl/`` calibrates the DCO from reset, closes the bang-bang loop and keeps it locked. It runs on
the 250 MHz reference clock except for two Gray counters on the divided clocks. It finds the band by counting,
measures the fine step and both band steps, presets the fine code, realigns the divider and closes the loop in three
gears, hopping bands as the ring drifts. The top module is ``menhir_logic``, wrapped for ``d_cosim`` by
``menhir_cosim``.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - module
     - function
   * - ``sequencer``
     - states, counts and divisions, calibration codes, disturbance gear
   * - ``count_window``
     - settling wait and count window
   * - ``band_search``
     - successive approximation over 32 bands
   * - ``freq_preset``
     - fine code from the count error and the fine step
   * - ``divider``
     - restoring divider, one quotient bit a cycle, shared by all divisions
   * - ``gain_trim``
     - unit step, tracking step, gains of the three gears
   * - ``loop_filter``
     - proportional and integral paths, averaged code, hand-over mean, integral hold
   * - ``dsm``
     - first-order ΔΣ from 10 fractional bits to the 6-bit fine code
   * - ``lock_detect``
     - lock windows, slips, railed code
   * - ``band_hop``
     - rail watch, band step applied and measured
   * - ``run_length``
     - run of same-sign decisions, flag at 32
   * - ``clock_count``
     - Gray counter of a divided clock, sampled on the falling then the rising reference edge
   * - ``regs``
     - register block

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 24 7 69

   * - port
     - dir
     - function
   * - ``ref_clk``
     - in
     - 250 MHz reference, retimed by the replica flop
   * - ``fb_clk``
     - in
     - retimed divider output
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``early``
     - in
     - detector decision, 1 when the feedback edge leads
   * - ``count_clk``
     - in
     - divider's second-cell output, floor(N/4) rising edges a period at ratio N
   * - ``reg_write``, ``reg_addr[3:0]``, ``reg_wdata[7:0]``
     - in
     - register write
   * - ``band[4:0]``, ``fine[5:0]``
     - out
     - DCO codes (a bit at 1 switches its capacitance off)
   * - ``ratio[4:0]``, ``mmd_rst``
     - out
     - divider ratio, and divider reset (high in reset, ``SETTLE``, ``COMPUTE`` and ``LOAD``)
   * - ``locked``, ``tracking``, ``loop_closed``, ``cal_fail``
     - out
     - status
   * - ``bias_start``
     - out
     - bias fast start, high in reset and 16 cycles after it, and 16 cycles after a count of a stopped ring
   * - ``reg_rdata[7:0]``
     - out
     - register read, combinational

Other outputs come from flops. ``locked`` is the lock flag gated by ``loop_closed``, so it falls on the edge that
opens the loop. ``menhir_cosim`` packs the inputs into ``din[17:0]`` and the outputs but ``reg_rdata`` into
``dout[21:0]``, from bit 0 up in the order of this table.

Registers
---------

Writes land on the rising reference edge while ``reg_write`` is high, once out of reset, and win over the logic's
own update on that edge. The reset values give a self-calibrating start at ratio 16. Addresses 13 to 15 read 0. K
and G take effect at the next division (restart or calibration).

.. list-table::
   :header-rows: 1
   :widths: 7 15 9 69

   * - addr
     - register
     - reset
     - bits
   * - 0
     - control
     - 0x02
     - bit 0 restart (reads 0), 1 hop enable, 2 skip band search, 3 skip span count, 4 skip band-step counts,
       5 count the preset where bit 4 is set (bit 4 alone keeps the stored fine code)
   * - 1
     - ratio
     - 16
     - taken at restart (20 gives 5.0 GHz), a write outside 12 to 20 ignored
   * - 2
     - band
     - 16
     - stored band, written by the band search, a preset's rail move and each hop
   * - 3
     - fine
     - 32
     - stored fine code, written by a counted preset, and after a hop by the averaged code at the shift to
       tracking
   * - 4
     - span
     - 120
     - S, counts from fine code 16 to 48 in 1024 cycles, written by the span count
   * - 5
     - gain
     - 96
     - K, unit step in 2⁻²⁰ of the output frequency
   * - 6, 7
     - step up, down
     - 88
     - band steps in 1/4 LSB (kept in 1/256 LSB), written by calibration and a clean hop
   * - 8
     - status
     -
     - bit 0 locked, 1 tracking, 2 calibration done, 3 calibration failed, 7:4 hops since restart, modulo 16
   * - 9, 12
     - P, U
     - 10, 26
     - tracking and unit steps in 1/256 LSB, read only
   * - 10
     - timing
     - 0x01
     - bits 1:0 lock window, 3:2 narrowing gear, each 16 << code cycles, taken at restart
   * - 11
     - tracking gain
     - 10
     - G, tracking step in 1/256 LSB

States
------

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - state
     - action
   * - ``SETTLE``
     - stored codes on the lines, ratio and timing taken, until ``bias_start`` has been low 8 cycles and the gain
       division is done
   * - ``SEARCH``
     - band search at fine code 32 (skipped by bit 2)
   * - ``FINE_LOW``, ``FINE_HIGH``
     - counts at fine codes 16 and 48 (skipped by bit 3)
   * - ``STEP_UP``, ``STEP_DOWN``
     - counts of the neighbouring bands at fine code 32 (skipped by bit 4)
   * - ``MIDDLE``
     - count of the chosen band at fine code 32
   * - ``COMPUTE``
     - gain division, a division for each band step counted, preset division
   * - ``LOAD``
     - 3 cycles while the preset, or the stored fine code, reaches the fine lines
   * - ``ALIGN``
     - divider released on a reference edge, loop closed 2 cycles later
   * - ``ACQUIRE``
     - acquisition gear until lock, or disturbance gear until two windows balance
   * - ``NARROW``, ``TRACK``
     - narrowing gear, then hand-over to the tracking gear
   * - ``HOP``
     - acquisition gear through the integral hold and 64 cycles more, then ``NARROW``
   * - ``FAIL``
     - loop open, ``cal_fail`` asserted

A hop request in ``ACQUIRE``, ``NARROW`` or ``TRACK`` goes to ``HOP``, and a restart or a count that reads a stopped
ring goes to ``SETTLE`` from any state. Each path ends in lock or in ``FAIL``.

Start-up
--------

``rst_n`` is synchronised over two cycles, ``bias_start`` falls on the 16th edge after that, and ``SETTLE`` counts
its 8 cycles from the fall. The divided clocks stop while ``mmd_rst`` is high, so the raw ``rst_n`` resets their
counters safely. A restart takes the register settings of that moment and cancels a count in progress. A count with
fewer ``count_clk`` edges than reference cycles (a stopped ring, below about 1 GHz at ratio 16, as a brown-out can
leave it) raises ``bias_start`` and restarts from ``SETTLE``.

With control bits 2 to 4 set and bit 5 clear nothing is counted, as in a short transistor run. Counted from the edge
that takes the restart write, the stored band reaches the lines on edge 1 and the fine code on edge 3, the 6-step
gain division lets the divider be released on edge 10 (36 ns after the band change, against 30 ns of ring-supply
settling), and the loop closes on edge 12. With bit 5 also set, the settling wait runs from edge 10 to 31 (fine code
32 on the lines from edge 12), the 256-cycle count ends on edge 287, ``COMPUTE`` runs the gain (6 steps) and preset
(19 steps) divisions from edge 288 to 317, the preset is on the fine lines from edge 319, and the divider is
released on edge 320 and the loop closed on edge 322 (1.29 µs). A band-step division takes 22 steps.

Calibration
-----------

At the target a window of W cycles holds W·floor(N/4) counts (1,280 in 256 cycles and 5,120 in 1,024 at ratio 20, of
the 8,191 that the 13-bit counter holds). At ratios 12, 16 and 20 a count is 3.9 MHz of DCO frequency in 256 cycles
(about one 3.65 MHz LSB at 4.0 GHz) and 0.98 MHz in 1024. A window opens on the 21st edge after the edge that set
its codes, from a count sampled 1.5 cycles before, so counting starts 78 ns after the code change.

The band search is a successive approximation over the band bits at fine code 32 in 256-cycle windows, from band 16.
A trial is kept when its count is at or below the target. The highest kept band and the one above bracket the
target, and the nearer is chosen (the lower on a tie). Band 0 gets a count of its own, so a search takes 5 or 6
windows.

The span S, the count at fine code 48 less that at 16, gives the LSB as S/32 counts. It is held at 255 and reaches
233 at an 8 MHz LSB at 4.5 GHz (slow corner). A span under 12 fails the calibration. A band step is the count of a
neighbouring band less that of the chosen band at fine code 32 (held at 0 to 255) over S/32, in 1/256 LSB. One count
of error in each window moves it by up to (64 + 2·step)/S LSB, about 1 LSB at ratio 16 (step 22 LSB, S 120) and
3 LSB at ratio 12 with a 1.6 MHz LSB (step 44 LSB, S 52). A band at either end copies the step to its only
neighbour.

The preset is 32 + round((W·floor(N/4) − C)·(1024/W)·32/S), limited to 0 to 63, with C the count of the chosen band
at fine code 32. W is 1024 beside the band-step counts and 256 otherwise (preset alone, after a slip or a rail
move). One count of error in 256 cycles moves the code by 128/S (1.1 codes at S = 119, 1.9 at S = 68), and rounding
adds half a code, against the ±4 codes that the acquisition gear pulls in. A counted preset at 0 or 63 moves the
band one towards the target and counts again, so a slip cannot return to the same railed preset. At band 0 or 31, or
back to the band that a move has just left, it fails.

Realignment
-----------

``LOAD`` holds the divider in reset until the preset has passed the filter and the ΔΣ, and ``ALIGN`` releases it
right after a reference edge. After closure the integral waits for the first sign change, or 32 cycles, so that
slewing out the phase error left by the realignment does not wind it up. The lock windows and the rail watch start
then.

Gears
-----

The unit step U (1/256 LSB) holds the acquisition and narrowing steps at a share of the output frequency,
U = round(8·K·floor(N/4)/S), limited to 8 to 51. Six quotient bits are divided, and a product of at least 64·S gives
51 at once. K = 96 gives U = 26 (0.1 LSB, 92 ppm) at ratio 16 with S = 120. The tracking step P = G, limited to 8 to
51 (0.03 to 0.2 LSB), is not scaled by U, because in tracking the detector's gain follows the fine code's dither,
which scales with the LSB. G = 10 puts the tracking bandwidth near 5 MHz in the model bench.

.. list-table::
   :header-rows: 1
   :widths: 18 18 36 28

   * - gear
     - proportional
     - integral per cycle
     - U = 26, P = 10
   * - acquisition
     - 30·U
     - 16·floor(20·U/128)/1024 LSB
     - 3.05 LSB, 1/16 LSB
   * - narrowing
     - 5·U
     - 4·floor(20·U/128)/1024 LSB
     - 0.51 LSB, 1/64 LSB
   * - tracking
     - P
     - ceil(5·U/64)/1024 LSB
     - 0.039 LSB, 3/1024 LSB

The tracking integral follows U, as a temperature ramp needs. The tests' ramps (0.09% per °C over 165 °C in 400 µs)
need 4.5 kHz a cycle at 3.0 GHz, 5.9 kHz at 4.0 GHz and 7.4 kHz at 5.0 GHz, and 3/1024 of a 3.65 MHz LSB is
10.7 kHz.

Lock needs two consecutive windows of W cycles (32 by default) in which early and late decisions differ by at most
W/4 and the 8-bit feedback counter advances by W. A slip (a window without that advance) or a fine code at 0 or 63
for 8 cycles drops lock, and unbalanced windows alone do not. Lock shifts the loop into the narrowing gear.

Each shift to a narrower gear loads the integral with the code that matched the reference in the gear before, the
mean code over whole limit cycles. The filter sums the whole codes applied from a turn (late to early) to the first
turn 32 or more cycles later (at most 127) and divides two bits a cycle (8 cycles). The gear's first turn opens no
window, as the spine end still swings by the wider gear's steps there, and until a mean is ready the 32-cycle
exponential average stands in. Over n cycles the mean is off by up to 1/n LSB, 0.03 LSB at 32, below the 0.04 LSB
tracking step. The narrowing gear lasts 16 cycles by default, then hands over at the first sign change with a mean
ready, or with the averaged code 96 cycles later.

Disturbance gear
----------------

A supply step can move the ring by 0.35% (14 MHz at 4.0 GHz) within a microsecond, which the narrowing and tracking
gears cannot follow without a slip. An armed run of 32 same-sign decisions in ``NARROW`` or ``TRACK``, with no hop
request or loss of lock on that edge, moves the loop to ``ACQUIRE`` with the integral kept, ``locked`` held,
``tracking`` low and no preset, count or release. Steps above about 0.005% give such a run in tracking, about
32 cycles after the step.

The shift from ``ACQUIRE`` to ``NARROW`` and a balanced window lying wholly in ``TRACK`` arm the gear, and the shift
to ``TRACK`` arms it with the mean and disarms it with the averaged code. Loss of lock and the shift itself disarm
it, and a hop leaves it as it was. In the disturbance gear a further run does nothing, a slip goes to ``MIDDLE``, a
railed code drops lock into an ordinary acquisition, and a hop request goes to ``HOP``, where a run only ends the
hold. Two consecutive balanced windows that both started after the shift return the loop to ``NARROW``, for at least
64 cycles or its set length if longer, because a shorter return can leave the tracking integral 0.2 LSB off and
start another run of 32.

Band hop
--------

In any closed gear after the closing slew, with hops enabled, an averaged code below 6 or above 57 for 8 cycles
moves the DCO one band down or up, except at band 0 and 31. The integral and the average move by the stored band
step (down after a hop up) on one edge, and the band changes on the next with the shifted code on the fine lines.
``locked`` stays asserted. The hop runs in the acquisition gear with the integral and the average held until the
first sign change after 8 cycles, a run of 32 or 64 cycles, then 64 cycles more, then in the narrowing gear.

At the next shift to tracking the change of the averaged code across the hop is the step that the DCO made, and the
fine register takes the averaged code. This step replaces both stored steps only from a clean hop: the last four
windows before the hop balance over their sum (within a quarter of 4W), no run of 32 came after the hold, and it
lies within a tenth of the step used. The windows after the hop are not judged, because a wrong stored step
unbalances them itself. A start from the stored codes then needs no count.

Slips and failure
-----------------

A slip in any closed gear goes to ``MIDDLE``, which reruns the 256-cycle preset at the band in use with one divider
release. A railed code drops lock, and ``NARROW``, ``TRACK`` or ``HOP`` then go to ``ACQUIRE``, where the rail watch
can still hop. A stopped ring restarts the calibration.

``cal_fail`` and the status bit are asserted, the loop stays open and the divider runs when no band brackets the
target (left at band 31, fine 63 above the range, band 0, fine 0 below it), on a span under 12, counted or stored
with bit 3 set (fine 32), and on a blocked rail move (at that rail). A restart or a reset clears it.

Verification
------------

``make rtl-test`` runs two self-checking Icarus testbenches. ``tests/rtl/unit_test.sv`` checks each module alone,
including the hop hold, the hand-over mean, the limits of presets and steps, the lock windows at the balance limit
and runs of 31, 32, 40 and 300. ``tests/rtl/rtl_test.sv`` closes the loop around a behavioural DCO with 10 ns band
settling (30 ns in one drift case) and an ideal detector, at 4.0 GHz on band 17, fine 46 (3.65 MHz LSB, 2% band
step). It checks throughout for unknown outputs, the wrapper map, lock only with the loop closed, ``mmd_rst``
falling on a reference edge, closure on the code held before release, windows at least 16 cycles after a code change
and 8 after ``bias_start`` falls, and a fine move of at least 8 codes against each hop. Its cases are cold starts at
ratios 12, 16, 18, 19 and 20, presets at four target positions at ratios 12, 16 and 20, starts from a stored band
and from stored codes at four timings (release on edges 320 and 10), wander after the narrowing gear (within 20 ps),
failed calibrations, a DCO stuck 90 MHz off, a 40 MHz slip, 165 °C ramps (5 or more hops), a 14 MHz step (shift 20
to 40 cycles after it), one-sided decisions, a search with the span skipped, bad ratio writes and a reset in
tracking. Ratio 19 runs only in this cold start, and neither the divider bench nor the logic bench covers it.
``tests/rtl/reset_test.sv`` counts unknown output bits over 105 samples from reset.

``benches/logic.py``, the logic bench of sign-off, runs the reset test and prints ``unknown_outputs``, then runs
``tests/logic/logic_bench.sv`` around the same DCO model at each corner's law from ``model/fitted.csv`` and prints
``failures`` over the three corners. It repeats the running checks except the wrapper map, the lock flag and the
window spacing from fine changes and ``bias_start``, and each hold in lock requires the disturbance gear armed and
no shift.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - case (fits)
     - checks
   * - cold start at 16, 12, 18, 20 (all)
     - calibration as in the loop test, tracking within 1,000 cycles
   * - stored band at 12 to 18 and 20, stored codes at 20 (all)
     - 5 targets, tracking within 750 cycles, no count from stored codes
   * - preset error at 12 (ff_cold) and 16 (tt)
     - four target positions
   * - out of range, DCO stuck, reset, stored span of 8 (tt)
     - ``cal_fail`` at the nearest code, no false lock, reset values
   * - slip (tt, ss_hot)
     - one 256-cycle count at the same band
   * - ring stopped 20 µs, ``rst_n`` high (all)
     - ``bias_start`` within 2,000 cycles, tracking within 8,000
   * - 165 °C ramps at 16 and 20, 70 °C with worst steps (all)
     - lock held, no count, the hops the law needs, step within 1 LSB or 5%
   * - 35 mV over 1 µs from fine 50, 56, and 56 without hops (ss_hot)
     - tracking 23 µs later with no restart, a band up where the need passes 57
   * - hop with steps 6% high, 20 MHz step while learning (all)
     - step stored within 1 LSB or 5%, restart with no count
   * - 8,000 settled cycles, steps of 0.003%, ±0.35%, ±0.48% (all)
     - no shift for 0.003%, otherwise one shift per step or release, lock held

Of the planted bugs in ``tests/faults/``, ``make rtl-test`` must catch a turned proportional sign and a hand-over of
the running average, and the logic bench short windows without settling, a hop without the integral shift, a railed
preset that keeps its band and a run that a sign change does not end. In the last whole CI run on the present RTL
(commit 45d73cc) the logic bench gave ``failures`` = 0 and ``unknown_outputs`` = 0 (menhir-fabric datasheet, section
Characteristics), and all planted bugs were caught (project README, section Results). The laws in
``model/fitted.csv`` were refitted after that run on the regulated ring supply, and no logic-bench result on them is
recorded. No per-case figures of either testbench and no cell count of ``make rtl-synth`` (Yosys, ``check -assert``)
are recorded for the present RTL.

Both testbenches use a behavioural DCO with an ideal detector and no jitter, so lock time, bandwidth and jitter come
from the model bench. The logic bench takes the fitted law beyond its fitted codes, and its fitted band settling is
far shorter than the 30 ns of the loop test.
