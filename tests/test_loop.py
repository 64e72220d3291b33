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
    assert loop.RELEASE_CYCLE == loop.FIRST_WRITE_CYCLE + loop.WRITES - 1 + loop.RESTART_TO_RELEASE


# settled tracking mean

def tracking_sequence(level, start_error, tau, cycles, dither=1.0):
    index = np.arange(cycles)
    return level + start_error * np.exp(-index / tau) + dither * np.where(index % 2, 1.0, -1.0)


@pytest.mark.parametrize("level, start_error", [(-1.5, 8.0), (2.0, -8.0)])
def test_settled_mean_of_a_decaying_sequence(level, start_error):
    values = tracking_sequence(level, start_error, 20, 480)
    mean, start, drift = loopmeasure.settled_mean(values, 32, 0.25)
    assert mean == pytest.approx(level, abs=0.05)
    assert start % 32 == 0 and 32 <= start <= 128
    assert abs(drift) < 1e-3
    assert loop.window_means(values)[-1] == pytest.approx(level, abs=0.05)


def test_settled_mean_counts_windows_back_from_the_end():
    values = np.concatenate([np.full(10, 50.0), np.full(96, 3.0)])
    mean, start, drift = loopmeasure.settled_mean(values, 32, 0.25)
    assert (mean, start, drift) == (pytest.approx(3.0), 10, pytest.approx(0.0, abs=1e-12))


def test_a_drifting_sequence_never_settles():
    values = 0.05 * np.arange(480) + np.where(np.arange(480) % 2, 1.0, -1.0)
    with pytest.raises(ValueError, match="never stay within"):
        loopmeasure.settled_mean(values, 32, 0.25)


def test_a_late_step_moves_the_settled_start():
    values = np.concatenate([np.zeros(256), np.full(128, 4.0)])
    mean, start, _ = loopmeasure.settled_mean(values, 32, 0.25)
    assert (mean, start) == (pytest.approx(4.0), 256)
    values = np.concatenate([np.full(128, 4.0), np.zeros(256)])
    mean, start, _ = loopmeasure.settled_mean(values, 32, 0.25)
    assert (mean, start) == (pytest.approx(0.0), 128)


@pytest.mark.parametrize("values, window, tolerance", [
    (np.zeros(95), 32, 0.25),
    (np.r_[np.zeros(200), np.nan], 32, 0.25),
    (None, 32, 0.25),
    (np.zeros((10, 10)), 2, 0.25),
    (np.zeros(200), 1, 0.25),
    (np.zeros(200), 32.0, 0.25),
    (np.zeros(200), True, 0.25),
    (np.zeros(200), 32, 0.0),
    (np.zeros(200), 32, float("nan")),
    (np.zeros(200), 32, None),
])
def test_garbled_settled_input_fails(values, window, tolerance):
    with pytest.raises(ValueError):
        loopmeasure.settled_mean(values, window, tolerance)
