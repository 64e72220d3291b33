import math
import shutil
import subprocess

import pytest

from menhir import logicbench

CASES = logicbench.ROOT / "tests" / "cases"
SMALL = CASES / "fitted_two_corners.csv"
PATCH = logicbench.ROOT / "tests" / "faults" / "hop_without_integral_shift.patch"


def small_rows():
    return logicbench.read_fit(SMALL, ("tt", "ff_cold"))


def argument(arguments, name):
    found = [text.split("=", 1)[1] for text in arguments if text.startswith(f"+{name}=")]
    assert len(found) == 1
    return found[0]


# table and plusargs

def test_plusargs_carry_every_fitted_value():
    rows = small_rows()
    arguments = logicbench.plusargs(rows["tt"], ("cold", "drift"))
    assert argument(arguments, "corner") == "tt" and argument(arguments, "cases") == "cold,drift"
    assert float(argument(arguments, "period_base")) == pytest.approx(3.890111485e-10, rel=1e-11)
    assert float(argument(arguments, "period_fine")) == pytest.approx(-2.33350835694e-13, rel=1e-11)
    assert float(argument(arguments, "band_tau_s")) == pytest.approx(4.64546356951e-11, rel=1e-11)
    assert argument(arguments, "retime_cycles") == "0" and float(argument(arguments, "temp")) == 25
    cold = logicbench.plusargs(rows["ff_cold"], ("hop",))
    assert float(argument(cold, "temp")) == -40
    assert float(argument(cold, "detector_offset_s")) == pytest.approx(4.45428571429e-13, rel=1e-11)
    assert len(arguments) == 2 + len(logicbench.PARAMETERS)


def test_read_fit_needs_every_corner():
    with pytest.raises(logicbench.BenchError, match="ss_hot"):
        logicbench.read_fit(SMALL)
    rows = small_rows()
    assert sorted(rows) == ["ff_cold", "tt"]


def test_missing_or_garbled_table_fails(tmp_path):
    with pytest.raises(logicbench.BenchError):
        logicbench.read_fit(tmp_path / "fitted.csv", ("tt",))
    lines = SMALL.read_text().splitlines()
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("\n".join(lines[:2] + [lines[2].replace("3.890111485e-10", "fast")]) + "\n")
    with pytest.raises(logicbench.BenchError):
        logicbench.read_fit(garbled, ("tt",))
    headless = tmp_path / "headless.csv"
    headless.write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(logicbench.BenchError):
        logicbench.read_fit(headless, ("tt",))


def changed(**values):
    row = dict(small_rows()["tt"])
    for name, value in values.items():
        if value is None:
            del row[name]
        else:
            row[name] = value
    return row


@pytest.mark.parametrize("row", [
    changed(band_tau_s=math.nan),
    changed(band_tau_s=-1e-12),
    changed(band_delay_s=-1e-12),
    changed(period_fine2=None),
    changed(retime_cycles=5),
    changed(retime_cycles=1.5),
    changed(detector_offset_s=-10e-12),
    changed(detector_offset_s=2e-9),
    changed(period_fine=2.33350835694e-13),
    changed(period_band=7.55895065876e-12),
    changed(period_base=-1e-9),
    changed(corner="two words"),
    changed(temp="25"),
    None,
])
def test_garbled_rows_fail(row):
    with pytest.raises(logicbench.BenchError):
        logicbench.plusargs(row, ("cold",))


@pytest.mark.parametrize("cases", [(), ("cold", "warm"), ("Cold",)])
def test_unknown_cases_fail(cases):
    with pytest.raises(logicbench.BenchError):
        logicbench.plusargs(small_rows()["tt"], cases)


# printed results

GOOD = """cold start at ratio 16 at tt: band 17
FAIL cold start at ratio 16 at tt, 100 ns: no lock in the tracking gear in 1000 cycles
case cold start at ratio 16 at tt done
case cold start at ratio 12 at tt done
FAIL cold start at ratio 18 at tt, 200 ns: feedback 61.0 ps from the reference
case cold start at ratio 18 at tt done
case drift -40 to 125 C at tt done
checks = 40
failures = 2
"""


def test_results_count_failures_and_cases():
    result = logicbench.parse(GOOD, ("cold", "drift"))
    assert result["checks"] == 40 and result["failures"] == 2
    assert result["failed"][1].endswith("61.0 ps from the reference")
    assert len(result["done"]) == 4


@pytest.mark.parametrize("text", [
    GOOD.replace("failures = 2\n", ""),
    GOOD.replace("checks = 40\n", ""),
    GOOD + "failures = 0\n",
    GOOD.replace("failures = 2", "failures = 1"),
    GOOD.replace("failures = 2", "failures = 3"),
    GOOD.replace("checks = 40", "checks = 1"),
    GOOD.replace("checks = 40", "checks = 0").replace("failures = 2", "failures = 0").replace("FAIL", "fail"),
    GOOD.replace("case drift -40 to 125 C at tt done\n", ""),
    GOOD.replace("failures = 2", "failures = two"),
    "",
    None,
])
def test_garbled_results_fail(text):
    with pytest.raises(logicbench.BenchError):
        logicbench.parse(text, ("cold", "drift"))


# the bench itself in Icarus

def test_calibration_failure_case_runs_clean(tmp_path):
    program = logicbench.compile_bench(tmp_path)
    result = logicbench.run_corner(tmp_path, program, small_rows()["tt"], ("unreachable",))
    assert result["failures"] == 0 and result["checks"] >= 10
    assert result["done"] == ["target above every band at tt", "target below every band at tt"]


def test_a_run_that_stops_early_fails(tmp_path):
    source = tmp_path / "stop.sv"
    source.write_text("module stop;\n  initial $fatal(1, \"stopped\");\nendmodule\n")
    program = logicbench.compile_bench(tmp_path, "stop", [source])
    with pytest.raises(logicbench.BenchError, match="vvp ended"):
        logicbench.run_corner(tmp_path, program, small_rows()["tt"], ("cold",))
    with pytest.raises(logicbench.BenchError, match="iverilog failed"):
        logicbench.compile_bench(tmp_path, "missing", [source])


def test_planted_hop_bug_fails_the_hop_case(tmp_path):
    copy = tmp_path / "project"
    shutil.copytree(logicbench.ROOT / "rtl", copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    files = [logicbench.BENCH, logicbench.MODEL, *sorted((copy / "rtl").glob("*.sv"))]
    program = logicbench.compile_bench(tmp_path, files=files)
    result = logicbench.run_corner(tmp_path, program, small_rows()["ff_cold"], ("hop",))
    assert result["failures"] > 0
