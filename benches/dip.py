#!/usr/bin/env python3
"""The dco through a supply dip to 0.4 V for 1 us with the bias's start low (rst_n high), on transistors, outside
CI (make dip): the ring's frequency and supply before, during and after, and whether it runs again unaided."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from menhir import dcosweep, measure, spice  # noqa: E402
from study import commit  # noqa: E402

CODE = (6, 32)
DIP_V = 0.4
DIP_AT = 0.2e-6
DIP_S = 1e-6
EDGE_S = 10e-9
AFTER_S = 1.0e-6
STEP = 5e-12
WINDOW = 20e-9


def deck(corner):
    stop = DIP_AT + DIP_S + 2 * EDGE_S + AFTER_S
    text = dcosweep.deck([CODE], [], stop, STEP, corner, "dco through a supply dip", extra=("vring",))
    vdd = spice.corner_values(corner)["vdd"]
    points = [(0, 0), (dcosweep.RAMP, vdd), (DIP_AT, vdd), (DIP_AT + EDGE_S, DIP_V), (DIP_AT + EDGE_S + DIP_S, DIP_V),
              (DIP_AT + 2 * EDGE_S + DIP_S, vdd)]
    supply = "Vsupply vdd 0 PWL(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"
    text, count = re.subn(r"(?m)^Vsupply vdd 0 .*$", supply, text)
    if count != 1:
        raise ValueError("the dco deck has no single supply source to replace")
    return text, stop


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "dip")
    options = parser.parse_args()
    made = commit()
    text, stop = deck(options.corner)
    folder = options.folder / options.corner
    result = spice.run(text, folder, "dip")
    waves = spice.read_raw(folder / "out.raw")
    time = waves["time"]
    ring = [waves[f"v(xdco.{node})"] for node in dcosweep.RING_NODES]
    vring = waves["v(xdco.vring)"]
    late = time > dcosweep.LEAD
    thresholds = [float((wave[late].max() + wave[late].min()) / 2) for wave in ring]
    print(f"dco at {CODE} at {options.corner}, {made}, schematic: supply dips to {DIP_V:g} V for"
          f" {DIP_S * 1e6:g} us from {DIP_AT * 1e6:g} us with {EDGE_S * 1e9:g} ns edges, the bias's start low"
          f" throughout; trap at {STEP * 1e12:g} ps, {result['cpu_s']:.0f} CPU s")
    print("us from start   ring supply (V)   frequency (GHz)")
    for begin in np.arange(DIP_AT - 2 * WINDOW, stop - WINDOW, 50e-9):
        inside = (time >= begin) & (time < begin + WINDOW)
        try:
            frequency = measure.pooled_frequencies(time, ring, thresholds, [(begin, begin + WINDOW)], 4)[0] / 1e9
            said = f"{frequency:.4f}"
        except ValueError:
            said = "stopped"
        print(f"{begin * 1e6:8.3f}        {vring[inside].mean():.4f}            {said}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
