import pytest

from menhir import dcosweep


def test_common_mode_states_hold_each_p_node_at_its_n_node():
    odd = dcosweep.common_mode("odd", 0.7)
    even = dcosweep.common_mode("even", 0.7)
    for state in (odd, even):
        assert set(state) == set(dcosweep.RING_NODES)
        for stage in range(1, 5):
            assert state[f"p{stage}"] == state[f"n{stage}"]
    assert odd["p1"] == pytest.approx(0.42) and odd["p2"] == 0.0 and odd["p3"] == pytest.approx(0.42)
    assert even["p1"] == 0.0 and even["p2"] == pytest.approx(0.42) and even["n4"] == pytest.approx(0.42)


@pytest.mark.parametrize("pattern", ["", "both", None, "ODD"])
def test_unknown_common_mode_pattern_fails(pattern):
    with pytest.raises(ValueError):
        dcosweep.common_mode(pattern, 0.7)


def test_held_deck_starts_powered_and_holds_the_nodes_for_its_operating_point():
    text = dcosweep.deck([(0, 63)], [], 10e-9, 2e-12, "tt", held=dcosweep.common_mode("even", 0.7))
    assert "Vsupply vdd 0 {vdd}" in text.splitlines()
    ic = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert ic == [".ic v(xdco.p1)=0 v(xdco.p2)=0.42 v(xdco.p3)=0 v(xdco.p4)=0.42 v(xdco.n1)=0 v(xdco.n2)=0.42"
                  " v(xdco.n3)=0 v(xdco.n4)=0.42"]
    # fine code 63 holds its six lines high from the start, band 0 its five low
    assert "Vcode10 code10 0 PWL(0 0.7)" in text and "Vcode0 code0 0 PWL(0 0)" in text
    assert "uic" not in text


def test_power_up_deck_ramps_and_holds_nothing():
    text = dcosweep.deck([(0, 63)], [], 10e-9, 2e-12, "tt")
    assert "Vsupply vdd 0 PWL(0 0 1e-10 {vdd})" in text
    assert ".ic " not in text


@pytest.mark.parametrize("held, switches", [({}, []), ({"p5": 0.1}, []), ({"out": 0.1}, []),
                                            (dcosweep.common_mode("odd", 0.7), [5e-9])])
def test_garbled_held_deck_fails(held, switches):
    codes = [(0, 0)] * (len(switches) + 1)
    with pytest.raises(ValueError):
        dcosweep.deck(codes, switches, 10e-9, 2e-12, "tt", held=held)
