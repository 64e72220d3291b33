#!/usr/bin/env python3
"""Ring supply regulator study: loop gain with the ring running and stopped at the corners and crossings, outside
CI (make regulator). The ring's load comes from the dco on an ideal supply at the regulated voltage."""
import argparse
import concurrent.futures
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from menhir import ringnoise, spice  # noqa: E402
from study import CROSSINGS, commit  # noqa: E402
from supply import STEP_BAND, STEP_FINE  # noqa: E402

DECK = ROOT / "benches" / "regulator.cir"
# the stopped ring's own capacitance at vring, an estimate from its 5,016 pmos fins, beside the 2 pF decoupling
RING_FARADS = 0.5e-12
# the load that finds the regulated voltage before the ring's own load is measured there
FIRST_OHMS = 80.0
MARGIN_DEG = 45.0
POLE_RATIO = 3.0


def cells():
    """The bias cell with the error amplifier's vring input on a port of its own, for the break."""
    text = spice.netlist(["bias"])
    head, inputs = ".subckt bias vring vdd vss bias_start", "N2 o1 vring tail"
    if text.count(head) != 1 or text.count(inputs) != 1:
        raise ValueError("the bias cell's ports or its error amplifier's vring input have changed")
    return text.replace(head, head + " fb").replace(inputs, "N2 o1 fb tail")


def loop_gain(folder, corner, load):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.inc").write_text(spice.header(corner))
    (folder / "cells.inc").write_text(cells())
    (folder / "load.inc").write_text("\n".join(load) + "\n")
    result = spice.run(DECK.read_text(), folder, "regulator", finished="No. of Data Rows")
    values = {}
    for line in result["log"].splitlines():
        if " = " in line and not line.startswith("Doing"):
            key, value = line.split(" = ", 1)
            values[key.strip()] = float(value.split()[0])
    data = np.loadtxt(folder / "loop.txt")
    frequency, gain = data[:, 0], -(data[:, 1] + 1j * data[:, 2])
    magnitude, phase = np.abs(gain), np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError(f"{folder}: the loop gain does not cross unity inside the sweep")
    k = int(below[0])
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossover = float(frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share)
    margin = 180 + float(np.interp(math.log(crossover), np.log(frequency), phase))
    return {"crossover_hz": crossover, "margin_deg": margin, "dc_db": 20 * math.log10(magnitude[0]),
            "values": values, "cpu_s": result["cpu_s"]}


def point(name, folder):
    corner, base = name
    first = loop_gain(folder / "first", corner, [f"Rfirst vring 0 {FIRST_OHMS:g}"])
    vring = first["values"]["v(vring)"]
    code = (STEP_BAND.get(base, STEP_BAND["tt"]), STEP_FINE)
    ring = ringnoise.ring_supply_gain(*code, vring, folder / "ring", corner)
    ohms, amps = ring["load_ohm"], ring["current_a"][0]
    # the regulated point of the first run, so that the stopped run's operating point cannot settle on the
    # reference's dead state (at ff, 0.735 V, -40 C it did, with vring at the supply)
    nodeset = ".nodeset " + " ".join(f"v({node})={first['values'][f'v({node})']:.6g}" for node in
                                     ("vring", "xbias.vset", "xbias.vrep", "xbias.gate", "xbias.ref", "xbias.mirror",
                                      "xbias.pref"))
    running = loop_gain(folder / "running", corner, [f"Vthevenin thevenin 0 {vring - amps * ohms:.6g}",
                                                     f"Rring vring thevenin {ohms:.6g}",
                                                     f"Cring vring 0 {RING_FARADS:g}", nodeset])
    stopped = loop_gain(folder / "stopped", corner, [f"Cring vring 0 {RING_FARADS:g}", nodeset])
    for name, run in (("running", running), ("stopped", stopped)):
        if abs(run["values"]["v(vring)"] - vring) > 0.02:
            raise ValueError(f"{name} at {corner}: the operating point left the regulated {vring:.4f} V for "
                             f"{run['values']['v(vring)']:.4f} V")
    scale = spice.corner_values(corner)["cap_scale"]
    conductance = stopped["values"]["@n.xbias.nstand[gm]"] + stopped["values"]["@n.xbias.nph[gds]"]
    pole = conductance / (2 * math.pi * (2e-12 * scale + RING_FARADS))
    cpu = first["cpu_s"] + running["cpu_s"] + stopped["cpu_s"] + sum(run["cpu_s"] for run in ring["runs"])
    return {"vring": vring, "code": code, "ring_ohm": ohms, "ring_ma": amps * 1e3,
            "gain_ghz_v": ring["gain_hz_per_v"] / 1e9, "running": running, "stopped": stopped,
            "pole_hz": pole, "cpu_s": cpu}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", type=Path, default=ROOT / "doc" / "regulator.md")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "regulator")
    parser.add_argument("--cores", type=int, default=min(7, os.cpu_count() or 1))
    options = parser.parse_args()
    points = {"tt": ("tt", "tt"), "ss_hot": ("ss_hot", "ss_hot"), "ff_cold": ("ff_cold", "ff_cold")}
    for number, (title, (base, changes)) in enumerate(CROSSINGS.items()):
        points[title] = (spice.derive(f"regulator_crossing_{number}", base, **changes), base)
    with concurrent.futures.ProcessPoolExecutor(options.cores) as pool:
        jobs = {title: pool.submit(point, name, options.folder / f"point_{number}")
                for number, (title, name) in enumerate(points.items())}
        found = {title: job.result() for title, job in jobs.items()}
    lines = [f"# Ring supply regulator, loop gain", "",
             f"Generated by `python3 benches/regulator.py` (`make regulator`) on {commit()}, schematic: the bias"
             " cell with its loop broken at the error amplifier's vring input (`benches/regulator.cir`). Running, the"
             " ring is its incremental load at the regulated voltage, measured from the dco on an ideal supply at the"
             " code of 4.0 GHz and 5 mV below, with an estimated 0.5 pF of its own; stopped, only that 0.5 pF, the"
             " 2 pF decoupling and the standing load remain. The stopped pole is the ring supply's conductance (the"
             " standing load and the header) over its capacitance. Limits: phase margin at least"
             f" {MARGIN_DEG:g} degrees, stopped pole at least {POLE_RATIO:g} times the stopped crossover.", "",
             "| point | vring (V) | ring load (ohm, mA) | ring gain (GHz/V) | running: crossover (MHz), time constant (ns),"
             " margin (deg), dc gain (dB) | stopped: crossover (MHz), margin (deg), pole over crossover |",
             "|---|---|---|---|---|---|"]
    misses = []
    for title, row in found.items():
        run, stop = row["running"], row["stopped"]
        ratio = row["pole_hz"] / stop["crossover_hz"]
        lines.append(f"| {title} | {row['vring']:.4f} | {row['ring_ohm']:.1f}, {row['ring_ma']:.2f} |"
                     f" {row['gain_ghz_v']:.2f} | {run['crossover_hz'] / 1e6:.1f}, "
                     f"{1e9 / (2 * math.pi * run['crossover_hz']):.2f}, {run['margin_deg']:.1f}, {run['dc_db']:.1f} |"
                     f" {stop['crossover_hz'] / 1e6:.1f}, {stop['margin_deg']:.1f}, {ratio:.1f} |")
        if min(run["margin_deg"], stop["margin_deg"]) < MARGIN_DEG or ratio < POLE_RATIO:
            misses.append(title)
    lines += ["", f"{sum(row['cpu_s'] for row in found.values()) / 60:.1f} CPU minutes in all."]
    lines += ["", "Every point meets both limits." if not misses else "Missed at: " + ", ".join(misses) + "."]
    options.table.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
