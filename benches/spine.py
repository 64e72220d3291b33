#!/usr/bin/env python3
import argparse
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from menhir import dcosweep, measure, mismatch, spice  # noqa: E402

CELLS = ["ring", "bias", "coarse_bank", "varactor_pair", "fine_bank", "bank_driver", "d2s", "spine_segment",
         "fb_retime"]
ONCE = ["d2s", "fb_retime"]

CLOCK_HZ = 4.0e9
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

# a mid code, within 3% of 4.0 GHz at tt, ss_hot and ff_cold; its node waves are replayed at 4.0 GHz. Where it
# runs outside RING_SPAN_HZ (4.41 GHz at ss, 0.665 V, 125 C with the passives 15% low), the band is moved by the
# bands' step of about BAND_RATIO each and the ring runs once more
RING_CODE = (18, 32)
BAND_RATIO = 1.028
RING_STEP = 5e-12
RING_PERIODS = 8
RING_SPAN_HZ = (3.6e9, 4.4e9)
WAVE_POINTS = 200
HARMONICS = 9

PROBES = {"d2s": "d2sout", "spine": "spineend", "return": "returned"}


def ring_run(corner, folder, code=RING_CODE):
    """The dco at code, run past its bias start. Returns the CPU seconds, time and the p1 and n1 waves."""
    stop = dcosweep.LEAD + (RING_PERIODS + 1) / CLOCK_HZ
    deck = dcosweep.deck([code], [], stop, RING_STEP, corner, "ring nodes for the spine bench")
    result = spice.run(deck, folder, "ring")
    waves = spice.read_raw(folder / "out.raw")
    late = waves["time"] >= dcosweep.LEAD
    if not numpy.any(late):
        raise ValueError("the ring run ended before its lead")
    return result["cpu_s"], waves["time"][late], waves["v(xdco.p1)"][late], waves["v(xdco.n1)"][late]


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


def divider_input(offsets):
    """The divider's clock-facing devices as they run after release, its first cell's clocked gates as one
    inverter, and an inverter that makes the retime flop toggle. offsets None leaves them without."""
    devices = [
        ("ntogglep data q vdd vdd pmos_lvt l=20n nfin=1", "data changes just after each clock edge, as the divider's"),
        ("ntogglen data q vss vss nmos_lvt l=20n nfin=1", "output does after its own"),
        ("narm vss returned vss vss nmos_lvt l=20n nfin=1", "release latch, its arm node and foot both low"),
        ("nlatch vdd returned vdd vdd pmos_lvt l=20n nfin=1", "release latch, en and its source both high"),
        ("ngatep1 gclkb returned vdd vdd pmos_lvt l=20n nfin=2", "gated clock, as in the divider"),
        ("ngatep2 gclkb vdd vdd vdd pmos_lvt l=20n nfin=1", "held off by en"),
        ("ngaten1 gclkb returned gatefoot vss nmos_lvt l=20n nfin=2", "gated clock, as in the divider"),
        ("ngaten2 gatefoot vdd vss vss nmos_lvt l=20n nfin=2", "held on by en"),
        ("ngclkp gclk gclkb vdd vdd pmos_lvt l=20n nfin=4", "clock driver, as in the divider"),
        ("ngclkn gclk gclkb vss vss nmos_lvt l=20n nfin=3", "clock driver, as in the divider"),
        ("ncellp cellclk gclk vdd vdd pmos_lvt l=20n nfin=8", "the first cell's clocked pmos fins"),
        ("ncelln cellclk gclk vss vss nmos_lvt l=20n nfin=9", "the first cell's clocked nmos fins"),
    ]
    if offsets is None:
        return [f"{line} $ {comment}" for line, comment in devices]
    return [f"{line} delvtrand={offsets[f'divider.{line.split()[0]}']:.6f} $ {comment}" for line, comment in devices]


DIVIDER_DEVICES = [f"divider.{line.split()[0]}" for line in divider_input(None)]


def deck(corner, values, shapes, seed, stop, name, step=STEPS[0]):
    """d2s from the ring's node waves, the spine, and the return line into the feedback retime flop and the
    divider's clock input. seed None leaves every device without an offset."""
    vdd = values["vdd"]
    period = 1 / CLOCK_HZ
    cells = spice.netlist(CELLS)
    if seed is None:
        spine, back, offsets = "", "", None
    else:
        cells = mismatch.cell_offsets(cells, ONCE, seed)
        spine = " " + mismatch.spine_parameters(seed, "xspine")
        back = " " + mismatch.spine_parameters(seed, "xreturn")
        offsets = mismatch.draw(seed, DIVIDER_DEVICES)
    lines = "\n".join(divider_input(offsets))
    return f"""* spine end duty, seed {seed}
{spice.header(corner)}
{cells}
{spice.parents("spine")}
vsupply vdd 0 pwl(0 0 {RAMP:.3e} {vdd})
vground vss 0 0

* ring nodes p1 and n1
{ring_source("p", "inp", shapes[0], period)}
{ring_source("n", "inn", shapes[1], period)}

xd2s inp inn d2sout vdd vss d2s
xspine d2sout spineend vdd vss spine{spine}
xreturn spineend returned vdd vss spine{back}

* feedback retime flop, toggling
xretime data returned q vdd vss fb_retime
cdata data vss {{0.15f*cap_scale*wire_scale}}

* divider clock input and the flop's toggle
{lines}
cgclkb gclkb vss {{0.15f*cap_scale*wire_scale}}
cgatefoot gatefoot vss {{0.15f*cap_scale*wire_scale}}
cgclk gclk vss {{0.15f*cap_scale*wire_scale}}
ccellclk cellclk vss {{0.15f*cap_scale*wire_scale}}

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
.endc
.end
"""


def simulate(corner, values, shapes, folder, seed, step):
    """One run at the given step, or at each shorter one in turn where it stalls. Returns the run, the step that
    ran, the steps that stalled, the waves and the stop time."""
    name = "nominal" if seed is None else f"seed{seed}"
    stop = SETTLE + (PERIODS + 1) / CLOCK_HZ
    result, value, stalled = spice.run_steps(lambda value: deck(corner, values, shapes, seed, stop, name, value),
                                             folder, name, STEPS[STEPS.index(step):])
    return result, value, stalled, read_waves(folder, name), stop


def read_waves(folder, name):
    return {probe: measure.read_wrdata(Path(folder) / f"{name}_{probe}.txt") for probe in PROBES}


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


def main():
    parser = argparse.ArgumentParser(description="spine-end duty over mismatch seeds")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    corner = None if "SIGNOFF_CORNER" in os.environ else arguments.corner or "tt"
    name = corner or spice.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "spine" / name))
    folder.mkdir(parents=True, exist_ok=True)
    values = spice.corner_values(corner)
    threshold = values["vdd"] / 2
    period = 1 / CLOCK_HZ
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = open(folder / "spine.log", "w")

    code = RING_CODE
    ring_cpu, *waves = ring_run(corner, folder / "ring", code)
    shapes, ring_hz, swing = ring_shape(*waves)
    if not RING_SPAN_HZ[0] <= ring_hz <= RING_SPAN_HZ[1]:
        moved = min(max(code[0] + round(math.log(CLOCK_HZ / ring_hz) / math.log(BAND_RATIO)), 0), 31)
        print(f"the ring runs at {ring_hz / 1e9:.3f} GHz at code {code}, outside {RING_SPAN_HZ[0] / 1e9:g} to"
              f" {RING_SPAN_HZ[1] / 1e9:g} GHz, so it runs again in band {moved}", file=log)
        code = (moved, code[1])
        spent, *waves = ring_run(corner, folder / f"ring_band{moved}", code)
        ring_cpu += spent
        shapes, ring_hz, swing = ring_shape(*waves)
    if not RING_SPAN_HZ[0] <= ring_hz <= RING_SPAN_HZ[1]:
        raise ValueError(f"the ring runs at {ring_hz / 1e9:.3f} GHz at code {code}, too far from 4.0 GHz")
    print(f"corner {name}: ring at band {code[0]}, fine {code[1]} runs at {ring_hz / 1e9:.3f} GHz with "
          f"{swing:.3f} V across its nodes ({RING_STEP * 1e12:g} ps step, trap, {ring_cpu:.1f} CPU s); one period of "
          f"p1 and n1 repeats at {CLOCK_HZ / 1e9:g} GHz through {SOURCE_OHMS} ohm into the d2s", file=log)
    steps = " or ".join(f"{value * 1e12:g}" for value in STEPS)
    print(f"{mismatch.SIGMA_V * 1e3:g} mV sigma on every device after the ring, seeds {SEEDS.start} to "
          f"{SEEDS.stop - 1} and one run without mismatch; duty over {PERIODS} periods after {SETTLE * 1e9:g} ns, "
          f"trap at {steps} ps, the first that does not stop with a time step too small", file=log)
    print("run: d2s, spine, return line, feedback retime flop (toggling), divider clock input (its devices up to "
          "the first cell's clocked gates); not run: the divider's cells, the reference copy and the detector, which "
          "the loop bench covers", file=log, flush=True)

    duties, step = {}, STEPS[0]
    for seed in [None, *SEEDS]:
        result, step, stalled, waves, stop = simulate(corner, values, shapes, folder, seed, step)
        start = stop - PERIODS * period - period / 2
        found = {probe: duty(waves[probe], threshold, start, stop) for probe in PROBES}
        spine_rise, spine_fall = delays(waves["d2s"], waves["spine"], threshold, start, stop, period)
        return_rise, return_fall = delays(waves["spine"], waves["return"], threshold, start, stop, period)
        run = "no mismatch" if seed is None else f"seed {seed}"
        duties[run] = found["spine"]
        retried = "".join(f"stalled at {value * 1e12:g} ps, " for value in stalled)
        print(f"{run}: spine end duty {100 * found['spine']:.3f}%, d2s {100 * found['d2s']:.3f}%, return end "
              f"{100 * found['return']:.3f}%; spine delay {spine_rise * 1e12:.2f} ps rising, {spine_fall * 1e12:.2f} ps "
              f"falling, return line {return_rise * 1e12:.2f} and {return_fall * 1e12:.2f} ps; {retried}"
              f"{step * 1e12:g} ps step, {result['cpu_s']:.1f} CPU s, {result['points']} points", file=log, flush=True)
        if seed is None:
            nominal_delay = (spine_rise + spine_fall) / 2

    low, high = extremes(duties)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice = used.ru_utime + used.ru_stime - children.ru_utime - children.ru_stime
    print(f"spine end duty {100 * low:.3f} to {100 * high:.3f}% over the eight seeds and the run without mismatch",
          file=log)
    print(f"total: {ngspice:.1f} CPU s in ngspice, stalled runs included, and {time.process_time() - started:.1f} "
          "CPU s in this script", file=log)
    log.close()

    print(f"duty_min_pct = {100 * low:.2f}")
    print(f"duty_max_pct = {100 * high:.2f}")
    print(f"spine_delay_ps = {nominal_delay * 1e12:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(failure, file=sys.stderr)
        sys.exit(1)
