import math
import os
import re
import shutil

import numpy as np
import pytest

from menhir import logicport, loopmeasure, measure, modeldeck, modelfit, spice

VDD = 0.7
PERIOD = 1 / modeldeck.REFERENCE_HZ
BASE, BAND, FINE = 389.0e-12, -7.55e-12, -0.2335e-12


def row(**changes):
    values = {name: 0.0 for name in modelfit.COLUMNS}
    values.update(corner="tt", vdd=VDD, temp=25.0, res_scale=1.0, cap_scale=1.0, wire_scale=1.0, step_s=5e-12,
                  period_base=BASE, period_band=BAND, period_fine=FINE, band_tau_s=52e-12,
                  detector_offset_s=0.25e-12, retime_cycles=0, band_12=6, fine_12=44, band_16=17, fine_16=46,
                  band_18=21, fine_18=36, codes=13)
    values.update(changes)
    return values


def period(band, fine):
    return BASE + BAND * band + FINE * fine


# reference and deck

def test_shifts_apply_the_step_from_its_cycle():
    shift = modeldeck.shifts(10, (4, 20.0))
    assert shift.size == 12
    assert not shift[:4].any()
    assert np.all(shift[4:] == 20e-12)
    assert not modeldeck.shifts(10).any()


@pytest.mark.parametrize("cycles, step", [(0, None), (10.5, None), (10, (11, 20.0)), (10, (-1, 20.0)),
                                          (10, (3.5, 20.0)), (10, (3, float("nan"))), (10, (3,))])
def test_garbled_shifts_fail(cycles, step):
    with pytest.raises(ValueError):
        modeldeck.shifts(cycles, step)


def test_reference_edges_move_by_the_step():
    shift = modeldeck.shifts(6, (3, 20.0))
    text = modeldeck.reference(VDD, shift)
    times = [float(value) for value in re.findall(r"([0-9.e+-]+) 0\.7", text)]
    rises = times[0::2]
    expected = [modeldeck.FIRST_EDGE_S + modeldeck.EDGE_S + cycle * PERIOD + (20e-12 if cycle >= 3 else 0)
                for cycle in range(len(rises))]
    assert rises == pytest.approx(expected, abs=1e-15)


def deck_lines(**options):
    return modeldeck.deck(row(), osdi="build/oscillator.osdi", library="build/menhir_cosim.so", **options).splitlines()


def parameters(lines):
    model = next(line for line in lines if line.startswith(".model oscillator_model"))
    return {name: float(value) for name, value in re.findall(r"(\w+)=([^ ]+)", model)}


def test_deck_carries_the_fitted_parameters():
    found = parameters(deck_lines(ratio=18, phase_ps=-30.0, max_step_s=10e-12))
    assert found["period_base"] == BASE and found["period_band"] == BAND and found["period_fine"] == FINE
    assert found["lead"] == pytest.approx(-30e-12)
    assert found["detector_offset"] == pytest.approx(0.25e-12)
    assert found["band_tau"] == pytest.approx(52e-12)
    assert found["vhigh"] == VDD
    assert found["tref"] == pytest.approx(modeldeck.FIRST_EDGE_S + modeldeck.EDGE_S)


def test_band_lag_is_held_at_the_time_step():
    lines = modeldeck.deck(row(band_tau_s=5e-12), max_step_s=10e-12).splitlines()
    assert parameters(lines)["band_tau"] == pytest.approx(10e-12)


def start(lines):
    """Register writes of the start, read from the write port sources one reference cycle at a time."""
    sources = {match[1]: match[2] for line in lines if (match := re.match(r"vreg_(\w+) \S+ 0 pwl\((.*)\)$", line))}
    assert set(sources) == set(logicport.WRITE_PORT)

    def level(name, time):
        values = [float(value) for value in sources[name].split()]
        return int(np.interp(time, values[0::2], values[1::2]) > VDD / 2)

    found = {}
    for index in range(7):
        time = modeldeck.FIRST_EDGE_S + modeldeck.EDGE_S + (modeldeck.WRITE_CYCLE + index) * PERIOD
        assert level("reg_write", time)
        address = sum(level(f"reg_addr{bit}", time) << bit for bit in range(4))
        found[address] = sum(level(f"reg_wdata{bit}", time) << bit for bit in range(8))
    return found


@pytest.mark.parametrize("ratio, band, fine", [(16, 17, 46), (12, 6, 44), (18, 21, 36)])
def test_deck_starts_from_the_fitted_lock_code(ratio, band, fine):
    found = start(deck_lines(ratio=ratio))
    assert (found[logicport.BAND], found[logicport.FINE], found[logicport.RATIO]) == (band, fine, ratio)
    assert found[logicport.CONTROL] == modeldeck.STORED | logicport.RESTART
    assert found[logicport.SPAN] == modeldeck.registers(row(), ratio, band)["span"]


def test_deck_starts_from_a_given_code():
    found = start(deck_lines(band=3, fine=5))
    assert (found[logicport.BAND], found[logicport.FINE]) == (3, 5)
    found = start(deck_lines(band=20, fine=33, control=logicport.HOP_ENABLE))
    assert (found[logicport.BAND], found[logicport.FINE]) == (20, 33)
    assert found[logicport.CONTROL] == logicport.HOP_ENABLE | logicport.RESTART


def law_frequency(band, fine):
    return 1 / period(band, fine)


@pytest.mark.parametrize("ratio, band", [(16, 17), (12, 6), (18, 21)])
def test_registers_are_the_counts_of_the_law(ratio, band):
    window = 1024 * (ratio // 4) / (ratio * modeldeck.REFERENCE_HZ)
    lsb = (law_frequency(band, 48) - law_frequency(band, 16)) / 32
    found = modeldeck.registers(row(), ratio, band)
    assert found["span"] == round(window * 32 * lsb)
    assert found["step_up"] == round(4 * (law_frequency(band + 1, 32) - law_frequency(band, 32)) / lsb)
    assert found["step_down"] == round(4 * (law_frequency(band, 32) - law_frequency(band - 1, 32)) / lsb)
    # about 120 counts and 32 fine steps a band at 4 GHz and ratio 16
    if ratio == 16:
        assert found["span"] == pytest.approx(120, abs=3)
        assert found["step_up"] / 4 == pytest.approx(33.2, abs=0.5)


def test_registers_at_the_range_ends_copy_the_only_neighbour():
    narrow = row(period_band=-2.5e-12, period_fine=-0.08e-12)
    top, bottom = modeldeck.registers(narrow, 16, 31), modeldeck.registers(narrow, 16, 0)
    assert top["step_up"] == top["step_down"] and bottom["step_up"] == bottom["step_down"]


def test_registers_that_overflow_fail():
    with pytest.raises(ValueError):
        modeldeck.registers(row(period_band=-30e-12), 16, 10)


def test_deck_without_a_deviation_grounds_its_input():
    lines = deck_lines()
    instance = next(line for line in lines if line.startswith("Noscillator"))
    assert " mmd_rst 0 fb quarter error " in instance
    assert not any(line.startswith("vdeviation") for line in lines)


def test_deck_drives_the_deviation_from_its_points():
    lines = deck_lines(deviation=[(0.0, 0.0), (2e-6, 0.0), (2.001e-6, 0.0035)])
    instance = next(line for line in lines if line.startswith("Noscillator"))
    assert " mmd_rst deviation fb quarter error " in instance
    source = next(line for line in lines if line.startswith("vdeviation"))
    values = [float(value) for value in re.match(r"vdeviation deviation 0 pwl\((.*)\)$", source).group(1).split()]
    assert values == pytest.approx([0.0, 0.0, 2e-6, 0.0, 2.001e-6, 0.0035])
    assert "deviation" in next(line for line in lines if line.startswith("save")).split()
    assert "frequency deviation up to 0.35%" in lines[0]


@pytest.mark.parametrize("points", [[(0.0, 0.0)], [(0.0, 0.0), (1e-6, 0.0), (1e-6, 0.01)], [(1e-6, 0.0), (0.0, 0.0)],
                                    [(-1e-9, 0.0), (1e-6, 0.01)], [(0.0, 0.0), (1e-6, 0.1)],
                                    [(0.0, 0.0), (1e-6, float("nan"))], [(0.0, 0.0), (1e-6, "0.01")],
                                    [(0.0, 0.0), (1e-6,)], None, "0 0 1e-6 0.01"])
def test_garbled_deviation_fails(points):
    with pytest.raises(ValueError):
        modeldeck.disturbance(points)


def test_deck_line_order():
    lines = deck_lines(step=(40, 20.0), cycles=100)
    assert lines[0].startswith("menhir loop model at tt, ratio 16, start (17, 46)")
    assert "reference step 20 ps at cycle 40" in lines[0]
    order = [next(index for index, line in enumerate(lines) if line.startswith(prefix))
             for prefix in (".temp", "vref ref 0 pwl(", "aref", "adetector", "Noscillator", "vrst", "vreg_reg_write",
                            "alogic_in0", "alogic [", "alogic_out", "rline_mmd_rst", ".control", "pre_osdi",
                            "option method=trap", "save", "tran", "write model.raw", ".endc", ".end")]
    assert order == sorted(order)
    assert lines[-1] == ".end"
    tran = next(line for line in lines if line.startswith("tran")).split()
    assert float(tran[1]) == pytest.approx(10e-12)
    assert float(tran[2]) == pytest.approx(modeldeck.FIRST_EDGE_S + 100.5 * PERIOD + 20e-12)


def test_deck_pauses_at_the_tracking_gear_for_a_hold():
    lines = deck_lines(cycles=100, hold_cycles=40, max_step_s=100e-12)
    control = lines[lines.index(".control"):]
    assert control.index("stop when v(tracking) > 0.35") < next(index for index, line in enumerate(control)
                                                               if line.startswith("tran"))
    hold = next(line for line in control if line.strip().startswith("let hold"))
    assert float(hold.split("+")[1]) == pytest.approx(40.5 * PERIOD)
    assert control.index("  resume") < control.index("write model.raw") < control.index(".endc")
    assert any(line.startswith(f"echo {modeldeck.RUN_END} ") for line in control)


def test_deck_without_a_hold_runs_to_its_end():
    lines = deck_lines(cycles=100)
    assert not any(line.startswith("stop when") for line in lines)
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran"))
    assert lines[tran + 1] == "write model.raw"


@pytest.mark.parametrize("hold", [0, 2.5, -4])
def test_garbled_hold_fails(hold):
    with pytest.raises(ValueError):
        modeldeck.deck(row(), hold_cycles=hold)


@pytest.mark.parametrize("step, settle", [(10e-12, 50e-12), (50e-12, 50e-12), (200e-12, 200e-12)])
def test_phase_hold_in_reset_is_kept_at_one_step_at_least(step, settle):
    found = parameters(deck_lines(max_step_s=step))
    assert found["settle"] == pytest.approx(settle)
    assert found["band_tau"] == pytest.approx(max(52e-12, step))


def test_steps_above_200_ps_fail():
    assert "tran 2e-10 " in modeldeck.deck(row(), max_step_s=200e-12)
    with pytest.raises(ValueError):
        modeldeck.deck(row(), max_step_s=201e-12)


def test_restart_cycle_is_the_edge_of_the_last_write():
    writes = modeldeck.start_writes(17, 32, 16, modeldeck.registers(row(), 16, 17))
    time, address, data = writes[-1]
    assert address == logicport.CONTROL and data & logicport.RESTART
    assert time == pytest.approx(modeldeck.decision_times(1e-6, np.zeros(300))[modeldeck.RESTART_CYCLE], abs=1e-15)


def test_deck_divides_by_the_logic_ratio_lines():
    assert parameters(deck_lines(ratio=12))["ratio"] == 0


def test_logic_vectors_follow_the_wrapper_bit_map():
    text = modeldeck.logic(VDD, "build/menhir_cosim.so", 17, 46, 16, modeldeck.registers(row(), 16, 17))
    inputs, outputs = re.search(r"alogic \[([^\]]+)\] \[([^\]]+)\] logic_model", text).groups()
    # din[17:0] and dout[21:0], most significant bit first
    assert inputs.split()[-5:] == ["logic_count_clk", "early_d", "logic_rst_n", "fb_d", "ref_d"]
    assert inputs.split()[:2] == ["logic_reg_wdata7", "logic_reg_wdata6"]
    assert outputs.split()[:6] == ["logic_bias_start", "logic_cal_fail", "logic_loop_closed", "logic_tracking",
                                   "logic_locked", "logic_mmd_rst"]
    nets, nodes = re.search(r"alogic_out \[([^\]]+)\] \[([^\]]+)\]", text).groups()
    bridged = dict(zip(nets.split(), nodes.split()))
    assert [bridged[f"logic_band{bit}"] for bit in range(5)] == [f"drive_d{bit}" for bit in range(5)]
    assert [bridged[f"logic_fine{bit}"] for bit in range(6)] == [f"drive_d{bit + 5}" for bit in range(6)]
    assert [bridged[f"logic_ratio{bit}"] for bit in range(5)] == [f"drive_r{bit}" for bit in range(5)]
    assert bridged["logic_mmd_rst"] == "drive_mmd_rst"
    analog, digital = re.search(r"alogic_in0 \[([^\]]+)\] \[([^\]]+)\]", text).groups()
    assert dict(zip(analog.split(), digital.split()))["quarter"] == "logic_count_clk"
    # the library is named by its absolute path, so that ngspice finds it from its own run folder
    library = re.search(r'simulation="([^"]+)"', text).group(1)
    assert library.startswith("/") and library.endswith("/build/menhir_cosim.so")


@pytest.mark.parametrize("options", [
    {"ratio": 20}, {"ratio": 7}, {"band": 32}, {"fine": 64}, {"phase_ps": 2500.0}, {"phase_ps": float("nan")},
    {"max_step_s": 0.0}, {"step": (300, 20.0)}, {"control": 256}, {"control": 1.5},
])
def test_garbled_deck_options_fail(options):
    with pytest.raises(ValueError):
        modeldeck.deck(row(), **options)


def test_deck_without_a_column_fails():
    fit = row()
    del fit["detector_offset_s"]
    with pytest.raises(ValueError):
        modeldeck.deck(fit)


# figures

def synthetic_run(errors_ps, step_cycle=None, step_ps=20.0, closure=5, lock=100, quarters=4):
    cycles = len(errors_ps)
    shift = modeldeck.shifts(cycles, (step_cycle, step_ps) if step_cycle is not None else None)
    decisions = modeldeck.FIRST_EDGE_S + modeldeck.EDGE_S + PERIOD * np.arange(cycles) + shift[:cycles]
    time = np.arange(0, decisions[-1] + PERIOD, 5e-12)
    cycles_error = np.asarray(errors_ps) * 1e-12 * modeldeck.REFERENCE_HZ - shift[:cycles] * modeldeck.REFERENCE_HZ
    vectors = {"time": time, "v(error)": np.interp(time, decisions, cycles_error)}
    vectors["v(loop_closed)"] = np.where(time >= decisions[closure], VDD, 0.0)
    vectors["v(tracking)"] = np.where(time >= decisions[lock], VDD, 0.0)
    for index in range(6):
        vectors[f"v(d{index + 5})"] = np.full(time.size, VDD * ((46 >> index) & 1))
    phase = (time - decisions[0]) / PERIOD
    vectors["v(fb)"] = np.where((phase % 1) < 0.5, VDD, 0.0)
    vectors["v(quarter)"] = np.where(((phase * 16) % 4 < 2) & ((phase * 16) % 16 < 4 * quarters), VDD, 0.0)
    return vectors, shift


def step_trace(cycles=160, step_cycle=24, slope=2.0):
    errors = [(-1) ** cycle * 3.0 for cycle in range(cycles)]
    for cycle in range(step_cycle, cycles):
        errors[cycle] = 20.0 - slope * (cycle - step_cycle)
        if errors[cycle] < 0:
            break
    return errors


@pytest.mark.parametrize("slope", [2.0, 4.0])
def test_figures_of_a_known_run(slope):
    vectors, shift = synthetic_run(step_trace(slope=slope), step_cycle=24)
    found = modeldeck.figures(vectors, VDD, shift, step_cycle=24)
    assert found["closure_cycle"] == 5
    assert found["lock_cycle"] == 100
    assert found["locked"] == 1
    assert found["lock_us"] == pytest.approx((modeldeck.FIRST_EDGE_S + modeldeck.EDGE_S + 100 * PERIOD + 20e-12
                                              - modeldeck.RELEASE_S) * 1e6, abs=1e-9)
    assert found["slope_ps_per_cycle"] == pytest.approx(slope, rel=1e-3)
    assert found["error_ps"][24] == pytest.approx(20.0, abs=1e-3)
    assert found["quarter_counts"] == (4, 4)
    assert found["tracking"].tolist() == [cycle >= 100 for cycle in range(len(found["tracking"]))]


def test_figures_take_the_slope_from_closure_without_a_step():
    errors = [0.0] * 160
    for cycle in range(5, 160):
        errors[cycle] = -40.0 + 5.0 * (cycle - 5)
        if errors[cycle] > 0:
            break
    vectors, shift = synthetic_run(errors)
    found = modeldeck.figures(vectors, VDD, shift)
    assert found["start_phase_ps"] == pytest.approx(-40.0, abs=1e-3)
    assert found["slope_ps_per_cycle"] == pytest.approx(5.0, rel=1e-3)


def test_figures_read_three_quarters_at_ratio_13():
    vectors, shift = synthetic_run(step_trace(), step_cycle=24, quarters=3)
    assert modeldeck.figures(vectors, VDD, shift, 24)["quarter_counts"] == (3, 3)


def test_lock_too_late_to_hold_is_not_locked():
    vectors, shift = synthetic_run(step_trace(), step_cycle=24, lock=140)
    assert modeldeck.figures(vectors, VDD, shift, 24)["locked"] == 0


def test_figures_of_a_loop_that_never_closed_fail():
    vectors, shift = synthetic_run(step_trace(), step_cycle=24)
    vectors["v(loop_closed)"] = np.zeros(vectors["time"].size)
    with pytest.raises(ValueError):
        modeldeck.figures(vectors, VDD, shift, 24)


def test_figures_with_a_step_before_closure_fail():
    vectors, shift = synthetic_run(step_trace(step_cycle=3), step_cycle=3)
    with pytest.raises(ValueError):
        modeldeck.figures(vectors, VDD, shift, 3)


def test_figures_without_the_error_vector_fail():
    vectors, shift = synthetic_run(step_trace(), step_cycle=24)
    del vectors["v(error)"]
    with pytest.raises(KeyError):
        modeldeck.figures(vectors, VDD, shift, 24)


# the compiled oscillator

needs_tools = pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None
                                 or "PDK_ROOT" not in os.environ, reason="openvaf, ngspice or the PDK missing")


def oscillator_run(folder, ratio, band=17, fine=46, lead_ps=0.0, stop=60e-9, max_step=10e-12, switch=None,
                   deviation=None, **changes):
    fit = row(**changes)
    release = 10e-9
    lines = [f"oscillator at ratio {ratio}", ".param res_scale=1 cap_scale=1 wire_scale=1",
             f"vreset mmd_rst 0 pwl(0 {VDD} {release:g} {VDD} {release + 1e-15:g} 0)"]
    for index, bit in enumerate(modeldeck.bits(band, 5) + modeldeck.bits(fine, 6)):
        level = VDD * bit
        if switch is not None and index == 0:
            lines.append(f"vcode{index} d{index} 0 pwl(0 {level} {switch:g} {level} {switch + 1e-15:g} {VDD - level})")
        else:
            lines.append(f"vcode{index} d{index} 0 {level}")
    lines += [f"vratio{index} r{index} 0 0" for index in range(5)]
    if deviation is not None:
        lines.append(modeldeck.disturbance(deviation))
    lines.append(modeldeck.oscillator(fit, VDD, ratio, lead_ps * 1e-12, max_step,
                                      "0" if deviation is None else "deviation"))
    lines += [".control", f"pre_osdi {modeldeck.compile_model(folder)}", "option method=trap",
              "save fb quarter error", f"tran {max_step:g} {stop:g} 0 {max_step:g}", "write model.raw", ".endc",
              ".end"]
    spice.run("\n".join(lines) + "\n", folder, "oscillator")
    vectors = spice.read_raw(folder / "model.raw")
    return vectors, release


def retime_phase(vectors):
    time = vectors["time"]
    return vectors["v(error)"] + (time - modeldeck.FIRST_EDGE_S - modeldeck.EDGE_S) * modeldeck.REFERENCE_HZ


@needs_tools
@pytest.mark.parametrize("ratio", [12, 13, 16, 18])
def test_oscillator_rate_and_counting_tap(tmp_path, ratio):
    vectors, release = oscillator_run(tmp_path, ratio)
    time = vectors["time"]
    late = time > release + 2 * PERIOD
    rate = np.polyfit(time[late], retime_phase(vectors)[late], 1)[0]
    assert rate == pytest.approx(1 / (ratio * period(17, 46)), rel=1e-6)
    counts, _ = loopmeasure.division_counts((time, vectors["v(quarter)"]), (time, vectors["v(fb)"]), VDD / 2)
    assert counts.size >= 5
    assert set(counts[1:].tolist()) == {ratio // 4}


@needs_tools
def test_oscillator_rate_follows_the_deviation(tmp_path):
    edge = 30e-9
    vectors, release = oscillator_run(tmp_path, 16, stop=80e-9, deviation=[(0.0, 0.0), (edge, 0.0),
                                                                             (edge + 1e-9, -0.005)])
    time, phase = vectors["time"], retime_phase(vectors)
    before = (time > release + 2 * PERIOD) & (time < edge)
    after = time > edge + 2e-9
    assert np.polyfit(time[before], phase[before], 1)[0] == pytest.approx(1 / (16 * period(17, 46)), rel=1e-6)
    assert np.polyfit(time[after], phase[after], 1)[0] == pytest.approx(0.995 / (16 * period(17, 46)), rel=1e-6)


@needs_tools
@pytest.mark.parametrize("lead_ps", [-30.0, 55.0])
def test_oscillator_holds_the_lead_through_reset(tmp_path, lead_ps):
    vectors, release = oscillator_run(tmp_path, 16, lead_ps=lead_ps)
    error = np.interp(release, vectors["time"], vectors["v(error)"])
    assert (error - round(error)) / modeldeck.REFERENCE_HZ == pytest.approx(lead_ps * 1e-12, abs=0.05e-12)
    rises = measure.rising_edges(vectors["time"], vectors["v(fb)"], VDD / 2)
    first = rises[rises > release][0]
    assert first - release == pytest.approx(PERIOD - lead_ps * 1e-12 - (release - 9.02e-9), abs=12e-12)


@needs_tools
def test_oscillator_feedback_leads_by_the_detector_offset(tmp_path):
    vectors, release = oscillator_run(tmp_path, 16, stop=30e-9, max_step=1e-12, detector_offset_s=100e-12,
                                      retime_cycles=1)
    time = vectors["time"]
    phase = retime_phase(vectors)
    crossings = np.flatnonzero(np.floor(phase[1:]) > np.floor(phase[:-1]))
    retimed = time[crossings] + (np.floor(phase[crossings + 1]) - phase[crossings]) / np.diff(phase)[crossings] \
        * np.diff(time)[crossings]
    rises = measure.rising_edges(time, vectors["v(fb)"], VDD / 2)
    rises = rises[rises > release + PERIOD / 2]
    nearest = retimed[np.argmin(np.abs(retimed[:, None] - rises[None, :]), axis=0)]
    assert rises - nearest == pytest.approx(np.full(rises.size, -100e-12), abs=2e-12)

    # one dco period between the end of a count, where the tap rises, and the retiming edge
    taps = measure.rising_edges(time, vectors["v(quarter)"], VDD / 2)
    counted = taps[np.argmin(np.abs(taps[:, None] - (nearest - period(17, 46))[None, :]), axis=0)]
    assert nearest - counted == pytest.approx(np.full(rises.size, period(17, 46)), abs=2e-12)


@needs_tools
def test_band_change_lags_by_the_fitted_time_constant(tmp_path):
    tau, switch = 1e-9, 30e-9
    lagged, _ = oscillator_run(tmp_path / "lagged", 16, band=16, stop=45e-9, switch=switch, band_tau_s=tau)
    prompt, _ = oscillator_run(tmp_path / "prompt", 16, band=16, stop=45e-9, switch=switch, band_tau_s=0.01e-9)
    deficit = np.interp(44e-9, prompt["time"], retime_phase(prompt)) - np.interp(44e-9, lagged["time"],
                                                                                 retime_phase(lagged))
    jump = 1 / (16 * period(17, 46)) - 1 / (16 * period(16, 46))
    assert deficit == pytest.approx(jump * (tau - 0.01e-9), rel=0.05)


def test_traces_unwrap_the_phase_and_read_the_period():
    errors = [(-1) ** cycle * 3.0 for cycle in range(120)]
    errors[60:] = [3000.0 + cycle for cycle in range(60)]
    vectors, shift = synthetic_run(errors)
    vectors["v(mmd_rst)"] = np.where(vectors["time"] < 20e-9, VDD, 0.0)
    vectors["v(locked)"] = np.where(vectors["time"] > 100e-9, VDD, 0.0)
    found = modeldeck.traces(vectors, VDD, shift, 16)
    assert found["phase_ps"][:60] == pytest.approx(errors[:60], abs=1e-6)
    # past half a period the phase runs on rather than wrapping
    assert found["phase_ps"][60:] == pytest.approx(errors[60:], abs=1e-6)
    assert found["lock_flag"].tolist() == (found["decisions"] + PERIOD / 2 > 100e-9).tolist()
    assert found["closed"][:5].sum() == 0 and found["closed"][5:].all()

    # a phase lead growing 1 ps a cycle puts the divided rate 1 ps / 4 ns above the reference's
    late = (found["period_times"] > modeldeck.FIRST_EDGE_S + 62 * PERIOD) \
        & (found["period_times"] < modeldeck.FIRST_EDGE_S + 118 * PERIOD)
    assert found["period_ps"][late] == pytest.approx(np.full(late.sum(), 1e12 * PERIOD / 16 / (1 + 1 / 4000)),
                                                     rel=1e-9)
    assert found["period_times"].min() >= 20e-9


@pytest.mark.parametrize("slope", [1.5, 3.0])
def test_step_response_cancels_the_limit_cycle(slope):
    unstepped = np.array([(-1) ** cycle * 6.0 for cycle in range(60)])
    crossing = int(20.0 / slope) + 1
    stepped = unstepped.copy()
    stepped[24:25 + crossing] += 20.0 - slope * np.arange(crossing + 1)
    assert modeldeck.step_response(stepped, unstepped, 24) == pytest.approx(slope, rel=1e-9)


def test_step_response_of_unequal_runs_fails():
    with pytest.raises(ValueError):
        modeldeck.step_response(np.zeros(60), np.zeros(59), 24)
