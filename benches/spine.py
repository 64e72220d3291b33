#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from menhir import dcosweep, loopmeasure, measure, mismatch, phasesweep, spice  # noqa: E402

CELLS = ["ring", "bias", "coarse_bank", "varactor_pair", "fine_bank", "bank_driver", "d2s", "spine_segment",
         "fb_retime"]
ONCE = ["d2s", "fb_retime"]

SEEDS = range(1, 9)
# at ff_cold the kit's models stall some runs at 2 ps with a time step too small; such a run goes again at the
# next step, as do the runs after it. At tt 1 ps read the duty within 0.002% of 2 ps.
STEPS = (2e-12, 1.5e-12, 1e-12)
RAMP = 100e-12
# about a ring stage's on-resistance at tt, 29 ohm for its nmos and 37 ohm for its pmos
SOURCE_OHMS = 40
# the d2s inputs are coupled through 10 fF into 200 kOhm from zero, and the duty stays within 0.01% of its end
# value from 10 ns on at every corner
SETTLE = 10e-9
PERIODS = 12

# Each clock replays the node waves of a mid code near it, whose ring runs within its span at tt, ss_hot and
# ff_cold (band 18 at 3.62 to 3.73 GHz, band 27 within 2% of 5.0 GHz). Where the ring runs outside the span
# (4.41 GHz at ss, 0.665 V, 125 C with the passives 15% low), the band is moved by the bands' step of about
# BAND_RATIO each and the ring runs once more. The suffix names the clock's figures and files.
CLOCKS = {"": {"hz": 4.0e9, "code": (18, 32), "span": (3.6e9, 4.4e9)},
          "_5g": {"hz": 5.0e9, "code": (27, 32), "span": (4.5e9, 5.5e9)}}
BAND_RATIO = 1.028
RING_STEP = 5e-12
RING_PERIODS = 8
WAVE_POINTS = 200
HARMONICS = 9

# the 4.0 GHz figures keep their names; the power at 4.0 GHz and the 5.0 GHz delay are logged only
FIGURES = ("duty_min_pct", "duty_max_pct", "spine_delay_ps", "duty_min_pct_5g", "duty_max_pct_5g", "power_mw_5g")

PROBES = {"d2s": "d2sout", "spine": "spineend", "return": "returned"}
# the spine and the return line each run on a supply of their own, whose currents are written beside the waves
SUPPLIES = {"spine": "vspine", "return": "vreturn"}


def metered(deck):
    """The dco deck with its supply current written, and its spine_segment load moved to a supply of its own so
    that the current is the dco's alone."""
    supply = re.search(r"(?m)^Vsupply vdd 0 (.+)$", deck)
    if supply is None:
        raise ValueError("the dco deck has no Vsupply line")
    deck = deck.replace(supply.group(0), f"{supply.group(0)}\nVload vload 0 {supply.group(1)}", 1)
    edits = [(r"(?m)^(Xload out spine )vdd( vss spine_segment)", r"\1vload\2"),
             (r"(?m)^(\.save .*)$", r"\1 i(vsupply)"),
             (r"(?m)^(write out\.raw .*)$", r"\1 i(vsupply)")]
    for pattern, replacement in edits:
        deck, count = re.subn(pattern, replacement, deck)
        if count != 1:
            raise ValueError(f"the dco deck has {count} lines that match {pattern!r}, one expected")
    return deck


def ring_run(corner, folder, code, clock_hz):
    """The dco at code, run past its bias start. Returns the CPU seconds, time, the p1 and n1 waves and the dco's
    supply current."""
    stop = dcosweep.LEAD + (RING_PERIODS + 1) / clock_hz
    deck = metered(dcosweep.deck([code], [], stop, RING_STEP, corner, "ring nodes for the spine bench"))
    result = spice.run(deck, folder, "ring")
    waves = spice.read_raw(folder / "out.raw")
    missing = [name for name in ("time", "v(xdco.p1)", "v(xdco.n1)", "i(vsupply)") if name not in waves]
    if missing:
        raise ValueError(f"the ring run wrote no {', '.join(missing)}")
    late = waves["time"] >= dcosweep.LEAD
    if not numpy.any(late):
        raise ValueError("the ring run ended before its lead")
    return (result["cpu_s"], waves["time"][late], waves["v(xdco.p1)"][late], waves["v(xdco.n1)"][late],
            waves["i(vsupply)"][late])


def ring_power(time, p1, current, vdd):
    """Power that the dco draws from its supply over the whole periods of p1 in the run."""
    middle = (p1.min() + p1.max()) / 2
    rises = measure.rising_edges(time, p1, middle)
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising edges of p1 to read the dco's power over")
    return loopmeasure.average_power(time, current, vdd, rises[0], rises[-1])


def ring_shape(time, p1, n1, points=WAVE_POINTS):
    """One period of p1 and of n1 from the last whole periods, on points equal steps of a unit period, and the
    ring's frequency. n1 starts where p1 does, so its own delay from p1 stays in the shape."""
    low, high = min(p1.min(), n1.min()), max(p1.max(), n1.max())
    middle = (low + high) / 2
    rises = measure.rising_edges(time, p1, middle)
    if rises.size < 3:
        raise ValueError(f"{rises.size} rising edges of p1 in the ring run")
    frequency = 1 / float(numpy.mean(numpy.diff(rises)))
    start, stop = rises[-2], rises[-1]
    grid = numpy.linspace(start, stop, points + 1)
    shapes = [numpy.interp(grid, time, wave) for wave in (p1, n1)]
    for shape in shapes:
        shape[-1] = shape[0]
    return shapes, frequency, high - low


def ring_source(name, node, shape, period, harmonics=HARMONICS):
    """The ring node's wave from its first harmonics, one sine source each in series, through the ring stage's
    resistance. Sines set no breakpoints, where a piecewise-linear copy of the samples doubled the time points."""
    values = numpy.asarray(shape[:-1], dtype=float)
    terms = numpy.fft.rfft(values) / values.size
    if harmonics >= terms.size:
        raise ValueError(f"{harmonics} harmonics from {values.size} samples")
    lines, below = [], "vss"
    for index in range(harmonics + 1):
        above = f"{name}harmonic{index}"
        if index == 0:
            lines.append(f"v{name}0 {above} {below} dc {terms[0].real:.6f}")
        else:
            phase = 90.0 + math.degrees(numpy.angle(terms[index]))
            lines.append(f"v{name}{index} {above} {below} sin(0 {2 * abs(terms[index]):.6f} {index / period:.6e} 0 0 "
                         f"{phase:.4f})")
        below = above
    lines.append(f"r{name} {below} {node} {{{SOURCE_OHMS}*res_scale}}")
    return "\n".join(lines)


def toggle(seed):
    """An inverter from the retime flop's output to its data, so that the data changes just after each clock
    edge as the divider's output does after its own. seed None leaves it without offsets."""
    devices = [("ntogglep", "data q vdd vdd pmos_lvt l=20n nfin=1"),
               ("ntogglen", "data q vss vss nmos_lvt l=20n nfin=1")]
    if seed is None:
        return [f"{device} {line}" for device, line in devices]
    offsets = mismatch.draw(seed, [f"toggle.{device}" for device, _ in devices])
    return [f"{device} {line} delvtrand={offsets[f'toggle.{device}']:.6f}" for device, line in devices]


def deck(corner, values, shapes, seed, stop, name, step=STEPS[0], clock_hz=CLOCKS[""]["hz"]):
    """d2s from the ring's node waves, the spine, and the return line into the feedback retime flop and the
    divider's clock input, at clock_hz. seed None leaves every device without an offset."""
    vdd = values["vdd"]
    period = 1 / clock_hz
    cells = spice.netlist(CELLS)
    if seed is None:
        spine, back = "", ""
    else:
        cells = mismatch.cell_offsets(cells, ONCE, seed)
        spine = " " + mismatch.spine_parameters(seed, "xspine")
        back = " " + mismatch.spine_parameters(seed, "xreturn")
    lines = "\n".join([*toggle(seed), phasesweep.divider_load("returned", seed)])
    supplies = "\n".join(f"{source} {node} 0 pwl(0 0 {RAMP:.3e} {vdd})"
                         for source, node in [("vsupply", "vdd"), *((source, f"{part}supply")
                                                                   for part, source in SUPPLIES.items())])
    return f"""* spine end duty, seed {seed}
{spice.header(corner)}
{cells}
{spice.parents("spine", phasesweep.DIVIDER_INPUT)}
{supplies}
vground vss 0 0

* ring nodes p1 and n1
{ring_source("p", "inp", shapes[0], period)}
{ring_source("n", "inn", shapes[1], period)}

xd2s inp inn d2sout vdd vss d2s
xspine d2sout spineend spinesupply vss spine{spine}
xreturn spineend returned returnsupply vss spine{back}

* feedback retime flop, toggling
xretime data returned q vdd vss fb_retime
cdata data vss {{0.15f*cap_scale*wire_scale}}

* divider clock input and the flop's toggle
{lines}

* supplies ramp from zero, because the operating point may not converge
.options method=trap
.tran {step:.3e} {stop:.6e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}_d2s.txt v(d2sout)
wrdata {name}_spine.txt v(spineend)
wrdata {name}_return.txt v(returned)
wrdata {name}_spine_current.txt i(vspine)
wrdata {name}_return_current.txt i(vreturn)
.endc
.end
"""


def simulate(corner, values, shapes, folder, seed, step, suffix=""):
    """One run at the given step, or at each shorter one in turn where it stalls. Returns the run, the step that
    ran, the steps that stalled, the waves and the stop time."""
    clock_hz = CLOCKS[suffix]["hz"]
    name = ("nominal" if seed is None else f"seed{seed}") + suffix
    stop = SETTLE + (PERIODS + 1) / clock_hz
    result, value, stalled = spice.run_steps(
        lambda value: deck(corner, values, shapes, seed, stop, name, value, clock_hz), folder, name,
        STEPS[STEPS.index(step):])
    return result, value, stalled, read_waves(folder, name), stop


def read_waves(folder, name):
    return {probe: measure.read_wrdata(Path(folder) / f"{name}_{probe}.txt") for probe in PROBES}


def supply_powers(folder, name, vdd, start, stop):
    """Power of the spine and of the return line on their own supplies over the window."""
    return {part: loopmeasure.average_power(*measure.read_wrdata(Path(folder) / f"{name}_{part}_current.txt"), vdd,
                                            start, stop) for part in SUPPLIES}


def duty(wave, threshold, start, stop):
    """Duty over the whole periods between start and stop."""
    return measure.duty_cycle(*wave, threshold, start=start, stop=stop, minimum=PERIODS // 2)


def delays(source, end, threshold, start, stop, period):
    """Mean delay of the rising and of the falling edges from source to end, each end edge in the window against
    the last source edge of the same sense before it. Both must be shorter than a period."""
    found = []
    for edges in (measure.rising_edges, measure.falling_edges):
        early, late = edges(*source, threshold), edges(*end, threshold)
        late = late[(late >= start) & (late <= stop)]
        if late.size < 2 or early.size == 0 or early[0] >= late[0]:
            raise ValueError("too few edges to read the delay")
        gaps = late - early[numpy.searchsorted(early, late) - 1]
        if gaps.max() - gaps.min() > 0.1 * period:
            raise ValueError(f"delay moves by {(gaps.max() - gaps.min()) * 1e12:.1f} ps within the window")
        found.append(float(gaps.mean()))
    return tuple(found)


def extremes(duties):
    """Lowest and highest duty over the runs, which must all be there and be fractions of a period."""
    if not duties:
        raise ValueError("no duty read")
    for run, value in duties.items():
        if value is None or not isinstance(value, (int, float)) or not 0 < value < 1 or math.isnan(value):
            raise ValueError(f"{run}: duty {value!r} is not a fraction of a period")
    return min(duties.values()), max(duties.values())


def ring_for(corner, folder, suffix, vdd, log):
    """Node shapes of the ring at the clock's code, or one band over where it runs outside the clock's span, and
    the dco's power there. Returns the shapes and the power."""
    clock = CLOCKS[suffix]
    code, low, high = clock["code"], *clock["span"]
    ring_cpu, time_axis, p1, n1, current = ring_run(corner, folder / f"ring{suffix}", code, clock["hz"])
    shapes, ring_hz, swing = ring_shape(time_axis, p1, n1)
    if not low <= ring_hz <= high:
        moved = min(max(code[0] + round(math.log(clock["hz"] / ring_hz) / math.log(BAND_RATIO)), 0), 31)
        print(f"the ring runs at {ring_hz / 1e9:.3f} GHz at code {code}, outside {low / 1e9:g} to {high / 1e9:g} GHz,"
              f" so it runs again in band {moved}", file=log)
        code = (moved, code[1])
        spent, time_axis, p1, n1, current = ring_run(corner, folder / f"ring{suffix}_band{moved}", code, clock["hz"])
        ring_cpu += spent
        shapes, ring_hz, swing = ring_shape(time_axis, p1, n1)
    if not low <= ring_hz <= high:
        raise ValueError(f"the ring runs at {ring_hz / 1e9:.3f} GHz at code {code}, too far from"
                         f" {clock['hz'] / 1e9:g} GHz")
    power = ring_power(time_axis, p1, current, vdd)
    print(f"ring at band {code[0]}, fine {code[1]} runs at {ring_hz / 1e9:.3f} GHz with {swing:.3f} V across its nodes"
          f" and the dco draws {power * 1e3:.3f} mW ({RING_STEP * 1e12:g} ps step, trap, {ring_cpu:.1f} CPU s); one"
          f" period of p1 and n1 repeats at {clock['hz'] / 1e9:g} GHz through {SOURCE_OHMS} ohm into the d2s",
          file=log, flush=True)
    return shapes, power


def main():
    parser = argparse.ArgumentParser(description="spine-end duty over mismatch seeds at 4.0 and 5.0 GHz")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    corner = None if "SIGNOFF_CORNER" in os.environ else arguments.corner or "tt"
    name = corner or spice.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "spine" / name))
    folder.mkdir(parents=True, exist_ok=True)
    values = spice.corner_values(corner)
    vdd = values["vdd"]
    threshold = vdd / 2
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = open(folder / "spine.log", "w")

    steps = " or ".join(f"{value * 1e12:g}" for value in STEPS)
    print(f"corner {name}: {mismatch.SIGMA_V * 1e3:g} mV sigma on every device after the ring, seeds {SEEDS.start} to "
          f"{SEEDS.stop - 1} and one run without mismatch at each clock; duty over {PERIODS} periods after "
          f"{SETTLE * 1e9:g} ns, trap at {steps} ps, the first that does not stop with a time step too small", file=log)
    print("run: d2s, spine, return line, feedback retime flop (toggling), the divider's clock input (divider_input); "
          "not run: the divider's cells, the reference copy and the detector, which the loop bench covers", file=log)
    print("power: the dco (bias, ring, banks, bank driver and d2s) in its own run at the clock's code, the spine and "
          "the return line on their own supplies without mismatch; not in it: the divider, the retime flops, the "
          "reference copy, the detector and the logic", file=log, flush=True)

    figures, step = {}, STEPS[0]
    for suffix, clock in CLOCKS.items():
        period = 1 / clock["hz"]
        print(f"\n{clock['hz'] / 1e9:.1f} GHz", file=log)
        shapes, dco_power = ring_for(corner, folder, suffix, vdd, log)
        duties = {}
        for seed in [None, *SEEDS]:
            result, step, stalled, waves, stop = simulate(corner, values, shapes, folder, seed, step, suffix)
            start = stop - PERIODS * period - period / 2
            found = {probe: duty(waves[probe], threshold, start, stop) for probe in PROBES}
            spine_rise, spine_fall = delays(waves["d2s"], waves["spine"], threshold, start, stop, period)
            return_rise, return_fall = delays(waves["spine"], waves["return"], threshold, start, stop, period)
            run = "no mismatch" if seed is None else f"seed {seed}"
            duties[run] = found["spine"]
            retried = "".join(f"stalled at {value * 1e12:g} ps, " for value in stalled)
            print(f"{run}: spine end duty {100 * found['spine']:.3f}%, d2s {100 * found['d2s']:.3f}%, return end "
                  f"{100 * found['return']:.3f}%; spine delay {spine_rise * 1e12:.2f} ps rising, "
                  f"{spine_fall * 1e12:.2f} ps falling, return line {return_rise * 1e12:.2f} and "
                  f"{return_fall * 1e12:.2f} ps; {retried}{step * 1e12:g} ps step, {result['cpu_s']:.1f} CPU s, "
                  f"{result['points']} points", file=log, flush=True)
            if seed is None:
                figures[f"spine_delay_ps{suffix}"] = (spine_rise + spine_fall) / 2 * 1e12
                powers = supply_powers(folder, f"nominal{suffix}", vdd, stop - PERIODS * period, stop)
                total = dco_power + sum(powers.values())
                print(f"power {total * 1e3:.3f} mW: dco {dco_power * 1e3:.3f}, spine {powers['spine'] * 1e3:.3f}, "
                      f"return line {powers['return'] * 1e3:.3f} mW", file=log, flush=True)
        low, high = extremes(duties)
        figures[f"duty_min_pct{suffix}"], figures[f"duty_max_pct{suffix}"] = 100 * low, 100 * high
        figures[f"power_mw{suffix}"] = total * 1e3
        print(f"spine end duty {100 * low:.3f} to {100 * high:.3f}% over the eight seeds and the run without mismatch",
              file=log)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice = used.ru_utime + used.ru_stime - children.ru_utime - children.ru_stime
    print(f"\ntotal: {ngspice:.1f} CPU s in ngspice, stalled runs included, and {time.process_time() - started:.1f} "
          "CPU s in this script", file=log)
    log.close()

    for figure in FIGURES:
        digits = 3 if figure.startswith("power") else 2 if figure.startswith("duty") else 1
        print(f"{figure} = {figures[figure]:.{digits}f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(failure, file=sys.stderr)
        sys.exit(1)
