import math

import numpy as np
import pytest

from menhir import ringnoise, spinenoise

FREQUENCY = np.geomspace(1e3, 1e10, 8)


def term(node, white_s2, flicker=1e-33, frequency=FREQUENCY):
    return {"node": node, "white_s2": white_s2, "frequency": frequency, "flicker_s2_per_hz": flicker / frequency}


# chains of repeaters

def test_chain_alternates_to_a_rising_end():
    found = spinenoise.chain("xspine", "out")
    assert found[0] == ("xspine.s1", False)
    assert found[-1] == ("out", True)
    assert [rising for _, rising in found] == [False, True] * 4
    assert len({node for node, _ in found}) == spinenoise.SEGMENTS


@pytest.mark.parametrize("segments", [7, 0, 2.0, None])
def test_chain_that_would_invert_its_end_fails(segments):
    with pytest.raises(ValueError):
        spinenoise.chain("xspine", "out", segments)


def test_places_of_the_chains():
    assert spinenoise.PLACES == {"spine": "loop", "return_line": "input", "reference_copy": "input"}
    assert set(spinenoise.CHAINS) == set(spinenoise.PLACES)


# timing jitter of an edge and of a path

def test_white_density_and_slope_give_the_closed_form_rms():
    # a node of 2 fF charged by 160 uA slews at 80 V/ns; 1e-22 A^2/Hz of white current over the 5 ps from the
    # rail to mid-swing, and kT/C held at the rail, each taken to time through that slope
    capacitance, current, density, kelvin = 2e-15, 160e-6, 1e-22, 300.0
    slope = current / capacitance
    times = np.linspace(0, 5e-12, 4)
    found = [[{"frequency": FREQUENCY, "white": np.full((2, 8), density / 2), "flicker": np.zeros((2, 8)),
               "current": current}] for _ in times]
    window = {"node": "x", "times": times, "first": 0, "slew": slope}
    result, = ringnoise.edge_terms([window], found, FREQUENCY, kelvin)
    charge = math.sqrt(density / 2 * 5e-12)
    thermal = math.sqrt(ringnoise.BOLTZMANN * kelvin / capacitance)
    expected = math.hypot(charge / capacitance, thermal) / slope
    assert math.sqrt(result["white_s2"]) == pytest.approx(expected, rel=1e-12)
    assert result["slew_v_per_s"] == slope


def test_a_path_adds_its_stages_in_power():
    nodes = [node for node, _ in spinenoise.chain("xreturn", "returned")]
    terms = [term(node, (35e-15) ** 2) for node in nodes] + [term("elsewhere", 1.0)]
    found = spinenoise.group(terms, nodes)
    assert math.sqrt(found["white_s2"]) == pytest.approx(35e-15 * math.sqrt(8), rel=1e-12)
    assert found["flicker"] == pytest.approx(8e-33 / FREQUENCY, rel=1e-12)


@pytest.mark.parametrize("garble, message", [
    (lambda terms: terms[1:], "no edge term"),
    (lambda terms: [dict(terms[0], white_s2=float("nan"))] + terms[1:], "not a finite variance"),
    (lambda terms: [dict(terms[0], white_s2=-1e-30)] + terms[1:], "not a finite variance"),
    (lambda terms: terms[:-1] + [term(terms[-1]["node"], 1e-30, frequency=FREQUENCY * 2)], "another frequency grid"),
    (lambda terms: terms[:-1] + [dict(terms[-1], flicker_s2_per_hz=-FREQUENCY)], "not finite or negative"),
])
def test_garbled_path_terms_fail(garble, message):
    nodes = [node for node, _ in spinenoise.chain("xspine", "out")]
    terms = [term(node, 1e-30) for node in nodes]
    with pytest.raises(ValueError, match=message):
        spinenoise.group(garble(terms), nodes)


def test_noise_circuit_swaps_every_source_for_a_supply():
    body = "\n".join(["* path", "vsupply vdd 0 pwl(0 0 1e-10 0.7)", "vbench vbench 0 pwl(0 0 1e-10 0.7)",
                      "vground vss 0 0", "vclock clocksource 0 pwl(0 0.7)", "varm armsource 0 pwl(0 0.7)",
                      "vref refsource 0 pwl(0 0.7)", "xspine drive out vdd vss spine", ".control", "tran 1p 1n",
                      ".endc"])
    lines = spinenoise.noise_circuit(body, 0.7).splitlines()
    assert lines == ["* path", "xspine drive out vdd vss spine", "Vsupply vdd 0 0.7", "Vbench vbench 0 0.7",
                     "Vground vss 0 0"]
