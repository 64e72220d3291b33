#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from menhir import offset, spice  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="detector timing offset over mismatch seeds")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=int, default=8)
    options = parser.parse_args()
    corner = None if "SIGNOFF_CORNER" in os.environ else options.corner
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "detector" / options.corner))
    header, netlist = spice.header(corner), spice.netlist(offset.CELLS + (offset.DRIVER,))
    vdd = spice.corner_values(corner)["vdd"]
    try:
        errors, _ = offset.sign_check(header, netlist, vdd, folder / "sign")
        result = offset.over_seeds(header, netlist, vdd, folder / "offset", range(1, options.seeds + 1))
    except (spice.SimulationError, offset.OffsetError) as error:
        print(error, file=sys.stderr)
        return 1
    print(f"offset_systematic_ps = {result['systematic_ps']:.2f}")
    print(f"offset_worst_ps = {result['worst_ps']:.2f}")
    print(f"offset_rms_ps = {result['rms_ps']:.2f}")
    print(f"sign_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
