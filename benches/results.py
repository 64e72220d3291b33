#!/usr/bin/env python3
import re
import sys
from pathlib import Path

SOURCE = {"ring": "schematic, ring bench", "loop": "schematic, lock run; model for the comparison",
          "mmd": "schematic, divider bench", "model": "model, fitted to schematic blocks",
          "bbpd": "schematic, detector bench"}


def main(folder):
    files = sorted(Path(folder).glob("*.txt"))
    if not files:
        print(f"no bench results in {folder}", file=sys.stderr)
        return 1
    print(f"| bench | corner | figure | value | from |")
    print("|---|---|---|---|---|")
    for path in files:
        bench, corner = path.stem.split(".", 1)
        figures = re.findall(r"^(\w+) = (\S+)$", path.read_text(), re.M)
        if not figures:
            print(f"{path} holds no figure", file=sys.stderr)
            return 1
        for name, value in figures:
            print(f"| {bench} | {corner} | {name} | {value} | {SOURCE.get(bench, bench)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/results"))
