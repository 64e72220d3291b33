#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
import time
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from menhir import dcosweep, measure, spice  # noqa: E402

TARGETS = (3.0e9, 4.0e9, 4.5e9)
FINE_PERIODS = 6
REACH = (3.0e9, 4.5e9)
BANDS, FINES = 32, 64
CHECK_BAND = 16
FIGURES = ("f_low_ghz", "f_high_ghz", "overlap_pct", "fine_ratio", "lsb_3g_mhz", "lsb_4g_mhz", "lsb_4g5_mhz",
           "supply_pct_10mv")
# the fine LSB that sets the loop gain, as the mean fine step of the band chosen for each target
LSB_FIGURES = {3.0e9: "lsb_3g_mhz", 4.0e9: "lsb_4g_mhz", 4.5e9: "lsb_4g5_mhz"}
SUPPLY_TARGET = 4.0e9

# the fine range spans about 1.4 coarse steps, used only to place the first dwell estimates
FINE_SPAN = 1.4

# The band ends' dwells are placed from the check's frequency at band 16, fine 32. Power-ups of the ring with
# latches at 0.5 ran at 0.66 to 0.68 of it at code (0, 0) and 1.79 to 1.89 times it at (31, 63) over the three
# corners. These ratios lie about 5% under the lowest, so every estimate is low and every dwell long enough.
END_RATIOS = (0.63, 1.70)

# a fifth of the smallest fine step expected at any corner (1.6 MHz at 3.0 GHz)
AGREEMENT = 1e-4


class Log:
    def __init__(self, path):
        self.file = path.open("w")

    def __call__(self, text=""):
        self.file.write(text + "\n")
        self.file.flush()
        print(text, file=sys.stderr, flush=True)


def version():
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h", "--", "spice"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "spice"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"
    return commit + (" with uncommitted changes" if changed else "")


def between(low, high, positions):
    """Frequencies at fractional positions between two measured ones, linear in period."""
    return [1 / (1 / low + (1 / high - 1 / low) * position) for position in positions]


def main():
    parser = argparse.ArgumentParser(description="dco frequency against band and fine code")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    arguments = parser.parse_args()
    if "SIGNOFF_DIR" in os.environ:
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), None
    else:
        folder, corner = ROOT / "build" / "ring" / arguments.corner, arguments.corner
    folder.mkdir(parents=True, exist_ok=True)
    log = Log(folder / "ring.log")
    try:
        figures = measure_ring(folder, corner, arguments.corner, log)
    except Exception:
        log(traceback.format_exc())
        log("ring bench failed")
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]:.6g}")
    return 0


# A run starts from a power-up, whose set point still relaxes when the first code is read, so at ff_cold the
# first band of a second run lay 0.0104% off its drift line (commit 7f92b42). All three bands fit one run of
# this size at 2.5 ps (gear), where each later band waits the lead after a band jump instead.
STAIRCASE_LIMIT = 3e8
# The first code of a run is read after this wait from its power-up, since at ss, 0.665 V, 125 C with the
# passives 15% low it lay 0.0110% off its band's drift line after the sweep's lead of 60 ns (commit 339fdb7).
STAIRCASE_START = 100e-9
# A jump of 31 or more fine codes (to the repeats of fine 0 and back) changes the ring's load by about 2%, and at
# ff_cold the code read 1.5 periods after the jump from 0 to 32 lay 0.9 MHz low (steps of 1.44 and 3.29 MHz around
# it, against 2.38 to 2.41 MHz, commit 9864ea5). The regulator's time constant is 0.9 to 5.3 ns over the corners,
# so the wait is about six of them at tt.
JUMP_SETTLE = 10e-9


def staircases(codes, estimates, folder, corner, check, log, unit=1):
    """The fine staircases at the check's fine step and method, with the periods a code that its edge noise
    asks for. Each code's own edge noise is read too; where a trap staircase holds a code above the noise
    ceiling, the staircases run again at the check's reference step, and the rejected runs stay in the cost."""

    def run(check):
        periods = measure.periods_for_noise(check["noise"], FINE_PERIODS, dcosweep.NOISE_LIMIT)
        log(f"fine staircases: {check['fine_method']} at {check['fine_step'] * 1e12:g} ps, {periods} periods a code"
            f" for {check['noise'] * 1e15:.1f} fs of edge noise")
        place = folder / f"fine_{check['fine_method']}_{check['fine_step'] * 1e15:.0f}fs"
        fine = dcosweep.sweep(codes, place, corner, periods=periods, settle=1.5, margin=0.97, check=check,
                              estimates=estimates, pooled=True, fine=True, spare=1, unit=unit, limit=STAIRCASE_LIMIT,
                              start_lead=STAIRCASE_START, jump_settle=JUMP_SETTLE)
        worst = int(np.argmax(fine["noises"]))
        log(f"edge noise over the {len(codes)} codes: median {np.median(fine['noises']) * 1e15:.1f} fs, largest"
            f" {fine['noises'][worst] * 1e15:.1f} fs at {codes[worst]}")
        return fine, fine["noises"][worst]

    fine, worst = run(check)
    reference = check["reference"]
    if check["fine_step"] != reference["fine_step"] and worst > dcosweep.NOISE_CEILING:
        log(f"  over {dcosweep.NOISE_CEILING * 1e15:.0f} fs, so the staircases run again with {reference['fine_method']}"
            f" at {reference['fine_step'] * 1e12:g} ps")
        rejected = [dict(entry, name=f"{entry['name']} (rejected)") for entry in fine["runs"]]
        fine, _ = run(dict(check, **reference))
        fine["runs"] = rejected + fine["runs"]
    return fine


def band_staircase(fine, index, length):
    """One band's codes from the staircases, its fine 0 read again halfway and at the end: the drift line of
    those three readings is taken out of every code. Returns the codes' frequencies, the drift in Hz a second,
    and the first reading's departure from the line."""
    span = slice(index * length, (index + 1) * length)
    measured, times = fine["frequencies"][span], fine["times"][span]
    if len({run for run, _ in times}) != 1:
        raise ValueError(f"staircase {index} was split between runs, so its drift cannot be read")
    times = np.array([when for _, when in times])
    repeats = [0, FINES // 2, length - 1]
    slope, departure = measure.linear_drift(times[repeats], measured[repeats])
    kept = [position for position in range(length) if position not in repeats[1:]]
    return measured[kept] - slope * (times[kept] - times[0]), slope, departure


def report_staircase(band, values, slope, departure, log):
    """Logs a band's fine codes and steps, and fails where its first code had not settled."""
    log()
    log(f"band {band}")
    log("fine  GHz        step MHz")
    for code, value in enumerate(values):
        step = f"{(value - values[code - 1]) / 1e6:9.3f}" if code else ""
        log(f"{code:4d}  {value / 1e9:.6f}  {step}")
    log(f"fine 0 read again halfway and at the end: drift {slope / values[0] * 1e-9 * 1e6:+.3f} ppm a ns, taken"
        f" out of every code; the first reading departs {departure:+.4%} from that line")
    if abs(departure) > AGREEMENT:
        raise ValueError(f"band {band} fine 0 departs {departure:+.4%} from the drift line of its repeats,"
                         " so the first code had not settled")


def measure_ring(folder, corner, name, log):
    started = time.time()
    values = spice.corner_values(corner)
    log(f"corner {name}: " + ", ".join(f"{key} {value}" for key, value in values.items()))
    log(f"oscillator version {version()}")

    # time step
    check = dcosweep.converge(CHECK_BAND, folder / "check", corner)
    log(f"time step {check['step'] * 1e12:g} ps (trap) for the band ends and {check['fine_step'] * 1e12:g} ps "
        f"({check['fine_method']}) for the fine staircases, from fine codes {dcosweep.CHECK_FINES} in band {CHECK_BAND}"
        f" ({', '.join(f'{value / 1e9:.4f}' for value in check['frequencies'])} GHz): agreement"
        + ",".join(f" {name} {value:.3%} (within {dcosweep.TOLERANCE[name]:.0%})"
                   for name, value in check["agreement"].items())
        + ", edge noise " + ", ".join(f"{name} {value * 1e15:.1f} fs" for name, value in check["noises"].items())
        + f" (the reference within {dcosweep.NOISE_CEILING * 1e15:.0f} fs, a coarser step for the staircases within"
        f" {dcosweep.NOISE_LIMIT * 1e15:.0f} fs)")
    for failure in check["failures"]:
        log(f"  rejected: {failure}")
    runs = list(check["runs"])
    figures = {}

    # band ends
    low_guess, high_guess = check["f_step"] * END_RATIOS[0], check["f_step"] * END_RATIOS[1]
    codes = [(band, fine) for band in range(BANDS) for fine in (0, FINES - 1)]
    positions = [(band + FINE_SPAN * fine / (FINES - 1)) / (BANDS - 1 + FINE_SPAN) for band, fine in codes]
    ends = dcosweep.sweep(codes, folder / "bands", corner, periods=6, settle=1.5, margin=0.85, check=check,
                          pooled=True, spare=1,
                          estimates=between(low_guess, high_guess, positions))
    runs += ends["runs"]
    table = dict(zip(codes, ends["frequencies"]))
    log()
    log("band  fine 0 GHz  fine 63 GHz  fine range %")
    ranges = {}
    for band in range(BANDS):
        bottom, top = table[(band, 0)], table[(band, FINES - 1)]
        ranges[band] = (min(bottom, top), max(bottom, top))
        log(f"{band:4d}  {bottom / 1e9:10.4f}  {top / 1e9:11.4f}  {(top / bottom - 1) * 100:12.2f}")

    # bands for the targets
    chosen = {}
    for target in TARGETS:
        holders = [band for band, (low, high) in ranges.items() if low <= target <= high]
        if holders:
            band = min(holders, key=lambda band: abs(target - sum(ranges[band]) / 2))
            log(f"{target / 1e9:.1f} GHz is held by bands {holders}, band {band} is nearest to mid-range")
        else:
            band = min(ranges, key=lambda band: max(ranges[band][0] - target, target - ranges[band][1]))
            log(f"{target / 1e9:.1f} GHz is held by no band, band {band} is nearest and stands in for it")
        chosen[target] = band

    # fine staircases
    # Each band's staircase reads its first code again halfway and at its end. The bias's filter relaxes over
    # microseconds after power-up, which drifts the staircase slowly and evenly, so the two repeats give the
    # drift, which is taken out of every code, and the first reading must lie on that line if it had settled.
    bands = sorted(set(chosen.values()))
    order = [*range(FINES // 2), 0, *range(FINES // 2, FINES), 0]
    codes = [(band, fine) for band in bands for fine in order]
    estimates = []
    for band in bands:
        curve = between(table[(band, 0)], table[(band, FINES - 1)], np.arange(FINES) / (FINES - 1))
        estimates += [curve[fine] for fine in order]
    # sixteen edge sets of the ring nodes over 6 periods hold the edge-noise bar of 16 rising output edges at
    # 20 fs, and more periods make up for more noise
    fine = staircases(codes, estimates, folder, corner, check, log, unit=len(order))
    runs += fine["runs"]
    ratios, lsbs = {}, {}
    for index, band in enumerate(bands):
        values, slope, departure = band_staircase(fine, index, len(order))
        report_staircase(band, values, slope, departure, log)
        for code in (0, FINES - 1):
            log(f"fine {code} against the band ends: {values[code] / table[(band, code)] - 1:+.4%}")
        ratios[band] = measure.fine_ratio(values)
        steps = measure.fine_steps(values)
        lsbs[band] = float(np.mean(steps))
        log(f"fine steps {steps.min() / 1e6:.3f} to {steps.max() / 1e6:.3f} MHz, mean {lsbs[band] / 1e6:.3f} MHz,"
            f" ratio {ratios[band]:.4f}")

    # supply sensitivity at the lock code's band (finding R9 of the plan's review)
    code = (chosen[SUPPLY_TARGET], FINES // 2)
    supply = dcosweep.supply_sensitivity(code, folder / "supply", corner, check)
    runs += supply["runs"]
    figures["supply_pct_10mv"] = supply["pct_per_10mv"]
    log()
    log(f"supply sensitivity at {code}: {supply['frequencies'][0] / 1e9:.5f} GHz at the corner's supply and"
        f" {supply['frequencies'][1] / 1e9:.5f} GHz 10 mV below it, {supply['pct_per_10mv']:.3f}% per 10 mV"
        " (two separate power-ups)")

    # figures
    low_band = [value for (band, _), value in table.items() if band == 0]
    high_band = [value for (band, _), value in table.items() if band == BANDS - 1]
    figures["f_low_ghz"] = min(low_band) / 1e9
    figures["f_high_ghz"] = max(high_band) / 1e9
    overlaps = []
    for band in range(BANDS - 1):
        pair = [ranges[band], ranges[band + 1]]
        if all(high >= REACH[0] and low <= REACH[1] for low, high in pair):
            shared = min(high for _, high in pair) - max(low for low, _ in pair)
            wider = max(high - low for low, high in pair)
            overlaps.append((shared / wider * 100, band))
    if not overlaps:
        raise ValueError("no two adjacent bands reach into 3.0 to 4.5 GHz")
    figures["overlap_pct"], band = min(overlaps)
    log()
    log(f"smallest overlap between bands {band} and {band + 1}")
    figures["fine_ratio"] = max(ratios.values())
    for target, name in LSB_FIGURES.items():
        figures[name] = lsbs[chosen[target]] / 1e6

    # cost
    log()
    log("run                          codes  CPU s  time points  device-steps")
    for run in runs:
        log(f"{run['name']:28s} {run['codes']:5d} {run['cpu_s']:6.0f} {run['points']:12d} {run['device_steps']:13.3g}")
    log(f"{ends['devices']} BSIM-CMG devices, {sum(run['cpu_s'] for run in runs) / 60:.1f} CPU minutes,"
        f" {(time.time() - started) / 60:.1f} minutes of wall time")
    for key in FIGURES:
        log(f"{key} = {figures[key]:.6g}")
    return figures


if __name__ == "__main__":
    sys.exit(main())
