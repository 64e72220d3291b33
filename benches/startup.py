#!/usr/bin/env python3
import argparse
import math
import os
import sys
import time
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from menhir import dcosweep, measure, mismatch, spice  # noqa: E402
from ring import Log, version  # noqa: E402

LOW_CODE, MIDDLE_CODE, HIGH_CODE = (0, 0), (6, 32), (31, 63)
CODES = (LOW_CODE, HIGH_CODE, MIDDLE_CODE)
SEEDS = {1: LOW_CODE, 2: MIDDLE_CODE, 3: HIGH_CODE}

# trap at the 5 ps that the ring bench's check accepts for the band ends at every corner, 28 points in a period
# of the fastest ring (7 GHz); a start is judged on swings of a quarter of the supply, not on edge times
STEP = 5e-12

# run lengths
# Code (0, 0) ran at 2.35 GHz or more at the three corners, and the earlier ring at 2.11 GHz at its slowest
# crossing, so every run holds its periods at 1.8 GHz. A power-up runs past the fall of the bias's start signal,
# which comes by 16 ns at every corner (15.6 ns at ss_hot). A held run has its supply on from the start and no
# fast start, and gets 10 ns to leave the held state (7.1 ns at ss_hot from the even state at band 0), so a ring
# that leaves much later counts as a failure.
SLOWEST_HZ = 1.8e9
HELD_PERIODS = 8
HELD_STOP = 10e-9 + (HELD_PERIODS + 2) / SLOWEST_HZ
BIAS_START_END = 16e-9
POWER_UP_STOP = BIAS_START_END + (dcosweep.STARTUP_PERIODS + 2) / SLOWEST_HZ
# A slow supply ramp never fires a start on the supply's edge and leaves the header's gate at the supply with the
# reference off. The logic holds the bias's start high through reset and 16 reference cycles after; the run starts
# from that state with the supply up and lets the start fall at BIAS_START_END, once the gate has settled on the
# clamp (from 0.70 to 0.32 V within 5 ns at tt, with the ring started at 3.9 ns, in a trial run of 2026-12-25).
SLOW_STOP = POWER_UP_STOP


def tally(starts):
    """Start failures and the slowest start from (name, start in seconds or None) pairs. The slowest start is
    None where a case did not start, since it would leave that case out."""
    starts = list(starts)
    if not starts:
        raise ValueError("no start-up cases")
    failures, slowest = 0, 0.0
    for entry in starts:
        if not isinstance(entry, (tuple, list)) or len(entry) != 2 or not isinstance(entry[0], str):
            raise ValueError(f"start-up case {entry!r} is not a name and a start")
        name, start = entry
        if start is None:
            failures += 1
            continue
        if isinstance(start, bool) or not isinstance(start, (int, float)) or not math.isfinite(start) or start < 0:
            raise ValueError(f"{name}: start {start!r} is not a time")
        slowest = max(slowest, float(start))
    return failures, (None if failures else slowest)


# Held states take the top of the ring's own swing at their code from its power-up. A code whose power-up did
# not start takes the mean of the others', and with none started the held states stand at this share of the
# supply, the top of the swing at tt.
FALLBACK_HIGH = 0.6


def power_cases():
    """The power-ups from zero at the three codes, and the one from the slow ramp's state."""
    found = [{"name": f"power-up at {code}", "code": code, "powered": True, "held": None, "seed": None}
             for code in CODES]
    found.append({"name": f"slow-ramp power-up at {MIDDLE_CODE}", "code": MIDDLE_CODE, "powered": True,
                  "held": None, "seed": None, "slow": True})
    return found


def held_cases(tops):
    """Releases from both common-mode states at the three codes and starts from seeded random node states with
    mismatch, each at the top of the ring's swing at its code (tops, code to volts)."""
    found = []
    for code in CODES:
        for pattern in dcosweep.COMMON_MODE:
            found.append({"name": f"release {pattern} at {code}", "code": code, "powered": False,
                          "folder": f"release_{pattern}_band{code[0]:02d}_fine{code[1]:02d}",
                          "held": dcosweep.common_mode(pattern, tops[code]), "seed": None})
    for seed, code in SEEDS.items():
        found.append({"name": f"seed {seed} at {code}", "code": code, "powered": False,
                      "folder": f"seed{seed}_band{code[0]:02d}_fine{code[1]:02d}",
                      "held": dcosweep.random_state(seed, tops[code]), "seed": seed})
    return found


def held_levels(measured, vdd):
    """The held level at each code: its power-up's swing top where it started (measured, code to volts or
    None), else the mean of the measured ones, else FALLBACK_HIGH of the supply."""
    known = [value for value in measured.values() if value is not None]
    standing = float(np.mean(known)) if known else FALLBACK_HIGH * vdd
    return {code: (measured.get(code) if measured.get(code) is not None else standing) for code in CODES}


def run_case(case, folder, corner):
    if case.get("slow"):
        outcome = dcosweep.slow_power_up(case["code"], folder / "slow_power_up", corner, STEP, SLOW_STOP,
                                         BIAS_START_END, case["name"])
    elif case["powered"]:
        outcome = dcosweep.power_up([case["code"]], folder / "power_up", corner, step=STEP, stop=POWER_UP_STOP)[0]
    else:
        outcome = dcosweep.release(case["code"], case["held"], folder / case["folder"], corner, STEP, HELD_STOP,
                                   case["name"], case["seed"])
    outcome["name"] = case["name"]
    return outcome


def measure_startup(folder, corner, name, log):
    started = time.time()
    values = spice.corner_values(corner)
    vdd = values["vdd"]
    log(f"corner {name}: " + ", ".join(f"{key} {value}" for key, value in values.items()))
    log(f"oscillator version {version()}")
    log(f"trap at {STEP * 1e12:g} ps; held runs {HELD_STOP * 1e9:.1f} ns from release, judged over {HELD_PERIODS}"
        f" periods; power-ups {POWER_UP_STOP * 1e9:.1f} ns from the supply ramp, judged over"
        f" {dcosweep.STARTUP_PERIODS} periods after the bias's start signal falls")
    log("a start is read on the ring's four differential pairs, a swing of at least a quarter of the supply in"
        " every half period from the start to the end of the run")
    log("common-mode states: each p node at its n node, the odd or the even stages at the top of the ring's own"
        " swing at that code and the others at 0, held for the operating point and released")
    log("random states: ring nodes drawn evenly from 0 to the top of the ring's swing, seeds"
        f" {', '.join(map(str, SEEDS))}, with {mismatch.SIGMA_V * 1e3:g} mV sigma of threshold offset on every"
        " device, each drawn under its instance path")
    log("start times count from the release in held runs and from the supply ramp in power-ups; the slow-ramp"
        " power-up starts with the supply up, the bias's reference off, its header's gate at the supply and the"
        f" ring at ground, and its start high until {BIAS_START_END * 1e9:g} ns")
    log()

    runs, starts, measured = [], [], {}

    def judge(case):
        outcome = run_case(case, folder, corner)
        runs.append(outcome)
        found = dcosweep.ring_start(outcome, vdd, dcosweep.STARTUP_PERIODS if case["powered"] else HELD_PERIODS,
                                    powered=case["powered"])
        starts.append((case["name"], found["start_s"]))
        bias = f"bias start ended at {found['bias_start_end_s'] * 1e9:.2f} ns; " if case["powered"] else ""
        log(f"{case['name']}: {bias}"
            + (f"started at {found['start_s'] * 1e9:.3f} ns, {found['frequency'] / 1e9:.4f} GHz"
               if found["start_s"] is not None else "did not start")
            + f" ({outcome['cpu_s']:.1f} CPU s)")
        return outcome, found

    for case in power_cases():
        outcome, found = judge(case)
        if not case.get("slow"):
            begin = max(found["start_s"], found["bias_start_end_s"]) if found["start_s"] is not None else None
            measured[case["code"]] = None if begin is None else measure.swing_top(outcome["time"], outcome["ring"],
                                                                                    begin)
    tops = held_levels(measured, vdd)
    log("held levels, the top of the ring's swing in its power-up: "
        + ", ".join(f"{tops[code]:.4f} V at {code}" + ("" if measured.get(code) is not None else " (not measured)")
                    for code in CODES))
    for case in held_cases(tops):
        judge(case)

    failures, slowest = tally(starts)
    log_runs(log, runs, started)
    figures = {"start_failures": failures}
    if slowest is None:
        log(f"{failures} of {len(starts)} cases did not start, so no slowest start is given")
    else:
        figures["start_slowest_ns"] = slowest * 1e9
    for key, value in figures.items():
        log(f"{key} = {value:.6g}")
    return figures


def log_runs(log, runs, started):
    log()
    log("run                                  CPU s  time points  device-steps")
    for run in runs:
        log(f"{run['name']:36s} {run['cpu_s']:6.1f} {run['points']:12d} {run['device_steps']:13.3g}")
    log(f"{sum(run['cpu_s'] for run in runs) / 60:.2f} CPU minutes in {len(runs)} runs,"
        f" {(time.time() - started) / 60:.2f} minutes of wall time")


def bench_main(name, description, measure_bench):
    """Command line of a short dco bench: its run folder, log and printed figures."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--out", type=Path, help=f"run folder (default build/{name}/CORNER)")
    arguments = parser.parse_args()
    if "SIGNOFF_DIR" in os.environ:
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), None
    else:
        folder, corner = arguments.out or ROOT / "build" / name / arguments.corner, arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    log = Log(folder / f"{name}.log")
    try:
        figures = measure_bench(folder, corner, arguments.corner, log)
    except Exception:
        log(traceback.format_exc())
        log(f"{name} bench failed")
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(bench_main("startup", "ring start from power-up, from its common-mode states and from random states",
                        measure_startup))
