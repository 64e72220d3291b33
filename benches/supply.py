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


def supply_step(folder, corner, name, log):
    """Short-term and static supply sensitivity at the code of 4.0 GHz, in % per 10 mV, with the runs."""
    code = (STEP_BAND.get(name, STEP_BAND["tt"]), STEP_FINE)
    log(f"supply step of {STEP_VOLTS * 1e3:+g} mV with a {dcosweep.SUPPLY_EDGE * 1e9:g} ns edge at {code},"
        f" {(dcosweep.LEAD + dcosweep.STEP_LEAD) * 1e9:g} ns after the supply ramp, trap at {STEP * 1e12:g} ps;"
        f" frequency in {dcosweep.STEP_WINDOW * 1e9:g} ns windows against the window before the step")
    found = dcosweep.supply_step(code, folder / "supply_step", corner, STEP, STEP_VOLTS)
    first, farthest = measure.step_sensitivity(found["times"], found["percents"], STEP_FIRST)
    log(f"base {found['base_hz'] / 1e9:.5f} GHz, ring supply {found['vring'][0]:.4f} V before the step and"
        f" {found['vring'][1]:.4f} V at the end ({found['cpu_s']:.1f} CPU s)")
    log("ns after step   GHz        % per 10 mV")
    for moment, frequency, percent in zip(found["times"], found["frequencies"], found["percents"]):
        log(f"{moment * 1e9:8.1f}   {frequency / 1e9:10.5f}   {percent:8.4f}")

    static = dcosweep.supply_sensitivity(code, folder / "supply_static", corner, {"step": STEP, "f_step": 4.0e9},
                                         STEP_VOLTS)
    log(f"static: {static['frequencies'][0] / 1e9:.5f} GHz at the corner's supply and"
        f" {static['frequencies'][1] / 1e9:.5f} GHz {STEP_VOLTS * 1e3:g} mV below it from two power-ups,"
        f" {static['pct_per_10mv']:.4f}% per 10 mV")
    log(f"short-term: {first:.4f}% per 10 mV over the first {STEP_FIRST * 1e9:g} ns, {farthest:.4f}% in the window"
        f" farthest from zero over {found['times'][-1] * 1e9 + dcosweep.STEP_WINDOW * 0.5e9:.0f} ns; the bias's"
        " filter (13 us) moves it towards the static figure by under 8% of their difference within 1 us")
    figures = {"supply_step_pct_10mv": farthest, "supply_first_pct_10mv": first,
               "supply_static_pct_10mv": static["pct_per_10mv"]}
    return figures, [found] + [{**run, "name": f"static, {run['name']}"} for run in static["runs"]]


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
    sys.exit(bench_main("supply", "dco frequency after a 10 mV supply step, and its static supply sensitivity",
                        measure_supply))
