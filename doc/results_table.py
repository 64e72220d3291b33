#!/usr/bin/env python3
"""Markdown table of every row of the sign-off configuration from one whole run's spec/values.csv, for the
README: python3 doc/results_table.py build/signoff/menhir/spec/values.csv > table.md. A row with no value at a
corner where it is held is printed as "no value", and the pending rows are marked."""
import argparse
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from menhir import study  # noqa: E402

CONFIGS = (ROOT / "signoff" / "menhir.limits.toml", ROOT / "signoff" / "menhir.toml")
SOURCES = {"loop": "loop bench, schematic", "ring": "ring bench, schematic", "startup": "start-up bench, schematic",
           "supply": "supply bench, schematic", "mmd": "divider bench, schematic", "spine": "spine bench, schematic",
           "model": "model bench, model", "logic": "logic bench, zero-delay Icarus",
           "flow": "flow bench, stock OpenROAD flow"}
ESTIMATES = {"random_jitter", "random_jitter_stretch"}


def pending():
    path = ROOT / "signoff" / "pending"
    lines = path.read_text().splitlines() if path.exists() else []
    return {line.split()[0].split(":")[-1] for line in lines if line.strip() and not line.startswith("#")}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path)
    arguments = parser.parse_args()
    values = {}
    with arguments.values.open() as stream:
        for record in csv.DictReader(stream):
            try:
                values[(record["row"], record["where"])] = float(record["value"])
            except (KeyError, TypeError, ValueError) as error:
                raise SystemExit(f"{arguments.values}: unreadable record {record}: {error}")
    if not values:
        raise SystemExit(f"{arguments.values}: no values")
    rows = {name: row for path in CONFIGS for name, row in study.limits(path).items()}
    waiting = pending()
    print("| row | limit | " + " | ".join(study.CORNERS) + " | from |")
    print("|---|---|---|---|---|---|")
    for name, row in rows.items():
        cells = ["" if corner not in row["corners"] else
                 "no value" if (name, corner) not in values else study.text(values[(name, corner)])
                 for corner in study.CORNERS]
        source = ("model bench, estimate from `.noise` and simulated sensitivities" if name in ESTIMATES
                  else SOURCES.get(row["bench"], f"{row['bench']} bench"))
        label = name + " (pending)" * (name in waiting)
        print(f"| {label} | {study.limit_text(row)} | {' | '.join(cells)} | {source} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
