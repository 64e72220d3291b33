#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from menhir import spice  # noqa: E402

BUILD = ROOT / "build" / "model"
COSIM = ROOT / "build" / "cosim" / "menhir_cosim.so"
REFERENCE_HZ = 250e6
EDGE_S = 20e-12
FIRST_EDGE_S = 1e-9
RELEASE_S = 10e-9
SAMPLE_DELAY_S = 10e-12
LOGIC_DELAY_S = 10e-12
LOCK_CYCLES = 64


def build_model():
    """Compile the oscillator when its source is newer than the library."""
    source, library = ROOT / "model" / "oscillator.va", BUILD / "oscillator.osdi"
    if not library.exists() or library.stat().st_mtime < source.stat().st_mtime:
        BUILD.mkdir(parents=True, exist_ok=True)
        subprocess.run(["openvaf", str(source), "-o", str(library)], check=True, capture_output=True)
    if not COSIM.exists():
        subprocess.run(["make", "cosim"], cwd=ROOT, check=True, capture_output=True)
    return library


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def reference(vdd):
    """250 MHz reference with real edges. The decision time is the end of each rising edge, a breakpoint."""
    period = 1 / REFERENCE_HZ
    return (f"vref ref 0 pulse(0 {vdd} {FIRST_EDGE_S:g} {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:g} {period:g})\n")


def controls(vdd, band, fine):
    lines = [f"vrst rst_n 0 pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + EDGE_S:g} {vdd})"]
    lines += [f"vpb{index} pb{index} 0 {vdd * bit}" for index, bit in enumerate(bits(band, 5))]
    lines += [f"vpf{index} pf{index} 0 {vdd * bit}" for index, bit in enumerate(bits(fine, 6))]
    return "\n".join(lines) + "\n"


def logic(vdd):
    """The loop logic through d_cosim, with its bridges. Ports of the bracket are most significant first."""
    preset = " ".join([f"pf{index}" for index in reversed(range(6))] + [f"pb{index}" for index in reversed(range(5))])
    preset_digital = " ".join(f"{name}_d" for name in preset.split())
    codes = [f"r{index}" for index in reversed(range(5))] + [f"d{index}" for index in reversed(range(5, 11))]
    codes += [f"d{index}" for index in reversed(range(5))]
    outputs = ["loop_closed", "tracking", "locked", "mmd_rst"] + codes
    library = Path(COSIM).resolve()
    return f"""
* reference sampled at the top of its edge, so every decision falls on the breakpoint that ends the edge
aref [ref] [ref_d] reference_sampler
.model reference_sampler adc_bridge in_low={vdd * 0.9999} in_high={vdd * 0.9999} rise_delay={SAMPLE_DELAY_S:g} fall_delay={SAMPLE_DELAY_S:g}

* feedback, reset and preset codes
ain [fb rst_n {preset}] [fb_d rst_d {preset_digital}] level_sampler
.model level_sampler adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={SAMPLE_DELAY_S:g} fall_delay={SAMPLE_DELAY_S:g}

alogic [{preset_digital} early_d rst_d fb_d ref_d] [{" ".join(name + "_d" for name in outputs)}] logic
.model logic d_cosim simulation="{library}" delay={LOGIC_DELAY_S:g}

aout [{" ".join(name + "_d" for name in outputs)}] [{" ".join(outputs)}] code_driver
.model code_driver dac_bridge out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1f t_rise={EDGE_S:g} t_fall={EDGE_S:g}
"""


def detector():
    """Behavioural detector: the retimed feedback level at each reference edge, held for the logic's next edge.

    The feedback and reference samplers share one delay, so a feedback change found at the reference
    breakpoint reaches the flop in the same event as the clock and is taken."""
    return f"""
adetector fb_d ref_d NULL NULL early_d NULL detector_flop
.model detector_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p
"""


def oscillator(values, parameters):
    lines = " ".join(f"{name}={value:g}" for name, value in parameters.items())
    ports = " ".join([f"d{index}" for index in range(11)] + [f"r{index}" for index in range(5)])
    return (f"Noscillator {ports} mmd_rst fb error oscillator_model\n"
            f".model oscillator_model oscillator {lines} tref={FIRST_EDGE_S + EDGE_S:g} "
            f"fref={REFERENCE_HZ:g} vhigh={values['vdd']:g}\n")


def deck(corner, options, step_ps):
    values = spice.corner_values(corner)
    vdd = values["vdd"]
    parameters = {"f0": options.f0, "band_step": options.band_step, "fine_lsb": options.fine_lsb,
                  "curvature": options.curvature, "delay": options.delay * 1e-12,
                  "hold": options.phase_ps * 1e-12 * REFERENCE_HZ}
    saved = ["ref", "fb", "error", "mmd_rst", "locked", "tracking", "loop_closed"] + [f"d{index}" for index in range(11)]
    text = "menhir behavioural loop\n" + spice.header(corner)
    text += reference(vdd) + controls(vdd, options.band, options.fine)
    text += logic(vdd) + detector() + oscillator(values, parameters)
    text += f"""
.control
option method=trap
save {" ".join(saved)}
tran {step_ps}p {options.stop_us}u 0 {step_ps}p
write loop.raw
.endc
.end
"""
    return text


def edge_times(stop_s):
    period = 1 / REFERENCE_HZ
    return FIRST_EDGE_S + EDGE_S + period * numpy.arange(int((stop_s - FIRST_EDGE_S - EDGE_S) / period) + 1)


def code_at(vectors, names, times, vdd):
    time = vectors["time"]
    return sum((numpy.interp(times, time, vectors[f"v({name})"]) > vdd / 2).astype(int) << index
               for index, name in enumerate(names))


def rising(vectors, name, level):
    """Time of the first rise of a digital line through level, or None."""
    value = vectors[f"v({name})"]
    above = numpy.nonzero(value > level)[0]
    return None if above.size == 0 else float(vectors["time"][above[0]])


def phase_error_ps(vectors, times):
    """Divided phase against the reference at each decision, wrapped to one period, positive when the feedback is early."""
    cycles = numpy.interp(times, vectors["time"], vectors["v(error)"])
    return (cycles - numpy.round(cycles)) * 1e12 / REFERENCE_HZ


def correction_slope(error_ps, start):
    """Phase correction in ps per reference cycle from loop closure to the first change of sign."""
    sign = numpy.sign(error_ps[start])
    crossed = numpy.nonzero(numpy.sign(error_ps[start:]) != sign)[0]
    if sign == 0 or crossed.size == 0 or crossed[0] < 2:
        return float("nan")
    cycles = numpy.arange(crossed[0] + 1)
    return abs(float(numpy.polyfit(cycles, error_ps[start:start + crossed[0] + 1], 1)[0]))


def summarize(vectors, vdd):
    """Lock, lock time, correction slope and fine-code trace of one run."""
    time = vectors["time"]
    period = 1 / REFERENCE_HZ
    decisions = edge_times(time[-1] - period)
    settled = decisions + period / 2
    fine = code_at(vectors, [f"d{index}" for index in range(5, 11)], settled, vdd)
    closed = numpy.interp(settled, time, vectors["v(loop_closed)"]) > vdd / 2
    tracking = numpy.interp(settled, time, vectors["v(tracking)"]) > vdd / 2
    error = phase_error_ps(vectors, decisions)
    start = int(numpy.argmax(closed)) if closed.any() else None
    lock = rising(vectors, "tracking", vdd / 2)
    held = lock is not None and bool(tracking[numpy.searchsorted(settled, lock):].all())
    held = held and time[-1] - lock >= LOCK_CYCLES * period
    figures = {"locked": int(held), "lock_us": (lock - RELEASE_S) * 1e6 if lock is not None else float("nan")}
    if start is not None:
        figures["start_phase_ps"] = float(error[start + 1])
        figures["slope_ps_per_cycle"] = correction_slope(error, start + 1)
        figures["fine_start"] = int(fine[start])
        figures["fine_min"] = int(fine[start:].min())
        figures["fine_max"] = int(fine[start:].max())
    tail = slice(len(fine) - LOCK_CYCLES, None)
    figures["fine_end_mean"] = float(fine[tail].mean())
    figures["fine_end_span"] = int(fine[tail].max() - fine[tail].min())
    figures["end_phase_rms_ps"] = float(numpy.sqrt(numpy.mean(error[tail] ** 2)))
    return figures


def simulate(corner, options, step_ps, name):
    """One run of the behavioural loop. Returns its figures and CPU seconds."""
    build_model()
    folder = BUILD / corner / name
    result = spice.run(deck(corner, options, step_ps), folder, "loop", options.minutes)
    figures = summarize(spice.read_raw(folder / "loop.raw"), spice.corner_values(corner)["vdd"])
    figures["cpu_s"] = result["cpu_s"]
    figures["points"] = result["points"]
    return figures


def arguments():
    parser = argparse.ArgumentParser(description="behavioural loop in ngspice with the loop logic through d_cosim")
    parser.add_argument("--corner", default=None)
    parser.add_argument("--f0", type=float, default=2.0e9, help="Hz at band 0, fine 0")
    parser.add_argument("--band-step", type=float, default=0.042, help="relative frequency step a band")
    parser.add_argument("--fine-lsb", type=float, default=1.3e6, help="Hz a fine code at band 0")
    parser.add_argument("--curvature", type=float, default=0.0, help="last fine step over the first, less one")
    parser.add_argument("--delay", type=float, default=0.0, help="divider and retime delay in ps")
    parser.add_argument("--band", type=int, default=16)
    parser.add_argument("--fine", type=int, default=32)
    parser.add_argument("--phase-ps", type=float, default=0.0, help="divided phase lead held through the divider reset")
    parser.add_argument("--stop-us", type=float, default=2.0)
    parser.add_argument("--step-ps", type=float, nargs="+", default=[10.0],
                        help="largest time step; two values run twice and compare the runs")
    parser.add_argument("--minutes", type=float, default=20)
    return parser.parse_args()


def main():
    options = arguments()
    corner = options.corner or spice.corner_name()
    runs = [simulate(corner, options, step, f"step_{step:g}ps") for step in options.step_ps]
    for name, value in runs[0].items():
        print(f"model_{name} = {value:.6g}")
    if len(runs) == 2:
        for name in ("lock_us", "slope_ps_per_cycle"):
            first, second = runs[0][name], runs[1][name]
            print(f"model_{name}_at_{options.step_ps[1]:g}ps = {second:.6g}")
            print(f"model_r10_{name.split('_')[0]}_pct = {abs(second - first) / abs(first) * 100:.4g}")


if __name__ == "__main__":
    main()
