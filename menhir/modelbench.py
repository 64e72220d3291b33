import math

import numpy as np

from menhir import logicport, loopmeasure

REFERENCE_HZ = 250e6
TARGET_MHZ = 5.0

# gain registers at reset and the trim's limits in 1/256 LSB, as in the logic
GAIN = 96
TRACK_GAIN = logicport.TRACK_GAIN_RESET
SMALLEST_STEP = 8
LARGEST_STEP = 51
FRACTION_BITS = 10
ACQUISITION_FACTOR = 30
NARROWING_FACTOR = 5


def _whole(value, what, smallest, largest):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not smallest <= value <= largest:
        raise ValueError(f"{what} {value!r} is not a whole number from {smallest} to {largest}")
    return int(value)


def _positive(value, what):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{what} missing")
    if isinstance(value, (str, bytes)):
        raise ValueError(f"{what} {value!r} is text, not a number")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} {value} must be finite and positive")
    return value


def _finite(value, what):
    if isinstance(value, (str, bytes)):
        raise ValueError(f"{what} {value!r} is text, not a number")
    return loopmeasure._number(value, what)


def _limited(step):
    return min(max(step, SMALLEST_STEP), LARGEST_STEP)


def trimmed_steps(ratio, span, gain=GAIN, track_gain=TRACK_GAIN):
    """Unit and tracking proportional steps in 1/256 LSB as the gain trim sets them from the counted span.
    The unit step is round(8 gain floor(ratio / 4) / span) and the tracking step the tracking gain register
    itself, each limited to 8 to 51."""
    ratio = _whole(ratio, "ratio", 8, 31)
    span = _whole(span, "span", 1, 255)
    gain = _whole(gain, "gain", 0, 255)
    track_gain = _whole(track_gain, "tracking gain", 0, 255)
    unit = _limited((8 * gain * (ratio >> 2) + (span >> 1)) // span)
    return {"unit": unit, "tracking": _limited(track_gain)}


def gear_steps(unit, tracking):
    """Proportional and integral steps in LSB of each gear for the unit and tracking steps in 1/256 LSB.
    Acquisition and narrowing follow the unit step with the integral rounded down; the tracking gear takes the
    tracking step as its proportional step and ceil(5 unit / 64)/1024 LSB, which follows the unit step, as its
    integral."""
    step = _whole(unit, "unit step", 1, 63)
    unit = step << (FRACTION_BITS - 8)
    tracking = _whole(tracking, "tracking step", 1, 63) << (FRACTION_BITS - 8)
    integral = (5 * unit) >> 7
    scale = 2.0 ** -FRACTION_BITS
    return {"tracking": {"proportional_lsb": tracking * scale, "integral_lsb": ((5 * step + 63) >> 6) * scale},
            "narrowing": {"proportional_lsb": NARROWING_FACTOR * unit * scale, "integral_lsb": 4 * integral * scale},
            "acquisition": {"proportional_lsb": ACQUISITION_FACTOR * unit * scale,
                            "integral_lsb": 16 * integral * scale}}


def window_phases_ps(earliest_ps, latest_ps, count=8):
    """Start phases of the model's lock runs over a measured window of closing errors, both ends included. The
    model takes the retiming edge's lead on the reference, which is the closing error with its sign turned."""
    earliest = _finite(earliest_ps, "earliest closing error")
    latest = _finite(latest_ps, "latest closing error")
    if not earliest < latest:
        raise ValueError(f"window {earliest} to {latest} ps is empty")
    count = _whole(count, "count of phases", 2, 1000)
    return [-(earliest + (latest - earliest) * index / (count - 1)) for index in range(count)]


def lock_cycle(tracking, hold):
    """First cycle of the tracking gear that lasts, unbroken, to the end of the run and for at least hold
    cycles, or None."""
    if tracking is None:
        raise ValueError("tracking levels missing")
    levels = np.asarray(tracking)
    if levels.ndim != 1 or levels.size == 0 or levels.dtype.kind not in "biu":
        raise ValueError("tracking levels must be a 1-D array of logic levels")
    if np.any((levels != 0) & (levels != 1)):
        raise ValueError("tracking levels must be 0 or 1")
    hold = _whole(hold, "hold", 1, 10 ** 6)
    levels = levels.astype(bool)
    if not levels[-1]:
        return None
    low = np.flatnonzero(~levels)
    first = int(low[-1]) + 1 if low.size else 0
    return first if levels.size - first >= hold else None


def lock_time_us(tracking, start_cycle, hold, reference_hz=REFERENCE_HZ):
    """Time from the reference edge start_cycle to the edge on which the lasting tracking gear starts, or None
    where the run holds no such lock."""
    start_cycle = _whole(start_cycle, "start cycle", 0, 10 ** 7)
    cycle = lock_cycle(tracking, hold)
    if cycle is None:
        return None
    if cycle <= start_cycle:
        raise ValueError(f"tracking from cycle {cycle}, not after the start at cycle {start_cycle}")
    return (cycle - start_cycle) / _positive(reference_hz, "reference frequency") * 1e6


def farthest(values, center=TARGET_MHZ):
    """Key of the value farthest from center by ratio, so that half and twice center lie equally far."""
    center = _positive(center, "center")
    if not isinstance(values, dict) or not values:
        raise ValueError("no values")
    checked = {key: _positive(value, f"value at {key}") for key, value in values.items()}
    return max(checked, key=lambda key: abs(math.log(checked[key] / center)))


def worst(values):
    """Key of the largest value."""
    if not isinstance(values, dict) or not values:
        raise ValueError("no values")
    checked = {key: _positive(value, f"value at {key}") for key, value in values.items()}
    return max(checked, key=checked.get)


def smallest_ratio(numerators, denominators):
    """Key and value of the smallest numerator over denominator, over keys that both hold."""
    if not isinstance(numerators, dict) or not isinstance(denominators, dict) or not numerators:
        raise ValueError("no values")
    if set(numerators) != set(denominators):
        raise ValueError(f"keys {sorted(numerators)} and {sorted(denominators)} differ")
    ratios = {key: _positive(numerators[key], f"numerator at {key}") / _positive(denominators[key],
                                                                                 f"denominator at {key}")
              for key in numerators}
    key = min(ratios, key=ratios.get)
    return key, ratios[key]


def agreement_pct(coarse, fine):
    """Largest difference of the coarse-step run's figures from the fine-step run's, in percent of the latter.
    Each run is a dict of figures by name, both with the same names."""
    if not isinstance(coarse, dict) or not isinstance(fine, dict) or not fine:
        raise ValueError("no figures")
    if set(coarse) != set(fine):
        raise ValueError(f"figures {sorted(coarse)} and {sorted(fine)} differ")
    differences = {}
    for name in fine:
        reference = _positive(fine[name], f"{name} of the fine-step run")
        value = _positive(coarse[name], f"{name} of the coarse-step run")
        differences[name] = abs(value - reference) / reference * 100
    name = max(differences, key=differences.get)
    return name, differences[name]


def supply_event(start_s, height_pct, millivolts, rise_s):
    """Fractional frequency change against time, (seconds, fraction) points, for a supply move of millivolts over
    rise_s from start_s, held after it, at a sensitivity of height_pct percent per 10 mV."""
    start = _positive(start_s, "event start")
    rise = _positive(rise_s, "event rise")
    height = _finite(height_pct, "sensitivity")
    millivolts = _finite(millivolts, "supply move")
    if height == 0 or millivolts == 0:
        raise ValueError("a supply event needs a non-zero sensitivity and supply move")
    return [(0.0, 0.0), (start, 0.0), (start + rise, height / 100 * millivolts / 10)]


def _levels(levels, what):
    if levels is None:
        raise ValueError(f"{what} missing")
    levels = np.asarray(levels)
    if levels.ndim != 1 or levels.size == 0 or levels.dtype.kind not in "biu" or np.any((levels != 0) & (levels != 1)):
        raise ValueError(f"{what} must be a 1-D array of logic levels")
    return levels.astype(bool)


def event_excursion(phase_ps, closed, event, window=64):
    """Settled phase error, the mean over the window cycles before the event's cycle, and the largest departure
    from it (signed) and its cycle, from the event's cycle on while the loop stays closed."""
    phase = loopmeasure._values(phase_ps, "phase errors")
    closed = _levels(closed, "loop closure")
    if closed.size != phase.size:
        raise ValueError(f"{closed.size} closure levels for {phase.size} phase errors")
    window = _whole(window, "settled window", 1, 10 ** 6)
    event = _whole(event, "event cycle", window, phase.size - 1)
    if not closed[event - window:event + 1].all():
        raise ValueError(f"the loop is open within the {window} cycles before the event at cycle {event}")
    settled = float(phase[event - window:event].mean())
    opened = np.flatnonzero(~closed[event:])
    departure = phase[event:event + (opened[0] if opened.size else phase.size)] - settled
    cycle = int(np.argmax(np.abs(departure)))
    return {"settled_ps": settled, "excursion_ps": float(departure[cycle]), "cycle": event + cycle}


def openings(closed, since):
    """Falls of the loop closure from the cycle since on, each a slip or a lost lock that the logic acted on."""
    closed = _levels(closed, "loop closure")
    since = _whole(since, "first cycle", 1, closed.size - 1)
    return int(np.count_nonzero(closed[since - 1:-1] & ~closed[since:]))


def slipped_cycles(excursion_ps, opened, reference_hz=REFERENCE_HZ):
    """Cycles slipped in an event: the whole divided periods in the phase excursion, one counted past each half
    period, or the loop openings, whichever is more."""
    excursion = _finite(excursion_ps, "phase excursion")
    opened = _whole(opened, "loop openings", 0, 10 ** 6)
    period_ps = 1e12 / _positive(reference_hz, "reference frequency")
    return max(int(math.floor(abs(excursion) / period_ps + 0.5)), opened)


def flag_held(levels, since):
    """Whether the flag stays set on every cycle from since to the end."""
    levels = _levels(levels, "flag levels")
    since = _whole(since, "first cycle", 0, levels.size - 1)
    return bool(levels[since:].all())


def period_spread(times, periods_ps, start, stop):
    """Shortest output period and the peak-to-peak spread of the period between start and stop (seconds)."""
    times = loopmeasure._values(times, "period times")
    periods = loopmeasure._values(periods_ps, "periods")
    if times.shape != periods.shape:
        raise ValueError(f"{times.size} times for {periods.size} periods")
    start, stop = _finite(start, "start"), _finite(stop, "stop")
    inside = (times >= start) & (times <= stop)
    if stop <= start or not inside.any():
        raise ValueError(f"no period between {start} and {stop} s")
    if np.any(periods[inside] <= 0):
        raise ValueError("periods must be positive")
    return float(periods[inside].min()), float(np.ptp(periods[inside]))


def largest_magnitude(values):
    """Key of the value farthest from zero."""
    if not isinstance(values, dict) or not values:
        raise ValueError("no values")
    checked = {key: _finite(value, f"value at {key}") for key, value in values.items()}
    return max(checked, key=lambda key: abs(checked[key]))


def smallest(values):
    """Key of the smallest value."""
    if not isinstance(values, dict) or not values:
        raise ValueError("no values")
    checked = {key: _positive(value, f"value at {key}") for key, value in values.items()}
    return min(checked, key=checked.get)
