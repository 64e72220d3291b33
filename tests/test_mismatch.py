import re

import numpy as np
import pytest

from menhir import mismatch, spice

BODY = """.subckt pair a b vdd vss
Npa b a vdd vdd pmos_lvt l=20n nfin=2 $ first
* a comment line
Nna b a vss vss nmos_lvt l=20n nfin=1
cb b vss 1f
.ends
.subckt other a b vdd vss
Npo b a vdd vdd pmos_lvt l=20n nfin=2
Nno b a vss vss nmos_lvt l=20n nfin=1
.ends
"""


def offsets(text):
    return {line.split()[0]: float(re.search(r"delvtrand=(\S+)", line).group(1))
            for line in text.splitlines() if "delvtrand=" in line}


def parameters(text):
    return {name: float(value) for name, value in re.findall(r"(\w+)=(\S+)", text)}


# draws per name

def test_two_instances_of_one_subcircuit_draw_apart():
    values = mismatch.draw(3, ["xspine.x3.n", "xspine.x4.n", "xreturn.x3.n"])
    assert len(set(values.values())) == 3
    assert all(0 < abs(value) < 0.06 for value in values.values())


def test_spine_parameters_hold_every_segment_and_differ_per_instance():
    spine = parameters(mismatch.spine_parameters(5, "xspine"))
    back = parameters(mismatch.spine_parameters(5, "xreturn"))
    assert list(spine) == [f"dvt{device}{index}" for index in range(1, 9) for device in "pn"]
    assert len(set(spine.values())) == 16
    assert all(spine[name] != back[name] for name in spine)
    drawn = mismatch.draw(5, ["xspine.x3.p", "xspine.x3.n"])
    assert spine["dvtp3"] == pytest.approx(drawn["xspine.x3.p"], abs=1e-6)
    assert spine["dvtn3"] == pytest.approx(drawn["xspine.x3.n"], abs=1e-6)


def test_sigma_scales_the_same_draw():
    names = ["a.p", "a.n", "b.p"]
    one, two = mismatch.draw(11, names), mismatch.draw(11, names, sigma=2 * mismatch.SIGMA_V)
    assert [two[name] for name in names] == pytest.approx([2 * one[name] for name in names], rel=1e-12)
    assert set(mismatch.draw(11, names, sigma=0).values()) == {0.0}


def test_a_seed_draws_the_same_whatever_the_order_of_the_names():
    names = [f"xspine.x{index}.{device}" for index in range(1, 9) for device in "pn"]
    forward = mismatch.draw(2, names)
    backward = mismatch.draw(2, names[::-1])
    alone = mismatch.draw(2, ["xspine.x5.p"])
    assert forward == backward
    assert alone["xspine.x5.p"] == forward["xspine.x5.p"]


def test_a_seed_offsets_a_cell_the_same_whatever_the_netlist_order():
    cells = BODY.split(".ends\n")
    swapped = cells[1] + ".ends\n" + cells[0] + ".ends\n"
    first = offsets(mismatch.cell_offsets(BODY, ["pair", "other"], 4))
    second = offsets(mismatch.cell_offsets(swapped, ["other", "pair"], 4))
    assert first == second
    drawn = mismatch.draw(4, ["pair.Npa", "pair.Nna", "other.Npo", "other.Nno"])
    assert first == pytest.approx({name.split(".")[1]: value for name, value in drawn.items()}, abs=1e-6)


def test_different_seeds_draw_different_offsets():
    names = ["xspine.x1.p", "xspine.x1.n"]
    values = [tuple(mismatch.draw(seed, names).values()) for seed in range(1, 9)]
    assert len(set(values)) == 8
    assert mismatch.spine_parameters(1, "xspine") != mismatch.spine_parameters(2, "xspine")


def test_sigma_of_many_draws_is_ten_millivolts():
    names = [f"xcell{index}.n" for index in range(4000)]
    values = np.array(list(mismatch.draw(9, names).values()))
    assert mismatch.SIGMA_V == 0.010
    assert abs(values.mean()) < 0.001
    assert np.std(values) == pytest.approx(0.010, rel=0.05)


# offsets written into cell bodies

def test_cell_offsets_touch_only_the_listed_cells_and_keep_comments():
    text = mismatch.cell_offsets(BODY, ["pair"], 1)
    lines = text.splitlines()
    assert re.fullmatch(r"Npa b a vdd vdd pmos_lvt l=20n nfin=2 delvtrand=-?0\.\d{6} \$ first", lines[1])
    assert "delvtrand=" in lines[3]
    assert lines[4] == "cb b vss 1f"
    assert "delvtrand" not in "".join(lines[6:])
    assert text.endswith("\n")


@pytest.mark.parametrize("text, cells, message", [
    (BODY.replace("nfin=1\ncb", "nfin=1 delvtrand=0.01\ncb"), ["pair"], "already has"),
    (BODY.replace("nfin=1\ncb", "nfin=1\n+ delvtrand=0.01\ncb"), ["pair"], "already has"),
    (BODY, ["absent"], "not in the netlist"),
    (BODY + BODY, ["pair"], "defined twice"),
    (BODY.replace(".ends\n.subckt other", ".subckt other"), ["pair"], "inside"),
    (BODY.rsplit(".ends", 1)[0], ["other"], "no .ends"),
    (BODY.replace("Nna b a", "Npa b a"), ["pair"], "twice"),
    ("", ["pair"], "empty"),
    (BODY, [], "empty"),
    (BODY, "pair", "collection"),
    (BODY, ["pair", "pair"], "repeated"),
])
def test_garbled_netlist_fails(text, cells, message):
    with pytest.raises(ValueError, match=message):
        mismatch.cell_offsets(text, cells, 1)


@pytest.mark.parametrize("seed, names, sigma, message", [
    (None, ["a.n"], 0.01, "not an integer"),
    (1.5, ["a.n"], 0.01, "not an integer"),
    ("1", ["a.n"], 0.01, "not an integer"),
    (True, ["a.n"], 0.01, "not an integer"),
    (-1, ["a.n"], 0.01, "negative"),
    (1, ["a.n"], -0.01, "negative"),
    (1, ["a.n"], float("nan"), "finite"),
    (1, ["a.n", "a.n"], 0.01, "twice"),
    (1, ["a.n", ""], 0.01, "empty"),
    (1, ["a n"], 0.01, "blanks"),
    (1, [3], 0.01, "empty"),
    (1, "a.n", 0.01, "collection"),
    (1, None, 0.01, "collection"),
])
def test_garbled_draw_fails(seed, names, sigma, message):
    with pytest.raises(ValueError, match=message):
        mismatch.draw(seed, names, sigma)


@pytest.mark.parametrize("seed, instance, segments", [
    (None, "xspine", 8), (1, "", 8), (1, "x spine", 8), (1, "xspine", 0), (1, "xspine", 2.0), (1, None, 8),
])
def test_garbled_spine_request_fails(seed, instance, segments):
    with pytest.raises(ValueError):
        mismatch.spine_parameters(seed, instance, segments)


# the offsets reach the kit's devices

def run(tmp_path, name, lines, analysis, measures):
    deck = "\n".join([f"* {name}", spice.header("tt"), spice.netlist(["spine_segment"]), spice.parents("spine"),
                      "vdd vdd 0 0.7", "vss vss 0 0", *lines, ".control", analysis, *measures, ".endc", ".end"])
    log = spice.run(deck + "\n", tmp_path, name)["log"]
    values = {}
    for measure in measures:
        name = measure.split()[2]
        found = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)", log, re.M)
        assert found, f"{name} not measured"
        values[name] = float(found[-1])
    return values


def test_segments_given_different_offsets_switch_at_different_levels(tmp_path):
    """A positive delvtrand lowers the device's threshold magnitude in this kit's BSIM-CMG, so an nmos offset
    lowers an inverter's trip point and a pmos offset raises it, each by about half the offset."""
    drawn = parameters(mismatch.spine_parameters(3, "xc"))
    segments = {"plain": "", "nlow": "dvtn=0.05", "nhigh": "dvtn=-0.05", "phigh": "dvtp=0.05",
                "drawn": f"dvtp={drawn['dvtp1']:.6f} dvtn={drawn['dvtn1']:.6f}"}
    lines = ["vin in 0 0.35", *[f"x{name} in {name} vdd vss spine_segment {text}" for name, text in segments.items()]]
    measures = [f"meas dc {name}trip find v(in) when v({name})=0.35" for name in segments]
    trip = run(tmp_path, "trip", lines, "dc vin 0.2 0.5 0.0001", measures)
    plain = trip["plaintrip"]
    assert plain == pytest.approx(0.345, abs=0.02)
    assert trip["nlowtrip"] - plain == pytest.approx(-0.026, abs=0.008)
    assert trip["nhightrip"] - plain == pytest.approx(0.026, abs=0.008)
    assert trip["phightrip"] - plain == pytest.approx(0.026, abs=0.008)
    assert trip["drawntrip"] - plain == pytest.approx(0.52 * (drawn["dvtp1"] - drawn["dvtn1"]), abs=0.003)


def test_spine_passes_each_segment_its_own_offsets(tmp_path):
    """The input rises, so the third segment's nmos pulls its output down: a lower nmos threshold there speeds
    that edge alone."""
    lines = ["vin in 0 pulse(0 0.7 50p 10p 10p 200p 500p)", "xa in enda vdd vss spine dvtn3=0.05",
             "xb in endb vdd vss spine", f"xc in endc vdd vss spine {mismatch.spine_parameters(3, 'xc')}"]
    measures = []
    for spine in "abc":
        for stage, (before, after) in {2: ("s1", "s2"), 3: ("s2", "s3"), 4: ("s3", "s4")}.items():
            sense = "fall" if stage % 2 else "rise"
            measures.append(f"meas tran {spine}{stage} trig v(x{spine}.{before}) val=0.35 {'rise' if stage % 2 else 'fall'}=1 "
                            f"targ v(x{spine}.{after}) val=0.35 {sense}=1")
    delay = run(tmp_path, "delay", lines, "tran 0.1p 400p", measures)
    assert delay["b3"] == pytest.approx(delay["b2"], rel=0.5)
    assert delay["a3"] - delay["b3"] < -0.05 * delay["b3"]
    assert delay["a2"] == pytest.approx(delay["b2"], abs=0.02 * delay["b2"])
    assert delay["a4"] == pytest.approx(delay["b4"], abs=0.05 * delay["b4"])
    assert all(abs(delay[f"c{stage}"] - delay[f"b{stage}"]) > 0.01e-12 for stage in (2, 3, 4))
