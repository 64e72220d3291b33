import math
import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "menhir.limits.toml"


class SimulationError(RuntimeError):
    """A run that failed; cpu_s holds the CPU seconds it took before it stopped."""

    def __init__(self, message, cpu_s=0.0):
        super().__init__(message)
        self.cpu_s = cpu_s


# points of the specification's ranges that are no corner of the limits, each a corner with some values changed;
# studies outside signoff add them with derive()
_DERIVED = {}
_CHANGEABLE = ("vdd", "temp", "res_scale", "cap_scale", "wire_scale")


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]} | _DERIVED


def derive(name, base, **changes):
    """A point named name: the corner base with the given vdd, temp and passive or wire scales changed. Returns
    name, for header(), corner_values() and every deck that takes a corner."""
    known = corners()
    if base not in known or base in _DERIVED:
        raise ValueError(f"{base!r} is no corner of the limits")
    if not isinstance(name, str) or not name or (name in known and name not in _DERIVED):
        raise ValueError(f"point name {name!r} is empty or a corner's")
    entry = {"name": name, "process": known[base]["process"], "vdd": known[base]["vdd"],
             "temp": known[base]["temp"], "params": dict(known[base]["params"])}
    for key, value in changes.items():
        if key not in _CHANGEABLE:
            raise ValueError(f"{key!r} cannot be changed; only {', '.join(_CHANGEABLE)}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value != value or value in (
                float("inf"), float("-inf")):
            raise ValueError(f"{key} = {value!r} is not a finite number")
        if key in ("vdd", "temp"):
            entry[key] = value
        else:
            entry["params"][key] = value
    _DERIVED[name] = entry
    return name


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


def driven(name, points, node, supply="vbench"):
    """Lines of a piecewise-linear source of (time, level) points into node through 100 ohm and a spine segment,
    which inverts, so the points are written inverted."""
    wave = " ".join(f"{when:.6e} {level:g}" for when, level in points)
    return [f"v{name} {name}source 0 pwl({wave})", f"r{name} {name}source {name}drive {{100*res_scale}}",
            f"x{name}drive {name}drive {node} {supply} vss spine_segment"]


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


# A transient may take POINT_FACTOR times the time points of its fixed step before it is stopped, a third above
# the most that any deck of the project took (the loop's short run, 1.36 times, with its guarded edges). The
# hang guard only ends an ngspice that no longer advances; signoff bounds each bench's time itself.
POINT_FACTOR = 3
HANG_MINUTES = 60
TRAN = re.compile(r"(?im)^[ \t]*\.?tran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+(\S+))?(?:[ \t]+(\S+))?")
# ngspice logs a count stop as "condition met: stop  after N"
COUNT_STOP = re.compile(r"condition met: stop\s+after\b")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _seconds(text):
    text = text.lower()
    if text[-1:] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def points_for(span, step):
    """Time points that a transient of the given span at the given largest step may take."""
    return math.ceil(POINT_FACTOR * span / step - 1e-6)


def point_limit(deck):
    """Time points that the deck's transient may take: POINT_FACTOR times its span over its largest step, or
    None for a deck without a transient. A deck that sets its own stops bounds itself and gets None too."""
    found = TRAN.search(deck)
    if found is None or re.search(r"(?im)^\s*stop\s+(after|when)\b", deck):
        return None
    try:
        step, stop = _seconds(found.group(1)), _seconds(found.group(2))
        start = _seconds(found.group(3)) if found.group(3) and found.group(3).lower() != "uic" else 0.0
        largest = _seconds(found.group(4)) if found.group(4) and found.group(4).lower() != "uic" else step
    except ValueError as error:
        raise SimulationError(f"unreadable transient line {found.group(0).strip()!r}") from error
    if not (step > 0 and largest > 0 and stop > start):
        raise SimulationError(f"transient line {found.group(0).strip()!r} has no positive span and step")
    return points_for(stop - start, min(step, largest))


def run(deck, folder, name, finished="No. of Data Rows"):
    """Run one batch deck in its own folder. Returns the log, and the CPU seconds and time points it took.

    ngspice can end an analysis early with exit code 0, so the log must show the transient's end, which a deck
    that pauses its transient marks itself with the finished text. A transient is stopped at point_limit's
    count, or at the count that a deck with its own stops sets, and either stop fails the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    limit = point_limit(deck)
    if limit is not None:
        if not re.search(r"(?im)^\.control\s*$", deck):
            raise SimulationError(f"{path}: a transient outside a .control block cannot be given its point limit")
        deck = re.sub(r"(?im)^(\.control\s*)$", lambda match: f"{match.group(1)}\nstop after {limit}", deck, count=1)
    path.write_text(deck)
    environment = os.environ | _init_folder(folder) | {"OMP_NUM_THREADS": "1"}
    # wait4 gives this run's own CPU time, even while other runs go on in threads
    expired = threading.Event()
    with open(folder / f"{name}.out", "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", "-o", log.name, path.name], cwd=folder, env=environment,
                                   stdout=stream, stderr=subprocess.STDOUT)
        timer = threading.Timer(HANG_MINUTES * 60, lambda: (expired.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if expired.is_set():
        raise SimulationError(f"{path}: ended by the hang guard after {HANG_MINUTES} minutes", cpu)
    output = (folder / f"{name}.out").read_text(errors="replace")
    text = log.read_text(errors="replace") if log.exists() else ""
    text += output
    if process.returncode != 0 or (found := ERROR.search(text)):
        line = found.group(0) if process.returncode == 0 else f"exit code {process.returncode}"
        raise SimulationError(f"{log}: {line}", cpu)
    if COUNT_STOP.search(text):
        raise SimulationError(f"{log}: stopped at its limit of {limit or 'its own'} time points", cpu)
    if re.search(r"(?im)^\s*\.?tran\b", deck) and finished not in text:
        raise SimulationError(f"{log}: the transient did not reach its end", cpu)
    rows = [int(count) for count in re.findall(r"No. of Data Rows : (\d+)", text)]
    points = re.findall(r"^Transient timepoints\s*=\s*(\d+)", text, re.M)
    return {"log": text, "cpu_s": cpu, "points": sum(rows) or sum(map(int, points))}


def run_steps(make, folder, name, steps, finished="No. of Data Rows"):
    """The deck that make(step) gives, run at each step in turn until one runs through. A run that stops with a
    time step too small goes again at the next step and keeps its log as NAME_<step in fs>fs.log; any other
    failure, or a stop at the last step, is raised. Returns the run, whose CPU seconds include the stopped tries,
    the step that ran and the steps that stopped."""
    steps = list(steps)
    if not steps:
        raise ValueError("no time step to run at")
    stopped, spent = [], 0.0
    for index, step in enumerate(steps):
        try:
            result = run(make(step), folder, name, finished)
        except SimulationError as error:
            spent += error.cpu_s
            if index == len(steps) - 1 or not stalled(folder, name):
                error.cpu_s = spent
                raise
            (Path(folder) / f"{name}.log").rename(Path(folder) / f"{name}_{step * 1e15:.0f}fs.log")
            stopped.append(step)
            continue
        result["cpu_s"] += spent
        return result, step, stopped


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
