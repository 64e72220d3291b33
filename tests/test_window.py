import numpy as np
import pytest

from menhir import window

RAMP = 2e-12
VDD = 0.7
PERIOD = 1 / (16 * window.REFERENCE_HZ)
ONE = 1 / window.REFERENCE_HZ


def wave(rises, falls, stop):
    """A rail-to-rail signal that starts low, with 2 ps ramps at the given rising and falling edges."""
    points = [(0.0, 0.0)]
    for when, level in sorted([(edge, VDD) for edge in rises] + [(edge, 0.0) for edge in falls]):
        points += [(when - RAMP / 2, points[-1][1]), (when + RAMP / 2, level)]
    points.append((stop, points[-1][1]))
    time, voltage = np.array(points).T
    return time, voltage


def clock(first, stop, duty=0.3):
    rises = np.arange(first, stop - PERIOD, PERIOD)
    return rises, rises + duty * PERIOD


def releases_waves(errors, spine_to_returned=60e-12, clock_to_q=20e-12, replica=70e-12):
    """Waveforms of one release per error: the pin 10 ps after each nominal release, the divider's release 30
    ps later, the spine end placed so that its edge one reference period after the pin lies at the error."""
    stop = window.releases(len(errors))[-1] + window.SPACING
    names = {name: ([], []) for name in ("ref", "out", "returned", "fb", "refq")}
    reset_rises, reset_falls = [0.0], []
    for index, (nominal, error) in enumerate(zip(window.releases(len(errors)), errors)):
        start = nominal - window.SPACING + window.NEW_PHASE if index else 0.2e-9
        end = nominal + window.REASSERT
        pin = nominal + 10e-12
        names["ref"][0].append(pin)
        names["ref"][1].append(pin + 2e-9)
        reset_falls.append(pin + 30e-12)
        reset_rises.append(end - 150e-12)
        target = pin + ONE + error
        first = target - np.floor((target - start) / PERIOD) * PERIOD
        rises, falls = clock(first, end + 0.25e-9)
        names["out"][0].extend(rises)
        names["out"][1].extend(falls)
        names["returned"][0].extend(rises + spine_to_returned)
        names["returned"][1].extend(falls + spine_to_returned)
        names["fb"][0].append(target + spine_to_returned + clock_to_q)
        names["fb"][1].append(target + spine_to_returned + clock_to_q + 2 * PERIOD)
        names["refq"][0].append(pin + replica)
        names["refq"][1].append(pin + replica + 400e-12)
    waves = {name: wave(rises, falls, stop) for name, (rises, falls) in names.items()}
    waves["mmd_rst"] = wave(reset_rises[1:], reset_falls, stop)
    waves["mmd_rst"] = (waves["mmd_rst"][0], np.where(waves["mmd_rst"][0] < reset_falls[0], VDD,
                                                       waves["mmd_rst"][1]))
    return waves


# closing errors

def test_closing_errors_read_the_spine_end_against_the_pin():
    rows = window.point_errors(releases_waves([40e-12, -90e-12]), 16, VDD, 2)
    assert [row["pin_ps"] for row in rows] == pytest.approx([40.0, -90.0], abs=0.05)
    # the detector's feedback comes 80 ps after the spine end and its reference 70 ps after the pin
    assert [row["detector_ps"] for row in rows] == pytest.approx([50.0, -80.0], abs=0.05)


def test_release_phase_is_the_release_after_the_returned_edge():
    rows = window.point_errors(releases_waves([40e-12]), 16, VDD, 1)
    release = window.releases(1)[0] + 40e-12
    returned = window.releases(1)[0] + 10e-12 + ONE + 40e-12 + 60e-12
    expected = ((release - returned) / PERIOD) % 1.0
    assert rows[0]["release_phase"] == pytest.approx(expected, abs=1e-3)


def test_missing_signal_fails():
    waves = releases_waves([40e-12])
    del waves["refq"]
    with pytest.raises(window.WindowError):
        window.point_errors(waves, 16, VDD, 1)


def test_missing_feedback_edge_fails():
    waves = releases_waves([40e-12])
    waves["fb"] = wave([0.1e-9], [0.2e-9], waves["fb"][0][-1])
    with pytest.raises(window.WindowError):
        window.point_errors(waves, 16, VDD, 1)


def test_garbled_waveform_fails():
    waves = releases_waves([40e-12])
    time, voltage = waves["out"]
    waves["out"] = (time[::-1], voltage)
    with pytest.raises(ValueError):
        window.point_errors(waves, 16, VDD, 1)


# bracket and window

def sawtooth(phases, centre_ps=-10.0, boundary=0.4, period_ps=250.0):
    """Closing errors over the clock phase: rising one for one, falling back a period past the boundary."""
    errors = []
    for phase in phases:
        shifted = (phase - boundary) % 1.0
        errors.append(centre_ps - period_ps / 2 + shifted * period_ps)
    return errors


def test_bracket_holds_the_jump():
    phases = [0.0, 0.25, 0.5, 0.75]
    assert window.bracket(phases, sawtooth(phases), 250.0) == pytest.approx((0.25, 0.5))


def test_bracket_ignores_the_order_of_the_points():
    phases = [0.75, 0.0, 0.5, 0.25]
    assert window.bracket(phases, sawtooth(phases), 250.0) == pytest.approx((0.25, 0.5))


def test_bracket_wraps_round_the_period():
    phases = [0.0, 0.25, 0.5, 0.75]
    low, high = window.bracket(phases, sawtooth(phases, boundary=0.9), 250.0)
    assert (low, high) == pytest.approx((0.75, 1.0))


def test_bracket_without_a_jump_fails():
    with pytest.raises(window.WindowError):
        window.bracket([0.0, 0.25, 0.5], [-60.0, 2.0, 60.0], 250.0)


def test_window_carries_each_end_half_the_bracket():
    assert window.window([-100.0, 30.0, 110.0], 16.0) == pytest.approx((-108.0, 118.0))
    assert window.window([110.0, -100.0, 30.0], 16.0) == pytest.approx((-108.0, 118.0))


@pytest.mark.parametrize("errors, width", [([5.0], 10.0), ([1.0, float("nan")], 10.0), ([1.0, 2.0], -1.0),
                                           ([1.0, "x"], 10.0)])
def test_garbled_window_fails(errors, width):
    with pytest.raises((window.WindowError, ValueError)):
        window.window(errors, width)


# deck

def test_deck_releases_once_a_point_and_keeps_the_ratio():
    text = window.deck("* header", "* cells", 12, [0.0, 0.5], VDD)
    assert "rr2 r2 vdd" in text and "rr3 r3 vdd" in text and "rr0 r0 vss" in text
    assert text.count("xmmd returned") == 1
    with pytest.raises(ValueError):
        window.deck("* header", "* cells", 16, [1.0], VDD)
