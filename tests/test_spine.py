import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spine  # noqa: E402

VDD = 0.7
HALF = VDD / 2
PERIOD = 250e-12


def clock(rises, falls, step=1e-12, ramp=16e-12):
    """A sampled clock whose ramps cross half supply exactly at the given edges."""
    corners = []
    for rise, fall in zip(rises, falls):
        corners += [(rise - ramp / 2, 0), (rise + ramp / 2, VDD), (fall - ramp / 2, VDD), (fall + ramp / 2, 0)]
    corner_time, corner_voltage = np.array(corners).T
    time = np.arange(corner_time[0], corner_time[-1], step)
    return time, np.interp(time, corner_time, corner_voltage)


def steady(duty, count=40, start=100e-12, delay=0.0, fall_delay=None):
    rises = start + PERIOD * np.arange(count) + delay
    falls = start + PERIOD * np.arange(count) + duty * PERIOD + (delay if fall_delay is None else fall_delay)
    return clock(rises, falls)


# duty over the settled periods

@pytest.mark.parametrize("value", [0.47, 0.5, 0.53])
def test_duty_reads_the_high_time_not_the_low(value):
    time, voltage = steady(value)
    assert spine.duty((time, voltage), HALF, 2e-9, 9e-9) == pytest.approx(value, abs=1e-6)
    assert spine.duty((time, VDD - voltage), HALF, 2e-9, 9e-9) == pytest.approx(1 - value, abs=1e-6)


def test_duty_leaves_out_the_periods_before_the_window():
    early, late = 0.40, 0.47
    rises = 100e-12 + PERIOD * np.arange(60)
    falls = rises + np.where(rises < 5e-9, early, late) * PERIOD
    time, voltage = clock(rises, falls)
    assert spine.duty((time, voltage), HALF, 5.1e-9, 14e-9) == pytest.approx(late, abs=1e-6)
    assert spine.duty((time, voltage), HALF, 0, 14e-9) < late - 0.02


def test_duty_needs_enough_whole_periods():
    time, voltage = steady(0.5, count=6)
    with pytest.raises(ValueError):
        spine.duty((time, voltage), HALF, 0, 2e-9)


@pytest.mark.parametrize("wave", [
    (None, None),
    (np.arange(10) * 1e-12, np.zeros(9)),
    (np.arange(10) * 1e-12, np.full(10, np.nan)),
    (np.arange(10)[::-1] * 1e-12, np.linspace(0, VDD, 10)),
])
def test_garbled_wave_fails_duty(wave):
    with pytest.raises(ValueError):
        spine.duty(wave, HALF, 0, 1e-9)


def test_stuck_wave_fails_duty():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        spine.duty((time, np.full(time.size, VDD)), HALF, 0, 10e-9)


# worst over the runs

@pytest.mark.parametrize("order", [1, -1])
def test_extremes_pick_the_lowest_and_highest_in_either_order(order):
    runs = list({"no mismatch": 0.501, "seed 1": 0.483, "seed 2": 0.517, "seed 3": 0.499}.items())[::order]
    assert spine.extremes(dict(runs)) == (0.483, 0.517)


@pytest.mark.parametrize("duties", [
    {}, None, {"seed 1": None}, {"seed 1": math.nan}, {"seed 1": 0.5, "seed 2": 1.2}, {"seed 1": 0.0},
    {"seed 1": "0.5"},
])
def test_missing_or_garbled_duty_fails(duties):
    with pytest.raises(ValueError):
        spine.extremes(duties)


# delay along the spine

def test_delays_keep_rising_and_falling_apart():
    source = steady(0.5)
    end = steady(0.5, delay=52e-12, fall_delay=49e-12)
    rising, falling = spine.delays(source, end, HALF, 2e-9, 9e-9, PERIOD)
    assert rising == pytest.approx(52e-12, abs=1e-15)
    assert falling == pytest.approx(49e-12, abs=1e-15)


def test_delay_over_half_a_period_reads_whole():
    source = steady(0.5)
    end = steady(0.5, delay=180e-12)
    assert spine.delays(source, end, HALF, 2e-9, 9e-9, PERIOD) == pytest.approx((180e-12, 180e-12), abs=1e-15)


def test_delay_without_end_edges_fails():
    source = steady(0.5)
    time = source[0]
    with pytest.raises(ValueError):
        spine.delays(source, (time, np.where(time > 1e-9, VDD, source[1])), HALF, 2e-9, 9e-9, PERIOD)


def test_drifting_delay_fails():
    source = steady(0.5)
    rises = 100e-12 + PERIOD * np.arange(40)
    drift = np.linspace(0, 60e-12, 40)
    end = clock(rises + 50e-12 + drift, rises + PERIOD / 2 + 50e-12 + drift)
    with pytest.raises(ValueError):
        spine.delays(source, end, HALF, 2e-9, 9e-9, PERIOD)


# written waves

def write(path, time, voltage):
    path.write_text("time v\n" + "".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, voltage)))


def test_waves_read_back(tmp_path):
    time, voltage = steady(0.47, count=12)
    for probe in spine.PROBES:
        write(tmp_path / f"seed1_{probe}.txt", time, voltage)
    waves = spine.read_waves(tmp_path, "seed1")
    assert set(waves) == set(spine.PROBES)
    assert spine.duty(waves["spine"], HALF, 0, 3e-9) == pytest.approx(0.47, abs=1e-5)


def test_missing_or_garbled_wave_file_fails(tmp_path):
    time, voltage = steady(0.5, count=8)
    write(tmp_path / "seed1_d2s.txt", time, voltage)
    write(tmp_path / "seed1_spine.txt", time, voltage)
    with pytest.raises(ValueError):
        spine.read_waves(tmp_path, "seed1")
    (tmp_path / "seed1_return.txt").write_text("time v\n1e-12 0.1\n2e-12 oops\n")
    with pytest.raises(ValueError):
        spine.read_waves(tmp_path, "seed1")


# ring waves into the d2s

def ring_waves(frequency=4.1e9, swing=0.46, periods=8):
    time = np.arange(0, periods / frequency, 0.5e-12)
    phase = 2 * np.pi * frequency * time
    # a third harmonic of a tenth flattens the tops and leaves the peaks at 0.9 of the fundamental's
    p1 = swing / 2 + swing / 2 * (np.sin(phase) + 0.1 * np.sin(3 * phase)) / 0.9
    n1 = swing / 2 + swing / 2 * (np.sin(phase - np.pi) + 0.1 * np.sin(3 * (phase - np.pi))) / 0.9
    return time, p1, n1


def source_value(text, name, time):
    """The sum of the series sources of one node at the given times."""
    total = np.zeros_like(time)
    for line in text.splitlines():
        fields = line.split()
        if fields[0].startswith(f"v{name}") and fields[3] == "dc":
            total += float(fields[4])
        elif fields[0].startswith(f"v{name}"):
            offset, amplitude, frequency, _, _, phase = map(float, re.search(r"sin\((.*)\)", line).group(1).split())
            total += offset + amplitude * np.sin(2 * np.pi * frequency * time + math.radians(phase))
    return total


def test_ring_shape_keeps_the_swing_and_the_half_period_between_nodes():
    shapes, frequency, swing = spine.ring_shape(*ring_waves())
    assert frequency == pytest.approx(4.1e9, rel=1e-4)
    assert swing == pytest.approx(0.46, rel=1e-4)
    assert shapes[0][0] == pytest.approx(0.23, abs=1e-3)
    quarter = len(shapes[0]) // 4
    assert shapes[0][quarter] > shapes[1][quarter] + 0.3
    assert shapes[0][3 * quarter] < shapes[1][3 * quarter] - 0.3


def test_ring_source_rebuilds_the_wave_at_the_clock_period():
    shapes, _, _ = spine.ring_shape(*ring_waves())
    text = spine.ring_source("p", "inp", shapes[0], PERIOD)
    time = np.linspace(0, PERIOD, shapes[0].size)
    assert source_value(text, "p", time) == pytest.approx(shapes[0], abs=2e-3)
    assert text.splitlines()[-1] == "rp pharmonic9 inp {40*res_scale}"


def test_ring_with_too_few_edges_fails():
    time, p1, n1 = ring_waves(periods=2)
    with pytest.raises(ValueError):
        spine.ring_shape(time, p1, n1)
    with pytest.raises(ValueError):
        spine.ring_source("p", "inp", np.linspace(0, 0.4, 9), PERIOD)
