import argparse
import csv
import math
import resource
import sys
from pathlib import Path

import numpy as np

from menhir import dcosweep, loopmeasure, measure, offset, spice

REFERENCE_HZ = 250e6
RATIOS = (12, 16, 18)
# ratio 20 (5.0 GHz) is fitted for the model bench but kept out of the table, whose columns the logic bench
# and the loop bench read
HIGH_RATIO = 20
BANDS, FINES = 32, 64
CORNERS = ("tt", "ss_hot", "ff_cold")
STEP = 5e-12
PERIODS = 16
SETTLE = 4

# The first staircase runs near 4 GHz at every corner, and its first change is the one-band step
# that the settling fit reads. Its dwells are sized for anything above 3.6 GHz; where a code runs slower
# (ff, 0.735 V, -40 C with the passives 15% high), the low ends of its bands are run and it runs again sized
# for the slower of them.
ANCHOR = [(17, 32), (18, 32), (18, 63), (18, 0), (19, 32)]
ANCHOR_HZ = 4.0e9
ANCHOR_MARGIN = 0.9
MARGIN = 0.95

# The staircase's own time step is too coarse for the regenerating latch, and 2 ps agrees with 1 ps to 0.01 ps
# at tt and ss_hot. At ff_cold the offset deck aborts at 2 ps, so each finer step is tried in turn.
OFFSET_STEPS = (2e-12, 1.5e-12, 1e-12)

DIVIDER_CELLS = ["spine_segment", "tspc23", "fb_retime"]
DIVIDER_STEP = 1e-12
DIVIDER_EDGE = 20e-12
DIVIDER_START = 4

TERMS = ("period_base", "period_band", "period_band2", "period_fine", "period_fine_band", "period_fine2")
LOCAL_TERMS = ("period_base", "period_band", "period_fine")
COLUMNS = ("corner", "vdd", "temp", "res_scale", "cap_scale", "wire_scale", "step_s", *TERMS,
           "band_tau_s", "band_delay_s", "divider_delay_s", "retime_cycles", "clock_to_q_s", "detector_offset_s",
           *[f"{name}_{ratio}" for ratio in RATIOS for name in ("band", "fine", "lsb_hz")],
           "fit_error_lsb", "codes", "cpu_s")
INTEGERS = {"retime_cycles", "codes", *[f"{name}_{ratio}" for ratio in RATIOS for name in ("band", "fine")]}


class FitError(RuntimeError):
    pass


class TuningError(ValueError):
    """The law holds no lock code for a target, because it does not rise with the fine code or no band reaches
    the target. The circuit is at fault, not the fit."""


def check_codes(codes):
    if codes is None or len(codes) == 0:
        raise ValueError("no codes")
    try:
        array = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("codes are not (band, fine) pairs") from None
    if array.ndim != 2 or array.shape[1] != 2:
        raise ValueError(f"codes must be (band, fine) pairs, not shape {array.shape}")
    if not np.all(np.isfinite(array)) or np.any(array != np.round(array)):
        raise ValueError("codes must be whole numbers")
    if np.any(array < 0) or np.any(array[:, 0] >= BANDS) or np.any(array[:, 1] >= FINES):
        raise ValueError("a code lies outside 32 bands and 64 fine codes")
    return array


def _positive(values, what, count=None):
    if values is None:
        raise ValueError(f"{what} missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} are not numbers") from None
    if values.ndim != 1 or (count is not None and values.size != count):
        raise ValueError(f"{values.size} {what}, {count} expected")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"{what} must be finite and positive")
    return values


def _design(band, fine):
    band, fine = np.broadcast_arrays(np.asarray(band, dtype=float), np.asarray(fine, dtype=float))
    return np.stack([np.ones_like(band), band, band ** 2, fine, fine * band, fine ** 2], axis=-1)


def fit_law(codes, frequencies, terms=TERMS):
    """Period law of the dco, least squares on the period. Terms left out are zero."""
    codes = check_codes(codes)
    frequencies = _positive(frequencies, "frequencies", len(codes))
    unknown = [term for term in terms if term not in TERMS]
    if unknown or not terms:
        raise ValueError(f"terms {unknown or terms} not in {TERMS}")
    columns = [TERMS.index(term) for term in terms]
    matrix = _design(codes[:, 0], codes[:, 1])[:, columns]
    scale = np.abs(matrix).max(axis=0)
    scale[scale == 0] = 1
    if len(codes) < len(columns) or np.linalg.matrix_rank(matrix / scale) < len(columns):
        raise ValueError(f"{len(codes)} codes do not determine the {len(columns)} terms {', '.join(terms)}")
    solution = np.linalg.lstsq(matrix / scale, 1 / frequencies, rcond=None)[0] / scale
    law = dict.fromkeys(TERMS, 0.0)
    law.update({term: float(value) for term, value in zip(terms, solution)})
    return law


def _law(law):
    if law is None:
        raise ValueError("law missing")
    missing = [term for term in TERMS if term not in law]
    if missing:
        raise ValueError(f"law lacks {', '.join(missing)}")
    values = np.array([float(law[term]) for term in TERMS])
    if not np.all(np.isfinite(values)):
        raise ValueError("law carries NaN or infinity")
    return values


def frequency(law, band, fine):
    period = _design(band, fine) @ _law(law)
    if np.any(period <= 0):
        raise ValueError("the law gives a period at or below zero")
    return 1 / period


def fine_step(law, band, fine):
    """Frequency step of one fine code at the code, taken upwards, or downwards from the top code."""
    fine = np.asarray(fine, dtype=float)
    lower = np.minimum(fine, FINES - 2)
    return frequency(law, band, lower + 1) - frequency(law, band, lower)


def hold(law, target_hz):
    """The band whose fine range holds the target nearest its middle, and the fine code there."""
    target_hz = float(target_hz)
    if not (math.isfinite(target_hz) and target_hz > 0):
        raise ValueError(f"target {target_hz} is not a positive frequency")
    fines = np.arange(FINES)
    best = None
    for band in range(BANDS):
        tuning = frequency(law, band, fines)
        if np.any(np.diff(tuning) <= 0):
            raise TuningError(f"the law does not rise with the fine code in band {band}")
        if tuning[0] <= target_hz <= tuning[-1]:
            position = float(np.interp(1 / target_hz, 1 / tuning[::-1], fines[::-1]))
            if best is None or abs(position - (FINES - 1) / 2) < abs(best[1] - (FINES - 1) / 2):
                best = (band, position)
    if best is None:
        raise TuningError(f"no band holds {target_hz / 1e9:g} GHz")
    return best[0], int(round(best[1])), best[1]


def fit_errors(law, codes, frequencies):
    """The law's error at each measured code, in Hz and in fine steps at that code."""
    codes = check_codes(codes)
    frequencies = _positive(frequencies, "frequencies", len(codes))
    error = frequency(law, codes[:, 0], codes[:, 1]) - frequencies
    return error, error / np.abs(fine_step(law, codes[:, 0], codes[:, 1]))


def _settling_phase(time, switch, tau):
    """Phase bases of a first-order frequency step: cycles per unit of frequency before and after the step."""
    elapsed = time - switch
    after = elapsed > 0
    relaxed = np.where(after, tau * -np.expm1(-np.where(after, elapsed, 0) / tau), 0.0)
    return np.where(after, relaxed, elapsed), np.where(after, elapsed - relaxed, 0.0)


def _settling_cost(time, switches, taus):
    """Squared edge-count residual of the best phase and frequencies for every switch time and time constant.
    Times are in units of a period, so that the normal equations stay well scaled."""
    count = np.arange(time.size, dtype=float)
    costs = np.full((len(switches), len(taus)), np.inf)
    solutions = np.zeros((len(switches), len(taus), 3))
    for column, tau in enumerate(taus):
        before, after = _settling_phase(time[None, :], switches[:, None], tau)
        basis = np.stack([np.ones_like(before), before, after], axis=-1)
        normal = np.einsum("spi,spj->sij", basis, basis)
        right = np.einsum("spi,p->si", basis, count)
        good = np.linalg.cond(normal) < 1e12
        solution = np.zeros((len(switches), 3))
        solution[good] = np.linalg.solve(normal[good], right[good][..., None])[..., 0]
        residual = np.einsum("spi,si->sp", basis, solution) - count
        costs[good, column] = np.sum(residual[good] ** 2, axis=1)
        solutions[:, column] = solution
    return costs, solutions


def _golden(function, low, high, iterations=40):
    ratio = (math.sqrt(5) - 1) / 2
    left, right = high - ratio * (high - low), low + ratio * (high - low)
    left_value, right_value = function(left), function(right)
    for _ in range(iterations):
        if left_value < right_value:
            high, right, right_value = right, left, left_value
            left = high - ratio * (high - low)
            left_value = function(left)
        else:
            low, left, left_value = left, right, right_value
            right = low + ratio * (high - low)
            right_value = function(right)
    return (low + high) / 2


def fit_settling(edges, switch_s, search_s=0.5e-9):
    """First-order frequency step fitted to rising-edge times around a code change near switch_s.

    The switch time is searched from switch_s, the code source's change, to twice search_s after it, because the
    code lines and their driver can only delay the change; a step and a time constant also fit edges with an
    earlier switch and a longer time constant, which no circuit makes. Returns the time constant, the fitted switch time, the frequencies
    before and after, and the rms edge-time residual."""
    if edges is None:
        raise ValueError("edges missing")
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise ValueError("edges must be a 1-D array")
    if not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edge times must be finite and rising")
    switch_s = float(switch_s)
    before, after = np.count_nonzero(edges < switch_s), np.count_nonzero(edges > switch_s)
    if before < 8 or after < 16:
        raise ValueError(f"{before} edges before and {after} after the switch, at least 8 and 16 needed")
    unit = float(np.median(np.diff(edges)))
    time = (edges - edges[0]) / unit
    switch = (switch_s - edges[0]) / unit
    span = time[-1] - switch

    taus = np.geomspace(0.02, span, 90)
    switches = switch + np.arange(0.0, 2 * search_s / unit, 0.04)
    costs, _ = _settling_cost(time, switches, taus)
    column = np.unravel_index(np.argmin(costs), costs.shape)[1]

    # the switch time and the time constant trade off along a valley, so each time constant gets its own best switch
    def best_switch(tau):
        costs = _settling_cost(time, switches, [tau])[0][:, 0]
        index = int(np.argmin(costs))
        low, high = switches[max(index - 1, 0)], switches[min(index + 1, len(switches) - 1)]
        found = _golden(lambda switch: _settling_cost(time, np.array([switch]), [tau])[0][0, 0], low, high)
        return found, _settling_cost(time, np.array([found]), [tau])

    low, high = math.log(taus[max(column - 2, 0)]), math.log(taus[min(column + 2, len(taus) - 1)])
    tau = math.exp(_golden(lambda value: best_switch(math.exp(value))[1][0][0, 0], low, high))
    switch, (cost, solution) = best_switch(tau)
    _, first, second = solution[0, 0]
    if not (first > 0 and second > 0):
        raise ValueError("the fit found no frequency on one side of the switch")
    if tau > span / 3:
        raise ValueError(f"settling time constant {tau * unit * 1e9:.3g} ns is over a third of the "
                         f"{span * unit * 1e9:.3g} ns after the switch")
    rms = math.sqrt(cost[0, 0] / time.size) * unit / ((first + second) / 2)
    return {"tau_s": tau * unit, "switch_s": float(edges[0] + switch * unit), "before_hz": float(first / unit),
            "after_hz": float(second / unit), "rms_s": float(rms)}


def _dwell(estimate, margin, settle=SETTLE, periods=PERIODS):
    """One code's dwell in a dcosweep staircase, which waits settle periods and measures periods more."""
    return (settle + periods + 2) / (margin * estimate)


# the slowest codes of the staircase near 4 GHz, run only where its first sizing held too few periods, are sized
# for a ring at 0.6 of ANCHOR_HZ and read from the pooled ring nodes
ENDS_HZ = 0.6 * ANCHOR_HZ


def anchor_size(folder, corner, check):
    """Frequency for the dwells of the staircase near 4 GHz from the low ends of its bands: the first code of
    its lowest band and fine code 0 of the next band, whichever runs slower, since the bands overlap."""
    lowest = min(band for band, _ in ANCHOR)
    low_ends = [min(code for code in ANCHOR if code[0] == band) for band in (lowest, lowest + 1)]
    ends = dcosweep.sweep(low_ends, folder, corner, periods=6, settle=1.5, estimates=[ENDS_HZ] * 2, margin=0.85,
                          check=check, pooled=True, spare=1)
    run = {"cpu_s": sum(entry["cpu_s"] for entry in ends["runs"]),
           "points": sum(entry["points"] for entry in ends["runs"])}
    return float(min(ends["frequencies"])), run


def _divider_cells():
    text = spice.netlist(DIVIDER_CELLS)
    if ".subckt mmd " not in text.lower():
        text += "\n" + spice.parents("mmd")
    return text


def _subcircuit_ports(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            return [word.lower() for word in words[2:] if "=" not in word]
    raise FitError(f"no subcircuit {name}")


def divider_deck(corner, ratio, clock_hz, release, stop):
    """Divider and feedback retime flop, clocked through two spine segments, released from reset."""
    vdd = spice.corner_values(corner)["vdd"]
    period = 1 / clock_hz
    cells = _divider_cells()
    ports = _subcircuit_ports(cells, "mmd")
    known = {"clk", "r0", "r1", "r2", "r3", "r4", "rst", "out", "quarter", "vdd", "vss"}
    if not set(ports) <= known:
        raise FitError(f"mmd ports {' '.join(ports)} are not the known ones")
    lines = [f"* divider and retime delay at ratio {ratio}", spice.header(corner), cells,
             ".options method=trap",
             f"vsupply vdd 0 {vdd}",
             "vground vss 0 0",
             "",
             "* clock through a real driver",
             f"vclock source vss pulse(0 {vdd} {period / 2:.6e} {DIVIDER_EDGE:.3e} {DIVIDER_EDGE:.3e} "
             f"{period / 2 - DIVIDER_EDGE:.6e} {period:.6e})",
             "rclock source drive {100*res_scale}",
             "cwdrive drive vss {0.15f*cap_scale*wire_scale}",
             "xdrive1 drive middle vdd vss spine_segment",
             "xdrive2 middle clk vdd vss spine_segment",
             "",
             *[f"rr{bit} r{bit} {'vdd' if (ratio >> bit) & 1 else 'vss'} {{10k*res_scale}}" for bit in range(5)],
             f"vreset bridge vss pwl(0 {vdd} {release:.6e} {vdd} {release + DIVIDER_EDGE:.6e} 0)",
             "rreset bridge rst {1k*res_scale}",
             f"xmmd {' '.join(ports)} mmd",
             "xretime out clk q vdd vss fb_retime"]
    if "quarter" in ports:
        lines += ["* counting tap into a logic input",
                  "ncountp counted quarter vdd vdd pmos_lvt l=20n nfin=1",
                  "ncountn counted quarter vss vss nmos_lvt l=20n nfin=1",
                  "ccounted counted vss {0.15f*cap_scale*wire_scale}"]
    lines += [".control", "set wr_singlescale", f"tran {DIVIDER_STEP:.3e} {stop:.6e} 0 {DIVIDER_STEP:.3e} uic",
              "wrdata clk.txt v(clk)", "wrdata rst.txt v(rst)", "wrdata q.txt v(q)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def retime_delay(clock, reset, retimed, threshold, ratio, clock_hz):
    """Delay from the dco edge that ends the first count after release to the retimed feedback edge, split
    into whole dco periods and the retime flop's clock-to-q. Each signal is a (time, voltage) pair."""
    delay, _ = loopmeasure.realign(clock, reset, retimed, threshold, ratio, clock_hz)
    release = measure.falling_edges(*reset, threshold)[0]
    edge = measure.rising_edges(*retimed, threshold)
    edge = edge[edge > release][0]
    clocks = measure.rising_edges(*clock, threshold)
    clocks = clocks[clocks < edge]
    if clocks.size == 0:
        raise ValueError("no clock edge before the retimed edge")
    clock_to_q = edge - clocks[-1]
    if clock_to_q >= 0.5 / clock_hz:
        raise ValueError(f"the retimed edge comes {clock_to_q * 1e12:.1f} ps after the last clock edge, over half a period")
    cycles = (delay - clock_to_q) * clock_hz
    if abs(cycles - round(cycles)) > 0.1 or round(cycles) < 0:
        raise ValueError(f"the retimed edge lies {cycles:.3f} clock periods from the count, not a whole number")
    return {"delay_s": float(delay), "cycles": int(round(cycles)), "clock_to_q_s": float(clock_to_q)}


def measure_divider(folder, corner=None, ratio=16):
    clock_hz = ratio * REFERENCE_HZ
    period = 1 / clock_hz
    release = (DIVIDER_START + 0.5) * period + 70e-12
    stop = release + (ratio + 2) * period
    folder = Path(folder)
    result = spice.run(divider_deck(corner, ratio, clock_hz, release, stop), folder, "divider")
    waves = {name: measure.read_wrdata(folder / f"{name}.txt") for name in ("clk", "rst", "q")}
    found = retime_delay(waves["clk"], waves["rst"], waves["q"], spice.corner_values(corner)["vdd"] / 2, ratio,
                         clock_hz)
    return found, {"name": f"divider at ratio {ratio}", "cpu_s": result["cpu_s"], "points": result["points"]}


def _search(header, netlist, vdd, folder, step, narrow):
    """The offset from the seed span around zero in its fewer rounds where narrow and a flip lies within it, else
    from the whole span."""
    if narrow:
        try:
            return offset.offset(header, netlist, vdd, folder, None, step, 0.0, offset.SEED_SPAN_PS,
                                 offset.SEED_ROUNDS)[0]
        except offset.OffsetError:
            pass
    return offset.offset(header, netlist, vdd, folder, None, step)[0]


def measure_offset(folder, corner=None, narrow=False):
    """The detector's systematic offset in ps, the step that gave it, and the CPU seconds of every try."""
    header, netlist = spice.header(corner), spice.netlist(offset.CELLS + (offset.DRIVER,))
    vdd = spice.corner_values(corner)["vdd"]
    began = resource.getrusage(resource.RUSAGE_CHILDREN)
    failures = []
    for step in OFFSET_STEPS:
        try:
            value = _search(header, netlist, vdd, Path(folder) / f"step_{step * 1e15:.0f}fs", step, narrow)
        except spice.SimulationError as error:
            failures.append(f"{step * 1e12:g} ps: {Path(str(error).split(':')[0]).name} aborted")
            continue
        ended = resource.getrusage(resource.RUSAGE_CHILDREN)
        return value, step, ended.ru_utime + ended.ru_stime - began.ru_utime - began.ru_stime
    raise FitError("the detector offset aborted at every step: " + "; ".join(failures))


def fit(folder, corner=None, step=STEP, log=print, detector_offset_ps=None, narrow_offset=False):
    """Every parameter of the loop model at one corner, measured afresh, with the runs that made them.

    corner None takes the models and circuits from signoff when it runs the bench. A bench that measures the
    detector's systematic offset itself at the same corner can pass it, and its run is then left out here.
    narrow_offset searches the offset within a few ps of zero first, to a 0.2 ps interval."""
    folder = Path(folder)
    values = spice.corner_values(corner)
    runs = []

    def note(run):
        runs.append(run)
        log(f"  run {run['name']}: {run['cpu_s']:.1f} CPU s, {run['points']} time points")

    check = {"step": step, "f_step": ANCHOR_HZ, "points_per_step": 1.0}
    log(f"dco staircases at a {step * 1e12:g} ps step, {PERIODS} periods a code after {SETTLE} to settle")

    # near 4 GHz, with the one-band change first
    anchor_hz, place = ANCHOR_HZ, folder / "anchor"
    try:
        anchor = dcosweep.sweep(ANCHOR, place, corner, PERIODS, SETTLE, [anchor_hz] * len(ANCHOR), ANCHOR_MARGIN,
                                check)
    except ValueError as error:
        if "edges in the window" not in str(error):
            raise
        anchor_hz, spent = anchor_size(folder / "anchor_ends", corner, check)
        note({"name": "anchor band ends", "cpu_s": spent["cpu_s"], "points": spent["points"]})
        log(f"a code of the staircase near 4 GHz held too few periods at dwells sized for {ANCHOR_HZ / 1e9:g} GHz"
            f" ({error}); its band ends put its slowest code at {anchor_hz / 1e9:.3f} GHz, and it runs again sized"
            " for that")
        place = folder / "anchor_sized"
        anchor = dcosweep.sweep(ANCHOR, place, corner, PERIODS, SETTLE, [anchor_hz] * len(ANCHOR), ANCHOR_MARGIN,
                                check)
    for run in anchor["runs"]:
        note({"name": f"staircase near 4 GHz ({run['name']})", "cpu_s": run["cpu_s"], "points": run["points"]})
    codes, measured = list(ANCHOR), list(anchor["frequencies"])

    # settling of the band change, from the same transient
    switch = dcosweep.LEAD + _dwell(anchor_hz, ANCHOR_MARGIN)
    waves = spice.read_raw(place / "run00" / "out.raw")
    time, voltage = waves["time"], waves["v(out)"]
    edges = measure.rising_edges(time, voltage, values["vdd"] / 2)
    start = dcosweep.LEAD + SETTLE / (ANCHOR_MARGIN * anchor_hz) + dcosweep.EDGE
    edges = edges[(edges > start) & (edges < switch + _dwell(anchor_hz, ANCHOR_MARGIN))]
    settling = fit_settling(edges, switch)
    for found, code, what in ((settling["before_hz"], ANCHOR[0], "before"), (settling["after_hz"], ANCHOR[1], "after")):
        staircase = measured[ANCHOR.index(code)]
        if abs(found / staircase - 1) > 5e-4:
            raise FitError(f"the settling fit finds {found / 1e9:.5f} GHz {what} the band change where the staircase"
                           f" measured {staircase / 1e9:.5f} GHz, so the staircase's schedule has moved")
    log(f"band change {ANCHOR[0]} to {ANCHOR[1]}: first-order time constant {settling['tau_s'] * 1e12:.0f} ps, "
        f"{(settling['switch_s'] - switch) * 1e12:.0f} ps after the code source, edge residual "
        f"{settling['rms_s'] * 1e12:.2f} ps rms")

    # near 3.0, 4.5 and 5.0 GHz, bands placed by the law of the first staircase
    local = fit_law(codes, measured, LOCAL_TERMS)
    regions = []
    for ratio in (12, 18, HIGH_RATIO):
        band = hold(local, ratio * REFERENCE_HZ)[0]
        for shift, fine in ((-1, FINES // 2), (0, 0), (0, FINES - 1), (1, FINES // 2)):
            code = (min(max(band + shift, 0), BANDS - 1), fine)
            if code not in regions and code not in codes:
                regions.append(code)
    estimates = list(frequency(local, *np.array(regions).T))
    ends = dcosweep.sweep(regions, folder / "regions", corner, PERIODS, SETTLE, estimates, MARGIN, check)
    for run in ends["runs"]:
        note({"name": f"staircase near 3.0, 4.5 and 5.0 GHz ({run['name']})", "cpu_s": run["cpu_s"],
              "points": run["points"]})
    codes += regions
    measured += list(ends["frequencies"])

    law = fit_law(codes, measured)
    error_hz, error_lsb = fit_errors(law, codes, measured)
    log("fit check, model against staircase:")
    log("  band  fine  measured GHz  model GHz  error MHz  error LSB")
    for (band, fine), value, hz, lsb in zip(codes, measured, error_hz, error_lsb):
        log(f"  {band:4d}  {fine:4d}  {value / 1e9:12.5f}  {(value + hz) / 1e9:9.5f}  {hz / 1e6:9.3f}  {lsb:+9.3f}")

    # divider, retime and detector
    divider, run = measure_divider(folder / "divider", corner)
    note(run)
    log(f"divider and retime delay at ratio 16, 4 GHz: {divider['delay_s'] * 1e12:.2f} ps "
        f"({divider['cycles']} dco periods and {divider['clock_to_q_s'] * 1e12:.2f} ps clock-to-q)")
    if detector_offset_ps is None:
        offset_ps, offset_step, offset_cpu = measure_offset(folder / "offset", corner, narrow_offset)
        rounds = "narrow search" if narrow_offset else "three rounds"
        note({"name": f"detector offset, {rounds} at {offset_step * 1e12:g} ps, aborted tries included",
              "cpu_s": offset_cpu, "points": 0})
        log(f"detector systematic offset {offset_ps:.2f} ps")
    else:
        offset_ps = float(detector_offset_ps)
        log(f"detector systematic offset {offset_ps:.2f} ps, as given")

    result = {"corner": corner or spice.corner_name(), **{name: values[name] for name in
              ("vdd", "temp", "res_scale", "cap_scale", "wire_scale")},
              "step_s": step, **law, "band_tau_s": settling["tau_s"], "band_delay_s": settling["switch_s"] - switch,
              "divider_delay_s": divider["delay_s"], "retime_cycles": divider["cycles"],
              "clock_to_q_s": divider["clock_to_q_s"], "detector_offset_s": offset_ps * 1e-12}
    # a fault at ratio 20 is kept with the fit, so that the figures of the other ratios are still made
    measured_bands = [code[0] for code in codes]
    for ratio in (*RATIOS, HIGH_RATIO):
        try:
            band, fine, _ = hold(law, ratio * REFERENCE_HZ)
            if not min(measured_bands) <= band <= max(measured_bands):
                raise FitError(f"ratio {ratio}: the law puts the lock code in band {band}, outside the measured "
                               f"bands {min(measured_bands)} to {max(measured_bands)}")
        except (TuningError, FitError) as error:
            if ratio != HIGH_RATIO:
                raise
            result["high_fault"] = str(error)
            log(f"ratio {ratio}: no lock code, {error}")
            continue
        result.update({f"band_{ratio}": band, f"fine_{ratio}": fine,
                       f"lsb_hz_{ratio}": float(fine_step(law, band, fine))})
        log(f"ratio {ratio}: band {band} fine {fine}, fine step {result[f'lsb_hz_{ratio}'] / 1e6:.3f} MHz")
    result["fit_error_lsb"] = float(np.max(np.abs(error_lsb)))
    result["codes"] = len(codes)
    result["cpu_s"] = sum(run["cpu_s"] for run in runs)
    log(f"largest fit error {result['fit_error_lsb']:.3f} LSB over {len(codes)} codes, "
        f"block measurements {result['cpu_s']:.1f} CPU s")
    result["runs"] = runs
    result["measured"] = list(zip(codes, measured))
    return result


def write_table(path, rows, command):
    path = Path(path)
    with path.open("w", newline="") as stream:
        stream.write(f"# generated by {command}, do not edit\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row[name] if isinstance(row[name], str) else
                             str(int(row[name])) if name in INTEGERS else f"{row[name]:.12g}" for name in COLUMNS])


def read_table(path):
    """Fitted rows by corner, every column checked."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated by"):
        raise ValueError(f"{path}: the first line does not name its generator")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header is None or tuple(header) != COLUMNS:
        raise ValueError(f"{path}: columns differ from {', '.join(COLUMNS)}")
    rows = {}
    for number, fields in enumerate(reader, 3):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(COLUMNS)} expected")
        row = {"corner": fields[0]}
        for name, field in zip(COLUMNS[1:], fields[1:]):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} {field!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            if name in INTEGERS:
                if value != int(value):
                    raise ValueError(f"{path}:{number}: {name} {field} is not a whole number")
                value = int(value)
            row[name] = value
        if row["corner"] in rows:
            raise ValueError(f"{path}:{number}: corner {row['corner']} given twice")
        rows[row["corner"]] = row
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def main():
    parser = argparse.ArgumentParser(description="block measurements and fit of the loop model")
    parser.add_argument("--corner", default=None, help="one corner, printed")
    parser.add_argument("--table", type=Path, help="fit every corner and write the table here")
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "model-fit")
    parser.add_argument("--step-ps", type=float, default=STEP * 1e12)
    options = parser.parse_args()
    if options.table is None and options.corner is None:
        parser.error("give --corner or --table")
    corners = CORNERS if options.table else (options.corner,)
    rows = []
    for corner in corners:
        print(f"corner {corner}", flush=True)
        rows.append(fit(options.folder / corner, corner, options.step_ps * 1e-12,
                        lambda text: print(text, flush=True)))
    if options.table:
        command = "python3 -m menhir.modelfit --table " + (str(options.table) if not options.table.is_absolute()
                                                            else options.table.name)
        write_table(options.table, rows, command)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FitError, ValueError, spice.SimulationError, offset.OffsetError) as error:
        print(f"model fit failed: {error}", file=sys.stderr)
        sys.exit(1)
