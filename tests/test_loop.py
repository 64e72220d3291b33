import argparse
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402

from menhir import logicport, loopmeasure  # noqa: E402

PRESET = {"band": 18, "fine": 17, "lsb_hz": 3.74e6, "step": 4e-12, "ratio": 16, "target_hz": 4e9}


def test_deck_stops_both_parts_of_the_run_at_the_point_limit():
    edges = loop.reference_edges(40)
    stop = edges[-1] + 2e-9
    text = loop.deck(PRESET, edges, 0.7, 4e-12, stop)
    limit = loop.spice.points_for(stop, 4e-12)
    assert text.count(f"stop after {limit}\n") == 2
    assert text.index(f"stop after {limit}") < text.index("tran 4e-12")
    assert "if tracking > 0.35" in text


# band ends of a ring whose period falls linearly with band and fine code: 4.0 GHz near the middle of band 19

def ends_of(band, base=400e-12, band_step=7.6e-12, fine_step=0.2e-12):
    return 1 / (base - band_step * band), 1 / (base - band_step * band - fine_step * loop.FINE_TOP)


TABLE = {band: ends_of(band) for band in range(loop.BANDS)}


class Probes:
    def __init__(self, table=TABLE):
        self.table, self.rounds = table, []

    def __call__(self, bands):
        self.rounds.append(list(bands))
        return {band: self.table[band] for band in bands}


def test_synthetic_table_holds_4ghz_in_band_19_with_overlap():
    assert TABLE[19][0] < 4e9 < TABLE[19][1]
    assert TABLE[18][1] < 4e9 < TABLE[20][0]
    assert TABLE[20][0] < TABLE[19][1]


def test_target_inside_the_estimated_band_takes_one_round():
    probes = Probes()
    band, ends = loop.place_window(probes, 4e9, 19)
    assert band == 19
    assert probes.rounds == [[18, 19, 20]]
    assert sorted(ends) == [18, 19, 20]


@pytest.mark.parametrize("estimate", [12, 15, 23, 27])
def test_probes_step_to_the_target_from_a_distant_estimate(estimate):
    probes = Probes()
    band, ends = loop.place_window(probes, 4e9, estimate)
    assert band == 19
    assert set(loop.window_of(19)) <= set(ends)
    assert len(probes.rounds) <= 3
    assert len(ends) <= 9


def test_probes_follow_the_measured_band_step_not_the_nominal_one():
    # a ring twice as slow per band as the estimate assumes still lands on its holder
    table = {band: ends_of(band, base=420e-12, band_step=12e-12) for band in range(loop.BANDS)}
    holder = next(band for band, (low, high) in table.items() if low <= 4e9 <= high
                  and abs(loop.measure.code_fraction(low, high, 4e9) - 0.5) < 0.5)
    probes = Probes(table)
    band, ends = loop.place_window(probes, 4e9, 28)
    assert band == loop.holder(table, 4e9)
    assert abs(band - holder) <= 1
    assert len(probes.rounds) <= 3


@pytest.mark.parametrize("band", [0, 31])
def test_target_at_a_band_end_of_the_range_probes_the_three_end_bands(band):
    low, high = TABLE[band]
    target = low if band == 0 else high
    probes = Probes()
    found, ends = loop.place_window(probes, target, band)
    assert found == band
    assert sorted(ends) == ([0, 1, 2] if band == 0 else [29, 30, 31])
    assert loop.window_of(band) == sorted(ends)


def test_target_at_the_edge_of_a_fine_range_is_held():
    low, high = TABLE[19]
    assert loop.holder({19: (low, high)}, low) == 19
    assert loop.holder({19: (low, high)}, high) == 19
    assert loop.holder({19: (low, high)}, low * (1 - 1e-9)) is None
    assert loop.holder({19: (low, high)}, high * (1 + 1e-9)) is None


@pytest.mark.parametrize("target", [TABLE[31][1] * 1.02, TABLE[0][0] * 0.98])
def test_target_outside_every_band_fails_with_the_probed_ends(target):
    probes = Probes()
    with pytest.raises(loop.BenchError, match="no probed band holds") as raised:
        loop.place_window(probes, target, 19)
    message = str(raised.value)
    for band in sorted({band for bands in probes.rounds for band in bands}):
        assert f"{band}: {TABLE[band][0] / 1e9:.4f} to {TABLE[band][1] / 1e9:.4f}" in message


def test_target_in_a_gap_between_bands_fails():
    table = {band: (1 / (400e-12 - 7.6e-12 * band), 1 / (400e-12 - 7.6e-12 * band - 2e-12))
             for band in range(loop.BANDS)}
    target = (table[19][1] + table[20][0]) / 2
    assert table[19][1] < target < table[20][0]
    with pytest.raises(loop.BenchError, match="no probed band holds"):
        loop.place_window(Probes(table), target, 19)


def test_probes_that_never_bracket_fail_after_their_rounds():
    with pytest.raises(loop.BenchError, match="not bracketed after 1 rounds"):
        loop.place_window(Probes(), 4e9, 10, rounds=1)


@pytest.mark.parametrize("fraction, expected", [(0.3, 18), (0.7, 19)])
def test_two_holders_give_the_one_nearer_its_middle_in_either_order(fraction, expected):
    # bands 18 and 19 overlap over (19 low, 18 high); the target sits at a share of that overlap
    ends = {18: (3.80e9, 4.02e9), 19: (3.90e9, 4.14e9)}
    target = 3.90e9 + fraction * 0.12e9
    assert loop.holder(ends, target) == expected
    reversed_ends = dict(reversed(list(ends.items())))
    assert loop.holder(reversed_ends, target) == expected


def test_the_chosen_holder_needs_its_upper_neighbour_probed():
    # 4.0 GHz near the top of band 18 and the middle of band 19: from an estimate of 17, band 19 is chosen
    # once probed and its neighbour 20 is probed too
    probes = Probes()
    band, ends = loop.place_window(probes, 4e9, 17)
    assert band == 19
    assert 20 in ends
    assert probes.rounds[0] == [16, 17, 18]


@pytest.mark.parametrize("ends", [
    {},
    {18: (4.0e9, 3.9e9)},
    {18: (float("nan"), 4.1e9)},
    {18: (3.9e9,)},
    {18: "3.9e9 4.1e9"},
    {32: (3.9e9, 4.1e9)},
    {-1: (3.9e9, 4.1e9)},
    {18.0: (3.9e9, 4.1e9)},
    {18: (0.0, 4.1e9)},
])
def test_garbled_band_ends_fail(ends):
    with pytest.raises(loop.BenchError):
        loop.next_probes(ends, 4e9)


def test_probes_that_return_other_bands_fail():
    with pytest.raises(loop.BenchError, match="returned bands"):
        loop.place_window(lambda bands: {band + 1: TABLE[band + 1] for band in bands}, 4e9, 19)


def test_band_ends_falling_with_the_band_fail():
    ends = {18: TABLE[20], 19: TABLE[19], 20: TABLE[18]}
    with pytest.raises(loop.BenchError, match="do not rise with the band"):
        loop.next_probes(ends, 3.5e9)


def test_window_stays_inside_the_range():
    assert loop.window_of(0) == [0, 1, 2]
    assert loop.window_of(1) == [0, 1, 2]
    assert loop.window_of(19) == [18, 19, 20]
    assert loop.window_of(30) == [29, 30, 31]
    assert loop.window_of(31) == [29, 30, 31]


def test_estimated_band_follows_corner_and_target():
    assert loop.estimated_band("tt", 4.0e9) == 20
    assert loop.estimated_band("ff_cold", 4.0e9) == 21
    # 21 + (1/4.0 - 1/4.5 ns) / 7.6 ps = 24.66
    assert loop.estimated_band("ss_hot", 4.5e9) == 25
    # 20 - (1/3.0 - 1/4.0 ns) / 7.6 ps = 9.04
    assert loop.estimated_band("tt", 3.0e9) == 9
    assert loop.estimated_band("some_point", 4.0e9) == 20
    assert loop.estimated_band("tt", 50e9) == 31
    assert loop.estimated_band("tt", 1e9) == 0


# ratio

@pytest.mark.parametrize("text, value", [("12", 12), ("16", 16), ("18", 18), ("19", 19), ("20", 20), (" 13", 13)])
def test_ratio_from_12_to_20(text, value):
    assert loop.ratio_argument(text) == value


@pytest.mark.parametrize("text", ["11", "21", "0", "-16", "16.0", "16.5", "x", "twenty", "", "1e1", "+16"])
def test_ratio_outside_12_to_20_fails(text):
    with pytest.raises(argparse.ArgumentTypeError):
        loop.ratio_argument(text)


@pytest.mark.parametrize("ratio", [12, 16, 18])
def test_start_writes_the_ratio_register(ratio):
    preset = {**PRESET, "ratio": ratio, "target_hz": ratio * 250e6}
    writes = loop.start_writes(preset)
    assert len(writes) == loop.WRITES
    assert (logicport.RATIO, ratio) in [write[1:] for write in writes]
    assert writes[-1][1] == logicport.CONTROL and writes[-1][2] & logicport.RESTART
    span = dict(write[1:] for write in writes)[logicport.SPAN]
    assert span == round(3.74e6 * 32 * (ratio // 4) / ratio * 1024 / 250e6)


def test_deck_writes_the_ratio_and_keeps_the_release_cycle():
    edges = loop.reference_edges(30)
    preset = {**PRESET, "ratio": 12, "target_hz": 3e9}
    text = loop.deck(preset, edges, 0.7, 4e-12, edges[-1] + 2e-9)
    assert text.count("vreg_reg_write ") == 1
    # the writes land while the bias's start is high, so the release follows its fall
    assert loop.RELEASE_CYCLE == loop.START_FALL_CYCLE + logicport.START_TO_RELEASE == 25
    assert loop.FIRST_WRITE_CYCLE + loop.WRITES - 1 + loop.RESTART_TO_RELEASE < loop.RELEASE_CYCLE


# settled tracking mean

def tracking_sequence(level, start_error, tau, cycles, dither=1.0):
    index = np.arange(cycles)
    return level + start_error * np.exp(-index / tau) + dither * np.where(index % 2, 1.0, -1.0)


@pytest.mark.parametrize("level, start_error", [(-1.5, 8.0), (2.0, -8.0)])
def test_settled_mean_of_a_decaying_sequence(level, start_error):
    values = tracking_sequence(level, start_error, 20, 480)
    mean, start, drift = loopmeasure.settled_mean(values, 32, 0.25, 1.0)
    assert mean == pytest.approx(level, abs=0.05)
    assert start % 32 == 0 and 32 <= start <= 128
    assert abs(drift) < 1e-3
    assert loop.window_means(values)[-1] == pytest.approx(level, abs=0.05)


def test_settled_mean_counts_windows_back_from_the_end():
    values = np.concatenate([np.full(10, 50.0), np.full(96, 3.0)])
    mean, start, drift = loopmeasure.settled_mean(values, 32, 0.25, 1.0)
    assert (mean, start, drift) == (pytest.approx(3.0), 10, pytest.approx(0.0, abs=1e-12))


def test_a_drifting_sequence_never_settles():
    values = 0.05 * np.arange(480) + np.where(np.arange(480) % 2, 1.0, -1.0)
    with pytest.raises(ValueError, match="never settle"):
        loopmeasure.settled_mean(values, 32, 0.25, 1.0)


def test_a_late_step_moves_the_settled_start():
    values = np.concatenate([np.zeros(256), np.full(128, 4.0)])
    mean, start, _ = loopmeasure.settled_mean(values, 32, 0.25, 1.0)
    assert (mean, start) == (pytest.approx(4.0), 256)
    values = np.concatenate([np.full(128, 4.0), np.zeros(256)])
    mean, start, _ = loopmeasure.settled_mean(values, 32, 0.25, 1.0)
    assert (mean, start) == (pytest.approx(0.0), 128)


def window_sequence(means, window=64, dither=1.5):
    """Samples whose whole windows have the given means, with an alternating dither inside each window."""
    index = np.arange(window)
    return np.concatenate([mean + dither * np.where(index % 2, 1.0, -1.0) for mean in means])


def test_a_bounded_slow_limit_cycle_settles():
    # the model's tracking windows at ratio 14 at tt, which a bound on the means' spread alone failed
    means = [-2.02, -1.42, -2.12, -1.57, -2.12, -1.62]
    mean, start, drift = loopmeasure.settled_mean(window_sequence(means), 64, 0.25, 1.0)
    assert (mean, start) == (pytest.approx(np.mean(means)), 0)
    assert abs(drift) < 0.25 / 384
    # the same windows in reverse order settle alike
    mean, start, _ = loopmeasure.settled_mean(window_sequence(means[::-1]), 64, 0.25, 1.0)
    assert (mean, start) == (pytest.approx(np.mean(means)), 0)


@pytest.mark.parametrize("slope", [0.01, -0.01])
def test_a_slow_drift_under_a_limit_cycle_never_settles(slope):
    # 0.64 ps a window in either direction, with the same slow cycle on top
    means = np.array([-2.02, -1.42, -2.12, -1.57, -2.12, -1.62]) + slope * 64 * np.arange(6)
    with pytest.raises(ValueError, match="never settle"):
        loopmeasure.settled_mean(window_sequence(means), 64, 0.25, 1.0)


def test_a_cycle_wider_than_the_scatter_never_settles():
    with pytest.raises(ValueError, match="never settle"):
        loopmeasure.settled_mean(window_sequence([-3.0, 0.0] * 3), 64, 0.25, 1.0)


@pytest.mark.parametrize("values, window, tolerance, scatter", [
    (np.zeros(95), 32, 0.25, 1.0),
    (np.r_[np.zeros(200), np.nan], 32, 0.25, 1.0),
    (None, 32, 0.25, 1.0),
    (np.zeros((10, 10)), 2, 0.25, 1.0),
    (np.zeros(200), 1, 0.25, 1.0),
    (np.zeros(200), 32.0, 0.25, 1.0),
    (np.zeros(200), True, 0.25, 1.0),
    (np.zeros(200), 32, 0.0, 1.0),
    (np.zeros(200), 32, float("nan"), 1.0),
    (np.zeros(200), 32, None, 1.0),
    (np.zeros(200), 32, 0.25, 0.0),
    (np.zeros(200), 32, 0.25, None),
])
def test_garbled_settled_input_fails(values, window, tolerance, scatter):
    with pytest.raises(ValueError):
        loopmeasure.settled_mean(values, window, tolerance, scatter)


# supply step deck

def supply_deck():
    edges = loop.reference_edges(60)
    return loop.deck(PRESET, edges, 0.7, 4e-12, edges[-1] + 2e-9, supply=loop.supply_settings(loop.reference_edges(400)))


def test_supply_deck_steps_the_loop_supply_once_tracking_has_started():
    text = supply_deck()
    assert "vdd vdd 0 pwl(0 0 1e-10 {vdd})" in text
    assert "vbench vbench 0 pwl(0 0 1e-10 {vdd})" in text
    assert "let at = (cycle + 96.25) * 4e-09 + 3e-11" in text
    assert "let ends = at + 1e-09" in text
    alter = "alter @vdd[pwl] = [ 0 0 1e-10 0.7 $&at 0.7 $&ends 0.71 ]"
    assert text.index("stop when v(track) > 0.35") < text.index("tran 4e-12") < text.index(alter)
    assert text.index(alter) < text.index("stop when v(track) < 0.35")
    assert "let cap = at + 8e-07" in text and "let hold = now + 6.4e-08" in text
    assert text.count("stop after ") == 4
    assert text.split("write loop.raw")[1].splitlines()[0].endswith("i(vdd) v(vdd)")
    assert "save v(out) " in text


def test_supply_settings_bound_the_lock_as_the_lock_run_does():
    edges = loop.reference_edges(400)
    settings = loop.supply_settings(edges)
    assert settings["lock_by"] == pytest.approx(edges[loop.CYCLES - loop.HOLD_CYCLES] + 2e-9)
    assert settings["volts"] == 0.01 and settings["shift"] == pytest.approx(20e-12)


def test_lock_deck_has_no_supply_step():
    edges = loop.reference_edges(40)
    text = loop.deck(PRESET, edges, 0.7, 4e-12, edges[-1] + 2e-9)
    assert "vdd vdd 0 pwl(0 0 1e-10 {vdd})" in text
    assert "alter" not in text and "\nsave " not in text


# gear sequence

def test_gear_sequence_from_the_step():
    closed = np.array([0, 1, 1, 1, 1, 1, 1, 1, 0, 1, 1])
    tracking = np.array([0, 0, 1, 1, 0, 0, 0, 1, 0, 0, 1])
    assert loop.gear_sequence(closed, tracking, 2) == [("tracking", 2, 2), ("wide", 4, 3), ("tracking", 7, 1),
                                                       ("open", 8, 1), ("wide", 9, 1), ("tracking", 10, 1)]
    assert loop.gear_sequence(closed.astype(bool), tracking.astype(bool), 10) == [("tracking", 10, 1)]
    assert loop.describe_gears(loop.gear_sequence(closed, tracking, 2)[:2], 3) == "tracking from -1 for 2, wide from +1 for 3"


@pytest.mark.parametrize("closed, tracking, since", [
    (np.ones(5, int), np.ones(4, int), 0),
    (np.ones(5, int), np.full(5, 2), 0),
    (np.ones(5), np.ones(5, int), 0),
    (np.ones((5, 1), int), np.ones((5, 1), int), 0),
    (np.ones(0, int), np.ones(0, int), 0),
    (None, np.ones(5, int), 0),
    (np.ones(5, int), np.ones(5, int), 5),
    (np.ones(5, int), np.ones(5, int), -1),
    (np.ones(5, int), np.ones(5, int), True),
    (np.ones(5, int), np.ones(5, int), 2.0),
])
def test_garbled_gear_levels_fail(closed, tracking, since):
    with pytest.raises(ValueError):
        loop.gear_sequence(closed, tracking, since)


# the transistor run's figures through the step, on waveforms drawn cycle by cycle: the spine end moves by the
# given lateness, with sixteen out edges a cycle 250 ps apart, so the period across a cycle boundary is 250 ps plus
# the change of lateness. Out pulses last 100 ps, so the lateness may fall by up to 150 ps a cycle

WINDOW = 8
OUT_PERIOD = 250e-12
VDD = 0.7


def square(rises, high, end):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - 0.5e-12, 0.0), (rise + 0.5e-12, VDD), (rise + high - 0.5e-12, VDD),
                   (rise + high + 0.5e-12, 0.0)]
    points.append((end, 0.0))
    return np.array(points).T


def stepped(levels, edges, end):
    points = [(0.0, VDD * levels[0])]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            change = edges[cycle] + 100e-12
            points += [(change - 1e-12, VDD * levels[cycle - 1]), (change, VDD * levels[cycle])]
    points.append((end, VDD * levels[-1]))
    return np.array(points).T


def supply_waves(late_ps, event, tracking=None, locked=None, missing=None, begins=None, count=16):
    cycles = len(late_ps)
    edges = loop.reference_edges(cycles - 1)
    end = edges[-1] + 3e-9
    starts = [edges[cycle] + late_ps[cycle] * 1e-12 for cycle in range(cycles)]
    out = square([start + index * OUT_PERIOD for start in starts for index in range(count)], 100e-12, end)
    feedback = square([start + 20e-12 for cycle, start in enumerate(starts) if cycle != missing], 2e-9, end)
    reference = square(edges, 2e-9, end)
    tracking = [int(cycle >= 2) for cycle in range(cycles)] if tracking is None else tracking
    locked = [int(cycle >= 1) for cycle in range(cycles)] if locked is None else locked
    signals = {"v(out)": out, "v(fb)": feedback, "v(ref)": reference, "v(closed)": stepped([1] * cycles, edges, end),
               "v(track)": stepped(tracking, edges, end), "v(locked)": stepped(locked, edges, end)}
    time = np.unique(np.concatenate([signal[0] for signal in signals.values()]))
    waves = {"time": time, **{name: np.interp(time, *signal) for name, signal in signals.items()}}
    begins = edges[event] + 10e-12 if begins is None else begins
    time = np.unique(np.r_[time, begins, begins + 1e-9])
    waves = {name: np.interp(time, waves["time"], values) for name, values in waves.items()}
    waves["v(vdd)"] = np.interp(time, [0, 1e-10, begins, begins + 1e-9], [0, VDD, VDD, VDD + 0.01])
    return waves, edges


def lateness(event, bump, settled=0.0, cycles=30):
    values = np.full(cycles, settled)
    values[event:event + len(bump)] += bump
    return values


@pytest.fixture
def short_window(monkeypatch):
    monkeypatch.setattr(loop, "SUPPLY_WINDOW", WINDOW)


def test_supply_event_reads_an_early_spine_end(short_window):
    event = 12
    late = lateness(event, [0, -40, -100, -60, -20], settled=5.0)
    found = loop.supply_event(*supply_waves(late, event), VDD)
    assert found["event_cycle"] == event and found["tracking_cycle"] == 2 and found["held_to_event"]
    assert found["settled_ps"] == pytest.approx(5.0, abs=0.01)
    assert found["excursion_ps"] == pytest.approx(-100.0, abs=0.01)
    assert found["peak_cycle"] == event + 2
    assert found["slips"] == 0 and found["openings"] == 0 and found["lock_held"]
    assert found["shortest_ps"] == pytest.approx(190.0, abs=0.01)
    assert found["longest_ps"] == pytest.approx(290.0, abs=0.01)
    assert found["supply"] == (pytest.approx(0.70), pytest.approx(0.71))
    assert found["gears"] == [("tracking", event, 30 - event)] and found["left"] is None and found["back"] is None


@pytest.mark.parametrize("bump, largest", [([0, 30, -100], -100.0), ([0, -100, 30], -100.0),
                                           ([0, 100, -30], 100.0), ([0, -30, 100], 100.0)])
def test_supply_event_keeps_the_largest_departure_and_its_sign(short_window, bump, largest):
    event = 12
    found = loop.supply_event(*supply_waves(lateness(event, bump), event), VDD)
    assert found["excursion_ps"] == pytest.approx(largest, abs=0.01)


def test_supply_event_follows_the_gears_and_the_lock_flag(short_window):
    event = 12
    tracking = [int(cycle >= 2 and not event + 3 <= cycle < event + 8) for cycle in range(30)]
    locked = [int(1 <= cycle < event + 5) for cycle in range(30)]
    found = loop.supply_event(*supply_waves(lateness(event, [0, -50]), event, tracking, locked), VDD)
    assert found["gears"] == [("tracking", event, 3), ("wide", event + 3, 5), ("tracking", event + 8, 30 - event - 8)]
    assert (found["left"], found["back"]) == (event + 3, event + 8)
    assert not found["lock_held"]


def test_supply_event_counts_a_slip_past_half_a_reference_period(short_window):
    event = 12
    late = lateness(event, [0, -900, -1800, -2600, -3300, -3800, -4000, -4000, -4000])
    late[event + 9:] = -4000
    found = loop.supply_event(*supply_waves(late, event, count=4), VDD)
    assert found["excursion_ps"] == pytest.approx(-4000.0, abs=0.01)
    assert found["slips"] == 1


def test_supply_event_without_a_step_fails(short_window):
    waves, edges = supply_waves(lateness(12, [0, -50]), 12)
    waves["v(vdd)"] = np.minimum(waves["v(vdd)"], VDD)
    with pytest.raises(loop.BenchError, match="never stepped"):
        loop.supply_event(waves, edges, VDD)


def test_supply_event_without_the_tracking_gear_fails(short_window):
    with pytest.raises(loop.BenchError, match="never started"):
        loop.supply_event(*supply_waves(lateness(12, [0, -50]), 12, tracking=[0] * 30), VDD)


def test_supply_event_with_a_step_too_early_for_its_window_fails(short_window):
    with pytest.raises(loop.BenchError, match="no settled window"):
        loop.supply_event(*supply_waves(lateness(6, [0, -50]), 6), VDD)


def test_supply_event_with_a_missing_feedback_edge_fails(short_window):
    with pytest.raises(loop.BenchError, match="one a cycle"):
        loop.supply_event(*supply_waves(lateness(12, [0, -50]), 12, missing=14), VDD)


def test_supply_event_with_a_missing_signal_fails(short_window):
    waves, edges = supply_waves(lateness(12, [0, -50]), 12)
    del waves["v(vdd)"]
    with pytest.raises(KeyError):
        loop.supply_event(waves, edges, VDD)


def test_supply_report_sets_the_transistors_beside_the_model(short_window, tmp_path, capsys):
    event = 12
    tracking = [int(cycle >= 2 and not event + 3 <= cycle < event + 8) for cycle in range(30)]
    found = loop.supply_event(*supply_waves(lateness(event, [0, -50, -120]), event, tracking), VDD)
    model = {**found, "excursion_ps": -100.0, "event_cycle": 40, "peak_cycle": 42, "left": None, "back": None,
             "gears": [("tracking", 40, 600)], "settled": 200, "cpu_s": 1.0}
    loop.transistor_log(tmp_path, found)
    lines = loop.report(tmp_path, found, {"bench": model}, 1234.0)
    printed = capsys.readouterr().out
    assert lines[1].split()[-3:] == ["-120.0", "-100.0", "-20.0"]
    assert lines[2].split()[-3:] == ["2", "2", "0"]
    assert lines[6].split()[-2:] == ["3", "none"]
    assert "gears after the step, schematic: tracking from +0 for 3, wide from +3 for 5" in printed
    assert "excursion -120.0 ps at +2 cycles" in (tmp_path / "loop.log").read_text()


# the tracking gear's entry slope

@pytest.mark.parametrize("slope", [0.5, -0.2])
def test_entry_slope_reads_a_known_drift_under_a_limit_cycle(slope):
    index = np.arange(100)
    phase = 3.0 + slope * index + np.where(index % 2, 1.0, -1.0)
    # over the first 64 cycles only: a change of slope later on is not read
    phase[64:] = phase[63]
    assert loop.entry_slope(phase) == pytest.approx(slope, abs=0.01)
    assert loop.entry_slope(phase[:16], 16) == pytest.approx(slope, abs=0.1)


@pytest.mark.parametrize("phase", [[1.0, 2.0], [1.0, np.nan, 2.0, 3.0], []])
def test_entry_slope_of_too_few_or_garbled_phases_fails(phase):
    with pytest.raises(loop.BenchError):
        loop.entry_slope(phase)
