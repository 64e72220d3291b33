#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from menhir import offset, phasesweep, spice  # noqa: E402

LIMIT_PS = 25.0


def main():
    parser = argparse.ArgumentParser(description="static phase error through the spine path, without mismatch")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()
    corner = None if "SIGNOFF_CORNER" in os.environ else options.corner
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sweep" / options.corner))
    folder.mkdir(parents=True, exist_ok=True)
    header, netlist = spice.header(corner), phasesweep.cells()
    vdd = spice.corner_values(corner)["vdd"]
    step = phasesweep.corner_step(options.corner)
    delays, cpu = phasesweep.path_delays(header, netlist, vdd, folder / "delays", step)
    try:
        flip, seconds = phasesweep.flip(header, netlist, vdd, delays, folder / "systematic", step=step)
    except offset.OffsetError as error:
        # the search spans reach 25.6 ps either side of zero, so a flip beyond them is beyond the limit
        print(f"static phase error at {options.corner} outside ±{LIMIT_PS:g} ps: {error}")
        return 1
    cpu += seconds
    print(f"static phase error at {options.corner} without mismatch: {flip:.2f} ps ({cpu:.0f} CPU s)")
    if abs(flip) > LIMIT_PS:
        print(f"static phase error outside ±{LIMIT_PS:g} ps")
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (phasesweep.SweepError, spice.SimulationError, ValueError) as failure:
        print(f"sweep failed: {failure}", file=sys.stderr)
        sys.exit(2)
