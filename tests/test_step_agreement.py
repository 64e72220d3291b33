import pytest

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
