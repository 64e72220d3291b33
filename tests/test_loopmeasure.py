import math

import numpy as np
import pytest

from menhir import loopmeasure

VDD = 0.7
HALF = VDD / 2
RAMP = 20e-12
STEP = 2e-12


def grid(stop, step=STEP):
    return np.arange(0, stop, step)


def line(time, rises, falls=()):
    """A logic line on the given time axis whose ramps cross half supply exactly at the given edges."""
    events = sorted([(edge, VDD) for edge in rises] + [(edge, 0.0) for edge in falls])
    if not events:
        return np.zeros(time.size)
    corners = []
    for edge, target in events:
        corners += [(edge - RAMP / 2, VDD - target), (edge + RAMP / 2, target)]
    corner_time, corner_voltage = np.array(corners).T
    return np.interp(time, corner_time, corner_voltage)


def clock(time, rises, high):
    rises = np.asarray(rises)
    return line(time, rises, rises + high)


# levels and codes

def test_levels_at_known_times():
    time = grid(4e-9)
    voltage = line(time, [1e-9], [2e-9])
    found = loopmeasure.levels_at(time, voltage, [0.5e-9, 1.5e-9, 2.5e-9, 1.005e-9, 0.995e-9], HALF)
    assert found.tolist() == [False, True, False, True, False]


def test_levels_of_a_line_that_never_moves():
    time = grid(1e-9)
    assert not loopmeasure.levels_at(time, np.zeros(time.size), [0.2e-9, 0.8e-9], HALF).any()
    assert loopmeasure.levels_at(time, np.full(time.size, VDD), [0.2e-9, 0.8e-9], HALF).all()


@pytest.mark.parametrize("value", [6, 24, 45, 0, 63])
def test_code_reads_lines_lsb_first(value):
    time = grid(0.2e-9)
    lines = [np.full(time.size, VDD * ((value >> index) & 1)) for index in range(6)]
    assert set(loopmeasure.code(time, lines, HALF).tolist()) == {value}


def test_code_at_follows_a_count():
    time = grid(9e-9)
    lines = [clock(time, np.arange(0, 8, 2 ** (index + 1)) * 1e-9 + 2 ** index * 1e-9, 2 ** index * 1e-9)
             for index in range(3)]
    samples = np.arange(8) * 1e-9 + 0.5e-9
    assert loopmeasure.code_at(time, lines, samples, HALF).tolist() == list(range(8))
    assert loopmeasure.code_at(time, lines[::-1], samples, HALF).tolist() == [0, 4, 2, 6, 1, 5, 3, 7]


def test_sample_times_may_pass_the_end_by_a_rounding_error():
    time = grid(1e-9)
    voltage = np.full(time.size, VDD)
    assert loopmeasure.levels_at(time, voltage, [time[-1] * (1 + 1e-15)], HALF).tolist() == [True]


GOOD_TIME = grid(2e-9)
GOOD_LINE = line(GOOD_TIME, [0.5e-9], [1.5e-9])


@pytest.mark.parametrize("time, voltage, times, threshold", [
    (None, GOOD_LINE, [1e-9], HALF),
    (GOOD_TIME, None, [1e-9], HALF),
    (GOOD_TIME, GOOD_LINE[:-1], [1e-9], HALF),
    (GOOD_TIME[::-1], GOOD_LINE, [1e-9], HALF),
    (GOOD_TIME, np.where(GOOD_TIME > 1e-9, math.nan, GOOD_LINE), [1e-9], HALF),
    (GOOD_TIME, GOOD_LINE, None, HALF),
    (GOOD_TIME, GOOD_LINE, [], HALF),
    (GOOD_TIME, GOOD_LINE, [math.nan], HALF),
    (GOOD_TIME, GOOD_LINE, [3e-9], HALF),
    (GOOD_TIME, GOOD_LINE, [-1e-9], HALF),
    (GOOD_TIME, GOOD_LINE, [1e-9], None),
    (GOOD_TIME, GOOD_LINE, [1e-9], math.nan),
])
def test_garbled_levels_fail(time, voltage, times, threshold):
    with pytest.raises(ValueError):
        loopmeasure.levels_at(time, voltage, times, threshold)
    with pytest.raises(ValueError):
        loopmeasure.code_at(time, [voltage], times, threshold)


@pytest.mark.parametrize("lines", [None, [], [GOOD_LINE, GOOD_LINE[:-1]], [GOOD_LINE, None],
                                   [GOOD_LINE, np.full(GOOD_LINE.size, math.nan)]])
def test_garbled_bus_fails(lines):
    with pytest.raises(ValueError):
        loopmeasure.code(GOOD_TIME, lines, HALF)
    with pytest.raises(ValueError):
        loopmeasure.code_at(GOOD_TIME, lines, [1e-9], HALF)


# lock

def test_first_high_takes_the_first_pulse():
    time = grid(4e-9)
    voltage = line(time, [1e-9, 3e-9], [2e-9])
    found = loopmeasure.first_high(time, voltage, HALF)
    assert 1e-9 <= found <= 1e-9 + STEP
    assert loopmeasure.first_high(time, voltage, VDD * 0.9) == pytest.approx(1e-9 + 0.4 * RAMP, abs=STEP)


def test_first_high_of_a_line_that_stays_low():
    time = grid(1e-9)
    assert loopmeasure.first_high(time, np.zeros(time.size), HALF) is None


@pytest.mark.parametrize("voltage, threshold", [(None, HALF), (GOOD_LINE[:-1], HALF), (GOOD_LINE, math.nan),
                                                (GOOD_LINE, None)])
def test_garbled_first_high_fails(voltage, threshold):
    with pytest.raises(ValueError):
        loopmeasure.first_high(GOOD_TIME, voltage, threshold)


def test_held_after():
    times = np.arange(10) * 4e-9
    levels = np.arange(10) >= 4
    assert loopmeasure.held_after(times, levels, 16e-9)
    assert loopmeasure.held_after(times, levels, 15e-9 + 1e-12)
    assert not loopmeasure.held_after(times, levels, 12e-9)
    assert not loopmeasure.held_after(times, np.where(np.arange(10) == 7, False, levels), 16e-9)


@pytest.mark.parametrize("times, levels, since", [
    (None, [True] * 3, 0.0),
    ([0, 1e-9, 2e-9], None, 0.0),
    ([0, 1e-9, 2e-9], [True] * 2, 0.0),
    ([0, 2e-9, 1e-9], [True] * 3, 0.0),
    ([0, math.nan, 2e-9], [True] * 3, 0.0),
    ([0, 1e-9, 2e-9], [True] * 3, None),
    ([0, 1e-9, 2e-9], [True] * 3, math.nan),
])
def test_garbled_held_after_fails(times, levels, since):
    with pytest.raises(ValueError):
        loopmeasure.held_after(times, levels, since)


# mean and peak to peak

@pytest.mark.parametrize("values", [[1.0, 4.0, 2.0], [2.0, 4.0, 1.0], [4.0, 1.0, 2.0]])
def test_mean_and_peak_to_peak_in_any_order(values):
    assert loopmeasure.mean_and_peak_to_peak(values) == pytest.approx((7 / 3, 3.0), rel=1e-12)


def test_mean_and_peak_to_peak_of_signed_values():
    assert loopmeasure.mean_and_peak_to_peak([-3e-12, 5e-12]) == pytest.approx((1e-12, 8e-12), rel=1e-12)


@pytest.mark.parametrize("values", [None, [], [1.0, math.nan], [[1.0, 2.0]], ["a"]])
def test_garbled_values_fail(values):
    with pytest.raises(ValueError):
        loopmeasure.mean_and_peak_to_peak(values)


# spine phase

REFERENCE_PERIOD = 4e-9
OUT_PERIOD = 250e-12


def spine(offsets, feedback_delay=30e-12, cycles=None):
    """Reference pin, out and retimed feedback on one time axis.

    Every reference edge k is followed by an out edge offsets[k] later, and that out edge by a feedback edge."""
    reference = 1e-9 + REFERENCE_PERIOD * np.arange(len(offsets))
    aligned = reference + np.asarray(offsets)
    out = np.sort(np.concatenate([edge + OUT_PERIOD * np.arange(-3, 4) for edge in aligned]))
    time = grid(reference[-1] + 2e-9)
    return ((time, clock(time, out, OUT_PERIOD / 2)), (time, clock(time, aligned + feedback_delay, 2e-9)),
            (time, clock(time, reference, 2e-9)), time)


@pytest.mark.parametrize("offsets", [[7e-12, -5e-12, 3e-12, 12e-12], [12e-12, 3e-12, -5e-12, 7e-12]])
def test_spine_phase_errors_in_both_orders(offsets):
    out, feedback, reference, time = spine(offsets)
    errors = loopmeasure.spine_phase_errors(out, feedback, reference, HALF, time[0], time[-1])
    assert errors == pytest.approx(offsets, abs=1e-16)
    mean, spread = loopmeasure.mean_and_peak_to_peak(errors)
    assert mean == pytest.approx(4.25e-12, abs=1e-16)
    assert spread == pytest.approx(17e-12, abs=1e-16)


def test_spine_phase_takes_the_out_edge_before_a_late_feedback():
    out, feedback, reference, time = spine([-60e-12, 40e-12], feedback_delay=240e-12)
    errors = loopmeasure.spine_phase_errors(out, feedback, reference, HALF, time[0], time[-1])
    assert errors == pytest.approx([-60e-12, 40e-12], abs=1e-16)


def test_spine_phase_within_the_window():
    out, feedback, reference, time = spine([7e-12, -5e-12, 3e-12, 12e-12])
    errors = loopmeasure.spine_phase_errors(out, feedback, reference, HALF, 1.1e-9, 9.1e-9)
    assert errors == pytest.approx([-5e-12, 3e-12], abs=1e-16)


SPINE = spine([7e-12, -5e-12])


@pytest.mark.parametrize("out, feedback, reference, start, stop", [
    (None, SPINE[1], SPINE[2], 0.0, 8e-9),
    (SPINE[0], (SPINE[3],), SPINE[2], 0.0, 8e-9),
    (SPINE[0], SPINE[1], (SPINE[3], SPINE[2][1][:-1]), 0.0, 8e-9),
    (SPINE[0], (SPINE[3], np.where(SPINE[3] > 2e-9, math.nan, SPINE[1][1])), SPINE[2], 0.0, 8e-9),
    (SPINE[0], SPINE[1], (SPINE[3], np.zeros(SPINE[3].size)), 0.0, 8e-9),
    (SPINE[0], SPINE[1], SPINE[2], 8e-9, 0.0),
    (SPINE[0], SPINE[1], SPINE[2], None, 8e-9),
    (SPINE[0], SPINE[1], SPINE[2], 6e-9, 8e-9),
    ((SPINE[3], clock(SPINE[3], [6e-9], 0.5e-9)), SPINE[1], SPINE[2], 0.0, 8e-9),
])
def test_garbled_spine_phase_fails(out, feedback, reference, start, stop):
    with pytest.raises(ValueError):
        loopmeasure.spine_phase_errors(out, feedback, reference, HALF, start, stop)


# supply power

def test_average_power_of_a_steady_current():
    time = grid(2e-9)
    assert loopmeasure.average_power(time, np.full(time.size, -1e-3), VDD, 0.0, 2e-9) == pytest.approx(0.7e-3, rel=1e-12)
    assert loopmeasure.average_power(time, np.full(time.size, 1e-3), VDD, 0.0, 2e-9) == pytest.approx(-0.7e-3, rel=1e-12)


@pytest.mark.parametrize("before, inside", [(-1e-3, -3e-3), (-3e-3, -1e-3)])
def test_average_power_within_the_window(before, inside):
    time = grid(4e-9)
    current = np.where(time < 2e-9, before, inside)
    assert loopmeasure.average_power(time, current, VDD, 2e-9, 4e-9) == pytest.approx(-inside * VDD, rel=1e-12)
    assert loopmeasure.average_power(time, current, VDD, 0.0, 2e-9 - STEP) == pytest.approx(-before * VDD, rel=1e-12)


def test_average_power_of_a_pulse():
    time = grid(4e-9, 1e-12)
    current = np.where((time >= 1e-9) & (time < 2e-9), -4e-3, 0.0)
    assert loopmeasure.average_power(time, current, VDD, 0.0, time[-1]) == pytest.approx(0.7e-3, rel=1e-3)


@pytest.mark.parametrize("time, current, supply, start, stop", [
    (GOOD_TIME, None, VDD, 0.0, 1e-9),
    (None, np.ones(GOOD_TIME.size), VDD, 0.0, 1e-9),
    (GOOD_TIME, np.ones(GOOD_TIME.size - 1), VDD, 0.0, 1e-9),
    (GOOD_TIME, np.where(GOOD_TIME > 0.5e-9, math.nan, 1.0), VDD, 0.0, 1e-9),
    (GOOD_TIME, np.ones(GOOD_TIME.size), None, 0.0, 1e-9),
    (GOOD_TIME, np.ones(GOOD_TIME.size), math.nan, 0.0, 1e-9),
    (GOOD_TIME, np.ones(GOOD_TIME.size), VDD, 1e-9, 0.0),
    (GOOD_TIME, np.ones(GOOD_TIME.size), VDD, 1e-9 + 0.1e-12, 1e-9 + 0.2e-12),
    (GOOD_TIME, np.ones(GOOD_TIME.size), VDD, 3e-9, 4e-9),
])
def test_garbled_power_fails(time, current, supply, start, stop):
    with pytest.raises(ValueError):
        loopmeasure.average_power(time, current, supply, start, stop)


# model phase

REFERENCE_HZ = 250e6


@pytest.mark.parametrize("cycles, expected_ps", [(0.01, 40.0), (0.99, -40.0), (3.25, 1000.0), (-2.1, -400.0)])
def test_model_phase_error_wraps_into_one_period(cycles, expected_ps):
    time = grid(2e-9, 10e-12)
    found = loopmeasure.model_phase_error_ps(time, np.full(time.size, cycles), [1e-9], np.zeros(1), REFERENCE_HZ)
    assert found == pytest.approx([expected_ps], abs=1e-9)


def test_model_phase_error_adds_the_reference_shift():
    time = grid(2e-9, 10e-12)
    error = np.full(time.size, 0.01)
    found = loopmeasure.model_phase_error_ps(time, error, [0.5e-9, 1.5e-9], [0.0, 4e-12, 9e-12], REFERENCE_HZ)
    assert found == pytest.approx([40.0, 44.0], abs=1e-9)
    found = loopmeasure.model_phase_error_ps(time, error, [0.5e-9, 1.5e-9], [0.0, -4e-12], REFERENCE_HZ)
    assert found == pytest.approx([40.0, 36.0], abs=1e-9)


def test_model_phase_error_follows_the_phase():
    time = grid(2e-9, 10e-12)
    error = np.interp(time, [0, 2e-9], [-0.02, 0.02])
    found = loopmeasure.model_phase_error_ps(time, error, [0.5e-9, 1.5e-9], np.zeros(2), REFERENCE_HZ)
    assert found == pytest.approx([-40.0, 40.0], abs=1e-9)


MODEL_TIME = grid(2e-9, 10e-12)


@pytest.mark.parametrize("error, times, shift, reference_hz", [
    (None, [1e-9], [0.0], REFERENCE_HZ),
    (np.zeros(MODEL_TIME.size - 1), [1e-9], [0.0], REFERENCE_HZ),
    (np.full(MODEL_TIME.size, math.nan), [1e-9], [0.0], REFERENCE_HZ),
    (np.zeros(MODEL_TIME.size), [1e-9, 1.5e-9], [0.0], REFERENCE_HZ),
    (np.zeros(MODEL_TIME.size), [1e-9], None, REFERENCE_HZ),
    (np.zeros(MODEL_TIME.size), [1e-9], [math.nan], REFERENCE_HZ),
    (np.zeros(MODEL_TIME.size), [5e-9], [0.0], REFERENCE_HZ),
    (np.zeros(MODEL_TIME.size), [1e-9], [0.0], 0.0),
    (np.zeros(MODEL_TIME.size), [1e-9], [0.0], None),
])
def test_garbled_model_phase_fails(error, times, shift, reference_hz):
    with pytest.raises(ValueError):
        loopmeasure.model_phase_error_ps(MODEL_TIME, error, times, shift, reference_hz)


# nearest feedback edge

def test_nearest_edge_error_on_either_side():
    time = grid(14e-9)
    voltage = clock(time, [1e-9, 5e-9, 9e-9], 2e-9)
    decisions = [1.010e-9, 4.990e-9, 9.3e-9, 8.6e-9, 0.2e-9, 13e-9]
    found = loopmeasure.nearest_edge_error_ps(time, voltage, decisions, HALF)
    assert found == pytest.approx([10.0, -10.0, 300.0, -400.0, -800.0, 4000.0], abs=1e-6)


def test_nearest_edge_error_with_one_edge():
    time = grid(4e-9)
    voltage = clock(time, [1e-9], 2e-9)
    assert loopmeasure.nearest_edge_error_ps(time, voltage, [0.9e-9, 1.2e-9], HALF) == \
        pytest.approx([-100.0, 200.0], abs=1e-6)


@pytest.mark.parametrize("voltage, times", [
    (None, [1e-9]),
    (GOOD_LINE[:-1], [1e-9]),
    (np.zeros(GOOD_TIME.size), [1e-9]),
    (line(GOOD_TIME, [], [1e-9]), [1.2e-9]),
    (GOOD_LINE, [math.nan]),
    (GOOD_LINE, [5e-9]),
])
def test_garbled_nearest_edge_fails(voltage, times):
    with pytest.raises(ValueError):
        loopmeasure.nearest_edge_error_ps(GOOD_TIME, voltage, times, HALF)


# correction slope

@pytest.mark.parametrize("first, slope", [(-40.0, 4.0), (40.0, -4.0), (-30.0, 2.0)])
def test_correction_slope_of_a_linear_approach(first, slope):
    error = first + slope * np.arange(30)
    assert loopmeasure.correction_slope(error, 0) == pytest.approx(abs(slope), rel=1e-9)


def test_correction_slope_from_a_later_start_to_the_first_crossing():
    error = np.concatenate([[50.0, 50.0], -20.0 + 5.0 * np.arange(6), [-3.0, 9.0]])
    assert loopmeasure.correction_slope(error, 2) == pytest.approx(5.0, rel=1e-9)
    assert loopmeasure.correction_slope(error, 0) != pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("error, start", [
    ([0.0, 1.0, 2.0, 3.0], 0),
    ([-4.0, -3.0, -2.0, -1.0], 0),
    ([-4.0, 3.0, -2.0, -1.0], 0),
    ([5.0, -1.0, -2.0], 0),
])
def test_correction_slope_without_a_slow_crossing_is_nan(error, start):
    assert math.isnan(loopmeasure.correction_slope(error, start))


@pytest.mark.parametrize("error, start", [
    (None, 0),
    ([], 0),
    ([-4.0, math.nan, 2.0], 0),
    ([-4.0, -2.0, 2.0], 3),
    ([-4.0, -2.0, 2.0], -1),
    ([-4.0, -2.0, 2.0], None),
    ([-4.0, -2.0, 2.0], 0.5),
])
def test_garbled_correction_slope_fails(error, start):
    with pytest.raises(ValueError):
        loopmeasure.correction_slope(error, start)


# divider counts

CLOCK_PERIOD = 200e-12


def divided(periods, high_cycles=7, stray=None):
    """Input clock and an output whose rises follow every periods[k] input rising edges."""
    rises = 100e-12 + CLOCK_PERIOD * np.arange(sum(periods) + 4)
    edge_count = np.concatenate([[2], 2 + np.cumsum(periods)])
    out_rises = rises[edge_count] + 40e-12
    out_falls = out_rises + high_cycles * CLOCK_PERIOD
    time = grid(rises[-1] + CLOCK_PERIOD)
    out = line(time, out_rises, out_falls)
    if stray is not None:
        out = line(time, list(out_rises) + [stray], list(out_falls) + [stray + 60e-12])
    return (time, clock(time, rises, CLOCK_PERIOD / 2)), (time, out)


@pytest.mark.parametrize("periods", [[16, 16, 16], [12, 12], [15, 17, 16], [17, 15, 16], [18, 12]])
def test_division_counts(periods):
    input_clock, out = divided(periods)
    edges, inside = loopmeasure.division_counts(input_clock, out, HALF)
    assert edges.tolist() == periods
    assert inside.tolist() == [1] * len(periods)


def test_stray_output_pulse_splits_a_period():
    input_clock, out = divided([16, 16, 16], stray=100e-12 + CLOCK_PERIOD * 28 + 50e-12)
    edges, inside = loopmeasure.division_counts(input_clock, out, HALF)
    assert edges.tolist() == [16, 10, 6, 16]
    assert inside.tolist() == [1, 1, 1, 1]


COUNT_CLOCK, COUNT_OUT = divided([16, 16])


@pytest.mark.parametrize("input_clock, out", [
    (None, COUNT_OUT),
    (COUNT_CLOCK, None),
    (COUNT_CLOCK, (COUNT_OUT[0],)),
    ((COUNT_CLOCK[0], COUNT_CLOCK[1][:-1]), COUNT_OUT),
    (COUNT_CLOCK, (COUNT_OUT[0], np.where(COUNT_OUT[0] > 3e-9, math.nan, COUNT_OUT[1]))),
    (COUNT_CLOCK, (COUNT_OUT[0], line(COUNT_OUT[0], [1e-9], [2e-9]))),
    ((COUNT_CLOCK[0], np.zeros(COUNT_CLOCK[0].size)), COUNT_OUT),
])
def test_garbled_division_counts_fail(input_clock, out):
    with pytest.raises(ValueError):
        loopmeasure.division_counts(input_clock, out, HALF)


# realignment

def realigned(release, retimed, period=250e-12):
    time = grid(8e-9)
    input_clock = clock(time, 100e-12 + period * np.arange(30), period / 2)
    reset = line(time, [], [release])
    return (time, input_clock), (time, reset), (time, clock(time, [0.5e-9, retimed, 7e-9], 0.6e-9))


@pytest.mark.parametrize("release, retimed, error, offset", [
    (1.13e-9, 5.14e-9, 40e-12, 30e-12),
    (1.30e-9, 5.07e-9, -30e-12, 200e-12),
    (1.13e-9, 5.07e-9, -30e-12, 30e-12),
])
def test_realign(release, retimed, error, offset):
    found = loopmeasure.realign(*realigned(release, retimed), HALF, 16, 4e9)
    assert found == pytest.approx((error, offset), abs=1e-16)


def test_realign_at_another_ratio():
    found = loopmeasure.realign(*realigned(1.13e-9, 5.14e-9), HALF, 8, 4e9)
    assert found == pytest.approx((2.04e-9, 30e-12), abs=1e-16)


REALIGN = realigned(1.13e-9, 5.14e-9)


@pytest.mark.parametrize("input_clock, reset, retimed, ratio, clock_hz", [
    (None, REALIGN[1], REALIGN[2], 16, 4e9),
    (REALIGN[0], None, REALIGN[2], 16, 4e9),
    (REALIGN[0], REALIGN[1], (REALIGN[2][0], REALIGN[2][1][:-1]), 16, 4e9),
    (REALIGN[0], (REALIGN[1][0], line(REALIGN[1][0], [2e-9], [1e-9, 3e-9])), REALIGN[2], 16, 4e9),
    (REALIGN[0], (REALIGN[1][0], line(REALIGN[1][0], [1e-9])), REALIGN[2], 16, 4e9),
    (REALIGN[0], REALIGN[1], (REALIGN[2][0], clock(REALIGN[2][0], [0.5e-9], 0.3e-9)), 16, 4e9),
    ((REALIGN[0][0], clock(REALIGN[0][0], [2e-9, 3e-9], 0.2e-9)), REALIGN[1], REALIGN[2], 16, 4e9),
    (REALIGN[0], REALIGN[1], REALIGN[2], 0, 4e9),
    (REALIGN[0], REALIGN[1], REALIGN[2], 16, None),
    (REALIGN[0], REALIGN[1], REALIGN[2], 16, math.nan),
])
def test_garbled_realign_fails(input_clock, reset, retimed, ratio, clock_hz):
    with pytest.raises(ValueError):
        loopmeasure.realign(input_clock, reset, retimed, HALF, ratio, clock_hz)


# step response

def step_series(slope, sign=1.0):
    """A limit cycle of plus and minus 5 ps, a step that shows at cycle 6, two cycles of latency, then a
    correction of the given slope up to the far side of zero."""
    before = [5.0, -5.0, 5.0, -5.0, 5.0, -5.0]
    after = [-20.0, -25.0] + [-25.0 + slope * cycle for cycle in range(1, int(40 / slope) + 2)]
    return sign * np.array(before + after)


@pytest.mark.parametrize("slope", [10.0, 20.0])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_slope_reads_the_correction_after_the_latency(slope, sign):
    assert loopmeasure.step_slope(step_series(slope, sign), 6) == pytest.approx(slope)


@pytest.mark.parametrize("series, index", [
    (None, 6),
    ([1.0, 2.0, float("nan"), 4.0, 5.0, 6.0], 1),
    ([1.0, 2.0, 3.0], 0),
    (step_series(10.0), 30),
    (step_series(10.0), -1),
    (step_series(10.0), 2.5),
    ([-20.0, -25.0, -30.0, -35.0, -40.0, -45.0], 0),
])
def test_step_slope_refuses_garbled_input(series, index):
    with pytest.raises(ValueError):
        loopmeasure.step_slope(series, index)


def test_matched_cycle_finds_the_mirrored_limit_cycle():
    model = np.array([10.0 * np.sin(0.8 * cycle) for cycle in range(60)])
    transistor = -model[30:34] + 3.0
    cycle, residue = loopmeasure.matched_cycle(model, transistor, 32)
    assert cycle == 34
    assert residue == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_matched_cycle_picks_the_closer_of_two_candidates(order):
    model = np.zeros(40)
    pattern = np.array([4.0, -4.0, 6.0, -6.0])
    near_copy = -pattern + np.array([0.0, 0.0, 0.0, 0.5])
    first, second = (10, 24) if order == 1 else (24, 10)
    model[first - 4:first] = -pattern
    model[second - 4:second] = near_copy
    cycle, residue = loopmeasure.matched_cycle(model, pattern, 17, span=10)
    assert cycle == first
    assert residue == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("model, transistor, near", [
    (None, [1.0, 2.0], 10),
    (np.zeros(40), [1.0], 10),
    (np.zeros(40), [1.0, float("inf")], 10),
    (np.zeros(40), [1.0, 2.0], 200),
    (np.zeros(40), [1.0, 2.0], 10.5),
])
def test_matched_cycle_refuses_garbled_input(model, transistor, near):
    with pytest.raises(ValueError):
        loopmeasure.matched_cycle(model, transistor, near)


# fine code's answer to the detector


def limit_cycle(cycles=30, step=3, latency=1, sign=1):
    """Phase errors of a limit cycle of period six and the codes of a loop that answers each decision after the
    latency, by the step up after a late spine end (sign 1) or down (sign -1)."""
    error = 12.0 * np.sin(2 * np.pi * (np.arange(cycles) + 0.5) / 6)
    codes = np.full(cycles, 36.0)
    codes[latency:] += sign * step * np.sign(error[:-latency])
    return error, codes


def test_code_response_reads_twice_the_step():
    error, codes = limit_cycle()
    difference, late, early = loopmeasure.code_response(error, codes)
    assert difference == pytest.approx(6.0) and (late, early) == (15, 14)


def test_code_response_of_a_wrong_sign_is_negative():
    error, codes = limit_cycle(sign=-1)
    assert loopmeasure.code_response(error, codes)[0] == pytest.approx(-6.0)


def test_code_response_at_its_latency():
    error, codes = limit_cycle(latency=2)
    assert loopmeasure.code_response(error, codes, latency=2)[0] == pytest.approx(6.0)
    # read one cycle early, the same codes answer the wrong decisions for a third of the cycles
    assert loopmeasure.code_response(error, codes, latency=1)[0] < 3.0


def test_code_response_unequal_counts_in_both_orders():
    error = np.array([5.0, 5.0, 5.0, -5.0, -5.0, 5.0, -5.0, -5.0, -5.0, -5.0, 5.0])
    codes = np.array([30.0, 40.0, 40.0, 40.0, 30.0, 30.0, 40.0, 30.0, 30.0, 30.0, 30.0])
    difference, late, early = loopmeasure.code_response(error, codes)
    assert (late, early) == (4, 6) and difference == pytest.approx(10.0)
    difference, late, early = loopmeasure.code_response(-error, 70.0 - codes)
    assert (late, early) == (6, 4) and difference == pytest.approx(10.0)


@pytest.mark.parametrize("broken", ["missing", "nan", "lengths", "one_side", "latency"])
def test_code_response_refuses_garbled_input(broken):
    error, codes = limit_cycle()
    latency = 1
    if broken == "missing":
        codes = None
    elif broken == "nan":
        error[3] = np.nan
    elif broken == "lengths":
        codes = codes[:-1]
    elif broken == "one_side":
        error = np.abs(error) + 1
    else:
        latency = 0
    with pytest.raises(ValueError):
        loopmeasure.code_response(error, codes, latency)


# correction slope averaged over the runs after a step


def runs_after_step(slopes, before=4, run=4):
    """Errors that sit at +1 ps before a step, then correct through zero at each slope in turn, alternating
    sign, each run lasting run cycles from its largest error to just past zero, where the next run begins."""
    error = [1.0] * before
    sign = -1.0
    for slope in slopes:
        top = slope * (run - 1) - slope / 2
        error += [sign * (top - slope * index) for index in range(run)]
        sign = -sign
    return np.array(error)


def test_mean_step_slope_averages_every_run():
    error = runs_after_step([8.0, 12.0, 10.0])
    slope, runs = loopmeasure.mean_step_slope(error, 4, 20)
    assert runs == 3 and slope == pytest.approx(10.0, rel=1e-9)
    # the step's own run alone, as one run's slope would read it
    assert loopmeasure.step_slope(error, 4) == pytest.approx(8.0, rel=1e-9)


def test_mean_step_slope_unequal_runs_in_both_orders():
    for slopes in ([6.0, 14.0, 4.0], [14.0, 6.0, 4.0]):
        slope, runs = loopmeasure.mean_step_slope(runs_after_step(slopes), 4, 20)
        assert runs == 3 and slope == pytest.approx(8.0, rel=1e-9)


def test_mean_step_slope_window_ends_the_runs():
    error = runs_after_step([8.0, 12.0, 10.0, 1.0])
    assert loopmeasure.mean_step_slope(error, 4, 5) == pytest.approx((8.0, 1))
    assert loopmeasure.mean_step_slope(error, 4, 12) == pytest.approx((10.0, 3))


@pytest.mark.parametrize("broken", ["missing", "nan", "late_step", "short_window", "no_change"])
def test_mean_step_slope_refuses_garbled_input(broken):
    error, step, cycles = runs_after_step([8.0, 12.0, 10.0]), 4, 20
    if broken == "missing":
        error = None
    elif broken == "nan":
        error[6] = np.nan
    elif broken == "late_step":
        step = error.size - 2
    elif broken == "short_window":
        cycles = 3
    else:
        error = np.concatenate([[1.0] * 4, -np.linspace(20, 2, 10)])
    with pytest.raises(ValueError):
        loopmeasure.mean_step_slope(error, step, cycles)


# counting tap

def tap_and_out(shift, periods=4, ratio=12, dco=250e-12, jitter=0.0):
    """A tap rising every 4 dco periods from each count's end, moved by +jitter and -jitter in turn, and an output
    rising shift after each count's end."""
    divided = ratio * dco
    ends = 1e-9 + divided * np.arange(periods + 1)
    taps = np.concatenate([end + jitter * (-1) ** index + 4 * dco * np.arange(ratio // 4)
                           for index, end in enumerate(ends)])
    time = grid(ends[-1] + divided)
    return (time, clock(time, taps, 2 * dco)), (time, clock(time, ends + shift, divided / 2))


@pytest.mark.parametrize("shift", [-3e-12, 0.0, 3e-12, 12.7e-12])
def test_tap_counts_hold_when_the_tap_edge_sits_on_the_output_edge(shift):
    tap, out = tap_and_out(shift)
    assert loopmeasure.tap_counts(tap, out, HALF).tolist() == [3, 3, 3, 3]


@pytest.mark.parametrize("jitter", [1e-12, 90e-12, -90e-12])
def test_tap_counts_hold_when_the_tap_edge_swaps_sides_of_the_output_edge(jitter):
    # the output-edge count of the divider bench reads 4 and 2 in turn here
    tap, out = tap_and_out(0.0, jitter=jitter)
    assert sorted(loopmeasure.division_counts(tap, out, HALF)[0].tolist()) == [2, 2, 4, 4]
    assert loopmeasure.tap_counts(tap, out, HALF).tolist() == [3, 3, 3, 3]


def test_tap_counts_see_a_missing_tap_edge():
    tap, out = tap_and_out(0.0)
    time, voltage = tap
    voltage = voltage.copy()
    voltage[(time > 1e-9 + 3e-9 + 0.9e-9) & (time < 1e-9 + 3e-9 + 1.6e-9)] = 0.0
    assert loopmeasure.tap_counts((time, voltage), out, HALF).tolist() == [3, 2, 3, 3]


def test_tap_counts_of_garbled_input_fail():
    tap, out = tap_and_out(0.0)
    with pytest.raises(ValueError):
        loopmeasure.tap_counts(tap, (out[0], np.zeros(out[0].size)), HALF)
    with pytest.raises(ValueError):
        loopmeasure.tap_counts((tap[0], np.zeros(tap[0].size)), out, HALF)
    with pytest.raises(ValueError):
        loopmeasure.tap_counts(None, out, HALF)
