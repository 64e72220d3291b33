#!/usr/bin/env python3
import argparse
import os
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from menhir import dcosweep, logicport, loopmeasure, measure, offset, spice  # noqa: E402

LEAVES = ["ring", "bias", "coarse_bank", "varactor_pair", "fine_bank", "bank_driver", "d2s", "spine_segment",
          "tspc23", "fb_retime", "ref_retime", "bbpd"]
COSIM = ROOT / "build" / "cosim" / "menhir_cosim.so"
REFERENCE_HZ = 250e6
RATIO = 16
TARGET_HZ = REFERENCE_HZ * RATIO
RAMP = 100e-12
EDGE = 20e-12
LOGIC_OHMS = 2e3

# sequencer timing in reference cycles: register writes from the first edge after the reset's synchroniser,
# then the divider's release after the restart write, on the stored-code path
RESET_RELEASE = 2e-9
FIRST_WRITE_CYCLE = 3
RESTART_TO_RELEASE = 18
CLOSE_CYCLES = 2
LOCK_WINDOWS = 2 * 32
NARROW_CYCLES = 64

# the closing slew of the realignment's own error, at most a DCO period at about 11 ps a cycle, and a margin
# of one lock window
SLEW_CYCLES = 28

# The whole loop aborts at 5 ps, on the detector's clock buffer edge during power-up, so its step is capped
LOOP_STEP = 2.5e-12

RUN_END = "lock run ended at"

# reference cycles of the lock run at most, and of the tracking gear that must follow lock within it
HOLD_CYCLES = 24


def start_writes(preset):
    """Register writes that restart the logic from the preset band and fine code with the counted span."""
    period = 1 / REFERENCE_HZ
    span = round(preset["lsb_hz"] * 32 * (RATIO // 4) / RATIO * 1024 * period)
    return logicport.stored_start((FIRST_WRITE_CYCLE + 0.25) * period, period, preset["band"], preset["fine"],
                                  span=span)


WRITES = 4
RELEASE_CYCLE = FIRST_WRITE_CYCLE + WRITES - 1 + RESTART_TO_RELEASE
CYCLES = RELEASE_CYCLE + CLOSE_CYCLES + SLEW_CYCLES + LOCK_WINDOWS + NARROW_CYCLES + HOLD_CYCLES
PRESET_BANDS = tuple(range(14, 23))


class BenchError(RuntimeError):
    pass


def log(folder, text):
    with open(folder / "loop.log", "a") as stream:
        stream.write(text + "\n")
    print(text, file=sys.stderr, flush=True)


def find_preset(folder, corner):
    """Band and fine code nearest the target, from one staircase over the band ends around the target.

    The probes run at the lock run's own step, so their frequencies are those that the lock run will see. The
    bands that hold 4.0 GHz lie between PRESET_BANDS at every corner, and the fine code is read from the band's
    two ends on the law of equal capacitance steps, whose period falls linearly with the code."""
    timing = {"step": LOOP_STEP, "points_per_step": 1.1}
    codes = [(band, fine) for band in PRESET_BANDS for fine in (0, 63)]
    ends = dcosweep.sweep(codes, folder / "preset", corner, periods=6, settle=2, estimates=[TARGET_HZ] * len(codes),
                          margin=0.8, check=timing, pooled=True)
    table = dict(zip(codes, ends["frequencies"]))
    holders = [band for band in PRESET_BANDS if table[(band, 0)] <= TARGET_HZ <= table[(band, 63)]]
    if not holders:
        raise BenchError(f"no band of {PRESET_BANDS[0]} to {PRESET_BANDS[-1]} holds {TARGET_HZ / 1e9:g} GHz: "
                         + ", ".join(f"{band}: {table[(band, 0)] / 1e9:.4f} to {table[(band, 63)] / 1e9:.4f}"
                                     for band in PRESET_BANDS))
    band = min(holders, key=lambda band: abs(0.5 - measure.code_fraction(table[(band, 0)], table[(band, 63)],
                                                                         TARGET_HZ)))
    fine = int(round(63 * measure.code_fraction(table[(band, 0)], table[(band, 63)], TARGET_HZ)))
    return {"band": band, "fine": fine, "step": LOOP_STEP,
            "lsb_hz": (table[(band, 63)] - table[(band, 0)]) / 63, "cpu_s": sum(run["cpu_s"] for run in ends["runs"]),
            "ends": {band: (round(float(table[(band, 0)]) / 1e9, 4), round(float(table[(band, 63)]) / 1e9, 4))
                     for band in PRESET_BANDS}}


def reference_edges(step_s):
    """Rising edges of the reference pin, moved by step_s from the first edge after the divider's release."""
    period = 1 / REFERENCE_HZ
    return [(cycle + 0.25) * period + (step_s if cycle > RELEASE_CYCLE else 0.0) for cycle in range(CYCLES + 1)]


def deck(preset, edges, vdd, step, stop):
    """The whole loop: every analog block as transistors and the logic through d_cosim."""
    period = 1 / REFERENCE_HZ

    # reference source, inverted by its driver
    points = [(0.0, vdd)]
    for edge in edges:
        points += [(edge - EDGE / 2, vdd), (edge + EDGE / 2, 0.0), (edge + period / 2 - EDGE / 2, 0.0),
                   (edge + period / 2 + EDGE / 2, vdd)]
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
               "cal_fail": "failed"}
    inputs = {"ref_clk": "ref", "fb_clk": "fb", "rst_n": "rstn", "early": "early", "count_clk": "count", **port}
    lines = ["* menhir loop on transistors", spice.header(), spice.netlist(LEAVES), spice.parents("mmd", "dco", "pll"),
             ".options method=trap",
             f"vdd vdd 0 pwl(0 0 {RAMP:g} {{vdd}})",
             f"vbench vbench 0 pwl(0 0 {RAMP:g} {{vdd}})",
             "",
             "* reference pin through a real driver",
             f"vrefsource refsource 0 pwl({reference})",
             "rrefsource refsource refdrive {100*res_scale}",
             "xrefdrive refdrive ref vbench 0 spine_segment",
             "",
             f"xpll ref early {codes} {ratio} mmd_rst fb count out vdd 0 pll",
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
             "* the bank driver holds the code lines' wire load, and the divider none for its controls",
             *[f"cw{name} {name} 0 {{0.15f*cap_scale*wire_scale}}" for name in [f"r{index}" for index in range(5)] + ["mmd_rst"]],
             "",
             ".control",
             "* the run pauses when the tracking gear starts, then goes on for the hold alone",
             f"stop when v(track) > {vdd / 2:g}",
             f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
             "let paused = time[length(time) - 1]",
             f"if paused < {stop - step:.6g}",
             "  delete all",
             f"  let hold = paused + {(HOLD_CYCLES + 1) / REFERENCE_HZ:.6g}",
             "  stop when time > $&hold",
             "  resume",
             "end",
             "let ended = time[length(time) - 1]",
             "write loop.raw v(out) v(ref) v(fb) v(early) v(locked) v(track) v(closed) v(mmd_rst) "
             + " ".join(f"v(lf{index})" for index in range(6)) + " i(vdd)",
             "rusage everything",
             f"echo {RUN_END} $&ended",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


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

    # the phase error at closure: the first feedback edge after the divider's release
    release = measure.falling_edges(time_axis, waves["v(mmd_rst)"], threshold)
    if release.size != 1:
        raise BenchError(f"the divider was released {release.size} times")
    after = int(numpy.searchsorted(edges, release[0]))
    result["release_cycle"] = after
    closure = loopmeasure.spine_phase_errors((time_axis, waves["v(out)"]), (time_axis, waves["v(fb)"]),
                                             (time_axis, waves["v(ref)"]), threshold, edges[after], edges[after + 3])
    result["closure_error_ps"] = closure[0] * 1e12

    start, stop = edges[first], edges[-1]
    result["period_pp_ps"] = measure.period_deviation_pp(time_axis, waves["v(out)"], threshold, start, stop) * 1e12

    # spine end: the out edge that clocked the retimed feedback edge, against the reference pin
    errors = loopmeasure.spine_phase_errors((time_axis, waves["v(out)"]), (time_axis, waves["v(fb)"]),
                                            (time_axis, waves["v(ref)"]), threshold, edges[settled], stop)
    if len(errors) < HOLD_CYCLES:
        raise BenchError(f"only {len(errors)} feedback edges in lock")
    mean, spread = loopmeasure.mean_and_peak_to_peak(errors)
    result["phase_mean_ps"] = mean * 1e12
    result["phase_pp_ps"] = spread * 1e12
    result["power_mw"] = loopmeasure.average_power(time_axis, waves["i(vdd)"], vdd, start, stop) * 1e3

    window = (time_axis >= start) & (time_axis <= stop)
    codes = fine_codes(waves, vdd)
    settled = codes[window]
    result["fine_span"] = (int(settled.min()), int(settled.max()))
    return result


def main():
    parser = argparse.ArgumentParser(description="closed loop on transistors")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--step-ps", type=float, default=0.0,
                        help="reference phase step at loop closure, on top of the realignment's own error")
    parser.add_argument("--seeds", type=int, default=4)
    options = parser.parse_args()
    corner = None if "SIGNOFF_CORNER" in os.environ else options.corner
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop" / options.corner))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.log").write_text("")
    header = spice.header(corner)
    if options.corner != "tt":
        log(folder, f"the whole transistor run is held at tt; at {options.corner} the two-run form is not built, "
                    "so this corner gives no figure")
        return 3
    if not COSIM.exists():
        raise BenchError(f"{COSIM.relative_to(ROOT)} is missing: run make cosim")
    vdd = spice.corner_values(corner)["vdd"]
    began = time.time()

    preset = find_preset(folder, corner)
    log(folder, f"preset band {preset['band']} fine {preset['fine']}, fine LSB {preset['lsb_hz'] / 1e6:.2f} MHz, "
                f"time step {preset['step'] * 1e12:g} ps, "
                f"{preset['cpu_s']:.0f} CPU s")
    log(folder, "band ends at fine 0 and 63 (GHz): " + ", ".join(f"{band}: {low} to {high}"
                                                                 for band, (low, high) in preset["ends"].items()))

    step_s = options.step_ps * 1e-12
    edges = reference_edges(step_s)
    stop = edges[-1] + 0.5 / REFERENCE_HZ
    step = min(preset["step"], LOOP_STEP)
    text = deck(preset, edges, vdd, step, stop)
    devices = dcosweep.count_devices(text)
    log(folder, f"lock run: {devices} BSIM-CMG devices, reference step {step_s * 1e12:.0f} ps after the divider's "
                f"release, {CYCLES} reference cycles ({stop * 1e9:.0f} ns) at a {step * 1e12:g} ps step (the oscillator "
                f"alone converged at {preset['step'] * 1e12:g} ps)")
    run = spice.run(text, folder / "lock", "lock", minutes=26, finished=RUN_END)
    log(folder, f"lock run: {run['cpu_s']:.0f} CPU s, {run['points']} time points, "
                f"{run['points'] * devices:.3g} device-steps")
    waves = spice.read_raw(folder / "lock" / "loop.raw")
    result = analyse(waves, edges, vdd)
    log(folder, f"divider released before cycle {result['release_cycle']}, phase error at loop closure "
                f"{result['closure_error_ps']:.1f} ps (spine end against the reference pin)")
    log(folder, f"lock at cycle {result['lock_cycle']}, tracking gear from cycle {result['tracking_cycle']}, "
                f"held {result['held']}, fine code in lock "
                f"{result['fine_span'][0]} to {result['fine_span'][1]}")
    log(folder, f"spine end against the reference pin in the tracking gear: mean {result['phase_mean_ps']:.2f} ps, "
                f"peak to peak {result['phase_pp_ps']:.2f} ps")

    # after the lock run, so that the bench runs one ngspice at a time
    detector = offset.over_seeds(header, spice.netlist(offset.CELLS + (offset.DRIVER,)), vdd, folder / "offset",
                                 seeds=range(1, options.seeds + 1))

    spread = max(abs(value - detector["systematic_ps"]) for value in detector["offsets_ps"])
    log(folder, f"detector offset at 10 mV sigma: systematic {detector['systematic_ps']:.2f} ps, seeds 1 to "
                f"{options.seeds}: {', '.join(f'{value:.2f}' for value in detector['offsets_ps'])} ps, "
                f"{detector['cpu_s']:.0f} CPU s")

    # the lock run holds the systematic offset already, so the seeds add their worst departure from it
    static = result["phase_mean_ps"] + numpy.copysign(spread, result["phase_mean_ps"])
    log(folder, f"static phase error {static:.2f} ps: lock-run mean {result['phase_mean_ps']:.2f} ps and the worst "
                f"mismatch departure {spread:.2f} ps on its side")
    log(folder, "power: every analog block of the loop with one spine segment as the d2s load; the spine itself is not built, so it is not in the figure")
    log(folder, f"wall time {time.time() - began:.0f} s")
    print(f"locked = {int(result['held'])}")
    print(f"period_pp_ps = {result['period_pp_ps']:.3f}")
    print(f"static_phase_ps = {static:.3f}")
    print(f"power_mw = {result['power_mw']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
