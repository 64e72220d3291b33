#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import resource
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from menhir import (dcosweep, logicport, loopmeasure, measure, modelbench, modeldeck, modelfit,  # noqa: E402
                    offset, phasesweep, spice)

LEAVES = ["ring", "bias", "coarse_bank", "varactor_pair", "fine_bank", "bank_driver", "d2s", "spine_segment",
          "tspc23", "fb_retime", "ref_retime", "bbpd"]
COSIM = ROOT / "build" / "cosim" / "menhir_cosim.so"
REFERENCE_HZ = 250e6
RATIO = 16
RATIOS = range(12, 21)
RAMP = 100e-12
EDGE = 20e-12
LOGIC_OHMS = 2e3

# sequencer timing in reference cycles: register writes from the first edge after the reset's synchroniser,
# then the divider's release on the stored-code path, after the restart write or, since the writes land while the
# bias's fast start is high, after the start's fall (the synchroniser's second edge plus 16). The run sets the lock window to
# 16 cycles (timing register), half its default, so that lock, the narrowing gear and the hold fit its time.
RESET_RELEASE = 0.5e-9
FIRST_WRITE_CYCLE = 2
START_FALL_CYCLE = 1 + logicport.START_CYCLES
RESTART_TO_RELEASE = logicport.RELEASE_CYCLES
CLOSE_CYCLES = logicport.CLOSE_CYCLES
LOCK_WINDOW = 16
LOCK_WINDOWS = 2 * LOCK_WINDOW
NARROW_CYCLES = logicport.NARROWING
# the narrowing gear hands over at the first whole limit cycle after its length, HANDOVER_WAIT cycles later at most
HANDOVER_CYCLES = logicport.HANDOVER_WAIT

# the closing slew of the realignment's own error, at most 0.6 of a dco period at about 11 ps a cycle, and a
# margin of one lock window
SLEW_CYCLES = 28

# The whole loop aborts at 5 ps, on the detector's clock buffer edge during power-up, even with that edge
# guarded, so its step is capped at 4 ps, with the guard. With trtol kept at 7 the run takes its 4 ps steps,
# and the band ends around 4.0 GHz read within 0.1% of a 2.5 ps run (runs of 2026-12-22 at tt), which the
# preset, made at the same step, follows. With the latches at 0.5 of the forward drive the whole tt lock run held
# its 4 ps steps with the guard, and at 5 ps it stopped at 70.50 ns, 1.5 ns after a reference edge (2026-12-24).
LOOP_STEP = 4e-12
# At ff_cold the short run stopped with a time step too small at 4 and at 3.2 ps, guarded from the start, some
# minutes into each run (runs of 2026-12-22), and with the spine at 3.2 ps 47 ps after a falling reference edge
# and, with that edge guarded too, at 72.5 ns (runs of 2026-12-23); it runs through at 2.5 ps with the guard, so
# it starts there.
CORNER_STEPS = {"ff_cold": 2.5e-12}
# the guard window covers the detector's clock edge after the reference copy and the replica flop, about 75 ps
# after the reference edge at ff_cold and 160 ps at ss_hot
GUARD_STEP = 2e-12
GUARD_START = 40e-12
GUARD_POINTS = 80

RUN_END = "lock run ended at"

# reference cycles of the lock run at most, and of the tracking gear that must follow lock within it
HOLD_CYCLES = 16

# The model's settling run goes on TRACK_CYCLES into the tracking gear. Its spine-end phase has settled from
# the first TRACK_WINDOW-cycle window after which a straight line through the window means moves by at most
# TRACK_TOLERANCE_PS and no mean lies more than TRACK_SCATTER_PS from it, and the settled mean is that of those
# windows. The tracking gear's limit cycle wanders slower than a window: at ratio 14 at tt the 64-cycle means
# alternate -2.02, -1.42, -2.12, -1.57, -2.12, -1.62 ps about an unmoving mean, which a bound on the means'
# spread alone never passed, so the test is on the line (the drift) and the scatter about it (a bounded cycle).
TRACK_CYCLES = 480
SETTLE_CYCLES = 200 + TRACK_CYCLES
TRACK_WINDOW = 64
TRACK_TOLERANCE_PS = 0.25
TRACK_SCATTER_PS = 1.0
# the tracking gear's entry, model against transistors: the spine end's slope over its first ENTRY_CYCLES cycles
ENTRY_CYCLES = 64

# supply step in the tracking gear: +10 mV with the start-up bench's 1 ns edge, SUPPLY_SETTLED cycles after the
# tracking gear starts, judged against the spine end's mean over the SUPPLY_WINDOW cycles before it. The run goes
# on until the loop is back in the tracking gear for RETURN_HOLD cycles, or SUPPLY_AFTER cycles after the step.
# The model bench waits 200 cycles, but on transistors each cycle costs about 12 CPU s, so the step comes once
# one settled window has passed after the first 32 cycles, which hold the tracking integral's early drift.
SUPPLY_VOLTS = 0.01
SUPPLY_SETTLED = 96
SUPPLY_WINDOW = 64
SUPPLY_AFTER = 200
RETURN_HOLD = 16
# the run through the step outlasts the hour of spice.run's hang guard
SUPPLY_HANG_MINUTES = 180


def ratio_argument(text):
    """The divider ratio of the run, a whole number from 12 to 20."""
    try:
        value = int(text)
    except (TypeError, ValueError):
        raise argparse.ArgumentTypeError(f"ratio {text!r} is not a whole number") from None
    if value not in RATIOS or str(value) != str(text).strip():
        raise argparse.ArgumentTypeError(f"ratio {text!r} is not a whole number from {RATIOS[0]} to {RATIOS[-1]}")
    return value


def start_writes(preset):
    """Register writes that restart the logic from the preset band and fine code with the counted span, at the
    preset's ratio."""
    period = 1 / REFERENCE_HZ
    ratio = preset["ratio"]
    span = round(preset["lsb_hz"] * 32 * (ratio // 4) / ratio * 1024 * period)
    return logicport.stored_start((FIRST_WRITE_CYCLE + 0.25) * period, period, preset["band"], preset["fine"],
                                  span=span, ratio=ratio, lock_window=LOCK_WINDOW, narrowing=NARROW_CYCLES)


# band, fine code, span, ratio, timing and the restart
WRITES = 6
RELEASE_CYCLE = max(FIRST_WRITE_CYCLE + WRITES - 1 + RESTART_TO_RELEASE, START_FALL_CYCLE + logicport.START_TO_RELEASE)
CLOSURE_CYCLE = RELEASE_CYCLE + CLOSE_CYCLES
CYCLES = CLOSURE_CYCLE + SLEW_CYCLES + LOCK_WINDOWS + NARROW_CYCLES + HANDOVER_CYCLES + HOLD_CYCLES

# the reference phase step of the model comparison, in the acquisition gear once the closing slew is over, and
# the cycles that the short run at the slow and fast corners goes on after it. The realignment window keeps the
# closing error within about 0.6 of a dco period (150 ps at 4 GHz), which slews out in 14 cycles at the
# acquisition gear's 11 ps a cycle; a preset 0.7 LSB off against the slew's direction slowed it to 8.4 ps a
# cycle (ss_hot with doubled wire loads, 159 ps in 19 cycles), so the step comes 26 cycles after closure and
# one run serves; the bench stops where a slew has not ended by then.
STEP_PS = 20.0
STEP_AFTER_CLOSURE = 26
AFTER_STEP = 12
# The preset window is placed by probes of band ends. The first probes take the band that held 4.0 GHz with the
# latches at 0.6 of the forward drive (20 at tt, 21 at ss_hot and ff_cold, model fit of 2026-12-24),
# moved to the target by a band's period step near 4 GHz at tt, and the later ones follow the measured step.
BAND_AT_4GHZ = {"tt": 20, "ss_hot": 21, "ff_cold": 21}
BAND_PERIOD = 7.6e-12
PROBE_ROUNDS = 4
BANDS = 32
FINE_TOP = 63


class BenchError(RuntimeError):
    pass


def log(folder, text):
    with open(folder / "loop.log", "a") as stream:
        stream.write(text + "\n")
    print(text, file=sys.stderr, flush=True)


def estimated_band(corner, target_hz):
    band = BAND_AT_4GHZ.get(corner, BAND_AT_4GHZ["tt"]) + (1 / 4.0e9 - 1 / target_hz) / BAND_PERIOD
    return min(max(int(round(band)), 0), BANDS - 1)


def window_of(band):
    """The band and its two neighbours, or the three bands at an end of the range, which the local law needs."""
    first = min(max(band - 1, 0), BANDS - 3)
    return [first, first + 1, first + 2]


def checked_ends(ends):
    """Band ends as {band: (frequency at fine 0, at the top fine code)}, each rising and finite."""
    if not ends:
        raise BenchError("no band ends")
    checked = {}
    for band, pair in ends.items():
        if isinstance(band, bool) or not isinstance(band, (int, numpy.integer)) or not 0 <= band < BANDS:
            raise BenchError(f"band {band!r} is not a band from 0 to {BANDS - 1}")
        try:
            low, high = (float(value) for value in pair)
        except (TypeError, ValueError):
            raise BenchError(f"band {band} ends {pair!r} are not two frequencies") from None
        if not (numpy.isfinite(low) and numpy.isfinite(high) and 0 < low < high):
            raise BenchError(f"band {band} ends {low:g} to {high:g} Hz do not rise")
        checked[int(band)] = (low, high)
    return checked


def holder(ends, target_hz):
    """Among the probed bands whose fine range holds the target, the one that holds it nearest the middle of its
    range, or None."""
    ends = checked_ends(ends)
    found = [band for band, (low, high) in ends.items() if low <= target_hz <= high]
    if not found:
        return None
    return min(found, key=lambda band: (abs(0.5 - measure.code_fraction(*ends[band], target_hz)), band))


def band_period_step(ends):
    """Period step of one band, least squares on the middle of each probed band's period range."""
    ends = checked_ends(ends)
    if len(ends) < 2:
        raise BenchError(f"one probed band ({', '.join(map(str, ends))}) gives no band step")
    bands = sorted(ends)
    middles = [(1 / ends[band][0] + 1 / ends[band][1]) / 2 for band in bands]
    step = float(numpy.polyfit(bands, middles, 1)[0])
    if not step < 0:
        raise BenchError("the probed band ends do not rise with the band: " + describe_ends(ends))
    return step


def next_probes(ends, target_hz):
    """Bands to probe next: the rest of the holder's window where a probed band holds the target, else the
    window of the band in which the measured band step puts it. Empty once that window has been probed."""
    ends = checked_ends(ends)
    band = holder(ends, target_hz)
    if band is None:
        step = band_period_step(ends)
        nearest = min(ends, key=lambda band: abs(sum(1 / value for value in ends[band]) / 2 - 1 / target_hz))
        middle = sum(1 / value for value in ends[nearest]) / 2
        band = min(max(nearest + int(round((1 / target_hz - middle) / step)), 0), BANDS - 1)
    return [band for band in window_of(band) if band not in ends]


def describe_ends(ends):
    return ", ".join(f"{band}: {low / 1e9:.4f} to {high / 1e9:.4f}" for band, (low, high) in sorted(ends.items()))


def place_window(probe, target_hz, estimate, rounds=PROBE_ROUNDS):
    """The band that holds the target nearest the middle of its fine range, and the ends of the bands probed.

    probe(bands) returns the ends of the given bands. The first round probes the window of the estimated band,
    and each later round the bands that next_probes asks for, until the holder's window has been probed."""
    ends = {}
    bands = window_of(estimate)
    for _ in range(rounds):
        found = checked_ends(probe(bands))
        if sorted(found) != sorted(bands):
            raise BenchError(f"probes of bands {bands} returned bands {sorted(found)}")
        ends.update(found)
        bands = next_probes(ends, target_hz)
        if not bands:
            break
    else:
        raise BenchError(f"{target_hz / 1e9:g} GHz not bracketed after {rounds} rounds of probes: "
                         + describe_ends(ends))
    band = holder(ends, target_hz)
    if band is None:
        raise BenchError(f"no probed band holds {target_hz / 1e9:g} GHz, band ends at fine 0 and {FINE_TOP} (GHz): "
                         + describe_ends(ends))
    return band, ends


def find_preset(folder, corner, step, ratio, estimate):
    """Band and fine code nearest the target, from probes of band ends around the estimated band.

    The probes run at the lock run's own step, so their frequencies are those that the lock run will see. The
    fine code is read from the band's two ends on the law of equal capacitance steps, whose period falls
    linearly with the code."""
    timing = {"step": step, "points_per_step": 1.1}
    target_hz = ratio * REFERENCE_HZ
    table, runs = {}, []

    def probe(bands):
        codes = [(band, fine) for band in bands for fine in (0, FINE_TOP)]
        found = dcosweep.sweep(codes, folder / "preset" / f"round{len(runs)}", corner, periods=6, settle=2,
                               estimates=[target_hz] * len(codes), margin=0.8, check=timing, pooled=True)
        table.update(zip(codes, (float(value) for value in found["frequencies"])))
        runs.append({"bands": list(bands), "cpu_s": sum(run["cpu_s"] for run in found["runs"])})
        return {band: (table[(band, 0)], table[(band, FINE_TOP)]) for band in bands}

    band, ends = place_window(probe, target_hz, estimate)
    low, high = ends[band]
    fraction = measure.code_fraction(low, high, target_hz)
    return {"band": band, "fine": int(round(FINE_TOP * fraction)), "step": step, "ratio": ratio,
            "target_hz": target_hz, "window": window_of(band), "table": table, "lsb_hz": (high - low) / FINE_TOP,
            "cpu_s": sum(run["cpu_s"] for run in runs), "rounds": runs, "ends": ends}


def reference_edges(cycles, step_s=0.0, step_cycle=None):
    """Rising edges of the reference pin, moved by step_s from step_cycle on."""
    period = 1 / REFERENCE_HZ
    return [(cycle + 0.25) * period + (step_s if step_cycle is not None and cycle >= step_cycle else 0.0)
            for cycle in range(cycles + 1)]


def deck(preset, edges, vdd, step, stop, corner=None, guard=False, supply=None):
    """The whole loop: every analog block as transistors and the logic through d_cosim. With supply (a dict of
    supply_control's settings) the loop's supply steps in the tracking gear."""
    period = 1 / REFERENCE_HZ
    limit = spice.points_for(stop, step)

    # reference source, inverted by its driver. The detector's clock buffer switches in a few ps once the edge
    # has passed the reference copy and the replica flop, and one diverged Newton iterate there stops the run, so
    # a guarded deck holds the solver's step short over that window with flat breakpoints every 2 ps. At ff_cold
    # a 3.2 ps run also stopped during power-up, before the first edge, so the guard holds the step as short from
    # the start to that edge.
    points = [(0.0, vdd)]
    if guard:
        points += [(GUARD_STEP * index, vdd) for index in range(1, int((edges[0] - EDGE / 2) / GUARD_STEP))]
    for edge in edges:
        points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0)]
        if guard:
            points += [(edge + GUARD_START + GUARD_STEP * index, 0.0) for index in range(GUARD_POINTS)]
        points += [(edge + period / 2 - EDGE / 2, 0.0), (edge + period / 2 + EDGE / 2, vdd)]
    reference = " ".join(f"{when:.6e} {level:g}" for when, level in points)

    writes = start_writes(preset)
    if len(writes) != WRITES:
        raise BenchError(f"{len(writes)} register writes, the run's timing assumes {WRITES}")
    port = {name: name for name in logicport.WRITE_PORT}
    codes = " ".join(f"d{index}" for index in range(11))
    ratio = " ".join(f"r{index}" for index in range(5))
    outputs = {**{f"band{index}": f"lb{index}" for index in range(5)},
               **{f"fine{index}": f"lf{index}" for index in range(6)},
               **{f"ratio{index}": f"lr{index}" for index in range(5)},
               "mmd_rst": "lmmd", "locked": "locked", "tracking": "track", "loop_closed": "closed",
               "cal_fail": "failed", "bias_start": "lbias"}
    inputs = {"ref_clk": "ref", "fb_clk": "fb", "rst_n": "rstn", "early": "early", "count_clk": "count", **port}
    lines = ["* menhir loop on transistors", spice.header(corner), spice.netlist(LEAVES),
             spice.parents("mmd", "dco", "spine", "reference_path", "pll"),
             ".options method=trap",
             f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
             f"vbench vbench 0 pwl(0 0 {RAMP:g} {{vdd}})",
             "",
             "* reference pin through a real driver",
             f"vrefsource refsource 0 pwl({reference})",
             "rrefsource refsource refdrive {100*res_scale}",
             "xrefdrive refdrive ref vbench 0 spine_segment",
             "",
             f"xpll ref early {codes} {ratio} mmd_rst fb count out vdd 0 bias_start pll",
             "",
             "* reset and register writes",
             f"vrstn rstn 0 pwl(0 0 {RESET_RELEASE:g} 0 {RESET_RELEASE + EDGE:g} {vdd:g})",
             *logicport.write_sources(writes, port, vdd, period, EDGE),
             "",
             "* logic",
             *logicport.deck_lines(inputs, outputs, vdd, 1e-12, 10e-12, 20e-12, library=COSIM),
             "",
             "* logic outputs through a cell's drive resistance",
             *[f"rb{index} lb{index} d{index} {{{LOGIC_OHMS:g}*res_scale}}" for index in range(5)],
             *[f"rf{index} lf{index} d{index + 5} {{{LOGIC_OHMS:g}*res_scale}}" for index in range(6)],
             *[f"rr{index} lr{index} r{index} {{{LOGIC_OHMS:g}*res_scale}}" for index in range(5)],
             f"rmmd lmmd mmd_rst {{{LOGIC_OHMS:g}*res_scale}}",
             f"rbias lbias bias_start {{{LOGIC_OHMS:g}*res_scale}}",
             "* the bank driver holds the code lines' wire load, and the divider none for its controls",
             *[f"cw{name} {name} 0 {{0.15f*cap_scale*wire_scale}}" for name in [f"r{index}" for index in range(5)] + ["mmd_rst"]],
             "",
             *(run_control(limit, step, stop, vdd) if supply is None else supply_control(limit, step, stop, vdd, **supply)),
             ".end"]
    return "\n".join(lines) + "\n"


def run_control(limit, step, stop, vdd):
    return [".control",
            "* XSPICE lowers trtol to 1 for the whole circuit once an A device is in it, which cuts the analog",
            "* steps without need, since each of the logic's events is a breakpoint of its own: keep the default 7",
            "set xtrtol=7",
            "* the run pauses when the tracking gear starts, then goes on for the hold alone. The point limit",
            "* stops either part, and a pause without the tracking gear is that stop",
            f"stop after {limit}",
            f"stop when v(track) > {vdd / 2:g}",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            "let paused = time[length(time) - 1]",
            "let tracking = v(track)[length(time) - 1]",
            f"if paused < {stop - step:.6g}",
            f"  if tracking > {vdd / 2:g}",
            "    delete all",
            f"    let hold = paused + {(HOLD_CYCLES + 1) / REFERENCE_HZ:.6g}",
            f"    stop after {limit}",
            "    stop when time > $&hold",
            "    resume",
            "  end",
            "end",
            "let ended = time[length(time) - 1]",
            "write loop.raw v(out) v(ref) v(fb) v(early) v(locked) v(track) v(closed) v(mmd_rst) "
            + " ".join(f"v(lf{index})" for index in range(6)) + " i(vdd)",
            "rusage everything",
            f"echo {RUN_END} $&ended",
            ".endc"]


SAVED = ["v(out)", "v(ref)", "v(fb)", "v(early)", "v(locked)", "v(track)", "v(closed)", "v(mmd_rst)",
         *(f"v(lf{index})" for index in range(6)), "i(vdd)", "v(vdd)"]


def supply_control(limit, step, stop, vdd, volts, settled, after, hold, shift, lock_by):
    """Control for the run through a supply step: lock as in the lock run, then the step settled cycles after the
    reference edge on which the tracking gear started, then on until the loop has left the tracking gear and come
    back to it for hold cycles, or after cycles from the step. shift is the reference edges' own step by then.

    The step is written into the supply's own PWL at the pause, because a series source for it changed the lock
    run's numerics enough that the 4 ps run stopped with a time step too small at 73 ns (2026-12-24)."""
    period = 1 / REFERENCE_HZ
    threshold = f"{vdd / 2:g}"
    return [".control",
            "* XSPICE lowers trtol to 1 once an A device is in the circuit; keep the default 7, as the lock run does",
            "set xtrtol=7",
            "* the run is long, so only the vectors written are kept",
            "save " + " ".join(SAVED),
            f"stop after {limit}",
            f"stop when v(track) > {threshold}",
            f"stop when time > {lock_by:.6g}",
            f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
            "let paused = time[length(time) - 1]",
            "let tracking = v(track)[length(time) - 1]",
            f"if tracking > {threshold}",
            "  * the tracking gear starts just after a reference edge, so the step starts at the end of the",
            "  * reference source's edge that many cycles later",
            f"  let cycle = floor((paused - {0.25 * period + shift:.6g}) * {REFERENCE_HZ:g})",
            f"  let at = (cycle + {settled + 0.25:g}) * {period:g} + {shift + EDGE / 2:.6g}",
            f"  let ends = at + {dcosweep.SUPPLY_EDGE:g}",
            f"  alter @vdd[pwl] = [ 0 0 {RAMP:g} {vdd:g} $&at {vdd:g} $&ends {vdd + volts:g} ]",
            f"  let cap = at + {after * period:.6g}",
            "  delete all",
            f"  stop after {limit}",
            f"  stop when v(track) < {threshold}",
            "  stop when time > $&cap",
            "  resume",
            "  let now = time[length(time) - 1]",
            "  if now < cap",
            "    delete all",
            f"    stop after {limit}",
            f"    stop when v(track) > {threshold}",
            "    stop when time > $&cap",
            "    resume",
            "    let now = time[length(time) - 1]",
            "    if now < cap",
            f"      let hold = now + {hold * period:.6g}",
            "      delete all",
            f"      stop after {limit}",
            "      stop when time > $&hold",
            "      resume",
            "    end",
            "  end",
            "end",
            "let ended = time[length(time) - 1]",
            "write loop.raw " + " ".join(SAVED),
            "rusage everything",
            f"echo {RUN_END} $&ended",
            ".endc"]


def fine_codes(waves, vdd):
    return loopmeasure.code(waves["time"], [waves[f"v(lf{index})"] for index in range(6)], vdd / 2)


def level_at(waves, name, times, vdd):
    return loopmeasure.levels_at(waves["time"], waves[name], times, vdd / 2)


def analyse(waves, edges, vdd):
    """Lock, period deviation, settled phase and power from the lock run."""
    time_axis, threshold = waves["time"], vdd / 2

    # the run ends once the hold in the tracking gear is over, so later edges are dropped
    edges = [edge for edge in edges if edge + 0.5 / REFERENCE_HZ <= time_axis[-1]]
    sample = numpy.array(edges) + 0.5 / REFERENCE_HZ
    locked = level_at(waves, "v(locked)", sample, vdd)
    tracking = level_at(waves, "v(track)", sample, vdd)
    first = int(numpy.argmax(locked)) if locked.any() else None
    if first is None:
        raise BenchError("the logic never asserted lock")
    settled = first + int(numpy.argmax(tracking[first:])) if tracking[first:].any() else None
    if settled is None or len(tracking) - settled < HOLD_CYCLES:
        raise BenchError(f"lock came at cycle {first}, too late to hold it for {HOLD_CYCLES} cycles in the tracking gear")
    result = {"lock_cycle": first, "tracking_cycle": settled,
              "held": bool(locked[first:].all() and tracking[settled:].all())}

    start, stop = edges[first], edges[-1]
    result["period_pp_ps"] = measure.period_deviation_pp(time_axis, waves["v(out)"], threshold, start, stop) * 1e12

    # spine end: the out edge that clocked the retimed feedback edge, against the reference pin
    errors = loopmeasure.spine_phase_errors((time_axis, waves["v(out)"]), (time_axis, waves["v(fb)"]),
                                            (time_axis, waves["v(ref)"]), threshold, edges[settled], stop)
    if len(errors) < HOLD_CYCLES:
        raise BenchError(f"only {len(errors)} feedback edges in lock")
    mean, spread = loopmeasure.mean_and_peak_to_peak(errors)
    result["entry_slope_ps"] = entry_slope(errors * 1e12)
    result["phase_mean_ps"] = mean * 1e12
    result["phase_pp_ps"] = spread * 1e12
    result["power_mw"] = loopmeasure.average_power(time_axis, waves["i(vdd)"], vdd, start, stop) * 1e3

    window = (time_axis >= start) & (time_axis <= stop)
    codes = fine_codes(waves, vdd)
    settled = codes[window]
    result["fine_span"] = (int(settled.min()), int(settled.max()))
    return result


def entry_slope(phase_ps, cycles=ENTRY_CYCLES):
    """Slope in ps a cycle of a straight line through the spine end's phase over the first cycles of the tracking
    gear (all of them where fewer were run): near zero where the gear entered settled."""
    phase_ps = numpy.asarray(phase_ps, dtype=float)[:cycles]
    if phase_ps.size < 3 or not numpy.all(numpy.isfinite(phase_ps)):
        raise BenchError(f"{phase_ps.size} finite phases at the tracking gear's entry, at least 3 needed")
    return float(numpy.polyfit(numpy.arange(phase_ps.size), phase_ps, 1)[0])


def phase_by_cycle(waves, edges, vdd, first, last):
    """Spine end against the reference pin at each reference cycle from first to last, from the feedback edge
    that falls in each cycle (positive when the spine end is late)."""
    time_axis, threshold = waves["time"], vdd / 2
    period = 1 / REFERENCE_HZ
    errors = loopmeasure.spine_phase_errors((time_axis, waves["v(out)"]), (time_axis, waves["v(fb)"]),
                                            (time_axis, waves["v(ref)"]), threshold, edges[first] - period / 2,
                                            edges[last] + period / 2)
    if errors.size != last - first + 1:
        raise BenchError(f"{errors.size} feedback edges in reference cycles {first} to {last}, one a cycle expected")
    return errors * 1e12


def local_fit(preset, values, divider, offset_ps):
    """The model's parameters from this bench's own block runs: the period law from the ends of the preset's
    window, the divider and retime delay, and the detector's systematic offset. The band never changes in the
    model runs, so the band settling is set to 1 ps."""
    # the window's ends hold fine codes 0 and 63 alone and so leave the fine code's square undetermined
    codes = [code for code in preset["table"] if code[0] in preset["window"]]
    terms = [term for term in modelfit.TERMS if term != "period_fine2"]
    law = modelfit.fit_law(codes, [preset["table"][code] for code in codes], terms)
    error_hz, error_lsb = modelfit.fit_errors(law, codes, [preset["table"][code] for code in codes])
    row = {"corner": values.get("corner", spice.corner_name()), **{name: values[name] for name in
           ("vdd", "temp", "res_scale", "cap_scale", "wire_scale")}, "step_s": preset["step"], **law,
           "band_tau_s": 1e-12, "band_delay_s": 1e-12, "divider_delay_s": divider["delay_s"],
           "retime_cycles": divider["cycles"], "clock_to_q_s": divider["clock_to_q_s"],
           "detector_offset_s": offset_ps * 1e-12, "fit_error_lsb": float(numpy.max(numpy.abs(error_lsb))),
           "codes": len(codes), "cpu_s": 0.0}
    # the law is local, so a ratio far from the window's may find no band; the model runs give their codes
    for ratio in sorted({*modelfit.RATIOS, preset["ratio"]}):
        try:
            band, fine, _ = modelfit.hold(law, ratio * REFERENCE_HZ)
        except modelfit.TuningError:
            band = fine = None
        row.update({f"band_{ratio}": band, f"fine_{ratio}": fine,
                    f"lsb_hz_{ratio}": None if band is None else float(modelfit.fine_step(law, band, fine))})
    return row


def model_comparison(fit, preset, errors_ps, step_index, transistor_slope, folder):
    """The model started as the transistors were, with the reference step placed where its limit cycle stands
    as the transistors' did before their step. Returns the model's slope, its error against the transistors',
    and the slope from the difference of two model runs with and without the step."""
    start = {"ratio": preset["ratio"], "band": preset["band"], "fine": preset["fine"], "phase_ps": -float(errors_ps[0]),
             "cycles": 120, "max_step_s": 10e-12}
    plain = modeldeck.run(fit, folder / "model_plain", **start)
    near = plain["closure_cycle"] + step_index
    step_cycle, residue = loopmeasure.matched_cycle(plain["error_ps"], errors_ps[step_index - 4:step_index], near)
    stepped = modeldeck.run(fit, folder / "model_step", step=(step_cycle, STEP_PS), **start)
    difference = modeldeck.step_response(stepped["error_ps"], plain["error_ps"], step_cycle)
    slope, runs = loopmeasure.mean_step_slope(stepped["error_ps"], step_cycle, AFTER_STEP)
    return {"slope": slope, "runs": runs, "error_pct": abs(slope - transistor_slope) / transistor_slope * 100,
            "difference": difference, "step_cycle": step_cycle - plain["closure_cycle"], "residue": residue,
            "cpu_s": plain["cpu_s"] + stepped["cpu_s"]}


def settle_on_model(fit, preset, folder):
    """The settling run on the model fitted at this corner: from the preset codes with a quarter-period phase
    error to lock, then TRACK_CYCLES in the tracking gear. Adds the spine end's phase in the tracking gear and
    its settled mean."""
    found = modeldeck.run(fit, folder / "model_settle", ratio=preset["ratio"], band=preset["band"],
                          fine=preset["fine"], phase_ps=0.25e12 / preset["target_hz"], cycles=SETTLE_CYCLES,
                          max_step_s=10e-12, hold_cycles=TRACK_CYCLES)
    if not found["locked"]:
        raise BenchError(f"the settling run on the model never held the tracking gear in {SETTLE_CYCLES} cycles")

    # the model's error is the feedback's lead, so the spine end's lateness is its negative
    phase = -numpy.asarray(found["error_ps"][found["lock_cycle"]:], dtype=float)
    try:
        mean, first, drift = loopmeasure.settled_mean(phase, TRACK_WINDOW, TRACK_TOLERANCE_PS, TRACK_SCATTER_PS)
    except ValueError as error:
        raise BenchError(f"the tracking gear on the model did not settle: {error}") from None
    found.update(tracking_phase_ps=phase, settled_mean_ps=mean, settled_from=first, settled_drift=drift)
    return found


def window_means(values, window=TRACK_WINDOW):
    """Means of the whole windows counted back from the end, as settled_mean cuts them."""
    values = numpy.asarray(values, dtype=float)
    count = values.size // window
    return values[values.size - count * window:].reshape(count, window).mean(axis=1)


def transistor_run(make_deck, folder, base_step):
    """One transistor run of the loop with the detector's clock edge guarded, repeated at 0.8 and then 0.625 of
    the corner's step where ngspice stops with a time step too small. Returns the run, its deck and the step."""
    for scale, guard in ((1.0, True), (0.8, True), (0.625, True)):
        step = base_step * scale
        text = make_deck(step, guard)
        try:
            return spice.run(text, folder, "lock", finished=RUN_END), text, step
        except spice.SimulationError:
            if scale == 0.625 or not spice.stalled(folder, "lock"):
                raise
            stalled = Path(folder) / f"lock_{step * 1e15:.0f}fs.log"
            (Path(folder) / "lock.log").rename(stalled)
            log(Path(folder).parent, f"the transistor run at {step * 1e12:g} ps{' with its guard' if guard else ''} "
                                     f"stopped with a time step too small ({stalled.name}), so it is run again")


def short_run(preset, vdd, folder, corner=None):
    """Reference cycles on transistors after closure, with the reference step after the closing slew."""
    step_cycle = CLOSURE_CYCLE + STEP_AFTER_CLOSURE
    edges = reference_edges(step_cycle + AFTER_STEP, STEP_PS * 1e-12, step_cycle)
    stop = edges[-1] + 0.5 / REFERENCE_HZ
    run, text, step = transistor_run(lambda step, guard: deck(preset, edges, vdd, step, stop, corner, guard),
                                     folder / "short", preset["step"])
    waves = spice.read_raw(folder / "short" / "loop.raw")
    return waves, edges, step_cycle, run, dcosweep.count_devices(text), step


def slew_cycles(errors):
    """Cycles from closure to the first change of sign of the phase error, or None where it never changes."""
    turned = numpy.flatnonzero(numpy.sign(errors) != numpy.sign(errors[0]))
    return int(turned[0]) if turned.size else None


def closed_cycles(waves, edges, vdd):
    """The first reference cycle after the divider's release, and the cycle in which the loop closed."""
    time_axis, threshold = waves["time"], vdd / 2
    release = measure.falling_edges(time_axis, waves["v(mmd_rst)"], threshold)
    if release.size != 1:
        raise BenchError(f"the divider was released {release.size} times")
    closed = measure.rising_edges(time_axis, waves["v(closed)"], threshold)
    if closed.size != 1:
        raise BenchError(f"the loop closed {closed.size} times")
    return int(numpy.searchsorted(edges, release[0])) - 1, int(numpy.searchsorted(edges, closed[0])) - 1


def static_sweep(header, vdd, folder, seeds, corner):
    """The spine end against the reference pin where the detector's decision flips, through the transistor
    path, without mismatch and over the seeds."""
    found = phasesweep.sweep(header, phasesweep.cells(), vdd, folder / "sweep", seeds=range(1, seeds + 1),
                             step=phasesweep.corner_step(corner))
    delays = found["delays"]
    log(folder, f"phase sweep through the spine, the return line, the reference copy, both retime flops and the "
                f"detector: source to spine end {delays['spine'] * 1e12:.1f} ps, to the returned clock "
                f"{delays['returned'] * 1e12:.1f} ps; flip without mismatch {found['systematic_ps']:.2f} ps, seeds 1 "
                f"to {seeds} at 10 mV sigma, drawn per instance path: "
                f"{', '.join(f'{value:.2f}' for value in found['seeds_ps'])} ps; {found['cpu_s']:.0f} CPU s")
    return found


def gear_sequence(closed, tracking, since):
    """Runs of the loop's state from cycle since on, as (state, first cycle, cycles). The state is tracking,
    wide (closed in the acquisition or narrowing gear, which the logic's outputs do not tell apart) or open."""
    closed = numpy.asarray(closed)
    tracking = numpy.asarray(tracking)
    for levels, what in ((closed, "loop closure"), (tracking, "tracking")):
        if levels.ndim != 1 or levels.size == 0 or levels.dtype.kind not in "biu" \
                or numpy.any((levels != 0) & (levels != 1)):
            raise ValueError(f"{what} levels must be a 1-D array of logic levels")
    if closed.size != tracking.size:
        raise ValueError(f"{closed.size} closure levels for {tracking.size} tracking levels")
    if isinstance(since, bool) or not isinstance(since, (int, numpy.integer)) or not 0 <= since < closed.size:
        raise ValueError(f"first cycle {since!r} outside the {closed.size} cycles")
    states = numpy.where(~closed.astype(bool), "open", numpy.where(tracking.astype(bool), "tracking", "wide"))
    runs = []
    for cycle in range(int(since), states.size):
        if runs and runs[-1][0] == states[cycle]:
            runs[-1][2] += 1
        else:
            runs.append([str(states[cycle]), cycle, 1])
    return [tuple(run) for run in runs]


def describe_gears(runs, event):
    return ", ".join(f"{state} from {first - event:+d} for {cycles}" for state, first, cycles in runs)


def supply_settings(edges):
    return {"volts": SUPPLY_VOLTS, "settled": SUPPLY_SETTLED, "after": SUPPLY_AFTER, "hold": RETURN_HOLD,
            "shift": STEP_PS * 1e-12, "lock_by": edges[CYCLES - HOLD_CYCLES] + 0.5 / REFERENCE_HZ}


def supply_event(waves, edges, vdd):
    """Figures of the transistor run through the supply step: the step's cycle and size, the spine end's
    excursion from its settled phase, slips, the lock flag, the output period and the gear sequence."""
    time_axis, threshold = waves["time"], vdd / 2
    period = 1 / REFERENCE_HZ
    edges = [edge for edge in edges if edge + period / 2 <= time_axis[-1]]
    sample = numpy.array(edges) + period / 2
    locked, tracking, closed = (level_at(waves, name, sample, vdd) for name in ("v(locked)", "v(track)", "v(closed)"))
    if not tracking.any():
        raise BenchError("the tracking gear never started")
    started = int(numpy.argmax(tracking))

    # the step's start from the supply itself, half an edge before it passes its middle
    supply = waves["v(vdd)"]
    crossed = (measure.rising_edges(time_axis, supply, vdd + SUPPLY_VOLTS / 2)
               if supply.max() > vdd + SUPPLY_VOLTS / 2 else numpy.array([]))
    if crossed.size != 1 or not crossed[0] < time_axis[-1] - period:
        raise BenchError(f"the supply crossed {vdd + SUPPLY_VOLTS / 2:g} V {crossed.size} times, once before the "
                         "run's last cycle expected, so it never stepped")
    begins = float(crossed[0]) - dcosweep.SUPPLY_EDGE / 2
    event = int(numpy.searchsorted(edges, begins)) - 1
    if event < SUPPLY_WINDOW or event >= len(edges) - 2:
        raise BenchError(f"the step in cycle {event} leaves no settled window before it or no cycle after it")
    before = time_axis < begins
    after = time_axis > begins + 2 * dcosweep.SUPPLY_EDGE
    supply = (float(numpy.mean(waves["v(vdd)"][before & (time_axis > begins - period)])),
              float(numpy.mean(waves["v(vdd)"][after])))

    opened = numpy.flatnonzero(~closed[event:])
    last = event + int(opened[0]) - 1 if opened.size else len(edges) - 1
    first = event - SUPPLY_WINDOW
    phase = numpy.unwrap(phase_by_cycle(waves, edges, vdd, first, last), period=period * 1e12)
    excursion = modelbench.event_excursion(phase, closed[first:last + 1], SUPPLY_WINDOW, SUPPLY_WINDOW)
    drift = float(numpy.polyfit(numpy.arange(SUPPLY_WINDOW), phase[:SUPPLY_WINDOW], 1)[0])
    openings = modelbench.openings(closed, event)
    during = measure.periods(time_axis, waves["v(out)"], threshold, begins, time_axis[-1]) * 1e12
    settled = measure.periods(time_axis, waves["v(out)"], threshold, edges[first], begins) * 1e12
    gears = gear_sequence(closed, tracking, event)
    left = [run for run in gears if run[0] != "tracking"]
    back = [run for run in gears if run[0] == "tracking" and left and run[1] > left[0][1]]
    return {"closure_cycle": int(numpy.argmax(closed)), "tracking_cycle": started, "event_cycle": event, "begins": begins, "supply": supply,
            "held_to_event": bool(tracking[started:event + 1].all()), "settled_ps": excursion["settled_ps"],
            "excursion_ps": excursion["excursion_ps"], "peak_cycle": excursion["cycle"] + first,
            "settled_drift": drift, "phase_ps": phase, "first_cycle": first, "openings": openings,
            "slips": modelbench.slipped_cycles(excursion["excursion_ps"], openings),
            "lock_held": modelbench.flag_held(locked, event), "shortest_ps": float(during.min()),
            "longest_ps": float(during.max()), "settled_periods_ps": (float(settled.min()), float(settled.max())),
            "gears": gears, "left": left[0][1] if left else None, "back": back[0][1] if back else None,
            "end_cycle": len(edges) - 1}


def model_event(bench, fit, folder, start, height, settled, after, osdi, library):
    """The model bench's supply run for the rising 10 mV step, settled cycles into the tracking gear and run
    after cycles past the edge, with the same figures as the transistor run (spine end lateness, so the sign of
    the model's own error is turned)."""
    millivolts, rise = bench.EVENTS["step_rise"]
    ratio, cycle = start["ratio"], start["lock_cycle"] + settled
    begins = modeldeck.FIRST_EDGE_S + modeldeck.EDGE_S + cycle / modeldeck.REFERENCE_HZ
    cycles = cycle + math.ceil(rise * modeldeck.REFERENCE_HZ) + after
    found = modeldeck.run(fit, folder, keep_traces=True, ratio=ratio, band=fit[f"band_{ratio}"], fine=bench.START_FINE,
                          phase_ps=start["phase_ps"], cycles=cycles, max_step_s=bench.LOCK_STEP, osdi=osdi,
                          library=library, control=bench.CONTROL,
                          deviation=modelbench.supply_event(begins, height, millivolts, rise))
    tracking = numpy.asarray(found["tracking"])
    if tracking.size <= cycle or not tracking[start["lock_cycle"]:cycle + 1].all():
        raise BenchError(f"{folder.name}: the model's tracking gear did not hold from cycle {start['lock_cycle']} to "
                         f"the step in cycle {cycle}")
    phase = -numpy.asarray(found["phase_ps"], dtype=float)
    excursion = modelbench.event_excursion(phase, found["closed"], cycle, bench.SETTLED_WINDOW)
    openings = modelbench.openings(found["closed"], cycle)
    shortest, spread = modelbench.period_spread(found["period_times"], found["period_ps"], begins,
                                                found["decisions"][-1])
    count = min(tracking.size, found["closed"].size)
    gears = gear_sequence(found["closed"][:count], tracking[:count].astype(int), cycle)
    left = [run for run in gears if run[0] != "tracking"]
    back = [run for run in gears if run[0] == "tracking" and left and run[1] > left[0][1]]
    (folder / "model.raw").unlink()
    return {"event_cycle": cycle, "settled": settled, "settled_ps": excursion["settled_ps"], "excursion_ps": excursion["excursion_ps"],
            "peak_cycle": excursion["cycle"], "openings": openings,
            "slips": modelbench.slipped_cycles(excursion["excursion_ps"], openings),
            "lock_held": modelbench.flag_held(found["lock_flag"], cycle), "shortest_ps": shortest,
            "longest_ps": shortest + spread, "gears": gears, "left": left[0][1] if left else None,
            "back": back[0][1] if back else None, "cycles": cycles, "cpu_s": found["cpu_s"],
            "points": found["points"]}


def model_side(folder, corner):
    """The corner's model as the model bench makes it: logic library, oscillator, block fit and the supply
    response."""
    import model as bench
    folder.mkdir(parents=True, exist_ok=True)
    log = bench.Log(folder)
    library = bench.logic_library(folder / "cosim", log)
    osdi = modeldeck.compile_model(folder / "oscillator")
    fit = modelfit.fit(folder / "fit", corner, log=log, narrow_offset=True)
    log.runs += [(f"fit {run['name']}", run["cpu_s"]) for run in fit["runs"]]
    height = bench.supply_response(fit, folder / "supply_response", corner, log)
    return {"bench": bench, "log": log, "library": library, "osdi": osdi, "fit": fit, "height": height}


def yes(value):
    return "yes" if value else "no"


def supply_main(options, corner, folder):
    """The whole loop at the corner through a supply step in the tracking gear, beside the model's event."""
    began = time.time()
    values = {**spice.corner_values(corner), "corner": options.corner}
    vdd = values["vdd"]
    target_hz = options.ratio * REFERENCE_HZ
    spice.HANG_MINUTES = SUPPLY_HANG_MINUTES

    # the model's fit and response beside the probes and the transistor run, so two ngspice at most
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    try:
        modelling = pool.submit(model_side, folder / "model", corner)
        estimate = estimated_band(options.corner, target_hz)
        preset = find_preset(folder, corner, CORNER_STEPS.get(options.corner, LOOP_STEP), options.ratio, estimate)
        log(folder, f"ratio {options.ratio}, target {target_hz / 1e9:g} GHz: preset band {preset['band']} fine "
                    f"{preset['fine']}, fine LSB {preset['lsb_hz'] / 1e6:.2f} MHz, from probes of band ends at a "
                    f"{preset['step'] * 1e12:g} ps step ({preset['cpu_s']:.0f} CPU s): " + describe_ends(preset["ends"]))

        step_cycle = CLOSURE_CYCLE + STEP_AFTER_CLOSURE
        total = CYCLES - HOLD_CYCLES + SUPPLY_SETTLED + SUPPLY_AFTER + RETURN_HOLD
        edges = reference_edges(total, STEP_PS * 1e-12, step_cycle)
        stop = edges[-1] + 0.5 / REFERENCE_HZ
        settings = supply_settings(edges)
        run, text, step = transistor_run(
            lambda step, guard: deck(preset, edges, vdd, step, stop, corner, guard, settings), folder / "supply",
            preset["step"])
        log(folder, f"supply run (schematic): {dcosweep.count_devices(text)} BSIM-CMG devices at a {step * 1e12:g} ps "
                    f"step, the lock run's start and its {STEP_PS:g} ps reference step at cycle {step_cycle}, then "
                    f"{SUPPLY_VOLTS * 1e3:+g} mV with a {dcosweep.SUPPLY_EDGE * 1e9:g} ns edge {SUPPLY_SETTLED} cycles "
                    f"after the tracking gear starts, on until {RETURN_HOLD} cycles after it is back in the tracking "
                    f"gear or {SUPPLY_AFTER} cycles after the step; {run['cpu_s']:.0f} CPU s, {run['points']} time "
                    "points")
        waves = spice.read_raw(folder / "supply" / "loop.raw")
        found = supply_event(waves, edges, vdd)
        transistor_log(folder, found)

        # the model last, so that a model that fails leaves the transistor figures in the log
        model = modelling.result()
    finally:
        pool.shutdown(cancel_futures=True)

    closure = found["closure_cycle"]
    closing_ps = float(phase_by_cycle(waves, edges, vdd, closure, closure)[0])
    events = model_events(model, folder / "model", closing_ps, options.ratio, found)
    report(folder, found, events, run["cpu_s"])
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    log(folder, f"wall time {time.time() - began:.0f} s, {sum(u.ru_utime + u.ru_stime for u in usage):.0f} CPU s in "
                "all (this process and its ngspice runs)")
    return 0


def transistor_log(folder, found):
    event = found["event_cycle"]
    log(folder, f"tracking gear from cycle {found['tracking_cycle']}, held to the step: {found['held_to_event']}; "
                f"step in cycle {event} at {found['begins'] * 1e9:.3f} ns, supply {found['supply'][0]:.4f} V before "
                f"and {found['supply'][1]:.4f} V after; the run ends in cycle {found['end_cycle']}")
    if event != found["tracking_cycle"] + SUPPLY_SETTLED:
        log(folder, f"the step came {event - found['tracking_cycle']} cycles into the tracking gear, not "
                    f"{SUPPLY_SETTLED}")
    log(folder, f"spine end against the reference pin (ps), cycles {found['first_cycle']} to "
                f"{found['first_cycle'] + found['phase_ps'].size - 1}: "
                + ", ".join(f"{value:.1f}" for value in found["phase_ps"]))
    log(folder, f"settled phase {found['settled_ps']:.2f} ps over the {SUPPLY_WINDOW} cycles before the step, "
                f"drifting {found['settled_drift']:.3f} ps a cycle; output period there {found['settled_periods_ps'][0]:.2f}"
                f" to {found['settled_periods_ps'][1]:.2f} ps")
    log(folder, f"gears from the step (cycles after it): {describe_gears(found['gears'], event)}")
    log(folder, f"schematic: excursion {found['excursion_ps']:+.1f} ps at {found['peak_cycle'] - event:+d} cycles, "
                f"{found['slips']} slipped ({found['openings']} loop openings), lock flag "
                f"{'held' if found['lock_held'] else 'fell'}, output period {found['shortest_ps']:.3f} to "
                f"{found['longest_ps']:.3f} ps from the step to the end")


def model_events(model, folder, closing_ps, ratio, found):
    """The model's rising step as the model bench places it, and at the transistors' own cycle, both from a lock
    run started with the transistors' closing error."""
    bench = model["bench"]
    start = bench.lock_run(model["fit"], folder / "lock", ratio, -closing_ps, bench.LOCK_STEP, model["osdi"],
                           model["library"])
    if start["lock_us"] is None:
        raise BenchError(f"the model's lock run from the transistors' closing error {closing_ps:+.1f} ps held no lock")
    start |= {"ratio": ratio, "phase_ps": -closing_ps}
    log(folder.parent, f"model from the corner's fit, supply response {model['height']:.4f}% per 10 mV (schematic), "
                       f"lock run from the transistors' closing error {closing_ps:+.1f} ps, tracking gear from its "
                       f"cycle {start['lock_cycle']}")
    events = {}
    for name, settled, after in (("bench", bench.SETTLED_CYCLES, bench.AFTER_CYCLES),
                                 ("matched", SUPPLY_SETTLED, found["end_cycle"] - found["event_cycle"])):
        result = model_event(bench, model["fit"], folder / f"step_rise_{name}", start, model["height"], settled,
                             after, model["osdi"], model["library"])
        events[name] = result
        log(folder.parent, f"model, step {settled} cycles into the tracking gear (cycle {result['event_cycle']}, "
                           f"{result['cycles']} cycles): settled phase {result['settled_ps']:+.2f} ps, excursion "
                           f"{result['excursion_ps']:+.1f} ps at {result['peak_cycle'] - result['event_cycle']:+d} "
                           f"cycles, {result['slips']} slipped, lock flag {'held' if result['lock_held'] else 'fell'}, "
                           f"output period {result['shortest_ps']:.3f} to {result['longest_ps']:.3f} ps, gears "
                           f"{describe_gears(result['gears'], result['event_cycle'])}; {result['cpu_s']:.1f} CPU s")
    return events


def after_step(cycle, event):
    return None if cycle is None else cycle - event


def report(folder, found, events, cpu_s):
    """The transistor figures beside the model bench's event, with their difference."""
    compared = events["bench"]
    event, model_event_cycle = found["event_cycle"], compared["event_cycle"]
    rows = [("excursion from the settled phase (ps)", found["excursion_ps"], compared["excursion_ps"], "{:+.1f}"),
            ("peak (cycles after the step)", found["peak_cycle"] - event, compared["peak_cycle"] - model_event_cycle,
             "{:d}"),
            ("cycles slipped", found["slips"], compared["slips"], "{:d}"),
            ("shortest output period (ps)", found["shortest_ps"], compared["shortest_ps"], "{:.3f}"),
            ("longest output period (ps)", found["longest_ps"], compared["longest_ps"], "{:.3f}"),
            ("left the tracking gear (cycles after the step)", after_step(found["left"], event),
             after_step(compared["left"], model_event_cycle), "{:d}"),
            ("back in the tracking gear (cycles after the step)", after_step(found["back"], event),
             after_step(compared["back"], model_event_cycle), "{:d}")]
    lines = [f"{'figure':50s} {'schematic':>10s} {'model':>10s} {'difference':>10s}"]
    for what, mine, theirs, form in rows:
        difference = "" if mine is None or theirs is None else form.format(mine - theirs)
        cells = ["none" if value is None else form.format(value) for value in (mine, theirs)]
        lines.append(f"{what:50s} {cells[0]:>10s} {cells[1]:>10s} {difference:>10s}")
    lines += [f"{'lock flag held':50s} {yes(found['lock_held']):>10s} {yes(compared['lock_held']):>10s}",
              f"{'CPU s of the run':50s} {cpu_s:>10.0f} {compared['cpu_s']:>10.1f}",
              f"gears after the step, schematic: {describe_gears(found['gears'], event)}",
              f"gears after the step, model: {describe_gears(compared['gears'], model_event_cycle)}"]
    log(folder, f"the model's event is the model bench's, {compared['settled']} cycles into the tracking gear; signs "
                "are the spine end's lateness, so an early spine end is negative")
    with open(folder / "loop.log", "a") as stream:
        stream.write("\n".join(lines) + "\n")
    for line in lines:
        print(line, flush=True)
    return lines


def main():
    parser = argparse.ArgumentParser(description="closed loop on transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seeds", type=int, default=4)
    parser.add_argument("--ratio", type=ratio_argument, default=RATIO,
                        help=f"divider ratio from {RATIOS[0]} to {RATIOS[-1]}, the target being the ratio times 250 MHz")
    parser.add_argument("--supply-step", action="store_true",
                        help=f"run the whole loop through a {SUPPLY_VOLTS * 1e3:g} mV supply step in the tracking gear "
                             "instead, beside the model's event")
    options = parser.parse_args()
    corner = None if "SIGNOFF_CORNER" in os.environ else options.corner
    default = ROOT / "build" / "loop" / (options.corner if options.ratio == RATIO else f"{options.corner}_{options.ratio}")
    if options.supply_step:
        default = default.with_name(default.name + "_supply_step")
    folder = Path(os.environ.get("SIGNOFF_DIR", default))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.log").write_text("")
    header = spice.header(corner)
    if not COSIM.exists():
        raise BenchError(f"{COSIM.relative_to(ROOT)} is missing: run make cosim")
    if options.supply_step:
        return supply_main(options, corner, folder)
    values = {**spice.corner_values(corner), "corner": options.corner}
    vdd = values["vdd"]
    began = time.time()
    whole = options.corner == "tt"
    target_hz = options.ratio * REFERENCE_HZ

    # Beside the probes and the transistor run, one ngspice at a time: the phase sweep and the divider, then the
    # fit and the model's settling run once the preset is known. So two ngspice run at once at most.
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    try:
        blocks = pool.submit(lambda: (static_sweep(header, vdd, folder, options.seeds, options.corner),
                                      *modelfit.measure_divider(folder / "divider", corner, options.ratio)))

        estimate = estimated_band(options.corner, target_hz)
        preset = find_preset(folder, corner, CORNER_STEPS.get(options.corner, LOOP_STEP), options.ratio, estimate)
        log(folder, f"ratio {options.ratio}, target {target_hz / 1e9:g} GHz: preset band {preset['band']} fine "
                    f"{preset['fine']}, fine LSB {preset['lsb_hz'] / 1e6:.2f} MHz, window of bands "
                    f"{preset['window'][0]} to {preset['window'][-1]}, from probes of band ends at a "
                    f"{preset['step'] * 1e12:g} ps step around the estimated band {estimate}: "
                    + "; ".join(f"round {index + 1} bands {', '.join(map(str, run['bands']))} ({run['cpu_s']:.0f} CPU s)"
                                for index, run in enumerate(preset["rounds"])))
        log(folder, f"probed band ends at fine 0 and {FINE_TOP} (GHz): " + describe_ends(preset["ends"]))

        def model_settling():
            sweep, divider, divider_run = blocks.result()
            fit = local_fit(preset, values, divider, sweep["systematic_ps"])
            return fit, settle_on_model(fit, preset, folder)

        settling_run = pool.submit(model_settling)

        # transistors: the whole lock run at tt, the short run elsewhere
        step_cycle = CLOSURE_CYCLE + STEP_AFTER_CLOSURE
        if whole:
            edges = reference_edges(CYCLES, STEP_PS * 1e-12, step_cycle)
            stop = edges[-1] + 0.5 / REFERENCE_HZ
            run, text, step = transistor_run(lambda step, guard: deck(preset, edges, vdd, step, stop, corner, guard),
                                             folder / "lock", preset["step"])
            devices = dcosweep.count_devices(text)
            log(folder, f"lock run: {devices} BSIM-CMG devices, a {STEP_PS:g} ps reference step at cycle {step_cycle}, "
                        f"at most {CYCLES} reference cycles ({stop * 1e9:.0f} ns) at a {step * 1e12:g} ps step, "
                        f"ending {HOLD_CYCLES} cycles after the tracking gear starts")
            waves = spice.read_raw(folder / "lock" / "loop.raw")
        else:
            waves, edges, step_cycle, run, devices, step = short_run(preset, vdd, folder, corner)
            log(folder, f"short run: {devices} BSIM-CMG devices, a {STEP_PS:g} ps reference step at cycle "
                        f"{step_cycle}, {len(edges) - 1} reference cycles at a {step * 1e12:g} ps step")
        log(folder, f"transistor run: {run['cpu_s']:.0f} CPU s, {run['points']} time points, "
                    f"{run['points'] * devices:.3g} device-steps")

        release, closure = closed_cycles(waves, edges, vdd)
        if step_cycle - closure < STEP_AFTER_CLOSURE - 2:
            raise BenchError(f"the loop closed in cycle {closure}, too late for the step in cycle {step_cycle}")
        last = min(len(edges) - 1, int(numpy.searchsorted(edges, waves["time"][-1])) - 2)
        errors = phase_by_cycle(waves, edges, vdd, closure, last)
        slew = slew_cycles(errors)
        if slew is None or slew >= step_cycle - closure:
            raise BenchError(f"the closing slew from {errors[0]:.1f} ps had not ended by the step in cycle {step_cycle}")
        slope, runs = loopmeasure.mean_step_slope(errors, step_cycle - closure, AFTER_STEP)
        log(folder, f"divider released before cycle {release}, loop closed in cycle {closure}, spine end against the "
                    f"reference pin from closure (ps): "
                    f"{', '.join(f'{value:.1f}' for value in errors[:step_cycle - closure + 6])}")
        log(folder, f"correction after the {STEP_PS:g} ps step: {slope:.2f} ps a cycle (transistors), the mean over "
                    f"{runs} runs of constant sign within {AFTER_STEP} cycles of the step")

        # the right count and sign: one feedback edge a cycle, and a fine code that rises in the cycle after a late
        # spine end and falls after an early one, over every cycle from the end of the closing slew, the step's
        # included. The step is as large as the limit cycle, so a few cycles' average code around it reads the
        # limit cycle's phase and not the sign.
        codes = fine_codes(waves, vdd)
        centre = numpy.array(edges) + 0.5 / REFERENCE_HZ
        code_at = codes[numpy.searchsorted(waves["time"], centre[centre < waves["time"][-1]])]
        first = closure + slew
        response, late, early = loopmeasure.code_response(errors[slew:], code_at[first:closure + errors.size])
        right_sign = response > 0
        log(folder, f"fine code in the cycle after a late spine end {response:+.2f} LSB from that after an early one, "
                    f"over {late} late and {early} early cycles from cycle {first}: "
                    f"{'the right' if right_sign else 'the wrong'} sign; {errors.size} feedback edges in {errors.size} "
                    "cycles from closure")

        # the transistors' own figures, logged and printed before anything of the model is judged
        if whole:
            result = analyse(waves, edges, vdd)
            log(folder, f"lock at cycle {result['lock_cycle']}, tracking gear from cycle {result['tracking_cycle']}, "
                        f"held {result['held']}, fine code in lock {result['fine_span'][0]} to {result['fine_span'][1]}")
            log(folder, f"spine end against the reference pin in the tracking gear: mean {result['phase_mean_ps']:.2f} "
                        f"ps, peak to peak {result['phase_pp_ps']:.2f} ps, slope over its first "
                        f"{min(ENTRY_CYCLES, HOLD_CYCLES)} cycles {result['entry_slope_ps']:+.3f} ps a cycle")
            # on stderr, so that a model that fails below still leaves them, and no row judges them twice
            print(f"transistors before the model: lock at cycle {result['lock_cycle']}, tracking from cycle "
                  f"{result['tracking_cycle']}, held {result['held']}, period deviation {result['period_pp_ps']:.3f} "
                  f"ps peak to peak, spine end mean {result['phase_mean_ps']:.2f} ps, entry slope "
                  f"{result['entry_slope_ps']:+.3f} ps a cycle", file=sys.stderr)

        # blocks for the model, then the model runs; the model's detector flips where the transistor path does
        sweep, divider, divider_run = blocks.result()
        fit, settling = settling_run.result()
    finally:
        pool.shutdown(cancel_futures=True)
    log(folder, f"model from this bench's runs: period law {', '.join(f'{name} {fit[name]:.5g}' for name in modelfit.TERMS)}"
                f" (largest error {fit['fit_error_lsb']:.3f} LSB over {fit['codes']} codes), divider and retime at "
                f"ratio {options.ratio} {fit['divider_delay_s'] * 1e12:.2f} ps ({divider_run['cpu_s']:.0f} CPU s), "
                f"detector offset {sweep['systematic_ps']:.2f} ps from the phase sweep's flip")
    comparison = model_comparison(fit, preset, errors, step_cycle - closure, slope, folder)
    log(folder, f"correction after the step: {comparison['slope']:.2f} ps a cycle over {comparison['runs']} runs on the "
                f"model started as the transistors were, with its step {comparison['step_cycle']} cycles after its "
                f"closure, where its limit cycle matched the transistors' within {comparison['residue']:.1f} ps rms; "
                f"{comparison['error_pct']:.1f}% from the transistors. The difference of two model runs with and "
                f"without the step gives {comparison['difference']:.2f} ps a cycle")
    log(folder, f"settling run on the model fitted here: locked {settling['locked']}, tracking gear from cycle "
                f"{settling['lock_cycle']} for {len(settling['tracking_phase_ps'])} cycles, {settling['cpu_s']:.0f} "
                f"CPU s; spine end against the reference pin in the tracking gear, settled from its cycle "
                f"{settling['settled_from']} ({TRACK_WINDOW}-cycle means on a line that moves at most "
                f"{TRACK_TOLERANCE_PS:g} ps, each within {TRACK_SCATTER_PS:g} ps of it): mean {settling['settled_mean_ps']:.2f} ps, drift {settling['settled_drift'] * 1e3:.1f} fs a "
                f"cycle, against the flip of {sweep['systematic_ps']:.2f} ps; means of its {TRACK_WINDOW}-cycle "
                "windows (ps): " + ", ".join(f"{value:.2f}" for value in window_means(settling["tracking_phase_ps"])))
    if whole:
        log(folder, f"tracking gear's entry, spine end's slope over its first {HOLD_CYCLES} cycles: transistors "
                    f"{result['entry_slope_ps']:+.3f} ps a cycle, model "
                    f"{entry_slope(settling['tracking_phase_ps'], HOLD_CYCLES):+.3f} ps a cycle (over its first "
                    f"{ENTRY_CYCLES}: {entry_slope(settling['tracking_phase_ps']):+.3f})")

    if whole:
        locked = int(result["held"])
        period_pp = result["period_pp_ps"]
        log(folder, f"the tracking-gear mean {result['phase_mean_ps']:.2f} ps is not the static phase error: the run "
                    f"ends {HOLD_CYCLES} cycles into the tracking gear, before its integral has settled")
        log(folder, "power: every block of the loop on its supply, the spine, its return line and the reference "
                    "copy included, over the run from lock to its end")
    else:
        locked = int(settling["locked"] and right_sign and errors.size == last - closure + 1)
        start = edges[closure + 8]
        period_pp = measure.period_deviation_pp(waves["time"], waves["v(out)"], vdd / 2, start, edges[last]) * 1e12
        log(folder, "locked from two runs: the model's settling run and the transistors' count and sign; period "
                    "deviation over the transistor cycles from 8 after closure")

    # a bang-bang loop settles where its decisions balance, which is the flip of the transistor path
    static = sweep["static_ps"]
    log(folder, f"static phase error {static:.2f} ps (schematic, phase sweep): the flip without mismatch "
                f"{sweep['systematic_ps']:.2f} ps and the worst departure of a seed {sweep['spread_ps']:.2f} ps on "
                f"its side; the model's settled tracking mean {settling['settled_mean_ps']:.2f} ps")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    log(folder, f"wall time {time.time() - began:.0f} s, {sum(u.ru_utime + u.ru_stime for u in usage):.0f} CPU s in all "
                "(this process and its ngspice runs)")
    print(f"locked = {locked}")
    print(f"period_pp_ps = {period_pp:.3f}")
    print(f"static_phase_ps = {static:.3f}")
    print(f"model_error_pct = {comparison['error_pct']:.3f}")
    if whole:
        print(f"power_mw = {result['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, ValueError, modelfit.FitError, offset.OffsetError,
            phasesweep.SweepError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
