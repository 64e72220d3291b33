import re
from pathlib import Path

import numpy as np

from menhir import phasesweep, ringnoise, spice

SEGMENTS = 8
STEP = 1e-12
STEPS = (1e-12, 0.75e-12, 0.5e-12)
# the repeaters need no settled flop or detector, so the first cycle's tested edge is used and the run ends
# once the return line has passed it on
TESTED = phasesweep.PERIODS + phasesweep.TESTED
AFTER = 0.2e-9
SPAN = 150e-12
GUESS = {"spine": 100e-12, "returned": 180e-12, "reference": 10e-12}
SOURCES = ("vsupply ", "vbench ", "vground ", "vclock ", "varm ", "vref ")

# each chain as its instance path and its end node, which rises on the tested edge
CHAINS = {"spine": ("xspine", "out"), "return_line": ("xreturn", "returned"),
          "reference_copy": ("xreference.xcopy", "xreference.copied")}
PLACES = {"spine": "loop", "return_line": "input", "reference_copy": "input"}


def chain(instance, end, segments=SEGMENTS):
    """Segment outputs of a chain of inverting repeaters as (node, rising) in path order, for a rising end."""
    if not isinstance(segments, int) or segments < 2 or segments % 2:
        raise ValueError(f"{segments!r} segments: an even chain of at least two keeps the end's polarity")
    nodes = [f"{instance}.s{index}" for index in range(1, segments)] + [end]
    return [(node, index % 2 == 1) for index, node in enumerate(nodes)]


def deck(corner=None, step=STEP):
    """The phase sweep's path deck (spine, return line, reference copy, both retime flops and the detector,
    loaded as in the loop) for one cycle, every node written, stopped after the tested edge has returned."""
    header, netlist = spice.header(corner), phasesweep.cells()
    vdd = spice.corner_values(corner)["vdd"]
    body, found, control = phasesweep.deck(header, netlist, [0.0], vdd, GUESS, None, step).partition(".control")
    if not found or not re.search(r"(?m)^tran ", control):
        raise ringnoise.NoiseError("the phase sweep's deck has no transient in its control block")
    stop = phasesweep.source_edge(TESTED) + GUESS["returned"] + AFTER
    return body + "\n".join([".control", "set filetype=binary",
                             f"tran {step:.4g} {stop:.6e} 0 {step:.4g} uic", "write path.raw", ".endc",
                             ".end"]) + "\n"


def noise_circuit(body, vdd):
    """The path deck's circuit with dc supplies in place of its sources, for .noise with every node held."""
    lines = [line for line in body.split(".control")[0].splitlines() if not line.lower().startswith(SOURCES)]
    return "\n".join(lines + [f"Vsupply vdd 0 {vdd:g}", f"Vbench vbench 0 {vdd:g}", "Vground vss 0 0"])


def group(terms, nodes):
    """White variance (s^2) and flicker density (s^2/Hz) of one edge of a path, the sum over its stages, which
    are independent devices."""
    if not nodes:
        raise ValueError("no stages in the path")
    chosen = {term["node"]: term for term in terms if term["node"] in nodes}
    missing = [node for node in nodes if node not in chosen]
    if missing:
        raise ValueError(f"no edge term for {', '.join(missing)}")
    frequency = np.asarray(chosen[nodes[0]]["frequency"], dtype=float)
    white, flicker = 0.0, np.zeros(frequency.size)
    for node in nodes:
        term = chosen[node]
        value = float(term["white_s2"])
        density = np.asarray(term["flicker_s2_per_hz"], dtype=float)
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{node}: white variance {value} is not a finite variance")
        if density.shape != frequency.shape or not np.array_equal(term["frequency"], frequency):
            raise ValueError(f"{node}: flicker on another frequency grid")
        if not np.all(np.isfinite(density)) or np.any(density < 0):
            raise ValueError(f"{node}: flicker density not finite or negative")
        white += value
        flicker = flicker + density
    return {"white_s2": white, "frequency": frequency, "flicker": flicker}


def path_noise(folder, corner=None):
    """Edge terms of every repeater of the spine, the return line and the reference copy, from one cycle of the
    path deck and .noise at bias points over each edge, and the budget's sources made from them."""
    folder = Path(folder)
    vdd = spice.corner_values(corner)["vdd"]
    transient, step, _ = spice.run_steps(lambda scaled: deck(corner, scaled), folder / "edges", "edges", STEPS)
    waves = spice.read_raw(folder / "edges" / "path.raw")
    holds = [key[2:-1] for key in waves if key.startswith("v(") and "#" not in key
             and key[2:-1] not in ("vdd", "vss", "vbench")]

    source = phasesweep.source_edge(TESTED)
    feedback = chain(*CHAINS["spine"]) + chain(*CHAINS["return_line"])
    cases, windows = ringnoise.edge_cases(waves, feedback, source, SPAN, vdd, holds)
    pin = ringnoise.crossing_near(waves["time"], waves["v(ref)"], vdd / 2, True,
                              source + GUESS["spine"] - GUESS["reference"], SPAN)
    more, reference = ringnoise.edge_cases(waves, chain(*CHAINS["reference_copy"]), pin, SPAN, vdd, holds)
    for window in reference:
        window["first"] += len(cases)

    circuit = noise_circuit(deck(corner, step), vdd)
    try:
        found, run = ringnoise.noise_runs(circuit, holds, cases + more, folder / "noise", "path_noise")
    except spice.SimulationError as error:
        if not ringnoise.operating_point_failed(folder / "noise" / "path_noise.log"):
            raise
        spent = error.cpu_s
        found, run = ringnoise.noise_runs(circuit, holds, cases + more, folder / "noise", "path_noise_unshunted",
                                          shunt=False)
        run = dict(run, cpu_s=run["cpu_s"] + spent, name="path_noise, shunted then unshunted")
    terms = ringnoise.edge_terms(windows + reference, found, found[0][0]["frequency"],
                                 spice.corner_values(corner)["temp"] + 273.15)

    sources = {}
    for name, (instance, end) in CHAINS.items():
        nodes = [node for node, _ in chain(instance, end)]
        sources[name] = group(terms, nodes) | {"place": PLACES[name]}
    runs = [{"name": "path transient", "cpu_s": transient["cpu_s"], "points": transient["points"]}, run]
    return {"sources": sources, "terms": terms, "runs": runs, "step": step}


def noise_sources(band, fine, folder, corner=None, frequency_hz=4.0e9):
    """Every ngspice run of the budget at one corner and one code, one run at a time: the ring's kicks and
    .noise, the retime flops and detector, and the repeaters of the spine path. Returns the sources for
    jitter.solve, the figures behind them and each run's CPU seconds."""
    folder = Path(folder)
    kicks = ringnoise.isf(band, fine, folder / "kicks", corner, frequency_hz)
    noise = ringnoise.ring_noise(band, fine, kicks["baseline"], folder / "noise", corner)
    detector = ringnoise.detector_noise(folder / "detector", corner)
    path = path_noise(folder / "path", corner)
    found, figures = ringnoise.sources(kicks, noise, detector, path)
    runs = kicks["runs"] + noise["runs"] + detector["runs"] + path["runs"]
    figures.update(rows=kicks["rows"], regulator=noise["regulator"], frequency=noise["frequency"],
                   ring_total_fs=kicks["ring_total"] * 1e15, output_total_fs=kicks["output_total"] * 1e15)
    return {"sources": found, "figures": figures, "runs": runs, "cpu_s": sum(run["cpu_s"] for run in runs)}
