import hashlib
import math
import numbers
import re
from collections import Counter

import numpy as np

SIGMA_V = 0.010


def _seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, numbers.Integral):
        raise ValueError(f"seed {seed!r} is not an integer")
    if seed < 0:
        raise ValueError(f"seed {seed} is negative")
    return int(seed)


def _sigma(sigma):
    if isinstance(sigma, bool) or not isinstance(sigma, numbers.Real) or not math.isfinite(sigma):
        raise ValueError(f"sigma {sigma!r} is not a finite number")
    if sigma < 0:
        raise ValueError(f"sigma {sigma} is negative")
    return float(sigma)


def draw(seed, names, sigma=SIGMA_V):
    """Threshold offset in volts for each name, a normal draw that depends only on the seed and the name.

    A name is an instance path and device, such as xspine.x3.p. Each name seeds its own generator from a
    digest of its text, so adding, removing or reordering names or netlist lines leaves the others' offsets
    as they were."""
    seed, sigma = _seed(seed), _sigma(sigma)
    if names is None or isinstance(names, (str, bytes)):
        raise ValueError(f"names {names!r} must be a collection of strings")
    names = list(names)
    for name in names:
        if not isinstance(name, str) or not name or any(character.isspace() for character in name):
            raise ValueError(f"name {name!r} is empty or holds blanks")
    repeated = sorted(name for name, count in Counter(names).items() if count > 1)
    if repeated:
        raise ValueError(f"names drawn twice: {', '.join(repeated)}")
    offsets = {}
    for name in names:
        digest = hashlib.sha256(name.encode()).digest()
        words = [int.from_bytes(digest[index:index + 4], "little") for index in range(0, 16, 4)]
        generator = np.random.default_rng(np.random.SeedSequence([seed, *words]))
        offsets[name] = sigma * float(generator.standard_normal())
    return offsets


def spine_parameters(seed, instance, segments=8, sigma=SIGMA_V):
    """Instance parameters dvtp1 dvtn1 ... for a spine instance, drawn under the instance path of each segment."""
    if not isinstance(instance, str) or not re.fullmatch(r"[A-Za-z][\w.]*", instance):
        raise ValueError(f"instance {instance!r} is not an instance path")
    if isinstance(segments, bool) or not isinstance(segments, numbers.Integral) or segments < 1:
        raise ValueError(f"segments {segments!r} is not a positive integer")
    names = [f"{instance}.x{index}.{device}" for index in range(1, segments + 1) for device in ("p", "n")]
    offsets = draw(seed, names, sigma)
    return " ".join(f"dvt{device}{index}={offsets[f'{instance}.x{index}.{device}']:.6f}"
                    for index in range(1, segments + 1) for device in ("p", "n"))


def cell_offsets(text, cells, seed, sigma=SIGMA_V):
    """The netlist with delvtrand appended to every kit device (a line starting with N) in the bodies of the
    listed subcircuits, each drawn under the name cell.device.

    An offset written into a body applies to every instance of that cell, so only cells that the deck
    instantiates once may be listed; cells with several instances take their offsets as instance parameters."""
    if not isinstance(text, str) or not text.strip():
        raise ValueError("netlist text is empty")
    if cells is None or isinstance(cells, (str, bytes)):
        raise ValueError(f"cells {cells!r} must be a collection of names")
    cells = list(cells)
    wanted = {cell.lower(): cell for cell in cells if isinstance(cell, str) and cell.strip()}
    if not cells or len(wanted) != len(cells):
        raise ValueError(f"cells {cells!r} hold an empty, repeated or non-text name")
    _seed(seed)

    lines = text.splitlines()
    devices, found, cell, device_above = [], set(), None, False
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        continued, device_above = device_above and keyword.startswith("+"), False
        if continued:
            if "delvtrand" in line.split("$")[0].lower():
                raise ValueError(f"line {number + 1}: {devices[-1][1]}.{devices[-1][2]} already has delvtrand")
            device_above = True
        elif keyword == ".subckt":
            if cell is not None:
                raise ValueError(f"line {number + 1}: subcircuit defined inside {cell}")
            if len(words) < 2:
                raise ValueError(f"line {number + 1}: subcircuit without a name")
            name = words[1].lower()
            if name in wanted:
                if name in found:
                    raise ValueError(f"subcircuit {wanted[name]} defined twice")
                found.add(name)
                cell = wanted[name]
        elif keyword == ".ends":
            cell = None
        elif cell is not None and keyword[0] == "n":
            devices.append((number, cell, words[0]))
            device_above = True
    if cell is not None:
        raise ValueError(f"subcircuit {cell} has no .ends")
    missing = [wanted[name] for name in wanted if name not in found]
    if missing:
        raise ValueError(f"subcircuits not in the netlist: {', '.join(missing)}")

    offsets = draw(seed, [f"{cell}.{device}" for _, cell, device in devices], sigma)
    for number, cell, device in devices:
        body, mark, comment = lines[number].partition(" $ ")
        if "delvtrand" in body.lower():
            raise ValueError(f"line {number + 1}: {cell}.{device} already has delvtrand")
        lines[number] = f"{body.rstrip()} delvtrand={offsets[f'{cell}.{device}']:.6f}" + (mark + comment if mark else "")
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")
