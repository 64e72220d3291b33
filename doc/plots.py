#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402
from menhir import measure, spice  # noqa: E402


def read_ring_log(path):
    text = Path(path).read_text()
    ends = [(int(band), float(low), float(high)) for band, low, high in
            re.findall(r"^\s*(\d+)\s+(\d+\.\d+)\s+(\d+\.\d+)\s+-?\d+\.\d+$", text, re.M)]
    fine = {}
    for band, block in re.findall(r"^band (\d+)\nfine  GHz        step MHz\n((?:\s*\d+\s+\d+\.\d+.*\n)+)", text, re.M):
        fine[int(band)] = [float(value) for value in re.findall(r"^\s*\d+\s+(\d+\.\d+)", block, re.M)]
    if not ends or not fine:
        raise ValueError(f"{path} holds no band or fine table")
    return ends, fine


def tuning(ends, fine, corner, output):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    for band, low, high in ends:
        left.plot([band, band], [low, high], color="tab:blue", linewidth=3)
    left.axhspan(3.0, 4.5, color="tab:green", alpha=0.12, label="3.0 to 4.5 GHz")
    left.set_xlabel("band code")
    left.set_ylabel("frequency (GHz), fine 0 to 63")
    left.legend(loc="upper left")
    for band, values in sorted(fine.items()):
        steps = numpy.diff(values) * 1e3
        right.plot(range(1, 64), steps, marker=".", linewidth=0.8, label=f"band {band}")
    right.set_xlabel("fine code")
    right.set_ylabel("fine step (MHz)")
    right.set_ylim(bottom=0)
    right.legend()
    figure.suptitle(f"DCO tuning at {corner} (schematic, ring bench)")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def lock_transient(raw, corner, output):
    waves = spice.read_raw(raw)
    vdd = spice.corner_values(corner)["vdd"]
    time_axis, threshold = waves["time"], vdd / 2
    out_edges = measure.rising_edges(time_axis, waves["v(out)"], threshold)
    feedback = measure.rising_edges(time_axis, waves["v(fb)"], threshold)
    reference = measure.rising_edges(time_axis, waves["v(ref)"], threshold)
    feedback = feedback[feedback > reference[0]]
    errors = [out_edges[out_edges < edge][-1] - reference[numpy.argmin(numpy.abs(reference - edge))] for edge in feedback]
    codes = loop.fine_codes(waves, vdd)
    locked = waves["v(locked)"] > threshold
    tracking = waves["v(track)"] > threshold

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    top.plot(feedback * 1e9, numpy.array(errors) * 1e12, marker=".", linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("spine end - reference (ps)")
    bottom.plot(time_axis * 1e9, codes, linewidth=0.8, label="fine code")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        if locked.any():
            axis.axvline(time_axis[numpy.argmax(locked)] * 1e9, color="tab:orange", linestyle="--", label="lock")
        if tracking.any():
            axis.axvline(time_axis[numpy.argmax(tracking)] * 1e9, color="tab:green", linestyle="--", label="tracking gear")
    bottom.legend(loc="lower right")
    figure.suptitle(f"Lock at {corner} from preset codes: realignment error, then a 20 ps step (schematic)",
                    fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="plots in doc/ from a ring bench log and a lock run's rawfile")
    parser.add_argument("--ring-log", help="ring bench log, for the tuning curves")
    parser.add_argument("--lock-raw", help="rawfile of the loop bench's lock run, for the lock transient")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()
    if not options.ring_log and not options.lock_raw:
        parser.error("give a ring bench log, a lock run's rawfile or both")
    if options.ring_log:
        ends, fine = read_ring_log(options.ring_log)
        tuning(ends, fine, options.corner, ROOT / "doc" / f"tuning_{options.corner}.png")
    if options.lock_raw:
        lock_transient(options.lock_raw, options.corner, ROOT / "doc" / f"lock_{options.corner}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
