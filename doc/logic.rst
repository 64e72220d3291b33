Loop logic
==========

The loop logic in ``rtl/`` calibrates the DCO from reset, closes the bang-bang loop and keeps it locked while
the ring drifts. Every register runs on the 250 MHz reference clock except two Gray counters, one on the
retimed divider output and one on the divider's second-cell output. After reset the logic finds the band by
counting, measures the fine step and the steps to both neighbouring bands, presets the fine code, realigns the
divider to a reference edge and closes the loop in three gears. A start from a stored band and stored steps counts
only for the preset. In tracking, a fine code that stays near a rail moves the DCO one band, and the loop keeps
lock through the hop. A supply or frequency step, seen as a run of 32 same-sign decisions, shifts the loop back
into the acquisition gear with no new preset, and the loop keeps lock through that too.

The top module is ``menhir_logic``. For ``d_cosim`` it is wrapped by ``menhir_cosim``, which has one input and
one output vector.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - module
     - function
   * - ``sequencer``
     - start-up and loop states, the order of the counts and divisions, band and fine code during calibration,
       and the disturbance gear
   * - ``count_window``
     - settling wait and count window on the synchronised count of ``count_clk``
   * - ``band_search``
     - successive approximation over 32 bands, and the choice of the nearer bracketing band
   * - ``freq_preset``
     - fine code from the count error at mid-range fine and the counted fine step
   * - ``divider``
     - sequential divider, one quotient bit a cycle, shared by the preset, the band steps and the gain trim
   * - ``gain_trim``
     - unit step from the counted fine step, the tracking step scaled from it, and the gains of all three gears
   * - ``loop_filter``
     - proportional and integral paths on the detector sign, averaged code, integral hold after closure and hops
   * - ``dsm``
     - first-order ΔΣ from the filter's 10 fractional bits to the 6-bit fine code
   * - ``lock_detect``
     - lock from balanced sign windows of a set length with no slip, loss of lock from a slip or a railed code
   * - ``band_hop``
     - rail watch in every closed gear, the band step to apply, and the step learned from the last hop
   * - ``run_length``
     - length of the present run of same-sign detector decisions, and the flag of a run of 32
   * - ``clock_count``
     - Gray counter in a divided clock's own domain and its two-flop synchroniser
   * - ``regs``
     - register block

Start-up sequence
-----------------

``rst_n`` is asynchronous and active low. It is synchronised into the reference domain over two cycles, and
register writes are ignored until then. Writing the restart bit sends the sequencer back to ``SETTLE`` with the
register settings of that moment, so a testbench can release ``rst_n``, write registers, and restart. A restart
also drops a count window in progress.

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - state
     - mmd_rst
     - action
   * - ``SETTLE``
     - 1
     - Stored band and fine code on the lines while the ring supply settles, at least 8 cycles from the fall
       of ``bias_start``, and until the gain trim has been divided from the stored span. The ratio output and the lock window and narrowing
       lengths take their registers here.
   * - ``SEARCH``
     - 0
     - Band search at fine code 32 (skipped by ``skip search``).
   * - ``FINE_LOW``, ``FINE_HIGH``
     - 0
     - Counts at fine codes 16 and 48 in the chosen band (skipped by ``skip span``).
   * - ``STEP_UP``, ``STEP_DOWN``
     - 0
     - Counts of the two neighbouring bands at fine code 32 (skipped by ``skip steps``).
   * - ``MIDDLE``
     - 0
     - Count of the chosen band at fine code 32. After the band-step counts it lasts 1024 cycles and gives both
       band steps and the preset. Otherwise (``skip steps`` with ``count preset``, or after a slip) it lasts 256
       cycles and gives the preset alone.
   * - ``COMPUTE``
     - 1
     - Divisions for the gain trim, each band step counted and the preset. The divider is held in reset. A
       counted preset at fine code 0 or 63 moves the home band one band towards the target (down or up) and goes
       back to ``MIDDLE`` for a 256-cycle count there; at band 0 or 31, or straight back to the band that such a
       move has just left, it goes to ``FAIL``.
   * - ``LOAD``
     - 1
     - The preset, or the stored fine code where no preset was counted, passes through the loop filter and the
       ΔΣ to the fine lines, 3 cycles.
   * - ``ALIGN``
     - 0
     - The divider is released right after a reference edge, and the loop closes 2 cycles later.
   * - ``ACQUIRE``
     - 0
     - Acquisition gear until lock, or in the disturbance gear until two windows have balanced. A slip goes to
       ``MIDDLE``, a hop request to ``HOP``.
   * - ``NARROW``
     - 0
     - Narrowing gear for 16 cycles (16 to 128 from the timing register), at least 64 after the disturbance
       gear, then ``TRACK``. A hop request goes to ``HOP``, an armed run of 32 to ``ACQUIRE``.
   * - ``TRACK``
     - 0
     - Tracking gear. A hop request goes to ``HOP``, an armed run of 32 to ``ACQUIRE``.
   * - ``HOP``
     - 0
     - Acquisition gear while the phase drag of the hop is slewed out, then 64 cycles more, then ``NARROW``.
   * - ``FAIL``
     - 0
     - Calibration could not succeed. The loop stays open and ``cal_fail`` is asserted.

In ``NARROW``, ``TRACK`` and ``HOP`` a loss of lock returns to ``ACQUIRE``, or to ``MIDDLE`` when it came from a
slip, so that a slip runs the frequency preset again at the band in use. Every code and control output is
registered, so none of them glitches. The ``locked`` output is the lock detector's flag gated by ``loop_closed``, so
it falls on the edge that opens the loop, and a status read right after a restart never shows lock.

No state is left without a way out. ``SETTLE`` with ``skip span`` and a stored span under 12 counts, the smallest
that a counted span may have, goes to ``FAIL`` at once: every preset from such a span would land on a rail. A
preset that would close the loop on a rail moves the band before the loop closes, as above, so that a slip after a
supply move never returns to the same railed preset. Each path ends in lock or in ``FAIL`` with ``cal_fail`` set.

With the search, span and band-step skip bits set and ``count preset`` clear, the sequencer goes from ``SETTLE``
straight to ``ALIGN`` with the stored band and fine code and makes no count, which is how a short transistor run
starts. The stored band reaches the lines on the first edge after the edge that takes the restart write, and the
divider is released on the 10th edge, so 36 ns pass between the band change and the release against the 30 ns
that the ring supply takes to settle. The loop closes 2 cycles after the release. The gain division sets this
time, because ``SETTLE`` waits for it, and it takes 6 quotient steps (see the gain trim below). The tracking step
is scaled on the edge that stores the quotient, so it adds no cycle.

With ``count preset`` also set, ``SETTLE`` goes to a 256-cycle ``MIDDLE`` count instead, which is how the model
bench's lock runs start. Edges are counted from the one that takes the restart write.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - step
     - edges
     - note
   * - ``SETTLE``
     - 0 to 10
     - stored band and fine code on the lines from edges 1 and 3, gain division
   * - settling wait
     - 10 to 31
     - fine code 32 on the lines from edge 12
   * - preset count
     - 31 to 288
     - 256 cycles, result on edge 287
   * - ``COMPUTE``
     - 288 to 317
     - gain division (6 steps), preset division (19 steps)
   * - ``LOAD``
     - 317 to 320
     - preset on the fine lines from edge 319
   * - ``ALIGN``
     - 320 to 322
     - divider released on edge 320, loop closed on edge 322 (1.29 µs)

After closure the acquisition gear slews out the realignment's error, then two 32-cycle lock windows and the
16-cycle narrowing gear follow with the default timing register. The loop test enters the tracking gear 409 to
412 edges after the restart write (behavioural DCO). In the model bench at tt it does so 406 to 447 edges after
it over the 24 lock runs, whose start errors span the realignment window measured in the loop's frame, which
gives ``lock_us`` = 1.788 (model, whole run of commit 608c1a0).

The preset code reaches the fine lines two edges after the sequencer sets it, one edge through the filter's
integral and one through the ΔΣ. ``LOAD`` holds the divider in reset over that delay, so the divider starts with
the DCO already at the preset frequency and the closing phase error does not grow by the drift from fine code 32.

Counting
--------

``count_clk`` is the divider's second-cell output. It gives exactly floor(N/4) rising edges in each divider output
period at ratio N (3 for N = 12 to 15, 4 for N = 16 to 19, 5 for N = 20), so at the target frequency a window of W
reference cycles holds W·floor(N/4) counts. It is counted by a 13-bit Gray counter in its own domain and brought
into the reference domain through a flop on the falling reference edge and one on the rising edge. Both divided
clocks stop while ``mmd_rst`` is high, which is also the case while ``rst_n`` is low, so the raw ``rst_n`` resets
their counters safely.

Every count window opens on the 21st edge after the edge that set its codes. The count that it starts from was
sampled a cycle and a half before, so 19.5 cycles (78 ns) pass after a band change before counting starts,
against the 30 ns that the ring supply takes to settle. A count during the settling would read between two
bands.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - window
     - cycles
     - one count at ratio 16
   * - band search
     - 256
     - 3.9 MHz of DCO frequency
   * - preset alone (``count preset``, and after a slip)
     - 256
     - 3.9 MHz of DCO frequency, about one LSB at 4.0 GHz
   * - fine step, band steps, and the preset beside them
     - 1024
     - 0.98 MHz of DCO frequency, about a quarter of the 3.65 MHz LSB at 4.0 GHz

At ratios 12, 16 and 20 floor(N/4)/N is 1/4, so one count stands for the same DCO frequency at all three. At ratio
20 a 1024-cycle window holds 5,120 counts at the target and at most 5,395 at the fastest code that such a window
counts (band 28 at fine code 32, 5.27 GHz on the tt fit of ``model/fitted.csv``), which leaves 34% of the 8,191
that the 13-bit count holds.

Band search
-----------

The search is a successive approximation over the 5 band bits at fine code 32. A trial band is kept when its
count is at or below the target count. The highest kept band and the band above it bracket the target, and both
were counted during the search, except band 0, which no trial visits and which gets a count of its own. The band
whose count lies nearer the target is chosen. A search takes 5 or 6 windows.

Fine step and band steps
------------------------

The span S is the count at fine code 48 less the count at fine code 16, so S/32 is the fine LSB in counts. The
codes sit inside the fine range so that S stays below 256 up to the 8 MHz LSB of the slow corner at 4.5 GHz
(233 counts), and it is stored in one register. A span under 12 counts fails the calibration.

The span and each band-step count difference are held at 255, so they must stay below it. At ratio 20 the fitted
laws give S = 199, 183 and 222 and band-step counts of 213, 202 and 227 at tt, ss_hot and ff_cold (logic bench
cold starts at ratio 20, band 27 at every corner). The least margin is at ff_cold, 33 counts (13%) on the span and
28 counts (11%) on the step to band 28. The loop test's ratio-20 preset case, with a 6.8 MHz LSB and 4.2% band
steps, reaches S = 242 and a band-step count of 236 and still presets within 0.44 codes.

Each band step is the count difference between a neighbouring band and the chosen band at fine code 32, over
S/32, kept in 1/256 LSB. With one count of error in each window the step is off by at most (64 + 2·step)/S LSB,
about 1 LSB at ratio 16 and tt (step 22 LSB, S 120) and 3 LSB at ratio 12 with the 1.6 MHz LSB of the fast cold
corner (step 44 LSB, S 52). A band at either end of the range copies the step of its only neighbour.

Frequency preset
----------------

The fine code is 32 + round((W·floor(N/4) − C)·(1024/W)·32/S), limited to 0 to 63, where C is the count at fine
code 32 in the chosen band over W cycles. W is 1024 where the band steps are counted in the same pass and 256
otherwise. The span comes from a 1024-cycle window, so a short count error is scaled by 4 before the division.
The preset runs at every calibration and again after every slip.

With one count of error a 256-cycle window moves the code by 128/S, which is 1.1 codes at ratio 16 and tt
(S = 119) and 1.9 codes at ratio 12 (S = 68), and rounding adds half a code. The logic bench finds at most
1.6 codes of error over ratios 12 to 18 and 1.4 codes at ratio 20 at the three fitted laws, within the ±4 codes
that the acquisition gear pulls in. The band steps are still counted over 1024 cycles, because a hop needs them
to a fraction of an LSB.

Gears and gain trim
-------------------

The loop filter works in 1/1024 LSB. The gain trim divides a unit step U, in 1/256 LSB, for a constant step as a
share of the output frequency:

   U = round(8 · K · floor(N/4) / S), limited to 8 to 51

where K is the gain register in units of 2⁻²⁰ of the output frequency. Its reset value of 96 gives U = 26
(0.1 LSB, 92 ppm of the output frequency) at ratio 16 with S = 120, which is the 3.65 MHz LSB at 4.0 GHz. Only the
six quotient bits below 64 are divided. The product's bits above those six start the divider's remainder, and a
product of at least 64·S gives the top value at once.

The tracking step P, in 1/256 LSB, is the tracking gain register G itself:

   P = G, limited to 8 to 51 (0.03 to 0.2 LSB)

and is not scaled by U. In tracking the bang-bang detector's gain is about sqrt(2/π)/σ, where σ is the timing
error that the loop leaves at the detector, and the budget (``menhir/jitter.py``, which solves σ and the
bandwidth together) finds σ set mostly by the fine code's own ΔΣ dither and limit cycle, both in proportion to the
LSB. The loop gain per cycle, the detector's gain times P times the LSB's timing step, then follows P in LSB and
hardly the LSB in Hz, so a step held as a share of the output frequency, as U is, spread the tracking bandwidth
from 3.46 MHz at ratio 18 at ff_cold to 10.22 MHz at ratio 12 at ss, 0.665 V, 125 °C with the passives 15% low,
while one step in LSB holds it within about 4 to 7 MHz (see the table below and ``doc/failures.rst``).

Both are stored on the same edge, and a write of G takes effect at the next division, which is the next restart or
calibration. The acquisition and narrowing gears follow U, and the tracking gear's proportional step follows P
and its integral step U:

.. list-table::
   :header-rows: 1
   :widths: 18 18 36 28

   * - gear
     - proportional step
     - integral step per cycle
     - at U = 26 and P = 10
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

The tracking integral follows U, so that it holds a share of the output frequency per cycle, which is what a
temperature ramp asks of it: a ramp needs an integral step of at least its frequency slope per reference cycle.
The drift cases of the logic bench move the output by 0.09% per °C over 165 °C in 400 µs, which is 4.5 kHz a
cycle at 3.0 GHz and 5.9 kHz at 4.0 GHz. ceil(5·U/64) gives 3/1024 LSB at ratio 12 at tt (U = 34, 6.0 kHz at a
2.05 MHz LSB) and 2/1024 LSB at ratio 18 at ff_cold (U = 18). Tied to P, as it was, the integral at P = 10 is
2/1024 LSB, and the 125 to −40 °C ramp at ratio 12 of ``make rtl-test`` lost lock for 20,144 cycles. At ratio
20 the same ramp is 7.4 kHz a cycle at 5.0 GHz, and ceil(5·U/64) gives 2/1024 LSB at every fitted corner
(U = 19, 21 and 17), which is 11.9 kHz at the 6.1 MHz LSB of tt and 10.9 kHz at the 5.6 MHz LSB of ss_hot.

The reset value of G is 10, the smallest tracking step whose own integral, when it was tied to P, stayed at
2/1024 LSB; the budget puts the bandwidth near 5 MHz with it at every corner and crossing (table below). The
bandwidths come from ``python3 benches/model.py --corner C``, each with the fit that the bench makes at its
corner, and are estimates from ``.noise`` and simulated sensitivities:

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - corner
     - ratio 12
     - ratio 16
     - ratio 18
   * - tt
     - S = 69, U = 33, P = 10, 5.29 MHz
     - S = 122, U = 25, P = 10, 5.39 MHz
     - S = 132, U = 23, P = 10, 5.69 MHz
   * - ss_hot
     - S = 65, U = 35, P = 10, 5.74 MHz
     - S = 114, U = 27, P = 10, 6.45 MHz
     - S = 131, U = 23, P = 10, 5.93 MHz
   * - ff_cold
     - S = 78, U = 30, P = 10, 4.64 MHz
     - S = 139, U = 22, P = 10, 4.91 MHz
     - S = 152, U = 20, P = 10, 5.32 MHz

These are the model benches at ``wire_scale`` 1 of the wire-load study (``doc/wire_study.md``), whose circuits
and logic are those of the sign-off. At the four crossings of ``doc/crossings.md`` the bandwidth farthest from
5 MHz is 5.37 MHz (ss, 0.665 V, −40 °C), 6.56 MHz (ff, 0.665 V, 125 °C), 6.85 MHz (ss, 0.665 V, 125 °C, passives
−15%) and 5.55 MHz (ff, 0.735 V, −40 °C, passives +15%).

The same runs give ``gear_ratio`` = 10.87, 9.58 and 11.60 and ``lock_us`` = 1.788, 1.756 and 1.704 at tt, ss_hot
and ff_cold, and ``rj_ps`` = 1.353 at tt (model estimate). The acquisition and narrowing gears do not depend
on G, so the closing slew and the lock time are those of the unit step. After loop closure the integral
waits for the first sign change, or 32 cycles, so that slewing out the realignment's phase error does not wind it
up.

Hand-over between gears
-----------------------

Each shift to a narrower gear loads the integral with the code that matched the reference in the gear before.
In a limit cycle the proportional steps split unevenly between early and late wherever the integral is off, so
the integral alone can sit a fraction of an LSB from that code. Over whole limit cycles, from one turn of the
decisions (late to early) to a later one, the spine end comes back to where it was, so the mean code there is
the matching code whatever the split. The loop filter keeps that mean over the last window of at least 32
cycles, from a turn to the first turn 32 or more cycles later, rounded by a restoring division two bits a cycle
(8 cycles). The gear's first turn opens no window, since the spine end there still swings by the wider gear's
steps. The sum is that of the whole fine codes applied: the modulator's carried fraction at the window's two
ends is added and taken off. Before the first window the 32-cycle exponential average stands in, which also
serves the band hop.

The spine end at a turn lies anywhere within one cycle's step of the reference, and the codes applied are whole,
so the mean is off by up to one LSB over the window's cycles, 0.03 LSB at 32 cycles. That is below the tracking
gear's proportional step (0.04 LSB), so the tracking gear's first run ends within a few cycles. In the logic
bench's preset runs at the tt fit, windows of 16 cycles read up to 0.07 LSB off, and of 32 cycles from the
gear's first turn up to 0.09 LSB; the run that followed in the tracking gear shifted it into the disturbance gear.

The narrowing gear lasts 16 cycles by default (16, 32, 64 or 128 as the timing register sets it), and then hands
over at the first sign change at which the filter holds its mean, at most 96 cycles later; without a mean by then
it hands over the averaged code. In the logic bench's preset runs at tt the narrowing gear lasted 51 to 75
cycles. The hand-over with a mean is settled, so it arms the disturbance gear (below).

Lock and loss of lock
---------------------

Lock needs two consecutive windows of W cycles in which early and late decisions differ by at most W/4 and the
8-bit feedback counter advances by exactly W. W is 32 by default and 16, 32, 64 or 128 as the timing register
sets it. The windows start once the closing slew is over. Lock is lost on a slip (a window whose feedback count
does not advance by W) or on a fine code held at 0 or 63 for 8 cycles. A run of unbalanced windows alone does not
drop lock.

Band hop
--------

In every closed gear, once the closing slew is over and with hops enabled, an averaged code below 6 or above 57 for
8 cycles moves the DCO one band down or up, except at band 0 and band 31. Watching only in tracking let a supply
move that slipped the loop leave the code on a rail in the acquisition gear, where nothing changed band. The integral and the averaged code move by the stored band step (down after a
hop up) on one edge, and the band changes on the next edge, which is the edge on which the shifted code leaves the
ΔΣ, so band and fine code change on the same reference edge. ``locked`` stays asserted and ``tracking`` falls for
the hop.

The ring supply settles after a band change, which drags the phase by about the band step times that time. The
hop therefore runs in the acquisition gear with the integral and the average held until the first sign change
after 8 cycles, a run of 32 same-sign decisions, or at most 64 cycles, then for 64 cycles with the integral free,
then in the narrowing gear for its set length. A run of 32 decisions of one sign (``run_length``) is longer than
the settled limit cycle of any gear gives; in a hold it means that the stored band step was wrong, so the integral
starts to correct it at once.

On the shift back to tracking the step that the DCO really made is the change of the averaged code across the
hop. It replaces both stored band steps only from a clean hop: the four lock windows that ended last before the
hop's edge balanced over their sum (early and late decisions within a quarter of the 4W; a pair read 21 early of
64 in the learning case at the tt fit, from the tracking gear's wandering limit cycle), no run of 32 was seen
between the end of the hold and the shift, and the learned step lies within a tenth of the step that the hop used.
The windows after the hop are not judged by their balance, because a stored step that is off, which learning is
there to correct, unbalances them itself until the tracking integral has taken the error up; in the hop's
acquisition and narrowing gears such an error is followed within a few cycles, so a run of 32 there is a
disturbance. A supply or frequency step during those 150 or so cycles drags the loop into such a
run and shifts the averaged code by several LSB, which the old rule stored as a band step; the next hop then moved
the integral the wrong way. Where such a run moves the loop into the disturbance gear, learning carries on through
it and is refused at the shift to tracking, and the fine register still takes the averaged code there. A ramp
fast enough to unbalance the lock windows is treated in the same way. At the same shift the fine register takes
the averaged code rounded, and the band register has taken the new band at the hop, so a later start from the
stored codes closes at the hop's lock point with no count. The hop count in the status register counts hops
modulo 16.

Disturbance gear
----------------

The tracking gear follows about 10 kHz a cycle, while a supply step moves the ring by up to 0.35% (14 MHz at
4.0 GHz) within its first microsecond. Left in the tracking or narrowing gear, such a step walks the feedback past
the point where the detector's decision reverses, and the loop slips. The sequencer therefore shifts the loop
straight from ``NARROW`` or ``TRACK`` into ``ACQUIRE`` on a run of 32 same-sign decisions (``long_run`` of
``run_length``), the disturbance gear. The loop filter keeps its integral, and no preset, count or divider release
follows.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - step
     - rule
   * - arming
     - The shift from the acquisition gear into the narrowing gear arms it, at lock and at the return, since the
       narrowing gear follows an error of a fraction of an LSB within a few cycles. The shift into the tracking
       gear keeps it armed where it hands over the narrowing gear's mean, and disarms it where it hands over the
       averaged code; a lock window that lies wholly in the tracking gear and balances arms it too. A slip, a railed code, a restart or an open
       loop clears the lock flag and disarms it, and a hop leaves it armed.
   * - shift
     - An armed run of 32 in ``NARROW`` or ``TRACK``, with no hop request and no loss of lock on the same edge,
       goes to ``ACQUIRE`` and disarms the shift. Inside ``HOP`` a run ends the integral hold as before and never
       shifts the gear.
   * - acquisition
     - ``locked`` stays asserted and ``tracking`` falls. A further run does nothing. A slip goes to ``MIDDLE`` as
       in every closed gear, a fine code railed for 8 cycles drops lock and turns the gear into an ordinary
       acquisition, and a hop request goes to ``HOP``.
   * - return
     - Two consecutive lock windows that both started after the shift and balance go to ``NARROW``, as lock does
       at closure. The narrowing gear then lasts at least 64 cycles, or the set length where that is longer, and
       then ``TRACK`` loads its integral from the averaged code as after closure.

Arming from the narrowing gear on, at a settled entry or on a tracking window keeps the shift away from the
acquisition gear's settling, whose runs can reach 32 on their own, while a step in the narrowing gear or the first
tracking cycles is caught (the logic bench's entry cases). On transistors at ss_hot the tracking gear left for the
disturbance gear 36 cycles after its entry, pushed by the ring's own drift after power-up, and the 10 mV step then
came 60 cycles into the return's narrowing gear, which was not armed then, and slipped the loop
(``doc/transistor_runs.md``).
The settled tracking limit cycle gives runs of up to 21 decisions in the logic bench, while any frequency step
above about 0.005% (0.2 MHz) already drags the tracking gear into a run of 32, so almost every supply step shifts
the gear. The shift comes about 32 cycles after the step, so a 14 MHz step moves the feedback by 0.45 to 0.50 ns
in the logic bench before the acquisition gear takes over.

The return waits for a second balanced window, and the narrowing gear after it is longer than the default,
because a shorter return can start the tracking integral 0.2 LSB from the code that matches the reference. The
acquisition gear's averaged code still carries its 3 LSB steps, and the tracking gear turns an error of that size
into another run of 32. With one balanced window and 16 cycles of narrowing gear, 9 of the 12 steps and releases
of ±0.35% shifted twice in an earlier form of the logic bench's cases below (4,000-cycle holds). A variant of the
logic bench that was run once and not committed stepped the frequency 64 times a corner from the lock point and
back (0.1% to 0.52% up and down, each held 1,500 to 1,611 cycles). With two windows and 16 cycles of narrowing
gear 2, 5 and 0 steps shifted twice at tt, ss_hot and ff_cold, and with two windows and 64 cycles none did.

The lock windows run on through the shift, and lock still falls only on a slip or a railed code. A shift changes
``tracking`` in the status register, which a host that polls it sees low for the 205 to 237 cycles that the
disturbance gear lasts in the logic bench.

Ratio 20
--------

Writing 20 to the ratio register and restarting runs the DCO at 5.0 GHz with no other change to the logic. The
count targets use floor(20/4) = 5, so the band search looks for 1,280 counts in 256 cycles and the long windows
for 5,120 in 1,024. On the three fitted laws the search visits bands 16, 24, 28, 26 and 27 and chooses band 27,
and the fastest code that the calibration counts is band 28 at fine code 32 (5.27 GHz at tt, 5.14 GHz at ss_hot
and 5.24 GHz at ff_cold). The divider bench counts ratio 20 there and at 5.0 GHz, 20 input edges and 5 counting
tap edges in every divided period, with no miscount at any corner (``python3 benches/mmd.py --corner C`` on commit
61c4608, ``miscounts_20`` = 0). The counting margins are given under Counting and under Fine step and band steps,
and the gains under Gears and gain trim.

At ratio 20 the logic bench's cold start, preset from a stored band, start from stored codes and 165 °C drift all
lock at every corner's fitted law. The model bench gives the lock time and the tracking bandwidth at ratio 20
apart from those at ratios 12, 16 and 18, as the rows ``lock_time_20`` and ``tracking_bandwidth_20``, and the
datasheet gives them at each corner.

A write of a ratio outside 12 to 20 is ignored, so the register keeps the last ratio that it took and a restart
after such a write runs at that ratio. A host can read the register back to see whether a write was taken. Ratio
19 (4.75 GHz) is accepted and passes a cold start in ``make rtl-test``, but neither the divider bench nor the
logic bench runs it.

Calibration failure
-------------------

When no band brackets the target at fine code 32 (the target lies above band 31 or below band 0), the DCO is
left at band 31 with fine code 63, or at band 0 with fine code 0, which is the nearest frequency it can make. A
span under 12 counts, counted or stored, leaves the chosen band (the stored one for a stored span) at fine code 32. A
counted preset on a rail at band 31 or band 0, or on the rail that sends the band straight back to one that a rail
move has just left, leaves the DCO at that band and rail. In every case ``cal_fail`` and the status bit are
asserted, the loop stays open, lock is never asserted, and the divider keeps running. A restart or a reset
clears the failure.

Registers
---------

Writes land on the rising reference edge while ``reg_write`` is high. ``reg_rdata`` shows the register at
``reg_addr`` combinationally. A write and an update by the logic on the same edge leave the written value. The
reset values give a full self-calibrating start-up at ratio 16 with no write.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 68

   * - address
     - register
     - reset
     - bits
   * - 0
     - control
     - 0x02
     - bit 0 restart (reads 0), bit 1 hop enable, bit 2 skip band search and use the stored band, bit 3 skip
       the fine-step count and use the stored span, bit 4 skip the band-step counts and use the stored band
       steps, bit 5 count the preset over 256 cycles where bit 4 is set (with bit 4 alone the preset is skipped
       and the stored fine code is used)
   * - 1
     - ratio
     - 16
     - divider ratio, 12 to 20, taken at the next restart; a write outside 12 to 20 is ignored
   * - 2
     - band
     - 16
     - stored band, written with the band in use by the band search, by a preset's rail move and by each hop
   * - 3
     - fine
     - 32
     - stored fine code, written by the preset and, after each hop, by the averaged code at the shift to
       tracking
   * - 4
     - span
     - 120
     - count difference between fine codes 48 and 16 over 1024 cycles, written by the fine-step count
   * - 5
     - gain
     - 96
     - unit step in units of 2⁻²⁰ of the output frequency, taken at the next division
   * - 6
     - step up
     - 88
     - band step to the band above, in 1/4 LSB (kept in 1/256 LSB), written by calibration and each clean hop
   * - 7
     - step down
     - 88
     - band step to the band below, in 1/4 LSB, as above
   * - 8
     - status
     - read only
     - bit 0 locked, bit 1 tracking, bit 2 calibration done, bit 3 calibration failed, bits 7:4 hop count
   * - 9
     - proportional
     - read only
     - tracking step in 1/256 LSB (reset 10)
   * - 10
     - timing
     - 0x01
     - bits 1:0 lock window and bits 3:2 narrowing gear, each 16 << code cycles (16, 32, 64 or 128), taken at
       the next restart
   * - 11
     - tracking gain
     - 10
     - tracking step in 1/256 LSB, limited to 8 to 51, taken at the next division
   * - 12
     - unit step
     - read only
     - unit step in 1/256 LSB (reset 26)

Addresses 13 to 15 read 0.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - port
     - dir
     - function
   * - ``ref_clk``
     - in
     - 250 MHz reference, retimed by the replica flop
   * - ``rst_n``
     - in
     - asynchronous reset, active low
   * - ``fb_clk``
     - in
     - retimed divider output
   * - ``count_clk``
     - in
     - divider's second-cell output, floor(N/4) rising edges a divider period
   * - ``early``
     - in
     - detector decision, 1 when the feedback edge comes before the reference edge
   * - ``reg_write``, ``reg_addr[3:0]``, ``reg_wdata[7:0]``
     - in
     - register write port
   * - ``band[4:0]``, ``fine[5:0]``
     - out
     - DCO codes (a bit at 1 switches its capacitance off)
   * - ``ratio[4:0]``
     - out
     - divider ratio
   * - ``mmd_rst``
     - out
     - divider reset, high in reset, while the ring settles and while the divisions run
   * - ``locked``, ``tracking``, ``loop_closed``, ``cal_fail``
     - out
     - status
   * - ``bias_start``
     - out
     - the bias's fast start: high through reset and for 16 cycles after the reset synchroniser lets go, and
       again for 16 cycles after a count that reads fewer edges than reference cycles (a stopped ring), which
       also sends the sequencer to ``SETTLE``
   * - ``reg_rdata[7:0]``
     - out
     - register read port

Co-simulation wrapper
---------------------

``menhir_cosim`` has an 18-bit input vector ``din`` and a 22-bit output vector ``dout``. ``reg_rdata`` is not
brought out. In a ``d_cosim`` bracket the first node is the vector's most significant bit. ``menhir/logicport.py``
writes the bridges, the ``d_cosim`` line and the register write sources from this map, so no bench spells it
out. ``SKIP_STEPS`` and ``COUNT_PRESET`` name control bits 4 and 5, and ``SKIP_PRESET`` is bit 4 under the name
of what it skips without bit 5. ``stored_start`` gives the writes of a start from stored codes with no count
(bits 2 to 4), with the timing register written only where a length differs from its reset value, and
``RELEASE_CYCLES`` and ``CLOSE_CYCLES`` give the edges from the restart write to the divider's release and from
the release to loop closure. ``TRACK_GAIN_RESET`` is the tracking gain at reset, which the model bench's budget
takes for its tracking gear, and a test checks it against the RTL.

.. list-table::
   :header-rows: 1
   :widths: 15 35 15 35

   * - din
     - signal
     - dout
     - signal
   * - 0
     - ref_clk
     - 4:0
     - band
   * - 1
     - fb_clk
     - 10:5
     - fine
   * - 2
     - rst_n
     - 15:11
     - ratio
   * - 3
     - early
     - 16
     - mmd_rst
   * - 4
     - count_clk
     - 17
     - locked
   * - 5
     - reg_write
     - 18
     - tracking
   * - 9:6
     - reg_addr
     - 19
     - loop_closed
   * - 17:10
     - reg_wdata
     - 20
     - cal_fail
   * -
     -
     - 21
     - bias_start

``make cosim`` builds the wrapper with ``ngspice vlnggen`` into ``build/cosim/menhir_cosim.so``.

Verification
------------

``make rtl-test`` runs two self-checking Icarus testbenches and stops on the first that fails. Each prints a
final line, ``all checks passed`` or a count of failed checks.

``tests/rtl/unit_test.sv`` checks each module alone: the ΔΣ mean, the filter steps, rails and hop hold, exact
quotients and cycle counts of the divider with and without a head, the settling wait and length of both count
windows and their cancel, band search over a table of counts (nearer band in both directions, band 0, band 31, both
failures), preset codes and limits from long and short windows, gain trims with the head and low bits that they
divide and their limits, the tracking step at tracking gains from 0 to 200 with its limits, its integral from the
unit step, rounded up, and its wait for the next division, hop requests and learned steps, register reset values,
the control bits, the ratio register over every written value from 0 to 255, write priority, the timing register,
the tracking gain and the hop count, the Gray counter on a clock unrelated to the reference, the lock detector at
every window length with the early count at the balance limit and one past it on either side and with a slip of one
feedback edge, and the run detector (runs of 31, 32 and 40, a sign change, an open loop, alternating signs, and a
run of 300 that must stay flagged with the count held at 32).

``tests/rtl/rtl_test.sv`` closes the loop around a behavioural DCO (``tests/rtl/dco_model.sv``). Its frequency is
S/(C0 + (31 − band)·Cb + (63 − fine)·Cf), scaled by 1 − 0.09% per °C above 25 °C, so the fine step grows as f²
and a band step is nearly the same number of fine steps in every band. Its band term settles to a new band with
a first-order time constant of 10 ns (30 ns in one drift case), also while the divider is held in reset. The DCO
phase is integrated in cycles, and a code acts 1 ps after the reference edge that sets it, also in the middle of
a divider period. A model that fixes each divider period from the code at its start delays a code change by a
whole period whenever the feedback edge leads, which biases the acquisition gear's averaged code by about
0.6 LSB and moves the feedback up to 183 ps away from the reference after a 16-cycle narrowing gear. The divider
restarts on release, ``count_clk`` gives floor(N/4) rising edges per divider period, four DCO cycles apart, and
the detector takes the sign of the feedback edge against the reference edge and presents it half a cycle later.
The typical law puts 4.0 GHz at band 17, fine code 46, with a 3.65 MHz LSB and a 2% band step. Throughout every
case the testbench checks that no output is unknown, that the wrapper's bit map matches the ports, that
``mmd_rst`` falls on a reference edge, that the loop closes on the fine code that the lines carried for at least
a cycle before the divider's release, that every count window opens at least 16 cycles after the last band or
fine change, and that every band change with the loop closed moves the fine code at least 8 codes the other way
on the same edge.

Results of ``make rtl-test`` (Icarus 13, behavioural DCO), which took 38 CPU seconds on the branch that added the
recovery paths (run 2026-12-24 before it landed). The ratio-20 rows come from the run on commit e2aa8e7, which took
47 CPU seconds with every other row unchanged. The rows of the stored starts, the presets and the 14 MHz step
come from the run on the hand-over logic (2026-12-25, before it was committed), in which the narrowing gear
waits for its mean:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - case
     - result
   * - cold start, ratios 16, 12, 18, and ratio 16 with the tracking gain written to 26
     - nearer band chosen, preset within 0.7 codes, loop closed 6,717 cycles after reset, tracking 79 to 81
       cycles later, feedback within 50 ps of the reference over 2,000 cycles
   * - preset at ratio 12, 1.6 MHz LSB, and ratio 16, 3.65 MHz LSB, each with the target 0, 1/4, 1/2 and 3/4 of
       a band step above a band
     - worst preset error 0.93 codes (limit 4), span within 2.5 counts, band steps within the counting error,
       unit step within 10% of K·f/LSB, tracking step exactly G within its limits
   * - target above band 31, below band 0, and a DCO that the fine code does not move
     - ``cal_fail`` within 6,000 cycles, loop open and no lock for 2,000 cycles, band 31 fine 63, band 0 fine 0
   * - DCO stuck at 4.09 and 3.91 GHz after lock, with 32-cycle and with 16-cycle lock windows
     - lock lost, then no lock in 20,000 cycles
   * - 40 MHz step in lock
     - lock lost, preset run again at the same band from one 256-cycle count with one divider release, lock
       again
   * - −40 to 125 °C in 400 µs at ratio 16, band step written 1.0 LSB high, 30 ns settling
     - 7 hops, lock never lost, no preset or band search; no hop learned (the ramp unbalances the lock windows
       and the 30 ns settling drags each hop into runs of 32), the written 23.25 LSB kept against 21.45
   * - 125 to −40 °C in 400 µs at ratio 12, 1.6 MHz LSB, band step written 2.7 LSB high, 10 ns settling
     - 6 hops, lock never lost, no preset or band search; no hop learned, the written 47.00 LSB kept against
       44.09
   * - reset in tracking, after the tracking gain was written to 64
     - tracking step unchanged by the write, every output reset at once, registers back to reset values, full
       calibration and lock again
   * - start from stored codes (fine code 2 below the lock code) with lock windows and narrowing gears of 32 and
       16, 16 and 16, 64 and 64, 128 and 128 cycles
     - no count, divider released 10 cycles after the restart write and 36 ns after the band change, loop closed
       2 cycles later, lock windows of the set length, tracking 188, 156, 293 and 421 cycles after the restart
       write, 56, 56, 65 and 129 cycles after lock
   * - start from the stored band and span with the band-step counts skipped and the preset counted, at ratio 16
       (3.65 MHz LSB) and ratio 12 (1.6 MHz LSB) with the target at fine codes 7.6, 31.5 and 55.4, and at ratio
       18 (4.7 MHz LSB) at 44.3
     - one 256-cycle count, band steps left at their stored values, worst preset error 0.7 codes (limit 4),
       divider released 320 cycles after the restart write, loop closed 2 cycles later, tracking 448 to 464
       cycles after the restart write (limit 750)
   * - wander after the shift to tracking, 16-cycle (default) and 64-cycle narrowing gear, cold start and start
       from stored codes
     - feedback within 2.2 and 3.6 ps of the reference over the first 1,000 tracking cycles with 16 cycles, 2.3
       and 2.4 ps with 64 cycles (limit 20 ps)
   * - band search with the span skipped (control 0x0B), and with the band steps skipped and the preset counted
       (0x3B), from a stored band of 5
     - band register 18, the band in use, in both
   * - status read right after a restart written in tracking
     - no lock bit; throughout every case the lock flag is never set with the loop open
   * - detector always early, always late, hops disabled and enabled
     - no lock; hops disabled: fine code at the rail in the band it closed in; hops enabled: the band walks to 0
       or 31 in 6,691 and 4,970 cycles and the fine code rails there
   * - 14 MHz step (0.35%) in tracking, with the default timing and with 128-cycle narrowing gears
     - disturbance gear armed on entry to tracking, acquisition gear 34 cycles after the step with the lock
       flag held in both, 64 and 129 cycles of narrowing gear on the return, tracking 274 and 330 cycles after
       the step, armed again, no divider release
   * - cold start at ratio 20 (typical law, 5.7 MHz LSB at 5.0 GHz) and at ratio 19
     - band 28, preset 24 against 24.08, S = 189; band 26, preset 22 against 21.78, S = 145; tracking 81 and 80
       cycles after closure, then 2,000 cycles in lock
   * - preset at ratio 20 with a 6.8 MHz LSB and 4.2% band steps, the target 0, 1/4, 1/2 and 3/4 of a band step
       above a band
     - worst preset error 0.44 codes, S = 222 to 242 counts, band steps within the counting error (236 counts at
       the most)
   * - start from the stored band and span at ratio 20 with the preset counted, the target at fine codes 7.6,
       31.5 and 55.4
     - presets 9, 31 and 56, divider released 320 cycles after the restart write, tracking 517, 452 and 453
       cycles after it (run on the hand-over logic)
   * - ratio writes of 0, 11, 21, 31 and 52 after a write of 20, then a restart
     - register reads 20, ratio output 20 after the restart, calibration at ratio 20 and lock

The band step written in the drift cases is the largest that the counts can give (one count high on the
neighbour, one count low on the span), which adds to the phase drag of the band settling. The ramps run about a
thousand times faster than any real one. Where a hop is learned, its step is checked to 1 LSB or 5% of the DCO's;
where none is (as in both cases here), the step written before the ramp must stay. The logic bench's learning case
learns a step written 6% high on a hop under a slow ramp.

``tests/rtl/reset_test.sv`` is the Icarus reset test that the logic bench runs. It reports no unknown output
bit over 105 samples from the first edge in reset.

Logic bench
-----------

``benches/logic.py`` is the sign-off's ``logic`` bench. It runs the reset test and prints ``unknown_outputs``,
then closes the loop around the same behavioural DCO at the fitted law of each corner's row of
``model/fitted.csv`` and prints ``failures``, the number of failed checks over all three corners. The cases are
in ``tests/logic/logic_bench.sv``, and ``menhir/logicbench.py`` reads the table, passes each corner's fit to
Icarus as plusargs and reads the results back. The bench exits non-zero when the table is missing or garbled, a
source does not compile, or a case does not finish.

In this model the DCO period is the fitted polynomial in band and fine code, and the band term follows a band
change after the fitted delay with the fitted first-order time constant (46 ps at tt, 152 ps at ss_hot and 5 ps at
ff_cold). The retimed feedback edge comes the fitted number of DCO periods after the count ends, plus the retime
flop's clock-to-q. The detector samples the feedback level where the reference edge leaves its replica flop,
moved by the fitted offset. Temperature scales the frequency by 0.09% per °C from the corner's own temperature.
The checks of the loop test run throughout, and each case adds its own. Every hold in lock also checks that the
disturbance gear is armed at its end, and a shift during it drops ``tracking``, which fails the hold, so each hold
is also a stretch of settled tracking in which the gear must never shift.

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - case
     - corners
     - checks
   * - cold start at ratios 16, 12, 18
     - all three
     - loop closed within 8,000 cycles, the chosen band's fine range holds the target and the band is the nearer
       of the two that bracket it, preset within 4 codes, span, band step and unit step within the counting
       error, tracking step exactly G within its limits, lock in the tracking gear within 1,000
       cycles, then 2,000 cycles in lock with the feedback within 50 ps and the fine code off both rails
   * - preset error
     - ratio 12 at ff_cold, ratio 16 at tt
     - calibration as above with the target placed 0, 1/4, 1/2 and 3/4 of a band step above a band
   * - preset from a stored band
     - all three
     - at each ratio from 12 to 18, a start from the band whose fine code 7.6, 19.55, 31.5, 43.45 or 55.4 gives
       the target (law scaled to put it there), the span from the law, fine code 32, and the band-step counts
       skipped: one 256-cycle count, preset within 4 codes, band steps left at their stored values, tracking
       within 750 cycles (3 µs) of the restart write, then 500 cycles in lock as above
   * - target above every band, below every band
     - tt
     - law scaled so that no band reaches 4.0 GHz, ``cal_fail`` and the status bit within 6,000 cycles, loop open
       and no lock for 2,000 cycles, DCO left at the code nearest the target over all 2,048 codes
   * - DCO stuck at 4.09 and 3.91 GHz
     - tt
     - lock lost after lock, then no lock for 20,000 cycles
   * - slip and relock
     - tt, ss_hot
     - a 40 MHz step in lock drops lock, the preset runs again at the same band from one 256-cycle count with one
       divider release, lock within 4,000 cycles and held as above
   * - drift
     - all three
     - 0.09% per °C over 165 °C (−40 to 125 °C, or 125 to −40 °C at ss_hot) in 400 µs, at least the hops that the law requires, lock
       never lost, no divider release and no count window; a learned step within 1 LSB or 5%, or, where the ramp
       (about a thousand times faster than a die's) leaves no hop clean, the step of before the ramp unchanged
   * - hop at the worst band step
     - all three
     - both band steps written at the largest error that the counts can give, then 70 °C away from the corner's
       temperature in 170 µs, checked as the drift. The hops asked for are the ramp's share of
       the frequency less the first band's fine range, in steps of that band, and at least one
   * - reset in tracking
     - tt
     - every output reset at once, registers back to reset values, full calibration and lock again
   * - 35 mV supply ramp
     - ss_hot
     - after a cold start, the law scaled to put 4.0 GHz at fine code 50 or 56 of the calibrated band and a
       restart from that band with the preset counted; then the frequency falls by 0.91% over 1 µs (35 mV at the
       ss_hot ring's static 0.26% per 10 mV with the latches at 0.5, 7% more than the 0.244% of the present ring,
       ring bench) with hops enabled, and from 56 also with hops disabled,
       where only the preset's rail move can help: lock in the tracking gear 23 µs later with no restart, the band
       one up where the needed code passed 57, then 1,000 cycles in lock
   * - one hop learned, then a start from the stored codes
     - all three
     - lock at fine code 53 as above, both band steps written 6% above the law's, then six codes' worth of
       frequency lost over 40,000 cycles (about 0.6 kHz a cycle): one hop up, the stored step within 1 LSB or
       5% of the law's, the band register at the band in use and the fine register within 4 codes of the code in
       use; a restart from the stored codes then locks with no count and one divider release
   * - frequency step while a hop is learned
     - all three
     - as above with the steps written at the law's, and a 20 MHz fall 20 cycles after the hop: the stored step
       within 1 LSB or 5% of the law's, lock in the tracking gear at the end
   * - disturbance gear
     - all three
     - lock at fine code 32 as above, the shift armed, and 8,000 settled cycles with no shift; then frequency steps
       of 0.003% (under any run of 32), +0.35% and −0.35%, the short-term supply sensitivity allowed for 10 mV,
       each held for 1,500 cycles and released for 1,500: no shift for the small step, and otherwise exactly one
       shift into the acquisition gear and back to tracking for the step and one for the release, with the lock
       flag set throughout, no slip, no hop, no count and no divider release, and the shift armed again at the end
       of each; then 1,000 cycles in lock
   * - step right after the tracking gear's entry
     - all three
     - lock with the narrowing gear started 0.4 LSB above or below the matching code, then a frequency step of
       +0.48% or −0.48% (the ss_hot ring's short-term 10 mV response) 10 cycles into tracking: exactly one shift
       into the acquisition gear and back, the lock flag held, no slip
   * - ring stopped for 20 µs with ``rst_n`` high
     - all three
     - after lock the DCO stops, and once the 20 µs are over it runs again only from the next rise of
       ``bias_start``: lock lost, ``bias_start`` raised within 2,000 cycles, then lock in the tracking gear within
       8,000 cycles and 500 cycles in lock
   * - stored span of 8
     - tt
     - with a band search and the span skipped (control 0x0B), and from the stored band with the preset counted
       (0x3B with bit 2): ``cal_fail`` and the status bit, no lock for 2,000 cycles
   * - ratio 20: cold start, preset from a stored band, start from stored codes, drift
     - all three
     - the cold start, the preset from a stored band and the drift as above at 5.0 GHz; the start from stored codes
       follows a cold start and restarts from the stored band, fine code and band steps with no count: one divider
       release, the same band, tracking within 1,000 cycles, then 1,000 cycles in lock

On the hand-over logic with ``bias_start`` (runs of 2026-12-25 before those were committed, 225 CPU seconds on one
core with every case, 0 failures at the three fits): the steps right after the tracking gear's entry each shift
once, 21 to 34 cycles after the step, and return to tracking 278 to 371 cycles after it with no slip and the lock
flag held, after narrowing gears of 60 to 79 cycles; the stopped ring raises ``bias_start`` 136 to 139 cycles
after the 20 µs, and the loop is back in tracking about 6,860 cycles later, through a whole calibration. Every
case passed on this logic; the figures of the rows below come from the earlier runs named here and were not read
again from these runs.

Results of ``python3 benches/logic.py`` (Icarus 13, behavioural DCO at the fitted law of ``model/fitted.csv``, the
laws refitted on the ring with latches at 0.6 of the forward drive), run on commit 0e23e16, which took 96 CPU
seconds on one core (74 before the disturbance gear). ``unknown_outputs`` and ``failures`` are both 0. The ratio-20
rows and the check counts come from the run on commit 61c4608, which took 114 CPU seconds on one core while other
jobs filled the machine, and in which every other case printed the same lines as on commit 713da62 (87 to 114 CPU
seconds in the same conditions).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - case
     - tt
     - ss_hot
     - ff_cold
   * - checks (before ratio 20)
     - 1,460 (1,304)
     - 1,053 (898)
     - 1,020 (865)
   * - cold start, cycles from closure to tracking at ratios 16, 12, 18
     - 76, 76, 76
     - 76, 76, 76
     - 76, 76, 76
   * - worst preset error
     - 0.46 codes (ratio 16)
     -
     - 0.04 codes (ratio 12)
   * - preset from a stored band, worst preset error, latest tracking after the restart write
     - 1.60 codes (ratio 17), 474 cycles
     - 1.60 codes (ratio 18), 474 cycles
     - 1.60 codes (ratios 12, 15), 476 cycles
   * - target out of range
     - band 31 fine 63, band 0 fine 0
     -
     -
   * - DCO stuck, cycles to lock lost, cycles locked after
     - 39, 0 (both)
     -
     -
   * - slip, cycles from the step to lock lost and on to tracking
     - 71, 396
     - 71, 395
     -
   * - drift, hops, hops learned, step kept or learned against the law
     - 5, 1, 33.00 against 31.92 LSB
     - 5, 0, 35.25 against 35.42 LSB
     - 4, 0, 30.25 against 30.30 LSB
   * - worst band step written against the law, hops, hops learned
     - 35.23 against 34.13 LSB, 2, 0
     - 36.62 against 35.47 LSB, 2, 0
     - 33.63 against 32.70 LSB, 2, 0
   * - 35 mV supply ramp from fine code 50, 56, and 56 with hops disabled: band, cycles out of lock, presets
       counted
     -
     - 21 to 22, 0, 0; 21 to 22, 379, 1; 21 to 22, 934, 2
     -
   * - one hop learned: step written, stored, law's; stored fine code; tracking after the restart from stored codes
     - 34.00, 33.00, 32.04 LSB; 25; 95 cycles
     - 35.25, 34.25, 33.28 LSB; 24; 94 cycles
     - 32.25, 31.50, 30.51 LSB; 26; 128 cycles
   * - frequency step while a hop is learned: step written and stored, law's
     - 32.00, 32.00, 32.04 LSB
     - 33.25, 33.25, 33.28 LSB
     - 30.50, 30.50, 30.51 LSB
   * - stored span of 8, cycles to ``cal_fail`` with and without the search
     - 11, 11
     -
     -
   * - settled tracking at fine code 32, 8,000 cycles: shifts, longest run
     - 0, 21
     - 0, 21
     - 0, 21
   * - 0.003% step and release: shifts, longest run, feedback from the reference
     - 0 and 0, 21 and 21, 4 and 3 ps
     - 0 and 0, 21 and 17, 4 and 3 ps
     - 0 and 0, 21 and 17, 5 and 3 ps
   * - +0.35% step and release: cycles to the shift and to tracking, feedback from the reference
     - 34, 269, 501 ps; 34, 241, 499 ps
     - 32, 269, 483 ps; 30, 241, 454 ps
     - 31, 237, 457 ps; 34, 241, 494 ps
   * - −0.35% step and release: cycles to the shift and to tracking, feedback from the reference
     - 34, 245, 501 ps; 33, 249, 485 ps
     - 33, 245, 493 ps; 33, 249, 492 ps
     - 34, 245, 495 ps; 34, 249, 497 ps
   * - ratio 20, cold start: band, preset against the ideal code, S, band step, U, cycles from closure to tracking
     - 27, 22 against 22.10, 199, 34.25 LSB, 19, 76
     - 27, 42 against 42.09, 183, 35.25 LSB, 21, 76
     - 27, 30 against 29.91, 222, 32.75 LSB, 17, 76
   * - ratio 20, preset from a stored band: worst preset error, latest tracking after the restart write
     - 1.40 codes, 475 cycles
     - 1.40 codes, 475 cycles
     - 0.60 codes, 408 cycles
   * - ratio 20, start from stored codes: stored fine code, cycles from the restart to tracking
     - 22, 94
     - 42, 94
     - 30, 94
   * - ratio 20, drift: hops, bands, hops learned, step kept or learned against the law
     - 4, 25 to 29, 0, 31.25 against 31.50 LSB
     - 3, 27 to 24, 0, 35.25 against 35.53 LSB
     - 3, 27 to 30, 1, 31.25 against 29.87 LSB

The drift and worst-step ramps move the frequency at up to half the tracking integral's reach, so their lock
windows seldom balance around a hop, and only one hop of the tt drift is learned; the old rule learned from them,
and from a supply step in the same way. With the logic of before these paths (``rtl/`` of commit c44ead0), the
same bench gives a railed loop that never relocks from fine code 56 with hops disabled (12 presets in 6,000
cycles), a stored step of 29.00 LSB against 33.29 after the 20 MHz step at ss_hot (on the ring with latches at
0.5), a stored fine code of 53 after the hop and a count on the start from stored codes, and no ``cal_fail`` with
the span of 8.

The same ramps drag the tracking gear into runs of 32, and the disturbance gear takes them with lock held. In a
separate run of the same cases on commit 0e23e16 that counted the shifts, the drift shifts it 33 times at tt,
twice at ss_hot and 24 times at ff_cold, and the worst-step hops 3, 2 and 12 times. The slip case shifts once
ahead of its slip, the 35 mV ramps at ss_hot 2, 1 and 1 times, and at every corner the hop with the step written
6% high and the 20 MHz step while a hop is learned shift once each. The 35 mV ramp from fine code 50 now keeps
lock with no preset, where it was out of lock for 379 cycles with one preset before the disturbance gear, and from
fine code 56 with hops enabled one preset is counted instead of two. From fine code 56 with hops disabled the loop
is out of lock for 934 cycles against 686 before, with two presets in both.

Planted bugs
------------

Each patch in ``tests/faults/`` begins by saying that it is a deliberate test bug and is applied to a copy of the
project.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - patch
     - result on a copy
   * - ``count_window_no_settle.patch``
     - the short windows (band search, and the preset counted alone) skip the settling wait, so ``make rtl-test``
       fails in the unit test (the window opens on the edge after its start) and ``benches/logic.py`` prints
       ``failures = 722`` (windows that open less than 16 cycles after a band change, in every case that counts)
   * - ``filter_proportional_sign.patch``
     - the proportional path steps the wrong way, so ``make rtl-test`` fails in the unit test
   * - ``hop_without_integral_shift.patch``
     - a hop leaves the integral unshifted, so ``benches/logic.py`` prints ``failures = 45`` (hops without the
       opposite fine step, lock lost and the preset run again in the drift and hop cases at every corner)
   * - ``preset_clamp_band_kept.patch``
     - a preset on a fine rail closes the loop in the same band, so ``benches/logic.py`` prints ``failures = 5``
       (the 35 mV ramp from fine code 56 with hops disabled never regains lock)
   * - ``run_length_never_cleared.patch``
     - a sign change no longer ends a run, so the run flag stays set from 32 cycles after closure and the armed
       tracking gear shifts again and again; on commit 0e23e16 ``benches/logic.py`` prints ``failures = 333`` (holds
       out of the tracking gear and unarmed in every case at every corner, 38 or 39 shifts in the settled stretch
       at each corner, slips on the 0.35% steps, and the band step written 6% high kept after the hop)

``make rtl-synth`` reads the RTL with ``read_slang --top menhir_logic`` and synthesises it with Yosys into 4,947
generic cells, which pass ``check -assert``.

Not covered
-----------

The testbench DCO is a behavioural law with an ideal detector and no jitter. Lock time, bandwidth and jitter
are rows of the model bench, which runs the same logic through ``d_cosim``. The logic bench takes the fitted law
outside the codes that it was fitted on (all 32 bands), and its band settling is the fitted one, far shorter than
the 30 ns of the loop test's first drift case.
