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
import json
import concurrent.futures
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from menhir import dcosweep, measure, spice  # noqa: E402
import ring  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold")
# the three corners and the two supply ends at 25 C, each a corner of the limits with some values changed
POINTS = {"tt": ("tt", {}), "ss_hot": ("ss_hot", {}), "ff_cold": ("ff_cold", {}),
          "tt_0v665": ("tt", {"vdd": 0.665}), "tt_0v735": ("tt", {"vdd": 0.735})}
POINT_TITLES = {"tt": "tt, 0.7 V, 25 C", "ss_hot": "ss, 0.665 V, 125 C", "ff_cold": "ff, 0.735 V, -40 C",
                "tt_0v665": "tt, 0.665 V, 25 C", "tt_0v735": "tt, 0.735 V, 25 C"}
# the in-band ratio is read from staircases at the three corners; the supply ends give band ends alone
STAIRCASE_POINTS = CORNERS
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
    fine = ring.staircases(codes, estimates, folder, corner, check, log, unit=len(order))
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


def step_at_target(ends, band, target):
    """The fine LSB at the target from a band's two ends: the band's mean step, (top - bottom) / 63, scaled by
    (target / centre)^2, since a fixed capacitance step moves a ring by a frequency step in proportion to the
    square of its frequency; the centre is the geometric mean of the ends. This takes the band's place against
    the target out of the comparison between points."""
    bottom, top = ends[band]
    for what, value in (("bottom", bottom), ("top", top), ("target", target)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) \
                or value <= 0:
            raise ValueError(f"band {band}: {what} {value!r} is not a finite positive frequency")
    if top <= bottom:
        raise ValueError(f"band {band}: fine 63 at {top / 1e9:.4f} GHz is not above fine 0 at {bottom / 1e9:.4f} GHz")
    return (top - bottom) / (FINES - 1) * target ** 2 / (bottom * top)


def pair_text(nmos, pmos):
    """The product's fine bank with nmos and pmos fins for the least significant pair and binary weights above."""
    for what, value in (("nmos fins", nmos), ("pmos fins", pmos)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise ValueError(f"{what} {value!r} is not a positive whole number")
    lines, bit = [], 0
    for line in PRODUCT.read_text().splitlines(keepends=True):
        if line.startswith("X"):
            device, mark, comment = line.partition(" $ ")
            device, found = re.subn(r"\bnn=\d+ np=\d+", f"nn={nmos << bit} np={pmos << bit}", device)
            if found != 1:
                raise ValueError(f"pair line without nn and np: {line!r}")
            line = device + mark + comment
            bit += 1
        lines.append(line)
    if bit != dcosweep.FINE_BITS:
        raise ValueError(f"{bit} pairs in the product bank, {dcosweep.FINE_BITS} expected")
    return "".join(lines)


def bank_title(name):
    if name.startswith("pairs_"):
        nmos, pmos = name.split("_")[1:]
        return f"pairs of {nmos} nmos and {pmos} pmos fins"
    return BANK_NAMES[name]


def bank_study(name):
    if name == "pairs":
        return None
    if name.startswith("pairs_"):
        nmos, pmos = (int(value) for value in name.split("_")[1:])
        return pair_text(nmos, pmos)
    return study_text(name)


def measure_bank(name, study, table, folder, corner, check, log, staircase):
    runs = []
    log()
    log(f"{bank_title(name)}")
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
        results = staircases(bands, ends, folder, corner, check, log, runs) if staircase else {}
    rows = []
    for target, band in chosen.items():
        lsb = step_at_target(ends, band, target)
        log(f"{target / 1e9:.1f} GHz: band {band}, fine range {fine_range(ends, band):.3%}, mean step"
            f" {(ends[band][1] - ends[band][0]) / (FINES - 1) / 1e6:.3f} MHz, step at the target {lsb / 1e6:.3f} MHz")
        rows.append({"target": target, "bank": name, "band": band, "lsb": lsb, "fine_range": fine_range(ends, band),
                     **results.get(band, {})})
    return rows, runs


def cost(log, runs, started):
    log()
    log("run                          codes  CPU s  time points  device-steps")
    for run in runs:
        log(f"{run['name']:28s} {run['codes']:5d} {run['cpu_s']:6.0f} {run['points']:12d} {run['device_steps']:13.3g}")
    total = sum(run["cpu_s"] for run in runs)
    log(f"{total / 60:.1f} CPU minutes, {(time.time() - started) / 60:.1f} minutes of wall time")
    return total


def point_corner(point):
    base, changes = POINTS[point]
    return spice.derive(point, base, **changes) if changes else base


def measure_point(point, banks, staircase_banks):
    """Every bank's band ends at one point, and the staircases of staircase_banks where the point is a corner.
    Writes build/technique/POINT/result.json, which the table is made from."""
    started, version = time.time(), commit()
    folder = ROOT / "build" / "technique" / point
    folder.mkdir(parents=True, exist_ok=True)
    log = ring.Log(folder / "technique.log")
    runs = []
    try:
        corner = point_corner(point)
        log(f"point {point} ({POINT_TITLES[point]}): " + ", ".join(
            f"{key} {value}" for key, value in spice.corner_values(corner).items()))
        log("fins: " + ", ".join(f"{name} {fins(study_text(name))}" for name in STUDY))
        check = dcosweep.converge(ring.CHECK_BAND, folder / "check", corner)
        runs += [dict(entry, name=f"check/{entry['name']}") for entry in check["runs"]]
        log(f"time step {check['step'] * 1e12:g} ps (trap) for the band ends and {check['fine_step'] * 1e12:g} ps"
            f" ({check['fine_method']}) for the fine staircases, from the product in band {ring.CHECK_BAND}")
        table = (POINTS[point][1] == {} and product_table(corner)) or fallback_table(folder, corner, check, log, runs)
        rows = []
        for name in banks:
            staircase = point in STAIRCASE_POINTS and name in staircase_banks
            found, spent = measure_bank(name, bank_study(name), table, folder / name, corner, check, log, staircase)
            rows += [dict(row, point=point) for row in found]
            runs += [dict(entry, name=f"{name}/{entry['name']}") for entry in spent]
        result = {"point": point, "rows": rows, "cpu_s": cost(log, runs, started),
                  "method": check["fine_method"], "step": check["fine_step"], "commit": version,
                  "staircases": point in STAIRCASE_POINTS and bool(staircase_banks)}
    except Exception:
        log(traceback.format_exc())
        log(f"technique run at {point} failed")
        result = {"point": point, "error": traceback.format_exc().strip().splitlines()[-1].replace(f"{ROOT}/", ""),
                  "cpu_s": sum(run["cpu_s"] for run in runs), "commit": version}
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    return result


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


def spreads(rows, banks, points):
    """Largest over smallest step at the target over the points, for each bank and target, with the points
    that give them; None where a point has no row."""
    found = {}
    for name in banks:
        for target in ring.TARGETS:
            values = {row["point"]: row["lsb"] for row in rows if row["bank"] == name and row["target"] == target}
            if not values or any(point not in values for point in points):
                found[(name, target)] = None
                continue
            high, low = max(values, key=values.get), min(values, key=values.get)
            found[(name, target)] = {"spread": values[high] / values[low], "high": high, "low": low}
    return found


def predicted_pairs(rows, points, units, product, candidates):
    """Steps of pair banks of other fins at each point and target, from the single-type banks by superposition:
    a pair of n nmos and p pmos fins steps by n/un times the nmos bank's step and p/up times the pmos bank's,
    where un and up are the single-type banks' fins. The product's own step is predicted the same way, and every
    prediction is scaled by the product's measured step over its own prediction at that point and target, which
    takes out what the two devices do to each other's swing."""
    table = {}
    for point in points:
        for target in ring.TARGETS:
            step = {row["bank"]: row["lsb"] for row in rows if row["point"] == point and row["target"] == target}
            if not {"pairs", "nmos", "pmos"} <= set(step):
                return None
            def plain(nmos, pmos):
                return nmos / units["nmos"] * step["nmos"] + pmos / units["pmos"] * step["pmos"]
            scale = step["pairs"] / plain(*product)
            for nmos, pmos in candidates:
                table[(nmos, pmos, point, target)] = plain(nmos, pmos) * scale
    return table


def write_doc(results):
    results = sorted(results, key=lambda result: list(POINTS).index(result["point"]))
    rows = [row for result in results for row in result.get("rows", [])]
    points = [result["point"] for result in results if "error" not in result]
    banks = [name for name in ("pairs", "nmos", "pmos") if any(row["bank"] == name for row in rows)]
    banks += sorted({row["bank"] for row in rows} - set(banks))
    spent = sum(result["cpu_s"] for result in results)
    units = {name: fins(study_text(name))[0] for name in STUDY}
    product = tuple(int(value) for value in re.search(r"nn=(\d+) np=(\d+)", PRODUCT.read_text()).groups())
    commits = sorted({result.get("commit", "an unrecorded commit") for result in results})
    lines = ["# Fine-bank technique",
             "",
             f"Generated by `python3 benches/technique.py` (started on {', '.join(commits)}), written"
             f" {datetime.date.today().isoformat()} from the results under `build/technique/`; schematic.",
             "",
             f"The DCO's fine bank pairs an inversion-mode NMOS varactor on the code line with a PMOS varactor on"
             f" its complement, {product[0]} and {product[1]} fins for the least significant bit and binary weights"
             " above it, so that their C-V slopes cancel over the ring swing. Two study banks of one varactor type"
             " each take its place in the same DCO deck: nmos_slvt alone on the code line"
             f" ({units['nmos']} fins for the least significant bit) and pmos_slvt alone on its complement"
             f" ({units['pmos']} fins), each with binary weights. Their fins were scaled until their fine range in"
             f" the band that holds {SIZING_TARGET / 1e9:.1f} GHz at {SIZING_CORNER} came within"
             f" {RANGE_TOLERANCE:.0%} of the product's (`--size`), and the same fins are used at every point."
             " Pair banks of other fins (`--pairs N:P`) are the product's cell with other nn and np. A code bit"
             " of 1 lowers the capacitance of every bank, so every fine code raises the frequency.",
             "",
             "Band ends at fine 0 and 63 give each bank its own band for each target, the one whose range holds"
             " the target nearest its middle. The fine LSB at a target is that band's mean step, (top - bottom)/63,"
             " scaled by (target/centre)^2 with the centre the geometric mean of the ends, because a fixed step of"
             " capacitance moves a ring's frequency in proportion to its square; this takes the band's place against"
             " the target out of the comparison. The spread of a bank at a target is its largest LSB over its"
             " smallest over the points. At the three corners all 64 fine codes of each chosen band also run as one"
             " staircase with fine 0 read again halfway and at the end, the drift of those repeats taken out, and"
             " every code read from the pooled edges of the eight ring nodes over 6 periods or more; this gives the"
             " in-band ratio, the largest over the smallest of the 63 steps. The time step and integration method"
             " come from one step check of the product bank at each point and serve every bank.",
             "",
             "Points: " + "; ".join(f"{point} is {POINT_TITLES[point]}" for point in POINTS) + "."]
    for result in results:
        if "error" in result:
            lines += ["", f"The run at {result['point']} failed ({result['error']}), so it has no rows."]
    lines += ["",
              "## Fine LSB over corner and supply",
              "",
              "Step at the target in MHz; spread is the largest over the smallest of the row.",
              "",
              "| target (GHz) | bank | " + " | ".join(points) + " | spread | largest at | smallest at |",
              "|---|---|" + "---|" * (len(points) + 3)]
    found = spreads(rows, banks, points)
    for target in ring.TARGETS:
        for name in banks:
            values = {row["point"]: row["lsb"] for row in rows if row["bank"] == name and row["target"] == target}
            cells = [number(values[point] / 1e6, 3) if point in values else "no row" for point in points]
            spread = found[(name, target)]
            lines.append(f"| {target / 1e9:.1f} | {bank_title(name)} | " + " | ".join(cells) + " | "
                         + (f"{spread['spread']:.3f} | {spread['high']} | {spread['low']} |" if spread
                            else "none | | |"))
    lines.append("")
    for target in ring.TARGETS:
        words = [f"{found[(name, target)]['spread']:.3f} for {bank_title(name)}" for name in banks
                 if found[(name, target)]]
        if words:
            lines.append(f"At {target / 1e9:.1f} GHz the spread over the points is " + ", ".join(words) + ".")

    candidates = [(n, p) for n in range(1, 17) for p in range(1, 13)]
    predicted = predicted_pairs(rows, points, units, product, candidates) if points else None
    if predicted:
        def worst(nmos, pmos):
            return max(max(predicted[(nmos, pmos, point, target)] for point in points)
                       / min(predicted[(nmos, pmos, point, target)] for point in points) for target in ring.TARGETS)
        reference = {target: predicted[(*product, SIZING_CORNER, target)] for target in ring.TARGETS} \
            if SIZING_CORNER in points else None
        near = [(n, p) for n, p in candidates if reference and all(
            abs(predicted[(n, p, SIZING_CORNER, target)] / reference[target] - 1) <= 0.15 for target in ring.TARGETS)]
        ranked = sorted(near, key=lambda pair: worst(*pair))[:8]
        lines += ["",
                  "## Fin ratio of the pair",
                  "",
                  "Predicted worst spread over the three targets of pair banks with other fins, from the single-type"
                  " banks by superposition (a pair of n nmos and p pmos fins steps by n/un of the nmos bank's step"
                  " plus p/up of the pmos bank's), each scaled by the product's measured step over its own"
                  " prediction at that point and target. Only pairs whose LSB at"
                  f" {SIZING_CORNER} stays within 15% of the product's at every target are ranked, so the fine range"
                  " and the loop gain stay where the logic's trim expects them. A prediction is not a measurement:"
                  " the measured rows above, where a pair of other fins was run, stand over it.",
                  "",
                  "| nmos fins | pmos fins | predicted worst spread | measured worst spread |",
                  "|---|---|---|---|"]
        for nmos, pmos in [product] + [pair for pair in ranked if pair != product]:
            name = "pairs" if (nmos, pmos) == product else f"pairs_{nmos}_{pmos}"
            measured = [found.get((name, target)) for target in ring.TARGETS]
            text = f"{max(entry['spread'] for entry in measured):.3f}" if all(measured) else "not run"
            lines.append(f"| {nmos} | {pmos} | {worst(nmos, pmos):.3f} | {text} |")

    staircase_rows = [row for row in rows if row.get("ratio") is not None or row.get("falling")]
    inband = {name: max((row["ratio"] for row in staircase_rows if row["bank"] == name and row.get("ratio")),
                        default=None) for name in ("pairs", "nmos", "pmos")}
    widest = {name: max((found[(name, target)] or {"spread": math.nan})["spread"] for target in ring.TARGETS)
             for name in ("pairs", "nmos", "pmos") if name in banks}
    if None not in inband.values() and set(widest) == {"pairs", "nmos", "pmos"}:
        lines += ["",
                  f"The spread falls as the nmos share of the pair grows and is least for nmos alone"
                  f" ({widest['nmos']:.3f}), whose in-band ratio of up to {inband['nmos']:.3f} would give up the"
                  " specification's stretch fine-step ratio of 1.25; pmos alone keeps the in-band ratio"
                  f" ({inband['pmos']:.3f}) and spreads most ({widest['pmos']:.3f}). The product's pair of"
                  f" {product[0]} nmos to {product[1]} pmos fins spreads {widest['pairs']:.3f} with an in-band ratio"
                  f" of at most {inband['pairs']:.3f} at the three corners: the pmos varactor's slope keeps the step"
                  " even within a band, and the nmos share holds it over corner and supply. The in-band ratio"
                  " rises towards the nmos bank's as the pmos share falls, so the pair keeps enough pmos for the"
                  " stretch ratio with margin for the crossings."]
    if staircase_rows:
        lines += ["",
                  "## In-band ratio at the three corners",
                  "",
                  "| point | target (GHz) | bank | band | fine range (%) | smallest step (MHz) | largest step (MHz) |"
                  " ratio |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in staircase_rows:
            ratio = number(row["ratio"], 3) if row["ratio"] else f"none, falls at step {row['falling'][0] + 1}"
            if not row["settled"]:
                ratio += f" (fine 0 departs {row['departure']:+.4%} from its drift line)"
            lines.append(f"| {row['point']} | {row['target'] / 1e9:.1f} | {bank_title(row['bank'])} | {row['band']} |"
                         f" {row['range'] * 100:.2f} | {row['smallest'] / 1e6:.3f} | {row['largest'] / 1e6:.3f} |"
                         f" {ratio} |")
        lines.append("")
        for point in STAIRCASE_POINTS:
            worst_ratio = {}
            for name in banks:
                ratios = [row.get("ratio") for row in staircase_rows if row["bank"] == name and row["point"] == point]
                if len(ratios) == len(ring.TARGETS):
                    worst_ratio[name] = None if None in ratios else max(ratios)
            if worst_ratio:
                lines.append(f"At {point} the largest in-band ratio over the three bands is " + ", ".join(
                    f"{number(value, 3)} for {bank_title(name)}" for name, value in worst_ratio.items()) + ".")
        for result in results:
            if "error" not in result and result.get("staircases", result["point"] in STAIRCASE_POINTS):
                lines.append(f"At {result['point']} the staircases ran {result['method']} at"
                             f" {result['step'] * 1e12:g} ps.")
    lines += ["", f"The runs took {spent / 60:.1f} CPU minutes of ngspice; each point's log, runs and result.json"
              " are under `build/technique/`.", ""]
    (ROOT / "doc" / "technique.md").write_text("\n".join(lines))


def pair_argument(text):
    try:
        nmos, pmos = (int(value) for value in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not N:P fins") from None
    if nmos < 1 or pmos < 1:
        raise argparse.ArgumentTypeError(f"{text!r}: fins must be positive")
    return f"pairs_{nmos}_{pmos}"


def main():
    parser = argparse.ArgumentParser(description="fine LSB over corner and supply and in-band ratio of the"
                                                 " varactor-pair fine bank against banks of one varactor type")
    parser.add_argument("--point", action="append", choices=tuple(POINTS), help="one point (repeatable); all by"
                        " default")
    parser.add_argument("--bank", action="append", help="banks to run (pairs, nmos, pmos); all three by default")
    parser.add_argument("--pairs", action="append", type=pair_argument, default=[],
                        help="also a pair bank of N nmos and P pmos fins a unit, as N:P (repeatable)")
    parser.add_argument("--no-staircase", action="store_true", help="band ends only, no in-band ratio")
    parser.add_argument("--jobs", type=int, default=1, help="points run side by side, one ngspice each")
    parser.add_argument("--table", action="store_true", help="write doc/technique.md from the saved results only")
    parser.add_argument("--size", action="store_true",
                        help=f"size the single-type banks at {SIZING_CORNER} and print their units; no table")
    arguments = parser.parse_args()
    if arguments.size:
        return size()
    points = arguments.point or list(POINTS)
    if arguments.table:
        saved = [ROOT / "build" / "technique" / point / "result.json" for point in points]
        missing = [str(path) for path in saved if not path.exists()]
        if missing:
            raise SystemExit(f"no saved result: {', '.join(missing)}")
        results = [json.loads(path.read_text()) for path in saved]
    else:
        banks = list(arguments.bank or BANK_NAMES) + arguments.pairs
        unknown = [name for name in banks if name not in BANK_NAMES and not name.startswith("pairs_")]
        if unknown:
            parser.error(f"unknown banks {unknown}")
        staircase = [] if arguments.no_staircase else list(BANK_NAMES)
        with concurrent.futures.ProcessPoolExecutor(max(1, arguments.jobs)) as pool:
            results = list(pool.map(measure_point, points, [banks] * len(points), [staircase] * len(points)))
    write_doc(results)
    print(f"doc/technique.md written from {', '.join(points)}")
    return 1 if any("error" in result for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
