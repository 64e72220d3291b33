import math

import numpy as np

from menhir.measure import _waveform, falling_edges, rising_edges

# sample times are sums of edge times, so they may pass the end of a run by a rounding error
SPAN_TOLERANCE = 1e-9


def _number(value, what):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{what} missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{what} {value} is not finite")
    return value


def _values(values, what, minimum=1):
    if values is None:
        raise ValueError(f"{what} missing")
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{what} are not numbers") from None
    if values.ndim != 1:
        raise ValueError(f"{what} must be a 1-D array, not {values.shape}")
    if values.size < minimum:
        raise ValueError(f"{values.size} {what}, at least {minimum} needed")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{what} carry NaN or infinity")
    return values


def _signal(signal, what):
    if signal is None or len(signal) != 2:
        raise ValueError(f"{what} must be a (time, voltage) pair")
    return _waveform(*signal)


def _window(start, stop):
    start, stop = _number(start, "window start"), _number(stop, "window stop")
    if not start < stop:
        raise ValueError(f"window {start} to {stop} is empty")
    return start, stop


def _sample_times(time, times):
    times = _values(times, "sample times")
    allowance = SPAN_TOLERANCE * (time[-1] - time[0])
    if times.min() < time[0] - allowance or times.max() > time[-1] + allowance:
        raise ValueError(f"sample times {times.min()} to {times.max()} outside the run {time[0]} to {time[-1]}")
    return times


def levels_at(time, voltage, times, threshold):
    """Logic level of a line at each sample time, high above the threshold."""
    time, voltage = _waveform(time, voltage)
    return np.interp(_sample_times(time, times), time, voltage) > _number(threshold, "threshold")


def code(time, lines, threshold):
    """Binary value of a bus at every time point, lines LSB first."""
    if lines is None or len(lines) == 0:
        raise ValueError("no lines")
    threshold = _number(threshold, "threshold")
    levels = [_waveform(time, line)[1] > threshold for line in lines]
    return sum(level.astype(int) << index for index, level in enumerate(levels))


def code_at(time, lines, times, threshold):
    """Binary value of a bus at each sample time, lines LSB first."""
    if lines is None or len(lines) == 0:
        raise ValueError("no lines")
    return sum(levels_at(time, line, times, threshold).astype(int) << index for index, line in enumerate(lines))


def first_high(time, voltage, threshold):
    """Time of the first sample above the threshold, or None where the line never goes high."""
    time, voltage = _waveform(time, voltage)
    above = np.flatnonzero(voltage > _number(threshold, "threshold"))
    return None if above.size == 0 else float(time[above[0]])


def held_after(times, levels, since):
    """Whether every level sampled at or after since is high."""
    times = _values(times, "sample times")
    if levels is None or np.shape(levels) != times.shape:
        raise ValueError("levels must match the sample times")
    if np.any(np.diff(times) <= 0):
        raise ValueError("sample times do not increase")
    return bool(np.asarray(levels, dtype=bool)[np.searchsorted(times, _number(since, "since")):].all())


def mean_and_peak_to_peak(values):
    values = _values(values, "values")
    return float(np.mean(values)), float(np.ptp(values))


def spine_phase_errors(out, feedback, reference, threshold, start, stop):
    """For each feedback rising edge inside the window, the last out rising edge before it less the nearest
    reference rising edge. Each signal is a (time, voltage) pair."""
    start, stop = _window(start, stop)
    out_edges = rising_edges(*_signal(out, "out"), threshold)
    feedback_edges = rising_edges(*_signal(feedback, "feedback"), threshold)
    reference_edges = rising_edges(*_signal(reference, "reference"), threshold)
    if reference_edges.size == 0:
        raise ValueError("no reference rising edge")
    errors = []
    for edge in feedback_edges[(feedback_edges > start) & (feedback_edges < stop)]:
        clocking = out_edges[out_edges < edge]
        if clocking.size == 0:
            raise ValueError(f"no out rising edge before the feedback edge at {edge}")
        pin = reference_edges[np.argmin(np.abs(reference_edges - edge))]
        errors.append(clocking[-1] - pin)
    if not errors:
        raise ValueError(f"no feedback rising edge between {start} and {stop}")
    return np.array(errors)


def average_power(time, current, supply, start, stop):
    """Power delivered by a supply source over the samples within the window.

    The source current is negative while the source delivers power, as ngspice reports it."""
    time, current = _waveform(time, current)
    supply = _number(supply, "supply")
    start, stop = _window(start, stop)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise ValueError(f"fewer than two samples between {start} and {stop}")
    inside = time[window]
    return -np.trapezoid(current[window], inside) / (inside[-1] - inside[0]) * supply


def model_phase_error_ps(time, error, times, shift, reference_hz):
    """Feedback phase lead on the reference at each decision from the model's continuous phase in cycles,
    wrapped into one period and corrected for the reference's own shift."""
    time, error = _waveform(time, error)
    times = _sample_times(time, times)
    shift = _values(shift, "reference shifts")
    if shift.size < times.size:
        raise ValueError(f"{shift.size} reference shifts for {times.size} decisions")
    reference_hz = _number(reference_hz, "reference frequency")
    if reference_hz <= 0:
        raise ValueError(f"reference frequency {reference_hz} is not positive")
    cycles = np.interp(times, time, error) + shift[:times.size] * reference_hz
    return (cycles - np.round(cycles)) * 1e12 / reference_hz


def nearest_edge_error_ps(time, voltage, times, threshold):
    """Each decision time less the nearest rising edge of the line, positive when the edge comes first."""
    time, voltage = _waveform(time, voltage)
    times = _sample_times(time, times)
    edges = rising_edges(time, voltage, threshold)
    if edges.size == 0:
        raise ValueError("no rising edge")
    nearest = np.clip(np.searchsorted(edges, times), 1, edges.size - 1)
    nearest -= (times - edges[nearest - 1]) < (edges[nearest] - times)
    return (times - edges[nearest]) * 1e12


def correction_slope(error_ps, start):
    """Phase correction in ps per reference cycle from the start cycle to the first change of sign.

    NaN where the error starts at zero, never changes sign, or changes it within two cycles."""
    error_ps = _values(error_ps, "phase errors")
    if start is None or isinstance(start, bool) or int(start) != start or not 0 <= start < error_ps.size:
        raise ValueError(f"start cycle {start} outside the {error_ps.size} cycles")
    start = int(start)
    sign = np.sign(error_ps[start])
    crossed = np.flatnonzero(np.sign(error_ps[start:]) != sign)
    if sign == 0 or crossed.size == 0 or crossed[0] < 2:
        return float("nan")
    cycles = np.arange(crossed[0] + 1)
    return abs(float(np.polyfit(cycles, error_ps[start:start + crossed[0] + 1], 1)[0]))


def code_response(error_ps, codes, latency=1, minimum=4):
    """Mean fine code in the cycles that follow a late spine end less that after an early one, and the counts
    of each. error_ps[n] and codes[n] belong to one reference cycle n, and the code answers the decision of cycle
    n in cycle n + latency. A loop of the right sign raises the code after a late spine end, so the difference is
    positive, about twice the proportional step while the loop limit-cycles."""
    error_ps = _values(error_ps, "phase errors", latency + 2)
    codes = _values(codes, "fine codes", latency + 2)
    if error_ps.size != codes.size:
        raise ValueError(f"{error_ps.size} phase errors and {codes.size} fine codes, one of each a cycle needed")
    if isinstance(latency, bool) or int(latency) != latency or latency < 1:
        raise ValueError(f"latency {latency} is not a whole number of cycles")
    decided, answered = error_ps[:-latency], codes[latency:]
    late, early = answered[decided > 0], answered[decided < 0]
    if late.size < minimum or early.size < minimum:
        raise ValueError(f"{late.size} late and {early.size} early cycles, at least {minimum} of each needed")
    return float(late.mean() - early.mean()), late.size, early.size


def division_counts(clock, out, threshold):
    """Input rising edges and output falling edges in each output period, from the first output rise.
    Each signal is a (time, voltage) pair."""
    clock_edges = rising_edges(*_signal(clock, "clock"), threshold)
    out = _signal(out, "out")
    rises = rising_edges(*out, threshold)
    falls = falling_edges(*out, threshold)
    if rises.size < 2:
        raise ValueError(f"{rises.size} output rising edges")
    edges = np.diff(np.searchsorted(clock_edges, rises))
    inside = np.diff(np.searchsorted(falls, rises))
    return edges, inside


def tap_counts(tap, out, threshold):
    """Rising edges of a counting tap in each output period, from the first output rise. Each period's window
    opens a quarter of the tap's median edge spacing (one dco period for a tap at a quarter of the dco
    frequency) before its output rise. In the behavioural model both edges mark the end of a count, and the
    solver places the tap edge up to a time step (90 ps seen) to either side of the output edge, so the window
    keeps it in the period that it starts; the previous period's last tap edge is at least four dco periods
    away. Each signal is a (time, voltage) pair."""
    taps = rising_edges(*_signal(tap, "tap"), threshold)
    rises = rising_edges(*_signal(out, "out"), threshold)
    if rises.size < 2:
        raise ValueError(f"{rises.size} output rising edges")
    if taps.size < 2:
        raise ValueError(f"{taps.size} tap rising edges")
    guard = float(np.median(np.diff(taps))) / 4
    return np.diff(np.searchsorted(taps, rises - guard))


def realign(clock, reset, retimed, threshold, ratio, clock_hz):
    """First retimed rising edge after the reset's release, against the last clock rising edge before the
    release plus ratio clock periods. Returns that error and the release's delay on the clock edge.
    Each signal is a (time, voltage) pair."""
    ratio, clock_hz = _number(ratio, "ratio"), _number(clock_hz, "clock frequency")
    if ratio <= 0 or clock_hz <= 0:
        raise ValueError(f"ratio {ratio} and clock frequency {clock_hz} must be positive")
    release = falling_edges(*_signal(reset, "reset"), threshold)
    if release.size != 1:
        raise ValueError(f"{release.size} reset releases")
    clock_edges = rising_edges(*_signal(clock, "clock"), threshold)
    before = clock_edges[clock_edges < release[0]]
    if before.size == 0:
        raise ValueError("no clock rising edge before release")
    reference = before[-1]
    retimed_edges = rising_edges(*_signal(retimed, "retimed"), threshold)
    retimed_edges = retimed_edges[retimed_edges > release[0]]
    if retimed_edges.size == 0:
        raise ValueError("no retimed rising edge after release")
    return retimed_edges[0] - (reference + ratio / clock_hz), release[0] - reference


def step_slope(error_ps, step_index):
    """Correction slope after a reference step, in ps a reference cycle, over the cycles of constant sign.

    The loop answers two cycles late, so the fit starts where the error is largest within three cycles of the
    step and runs to its first change of sign."""
    error_ps = _values(error_ps, "phase errors", 4)
    if step_index is None or isinstance(step_index, bool) or int(step_index) != step_index \
            or not 0 <= step_index < error_ps.size - 3:
        raise ValueError(f"step in cycle {step_index} leaves too few of the {error_ps.size} cycles after it")
    step_index = int(step_index)
    start = step_index + int(np.argmax(np.abs(error_ps[step_index:step_index + 3])))
    slope = correction_slope(error_ps, start)
    if not np.isfinite(slope):
        raise ValueError(f"no correction of constant sign after the step: {np.round(error_ps[step_index:], 1)}")
    return slope


def mean_step_slope(error_ps, step_index, cycles):
    """Correction slope after a reference step, in ps a reference cycle, averaged over every run of constant sign
    within the given cycles from the step: the step's own run, which starts where the error is largest within
    three cycles of the step, and each later run that ends with a change of sign, from its largest error. A run
    of under two cycles from there gives no slope, and the run still going at the window's end is left out.

    The step is about as large as the acquisition gear's limit cycle, so one run's slope carries the limit
    cycle's phase at the step; the mean over the runs that follow reads the gear's correction rate."""
    error_ps = _values(error_ps, "phase errors", 4)
    if step_index is None or isinstance(step_index, bool) or int(step_index) != step_index \
            or not 0 <= step_index < error_ps.size - 3:
        raise ValueError(f"step in cycle {step_index} leaves too few of the {error_ps.size} cycles after it")
    if isinstance(cycles, bool) or int(cycles) != cycles or cycles < 4:
        raise ValueError(f"a window of {cycles} cycles after the step, at least 4 needed")
    step_index = int(step_index)
    window = error_ps[:min(error_ps.size, step_index + int(cycles) + 1)]
    start = step_index + int(np.argmax(np.abs(window[step_index:step_index + 3])))
    slopes = []
    while True:
        changed = np.flatnonzero(np.sign(window[start:]) != np.sign(window[start]))
        if changed.size == 0:
            break
        slope = correction_slope(window, start)
        if np.isfinite(slope):
            slopes.append(slope)
        # the next run corrects from its largest error, after the overshoot that the loop's latency leaves
        begin = start + int(changed[0])
        following = np.flatnonzero(np.sign(window[begin:]) != np.sign(window[begin]))
        if following.size == 0:
            break
        start = begin + int(np.argmax(np.abs(window[begin:begin + int(following[0])])))
    if not slopes:
        raise ValueError(f"no correction of constant sign after the step: {np.round(window[step_index:], 1)}")
    return float(np.mean(slopes)), len(slopes)


def matched_cycle(model_ps, transistor_ps, near, span=8):
    """The model's cycle whose preceding cycles best match the transistors' last cycles before their step, and
    the rms residue of that match.

    The model's error is positive when the feedback is early and the transistors' when the spine end is late,
    so one is matched against the other's negative, with a free constant between them."""
    model_ps = _values(model_ps, "model phase errors", 5)
    transistor_ps = _values(transistor_ps, "transistor phase errors", 2)
    window = transistor_ps.size
    if near is None or isinstance(near, bool) or int(near) != near:
        raise ValueError(f"cycle {near} is not a whole number")
    best, cost = None, np.inf
    for cycle in range(max(window, int(near) - span), min(model_ps.size - 3, int(near) + span + 1)):
        difference = -model_ps[cycle - window:cycle] - transistor_ps
        value = float(np.sum((difference - difference.mean()) ** 2))
        if value < cost:
            best, cost = cycle, value
    if best is None:
        raise ValueError(f"no model cycle within {span} of {near}")
    return best, float(np.sqrt(cost / window))


def settled_mean(values, window, tolerance, scatter):
    """Mean of a sequence once it has settled, the index at which the settled part starts, and the slope of a
    straight line through that part, per sample.

    The sequence is cut into whole windows counted back from its end. It has settled from the first window after
    which, with at least three windows left, a straight line through the window means moves by at most tolerance
    from the first to the last of them, and no window mean lies further than scatter from that line. A bounded
    limit cycle slower than a window passes; a phase that drifts does not."""
    values = _values(values, "values")
    if isinstance(window, bool) or not isinstance(window, (int, np.integer)) or window < 2:
        raise ValueError(f"window {window!r} is not a whole number of at least 2 samples")
    tolerance = _number(tolerance, "tolerance")
    scatter = _number(scatter, "scatter")
    if tolerance <= 0 or scatter <= 0:
        raise ValueError(f"tolerance {tolerance} or scatter {scatter} is not positive")
    count = values.size // window
    if count < 3:
        raise ValueError(f"{values.size} values hold {count} windows of {window}, at least 3 needed")
    skipped = values.size - count * window
    means = values[skipped:].reshape(count, window).mean(axis=1)
    for first in range(count - 2):
        later = means[first:]
        index = np.arange(later.size)
        slope, offset = np.polyfit(index, later, 1)
        if abs(slope) * (later.size - 1) <= tolerance and np.max(np.abs(later - (offset + slope * index))) <= scatter:
            start = skipped + first * window
            settled = values[start:]
            drift = float(np.polyfit(np.arange(settled.size), settled, 1)[0])
            return float(settled.mean()), start, drift
    raise ValueError(f"window means {', '.join(f'{value:.2f}' for value in means)} never settle: no straight line "
                     f"through the last three or more moves by at most {tolerance:g} with every mean within "
                     f"{scatter:g} of it")
