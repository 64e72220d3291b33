import pytest

from menhir import dcosweep
from menhir.dcosweep import step_agreement


def test_uniform_error_cancels_in_the_shape():
    coarse = [1.000e9, 1.010e9, 1.020e9]
    fine = [value * 1.005 for value in coarse]
    found = step_agreement(coarse, fine)
    assert found["frequency"] == pytest.approx(1 - 1 / 1.005, rel=1e-9)
    assert found["fine_range"] == pytest.approx(1 - 1 / 1.005, rel=1e-9)
    assert found["shape"] == pytest.approx(0.0, abs=1e-12)


def test_shape_doubles_when_the_upper_half_doubles():
    found = step_agreement([1.00e9, 1.01e9, 1.03e9], [1.00e9, 1.01e9, 1.02e9])
    assert found["shape"] == pytest.approx(1.0)
    assert found["fine_range"] == pytest.approx(0.5)
    assert found["frequency"] == pytest.approx(0.01 / 1.02)


def test_either_order_reports_the_worst_code():
    low_off = step_agreement([0.99e9, 1.01e9, 1.02e9], [1.00e9, 1.01e9, 1.02e9])
    high_off = step_agreement([1.00e9, 1.01e9, 1.03e9], [1.00e9, 1.01e9, 1.02e9])
    assert low_off["frequency"] == pytest.approx(0.01)
    assert high_off["frequency"] == pytest.approx(0.01 / 1.02)


@pytest.mark.parametrize("coarse, fine", [
    ([1e9, 1.01e9], [1e9, 1.01e9, 1.02e9]),
    ([1e9, 1.01e9, 1.02e9], None),
    ([1e9, 0.0, 1.02e9], [1e9, 1.01e9, 1.02e9]),
    ([1e9, 1.02e9, 1.01e9], [1e9, 1.01e9, 1.02e9]),
    ([1e9, float("nan"), 1.02e9], [1e9, 1.01e9, 1.02e9]),
])
def test_garbled_input_fails(coarse, fine):
    with pytest.raises((ValueError, TypeError)):
        step_agreement(coarse, fine)



def test_staircases_take_trap_while_its_noise_is_within_the_limit():
    assert dcosweep.staircase_choice(5e-12, 16.5e-15) == ("trap", 5e-12)
    assert dcosweep.staircase_choice(5e-12, dcosweep.NOISE_LIMIT) == ("trap", 5e-12)


def test_noisy_trap_gives_the_reference_at_half_the_step():
    assert dcosweep.staircase_choice(5e-12, 25.3e-15) == ("gear", 2.5e-12)
    assert dcosweep.staircase_choice(4e-12, 90e-15) == ("gear", 2e-12)


@pytest.mark.parametrize("noise", [float("nan"), float("inf"), -1e-15, "20e-15", None, True])
def test_garbled_noise_fails(noise):
    with pytest.raises(ValueError):
        dcosweep.staircase_choice(5e-12, noise)
