#!/usr/bin/env python3
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from menhir import logicbench  # noqa: E402


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench"))
    folder.mkdir(parents=True, exist_ok=True)
    try:
        unknown = logicbench.reset_test(folder / "reset")
        print(f"unknown_outputs = {unknown}", flush=True)

        # the behavioural loop at each corner's fit
        rows = logicbench.read_fit(logicbench.TABLE)
        program = logicbench.compile_bench(folder)
        failures = 0
        for corner, cases in logicbench.CASES.items():
            result = logicbench.run_corner(folder, program, rows[corner], cases)
            failures += result["failures"]
            print(f"{corner}: {len(result['done'])} cases, {result['checks']} checks, {result['failures']} failed, "
                  f"{cpu_seconds():.0f} CPU s so far", file=sys.stderr, flush=True)
            for line in result["failed"]:
                print(f"  {line}", file=sys.stderr)
    except logicbench.BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
