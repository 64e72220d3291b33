import numpy as np
import pytest

from menhir import ringnoise

PERIOD = 250e-12


def square(time, delay):
    """A 0.7 V square wave of PERIOD, its edges delay later than those of the undelayed wave."""
    phase = ((time - delay) / PERIOD) % 1.0
    return np.where(phase < 0.5, 0.7, 0.0)


TIME = np.arange(0, 5e-9, 0.25e-12)


@pytest.mark.parametrize("shift", [3e-12, -3e-12])
def test_output_shift_reads_the_delay_with_its_sign(shift):
    found = ringnoise.output_shift(TIME, square(TIME, 0.0), square(TIME, shift), 0.35)
    assert found == pytest.approx(shift, abs=0.3e-12)


def test_output_shift_ignores_an_edge_carried_past_the_end():
    # the record ends 1 ps after an edge of the run without kicks, which the kicked run moves 3 ps later
    time = np.arange(0, 5e-9 + 1e-12, 0.25e-12)
    base, kicked = square(time, 0.0), square(time, 3e-12)
    assert ringnoise.output_shift(time, base, kicked, 0.35) == pytest.approx(3e-12, abs=0.3e-12)
    assert ringnoise.output_shift(time, kicked, base, 0.35) == pytest.approx(-3e-12, abs=0.3e-12)


def test_output_shift_past_a_quarter_interval_fails():
    with pytest.raises(ringnoise.NoiseError):
        ringnoise.output_shift(TIME, square(TIME, 0.0), square(TIME, 40e-12), 0.35)


def test_output_shift_with_too_few_edges_fails():
    time = TIME[:2000]
    with pytest.raises(ringnoise.NoiseError):
        ringnoise.output_shift(time, square(time, 0.0), square(time, 1e-12), 0.35)
    with pytest.raises(ValueError):
        ringnoise.output_shift(TIME, square(TIME, 0.0), np.zeros_like(TIME), 0.35)
