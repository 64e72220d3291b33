# menhir-fabric

menhir-fabric is a bang-bang digital PLL with gear shifting that clocks the network-on-chip fabric of a switch die at 4.0 GHz from a 250 MHz reference. It is designed at transistor level on the ASAP7 predictive FinFET PDK for 0.7 V ±5% and −40 to 125 °C. The loop takes its feedback from the far end of the clock spine that it drives, so the spine end is aligned to the reference pin. The ring oscillator runs on a regulated supply and is tuned by a 5-bit coarse bank and a 6-bit fine bank of complementary varactor pairs, an NMOS varactor beside a PMOS varactor whose C-V slope runs the other way, so that their derivatives cancel over the ring's swing and the step per code stays even across band, corner and supply. Against banks of one varactor type with the same fine range, the pairs of 10 NMOS to 3 PMOS fins keep the steps within a band to a largest-over-smallest ratio of 1.16 or less at the three corners (NMOS alone 1.21) and the fine LSB at 3.0, 4.0 and 4.5 GHz within 1.20 times over the corners and both supply ends (PMOS alone 1.67, NMOS alone 1.09 at the cost of its in-band evenness); schematic, `make technique` on commit 4fb0756, before the ring supply was regulated, and not rerun since.

The loop calibrates itself from reset. It counts its way to the band, counts the fine step and the steps to both neighbouring bands, presets the fine code, realigns the divider to a reference edge and closes in three gears, with the steps trimmed from the counted fine step so that the tracking bandwidth stays near 5 MHz. In every closed gear it hops bands to follow drift, a run of same-sign decisions shifts it back into the acquisition gear through a supply step, and every recovery path ends in lock or in the failure flag. Written to 20, the ratio register runs the output at 5.0 GHz with the same circuits.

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

The divider and its retime flop run on the clock returned from the spine end through a copy of the spine, and the reference reaches the detector through a second copy and a replica of the retime flop, so both paths into the detector carry the same delays.

## Results

Every figure below is from the whole run of `.ci/run` on commit 69e6354 in a fresh clone with an empty HOME and the system's `python3` first on PATH, on 8 cores, 2026-12-25 (`signoff run signoff/menhir.toml`, its `spec/values.csv`). It ended in SIGNOFF PASS after 3,893 s: 35 of 35 specification items and 12 of 12 faults passed, and the lock check had nothing to compare in the clone (`signoff lock` in the checkout: LOCK PASS). The table is generated from that file by `python3 doc/results_table.py`.

| row | limit | tt | ss_hot | ff_cold | from |
|---|---|---|---|---|---|
| lock_typical | at least 1 | 1 |  |  | loop bench, schematic |
| lock_corners | at least 1 | 1 | 1 | 1 | loop bench, schematic |
| period_deviation | at most 15 ps | 2.337 | 2.779 | 2.417 | loop bench, schematic |
| static_phase_error | -25 to 25 ps | -4.414 | -6.771 | -3.05 | loop bench, schematic |
| power | at most 14 mW | 5.31 |  |  | loop bench, schematic |
| model_agreement | at most 20 % | 4.241 | 2.14 | 2.018 | loop bench, schematic |
| logic_slack | at least 0 ns | 0.0113 |  |  | flow bench, stock OpenROAD flow |
| logic_route | at most 0 | 0 |  |  | flow bench, stock OpenROAD flow |
| range_low | at most 3 GHz | 2.372 | 2.355 | 2.287 | ring bench, schematic |
| range_high | at least 4.5 GHz | 6.139 | 6.002 | 6.215 | ring bench, schematic |
| band_overlap | at least 20 % | 44.54 | 42.3 | 47.73 | ring bench, schematic |
| fine_step_ratio | at most 1.5 | 1.166 | 1.145 | 1.169 | ring bench, schematic |
| fine_step_ratio_stretch | at most 1.25 (stretch) | 1.166 | 1.145 | 1.169 | ring bench, schematic |
| lock_time | at most 3 us | 1.892 | 2.04 | 2.02 | model bench, model |
| tracking_bandwidth | at most 25 MHz | 5.788 | 4.239 | 5.734 | model bench, model |
| tracking_bandwidth_near | 2.5 to 10 MHz | 5.788 | 4.239 | 5.734 | model bench, model |
| gear_ratio | at least 2 | 10.67 | 11.44 | 10.79 | model bench, model |
| random_jitter | at most 5 ps | 1.365 |  |  | model bench, estimate from `.noise` and simulated sensitivities |
| random_jitter_stretch | at most 3.5 ps (stretch) | 1.365 |  |  | model bench, estimate from `.noise` and simulated sensitivities |
| duty_low | at least 47 % | 49.4 | 49.11 | 49.7 | spine bench, schematic |
| duty_high | at most 53 % | 50.62 | 50.77 | 50.63 | spine bench, schematic |
| divider_ratios | at most 0 | 0 | 0 | 0 | divider bench, schematic |
| logic_bench | at most 0 | 0 |  |  | logic bench, zero-delay Icarus |
| logic_reset | at most 0 | 0 |  |  | logic bench, zero-delay Icarus |
| start_failures | at most 0 | 0 | 0 | 0 | start-up bench, schematic |
| supply_step_sensitivity | -0.35 to 0.35 % per 10 mV | 0.02689 | 0.237 | 0.01627 | supply bench, schematic |
| supply_sustained | -0.25 to 0.25 % per 10 mV | 0.01257 | 0.1826 | 0.01271 | supply bench, schematic |
| regulator_time_constant | at most 10 ns | 1.731 | 5.376 | 0.9066 | supply bench, schematic |
| supply_excursion | at most 1000 ps | 26.5 | 265.3 | 25.55 | model bench, model |
| supply_slips | at most 0 | 0 | 0 | 0 | model bench, model |
| supply_period_deviation | at most 15 ps | 2.288 | 2.522 | 2.363 | model bench, model |
| divider_ratio_20 | at most 0 | 0 | 0 | 0 | divider bench, schematic |
| lock_time_20 | at most 3 us | 1.844 | 1.836 | 1.984 | model bench, model |
| tracking_bandwidth_20 | 2.5 to 10 MHz | 5.982 | 5.294 | 5.926 | model bench, model |
| duty_low_20 | at least 47 % | 49.24 | 48.95 | 49.48 | spine bench, schematic |
| duty_high_20 | at most 53 % | 50.61 | 50.9 | 50.49 | spine bench, schematic |
| power_20 | at most 14 mW | 5.287 |  |  | spine bench, schematic |

"Schematic" is a transistor-level run of the SPICE netlists with estimated wire loads and no layout extracted. "Model" is the behavioural loop fitted at that corner from schematic block runs. Random jitter is an estimate from `.noise` and simulated sensitivities. No row is pending. `signoff/pending` holds the items that no row carries, each with its figures: the plan's CPU and time budgets, the supply rows and the 5 GHz coverage at the crossings, the set point's recovery after a supply dip, and the regulator's noise against its share of the jitter budget. `doc/datasheet.rst` gives each row with its margin, and `doc/verification.rst` the benches, the faults and the cost of the run.

The tuning curves and the lock transient at tt are from the same run's ring and loop benches (`python3 doc/plots.py --ring-log ... --lock-raw ...`, schematic), and the phase noise by source from `python3 doc/phase_noise.py --run` on commit 32fdc50 (1.365 ps rms at ratio 16, the model bench's figure, an estimate from `.noise` and simulated sensitivities).

![DCO tuning at tt](doc/tuning_tt.png)

![Lock transient at tt](doc/lock_tt.png)

![Phase noise by source at tt](doc/phase_noise_tt.png)

## Use

Sign-off is the command `signoff`, which this project needs installed. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list. The other tools are those of the machine image: ngspice with OpenVAF and XSPICE `d_cosim`, Verilator, Icarus Verilog, Yosys with `read_slang`, OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`, and the ASAP7 PDK under `$PDK_ROOT`. Python packages are pinned in `requirements.txt`.

```
python3 -m venv build/venv && build/venv/bin/pip install -r requirements.txt && export PATH=$PWD/build/venv/bin:$PATH
make test                      # unit and logic tests, then signoff run on each configuration in signoff/
make ring CORNER=ss_hot        # one bench at one corner (also mmd, detector, loop, model)
```

CI (`.ci/run`) installs what it uses, builds the logic from source and runs `make test`.

## Documents

| document | content |
|---|---|
| `doc/datasheet.rst` | ports, registers, operation, power-up, the regulated ring supply, and every figure at each corner |
| `doc/verification.rst` | benches, faults, generated files, the studies outside CI and the cost of a whole sign-off |
| `doc/logic.rst` | the loop logic: states, gears, registers and its tests |
| `doc/transistor_runs.md`, `doc/loop_ratios.md` | whole-loop transistor runs outside CI: supply steps and other ratios |
| `doc/crossings.md`, `doc/regulator.md`, `doc/wire_study.md`, `doc/technique.md`, `doc/ratio20.md` | generated study tables, each naming its runs |
| `doc/failures.rst` | design failures with cause and fix |
| `doc/design_review.rst` | design-review findings and what covers each |
