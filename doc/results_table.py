#!/usr/bin/env python3
"""Markdown table of every row of the sign-off configuration from one whole run's spec/values.csv, for the
README: python3 doc/results_table.py build/signoff/menhir/spec/values.csv > table.md. A row with no value at a
corner where it is held is printed as "no value", and the pending rows are marked."""
import argparse
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = (ROOT / "signoff" / "menhir.limits.toml", ROOT / "signoff" / "menhir.toml")
CORNERS = ("tt", "ss_hot", "ff_cold")
SOURCES = {"loop": "loop bench, schematic", "ring": "ring bench, schematic", "startup": "start-up bench, schematic",
           "supply": "supply bench, schematic", "mmd": "divider bench, schematic", "spine": "spine bench, schematic",
           "model": "model bench, model", "logic": "logic bench, zero-delay Icarus",
           "flow": "flow bench, stock OpenROAD flow"}
ESTIMATES = {"random_jitter", "random_jitter_stretch"}


def rows():
    found = []
    for path in CONFIGS:
        for row in tomllib.loads(path.read_text()).get("spec", []):
            found.append(row)
    if not found:
        raise SystemExit("no rows in the configuration")
    return found


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    else:
        raise SystemExit(f"row {row['name']} has no bound")
    return text + (" (stretch)" if row.get("stretch") else "")


def pending():
    path = ROOT / "signoff" / "pending"
    names = set()
    for line in path.read_text().splitlines() if path.exists() else []:
        if line.strip() and not line.startswith("#"):
            names.add(line.split()[0].split(":")[-1])
    return names


def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 100:
        return f"{value:,.1f}".replace(",", "\u2009")
    return f"{value:.4g}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path)
    arguments = parser.parse_args()
    values = {}
    with arguments.values.open() as stream:
        for record in csv.DictReader(stream):
            try:
                values[(record["row"], record["where"])] = (float(record["value"]),)
            except (KeyError, ValueError) as error:
                raise SystemExit(f"{arguments.values}: unreadable record {record}: {error}")
    if not values:
        raise SystemExit(f"{arguments.values}: no values")
    waiting = pending()
    print("| row | limit | tt | ss_hot | ff_cold | from |")
    print("|---|---|---|---|---|---|")
    for row in rows():
        held = row.get("corners", list(CORNERS))
        cells = []
        for corner in CORNERS:
            if corner not in held:
                cells.append("")
                continue
            found = values.get((row["name"], corner))
            cells.append("no value" if found is None else number(found[0]))
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, f"{bench} bench")
        if row["name"] in ESTIMATES:
            source = "model bench, estimate from `.noise` and simulated sensitivities"
        name = row["name"] + (" (pending)" if row["name"] in waiting else "")
        print(f"| {name} | {limit(row)} | {' | '.join(cells)} | {source} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
