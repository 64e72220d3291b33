import math

import numpy as np
import pytest

from menhir import modelfit

# a dco whose period is linear in the switched capacitance, f = k / (C0 + n dC), with the numbers of the first ring
BASE, BAND, FINE = 389.0e-12, -7.55e-12, -0.2335e-12
CODES = [(17, 32), (18, 32), (18, 63), (18, 0), (19, 32),
         (5, 32), (6, 0), (6, 63), (7, 32), (20, 32), (21, 0), (21, 63), (22, 32)]


def true_frequency(band, fine, curvature=0.0):
    band, fine = np.asarray(band, dtype=float), np.asarray(fine, dtype=float)
    return 1 / (BASE + BAND * band + FINE * fine + curvature * fine ** 2)


def measured(codes=CODES, curvature=0.0):
    codes = np.array(codes)
    return true_frequency(codes[:, 0], codes[:, 1], curvature)


# period law

def test_linear_capacitance_law_is_recovered():
    law = modelfit.fit_law(CODES, measured())
    assert law["period_base"] == pytest.approx(BASE, rel=1e-9)
    assert law["period_band"] == pytest.approx(BAND, rel=1e-9)
    assert law["period_fine"] == pytest.approx(FINE, rel=1e-9)
    for term in ("period_band2", "period_fine_band", "period_fine2"):
        assert abs(law[term]) < 1e-24


def test_fine_step_is_the_law_step_at_any_code():
    law = modelfit.fit_law(CODES, measured())
    for band, fine in [(17, 46), (6, 44), (21, 36), (0, 0), (31, 63)]:
        expected = true_frequency(band, min(fine, 62) + 1) - true_frequency(band, min(fine, 62))
        assert float(modelfit.fine_step(law, band, fine)) == pytest.approx(expected, rel=1e-6)
    # steps in hertz grow as f squared, about 2.0, 3.7 and 4.7 MHz near 3.0, 4.0 and 4.5 GHz
    assert float(modelfit.fine_step(law, 6, 44)) == pytest.approx(2.1e6, rel=0.05)
    assert float(modelfit.fine_step(law, 17, 46)) == pytest.approx(3.75e6, rel=0.05)


def test_fine_curvature_is_recovered():
    curvature = 1e-16
    law = modelfit.fit_law(CODES, measured(curvature=curvature))
    assert law["period_fine2"] == pytest.approx(curvature, rel=1e-6)
    error_hz, error_lsb = modelfit.fit_errors(law, CODES, measured(curvature=curvature))
    assert np.max(np.abs(error_lsb)) < 1e-6


def test_local_law_leaves_other_terms_at_zero():
    law = modelfit.fit_law(CODES[:5], measured(CODES[:5]), modelfit.LOCAL_TERMS)
    assert law["period_fine"] == pytest.approx(FINE, rel=1e-9)
    assert law["period_band2"] == 0.0 and law["period_fine2"] == 0.0


def test_fit_error_has_the_sign_of_the_model_less_the_measurement():
    frequencies = measured()
    law = modelfit.fit_law(CODES, frequencies)
    step = float(modelfit.fine_step(law, *CODES[3]))
    high, low = frequencies.copy(), frequencies.copy()
    high[3] += step
    low[3] -= step
    _, error_high = modelfit.fit_errors(law, CODES, high)
    _, error_low = modelfit.fit_errors(law, CODES, low)
    assert error_high[3] == pytest.approx(-1.0, rel=1e-3)
    assert error_low[3] == pytest.approx(1.0, rel=1e-3)
    assert np.max(np.abs(np.delete(error_high, 3))) < 1e-6


def test_hold_finds_the_code_of_the_target():
    law = modelfit.fit_law(CODES, measured())
    band, fine, position = modelfit.hold(law, 4.0e9)
    assert (band, fine) == (17, 46)
    assert float(true_frequency(band, position)) == pytest.approx(4.0e9, rel=1e-9)
    assert modelfit.hold(law, 3.0e9)[:2] == (6, 44)


def test_hold_prefers_the_band_nearer_mid_range_in_either_order():
    law = modelfit.fit_law(CODES, measured())
    # 4.07 GHz lies at fine 63 of band 17 and near fine 31 of band 18, 3.95 GHz near 32 of 17 and 0 of 18
    assert modelfit.hold(law, float(true_frequency(18, 31)))[0] == 18
    assert modelfit.hold(law, float(true_frequency(17, 32)))[0] == 17


def test_hold_fails_outside_every_band():
    law = modelfit.fit_law(CODES, measured())
    with pytest.raises(modelfit.TuningError):
        modelfit.hold(law, 20e9)
    with pytest.raises(ValueError) as failure:
        modelfit.hold(law, float("nan"))
    assert not isinstance(failure.value, modelfit.TuningError)


def test_law_that_falls_with_the_fine_code_holds_no_lock_code():
    codes = np.array(CODES)
    law = modelfit.fit_law(CODES, 1 / (BASE + BAND * codes[:, 0] - FINE * codes[:, 1]))
    assert law["period_fine"] == pytest.approx(-FINE, rel=1e-9)
    with pytest.raises(modelfit.TuningError):
        modelfit.hold(law, 4.0e9)


@pytest.mark.parametrize("codes, frequencies", [
    (CODES[:4], measured(CODES[:4])),
    ([(17, 32)] * 13, measured([(17, 32)] * 13)),
    (CODES, None),
    (CODES, measured()[:-1]),
    ([(32, 0)] + CODES[1:], measured()),
    ([(17, 64)] + CODES[1:], measured()),
    ([(17.5, 32)] + CODES[1:], measured()),
    (CODES, np.where(np.arange(13) == 2, np.nan, measured())),
    (CODES, -measured()),
    (None, measured()),
    ([17, 32], [4e9]),
])
def test_garbled_law_input_fails(codes, frequencies):
    with pytest.raises(ValueError):
        modelfit.fit_law(codes, frequencies)


def test_a_law_without_a_term_fails():
    law = modelfit.fit_law(CODES, measured())
    del law["period_fine"]
    with pytest.raises(ValueError):
        modelfit.frequency(law, 17, 32)


# band settling

def settling_edges(before, after, tau, switch, start, stop, jitter=0.0, seed=3):
    """Rising edges of an oscillator whose frequency relaxes to its new value with one time constant."""
    step = 0.05e-12
    time = np.arange(start, stop, step)
    elapsed = np.clip(time - switch, 0, None)
    rate = np.where(time < switch, before, after + (before - after) * np.exp(-elapsed / tau))
    phase = np.concatenate([[0], np.cumsum((rate[1:] + rate[:-1]) / 2 * step)])
    edges = np.interp(np.arange(1, math.floor(phase[-1])), phase, time)
    return edges + np.random.default_rng(seed).normal(0, jitter, edges.size) if jitter else edges


@pytest.mark.parametrize("tau", [0.3e-9, 2e-9])
def test_settling_time_constant_is_recovered(tau):
    edges = settling_edges(3.95e9, 4.07e9, tau, 20e-9, 17e-9, 20e-9 + max(6e-9, 8 * tau))
    found = modelfit.fit_settling(edges, 20e-9)
    assert found["tau_s"] == pytest.approx(tau, rel=0.03)
    assert found["switch_s"] == pytest.approx(20e-9, abs=20e-12)
    assert found["before_hz"] == pytest.approx(3.95e9, rel=1e-5)
    assert found["after_hz"] == pytest.approx(4.07e9, rel=1e-5)


def test_settling_of_a_falling_step_with_edge_noise():
    edges = settling_edges(4.07e9, 3.95e9, 1e-9, 20.1e-9, 17e-9, 28e-9, jitter=0.1e-12)
    found = modelfit.fit_settling(edges, 20e-9)
    assert found["tau_s"] == pytest.approx(1e-9, rel=0.1)
    assert found["switch_s"] == pytest.approx(20.1e-9, abs=30e-12)
    assert found["after_hz"] < found["before_hz"]
    assert 0.05e-12 < found["rms_s"] < 0.2e-12


def test_settling_switch_never_precedes_the_code_source():
    # the change 40 ps after the source: found there, and never before the source
    edges = settling_edges(3.95e9, 4.07e9, 50e-12, 20.04e-9, 17e-9, 26e-9, jitter=0.2e-12)
    found = modelfit.fit_settling(edges, 20e-9)
    assert 20e-9 <= found["switch_s"] < 20.1e-9
    edges = settling_edges(3.95e9, 4.07e9, 50e-12, 20e-9, 17e-9, 26e-9, jitter=0.2e-12)
    assert modelfit.fit_settling(edges, 20.03e-9)["switch_s"] >= 20.03e-9


def test_settling_longer_than_the_record_fails():
    edges = settling_edges(3.95e9, 4.07e9, 30e-9, 20e-9, 17e-9, 26e-9)
    with pytest.raises(ValueError):
        modelfit.fit_settling(edges, 20e-9)


@pytest.mark.parametrize("edges", [
    None,
    np.arange(10) * 250e-12,
    np.where(np.arange(60) == 30, np.nan, np.arange(60) * 250e-12),
    np.arange(60)[::-1] * 250e-12,
    np.zeros((2, 60)),
])
def test_garbled_settling_input_fails(edges):
    with pytest.raises(ValueError):
        modelfit.fit_settling(edges, 5e-9)


# divider and retime delay

def wave(time, rises, width, vdd=0.7, ramp=10e-12):
    corners = [(0.0, 0.0)]
    for rise in rises:
        corners += [(rise - ramp / 2, 0.0), (rise + ramp / 2, vdd), (rise + width - ramp / 2, vdd),
                    (rise + width + ramp / 2, 0.0)]
    corner_time, level = np.array(sorted(corners)).T
    return time, np.interp(time, corner_time, level)


def divider_waves(cycles, clock_to_q, ratio=16, clock_hz=4e9):
    period = 1 / clock_hz
    time = np.arange(0, 30 * period, 0.5e-12)
    clocks = (np.arange(30) + 0.25) * period
    release = 4.6 * period
    reset = (time, np.interp(time, [0, release - 5e-12, release + 5e-12, 1], [0.7, 0.7, 0, 0]))
    retimed = clocks[4] + (ratio + cycles) * period + clock_to_q
    return wave(time, clocks, period / 2), reset, wave(time, [retimed], 2 * period)


@pytest.mark.parametrize("cycles, clock_to_q", [(0, 9.5e-12), (1, 13.0e-12), (2, 7.7e-12)])
def test_retime_delay_splits_periods_and_clock_to_q(cycles, clock_to_q):
    found = modelfit.retime_delay(*divider_waves(cycles, clock_to_q), 0.35, 16, 4e9)
    assert found["cycles"] == cycles
    assert found["clock_to_q_s"] == pytest.approx(clock_to_q, abs=0.05e-12)
    assert found["delay_s"] == pytest.approx(cycles * 250e-12 + clock_to_q, abs=0.05e-12)


def test_retime_delay_between_clock_edges_fails():
    with pytest.raises(ValueError):
        modelfit.retime_delay(*divider_waves(0, 150e-12), 0.35, 16, 4e9)


def test_retime_delay_without_a_retimed_edge_fails():
    clock, reset, _ = divider_waves(0, 9.5e-12)
    with pytest.raises(ValueError):
        modelfit.retime_delay(clock, reset, (clock[0], np.zeros(clock[0].size)), 0.35, 16, 4e9)


# table

def row(corner="tt"):
    values = {name: 1.0 for name in modelfit.COLUMNS}
    values.update(corner=corner, period_base=BASE, period_band=BAND, period_fine=FINE, band_tau_s=52e-12,
                  detector_offset_s=0.25e-12, retime_cycles=0, codes=13, band_16=17, fine_16=46, band_12=6,
                  fine_12=44, band_18=21, fine_18=36)
    return values


def test_table_round_trip(tmp_path):
    path = tmp_path / "fitted.csv"
    modelfit.write_table(path, [row("tt"), row("ss_hot")], "python3 -m menhir.modelfit --table fitted.csv")
    assert path.read_text().splitlines()[0].startswith("# generated by python3 -m menhir.modelfit")
    rows = modelfit.read_table(path)
    assert list(rows) == ["tt", "ss_hot"]
    assert rows["tt"]["period_fine"] == FINE
    assert rows["tt"]["band_16"] == 17 and isinstance(rows["tt"]["band_16"], int)
    assert rows["ss_hot"]["detector_offset_s"] == 0.25e-12


def garble(path, old, new):
    path.write_text(path.read_text().replace(old, new, 1))


@pytest.mark.parametrize("old, new", [
    ("# generated by", "# written by"),
    ("period_fine,", "period_step,"),
    ("3.89e-10", "3.89e-10x"),
    ("3.89e-10", "nan"),
    (",46,", ",46.5,"),
    (",46,", ","),
    ("ss_hot", "tt"),
])
def test_garbled_table_fails(tmp_path, old, new):
    path = tmp_path / "fitted.csv"
    modelfit.write_table(path, [row("tt"), row("ss_hot")], "python3 -m menhir.modelfit --table fitted.csv")
    garble(path, old, new)
    with pytest.raises(ValueError):
        modelfit.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(ValueError):
        modelfit.read_table(tmp_path / "none.csv")


# detector offset

def test_offset_falls_back_to_a_finer_step(monkeypatch, tmp_path):
    tried = []

    def offset(header, netlist, vdd, folder, seed, step):
        tried.append(step)
        if step > 1.6e-12:
            raise modelfit.spice.SimulationError(f"{folder}/seedNone_round0.log: exit code 1")
        return 0.45, 1.0

    monkeypatch.setattr(modelfit.offset, "offset", offset)
    value, step, _ = modelfit.measure_offset(tmp_path, "ff_cold")
    assert (value, step) == (0.45, 1.5e-12)
    assert tried == [2e-12, 1.5e-12]


def searches(monkeypatch, narrow_flips):
    """Spans and rounds of each offset search, where a narrow search finds a flip only if narrow_flips."""
    tried = []

    def offset(header, netlist, vdd, folder, seed, step, center=0.0, span=modelfit.offset.SPAN_PS,
               rounds=modelfit.offset.ROUNDS):
        tried.append((center, span, rounds))
        if span < modelfit.offset.SPAN_PS and not narrow_flips:
            raise modelfit.offset.OffsetError("early is 1 over the whole span")
        return span / 100, 1.0

    monkeypatch.setattr(modelfit.offset, "offset", offset)
    return tried


def test_narrow_offset_searches_near_zero_first(monkeypatch, tmp_path):
    tried = searches(monkeypatch, True)
    value, step, _ = modelfit.measure_offset(tmp_path, "tt", narrow=True)
    assert tried == [(0.0, modelfit.offset.SEED_SPAN_PS, modelfit.offset.SEED_ROUNDS)]
    assert (value, step) == (modelfit.offset.SEED_SPAN_PS / 100, 2e-12)


def test_narrow_offset_without_a_flip_searches_the_whole_span(monkeypatch, tmp_path):
    tried = searches(monkeypatch, False)
    value, _, _ = modelfit.measure_offset(tmp_path, "tt", narrow=True)
    assert tried == [(0.0, modelfit.offset.SEED_SPAN_PS, modelfit.offset.SEED_ROUNDS),
                     (0.0, modelfit.offset.SPAN_PS, modelfit.offset.ROUNDS)]
    assert value == modelfit.offset.SPAN_PS / 100


def test_offset_searches_the_whole_span_by_default(monkeypatch, tmp_path):
    tried = searches(monkeypatch, True)
    modelfit.measure_offset(tmp_path, "tt")
    assert tried == [(0.0, modelfit.offset.SPAN_PS, modelfit.offset.ROUNDS)]


def test_offset_that_aborts_at_every_step_fails(monkeypatch, tmp_path):
    def offset(header, netlist, vdd, folder, seed, step):
        raise modelfit.spice.SimulationError(f"{folder}/seedNone_round0.log: exit code 1")

    monkeypatch.setattr(modelfit.offset, "offset", offset)
    with pytest.raises(modelfit.FitError):
        modelfit.measure_offset(tmp_path, "ff_cold")
