import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "menhir.limits.toml"


class SimulationError(RuntimeError):
    pass


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "tt")


def header(corner=None):
    """Models, temperature and corner parameters, from signoff when it runs the bench."""
    if "SIGNOFF_HEADER" in os.environ and corner is None:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text()
    entry = corners()[corner or corner_name()]
    lines = [f".include {os.environ['PDK_ROOT']}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm",
             f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


def netlist(cells):
    """The leaf cells' subcircuits: signoff's copy when it runs the bench, else the project's files."""
    if "SIGNOFF_NETLIST" in os.environ:
        return Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "\n".join((ROOT / "spice" / f"{cell}.sp").read_text() for cell in cells)


def parents(*names):
    return "\n".join((ROOT / "spice" / f"{name}.sp").read_text() for name in names)


def corner_values(corner=None):
    """vdd, temp and the corner parameters as numbers."""
    if "SIGNOFF_CORNER" in os.environ and corner is None:
        values = {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"])}
        for name in ("res_scale", "cap_scale", "wire_scale"):
            values[name] = float(os.environ[f"SIGNOFF_{name.upper()}"])
        return values
    entry = corners()[corner or corner_name()]
    return {"vdd": entry["vdd"], "temp": entry["temp"], **entry["params"]}


def _init_folder(folder):
    """A start-up file that loads the kit's compiled models, for runs outside signoff."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return {}
    init = folder / ".spiceinit"
    osdi = [f"osdi {os.environ['PDK_ROOT']}/asap7/models/osdi/bsimcmg.osdi"]
    init.write_text("\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", *osdi]) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|Timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^Undefined parameter|Unable to open input file", re.M)


def run(deck, folder, name, minutes=30, finished="No. of Data Rows"):
    """Run one batch deck in its own folder. Returns the log, and the CPU seconds and time points it took.

    ngspice can end an analysis early with exit code 0, so the log must show the transient's end, which a deck
    that pauses its transient marks itself with the finished text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(deck)
    environment = os.environ | _init_folder(folder) | {"OMP_NUM_THREADS": "1"}
    # wait4 gives this run's own CPU time, even while other runs go on in threads
    expired = threading.Event()
    with open(folder / f"{name}.out", "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", "-o", log.name, path.name], cwd=folder, env=environment,
                                   stdout=stream, stderr=subprocess.STDOUT)
        timer = threading.Timer(minutes * 60, lambda: (expired.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    if expired.is_set():
        raise SimulationError(f"{path}: over {minutes} minutes")
    output = (folder / f"{name}.out").read_text(errors="replace")
    text = log.read_text(errors="replace") if log.exists() else ""
    text += output
    if process.returncode != 0 or (found := ERROR.search(text)):
        line = found.group(0) if process.returncode == 0 else f"exit code {process.returncode}"
        raise SimulationError(f"{log}: {line}")
    if re.search(r"(?im)^\s*\.?tran\b", deck) and finished not in text:
        raise SimulationError(f"{log}: the transient did not reach its end")
    rows = [int(count) for count in re.findall(r"No. of Data Rows : (\d+)", text)]
    points = re.findall(r"^Transient timepoints\s*=\s*(\d+)", text, re.M)
    return {"log": text, "cpu_s": usage.ru_utime + usage.ru_stime, "points": sum(rows) or sum(map(int, points))}


def stalled(folder, name):
    """True where the run's log shows ngspice's own stop on a time step too small, after which a shorter
    maximum step may run through; False for any other failure, or no log."""
    log = Path(folder) / f"{name}.log"
    return log.exists() and "Timestep too small" in log.read_text(errors="replace")


def read_raw(path):
    """Vectors of a real binary rawfile written by ngspice's write command, by lower-case name."""
    data = Path(path).read_bytes()
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SimulationError(f"{path}: not a binary rawfile")
    text = data[:mark].decode(errors="replace")
    count = int(re.search(r"No. Variables:\s*(\d+)", text).group(1))
    points = int(re.search(r"No. Points:\s*(\d+)", text).group(1))
    if "complex" in re.search(r"Flags:\s*(.*)", text).group(1):
        raise SimulationError(f"{path}: complex data")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", text.split("\nVariables:")[1], re.M)[:count]
    import numpy
    values = numpy.frombuffer(data, dtype="<f8", count=count * points, offset=mark + 8)
    if values.size != count * points:
        raise SimulationError(f"{path}: cut short")
    values = values.reshape(points, count)
    return {name.lower(): values[:, index] for index, name in enumerate(names)}
