import numpy as np

from menhir import mismatch, offset, spice
from menhir.loopmeasure import _number, _signal
from menhir.measure import rising_edges

LEAVES = ("spine_segment", "fb_retime", "ref_retime", "bbpd")
DIVIDER_INPUT = "divider_input"
DETECTOR_CELLS = ("fb_retime", "ref_retime", "bbpd")
COPIES = ("xspine", "xreturn", "xreference.xcopy")
DCO_HZ = 4.0e9
PERIODS = 6
REFERENCE_PERIOD = PERIODS / DCO_HZ
# the tested returned edge of each cycle, and the dco periods that the retimed feedback stays high after it,
# longer than the replica flop's pulse as in the loop
TESTED = 4
HIGH_PERIODS = 4
LEAD = 0.2e-9
EDGE = 20e-12
RAMP = 100e-12
STEP = 4e-12
# at ff_cold the kit's models stop this deck with a time step too small at 3 ps and more, and with some seeds'
# offsets at 2 ps, so it starts there at 2 ps and goes down to 1 ps
CORNER_STEPS = {"ff_cold": 2e-12}
RETRY_SCALES = (1.0, 0.75, 0.5)
SIGNALS = ("out", "returned", "ref", "fb", "refq", "early")
# early is read this long before the next cycle's reference edge, after the decision flop has taken it
READ_BEFORE = 250e-12

# five skews a transient, each round narrowing the span sixfold
POINTS = 5
WIDE_SPAN_PS = 51.2
WIDE_ROUNDS = 3
SPAN_PS = 12.8
ROUNDS = 2


class SweepError(RuntimeError):
    pass


def cells():
    text = spice.netlist(LEAVES)
    for parent in ("spine", "reference_path", DIVIDER_INPUT):
        if f".subckt {parent} " not in text.lower():
            text += "\n" + spice.parents(parent)
    return text


def divider_devices(text=None):
    """Devices of the divider-input replica, from the offset parameters (dvt and the device) of its subcircuit."""
    text = spice.parents(DIVIDER_INPUT) if text is None else text
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == DIVIDER_INPUT:
            devices = [word.split("=")[0][3:].lower() for word in words[2:] if word.lower().startswith("dvt")]
            if not devices or not all(devices):
                raise ValueError(f"{DIVIDER_INPUT} takes no offset parameters")
            return devices
    raise ValueError(f"no subcircuit {DIVIDER_INPUT}")


def divider_load(clock, seed=None, instance="xdivider", text=None):
    """Instance line of the divider-input replica on the clock node, its offsets drawn under instance.device.
    seed None leaves them at zero."""
    line = f"{instance} {clock} vdd vss {DIVIDER_INPUT}"
    if seed is None:
        return line
    devices = divider_devices(text)
    offsets = mismatch.draw(seed, [f"{instance}.{device}" for device in devices])
    return line + " " + " ".join(f"dvt{device}={offsets[f'{instance}.{device}']:.6f}" for device in devices)


def corner_step(corner):
    return CORNER_STEPS.get(corner, STEP)


def source_edge(index):
    """Time of the index-th rising edge of the driven dco clock at the source."""
    return LEAD + (index + 0.5) / DCO_HZ


def deck(header, netlist, skews_ps, vdd, delays, seed=None, step=STEP):
    """The reference pin against the spine end through the whole transistor path, one reference cycle a skew.

    The dco clock drives the spine, whose end returns through the return line to the feedback retime flop; its
    data comes from a launch flop on the same returned clock one period ahead, as the divider's output does.
    The reference pin passes through its copy and the replica flop into the detector. delays gives the
    source-to-spine-end, source-to-returned and reference source-to-pin delays in s, from path_delays. A positive
    skew puts the spine end late. seed None leaves every device without mismatch."""
    period = 1 / DCO_HZ
    cycles = len(skews_ps)
    count = (cycles + 2) * PERIODS
    stop = source_edge((cycles + 1) * PERIODS + TESTED) + delays["spine"] + REFERENCE_PERIOD - READ_BEFORE / 2
    clock, arm, reference = [(0.0, vdd)], [(0.0, vdd)], [(0.0, vdd)]
    for index in range(count):
        edge = source_edge(index)
        clock += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0), (edge + period / 2 - EDGE / 2, 0.0),
                  (edge + period / 2 + EDGE / 2, vdd)]
    for cycle, skew in enumerate(skews_ps):
        tested = (cycle + 1) * PERIODS + TESTED
        rise = source_edge(tested - 1) + delays["returned"] - period / 2
        fall = source_edge(tested + HIGH_PERIODS - 1) + delays["returned"] - period / 2
        arm += [(rise - EDGE / 2, vdd), (rise + EDGE / 2, 0.0), (fall - EDGE / 2, 0.0), (fall + EDGE / 2, vdd)]
        pin = source_edge(tested) + delays["spine"] - _number(skew, "skew") * 1e-12 - delays["reference"]
        reference += [(pin - EDGE / 2, vdd), (pin + EDGE / 2, 0.0), (pin + REFERENCE_PERIOD / 2 - EDGE / 2, 0.0),
                      (pin + REFERENCE_PERIOD / 2 + EDGE / 2, vdd)]
    if seed is not None:
        netlist = mismatch.cell_offsets(netlist, DETECTOR_CELLS, seed)
    offsets = {name: (" " + mismatch.spine_parameters(seed, name) if seed is not None else "") for name in COPIES}
    return "\n".join([
        "* spine end against the reference pin through the transistor path",
        header, netlist,
        ".options method=trap",
        f"vsupply vdd 0 pwl(0 0 {RAMP:g} {vdd})",
        f"vbench vbench 0 pwl(0 0 {RAMP:g} {vdd})",
        "vground vss 0 0",
        "",
        "* sources through real drivers, which invert",
        *spice.driven("clock", clock, "drive"),
        *spice.driven("arm", arm, "arm"),
        *spice.driven("ref", reference, "ref"),
        "",
        "* spine, return line and the feedback flop, whose data a launch flop on the returned clock gives",
        f"xspine drive out vdd vss spine{offsets['xspine']}",
        f"xreturn out returned vdd vss spine{offsets['xreturn']}",
        "xlaunch arm returned data vdd vss fb_retime",
        "xfbretime data returned fb vdd vss fb_retime",
        "",
        "* the divider's clock input",
        divider_load("returned", seed),
        "",
        "* reference path and detector",
        f"xreference ref refq vdd vss reference_path{offsets['xreference.xcopy']}",
        "xdetector refq fb early vdd vss bbpd",
        "Nlogicp logic early vdd vdd pmos_lvt l=20n nfin=1",
        "Nlogicn logic early vss vss nmos_lvt l=20n nfin=1",
        "clogic logic vss {0.15f*cap_scale*wire_scale}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4g} {stop:.6e} 0 {step:.4g} uic",
        "wrdata sweep.txt " + " ".join(f"v({name})" for name in SIGNALS),
        ".endc",
        ".end"]) + "\n"


def read(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(SIGNALS) + 1:
        raise SweepError(f"{path}: {data.shape[1]} columns, {len(SIGNALS) + 1} expected")
    return {name: (data[:, 0], data[:, index + 1]) for index, name in enumerate(SIGNALS)}


def decisions(waves, vdd, count, delays):
    """For each of the count cycles after the first, which settles the power-up state, the detector's decision
    and the measured skew of the spine-end edge that clocked the retimed feedback against the reference pin, in
    ps, with both clock-to-q delays."""
    missing = [name for name in SIGNALS if name not in waves]
    if missing:
        raise SweepError(f"waveforms missing: {', '.join(missing)}")
    threshold = _number(vdd, "vdd") / 2
    edges = {name: rising_edges(*_signal(waves[name], name), threshold) for name in SIGNALS if name != "early"}
    time, early = _signal(waves["early"], "early")
    period = 1 / DCO_HZ
    rows = []
    for cycle in range(1, count + 1):
        tested = (cycle + 1) * PERIODS + TESTED
        expected = source_edge(tested) + delays["returned"]
        feedback = edges["fb"][(edges["fb"] > expected - period / 4) & (edges["fb"] < expected + period / 2)]
        if feedback.size != 1:
            raise SweepError(f"cycle {cycle}: {feedback.size} retimed feedback edges near the tested edge")
        returned = edges["returned"][edges["returned"] < feedback[0]]
        spine = edges["out"][edges["out"] < (returned[-1] if returned.size else -1.0)]
        if returned.size == 0 or spine.size == 0:
            raise SweepError(f"cycle {cycle}: no clock edge before the retimed feedback edge")
        near = edges["ref"][np.abs(edges["ref"] - spine[-1]) < period]
        if near.size != 1:
            raise SweepError(f"cycle {cycle}: {near.size} reference pin edges within a dco period of the spine end")
        pin = near[0]
        replica = edges["refq"][(edges["refq"] > pin) & (edges["refq"] < pin + REFERENCE_PERIOD / 2)]
        if replica.size != 1:
            raise SweepError(f"cycle {cycle}: {replica.size} replica flop edges after the reference pin edge")
        when = pin + REFERENCE_PERIOD - READ_BEFORE
        if when > time[-1]:
            raise SweepError(f"cycle {cycle}: the run ends before the decision is read")
        rows.append({"early": bool(np.interp(when, time, early) > threshold),
                     "skew_ps": (spine[-1] - pin) * 1e12,
                     "fb_clk_q_ps": (feedback[0] - returned[-1]) * 1e12,
                     "ref_clk_q_ps": (replica[0] - pin) * 1e12})
    return rows


def path_delays(header, netlist, vdd, folder, step=STEP):
    """Source-to-spine-end, source-to-returned and reference source-to-pin delays without mismatch, from one
    cycle with the arm and reference placed for nominal delays; the clock path does not depend on them."""
    guess = {"spine": 100e-12, "returned": 180e-12, "reference": 10e-12}
    result = _run(lambda scaled: deck(header, netlist, [0.0], vdd, guess, None, scaled), folder, "delays", step)
    waves = read(folder / "sweep.txt")
    threshold = vdd / 2
    source = source_edge(PERIODS + TESTED)
    ends = rising_edges(*waves["out"], threshold)
    ends = ends[ends > source]
    returned = rising_edges(*waves["returned"], threshold)
    returned = returned[returned > (ends[0] if ends.size else np.inf)]
    pins = rising_edges(*waves["ref"], threshold)
    if ends.size == 0 or returned.size == 0 or pins.size == 0:
        raise SweepError("the delay run shows no spine-end, returned or reference pin edge")
    intended = source + guess["spine"] - guess["reference"]
    found = {"spine": float(ends[0] - source), "returned": float(returned[0] - source),
             "reference": float(pins[np.argmin(np.abs(pins - intended))] - intended)}
    if not 0 < found["spine"] < found["returned"] < 3 / DCO_HZ or not 0 < found["reference"] < 1 / DCO_HZ:
        raise SweepError(f"path delays {found} out of order or too long")
    return found, result["cpu_s"]


def _run(make, folder, name, step):
    return spice.run_steps(make, folder, name, [step * scale for scale in RETRY_SCALES])[0]


def cycles(header, netlist, skews_ps, vdd, delays, folder, name, seed=None, step=STEP):
    """One transient with a cycle that settles the power-up state ahead of the skews; its rows and CPU seconds."""
    result = _run(lambda scaled: deck(header, netlist, [0.0, *skews_ps], vdd, delays, seed, scaled), folder,
                  name, step)
    return decisions(read(folder / "sweep.txt"), vdd, len(skews_ps), delays), result["cpu_s"]


def flip(header, netlist, vdd, delays, folder, seed=None, center=0.0, step=STEP):
    """Skew at which the decision flips, searched within SPAN_PS of center first and over the wide span where
    no flip lies there."""
    def transient(skews, name):
        return cycles(header, netlist, skews, vdd, delays, folder, name, seed, step)

    try:
        return offset.flip(transient, center, SPAN_PS, ROUNDS, f"seed{seed}", POINTS)
    except offset.OffsetError:
        return offset.flip(transient, center, WIDE_SPAN_PS, WIDE_ROUNDS, f"seed{seed}", POINTS)


def static_error(systematic_ps, seeds_ps):
    """The systematic flip plus the worst departure of a seed from it, on the systematic flip's side."""
    systematic = _number(systematic_ps, "systematic flip")
    values = np.asarray([_number(value, "seed flip") for value in seeds_ps])
    if values.size == 0:
        raise SweepError("no seed flips")
    spread = float(np.max(np.abs(values - systematic)))
    return systematic + float(np.copysign(spread, systematic)), spread


def sweep(header, netlist, vdd, folder, seeds=range(1, 5), step=STEP):
    """Static phase error of the spine end against the reference pin: the flip without mismatch and over the
    seeds at 10 mV sigma, each device drawn by its instance path."""
    delays, cpu = path_delays(header, netlist, vdd, folder / "delays", step)
    systematic, seconds = flip(header, netlist, vdd, delays, folder / "systematic", None, 0.0, step)
    cpu += seconds
    values = []
    for seed in seeds:
        value, seconds = flip(header, netlist, vdd, delays, folder / f"seed{seed}", seed, systematic, step)
        values.append(value)
        cpu += seconds
    static, spread = static_error(systematic, values)
    return {"delays": delays, "systematic_ps": systematic, "seeds_ps": values, "spread_ps": spread,
            "static_ps": static, "cpu_s": cpu}
