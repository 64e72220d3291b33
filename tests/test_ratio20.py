import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ratio20  # noqa: E402

# band ends of the tt ring bench near the top of the range, bands below given a plain geometric spread
TOP = {24: (4.3767e9, 4.6763e9), 25: (4.5259e9, 4.8545e9), 26: (4.6938e9, 5.0465e9), 27: (4.8717e9, 5.2540e9),
       28: (5.0721e9, 5.4789e9), 29: (5.2732e9, 5.7233e9), 30: (5.5034e9, 5.9900e9), 31: (5.7449e9, 6.2817e9)}


def ranges():
    found = {band: (2.4e9 * 1.028 ** band, 2.4e9 * 1.028 ** band * 1.05) for band in range(24)}
    return found | TOP


# bands that hold the target

def test_holders_and_choice_follow_the_ring_bench():
    assert ratio20.holders(ranges(), 5.0e9) == [26, 27]
    # 5.0 GHz lies 0.13 GHz under the middle of band 27 and 0.13 GHz over that of band 26
    middles = {band: sum(TOP[band]) / 2 for band in (26, 27)}
    expected = min((26, 27), key=lambda band: abs(5.0e9 - middles[band]))
    assert ratio20.chosen_band(ranges(), 5.0e9) == expected


@pytest.mark.parametrize("order", [1, -1])
def test_choice_takes_the_band_nearest_its_middle_in_either_order(order):
    bands = {0: (4.0e9, 5.02e9), 1: (4.8e9, 5.2e9), 2: (4.99e9, 6.0e9)}
    shuffled = dict(list(bands.items())[::order])
    assert ratio20.chosen_band(shuffled, 5.0e9) == 1
    assert ratio20.holders(shuffled, 5.0e9) == [0, 1, 2]


def test_target_above_every_band_fails():
    with pytest.raises(ValueError):
        ratio20.chosen_band(ranges(), 7.0e9)
    with pytest.raises(ValueError):
        ratio20.overlaps(ranges(), 7.0e9)


@pytest.mark.parametrize("broken", [
    {}, None, {0: (5e9, 4e9)}, {0: (4e9, math.nan)}, {0: (4e9,)}, {0: "4e9 5e9"}, {0: (4e9, 5e9), 2: (4.5e9, 6e9)},
])
def test_missing_or_garbled_ranges_fail(broken):
    with pytest.raises(ValueError):
        ratio20.holders(broken, 4.5e9)


# overlap around the target

def test_overlap_is_shared_range_over_the_wider_band():
    bands = {0: (4.0e9, 4.6e9), 1: (4.4e9, 5.1e9), 2: (4.9e9, 5.5e9), 3: (5.45e9, 6.0e9)}
    found = ratio20.overlaps(bands, 5.0e9)
    # pairs 0-1 and 1-2 (band 1 holds it) and 2-3 (band 2 does)
    assert [band for _, band in found] == [2, 0, 1]
    assert found[0][0] == pytest.approx(0.05 / 0.6 * 100)
    assert dict((band, value) for value, band in found)[0] == pytest.approx(0.2 / 0.7 * 100)
    assert dict((band, value) for value, band in found)[1] == pytest.approx(0.2 / 0.7 * 100)


def test_overlap_leaves_out_pairs_far_from_the_target():
    found = ratio20.overlaps(ranges(), 5.0e9)
    assert sorted(band for _, band in found) == [25, 26, 27]


def test_gap_between_bands_reads_negative():
    bands = {0: (4.0e9, 4.9e9), 1: (5.0e9, 5.9e9)}
    value, band = ratio20.overlaps(bands, 4.95e9 - 0.1e9)[0]
    assert band == 0 and value == pytest.approx(-0.1 / 0.9 * 100)


# fine steps

def test_fine_figures_of_a_known_staircase():
    steps = np.where(np.arange(63) < 40, 4.0e6, 6.0e6)
    values = 4.9e9 + np.concatenate([[0.0], np.cumsum(steps)])
    found = ratio20.fine_figures(values)
    assert found["ratio"] == pytest.approx(1.5)
    assert found["step_min_hz"] == pytest.approx(4.0e6)
    assert found["step_max_hz"] == pytest.approx(6.0e6)
    assert found["lsb_hz"] == pytest.approx((40 * 4.0e6 + 23 * 6.0e6) / 63)


def test_fine_figures_of_a_falling_or_garbled_staircase_fail():
    values = 4.9e9 + 5e6 * np.arange(64)
    with pytest.raises(ValueError):
        ratio20.fine_figures(values[::-1])
    broken = values.copy()
    broken[10] = math.nan
    with pytest.raises(ValueError):
        ratio20.fine_figures(broken)
    with pytest.raises(ValueError):
        ratio20.fine_figures(None)


# limits and the table

def test_limits_are_the_specification_rows():
    assert ratio20.limits() == {"fine_ratio": 1.5, "overlap_pct": 20.0}


def result(corner, ratio=1.12, lsb=5.6e6):
    return {"corner": corner, "commit": "abc1234", "date": "2026-12-24", "step_s": 5e-12,
            "fine_steps": [[2.5e-12, "gear"], [5e-12, "trap"]], "holders": [26, 27], "band": 27,
            "range_hz": [4.87e9, 5.25e9], "fine_code": 22.0,
            "overlaps": [[40.0, 26], [44.0, 25]], "top_hz": 6.28e9,
            "staircases": {"27": {"step_min_hz": 5.0e6, "step_max_hz": 5.0e6 * ratio, "ratio": ratio, "lsb_hz": lsb,
                                  "low_hz": 4.87e9, "high_hz": 5.25e9}}}


@pytest.mark.parametrize("order", [1, -1])
def test_table_names_its_runs_and_worst_ratio(tmp_path, monkeypatch, order):
    monkeypatch.setattr(ratio20, "RESULTS", tmp_path)
    monkeypatch.setattr(ratio20, "TABLE", tmp_path / "ratio20.md")
    for corner, minutes in zip(ratio20.CORNERS, (6.1, 7.2, 11.3)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / "ratio20.log").write_text(f"run\n{minutes} CPU minutes, 9.0 minutes of wall time\n")
    results = [result("ff_cold", 1.18, 6.0e6), result("tt", 1.12), result("ss_hot", 1.31, 5.2e6)]
    ratio20.write_table(results[::order])
    text = (tmp_path / "ratio20.md").read_text()
    assert "Generated by `python3 benches/ratio20.py`" in text and "schematic" in text
    assert "worst fine-step ratio is 1.310" in text
    assert "| ff_cold | abc1234 | 2026-12-24 | 5 | 2.5 (gear), 5 (trap) | 11.3 | 9.0 |" in text
    assert "spreads 1.154 times" in text


def test_table_without_a_logged_cpu_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ratio20, "RESULTS", tmp_path)
    monkeypatch.setattr(ratio20, "TABLE", tmp_path / "ratio20.md")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "ratio20.log").write_text("the run stopped\n")
    with pytest.raises(ValueError):
        ratio20.write_table([result("tt")])


def test_failed_corner_stands_in_the_table(tmp_path, monkeypatch):
    monkeypatch.setattr(ratio20, "RESULTS", tmp_path)
    monkeypatch.setattr(ratio20, "TABLE", tmp_path / "ratio20.md")
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "ratio20.log").write_text("6.0 CPU minutes, 6.5 minutes of wall time\n")
    failed = {"corner": "ff_cold", "commit": "abc1234", "date": "2026-12-24", "error": "SimulationError: aborted"}
    ratio20.write_table([result("tt"), failed])
    text = (tmp_path / "ratio20.md").read_text()
    assert "failed: SimulationError: aborted" in text
    assert "No figure stands for ss_hot, ff_cold" in text
