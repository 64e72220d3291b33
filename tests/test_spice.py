import pytest

from menhir import spice


def write_log(folder, text):
    (folder / "run.log").write_text(text)


def test_stalled_reads_the_stop_on_a_short_step(tmp_path):
    write_log(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 2.355e-09, timestep = 2.5e-24\n")
    assert spice.stalled(tmp_path, "run")


def test_stalled_is_false_for_another_failure(tmp_path):
    write_log(tmp_path, "Error: incomplete or empty netlist\n")
    assert not spice.stalled(tmp_path, "run")


def test_stalled_is_false_without_a_log(tmp_path):
    assert not spice.stalled(tmp_path, "run")
    write_log(tmp_path, "Timestep too small\n")
    assert not spice.stalled(tmp_path, "other")


def test_run_steps_goes_on_at_the_next_step_after_a_stall(tmp_path, monkeypatch):
    tried = []

    def run(deck, folder, name, finished):
        tried.append(deck)
        if deck == "at 4":
            write_log(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n")
            raise spice.SimulationError("stalled", 30.0)
        return {"cpu_s": 12.0, "points": 10}

    monkeypatch.setattr(spice, "run", run)
    result, step, stopped = spice.run_steps(lambda step: f"at {step:g}", tmp_path, "run", [4, 2])
    assert tried == ["at 4", "at 2"]
    assert (step, stopped, result["cpu_s"]) == (2, [4], 42.0)
    assert (tmp_path / "run_4000000000000000fs.log").exists()


def test_run_steps_raises_another_failure_at_once(tmp_path, monkeypatch):
    def run(deck, folder, name, finished):
        write_log(tmp_path, "Error: incomplete or empty netlist\n")
        raise spice.SimulationError("broken", 5.0)

    monkeypatch.setattr(spice, "run", run)
    try:
        spice.run_steps(lambda step: "deck", tmp_path, "run", [4e-12, 2e-12])
    except spice.SimulationError as error:
        assert error.cpu_s == 5.0
    else:
        raise AssertionError("a failure other than a stall was not raised")


def test_run_steps_raises_a_stall_at_the_last_step_with_every_try_counted(tmp_path, monkeypatch):
    def run(deck, folder, name, finished):
        write_log(tmp_path, "Timestep too small\n")
        raise spice.SimulationError("stalled", 7.0)

    monkeypatch.setattr(spice, "run", run)
    try:
        spice.run_steps(lambda step: "deck", tmp_path, "run", [4e-12, 2e-12])
    except spice.SimulationError as error:
        assert error.cpu_s == 14.0
    else:
        raise AssertionError("a stall at the last step was not raised")


# derived points
def test_derive_changes_only_what_it_names():
    name = spice.derive("tt_low_supply_test", "tt", vdd=0.665)
    values = spice.corner_values(name)
    assert values["vdd"] == 0.665 and values["temp"] == spice.corner_values("tt")["temp"]
    assert values["res_scale"] == 1.0 and values["wire_scale"] == 1.0
    assert ".param vdd=0.665" in spice.header(name) and ".temp 25" in spice.header(name)
    name = spice.derive("ss_cold_test", "ss_hot", temp=-40, cap_scale=0.85)
    values = spice.corner_values(name)
    assert (values["vdd"], values["temp"], values["cap_scale"], values["res_scale"]) == (0.665, -40, 0.85, 1.15)
    assert "7nm_SS.pm" in spice.header(name)


@pytest.mark.parametrize("arguments", [("x", "nokit", {}), ("tt", "tt", {"vdd": 0.665}), ("", "tt", {}),
                                       ("y", "tt", {"process": "ff"}), ("y", "tt", {"vdd": "0.665"}),
                                       ("y", "tt", {"temp": float("nan")}), ("y", "tt", {"vdd": True})])
def test_derive_of_a_garbled_point_fails(arguments):
    name, base, changes = arguments
    with pytest.raises(ValueError):
        spice.derive(name, base, **changes)


RC = """* rc
v1 a 0 pwl({points})
r1 a b 1k
c1 b 0 1p
.control
tran 1n 10n 0 1n
write out.raw v(b)
.endc
.end
"""


def test_point_limit_is_the_factor_times_the_span_over_the_largest_step():
    assert spice.point_limit(RC) == spice.POINT_FACTOR * 10
    assert spice.point_limit(RC.replace("tran 1n 10n 0 1n", "tran 2n 10n 4n 500p")) == spice.POINT_FACTOR * 12
    assert spice.point_limit(RC.replace("tran 1n 10n 0 1n", "tran 1n 10n")) == spice.POINT_FACTOR * 10


def test_point_limit_leaves_a_deck_with_its_own_stops_and_one_without_a_transient():
    assert spice.point_limit(RC.replace(".control", ".control\nstop when time > 5n")) is None
    assert spice.point_limit(RC.replace("tran 1n 10n 0 1n", "op")) is None


@pytest.mark.parametrize("line", ["tran 1n ten 0 1n", "tran 1n 0 0 1n", "tran 0 10n"])
def test_point_limit_of_a_garbled_transient_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.point_limit(RC.replace("tran 1n 10n 0 1n", line))


def test_run_stops_a_transient_at_its_point_limit(tmp_path):
    # a breakpoint every 50 ps holds the step far below its 1 ns, past three times the ten nominal points
    busy = " ".join(f"{index * 50e-12:.4g} {index % 2}" for index in range(200))
    with pytest.raises(spice.SimulationError, match="limit of 30 time points"):
        spice.run(RC.format(points=busy), tmp_path, "busy")
    assert "stop after 30" in (tmp_path / "busy.sp").read_text()


def test_run_passes_a_transient_within_its_point_limit(tmp_path):
    result = spice.run(RC.format(points="0 0 1n 1"), tmp_path, "plain")
    assert 0 < result["points"] < 30


def test_points_for_scales_with_span_and_step():
    assert spice.points_for(400e-9, 4e-12) == spice.POINT_FACTOR * 100_000
    assert spice.points_for(400e-9, 2e-12) == 2 * spice.points_for(400e-9, 4e-12)


def test_run_fails_where_a_deck_reaches_its_own_count_stop(tmp_path):
    deck = RC.format(points="0 0 1n 1").replace(".control", ".control\nstop after 5\nstop when time > 9n")
    with pytest.raises(spice.SimulationError, match="limit of its own time points"):
        spice.run(deck, tmp_path, "own")
