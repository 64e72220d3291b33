"""Tables of the studies outside CI: doubled wire loads and the crossings of the specification's ranges.

Each study runs benches through `signoff sim`, which writes every run's output to
spec/BENCH/POINT/command.log. These functions read the figures that each run printed and lay them out beside
the rows' limits with the distance to each limit; whether a row is met is signoff's word, which the study
quotes from the sim's own output."""
import math
import re
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+|nan|inf)$", re.M)
CHANGE = re.compile(r"([a-z][a-z_]*?)_(-?[0-9.]+(?:e-?[0-9]+)?)(?=_[a-z]|$)")


def limits(path):
    """Rows of a limits file by name: bench, figure, min, max, unit, corners, stretch."""
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    rows = {}
    for row in table.get("spec", []):
        bench, figure = row["figure"].split(".", 1)
        rows[row["name"]] = {"bench": bench, "figure": figure, "min": row.get("min"), "max": row.get("max"),
                             "unit": row.get("unit", ""), "corners": tuple(row.get("corners", CORNERS)),
                             "stretch": row.get("stretch", False)}
    return rows


def margin(value, low=None, high=None):
    """Distance of a value inside its limits, in its own unit: positive inside, negative outside, to the nearer
    limit where there are two."""
    if low is None and high is None:
        raise ValueError("a row needs a lower or an upper limit")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"value {value!r} is not a finite number")
    sides = []
    if low is not None:
        sides.append(value - low)
    if high is not None:
        sides.append(high - value)
    return min(sides)


def point(folder_name):
    """(corner, changes) of a run folder that signoff named after its point, as 'ss_hot_wire_scale_2.0' or
    'ff_cold_vdd_0.665_temp_125.0'; changes is a sorted tuple of (name, value)."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if folder_name == corner:
            return corner, ()
        if folder_name.startswith(corner + "_"):
            rest = folder_name[len(corner) + 1:]
            found = CHANGE.findall(rest)
            if not found or "_".join(f"{name}_{value}" for name, value in found) != rest:
                raise ValueError(f"run folder {folder_name!r} is not a corner and its changes")
            return corner, tuple(sorted((name, float(value)) for name, value in found))
    raise ValueError(f"run folder {folder_name!r} names no corner of {', '.join(CORNERS)}")


def figures(folder):
    """Every 'name = number' line that each run printed: {(bench, corner, changes): {name: value}}. A run whose
    log holds no figure maps to an empty dictionary, which the tables show as a run without figures."""
    found = {}
    for log in sorted(Path(folder).glob("spec/*/*/command.log")):
        corner, changes = point(log.parent.name)
        values = {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}
        found[(log.parent.parent.name, corner, changes)] = values
    if not found:
        raise ValueError(f"no run under {folder}/spec")
    return found


def text(value, digits=4):
    if value is None:
        return "none"
    if not math.isfinite(value):
        return str(value)
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.{digits}g}"


def limit_text(row):
    low, high = row["min"], row["max"]
    words = (f"{text(low)} to {text(high)}" if low is not None and high is not None
             else f"at least {text(low)}" if high is None else f"at most {text(high)}")
    return f"{words} {row['unit']}".rstrip() + " (stretch)" * row["stretch"]


def cells(found, key, row):
    """Value and margin of one row at one run, or why there is none."""
    if key not in found:
        return ["not run", ""]
    value = found[key].get(row["figure"])
    if value is None:
        return ["no figure", ""]
    return [text(value), text(margin(value, row["min"], row["max"]), 3)]


def row_table(rows, found, columns):
    """Markdown lines: each row at each of its corners, a value and a margin for each column. columns maps a
    title to a function of the corner that gives the run's (corner, changes), or None where the column does not
    hold that corner."""
    head = ["row", "limit", "corner"] + [part for title in columns for part in (title, "margin")]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for name, row in rows.items():
        for corner in row["corners"]:
            keys = {title: where(corner) for title, where in columns.items()}
            if all(key is None for key in keys.values()):
                continue
            line = [name, limit_text(row), corner]
            for title, key in keys.items():
                line += ["", ""] if key is None else cells(found, (row["bench"], *key), row)
            lines.append("| " + " | ".join(line) + " |")
    return lines


def figure_table(found, benches, columns, skip=()):
    """Markdown lines of every figure that the benches printed, for each corner and column."""
    head = ["bench", "figure", "corner", *columns]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for bench in benches:
        for corner in CORNERS:
            keys = {title: where(corner) for title, where in columns.items()}
            names = []
            for key in keys.values():
                if key is not None:
                    names += [name for name in found.get((bench, *key), {}) if name not in names]
            for name in names:
                if name in skip:
                    continue
                values = [found.get((bench, *key), {}).get(name) if key is not None else None for key in keys.values()]
                lines.append("| " + " | ".join([bench, name, corner, *[text(value) for value in values]]) + " |")
    return lines


def coverage_scale(f_high_ghz, target_ghz=4.5, low=0.45, high=0.8):
    """Lowest factor on the schematic's frequencies at which the highest band still reaches the target, and the
    share of the extracted ring's expected factor range (low to high) that keeps the coverage."""
    if not (isinstance(f_high_ghz, (int, float)) and math.isfinite(f_high_ghz) and f_high_ghz > 0):
        raise ValueError(f"highest frequency {f_high_ghz!r} is not a finite positive number")
    if not 0 < low < high:
        raise ValueError("the factor range must be positive and rising")
    least = target_ghz / f_high_ghz
    kept = (high - min(max(least, low), high)) / (high - low)
    return least, kept
