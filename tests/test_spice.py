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

    def run(deck, folder, name, minutes, finished):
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
    def run(deck, folder, name, minutes, finished):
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
    def run(deck, folder, name, minutes, finished):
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
