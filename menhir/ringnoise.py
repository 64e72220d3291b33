import math
import re
from pathlib import Path

import numpy as np

from menhir import dcosweep, jitter, measure, offset, spice

RING = ("p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4")
D2S = ("ga", "gb", "a", "b", "spare", "load")
GOLDEN = (math.sqrt(5) - 1) / 2

# the kicks start once the bias's start has fallen (12 ns) and the ring supply's set point and regulator have
# settled from the start (dcosweep.LEAD); what is left of its settling is common to both runs, so it cancels in
# their difference. At 5.5 ns, inside the start, no crossing came before the first kick at tt on the regulated
# supply.
LEAD = 40e-9
KICK_WIDTH = 2e-12
SPACING = 3
SETTLE = 1.0
VRING_SPACING = 8
STEP = 2e-12
NOISE_FREQUENCIES = (1e3, 1e10)
NOISE_POINTS = 12
EDGE_POINTS = 4
EDGE_STEP = 1e-12
ISF_ORDER = 4
BOLTZMANN = 1.380649e-23

# timing paths as (node, rising) in path order, and the budget's groups of their edges
FEEDBACK_PATH = (("xfb.qb", False), ("fbq", True), ("xpd.f1", False), ("xpd.f2", True), ("xpd.fbb", False),
                 ("xpd.fbd", True))
REFERENCE_PATH = (("xrr.qb", False), ("refq", True), ("xpd.refb", False), ("xpd.clk", True))
D2S_PATH = (("xdco.xout.a", False), ("out", True))
GROUPS = {"retime": ("xfb.qb", "fbq", "xrr.qb", "refq"),
          "detector": ("xpd.f1", "xpd.f2", "xpd.fbb", "xpd.fbd", "xpd.refb", "xpd.clk"),
          "d2s": ("xdco.xout.a", "out")}


class NoiseError(RuntimeError):
    pass


def kick_plan(period, ring_kicks=20, n_kicks=6, doubled=3, vring_kicks=2, lead=LEAD):
    """Kicks as (node, time, charge multiple), in time order.

    Kicks sit a whole number of periods apart plus an offset that follows the golden ratio, so they spread
    evenly over the cycle when the period is known to a percent or so. Each doubled kick repeats the phase of
    the ring kick before it, to check linearity."""
    plan, time = [], lead
    nodes = ["p1"] * ring_kicks
    for index in range(n_kicks):
        nodes[(index * ring_kicks) // n_kicks + 1] = "n1"
    twins = {(index + 1) * ring_kicks // (doubled + 1) for index in range(doubled)}
    for index, node in enumerate(nodes):
        offset_fraction = (index * GOLDEN) % 1.0
        plan.append((node, time + offset_fraction * period, 1.0))
        time += SPACING * period
        if index in twins:
            plan.append((node, time + offset_fraction * period, 2.0))
            time += SPACING * period
    for index in range(vring_kicks):
        plan.append(("vring", time + index * VRING_SPACING * period, 1.0))
    stop = time + vring_kicks * VRING_SPACING * period
    return plan, stop


def _kick_sources(plan, charge, vring_charge, scale):
    lines = []
    for node in ("p1", "n1", "vring"):
        points = [(0.0, 0.0)]
        for target, time, multiple in plan:
            if target != node:
                continue
            amount = (vring_charge if node == "vring" else charge) * multiple * scale
            peak = 2 * amount / KICK_WIDTH
            points += [(time, 0.0), (time + KICK_WIDTH / 2, peak), (time + KICK_WIDTH, 0.0)]
        if len(points) > 1:
            text = " ".join(f"{time:.12g} {value:.6g}" for time, value in points)
            lines.append(f"Ikick{node} 0 xdco.{node} PWL({text})")
    return lines


def _element_lines(text):
    lines = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def internal_nodes(text, instances):
    """Hierarchical names of every node inside the subcircuits of the given top-level instances that is not
    one of their ports, in netlist order: the nodes that a held-node .noise run leaves to its operating point.
    instances maps an instance name to its subcircuit; devices are N (four nodes), R and C (two) and X."""
    bodies, current = {}, None
    for line in _element_lines(text):
        fields = line.split()
        word = fields[0].lower()
        if word == ".subckt":
            current = fields[1].lower()
            bodies[current] = ([field.lower() for field in fields[2:] if "=" not in field], [])
        elif word == ".ends":
            current = None
        elif current is not None:
            bodies[current][1].append(fields)

    def nodes_of(fields):
        kind = fields[0][0].lower()
        if kind == "n":
            return [field.lower() for field in fields[1:5]], None
        if kind in "rc":
            return [field.lower() for field in fields[1:3]], None
        if kind == "x":
            plain = [field.lower() for field in fields[1:] if "=" not in field and not field.startswith("{")]
            return plain[:-1], plain[-1]
        raise ValueError(f"element {fields[0]} of a kind that the walker does not read")

    found = []

    def walk(path, name, depth):
        if depth > 20:
            raise ValueError("subcircuits nest deeper than 20 levels")
        if name not in bodies:
            raise ValueError(f"subcircuit {name} not in the text")
        ports, elements = bodies[name]
        for fields in elements:
            nodes, child = nodes_of(fields)
            for node in nodes:
                if node not in ports and node not in ("0", "gnd") and f"{path}.{node}" not in found:
                    found.append(f"{path}.{node}")
            if child is not None:
                walk(f"{path}.{fields[0].lower()}", child, depth + 1)

    for instance, name in instances.items():
        walk(instance.lower(), name.lower(), 0)
    return found


def nodeset_lines(waves, nodes, start, stop):
    """.nodeset of each node at its mean over a stretch of the baseline transient, so that every operating point
    of the held-node .noise runs starts where the running circuit is."""
    time = waves["time"]
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise NoiseError("no samples of the baseline between the nodeset's start and stop")
    missing = [node for node in nodes if f"v({node})" not in waves]
    if missing:
        raise NoiseError(f"the baseline holds no {', '.join(missing[:3])}")
    values = [f"v({node})={float(np.mean(waves[f'v({node})'][inside])):.6g}" for node in nodes]
    return [".nodeset " + " ".join(values[index:index + 8]) for index in range(0, len(values), 8)]


def free_nodes(corner=None):
    """Nodes of the dco's bias, which the ring-noise runs do not hold and which has more than one operating point.
    The code lines' drivers are left out: they sit at a rail, and with their nodesets as well the d2s edge's white
    term at ff_cold read 41.7 ns rms against 0.152 ps without them or with the bias's alone (runs of 2026-12-23)."""
    text = spice.netlist(dcosweep.CELLS) + "\n" + spice.parents("dco")
    return [node for node in internal_nodes(text, {"xdco": "dco"}) if node.startswith("xdco.xbias.")]


def isf_deck(band, fine, plan, stop, charge, vring_charge, scale, corner=None, step=STEP):
    """The ring bench's dco deck with current kicks into ring nodes and vring, scaled by scale (0 for the
    baseline, which keeps the same breakpoints)."""
    base = dcosweep.deck([(band, fine)], [], stop, step, corner, "dco kicks for the impulse sensitivity")
    circuit, found, _ = base.partition(".save v(out)")
    if not found:
        raise NoiseError("dcosweep.deck no longer ends with its save line")
    saves = ["v(out)", "v(xdco.vring)"] + [f"v(xdco.{node})" for node in RING]
    saves += [f"v(xdco.xout.{node})" for node in D2S]
    # the baseline also keeps the nodes that the noise runs leave free, for their nodesets
    saves += [f"v({node})" for node in free_nodes(corner)] if scale == 0 else []
    return circuit + "\n".join([
        *_kick_sources(plan, charge, vring_charge, scale),
        ".save " + " ".join(saves),
        ".control", "set filetype=binary",
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
        "write kicks.raw", ".endc", ".end"]) + "\n"


def ring_crossings(time, difference, period):
    """Zero crossings of p1 - n1, both ways. A kick that lands on a crossing can cross back and forth within
    a picosecond, so any two crossings closer than a quarter period are dropped as a pair."""
    rises = measure.rising_edges(time, difference, 0.0)
    falls = measure.falling_edges(time, difference, 0.0)
    crossings = np.sort(np.concatenate([rises, falls]))
    kept = []
    for moment in crossings:
        if kept and moment - kept[-1] < period / 4:
            kept.pop()
        else:
            kept.append(moment)
    return np.array(kept), rises


def kick_response(plan, period, time, baseline, kicked):
    """Shift of the ring's crossings (p1 - n1) caused by each kick, and the kick's phase from the rising
    crossing.

    Each kick's shift is the settled shift after it less the settled shift before it, so a slow common drift
    between kicks drops out. Rising and falling crossings are averaged in pairs, which removes a duty change
    that a kick leaves for a few cycles."""
    base, rises = ring_crossings(time, baseline, period)
    moved, _ = ring_crossings(time, kicked, period)
    if moved.size != base.size:
        raise NoiseError(f"{moved.size} ring crossings with kicks against {base.size} without")
    shift = moved - base
    if np.max(np.abs(shift)) > period / 8:
        raise NoiseError(f"a crossing moved {np.max(np.abs(shift)) * 1e12:.1f} ps, kicks too large")
    before = shift[base < plan[0][1]]
    if before.size == 0 or np.max(np.abs(before)) > 1e-16:
        raise NoiseError("the runs differ before the first kick")

    rows, settled = [], 0.0
    for index, (node, start, multiple) in enumerate(plan):
        stop = plan[index + 1][1] if index + 1 < len(plan) else time[-1]
        window = np.flatnonzero((base > start + SETTLE * period) & (base < stop))
        window = window[window.size % 2:]
        if window.size == 0:
            raise NoiseError(f"no crossing pair settles after the kick at {start * 1e9:.3f} ns")
        pairs = shift[window].reshape(-1, 2).mean(axis=1)
        after = float(np.mean(pairs))
        earlier = rises[rises <= start + KICK_WIDTH / 2]
        later = rises[rises > start + KICK_WIDTH / 2]
        if earlier.size == 0 or later.size == 0:
            raise NoiseError(f"kick at {start * 1e9:.3f} ns lies outside the ring's cycles")
        phase = (start + KICK_WIDTH / 2 - earlier[-1]) / (later[0] - earlier[-1])
        rows.append({"node": node, "time": start, "multiple": multiple, "phase": phase,
                     "shift": after - settled, "spread": float(np.ptp(pairs))})
        settled = after
    return rows


def output_shift(time, baseline, kicked, threshold, periods=4):
    """Mean shift of the d2s output edges over the last periods of the runs.

    The kicks move the edges by a small share of an interval, so each of the last 2 * periods edges of the run
    without kicks that lie at least an interval before the record's end is matched with the nearest edge of the
    run with kicks; an edge that the shift carries past the record's end does not count. A match farther than a
    quarter interval, or too few edges, fails."""
    base = np.sort(np.concatenate([measure.rising_edges(time, baseline, threshold),
                                   measure.falling_edges(time, baseline, threshold)]))
    moved = np.sort(np.concatenate([measure.rising_edges(time, kicked, threshold),
                                    measure.falling_edges(time, kicked, threshold)]))
    if base.size < 2 * periods + 2 or moved.size < 2 * periods + 2:
        raise NoiseError(f"{moved.size} output edges with kicks and {base.size} without, at least "
                         f"{2 * periods + 2} needed")
    interval = float(np.median(np.diff(base)))
    chosen = base[base < time[-1] - interval][-2 * periods:]
    if chosen.size < 2 * periods:
        raise NoiseError(f"{chosen.size} output edges an interval before the end, {2 * periods} needed")
    nearest = moved[np.argmin(np.abs(moved[None, :] - chosen[:, None]), axis=1)]
    if np.max(np.abs(nearest - chosen)) > interval / 4:
        raise NoiseError(f"an output edge with kicks lies {np.max(np.abs(nearest - chosen)) * 1e12:.1f} ps from "
                         f"its edge without, over a quarter of the {interval * 1e12:.1f} ps interval")
    return float(np.mean(nearest - chosen))


def isf(band, fine, folder, corner=None, frequency_hz=4.0e9, charge=1e-15, vring_charge=20e-15, step=STEP):
    """Timing sensitivity (s/C) of the ring to charge kicked into p1, n1 and vring, from one run with kicks
    and one without from the same start.

    The shifts are read on the ring's crossings, which settle within a period of a kick. The d2s output is
    ac-coupled and its bias takes about 2 ns (200 kohm and 10 fF) to recover from a kick, so its edges are
    compared only at the end of the runs, as a check of the total shift."""
    folder = Path(folder)
    period = 1 / frequency_hz
    plan, stop = kick_plan(period)
    runs, waves = [], {}
    for name, scale in (("baseline", 0.0), ("kicked", 1.0)):
        deck = isf_deck(band, fine, plan, stop, charge, vring_charge, scale, corner, step)
        result = spice.run(deck, folder / name, name)
        runs.append({"name": f"isf {name}", "cpu_s": result["cpu_s"], "points": result["points"]})
        waves[name] = spice.read_raw(folder / name / "kicks.raw")
    if runs[0]["points"] != runs[1]["points"]:
        raise NoiseError(f"the runs took {runs[0]['points']} and {runs[1]['points']} time points, so their "
                         "time steps differ and the difference is not the kicks' alone")
    base, kicked = waves["baseline"], waves["kicked"]
    time = base["time"]
    if not np.array_equal(time[: time.size // 8], kicked["time"][: time.size // 8]):
        raise NoiseError("the runs do not share their time points")
    threshold = spice.corner_values(corner)["vdd"] / 2
    difference = {name: wave["v(xdco.p1)"] - wave["v(xdco.n1)"] for name, wave in waves.items()}
    rows = kick_response(plan, period, time, difference["baseline"], difference["kicked"])
    ring_total = float(np.mean((ring_crossings(time, difference["kicked"], period)[0]
                                - ring_crossings(time, difference["baseline"], period)[0])[-8:]))
    output_total = output_shift(time, base["v(out)"], kicked["v(out)"], threshold)
    for row in rows:
        row["sensitivity"] = row["shift"] / (row["multiple"] * (vring_charge if row["node"] == "vring" else charge))
    measured = measure.mean_period(time, base["v(out)"], threshold, start=time[-1] / 2)
    return {"rows": rows, "runs": runs, "baseline": base, "period": measured, "charge": charge,
            "vring_charge": vring_charge, "ring_total": ring_total, "output_total": output_total}


def noise_runs(circuit, holds, cases, folder, name, frequencies=NOISE_FREQUENCIES, per_decade=1,
               shunt=True):
    """One ngspice run of .noise at several bias points, each node of holds held by a source at its value.

    cases is a list of {"values": {node: volts}, "senses": [node, ...]}. For each case and sensed node it gives
    the current through the holding source (a CCVS of 1 ohm turns it into the voltage that .noise reports),
    split by device into white and flicker density in A^2/Hz, and the holding source's dc current.
    ngspice runs .noise only with the Sparse 1.3 solver (option sparse), since KLU refuses it."""
    holds = list(holds)
    index = {node: number for number, node in enumerate(holds)}
    sensed = sorted({node for case in cases for node in case["senses"]}, key=index.get)
    if not cases or any(node not in index for node in sensed):
        raise NoiseError("every sensed node must be held, and at least one case is needed")
    lines = [f"* {name}", circuit]
    for node, number in index.items():
        lines.append(f"Vhold{number} {node} 0 dc 0" + (" ac 1" if node in sensed else ""))
    for node in sensed:
        lines.append(f"Hsense{index[node]} sense{index[node]} 0 Vhold{index[node]} 1")
    # shunt: 1 Tohm from every node to ground, whose 0.017 fA^2/Hz of current noise and pA of current are far under
    # every device's
    lines += [".options rshunt=1e12"] * shunt + [".control", "set filetype=binary", "option sparse"]
    files = []
    for number, case in enumerate(cases):
        missing = set(holds) - set(case["values"])
        if missing:
            raise NoiseError(f"case {number} has no value for {sorted(missing)[:3]}")
        lines += [f"alter @vhold{index[node]}[dc]={case['values'][node]:.9g}" for node in holds]
        lines += ["op", "print " + " ".join(f"i(vhold{index[node]})" for node in case["senses"])]
        for node in case["senses"]:
            files.append((number, node, f"case{number}_sense{index[node]}.raw"))
            # every plot is dropped once written, because ngspice slows with each plot that it keeps (a hundred
            # analyses took 217 CPU s kept and 5 s dropped), and the next analysis's plots are then noise1 and noise2
            lines += [f"noise v(sense{index[node]}) vhold{index[node]} dec {per_decade} "
                      f"{frequencies[0]:g} {frequencies[1]:g} 1",
                      "setplot noise1", f"write {files[-1][2]}", "destroy all"]
    lines += [".endc", ".end"]
    folder = Path(folder)
    result = spice.run("\n".join(lines) + "\n", folder, name)

    currents = [float(value) for value in re.findall(r"^i\(vhold\d+\)\s*=\s*([-+0-9.eE]+)", result["log"], re.M)]
    expected = sum(len(case["senses"]) for case in cases)
    if len(currents) != expected:
        raise NoiseError(f"{name}: {len(currents)} holding currents printed, {expected} expected")
    found = [[None] * len(case["senses"]) for case in cases]
    for (number, node, file), current in zip(files, currents):
        raw = spice.read_raw(folder / file)
        devices = [key[len("onoise_"):-len("_1overf")] for key in raw
                   if key.startswith("onoise_") and key.endswith("_1overf")]
        if not devices:
            raise NoiseError(f"{file}: no device noise, the run needs the summary argument of .noise")
        total = np.array([raw[f"onoise_{device}"] ** 2 for device in devices])
        flicker = np.array([raw[f"onoise_{device}_1overf"] ** 2 for device in devices])
        if not np.allclose(total.sum(axis=0), raw["onoise_spectrum"] ** 2, rtol=1e-6, atol=0):
            raise NoiseError(f"{file}: the devices do not add up to the total noise")
        found[number][cases[number]["senses"].index(node)] = {
            "frequency": raw["frequency"], "devices": devices, "white": np.clip(total - flicker, 0, None),
            "flicker": flicker, "current": current}
    return found, {"name": name, "cpu_s": result["cpu_s"], "analyses": len(files)}


def dco_circuit(band, fine, corner=None):
    """The dco and its spine_segment load at a held code and a dc supply, for .noise."""
    vdd = spice.corner_values(corner)["vdd"]
    lines = [spice.header(corner), spice.netlist(dcosweep.CELLS), spice.parents("dco"),
             "Vsupply vdd 0 {vdd}", "Vground vss 0 0", "Vstart bias_start 0 0"]
    for line, level in enumerate(dcosweep.bits(band, fine)):
        lines += [f"Vcode{line} code{line} 0 {level * vdd:g}",
                  f"Rcode{line} code{line} d{line} {{{dcosweep.SOURCE_OHMS:g}*res_scale}}"]
    ports = " ".join(f"d{line}" for line in range(dcosweep.BAND_BITS + dcosweep.FINE_BITS))
    lines += [f"Xdco {ports} out vdd vss bias_start dco", "Xload out spine vdd vss spine_segment"]
    return "\n".join(lines)


def operating_point_failed(log):
    """True where an ngspice log shows an operating point that could not be found."""
    log = Path(log)
    return log.exists() and "operating point could not be simulated" in log.read_text(errors="replace")


def edge_window(time, voltage, crossing, rising, low, high, points=EDGE_POINTS):
    """Times from where the edge leaves its rail (a tenth of the swing) to its crossing at mid-swing."""
    before = time <= crossing
    swing = high - low
    if rising:
        resting = np.flatnonzero(before & (voltage <= low + 0.1 * swing))
    else:
        resting = np.flatnonzero(before & (voltage >= high - 0.1 * swing))
    if resting.size == 0:
        raise NoiseError(f"the edge at {crossing * 1e9:.4f} ns never rests at its rail before it")
    start = time[resting[-1]]
    return np.linspace(start, crossing, points)


def crossing_near(time, voltage, level, rising, near, span):
    edges = measure.rising_edges(time, voltage, level) if rising else measure.falling_edges(time, voltage, level)
    edges = edges[np.abs(edges - near) < span]
    if edges.size == 0:
        raise NoiseError(f"no {'rising' if rising else 'falling'} crossing within {span * 1e12:.0f} ps of "
                         f"{near * 1e9:.4f} ns")
    return float(edges[np.argmin(np.abs(edges - near))])


def edge_cases(waves, path, near, span, vdd, holds):
    """Bias points over each edge of a timing path. path holds (node, rising) pairs in the order of the path."""
    time = waves["time"]
    cases, windows = [], []
    for node, rising in path:
        voltage = waves[f"v({node})"]
        crossing = crossing_near(time, voltage, vdd / 2, rising, near, span)
        times = edge_window(time, voltage, crossing, rising, 0.0, vdd)
        slew = abs(float(np.interp(crossing + 0.5e-12, time, voltage) - np.interp(crossing - 0.5e-12, time, voltage)))
        windows.append({"node": node, "times": times, "first": len(cases), "slew": slew / 1e-12})
        for moment in times:
            cases.append({"values": {hold: float(np.interp(moment, time, waves[f"v({hold})"])) for hold in holds},
                          "senses": [node]})
        near = crossing
    return cases, windows


def edge_terms(windows, found, frequency, kelvin):
    """White timing variance and flicker timing density of each edge from its bias points.

    The white part is the charge that the node's noise current adds between the edge leaving its rail and its
    crossing, over the charging current at the crossing, plus the kT/C noise that the node holds at the rail,
    with C taken as the charging current over the slew."""
    terms = []
    for window in windows:
        rows = [found[window["first"] + index][0] for index in range(len(window["times"]))]
        charging = abs(rows[-1]["current"])
        if charging <= 0:
            raise NoiseError(f"{window['node']}: no current at its crossing")
        white = np.array([_white_level(row) for row in rows])
        flicker = np.array([np.sqrt(row["flicker"].sum(axis=0)) for row in rows])
        times = window["times"]
        variance = np.trapezoid(white / 2, times) / charging ** 2 + BOLTZMANN * kelvin / (charging * window["slew"])
        density = (np.trapezoid(flicker, times, axis=0) / charging) ** 2
        terms.append({"node": window["node"], "white_s2": float(variance), "frequency": frequency,
                      "flicker_s2_per_hz": density, "charging_a": charging, "slew_v_per_s": window["slew"],
                      "window_ps": (times[-1] - times[0]) * 1e12})
    return terms


def _white_level(row):
    """White density of the node at the noise grid point nearest 1 GHz, summed over its devices."""
    frequency = row["frequency"]
    return float(row["white"].sum(axis=0)[np.argmin(np.abs(np.log(frequency / 1e9)))])


def ring_noise(band, fine, baseline, folder, corner=None, points=NOISE_POINTS):
    """Noise current densities of ring nodes p1 and n1 at points over the baseline's last whole cycle, the ring
    supply regulator's output noise with the ring's measured gain against its supply, and the d2s output edge's
    terms."""
    vdd = spice.corner_values(corner)["vdd"]
    time = baseline["time"]
    rises = measure.rising_edges(time, baseline["v(xdco.p1)"] - baseline["v(xdco.n1)"], 0.0)
    if rises.size < 3:
        raise NoiseError("the baseline has fewer than three cycles of the ring")
    start, stop = rises[-2], rises[-1]
    phases = np.arange(points) / points
    holds = [f"xdco.{node}" for node in RING] + ["xdco.vring"] + [f"xdco.xout.{node}" for node in D2S] + ["out"]
    cases = []
    for number, phase in enumerate(phases):
        moment = start + phase * (stop - start)
        senses = ["xdco.p1", "xdco.n1"]
        cases.append({"values": {hold: float(np.interp(moment, time, baseline[f"v({hold})"])) for hold in holds},
                      "senses": senses})
    out = baseline["v(out)"]
    last = measure.rising_edges(time, out, vdd / 2)[-1]
    edge_list, windows = edge_cases(baseline, D2S_PATH, last, 150e-12, vdd, holds)
    for window in windows:
        window["first"] += len(cases)
    # every case's free nodes start from the running circuit's, which the operating point at ss, 0.665 V, -40 C
    # did not find from ngspice's own start at two of the held points
    circuit = "\n".join([dco_circuit(band, fine, corner), *nodeset_lines(baseline, free_nodes(corner), start, stop)])
    # ngspice's operating point at the held points is fragile: at ff_cold with doubled wire loads two points found
    # none without the 1 Tohm shunts, and at ss, 0.665 V, -40 C two found none with them (runs of 2026-12-23), so
    # the run goes with the shunts and, where an operating point fails, once more without them
    try:
        found, run = noise_runs(circuit, holds, cases + edge_list, folder, "ring_noise")
    except spice.SimulationError as error:
        if not operating_point_failed(Path(folder) / "ring_noise.log"):
            raise
        spent = error.cpu_s
        found, run = noise_runs(circuit, holds, cases + edge_list, folder, "ring_noise_unshunted", shunt=False)
        run = dict(run, cpu_s=run["cpu_s"] + spent, name="ring_noise, shunted then unshunted")

    nodes = {}
    for position, node in enumerate(("p1", "n1")):
        rows = [found[number][position] for number in range(points)]
        devices = sorted(set().union(*(row["devices"] for row in rows)))
        flicker = np.zeros((points, len(devices), rows[0]["frequency"].size))
        for number, row in enumerate(rows):
            for device, values in zip(row["devices"], row["flicker"]):
                flicker[number, devices.index(device)] = values
        nodes[node] = {"white": np.array([_white_level(row) for row in rows]), "flicker": flicker,
                       "devices": devices}
    regulator = regulator_noise(circuit, baseline, start, holds, folder)
    gain = ring_supply_gain(band, fine, regulator["vring"], Path(folder) / "supply_gain", corner)
    return {"phases": phases, "frequency": found[0][0]["frequency"], "nodes": nodes,
            "regulator": {**regulator, **gain},
            "d2s": edge_terms(windows, found, found[0][0]["frequency"], _kelvin(corner)),
            "cycle": (start, stop), "runs": [run, regulator["run"]] + gain["runs"]}


def regulator_noise(circuit, baseline, moment, holds, folder, frequencies=NOISE_FREQUENCIES, per_decade=10):
    """Output voltage noise of the ring supply regulator at vring (V^2/Hz), with its loop closed and the ring at the
    baseline's state at moment as its load: .noise of v(xdco.vring) with every node of holds but vring held, and
    the shares of the bias cell's devices summed. The regulator's own noise reaches vring at unity up to its
    crossover and falls beyond it, so the density carries its bandwidth."""
    held = [node for node in holds if node != "xdco.vring"]
    values = {node: float(np.interp(moment, baseline["time"], baseline[f"v({node})"])) for node in held}
    lines = ["* regulator noise", circuit]
    lines += [f"Vhold{number} {node} 0 dc {values[node]:.9g}" for number, node in enumerate(held)]
    # .noise needs an input source with an ac value; this one drives only its resistor
    lines += ["Vnin nin 0 dc 0 ac 1", "Rnin nin 0 1k", ".control", "set filetype=binary", "option sparse", "op",
              "print v(xdco.vring)",
              f"noise v(xdco.vring) vnin dec {per_decade} {frequencies[0]:g} {frequencies[1]:g} 1",
              "setplot noise1", "write regulator.raw", ".endc", ".end"]
    folder = Path(folder) / "regulator"
    result = spice.run("\n".join(lines) + "\n", folder, "regulator")
    level = re.findall(r"^v\(xdco\.vring\)\s*=\s*([-+0-9.eE]+)", result["log"], re.M)
    if len(level) != 1:
        raise NoiseError("the regulator's noise run printed no ring supply")
    raw = spice.read_raw(folder / "regulator.raw")
    devices = [key[len("onoise_"):-len("_1overf")] for key in raw
               if key.startswith("onoise_") and key.endswith("_1overf")]
    ours = [device for device in devices if ".xbias." in device]
    if not ours:
        raise NoiseError("regulator.raw: no device of the bias cell in the noise summary")
    density = sum(raw[f"onoise_{device}"] ** 2 for device in ours)
    flicker = sum(raw[f"onoise_{device}_1overf"] ** 2 for device in ours)
    return {"frequency": raw["frequency"], "density": density, "flicker": flicker, "vring": float(level[0]),
            "run": {"name": "regulator noise", "cpu_s": result["cpu_s"], "analyses": 1}}


SUPPLY_GAIN_STEP = 5e-3
SUPPLY_GAIN_STOP = 12e-9
SUPPLY_GAIN_FROM = 6e-9


def ring_supply_gain(band, fine, vring, folder, corner=None, step=2.5e-12):
    """The ring's frequency against its own supply (Hz/V) at one code: the dco with an ideal source in place of
    the bias, at vring and SUPPLY_GAIN_STEP below it, the frequency pooled over the ring's nodes. Also the mean
    current that the ring draws from that source at both, and so its incremental load (ohm)."""
    vdd = spice.corner_values(corner)["vdd"]
    parent = spice.parents("dco")
    if "xbias vring vdd vss bias_start bias" not in parent:
        raise NoiseError("the dco has no bias instance to replace")
    parent = parent.replace("xbias vring vdd vss bias_start bias", "Vring vring vss {vring}")
    found, runs, currents = [], [], []
    for volts in (vring, vring - SUPPLY_GAIN_STEP):
        lines = ["* ring against its own supply", spice.header(corner), spice.netlist(dcosweep.CELLS), parent,
                 ".options method=trap", f".param vring={volts:.6g}", f"Vsupply vdd 0 PWL(0 0 {dcosweep.RAMP:g} {vdd})",
                 "Vground vss 0 0", "Vstart bias_start 0 0"]
        for line, level in enumerate(dcosweep.bits(band, fine)):
            lines.append(f"Vcode{line} d{line} 0 PWL(0 0 {dcosweep.RAMP:g} {level * vdd:g})")
        ports = " ".join(f"d{line}" for line in range(dcosweep.BAND_BITS + dcosweep.FINE_BITS))
        probes = " ".join(f"v(xdco.{node})" for node in RING) + " i(v.xdco.vring)"
        lines += [f"Xdco {ports} out vdd vss bias_start dco", "Xload out spine vdd vss spine_segment",
                  f".save {probes}", ".control", f"tran {step:g} {SUPPLY_GAIN_STOP:g} 0 {step:g}",
                  f"write out.raw {probes}", ".endc", ".end"]
        where = Path(folder) / f"vring_{volts * 1e3:.1f}mV"
        result = spice.run("\n".join(lines) + "\n", where, "gain")
        waves = spice.read_raw(where / "out.raw")
        time = waves["time"]
        late = time >= SUPPLY_GAIN_FROM
        ring = [waves[f"v(xdco.{node})"] for node in RING]
        thresholds = [float((wave[late].max() + wave[late].min()) / 2) for wave in ring]
        found.append(float(measure.pooled_frequencies(time, ring, thresholds,
                                                      [(SUPPLY_GAIN_FROM, SUPPLY_GAIN_STOP)], 6)[0]))
        drawn = -waves["i(v.xdco.vring)"]
        currents.append(float(np.trapezoid(drawn[late], time[late]) / (time[late][-1] - time[late][0])))
        runs.append({"name": f"ring at {volts:.4f} V", "cpu_s": result["cpu_s"], "points": result["points"]})
    gain = (found[0] - found[1]) / SUPPLY_GAIN_STEP
    if not gain > 0:
        raise NoiseError(f"the ring slows as its supply rises ({found[0]:.6g} and {found[1]:.6g} Hz)")
    if not currents[0] > currents[1] > 0:
        raise NoiseError(f"the ring draws {currents[0]:.6g} and {currents[1]:.6g} A at its two supplies")
    return {"gain_hz_per_v": gain, "gain_hz": tuple(found), "current_a": tuple(currents),
            "load_ohm": SUPPLY_GAIN_STEP / (currents[0] - currents[1]), "runs": runs}


def detector_noise(folder, corner=None, step=EDGE_STEP):
    """Edge terms of the retime flops and the detector inputs, from one reference cycle of the detector bench
    and .noise at bias points over each edge of the two timing paths."""
    header, netlist = spice.header(corner), spice.netlist(offset.CELLS + (offset.DRIVER,))
    vdd = spice.corner_values(corner)["vdd"]
    # the first cycle settles the latches after power-up, as in the offset bench, and the second is used
    deck = offset.deck(header, netlist, [0.0, 0.0], vdd, step)
    body, found, control = deck.partition(".control")
    analysis = [line for line in control.splitlines() if line.startswith(("option", "tran"))]
    if not found or not any(line.startswith("tran") for line in analysis):
        raise NoiseError("the detector deck has no transient in its control block")
    control = "\n".join([".control", "set filetype=binary", *analysis, "write edges.raw", ".endc", ".end"]) + "\n"
    folder = Path(folder)
    transient = spice.run(body + control, folder / "edges", "edges")
    waves = spice.read_raw(folder / "edges" / "edges.raw")

    sources = ("vdd ", "vss ", "vdco ", "vdata ", "vref ")
    circuit = [line for line in body.splitlines() if not line.lower().startswith(sources)]
    circuit += ["Vdd vdd 0 {vdd}", "Vss vss 0 0"]
    holds = [key[2:-1] for key in waves if key.startswith("v(") and "#" not in key
             and key[2:-1] not in ("vdd", "vss")]
    edge = offset.FIRST_EDGE + offset.REFERENCE_PERIOD
    feedback, feedback_windows = edge_cases(waves, FEEDBACK_PATH, edge, 150e-12, vdd, holds)
    reference, reference_windows = edge_cases(waves, REFERENCE_PATH, edge, 150e-12, vdd, holds)
    for window in reference_windows:
        window["first"] += len(feedback)
    found, run = noise_runs("\n".join(circuit), holds, feedback + reference, folder / "noise", "edge_noise")
    frequency = found[0][0]["frequency"]
    terms = edge_terms(feedback_windows + reference_windows, found, frequency, _kelvin(corner))
    return {"terms": terms, "runs": [{"name": "detector transient", "cpu_s": transient["cpu_s"],
                                      "points": transient["points"]}, run]}


def _kelvin(corner):
    return spice.corner_values(corner)["temp"] + 273.15


def sources(kicks, noise, detector, path):
    """The budget's noise sources from the kick runs and the .noise runs, and the figures behind them."""
    rows = kicks["rows"]
    singles = [row for row in rows if row["multiple"] == 1 and row["node"] in ("p1", "n1")]
    vring = np.array([row["sensitivity"] for row in rows if row["node"] == "vring"])
    if vring.size == 0 or not singles:
        raise NoiseError("the kick runs hold no ring or vring kicks")
    # n1 is p1 half a cycle later, since four stages of the ring map p1 onto n1
    phase = np.array([(row["phase"] - (0.5 if row["node"] == "n1" else 0.0)) % 1.0 for row in singles])
    values = np.array([row["sensitivity"] for row in singles])
    coefficients = jitter.fit_isf(phase, values, ISF_ORDER)
    residual = values - jitter.isf_at(coefficients, phase)
    fit = {node: float(np.sqrt(np.mean(residual[[row["node"] == node for row in singles]] ** 2)))
           for node in ("p1", "n1")}

    # linearity from each doubled kick against the fit at its own phase
    checks = []
    for row in rows:
        if row["multiple"] == 2:
            expected = float(jitter.isf_at(coefficients, row["phase"] - (0.5 if row["node"] == "n1" else 0.0)))
            checks.append({"phase": row["phase"], "ratio": row["sensitivity"] / expected, "expected_s_per_c": expected})
    if not checks:
        raise NoiseError("the kick runs hold no doubled kick")
    linearity = max(checks, key=lambda check: abs(check["expected_s_per_c"]))

    frequency = noise["frequency"]
    phases = noise["phases"]
    white, flicker = 0.0, np.zeros(frequency.size)
    for node, shift in (("p1", 0.0), ("n1", 0.5)):
        part_white, part_flicker = jitter.isf_frequency_noise(jitter.isf_at(coefficients, phases - shift),
                                                              noise["nodes"][node]["white"],
                                                              noise["nodes"][node]["flicker"])
        # every node of the ring carries the same sensitivity and noise, shifted in phase
        white += 4 * float(part_white)
        flicker += 4 * part_flicker
    regulator = noise["regulator"]
    # the regulator's voltage noise moves the ring's frequency by its measured supply gain
    regulator_rate = (regulator["gain_hz_per_v"] * kicks["period"]) ** 2 * regulator["density"]
    oscillator = {"ring_thermal": {"frequency": frequency, "psd": jitter.timing_density(frequency, white)},
                  "ring_flicker": {"frequency": frequency, "psd": jitter.timing_density(frequency, flicker)},
                  "regulator": {"frequency": regulator["frequency"],
                                "psd": jitter.timing_density(regulator["frequency"], regulator_rate)}}

    terms = detector["terms"] + noise["d2s"]
    edges = {}
    for group, nodes in GROUPS.items():
        chosen = [term for term in terms if term["node"] in nodes]
        if len(chosen) != len(nodes):
            raise NoiseError(f"{group}: {len(chosen)} of {len(nodes)} edges measured")
        edges[group] = {"white_s2": sum(term["white_s2"] for term in chosen), "frequency": chosen[0]["frequency"],
                        "flicker": sum(term["flicker_s2_per_hz"] for term in chosen),
                        "place": "loop" if group == "d2s" else "input"}
    edges.update(path["sources"])
    cycle = jitter.isf_at(coefficients, np.arange(256) / 256)
    figures = {"isf_coefficients": coefficients, "isf_fit_rms": fit, "isf_rms": float(np.sqrt(np.mean(cycle ** 2))),
               "isf_dc": float(coefficients[0]), "linearity": linearity, "vring_s_per_c": vring.tolist(),
               "ring_rate_white": white, "ring_rate_flicker": flicker, "regulator_rate": regulator_rate, "edges": terms,
               "path_edges": path["terms"], "output_hz": 1 / kicks["period"]}
    return {"oscillator": oscillator, "edges": edges}, figures
