import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import startup  # noqa: E402

from menhir import dcosweep  # noqa: E402


def test_every_case_started_gives_the_slowest():
    assert startup.tally([("a", 1e-9), ("b", 7e-9), ("c", 3e-9)]) == (0, pytest.approx(7e-9))
    assert startup.tally([("c", 3e-9), ("b", 7e-9), ("a", 1e-9)]) == (0, pytest.approx(7e-9))
    assert startup.tally([("a", 0.0)]) == (0, 0.0)


def test_a_case_that_did_not_start_counts_and_leaves_no_slowest():
    assert startup.tally([("a", 1e-9), ("b", None), ("c", 3e-9)]) == (1, None)
    assert startup.tally([("b", None), ("a", 9e-9), ("c", None)]) == (2, None)
    assert startup.tally([("a", None)]) == (1, None)


@pytest.mark.parametrize("starts", [[], None, [("a",)], [("a", 1e-9, 2e-9)], [(None, 1e-9)], [("a", "1e-9")],
                                    [("a", float("nan"))], [("a", float("inf"))], [("a", -1e-9)], [("a", True)],
                                    ["a"], [("a", 1e-9), ("b", "late")]])
def test_garbled_or_missing_start_fails(starts):
    with pytest.raises((ValueError, TypeError)):
        startup.tally(starts)


TOPS = {(0, 0): 0.41, (6, 32): 0.42, (31, 63): 0.45}


def test_cases_cover_both_states_at_three_codes_seeds_and_power_ups():
    held = startup.held_cases(TOPS)
    powered = startup.power_cases()
    assert len(held) + len(powered) == 13
    releases = [case for case in held if case["name"].startswith("release")]
    assert sorted((case["code"], case["name"].split()[1]) for case in releases) == sorted(
        (code, pattern) for code in [(0, 0), (31, 63), (6, 32)] for pattern in ("odd", "even"))
    for case in releases:
        pattern = case["name"].split()[1]
        assert case["held"] == dcosweep.common_mode(pattern, TOPS[case["code"]]) and case["seed"] is None
        assert not case["powered"]
    seeded = [case for case in held if case["seed"] is not None]
    assert sorted(case["seed"] for case in seeded) == [1, 2, 3]
    assert sorted(case["code"] for case in seeded) == [(0, 0), (6, 32), (31, 63)]
    for case in seeded:
        assert case["held"] == dcosweep.random_state(case["seed"], TOPS[case["code"]]) and not case["powered"]
    assert all(not case["powered"] for case in held)
    ups = [case for case in powered if not case.get("slow")]
    assert sorted(case["code"] for case in ups) == [(0, 0), (6, 32), (31, 63)]
    assert all(case["powered"] and case["held"] is None and case["seed"] is None for case in powered)
    slow = [case for case in powered if case.get("slow")]
    assert [(case["code"], case["powered"]) for case in slow] == [((6, 32), True)]
    assert len({case["name"] for case in held + powered}) == 13
    assert len({case["folder"] for case in held}) == 9


def test_held_levels_take_each_code_its_own_swing_top():
    assert startup.held_levels(TOPS, 0.7) == TOPS


def test_a_code_without_a_start_takes_the_mean_of_the_others():
    measured = {(0, 0): 0.40, (6, 32): None, (31, 63): 0.44}
    assert startup.held_levels(measured, 0.7) == {(0, 0): 0.40, (6, 32): pytest.approx(0.42), (31, 63): 0.44}
    measured = {(0, 0): 0.44, (6, 32): 0.40, (31, 63): None}
    assert startup.held_levels(measured, 0.7)[(31, 63)] == pytest.approx(0.42)


def test_no_start_at_all_holds_at_the_fallback_share_of_the_supply():
    levels = startup.held_levels({code: None for code in startup.CODES}, 0.7)
    assert levels == {code: pytest.approx(0.42) for code in startup.CODES}
    assert startup.held_levels({}, 0.665) == {code: pytest.approx(0.399) for code in startup.CODES}


def test_runs_hold_their_periods_at_the_slowest_ring():
    # the held runs leave room to leave the state, the power-ups the bias's fast start
    assert startup.HELD_STOP - startup.HELD_PERIODS / startup.SLOWEST_HZ >= 10e-9
    assert startup.POWER_UP_STOP - dcosweep.STARTUP_PERIODS / startup.SLOWEST_HZ >= 16e-9
    assert startup.SLOWEST_HZ < 2.1e9
