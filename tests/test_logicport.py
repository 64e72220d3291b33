import re
import subprocess

import numpy as np
import pytest

from menhir import logicport

VDD = 0.7
PERIOD = 4e-9
EDGE = 20e-12


def every_port():
    inputs = {name: f"a_{name}" for name in logicport.INPUTS}
    outputs = {name: f"o_{name}" for name in logicport.OUTPUTS}
    return inputs, outputs


def lines_for(**changes):
    inputs, outputs = every_port()
    arguments = dict(inputs=inputs, outputs=outputs, vdd=VDD, input_delay=1e-12, logic_delay=10e-12, output_edge=20e-12)
    arguments.update(changes)
    return logicport.deck_lines(**arguments)


def brackets(line):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", line)]


def cosim_line(lines):
    found = [line for line in lines if line.startswith("alogic ")]
    assert len(found) == 1
    return found[0]


def vector_map(text, vector):
    """Port name of each bit of the wrapper's vector, bit 0 first."""
    names = {}
    for port, top, bottom in re.findall(rf"\.(\w+)\({vector}\[(\d+)(?::(\d+))?\]\)", text):
        top = int(top)
        bottom = top if bottom == "" else int(bottom)
        for bit in range(bottom, top + 1):
            names[bit] = port if top == bottom else f"{port}{bit - bottom}"
    assert sorted(names) == list(range(len(names)))
    return tuple(names[bit] for bit in range(len(names)))


# bit map

def test_bit_map_matches_the_wrapper():
    text = (logicport.ROOT / "rtl" / "menhir_cosim.sv").read_text()
    assert vector_map(text, "din") == logicport.INPUTS
    assert vector_map(text, "dout") == logicport.OUTPUTS
    assert re.search(rf"input\s+logic\s+\[{len(logicport.INPUTS) - 1}:0\]\s+din", text)
    assert re.search(rf"output\s+logic\s+\[{len(logicport.OUTPUTS) - 1}:0\]\s+dout", text)


def test_cosim_brackets_most_significant_bit_first():
    ins, outs = brackets(cosim_line(lines_for()))
    assert ins[0] == "logic_reg_wdata7" and ins[-1] == "logic_ref_clk"
    assert ins[-3:] == ["logic_rst_n", "logic_fb_clk", "logic_ref_clk"]
    assert outs[0] == "logic_bias_start" and outs[1] == "logic_cal_fail" and outs[-1] == "logic_band0"
    assert len(ins) == 18 and len(outs) == 22


def test_bridges_pair_each_node_with_its_net():
    lines = lines_for()
    adc = [line for line in lines if line.startswith("alogic_in")]
    assert len(adc) == 1
    analog, digital = brackets(adc[0])
    assert analog == [f"a_{name}" for name in logicport.INPUTS]
    assert digital == [f"logic_{name}" for name in logicport.INPUTS]
    assert "in_low=0.35 in_high=0.35 rise_delay=1e-12 fall_delay=1e-12" in "\n".join(lines)
    dac = [line for line in lines if line.startswith("alogic_out")]
    digital, analog = brackets(dac[0])
    assert analog == [f"o_{name}" for name in logicport.OUTPUTS]
    assert digital == [f"logic_{name}" for name in logicport.OUTPUTS]
    assert "out_high=0.7 out_undef=0.35 input_load=1e-15 t_rise=2e-11 t_fall=2e-11" in "\n".join(lines)
    assert 'd_cosim simulation="' in "\n".join(lines) and "delay=1e-11" in "\n".join(lines)


def test_own_threshold_gets_its_own_bridge():
    lines = lines_for(thresholds={"ref_clk": 0.69})
    adc = [line for line in lines if line.startswith("alogic_in")]
    assert len(adc) == 2
    assert brackets(adc[0]) == [["a_ref_clk"], ["logic_ref_clk"]]
    assert "fb_clk" in adc[1] and "ref_clk" not in adc[1]
    assert lines[1].startswith(".model logic_in0 adc_bridge in_low=0.69 in_high=0.69 ")


def test_digital_ports_pass_without_bridges():
    inputs, outputs = every_port()
    del inputs["early"], outputs["locked"]
    lines = lines_for(inputs=inputs, outputs=outputs, digital={"early": "early_d", "locked": "locked_d"})
    ins, outs = brackets(cosim_line(lines))
    assert ins[-4] == "early_d" and outs[4] == "locked_d"
    assert not any("early" in line for line in lines if line.startswith("alogic_in"))
    assert not any("locked" in line for line in lines if line.startswith("alogic_out"))


@pytest.mark.parametrize("change", [
    lambda inputs, outputs: inputs.pop("count_clk"),
    lambda inputs, outputs: outputs.pop("cal_fail"),
    lambda inputs, outputs: inputs.update(preset_band="x"),
    lambda inputs, outputs: outputs.update(reg_rdata0="x"),
    lambda inputs, outputs: inputs.update(early="two nodes"),
    lambda inputs, outputs: inputs.update(early="[early]"),
    lambda inputs, outputs: inputs.update(early=""),
    lambda inputs, outputs: inputs.update(early=None),
])
def test_garbled_ports_fail(change):
    inputs, outputs = every_port()
    change(inputs, outputs)
    with pytest.raises(ValueError):
        lines_for(inputs=inputs, outputs=outputs)


@pytest.mark.parametrize("changes", [
    {"digital": {"early": "early_d"}},
    {"thresholds": {"locked": 0.3}},
    {"thresholds": {"ref_clk": 0.7}},
    {"input_delay": 0},
    {"logic_delay": -1e-12},
    {"output_edge": float("nan")},
    {"vdd": "0.7"},
    {"vdd": True},
    {"prefix": "two words"},
])
def test_garbled_settings_fail(changes):
    with pytest.raises(ValueError):
        lines_for(**changes)


# control bits against the register block's write of the control register

def test_control_bits_match_the_register_block():
    text = (logicport.ROOT / "rtl" / "regs.sv").read_text()
    found = re.search(r"\{([\w, ]+)\} <= data\[(\d+):1\];", text)
    assert found, "no control write in regs.sv"
    names = [name.strip() for name in found.group(1).split(",")]
    assert len(names) == int(found.group(2))
    bits = {name: 1 << (len(names) - index) for index, name in enumerate(names)}
    assert bits == {"count_preset": logicport.COUNT_PRESET, "skip_steps": logicport.SKIP_STEPS,
                    "skip_span": logicport.SKIP_SPAN, "skip_search": logicport.SKIP_SEARCH,
                    "hop_enable": logicport.HOP_ENABLE}
    assert logicport.RESTART == 0x01 and logicport.SKIP_PRESET == logicport.SKIP_STEPS


# register map and the tracking gain's reset value against the logic

def test_register_addresses_match_the_register_block():
    text = (logicport.ROOT / "rtl" / "regs.sv").read_text()
    found = {name: int(value) for name, value in re.findall(r"(\w+) = 4'd(\d+)", text)}
    assert found == {"CONTROL": logicport.CONTROL, "RATIO_ADDRESS": logicport.RATIO, "BAND_ADDRESS": logicport.BAND,
                     "FINE_ADDRESS": logicport.FINE, "SPAN_ADDRESS": logicport.SPAN, "GAIN_ADDRESS": logicport.GAIN,
                     "UP_ADDRESS": logicport.STEP_UP, "DOWN_ADDRESS": logicport.STEP_DOWN, "STATUS": logicport.STATUS,
                     "PROPORTIONAL_ADDRESS": logicport.PROPORTIONAL, "TIMING_ADDRESS": logicport.TIMING,
                     "TRACK_ADDRESS": logicport.TRACK_GAIN, "UNIT_ADDRESS": logicport.UNIT_STEP}
    assert (logicport.TRACK_GAIN, logicport.UNIT_STEP) == (11, 12)


@pytest.mark.parametrize("name", ["menhir_logic.sv", "regs.sv", "gain_trim.sv"])
def test_tracking_gain_reset_matches_the_logic(name):
    text = (logicport.ROOT / "rtl" / name).read_text()
    values = re.findall(r"parameter int TRACK_GAIN = (\d+)", text)
    assert values == [str(logicport.TRACK_GAIN_RESET)]
    assert 0 < logicport.TRACK_GAIN_RESET < 64


def test_ratio_range_matches_the_register_block():
    text = (logicport.ROOT / "rtl" / "regs.sv").read_text()
    found = dict(re.findall(r"parameter int (LOWEST_RATIO|HIGHEST_RATIO) = (\d+)", text))
    assert found == {"LOWEST_RATIO": str(logicport.LOWEST_RATIO), "HIGHEST_RATIO": str(logicport.HIGHEST_RATIO)}
    assert (logicport.LOWEST_RATIO, logicport.HIGHEST_RATIO) == (12, 20)


# register writes

def port_nodes():
    return {name: f"n_{name}" for name in logicport.WRITE_PORT}


def levels(lines):
    """Each source's PWL as (time, voltage) arrays, by port name."""
    found = {}
    for line in lines:
        name, node, ground, text = re.match(r"vreg_(\w+) (\S+) (\S+) pwl\((.*)\)$", line).groups()
        assert node == f"n_{name}" and ground == "0"
        values = np.array(text.split(), dtype=float).reshape(-1, 2)
        assert np.all(np.diff(values[:, 0]) > 0)
        found[name] = values[:, 0], values[:, 1]
    return found


def value_at(waves, name, time):
    return float(np.interp(time, *waves[name]))


def word(waves, prefix, bits, time):
    return sum(round(value_at(waves, f"{prefix}{bit}", time) / VDD) << bit for bit in range(bits))


def test_writes_hold_around_their_edges():
    edges = [10e-9, 14e-9, 34e-9]
    writes = [(edges[0], logicport.RATIO, 18), (edges[1], logicport.CONTROL, logicport.RESTART | logicport.HOP_ENABLE),
              (edges[2], 13, 0xa5)]
    waves = levels(logicport.write_sources(writes, port_nodes(), VDD, PERIOD, EDGE))
    assert sorted(waves) == sorted(logicport.WRITE_PORT)
    for edge, address, data in writes:
        for time in np.linspace(edge - PERIOD / 2 + EDGE, edge + PERIOD / 2, 9):
            assert value_at(waves, "reg_write", time) == pytest.approx(VDD)
            assert word(waves, "reg_addr", 4, time) == address
            assert word(waves, "reg_wdata", 8, time) == data
        for bit in range(4):
            assert value_at(waves, f"reg_addr{bit}", edge) in (0.0, pytest.approx(VDD))

    # the strobe is low between writes that are apart, and after the last
    for time in (5e-9, 20e-9, 30e-9, 40e-9):
        assert value_at(waves, "reg_write", time) == 0.0
        assert word(waves, "reg_wdata", 8, time) == 0


def test_unequal_writes_in_both_orders():
    first = levels(logicport.write_sources([(10e-9, 3, 0x0f), (14e-9, 12, 0xf0)], port_nodes(), VDD, PERIOD, EDGE))
    second = levels(logicport.write_sources([(10e-9, 12, 0xf0), (14e-9, 3, 0x0f)], port_nodes(), VDD, PERIOD, EDGE))
    assert word(first, "reg_addr", 4, 10e-9) == 3 and word(first, "reg_addr", 4, 14e-9) == 12
    assert word(second, "reg_addr", 4, 10e-9) == 12 and word(second, "reg_addr", 4, 14e-9) == 3
    assert word(first, "reg_wdata", 8, 14e-9) == 0xf0 and word(second, "reg_wdata", 8, 14e-9) == 0x0f


@pytest.mark.parametrize("writes", [
    [(10e-9, 16, 0)],
    [(10e-9, 0, 256)],
    [(10e-9, 0, -1)],
    [(10e-9, True, 0)],
    [(10e-9, 1.0, 0)],
    [(10e-9, 1)],
    [None],
    [("10n", 1, 2)],
    [(float("inf"), 1, 2)],
    [(1e-9, 1, 2)],
    [(10e-9, 1, 2), (12e-9, 1, 3)],
    [(14e-9, 1, 2), (10e-9, 1, 3)],
])
def test_garbled_writes_fail(writes):
    with pytest.raises(ValueError):
        logicport.write_sources(writes, port_nodes(), VDD, PERIOD, EDGE)


def test_write_port_needs_every_node():
    nodes = port_nodes()
    del nodes["reg_addr2"]
    with pytest.raises(ValueError):
        logicport.write_sources([(10e-9, 1, 2)], nodes, VDD, PERIOD, EDGE)
    with pytest.raises(ValueError):
        logicport.write_sources([(10e-9, 1, 2)], {**port_nodes(), "reg_strobe": "x"}, VDD, PERIOD, EDGE)
    with pytest.raises(ValueError):
        logicport.write_sources([(10e-9, 1, 2)], port_nodes(), VDD, PERIOD, PERIOD / 2)


def test_stored_start_writes_codes_then_restarts():
    writes = logicport.stored_start(10e-9, PERIOD, 17, 44, span=120, ratio=18)
    assert [write[1:] for write in writes] == [(logicport.BAND, 17), (logicport.FINE, 44), (logicport.SPAN, 120),
                                               (logicport.RATIO, 18), (logicport.CONTROL, 0x1f)]
    assert [write[0] for write in writes] == pytest.approx([10e-9, 14e-9, 18e-9, 22e-9, 26e-9])
    fast = logicport.stored_start(10e-9, PERIOD, 27, 40, ratio=20)
    assert [write[1:] for write in fast] == [(logicport.BAND, 27), (logicport.FINE, 40), (logicport.RATIO, 20),
                                             (logicport.CONTROL, 0x1f)]
    short = logicport.stored_start(10e-9, PERIOD, 3, 60, hop_enable=False)
    assert [write[1:] for write in short] == [(logicport.BAND, 3), (logicport.FINE, 60), (logicport.CONTROL, 0x1d)]
    assert len(logicport.write_sources(writes, port_nodes(), VDD, PERIOD, EDGE)) == len(logicport.WRITE_PORT)


def test_timing_register_packs_both_lengths():
    assert logicport.timing() == 0x01
    assert logicport.timing(16, 16) == 0x00
    assert logicport.timing(64, 16) == 0x02 and logicport.timing(16, 64) == 0x08
    assert logicport.timing(128, 32) == 0x07 and logicport.timing(32, 128) == 0x0d


def test_stored_start_writes_timing_only_away_from_reset():
    short = logicport.stored_start(10e-9, PERIOD, 17, 44, span=120, lock_window=16, narrowing=16)
    assert [write[1:] for write in short] == [(logicport.BAND, 17), (logicport.FINE, 44), (logicport.SPAN, 120),
                                              (logicport.TIMING, 0x00), (logicport.CONTROL, 0x1f)]
    long = logicport.stored_start(10e-9, PERIOD, 17, 44, lock_window=128)
    assert [write[1:] for write in long][-2:] == [(logicport.TIMING, 0x03), (logicport.CONTROL, 0x1f)]
    reset = logicport.stored_start(10e-9, PERIOD, 17, 44, lock_window=32, narrowing=16)
    assert logicport.TIMING not in [write[1] for write in reset]


@pytest.mark.parametrize("lengths", [(24, 16), (16, 256), (0, 16), (True, 16), (16, 16.0), ("32", 16), (None, 16)])
def test_garbled_timing_fails(lengths):
    with pytest.raises(ValueError):
        logicport.timing(*lengths)
    with pytest.raises(ValueError):
        logicport.stored_start(10e-9, PERIOD, 17, 44, lock_window=lengths[0], narrowing=lengths[1])


@pytest.mark.parametrize("arguments", [
    (10e-9, PERIOD, 32, 44),
    (10e-9, PERIOD, -1, 44),
    (10e-9, PERIOD, 17, 64),
    (10e-9, PERIOD, 17, 44.0),
    (10e-9, PERIOD, 17, 44, 0),
    (10e-9, PERIOD, 17, 44, 120, 7),
    (10e-9, PERIOD, 17, 44, 120, 11),
    (10e-9, PERIOD, 17, 44, 120, 21),
    (10e-9, 0, 17, 44),
    (None, PERIOD, 17, 44),
])
def test_garbled_stored_start_fails(arguments):
    with pytest.raises(ValueError):
        logicport.stored_start(*arguments)


# the built wrapper in ngspice: reset values, the band search's first band, then a start from stored codes
# written through the port, which closes the loop with no count

def wrapper_states(tmp_path, write_cycle, cycles=80):
    """The logic's outputs in the middle of each reference cycle in ngspice through its bridges, with a stored
    start written from write_cycle and the reset released at cycle 3."""
    library = logicport.LIBRARY
    sources = list((logicport.ROOT / "rtl").glob("*.sv"))
    assert library.exists(), f"{library} is missing: run make cosim"
    assert library.stat().st_mtime >= max(path.stat().st_mtime for path in sources), f"{library} is stale: run make cosim"

    inputs, outputs = every_port()
    first_edge = 2e-9
    edges = [first_edge + cycle * PERIOD for cycle in range(cycles)]
    writes = logicport.stored_start(edges[write_cycle], PERIOD, 17, 44, ratio=18)
    deck = ["* logic wrapper through its bridges",
            f"vref a_ref_clk 0 pulse(0 {VDD} {first_edge - EDGE / 2:g} {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE:g} {PERIOD:g})",
            f"vrst a_rst_n 0 pwl(0 0 {edges[3]:g} 0 {edges[3] + EDGE:g} {VDD})",
            *[f"v{name} a_{name} 0 0" for name in ("fb_clk", "early", "count_clk")],
            *logicport.write_sources(writes, {name: f"a_{name}" for name in logicport.WRITE_PORT}, VDD, PERIOD, EDGE),
            *logicport.deck_lines(inputs, outputs, VDD, 1e-12, 10e-12, 20e-12),
            *[f"r{name} o_{name} 0 1meg" for name in logicport.OUTPUTS],
            ".control",
            f"tran 10p {edges[-1]:g}",
            "wrdata ports.txt " + " ".join(f"v(o_{name})" for name in logicport.OUTPUTS),
            ".endc",
            ".end"]
    (tmp_path / "ports.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "ports.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    table = np.loadtxt(tmp_path / "ports.txt")
    time, values = table[:, 0], table[:, 1::2]

    def read(cycle):
        row = values[np.searchsorted(time, edges[cycle] + PERIOD / 2)]
        bits = dict(zip(logicport.OUTPUTS, (row > VDD / 2).astype(int)))
        return {"band": sum(bits[f"band{bit}"] << bit for bit in range(5)),
                "fine": sum(bits[f"fine{bit}"] << bit for bit in range(6)),
                "ratio": sum(bits[f"ratio{bit}"] << bit for bit in range(5)),
                **{name: bits[name] for name in ("mmd_rst", "locked", "tracking", "loop_closed", "cal_fail",
                                                 "bias_start")}}

    return [read(cycle) for cycle in range(len(edges) - 1)], writes


def test_a_restart_written_while_the_bias_starts_waits_for_its_fall(tmp_path):
    # the writes follow the reset synchroniser, as in the loop bench
    states, writes = wrapper_states(tmp_path, 7)
    fall = next(cycle for cycle in range(8, len(states)) if not states[cycle]["bias_start"])
    released = next(cycle for cycle in range(7 + len(writes), len(states)) if not states[cycle]["mmd_rst"])
    assert fall == 3 + 2 + logicport.START_CYCLES
    assert released - fall == logicport.START_TO_RELEASE
    assert states[released]["band"] == 17 and states[released]["ratio"] == 18


def test_wrapper_in_ngspice(tmp_path):
    states, writes = wrapper_states(tmp_path, 30)
    assert states[8] == {"band": 16, "fine": 32, "ratio": 16, "mmd_rst": 1, "locked": 0, "tracking": 0,
                         "loop_closed": 0, "cal_fail": 0, "bias_start": 1}
    # the bias's start falls 16 edges after the reset synchroniser lets go, and the band search follows the settling
    fall = next(cycle for cycle in range(8, len(states)) if not states[cycle]["bias_start"])
    assert fall == 3 + 2 + logicport.START_CYCLES
    assert states[fall + 7]["mmd_rst"] == 1 and states[fall + 8]["mmd_rst"] == 0
    assert states[29]["band"] == 16 and states[29]["mmd_rst"] == 0 and states[29]["ratio"] == 16
    restarted = next(cycle for cycle in range(30, len(states)) if states[cycle]["mmd_rst"])
    released = next(cycle for cycle in range(restarted, len(states)) if not states[cycle]["mmd_rst"])
    assert restarted == 30 + len(writes)
    assert states[restarted]["band"] == 17 and states[restarted]["ratio"] == 18 and states[restarted + 2]["fine"] == 44
    assert released - restarted == logicport.RELEASE_CYCLES - 1
    closed = released + logicport.CLOSE_CYCLES
    assert not states[closed - 1]["loop_closed"] and states[closed]["loop_closed"]
    assert states[closed]["band"] == 17 and states[closed]["fine"] == 44
