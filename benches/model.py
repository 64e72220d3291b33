#!/usr/bin/env python3
import argparse
import hashlib
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from menhir import dcosweep, jitter, logicport, measure, modelbench, modeldeck, modelfit, offset, ringnoise, spice, \
    spinenoise, window  # noqa: E402

RATIOS = (12, 16, 18)
HIGH_RATIO = modelfit.HIGH_RATIO
PHASES = 8

# the window at ratio 20 takes five releases where window.measure takes seven, which saves about 18 CPU s at
# ff_cold and leaves the window's ends known to 11 ps in place of 6
HIGH_COARSE_POINTS = 3
HIGH_FINE_POINTS = 2
START_FINE = 32
NOISE_RATIO = 16
NOISE_HZ = 4.0e9

# a start from the stored band, span and band steps that counts the frequency preset over its short window
CONTROL = (logicport.SKIP_SEARCH | logicport.SKIP_SPAN | logicport.SKIP_STEPS | logicport.COUNT_PRESET
           | logicport.HOP_ENABLE)

# the detector samples the continuous phase on source breakpoints, so the largest step is set by the counting
# tap, whose shortest level lasts two dco periods (444 ps at 4.5 GHz) and must hold a time point
LOCK_STEP = 200e-12
CHECK_STEP = 50e-12
AGREEMENT_PCT = 2.0

# the preset's count ends near cycle 300 and the loop closes near cycle 330, and a run that has not locked by the
# last cycle gives no lock time
CYCLES = 1600
HOLD_CYCLES = 40

# supply events: the response over a short record at the code of 4.0 GHz, then each event 200 cycles into the
# tracking gear of a lock run, judged against the mean phase of the 64 cycles before it and run 600 cycles past its
# edge or ramp
RESPONSE_RECORD = 60e-9
RESPONSE_WINDOW = 10e-9
RESPONSE_FIRST = 30e-9
SETTLED_CYCLES = 200
SETTLED_WINDOW = 64
AFTER_CYCLES = 600
EVENTS = {"step_rise": (10.0, dcosweep.SUPPLY_EDGE), "step_fall": (-10.0, dcosweep.SUPPLY_EDGE),
          "ramp_rise": (35.0, 1e-6), "ramp_fall": (-35.0, 1e-6)}


class BenchError(RuntimeError):
    pass


class Log:
    def __init__(self, folder):
        self.path = folder / "model.log"
        self.path.write_text("")
        self.runs = []

    def __call__(self, text):
        with open(self.path, "a") as stream:
            stream.write(text + "\n")
        print(text, file=sys.stderr, flush=True)

    def run(self, name, cpu_s, points=None):
        self.runs.append((name, cpu_s))
        self(f"  {name}: {cpu_s:.1f} CPU s" + (f", {points} time points" if points else ""))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def logic_library(folder, log):
    """The logic wrapper for d_cosim, copied into the run folder where the shared build is newer than every
    RTL source, else built there from a copy of the sources, so that a rebuild during the run cannot reach it."""
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no RTL sources in rtl/")
    digest = hashlib.sha256(b"".join(path.read_bytes() for path in sources)).hexdigest()[:12]
    library = folder / "menhir_cosim.so"
    shared = modeldeck.LIBRARY
    if shared.exists() and shared.stat().st_mtime > max(path.stat().st_mtime for path in sources):
        shutil.copy2(shared, library)
        log(f"logic: copy of {os.path.relpath(shared, ROOT)}, built after the last change to rtl/ (sources {digest})")
        return library

    work = folder / "work"
    shutil.rmtree(work, ignore_errors=True)
    copies = work / "rtl"
    copies.mkdir(parents=True)
    for path in sources:
        shutil.copy2(path, copies / path.name)
    began = children_cpu()
    # vlnggen names its library after a .v source and finds none, so it writes .so, which is renamed
    done = subprocess.run(["ngspice", "vlnggen", "--", "--top-module", "menhir_cosim", "-j", "1",
                           *[str(copies / path.name) for path in sources]],
                          cwd=work, capture_output=True, text=True)
    (work / "vlnggen.log").write_text(done.stdout + done.stderr)
    if not (work / ".so").exists():
        raise BenchError(f"the logic wrapper did not build, see {work / 'vlnggen.log'}")
    (work / ".so").rename(library)
    log(f"logic: built here from rtl/ (sources {digest}), because {os.path.relpath(shared, ROOT)} is missing or older")
    log.run("logic build with vlnggen", children_cpu() - began)
    return library


def path_terms(noise, log):
    log("  repeaters' edges through the spine path (schematic, .noise at bias points over each edge, rising end): "
        "white timing rms in fs, charging current in uA, slew in V/ns")
    for term in noise["figures"]["path_edges"]:
        log(f"    {term['node']}: {np.sqrt(term['white_s2']) * 1e15:.1f} fs, {term['charging_a'] * 1e6:.1f} uA, "
            f"{term['slew_v_per_s'] * 1e-9:.1f} V/ns")
    for name in spinenoise.CHAINS:
        source = noise["sources"]["edges"][name]
        flicker = jitter.rms(source["frequency"], source["flicker"])
        log(f"  {name} ({'inside the loop' if source['place'] == 'loop' else 'on a detector input'}): "
            f"{np.sqrt(source['white_s2']) * 1e15:.1f} fs rms white at each edge, {flicker * 1e15:.2f} fs rms "
            "flicker over 10 kHz to 100 MHz")


def budget(fit, sources, ratios, log):
    """Tracking and acquisition bandwidth, sigma and jitter at each ratio, with the gains that the trim sets."""
    log(f"jitter budget, {jitter.ESTIMATE}: ring, bias and edge noise at the {NOISE_HZ / 1e9:g} GHz code "
        f"(band {fit[f'band_{NOISE_RATIO}']} fine {fit[f'fine_{NOISE_RATIO}']}); at the other ratios the ring's "
        "timing density is reused unchanged, which holds its jitter per unit time, as for a ring tuned by its "
        "load at a fixed current, and so are the edges' timing variances")
    began = own_cpu()
    found = {}
    for ratio in ratios:
        band = fit[f"band_{ratio}"]
        span = modeldeck.registers(fit, ratio, band)["span"]
        steps = modelbench.trimmed_steps(ratio, span)
        gears = modelbench.gear_steps(steps["unit"], steps["tracking"])
        case = {**sources, "ratio": ratio, "lsb_hz": fit[f"lsb_hz_{ratio}"], "fraction_bits": modelbench.FRACTION_BITS,
                **gears["tracking"]}
        tracking = jitter.solve(case)
        acquisition = jitter.acquisition_bandwidth(case, **gears["acquisition"])
        found[ratio] = {"tracking": tracking, "acquisition": acquisition, "steps": steps, "span": span}
        log(f"ratio {ratio}: band {band}, fine LSB at the lock code {fit[f'lsb_hz_{ratio}'] / 1e6:.3f} MHz, counted "
            f"span {span}, unit step {steps['unit']}/256 LSB (gain register {modelbench.GAIN}), tracking step "
            f"{steps['tracking']}/256 LSB (tracking gain register {modelbench.TRACK_GAIN})")
        log(f"  tracking gear ({gears['tracking']['proportional_lsb']:.4f} and {gears['tracking']['integral_lsb']:.5f} "
            f"LSB): bandwidth {tracking['bandwidth_mhz']:.3f} MHz, sigma {tracking['sigma_ps']:.3f} ps, "
            f"jitter {tracking['rj_ps']:.3f} ps rms")
        log("  by source (ps rms): " + ", ".join(f"{name} {value:.3f}" for name, value in tracking["by_source"].items()))
        log(f"  acquisition gear ({gears['acquisition']['proportional_lsb']:.4f} and "
            f"{gears['acquisition']['integral_lsb']:.5f} LSB): bandwidth {acquisition['bandwidth_mhz']:.3f} MHz, "
            f"sigma {acquisition['sigma_ps']:.3f} ps, {acquisition['bandwidth_mhz'] / tracking['bandwidth_mhz']:.2f} "
            "times the tracking gear")
    log(f"  budget solves: {own_cpu() - began:.1f} CPU s of this process")
    return found


def lock_run(fit, folder, ratio, phase_ps, max_step, osdi, library):
    found = modeldeck.run(fit, folder, ratio=ratio, band=fit[f"band_{ratio}"], fine=START_FINE, phase_ps=phase_ps,
                          cycles=CYCLES, max_step_s=max_step, osdi=osdi, library=library, control=CONTROL,
                          hold_cycles=HOLD_CYCLES)
    if found["quarter_counts"] != (ratio // 4, ratio // 4):
        raise BenchError(f"{folder.name}: the counting tap gave {found['quarter_counts']} edges a divided period, not "
                         f"{ratio // 4}, so the time step is too coarse for it")
    found["lock_cycle"] = modelbench.lock_cycle(found["tracking"], HOLD_CYCLES)
    found["lock_us"] = modelbench.lock_time_us(found["tracking"], modeldeck.RESTART_CYCLE, HOLD_CYCLES)

    # the waveforms of 25 runs would take most of a gigabyte, and every figure has been read from them
    (folder / "model.raw").unlink()
    return found


def realignment(corner, name, vdd, folder, ratios, log):
    """The divider's closing error window at each ratio in the loop's frame, on transistors."""
    log("realignment window (schematic): the release from a reference pin edge through the logic's output path, "
        "the divider and its retime flop on the clock returned through the spine and the return line, the "
        "reference through its copy and the replica flop, the closing error of the spine end against the "
        f"reference pin; the dco clock's phase swept over {window.COARSE_POINTS} points of one period, then "
        f"{window.FINE_POINTS} inside the bracket where the capture moves to the next edge ({HIGH_COARSE_POINTS} "
        f"and {HIGH_FINE_POINTS} at ratio {HIGH_RATIO})")
    header, netlist = spice.header(corner), window.cells()
    found = {}
    for ratio in ratios:
        if ratio in RATIOS:
            result = window.measure(header, netlist, ratio, vdd, folder / f"ratio{ratio}", window.corner_step(name))
        else:
            try:
                result = window.measure(header, netlist, ratio, vdd, folder / f"ratio{ratio}",
                                        window.corner_step(name), HIGH_COARSE_POINTS, HIGH_FINE_POINTS)
            except (window.WindowError, spice.SimulationError) as error:
                log(f"  ratio {ratio}: no window, {error}; no lock run at this ratio")
                continue
        found[ratio] = result
        rows = sorted(result["rows"], key=lambda row: row["clock_phase"])
        period = result["period_ps"]
        log(f"  ratio {ratio}: window {result['earliest_ps']:+.1f} to {result['latest_ps']:+.1f} ps "
            f"({result['earliest_ps'] / period:+.2f} to {result['latest_ps'] / period:+.2f} of the dco period "
            f"{period:.1f} ps), its ends carried half the last bracket of {result['bracket_ps']:.1f} ps; "
            f"at a {result['step'] * 1e12:g} ps step")
        log("    clock phase, release after the returned clock's edge (periods), spine end against the pin and the "
            "detector's feedback against its reference (ps): "
            + "; ".join(f"{row['clock_phase']:.3f} {row['release_phase']:.3f} {row['pin_ps']:+.1f} "
                        f"{row['detector_ps']:+.1f}" for row in rows))
        log.run(f"window at ratio {ratio}", result["cpu_s"])
    return found


def lock_runs(fit, windows, folder, osdi, library, log):
    log(f"lock runs: each starts from the stored band of its ratio with fine code {START_FINE}, the span and band "
        "steps written from the fit and the gain register at reset, and restarts the logic with band search, the "
        "fine-step count and the band-step counts skipped, so the frequency preset (its settling wait, short count "
        "and division), the divider's realignment and the three gears are part of the time")
    log(f"  the time runs from the reference edge that takes the restart write (cycle {modeldeck.RESTART_CYCLE}) to "
        f"the edge on which the tracking gear starts and then holds to the end of the run ({HOLD_CYCLES} cycles); "
        f"{PHASES} closing errors spread over the measured window of each ratio, both ends included; "
        f"largest time step {LOCK_STEP * 1e12:g} ps, at most {CYCLES} cycles")
    results = {}
    for ratio in windows:
        phases = modelbench.window_phases_ps(windows[ratio]["earliest_ps"], windows[ratio]["latest_ps"], PHASES)
        for index, phase in enumerate(phases):
            name = f"ratio{ratio}_phase{index}"
            found = lock_run(fit, folder / name, ratio, phase, LOCK_STEP, osdi, library)
            results[(ratio, index)] = found | {"phase_ps": phase, "name": name}
            closure = found["closure_cycle"]
            if found["lock_us"] is None:
                text = f"no lock held within {len(found['tracking'])} cycles"
            else:
                text = f"tracking gear from cycle {found['lock_cycle']}, lock time {found['lock_us']:.3f} us"
            log(f"  {name} (retiming edge {phase:+.1f} ps ahead at release): preset fine code "
                f"{found['fine'][closure]}, loop closed at cycle {closure} with the feedback "
                f"{found['start_phase_ps']:+.1f} ps ahead, {text}")
            log.run(f"model run {name}", found["cpu_s"], found["points"])
    return results


def step_check(fit, folder, runs, osdi, library, log):
    """The ratio 16 run with the largest closing error again at a quarter of the step, compared on the lock
    time and the closing slope."""
    chosen = max((key for key in runs if key[0] == NOISE_RATIO), key=lambda key: abs(runs[key]["start_phase_ps"]))
    coarse = runs[chosen]
    fine = lock_run(fit, folder / f"{coarse['name']}_check", chosen[0], coarse["phase_ps"], CHECK_STEP, osdi, library)
    log.run(f"model run {coarse['name']} at {CHECK_STEP * 1e12:g} ps", fine["cpu_s"], fine["points"])
    figures = {}
    for run in (coarse, fine):
        if run["lock_us"] is None:
            return None
        if not math.isfinite(run["slope_ps_per_cycle"]):
            raise BenchError(f"{coarse['name']}: the closing error changes sign within two cycles, so it gives no slope")
        figures[len(figures)] = {"lock_us": run["lock_us"], "slope_ps_per_cycle": run["slope_ps_per_cycle"]}
    name, percent = modelbench.agreement_pct(figures[0], figures[1])
    log(f"step check on {coarse['name']}: at {LOCK_STEP * 1e12:g} and {CHECK_STEP * 1e12:g} ps lock times "
        f"{figures[0]['lock_us']:.4f} and {figures[1]['lock_us']:.4f} us, closing slopes "
        f"{figures[0]['slope_ps_per_cycle']:.4f} and {figures[1]['slope_ps_per_cycle']:.4f} ps a cycle; largest "
        f"difference {percent:.3f}% on {name} (limit {AGREEMENT_PCT:g}%)")
    return percent


def supply_response(fit, folder, corner, log):
    """Short-term frequency change of the dco at the lock code of ratio 16 after a 10 mV supply step, in % per
    10 mV, the window farthest from zero."""
    code = (fit[f"band_{NOISE_RATIO}"], fit[f"fine_{NOISE_RATIO}"])
    found = dcosweep.supply_step(code, folder, corner, record=RESPONSE_RECORD, window=RESPONSE_WINDOW)
    first, height = measure.step_sensitivity(found["times"], found["percents"], RESPONSE_FIRST)
    log(f"supply response (schematic): {found['name']}, {dcosweep.SUPPLY_EDGE * 1e9:g} ns edge, base "
        f"{found['base_hz'] / 1e9:.5f} GHz, % per 10 mV in {RESPONSE_WINDOW * 1e9:g} ns windows centred at "
        + ", ".join(f"{time * 1e9:.0f}" for time in found["times"]) + " ns after the step: "
        + " ".join(f"{percent:.4f}" for percent in found["percents"]))
    spread = np.ptp(found["percents"]) / abs(height) * 100
    log(f"  {height:.4f}% per 10 mV in the window farthest from zero ({first:.4f}% over the first "
        f"{RESPONSE_FIRST * 1e9:g} ns), the windows within {spread:.1f}% of it. The response on transistors peaks in "
        "the first window while the ring supply's regulator settles and changes less after it, so the model holds "
        "this largest value through the whole event, more than the change that stands")
    log.run("supply response", found["cpu_s"], found["points"])
    return height


def supply_run(fit, folder, start, event, height, osdi, library):
    """One lock run with a supply event SETTLED_CYCLES after its tracking gear started, and its figures."""
    millivolts, rise = EVENTS[event]
    ratio, cycle = start["ratio"], start["lock_cycle"] + SETTLED_CYCLES
    begins = modeldeck.FIRST_EDGE_S + modeldeck.EDGE_S + cycle / modeldeck.REFERENCE_HZ
    cycles = cycle + math.ceil(rise * modeldeck.REFERENCE_HZ) + AFTER_CYCLES
    found = modeldeck.run(fit, folder, keep_traces=True, ratio=ratio, band=fit[f"band_{ratio}"], fine=START_FINE,
                          phase_ps=start["phase_ps"], cycles=cycles, max_step_s=LOCK_STEP, osdi=osdi,
                          library=library, control=CONTROL,
                          deviation=modelbench.supply_event(begins, height, millivolts, rise))

    # The counting tap is not checked here, because the lock runs check it at this step and a slip's realignment
    # cuts a divided period short. Up to the event the run repeats the lock run, so its tracking gear must hold over
    # the settled stretch
    tracking = found["tracking"]
    if tracking.size <= cycle or not tracking[start["lock_cycle"]:cycle + 1].all() \
            or tracking[start["lock_cycle"] - 1]:
        raise BenchError(f"{folder.name}: the tracking gear did not start at cycle {start['lock_cycle']} and hold to "
                         f"the event at cycle {cycle}, as in {start['name']}")
    excursion = modelbench.event_excursion(found["phase_ps"], found["closed"], cycle, SETTLED_WINDOW)
    opened = modelbench.openings(found["closed"], cycle)
    shortest, spread = modelbench.period_spread(found["period_times"], found["period_ps"], begins,
                                                found["decisions"][-1])
    left = np.flatnonzero(~tracking[cycle:])
    (folder / "model.raw").unlink()
    return {**excursion, "event_cycle": cycle, "openings": opened,
            "slips": modelbench.slipped_cycles(excursion["excursion_ps"], opened),
            "lock_held": modelbench.flag_held(found["lock_flag"], cycle), "shortest_ps": shortest,
            "period_pp_ps": spread, "tracking_left": int(left[0]) + cycle if left.size else None,
            "tracking_at_end": bool(tracking[-1]), "cycles": cycles, "cpu_s": found["cpu_s"],
            "points": found["points"]}


def supply_runs(fit, runs, height, folder, osdi, library, ratios, log):
    log(f"supply events (model): the frequency deviation of the measured response, {height:.4f}% per 10 mV, is "
        f"applied {SETTLED_CYCLES} cycles into the tracking gear of the first lock run at each ratio that locked and "
        "held to the end of the run. The events are 10 mV with a 1 ns edge and 35 mV over 1 us, each as a rise and a "
        f"fall of the supply, and each run lasts {AFTER_CYCLES} cycles past the edge or ramp. The excursion is the "
        "spine-end phase error's largest departure from its mean over the "
        f"{SETTLED_WINDOW} cycles before the event while the loop stays closed. A departure past half a divided "
        "period or a loop opening by the logic counts as a slip. The output period comes from the oscillator's rate "
        "in each time step from the event to the end")
    found = {}
    for ratio in ratios:
        locked = [runs[(ratio, index)] for index in range(PHASES) if runs[(ratio, index)]["lock_us"] is not None]
        if not locked:
            raise BenchError(f"no lock run at ratio {ratio} locked, so no supply event can start from one")
        start = locked[0] | {"ratio": ratio}
        for event in EVENTS:
            name = f"ratio{ratio}_{event}"
            result = supply_run(fit, folder / name, start, event, height, osdi, library)
            found[(ratio, event)] = result
            gear = ("stayed in the tracking gear" if result["tracking_left"] is None else
                    f"left the tracking gear at cycle {result['tracking_left']} and "
                    f"{'was back in it' if result['tracking_at_end'] else 'was out of it'} at the end")
            log(f"  {name} from {start['name']} (event at cycle {result['event_cycle']}, {result['cycles']} cycles): "
                f"settled phase {result['settled_ps']:+.1f} ps, excursion {result['excursion_ps']:+.1f} ps at cycle "
                f"{result['cycle']}, {result['slips']} slipped cycles ({result['openings']} loop openings), lock "
                f"flag {'held' if result['lock_held'] else 'fell'}, {gear}; output period shortest "
                f"{result['shortest_ps']:.3f} ps, {result['period_pp_ps']:.3f} ps peak to peak")
            log.run(f"model run {name}", result["cpu_s"], result["points"])
    return found


def main():
    parser = argparse.ArgumentParser(description="loop model at one corner: block fit, lock runs and jitter budget")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    options = parser.parse_args()
    corner = None if "SIGNOFF_CORNER" in os.environ else options.corner
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model-bench" / options.corner)
    folder.mkdir(parents=True, exist_ok=True)
    log = Log(folder)
    began = time.time()
    log(f"model bench at {options.corner}, in {folder}")

    library = logic_library(folder / "cosim", log)
    compiled = children_cpu()
    osdi = modeldeck.compile_model(folder / "oscillator")
    log.run("oscillator compiled with openvaf", children_cpu() - compiled)

    log("block fit (schematic):")
    fitting = children_cpu()
    try:
        fit = modelfit.fit(folder / "fit", corner, log=log, narrow_offset=True)
    except modelfit.TuningError as error:
        # the circuit failed what was measured, so the rows fail on their missing figures and the bench itself
        # has not failed
        log.run("fit runs up to the fault", children_cpu() - fitting)
        log(f"the dco holds no lock code: {error}. No lock run, bandwidth or jitter budget can be made, so "
            f"lock_us, track_bw_mhz, gear_ratio, lock_us_{HIGH_RATIO}, track_bw_mhz_{HIGH_RATIO}, rj_ps and "
            "r10_pct are not printed, and their rows fail")
        log(f"in all {sum(cpu for _, cpu in log.runs):.1f} CPU s of runs, {time.time() - began:.0f} s of wall time")
        return 0
    log.runs += [(f"fit {run['name']}", run["cpu_s"]) for run in fit["runs"]]

    log(f"noise runs at band {fit[f'band_{NOISE_RATIO}']} fine {fit[f'fine_{NOISE_RATIO}']} (schematic):")
    noise = spinenoise.noise_sources(fit[f"band_{NOISE_RATIO}"], fit[f"fine_{NOISE_RATIO}"], folder / "noise",
                                     corner, NOISE_HZ)
    for run in noise["runs"]:
        log.run(f"noise {run['name']}", run["cpu_s"])
    path_terms(noise, log)
    ratios = RATIOS
    if "high_fault" in fit:
        log(f"ratio {HIGH_RATIO} left out: {fit['high_fault']}")
    else:
        ratios += (HIGH_RATIO,)
    gears = budget(fit, noise["sources"], ratios, log)

    windows = realignment(corner, options.corner, fit["vdd"], folder / "window", ratios, log)
    runs = lock_runs(fit, windows, folder / "lock", osdi, library, log)
    agreement = step_check(fit, folder / "lock", runs, osdi, library, log)
    height = supply_response(fit, folder / "supply_response", corner, log)
    events = supply_runs(fit, runs, height, folder / "supply", osdi, library, ratios, log)

    figures = {}
    for name, chosen in (("lock_us", RATIOS), (f"lock_us_{HIGH_RATIO}", (HIGH_RATIO,))):
        locked = {key: run["lock_us"] for key, run in runs.items() if key[0] in chosen}
        if not locked:
            log(f"{name} not printed: no lock run at ratio {HIGH_RATIO}")
            continue
        unlocked = [runs[key]["name"] for key, value in locked.items() if value is None]
        if unlocked:
            log(f"{name} not printed: no lock held in {', '.join(unlocked)}, so the worst lock time is not known")
            continue
        key = modelbench.worst(locked)
        figures[name] = locked[key]
        log(f"{name} (model): worst of {len(locked)} lock runs over the measured windows at ratio"
            f"{'s 12, 16 and 18' if len(chosen) > 1 else f' {HIGH_RATIO}'}, {runs[key]['name']} "
            f"(retiming edge {runs[key]['phase_ps']:+.1f} ps ahead at release)")

    tracking = {ratio: gears[ratio]["tracking"]["bandwidth_mhz"] for ratio in RATIOS}
    acquisition = {ratio: gears[ratio]["acquisition"]["bandwidth_mhz"] for ratio in RATIOS}
    far = modelbench.farthest(tracking)
    figures["track_bw_mhz"] = tracking[far]
    log(f"track_bw_mhz (model estimate): ratio {far}, the farthest from {modelbench.TARGET_MHZ:g} MHz of "
        + ", ".join(f"{tracking[ratio]:.3f}" for ratio in RATIOS) + " MHz at ratios 12, 16 and 18")
    ratio, figures["gear_ratio"] = modelbench.smallest_ratio(acquisition, tracking)
    log(f"gear_ratio (model estimate): smallest at ratio {ratio}")
    if HIGH_RATIO in gears:
        high = gears[HIGH_RATIO]
        figures[f"track_bw_mhz_{HIGH_RATIO}"] = high["tracking"]["bandwidth_mhz"]
        log(f"track_bw_mhz_{HIGH_RATIO} (model estimate): ratio {HIGH_RATIO} alone; its gear ratio is "
            f"{high['acquisition']['bandwidth_mhz'] / high['tracking']['bandwidth_mhz']:.2f}")
    else:
        log(f"track_bw_mhz_{HIGH_RATIO} not printed: no lock code at ratio {HIGH_RATIO}")
    rj = gears[NOISE_RATIO]["tracking"]["rj_ps"]
    if options.corner == "tt":
        figures["rj_ps"] = rj
        shares = gears[NOISE_RATIO]["tracking"]["by_source"]
        log(f"rj_ps (model estimate, {jitter.ESTIMATE}): ratio {NOISE_RATIO}, 10 kHz to 100 MHz, "
            f"{rj:.3f} ps rms in all from " + ", ".join(f"{name} {value:.3f}" for name, value in shares.items())
            + " ps rms")
    else:
        log(f"random jitter at ratio {NOISE_RATIO} {rj:.3f} ps rms ({jitter.ESTIMATE}), printed at tt only")
    if agreement is None:
        log("r10_pct not printed: the checked run holds no lock at one of its steps")
    else:
        figures["r10_pct"] = agreement
        log(f"r10_pct (model): the step check above, {'within' if agreement <= AGREEMENT_PCT else 'outside'} "
            f"{AGREEMENT_PCT:g}%")

    excursions = {key: event["excursion_ps"] for key, event in events.items()}
    key = modelbench.largest_magnitude(excursions)
    figures["supply_excursion_ps"] = abs(excursions[key])
    log(f"supply_excursion_ps (model): largest over {len(events)} supply events, ratio {key[0]} {key[1]}")
    figures["supply_slips"] = sum(event["slips"] for event in events.values())
    log(f"supply_slips (model): total over the {len(events)} events; the lock flag fell in "
        f"{sum(not event['lock_held'] for event in events.values())}")
    spreads = {key: event["period_pp_ps"] for key, event in events.items()}
    key = modelbench.worst(spreads)
    figures["supply_period_pp_ps"] = spreads[key]
    log(f"supply_period_pp_ps (model): largest, ratio {key[0]} {key[1]}")
    shortest = {key: event["shortest_ps"] for key, event in events.items()}
    key = modelbench.smallest(shortest)
    figures["supply_shortest_ps"] = shortest[key]
    log(f"supply_shortest_ps (model): ratio {key[0]} {key[1]}")

    total = sum(cpu for _, cpu in log.runs)
    log(f"in all {total:.1f} CPU s of runs over {len(log.runs)} runs, {own_cpu():.1f} CPU s of this process, "
        f"{time.time() - began:.0f} s of wall time")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, modelfit.FitError, offset.OffsetError, ringnoise.NoiseError, spice.SimulationError,
            window.WindowError, ValueError, OSError, subprocess.SubprocessError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
