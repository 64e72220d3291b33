#!/usr/bin/env python3
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from menhir import dcosweep, measure, spice  # noqa: E402
from ring import version  # noqa: E402
from startup import STEP, bench_main, log_runs  # noqa: E402

# the code of 4.0 GHz at each corner
STEP_BAND = {"tt": 20, "ss_hot": 21, "ff_cold": 21}
STEP_FINE = 32
STEP_VOLTS = 0.01
STEP_FIRST = 100e-9
SUSTAINED = (20e-9, 200e-9)


def one_step(folder, corner, code, volts, log):
    """Frequency in 10 ns windows and the ring supply's settling after one supply step of volts."""
    found = dcosweep.supply_step(code, folder, corner, STEP, volts)
    first, farthest = measure.step_sensitivity(found["times"], found["percents"], STEP_FIRST)
    sustained = measure.sustained_change(found["times"], found["percents"], *SUSTAINED)
    regulator = measure.settling(*found["vring_wave"])
    log(f"step of {volts * 1e3:+g} mV: base {found['base_hz'] / 1e9:.5f} GHz, ring supply {found['vring'][0]:.4f} V"
        f" before the step and {found['vring'][1]:.4f} V at the end ({found['cpu_s']:.1f} CPU s)")
    log(f"  regulator: ring supply {regulator['peak_v'] * 1e3:+.3f} mV at its peak {regulator['peak_s'] * 1e9:.1f} ns"
        f" after the edge, time constant {regulator['tau_s'] * 1e9:.2f} ns, overshoot {regulator['overshoot'] * 100:.1f}%"
        " (1 ns means against the last 50 ns)")
    log("  ns after step   GHz        % per 10 mV")
    for moment, frequency, percent in zip(found["times"], found["frequencies"], found["percents"]):
        log(f"  {moment * 1e9:8.1f}   {frequency / 1e9:10.5f}   {percent:8.4f}")
    log(f"  short-term: {first:.4f}% per 10 mV over the first {STEP_FIRST * 1e9:g} ns, {farthest:.4f}% in the window"
        f" farthest from zero, {sustained:.4f}% as the mean from {SUSTAINED[0] * 1e9:g} to {SUSTAINED[1] * 1e9:g} ns")
    return {"first": first, "farthest": farthest, "sustained": sustained, "tau": regulator["tau_s"],
            "overshoot": regulator["overshoot"],
            "run": {key: value for key, value in found.items() if key != "vring_wave"}}


def supply_step(folder, corner, name, log):
    """Short-term, sustained and static supply sensitivity at the code of 4.0 GHz, in % per 10 mV, and the ring
    supply regulator's step response, from a step each way."""
    code = (STEP_BAND.get(name, STEP_BAND["tt"]), STEP_FINE)
    log(f"supply steps of +-{STEP_VOLTS * 1e3:g} mV with a {dcosweep.SUPPLY_EDGE * 1e9:g} ns edge at {code},"
        f" {(dcosweep.LEAD + dcosweep.STEP_LEAD) * 1e9:g} ns after the supply ramp, trap at {STEP * 1e12:g} ps;"
        f" frequency in {dcosweep.STEP_WINDOW * 1e9:g} ns windows against the window before the step")
    steps = [one_step(folder / f"supply_step_{'up' if volts > 0 else 'down'}", corner, code, volts, log)
             for volts in (STEP_VOLTS, -STEP_VOLTS)]

    static = dcosweep.supply_sensitivity(code, folder / "supply_static", corner, {"step": STEP, "f_step": 4.0e9},
                                         STEP_VOLTS)
    log(f"static: {static['frequencies'][0] / 1e9:.5f} GHz at the corner's supply and"
        f" {static['frequencies'][1] / 1e9:.5f} GHz {STEP_VOLTS * 1e3:g} mV below it from two power-ups,"
        f" {static['pct_per_10mv']:.4f}% per 10 mV")

    def farthest(key):
        return max((step[key] for step in steps), key=abs)

    figures = {"supply_step_pct_10mv": farthest("farthest"), "supply_first_pct_10mv": farthest("first"),
               "supply_sustained_pct_10mv": farthest("sustained"), "supply_static_pct_10mv": static["pct_per_10mv"],
               "regulator_tau_ns": max(step["tau"] for step in steps) * 1e9,
               "regulator_overshoot_pct": max(step["overshoot"] for step in steps) * 100}
    runs = [step["run"] for step in steps] + [{**run, "name": f"static, {run['name']}"} for run in static["runs"]]
    return figures, runs


def measure_supply(folder, corner, name, log):
    started = time.time()
    values = spice.corner_values(corner)
    log(f"corner {name}: " + ", ".join(f"{key} {value}" for key, value in values.items()))
    log(f"oscillator version {version()}")
    log()

    figures, runs = supply_step(folder, corner, name, log)
    log_runs(log, runs, started)
    for key, value in figures.items():
        log(f"{key} = {value:.6g}")
    return figures


if __name__ == "__main__":
    sys.exit(bench_main("supply", "dco frequency after 10 mV supply steps each way, the ring supply regulator's"
                        " response, and the static supply sensitivity", measure_supply))
