import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from menhir import logicport, loopmeasure, modelfit, spice

SOURCE = spice.ROOT / "model" / "oscillator.va"
LIBRARY = spice.ROOT / "build" / "cosim" / "menhir_cosim.so"
REFERENCE_HZ = 250e6
EDGE_S = 20e-12
FIRST_EDGE_S = 1e-9
RELEASE_S = 10e-9
SAMPLE_DELAY_S = 10e-12
LOGIC_DELAY_S = 10e-12
LINE_OHMS = 1e3
MAX_STEP_S = 10e-12
LARGEST_STEP_S = 200e-12
SETTLE_S = 50e-12
CYCLES = 240
LOCK_CYCLES = 32
COUNT_WINDOW = 1024
SAVED = ["ref", "fb", "quarter", "error", "mmd_rst", "locked", "tracking", "loop_closed", "cal_fail",
         *[f"d{index}" for index in range(11)], *[f"r{index}" for index in range(5)]]

# register writes start once the bias's fast start has fallen, 16 edges after the reset is synchronised, and a
# stored start makes no count
WRITE_CYCLE = logicport.START_CYCLES + 6
STORED = logicport.SKIP_SEARCH | logicport.SKIP_SPAN | logicport.SKIP_PRESET | logicport.HOP_ENABLE

# the restart is the seventh write of the start
RESTART_CYCLE = WRITE_CYCLE + 6

RUN_END = "model run ended at"
HOLD_ROUNDS = 2


def compile_model(folder):
    """The oscillator compiled into the folder, again only where the source is newer."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    library = folder / "oscillator.osdi"
    if not library.exists() or library.stat().st_mtime < SOURCE.stat().st_mtime:
        subprocess.run(["openvaf", str(SOURCE), "-o", str(library)], check=True, capture_output=True)
    return library


def bits(value, width):
    return [(value >> index) & 1 for index in range(width)]


def shifts(cycles, step=None):
    """Delay of each reference edge, a phase step of (cycle, ps) applied from that edge on."""
    if cycles is None or int(cycles) != cycles or cycles < 1:
        raise ValueError(f"cycles {cycles} must be a positive whole number")
    delay = np.zeros(int(cycles) + 2)
    if step is not None:
        if len(step) != 2:
            raise ValueError("a reference step is (cycle, ps)")
        cycle, picoseconds = step
        if int(cycle) != cycle or not 0 <= cycle <= cycles or not np.isfinite(picoseconds):
            raise ValueError(f"reference step {step} outside the {cycles} cycles")
        delay[int(cycle):] = picoseconds * 1e-12
    return delay


def reference(vdd, shift):
    """250 MHz reference with real edges. A decision falls at the end of each rising edge, a breakpoint."""
    period = 1 / REFERENCE_HZ
    if not shift.any():
        return f"vref ref 0 pulse(0 {vdd} {FIRST_EDGE_S:g} {EDGE_S:g} {EDGE_S:g} {period / 2 - EDGE_S:g} {period:g})\n"
    points = [(0.0, 0.0)]
    for cycle, delta in enumerate(shift):
        start = FIRST_EDGE_S + cycle * period + delta
        points += [(start, 0.0), (start + EDGE_S, vdd), (start + period / 2, vdd), (start + period / 2 + EDGE_S, 0.0)]
    return "vref ref 0 pwl(" + " ".join(f"{time:.12g} {level:g}" for time, level in points) + ")\n"


def registers(fit, ratio, band):
    """Span and band steps as the logic would count them in the band, from the fitted law.

    The span is the count of the counting tap at fine code 48 less that at 16 over a 1024-cycle window, and each
    band step is the frequency change to the neighbouring band at fine code 32 in quarter fine steps."""
    law = {name: fit[name] for name in modelfit.TERMS}
    window = COUNT_WINDOW * (ratio // 4) / (ratio * REFERENCE_HZ)
    low, high, middle = modelfit.frequency(law, band, [16, 48, 32])
    lsb = (high - low) / 32
    span = int(round(window * (high - low)))
    # a band at either end of the range copies the step of its only neighbour, as the logic does
    up = (modelfit.frequency(law, band + 1 if band < 31 else band - 1, 32) - middle) / lsb
    down = (middle - modelfit.frequency(law, band - 1 if band > 0 else band + 1, 32)) / lsb
    up, down = abs(up), abs(down)
    values = {"span": span, "step_up": int(round(4 * up)), "step_down": int(round(4 * down))}
    for name, value in values.items():
        if not 1 <= value <= 255:
            raise ValueError(f"{name} {value} does not fit its 8-bit register")
    return values


def start_writes(band, fine, ratio, values, control=STORED):
    """Register writes on consecutive reference edges: codes, ratio, span, band steps, then the restart."""
    period = 1 / REFERENCE_HZ
    writes = [(logicport.BAND, band), (logicport.FINE, fine), (logicport.SPAN, values["span"]),
              (logicport.RATIO, ratio), (logicport.STEP_UP, values["step_up"]),
              (logicport.STEP_DOWN, values["step_down"]), (logicport.CONTROL, control | logicport.RESTART)]
    return [(FIRST_EDGE_S + EDGE_S + (WRITE_CYCLE + index) * period, address, int(data))
            for index, (address, data) in enumerate(writes)]


def logic(vdd, library, band, fine, ratio, values, control=STORED):
    """Every line that faces the logic: reset, the register writes of the start, the d_cosim instance and its
    bridges. The logic reads ref_d, fb_d and early_d and the counting tap quarter, and drives the analog lines
    d0..d10, r0..r4, mmd_rst, locked, tracking, loop_closed and cal_fail."""
    period = 1 / REFERENCE_HZ
    port = {name: name for name in logicport.WRITE_PORT}
    outputs = {**{f"band{bit}": f"drive_d{bit}" for bit in range(5)},
               **{f"fine{bit}": f"drive_d{bit + 5}" for bit in range(6)},
               **{f"ratio{bit}": f"drive_r{bit}" for bit in range(5)},
               "mmd_rst": "drive_mmd_rst", "locked": "locked", "tracking": "tracking", "loop_closed": "loop_closed",
               "cal_fail": "cal_fail", "bias_start": "bias_start"}
    lines = [f"vrst rst_n 0 pwl(0 0 {RELEASE_S:g} 0 {RELEASE_S + EDGE_S:g} {vdd})"]
    lines += logicport.write_sources(start_writes(band, fine, ratio, values, control), port, vdd, period, EDGE_S)
    # the lines switch in 1 ps, the shortest edge that dac_bridge takes, because trap integrates the phase
    # exactly only while the rate is constant between time points, and a ramp between points moves the phase by a
    # step-dependent fraction of a ps
    lines += logicport.deck_lines({"rst_n": "rst_n", "count_clk": "quarter", **port}, outputs, vdd, SAMPLE_DELAY_S,
                                  LOGIC_DELAY_S, 1e-12, {"ref_clk": "ref_d", "fb_clk": "fb_d", "early": "early_d"},
                                  library=Path(library).resolve())
    lines += [f"rline_{name} drive_{name} {name} {{{LINE_OHMS:g}*res_scale}}"
              for name in ["mmd_rst"] + [f"r{bit}" for bit in range(5)] + [f"d{bit}" for bit in range(11)]]
    return "\n".join(lines) + "\n"


def oscillator(fit, vdd, ratio, lead_s, max_step_s, deviation="0"):
    """The oscillator instance and its feedback sampler. Ratio 0 divides by the logic's ratio lines, and the
    deviation node carries a fractional frequency change (ground for none)."""
    # trap rings on a decay faster than half its step, so the band lag and the phase hold in reset are held at
    # one step at least
    parameters = {name: fit[name] for name in modelfit.TERMS}
    parameters.update(band_tau=max(fit["band_tau_s"], max_step_s), ratio=ratio, cycles=fit["retime_cycles"],
                      detector_offset=fit["detector_offset_s"], fref=REFERENCE_HZ, tref=FIRST_EDGE_S + EDGE_S,
                      lead=lead_s, settle=max(SETTLE_S, max_step_s), vhigh=vdd)
    ports = " ".join([f"d{index}" for index in range(11)] + [f"r{index}" for index in range(5)])
    return f"""Noscillator {ports} mmd_rst {deviation} fb quarter error oscillator_model
.model oscillator_model oscillator {" ".join(f"{name}={value:.12g}" for name, value in parameters.items())}
afeedback [fb] [fb_d] feedback_sampler
.model feedback_sampler adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay={SAMPLE_DELAY_S:g} fall_delay={SAMPLE_DELAY_S:g}
"""


def disturbance(points):
    """Source of the oscillator's fractional frequency change from (seconds, fraction) points, held after the
    last."""
    if not isinstance(points, (list, tuple)) or len(points) < 2:
        raise ValueError("a frequency deviation needs two points at least")
    times, values = [], []
    for point in points:
        if not isinstance(point, (list, tuple)) or len(point) != 2 or not all(
                isinstance(number, (int, float, np.floating)) and not isinstance(number, bool) and np.isfinite(number)
                for number in point):
            raise ValueError(f"deviation point {point!r} is not (seconds, fraction)")
        times.append(float(point[0]))
        values.append(float(point[1]))
    if times[0] < 0 or np.any(np.diff(times) <= 0):
        raise ValueError("deviation times must rise from zero on")
    if max(abs(value) for value in values) >= 0.1:
        raise ValueError("a frequency deviation of 10% or more is no supply event")
    return "vdeviation deviation 0 pwl(" + " ".join(f"{time:.12g} {value:.9g}" for time, value in zip(times, values)) \
        + ")\n"


def detector(vdd):
    """The feedback level at each reference edge. The reference is sampled at the top of its edge, so every
    decision falls on the breakpoint that ends the edge. Both samplers share one delay, so a feedback change
    found at that breakpoint reaches the flop in the same event as the clock and is taken."""
    return f"""aref [ref] [ref_d] reference_sampler
.model reference_sampler adc_bridge in_low={vdd * 0.9999} in_high={vdd * 0.9999} rise_delay={SAMPLE_DELAY_S:g} fall_delay={SAMPLE_DELAY_S:g}
adetector fb_d ref_d NULL NULL early_d NULL detector_flop
.model detector_flop d_dff clk_delay=10p set_delay=10p reset_delay=10p ic=0 rise_delay=1p fall_delay=1p
"""


def analysis(vdd, max_step_s, stop, hold_cycles=None):
    """The transient, run to its end, or paused when the tracking gear starts and then run for hold_cycles more;
    where the tracking gear has fallen by then, run on to its next start and held again, HOLD_ROUNDS times."""
    tran = f"tran {max_step_s:.4g} {stop:.9g} 0 {max_step_s:.4g}"
    if hold_cycles is None:
        return [tran, "write model.raw"]
    if int(hold_cycles) != hold_cycles or hold_cycles < 1:
        raise ValueError(f"hold of {hold_cycles} cycles is not a positive whole number")
    last = f"{stop - max_step_s:.9g}"
    span = f"{(int(hold_cycles) + 0.5) / REFERENCE_HZ:.9g}"
    lines = [f"stop when v(tracking) > {vdd / 2:g}", tran,
             "let paused = time[length(time) - 1]",
             f"if paused < {last}",
             "  delete all",
             f"  let hold = paused + {span}",
             "  stop when time > $&hold",
             "  resume",
             "end"]
    # a tracking gear that the disturbance gear leaves within the hold comes back later: the run goes on to its
    # next start and holds again, up to HOLD_ROUNDS times, still within the run's end
    for _ in range(HOLD_ROUNDS):
        lines += ["let paused = time[length(time) - 1]",
                  "let level = v(tracking)[length(time) - 1]",
                  f"if paused < {last}",
                  f"  if level < {vdd / 2:g}",
                  "    delete all",
                  f"    stop when v(tracking) > {vdd / 2:g}",
                  "    resume",
                  "    let paused = time[length(time) - 1]",
                  f"    if paused < {last}",
                  "      delete all",
                  f"      let hold = paused + {span}",
                  "      stop when time > $&hold",
                  "      resume",
                  "    end",
                  "  end",
                  "end"]
    return lines + [
            "let ended = time[length(time) - 1]",
            "let points = length(time)",
            "write model.raw",
            f"echo {RUN_END} $&ended s after $&points time points"]


def deck(fit, ratio=16, band=None, fine=None, phase_ps=0.0, step=None, cycles=CYCLES, max_step_s=MAX_STEP_S,
         osdi=None, library=LIBRARY, control=STORED, hold_cycles=None, deviation=None):
    """The behavioural loop at a fitted corner, started from (band, fine) with the retiming edge phase_ps ahead of
    the reference at the divider's release, and the reference delayed by step = (cycle, ps) from that cycle on.

    band and fine default to the fitted lock code of the ratio. The start writes the codes, the ratio, and the
    span and band steps that the fitted law gives, then restarts the logic with the control bits, which by
    default skip every count, so the divider is released 18 cycles after the restart and the loop closes in
    the acquisition gear 2 cycles later. With hold_cycles the run ends that many cycles after the tracking gear
    starts. deviation, (seconds, fraction) points, changes the oscillator's frequency by that fraction."""
    missing = [name for name in modelfit.COLUMNS if name not in fit]
    if missing:
        raise ValueError(f"fit lacks {', '.join(missing)}")
    if int(ratio) != ratio or not 8 <= ratio <= 31:
        raise ValueError(f"ratio {ratio} outside 8 to 31")
    if band is None or fine is None:
        if f"band_{ratio}" not in fit:
            raise ValueError(f"no fitted lock code at ratio {ratio}, so band and fine must be given")
        band = fit[f"band_{ratio}"] if band is None else band
        fine = fit[f"fine_{ratio}"] if fine is None else fine
    modelfit.check_codes([(band, fine)])
    if int(control) != control or not 0 <= control <= 255:
        raise ValueError(f"control {control} is not a register value")
    if not np.isfinite(phase_ps) or abs(phase_ps) > 1e12 / (2 * REFERENCE_HZ):
        raise ValueError(f"start phase {phase_ps} ps outside half a reference period")
    if not 0 < max_step_s <= LARGEST_STEP_S:
        raise ValueError(f"largest time step {max_step_s} s outside (0, {LARGEST_STEP_S * 1e12:g} ps]")
    vdd = fit["vdd"]
    shift = shifts(cycles, step)
    stop = FIRST_EDGE_S + (cycles + 0.5) / REFERENCE_HZ + (shift[-1] if step else 0.0)
    title = f"menhir loop model at {fit['corner']}, ratio {ratio}, start ({band}, {fine}) {phase_ps:g} ps"
    if step:
        title += f", reference step {step[1]:g} ps at cycle {step[0]}"
    source = disturbance(deviation) if deviation is not None else ""
    if source:
        title += f", frequency deviation up to {max(abs(value) for _, value in deviation) * 100:.4g}%"
    parameters = [f".param vdd={vdd}"] + [f".param {name}={fit[name]}" for name in ("res_scale", "cap_scale",
                                                                                       "wire_scale")]
    preload = f"pre_osdi {Path(osdi).resolve()}\n" if osdi else ""
    return (f"{title}\n.temp {fit['temp']}\n" + "\n".join(parameters) + "\n\n" + reference(vdd, shift) + "\n"
            + detector(vdd) + "\n" + (source + "\n" if source else "")
            + oscillator(fit, vdd, 0, phase_ps * 1e-12, max_step_s, "deviation" if source else "0") + "\n"
            + logic(vdd, library, band, fine, ratio, registers(fit, ratio, band), control) + f"""
.control
{preload}option method=trap
save {" ".join(SAVED + (["deviation"] if source else []))}
""" + "\n".join(analysis(vdd, max_step_s, stop, hold_cycles)) + """
.endc
.end
""")


def decision_times(stop_s, shift):
    """Ends of the reference's rising edges up to stop_s."""
    period = 1 / REFERENCE_HZ
    shift = np.asarray(shift, dtype=float)
    count = min(int((stop_s - FIRST_EDGE_S - EDGE_S - shift.max()) / period) + 1, shift.size)
    if count < 1:
        raise ValueError(f"no reference edge before {stop_s} s")
    return FIRST_EDGE_S + EDGE_S + period * np.arange(count) + shift[:count]


def figures(vectors, vdd, shift, step_cycle=None):
    """Closure, lock and the correction slope of one run, and the counting tap's edges in each divided period
    after closure.

    The slope is taken from the reference step where there is one, else from loop closure."""
    time = vectors["time"]
    period = 1 / REFERENCE_HZ
    decisions = decision_times(time[-1] - period / 2, shift)
    settled = decisions + period / 2
    error = loopmeasure.model_phase_error_ps(time, vectors["v(error)"], decisions, shift, REFERENCE_HZ)
    closed = loopmeasure.levels_at(time, vectors["v(loop_closed)"], settled, vdd / 2)
    tracking = loopmeasure.levels_at(time, vectors["v(tracking)"], settled, vdd / 2)
    fine = loopmeasure.code_at(time, [vectors[f"v(d{index})"] for index in range(5, 11)], settled, vdd / 2)
    if not closed.any():
        raise ValueError("the loop never closed")
    closure = int(np.argmax(closed))
    result = {"closure_cycle": closure, "start_phase_ps": float(error[closure]), "error_ps": error, "fine": fine,
              "tracking": tracking}
    lock = int(np.argmax(tracking)) if tracking.any() else None
    result["lock_cycle"] = lock
    result["locked"] = int(lock is not None and tracking[lock:].all() and len(tracking) - lock >= LOCK_CYCLES)
    result["lock_us"] = (decisions[lock] - RELEASE_S) * 1e6 if lock is not None else float("nan")
    start = closure if step_cycle is None else step_cycle
    if not closure <= start < len(error):
        raise ValueError(f"slope start {start} outside the closed loop's cycles {closure} to {len(error) - 1}")
    result["slope_ps_per_cycle"] = loopmeasure.correction_slope(error, start)
    closed_time = time >= decisions[closure]
    counts = loopmeasure.tap_counts((time[closed_time], vectors["v(quarter)"][closed_time]),
                                    (time[closed_time], vectors["v(fb)"][closed_time]), vdd / 2)
    result["quarter_counts"] = (int(counts.min()), int(counts.max()))
    return result


def traces(vectors, vdd, shift, ratio):
    """Decision by decision, the phase error unwrapped from the whole cycle nearest it at closure, and the lock flag
    and loop closure; and the dco period in each time step out of reset, from the oscillator's rate."""
    time, error = vectors["time"], vectors["v(error)"]
    period = 1 / REFERENCE_HZ
    decisions = decision_times(time[-1] - period / 2, shift)
    settled = decisions + period / 2
    closed = loopmeasure.levels_at(time, vectors["v(loop_closed)"], settled, vdd / 2)
    if not closed.any():
        raise ValueError("the loop never closed")
    cycles = np.interp(decisions, time, error) + np.asarray(shift, dtype=float)[:decisions.size] * REFERENCE_HZ
    phase_ps = (cycles - np.round(cycles[np.argmax(closed)])) * period * 1e12

    # the retiming phase runs at the divided rate out of reset, so its lead on the reference grows at that rate
    # less the reference's
    span = np.diff(time)
    free = (vectors["v(mmd_rst)"][1:] < vdd / 2) & (vectors["v(mmd_rst)"][:-1] < vdd / 2) & (span > 0)
    rate = np.diff(error)[free] / span[free] + REFERENCE_HZ
    return {"decisions": decisions, "phase_ps": phase_ps, "closed": closed,
            "lock_flag": loopmeasure.levels_at(time, vectors["v(locked)"], settled, vdd / 2),
            "period_times": (time[1:][free] + time[:-1][free]) / 2, "period_ps": 1e12 / (rate * ratio)}


def step_response(stepped_ps, unstepped_ps, step_cycle):
    """Correction slope of a reference step taken as the difference between two runs from the same state, with
    and without the step, so that the limit cycle and any static frequency error cancel."""
    stepped_ps = np.asarray(stepped_ps, dtype=float)
    unstepped_ps = np.asarray(unstepped_ps, dtype=float)
    if stepped_ps.shape != unstepped_ps.shape:
        raise ValueError(f"runs of {stepped_ps.shape} and {unstepped_ps.shape} cycles")
    return loopmeasure.correction_slope(stepped_ps - unstepped_ps, step_cycle)


def run(fit, folder, keep_traces=False, **options):
    """One model run. Returns the figures with the run's CPU seconds and time points, and with keep_traces its
    traces too."""
    folder = Path(folder)
    if options.get("osdi") is None:
        options["osdi"] = compile_model(folder)
    text = deck(fit, **options)
    finished = RUN_END if options.get("hold_cycles") is not None else "No. of Data Rows"
    result = spice.run(text, folder, "model", finished)
    if not result["points"] and (ended := re.search(rf"{RUN_END} \S+ s after (\d+) time points", result["log"])):
        result["points"] = int(ended.group(1))
    shift = shifts(options.get("cycles", CYCLES), options.get("step"))
    step = options.get("step")
    vectors = spice.read_raw(folder / "model.raw")
    found = figures(vectors, fit["vdd"], shift, step[0] if step else None)
    if keep_traces:
        found.update(traces(vectors, fit["vdd"], shift, options.get("ratio", 16)))
    found.update(cpu_s=result["cpu_s"], points=result["points"])
    return found


def main():
    parser = argparse.ArgumentParser(description="behavioural loop from a fitted table row")
    parser.add_argument("--table", type=Path, default=spice.ROOT / "model" / "fitted.csv")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--ratio", type=int, default=16)
    parser.add_argument("--band", type=int)
    parser.add_argument("--fine", type=int)
    parser.add_argument("--phase-ps", type=float, default=0.0, help="retiming edge ahead of the reference at release")
    parser.add_argument("--step-cycle", type=int, default=40)
    parser.add_argument("--step-ps", type=float, default=20.0)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--max-step-ps", type=float, nargs="+", default=[MAX_STEP_S * 1e12])
    parser.add_argument("--library", type=Path, default=LIBRARY)
    parser.add_argument("--folder", type=Path, default=spice.ROOT / "build" / "model-fit" / "loop")
    options = parser.parse_args()
    rows = modelfit.read_table(options.table)
    if options.corner not in rows:
        raise ValueError(f"{options.table} has no row for {options.corner}")
    if not options.library.exists():
        raise ValueError(f"{options.library} is missing: run make cosim")
    step = (options.step_cycle, options.step_ps) if options.step_ps else None
    slopes = []
    for max_step in options.max_step_ps:
        start = dict(ratio=options.ratio, band=options.band, fine=options.fine, phase_ps=options.phase_ps,
                     cycles=options.cycles, max_step_s=max_step * 1e-12, library=options.library)
        found = run(rows[options.corner], options.folder / f"step_{max_step:g}ps", step=step, **start)
        print(f"largest step {max_step:g} ps: {found['cpu_s']:.1f} CPU s, {found['points']} time points")
        for name in ("closure_cycle", "start_phase_ps", "lock_cycle", "locked", "lock_us", "slope_ps_per_cycle",
                     "quarter_counts"):
            print(f"  {name} = {found[name]}")
        if step:
            window = found["error_ps"][step[0] - 2:step[0] + 6]
            print(f"  phase error from cycle {step[0] - 2} (ps): {' '.join(f'{value:.2f}' for value in window)}")
            print(f"  fine code from cycle {step[0] - 2}: {' '.join(str(value) for value in found['fine'][step[0] - 2:step[0] + 6])}")
            unstepped = run(rows[options.corner], options.folder / f"step_{max_step:g}ps_unstepped", **start)
            response = step_response(found["error_ps"], unstepped["error_ps"], step[0])
            difference = found["error_ps"][step[0] - 2:step[0] + 6] - unstepped["error_ps"][step[0] - 2:step[0] + 6]
            print(f"  against the same run without the step ({unstepped['cpu_s']:.1f} CPU s): slope {response:.4g} ps "
                  f"a cycle, difference from cycle {step[0] - 2} (ps): {' '.join(f'{value:.2f}' for value in difference)}")
        slopes.append(found["slope_ps_per_cycle"])
    if len(slopes) == 2:
        print(f"slope difference between the two steps {abs(slopes[1] / slopes[0] - 1) * 100:.2f}%")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, spice.SimulationError) as error:
        print(f"model run failed: {error}", file=sys.stderr)
        sys.exit(1)
