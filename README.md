# menhir-fabric

menhir-fabric is a bang-bang digital PLL with gear shifting that clocks the network-on-chip fabric of a switch die at 4.0 GHz from a 250 MHz reference. It is designed at transistor level on the ASAP7 predictive FinFET PDK for 0.7 V ±5% and −40 to 125 °C. The loop takes its feedback from the far end of the clock spine that it drives, so the spine end is phase-aligned to the reference pin. Its fine tuning bank is built from complementary varactor pairs, an inversion-mode NMOS varactor beside a PMOS varactor whose C-V slope runs the other way, so that their derivatives cancel over the rail-to-rail ring swing and the swing-averaged step per code stays even across band, corner and supply. Measured on the schematic against banks of one varactor type with the same fine range (`doc/technique.md`), the pairs of 10 NMOS to 3 PMOS fins keep the step within a band to a largest-over-smallest ratio of at most 1.16 at the three corners, where NMOS varactors alone reach 1.21, and keep the fine LSB at 3.0, 4.0 and 4.5 GHz within 1.20 times over the three corners and both supply ends, where PMOS varactors alone spread 1.67 times and the earlier pairs of 4 NMOS to 6 PMOS fins 1.46 times. NMOS varactors alone spread least (1.09) but give up the in-band evenness, and PMOS varactors alone are as even within a band (at most 1.19) but spread most.

The loop calibrates itself from reset: it finds the band by counting a tap of the divider, counts the fine step and the steps to the neighbouring bands, presets the fine code, realigns the divider and closes the loop in three gears, with the acquisition gears' steps trimmed from the counted fine step and a tracking step set in LSB, which holds the tracking bandwidth near 5 MHz. In every closed gear it hops bands to follow drift, and every recovery path ends in lock or in its failure flag. Every analog block is a transistor circuit, the logic is co-simulated through `d_cosim` and Verilator, and a behavioural loop fitted at each corner carries lock time, bandwidth and jitter. The logic is laid out by the kit's stock OpenROAD flow. Written to 20, the ratio register runs the output at 5.0 GHz with the same circuits, a mode with rows of its own. The datasheet, `doc/datasheet.rst`, gives the ports, registers, operation and every figure at each corner.

## Block diagram

```
ref pin ─► reference_path: copy of the return line, ref_retime ──────┐ clock
                                                                     ▼
                      fb ─────────────► bbpd (StrongARM, SR latch, decision flop) ──early──► logic ◄──► registers
                       ▲                                                                     ▲   │
                 fb_retime ◄── mmd ÷8..31 ── counting tap, floor(N/4) edges a period ────────┘   │ band, fine
                       ▲          ▲                                                              ▼
                    returned clock ◄── return line (8 repeaters) ◄── spine end ◄── spine (8 repeaters) ◄── d2s ◄── dco
```

The d2s output drives the eight-segment spine. The clock returned from the spine end through a copy of the spine clocks the divider and its retime flop, and the reference passes through a second copy and a replica of the retime flop before it clocks the detector, so both paths into the detector carry the same delays and the spine end lines up with the reference pin. The divider's release is captured on the returned clock's high phase and then its low phase, which centres the loop's closing error within 0.60 of a DCO period at every corner (model bench, the whole run named under Results). The divider's second cell gives the logic a counting clock that rises exactly floor(N/4) times in each divided period at ratio N.

## Results

The ring supply is now regulated (`spice/bias.sp`, datasheet section "Regulated ring supply"). Its first whole run of `.ci/run`, on commit e9af9e4 in a fresh clone with an empty HOME on 2026-12-25, ended in SIGNOFF ERROR after a specification check of 3,338 s: the model bench passed its 20-minute time-out and the supply bench its 10 minutes at every corner, so those benches' rows gave no value; the time-outs are now 45 and 25 minutes, and no whole run has been made since. The table below is therefore still that of the earlier design, with the header-current bias. Every figure below comes from the last whole run of `.ci/run`, on commit 45d73cc in a fresh clone with an empty HOME on 8 cores, on 2026-12-25 (`signoff run signoff/menhir.toml`, its `spec/values.csv`), which ended in SIGNOFF OPEN after 2,625 s: 30 of 33 specification items passed and the other three (`supply_step_sensitivity`, `supply_excursion` and `supply_slips`, each missed at ss_hot only) stand in `signoff/pending`, 12 of 12 faults passed, and the lock check had nothing to compare in the clone (`signoff lock` in the checkout: LOCK PASS, 2026-12-25). Only SIGNOFF PASS is signed off. The ring's latches are at 0.6 of the forward drive and the logic has its recovery paths and its disturbance gear (`doc/logic.rst`). "Schematic" means a transistor-level bench of the SPICE netlists, with no layout extracted; "model" means the behavioural loop fitted at that corner from schematic block runs. Random jitter is an estimate from `.noise` and simulated sensitivities. `doc/datasheet.rst` gives each row with its margin.

| row | limit | tt | ss_hot | ff_cold | from |
|---|---|---|---|---|---|
| range_low, lowest frequency (GHz) | at most 3.0 | 2.387 | 2.372 | 2.270 | ring bench, schematic |
| range_high, highest frequency (GHz) | at least 4.5 | 6.283 | 6.101 | 6.343 | ring bench, schematic |
| band_overlap (%) | at least 20 | 44.7 | 42.3 | 47.6 | ring bench, schematic |
| fine_step_ratio | at most 1.5 (stretch 1.25) | 1.144 | 1.133 | 1.163 | ring bench, schematic |
| start_failures | 0 | 0 | 0 | 0 | start-up bench, schematic: releases from both common-mode states and power-ups at three codes, three seeded random starts with mismatch, and a power-up from the state that a slow supply ramp leaves with the start from reset |
| supply_step_sensitivity, 10 mV step with a 1 ns edge (% per 10 mV) | ±0.35 | 0.166 | 0.485 (pending) | 0.181 | supply bench, schematic, the 10 ns window farthest from zero over 200 ns at the code of 4.0 GHz |
| supply_sustained, mean from 20 to 200 ns after the step (% per 10 mV) | ±0.25 | | | | supply bench, schematic, the step of either sign farther from zero |
| regulator_time_constant, ring supply after the step (ns) | at most 10 | | | | supply bench, schematic, the slower of the two signs |
| supply_excursion, spine end (ps) | at most 1,000 | 228 | 2,671 (pending) | 246 | model bench, model: 10 mV steps and 35 mV over 1 µs, rising and falling, in tracking at ratios 12, 16, 18 and 20 |
| supply_slips | 0 | 0 | 3 (pending) | 0 | model bench, model, the same sixteen events |
| supply_period_deviation, peak to peak (ps) | at most 15 | 2.52 | 9.89 | 2.68 | model bench, model, the same events |
| divider_ratios, miscounted periods | 0 | 0 | 0 | 0 | divider bench, schematic |
| lock_time (µs) | at most 3.0 | 1.996 | 2.024 | 2.048 | model bench, model, over the measured windows |
| tracking_bandwidth, farthest from 5 MHz at ratios 12, 16, 18 (MHz) | 2.5 to 10 (at most 25) | 5.70 | 6.35 | 4.67 | model bench, model estimate |
| gear_ratio | at least 2 | 10.84 | 9.72 | 11.63 | model bench, model estimate |
| random_jitter, 10 kHz to 100 MHz (ps rms) | at most 5.0 (stretch 3.5) | 1.406 | | | model bench, estimate from `.noise` and simulated sensitivities, with the spine path's repeaters |
| lock_typical, lock_corners | locked = 1 | 1 | 1 | 1 | loop bench with the spine: at tt the whole transistor loop, schematic; at ss_hot and ff_cold the two-run form, the model's settling run and one short transistor run |
| period_deviation, peak to peak (ps) | at most 15 | 2.32 | 2.94 | 2.53 | loop bench, schematic |
| static_phase_error (ps) | ±25 | −4.41 | −6.77 | −3.05 | loop bench, schematic, phase sweep through the spine path with four mismatch seeds at 10 mV sigma |
| power, with the spine (mW) | at most 14 | 4.19 | | | loop bench, schematic |
| model_agreement (%) | at most 20 | 6.17 | 5.78 | 0.70 | loop bench, model against schematic |
| duty_low, duty_high (%) | 47 to 53 | 49.40, 50.62 | 49.11, 50.77 | 49.72, 50.65 | spine bench, schematic, seeds 1 to 8 and none |
| logic_bench failures, logic_reset unknown outputs | 0, 0 | 0, 0 | | | logic bench (Icarus, zero delay, every corner's fit) |
| logic_slack (ns), logic_route | at least 0, 0 | 0.0113, 0 | | | flow bench, stock OpenROAD flow at the slow and fast corners with a 5% derate and 20 ps of clock uncertainty |
| divider_ratio_20, miscounted periods at ratio 20 | 0 | 0 | 0 | 0 | divider bench, schematic, at 5.0 GHz and at the fastest code of a ratio-20 calibration |
| lock_time_20 (µs) | at most 3.0 | 1.836 | 1.852 | 1.864 | model bench, model, ratio 20 |
| tracking_bandwidth_20 (MHz) | 2.5 to 10 | 5.91 | 6.02 | 5.60 | model bench, model estimate, ratio 20 |
| duty_low_20, duty_high_20 at 5.0 GHz (%) | 47 to 53 | 49.25, 50.61 | 48.96, 50.90 | 49.49, 50.50 | spine bench, schematic, seeds 1 to 8 and none |
| power_20, DCO, spine and return line at 5.0 GHz (mW) | at most 14 | 4.20 | | | spine bench, schematic; the whole transistor loop at ratio 20 gives 4.216 mW (`doc/transistor_runs.md`) |

At tt the whole loop of 539 devices was released after the bias's start from reset, closed in cycle 27 with the spine end 52.5 ps late, slewed it out at about 11 ps a cycle, took a 20 ps reference step in cycle 53, locked in cycle 66 and entered the tracking gear in cycle 123 once the narrowing gear had its mean over whole limit cycles, holding lock to the end of the run with the spine end's slope +0.011 ps a cycle over its first 16 tracking cycles; the model's 480-cycle settling run at tt settled at −1.62 ps against the phase sweep's flip of −1.69 ps (loop bench log of the whole run of commit 45d73cc). `doc/tuning_tt.png` shows the tt tuning curves from the ring bench and `doc/lock_tt.png` the tt lock run of the whole run of commit e565062, whose figures the run of commit 45d73cc repeated exactly (`python3 doc/plots.py --lock-raw ...`, schematic); the tuning curves are from the whole run of commit c9107dc, whose band ends are the same. `doc/phase_noise_tt.png` gives the random jitter by source from `python3 doc/phase_noise.py --run` on commit a276a86 (1.406 ps rms at ratio 16, the model bench's figure; model estimate from `.noise` and simulated sensitivities, with the spine's, the return line's and the reference copy's repeaters as sources; its CSV's header names that run).

![DCO tuning at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

## Blocks

Each block is one SPICE subcircuit in `spice/`. Leaf blocks are listed in `signoff/menhir.toml`.

| block | ports | function |
|---|---|---|
| ring | p1..p4 n1..n4 vring vss | four pseudo-differential stages with cross-coupled latches |
| bias | vring vdd vss | constant-gm reference with supply compensation, 12 kHz filter and power-on fast start, ring header |
| coarse_bank | node b0..b4 vdd vss | switched MOS capacitors, binary-weighted, one bank per ring node |
| varactor_pair | node ctl ctlb vdd vss | NMOS and PMOS varactor of opposite C-V slope (parameters nn, np) |
| fine_bank | node f0..f5 f0b..f5b vdd vss | six binary-weighted varactor pairs on one ring node |
| bank_driver | d0..d10 q0..q10 qb0..qb10 vdd vss | code line buffers shared by the eight ring nodes |
| d2s | inp inn out vdd vss | differential to single-ended buffer, duty near 50%, its dummy half loaded like the output |
| spine_segment | in out vdd vss (dvtp, dvtn) | one repeater and its 1.5 fF segment, with its two threshold offsets as instance parameters (zero by default) |
| tspc23 | clk modin p rst modout out vdd vss | TSPC divide-by-2/3 cell with reset |
| mmd | clk r0..r4 rst out quarter vdd vss | four tspc23 cells with range extension (ratio = r4..r0, 8 to 31), stretched output, two-stage release latch, counting tap |
| fb_retime | d clk q vdd vss | feedback retime flop, clocked by the returned clock |
| ref_retime | clk q vdd vss | replica of the retime flop on the reference path |
| bbpd | ref fb early vdd vss | StrongARM sampler, SR latch and decision flop |
| spine | in out vdd vss (dvtp1..dvtn8) | eight spine_segment instances, each with its own offsets |
| reference_path | ref refq vdd vss (dvtp1..dvtn8) | copy of the return line and ref_retime, from the reference pin to the detector |
| dco, pll | | assemblies |

A band or fine bit at 1 switches its capacitance off, so both codes raise the frequency. `early` is 1 when the feedback edge comes before the reference edge. The whole loop deck holds 539 BSIM-CMG devices (loop bench log). The parents `spine`, `reference_path`, `dco`, `mmd` and `pll` are included by the benches.

## Logic

The logic in `rtl/` runs on the reference clock; `doc/logic.rst` gives its states, registers, counting windows, gears and wrapper bit map. From reset it searches the band at fine code 32, counts the fine step and both band steps over 1024-cycle windows, presets the fine code, releases the divider right after a reference edge and closes the loop 2 cycles later. Every count window opens 78 ns after its band change, once the ring supply has settled. A start from a stored band (register bits) counts only the preset, over 256 cycles. Lock needs two consecutive balanced windows (32 cycles by default) with no slip; the loop then spends 16 cycles in a narrowing gear and goes on in the tracking gear. A slip re-runs the preset, and a preset that would land on a fine rail moves one band towards the target and counts again; a railed code returns to acquisition, and in any closed gear a code near a rail hops one band with band and fine code changed on the same edge. A hop stores its band and, once the loop tracks again, its averaged fine code, and relearns the band step only from a clean hop (balanced lock windows before it, no run of 32 same-sign decisions after its hold, within a tenth of the old step). A stored span under the counted minimum of 12 fails the calibration, and the lock flag falls with the loop.

| gear | proportional step | integral step per cycle |
|---|---|---|
| acquisition | 30·U, 3.05 LSB | 16·floor(20·U/128)/1024 LSB, 1/16 LSB |
| narrowing | 5·U, 0.51 LSB | 4·floor(20·U/128)/1024 LSB, 1/64 LSB |
| tracking | P, 0.039 LSB | ceil(5·U/64)/1024 LSB, 3/1024 LSB |

U is the unit step and P the tracking step, both in 1/256 LSB. The gain trim sets U from the counted fine step so that the acquisition and narrowing steps and the tracking integral are constant shares of the output frequency; P is the tracking gain register itself (reset 10), because in tracking the detector's gain follows the fine code's own dither, which scales with the LSB, so the tracking bandwidth follows the step in LSB (`doc/logic.rst`). The figures are at ratio 16 with the registers' reset values and U = 26; the model bench at tt counted a span of 122 and trimmed U = 25. For `d_cosim`, `menhir_cosim` has one input and one output vector, built by `make cosim` with `ngspice vlnggen`, and `menhir/logicport.py` turns it and the register writes into deck lines.

## Verification

Sign-off is the command `signoff`, which this project needs installed and which judges every row of `signoff/menhir.toml` (the specification's locked limits and the project's benches) at the tt, ss_hot and ff_cold corners. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list `signoff/pending`, where each row gives its reason.

| bench | script | what it measures |
|---|---|---|
| loop | `benches/loop.py` | preset codes from probes of band ends at the bench's own step, three bands around an estimate and more only where none holds the target, at the ratio that `--ratio` gives (12 to 20, default 16, written to the ratio register); at tt the whole transistor loop with the spine from those codes with the realignment's own phase error until 16 cycles into the tracking gear; at ss_hot and ff_cold the model's settling run and one short transistor run of 56 cycles; at every corner the settled tracking-gear mean of a 480-cycle model run beside the static phase error; a 20 ps reference step 26 cycles after closure compared with the model, and the static phase error from a sweep of the reference phase through the spine, the return line, the reference path, both retime flops and the detector, without mismatch and over four seeds at 10 mV sigma drawn per instance path (`menhir/phasesweep.py`) |
| ring | `benches/ring.py` | frequency of all 32 bands at both fine ends, and all 64 fine codes in the bands that hold 3.0, 4.0 and 4.5 GHz, as staircase transients, and the supply sensitivity from two power-ups at the band that holds 4.0 GHz |
| startup | `benches/startup.py` | the DCO held in each of the ring's two common-mode states (each p node tied to its n node, the stages alternately high and low) at codes (0, 0), (6, 32) and (31, 63) and released, started from three seeded random node states with 10 mV sigma of mismatch, and powered up from zero at the three codes; each run read on the ring's four differential pairs, the power-ups until 16 periods after the bias's start signal falls; the start failures and the slowest start |
| supply | `benches/supply.py` | the supply stepped by 10 mV with a 1 ns edge 32 ns after a power-up at the code of 4.0 GHz, the frequency in 10 ns windows for 200 ns against the window before the step, and the static sensitivity from two power-ups 10 mV apart |
| spine | `benches/spine.py` | the spine-end duty over seeds 1 to 8 and no mismatch at 10 mV sigma, the spine driven by the d2s from one period of the ring's nodes and loaded by the return line, the retime flop and the divider's clock input (one replica, `spice/divider_input.sp`, shared with the phase sweep), at 4.0 and at 5.0 GHz, and the power at 5.0 GHz of the DCO, the spine and the return line |
| mmd | `benches/mmd.py` | ratios 12 to 18 at a 5 GHz input, ratio 20 at 5.0 GHz and at the fastest code that a ratio-20 calibration visits on the corner's fitted law, the counting tap's edges per divided period, output duty, and the realignment error against the divider's own clock |
| model | `benches/model.py` | block fits at its corner, the window of closing errors in the loop's frame at ratios 12, 16 and 18 on transistors (`menhir/window.py`), lock time over eight start phases spanning each window, tracking bandwidth and gear ratio from the budget that solves the detector's timing error with the bandwidth, the same lock time and bandwidth at ratio 20 apart, random jitter at tt with the spine path's repeaters from `.noise` (`menhir/spinenoise.py`), the supply response and twelve supply events in the tracking gear |
| logic | `benches/logic.py` | the Icarus reset test, and self-checking cases that close the loop around a behavioural DCO at each corner's fitted law from `model/fitted.csv` |
| flow | `flow/flow.tcl` | the logic through the kit's stock OpenROAD flow, timed at the slow and fast corners with a 5% derate, its worst slack and its routing violations |

Each fault is a patch that signoff applies to a copy: the ring's latches back at 0.4 of the forward drive and the bias's start tied low inside the DCO (start-up bench), the gear shift handing over the running average instead of the mean of whole limit cycles (`make rtl-test`), the divider's ratio bits swapped (divider bench), the fine bank's control lines swapped (model bench), the loop filter's proportional sign (`make rtl-test`), a count window opened before the band settles, a hop that forgets to shift the integral and a preset on a fine rail that keeps its band (logic bench), the reference path without its copy of the return line (`benches/sweep.py`, the phase sweep without mismatch at tt, which must find the flip within ±25 ps) and the detailed router stopped after its first pass (flow bench).

The measurements in `menhir/measure.py` and `menhir/loopmeasure.py` are product code with their own tests in `tests/`, as are the model fit, the jitter budget and the logic port. `model/fitted.csv` is generated by `python3 -m menhir.modelfit --table model/fitted.csv` and `doc/phase_noise_tt.csv` by `python3 doc/phase_noise.py --run`. Design failures met so far are kept in `doc/failures.rst`, and the findings of the design reviews with the runs that cover them in `doc/design_review.rst`.

### Sign-off cost

CPU minutes of the whole run of commit 45d73cc in a fresh clone with an empty HOME on 8 cores (2026-12-25), each from the log of its bench: the ring, start-up, supply, divider and spine benches log their ngspice runs, the loop bench its own process with its ngspice runs, the model bench its runs and its own process. Only a short plotting script ran beside it.

| bench | tt | ss_hot | ff_cold | note |
|---|---|---|---|---|
| loop | 34.4 | 16.5 | 25.4 | tt: the whole lock run at 4 ps, now 141 cycles since the narrowing gear waits for its mean and the release follows the bias's start, 1,939 s of wall time; ss_hot and ff_cold: the probes and one short run with the phase sweep, the divider and the model runs beside it |
| ring | 12.3 | 12.1 | 19.5 | band ends and fine staircases; 21.9 minutes of wall time at ff_cold |
| startup | 3.5 | 3.4 | 3.7 | thirteen runs at 5 ps, the slow-ramp power-up included |
| supply | 4.2 | 3.9 | 4.6 | the 10 mV supply step over 200 ns and two power-ups |
| model | 10.2 | 10.5 | 12.2 | fits, window, lock runs, jitter, supply events; 691, 632 and 740 s of wall time |
| spine | 2.7 | 2.8 | 3.9 | |
| divider (`mmd`) | 2.7 | 2.6 | 2.5 | |
| flow | about 22 | | | one thread; the detailed router alone took 19.4 CPU minutes (1,193 s) over its iterations for the larger logic |

The specification check took 1,940 s. The faults took 580 s, all twelve caught. The whole `.ci/run` took 278 CPU minutes (its `time`) and 2,625 s (43.8 minutes) of wall time, over the plan's 180 CPU minutes and 30 minutes on 8 cores; `plan_budgets` stays in `signoff/pending` with these figures. The tt loop bench is the longest pole, then the flow, whose router time grew from two passes of about 4.5 CPU minutes to 19.4 minutes with the hand-over and bias-start logic.

## Studies

Three studies run outside CI, each writing a generated table that names the runs behind it. They ran on the bias of the earlier design, whose header was a current source on a 13 µs filter, and were not rerun on the regulated ring supply, so their figures are of that design (schematic benches, and the model fitted at each point from its own schematic block runs; random jitter is an estimate from `.noise` and simulated sensitivities). All three were rerun on 2026-12-24 on the ring with latches at 0.6. The wire-load table was written from `signoff sim` runs on commits 9cec097 to 9fdda71, each run naming its commit; the ring and the loop's circuits are the same throughout, and the later commits changed the logic's learning rule, the settling fit, the loop bench's settled-mean window and the ring-noise runs' edge matching. The crossings table comes from one `make crossings` on commit 4fb0756, whose working tree differed from it only in `signoff/pending` and the documents. The technique table comes from one `make technique` started on commit 4fb0756 with the same working tree: the product's pairs keep the in-band step ratio at 1.161 or less at the three corners against 1.21 for NMOS varactors alone, and spread the fine LSB over the corners and both supply ends by 1.20 at most against 1.67 for PMOS varactors alone (NMOS alone spreads 1.09 but gives up the in-band ratio); no other fin ratio was found better on both counts (`doc/technique.md`). | command | table | content |
|---|---|---|
| `make wire-study` | `doc/wire_study.md` | every bench (ring, divider, spine, model, loop) at `wire_scale` 1 and 2 at the three corners, each row's margin, and the coverage left for an extracted ring; `benches/study.py wire --bench B --corner C --out DIR` runs a part and `--runs` writes the table from the parts |
| `make crossings` | `doc/crossings.md` | the ring, divider, spine and model benches at ss, 0.665 V, −40 °C; ff, 0.665 V, 125 °C; and the passives at the far end of their spread against each transistor corner |
| `make regulator` | `doc/regulator.md` | the ring supply regulator's loop gain with the ring running (its incremental load measured at the regulated voltage) and stopped, at the three corners and the four crossings: crossover, time constant, phase margin and the stopped pole over the crossover |
| `make technique` | `doc/technique.md` | the fine LSB at 3.0, 4.0 and 4.5 GHz at the three corners and at 0.665 and 0.735 V at tt, and the in-band fine-step ratio at the three corners, for the product's pairs, the earlier pairs of 4 to 6 fins, and banks of NMOS or PMOS varactors alone with the same fine range |

Doubling every wire load moves the ring's band ends and its fine LSB by under 0.2% and its fine-step ratio by at most 0.003, because the banks' device capacitance dwarfs 0.15 fF a net; every row measured at doubled wire loads holds, the ring starts at every corner, the loop locks at the three corners, and the margins that move most are the static phase error (−4.53 to −7.29 ps at tt, −6.77 to −11.85 ps at ss_hot, −2.79 to −4.80 ps at ff_cold, against ±25) and the spine-end duty (49.11 to 48.42% at ss_hot, against 47). The model bench at tt with doubled wire loads, which the ring's common-mode state had blocked, gives its figures: lock in 1.94 µs, tracking bandwidth 5.68 MHz, random jitter 1.415 ps (model estimate). The model's agreement with the transistors is least at ss_hot, 13.73% against 20, at single wire loads. The coverage is what a layout can lose, and the latches at 0.6 cost some of it: the highest band reaches 6.09 to 6.34 GHz, so 4.5 GHz stays covered only while an extracted ring keeps at least 0.71 to 0.74 of its schematic speed, 18 to 26% of the 0.45 to 0.8 expected (30 to 36% with the latches at 0.5).

At the four crossings, on the ring with latches at 0.6, every measured row holds and every bench gives its figures, the model bench included, and the ring starts in every case of the start-up bench (slowest 5.31 ns after the supply ramp at ss, 0.665 V, −40 °C, within 2 to 3.2 ns elsewhere); with the latches at 0.5 it rested in its common-mode state after four releases at ss, 0.665 V, 125 °C with the passives 15% low, which moved them to 0.6 (`doc/failures.rst`). The tracking bandwidth farthest from 5 MHz is 4.31 to 6.83 MHz there (model estimate). The fine-step ratio stays within the stretch 1.25 everywhere, with the least margin, 0.056, at ff, 0.735 V, −40 °C with the passives 15% high, and the top band's least margin is 0.70 GHz there. The ring's supply sensitivity is 0.12 to 0.24% per 10 mV at the three corners and the two temperature crossings, but 0.80% at ss, 0.665 V, 125 °C with the passives 15% low and 0.57% at ff, 0.735 V, −40 °C with them 15% high, over the plan's 0.5%; both stand in `signoff/pending`. After a 10 mV supply step with a 1 ns edge the ring moves 0.185 to 0.258% per 10 mV at three crossings and 0.876% at ss, 0.665 V, 125 °C with the passives 15% low, against 0.35% (start-up bench, schematic, rerun at the crossings on the committed circuits).

## Use

The tools are those of the machine image: ngspice 45 with OpenVAF and XSPICE `d_cosim`, Verilator, Icarus Verilog, Yosys with `read_slang`, OpenROAD and the stock OpenROAD-flow-scripts under `$FLOW_HOME`, the ASAP7 PDK under `$PDK_ROOT`, and `signoff`. Python packages are pinned in `requirements.txt`; install them into a virtual environment and put it first on PATH (`python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && export PATH=$PWD/build/venv/bin:$PATH`), as CI does.

| command | what it does |
|---|---|
| `make` | ring bench and loop bench at tt, then the table of their figures |
| `make test` | unit tests, logic tests, and `signoff run` on each configuration in `signoff/` |
| `make ring CORNER=ss_hot` | one bench at one corner (also `mmd`, `detector`, `loop`, `model`) |
| `make corners` | ring, divider and detector benches at all three corners, outside CI |
| `make wire-study`, `make crossings`, `make technique`, `make regulator` | the studies above, outside CI |
| `make ratio20` | the ring at 5.0 GHz at the three corners (bands, overlap, fine steps), written to `doc/ratio20.md`, outside CI |
| `make loop-ratio20`, `make loop-supply-step` | the whole transistor loop at tt at ratio 20, and through a 10 mV supply step in the tracking gear, outside CI (`doc/transistor_runs.md`) |
| `make loop-ratios RUN="..."` | the whole transistor loop at tt at ratios 12, 14, 18 and 20 side by side, outside CI, its table (failures too) in `doc/loop_ratios.md` |
| `make flow` | the logic through the stock OpenROAD flow; `tclsh flow/flow.tcl --png` also draws `doc/logic_layout.png` |

CI (`.ci/run`) installs what it uses, the Python packages into `build/venv`, whose `python3` then runs every Python step, builds the logic from source, and runs `make test`.
