import math
from pathlib import Path

import numpy as np


def _waveform(time, voltage):
    if time is None or voltage is None:
        raise ValueError("waveform missing")
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or voltage.shape != time.shape:
        raise ValueError(f"time {time.shape} and voltage {voltage.shape} must be equal 1-D arrays")
    if time.size < 2:
        raise ValueError("waveform has fewer than two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("waveform carries NaN or infinity")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time does not increase")
    return time, voltage


def _level(threshold, voltage):
    if threshold is None or not math.isfinite(threshold):
        raise ValueError(f"threshold {threshold} is not a number")
    if not voltage.min() < threshold < voltage.max():
        raise ValueError(f"threshold {threshold} outside the swing {voltage.min()} to {voltage.max()}")
    return float(threshold)


def _bracket(time, voltage, threshold, rising):
    """The checked waveform and threshold, the index of the sample before each crossing and the crossing's
    fraction of the way to the next sample on a straight line."""
    time, voltage = _waveform(time, voltage)
    threshold = _level(threshold, voltage)
    below = voltage < threshold
    index = np.flatnonzero(below[:-1] & ~below[1:]) if rising else np.flatnonzero(~below[:-1] & below[1:])
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time, voltage, threshold, index, fraction


def _crossings(time, voltage, threshold, rising):
    time, voltage, threshold, index, fraction = _bracket(time, voltage, threshold, rising)
    return time[index] + fraction * (time[index + 1] - time[index])


def smooth_crossings(time, voltage, threshold, rising=True):
    """Times at which a smooth waveform crosses the threshold, each from the cubic through the two samples that
    bracket it and one more on either side, solved by bisection between the bracketing pair. A straight line
    through sparse samples misreads an edge's curved flank by tens of fs as the sampling phase moves, which
    reads as edge noise; the cubic takes that out. A crossing next to the first or last sample is linear."""
    time, voltage, threshold, index, fraction = _bracket(time, voltage, threshold, rising)
    inner = (index >= 1) & (index + 2 < time.size)
    i = index[inner]
    width = time[i + 1] - time[i]
    nodes = [(time[i - 1] - time[i]) / width, np.zeros(i.size), np.ones(i.size), (time[i + 2] - time[i]) / width]
    values = [voltage[i + offset] - threshold for offset in (-1, 0, 1, 2)]

    def cubic(x):
        total = np.zeros(i.size)
        for j in range(4):
            term = values[j].copy()
            for m in range(4):
                if m != j:
                    term *= (x - nodes[m]) / (nodes[j] - nodes[m])
            total += term
        return total

    low, high = np.zeros(i.size), np.ones(i.size)
    start = values[1] < 0
    for _ in range(40):
        middle = (low + high) / 2
        same = (cubic(middle) < 0) == start
        low, high = np.where(same, middle, low), np.where(same, high, middle)
    fraction[inner] = (low + high) / 2
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, voltage, threshold):
    """Times at which the waveform rises through the threshold, interpolated linearly between samples."""
    return _crossings(time, voltage, threshold, rising=True)


def falling_edges(time, voltage, threshold):
    return _crossings(time, voltage, threshold, rising=False)


def _window(edges, start, stop):
    start = -math.inf if start is None else start
    stop = math.inf if stop is None else stop
    if not start < stop:
        raise ValueError(f"window {start} to {stop} is empty")
    return edges[(edges >= start) & (edges <= stop)]


def _enough(edges, count, what):
    if edges.size < count + 1:
        raise ValueError(f"{edges.size} {what} edges in the window, {count + 1} needed")
    return edges


def periods(time, voltage, threshold, start=None, stop=None, minimum=1):
    """Rising-edge to rising-edge periods within the window."""
    edges = _enough(_window(rising_edges(time, voltage, threshold), start, stop), minimum, "rising")
    return np.diff(edges)


def mean_period(time, voltage, threshold, start=None, stop=None, minimum=8):
    """Mean period as the least-squares slope of edge time against edge count.

    The fit weighs every edge, so edge noise moves it less than the span of the window over its count would."""
    return _slope(_enough(_window(rising_edges(time, voltage, threshold), start, stop), minimum, "rising"))


def _slope(edges):
    count = np.arange(edges.size) - (edges.size - 1) / 2
    return float(np.dot(count, edges - edges.mean()) / np.dot(count, count))


def frequency(time, voltage, threshold, start=None, stop=None, minimum=8):
    return 1 / mean_period(time, voltage, threshold, start, stop, minimum)


def staircase_frequencies(time, voltage, threshold, windows, minimum=8, both=False):
    """Frequency in each (start, stop) window of a staircase, from one pass over the edges.

    With both, the rising and the falling edges are fitted apart and their periods averaged, which halves the
    variance that edge noise leaves for the same number of periods."""
    if not windows:
        raise ValueError("no windows")
    sets = [("rising", rising_edges(time, voltage, threshold))]
    if both:
        sets.append(("falling", falling_edges(time, voltage, threshold)))
    result = []
    for start, stop in windows:
        slopes = [_slope(_enough(_window(edges, start, stop), minimum, f"{name} (window {start} to {stop})"))
                  for name, edges in sets]
        result.append(1 / np.mean(slopes))
    return np.array(result)


def _edge_sets(time, waves, thresholds):
    """Rising and falling edges of every waveform, as separate sets, each edge from the cubic through four
    samples (smooth_crossings), because these sets measure the smooth nodes of a ring."""
    if not waves:
        raise ValueError("no waveforms")
    if len(thresholds) != len(waves):
        raise ValueError(f"{len(thresholds)} thresholds for {len(waves)} waveforms")
    sets = []
    for index, (voltage, threshold) in enumerate(zip(waves, thresholds)):
        sets.append((f"rising of waveform {index}", smooth_crossings(time, voltage, threshold, rising=True)))
        sets.append((f"falling of waveform {index}", smooth_crossings(time, voltage, threshold, rising=False)))
    return sets


def pooled_frequencies(time, waves, thresholds, windows, minimum=6):
    """Frequency in each (start, stop) window from every edge of several waveforms of one oscillator.

    Each edge set (rising or falling, of each waveform) keeps its own time origin and all share one period,
    the least-squares slope pooled over the sets. Eight ring nodes give sixteen sets, so edge noise leaves
    the period about as much as two sets of three times as many periods would."""
    if not windows:
        raise ValueError("no windows")
    sets = _edge_sets(time, waves, thresholds)
    result = []
    for start, stop in windows:
        numerator = denominator = 0.0
        for name, edges in sets:
            inside = _enough(_window(edges, start, stop), minimum, f"{name} (window {start} to {stop})")
            count = np.arange(inside.size) - (inside.size - 1) / 2
            numerator += float(np.dot(count, inside - inside.mean()))
            denominator += float(np.dot(count, count))
        result.append(denominator / numerator)
    return np.array(result)


def supply_sensitivity_pct(nominal_hz, lowered_hz, drop_v, per_v=0.01):
    """Frequency change per per_v of supply as a percent of the nominal frequency, positive when the frequency
    falls with the supply: nominal_hz at the nominal supply, lowered_hz at drop_v below it."""
    for name, value in (("nominal frequency", nominal_hz), ("lowered frequency", lowered_hz), ("drop", drop_v),
                        ("unit", per_v)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) \
                or value <= 0:
            raise ValueError(f"{name} {value!r} is not a finite positive number")
    return (nominal_hz - lowered_hz) / nominal_hz * 100 * per_v / drop_v


def periods_for_noise(noise, base_periods=6, base_noise=20e-15):
    """Periods a code that give edge noise the weight that base_periods give base_noise. A least-squares
    period over n periods carries noise falling as n to the power 1.5, so the count grows as the noise to the
    power 2/3."""
    if noise is None or not math.isfinite(noise) or noise < 0:
        raise ValueError(f"edge noise {noise} is not a finite non-negative time")
    if base_periods < 1 or not base_noise > 0:
        raise ValueError("base periods and base noise must be positive")
    return max(base_periods, math.ceil(base_periods * (noise / base_noise) ** (2 / 3) - 1e-9))


def edge_noise(time, waves, thresholds, start, stop, minimum=6):
    """Rms edge-time noise within a window of constant frequency, from the second differences of every edge set,
    which cancel the period and a steady drift of it. White edge noise sigma gives second differences of
    variance 6 sigma squared."""
    differences = []
    for name, edges in _edge_sets(time, waves, thresholds):
        inside = _enough(_window(edges, start, stop), minimum, f"{name} (window {start} to {stop})")
        differences.append(np.diff(inside, 2))
    values = np.concatenate(differences)
    return float(np.sqrt(np.mean(values ** 2) / 6))


def duty_cycle(time, voltage, threshold, start=None, stop=None, minimum=1):
    """High time over period, summed over the whole cycles in the window."""
    rises = _enough(_window(rising_edges(time, voltage, threshold), start, stop), minimum, "rising")
    falls = falling_edges(time, voltage, threshold)
    high = falls[np.searchsorted(falls, rises[:-1])] - rises[:-1]
    return float(high.sum() / (rises[-1] - rises[0]))


def period_deviation_pp(time, voltage, threshold, start=None, stop=None, minimum=2):
    """Largest minus smallest period within the window."""
    values = periods(time, voltage, threshold, start, stop, minimum)
    return float(values.max() - values.min())


def code_fraction(low, high, target):
    """Where target lies between the frequencies of the two ends of a fine range, as a fraction of the range,
    with the period falling linearly over the range as equal capacitance steps give it."""
    values = [low, high, target]
    if not all(isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0
               for value in values):
        raise ValueError(f"frequencies {values} must be finite and positive")
    if not low < high:
        raise ValueError(f"range {low} to {high} does not rise")
    return float((1 / low - 1 / target) / (1 / low - 1 / high))


def linear_drift(times, frequencies):
    """Slope in Hz a second of a code measured three times, from its second and third readings, and the first
    reading's departure from that line as a share of its frequency.

    A bias that still relaxes drifts the whole staircase slowly and evenly, while a code read before its supply
    settled departs from the line at its first reading."""
    times = np.asarray(times, dtype=float) if times is not None else None
    frequencies = np.asarray(frequencies, dtype=float) if frequencies is not None else None
    if times is None or frequencies is None or times.shape != (3,) or frequencies.shape != (3,):
        raise ValueError("three times and three frequencies of one code needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise ValueError("times and frequencies must be finite, frequencies positive")
    if not times[0] < times[1] < times[2]:
        raise ValueError(f"readings at {times} are not in time order")
    slope = (frequencies[2] - frequencies[1]) / (times[2] - times[1])
    expected = frequencies[1] - slope * (times[1] - times[0])
    return float(slope), float(frequencies[0] / expected - 1)


def fine_steps(frequencies, rising=True):
    """Frequency steps between consecutive codes, which must all be non-zero and of one sign."""
    if frequencies is None:
        raise ValueError("frequencies missing")
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError(f"{values.size} frequencies, at least two needed")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("frequencies must be finite and positive")
    steps = np.diff(values)
    sign = 1 if rising else -1
    wrong = np.flatnonzero(sign * steps <= 0)
    if wrong.size:
        raise ValueError(f"frequency not {'rising' if rising else 'falling'} strictly at step {wrong[0]}"
                         f" ({values[wrong[0]]} to {values[wrong[0] + 1]})")
    return steps


def fine_ratio(frequencies, rising=True):
    """Largest over smallest fine step."""
    steps = np.abs(fine_steps(frequencies, rising))
    if steps.size < 2:
        raise ValueError("a ratio needs at least two steps")
    return float(steps.max() / steps.min())


def read_wrdata(path):
    """Time and one voltage from an ngspice wrdata file written with wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1 and rows == []:
                continue
            raise ValueError(f"{path}:{number}: not a row of numbers") from None
        if len(values) != 2:
            raise ValueError(f"{path}:{number}: {len(values)} columns, two expected")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    time, voltage = _waveform(data[:, 0], data[:, 1])
    return time, voltage


def swing_top(time, waves, begin):
    """The top of a ring's own swing: each node's highest level from begin to the end of the record, averaged
    over the nodes."""
    if waves is None or len(waves) == 0:
        raise ValueError("no ring nodes")
    if isinstance(begin, bool) or not isinstance(begin, (int, float)) or not math.isfinite(begin):
        raise ValueError(f"begin {begin!r} is not a time")
    tops = []
    for wave in waves:
        time, voltage = _waveform(time, wave)
        inside = time >= begin
        if np.count_nonzero(inside) < 2:
            raise ValueError(f"fewer than two samples after {begin:g} s")
        tops.append(float(voltage[inside].max()))
    return float(np.mean(tops))


def oscillation_start(time, pairs, swing, periods):
    """Start of a ring's oscillation, read on its differential nodes, or None where it has not started.

    pairs holds the (plus, minus) waveforms of each differential pair of the ring. The difference of a pair
    crosses zero twice a period, and a half cycle counts as a swing when the difference reaches swing volts
    between its two crossings. A pair has started at the first crossing of the run of swings that lasts to the
    end of the record, ends within one and a half of its own half periods of that end, and holds at least
    periods whole periods; the ring has started when every pair has, at the latest of their starts. A buffer's
    output is not read, so a buffer that toggles at its own trip point while the ring is still reads no start."""
    if pairs is None or len(pairs) == 0:
        raise ValueError("no differential pairs")
    for what, value in (("swing", swing), ("periods", periods)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{what} {value!r} is not a finite positive number")
    starts = []
    for pair in pairs:
        if pair is None or len(pair) != 2:
            raise ValueError("each pair needs a plus and a minus waveform")
        time, plus = _waveform(time, pair[0])
        time, minus = _waveform(time, pair[1])
        difference = plus - minus
        negative = difference < 0
        index = np.flatnonzero(negative[:-1] != negative[1:])
        if index.size < 3:
            return None
        fraction = difference[index] / (difference[index] - difference[index + 1])
        crossings = time[index] + fraction * (time[index + 1] - time[index])
        peaks = np.array([np.abs(difference[low + 1:high + 1]).max() for low, high in zip(index[:-1], index[1:])])
        good = peaks >= swing
        if not good[-1]:
            return None
        first = good.size - 1
        while first > 0 and good[first - 1]:
            first -= 1
        halves = np.diff(crossings[first:])
        if halves.size < 2 * periods or time[-1] - crossings[-1] > 1.5 * float(np.median(halves)):
            return None
        starts.append(float(crossings[first]))
    return max(starts)


def step_response_pct(base_hz, frequencies, volts, per_v=0.01):
    """Frequency change after a supply step in each window, as a percent of base_hz per per_v of supply, positive
    when the frequency moves with the supply: base_hz before the step, frequencies after it, volts the step."""
    for name, value in (("base frequency", base_hz), ("unit", per_v)):
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value) \
                or value <= 0:
            raise ValueError(f"{name} {value!r} is not a finite positive number")
    if isinstance(volts, bool) or not isinstance(volts, (int, float, np.floating)) or not math.isfinite(volts) \
            or volts == 0:
        raise ValueError(f"supply step {volts!r} is not a finite non-zero voltage")
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size == 0 or not np.all(np.isfinite(frequencies)) \
            or not np.all(frequencies > 0):
        raise ValueError("frequencies after the step must be a non-empty list of finite positive numbers")
    return (frequencies / base_hz - 1) * 100 * per_v / volts


def _step_windows(times, percents):
    """Window centres (seconds after a step) and their values, checked: finite, equal in number, rising from 0."""
    times, percents = np.asarray(times, dtype=float), np.asarray(percents, dtype=float)
    if times.ndim != 1 or times.shape != percents.shape or times.size == 0:
        raise ValueError(f"{times.size} window times for {percents.size} values")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(percents))):
        raise ValueError("window times and values must be finite")
    if np.any(times < 0) or np.any(np.diff(times) <= 0):
        raise ValueError("window times must rise from the step on")
    return times, percents


def step_sensitivity(times, percents, first):
    """Mean of the windows whose centre lies within first seconds of the step, and the window farthest from zero
    over the whole record (signed), from window centres (seconds after the step) and their step_response_pct."""
    times, percents = _step_windows(times, percents)
    early = times <= first
    if not early.any():
        raise ValueError(f"no window within {first * 1e9:g} ns of the step")
    return float(percents[early].mean()), float(percents[np.argmax(np.abs(percents))])


def sustained_change(times, percents, start=20e-9, stop=200e-9):
    """Mean of the windows whose centre lies from start to stop seconds after the step, from window centres
    (seconds after the step) and their step_response_pct: the change that the supply regulator leaves standing."""
    times, percents = _step_windows(times, percents)
    inside = (times >= start) & (times <= stop)
    if inside.sum() < 2:
        raise ValueError(f"fewer than two windows from {start * 1e9:g} to {stop * 1e9:g} ns after the step")
    return float(percents[inside].mean())


def settling(time, voltage, at, bin_s=1e-9, final_s=50e-9, floor=1e-5):
    """Time constant and overshoot of a regulated node after a step at time at. The voltage is averaged over
    bins of bin_s (the ring's ripple averages out), and its departure is taken from a straight line through the
    last final_s of the record, carried back to the step, so that a slow drift of the set point under the fast
    response is kept apart from it. The time constant runs from the largest departure to the first bin back
    within 1/e of it; a node that is still moving slowly reads a long one. The overshoot is the largest departure
    of the other sign after that peak, as a share of the peak. A node that departs by less than floor volts has no
    response to read."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise ValueError(f"{time.size} time points for {voltage.size} values")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))) or np.any(np.diff(time) <= 0):
        raise ValueError("the waveform must be finite with rising time")
    if not (time[0] <= at and time[-1] - at >= final_s + 4 * bin_s):
        raise ValueError(f"the record does not reach {(final_s + 4 * bin_s) * 1e9:g} ns past the step")
    edges = np.arange(at, time[-1] + bin_s * 0.5, bin_s)
    edges = edges[edges <= time[-1]]
    # the mean of each bin from the integral of the piecewise-linear waveform
    integral = np.concatenate([[0.0], np.cumsum(np.diff(time) * (voltage[1:] + voltage[:-1]) / 2)])
    means = np.diff(np.interp(edges, time, integral)) / bin_s
    centres = edges[:-1] + bin_s / 2
    final = centres >= time[-1] - final_s
    slope, offset = np.polyfit(centres[final] - at, means[final], 1)
    departure = means - (offset + slope * (centres - at))
    early = ~final
    peak = int(np.argmax(np.abs(np.where(early, departure, 0.0))))
    size = float(departure[peak])
    if abs(size) < floor:
        raise ValueError(f"the node moves by under {floor * 1e3:g} mV after the step")
    back = np.nonzero(np.abs(departure[peak:]) <= abs(size) / math.e)[0]
    if back.size == 0:
        raise ValueError("the node does not settle within 1/e of its departure in the record")
    # the crossing of 1/e, interpolated between the bins around it
    after = peak + int(back[0])
    before = after - 1
    if before >= peak and departure[before] != departure[after]:
        share = (abs(departure[before]) - abs(size) / math.e) / (abs(departure[before]) - abs(departure[after]))
        crossing = centres[before] + share * bin_s
    else:
        crossing = centres[after]
    other = -np.sign(size) * departure[peak:]
    return {"tau_s": float(crossing - centres[peak]), "overshoot": float(max(0.0, other.max()) / abs(size)),
            "peak_v": size, "peak_s": float(centres[peak] - at), "final_v": float(offset + slope * (time[-1] - at)),
            "drift_v_per_s": float(slope)}
