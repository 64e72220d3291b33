import math
import re

import numpy as np
import pytest

from menhir import dcosweep, mismatch

VDD = 0.7
# the top of the ring's own swing at tt, about 0.6 of the supply
HIGH = 0.42
# the forward chain of the crossed ring, each node driving the next
CHAIN = ("p1", "p2", "p3", "p4", "n1", "n2", "n3", "n4")


def ic_values(text):
    lines = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(lines) == 1
    return {node: float(value) for node, value in re.findall(r"v\(xdco\.(\w+)\)=(\S+)", lines[0])}


# common-mode states

@pytest.mark.parametrize("pattern, high", [("odd", {"p1", "n1", "p3", "n3"}), ("even", {"p2", "n2", "p4", "n4"})])
def test_common_mode_state_ties_each_p_node_to_its_n_node_and_alternates(pattern, high):
    state = dcosweep.common_mode(pattern, HIGH)
    assert set(state) == set(dcosweep.RING_NODES)
    for stage in range(1, 5):
        assert state[f"p{stage}"] == state[f"n{stage}"]
    assert {node for node, value in state.items() if value > 0} == high
    assert all(state[node] == pytest.approx(HIGH) for node in high)
    # every inverter of the even ring sees its input and output at opposite levels
    for node, after in zip(CHAIN, CHAIN[1:] + CHAIN[:1]):
        assert (state[node] > 0) != (state[after] > 0)


def test_the_two_common_mode_states_are_complements():
    odd, even = dcosweep.common_mode("odd", HIGH), dcosweep.common_mode("even", HIGH)
    assert all((odd[node] > 0) != (even[node] > 0) for node in dcosweep.RING_NODES)


@pytest.mark.parametrize("pattern", ["", "both", None, "ODD", "alternate"])
def test_unknown_common_mode_pattern_fails(pattern):
    with pytest.raises(ValueError):
        dcosweep.common_mode(pattern, HIGH)


@pytest.mark.parametrize("high", [0, -0.42, float("nan"), None, True, "0.42"])
def test_common_mode_state_needs_a_level(high):
    with pytest.raises(ValueError):
        dcosweep.common_mode("odd", high)
    with pytest.raises(ValueError):
        dcosweep.random_state(1, high)


# held deck

def test_held_deck_starts_powered_and_holds_the_nodes_for_its_operating_point():
    text = dcosweep.deck([(0, 63)], [], 10e-9, 5e-12, "tt", held=dcosweep.common_mode("even", HIGH))
    lines = text.splitlines()
    assert "Vsupply vdd 0 {vdd}" in lines
    assert ic_values(text) == pytest.approx({"p1": 0, "p2": 0.42, "p3": 0, "p4": 0.42,
                                             "n1": 0, "n2": 0.42, "n3": 0, "n4": 0.42})
    # fine code 63 holds its six lines high from the start, band 0 its five low, with no ramp
    assert "Vcode10 code10 0 PWL(0 0.7)" in lines and "Vcode0 code0 0 PWL(0 0)" in lines
    assert not any("1e-10" in line for line in lines if line.startswith(("Vsupply", "Vcode")))
    assert "uic" not in text.lower()


def test_power_up_deck_ramps_and_holds_nothing():
    text = dcosweep.deck([(0, 63)], [], 10e-9, 5e-12, "tt")
    assert "Vsupply vdd 0 PWL(0 0 1e-10 {vdd})" in text.splitlines()
    assert "Vcode10 code10 0 PWL(0 0 1e-10 0.7)" in text.splitlines()
    assert ".ic " not in text


@pytest.mark.parametrize("held, switches", [({}, []), ({"p5": 0.1}, []), ({"out": 0.1}, []),
                                            ({"p1": -0.1}, []), ({"p1": 0.8}, []), ({"p1": "0.3"}, []),
                                            (dcosweep.common_mode("odd", HIGH), [5e-9])])
def test_garbled_held_deck_fails(held, switches):
    codes = [(0, 0)] * (len(switches) + 1)
    with pytest.raises(ValueError):
        dcosweep.deck(codes, switches, 10e-9, 5e-12, "tt", held=held)


# random states

def test_random_state_repeats_for_its_seed_and_moves_with_another():
    first, again, other = (dcosweep.random_state(seed, HIGH) for seed in (1, 1, 2))
    assert first == again
    assert set(first) == set(dcosweep.RING_NODES)
    assert all(first[node] != other[node] for node in dcosweep.RING_NODES)
    states = [dcosweep.random_state(seed, HIGH) for seed in range(20)]
    values = np.array([list(state.values()) for state in states])
    top = HIGH
    assert values.min() >= 0 and values.max() <= top < VDD
    # spread over the ring's swing, not bunched at one level
    assert values.min() < 0.05 * top and values.max() > 0.95 * top
    assert np.mean(values) == pytest.approx(top / 2, rel=0.1)
    assert len({tuple(state.values()) for state in states}) == 20


@pytest.mark.parametrize("seed", [-1, 1.5, None, True, "1"])
def test_random_state_needs_an_integer_seed(seed):
    with pytest.raises(ValueError):
        dcosweep.random_state(seed, HIGH)


def test_random_state_deck_is_seeded():
    def make(seed):
        return dcosweep.deck([(6, 32)], [], 10e-9, 5e-12, "tt", held=dcosweep.random_state(seed, HIGH), seed=seed)

    first, again, other = make(3), make(3), make(4)
    assert first == again
    assert ic_values(first) != ic_values(other)
    assert all(0 <= value <= VDD for value in ic_values(first).values())
    assert "Vsupply vdd 0 {vdd}" in first.splitlines()
    assert ".options rshunt=1e10" in first.splitlines()
    assert "rshunt" not in dcosweep.deck([(6, 32)], [], 10e-9, 5e-12, "tt", seed=3)


# mismatch on every device

def offsets(text):
    """delvtrand value of every device line with a number, by subcircuit and device."""
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell and words and words[0][0] in "nN":
            value = re.search(r"delvtrand=([-\d.e]+)", line)
            if value:
                found[f"{cell}.{words[0]}"] = float(value.group(1))
    return found


def test_seeded_deck_gives_every_device_its_own_offset():
    text = dcosweep.deck([(6, 32)], [], 10e-9, 5e-12, "tt", seed=5)
    drawn = offsets(text)
    devices = dcosweep.count_devices(text)
    # every device under the dco, and the load's two through its instance parameters
    assert len(drawn) == devices - 2
    assert drawn == pytest.approx(mismatch.draw(5, list(drawn)), abs=1e-6)
    assert max(abs(value) for value in drawn.values()) < 6 * mismatch.SIGMA_V
    assert np.std(list(drawn.values())) == pytest.approx(mismatch.SIGMA_V, rel=0.3)
    # the eight coarse banks and the 48 varactor pairs are copies, one for each instance
    assert len({name for name in drawn if name.startswith("coarse_bank_")}) == 8 * 5
    assert len({name for name in drawn if name.startswith("varactor_pair_")}) == 48 * 2
    assert drawn["coarse_bank_xcoarsep1.Nc0"] != drawn["coarse_bank_xcoarsen1.Nc0"]
    assert drawn["varactor_pair_xfinep1_x0.Nvn"] != drawn["varactor_pair_xfinep2_x0.Nvn"]
    load = re.search(r"^Xload out spine vdd vss spine_segment dvtp=(\S+) dvtn=(\S+)$", text, re.M)
    assert load and float(load.group(1)) != float(load.group(2))


def bodies(text):
    found, cell = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
            found[cell] = []
        elif words and words[0].lower() == ".ends":
            cell = None
        elif cell and words and not words[0].startswith("*"):
            found[cell].append(re.sub(r" delvtrand=[-\d.e]+", "", line.split(" $ ")[0].rstrip()))
    return found


def test_seeded_deck_copies_every_cell_unchanged_but_for_its_offsets():
    plain = bodies(dcosweep.deck([(6, 32)], [], 10e-9, 5e-12, "tt"))
    seeded = bodies(dcosweep.deck([(6, 32)], [], 10e-9, 5e-12, "tt", seed=5))
    copies = {name: max((cell for cell in plain if name.startswith(cell + "_")), key=len)
              for name in seeded if name not in plain}
    assert sorted(copies.values()).count("coarse_bank") == 8
    assert sorted(copies.values()).count("varactor_pair") == 48
    assert {"ring_xring", "bias_xbias", "bank_driver_xdriver", "d2s_xout"} <= set(copies)
    for name, cell in copies.items():
        if cell != "fine_bank":
            assert seeded[name] == plain[cell]
    # a fine bank copy calls its own varactor pairs, with the same fins
    assert seeded["fine_bank_xfinep1"][0] == "X0 node f0 f0b vdd vss varactor_pair_xfinep1_x0 nn=10 np=3"
    assert [line.split()[7:] for line in seeded["fine_bank_xfinen4"]] == [line.split()[7:]
                                                                          for line in plain["fine_bank"]]
    assert "xring p1 p2 p3 p4 n1 n2 n3 n4 vring vss ring_xring" in seeded["dco"]


def test_seeds_draw_apart_and_repeat():
    first, again, other = (offsets(dcosweep.mismatched_netlist(seed)) for seed in (7, 7, 8))
    assert first == again
    assert first.keys() == other.keys()
    assert all(first[name] != other[name] for name in first)


@pytest.mark.parametrize("text", ["", ".subckt dco a b\nxa a b missing\n.ends\n", ".subckt ring a b\nNa a b vss vss"
                                  " nmos_lvt l=20n nfin=1\n.ends\n", ".subckt dco a b\nxa a b dco\n.ends\n"])
def test_garbled_netlist_for_mismatch_fails(text):
    with pytest.raises(ValueError):
        dcosweep.mismatched_netlist(1, text=text)


# start judged on the differential pairs

def run(start=None, stop=30e-9, frequency=2.5e9, fall=12e-9, latched=-3e-3, die=None, step=5e-12):
    """Ring nodes of a four-stage differential ring whose pairs swing from start (None: never) until die, and
    the bias's start signal falling at fall."""
    time = np.arange(0, stop, step)
    waves = []
    on = np.zeros_like(time) if start is None else (time >= start).astype(float)
    if die is not None:
        on[time >= die] = 0.0
    for index in range(4):
        phase = 2 * math.pi * frequency * (time - (start or 0)) - index * math.pi / 4
        swing = 0.2 * np.sin(phase) * on + latched / 2 * (1 - on)
        waves.append((0.2 + swing, 0.2 - swing))
    ring = [plus for plus, _ in waves] + [minus for _, minus in waves]
    signal = np.where(time < fall, VDD, 0.0) if fall is not None else np.full_like(time, VDD)
    return {"name": "test run", "time": time, "ring": ring, "extra": {dcosweep.STARTUP_NODE: signal}}


def test_start_is_read_where_the_pairs_begin_to_swing():
    found = dcosweep.ring_start(run(start=3e-9), VDD)
    assert found["start_s"] == pytest.approx(3e-9, abs=0.2e-9)
    assert found["bias_start_end_s"] == pytest.approx(12e-9, abs=10e-12)
    assert found["frequency"] == pytest.approx(2.5e9, rel=1e-3)
    later = dcosweep.ring_start(run(start=8e-9), VDD)
    assert later["start_s"] == pytest.approx(8e-9, abs=0.2e-9)


def test_latched_ring_has_no_start():
    assert dcosweep.ring_start(run(start=None), VDD)["start_s"] is None
    assert dcosweep.ring_start(run(start=None), VDD, powered=False)["start_s"] is None


def test_ring_that_stops_again_has_no_start():
    assert dcosweep.ring_start(run(start=2e-9, die=20e-9), VDD)["start_s"] is None


def test_too_few_periods_after_the_bias_start_is_no_start():
    # 16 periods at 1 GHz need 16 ns after the fall at 12 ns; the run ends at 25 ns
    assert dcosweep.ring_start(run(start=2e-9, frequency=1e9, stop=25e-9), VDD)["start_s"] is None
    assert dcosweep.ring_start(run(start=2e-9, frequency=1e9, stop=25e-9), VDD, periods=8)["start_s"] is not None


def test_held_run_counts_periods_from_time_zero():
    outcome = run(start=1e-9, stop=12e-9, fall=None)
    del outcome["extra"]
    found = dcosweep.ring_start(outcome, VDD, periods=8, powered=False)
    assert found["start_s"] == pytest.approx(1e-9, abs=0.2e-9) and found["bias_start_end_s"] == 0.0


def test_power_up_whose_bias_start_never_falls_cannot_be_judged():
    with pytest.raises(ValueError):
        dcosweep.ring_start(run(start=3e-9, fall=None), VDD)
    with pytest.raises(KeyError):
        outcome = run(start=3e-9)
        del outcome["extra"]
        dcosweep.ring_start(outcome, VDD)


def test_power_up_whose_bias_start_never_rose_is_judged_from_time_zero():
    found = dcosweep.ring_start(run(start=None, fall=0.0), VDD)
    assert found["start_s"] is None and found["bias_start_end_s"] == 0.0
    found = dcosweep.ring_start(run(start=3e-9, fall=0.0), VDD)
    assert found["start_s"] == pytest.approx(3e-9, abs=0.2e-9) and found["bias_start_end_s"] == 0.0


def test_missing_ring_node_cannot_be_judged():
    outcome = run(start=3e-9)
    outcome["ring"] = outcome["ring"][:7]
    with pytest.raises(ValueError):
        dcosweep.ring_start(outcome, VDD)
    outcome = run(start=3e-9)
    outcome["ring"][2] = outcome["ring"][2][:-5]
    with pytest.raises(ValueError):
        dcosweep.ring_start(outcome, VDD)


def test_a_child_repeated_with_its_parent_is_drawn_once():
    text = dcosweep.spice.netlist(dcosweep.CELLS) + "\n" + dcosweep.spice.parents("dco")
    pair = text[text.index(".subckt varactor_pair"):text.index(".ends", text.index(".subckt varactor_pair")) + 5]
    repeated = pair.replace(" $ ", " $ copy: ") + " varactor_pair\n" + text
    assert offsets(dcosweep.mismatched_netlist(2, text=repeated)) == offsets(dcosweep.mismatched_netlist(2))
    with pytest.raises(ValueError):
        dcosweep.mismatched_netlist(2, text=pair.replace("nfin={nn}", "nfin=4") + "\n" + text)


def test_supply_steps_follow_the_ramp_and_add_up():
    text = dcosweep.deck([(20, 32)], [], 100e-9, 5e-12, "tt", supply_steps=[(30e-9, 0.01), (60e-9, -0.02)])
    source = next(line for line in text.splitlines() if line.startswith("Vsupply"))
    assert source == "Vsupply vdd 0 PWL(0 0 1e-10 0.7 3e-08 0.7 3.1e-08 0.71 6e-08 0.71 6.1e-08 0.69)"


@pytest.mark.parametrize("steps", [[(0.05e-9, 0.01)], [(30e-9, 0.01), (20e-9, 0.01)], [(30e-9, 0.06)]])
def test_supply_steps_out_of_order_or_too_large_fail(steps):
    with pytest.raises(ValueError):
        dcosweep.deck([(20, 32)], [], 100e-9, 5e-12, "tt", supply_steps=steps)


def test_slow_ramp_deck_starts_from_the_bias_off_with_the_start_high():
    text = dcosweep.deck([(6, 32)], [], 30e-9, 5e-12, slow_start=16e-9)
    assert "Vsupply vdd 0 {vdd}" in text
    assert "Vstart bias_start 0 PWL(0 0.7 1.6e-08 0.7 1.602e-08 0)" in text
    assert "v(xdco.xbias.gate)=0.7" in text and "v(xdco.xbias.mirror)=0" in text and "v(xdco.vring)=0" in text
    assert "v(xdco.p1)=0" in text


def test_power_up_deck_ramps_the_start_with_the_supply_and_drops_it():
    text = dcosweep.deck([(6, 32)], [], 30e-9, 5e-12)
    assert "Vstart bias_start 0 PWL(0 0 1e-10 0.7 1.2e-08 0.7 1.202e-08 0)" in text
    assert "vss bias_start dco" in text


@pytest.mark.parametrize("options", [{"switches": [1e-9]}, {"held": {"p1": 0.0}}, {"stop": 10e-9}])
def test_a_slow_ramp_start_with_switches_holds_or_past_the_run_fails(options):
    arguments = {"codes": [(6, 32)], "switches": [], "stop": 30e-9, **options}
    if options.get("switches"):
        arguments["codes"] = [(6, 32), (6, 33)]
    with pytest.raises(ValueError):
        dcosweep.deck(arguments["codes"], arguments["switches"], arguments["stop"], 5e-12,
                      held=options.get("held"), slow_start=16e-9)


def test_runs_fit_the_limit_with_the_fewest_cuts():
    # ten codes of 1 s each at 1 device-step a second with no lead: a limit of 5 gives two runs of five
    assert dcosweep.split_runs([1.0] * 10, 1.0, 0.0, 5.0) == [list(range(5)), list(range(5, 10))]
    assert dcosweep.split_runs([1.0] * 10, 1.0, 0.0, 10.0) == [list(range(10))]


def test_runs_cut_only_between_whole_blocks():
    # three blocks of four codes; an even cut in two would split the middle block, so it takes three runs
    groups = dcosweep.split_runs([1.0] * 12, 1.0, 0.0, 7.0, unit=4)
    assert groups == [list(range(0, 4)), list(range(4, 8)), list(range(8, 12))]
    # with room for two blocks a run, the cut falls after the first or the second block, never inside one
    groups = dcosweep.split_runs([1.0] * 12, 1.0, 0.0, 8.0, unit=4)
    assert len(groups) == 2 and all(len(group) % 4 == 0 for group in groups)


def test_the_lead_counts_in_every_run():
    # a lead of 1 s makes runs of five codes overrun a limit of 5, so there are three
    assert len(dcosweep.split_runs([1.0] * 10, 1.0, 1.0, 5.0)) == 3


@pytest.mark.parametrize("dwells, unit, limit", [([1.0] * 10, 3, 100.0), ([1.0] * 8, 4, 3.0), ([1.0] * 4, 0, 10.0)])
def test_blocks_that_cannot_be_kept_whole_fail(dwells, unit, limit):
    with pytest.raises(ValueError):
        dcosweep.split_runs(dwells, 1.0, 0.0, limit, unit)


def test_band_jumps_wait_the_lead_and_fine_jumps_their_settle():
    codes = [(10, 0), (10, 1), (10, 2), (10, 0), (10, 32), (11, 32), (21, 0), (21, 1), (21, 63)]
    assert dcosweep.code_waits(codes, 60e-9, 20e-9) == [0.0, 0.0, 0.0, 20e-9, 20e-9, 0.0, 60e-9, 0.0, 20e-9]
    # without a jump settle only the band jump waits
    assert dcosweep.code_waits(codes, 60e-9) == [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 60e-9, 0.0, 0.0]
    # a step down by one code waits no more than a step up
    assert dcosweep.code_waits([(5, 9), (5, 8), (5, 9)], 60e-9, 20e-9) == [0.0, 0.0, 0.0]


def test_negative_waits_fail():
    with pytest.raises(ValueError):
        dcosweep.code_waits([(0, 0), (0, 9)], -1e-9, 0.0)
    with pytest.raises(ValueError):
        dcosweep.code_waits([(0, 0), (0, 9)], 60e-9, -1e-9)
