import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model as bench  # noqa: E402

from menhir import logicport, modelbench, window  # noqa: E402


# gain trim

@pytest.mark.parametrize("ratio, span, unit", [(16, 120, 26), (16, 60, 51), (12, 68, 34), (18, 137, 22), (16, 240, 13)])
def test_unit_step_follows_the_counted_span(ratio, span, unit):
    assert modelbench.trimmed_steps(ratio, span, track_gain=10) == {"unit": unit, "tracking": 10}


@pytest.mark.parametrize("ratio, span, track_gain, unit, tracking", [
    (16, 120, 10, 26, 10), (16, 120, 11, 26, 11), (12, 52, 10, 44, 10), (18, 233, 10, 13, 10), (16, 20, 12, 51, 12),
    (16, 120, 200, 26, 51), (16, 120, 0, 26, 8), (16, 120, 7, 26, 8), (16, 120, 52, 26, 51)])
def test_tracking_step_is_the_register_whatever_the_span(ratio, span, track_gain, unit, tracking):
    assert modelbench.trimmed_steps(ratio, span, track_gain=track_gain) == {"unit": unit, "tracking": tracking}


def test_steps_are_held_within_their_limits():
    assert modelbench.trimmed_steps(16, 20)["unit"] == 51
    assert modelbench.trimmed_steps(16, 255, gain=20, track_gain=3) == {"unit": 8, "tracking": 8}
    assert modelbench.trimmed_steps(16, 1)["unit"] == 51


def test_unit_step_rounds_to_nearest():
    # 8 * 96 * 4 / 118 = 26.03 and 8 * 96 * 4 / 116 = 26.48, 8 * 96 * 4 / 115 = 26.71
    assert modelbench.trimmed_steps(16, 118)["unit"] == 26
    assert modelbench.trimmed_steps(16, 116)["unit"] == 26
    assert modelbench.trimmed_steps(16, 115)["unit"] == 27


def test_reset_gains_match_the_logic():
    assert modelbench.GAIN == 96 and modelbench.TRACK_GAIN == logicport.TRACK_GAIN_RESET
    assert logicport.TRACK_GAIN_RESET == 10
    assert modelbench.trimmed_steps(16, 120) == {"unit": 26, "tracking": 10}


@pytest.mark.parametrize("ratio, span, gain, track_gain", [
    (16, 0, 96, 24), (16, 256, 96, 24), (7, 120, 96, 24), (32, 120, 96, 24), (16.0, 120, 96, 24), (16, None, 96, 24),
    (16, 120, 256, 24), (True, 120, 96, 24), (16, 120, 96, 256), (16, 120, 96, -1), (16, 120, 96, 24.0),
    (16, 120, 96, "24")])
def test_garbled_trim_inputs_fail(ratio, span, gain, track_gain):
    with pytest.raises(ValueError):
        modelbench.trimmed_steps(ratio, span, gain, track_gain)


def test_gear_steps_at_the_reset_trim():
    gears = modelbench.gear_steps(26, 10)
    assert gears["tracking"]["proportional_lsb"] == pytest.approx(10 / 256)
    # ceil(5 * 26 / 64) = ceil(2.03) = 3
    assert gears["tracking"]["integral_lsb"] == pytest.approx(3 / 1024)
    assert gears["narrowing"]["proportional_lsb"] == pytest.approx(5 * 26 / 256)
    assert gears["narrowing"]["integral_lsb"] == pytest.approx(1 / 64)
    assert gears["acquisition"]["proportional_lsb"] == pytest.approx(30 * 26 / 256)
    assert gears["acquisition"]["integral_lsb"] == pytest.approx(1 / 16)


def test_tracking_integral_follows_the_unit_step_and_the_proportional_the_tracking_step():
    gears, swapped = modelbench.gear_steps(26, 10), modelbench.gear_steps(10, 26)
    assert swapped["tracking"]["proportional_lsb"] == pytest.approx(26 / 256)
    # ceil(5 * 10 / 64) = 1
    assert swapped["tracking"]["integral_lsb"] == pytest.approx(1 / 1024)
    assert swapped["acquisition"]["proportional_lsb"] == pytest.approx(30 * 10 / 256)
    assert swapped["acquisition"]["integral_lsb"] == pytest.approx(16 / 1024)
    assert gears["tracking"]["integral_lsb"] == pytest.approx(3 / 1024)


def test_gear_integrals_round_down_and_the_tracking_integral_up():
    # 20 * 51 / 128 = 7.97 and 20 * 10 / 128 = 1.56 round down; 5 * 12 / 64 = 0.94, 5 * 13 / 64 = 1.02,
    # 5 * 51 / 64 = 3.98 and 5 * 44 / 64 = 3.44 round up
    assert modelbench.gear_steps(12, 10)["tracking"]["integral_lsb"] == pytest.approx(1 / 1024)
    assert modelbench.gear_steps(13, 10)["tracking"]["integral_lsb"] == pytest.approx(2 / 1024)
    assert modelbench.gear_steps(51, 51)["tracking"]["integral_lsb"] == pytest.approx(4 / 1024)
    assert modelbench.gear_steps(44, 10)["tracking"]["integral_lsb"] == pytest.approx(4 / 1024)
    assert modelbench.gear_steps(51, 51)["narrowing"]["integral_lsb"] == pytest.approx(4 * 7 / 1024)
    assert modelbench.gear_steps(10, 10)["acquisition"]["integral_lsb"] == pytest.approx(16 / 1024)


@pytest.mark.parametrize("unit, tracking", [(0, 10), (64, 10), (2.5, 10), (None, 10), (26, 0), (26, 64), (26, None),
                                            (26, True)])
def test_garbled_gear_step_fails(unit, tracking):
    with pytest.raises(ValueError):
        modelbench.gear_steps(unit, tracking)


# start phases

def test_start_phases_span_the_window_with_its_sign_turned():
    phases = modelbench.window_phases_ps(-140.0, 110.0, 6)
    assert phases == pytest.approx([140.0, 90.0, 40.0, -10.0, -60.0, -110.0])


def test_start_phases_hold_both_ends_of_an_unequal_window():
    # a window off centre in either direction keeps its ends, so a swapped sign or a half window shows
    assert modelbench.window_phases_ps(-200.0, 50.0, 2) == pytest.approx([200.0, -50.0])
    assert modelbench.window_phases_ps(-50.0, 200.0, 2) == pytest.approx([50.0, -200.0])
    assert len(modelbench.window_phases_ps(-125.0, 125.0)) == 8


@pytest.mark.parametrize("earliest, latest, count", [(100.0, -100.0, 8), (5.0, 5.0, 8), (float("nan"), 10.0, 8),
                                                     (None, 10.0, 8), ("-10", 10.0, 8), (-10.0, 10.0, 1),
                                                     (-10.0, 10.0, 2.5)])
def test_garbled_start_phases_fail(earliest, latest, count):
    with pytest.raises(ValueError):
        modelbench.window_phases_ps(earliest, latest, count)


# lock time

def levels(*runs):
    return np.concatenate([np.full(length, level, dtype=bool) for level, length in runs])


def test_lock_time_counts_from_the_start_edge():
    tracking = levels((0, 100), (1, 40))
    assert modelbench.lock_cycle(tracking, 40) == 100
    assert modelbench.lock_time_us(tracking, 12, 40) == pytest.approx(88 * 4e-3)


def test_lock_time_takes_the_tracking_that_lasts():
    tracking = levels((0, 100), (1, 20), (0, 30), (1, 50))
    assert modelbench.lock_cycle(tracking, 40) == 150
    assert modelbench.lock_time_us(tracking, 0, 40) == pytest.approx(150 * 4e-3)


def test_lock_too_short_or_lost_is_none():
    assert modelbench.lock_time_us(levels((0, 100), (1, 39)), 12, 40) is None
    assert modelbench.lock_time_us(levels((0, 100), (1, 50), (0, 1)), 12, 40) is None
    assert modelbench.lock_time_us(levels((0, 200)), 12, 40) is None


def test_lock_before_the_start_fails():
    with pytest.raises(ValueError):
        modelbench.lock_time_us(levels((0, 10), (1, 50)), 12, 40)


@pytest.mark.parametrize("tracking", [None, [], np.zeros((4, 4), dtype=bool), np.array([0.0, 0.5, 1.0]),
                                      np.array([0, 2, 1]), "1111"])
def test_garbled_tracking_fails(tracking):
    with pytest.raises(ValueError):
        modelbench.lock_cycle(tracking, 4)


# picking the worst

def test_farthest_is_judged_by_ratio_in_both_orders():
    assert modelbench.farthest({12: 2.4, 18: 9.5}) == 12
    assert modelbench.farthest({12: 9.5, 18: 2.4}) == 18
    assert modelbench.farthest({12: 4.0, 16: 5.0, 18: 26.0}) == 18
    assert modelbench.farthest({12: 26.0, 16: 5.0, 18: 4.0}) == 12


def test_farthest_finds_a_low_value_beside_a_near_one():
    assert modelbench.farthest({12: 2.58, 16: 2.69, 18: 2.41}) == 18
    assert modelbench.farthest({12: 2.41, 16: 2.69, 18: 2.58}) == 12


@pytest.mark.parametrize("values", [{}, None, {12: 0.0}, {12: -3.0}, {12: float("nan")}, {12: "5"}, [5.0]])
def test_garbled_bandwidths_fail(values):
    with pytest.raises(ValueError):
        modelbench.farthest(values)


def test_worst_is_the_largest_in_both_orders():
    assert modelbench.worst({"a": 13.3, "b": 13.5, "c": 13.2}) == "b"
    assert modelbench.worst({"a": 13.5, "b": 13.3, "c": 13.2}) == "a"


@pytest.mark.parametrize("values", [{}, {"a": None}, {"a": float("inf")}, {"a": 0.0}])
def test_garbled_lock_times_fail(values):
    with pytest.raises(ValueError):
        modelbench.worst(values)


def test_smallest_ratio_in_both_orders():
    assert modelbench.smallest_ratio({12: 60.0, 18: 60.0}, {12: 2.0, 18: 3.0}) == (18, pytest.approx(20.0))
    assert modelbench.smallest_ratio({12: 60.0, 18: 60.0}, {12: 3.0, 18: 2.0}) == (12, pytest.approx(20.0))
    assert modelbench.smallest_ratio({16: 1.5}, {16: 1.0})[1] == pytest.approx(1.5)


@pytest.mark.parametrize("numerators, denominators", [({}, {}), ({12: 60.0}, {18: 3.0}), ({12: 60.0}, {12: 0.0}),
                                                      ({12: float("nan")}, {12: 3.0}), (None, {12: 3.0})])
def test_garbled_gear_ratio_inputs_fail(numerators, denominators):
    with pytest.raises(ValueError):
        modelbench.smallest_ratio(numerators, denominators)


# step agreement

def test_agreement_is_a_share_of_the_fine_step_run():
    coarse = {"lock_us": 13.276, "slope_ps_per_cycle": 11.0}
    fine = {"lock_us": 13.276, "slope_ps_per_cycle": 10.0}
    assert modelbench.agreement_pct(coarse, fine) == ("slope_ps_per_cycle", pytest.approx(10.0))
    assert modelbench.agreement_pct(fine, coarse)[1] == pytest.approx(100 / 11)


def test_agreement_picks_the_larger_difference_in_both_orders():
    first = {"lock_us": 10.0, "slope_ps_per_cycle": 10.0}
    assert modelbench.agreement_pct({"lock_us": 10.3, "slope_ps_per_cycle": 10.1}, first) == ("lock_us", pytest.approx(3.0))
    assert modelbench.agreement_pct({"lock_us": 10.1, "slope_ps_per_cycle": 10.3}, first) == (
        "slope_ps_per_cycle", pytest.approx(3.0))
    assert modelbench.agreement_pct(first, dict(first)) == ("lock_us", 0.0)


@pytest.mark.parametrize("coarse, fine", [({"lock_us": 1.0}, {"lock_us": 1.0, "slope_ps_per_cycle": 2.0}),
                                          ({"lock_us": math.nan}, {"lock_us": 1.0}), ({"lock_us": 1.0}, {"lock_us": 0.0}),
                                          ({}, {}), ({"lock_us": None}, {"lock_us": 1.0})])
def test_garbled_agreement_inputs_fail(coarse, fine):
    with pytest.raises(ValueError):
        modelbench.agreement_pct(coarse, fine)


# supply events

def test_supply_event_scales_the_sensitivity_by_the_move():
    assert modelbench.supply_event(3e-6, 0.35, 10.0, 1e-9) == [(0.0, 0.0), (3e-6, 0.0),
                                                               (pytest.approx(3.001e-6), pytest.approx(0.0035))]
    points = modelbench.supply_event(3e-6, 0.35, -35.0, 1e-6)
    assert points[-1] == (pytest.approx(4e-6), pytest.approx(-0.01225))


@pytest.mark.parametrize("start, height, millivolts, rise", [(0.0, 0.35, 10.0, 1e-9), (3e-6, 0.0, 10.0, 1e-9),
                                                             (3e-6, 0.35, 0.0, 1e-9), (3e-6, 0.35, 10.0, 0.0),
                                                             (3e-6, float("nan"), 10.0, 1e-9), (3e-6, None, 10.0, 1e-9),
                                                             (3e-6, "0.35", 10.0, 1e-9), (None, 0.35, 10.0, 1e-9)])
def test_garbled_supply_event_fails(start, height, millivolts, rise):
    with pytest.raises(ValueError):
        modelbench.supply_event(start, height, millivolts, rise)


def event_phase(before, after):
    return np.concatenate([np.asarray(before, dtype=float), np.asarray(after, dtype=float)])


def test_excursion_is_taken_against_the_settled_mean():
    phase = event_phase([2.0, -2.0] * 32, [1.0, 30.0, 80.0, 45.0, -3.0])
    found = modelbench.event_excursion(phase, np.ones(phase.size, dtype=int), 64, 64)
    assert found == {"settled_ps": pytest.approx(0.0), "excursion_ps": pytest.approx(80.0), "cycle": 66}
    shifted = modelbench.event_excursion(phase + 10.0, np.ones(phase.size, dtype=int), 64, 64)
    assert shifted["settled_ps"] == pytest.approx(10.0) and shifted["excursion_ps"] == pytest.approx(80.0)


def test_excursion_keeps_its_sign_whichever_side_is_larger():
    closed = np.ones(69, dtype=int)
    assert modelbench.event_excursion(event_phase([0.0] * 64, [-90.0, 60.0, 0, 0, 0]), closed, 64)["excursion_ps"] \
        == pytest.approx(-90.0)
    assert modelbench.event_excursion(event_phase([0.0] * 64, [60.0, -90.0, 0, 0, 0]), closed, 64)["excursion_ps"] \
        == pytest.approx(-90.0)
    assert modelbench.event_excursion(event_phase([0.0] * 64, [90.0, -60.0, 0, 0, 0]), closed, 64)["excursion_ps"] \
        == pytest.approx(90.0)


def test_excursion_ends_where_the_loop_opens():
    phase = event_phase([0.0] * 64, [100.0, 2100.0, 0.0, 5000.0])
    closed = np.array([1] * 66 + [0, 1])
    assert modelbench.event_excursion(phase, closed, 64)["excursion_ps"] == pytest.approx(2100.0)


@pytest.mark.parametrize("phase, closed, event", [
    (None, np.ones(80, dtype=int), 64), (np.zeros((2, 40)), np.ones(80, dtype=int), 64),
    (np.full(80, np.nan), np.ones(80, dtype=int), 64), (np.zeros(80), np.ones(79, dtype=int), 64),
    (np.zeros(80), np.ones(80), 64), (np.zeros(80), np.ones(80, dtype=int), 63),
    (np.zeros(80), np.ones(80, dtype=int), 80),
    (np.zeros(80), np.array([1] * 10 + [0] + [1] * 69), 64), (np.zeros(80), None, 64)])
def test_garbled_excursion_input_fails(phase, closed, event):
    with pytest.raises(ValueError):
        modelbench.event_excursion(phase, closed, event)


def test_openings_count_the_falls_from_the_event_on():
    closed = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 0, 1])
    assert modelbench.openings(closed, 3) == 2
    assert modelbench.openings(closed, 6) == 1
    assert modelbench.openings(np.ones(10, dtype=int), 3) == 0


@pytest.mark.parametrize("excursion, opened, slips", [(1999.0, 0, 0), (2001.0, 0, 1), (-2001.0, 0, 1),
                                                      (-6100.0, 0, 2), (1500.0, 1, 1), (6100.0, 1, 2), (0.0, 3, 3)])
def test_slips_are_the_larger_of_phase_and_openings(excursion, opened, slips):
    assert modelbench.slipped_cycles(excursion, opened) == slips


@pytest.mark.parametrize("excursion, opened", [(float("nan"), 0), (None, 0), ("10", 0), (10.0, -1), (10.0, 1.5),
                                               (10.0, None)])
def test_garbled_slip_input_fails(excursion, opened):
    with pytest.raises(ValueError):
        modelbench.slipped_cycles(excursion, opened)


def test_flag_held_from_the_event_on():
    flag = np.array([0, 1, 1, 1, 1])
    assert modelbench.flag_held(flag, 1)
    assert not modelbench.flag_held(np.array([1, 1, 0, 1, 1]), 1)
    assert modelbench.flag_held(np.array([1, 0, 1, 1, 1]), 2)
    with pytest.raises(ValueError):
        modelbench.flag_held(np.array([1.0, 1.0]), 0)
    with pytest.raises(ValueError):
        modelbench.flag_held(flag, 5)


def test_period_spread_inside_the_event():
    times = np.arange(10) * 1e-9
    periods = np.array([240.0, 250.0, 249.5, 250.4, 249.0, 250.0, 251.0, 250.0, 260.0, 230.0])
    assert modelbench.period_spread(times, periods, 2e-9, 7e-9) == (pytest.approx(249.0), pytest.approx(2.0))
    assert modelbench.period_spread(times, periods[::-1], 2e-9, 7e-9) == (pytest.approx(249.0), pytest.approx(2.0))


@pytest.mark.parametrize("times, periods, start, stop", [
    (np.arange(4.0), np.ones(3), 0.0, 3.0), (np.arange(4.0), np.ones(4), 5.0, 6.0),
    (np.arange(4.0), np.ones(4), 2.0, 1.0),
    (np.arange(4.0), np.array([1.0, np.nan, 1.0, 1.0]), 0.0, 3.0), (np.arange(4.0), -np.ones(4), 0.0, 3.0),
    (None, np.ones(4), 0.0, 3.0), (np.arange(4.0), np.ones(4), None, 3.0)])
def test_garbled_period_input_fails(times, periods, start, stop):
    with pytest.raises(ValueError):
        modelbench.period_spread(times, periods, start, stop)


def test_largest_magnitude_in_both_orders():
    assert modelbench.largest_magnitude({"rise": 310.0, "fall": -320.0}) == "fall"
    assert modelbench.largest_magnitude({"rise": 320.0, "fall": -310.0}) == "rise"
    assert modelbench.largest_magnitude({"fall": -310.0, "rise": 320.0}) == "rise"


def test_smallest_in_both_orders():
    assert modelbench.smallest({12: 331.2, 16: 249.4, 18: 220.8}) == 18
    assert modelbench.smallest({12: 220.8, 16: 249.4, 18: 331.2}) == 12


@pytest.mark.parametrize("values", [{}, None, {"a": float("nan")}, {"a": None}, {"a": "3"}, [1.0]])
def test_garbled_magnitudes_fail(values):
    with pytest.raises(ValueError):
        modelbench.largest_magnitude(values)
    with pytest.raises(ValueError):
        modelbench.smallest(values)


# the realignment window's deck at ratio 20

def clock_edges(deck):
    line, = [line for line in deck.splitlines() if line.startswith("vclock ")]
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[::2], values[1::2]))
    return np.array([later[0] for earlier, later in zip(points, points[1:]) if earlier[1] > later[1]])


def test_window_deck_divides_by_twenty_at_five_gigahertz():
    deck = window.deck("* header", "* cells", 20, [0.0, 0.5], 0.7, 4e-12)
    ties = [line.split()[2] for line in deck.splitlines() if line.startswith("rr") and line[2].isdigit()]
    assert ties == ["vss", "vss", "vdd", "vss", "vdd"]
    assert deck.splitlines()[0] == "* divider release window at ratio 20"
    gaps = np.diff(clock_edges(deck))
    assert np.median(gaps) == pytest.approx(200e-12, rel=1e-9)
    assert clock_edges(deck).size > clock_edges(window.deck("* header", "* cells", 16, [0.0, 0.5], 0.7)).size


@pytest.mark.parametrize("ratio", [11, 21, 16.5])
def test_window_deck_outside_the_ratio_register_fails(ratio):
    with pytest.raises(ValueError):
        window.deck("* header", "* cells", ratio, [0.0, 0.5], 0.7, 4e-12)
