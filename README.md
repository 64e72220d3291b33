# menhir-fabric

menhir-fabric is a bang-bang digital PLL with gear shifting that clocks the network-on-chip fabric of a switch die at 4.0 GHz from a 250 MHz reference. It is designed at transistor level on the ASAP7 predictive FinFET PDK for 0.7 V ±5% and −40 to 125 °C. The loop takes its feedback from the far end of the clock spine that it drives, so the spine end is phase-aligned to the reference pin. Its fine tuning bank is built from complementary varactor pairs, an inversion-mode NMOS varactor beside a PMOS varactor whose C-V slope runs the other way, so that their derivatives cancel over the rail-to-rail ring swing and the swing-averaged step per code stays even across band, corner and supply.

This release is the first closed loop. Every analog block is a first-cut transistor circuit, the logic is co-simulated through `d_cosim` and Verilator, and the loop locks at the typical corner. The clock spine, band search, the per-corner loop model and the jitter budget are not built yet, and the rows that need them are listed as pending.

## Block diagram

```
ref pin ─► ref_retime ─────────────────────────┐ clock
                                               ▼
                      fb ──────────────► bbpd (StrongARM, SR latch, decision flop) ──early──► logic
                       ▲                                                                      │
                 fb_retime ◄── mmd ÷8..31 ◄── returned clock                       band, fine │
                                                  ▲                                           ▼
                                        spine end (d2s output) ◄── d2s ◄── dco: 4-stage ring, 5-bit coarse bank,
                                                                                 6-bit fine bank, bank driver, bias
```

The divider and its retime flop are clocked by the returned clock, and the reference passes through a replica of the retime flop before it clocks the detector, so both paths carry the same clock-to-q delay. Until the spine is built, the d2s output stands for the spine end and is loaded by one spine segment.

## Results

Figures from the schematic, without layout. Each names the run that made it.

Ring, divider and detector figures come from each bench run alone at its corner (`make ring CORNER=...` and the like) on the circuits as committed here; the ring runs were made on oscillator commit b5de9c5, whose circuit is unchanged since. The lock figures come from the loop bench run alone at tt (`python3 benches/loop.py --corner tt --step-ps 250`, commit 7c5f048, whose circuits and logic are unchanged since), with the reference stepped one DCO period late at loop closure. Inside a whole sign-off run on 8 cores the same bench exceeded signoff's 30-minute limit, so the loop rows are on the pending list with that reason.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| f_low_ghz | at most 3.0 GHz | 2.573 | 2.487 | 2.446 | ring bench alone |
| f_high_ghz | at least 4.5 GHz | 7.148 | 6.636 | 7.257 | ring bench alone |
| overlap_pct | at least 20% | 47.2 | 41.5 | 53.2 | ring bench alone |
| fine_ratio | at most 1.5 (stretch 1.25) | 1.154 | 1.150 | 1.178 | ring bench alone |
| divider miscounts, ratios 12 to 18 at 5 GHz | 0 | 0 | 0 | 0 | divider bench alone |
| locked | 1 | 1 (lock at cycle 108) | pending | pending | lock run alone |
| period_pp_ps | at most 15 ps | 1.22 | pending | pending | lock run alone |
| static_phase_ps | within 25 ps | 4.64 | pending | pending | lock run alone |
| power_mw | at most 14 mW | 4.04 | | | lock run alone, without the spine |

The power figure holds every analog block of the loop with one spine segment as the d2s load. The spine is not built, so its power is not in the figure. The static phase error is the mean spine-end error in the tracking gear plus the detector's worst departure from its systematic offset over the mismatch seeds at 10 mV sigma (eight in that run, four by default now). No random jitter figure is given yet: the budget from `.noise` and simulated sensitivities is not built, and a noiseless transient has no random jitter.

Other measured figures, from the same runs:

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| fine LSB near 4.0 GHz | 3.66 MHz | 3.70 MHz | 4.54 MHz | preset search of the loop bench (tt), DCO design runs (ss_hot, ff_cold) |
| divider output duty, ratios 12 to 18 | 50.4 to 60.7% | 50.6 to 60.9% | 50.3 to 60.5% | divider bench alone |
| divider realignment error at ratio 16, 4 GHz | +7.9 ps | +13.0 ps | +7.1 ps | divider bench alone |
| detector offset, systematic and worst of 8 seeds | 0.25, 1.15 ps | 0.55, 1.75 ps | 0.35, 1.05 ps | detector bench alone |
| retime and replica clock-to-q | 9.91, 9.91 ps | 13.57, 13.57 ps | 7.67, 7.67 ps | detector design runs |

In that lock run the loop closed with the feedback 344 ps early, slewed it out in 34 cycles on the proportional path, and locked at cycle 108. The lock transient took 364 CPU seconds for 253,000 time points (1.2e8 device-steps, 466 devices at a 2.5 ps maximum step). In CI the loop bench starts from the realignment's own phase error (about 90 ps early) to save time. The plots below come from that run and from the ring bench alone at tt, drawn by `doc/plots.py`.

![DCO tuning at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

## Blocks

Each block is one SPICE subcircuit in `spice/`. Leaf blocks are listed in `signoff/menhir.toml`; the parents `dco`, `mmd` and `pll` are included by the benches.

| block | ports | function |
|---|---|---|
| ring | p1..p4 n1..n4 vring vss | four pseudo-differential stages with cross-coupled latches |
| bias | vring vdd vss | ring header, lightly starving the ring |
| coarse_bank | node b0..b4 vdd vss | switched MOS capacitors, binary-weighted, one bank per ring node |
| varactor_pair | node ctl ctlb vdd vss | NMOS and PMOS varactor of opposite C-V slope (parameters nn, np) |
| fine_bank | node f0..f5 f0b..f5b vdd vss | six binary-weighted varactor pairs on one ring node |
| bank_driver | d0..d10 q0..q10 qb0..qb10 vdd vss | code line buffers shared by the eight ring nodes |
| d2s | inp inn out vdd vss | differential to single-ended buffer, duty near 50% |
| spine_segment | in out vdd vss | one repeater and its 1.5 fF segment |
| tspc23 | clk modin p rst modout out vdd vss | TSPC divide-by-2/3 cell with reset |
| mmd | clk r0..r4 rst out vdd vss | four tspc23 cells with range extension (ratio = r4..r0, 8 to 31), stretched output, synchronised reset release |
| fb_retime | d clk q vdd vss | feedback retime flop, clocked by the returned clock |
| ref_retime | clk q vdd vss | replica of the retime flop on the reference path |
| bbpd | ref fb early vdd vss | StrongARM sampler, SR latch and decision flop |
| dco, pll | | assemblies |

A band or fine bit at 1 switches its capacitance off, so both codes raise the frequency. `early` is 1 when the feedback edge comes before the reference edge.

## Logic

The logic in `rtl/` runs on the reference clock. After reset it holds the divider in reset while the preset band and fine codes settle for 8 cycles, releases the divider right after a reference edge, and closes the loop 2 cycles later in the acquisition gear. Lock needs two consecutive 32-cycle windows in which early and late decisions differ by at most 8 and the divider's own count shows no slip. The loop then spends 16 cycles in a narrowing gear and goes on in the tracking gear. The integral joins only at the first sign change after closure, or 32 cycles after it, so that slewing out the phase error left by the realignment does not wind it up. At each shift to a narrower gear the integral is loaded with the filter's averaged output code. A slip or a code held at a rail drops lock and returns the loop to the acquisition gear. A first-order ΔΣ turns the filter's 8 fractional bits into the 6-bit fine code.

| gear | proportional step | integral step per cycle |
|---|---|---|
| acquisition | 3 LSB | 1/16 LSB |
| narrowing | 1/2 LSB | 1/64 LSB |
| tracking | 26/256 LSB | 1/256 LSB |

For `d_cosim`, `menhir_cosim` has one input and one output vector, built by `make cosim` with `ngspice vlnggen`.

| din | signal | dout | signal |
|---|---|---|---|
| 0 | ref_clk | 4:0 | band |
| 1 | fb_clk | 10:5 | fine |
| 2 | rst_n | 15:11 | ratio (16) |
| 3 | early | 16 | mmd_rst |
| 8:4 | preset_band | 17 | locked |
| 14:9 | preset_fine | 18 | tracking |
| | | 19 | loop_closed |

## Verification

Sign-off is the command `signoff`, which this project needs installed and which judges every row of `signoff/menhir.toml` (the specification's locked limits and the project's benches) at the tt, ss_hot and ff_cold corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list `signoff/pending`, where each row gives its reason.

| bench | script | what it measures |
|---|---|---|
| ring | `benches/ring.py` | frequency of all 32 bands at both fine ends, and all 64 fine codes in the bands that hold 3.0, 4.0 and 4.5 GHz, as staircase transients, and start-up at the lowest and highest code |
| mmd | `benches/mmd.py` | ratios 12 to 18 at a 5 GHz input, output duty, and the realignment error |
| loop | `benches/loop.py` | preset codes found in the same run, then the whole transistor loop at tt from those codes with the reference stepped one DCO period late at loop closure, until lock is held in the tracking gear; detector offset over eight mismatch seeds at 10 mV sigma |
| logic | `benches/logic.py` | the Icarus reset test of the logic |

The period, fine-step and duty measurements in `menhir/measure.py` are product code with their own tests in `tests/`. The logic has a self-checking testbench (`make rtl-test`). Design failures met so far are kept in `doc/failures.rst`, and the findings of the design review with the runs that cover them in `doc/design_review.rst`.

## Use

The tools are those of the machine image: ngspice 45 with OpenVAF and XSPICE `d_cosim`, Verilator, Icarus Verilog, Yosys with `read_slang`, the ASAP7 PDK under `$PDK_ROOT`, and `signoff`. Python packages are pinned in `requirements.txt`.

| command | what it does |
|---|---|
| `make` | ring bench and lock run at tt, then the table of their figures |
| `make test` | unit tests, logic tests, and `signoff run` on each configuration in `signoff/` |
| `make ring CORNER=ss_hot` | one bench at one corner (also `mmd`, `detector`, `loop`, `model`) |
| `make corners` | ring, divider and detector benches at all three corners, outside CI |

CI (`.ci/run`) installs what it uses, builds the logic from source, and runs `make test`.

A whole CI run on 8 cores took 2293 s (38 minutes) at commit 7c5f048, where the loop bench and the ff_cold ring bench reached signoff's 30-minute limit. Every bench shares the 8 cores in a sign-off, and ngspice then runs two to four times slower per time point than alone.
