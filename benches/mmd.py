#!/usr/bin/env python3
import argparse
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from menhir import loopmeasure, measure, modelfit, spice  # noqa: E402

CELLS = ["spine_segment", "tspc23", "mmd", "fb_retime"]

RATIOS = range(12, 19)
COUNT_HZ = 5.0e9
# Ratio 20 is counted at 5 GHz and again at the fastest code that a calibration at ratio 20 visits, found on the
# corner's fitted law. A corner with no fitted row (a crossing) takes the fastest over the table's rows.
FAST_RATIO = 20
FIT_TABLE = spice.ROOT / "model" / "fitted.csv"
REFERENCE_HZ = 250e6
TAP_SPACING = 4
REALIGN_HZ = 4.0e9
REALIGN_RATIO = 16
# two whole output periods after the first at each ratio show a miscount, since the divider repeats its
# sequence every period and a wrong ratio miscounts every one, and
# a 2 ps step holds ten points on each 20 ps clock edge, which the counts and the retimed edge need. At ff_cold
# the kit's models can stall a run on a fast edge with a time step too small; such a run goes again at 1 ps, as
# do the runs after it, and the log says so.
PERIODS = 2
EDGE = 20e-12
STEP = 2e-12
FALLBACK_STEP = 1e-12
START_CYCLES = 4
RELEASE_DELAY = 50e-12
# the supplies ramp up before the first clock edge, because a step from zero stalls the solver at ff_cold
RAMP = 100e-12
DRIVER_DELAY = 20e-12


def cells():
    """The leaf cells, with the divider added when the netlist treats it as a parent of its cells."""
    text = spice.netlist(CELLS)
    if ".subckt mmd " not in text.lower():
        text += "\n" + spice.parents("mmd")
    return text


def deck(corner, values, ratio, clock_hz, release, stop, name, step=STEP):
    """Divider at one ratio, clocked through two spine segments and loaded by the feedback retime flop."""
    vdd = values["vdd"]
    period = 1 / clock_hz
    ties = "\n".join(f"rr{bit} r{bit} {'vdd' if (ratio >> bit) & 1 else 'vss'} {{10k*res_scale}}" for bit in range(5))
    return f"""* divider at ratio {ratio}, {clock_hz / 1e9:g} GHz
{spice.header(corner)}
{cells()}
vsupply vdd 0 pwl(0 0 {RAMP:.3e} {vdd})
vdivider vddmmd 0 pwl(0 0 {RAMP:.3e} {vdd})
vground vss 0 0

* clock through a real driver
vclock source vss pulse(0 {vdd} {period / 2:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
rclock source drive {{100*res_scale}}
* the clock net's wire load, as every net carries once
cwdrive drive vss {{0.15f*cap_scale*wire_scale}}
xdrive1 drive middle vdd vss spine_segment
xdrive2 middle clk vdd vss spine_segment

* ratio through resistors, reset through a bridge with real edges
{ties}
vreset bridge vss pwl(0 {vdd} {release:.6e} {vdd} {release + EDGE:.6e} 0)
rreset bridge rst {{1k*res_scale}}

xmmd clk r0 r1 r2 r3 r4 rst out quarter vddmmd vss mmd
xretime out clk q vdd vss fb_retime

* counting tap into a logic input, whose output net carries its wire load as every net does: unloaded, it
* switched in about 2 ps and stalled every run at 2 ps at ff_cold
nlogicp counted quarter vdd vdd pmos_lvt l=20n nfin=1
nlogicn counted quarter vss vss nmos_lvt l=20n nfin=1
ccounted counted vss {{0.15f*cap_scale*wire_scale}}

* start from zero with the divider in reset and the supplies ramping, because the operating point fails to
* converge at ff_cold
.options method=trap
.tran {step:.3e} {stop:.6e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata {name}_clk.txt v(clk)
wrdata {name}_out.txt v(out)
wrdata {name}_q.txt v(q)
wrdata {name}_quarter.txt v(quarter)
wrdata {name}_rst.txt v(rst)
wrdata {name}_supply.txt i(vdivider)
.endc
.end
"""


def simulate(corner, values, folder, name, ratio, clock_hz, periods, step=STEP):
    period = 1 / clock_hz
    release = (START_CYCLES + 0.5) * period + RELEASE_DELAY + DRIVER_DELAY
    stop = release + (ratio * (periods + 1) + 1) * period
    try:
        result = spice.run(deck(corner, values, ratio, clock_hz, release, stop, name, step), folder, name)
        result["step"] = step
    except spice.SimulationError:
        if step == FALLBACK_STEP or not spice.stalled(folder, name):
            raise
        result = spice.run(deck(corner, values, ratio, clock_hz, release, stop, name, FALLBACK_STEP), folder, name)
        result["step"] = FALLBACK_STEP
    waves = {signal: measure.read_wrdata(folder / f"{name}_{signal}.txt") for signal in ("clk", "out", "q", "quarter", "rst", "supply")}
    return result, waves


def calibration_codes(law, ratio):
    """Codes that a calibration at the ratio visits on the law: the band search's trials at fine code 32 (band 0
    too where every trial runs fast), then, unless the search fails, the chosen band at fine codes 16, 32 and 48
    and its neighbours at 32."""
    if isinstance(ratio, bool) or not isinstance(ratio, int) or not 12 <= ratio <= 20:
        raise ValueError(f"ratio {ratio!r} is not a whole number from 12 to 20")
    fines = numpy.arange(modelfit.FINES)
    tuning = modelfit.frequency(law, *numpy.meshgrid(numpy.arange(modelfit.BANDS), fines, indexing="ij"))
    if numpy.any(numpy.diff(tuning, axis=0) <= 0) or numpy.any(numpy.diff(tuning, axis=1) <= 0):
        raise ValueError("the law does not rise with the band and the fine code")
    target = ratio * REFERENCE_HZ
    middle = tuning[:, 32]

    codes, result = [], 0
    for bit in reversed(range(5)):
        trial = result | 1 << bit
        codes.append((trial, 32))
        if middle[trial] <= target:
            result = trial
    if result == 0:
        codes.append((0, 32))
    top = modelfit.BANDS - 1
    if result == 0 and middle[0] > target or result == top and middle[top] < target:
        return codes
    if result == top or target - middle[result] <= middle[result + 1] - target:
        chosen = result
    else:
        chosen = result + 1
    codes += [(chosen, 16), (chosen, 48)]
    codes += [(band, 32) for band in (chosen - 1, chosen, chosen + 1) if 0 <= band <= top]
    return codes


def calibration_top(law, ratio):
    """The fastest code of a calibration at the ratio and its frequency."""
    codes = calibration_codes(law, ratio)
    speeds = [float(modelfit.frequency(law, band, fine)) for band, fine in codes]
    best = int(numpy.argmax(speeds))
    return codes[best], speeds[best]


def fastest_code(corner, ratio, path=FIT_TABLE):
    """The corner's fastest calibration code at the ratio, its frequency and the row it came from."""
    rows = modelfit.read_table(path)
    if not rows:
        raise ValueError(f"{path}: no fitted row")
    if corner in rows:
        return (*calibration_top(rows[corner], ratio), corner)
    found = [(*calibration_top(row, ratio), name) for name, row in rows.items()]
    return max(found, key=lambda entry: entry[1])


def missed_periods(edges, falls, taps, ratio, periods):
    """Output periods that miss the ratio, hold a stray output edge, or miss the counting tap's floor(ratio/4)
    rising edges, with each period that never came counted as missed."""
    arrays = []
    for values, what in ((edges, "counts"), (falls, "output falls"), (taps, "tap counts")):
        array = numpy.asarray(values)
        if array.ndim != 1 or array.dtype.kind not in "iu":
            raise ValueError(f"{what} are not whole numbers by period")
        arrays.append(array)
    edges, falls, taps = arrays
    if edges.size != falls.size:
        raise ValueError(f"{edges.size} counts against {falls.size} output falls")
    if isinstance(periods, bool) or not isinstance(periods, int) or periods < 1 or ratio < TAP_SPACING:
        raise ValueError(f"{periods!r} periods at ratio {ratio!r}")
    length = max(edges.size, taps.size)
    wrong = numpy.zeros(length, dtype=bool)
    wrong[:edges.size] |= (edges != ratio) | (falls != 1)
    wrong[:taps.size] |= taps != ratio // TAP_SPACING
    wrong[min(edges.size, taps.size):] = True
    return int(numpy.count_nonzero(wrong)) + max(0, periods - length)


def counts(waves, threshold):
    """Input rising edges and output falling edges in each output period, from the first output rise."""
    return loopmeasure.division_counts(waves["clk"], waves["out"], threshold)


def power(values, waves, threshold):
    """Divider supply power averaged over the whole output periods after the first output rise."""
    rises = measure.rising_edges(*waves["out"], threshold)
    if rises.size < 2:
        raise ValueError(f"{rises.size} output rising edges")
    return loopmeasure.average_power(*waves["supply"], values["vdd"], rises[0], rises[-1])


def realign(values, waves, threshold, ratio, clock_hz):
    """First retimed rising edge after release, against the clock edge before release plus one reference period."""
    return loopmeasure.realign(waves["clk"], waves["rst"], waves["q"], threshold, ratio, clock_hz)


def main():
    parser = argparse.ArgumentParser(description="divider counts, duty and realignment")
    parser.add_argument("--corner", default=None)
    arguments = parser.parse_args()
    corner = None if "SIGNOFF_CORNER" in os.environ else arguments.corner or "tt"
    name = corner or spice.corner_name()
    folder = Path(os.environ.get("SIGNOFF_DIR", spice.ROOT / "build" / "mmd" / name))
    folder.mkdir(parents=True, exist_ok=True)
    values = spice.corner_values(corner)
    threshold = values["vdd"] / 2
    (top_band, top_fine), top_hz, row = fastest_code(name, FAST_RATIO)
    log = open(folder / "mmd.log", "w")
    print(f"{PERIODS} output periods at each ratio, a {STEP * 1e12:g} ps step (trap), or {FALLBACK_STEP * 1e12:g} ps "
          "where that stops with a time step too small", file=log)
    print(f"fastest calibration code at ratio {FAST_RATIO}: band {top_band} fine {top_fine}, {top_hz / 1e9:.3f} GHz "
          f"on the {row} row of {FIT_TABLE.relative_to(spice.ROOT)}", file=log)

    jobs = [(f"ratio{ratio}", ratio, COUNT_HZ, PERIODS) for ratio in RATIOS]
    jobs.append(("realign", REALIGN_RATIO, REALIGN_HZ, 2))
    jobs.append((f"ratio{FAST_RATIO}", FAST_RATIO, COUNT_HZ, PERIODS))
    jobs.append((f"ratio{FAST_RATIO}_top", FAST_RATIO, top_hz, PERIODS))
    runs, step = [], STEP
    for job in jobs:
        result, waves = simulate(corner, values, folder, *job, step=step)
        step = result["step"]
        runs.append((job, (result, waves)))

    miscounts, quarter_miscounts, fast_miscounts, duties, cpu, points = 0, 0, 0, [], 0.0, 0
    for (name, ratio, clock_hz, periods), (result, waves) in runs:
        cpu += result["cpu_s"]
        points += result["points"]
        edges, falls = counts(waves, threshold)
        line = f"{name}: ratio {ratio} at {clock_hz / 1e9:.4g} GHz, counts {' '.join(str(count) for count in edges)}"
        if ratio == FAST_RATIO:
            quarters, _ = loopmeasure.division_counts(waves["quarter"], waves["out"], threshold)
            fast_miscounts += missed_periods(edges, falls, quarters, ratio, periods)
            duty = measure.duty_cycle(*waves["out"], threshold, minimum=periods // 2)
            line += f", counting tap {' '.join(str(count) for count in quarters)}, duty {100 * duty:.2f}%"
        elif name == "realign":
            error, offset = realign(values, waves, threshold, ratio, clock_hz)
            line += (f", release {offset * 1e12:.1f} ps after the clock edge,"
                     f" retimed edge {error * 1e12:+.1f} ps from one reference period later")
        else:
            # a period with a stray output edge counts as missed, and so does a period that never came
            miscounts += int(numpy.count_nonzero((edges != ratio) | (falls != 1))) + max(0, periods - edges.size)
            quarters, _ = loopmeasure.division_counts(waves["quarter"], waves["out"], threshold)
            quarter_miscounts += int(numpy.count_nonzero(quarters != ratio // 4)) + max(0, periods - quarters.size)
            line += f", counting tap {' '.join(str(count) for count in quarters)}"
            # a miscounting divider gives fewer whole periods in the window, which must still read as miscounts
            duty = measure.duty_cycle(*waves["out"], threshold, minimum=periods // 2)
            duties.append(duty)
            line += f", duty {100 * duty:.2f}%"
        line += (f", divider power {power(values, waves, threshold) * 1e3:.3f} mW,"
                 f" {result['step'] * 1e12:g} ps step, {result['cpu_s']:.1f} CPU s, {result['points']} points")
        print(line, file=log)
    print(f"total: {cpu:.1f} CPU s, {points} points", file=log)
    log.close()

    print(f"miscounts = {miscounts}")
    print(f"quarter_miscounts = {quarter_miscounts}")
    print(f"duty_min_pct = {100 * min(duties):.2f}")
    print(f"duty_max_pct = {100 * max(duties):.2f}")
    print(f"realign_error_ps = {error * 1e12:.1f}")
    print(f"miscounts_20 = {fast_miscounts}")
    print(f"top_ghz_20 = {top_hz / 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ValueError) as failure:
        print(failure, file=sys.stderr)
        sys.exit(1)
