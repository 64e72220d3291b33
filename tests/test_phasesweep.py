from pathlib import Path

import numpy as np
import pytest

from menhir import phasesweep

RAMP = 2e-12
VDD = 0.7
PERIOD = 1 / phasesweep.DCO_HZ
DELAYS = {"spine": 70e-12, "returned": 130e-12, "reference": 9e-12}


def wave(rises, falls, stop):
    points = [(0.0, 0.0)]
    for when, level in sorted([(edge, VDD) for edge in rises] + [(edge, 0.0) for edge in falls]):
        points += [(when - RAMP / 2, points[-1][1]), (when + RAMP / 2, level)]
    points.append((max(stop, points[-1][0] + 1e-9), points[-1][1]))
    time, voltage = np.array(points).T
    return time, voltage


def sweep_waves(skews_ps, early, duty=0.3):
    """One cycle a skew after the settling cycle: the spine end and returned clock on every source edge, the
    retimed feedback 20 ps after the tested returned edge, the pin skew ahead of the spine end, the replica 70 ps
    after the pin, and early set from 0.5 ns after each pin."""
    count = (len(skews_ps) + 3) * phasesweep.PERIODS
    stop = phasesweep.source_edge(count)
    sources = np.array([phasesweep.source_edge(index) for index in range(count)])
    out = sources + DELAYS["spine"]
    returned = sources + DELAYS["returned"]
    fb, pins, early_rises, early_falls = [], [], [], []
    for cycle, skew in enumerate([0.0, *skews_ps]):
        tested = (cycle + 1) * phasesweep.PERIODS + phasesweep.TESTED
        fb.append(returned[tested] + 20e-12)
        pins.append(out[tested] - skew * 1e-12)
        level = early[cycle - 1] if cycle else False
        (early_rises if level else early_falls).append(pins[-1] + 0.5e-9)
    fb, pins = np.array(fb), np.array(pins)
    waves = {"out": wave(out, out + duty * PERIOD, stop),
             "returned": wave(returned, returned + duty * PERIOD, stop),
             "fb": wave(fb, fb + 4 * PERIOD, stop),
             "ref": wave(pins, pins + phasesweep.REFERENCE_PERIOD / 2, stop),
             "refq": wave(pins + 70e-12, pins + 470e-12, stop)}
    time = np.linspace(0.0, stop, 20001)
    level = np.zeros_like(time)
    for when in sorted(early_rises + early_falls):
        level[time >= when] = VDD if when in early_rises else 0.0
    waves["early"] = (time, level)
    return waves


def test_decisions_read_skew_and_decision_of_each_cycle():
    rows = phasesweep.decisions(sweep_waves([-6.0, 3.5, 9.0], [True, False, False]), VDD, 3, DELAYS)
    assert [row["skew_ps"] for row in rows] == pytest.approx([-6.0, 3.5, 9.0], abs=0.05)
    assert [row["early"] for row in rows] == [True, False, False]
    assert [row["fb_clk_q_ps"] for row in rows] == pytest.approx([20.0] * 3, abs=0.05)
    assert [row["ref_clk_q_ps"] for row in rows] == pytest.approx([70.0] * 3, abs=0.05)


def test_decisions_missing_feedback_edge_fails():
    waves = sweep_waves([2.0], [True])
    waves["fb"] = wave([0.1e-9], [0.2e-9], waves["fb"][0][-1])
    with pytest.raises(phasesweep.SweepError):
        phasesweep.decisions(waves, VDD, 1, DELAYS)


def test_decisions_missing_signal_fails():
    waves = sweep_waves([2.0], [True])
    del waves["early"]
    with pytest.raises(phasesweep.SweepError):
        phasesweep.decisions(waves, VDD, 1, DELAYS)


def test_decisions_read_past_the_run_fail():
    waves = sweep_waves([2.0], [True])
    cut = waves["early"][0] < waves["early"][0][-1] * 0.7
    waves["early"] = (waves["early"][0][cut], waves["early"][1][cut])
    with pytest.raises((phasesweep.SweepError, ValueError)):
        phasesweep.decisions(waves, VDD, 1, DELAYS)


def test_static_error_takes_the_worst_seed_on_the_systematic_side():
    assert phasesweep.static_error(-1.5, [-1.2, -2.4]) == pytest.approx((-2.4, 0.9))
    assert phasesweep.static_error(-1.5, [-2.4, -1.2]) == pytest.approx((-2.4, 0.9))
    # a seed far on the other side still counts, on the systematic flip's side
    assert phasesweep.static_error(1.5, [2.0, -0.1]) == pytest.approx((3.1, 1.6))
    assert phasesweep.static_error(1.5, [-0.1, 2.0]) == pytest.approx((3.1, 1.6))


@pytest.mark.parametrize("systematic, seeds", [(1.0, []), (float("nan"), [1.0]), (1.0, [None]), ("x", [1.0])])
def test_garbled_static_error_fails(systematic, seeds):
    with pytest.raises((phasesweep.SweepError, ValueError)):
        phasesweep.static_error(systematic, seeds)


def test_deck_draws_each_copy_by_its_own_path():
    cells = "\n".join(f".subckt {name} a b vdd vss\nNa b a vss vss nmos_lvt nfin=1\n.ends"
                      for name in phasesweep.DETECTOR_CELLS)
    text = phasesweep.deck("* header", cells, [1.0], VDD, DELAYS, seed=3)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("x")}
    draws = [lines[name].split("spine", 1)[1] for name in ("xspine", "xreturn")]
    draws.append(lines["xreference"].split("reference_path", 1)[1])
    assert all("dvtp1=" in draw for draw in draws)
    assert len(set(draws)) == 3
    assert "delvtrand=" in text.split(".subckt fb_retime")[1]
    nominal = phasesweep.deck("* header", "* cells", [1.0], VDD, DELAYS)
    assert "dvtp1=" not in nominal


# the divider-input replica

ROOT = Path(__file__).resolve().parent.parent
# post-release levels of the divider's nodes that the replica ties to a rail
RELEASED = {"armb": "vss", "sa": "vss", "sl": "vdd", "en": "vdd", "rst": "vss", "rstb": "vdd"}


def devices(path, cell):
    """Kit devices of one subcircuit as {name: (drain, gate, source, bulk, model, fins)}."""
    found, inside = {}, False
    for line in (ROOT / "spice" / path).read_text().splitlines():
        words = line.split(" $ ")[0].split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Nn":
            fins = int(next(word for word in words if word.startswith("nfin=")).split("=")[1])
            found[words[0].lower()] = (*words[1:6], fins)
    return found


def test_replica_has_the_divider_devices_that_its_clock_reaches():
    divider = devices("mmd.sp", "mmd")
    replica = devices("divider_input.sp", "divider_input")
    clocked = {name for name, (_, gate, *_) in divider.items() if gate == "clk"}
    gated = {name for name, (drain, *_) in divider.items() if drain in ("gclkb", "sg", "gclk")}
    assert clocked == {"nmc", "nlc", "ngp1", "ngn1"}
    assert clocked | gated <= set(replica)
    for name in clocked | gated:
        drain, gate, source, bulk, model, fins = divider[name]
        tied = [RELEASED.get(node, node) for node in (drain, gate, source, bulk)]
        assert replica[name] == (*tied, model, fins), name


def test_replica_cell_load_has_the_fins_of_the_first_cell_on_its_clock():
    cell = devices("tspc23.sp", "tspc23")
    replica = devices("divider_input.sp", "divider_input")
    for kind, name in (("pmos", "ncp"), ("nmos", "ncn")):
        fins = sum(entry[5] for entry in cell.values() if entry[1] == "clk" and entry[4].startswith(kind))
        assert replica[name][1] == "gclk" and replica[name][4].startswith(kind)
        assert replica[name][5] == fins


def test_replica_offsets_are_drawn_per_instance_path():
    names = phasesweep.divider_devices()
    assert {f"n{name}" for name in names} == set(devices("divider_input.sp", "divider_input"))
    first = phasesweep.divider_load("returned", seed=5, instance="xdivider")
    second = phasesweep.divider_load("returned", seed=5, instance="xother")
    again = phasesweep.divider_load("returned", seed=5, instance="xdivider")
    draws = [dict(word.split("=") for word in line.split()[5:]) for line in (first, second)]
    assert first == again
    assert set(draws[0]) == {f"dvt{name}" for name in names}
    assert all(draws[0][key] != draws[1][key] for key in draws[0])
    assert all(0 < abs(float(value)) < 0.06 for value in draws[0].values())
    assert phasesweep.divider_load("returned") == "xdivider returned vdd vss divider_input"


@pytest.mark.parametrize("text", ["", ".subckt other clk vdd vss dvta=0\n.ends",
                                  ".subckt divider_input clk vdd vss\n.ends"])
def test_replica_without_its_offsets_fails(text):
    with pytest.raises(ValueError):
        phasesweep.divider_load("returned", seed=1, text=text)


def test_sweep_deck_loads_the_returned_clock_with_the_replica():
    cells = "\n".join(f".subckt {name} a b vdd vss\nNa b a vss vss nmos_lvt nfin=1\n.ends"
                      for name in phasesweep.DETECTOR_CELLS)
    text = phasesweep.deck("* header", cells, [1.0], VDD, DELAYS, seed=2)
    lines = [line for line in text.splitlines() if line.startswith("xdivider ")]
    assert len(lines) == 1 and lines[0].startswith("xdivider returned vdd vss divider_input dvtmc=")
    assert ".subckt divider_input " in phasesweep.cells().lower()
