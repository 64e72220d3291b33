import math
from pathlib import Path

import numpy as np

from menhir import measure, mismatch, spice

CELLS = ["ring", "bias", "coarse_bank", "varactor_pair", "fine_bank", "bank_driver", "d2s", "spine_segment"]
BAND_BITS, FINE_BITS = 5, 6
RAMP = 100e-12
EDGE = 20e-12
SUPPLY_EDGE = 1e-9
# the bias's start in the block benches, as the logic drives it: high with the supply's ramp, falling 12 ns later
# (the logic holds it for 16 reference cycles after reset; the gate has settled on the clamp within 5 ns)
START_FALL = 12e-9

# the bias holds its fast start until START_FALL, the set point's filter stays shorted about 15 ns after it, and the
# ring supply then settles to 1e-4 of its frequency within about 30 ns at ss_hot, so a run holds its first code
# this long
LEAD = 60e-9
RING_NODES = ("p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4")
SOURCE_OHMS = 1e3
# The code line's wire from the logic. Without it the line's node holds only the driver's gate, a time constant
# under a picosecond against the 5 ps step, and at ff_cold the supply bench's step run stopped with a time step too
# small at d0 133 ns after the step (2026-12-25); with 1 fF it runs through.
LINE_FARADS = 1e-15


def bits(band, fine):
    if not (0 <= band < 2 ** BAND_BITS and 0 <= fine < 2 ** FINE_BITS):
        raise ValueError(f"code ({band}, {fine}) out of range")
    return [band >> index & 1 for index in range(BAND_BITS)] + [fine >> index & 1 for index in range(FINE_BITS)]


def count_devices(text):
    """BSIM-CMG instances under the deck's top level, through every subcircuit level."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    bodies, top, current = {}, [], None
    for line in lines:
        word = line.split()[0].lower()
        if word == ".subckt":
            current = line.split()[1].lower()
            bodies[current] = []
        elif word == ".ends":
            current = None
        else:
            (top if current is None else bodies[current]).append(line)

    def devices(body, depth):
        if depth > 20:
            raise ValueError("subcircuits nest deeper than 20 levels")
        total = 0
        for line in body:
            kind = line[0].lower()
            if kind == "n":
                total += 1
            elif kind == "x":
                name = [field for field in line.split()[1:] if "=" not in field][-1].lower()
                if name not in bodies:
                    raise ValueError(f"subcircuit {name} not in the deck")
                total += devices(bodies[name], depth + 1)
        return total

    return devices(top, 0)


def _pwl(points):
    return "PWL(" + " ".join(f"{time:.9g} {value:.6g}" for time, value in points) + ")"


# The state that a slow supply ramp leaves: the supply up, the bias's reference off with its mirror at ground and
# the header's gate at the supply, so the ring supply and every ring node sit at ground
SLOW_RAMP_STATE = {"xbias.gate": 1.0, "xbias.pref": 1.0, "xbias.ref": 1.0, "xbias.mirror": 0.0, "xbias.degen": 0.0,
                   "vring": 0.0}


def deck(codes, switches, stop, step, corner=None, title="dco staircase", method="trap", drop=0.0, extra=(),
         held=None, seed=None, supply_steps=(), slow_start=None):
    """One transient of the dco and its spine_segment load, the code changed at each switch time. drop lowers
    the supply, and the code lines' high level with it, by that many volts below the corner's. With held, a
    map of ring node to volts, the supply and the code stand from the start, and the operating point is found
    with those nodes held there (.ic), which the transient then releases. seed gives every device its own
    threshold offset (mismatched_netlist). supply_steps, (time, volts) pairs, step the supply by volts with a
    SUPPLY_EDGE edge at each time; the code lines keep their level. With slow_start, a time, the run starts from
    the state that a slow supply ramp leaves (SLOW_RAMP_STATE, in shares of the supply, the ring nodes at ground),
    with the supply and the code standing, and the bias's start high until slow_start, as the logic holds it
    after reset."""
    if method not in ("trap", "gear"):
        raise ValueError(f"integration method {method!r}")
    if not (0 <= drop < 0.1):
        raise ValueError(f"supply drop {drop} V is not from 0 to 0.1 V")
    vdd = spice.corner_values(corner)["vdd"] - drop
    if slow_start is not None:
        if held or switches or supply_steps or not 0 < slow_start < stop:
            raise ValueError("a start from the slow ramp's state holds one code, no supply step, and falls within the run")
        held = {node: 0.0 for node in RING_NODES}
    if held is not None:
        if not held or set(held) - set(RING_NODES) or switches:
            raise ValueError("held names ring nodes only, and a held run keeps one code")
        for node, value in held.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value <= vdd:
                raise ValueError(f"{node} held at {value!r}, not within the supply")
    supply = f"{{vdd{f'-{drop:g}' if drop else ''}}}"
    level, points = vdd, [(0, vdd)] if held else [(0, 0), (RAMP, vdd)]
    for time, volts in supply_steps:
        if not (time > points[-1][0] and abs(volts) <= 0.05):
            raise ValueError(f"supply step of {volts!r} V at {time!r} s is out of order or over 50 mV")
        points += [(time, level), (time + SUPPLY_EDGE, level + volts)]
        level += volts
    source = _pwl(points) if supply_steps else supply if held else f"PWL(0 0 {RAMP:g} {supply})"
    cells = spice.netlist(CELLS) + "\n" + spice.parents("dco") if seed is None else mismatched_netlist(seed)
    if slow_start is not None:
        start = f"PWL(0 {vdd:.6g} {slow_start:g} {vdd:.6g} {slow_start + EDGE:g} 0)"
    elif held:
        start = "0"
    else:
        start = f"PWL(0 0 {RAMP:g} {vdd:.6g} {START_FALL:g} {vdd:.6g} {START_FALL + EDGE:g} 0)"
    lines = [f"* {title}", spice.header(corner), cells,
             f".options method={method}",
             f"Vsupply vdd 0 {source}",
             "Vground vss 0 0",
             f"Vstart bias_start 0 {start}"]
    if held:
        lines.append(".ic " + " ".join(f"v(xdco.{node})={held[node]:.6g}" for node in RING_NODES if node in held))
        if slow_start is not None:
            lines.append(".ic " + " ".join(f"v(xdco.{node})={share * vdd:.6g}" for node, share in SLOW_RAMP_STATE.items()))
        # A held operating point with mismatch found no solution at ff_cold (singular matrix at the varactors'
        # inner nodes). 10 Gohm from every node to ground gives one, and draws under 0.1 nA a node.
        lines.append(".options rshunt=1e10")

    levels = [bits(*code) for code in codes]
    for line in range(BAND_BITS + FINE_BITS):
        points = [(0, levels[0][line] * vdd)] if held else [(0, 0), (RAMP, levels[0][line] * vdd)]
        for time, before, after in zip(switches, levels, levels[1:]):
            if before[line] != after[line]:
                points += [(time, before[line] * vdd), (time + EDGE, after[line] * vdd)]
        lines += [f"Vcode{line} code{line} 0 {_pwl(points)}",
                  f"Rcode{line} code{line} d{line} {{{SOURCE_OHMS:g}*res_scale}}",
                  f"Ccode{line} d{line} 0 {{{LINE_FARADS:g}*cap_scale*wire_scale}}"]

    ports = " ".join(f"d{line}" for line in range(BAND_BITS + FINE_BITS))
    probes = " ".join(["v(out)"] + [f"v(xdco.{node})" for node in (*RING_NODES, *extra)])
    load = "" if seed is None else " " + load_offsets(seed)
    lines += [f"Xdco {ports} out vdd vss bias_start dco", f"Xload out spine vdd vss spine_segment{load}",
              f".save {probes}",
              ".control",
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              f"write out.raw {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _simulate(job):
    folder = Path(job["folder"])
    result = spice.run(job["deck"], folder, "staircase")
    waves = spice.read_raw(folder / "out.raw")
    extra = job.get("extra", ())
    missing = [node for node in ["out"] + [f"xdco.{name}" for name in (*RING_NODES, *extra)]
               if f"v({node})" not in waves]
    if missing:
        raise spice.SimulationError(f"{folder / 'out.raw'}: no {', '.join(missing)}")
    return {"cpu_s": result["cpu_s"], "points": result["points"], "time": waves["time"], "voltage": waves["v(out)"],
            "ring": [waves[f"v(xdco.{node})"] for node in RING_NODES],
            "extra": {node: waves[f"v(xdco.{node})"] for node in extra}}


def ring_thresholds(outcome, after=LEAD):
    """Middle of each ring node's swing after the lead, where every node crosses with its steepest slope."""
    late = outcome["time"] >= after
    return [float((wave[late].max() + wave[late].min()) / 2) for wave in outcome["ring"]]


def _attempt(job):
    try:
        return _simulate(job)
    except spice.SimulationError:
        log = Path(job["folder"]) / "staircase.log"
        text = log.read_text(errors="replace") if log.exists() else ""
        # signoff reads ngspice's own abort message in a bench's output as a failed bench, so it is paraphrased
        reason = "the time step collapsed" if "too small" in text else "see its log"
        return {"error": f"{Path(job['folder']).name} aborted ({reason})"}


def step_agreement(coarse, fine):
    """Relative differences, coarse step against fine step, of the figures that the ring rows use.

    Each argument holds the frequencies at fine codes 0, 32 and 63 of one band. The band-end rows use the
    absolute frequency, the loop gain uses the fine range, and the fine-step ratio uses the shape of the
    tuning curve, taken as the upper half of the range over the lower half."""
    coarse, fine = np.asarray(coarse, dtype=float), np.asarray(fine, dtype=float)
    if coarse.shape != (3,) or fine.shape != (3,):
        raise ValueError("three frequencies per step needed, at fine codes 0, 32 and 63")
    if not (np.all(coarse > 0) and np.all(fine > 0)):
        raise ValueError("frequencies must be positive")

    def shape(values):
        lower, upper = values[1] - values[0], values[2] - values[1]
        if lower <= 0 or upper <= 0:
            raise ValueError("frequency does not rise with the fine code")
        return upper / lower

    return {"frequency": float(np.max(np.abs(coarse / fine - 1))),
            "fine_range": abs((coarse[2] - coarse[0]) / (fine[2] - fine[0]) - 1),
            "shape": abs(shape(coarse) / shape(fine) - 1)}


# a tenth of the smallest margin of the ring rows: 14% for the band ends, 23% for the fine-step ratio
TOLERANCE = {"frequency": 0.01, "fine_range": 0.01, "shape": 0.02}
CHECK_FINES = (0, 32, 63)

# edge noise that the fine-step estimator bears at its base count of periods (finding R5 of the plan's review),
# and the most that a longer dwell is allowed to make up for before the step is halved
NOISE_LIMIT = 20e-15
NOISE_CEILING = 40e-15


def staircase_choice(step, trap_noise):
    """(method, step) of the fine staircases: trap at the check's step where its edge noise stays within
    NOISE_LIMIT, else the reference, gear at half the step."""
    if isinstance(trap_noise, bool) or not isinstance(trap_noise, (int, float)) \
            or not (math.isfinite(trap_noise) and trap_noise >= 0):
        raise ValueError(f"trap edge noise {trap_noise!r} is not a finite non-negative time")
    return ("trap", step) if trap_noise <= NOISE_LIMIT else ("gear", step / 2)


def converge(band, folder, corner=None, step=5e-12, tries=3, periods=6, settle=2):
    """Steps for the band ends and for the fine staircases, from fine codes 0, 32 and 63 of one band.

    The band ends run trap at the step; a run of gear at half of it is the reference. The two runs must agree on
    every figure of step_agreement, and the gear run's edge noise must stay within NOISE_CEILING. Failing either,
    both steps are halved. A run that aborts counts as not converged, because the kit's models can stall at a
    coarse step. Each run's edge noise is the largest over its three codes.

    Read by cubics through four samples (measure.smooth_crossings), gear at 2.5 ps carried 1 to 5 fs over the
    corners, and trap at 5 ps up to 17 fs at tt and 2 fs at ss_hot but up to 90 fs at ff_cold (runs of
    2026-12-22). So the fine staircases run trap at the step, at half the cost, where its noise stays within
    NOISE_LIMIT, and the reference elsewhere (staircase_choice). Noise above NOISE_LIMIT is made up by more
    periods a code (measure.periods_for_noise), and the staircases read the noise at each code again."""
    folder = Path(folder)
    codes = [(band, fine) for fine in CHECK_FINES]
    period = 1 / 3e9
    dwell = (settle + periods + 2) * period
    switches = [LEAD + index * dwell for index in range(1, len(codes))]
    stop = LEAD + len(codes) * dwell
    windows = [(start + settle * period + EDGE, start + dwell) for start in [LEAD] + switches]
    failures, runs = [], []

    def check_run(method, value):
        job = {"folder": str(folder / f"check_{method}_{value * 1e15:.0f}fs"),
               "deck": deck(codes, switches, stop, value, corner, f"dco step check, {method} at {value * 1e12:g} ps",
                            method)}
        outcome = _attempt(job)
        if "error" not in outcome:
            thresholds = ring_thresholds(outcome)
            outcome["frequencies"] = measure.pooled_frequencies(outcome["time"], outcome["ring"], thresholds,
                                                                windows, periods)
            outcome["noise"] = max(measure.edge_noise(outcome["time"], outcome["ring"], thresholds, *window, periods)
                                   for window in windows)
            runs.append({"name": f"check, {method} at {value * 1e12:g} ps", "codes": len(codes),
                         "cpu_s": outcome["cpu_s"], "points": outcome["points"],
                         "device_steps": count_devices(job["deck"]) * outcome["points"]})
        return outcome

    def missed_by(outcome, reference):
        agreement = step_agreement(outcome["frequencies"], reference["frequencies"])
        return agreement, [f"{name} {agreement[name]:.3%}" for name, value in agreement.items()
                           if value > TOLERANCE[name]]

    for attempt in range(tries):
        coarse, fine = check_run("trap", step), check_run("gear", step / 2)
        if "error" in coarse or "error" in fine:
            failures.append(coarse.get("error") or fine.get("error"))
            step /= 2
            continue
        agreement, missed = missed_by(coarse, fine)
        if fine["noise"] > NOISE_CEILING:
            missed.append(f"edge noise {fine['noise'] * 1e15:.0f} fs")
        if missed:
            failures.append(f"trap at {step * 1e12:g} ps against gear at {step * 0.5e12:g} ps: " + ", ".join(missed))
            step /= 2
            continue
        noises = {f"trap at {step * 1e12:g} ps": coarse["noise"], f"gear at {step * 0.5e12:g} ps": fine["noise"]}
        method, value = staircase_choice(step, coarse["noise"])
        reference = {"fine_step": step / 2, "fine_method": "gear", "noise": fine["noise"]}
        chosen = {"fine_step": value, "fine_method": method, "noise": (coarse if method == "trap" else fine)["noise"]}
        return {"step": step, **chosen, "reference": reference, "noises": noises,
                "f_step": coarse["frequencies"][1], "frequencies": coarse["frequencies"],
                "agreement": agreement, "failures": failures, "code": codes[1],
                "points_per_step": coarse["points"] / (stop / step), "runs": runs}
    raise spice.SimulationError(f"no step converged after {tries} halvings: " + "; ".join(failures))


def code_waits(codes, lead, jump_settle=0.0):
    """The wait before each code beyond its settling periods: the lead after a jump of more than one band, and
    jump_settle after a jump of more than one fine code within a band, whose change of the ring's load the ring
    supply's regulator takes a few of its time constants to follow."""
    if lead < 0 or jump_settle < 0:
        raise ValueError("waits cannot be negative")
    waits = [0.0] * len(codes)
    for index in range(1, len(codes)):
        (band, fine), (last_band, last_fine) = codes[index], codes[index - 1]
        if abs(band - last_band) > 1:
            waits[index] = lead
        elif band == last_band and abs(fine - last_fine) > 1:
            waits[index] = jump_settle
    return waits


def split_runs(dwells, cost, lead, limit, unit=1):
    """The fewest runs of consecutive codes, each within limit device-steps (cost a second times its lead and
    dwells), with a cut only between whole blocks of unit codes and the dwell shared about evenly."""
    if unit < 1 or len(dwells) % unit:
        raise ValueError(f"{len(dwells)} codes do not make whole blocks of {unit}")
    blocks = np.add.reduceat(np.asarray(dwells, dtype=float), np.arange(0, len(dwells), unit))
    first = max(1, math.ceil(cost * (sum(blocks) + lead) / limit))
    for count in range(first, len(blocks) + 1):
        bounds = np.concatenate([[0.0], np.cumsum(blocks)])
        edges = [int(np.argmin(abs(bounds - sum(blocks) * part / count))) * unit for part in range(1, count)]
        groups = [list(group) for group in np.split(np.arange(len(dwells)), edges) if len(group)]
        if all(cost * (lead + sum(dwells[i] for i in group)) <= limit for group in groups):
            return groups
    raise ValueError(f"a block of {unit} codes needs over {limit:g} device-steps")


def sweep(codes, folder, corner=None, periods=16, settle=4, estimates=None, margin=0.75, check=None,
          limit=1e8, lead=LEAD, both=False, pooled=False, fine=False, spare=2, unit=1, start_lead=None,
          jump_settle=0.0):
    """Frequency at each (band, fine) code from staircase transients of the dco.

    Each code dwells long enough for settle + periods periods at margin times its estimated frequency,
    and the staircase is split into runs of at most limit device-steps. A jump of more than one band
    also waits the lead, because the ring supply then settles as slowly as after power-up. pooled measures the
    edges of the eight ring nodes in place of the output's, and fine runs at the check's fine step and method.
    unit keeps blocks of that many codes (a band's staircase) whole in one run, start_lead (the lead by
    default) is the wait after each run's power-up, and jump_settle the wait after a jump of more than one fine
    code within a band (code_waits)."""
    if not codes:
        raise ValueError("no codes")
    if periods < (6 if pooled else 8):
        raise ValueError(f"at least {6 if pooled else 8} periods must be measured at each code")
    folder = Path(folder)
    threshold = spice.corner_values(corner)["vdd"] / 2

    if check is None:
        check = converge(codes[len(codes) // 2][0], folder, corner)
    step = check["fine_step"] if fine else check["step"]
    method = check.get("fine_method", "trap") if fine else "trap"
    if estimates is None:
        estimates = [check["f_step"]] * len(codes)
    if len(estimates) != len(codes) or not all(value > 0 for value in estimates):
        raise ValueError("one positive estimate per code needed")
    devices = count_devices(deck(codes[:1], [], 1e-9, step, corner))

    gaps = [settle / (margin * value) + wait for value, wait in zip(estimates, code_waits(codes, lead, jump_settle))]
    dwells = [gap + (periods + spare) / (margin * value) for gap, value in zip(gaps, estimates)]
    cost = devices * check["points_per_step"] / step * 1.2
    if fine:
        cost *= 1.2
    start_lead = lead if start_lead is None else start_lead
    if cost * (start_lead + max(dwells)) > limit:
        raise ValueError(f"a single code needs over {limit:g} device-steps")
    groups = split_runs(dwells, cost, start_lead, limit, unit)

    jobs, windows = [], []
    for number, group in enumerate(groups):
        starts = start_lead + np.concatenate([[0], np.cumsum([dwells[i] for i in group])])
        windows.append([(start + gaps[i] + EDGE, stop)
                        for i, start, stop in zip(group, starts[:-1], starts[1:])])
        jobs.append({"folder": str(folder / f"run{number:02d}"),
                     "deck": deck([codes[i] for i in group], starts[1:-1], starts[-1], step, corner,
                                  f"dco staircase run {number}", method)})

    frequencies, times, runs, noises = [], [], [], []
    for number, (group, window, outcome) in enumerate(zip(groups, windows, map(_simulate, jobs))):
        thresholds = ring_thresholds(outcome) if pooled else None
        for index, span in zip(group, window):
            try:
                if pooled:
                    found = measure.pooled_frequencies(outcome["time"], outcome["ring"], thresholds, [span], periods)
                    noises.append(measure.edge_noise(outcome["time"], outcome["ring"], thresholds, *span, periods))
                else:
                    found = measure.staircase_frequencies(outcome["time"], outcome["voltage"], threshold, [span],
                                                          periods, both)
            except ValueError as error:
                raise ValueError(f"run{number:02d}, code {codes[index]}: {error}") from None
            frequencies.append(found[0])
            times.append((number, (span[0] + span[1]) / 2))
        runs.append({"name": f"run{number:02d}", "first": codes[group[0]], "last": codes[group[-1]],
                     "codes": len(group), "cpu_s": outcome["cpu_s"], "points": outcome["points"],
                     "device_steps": devices * outcome["points"]})
    return {"frequencies": np.array(frequencies), "times": times, "runs": runs, "step": step, "method": method,
            "check": check, "devices": devices, "noises": np.array(noises) if pooled else None}


def supply_sensitivity(code, folder, corner=None, check=None, drop=0.01, periods=16):
    """Percent of frequency per 10 mV of supply at one code, from two separate power-ups, at the corner's supply
    and drop below it, each read from the ring nodes' edges over periods after the lead, in which the bias's
    fast start ends. Both runs share every time point, so the bias's slow relaxation after power-up, under
    1 ppm a ns, cancels."""
    folder = Path(folder)
    step = check["step"]
    stop = LEAD + (periods + 3) / (0.8 * check["f_step"])
    found, runs = [], []
    for lowered in (0.0, drop):
        job = {"folder": str(folder / f"drop_{lowered * 1e3:g}mV"),
               "deck": deck([code], [], stop, step, corner, f"dco at {code}, supply {lowered * 1e3:g} mV low",
                            drop=lowered)}
        outcome = _simulate(job)
        thresholds = ring_thresholds(outcome)
        found.append(measure.pooled_frequencies(outcome["time"], outcome["ring"], thresholds, [(LEAD, stop)],
                                                periods)[0])
        runs.append({"name": f"supply {lowered * 1e3:g} mV low", "codes": 1, "cpu_s": outcome["cpu_s"],
                     "points": outcome["points"], "device_steps": count_devices(job["deck"]) * outcome["points"]})
    return {"frequencies": found, "pct_per_10mv": measure.supply_sensitivity_pct(found[0], found[1], drop),
            "runs": runs}


# the power-up runs end this many periods of the slowest ring after the bias's fast start has ended at the
# slowest corner (LEAD), and the ring must swing over at least STARTUP_PERIODS of its periods after that start
STARTUP_PERIODS = 16
STARTUP_NODE = "xbias.start"


def power_up(codes, folder, corner=None, check=None, periods=STARTUP_PERIODS, step=None, stop=None):
    """The out node, the ring nodes and the bias's start signal after the supply ramps from zero at each code,
    one run per code, from the supply ramp to LEAD plus periods + 4 periods of a ring at 0.4 of the check's
    frequency, or at the given step to the given stop."""
    folder = Path(folder)
    step = check["step"] if step is None else step
    stop = LEAD + (periods + 4) / (0.4 * check["f_step"]) if stop is None else stop
    jobs = [{"folder": str(folder / f"band{band:02d}_fine{fine:02d}"), "extra": (STARTUP_NODE,),
             "deck": deck([(band, fine)], [], stop, step, corner, f"dco power-up at ({band}, {fine})",
                          extra=(STARTUP_NODE,))}
            for band, fine in codes]
    devices = count_devices(jobs[0]["deck"])
    outcomes = [_simulate(job) for job in jobs]
    for (band, fine), outcome in zip(codes, outcomes):
        outcome.update(name=f"power-up ({band}, {fine})", codes=1, device_steps=devices * outcome["points"])
    return outcomes


def slow_power_up(code, folder, corner=None, step=5e-12, stop=30e-9, start_fall=16e-9, name=None):
    """The dco at code from the state that a slow supply ramp leaves (SLOW_RAMP_STATE), with the bias's start
    high from time 0 to start_fall, as the logic holds it after reset, to stop."""
    name = name or f"power-up from the slow ramp's state at {code}"
    extra = (STARTUP_NODE,)
    job = {"folder": str(folder), "extra": extra,
           "deck": deck([code], [], stop, step, corner, f"dco {name}", extra=extra, slow_start=start_fall)}
    outcome = _simulate(job)
    outcome.update(name=name, codes=1, device_steps=count_devices(job["deck"]) * outcome["points"])
    return outcome


def release(code, held, folder, corner=None, step=5e-12, stop=10e-9, name=None, seed=None):
    """The dco at code with its supply on from the start, its ring nodes held at held (node to volts) for the
    operating point and released at time 0, to stop. seed gives every device its own threshold offset."""
    name = name or f"release at {code}"
    job = {"folder": str(folder), "deck": deck([code], [], stop, step, corner, f"dco {name}", held=held, seed=seed)}
    outcome = _simulate(job)
    outcome.update(name=name, codes=1, device_steps=count_devices(job["deck"]) * outcome["points"])
    return outcome


def ring_start(outcome, vdd, periods=STARTUP_PERIODS, powered=True):
    """Start of one run, judged on the ring's four differential pairs (measure.oscillation_start): the start
    time, the end of the bias's fast start, and the frequency over the periods after both, or a start of None.
    A difference of a quarter of the supply counts as a swing, and the swings must last at least periods of the
    ring's own periods after the bias's start has ended. In a power-up (powered) the start signal must be low at
    the end, else the run cannot be judged and this raises; one that never rose, and a run with the supply on from
    the start, have no fast start, and their count begins at time 0."""
    time = outcome["time"]
    if powered:
        start_signal = outcome["extra"][STARTUP_NODE]
        if start_signal[-1] > vdd / 2:
            raise ValueError(f"{outcome['name']}: the bias's start signal has not fallen by {time[-1] * 1e9:.1f} ns")
        # a start that never rose (the logic left it low) is judged from time 0, where the ring must start alone
        if np.max(start_signal) <= vdd / 2:
            ended = 0.0
        else:
            ended = float(measure.falling_edges(time, start_signal, vdd / 2)[-1])
    else:
        ended = 0.0
    ring_waves = outcome["ring"]
    if len(ring_waves) != len(RING_NODES):
        raise ValueError(f"{outcome['name']}: {len(ring_waves)} ring nodes, not {len(RING_NODES)}")
    pairs = [(ring_waves[index], ring_waves[index + 4]) for index in range(4)]
    started = measure.oscillation_start(time, pairs, 0.25 * vdd, periods)
    found = {"start_s": started, "bias_start_end_s": ended, "frequency": None}
    if started is None:
        return found
    begin = max(started, ended)
    try:
        thresholds = ring_thresholds(outcome, after=begin)
        frequency = measure.pooled_frequencies(time, ring_waves, thresholds, [(begin, time[-1])], periods)[0]
    except ValueError:
        # fewer than periods edges of some node after the bias's start: not started in the judged sense
        return found | {"start_s": None}
    return found | {"frequency": float(frequency)}


# The crossed ring of eight inverters also rests when each p node equals its n node: then it is an even ring,
# which latches with the stages alternately high and low. The latches between the pairs must make that state
# unstable. A release run holds the ring there for its operating point, odd stages high or even stages high,
# and lets it go. The high level is the top of the ring's own swing, which lies below the supply on the
# regulated ring supply: a node held above it drives current back into the ring supply and shuts the header.
COMMON_MODE = {"odd": ("p1", "n1", "p3", "n3"), "even": ("p2", "n2", "p4", "n4")}


def _level(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} {value!r} is not a positive number")
    return float(value)


def common_mode(pattern, high):
    """The ring nodes of a common-mode state: the pattern's nodes at high volts, the rest at 0."""
    if pattern not in COMMON_MODE:
        raise ValueError(f"common-mode pattern {pattern!r}, not one of {', '.join(COMMON_MODE)}")
    high = _level("high level", high)
    return {node: (high if node in COMMON_MODE[pattern] else 0.0) for node in RING_NODES}


def random_state(seed, top):
    """Ring node voltages drawn evenly from 0 to top volts (the top of the ring's own swing), the same for the
    same seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise ValueError(f"seed {seed!r} is not a non-negative integer")
    top = _level("top of the swing", top)
    values = np.random.default_rng(seed).uniform(0.0, top, len(RING_NODES))
    return {node: float(value) for node, value in zip(RING_NODES, values)}


def _instance_cell(line):
    """Index and name of the subcircuit that an instance line calls: its last word without an '='."""
    words = line.split(" $ ")[0].split()
    for index in range(len(words) - 1, 0, -1):
        if "=" not in words[index]:
            return index, words[index]
    raise ValueError(f"instance line without a subcircuit: {line!r}")


def mismatched_netlist(seed, sigma=mismatch.SIGMA_V, text=None):
    """The leaf cells and the dco, with a threshold offset on every device under the dco, each drawn under its
    own instance path. Every instance calls a copy of its cell named after that path, because an offset
    written into a body repeats in every instance, and the banks and their varactor pairs have several."""
    if text is None:
        text = spice.netlist(CELLS) + "\n" + spice.parents("dco")
    found, loose, current = [], [], None
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {words[1]} defined inside {current[0]}")
            current = (words[1].lower(), [line])
        elif keyword == ".ends":
            if current is None:
                raise ValueError(".ends outside a subcircuit")
            current[1].append(".ends")
            found.append(current)
            current = None
        elif words and not words[0].startswith("*"):
            (loose if current is None else current[1]).append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} has no .ends")

    # signoff's netlist repeats a child with its parent (varactor_pair with fine_bank); equal copies are one
    bodies = {}
    for name, lines in found:
        plain = [" ".join(line.split(" $ ")[0].split()) for line in lines]
        if name in bodies and [" ".join(line.split(" $ ")[0].split()) for line in bodies[name]] != plain:
            raise ValueError(f"subcircuit {name} defined twice, differently")
        bodies.setdefault(name, lines)
    if "dco" not in bodies:
        raise ValueError("no dco subcircuit in the netlist")

    copies = {}

    def copy(cell, path, depth=0):
        if depth > 20:
            raise ValueError("subcircuits nest deeper than 20 levels")
        if cell not in bodies:
            raise ValueError(f"subcircuit {cell} not in the netlist")
        name = f"{cell}_{path}" if path else cell
        header, *body = bodies[cell]
        words = header.split()
        lines = [" ".join([words[0], name, *words[2:]])]
        for line in body:
            if line.strip()[:1].lower() == "x":
                index, called = _instance_cell(line)
                instance = line.split()[0].lower()
                inner = copy(called.lower(), f"{path}_{instance}" if path else instance, depth + 1)
                words = line.split(" $ ")[0].split()
                words[index] = inner
                line = " ".join(words)
            lines.append(line)
        copies[name] = "\n".join(lines)
        return name

    copy("dco", "")
    kept = "\n".join(loose + ["\n".join(lines) for cell, lines in bodies.items() if cell != "dco"])
    built = kept + "\n" + "\n".join(copies.values()) + "\n"
    return mismatch.cell_offsets(built, [name for name in copies if name != "dco"], seed, sigma)


def load_offsets(seed, sigma=mismatch.SIGMA_V):
    """Instance parameters of the dco's spine_segment load, drawn under its instance path."""
    offsets = mismatch.draw(seed, ["xload.p", "xload.n"], sigma)
    return f"dvtp={offsets['xload.p']:.6f} dvtn={offsets['xload.n']:.6f}"


# A supply step comes STEP_LEAD after the lead, whose last STEP_WINDOW sets the frequency before the step, and the
# record runs STEP_RECORD past the step's edge in windows of STEP_WINDOW (40 periods at 4 GHz). The ring supply's
# set point's filter is shorted until about 15 ns after the start falls, so the step comes 40 ns after the lead.
STEP_LEAD = 40e-9
STEP_WINDOW = 10e-9
STEP_RECORD = 200e-9


def supply_step(code, folder, corner=None, step=5e-12, volts=0.01, record=STEP_RECORD, window=STEP_WINDOW,
                periods=6):
    """Frequency against time at one code after the supply steps by volts with a SUPPLY_EDGE edge, from a
    power-up. Each window's frequency is pooled over the ring nodes' edges, and the window before the step is
    the base."""
    if not 0 < window <= record:
        raise ValueError(f"window {window!r} s and record {record!r} s")
    at = LEAD + STEP_LEAD
    stop = at + SUPPLY_EDGE + record
    job = {"folder": str(folder), "extra": ("vring",),
           "deck": deck([code], [], stop, step, corner, f"dco at {code}, supply step of {volts * 1e3:+g} mV",
                        extra=("vring",), supply_steps=[(at, volts)])}
    outcome = _simulate(job)
    thresholds = ring_thresholds(outcome, after=LEAD)
    count = int(round(record / window))
    starts = at + SUPPLY_EDGE + window * np.arange(count)
    windows = [(at - window, at)] + [(start, start + window) for start in starts]
    found = measure.pooled_frequencies(outcome["time"], outcome["ring"], thresholds, windows, periods)
    vring = outcome["extra"]["vring"]
    return {"base_hz": float(found[0]), "frequencies": found[1:], "times": starts + window / 2 - at,
            "percents": measure.step_response_pct(float(found[0]), found[1:], volts),
            "vring": (float(np.interp(at, outcome["time"], vring)), float(vring[-1])),
            "vring_wave": (outcome["time"], vring, at + SUPPLY_EDGE),
            "name": f"supply step {volts * 1e3:+g} mV at {code}", "codes": 1, "cpu_s": outcome["cpu_s"],
            "points": outcome["points"], "device_steps": count_devices(job["deck"]) * outcome["points"]}
