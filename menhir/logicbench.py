import math
import re
import subprocess
from pathlib import Path

import numpy as np

from menhir import modelfit

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "model" / "fitted.csv"
BENCH = ROOT / "tests" / "logic" / "logic_bench.sv"
MODEL = ROOT / "tests" / "rtl" / "dco_model.sv"
RESET_TEST = ROOT / "tests" / "rtl" / "reset_test.sv"
REFERENCE_PERIOD_S = 4e-9

# the fitted columns that the behavioural loop takes, each passed as a plusarg of the same name
PARAMETERS = (*modelfit.TERMS, "band_tau_s", "band_delay_s", "retime_cycles", "clock_to_q_s", "detector_offset_s",
              "temp")

# cases of each corner, and the cases that each selection runs
CASES = {"tt": ("cold", "preset16", "stored", "unreachable", "stuck", "slip", "stopped", "drift", "hop", "reset", "learning",
               "disturbed", "step", "entry", "span", "cold20", "stored20", "drift20"),
         "ss_hot": ("cold", "stored", "slip", "stopped", "drift", "hop", "railed", "learning", "disturbed", "step", "entry", "cold20",
                    "stored20", "drift20"),
         "ff_cold": ("cold", "preset12", "stored", "stopped", "drift", "hop", "learning", "disturbed", "step", "entry", "cold20", "stored20",
                     "drift20")}
RUNS = {"cold": 3, "preset12": 1, "preset16": 1, "stored": 7, "unreachable": 2, "stuck": 2, "slip": 1, "stopped": 1, "drift": 1,
        "hop": 1, "reset": 1, "railed": 3, "learning": 1, "disturbed": 1, "step": 5, "entry": 2, "span": 2, "cold20": 1,
        "stored20": 2, "drift20": 1}


class BenchError(RuntimeError):
    pass


def plusargs(row, cases):
    """The plusargs of one corner's run, every value checked against what the behavioural loop can take."""
    if not isinstance(row, dict) or "corner" not in row:
        raise BenchError("a fitted row is not a mapping with its corner")
    corner = row["corner"]
    if not isinstance(corner, str) or not re.fullmatch(r"\w+", corner):
        raise BenchError(f"corner name {corner!r}")
    unknown = [case for case in cases if case not in RUNS]
    if not cases or unknown:
        raise BenchError(f"cases {unknown or cases} are not among {', '.join(RUNS)}")
    values = {}
    for name in PARAMETERS:
        value = row.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{corner}: {name} {value!r} is not a finite number")
        values[name] = value
    if values["retime_cycles"] != int(values["retime_cycles"]) or not 0 <= values["retime_cycles"] <= 4:
        raise BenchError(f"{corner}: retime_cycles {values['retime_cycles']} is not a whole number from 0 to 4")
    if values["band_tau_s"] <= 0 or values["band_delay_s"] < 0:
        raise BenchError(f"{corner}: band settling {values['band_tau_s']} s after {values['band_delay_s']} s")
    sample = values["clock_to_q_s"] + values["detector_offset_s"]
    if not 0 < sample < REFERENCE_PERIOD_S / 2:
        raise BenchError(f"{corner}: the detector would sample {sample} s after the reference edge")

    # the bench finds codes by bisection, so the law must rise with both codes
    try:
        grid = modelfit.frequency(values, *np.meshgrid(np.arange(32), np.arange(64), indexing="ij"))
    except ValueError as error:
        raise BenchError(f"{corner}: {error}") from None
    if np.any(np.diff(grid, axis=0) <= 0) or np.any(np.diff(grid, axis=1) <= 0):
        raise BenchError(f"{corner}: the law does not rise with the band and the fine code")
    return ([f"+corner={corner}", f"+cases={','.join(cases)}"]
            + [f"+{name}={int(value) if name == 'retime_cycles' else format(value, '.12g')}"
               for name, value in values.items()])


def read_fit(path=TABLE, corners=tuple(CASES)):
    """Fitted rows of the corners, from the model table."""
    try:
        rows = modelfit.read_table(path)
    except ValueError as error:
        raise BenchError(str(error)) from None
    missing = [corner for corner in corners if corner not in rows]
    if missing:
        raise BenchError(f"{path}: no row for {', '.join(missing)}")
    return {corner: rows[corner] for corner in corners}


def parse(text, cases):
    """Checks, failures and finished cases of one run, from its printed lines."""
    if not isinstance(text, str):
        raise BenchError("no output")
    checks = re.findall(r"^checks = (\d+)$", text, re.M)
    failures = re.findall(r"^failures = (\d+)$", text, re.M)
    if len(checks) != 1 or len(failures) != 1:
        raise BenchError("the run printed no single count of checks and failures")
    checks, failures = int(checks[0]), int(failures[0])
    failed = re.findall(r"^FAIL .*$", text, re.M)
    if failures != len(failed) or failures > checks:
        raise BenchError(f"{failures} failures counted against {len(failed)} FAIL lines and {checks} checks")
    done = re.findall(r"^case (.+) done$", text, re.M)
    expected = sum(RUNS[case] for case in cases)
    if len(done) != expected:
        raise BenchError(f"{len(done)} cases finished, {expected} expected")
    if checks == 0:
        raise BenchError("no check ran")
    return {"checks": checks, "failures": failures, "failed": failed, "done": done}


def sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError("no RTL under rtl/")
    return [BENCH, MODEL, *rtl]


def compile_bench(folder, top="logic_bench", files=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), "-s", top,
                            *map(str, files or sources())], capture_output=True, text=True)
    (folder / f"{top}.iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode or not program.exists():
        raise BenchError(f"iverilog failed, see {folder / (top + '.iverilog.log')}")
    return program


def run_corner(folder, program, row, cases):
    """One corner's cases in Icarus. A run that ends early or prints no result fails."""
    folder = Path(folder)
    arguments = plusargs(row, cases)
    run = subprocess.run(["vvp", "-N", str(program), *arguments], capture_output=True, text=True)
    log = folder / f"{row['corner']}.log"
    log.write_text(run.stdout + run.stderr)
    if run.returncode:
        raise BenchError(f"{row['corner']}: vvp ended with code {run.returncode}, see {log}")
    try:
        return parse(run.stdout, cases)
    except BenchError as error:
        raise BenchError(f"{row['corner']}: {error}, see {log}") from None


def reset_test(folder):
    """Output bits left unknown after reset, from the Icarus reset test."""
    folder = Path(folder)
    program = compile_bench(folder, "reset_test", [RESET_TEST, *sorted((ROOT / "rtl").glob("*.sv"))])
    run = subprocess.run(["vvp", "-N", str(program)], capture_output=True, text=True)
    (folder / "reset_test.log").write_text(run.stdout + run.stderr)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    samples = re.findall(r"^samples = (\d+)$", run.stdout, re.M)
    if run.returncode or len(unknown) != 1 or len(samples) != 1 or int(samples[0]) < 100:
        raise BenchError(f"the reset test did not finish, see {folder / 'reset_test.log'}")
    return int(unknown[0])
