import re

import numpy as np

from menhir import spice

CELLS = ("fb_retime", "ref_retime", "bbpd")
DRIVER = "spine_segment"
SIGMA_V = 0.010
# cycles half as long as the loop's read the same flip within 0.1 ps at tt, at half the cost
REFERENCE_PERIOD = 2e-9
DCO_PERIOD = 250e-12
BURST = 4
FIRST_EDGE = 1.5e-9
SAMPLE_AFTER = 1.6e-9
SPAN_PS = 51.2
POINTS = 7
ROUNDS = 3
STEP = 2e-12
RETRY_SCALES = (1.0, 0.97, 0.75, 0.5)

# offsets lie within a few ps of zero and a seed's within a few ps of the systematic one, so each search
# starts from a narrow span, and from the whole one where no flip lies within it
SEED_SPAN_PS = 12.8
SEED_ROUNDS = 2


class OffsetError(RuntimeError):
    pass


def with_mismatch(text, seed, sigma=SIGMA_V):
    """The netlist with a threshold offset on every device of the detector cells.

    The draws go cell by cell in CELLS order and then in file order, so a seed gives the same offsets whatever
    order the cells have in the netlist."""
    lines = text.splitlines()
    devices = {cell: [] for cell in CELLS}
    cell = None
    for number, line in enumerate(lines):
        head = line.split()
        if head and head[0].lower() == ".subckt":
            cell = head[1] if head[1] in CELLS else None
        elif head and head[0].lower() == ".ends":
            cell = None
        elif cell and head and head[0][0] in "Nn":
            devices[cell].append(number)
    generator = np.random.default_rng(seed)
    for cell in CELLS:
        for number, value in zip(devices[cell], generator.normal(0.0, sigma, len(devices[cell]))):
            device, _, comment = lines[number].partition(" $ ")
            if "delvtrand" in device:
                raise OffsetError(f"{cell} already carries a threshold offset")
            lines[number] = f"{device} delvtrand={value:.6f}" + (f" $ {comment}" if comment else "")
    return "\n".join(lines) + "\n"


def _pwl(edges, vdd, level=1.0, rise=15e-12):
    """A source from (time, level) edges of finite slope."""
    points = [f"0 {level * vdd:.6g}"]
    for time, target in edges:
        points.append(f"{time:.6e} {level * vdd:.6g}")
        points.append(f"{time + rise:.6e} {target * vdd:.6g}")
        level = target
    return " ".join(points)


def deck(header, netlist, skews_ps, vdd, step=STEP):
    """One transient with a reference cycle per skew. A positive skew puts the feedback clock edge late.

    The DCO clock runs only for BURST periods either side of the tested edge, to save time steps. The drivers are
    spine segments, which invert, so every source is written inverted. The supply ramps up from zero and the run
    skips the operating point, which does not converge with the latches in it."""
    dco, data, reference, samples = [], [], [], []
    for cycle, skew in enumerate(skews_ps):
        edge = FIRST_EDGE + cycle * REFERENCE_PERIOD
        for index in range(-BURST, BURST):
            dco += [(edge + index * DCO_PERIOD, 0.0), (edge + (index + 0.5) * DCO_PERIOD, 1.0)]
        data += [(edge - DCO_PERIOD / 2, 0.0), (edge + (BURST - 1.5) * DCO_PERIOD, 1.0)]
        reference += [(edge - skew * 1e-12, 0.0), (edge - skew * 1e-12 + REFERENCE_PERIOD / 2, 1.0)]
        samples.append(edge + SAMPLE_AFTER)
    stop = samples[-1] + 10e-12
    threshold = vdd / 2
    measures = []
    for cycle, sample in enumerate(samples):
        start = FIRST_EDGE + cycle * REFERENCE_PERIOD - 2 * DCO_PERIOD / 3
        measures += [f"meas tran early{cycle} find v(early) at={sample:.6e}",
                     f"meas tran fbclk{cycle} when v(fbclk)={threshold} rise=1 td={start:.6e}",
                     f"meas tran refclk{cycle} when v(refclk)={threshold} rise=1 td={start:.6e}",
                     f"meas tran fbq{cycle} when v(fbq)={threshold} rise=1 td={start:.6e}",
                     f"meas tran refq{cycle} when v(refq)={threshold} rise=1 td={start:.6e}"]
    return "\n".join([
        "* detector offset",
        header, netlist,
        "Vdd vdd 0 PWL(0 0 100p {vdd})",
        "Vss vss 0 0",
        f"Vdco dcosrc 0 PWL({_pwl(dco, vdd)})",
        f"Vdata datasrc 0 PWL({_pwl(data, vdd)})",
        f"Vref refsrc 0 PWL({_pwl(reference, vdd)})",
        "Xdco dcosrc fbclk vdd vss spine_segment",
        "Xdata datasrc fbd vdd vss spine_segment",
        "Xref refsrc refclk vdd vss spine_segment",
        "Xfb fbd fbclk fbq vdd vss fb_retime",
        "Xrr refclk refq vdd vss ref_retime",
        "Xpd refq fbq early vdd vss bbpd",
        "Nlp logic early vdd vdd pmos_lvt l=20n nfin=1",
        "Nln logic early vss vss nmos_lvt l=20n nfin=1",
        ".control",
        "option method=trap",
        f"tran {step:.3e} {stop:.6e} 0 {step:.3e} uic",
        *measures,
        ".endc",
        ".end",
    ]) + "\n"


def _measure(log, name):
    found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        raise OffsetError(f"measurement {name} missing")
    return float(found[-1])


def cycles(header, netlist, skews_ps, vdd, folder, name, step=STEP):
    """Runs one transient after a cycle that settles the power-up state. Returns for each cycle early, the clock
    skew at the flops and both clock-to-q delays.

    ngspice can stop one ulp short of a source breakpoint and end on a step that is too small, which a slightly
    shorter maximum step cures, and at ff_cold a fast clock edge can stall the solver at 2 ps, which a step of
    half the size cures. A run that stops with a time step too small is repeated at each shorter step in turn."""
    for attempt, scale in enumerate(RETRY_SCALES):
        try:
            result = spice.run(deck(header, netlist, [0.0, *skews_ps], vdd, step * scale), folder, name)
            break
        except spice.SimulationError:
            if attempt == len(RETRY_SCALES) - 1 or not spice.stalled(folder, name):
                raise
    rows = []
    for cycle in range(1, len(skews_ps) + 1):
        value = {key: _measure(result["log"], f"{key}{cycle}") for key in ("early", "fbclk", "refclk", "fbq", "refq")}
        rows.append({"early": value["early"] > vdd / 2,
                     "skew_ps": (value["fbclk"] - value["refclk"]) * 1e12,
                     "fb_clk_q_ps": (value["fbq"] - value["fbclk"]) * 1e12,
                     "ref_clk_q_ps": (value["refq"] - value["refclk"]) * 1e12})
    return rows, result["cpu_s"]


def offset(header, netlist, vdd, folder, seed=None, step=STEP, center=0.0, span=SPAN_PS, rounds=ROUNDS):
    """Timing offset in ps at which early flips, positive when the loop settles with fb late, and the CPU seconds.

    seed None leaves the devices without mismatch. Each round tests POINTS skews in one transient and keeps the
    interval between the last early decision and the first late one."""
    if seed is not None:
        netlist = with_mismatch(netlist, seed)
    return flip(lambda skews, name: cycles(header, netlist, skews, vdd, folder, name, step), center, span, rounds,
                f"seed{seed}")


def flip(transient, center, span, rounds, label, points=POINTS):
    """Skew in ps at which early flips, and the CPU seconds. transient(skews, name) runs one transient with a
    cycle per skew and returns its rows, each with early and the skew it measured, and its CPU seconds.

    Each round tests points skews and keeps the interval between the last early decision and the first late
    one; the measured skew's mean departure from the intended one is added at the end."""
    low, high, cpu, shift = center - span / 2, center + span / 2, 0.0, []
    for round_index in range(rounds):
        skews = [low + (high - low) * (index + 1) / (points + 1) for index in range(points)]
        rows, seconds = transient(skews, f"{label}_span{span:g}_round{round_index}")
        cpu += seconds
        shift += [row["skew_ps"] - skew for row, skew in zip(rows, skews)]
        decisions = [row["early"] for row in rows]
        if round_index == 0 and len(set(decisions)) == 1:
            raise OffsetError(f"{label}: early is {int(decisions[0])} over the whole span of {span:g} ps")
        bounds = [low, *skews, high]
        late = next((index for index, early in enumerate(decisions) if not early), points)
        low, high = bounds[late], bounds[late + 1]
    return (low + high) / 2 + float(np.mean(shift)), cpu


def over_seeds(header, netlist, vdd, folder, seeds=range(1, 9), step=STEP):
    """Offset without mismatch (systematic), and the worst and rms offset over the seeds, all in ps."""
    try:
        systematic, cpu = offset(header, netlist, vdd, folder, None, step, 0.0, SEED_SPAN_PS, SEED_ROUNDS)
    except OffsetError:
        systematic, cpu = offset(header, netlist, vdd, folder, None, step)
    values = []
    for seed in seeds:
        try:
            value, seconds = offset(header, netlist, vdd, folder, seed, step, systematic, SEED_SPAN_PS, SEED_ROUNDS)
        except OffsetError:
            value, seconds = offset(header, netlist, vdd, folder, seed, step)
        values.append(value)
        cpu += seconds
    values = np.array(values)
    return {"systematic_ps": systematic, "worst_ps": float(values[np.argmax(np.abs(values))]),
            "rms_ps": float(np.sqrt(np.mean(values ** 2))), "offsets_ps": values.tolist(), "cpu_s": cpu}


def sign_check(header, netlist, vdd, folder, skew_ps=10.0):
    """Cycles with fb early by skew_ps, then late by skew_ps, twice. Returns the wrong decisions and the rows."""
    skews = [-skew_ps, skew_ps] * 2
    rows, _ = cycles(header, netlist, skews, vdd, folder, "sign")
    return sum(row["early"] != (skew < 0) for row, skew in zip(rows, skews)), rows
