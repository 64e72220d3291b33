#!/usr/bin/env python3
import argparse
import copy
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from menhir import loopmeasure, spice  # noqa: E402

BUILD = ROOT / "build" / "model"
COSIM = ROOT / "build" / "cosim" / "menhir_cosim.so"
REFERENCE_HZ = 250e6
EDGE_S = 20e-12
FIRST_EDGE_S = 1e-9
RELEASE_S = 10e-9
SAMPLE_DELAY_S = 10e-12
LOGIC_DELAY_S = 10e-12
LOCK_CYCLES = 64
LINE_OHMS = 1e3
SWAPS = ["dco", "mmd", "detector"]
SWAP_CELLS = [["ring", "bias", "coarse_bank", "varactor_pair", "fine_bank", "bank_driver", "d2s", "spine_segment"],
              ["tspc23", "mmd"], ["fb_retime", "ref_retime", "bbpd"]]


def stale(target, source):
    return not target.exists() or target.stat().st_mtime < source.stat().st_mtime


def build_model():
    """Compile the oscillator and the logic where their sources are newer."""
    BUILD.mkdir(parents=True, exist_ok=True)
    source, library = ROOT / "model" / "oscillator.va", BUILD / "oscillator.osdi"
    if stale(library, source):
        subprocess.run(["openvaf", str(source), "-o", str(library)], check=True, capture_output=True)
    subprocess.run(["make", "cosim"], cwd=ROOT, check=True, capture_output=True)


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def reference(vdd, shift):
    """250 MHz reference with real edges, shifted by a phase step where one is asked for.

    The decision time is the end of each rising edge, which is a breakpoint of the source."""
    period = 1 / REFERENCE_HZ
    if not shift.any():
        return f"vref ref 0 pulse(0 {vdd} {FIRST_EDGE_S:g} {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:g} {period:g})\n"
    points = [(0.0, 0.0)]
    for cycle, delta in enumerate(shift):
        start = FIRST_EDGE_S + cycle * period + delta
        points += [(start, 0.0), (start + EDGE_S, vdd), (start + period / 2, vdd), (start + period / 2 + EDGE_S, 0.0)]
    return "vref ref 0 pwl(" + " ".join(f"{time:.12g} {level:g}" for time, level in points) + ")\n"


def reference_shift(options):
    """Delay of each reference edge, the phase step applied from its cycle on."""
    cycles = int(options.stop_us * 1e-6 * REFERENCE_HZ) + 2
    return numpy.where(numpy.arange(cycles) >= options.step_cycle, options.ref_step_ps * 1e-12, 0.0)


def controls(vdd, band, fine):
    lines = [f"vsupply vdd 0 pwl(0 0 100p {vdd})", "vground vss 0 0",
             f"vrst rst_n 0 pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + EDGE_S:g} {vdd})"]
    lines += [f"vpb{index} pb{index} 0 {vdd * bit}" for index, bit in enumerate(bits(band, 5))]
    lines += [f"vpf{index} pf{index} 0 {vdd * bit}" for index, bit in enumerate(bits(fine, 6))]
    return "\n".join(lines) + "\n"


def logic(vdd, edge_s):
    """The loop logic through d_cosim, with its bridges. Ports of a bracket are most significant first.

    The code, ratio and divider reset lines reach the blocks through a real source resistance."""
    preset = [f"pf{index}" for index in reversed(range(6))] + [f"pb{index}" for index in reversed(range(5))]
    driven = [f"r{index}" for index in reversed(range(5))] + [f"d{index}" for index in reversed(range(11))]
    outputs = ["loop_closed", "tracking", "locked", "mmd_rst"] + driven
    digital = " ".join(name + "_d" for name in outputs)
    analog = " ".join(name if name in ("loop_closed", "tracking", "locked") else "drive_" + name for name in outputs)
    library = Path(COSIM).resolve()
    lines = [f"""
* reference sampled at the top of its edge, so every decision falls on the breakpoint that ends the edge
aref [ref] [ref_d] reference_sampler
.model reference_sampler adc_bridge in_low={vdd * 0.9999} in_high={vdd * 0.9999} rise_delay={SAMPLE_DELAY_S:g} fall_delay={SAMPLE_DELAY_S:g}

* reset and preset codes
ain [rst_n {" ".join(preset)}] [rst_d {" ".join(name + "_d" for name in preset)}] level_sampler
.model level_sampler adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={SAMPLE_DELAY_S:g} fall_delay={SAMPLE_DELAY_S:g}

alogic [{" ".join(name + "_d" for name in preset)} early_d rst_d fb_d ref_d] [{digital}] logic
.model logic d_cosim simulation="{library}" delay={LOGIC_DELAY_S:g}

aout [{digital}] [{analog}] line_driver
.model line_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise={edge_s:g} t_fall={edge_s:g}
"""]
    lines += [f"rline_{name} drive_{name} {name} {{{LINE_OHMS:g}*res_scale}}" for name in ["mmd_rst"] + driven]
    return "\n".join(lines) + "\n"


def detector():
    """Behavioural detector: the retimed feedback level at each reference edge, held for the logic's next edge.

    The feedback and reference samplers share one delay, so a feedback change found at the reference
    breakpoint reaches the flop in the same event as the clock and is taken."""
    return """
adetector fb_d ref_d NULL NULL early_d NULL detector_flop
.model detector_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p
"""


def oscillator(vdd, options):
    parameters = {"f0": options.f0, "band_step": options.band_step, "fine_lsb": options.fine_lsb,
                  "curvature": options.curvature, "delay": options.delay * 1e-12,
                  "hold": options.phase_ps * 1e-12 * REFERENCE_HZ, "tref": FIRST_EDGE_S + EDGE_S,
                  "fref": REFERENCE_HZ, "vhigh": vdd}
    ports = " ".join([f"d{index}" for index in range(11)] + [f"r{index}" for index in range(5)])
    return f"""
Noscillator {ports} mmd_rst fb error oscillator_model
.model oscillator_model oscillator {" ".join(f"{name}={value:g}" for name, value in parameters.items())}
afeedback [fb] [fb_d] level_sampler
"""


def transistor_dco():
    """The dco on transistors, loaded by a spine segment. The divider and retime flop are clocked by its output."""
    ports = " ".join(f"d{index}" for index in range(11))
    return f"""
Xdco {ports} out vdd vss dco
Xload out spine vdd vss spine_segment
aclock [out] [out_d] level_sampler
"""


def behavioural_divider():
    """Divide by 16, the logic's ratio, as four toggle flops. The reset stops the output high, so the first
    rising edge after release comes one divided period later.

    A second Verilator library in the same run crashes ngspice, so the divider is built of XSPICE flops."""
    lines = ["ahigh high pullup", ".model pullup d_pullup load=1f"]
    for stage in range(4):
        source = "out_d" if stage == 0 else f"count{stage - 1}b"
        lines.append(f"acount{stage} high {source} NULL mmd_rst_d count{stage} count{stage}b counter_flop")
    lines += [".model counter_flop d_tff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p",
              "abuffer count3b fb_d feedback_buffer",
              ".model feedback_buffer d_buffer rise_delay=1p fall_delay=1p",
              "afeedback [fb_d] [fb] line_driver"]
    return "\n" + "\n".join(lines) + "\n"


def transistor_divider():
    return """
Xmmd out r0 r1 r2 r3 r4 mmd_rst div quarter vdd vss mmd
"""


def behavioural_retime():
    """The feedback retime flop as an XSPICE flop on the dco clock, its input load kept."""
    return """
cretime_input div vss {0.2f*cap_scale}
adivided [div] [div_d] level_sampler
aretime div_d out_d NULL NULL fb_d NULL retime_flop
.model retime_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p
afeedback [fb_d] [fb] line_driver
"""


def transistor_detector():
    """Retime flops and detector on transistors. The reference reaches its replica flop through a source resistance."""
    return """
rreference ref ref_pin {50*res_scale}
Xfbretime div out fb vdd vss fb_retime
Xrefretime ref_pin refq vdd vss ref_retime
Xbbpd refq fb early vdd vss bbpd
clogic_input early vss {0.5f*cap_scale}
adetector [fb early] [fb_d early_d] level_sampler
"""


def deck(corner, options, step_ps):
    vdd = spice.corner_values(corner)["vdd"]
    level = SWAPS.index(options.swap) if options.swap else -1
    saved = ["ref", "fb", "mmd_rst", "locked", "tracking", "loop_closed"] + [f"d{index}" for index in range(11)]
    title = f"{options.swap} on transistors" if options.swap else "behavioural"
    text = f"menhir loop model, {title}\n" + spice.header(corner)
    if level >= 0:
        text += spice.netlist(sum(SWAP_CELLS[:level + 1], [])) + spice.parents("dco")
    text += reference(vdd, reference_shift(options))

    # The model's code lines switch in 1 fs, because trap integrates the oscillator phase exactly only
    # while the rate is constant between time points, and a ramp corner between points moves the phase
    # by a step-dependent fraction of a picosecond.
    edge_s = EDGE_S if level >= 0 else 1e-15
    text += controls(vdd, options.band, options.fine) + logic(vdd, edge_s)

    if level < 0:
        text += oscillator(vdd, options)
        saved.append("error")
    else:
        text += transistor_dco()
    if level == 0:
        text += behavioural_divider()
    elif level >= 1:
        text += transistor_divider()
    if level == 1:
        text += behavioural_retime()
    if level <= 1:
        text += detector()
    else:
        text += transistor_detector()

    # the oscillator is loaded here too, because a signoff run brings its own start-up file
    preload = f"pre_osdi {(BUILD / 'oscillator.osdi').resolve()}\n" if level < 0 else ""
    text += f"""
.control
{preload}option method=trap
save {" ".join(saved)}
tran {step_ps}p {options.stop_us}u 0 {step_ps}p
write loop.raw
.endc
.end
"""
    return text


def edge_times(stop_s, shift):
    """Decision times, the ends of the reference's rising edges."""
    period = 1 / REFERENCE_HZ
    count = int((stop_s - FIRST_EDGE_S - EDGE_S - shift.max()) / period) + 1
    return FIRST_EDGE_S + EDGE_S + period * numpy.arange(count) + shift[:count]


def phase_error_ps(vectors, times, shift, vdd):
    """Feedback against the reference at each decision, within one period, positive when the feedback is early.

    The model's continuous phase is used where the run has it, else the nearest feedback rising edge."""
    if "v(error)" in vectors:
        return loopmeasure.model_phase_error_ps(vectors["time"], vectors["v(error)"], times, shift, REFERENCE_HZ)
    return loopmeasure.nearest_edge_error_ps(vectors["time"], vectors["v(fb)"], times, vdd / 2)


def summarize(vectors, vdd, shift, step_cycle=None):
    """Lock, lock time, correction slope and fine-code trace of one run.

    The slope is taken from the phase step where there is one, else from loop closure."""
    time = vectors["time"]
    period = 1 / REFERENCE_HZ
    decisions = edge_times(time[-1] - period, shift)
    settled = decisions + period / 2
    fine = loopmeasure.code_at(time, [vectors[f"v(d{index})"] for index in range(5, 11)], settled, vdd / 2)
    closed = loopmeasure.levels_at(time, vectors["v(loop_closed)"], settled, vdd / 2)
    error = phase_error_ps(vectors, decisions, shift, vdd)
    lock = loopmeasure.first_high(time, vectors["v(tracking)"], vdd / 2)
    held = lock is not None and loopmeasure.held_after(
        settled, loopmeasure.levels_at(time, vectors["v(tracking)"], settled, vdd / 2), lock)
    held = held and time[-1] - lock >= LOCK_CYCLES * period
    figures = {"locked": int(held), "lock_us": (lock - RELEASE_S) * 1e6 if lock is not None else float("nan")}
    if not closed.any():
        return figures
    start = int(numpy.argmax(closed))
    figures["start_phase_ps"] = float(error[start])
    figures["slope_ps_per_cycle"] = loopmeasure.correction_slope(error, start if step_cycle is None else step_cycle)
    figures["fine_start"] = int(fine[start])
    figures["fine_min"] = int(fine[start:].min())
    figures["fine_max"] = int(fine[start:].max())
    tail = slice(max(start, len(fine) - LOCK_CYCLES), None)
    figures["fine_end_mean"], span = loopmeasure.mean_and_peak_to_peak(fine[tail])
    figures["fine_end_span"] = int(span)
    figures["end_phase_mean_ps"], figures["end_phase_span_ps"] = loopmeasure.mean_and_peak_to_peak(error[tail])
    return figures


def simulate(corner, options, step_ps, name):
    """One run of the loop model. Returns its figures, CPU seconds and time points."""
    build_model()
    folder = BUILD / (corner or spice.corner_name()) / (options.swap or "behavioural") / f"{name}_phase_{options.phase_ps:g}ps"
    result = spice.run(deck(corner, options, step_ps), folder, "loop", options.minutes)
    figures = summarize(spice.read_raw(folder / "loop.raw"), spice.corner_values(corner)["vdd"], reference_shift(options),
                        options.step_cycle if options.ref_step_ps else None)
    figures["cpu_s"] = result["cpu_s"]
    figures["points"] = result["points"]
    return figures


def arguments():
    parser = argparse.ArgumentParser(description="behavioural loop in ngspice with the loop logic through d_cosim")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--f0", type=float, default=2.574e9, help="Hz at band 0, fine 0")
    parser.add_argument("--band-step", type=float, default=0.01944, help="relative period step a band at band 0")
    parser.add_argument("--fine-lsb", type=float, default=1.552e6, help="Hz a fine code at band 0")
    parser.add_argument("--curvature", type=float, default=0.0,
                        help="last fine period step over the first, less one, beyond the law of equal capacitance steps")
    parser.add_argument("--delay", type=float, default=0.0, help="divider and retime delay in ps")
    parser.add_argument("--band", type=int, default=18)
    parser.add_argument("--fine", type=int, default=11)
    parser.add_argument("--phase-ps", type=float, default=0.0, help="divided phase lead held through the divider reset")
    parser.add_argument("--ref-step-ps", type=float, default=0.0, help="reference phase step, a delay of its edges")
    parser.add_argument("--step-cycle", type=int, default=40, help="first reference cycle of the phase step")
    parser.add_argument("--stop-us", type=float, default=2.0)
    parser.add_argument("--step-ps", type=float, nargs="+", default=[10.0],
                        help="largest time step; two values run twice and compare the runs")
    parser.add_argument("--phases", type=int, default=1,
                        help="start phases spread over one period from --phase-ps, the worst lock time printed")
    parser.add_argument("--minutes", type=float, default=20)
    parser.add_argument("--swap", choices=SWAPS, default=None,
                        help="blocks on transistors, each swap keeping the ones before it")
    return parser.parse_args()


def main():
    options = arguments()
    corner = options.corner
    prefix = f"{options.swap}_swap" if options.swap else "model"
    if options.phases > 1:
        period_ps = 1e12 / REFERENCE_HZ
        lock_us, locked = [], []
        for index in range(options.phases):
            phase = copy.copy(options)
            offset = options.phase_ps + index * period_ps / options.phases
            phase.phase_ps = (offset + period_ps / 2) % period_ps - period_ps / 2
            figures = simulate(corner, phase, options.step_ps[0], f"step_{options.step_ps[0]:g}ps")
            print(f"{prefix}_lock_us_at_{phase.phase_ps:g}ps = {figures['lock_us']:.6g}")
            lock_us.append(figures["lock_us"])
            locked.append(figures["locked"])
        print(f"{prefix}_locked = {min(locked)}")
        print(f"{prefix}_lock_us = {max(lock_us):.6g}")
        return
    runs = [simulate(corner, options, step, f"step_{step:g}ps") for step in options.step_ps]
    for name, value in runs[0].items():
        print(f"{prefix}_{name} = {value:.6g}")
    if len(runs) == 2:
        for name in ("lock_us", "slope_ps_per_cycle"):
            first, second = runs[0][name], runs[1][name]
            print(f"{prefix}_{name}_at_{options.step_ps[1]:g}ps = {second:.6g}")
            print(f"{prefix}_r10_{name.split('_')[0]}_pct = {abs(second - first) / abs(first) * 100:.4g}")


if __name__ == "__main__":
    main()
