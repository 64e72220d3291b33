import pytest

from menhir import study


def test_margin_to_an_upper_limit():
    assert study.margin(1.174, high=1.5) == pytest.approx(0.326)
    assert study.margin(1.6, high=1.5) == pytest.approx(-0.1)


def test_margin_to_a_lower_limit():
    assert study.margin(7.174, low=4.5) == pytest.approx(2.674)
    assert study.margin(0, low=1) == -1


def test_margin_takes_the_nearer_of_two_limits_in_both_orders():
    assert study.margin(8.72, 2.5, 10) == pytest.approx(1.28)
    assert study.margin(3.46, 2.5, 10) == pytest.approx(0.96)


@pytest.mark.parametrize("value", [float("nan"), None, "1.2", True])
def test_margin_of_a_garbled_value_fails(value):
    with pytest.raises(ValueError):
        study.margin(value, high=1.5)


def test_margin_without_limits_fails():
    with pytest.raises(ValueError):
        study.margin(1.0)


@pytest.mark.parametrize("name, expected", [
    ("tt", ("tt", ())),
    ("ss_hot_wire_scale_2.0", ("ss_hot", (("wire_scale", 2.0),))),
    ("ss_hot_temp_-40.0", ("ss_hot", (("temp", -40.0),))),
    ("ff_cold_vdd_0.665_temp_125.0", ("ff_cold", (("temp", 125.0), ("vdd", 0.665)))),
    ("ff_cold_res_scale_1.15_cap_scale_1.15", ("ff_cold", (("cap_scale", 1.15), ("res_scale", 1.15)))),
])
def test_point_of_a_run_folder(name, expected):
    assert study.point(name) == expected


@pytest.mark.parametrize("name", ["fast", "tt_", "ss_hot_wire_scale", "ff_cold_vdd_high", "nokit_wire_scale_2.0"])
def test_point_of_a_garbled_folder_fails(name):
    with pytest.raises(ValueError):
        study.point(name)


def test_coverage_scale_known_answers():
    least, kept = study.coverage_scale(7.2, 4.5, 0.45, 0.8)
    assert least == pytest.approx(0.625)
    assert kept == pytest.approx(0.5)
    assert study.coverage_scale(10.0, 4.5, 0.45, 0.8)[1] == pytest.approx(1.0)
    assert study.coverage_scale(5.0, 4.5, 0.45, 0.8)[1] == pytest.approx(0.0)


@pytest.mark.parametrize("value", [0.0, -7.0, float("nan"), None])
def test_coverage_scale_of_a_garbled_frequency_fails(value):
    with pytest.raises(ValueError):
        study.coverage_scale(value)


def test_figures_read_every_run_and_mark_a_run_without_figures(tmp_path):
    run = tmp_path / "spec" / "ring" / "tt_wire_scale_2.0"
    run.mkdir(parents=True)
    (run / "command.log").write_text("corner tt\nf_low_ghz = 2.58698\nfine_ratio = 1.1397\nnot = a figure here\n")
    empty = tmp_path / "spec" / "mmd" / "ff_cold_wire_scale_2.0"
    empty.mkdir(parents=True)
    (empty / "command.log").write_text("Traceback: the bench failed\n")
    found = study.figures(tmp_path)
    assert found[("ring", "tt", (("wire_scale", 2.0),))] == {"f_low_ghz": 2.58698, "fine_ratio": 1.1397}
    assert found[("mmd", "ff_cold", (("wire_scale", 2.0),))] == {}


def test_figures_of_an_empty_folder_fail(tmp_path):
    with pytest.raises(ValueError):
        study.figures(tmp_path)


def test_row_table_gives_value_and_margin(tmp_path):
    rows = {"fine_step_ratio": {"bench": "ring", "figure": "fine_ratio", "min": None, "max": 1.5, "unit": "",
                                "corners": ("tt",), "stretch": False}}
    found = {("ring", "tt", (("wire_scale", 1.0),)): {"fine_ratio": 1.14},
             ("ring", "tt", (("wire_scale", 2.0),)): {}}
    columns = {"one": lambda corner: (corner, (("wire_scale", 1.0),)),
               "two": lambda corner: (corner, (("wire_scale", 2.0),))}
    lines = study.row_table(rows, found, columns)
    assert lines[-1] == "| fine_step_ratio | at most 1.5 | tt | 1.14 | 0.36 | no figure |  |"
