import math
from pathlib import Path

import numpy as np
import pytest

from menhir import measure

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
HALF = VDD / 2


def clock(rises, falls, step=2e-12, ramp=20e-12):
    """A sampled clock whose ramps cross half supply exactly at the given edges."""
    corners = []
    for rise, fall in zip(rises, falls):
        corners += [(rise - ramp / 2, 0), (rise + ramp / 2, VDD), (fall - ramp / 2, VDD), (fall + ramp / 2, 0)]
    corner_time, corner_voltage = np.array(corners).T
    time = np.arange(corner_time[0], corner_time[-1], step)
    return time, np.interp(time, corner_time, corner_voltage)


def steady(period, count, duty=0.5, start=100e-12, **options):
    rises = start + period * np.arange(count)
    return clock(rises, rises + duty * period, **options)


def staircase(frequencies, settle, measured, noise=0.0, seed=1, duty=0.5):
    """A clock that dwells settle + measured + 1 periods on each frequency, with independent noise on every edge."""
    generator = np.random.default_rng(seed)
    edges, windows = [200e-12], []
    for value in frequencies:
        first = edges[-1]
        for _ in range(settle + measured + 1):
            edges.append(edges[-1] + 1 / value)
        windows.append((first + (settle - 0.75) / value, edges[-1] - 0.25 / value))
    edges = np.array(edges)
    periods = np.diff(edges)
    rises = edges[:-1] + generator.normal(0, noise, len(periods))
    falls = edges[:-1] + duty * periods + generator.normal(0, noise, len(periods))
    return clock(rises, falls, step=5e-12), windows


# edges

def test_interpolation_between_two_samples():
    time, voltage = [0, 1e-9], [0, VDD]
    assert measure.rising_edges(time, voltage, HALF) == pytest.approx([0.5e-9], abs=1e-18)
    assert measure.rising_edges(time, voltage, VDD / 4) == pytest.approx([0.25e-9], abs=1e-18)
    assert measure.falling_edges(time, voltage, HALF).size == 0
    assert measure.falling_edges(time, voltage[::-1], VDD / 4) == pytest.approx([0.75e-9], abs=1e-18)


def test_rising_and_falling_edges_of_a_clock():
    time, voltage = steady(250e-12, 10, duty=0.3)
    rises = measure.rising_edges(time, voltage, HALF)
    falls = measure.falling_edges(time, voltage, HALF)
    assert rises == pytest.approx(100e-12 + 250e-12 * np.arange(10), abs=1e-16)
    assert falls == pytest.approx(175e-12 + 250e-12 * np.arange(10), abs=1e-16)


def test_edges_of_a_sine_sampled_coarsely():
    time = np.linspace(0, 4e-9, 801)
    voltage = HALF + HALF * np.sin(2 * math.pi * 1e9 * time - 0.3)
    expected = (0.3 / (2 * math.pi) + np.arange(4)) * 1e-9
    assert measure.rising_edges(time, voltage, HALF) == pytest.approx(expected, abs=1e-15)


# periods and frequency

def test_frequency_of_a_steady_clock():
    time, voltage = steady(250e-12, 20)
    assert measure.frequency(time, voltage, HALF) == pytest.approx(4e9, rel=1e-9)
    assert measure.mean_period(time, voltage, HALF) == pytest.approx(250e-12, rel=1e-9)
    assert measure.periods(time, voltage, HALF) == pytest.approx(np.full(19, 250e-12), rel=1e-9)


def test_frequency_within_a_window():
    slow = 100e-12 + 300e-12 * np.arange(12)
    fast = slow[-1] + 300e-12 + 200e-12 * np.arange(12)
    rises = np.concatenate([slow, fast])
    time, voltage = clock(rises, rises + 100e-12)
    assert measure.frequency(time, voltage, HALF, stop=slow[-1]) == pytest.approx(1 / 300e-12, rel=1e-9)
    assert measure.frequency(time, voltage, HALF, start=fast[0]) == pytest.approx(1 / 200e-12, rel=1e-9)


def test_staircase_frequencies_read_each_step():
    values = 4e9 + 10e6 * np.arange(5)
    (time, voltage), windows = staircase(values, 4, 16)
    found = measure.staircase_frequencies(time, voltage, HALF, windows)
    assert found == pytest.approx(values, rel=1e-6)


@pytest.mark.parametrize("start, step", [(4.0e9, 4e6), (3.0e9, 1.6e6)])
def test_edge_noise_on_equal_fine_steps_reads_at_most_1_05(start, step):
    values = start + step * np.arange(64)
    (time, voltage), windows = staircase(values, 4, 16, noise=20e-15)
    found = measure.staircase_frequencies(time, voltage, HALF, windows)
    assert found == pytest.approx(values, rel=5e-5)
    assert measure.fine_ratio(found) <= 1.05


@pytest.mark.parametrize("start, step", [(4.0e9, 4e6), (3.0e9, 1.6e6)])
def test_edge_noise_on_both_edges_of_13_periods_reads_at_most_1_05(start, step):
    values = start + step * np.arange(64)
    (time, voltage), windows = staircase(values, 2, 13, noise=20e-15)
    found = measure.staircase_frequencies(time, voltage, HALF, windows, 13, both=True)
    assert found == pytest.approx(values, rel=5e-5)
    assert measure.fine_ratio(found) <= 1.05


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_both_edges_read_the_period_whatever_the_duty(duty):
    values = 4e9 + 10e6 * np.arange(3)
    (time, voltage), windows = staircase(values, 2, 13, duty=duty)
    found = measure.staircase_frequencies(time, voltage, HALF, windows, 13, both=True)
    assert found == pytest.approx(values, rel=1e-6)


def test_both_edges_need_enough_edges_of_each_kind():
    values = [4e9, 4.01e9]
    (time, voltage), windows = staircase(values, 2, 13)
    with pytest.raises(ValueError, match="edges in the window"):
        measure.staircase_frequencies(time, voltage, HALF, [(windows[0][0], windows[0][0] + 3e-9)], 13, both=True)


def test_closed_form_ratio_of_equal_capacitance_steps():
    base, unit, constant = 1.0, 0.108 / 63, 4.0e9
    code = np.arange(64)
    falling = constant / (base + code * unit)
    expected = (base + 62 * unit) * (base + 63 * unit) / (base * (base + unit))
    assert expected == pytest.approx(1.108 ** 2, rel=0.01)
    assert measure.fine_ratio(falling, rising=False) == pytest.approx(expected, rel=1e-9)
    assert measure.fine_ratio(falling[::-1]) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        measure.fine_ratio(falling)

    (time, voltage), windows = staircase(falling[::-1], 4, 16)
    found = measure.staircase_frequencies(time, voltage, HALF, windows)
    assert measure.fine_ratio(found) == pytest.approx(expected, rel=1e-3)


# duty and period deviation

@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_cycle(duty):
    time, voltage = steady(250e-12, 12, duty=duty)
    assert measure.duty_cycle(time, voltage, HALF) == pytest.approx(duty, abs=1e-9)
    assert measure.duty_cycle(time, VDD - voltage, HALF) == pytest.approx(1 - duty, abs=1e-9)


def test_duty_cycle_at_another_threshold():
    time, voltage = steady(250e-12, 12, duty=0.5, ramp=40e-12)
    assert measure.duty_cycle(time, voltage, VDD / 4) == pytest.approx((125 + 20) / 250, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_period_deviation_in_both_orders(order):
    periods = np.array([250, 250, 262, 250, 245, 250]) * 1e-12
    rises = 100e-12 + np.concatenate([[0], np.cumsum(periods[::order])])
    time, voltage = clock(rises, rises + 100e-12)
    assert measure.period_deviation_pp(time, voltage, HALF) == pytest.approx(17e-12, abs=1e-16)


# fine steps

@pytest.mark.parametrize("steps, ratio", [
    ([4, 5, 6, 8], 2.0),
    ([8, 6, 5, 4], 2.0),
    ([5, 8, 4, 6], 2.0),
    ([6, 4, 5, 5.5], 1.5),
])
def test_fine_ratio_picks_largest_and_smallest(steps, ratio):
    frequencies = 3e9 + 1e6 * np.concatenate([[0], np.cumsum(steps)])
    assert measure.fine_steps(frequencies) == pytest.approx(np.array(steps) * 1e6, rel=1e-9)
    assert measure.fine_ratio(frequencies) == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("frequencies", [
    [3.000e9, 3.004e9, 3.004e9, 3.012e9],
    [3.000e9, 3.004e9, 3.002e9, 3.012e9],
    [3.012e9, 3.008e9, 3.004e9, 3.000e9],
    [3.000e9, 3.004e9],
    [3.000e9],
    [],
    None,
    [3.000e9, math.nan, 3.012e9],
    [3.000e9, math.inf, 3.012e9],
    [-3.000e9, -2.996e9, -2.990e9],
])
def test_fine_ratio_refuses_bad_sweeps(frequencies):
    with pytest.raises(ValueError):
        measure.fine_ratio(frequencies)


# garbled waveforms

GOOD = steady(250e-12, 12)


@pytest.mark.parametrize("time, voltage", [
    (None, GOOD[1]),
    (GOOD[0], None),
    ([], []),
    ([1e-12], [0.1]),
    (GOOD[0], GOOD[1][:-1]),
    (GOOD[0][::-1], GOOD[1]),
    (np.where(np.arange(GOOD[0].size) == 40, GOOD[0][39], GOOD[0]), GOOD[1]),
    (GOOD[0], np.where(np.arange(GOOD[1].size) == 40, math.nan, GOOD[1])),
    (np.vstack([GOOD[0], GOOD[0]]), np.vstack([GOOD[1], GOOD[1]])),
])
@pytest.mark.parametrize("function", [
    measure.rising_edges, measure.falling_edges, measure.periods, measure.mean_period, measure.frequency,
    measure.duty_cycle, measure.period_deviation_pp,
])
def test_garbled_waveform_fails(function, time, voltage):
    with pytest.raises(ValueError):
        function(time, voltage, HALF)


@pytest.mark.parametrize("threshold", [math.nan, None, -0.1, 0.9])
def test_threshold_outside_the_swing_fails(threshold):
    with pytest.raises(ValueError):
        measure.rising_edges(*GOOD, threshold)


def test_too_few_edges_fail():
    time, voltage = steady(250e-12, 5)
    with pytest.raises(ValueError):
        measure.frequency(time, voltage, HALF)
    with pytest.raises(ValueError):
        measure.frequency(*GOOD, HALF, start=1e-9, stop=1.5e-9)
    with pytest.raises(ValueError):
        measure.frequency(*GOOD, HALF, start=2e-9, stop=1e-9)
    with pytest.raises(ValueError):
        measure.period_deviation_pp(*steady(250e-12, 2), HALF)
    with pytest.raises(ValueError):
        measure.duty_cycle(*steady(250e-12, 1), HALF)
    with pytest.raises(ValueError):
        measure.staircase_frequencies(*GOOD, HALF, [])


def test_clock_stuck_high_fails_duty():
    time, voltage = steady(250e-12, 1, duty=0.5)
    with pytest.raises(ValueError):
        measure.duty_cycle(time, np.where(time > 150e-12, VDD, voltage), HALF)


# wrdata files

@pytest.fixture
def case_file(request):
    path = CASES / f"{request.node.name.replace('[', '_').rstrip(']')}.dat"
    yield path
    path.unlink(missing_ok=True)


def test_wrdata_round_trip(case_file):
    time, voltage = steady(250e-12, 12)
    case_file.write_text("time v(out)\n" + "".join(f" {t:.9e}  {v:.9e}\n" for t, v in zip(time, voltage)))
    found_time, found_voltage = measure.read_wrdata(case_file)
    assert measure.frequency(found_time, found_voltage, HALF, minimum=10) == pytest.approx(4e9, rel=1e-6)


@pytest.mark.parametrize("text", [
    "",
    "time v(out)\n",
    " 0.0 0.0\n 1e-12 0.1\n 2e-12 oops\n",
    " 0.0 0.0\n 1e-12 0.1 0.2\n",
    " 0.0 0.0\n 1e-12 nan\n",
    " 0.0 0.0\n 0.0 0.1\n",
])
def test_garbled_wrdata_fails(case_file, text):
    case_file.write_text(text)
    with pytest.raises(ValueError):
        measure.read_wrdata(case_file)


def test_missing_wrdata_fails():
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / "absent.dat")


# pooled ring-node edges

def ring_staircase(frequencies, settle, measured, noise=0.0, seed=3, nodes=8):
    """Eight nodes of one oscillator, evenly spread in phase, dwelling settle + measured + 1 periods on each
    frequency, with independent noise on every edge of every node. Every node is sampled on one 5 ps grid
    straight from its ramps, so the samples around each crossing lie on the ramp's line."""
    generator = np.random.default_rng(seed)
    edges, windows = [200e-12], []
    for value in frequencies:
        first = edges[-1]
        for _ in range(settle + measured + 1):
            edges.append(edges[-1] + 1 / value)
        windows.append((first + (settle - 0.75) / value, edges[-1] - 0.25 / value))
    edges = np.array(edges)
    periods = np.diff(edges)
    waves, time = [], None
    for node in range(nodes):
        shift = node / nodes * periods
        rises = edges[:-1] + shift + generator.normal(0, noise, len(periods))
        falls = edges[:-1] + shift + periods / 2 + generator.normal(0, noise, len(periods))
        ramp = 20e-12
        corners = []
        for rise, fall in zip(rises, falls):
            corners += [(rise - ramp / 2, 0), (rise + ramp / 2, VDD), (fall - ramp / 2, VDD), (fall + ramp / 2, 0)]
        corner_time, corner_voltage = np.array(corners).T
        if time is None:
            time = np.arange(edges[0] - 50e-12, edges[-1] + periods[-1], 5e-12)
        waves.append(np.interp(time, corner_time, corner_voltage, left=0.0, right=0.0))
    return time, waves, windows


def logistic_clock(rises, falls, step, offset=0.0, width=5e-12):
    """A clock whose edges are logistic steps of the given width, crossing half supply exactly at each edge, as a
    ring node's smooth flanks do, sampled every step from offset."""
    times = np.concatenate([rises, falls])
    signs = np.concatenate([np.ones(len(rises)), -np.ones(len(falls))])
    order = np.argsort(times)
    times, signs = times[order], signs[order]
    time = np.arange(times[0] - 100e-12 + offset, times[-1] + 100e-12, step)
    after = np.searchsorted(times, time)
    level = np.concatenate([[0.0], np.cumsum(signs)])
    voltage = np.zeros_like(time)
    # the edges more than three away leave less than 1e-10 of a step at this width and spacing
    for shift in range(-3, 3):
        edge = np.clip(after + shift, 0, times.size - 1)
        inside = (after + shift >= 0) & (after + shift < times.size)
        voltage += np.where(inside, signs[edge] / (1 + np.exp(-(time - times[edge]) / width)), 0.0)
    voltage += level[np.clip(after - 3, 0, times.size)] * (after - 3 >= 0)
    return time, VDD * voltage


# at 2.5 ps, the staircases' step, eight samples span a flank; at 5 ps four do, and the cubic errs by some fs
@pytest.mark.parametrize("step, within", [(2.5e-12, 0.5e-15), (5e-12, 15e-15)])
def test_smooth_crossings_find_logistic_edges(step, within):
    rises = 100e-12 + 250e-12 * np.arange(40) + np.random.default_rng(5).uniform(0, step, 40)
    falls = rises + 125e-12
    time, voltage = logistic_clock(rises, falls, step)
    assert measure.smooth_crossings(time, voltage, HALF, rising=True) == pytest.approx(rises, abs=within)
    assert measure.smooth_crossings(time, voltage, HALF, rising=False) == pytest.approx(falls, abs=within)


def test_smooth_crossings_of_a_line_are_the_line():
    time, voltage = steady(250e-12, 10, step=5e-12)
    assert measure.smooth_crossings(time, voltage, HALF) == pytest.approx(measure.rising_edges(time, voltage, HALF),
                                                                         abs=1e-18)


def test_smooth_crossings_keep_edges_at_the_ends():
    rises, falls = np.array([100e-12, 350e-12]), np.array([225e-12, 475e-12])
    time, voltage = logistic_clock(rises, falls, 5e-12)
    time, voltage = time[time > 98e-12], voltage[time > 98e-12]
    found = measure.smooth_crossings(time, voltage, HALF)
    assert found.size == 2 and abs(found[1] - rises[1]) < 0.5e-15 and abs(found[0] - rises[0]) < 1e-12


@pytest.mark.parametrize("broken", ["nan", "short", "threshold"])
def test_smooth_crossings_refuse_garbled_input(broken):
    time, voltage = logistic_clock(np.array([100e-12]), np.array([225e-12]), 5e-12)
    threshold = HALF
    if broken == "nan":
        voltage[5] = np.nan
    elif broken == "short":
        time = time[:-1]
    else:
        threshold = 2 * VDD
    with pytest.raises(ValueError):
        measure.smooth_crossings(time, voltage, threshold)


def test_pooled_edge_noise_of_smooth_nodes_is_small():
    """Eight smooth nodes sampled at 2.5 ps read well under the 20 fs that six periods a code are sized for."""
    period = 250e-12
    rises = 100e-12 + period * np.arange(12)
    waves, time = [], None
    for node in range(8):
        shift = node / 8 * period
        node_time, voltage = logistic_clock(rises + shift, rises + shift + period / 2, 2.5e-12, offset=-shift)
        if time is None:
            time = node_time
        waves.append(np.interp(time, node_time, voltage))
    window = (rises[1] + period, rises[-1] - period)
    assert measure.edge_noise(time, waves, [HALF] * 8, *window, 6) < 1e-15
    assert measure.pooled_frequencies(time, waves, [HALF] * 8, [window], 6)[0] == pytest.approx(1 / period, rel=1e-7)


def test_pooled_frequencies_read_each_step():
    values = 4e9 + 10e6 * np.arange(4)
    time, waves, windows = ring_staircase(values, 2, 7)
    found = measure.pooled_frequencies(time, waves, [HALF] * 8, windows, 7)
    assert found == pytest.approx(values, rel=1e-6)


@pytest.mark.parametrize("noise", [20e-15, 30e-15, 40e-15])
@pytest.mark.parametrize("start, step", [(4.0e9, 4e6), (3.0e9, 1.6e6)])
def test_edge_noise_on_sixteen_sets_reads_at_most_1_05(start, step, noise):
    periods = measure.periods_for_noise(noise)
    values = start + step * np.arange(64)
    time, waves, windows = ring_staircase(values, 2, periods, noise=noise)
    found = measure.pooled_frequencies(time, waves, [HALF] * 8, windows, periods)
    assert found == pytest.approx(values, rel=5e-5)
    assert measure.fine_ratio(found) <= 1.05


def test_pooled_frequencies_need_enough_edges_in_every_set():
    time, waves, windows = ring_staircase([4e9, 4.01e9], 2, 7)
    with pytest.raises(ValueError, match="edges in the window"):
        measure.pooled_frequencies(time, waves, [HALF] * 8, [(windows[0][0], windows[0][0] + 1.2e-9)], 7)


@pytest.mark.parametrize("thresholds", [[HALF] * 7, [HALF] * 9])
def test_pooled_frequencies_need_one_threshold_a_waveform(thresholds):
    time, waves, windows = ring_staircase([4e9], 2, 7)
    with pytest.raises(ValueError, match="thresholds"):
        measure.pooled_frequencies(time, waves, thresholds, windows, 7)


def test_pooled_frequencies_without_waveforms_fail():
    with pytest.raises(ValueError, match="no waveforms"):
        measure.pooled_frequencies(np.arange(10.0), [], [], [(0.0, 1.0)])


@pytest.mark.parametrize("noise", [10e-15, 40e-15])
def test_edge_noise_reads_its_sigma(noise):
    time, waves, windows = ring_staircase([4e9], 0, 60, noise=noise)
    found = measure.edge_noise(time, waves, [HALF] * 8, *windows[0], 7)
    assert found == pytest.approx(noise, rel=0.1)


def test_edge_noise_of_a_clean_oscillator_is_near_zero():
    time, waves, windows = ring_staircase([4e9], 0, 20)
    assert measure.edge_noise(time, waves, [HALF] * 8, *windows[0], 7) < 1e-16


# fine code of a target frequency

def test_code_fraction_on_equal_capacitance_steps():
    constant, base, unit = 4.0e9, 1.0, 0.1 / 63
    frequency = [constant / (base + code * unit) for code in range(64)]
    low, high = frequency[63], frequency[0]
    assert measure.code_fraction(low, high, frequency[63 - 20]) * 63 == pytest.approx(20, abs=1e-9)
    assert measure.code_fraction(low, high, low) == pytest.approx(0.0)
    assert measure.code_fraction(low, high, high) == pytest.approx(1.0)


def test_code_fraction_outside_the_range_reads_outside_zero_to_one():
    assert measure.code_fraction(3.9e9, 4.1e9, 4.2e9) > 1
    assert measure.code_fraction(3.9e9, 4.1e9, 3.8e9) < 0


@pytest.mark.parametrize("low, high, target", [(4.1e9, 3.9e9, 4e9), (0.0, 4e9, 4e9), (3.9e9, float("nan"), 4e9),
                                               (3.9e9, 4.1e9, None)])
def test_code_fraction_refuses_garbled_input(low, high, target):
    with pytest.raises(ValueError):
        measure.code_fraction(low, high, target)


# slow drift across a staircase

def test_linear_drift_reads_slope_and_a_settled_first_code():
    slope, departure = measure.linear_drift([0.0, 100e-9, 200e-9], [3.0e9, 3.0e9 - 150.0, 3.0e9 - 300.0])
    assert slope == pytest.approx(-1.5e9, rel=1e-9)
    assert departure == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("shift", [-300.0, 300.0])
def test_linear_drift_sees_a_first_code_off_the_line_with_its_sign(shift):
    _, departure = measure.linear_drift([0.0, 100e-9, 200e-9], [3.0e9 + shift, 3.0e9, 3.0e9])
    assert departure == pytest.approx(shift / 3.0e9, rel=1e-6)


@pytest.mark.parametrize("times, frequencies", [
    ([0.0, 1.0], [1e9, 1e9]),
    ([0.0, 2.0, 1.0], [1e9, 1e9, 1e9]),
    ([0.0, 1.0, 2.0], [1e9, 0.0, 1e9]),
    ([0.0, 1.0, float("nan")], [1e9, 1e9, 1e9]),
    (None, [1e9, 1e9, 1e9]),
])
def test_linear_drift_refuses_garbled_input(times, frequencies):
    with pytest.raises(ValueError):
        measure.linear_drift(times, frequencies)


@pytest.mark.parametrize("noise, periods", [(0.0, 6), (10e-15, 6), (20e-15, 6), (30e-15, 8), (40e-15, 10),
                                            (160e-15, 24)])
def test_periods_for_noise(noise, periods):
    assert measure.periods_for_noise(noise) == periods


@pytest.mark.parametrize("noise", [None, -1e-15, float("nan"), float("inf")])
def test_periods_for_noise_refuses_garbled_noise(noise):
    with pytest.raises(ValueError):
        measure.periods_for_noise(noise)


def test_supply_sensitivity_known_answer():
    # 4.000 GHz at the nominal supply and 3.990 GHz 10 mV below it: 0.25% per 10 mV
    assert measure.supply_sensitivity_pct(4.000e9, 3.990e9, 0.010) == pytest.approx(0.25, rel=1e-12)


def test_supply_sensitivity_scales_to_10_mv():
    # the same slope read over 20 mV, and in per-volt units
    assert measure.supply_sensitivity_pct(4.000e9, 3.980e9, 0.020) == pytest.approx(0.25, rel=1e-12)
    assert measure.supply_sensitivity_pct(4.000e9, 3.990e9, 0.010, per_v=1.0) == pytest.approx(25.0, rel=1e-12)


def test_supply_sensitivity_sign_follows_the_frequency():
    # swapped runs: a frequency that rises as the supply falls reads negative
    assert measure.supply_sensitivity_pct(3.990e9, 4.000e9, 0.010) == pytest.approx(-0.250626566, rel=1e-8)


@pytest.mark.parametrize("arguments", [(0.0, 3.99e9, 0.01), (4e9, -1.0, 0.01), (4e9, 3.99e9, 0.0),
                                       (4e9, 3.99e9, -0.01), (float("nan"), 3.99e9, 0.01), (4e9, None, 0.01),
                                       (4e9, "3.99e9", 0.01), (4e9, 3.99e9, 0.01, 0.0)])
def test_supply_sensitivity_garbled_input_fails(arguments):
    with pytest.raises(ValueError):
        measure.supply_sensitivity_pct(*arguments)


# ring start-up, read on the differential nodes
START_TIME = np.linspace(0, 30e-9, 30001)


def ring_pair(start, frequency=2.4e9, stop=None, amplitude=0.3):
    running = (START_TIME >= start) & (START_TIME < (stop if stop is not None else np.inf))
    wave = np.where(running, amplitude * np.sin(2 * np.pi * frequency * (START_TIME - start)), 0.002)
    return 0.3 + wave, 0.3 - wave


def test_start_is_read_within_half_a_period():
    half = 1 / 2.4e9 / 2
    assert measure.oscillation_start(START_TIME, [ring_pair(5.2e-9)], 0.2, 16) == pytest.approx(5.2e-9 + half,
                                                                                                 abs=1e-12)
    assert measure.oscillation_start(START_TIME, [ring_pair(9.0e-9)], 0.2, 16) == pytest.approx(9.0e-9 + half,
                                                                                                 abs=1e-12)


def test_the_latest_pair_sets_the_start_in_either_order():
    early, late = ring_pair(4e-9), ring_pair(11e-9)
    half = 1 / 2.4e9 / 2
    assert measure.oscillation_start(START_TIME, [early, late], 0.2, 16) == pytest.approx(11e-9 + half, abs=1e-12)
    assert measure.oscillation_start(START_TIME, [late, early], 0.2, 16) == pytest.approx(11e-9 + half, abs=1e-12)


def test_a_toggling_buffer_over_a_still_ring_reads_no_start():
    # the ring nodes rest near 0.1 V while a buffer at its own trip point toggles; only the ring is read
    still = (np.full(START_TIME.size, 0.1), np.full(START_TIME.size, 0.1) + 1e-3 * np.sin(2e9 * START_TIME))
    buffer = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * 1e9 * START_TIME))
    assert measure.rising_edges(START_TIME, buffer, 0.35).size > 20
    assert measure.oscillation_start(START_TIME, [still], 0.2, 16) is None


def test_a_ring_that_stalls_small_or_late_reads_no_start():
    assert measure.oscillation_start(START_TIME, [ring_pair(5e-9, stop=20e-9)], 0.2, 16) is None
    assert measure.oscillation_start(START_TIME, [ring_pair(5e-9, amplitude=0.05)], 0.2, 16) is None
    # 4 ns before the end holds under 10 periods at 2.4 GHz
    assert measure.oscillation_start(START_TIME, [ring_pair(26e-9)], 0.2, 16) is None
    assert measure.oscillation_start(START_TIME, [ring_pair(5e-9), ring_pair(5e-9, stop=20e-9)], 0.2, 16) is None


@pytest.mark.parametrize("pairs, swing, periods", [
    (None, 0.2, 16), ([], 0.2, 16), ([(ring_pair(5e-9)[0],)], 0.2, 16),
    ([(ring_pair(5e-9)[0], ring_pair(5e-9)[1][:-1])], 0.2, 16),
    ([(np.where(START_TIME > 9e-9, np.nan, 0.3), ring_pair(5e-9)[1])], 0.2, 16),
    ([ring_pair(5e-9)], 0.0, 16), ([ring_pair(5e-9)], 0.2, 0), ([ring_pair(5e-9)], "0.2", 16),
])
def test_garbled_start_input_fails(pairs, swing, periods):
    with pytest.raises(ValueError):
        measure.oscillation_start(START_TIME, pairs, swing, periods)


# supply step response
def test_step_response_reads_percent_per_10_mv():
    # 4.000 GHz before, 4.010 GHz after a 10 mV rise: 0.25% per 10 mV; the same after a 20 mV rise reads half
    assert measure.step_response_pct(4.0e9, [4.010e9], 0.010) == pytest.approx([0.25], rel=1e-12)
    assert measure.step_response_pct(4.0e9, [4.010e9], 0.020) == pytest.approx([0.125], rel=1e-12)


def test_step_response_sign_follows_the_step():
    # a frequency that falls after a supply fall moves with the supply, so it reads positive
    assert measure.step_response_pct(4.0e9, [3.990e9], -0.010) == pytest.approx([0.25], rel=1e-12)
    assert measure.step_response_pct(4.0e9, [3.990e9], 0.010) == pytest.approx([-0.25], rel=1e-12)


@pytest.mark.parametrize("arguments", [(0.0, [4e9], 0.01), (4e9, [4e9], 0.0), (4e9, [], 0.01),
                                       (4e9, [float("nan")], 0.01), (4e9, [-1.0], 0.01), (None, [4e9], 0.01),
                                       (4e9, [4e9], "0.01"), (4e9, [[4e9]], 0.01)])
def test_step_response_garbled_input_fails(arguments):
    with pytest.raises(ValueError):
        measure.step_response_pct(*arguments)


def test_step_sensitivity_mean_of_first_windows_and_farthest():
    times = [5e-9, 15e-9, 25e-9, 35e-9]
    first, farthest = measure.step_sensitivity(times, [0.30, 0.20, 0.10, 0.05], 20e-9)
    assert first == pytest.approx(0.25)
    assert farthest == pytest.approx(0.30)


def test_step_sensitivity_farthest_in_both_orders_and_signs():
    times = [5e-9, 15e-9, 25e-9]
    assert measure.step_sensitivity(times, [0.1, 0.2, -0.4], 30e-9)[1] == pytest.approx(-0.4)
    assert measure.step_sensitivity(times, [-0.4, 0.2, 0.1], 30e-9)[1] == pytest.approx(-0.4)
    assert measure.step_sensitivity(times, [0.1, 0.5, -0.4], 30e-9)[1] == pytest.approx(0.5)


@pytest.mark.parametrize("arguments", [([], [], 1e-7), ([5e-9], [0.1, 0.2], 1e-7), ([5e-9, 1e-9], [0.1, 0.2], 1e-7),
                                       ([2e-7], [0.1], 1e-7), ([5e-9], [float("nan")], 1e-7),
                                       ([-5e-9], [0.1], 1e-7)])
def test_step_sensitivity_garbled_input_fails(arguments):
    with pytest.raises(ValueError):
        measure.step_sensitivity(*arguments)


def _settling_wave(tau, size, overshoot=0.0, at=10e-9, stop=200e-9, ripple=0.0):
    time = np.arange(0, stop, 5e-12)
    after = np.clip(time - at, 0, None)
    rise = 1 - np.exp(-after / 0.3e-9)
    wave = size * rise * np.exp(-after / tau)
    if overshoot:
        # a slower tail of the other sign, whose largest value is the overshoot's share of the peak
        wave -= overshoot * size * rise * (np.exp(-after / (4 * tau)) - np.exp(-after / tau)) / 0.4725
    wave += 0.5 + ripple * np.sin(2 * np.pi * 8e9 * time)
    return time, wave


def test_settling_reads_the_time_constant_of_either_sign():
    for size in (4e-3, -4e-3):
        found = measure.settling(*_settling_wave(8e-9, size), 10e-9)
        assert found["tau_s"] == pytest.approx(8e-9, rel=0.1)
        assert np.sign(found["peak_v"]) == np.sign(size)
        assert found["overshoot"] < 0.01
        assert found["final_v"] == pytest.approx(0.5, abs=1e-6)
        assert found["drift_v_per_s"] == pytest.approx(0.0, abs=1.0)


def test_settling_tells_time_constants_a_factor_of_two_apart_through_ripple():
    short = measure.settling(*_settling_wave(4e-9, 3e-3, ripple=5e-3), 10e-9)["tau_s"]
    long = measure.settling(*_settling_wave(8e-9, 3e-3, ripple=5e-3), 10e-9)["tau_s"]
    assert long / short == pytest.approx(2.0, rel=0.15)


def test_settling_reads_an_overshoot():
    found = measure.settling(*_settling_wave(5e-9, 4e-3, overshoot=0.2), 10e-9)
    assert found["overshoot"] == pytest.approx(0.2, abs=0.05)


def test_settling_fails_on_a_short_or_garbled_record():
    time, wave = _settling_wave(8e-9, 4e-3, stop=40e-9)
    with pytest.raises(ValueError):
        measure.settling(time, wave, 10e-9)
    time, wave = _settling_wave(8e-9, 4e-3)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        measure.settling(time, wave, 10e-9)
    with pytest.raises(ValueError):
        measure.settling(time, np.full(time.size, 0.5), 10e-9)


def test_settling_keeps_a_slow_drift_apart_and_reads_a_slow_node_as_slow():
    time, wave = _settling_wave(6e-9, -1.2e-3)
    drifting = wave - 3e3 * np.clip(time - 10e-9, 0, None)
    found = measure.settling(time, drifting, 10e-9)
    assert found["tau_s"] == pytest.approx(6e-9, rel=0.15)
    assert found["drift_v_per_s"] == pytest.approx(-3e3, rel=0.05)
    assert measure.settling(*_settling_wave(400e-9, 4e-3, stop=600e-9), 10e-9)["tau_s"] > 50e-9


def test_sustained_change_is_the_mean_from_20_to_200_ns():
    times = np.arange(6e-9, 200e-9, 10e-9)
    percents = np.where(times < 20e-9, 0.9, 0.1)
    percents[-1] = 0.3
    inside = int((times >= 20e-9).sum())
    expected = (0.1 * (inside - 1) + 0.3) / inside
    assert measure.sustained_change(times, percents) == pytest.approx(expected)
    assert measure.sustained_change(times, -percents) == pytest.approx(-expected)


def test_sustained_change_fails_without_its_windows():
    with pytest.raises(ValueError):
        measure.sustained_change([6e-9, 16e-9], [0.1, 0.2])
    with pytest.raises(ValueError):
        measure.sustained_change([6e-9, 26e-9, 36e-9], [0.1, float("nan"), 0.2])


# top of the ring's own swing

SWING_TIME = np.linspace(0, 20e-9, 4001)


def swinging(middle, amplitude, overshoot=0.0):
    """A 2 GHz node around middle, with an overshoot pulse before 5 ns."""
    wave = middle + amplitude * np.sin(2 * np.pi * 2e9 * SWING_TIME)
    return wave + overshoot * ((SWING_TIME > 2e-9) & (SWING_TIME < 3e-9))


def test_swing_top_is_the_mean_of_the_nodes_highest_levels():
    low, high = swinging(0.2, 0.2), swinging(0.23, 0.2)
    assert measure.swing_top(SWING_TIME, [low, high], 5e-9) == pytest.approx(0.415, abs=1e-4)
    assert measure.swing_top(SWING_TIME, [high, low], 5e-9) == pytest.approx(0.415, abs=1e-4)
    # a single node gives its own top, not half of it or its bottom
    assert measure.swing_top(SWING_TIME, [low], 5e-9) == pytest.approx(0.4, abs=1e-4)


def test_swing_top_reads_only_after_its_begin():
    wave = swinging(0.2, 0.2, overshoot=0.3)
    assert measure.swing_top(SWING_TIME, [wave], 5e-9) == pytest.approx(0.4, abs=1e-4)
    assert measure.swing_top(SWING_TIME, [wave], 0.0) == pytest.approx(0.7, abs=1e-2)


@pytest.mark.parametrize("waves, begin", [([], 0.0), (None, 0.0), ([SWING_TIME[:-1]], 0.0),
                                          ([np.full(SWING_TIME.size, np.nan)], 0.0), ([swinging(0.2, 0.2)], 20e-9),
                                          ([swinging(0.2, 0.2)], float("nan")), ([swinging(0.2, 0.2)], None)])
def test_garbled_or_missing_swing_fails(waves, begin):
    with pytest.raises(ValueError):
        measure.swing_top(SWING_TIME, waves, begin)
