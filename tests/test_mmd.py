import importlib.util
from pathlib import Path

import numpy as np
import pytest

from menhir import modelfit

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("mmd_bench", ROOT / "benches" / "mmd.py")
mmd = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(mmd)

# period 250 ps at band 0, fine 0, 3 ps shorter a band and 0.1 ps a fine code: 5 GHz lies between bands 15
# (4.955 GHz at fine 32) and 16 (5.030 GHz), and band 16 is the nearer
LAW = {**dict.fromkeys(modelfit.TERMS, 0.0), "period_base": 250e-12, "period_band": -3e-12, "period_fine": -0.1e-12}


def test_calibration_codes_follow_the_search():
    codes = mmd.calibration_codes(LAW, 20)
    assert codes[:5] == [(16, 32), (8, 32), (12, 32), (14, 32), (15, 32)]
    assert codes[5:] == [(16, 16), (16, 48), (15, 32), (16, 32), (17, 32)]


def test_calibration_top_is_the_neighbour_above():
    code, speed = mmd.calibration_top(LAW, 20)
    assert code == (17, 32)
    assert speed == pytest.approx(1 / 195.8e-12, rel=1e-9)


def test_search_below_every_trial_counts_band_zero():
    fast = {**LAW, "period_base": 204.7e-12}
    codes = mmd.calibration_codes(fast, 20)
    assert codes[5:] == [(0, 32), (0, 16), (0, 48), (0, 32), (1, 32)]
    assert mmd.calibration_top(fast, 20)[0] == (16, 32)


def test_failed_search_visits_only_its_trials():
    assert mmd.calibration_codes({**LAW, "period_base": 190e-12}, 20) == [(16, 32), (8, 32), (4, 32), (2, 32),
                                                                         (1, 32), (0, 32)]
    assert mmd.calibration_codes({**LAW, "period_base": 400e-12}, 20) == [(16, 32), (24, 32), (28, 32), (30, 32),
                                                                         (31, 32)]


def test_fitted_corners_visit_band_28_or_29_at_ratio_20():
    # on the fitted laws of the regulated ring supply the search at ratio 20 tops out at band 28 at tt and ff_cold
    # and at band 29 at ss_hot, where the ring runs a little slower
    for corner, band in (("tt", 28), ("ss_hot", 29), ("ff_cold", 28)):
        code, speed, row = mmd.fastest_code(corner, 20)
        assert code == (band, 32) and row == corner
        assert 5.0e9 < speed < 5.5e9


def test_unfitted_corner_takes_the_fastest_row():
    speeds = {corner: mmd.fastest_code(corner, 20)[1] for corner in ("tt", "ss_hot", "ff_cold")}
    code, speed, row = mmd.fastest_code("ss_0_665_V_40_C", 20)
    assert speed == max(speeds.values()) and row == max(speeds, key=speeds.get)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        mmd.fastest_code("tt", 20, tmp_path / "fitted.csv")


@pytest.mark.parametrize("law, ratio", [
    (LAW, 11),
    (LAW, 21),
    (LAW, 20.0),
    (LAW, True),
    ({**LAW, "period_band": 3e-12}, 20),
    ({**LAW, "period_fine": 0.1e-12}, 20),
    ({key: value for key, value in LAW.items() if key != "period_fine"}, 20),
    ({**LAW, "period_base": float("nan")}, 20),
])
def test_garbled_calibration_fails(law, ratio):
    with pytest.raises(ValueError):
        mmd.calibration_codes(law, ratio)


def test_missed_periods_counts_each_fault_once():
    assert mmd.missed_periods([20, 20], [1, 1], [5, 5], 20, 2) == 0
    assert mmd.missed_periods([20, 10], [1, 1], [5, 5], 20, 2) == 1
    assert mmd.missed_periods([20, 20], [1, 2], [5, 5], 20, 2) == 1
    assert mmd.missed_periods([20, 20], [1, 1], [5, 4], 20, 2) == 1
    assert mmd.missed_periods([20, 21], [1, 1], [5, 6], 20, 2) == 1
    assert mmd.missed_periods([20, 20], [1, 1], [10, 10], 20, 2) == 2
    assert mmd.missed_periods([40], [1], [10], 20, 2) == 2
    assert mmd.missed_periods([20], [1], [5, 5], 20, 2) == 1
    assert mmd.missed_periods([20, 20], [1, 1], [5, 5], 20, 3) == 1
    assert mmd.missed_periods(np.array([16, 16]), np.array([1, 1]), np.array([4, 4]), 16, 2) == 0


@pytest.mark.parametrize("edges, falls, taps, periods", [
    ([20.0, 20.0], [1, 1], [5, 5], 2),
    ([20, 20], [1], [5, 5], 2),
    ([[20, 20]], [[1, 1]], [[5, 5]], 2),
    ([20, 20], [1, 1], None, 2),
    ([20, 20], [1, 1], [5, 5], 0),
    ([20, 20], [1, 1], [5, 5], 2.0),
])
def test_garbled_periods_fail(edges, falls, taps, periods):
    with pytest.raises(ValueError):
        mmd.missed_periods(edges, falls, taps, 20, periods)
