#!/usr/bin/env python3
import argparse
import concurrent.futures
import datetime
import json
import math
import re
import subprocess
import sys
import time
import tomllib
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from menhir import dcosweep, measure, spice  # noqa: E402
import ring  # noqa: E402

TARGET_HZ = 5.0e9
RATIO = 20
CORNERS = ("tt", "ss_hot", "ff_cold")
RESULTS = ROOT / "build" / "ratio20"
TABLE = ROOT / "doc" / "ratio20.md"
# two ngspice side by side at most, one for each corner's process
JOBS = 2
CPU_LINE = re.compile(r"^([0-9.]+) CPU minutes, ([0-9.]+) minutes of wall time$", re.M)


def limits():
    """The specification's fine-step ratio and band overlap limits, from the locked limits."""
    rows = {row["name"]: row for row in tomllib.loads(spice.LIMITS.read_text()).get("spec", [])}
    try:
        return {"fine_ratio": float(rows["fine_step_ratio"]["max"]), "overlap_pct": float(rows["band_overlap"]["min"])}
    except KeyError as missing:
        raise ValueError(f"the limits hold no {missing} for the fine-step ratio or the band overlap") from None


def checked_ranges(ranges):
    """Band ranges as {band: (low, high)} in Hz, each finite and rising, for consecutive bands from 0."""
    if not ranges:
        raise ValueError("no band ranges")
    checked = {}
    for band, pair in ranges.items():
        try:
            low, high = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise ValueError(f"band {band!r} range {pair!r} is not two frequencies") from None
        if not (math.isfinite(low) and math.isfinite(high) and 0 < low < high):
            raise ValueError(f"band {band!r} range {low:g} to {high:g} Hz does not rise")
        checked[int(band)] = (low, high)
    if sorted(checked) != list(range(len(checked))):
        raise ValueError(f"bands {sorted(checked)} are not consecutive from 0")
    return checked


def holders(ranges, target):
    """Bands whose fine range holds the target."""
    return sorted(band for band, (low, high) in checked_ranges(ranges).items() if low <= target <= high)


def chosen_band(ranges, target):
    """The band that holds the target nearest the middle of its range, as the ring bench chooses it."""
    ranges = checked_ranges(ranges)
    found = holders(ranges, target)
    if not found:
        raise ValueError(f"no band holds {target / 1e9:g} GHz")
    return min(found, key=lambda band: (abs(target - sum(ranges[band]) / 2), band))


def overlaps(ranges, target):
    """Overlap in percent of the wider band of every adjacent pair in which a band holds the target, as
    (percent, lower band), smallest first."""
    ranges = checked_ranges(ranges)
    near = set(holders(ranges, target))
    if not near:
        raise ValueError(f"no band holds {target / 1e9:g} GHz")
    found = []
    for band in sorted(ranges)[:-1]:
        if band in near or band + 1 in near:
            pair = [ranges[band], ranges[band + 1]]
            shared = min(high for _, high in pair) - max(low for low, _ in pair)
            wider = max(high - low for low, high in pair)
            found.append((shared / wider * 100, band))
    return sorted(found)


def fine_figures(values):
    """Smallest and largest fine step, their ratio and the mean step (the fine LSB), in Hz."""
    steps = measure.fine_steps(values)
    return {"step_min_hz": float(steps.min()), "step_max_hz": float(steps.max()),
            "ratio": measure.fine_ratio(values), "lsb_hz": float(np.mean(steps))}


# what the runs read: the dco's netlists, these two benches and the sweep and measurement code
SOURCES = [f"spice/{cell}.sp" for cell in [*dcosweep.CELLS, "dco"]] + ["benches/ring.py", "benches/ratio20.py",
                                                                      "menhir/dcosweep.py", "menhir/measure.py",
                                                                      "menhir/spice.py", "menhir/mismatch.py"]


def commit():
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", *SOURCES],
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (no git)"
    return head + " with uncommitted changes" * bool(dirty)


def measure_corner(corner):
    """Band ends, the bands that hold 5.0 GHz and their fine staircases at one corner, at the ring bench's own
    steps. Writes ratio20.log and result.json under build/ratio20/CORNER."""
    started, version = time.time(), commit()
    folder = RESULTS / corner
    folder.mkdir(parents=True, exist_ok=True)
    log = ring.Log(folder / "ratio20.log")
    runs = []
    try:
        log(f"corner {corner}: " + ", ".join(f"{key} {value}" for key, value in spice.corner_values(corner).items()))
        log(f"commit {version}, started {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC")

        # time step
        check = dcosweep.converge(ring.CHECK_BAND, folder / "check", corner)
        runs += check["runs"]
        log(f"time step {check['step'] * 1e12:g} ps (trap) for the band ends and {check['fine_step'] * 1e12:g} ps"
            f" ({check['fine_method']}) for the fine staircases, from fine codes {dcosweep.CHECK_FINES} in band"
            f" {ring.CHECK_BAND}, as in the ring bench")
        for failure in check["failures"]:
            log(f"  rejected: {failure}")

        # band ends
        low_guess, high_guess = check["f_step"] * ring.END_RATIOS[0], check["f_step"] * ring.END_RATIOS[1]
        top = ring.FINES - 1
        codes = [(band, fine) for band in range(ring.BANDS) for fine in (0, top)]
        positions = [(band + ring.FINE_SPAN * fine / top) / (ring.BANDS - 1 + ring.FINE_SPAN) for band, fine in codes]
        ends = dcosweep.sweep(codes, folder / "bands", corner, periods=6, settle=1.5, margin=0.85, check=check,
                              pooled=True, spare=1, estimates=ring.between(low_guess, high_guess, positions))
        runs += ends["runs"]
        table = dict(zip(codes, (float(value) for value in ends["frequencies"])))
        ranges = {band: tuple(sorted((table[(band, 0)], table[(band, top)]))) for band in range(ring.BANDS)}
        log()
        log("band  fine 0 GHz  fine 63 GHz  fine range %")
        for band, (low, high) in ranges.items():
            log(f"{band:4d}  {low / 1e9:10.4f}  {high / 1e9:11.4f}  {(high / low - 1) * 100:12.2f}")

        # bands that hold the target
        bands = holders(ranges, TARGET_HZ)
        band = chosen_band(ranges, TARGET_HZ)
        pairs = overlaps(ranges, TARGET_HZ)
        log(f"{TARGET_HZ / 1e9:.1f} GHz is held by bands {bands}, band {band} is nearest to mid-range")
        log("overlap of the adjacent bands around it: "
            + ", ".join(f"{low} and {low + 1} {value:.1f}%" for value, low in sorted(pairs, key=lambda pair: pair[1])))

        # fine staircases
        # Each band runs from its own power-up. The sweep waits its lead only after a jump of more than one band,
        # and at ss_hot band 28's first code, read 1.5 periods after band 27's last, lay 0.031% off its drift line.
        order = [*range(ring.FINES // 2), 0, *range(ring.FINES // 2, ring.FINES), 0]
        staircases, methods = {}, set()
        for held in bands:
            curve = ring.between(table[(held, 0)], table[(held, top)], np.arange(ring.FINES) / top)
            fine = ring.staircases([(held, code) for code in order], [curve[code] for code in order],
                                   folder / f"band{held:02d}", corner, check, log)
            runs += [dict(entry, name=f"band {held} {entry['name']}") for entry in fine["runs"]]
            methods.add((fine["step"], fine["method"]))
            values, slope, departure = ring.band_staircase(fine, 0, len(order))
            ring.report_staircase(held, values, slope, departure, log)
            figures = fine_figures(values)
            log(f"fine steps {figures['step_min_hz'] / 1e6:.3f} to {figures['step_max_hz'] / 1e6:.3f} MHz, mean"
                f" {figures['lsb_hz'] / 1e6:.3f} MHz, ratio {figures['ratio']:.4f}")
            staircases[held] = figures | {"low_hz": float(values[0]), "high_hz": float(values[-1])}

        # cost
        log()
        log("run                          codes  CPU s  time points  device-steps")
        for run in runs:
            log(f"{run['name']:28s} {run['codes']:5d} {run['cpu_s']:6.0f} {run['points']:12d}"
                f" {run['device_steps']:13.3g}")
        cpu = sum(run["cpu_s"] for run in runs)
        log(f"{cpu / 60:.1f} CPU minutes, {(time.time() - started) / 60:.1f} minutes of wall time")
        low, high = ranges[band]
        result = {"corner": corner, "commit": version, "date": datetime.date.today().isoformat(),
                  "step_s": check["step"], "fine_steps": sorted(methods),
                  "holders": bands, "band": band, "range_hz": [low, high],
                  "fine_code": measure.code_fraction(low, high, TARGET_HZ) * top,
                  "overlaps": [[value, low_band] for value, low_band in pairs],
                  "top_hz": max(table[(ring.BANDS - 1, 0)], table[(ring.BANDS - 1, top)]),
                  "staircases": {str(held): figures for held, figures in staircases.items()}}
    except Exception:
        log(traceback.format_exc())
        log(f"ratio 20 run at {corner} failed")
        result = {"corner": corner, "commit": version, "date": datetime.date.today().isoformat(),
                  "error": traceback.format_exc().strip().splitlines()[-1].replace(f"{ROOT}/", "")}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


def logged_cpu(corner):
    """CPU and wall minutes from the last cost line of the corner's own log."""
    path = RESULTS / corner / "ratio20.log"
    if not path.is_file():
        raise ValueError(f"{path}: no log")
    found = CPU_LINE.findall(path.read_text(errors="replace"))
    if not found:
        raise ValueError(f"{path}: no line of CPU minutes")
    return tuple(float(value) for value in found[-1])


def number(value, digits):
    return f"{value:.{digits}f}"


def write_table(results):
    """doc/ratio20.md from the corners' results; a corner that failed stands in it with its error."""
    bound = limits()
    results = sorted(results, key=lambda result: CORNERS.index(result["corner"]))
    passed = [result for result in results if "error" not in result]
    commits = sorted({result["commit"] for result in results})
    dates = sorted({result["date"] for result in results})
    worst_ratio = max((max(item["ratio"] for item in result["staircases"].values()) for result in passed),
                      default=None)
    least_overlap = min((result["overlaps"][0][0] for result in passed), default=None)
    lines = ["# Ratio 20 on the ring",
             "",
             f"Generated by `python3 benches/ratio20.py` (`make ratio20`) on commit {', '.join(commits)}, run on"
             f" {', '.join(dates)}, from the results and logs under `build/ratio20/`; schematic.",
             "",
             f"At ratio 20 the loop runs the DCO at {TARGET_HZ / 1e9:.1f} GHz from the 250 MHz reference, with no"
             " change to the circuit. The ring is measured at each corner as the ring bench measures it: one step"
             f" check in band {ring.CHECK_BAND} sets the time steps, the ends of all 32 bands at fine codes 0 and 63"
             f" give the bands that hold {TARGET_HZ / 1e9:.1f} GHz, and every band that holds it runs all 64 fine"
             " codes as one staircase, with fine 0 read again halfway and at the end and the drift of those repeats"
             " taken out. The fine LSB is the mean step of the band whose range holds the target nearest its middle,"
             " and the fine-step ratio is the largest over the smallest of the 63 steps, the worst of the bands that"
             " hold the target. The overlap is that of every pair of adjacent bands of which one holds the target,"
             " as a share of the wider band's range.",
             "",
             "## Coverage",
             "",
             "| corner | bands holding 5.0 GHz | chosen band | its range (GHz) | fine code of 5.0 GHz |"
             " smallest overlap around 5.0 GHz (%) | between bands | top band's reach (GHz) |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        if "error" in result:
            lines.append(f"| {result['corner']} | failed: {result['error']} | | | | | | |")
            continue
        low, high = result["range_hz"]
        value, band = result["overlaps"][0]
        lines.append(f"| {result['corner']} | {', '.join(map(str, result['holders']))} | {result['band']} |"
                     f" {low / 1e9:.4f} to {high / 1e9:.4f} | {result['fine_code']:.1f} | {value:.1f} |"
                     f" {band} and {band + 1} | {result['top_hz'] / 1e9:.3f} |")
    lines += ["",
              "## Fine steps",
              "",
              "| corner | band | fine 0 (GHz) | fine 63 (GHz) | smallest step (MHz) | largest step (MHz) | ratio |"
              " fine LSB (MHz) |",
              "|---|---|---|---|---|---|---|---|"]
    for result in passed:
        for band, item in sorted(result["staircases"].items(), key=lambda entry: int(entry[0])):
            chosen = " (chosen)" if int(band) == result["band"] else ""
            lines.append(f"| {result['corner']} | {band}{chosen} | {item['low_hz'] / 1e9:.4f} |"
                         f" {item['high_hz'] / 1e9:.4f} | {item['step_min_hz'] / 1e6:.3f} |"
                         f" {item['step_max_hz'] / 1e6:.3f} | {item['ratio']:.3f} | {item['lsb_hz'] / 1e6:.3f} |")
    lines.append("")
    if passed:
        lsbs = {result["corner"]: result["staircases"][str(result["band"])]["lsb_hz"] / 1e6 for result in passed}
        lines.append(f"The worst fine-step ratio is {worst_ratio:.3f} against the specification's"
                     f" {bound['fine_ratio']:g}, and the smallest overlap around {TARGET_HZ / 1e9:.1f} GHz is"
                     f" {least_overlap:.1f}% against its {bound['overlap_pct']:g}%. The fine LSB at"
                     f" {TARGET_HZ / 1e9:.1f} GHz is "
                     + ", ".join(f"{value:.3f} MHz at {corner}" for corner, value in lsbs.items())
                     + f", which spreads {max(lsbs.values()) / min(lsbs.values()):.3f} times over the corners.")
    missing = [corner for corner in CORNERS if corner not in {result["corner"] for result in passed}]
    if missing:
        lines.append(f"No figure stands for {', '.join(missing)}, whose run failed or was not made.")
    lines += ["",
              "## Runs",
              "",
              "| corner | commit | date | band-end step (ps, trap) | staircase step (ps) | CPU minutes |"
              " wall minutes |",
              "|---|---|---|---|---|---|---|"]
    for result in results:
        if "error" in result:
            lines.append(f"| {result['corner']} | {result['commit']} | {result['date']} | | | failed | |")
            continue
        cpu, wall = logged_cpu(result["corner"])
        fine = ", ".join(f"{step * 1e12:g} ({method})" for step, method in result["fine_steps"])
        lines.append(f"| {result['corner']} | {result['commit']} | {result['date']} | {result['step_s'] * 1e12:g} |"
                     f" {fine} | {cpu:.1f} | {wall:.1f} |")
    lines += ["",
              "Each corner ran in its own process with one ngspice at a time, two corners side by side. The CPU"
              " minutes are those of the corner's ngspice runs as its log `build/ratio20/CORNER/ratio20.log` gives"
              " them."]
    TABLE.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=f"the ring at {TARGET_HZ / 1e9:g} GHz (ratio {RATIO}): coverage,"
                                                 " overlap, fine-step ratio and fine LSB")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner (repeatable); all three by"
                        " default")
    parser.add_argument("--jobs", type=int, default=JOBS, choices=(1, 2), help="corners run side by side")
    parser.add_argument("--table", action="store_true", help=f"write {TABLE.relative_to(ROOT)} from the saved"
                        " results only")
    arguments = parser.parse_args()
    corners = arguments.corner or list(CORNERS)
    if arguments.table:
        saved = [RESULTS / corner / "result.json" for corner in CORNERS]
        missing = [str(path.relative_to(ROOT)) for path in saved if not path.is_file()]
        if missing:
            raise SystemExit(f"no saved result: {', '.join(missing)}")
        results = [json.loads(path.read_text()) for path in saved]
    else:
        with concurrent.futures.ProcessPoolExecutor(arguments.jobs) as pool:
            results = list(pool.map(measure_corner, corners))
        others = [RESULTS / corner / "result.json" for corner in CORNERS if corner not in corners]
        results += [json.loads(path.read_text()) for path in others if path.is_file()]
    write_table(results)
    print(f"{TABLE.relative_to(ROOT)} written from {', '.join(result['corner'] for result in results)}")
    failed = [result["corner"] for result in results if "error" in result]
    if failed:
        print(f"failed at {', '.join(failed)}", file=sys.stderr)
    return 1 if failed or len(results) < len(CORNERS) else 0


if __name__ == "__main__":
    sys.exit(main())
