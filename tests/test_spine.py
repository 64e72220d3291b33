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


# power

DCO_DECK = """* dco
Vsupply vdd 0 PWL(0 0 1e-10 {vdd})
Vground vss 0 0
Xdco d0 out vdd vss dco
Xload out spine vdd vss spine_segment
.save v(out) v(xdco.p1)
.control
tran 5e-12 2e-08 0 5e-12
write out.raw v(out) v(xdco.p1)
.endc
"""


def test_metered_deck_moves_the_load_off_the_dco_supply_and_writes_its_current():
    lines = spine.metered(DCO_DECK).splitlines()
    assert "Vload vload 0 PWL(0 0 1e-10 {vdd})" in lines
    assert "Xload out spine vload vss spine_segment" in lines
    assert "Xdco d0 out vdd vss dco" in lines
    assert lines[lines.index(".control") - 1].endswith(" i(vsupply)")
    assert [line for line in lines if line.startswith("write")][0].endswith(" i(vsupply)")


@pytest.mark.parametrize("missing", ["Vsupply vdd 0 PWL(0 0 1e-10 {vdd})\n", "Xload out spine vdd vss spine_segment\n",
                                     ".save v(out) v(xdco.p1)\n"])
def test_deck_without_a_line_to_meter_fails(missing):
    with pytest.raises(ValueError):
        spine.metered(DCO_DECK.replace(missing, ""))


def test_ring_power_averages_whole_periods():
    frequency = 5e9
    time = np.arange(0, 3e-9, 0.25e-12)
    p1 = 0.25 + 0.2 * np.sin(2 * np.pi * frequency * time)
    # 2 mA drawn on average, with a ripple at the ring's frequency that whole periods cancel
    current = -(2e-3 + 1.5e-3 * np.sin(2 * np.pi * frequency * time + 0.3))
    assert spine.ring_power(time, p1, current, 0.7) == pytest.approx(1.4e-3, rel=1e-4)
    assert spine.ring_power(time, p1, -current, 0.7) == pytest.approx(-1.4e-3, rel=1e-4)


def test_ring_power_without_periods_fails():
    time = np.arange(0, 0.3e-9, 1e-12)
    with pytest.raises(ValueError):
        spine.ring_power(time, 0.25 + 0.2 * np.sin(2 * np.pi * 5e9 * time), np.full(time.size, -1e-3), 0.7)


def test_supply_powers_read_each_part(tmp_path):
    time = np.arange(0, 4e-9, 1e-12)
    write(tmp_path / "nominal_5g_spine_current.txt", time, np.full(time.size, -0.2e-3))
    write(tmp_path / "nominal_5g_return_current.txt", time, np.full(time.size, -0.1e-3))
    found = spine.supply_powers(tmp_path, "nominal_5g", 0.7, 1e-9, 3e-9)
    assert found["spine"] == pytest.approx(0.14e-3, rel=1e-6)
    assert found["return"] == pytest.approx(0.07e-3, rel=1e-6)
    (tmp_path / "nominal_5g_return_current.txt").unlink()
    with pytest.raises(ValueError):
        spine.supply_powers(tmp_path, "nominal_5g", 0.7, 1e-9, 3e-9)


# deck

def shapes():
    found, _, _ = spine.ring_shape(*ring_waves())
    return found


def test_deck_puts_the_spine_and_return_line_on_their_own_supplies():
    text = spine.deck("tt", {"vdd": 0.7}, shapes(), None, 12e-9, "nominal_5g", 2e-12, 5e9)
    lines = text.splitlines()
    assert "xspine d2sout spineend spinesupply vss spine" in lines
    assert "xreturn spineend returned returnsupply vss spine" in lines
    assert "xdivider returned vdd vss divider_input" in lines
    assert "wrdata nominal_5g_spine_current.txt i(vspine)" in lines
    assert " 5.000000e+09 " in [line for line in lines if line.startswith("vp1 ")][0]


def test_deck_draws_the_divider_input_and_toggle_per_instance():
    text = spine.deck("tt", {"vdd": 0.7}, shapes(), 4, 12e-9, "seed4", 2e-12)
    divider = [line for line in text.splitlines() if line.startswith("xdivider ")][0]
    assert "dvtmc=" in divider and "dvtcn=" in divider
    toggles = [line.split("delvtrand=")[1] for line in text.splitlines() if line.startswith("ntoggle")]
    assert len(toggles) == 2 and toggles[0] != toggles[1]
    assert " 4.000000e+09 " in [line for line in text.splitlines() if line.startswith("vp1 ")][0]
