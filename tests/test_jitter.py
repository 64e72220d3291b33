import math

import numpy as np
import pytest

from menhir import jitter, ringnoise

GRID = np.geomspace(1e3, 1e9, 7)
REFERENCE = 250e6


def inputs(**changes):
    """A budget with one oscillator source and one edge source, both silent unless changed."""
    frequency = np.geomspace(1e3, 1e10, 8)
    base = {"reference_hz": REFERENCE, "ratio": 16, "lsb_hz": 3.65e6, "proportional_lsb": 26 / 256,
            "integral_lsb": 1 / 256,
            "oscillator": {"ring": {"frequency": frequency, "psd": 1e-20 / frequency ** 2}},
            "edges": {"retime": {"white_s2": (0.2e-12) ** 2, "frequency": frequency,
                                 "flicker": np.zeros(frequency.size)}}}
    base.update(changes)
    return base


# integration

def test_flat_spectrum():
    found = jitter.integrate(GRID, np.full(GRID.size, 2e-30))
    assert found == pytest.approx(2e-30 * (100e6 - 10e3), rel=1e-9)
    assert jitter.rms(GRID, np.full(GRID.size, 4e-30), 1e6, 26e6) == pytest.approx(1e-11, rel=1e-9)


def test_inverse_square_spectrum():
    found = jitter.integrate(GRID, 1e-16 / GRID ** 2, 1e4, 1e8)
    assert found == pytest.approx(1e-16 * (1 / 1e4 - 1 / 1e8), rel=1e-9)


def test_inverse_frequency_spectrum():
    found = jitter.integrate(GRID, 3e-20 / GRID, 1e4, 1e7)
    assert found == pytest.approx(3e-20 * math.log(1e3), rel=1e-9)


def test_phase_noise_in_decibels_of_power():
    output = 4e9
    timing = 2 * 1e-10 / (2 * math.pi * output) ** 2
    assert jitter.phase_noise_dbc(timing, output) == pytest.approx(-100.0, abs=1e-9)


def test_band_outside_the_grid_fails():
    with pytest.raises(ValueError, match="outside the grid"):
        jitter.integrate(GRID, np.ones(GRID.size), 1e2, 1e6)


@pytest.mark.parametrize("frequency, density, message", [
    (GRID, -np.ones(GRID.size), "negative"),
    (GRID, np.where(GRID > 1e5, np.nan, 1.0), "NaN"),
    ([], [], "two frequencies"),
    (GRID[::-1], np.ones(GRID.size), "rising"),
    (GRID, np.ones(3), "densities for"),
    (None, np.ones(3), "missing"),
])
def test_garbled_spectrum_fails(frequency, density, message):
    with pytest.raises(ValueError, match=message):
        jitter.integrate(frequency, density)


# impulse sensitivity to phase noise

def test_sinusoidal_isf_white_noise_matches_the_closed_form():
    points = 64
    phase = np.arange(points) / points
    output, charge_max, gamma, current = 4e9, 100e-15, 0.8, 1e-22
    sensitivity = gamma * np.cos(2 * np.pi * phase) / (charge_max * 2 * np.pi * output)
    white, flicker = jitter.isf_frequency_noise(sensitivity, np.full(points, current), np.zeros((points, 1, 3)))
    offset = 1e6
    found = jitter.phase_noise_dbc(jitter.timing_density(offset, white), output)
    # L = gamma_rms^2 (i^2/df) / (2 q_max^2 domega^2)
    expected = 10 * math.log10((gamma ** 2 / 2) * current / (2 * charge_max ** 2 * (2 * math.pi * offset) ** 2))
    assert found == pytest.approx(expected, abs=1e-9)
    assert np.all(flicker == 0)


def test_flicker_needs_a_dc_term():
    points = 64
    phase = np.arange(points) / points
    flicker = np.full((points, 1, 2), 5e-19)
    _, none = jitter.isf_frequency_noise(3.0 * np.cos(2 * np.pi * phase), np.zeros(points), flicker)
    _, some = jitter.isf_frequency_noise(0.5 + 3.0 * np.cos(2 * np.pi * phase), np.zeros(points), flicker)
    assert none == pytest.approx([0, 0], abs=1e-30)
    assert some == pytest.approx([0.25 * 5e-19] * 2, rel=1e-12)


def test_flicker_of_two_devices_adds_in_power():
    points = 1000
    phase = np.arange(points) / points
    sensitivity = np.cos(2 * np.pi * phase)
    on = sensitivity > 0
    flicker = np.zeros((points, 2, 1))
    flicker[on, 0, 0], flicker[~on, 1, 0] = 4e-19, 4e-19
    _, found = jitter.isf_frequency_noise(sensitivity, np.zeros(points), flicker)
    # each device sees the mean of cos over its half, 1/pi, so the sum is 2/pi^2 and not the 0 of one source
    assert found[0] == pytest.approx(2 * 4e-19 / math.pi ** 2, rel=1e-3)


def test_isf_fit_recovers_its_harmonics():
    phase = (np.arange(30) * 0.618034) % 1
    values = 0.2 + np.cos(2 * np.pi * phase) - 0.3 * np.sin(4 * np.pi * phase)
    coefficients = jitter.fit_isf(phase, values, 3)
    assert coefficients == pytest.approx([0.2, 1.0, 0.0, 0.0, -0.3, 0.0, 0.0], abs=1e-12)
    assert jitter.isf_at(coefficients, 0.25) == pytest.approx(0.2, abs=1e-12)


@pytest.mark.parametrize("sensitivity, white, flicker", [
    (np.ones(8), -np.ones(8), np.zeros((8, 1, 2))),
    (np.ones(8), np.ones(8), np.full((8, 1, 2), np.nan)),
    (np.ones(8), np.ones(7), np.zeros((8, 1, 2))),
    (np.ones(2), np.ones(2), np.zeros((2, 1, 2))),
])
def test_garbled_isf_input_fails(sensitivity, white, flicker):
    with pytest.raises(ValueError):
        jitter.isf_frequency_noise(sensitivity, white, flicker)


# loop

def test_first_order_bandwidth_matches_the_hand_case():
    settings = jitter.prepare(inputs(latency_cycles=1, integral_lsb=0.0))
    sigma = 3e-12
    gain = jitter.DETECTOR_GAIN / sigma * settings["lsb_s"] * settings["proportional_lsb"]
    # H = k / (z - 1 + k), so |H|^2 = 1/2 where cos(w) = (1 + a^2 - 2 k^2) / (2 a) with a = 1 - k

    def expected(k):
        pole = 1 - k
        return math.acos((1 + pole ** 2 - 2 * k ** 2) / (2 * pole)) / (2 * math.pi) * REFERENCE

    assert jitter.bandwidth(settings, sigma) == pytest.approx(expected(gain), rel=1e-6)
    assert jitter.bandwidth(settings, sigma / 2) == pytest.approx(expected(2 * gain), rel=1e-6)
    assert expected(2 * gain) > 1.9 * expected(gain)


def test_timing_step_of_one_lsb():
    settings = jitter.prepare(inputs())
    assert settings["lsb_s"] == pytest.approx(3.65e6 / (250e6 * 4e9), rel=1e-12)


def test_sigma_solves_the_first_order_fixed_point():
    lsb = 3.65e6
    case = inputs(latency_cycles=1, integral_lsb=0.0, lsb_hz=lsb)
    case["oscillator"]["ring"]["psd"] = np.zeros(8)
    white = (0.6e-12) ** 2
    case["edges"]["retime"]["white_s2"] = white
    result = jitter.solve(case)
    step = lsb / (REFERENCE * 4e9)
    quantisation = step ** 2 * (1 - 4.0 ** -8) / 12
    slope = jitter.DETECTOR_GAIN * step * 26 / 256
    # sigma^2 = (white + quantisation) 2 / (2 - k) + (pi/2 - 1) sigma^2 k / (2 - k) with k = slope / sigma
    expected = ((math.pi / 2) * slope + math.sqrt((math.pi / 2) ** 2 * slope ** 2
                                                  + 16 * (white + quantisation))) / 4
    assert result["sigma_ps"] == pytest.approx(expected * 1e12, rel=1e-4)


def test_tracking_budget_near_the_plan():
    result = jitter.solve(inputs())
    assert 1 < result["bandwidth_mhz"] < 25
    assert result["rj_ps"] == pytest.approx(math.sqrt(sum(value ** 2 for value in result["by_source"].values())))
    assert set(result["by_source"]) == {"ring", "delta_sigma", "limit_cycle", "retime"}
    assert result["note"] == jitter.ESTIMATE


def test_noisier_oscillator_widens_nothing_but_jitter():
    quiet = jitter.solve(inputs())
    noisy = inputs()
    noisy["oscillator"]["ring"]["psd"] = noisy["oscillator"]["ring"]["psd"] * 100
    loud = jitter.solve(noisy)
    assert loud["by_source"]["ring"] > 3 * quiet["by_source"]["ring"]
    assert loud["sigma_ps"] > quiet["sigma_ps"]
    assert loud["bandwidth_mhz"] < quiet["bandwidth_mhz"]


def test_acquisition_is_wider_than_tracking():
    tracking = jitter.solve(inputs())
    acquisition = jitter.acquisition_bandwidth(inputs())
    assert acquisition["bandwidth_mhz"] > 2 * tracking["bandwidth_mhz"]
    assert acquisition["sigma_ps"] > tracking["sigma_ps"]


@pytest.mark.parametrize("change, message", [
    ({"oscillator": None}, "oscillator sources missing"),
    ({"edges": {}}, "edge sources missing"),
    ({"lsb_hz": None}, "lsb_hz missing"),
    ({"lsb_hz": float("nan")}, "finite"),
    ({"integral_lsb": -1 / 256}, "negative"),
])
def test_garbled_budget_fails(change, message):
    with pytest.raises(ValueError, match=message):
        jitter.solve(inputs(**change))


def test_garbled_source_fails():
    case = inputs()
    case["oscillator"]["ring"]["psd"] = -case["oscillator"]["ring"]["psd"]
    with pytest.raises(ValueError, match="negative density"):
        jitter.solve(case)
    case = inputs()
    case["edges"]["retime"]["frequency"] = []
    with pytest.raises(ValueError, match="two frequencies"):
        jitter.solve(case)
    case = inputs()
    case["edges"]["retime"]["white_s2"] = float("nan")
    with pytest.raises(ValueError, match="finite"):
        jitter.solve(case)


# edges on a detector input and inside the loop

EDGE_VARIANCE = (0.1e-12) ** 2
OUTPUT = 16 * REFERENCE


def transfers(error, tracking, hold=1.0):
    return [np.array([value]) for value in (error, tracking, hold)]


def test_input_edge_is_low_passed():
    at_dc = jitter.edge_density("input", EDGE_VARIANCE, np.zeros(1), *transfers(0.0, 1.0), REFERENCE, OUTPUT)
    above = jitter.edge_density("input", EDGE_VARIANCE, np.array([1e-30]), *transfers(1.0, 0.0), REFERENCE, OUTPUT)
    assert at_dc == pytest.approx([2 * EDGE_VARIANCE / REFERENCE], rel=1e-12)
    assert above == pytest.approx([0.0], abs=1e-60)


def test_loop_edge_is_high_passed_with_its_aliases_low_passed():
    flicker = np.array([1e-30])
    at_dc = jitter.edge_density("loop", EDGE_VARIANCE, flicker, *transfers(0.0, 1.0), REFERENCE, OUTPUT)
    above = jitter.edge_density("loop", EDGE_VARIANCE, flicker, *transfers(1.0, 0.0), REFERENCE, OUTPUT)
    # at dc the loop holds the sampled edges, which leaves the output the aliases of the edges it skips
    assert at_dc == pytest.approx([2 * EDGE_VARIANCE * (1 / REFERENCE - 1 / OUTPUT)], rel=1e-12)
    assert above == pytest.approx([2 * EDGE_VARIANCE / OUTPUT + 1e-30], rel=1e-12)
    # an edge sampled at every output edge leaves nothing at dc
    assert jitter.edge_density("loop", EDGE_VARIANCE, flicker, *transfers(0.0, 1.0), REFERENCE,
                               REFERENCE) == pytest.approx([0.0], abs=1e-60)


def test_loop_edge_through_the_solved_loop():
    case = inputs()
    case["edges"]["spine"] = {"white_s2": EDGE_VARIANCE, "frequency": case["edges"]["retime"]["frequency"],
                              "flicker": np.zeros(8), "place": "loop"}
    result = jitter.solve(case)
    density = result["psd_by_source"]["spine"]
    assert result["frequency_hz"][0] < result["bandwidth_mhz"] * 1e6 / 100
    assert density[0] == pytest.approx(2 * EDGE_VARIANCE * (1 / REFERENCE - 1 / OUTPUT), rel=1e-3)
    assert density[-1] == pytest.approx(2 * EDGE_VARIANCE / OUTPUT, rel=0.1)
    retime = result["psd_by_source"]["retime"]
    assert retime[-1] < retime[0] / 50


@pytest.mark.parametrize("place, variance, flicker, output, message", [
    ("output", EDGE_VARIANCE, np.zeros(1), OUTPUT, "place"),
    ("loop", -EDGE_VARIANCE, np.zeros(1), OUTPUT, "negative"),
    ("loop", float("nan"), np.zeros(1), OUTPUT, "finite"),
    ("input", EDGE_VARIANCE, np.zeros(2), OUTPUT, "one frequency grid"),
    ("input", EDGE_VARIANCE, np.array([np.inf]), OUTPUT, "finite"),
    ("loop", EDGE_VARIANCE, np.zeros(1), REFERENCE / 2, "below the reference"),
])
def test_garbled_edge_fails(place, variance, flicker, output, message):
    with pytest.raises(ValueError, match=message):
        jitter.edge_density(place, variance, flicker, *transfers(0.5, 0.5), REFERENCE, output)


def test_edge_of_an_unknown_place_fails_the_budget():
    case = inputs()
    case["edges"]["retime"]["place"] = "output"
    with pytest.raises(ValueError, match="place"):
        jitter.solve(case)


# kick response and edge terms of the ngspice runs

def kicked_ring(period, kicks, step=1e-12, stop=12e-9):
    """p1 - n1 of a sinusoidal ring without and with kicks, each kick a lasting shift of every later crossing."""
    time = np.arange(0, stop, step)
    shift = np.zeros_like(time)
    for moment, amount in kicks:
        shift += np.where(time > moment, amount, 0.0)
    return time, 0.4 * np.sin(2 * np.pi * time / period), 0.4 * np.sin(2 * np.pi * (time - shift) / period)


def test_kick_response_reads_each_shift_and_phase():
    from menhir import ringnoise
    period = 250e-12
    plan = [("p1", 2.0e-9 + 0.1 * period, 1.0), ("n1", 3.0e-9 + 0.6 * period, 1.0), ("p1", 4.0e-9 + 0.35 * period, 2.0)]
    time, baseline, kicked = kicked_ring(period, [(moment, amount) for (_, moment, _), amount
                                                  in zip(plan, (120e-15, -40e-15, 300e-15))])
    rows = ringnoise.kick_response(plan, period, time, baseline, kicked)
    assert [row["shift"] for row in rows] == pytest.approx([120e-15, -40e-15, 300e-15], abs=0.5e-15)
    # a sine crosses zero rising at whole periods, so the phase is the kick's offset plus half its width
    assert [row["phase"] for row in rows] == pytest.approx([0.1 + 0.004, 0.6 + 0.004, 0.35 + 0.004], abs=1e-6)


def test_kick_response_ignores_a_glitch_on_a_crossing():
    from menhir import ringnoise
    period = 250e-12
    # the kick lands on a falling crossing and lifts the node back over zero for about a picosecond
    kick = 3.0e-9 + period / 2
    time, baseline, kicked = kicked_ring(period, [(kick, 80e-15)], step=0.1e-12, stop=6e-9)
    kicked += np.clip(1 - np.abs(time - kick - 1.0e-12) / 0.5e-12, 0, None) * 0.02
    row, = ringnoise.kick_response([("p1", kick, 1.0)], period, time, baseline, kicked)
    assert row["shift"] == pytest.approx(80e-15, abs=0.5e-15)
    assert ringnoise.ring_crossings(time, kicked, period)[0].size == ringnoise.ring_crossings(time, baseline,
                                                                                              period)[0].size


def test_kick_response_fails_when_the_runs_differ_before_the_kicks():
    from menhir import ringnoise
    period = 250e-12
    time, baseline, kicked = kicked_ring(period, [(1.0e-9, 50e-15)])
    with pytest.raises(ringnoise.NoiseError, match="before the first kick"):
        ringnoise.kick_response([("p1", 3.0e-9, 1.0)], period, time, baseline, kicked)


def test_kick_response_fails_on_a_lost_crossing():
    from menhir import ringnoise
    period = 250e-12
    time, baseline, kicked = kicked_ring(period, [(3.0e-9, 50e-15)])
    kicked[time > 8e-9] = 0.1
    with pytest.raises(ringnoise.NoiseError, match="ring crossings with kicks"):
        ringnoise.kick_response([("p1", 3.0e-9, 1.0)], period, time, baseline, kicked)


def test_edge_terms_of_a_known_node():
    from menhir import ringnoise
    frequency = np.geomspace(1e3, 1e10, 8)
    times = np.linspace(0, 6e-12, 4)
    white, current, slew, kelvin = 4e-22, 50e-6, 0.08e12, 300.0
    found = [[{"frequency": frequency, "white": np.full((1, 8), white), "flicker": np.full((1, 8), 1e-18 / frequency),
               "current": -current}] for _ in times]
    window = {"node": "x", "times": times, "first": 0, "slew": slew}
    term, = ringnoise.edge_terms([window], found, frequency, kelvin)
    expected = white / 2 * 6e-12 / current ** 2 + ringnoise.BOLTZMANN * kelvin / (current * slew)
    assert term["white_s2"] == pytest.approx(expected, rel=1e-12)
    assert term["flicker_s2_per_hz"] == pytest.approx(1e-18 / frequency * (6e-12 / current) ** 2, rel=1e-12)


def test_edge_window_starts_where_the_edge_leaves_its_rail():
    from menhir import ringnoise
    time = np.arange(0, 100e-12, 0.5e-12)
    voltage = np.clip((time - 40e-12) / 20e-12, 0, 1) * 0.7
    times = ringnoise.edge_window(time, voltage, 50e-12, True, 0.0, 0.7, points=3)
    assert times == pytest.approx([42e-12, 46e-12, 50e-12], abs=0.26e-12)
    falling = ringnoise.edge_window(time, 0.7 - voltage, 50e-12, False, 0.0, 0.7, points=3)
    assert falling == pytest.approx(times, abs=1e-18)
    with pytest.raises(ringnoise.NoiseError, match="never rests"):
        ringnoise.edge_window(time, np.full(time.size, 0.35), 50e-12, True, 0.0, 0.7)


# nodes that the held-node noise runs leave free, and their nodesets
NESTED = """
.subckt inner a b vdd vss
Np mid a vdd vdd pmos_lvt l=20n nfin=2 $ a device
rload mid b {1k*res_scale}
cx hidden vss 1f
.ends
.subckt outer in out vdd vss
xi in node vdd vss inner
xj node out vdd vss inner w=2
Nn out in vss vss nmos_lvt l=20n nfin=1
.ends
"""


def test_internal_nodes_walk_every_level_and_skip_ports():
    found = ringnoise.internal_nodes(NESTED, {"xtop": "outer"})
    assert found == ["xtop.node", "xtop.xi.mid", "xtop.xi.hidden", "xtop.xj.mid", "xtop.xj.hidden"]


def test_internal_nodes_of_a_missing_subcircuit_or_element_kind_fail():
    with pytest.raises(ValueError):
        ringnoise.internal_nodes(NESTED, {"xtop": "nothing"})
    with pytest.raises(ValueError):
        ringnoise.internal_nodes(NESTED.replace("rload", "lload"), {"xtop": "outer"})


def test_nodeset_takes_each_node_mean_over_the_stretch():
    time = np.linspace(0, 10e-9, 101)
    waves = {"time": time, "v(a.b)": np.where(time < 5e-9, 0.0, 0.4), "v(c)": 0.1 + 0 * time}
    lines = ringnoise.nodeset_lines(waves, ["a.b", "c"], 6e-9, 9e-9)
    assert lines == [".nodeset v(a.b)=0.4 v(c)=0.1"]
    with pytest.raises(ringnoise.NoiseError):
        ringnoise.nodeset_lines(waves, ["a.b", "missing"], 6e-9, 9e-9)
    with pytest.raises(ringnoise.NoiseError):
        ringnoise.nodeset_lines(waves, ["a.b"], 11e-9, 12e-9)


def test_operating_point_failure_is_read_from_the_log(tmp_path):
    log = tmp_path / "ring_noise.log"
    assert not ringnoise.operating_point_failed(log)
    log.write_text("Warning: source stepping failed\nError: The operating point could not be simulated successfully.\n")
    assert ringnoise.operating_point_failed(log)
    log.write_text("Error: no such plot named noise3\n")
    assert not ringnoise.operating_point_failed(log)
