menhir-fabric datasheet
=======================

menhir-fabric is a bang-bang digital PLL with gear shifting that clocks the network-on-chip fabric of a switch
die at 4.0 GHz from a 250 MHz reference. It drives an eight-segment clock spine and takes its feedback from the
far end of that spine, so the spine end is aligned to the reference pin. The ring oscillator is tuned by a
5-bit coarse bank of switched MOS capacitors and a 6-bit fine bank of complementary varactor pairs, an
inversion-mode NMOS varactor beside a PMOS varactor whose C-V slope runs the other way, so that their
derivatives cancel over the ring's swing. The IP calibrates itself from reset and holds lock over temperature
and supply drift by hopping bands in tracking.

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
     - spine end, 3.0 to 4.5 GHz (ratio × 250 MHz), to the fabric's clock tree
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
``band[4:0]`` and ``fine[5:0]``, the divider's ``ratio[4:0]`` and ``mmd_rst``, the retimed feedback ``fb``, the
counting tap ``count`` and the decision ``early``. ``doc/logic.rst`` gives these signals, the logic's states and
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
     - divider ratio, 12 to 18 for 3.0 to 4.5 GHz, taken at the next restart
   * - 2, 3
     - band, fine
     - 16, 32
     - stored DCO codes, written by calibration and by each hop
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
     - band steps to the neighbouring bands, for the hop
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
     - 29
     - tracking step in 1/64 of the unit step
   * - 12
     - unit step
     - read only
     - unit step in 1/256 LSB

Operation
---------

After ``rst_n`` is released the logic waits for the bias, then searches the 32 bands by counting the divider's
counting tap, ending on the nearer of the two bands that bracket the target. It counts the fine range of that
band and the steps to both neighbouring bands over 1024-cycle windows, each opened 78 ns after a band change
once the ring supply has settled, and presets the fine code from one more count. It then releases the divider
just after a reference edge and closes the loop 2 cycles later in the acquisition gear. Lock needs two
consecutive balanced sign windows with no cycle slip; the loop then spends 16 cycles in a narrowing gear and goes
on in the tracking gear, whose proportional gain the trim sets from the counted fine range for a tracking
bandwidth near 5 MHz.

The divider's release is captured in two stages, on the returned clock's high phase and then on its low phase,
so the count never starts on a runt pulse and the first feedback edge falls within about half a DCO period of
the reference on either side. The acquisition gear slews that error out in about 14 cycles.

A start from a stored band and stored steps (control bits 2 to 5) counts only the preset over 256 cycles. A
calibration that cannot succeed, where no band brackets the target, sets ``cal_fail`` and leaves the DCO at the
nearest band. In tracking, a fine code that stays near a rail moves the DCO one band with the integral shifted by
the counted band step, so lock holds through a full temperature ramp with no new band search. A slip re-runs the
preset, and a railed code returns to acquisition.

Characteristics
---------------

Figures are from the whole sign-off run named below. "Schematic" is a transistor-level run of the SPICE
netlists with estimated wire loads, no layout extracted; "model" is the behavioural loop fitted at that corner
from schematic block runs. Random jitter is an estimate from ``.noise`` and simulated sensitivities, not a
noiseless transient. Corners: tt at 0.7 V and 25 °C; ss_hot at 0.665 V and 125 °C with resistors and capacitors
15% high; ff_cold at 0.735 V and −40 °C with them 15% low.

RESULTS_TABLE

Tuning, lock and phase noise
----------------------------

.. image:: tuning_tt.png

DCO tuning at tt: every band at both fine ends, and the 63 fine steps in the bands that hold 3.0, 4.0 and
4.5 GHz (schematic, ring bench).

.. image:: lock_tt.png

LOCK_CAPTION

.. image:: phase_noise_tt.png

PHASE_NOISE_CAPTION

Doubled wire loads
------------------

WIRE_SECTION

Logic layout
------------

.. image:: logic_layout.png

LAYOUT_CAPTION

Limitations
-----------

The design is a schematic: nothing analog is drawn, and the wire loads are estimates. An extracted ring runs
at 0.45 to 0.8 of its schematic speed, and the top band keeps 4.5 GHz covered only down to about 0.63 of it, so
the layout must hold the ring's own node capacitance within that factor.

These items are open and listed in ``signoff/pending``:

- the fine LSB's spread over corner and supply for the pairs against single-type banks, and a fin ratio of
  the pair chosen from it;
- the tracking bandwidth at ss, 0.665 V, 125 °C with the resistors and capacitors 15% low, 10.22 MHz against
  the 10 MHz of the near-5 MHz row (model estimate, before the spine was in the loop);
- model-bench figures at ss, 0.665 V, −40 °C, at ff with the passives 15% high and at ff_cold with doubled wire
  loads;
- a jitter budget term for the repeaters of the spine and its two copies, and SciPy in the budget;
- a start-up check that judges the ring's own nodes.
