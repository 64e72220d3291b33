#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(folder / "reset.vvp"),
                            "-s", "reset_test", str(ROOT / "tests" / "rtl" / "reset_test.sv"), *sources],
                           capture_output=True, text=True)
    (folder / "iverilog.log").write_text(build.stdout + build.stderr)
    if build.returncode:
        print(f"iverilog failed, see {folder / 'iverilog.log'}", file=sys.stderr)
        return 1
    run = subprocess.run(["vvp", "-N", str(folder / "reset.vvp")], capture_output=True, text=True, timeout=300)
    (folder / "vvp.log").write_text(run.stdout + run.stderr)
    unknown = re.search(r"^unknown_outputs = (\d+)$", run.stdout, re.M)
    samples = re.search(r"^samples = (\d+)$", run.stdout, re.M)
    if run.returncode or not unknown or not samples or int(samples.group(1)) < 100:
        print(f"the reset test did not finish, see {folder / 'vvp.log'}", file=sys.stderr)
        return 1
    print(f"unknown_outputs = {unknown.group(1)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
