# Transistor runs

The whole loop runs on transistors at tt in the loop bench: every analog block of the PLL as its SPICE netlist (539 BSIM-CMG devices with the spine, its return line and the reference copy), the logic co-simulated through `d_cosim`, trap integration at 4 ps with the detector's clock edge guarded. The run starts from the preset band and fine code that probes of band ends place, restarts the logic on the stored-code path and locks as the CI lock run does, with the 20 ps reference step in the acquisition gear. The runs below go on from that lock and are made outside CI, because each takes more than an hour of CPU.

## The tracking gear's entry at tt

The lock run of the loop bench at tt (`python3 benches/loop.py --corner tt`) on the logic before and after the hand-over of the mean code over whole limit cycles, both at the same preset (band 20, fine 42, fine LSB 3.74 MHz) and at 4 ps. The slope is that of a straight line through the spine end's phase over the first 16 tracking cycles, which the run holds.

| figure | exponential average handed over (commit 5458600) | mean of whole limit cycles (commit 0d4babd) |
|---|---|---|
| loop closed, lock (cycle) | 18, 64 | 18, 64 |
| decisions in the narrowing gear | 13 late, 3 early of 16 | 62 cycles, handed over at a sign change |
| tracking gear from (cycle) | 81 | 126 |
| spine end over the first 16 tracking cycles | drifting late, mean 3.75 ps, 8.98 ps peak to peak, about +0.5 ps a cycle | mean 0.89 ps, 3.91 ps peak to peak, −0.075 ps a cycle |
| the model's entry, first 16 cycles | | +0.133 ps a cycle (+0.026 over 64) |
| CPU and wall time | 1,121 CPU s and 971 s for the whole bench, run alone | transistor run 2,201 CPU s; whole bench 2,499 CPU s and 2,275 s beside five other loop runs |

Both runs were made on 2026-12-25 outside CI; the first one's log is not kept, and its figures are those noted from it. The old logic's entry carried the acquisition gear's averaged code through the narrowing gear; the new one enters settled, within the model's entry slope, and arms the disturbance gear there. The narrowing gear now lasts about 60 cycles, so the lock run is 45 cycles longer.

## Supply step at ss_hot on the hand-over logic

`python3 benches/loop.py --corner ss_hot --supply-step` on commit 0d4babd (the hand-over with the run detector armed at the tracking gear's entry), 2026-12-25, outside CI: 5,163 CPU s for the transistor run (496,771 points at 4 ps), 5,519 CPU s and 5,382 s of wall time for the bench beside other runs.

| figure | schematic | model | difference |
|---|---|---|---|
| excursion from the settled phase (ps) | −2,008.4 | −777.4 | −1,231.0 |
| peak (cycles after the step) | 152 | 67 | 85 |
| cycles slipped | 1 | 0 | 1 |
| lock flag | held | held | |
| left the tracking gear (cycles after the step) | before it | 33 | |
| back in the tracking gear (cycles after the step) | 137 | 320 | |

The tracking gear started in cycle 124, but the spine end drifted late about 0.27 ps a cycle with the tracking integral at its full rate and the fine code dithering 27 and 28 throughout: the ring itself drifted after power-up (the bias's filter settling at ss_hot), which the model does not have. A run of 32 then moved the loop into the disturbance gear in cycle 160; it came back through the acquisition gear and was 60 cycles into the return's narrowing gear, which was not armed then, when the step came in cycle 220. The narrowing gear cannot follow 18 ps a cycle, and the spine end ran to −2,008 ps and slipped one cycle. The run detector is now armed from the narrowing gear's start. A run on that logic (commit 08ba7e9) was started on 2026-12-25; its log shows the tracking gear starting and then leaving again before the step, as here, and its ngspice process then ended with no result and no error in its logs about 40 minutes in. It was not run again, so the armed narrowing gear through the step is shown only by the logic bench's entry cases.

## Supply step at ss_hot on the regulated ring supply

`python3 benches/loop.py --corner ss_hot --supply-step` on commit 339fdb7 (the regulated ring supply with the set point's resistor at 6.4 MΩ, the hand-over logic with the run detector armed), in a clean clone, 2026-12-25, outside CI beside other runs: 5,374 CPU s for the transistor run (560 devices, 511,769 points at 4 ps), 5,925 CPU s and 6,680 s of wall time for the whole bench. The preset came from probes of band ends at band 21, fine 41 (fine LSB 3.62 MHz). The tracking gear started in cycle 117 and held to the step in cycle 213 (853.03 ns), where the supply went from 0.665 to 0.675 V. Over the 64 cycles before the step the spine end sat at −0.09 ps, drifting −0.009 ps a cycle, so the tracking gear entered settled. The model's event is the model bench's: the model fitted at ss_hot from this bench's block runs, the ring's response of 0.1954% per 10 mV from its own step run (schematic), and the step 200 cycles into the tracking gear.

| figure | schematic | model | difference |
|---|---|---|---|
| excursion from the settled phase (ps) | −166.1 | −264.0 | +97.9 |
| peak (cycles after the step) | 34 | 35 | −1 |
| cycles slipped | 0 | 0 | 0 |
| lock flag | held | held | |
| shortest output period from the step (ps) | 248.231 | 249.239 | −1.009 |
| longest output period from the step (ps) | 251.784 | 250.842 | +0.942 |
| left the tracking gear (cycles after the step) | 33 | 34 | −1 |
| back in the tracking gear (cycles after the step) | 155 | 218 | −63 |

The transistors hold lock through the step with no slip, the disturbance gear takes over 33 cycles after the step and hands back to the tracking gear 155 cycles after it, and the excursion is 37% under the model's. The model takes the ring's response in its first 10 ns window (0.1954%) for the whole event, while on transistors the response falls to 0.11 to 0.12% after that window, so the model's step is the larger of the two. On the header-current bias the same run slipped one cycle with 2,008 ps of excursion (the section before).

## Supply step at tt in the tracking gear

The run pauses when the tracking gear starts, then writes a +10 mV step with a 1 ns edge into the supply's own PWL source, starting 96 reference cycles later at the end of the reference edge. The step moves the supply of every block of the loop, and the logic's output levels stay where they were. The spine end's phase against the reference pin is read once a cycle from the feedback edge, and the excursion is its largest departure from the mean over the 64 cycles before the step while the loop stays closed. The run goes on until the loop has left the tracking gear and been back in it for 16 cycles, or until 200 cycles after the step. The logic's outputs tell the tracking gear, loop closure and the lock flag, but not the acquisition gear from the narrowing gear, so the gear sequence names the closed cycles outside the tracking gear together.

The model's event is the model bench's supply run for the rising 10 mV step at ratio 16: the model fitted at tt from the bench's own block runs, the ring's response from the same bench's step run (schematic), and the step 200 cycles into the tracking gear of a lock run that starts from the transistors' closing error. Signs below are the spine end's lateness, so a rising supply gives a negative excursion.

| item | value |
|---|---|
| command | `make loop-supply-step` (`python3 benches/loop.py --corner tt --supply-step`) |
| run | commit fdc9ae4 (the regulated ring supply, the hand-over logic), a clean clone, 2026-12-25, beside other runs |
| transistor run | 5,611 CPU s, 516,716 time points at 4 ps, 560 devices |
| whole bench | 6,281 CPU s, 6,530 s of wall time |
| preset | band 21, fine 24 (fine LSB 3.87 MHz), from probes of band ends |
| tracking gear | from cycle 136, held to the step in cycle 232 (929.03 ns), settled at 0.57 ps and drifting 0.023 ps a cycle over the 64 cycles before it |
| supply | 0.7000 V before the step, 0.7100 V after it; the ring moves 0.0203% per 10 mV in the first 10 ns window and about 0.005% after it |

| figure | schematic | model | difference |
|---|---|---|---|
| excursion from the settled phase (ps) | −23.5 | −22.6 | −0.9 |
| peak (cycles after the step) | 68 | 36 | 32 |
| cycles slipped | 0 | 0 | 0 |
| lock flag | held | held | |
| shortest output period from the step (ps) | 248.645 | 249.259 | −0.614 |
| longest output period from the step (ps) | 251.442 | 250.697 | +0.745 |
| left the tracking gear (cycles after the step) | 31 | 35 | −4 |
| back in the tracking gear (cycles after the step) | 140 | 185 | −45 |

On the regulated supply the step moves the ring a tenth as much as on the header-current bias, whose run (commit 2888e7e) gave −228.9 ps on transistors against −224.8 ps in the model. The transistors hold lock with no slip, their disturbance gear shifts 31 cycles after the step and hands back 140 cycles after it, and the excursion is within 1 ps of the model's.

A first version of this run stepped the supply through a behavioural source in series with it. That changed the lock run's numerics, and its 4 ps run stopped with a time step too small at 73.2 ns, 211 ps after the reference edge of cycle 18, in which the lock run closes the loop. Writing the step into the supply's own source at the pause keeps the lock run's circuit, which holds its 4 ps step.

## Ratio 20 (5.0 GHz)

The same lock run at ratio 20, with the ratio register written by the run and the preset from probes of band ends around the estimated band.

| item | value |
|---|---|
| command | `make loop-ratio20` (`python3 benches/loop.py --corner tt --ratio 20`, log in `build/results/loop.tt_20.log`) |
| run | commit 5410b9e in a fresh clone, 2026-12-24 |
| preset | band 27, fine 21, fine LSB 6.10 MHz; probed band ends 4.700 to 5.056 GHz (band 26), 4.880 to 5.265 GHz (27) and 5.076 to 5.491 GHz (28) |
| transistor run | 1,022 CPU s, 127,003 time points at 4 ps |
| whole bench | 1,204 CPU s with the phase sweep and the divider beside the lock run, 1,065 s of wall time |

| figure | schematic |
|---|---|
| loop closed | cycle 18, the spine end 81.7 ps late |
| lock, tracking gear | cycle 60, cycle 77, held to the end; fine code in lock 18 to 22 |
| locked | 1 |
| peak-to-peak output period in lock (ps) | 3.744 |
| power of every block of the loop, the spine, the return line and the reference copy (mW) | 4.216 |
| correction after the 20 ps reference step (ps a cycle) | 10.97, the model 10.16 started as the transistors were (7.4% from the transistors) |
| static phase error (ps, phase sweep through the spine path with four seeds) | −4.41, the flip without mismatch at −1.69 |
| settled tracking mean of the model's 480-cycle run (ps) | −1.72, against the flip of −1.69 |

The whole loop locks at ratio 20 from the preset that probes place, with one feedback edge a cycle and a correction of the right sign, and every figure that the CI lock run gives at ratio 16 holds at 5.0 GHz. The power row's 14 mW is met with the divider, the detector and the retime flops included.

## Supply dip at tt

`python3 benches/dip.py --corner tt` (`make dip`) on commit 32fdc50, 2026-12-25, outside CI: the DCO alone at band 6, fine 32 with its spine-segment load, the supply dipped to 0.4 V for 1 µs from 0.2 µs with 10 ns edges and the bias's start low throughout, as with `rst_n` high; trap at 5 ps, 2,093 CPU s. Ring supply and frequency are 20 ns means.

| time (µs) | ring supply (V) | frequency (GHz) |
|---|---|---|
| 0.16, before the dip | 0.4401 | 2.7285 |
| 0.26, in the dip | 0.3773 | 2.2463 |
| 1.16, end of the dip | 0.3671 | 2.1573 |
| 1.26, after the return | 0.3870 | 2.3165 |
| 2.16, end of the run | 0.3879 | 2.3240 |

The ring never stops. After the supply's return the ring supply stays about 52 mV under its set point of before the dip and climbs about 1 mV a microsecond, so the DCO runs 15% slow and the loop must relock while it drifts back (`doc/failures.rst`). The same deck run again by hand to 1.4 µs with the bias's nodes saved shows why: the set point falls from 0.444 to 0.389 V during the dip (about 0.4 µA out of its 8 pF), while the replica's node sits at 0.377 V and the short switch's PMOS gate follows the supply at 0.400 V.

