#!/usr/bin/env python3
import argparse
import contextlib
import datetime
import math
import re
import subprocess
import sys
import time
import traceback
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from menhir import dcosweep, measure, spice  # noqa: E402
import ring  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
SIZING_CORNER, SIZING_TARGET = "tt", 4.0e9
BANDS, FINES = ring.BANDS, ring.FINES
PRODUCT = ROOT / "spice" / "fine_bank.sp"
STUDY = {"nmos": ROOT / "study" / "fine_bank_nmos.sp", "pmos": ROOT / "study" / "fine_bank_pmos.sp"}
BANK_NAMES = {"pairs": "complementary pairs", "nmos": "nmos alone", "pmos": "pmos alone"}
# first guess of each single-type bank: the product's unit of that type times 2.5
GUESS = {"nmos": 10, "pmos": 15}
RANGE_TOLERANCE = 0.05
SIZING_ROUNDS = 3
SEARCH_ROUNDS = 4
STALL_RETRIES = 2
FALLBACK_BANDS = range(4, 25)

# band-end dwells are set from the product's band ends; a single-type bank may run faster, so they are lowered
ESTIMATE_MARGIN = 0.9

FIN = re.compile(r"\bnfin=(\d+)\b")


def fins(text):
    """nfin of each device line of a bank, in bit order, which must be binary weights of one unit."""
    if not isinstance(text, str):
        raise ValueError("bank text missing")
    values = []
    for line in text.splitlines():
        if line[:1].lower() != "n":
            continue
        found = FIN.findall(line.split(" $ ")[0])
        if len(found) != 1:
            raise ValueError(f"device line without one integer nfin: {line!r}")
        values.append(int(found[0]))
    if len(values) != dcosweep.FINE_BITS:
        raise ValueError(f"{len(values)} devices, one a fine bit ({dcosweep.FINE_BITS}) expected")
    if values[0] < 1 or any(value != values[0] << bit for bit, value in enumerate(values)):
        raise ValueError(f"fins {values} are not binary weights of one unit")
    return values


def with_unit(text, unit):
    """The bank with unit * 2**bit fins on the device of each bit."""
    if isinstance(unit, bool) or not isinstance(unit, int) or unit < 1:
        raise ValueError(f"unit {unit!r} is not a positive whole number of fins")
    fins(text)
    lines, bit = [], 0
    for line in text.splitlines(keepends=True):
        if line[:1].lower() == "n":
            device, mark, comment = line.partition(" $ ")
            line = FIN.sub(f"nfin={unit << bit}", device) + mark + comment
            bit += 1
        lines.append(line)
    return "".join(lines)


def scaled_unit(unit, measured, target):
    """Whole fins a unit that move a bank's fine range from measured to target, taking the range as linear in the
    fins. The unit stays whole so that the bits keep exact binary weights."""
    for name, value in (("unit", unit), ("measured range", measured), ("target range", target)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} {value!r} is not a finite positive number")
    return max(1, round(unit * target / measured))


def substitute(deck, product, study):
    """The deck with the product's fine bank replaced by a study bank, or unchanged for None."""
    count = deck.count(product)
    if count != 1:
        raise ValueError(f"the product fine bank appears {count} times in the deck, once expected")
    return deck if study is None else deck.replace(product, study)


def bands_to_run(ranges, targets):
    """Bands still to run so that, for every target, the bands that hold it are known: a measured band below it
    and one above it with every band between measured. Where no band lies beyond a target yet, two more bands
    on that side are asked for. ranges maps band to (lowest, highest) frequency."""
    if not ranges:
        raise ValueError("no band measured")
    wanted = set()
    for target in targets:
        below = [band for band, (low, high) in ranges.items() if high < target]
        above = [band for band, (low, high) in ranges.items() if low > target]
        start = max(below) if below else min(ranges) - 3
        stop = min(above) if above else max(ranges) + 3
        wanted |= set(range(start + 1, stop))
    return sorted(band for band in wanted if 0 <= band < BANDS and band not in ranges)


def chosen_band(ranges, target):
    """The band whose range holds the target nearest its middle, or the nearest band where none holds it."""
    holders = [band for band, (low, high) in ranges.items() if low <= target <= high]
    if holders:
        return min(holders, key=lambda band: abs(target - sum(ranges[band]) / 2)), holders
    return min(ranges, key=lambda band: max(ranges[band][0] - target, target - ranges[band][1])), []


@contextlib.contextmanager
def bank(study):
    """dcosweep builds its decks with the study bank in place of the product's fine bank."""
    original, product = dcosweep.deck, PRODUCT.read_text()

    def deck(*arguments, **options):
        return substitute(original(*arguments, **options), product, study)

    dcosweep.deck = deck
    try:
        yield
    finally:
        dcosweep.deck = original


def commit():
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "log", "-1", "--format=%h"], capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--", "spice", "study", "benches",
                                "menhir"], capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "an unknown commit (no git)"
    return head + " with uncommitted changes" * bool(dirty)


def product_table(corner):
    """Band ends of the product at the corner from the ring bench's last log there, or None."""
    path = ROOT / "build" / "ring" / corner / "ring.log"
    if not path.exists():
        return None
    text = path.read_text(errors="replace")
    start = text.find("band  fine 0 GHz")
    if start < 0:
        return None
    rows = re.findall(r"^\s*(\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+-?\d+\.\d+\s*$", text[start:].split("\n\n")[0], re.M)
    table = {int(band): (float(low) * 1e9, float(high) * 1e9) for band, low, high in rows}
    return table or None


def estimate(table, band, fine):
    nearest = min(table, key=lambda known: abs(known - band))
    value = ring.between(*table[nearest], [fine / (FINES - 1)])[0]
    # about 2% a band below the table's lowest band
    return value * ESTIMATE_MARGIN * 0.97 ** max(0, nearest - band)


def band_ends(bands, estimates, folder, corner, check, runs):
    codes = [(band, fine) for band in sorted(bands) for fine in (0, FINES - 1)]
    place = folder
    for attempt in range(STALL_RETRIES + 1):
        try:
            ends = dcosweep.sweep(codes, place, corner, periods=6, settle=1.5, margin=0.85, check=check, pooled=True,
                                  spare=1, estimates=[estimates(*code) for code in codes])
            break
        except spice.SimulationError:
            if attempt == STALL_RETRIES or not any(spice.stalled(run, "staircase") for run in place.glob("run*")):
                raise
            # the kit's models can stall at the check's step, so the band ends go again at half of it
            check = dict(check, step=check["step"] / 2)
            place = folder.with_name(f"{folder.name}_{check['step'] * 1e15:.0f}fs")
    runs += [dict(entry, name=f"{place.name}/{entry['name']}") for entry in ends["runs"]]
    found = dict(zip(codes, ends["frequencies"]))
    return {band: (found[(band, 0)], found[(band, FINES - 1)]) for band in sorted(bands)}


def spans(ends):
    return {band: (min(pair), max(pair)) for band, pair in ends.items()}


def search(targets, table, folder, corner, check, log, runs):
    """Band ends of the bands that hold each target, starting from the product's holders and one band beyond."""
    candidates = set()
    for target in targets:
        band, holders = chosen_band(spans(table), target)
        around = holders or [band]
        candidates |= {band for band in range(min(around) - 1, max(around) + 2) if 0 <= band < BANDS}
    ends = {}
    for number in range(SEARCH_ROUNDS):
        ends |= band_ends(candidates, lambda band, fine: estimate(table, band, fine), folder / f"bands_{number}",
                          corner, check, runs)
        candidates = bands_to_run(spans(ends), targets)
        if not candidates:
            break
    if candidates:
        log(f"band search stopped after {SEARCH_ROUNDS} rounds with bands {candidates} not run")
    log("band  fine 0 GHz  fine 63 GHz  fine range %")
    for band, (bottom, top) in sorted(ends.items()):
        log(f"{band:4d}  {bottom / 1e9:10.4f}  {top / 1e9:11.4f}  {(top / bottom - 1) * 100:12.2f}")
    return ends


def fallback_table(folder, corner, check, log, runs):
    """Band ends of bands 4 to 24 of the product, for a corner that the ring bench has not run."""
    def guess(band, fine):
        position = (band + ring.FINE_SPAN * fine / (FINES - 1)) / (BANDS - 1 + ring.FINE_SPAN)
        return ring.between(check["f_step"] / 2.5, check["f_step"] * 1.5, [position])[0]

    log(f"no ring bench log at {corner}, so the product's bands {FALLBACK_BANDS.start} to"
        f" {FALLBACK_BANDS.stop - 1} are run first")
    return band_ends(FALLBACK_BANDS, guess, folder / "product_bands", corner, check, runs)


def study_text(name, unit=None):
    text = STUDY[name].read_text()
    return text if unit is None else with_unit(text, unit)


def fine_range(ends, band):
    bottom, top = ends[band]
    if top <= bottom:
        raise ValueError(f"band {band}: fine 63 at {top / 1e9:.4f} GHz is not above fine 0 at {bottom / 1e9:.4f} GHz,"
                         " so a code bit of 1 does not raise the frequency")
    return top / bottom - 1


def staircases(bands, ends, folder, corner, check, log, runs):
    """All 64 fine codes of each band as ring.py runs them, with fine 0 read again halfway and at the end and
    the drift that the repeats give taken out of every code."""
    order = [*range(FINES // 2), 0, *range(FINES // 2, FINES), 0]
    codes = [(band, fine) for band in bands for fine in order]
    estimates = []
    for band in bands:
        curve = ring.between(*ends[band], np.arange(FINES) / (FINES - 1))
        estimates += [curve[fine] for fine in order]
    fine = ring.staircases(codes, estimates, folder, corner, check, log)
    runs += [dict(entry, name=f"fine/{entry['name']}") for entry in fine["runs"]]

    results = {}
    for index, band in enumerate(bands):
        values, slope, departure = ring.band_staircase(fine, index, len(order))
        steps = np.diff(values)
        log()
        log(f"band {band}")
        log("fine  GHz        step MHz")
        for code, value in enumerate(values):
            log(f"{code:4d}  {value / 1e9:.6f}  " + (f"{steps[code - 1] / 1e6:9.3f}" if code else ""))
        log(f"fine 0 read again halfway and at the end: drift {slope / values[0] * 1e-9 * 1e6:+.3f} ppm a ns;"
            f" the first reading departs {departure:+.4%} from that line")
        try:
            ratio = measure.fine_ratio(values)
            falling = []
        except ValueError as error:
            ratio, falling = None, [int(code) for code in np.flatnonzero(steps <= 0)]
            log(f"no ratio: {error}")
        log(f"fine steps {steps.min() / 1e6:.3f} to {steps.max() / 1e6:.3f} MHz, range"
            f" {(values[-1] / values[0] - 1) * 100:.2f}%, ratio " + (f"{ratio:.4f}" if ratio else "none"))
        results[band] = {"range": float(values[-1] / values[0] - 1), "smallest": float(steps.min()),
                         "largest": float(steps.max()), "ratio": ratio, "falling": falling,
                         "departure": departure, "settled": abs(departure) <= ring.AGREEMENT,
                         "method": fine["method"], "step": fine["step"]}
    return results


def measure_bank(name, study, table, folder, corner, check, log):
    runs = []
    log()
    log(f"{BANK_NAMES[name]}")
    with bank(study):
        ends = search(ring.TARGETS, table, folder, corner, check, log, runs)
        chosen = {}
        for target in ring.TARGETS:
            band, holders = chosen_band(spans(ends), target)
            chosen[target] = band
            log(f"{target / 1e9:.1f} GHz is held by bands {holders}, band {band} is nearest to mid-range" if holders
                else f"{target / 1e9:.1f} GHz is held by no band run, band {band} is nearest and stands in for it")
        bands = sorted(set(chosen.values()))
        for band in bands:
            fine_range(ends, band)
        results = staircases(bands, ends, folder, corner, check, log, runs)
    rows = [{"target": target, "bank": name, "band": band, **results[band]} for target, band in chosen.items()]
    return rows, runs


def cost(log, runs, started):
    log()
    log("run                          codes  CPU s  time points  device-steps")
    for run in runs:
        log(f"{run['name']:28s} {run['codes']:5d} {run['cpu_s']:6.0f} {run['points']:12d} {run['device_steps']:13.3g}")
    total = sum(run["cpu_s"] for run in runs)
    log(f"{total / 60:.1f} CPU minutes, {(time.time() - started) / 60:.1f} minutes of wall time")
    return total


def measure_corner(corner, banks=tuple(BANK_NAMES)):
    started = time.time()
    folder = ROOT / "build" / "technique" / corner
    folder.mkdir(parents=True, exist_ok=True)
    log = ring.Log(folder / ("technique.log" if set(banks) == set(BANK_NAMES) else f"technique_{'_'.join(banks)}.log"))
    runs = []
    try:
        log(f"corner {corner}; fins: " + ", ".join(f"{name} {fins(study_text(name))}" for name in STUDY))
        check = dcosweep.converge(ring.CHECK_BAND, folder / "check", corner)
        runs += [dict(entry, name=f"check/{entry['name']}") for entry in check["runs"]]
        log(f"time step {check['step'] * 1e12:g} ps (trap) for the band ends and {check['fine_step'] * 1e12:g} ps"
            f" ({check['fine_method']}) for the fine staircases, from the product in band {ring.CHECK_BAND}")
        table = product_table(corner) or fallback_table(folder, corner, check, log, runs)
        rows = []
        for name in banks:
            study = None if name == "pairs" else study_text(name)
            found, spent = measure_bank(name, study, table, folder / name, corner, check, log)
            rows += [dict(row, corner=corner) for row in found]
            runs += [dict(entry, name=f"{name}/{entry['name']}") for entry in spent]
        return {"corner": corner, "rows": rows, "cpu_s": cost(log, runs, started), "check": check}
    except Exception:
        log(traceback.format_exc())
        log(f"technique run at {corner} failed")
        return {"corner": corner, "error": traceback.format_exc().strip().splitlines()[-1].replace(f"{ROOT}/", ""),
                "cpu_s": sum(run["cpu_s"] for run in runs)}


def size_bank(name, target, wanted, table, folder, check):
    """Whole fins a unit of one single-type bank that give the product's fine range in the band that holds the
    sizing target, from a first guess, a linear scaling and a check of the scaled bank."""
    log = ring.Log(folder / f"{name}.log")
    runs, measured, unit = [], {}, GUESS[name]
    for attempt in range(SIZING_ROUNDS):
        with bank(study_text(name, unit)):
            ends = search([target], table, folder / f"{name}_{unit}fins", SIZING_CORNER, check, log, runs)
        band, _ = chosen_band(spans(ends), target)
        measured[unit] = fine_range(ends, band)
        log(f"{name} at {unit} fins a unit: band {band}, fine range {measured[unit]:.3%}")
        if attempt and abs(measured[unit] / wanted - 1) <= RANGE_TOLERANCE:
            break
        proposed = scaled_unit(unit, measured[unit], wanted)
        if proposed in measured:
            break
        unit = proposed
    best = min(measured, key=lambda unit: abs(measured[unit] / wanted - 1))
    log(f"{name}: {best} fins a unit, fine range {measured[best]:.3%} against {wanted:.3%}"
        f" ({measured[best] / wanted - 1:+.1%}), {sum(run['cpu_s'] for run in runs) / 60:.1f} CPU"
        " minutes")
    return name, best, measured, sum(run["cpu_s"] for run in runs)


def size():
    started = time.time()
    folder = ROOT / "build" / "technique" / SIZING_CORNER / "sizing"
    folder.mkdir(parents=True, exist_ok=True)
    log = ring.Log(folder / "sizing.log")
    runs = []
    check = dcosweep.converge(ring.CHECK_BAND, folder / "check", SIZING_CORNER)
    runs += check["runs"]
    table = product_table(SIZING_CORNER) or fallback_table(folder, SIZING_CORNER, check, log, runs)
    ends = search([SIZING_TARGET], table, folder / "pairs", SIZING_CORNER, check, log, runs)
    band, _ = chosen_band(spans(ends), SIZING_TARGET)
    wanted = fine_range(ends, band)
    log(f"product: band {band} holds {SIZING_TARGET / 1e9:.1f} GHz nearest mid-range, fine range {wanted:.3%}")
    sized = [size_bank(name, SIZING_TARGET, wanted, table, folder, check) for name in STUDY]
    spent = sum(run["cpu_s"] for run in runs) + sum(entry[3] for entry in sized)
    for name, unit, measured, _ in sized:
        log(f"{name}: {unit} fins a unit, " + ", ".join(f"{tried} fins {value:.3%}" for tried, value in measured.items()))
    log(f"sizing: {spent / 60:.1f} CPU minutes, {(time.time() - started) / 60:.1f} minutes of wall time")
    return 0


def number(value, digits):
    return "none" if value is None else f"{value:.{digits}f}"


def write_doc(results):
    rows = [row for result in results for row in result.get("rows", [])]
    spent = sum(result["cpu_s"] for result in results)
    units = {name: fins(study_text(name))[0] for name in STUDY}
    lines = ["# Fine-bank technique",
             "",
             f"Generated by `python3 benches/technique.py` on commit {commit()}, {datetime.date.today().isoformat()},"
             " schematic.",
             "",
             "The DCO's fine bank pairs an inversion-mode NMOS varactor on the code line with a PMOS varactor on"
             " its complement, 4 and 6 fins for the least significant bit and binary weights above it, so that their"
             " C-V slopes cancel over the ring swing. Two study banks of one varactor type each take its place in"
             f" the same DCO deck: nmos_slvt alone on the code line ({units['nmos']} fins for the least significant"
             f" bit) and pmos_slvt alone on its complement ({units['pmos']} fins), each with binary weights. Their"
             " fins were scaled from a first guess of 2.5 times the product's fins of that type until their fine"
             f" range in the band that holds {SIZING_TARGET / 1e9:.1f} GHz at {SIZING_CORNER} came within"
             f" {RANGE_TOLERANCE:.0%} of the product's, and the same fins are used at every corner. A code bit of 1"
             " lowers the capacitance of every bank, so every fine code raises the frequency.",
             "",
             "Each bank is measured the way the ring bench measures its fine staircases. Band ends at fine 0 and 63"
             " give each bank its own band for each target, the one whose range holds the target nearest its"
             " middle. All 64 fine codes of those bands then run as one staircase with fine 0 read again halfway"
             " and at the end, the drift of those repeats is taken out, and every code is read from the pooled"
             " edges of the eight ring nodes over 6 periods or more. The time step and integration method come"
             " from one step check of the product bank at each corner and serve all three banks.",
             ""]
    for result in results:
        if "error" in result:
            lines += [f"The run at {result['corner']} failed ({result['error']}), so it has no rows.", ""]
        else:
            methods = sorted({(row["method"], row["step"]) for row in result["rows"]})
            lines += [f"At {result['corner']} the staircases ran " + " and ".join(
                f"{method} at {step * 1e12:g} ps" for method, step in methods) + "."]
    lines += ["",
              "## Results",
              "",
              "| corner | target (GHz) | bank | band | fine range (%) | smallest step (MHz) | largest step (MHz) | ratio |",
              "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        ratio = number(row["ratio"], 3) if row["ratio"] else f"none, falls at step {row['falling'][0] + 1}"
        if not row["settled"]:
            ratio += f" (fine 0 departs {row['departure']:+.4%} from its drift line)"
        lines.append(f"| {row['corner']} | {row['target'] / 1e9:.1f} | {BANK_NAMES[row['bank']]} | {row['band']} |"
                     f" {row['range'] * 100:.2f} | {row['smallest'] / 1e6:.3f} | {row['largest'] / 1e6:.3f} |"
                     f" {ratio} |")
    lines.append("")

    for result in results:
        if "error" in result:
            continue
        worst = {}
        for name in BANK_NAMES:
            ratios = [row["ratio"] for row in result["rows"] if row["bank"] == name]
            worst[name] = None if None in ratios else max(ratios)
        words = [f"{number(worst[name], 3)} for {BANK_NAMES[name]}" for name in BANK_NAMES]
        lines.append(f"At {result['corner']} the largest ratio over the three bands is {words[0]}, against"
                     f" {words[1]} and {words[2]}.")
    reference = {row["bank"]: row["range"] for row in rows
                 if row["corner"] == SIZING_CORNER and row["target"] == SIZING_TARGET}
    if set(BANK_NAMES) <= set(reference):
        lines += ["", f"In the {SIZING_TARGET / 1e9:.1f} GHz band at {SIZING_CORNER} the fine range of the nmos bank"
                  f" is {reference['nmos'] / reference['pairs'] - 1:+.1%} and that of the pmos bank"
                  f" {reference['pmos'] / reference['pairs'] - 1:+.1%} from the product's."]
    lines += ["", f"The run took {spent / 60:.1f} CPU minutes of ngspice; each corner's log and runs are under"
              " `build/technique/`.", ""]
    (ROOT / "doc" / "technique.md").write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="fine-step ratio of the varactor-pair fine bank against banks of"
                                                 " one varactor type")
    parser.add_argument("--corner", choices=CORNERS, help="one corner; all three by default")
    parser.add_argument("--bank", choices=tuple(BANK_NAMES), help="one bank, logged only; no table")
    parser.add_argument("--size", action="store_true",
                        help=f"size the single-type banks at {SIZING_CORNER} and print their units; no table")
    arguments = parser.parse_args()
    if arguments.size:
        return size()

    corners = [arguments.corner] if arguments.corner else list(CORNERS)
    if arguments.bank:
        results = [measure_corner(corner, [arguments.bank]) for corner in corners]
        return 1 if any("error" in result for result in results) else 0
    results = [measure_corner(corner) for corner in corners]
    write_doc(results)
    print(f"doc/technique.md written from {', '.join(corners)}")
    return 1 if any("error" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
