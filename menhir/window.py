import math

import numpy as np

from menhir import spice
from menhir.measure import falling_edges, rising_edges
from menhir.loopmeasure import _number, _signal

REFERENCE_HZ = 250e6
LEAVES = ("spine_segment", "tspc23", "fb_retime", "ref_retime")
EDGE = 20e-12
RAMP = 100e-12
LOGIC_OHMS = 2e3

# the logic's output path as the loop deck bridges it: input bridge, logic delay, output edge
INPUT_DELAY = 1e-12
LOGIC_DELAY = 10e-12

# one release a point: the clock takes its new phase while the divider is held in reset, the release follows
# once that phase has come round the spine and the return line, and reset returns a dco period after the
# feedback edge, which lands one reference period after the release
FIRST_RELEASE = 1.5e-9
SPACING = 5.0e-9
REASSERT = 4.45e-9
NEW_PHASE = 4.6e-9

COARSE_POINTS = 4
FINE_POINTS = 3
STEP = 4e-12
# at ff_cold the kit's models stop this deck with a time step too small at 4 ps
CORNER_STEPS = {"ff_cold": 2.5e-12}
RETRY_SCALES = (1.0, 0.625)


class WindowError(RuntimeError):
    pass


def cells():
    text = spice.netlist(LEAVES)
    for parent in ("spine", "reference_path", "mmd"):
        if f".subckt {parent} " not in text.lower():
            text += "\n" + spice.parents(parent)
    return text


def releases(count):
    """Reference pin edges that release the divider, one a point."""
    return [FIRST_RELEASE + index * SPACING for index in range(count)]


def _clock(ratio, phases, vdd, stop):
    """Points of the dco clock's source, inverted by its driver: in point i its driven rising edges fall at
    phases[i] of a period after the point's release edge, and it takes that phase at the point's start."""
    period = 1 / (ratio * REFERENCE_HZ)
    points, time, level = [(0.0, vdd)], 0.0, vdd
    starts = [0.0] + [release - SPACING + NEW_PHASE for release in releases(len(phases))[1:]] + [stop]
    for index, (phase, release) in enumerate(zip(phases, releases(len(phases)))):
        edge = release + phase * period
        edge -= math.ceil((edge - starts[index]) / period) * period
        while edge < starts[index + 1]:
            for when, target in ((edge, 0.0), (edge + period / 2, vdd)):
                if when - EDGE / 2 > time and when + EDGE / 2 < starts[index + 1]:
                    points += [(when - EDGE / 2, level), (when + EDGE / 2, target)]
                    time, level = when + EDGE / 2, target
            edge += period
    return points


def deck(header, netlist, ratio, phases, vdd, step=STEP):
    """The divider's release in the loop's frame, one release a phase of the dco clock."""
    if int(ratio) != ratio or not 12 <= ratio <= 20:
        raise ValueError(f"ratio {ratio} outside 12 to 20")
    phases = [_number(phase, "phase") for phase in phases]
    if not phases or any(not 0 <= phase < 1 for phase in phases):
        raise ValueError(f"phases {phases} must lie in [0, 1)")
    edges = releases(len(phases))
    stop = edges[-1] + REASSERT
    reference = [(0.0, vdd)]
    for edge in edges:
        reference += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0), (edge + 2e-9 - EDGE / 2, 0.0),
                      (edge + 2e-9 + EDGE / 2, vdd)]
    # a reference pulse during power-up clears the replica flop, whose first edge is lost otherwise at
    # ff_cold, while the release flop is held set
    reference[1:1] = [(0.3e-9, vdd), (0.3e-9 + EDGE, 0.0), (0.8e-9, 0.0), (0.8e-9 + EDGE, vdd)]
    reassert = [(0.0, vdd), (1.0e-9, vdd), (1.0e-9 + EDGE, 0.0)]
    for edge in edges:
        reassert += [(edge + REASSERT - 200e-12, 0.0), (edge + REASSERT - 200e-12 + EDGE, vdd),
                     (edge + REASSERT - 100e-12, vdd), (edge + REASSERT - 100e-12 + EDGE, 0.0)]
    ties = "\n".join(f"rr{bit} r{bit} {'vdd' if (int(ratio) >> bit) & 1 else 'vss'} {{10k*res_scale}}"
                     for bit in range(5))
    return "\n".join([
        f"* divider release window at ratio {int(ratio)}",
        header, netlist,
        ".options method=trap",
        f"vsupply vdd 0 pwl(0 0 {RAMP:g} {vdd})",
        f"vbench vbench 0 pwl(0 0 {RAMP:g} {vdd})",
        "vground vss 0 0",
        "",
        "* dco clock into the spine through a real driver",
        *spice.driven("clock", _clock(ratio, phases, vdd, stop), "drive"),
        "xspine drive out vdd vss spine",
        "xreturn out returned vdd vss spine",
        "",
        "* reference pin through a real driver and the reference path",
        *spice.driven("ref", reference, "ref"),
        "xreference ref refq vdd vss reference_path",
        "",
        "* release from the logic, clocked by the reference pin, through a cell's drive resistance",
        "aclock [ref reassert] [ref_d reassert_d] logic_in",
        f".model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay={INPUT_DELAY:g} "
        f"fall_delay={INPUT_DELAY:g}",
        f"vreassert reassert 0 pwl(" + " ".join(f"{when:.6e} {value:g}" for when, value in reassert) + ")",
        "arelease low ref_d reassert_d NULL release_d NULL logic_flop",
        f".model logic_flop d_dff clk_delay={LOGIC_DELAY:g} set_delay={LOGIC_DELAY:g} reset_delay={LOGIC_DELAY:g} "
        "ic=1 rise_delay=1e-12 fall_delay=1e-12",
        "alow low logic_zero",
        ".model logic_zero d_pulldown",
        "aout [release_d] [release_line] logic_out",
        f".model logic_out dac_bridge out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} input_load=1e-15 "
        f"t_rise={EDGE:g} t_fall={EDGE:g}",
        f"rrelease release_line mmd_rst {{{LOGIC_OHMS:g}*res_scale}}",
        "cwrelease mmd_rst 0 {0.15f*cap_scale*wire_scale}",
        "",
        "* divider and retime flop on the returned clock, loaded as in the loop",
        ties,
        "xmmd returned r0 r1 r2 r3 r4 mmd_rst div count vdd vss mmd",
        "xfbretime div returned fb vdd vss fb_retime",
        "* detector input buffers and the counting tap's logic input",
        "Nfbp fbload fb vdd vdd pmos_lvt l=20n nfin=2",
        "Nfbn fbload fb vss vss nmos_lvt l=20n nfin=2",
        "Nrqp refload refq vdd vdd pmos_lvt l=20n nfin=2",
        "Nrqn refload refq vss vss nmos_lvt l=20n nfin=2",
        "Ncountp counted count vdd vdd pmos_lvt l=20n nfin=1",
        "Ncountn counted count vss vss nmos_lvt l=20n nfin=1",
        "cfbload fbload vss {0.15f*cap_scale*wire_scale}",
        "crefload refload vss {0.15f*cap_scale*wire_scale}",
        "ccounted counted vss {0.15f*cap_scale*wire_scale}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.4g} {stop:.6e} 0 {step:.4g} uic",
        "wrdata window.txt v(ref) v(out) v(returned) v(fb) v(refq) v(mmd_rst)",
        ".endc",
        ".end"]) + "\n"


def point_errors(waves, ratio, vdd, count):
    """For each release, the spine end against the reference pin and the detector's feedback against its
    reference, both less one reference period, and the clock phase at the release.

    waves maps ref, out, returned, fb, refq and mmd_rst to (time, voltage) pairs. The spine-end edge is the one
    that, after the return line, clocked the first retimed feedback edge after the release."""
    names = ("ref", "out", "returned", "fb", "refq", "mmd_rst")
    missing = [name for name in names if name not in waves]
    if missing:
        raise WindowError(f"waveforms missing: {', '.join(missing)}")
    threshold = _number(vdd, "vdd") / 2
    edges = {name: rising_edges(*_signal(waves[name], name), threshold) for name in names if name != "mmd_rst"}
    release_times = falling_edges(*_signal(waves["mmd_rst"], "mmd_rst"), threshold)
    reference_period = 1 / REFERENCE_HZ
    period = reference_period / ratio
    rows = []
    for index, nominal in enumerate(releases(count)):
        pins = edges["ref"][np.abs(edges["ref"] - nominal) < 0.3e-9]
        if pins.size != 1:
            raise WindowError(f"release {index}: {pins.size} reference pin edges near {nominal:.4e} s")
        pin = pins[0]
        after = release_times[(release_times > pin) & (release_times < pin + 0.5e-9)]
        if after.size != 1:
            raise WindowError(f"release {index}: {after.size} divider releases after the reference edge")
        release = after[0]
        feedback = edges["fb"][(edges["fb"] > release) & (edges["fb"] < release + reference_period + 2 * period)]
        if feedback.size != 1:
            raise WindowError(f"release {index}: {feedback.size} feedback edges within a reference period and two "
                              "dco periods of the release")
        returned = edges["returned"][edges["returned"] < feedback[0]]
        spine = edges["out"][edges["out"] < (returned[-1] if returned.size else -1.0)]
        before = edges["returned"][edges["returned"] < release]
        detector = edges["refq"][(edges["refq"] > pin) & (edges["refq"] < pin + 0.5e-9)]
        if returned.size == 0 or spine.size == 0 or before.size == 0 or detector.size != 1:
            raise WindowError(f"release {index}: a clock or replica edge is missing")
        rows.append({"pin_ps": (spine[-1] - pin - reference_period) * 1e12,
                     "detector_ps": (feedback[0] - detector[0] - reference_period) * 1e12,
                     "release_phase": (release - before[-1]) / period})
    return rows


def bracket(phases, errors, period_ps):
    """The two neighbouring clock phases, cyclically, between which the closing error jumps back by a dco
    period. Along the clock phase the error rises one for one, and the capture moves to the edge before it
    once the release falls on the other side of the latch's phase."""
    phases = np.asarray([_number(value, "phase") for value in phases])
    errors = np.asarray([_number(value, "error") for value in errors])
    if phases.size < 2 or phases.size != errors.size:
        raise WindowError(f"{phases.size} phases and {errors.size} errors")
    order = np.argsort(phases)
    phases, errors = phases[order], errors[order]
    following = np.roll(np.arange(phases.size), -1)
    drops = errors - errors[following]
    jump = int(np.argmax(drops))
    if drops[jump] < period_ps / 2 or np.count_nonzero(drops > period_ps / 2) != 1:
        raise WindowError(f"no single jump of the closing error over the clock phases: errors {errors.round(1)} ps")
    later = phases[following[jump]] + (1.0 if following[jump] == 0 else 0.0)
    return float(phases[jump]), float(later)


def window(errors, width_ps):
    """Earliest and latest closing error, each carried half the final bracket further on the error's slope of
    one, where the jump is placed midway."""
    errors = np.asarray([_number(value, "error") for value in errors])
    width = _number(width_ps, "bracket width")
    if errors.size < 2 or width < 0:
        raise WindowError(f"{errors.size} errors and a bracket of {width} ps")
    return float(errors.min() - width / 2), float(errors.max() + width / 2)


def read(path):
    """Columns of a wrdata file with one time column and the window's six signals."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    names = ("ref", "out", "returned", "fb", "refq", "mmd_rst")
    if data.shape[1] != len(names) + 1:
        raise WindowError(f"{path}: {data.shape[1]} columns, {len(names) + 1} expected")
    return {name: (data[:, 0], data[:, index + 1]) for index, name in enumerate(names)}


def run_points(header, netlist, ratio, phases, vdd, folder, name, step=STEP):
    result, step, _ = spice.run_steps(lambda scaled: deck(header, netlist, ratio, phases, vdd, scaled), folder, name,
                                      [step * scale for scale in RETRY_SCALES])
    rows = point_errors(read(folder / "window.txt"), ratio, vdd, len(phases))
    for phase, row in zip(phases, rows):
        row["clock_phase"] = phase
    return rows, result["cpu_s"], step


def corner_step(corner):
    return CORNER_STEPS.get(corner, STEP)


def measure(header, netlist, ratio, vdd, folder, step=STEP, coarse_points=COARSE_POINTS, fine_points=FINE_POINTS):
    """The closing error's window at one ratio: a coarse pass over the clock phase, then a fine pass inside
    the bracket where the capture moves to the next edge."""
    period_ps = 1e12 / (ratio * REFERENCE_HZ)
    coarse = [index / coarse_points for index in range(coarse_points)]
    rows, cpu, step = run_points(header, netlist, ratio, coarse, vdd, folder, f"ratio{ratio}_coarse", step)
    low, high = bracket([row["clock_phase"] for row in rows], [row["pin_ps"] for row in rows], period_ps)
    fine = [(low + (high - low) * (index + 1) / (fine_points + 1)) % 1.0 for index in range(fine_points)]
    more, seconds, _ = run_points(header, netlist, ratio, fine, vdd, folder, f"ratio{ratio}_fine", step)
    rows += more
    cpu += seconds
    low, high = bracket([row["clock_phase"] for row in rows], [row["pin_ps"] for row in rows], period_ps)
    width = (high - low) * period_ps
    earliest, latest = window([row["pin_ps"] for row in rows], width)
    return {"ratio": ratio, "period_ps": period_ps, "rows": rows, "earliest_ps": earliest, "latest_ps": latest,
            "bracket_ps": width, "cpu_s": cpu, "step": step}
