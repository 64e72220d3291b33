import math
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = ROOT / "build" / "cosim" / "menhir_cosim.so"

# wrapper vectors, bit 0 first
INPUTS = ("ref_clk", "fb_clk", "rst_n", "early", "count_clk", "reg_write",
          *(f"reg_addr{bit}" for bit in range(4)), *(f"reg_wdata{bit}" for bit in range(8)))
OUTPUTS = (*(f"band{bit}" for bit in range(5)), *(f"fine{bit}" for bit in range(6)), *(f"ratio{bit}" for bit in range(5)),
           "mmd_rst", "locked", "tracking", "loop_closed", "cal_fail", "bias_start")
WRITE_PORT = ("reg_write", *(f"reg_addr{bit}" for bit in range(4)), *(f"reg_wdata{bit}" for bit in range(8)))

# register addresses
CONTROL = 0
RATIO = 1
BAND = 2
FINE = 3
SPAN = 4
GAIN = 5
STEP_UP = 6
STEP_DOWN = 7
STATUS = 8
PROPORTIONAL = 9
TIMING = 10
TRACK_GAIN = 11
UNIT_STEP = 12

# ratios that the ratio register takes; a write outside them is ignored
LOWEST_RATIO = 12
HIGHEST_RATIO = 20

# tracking gain at reset: the tracking step in 1/256 LSB
TRACK_GAIN_RESET = 10

# control bits
RESTART = 0x01
HOP_ENABLE = 0x02
SKIP_SEARCH = 0x04
SKIP_SPAN = 0x08
SKIP_STEPS = 0x10
COUNT_PRESET = 0x20

# without COUNT_PRESET the band-step bit skips the preset too and keeps the stored fine code
SKIP_PRESET = SKIP_STEPS

# timing register: lock window length in bits 1:0 and narrowing gear length in bits 3:2, each 16 << code cycles
LENGTHS = (16, 32, 64, 128)
LOCK_WINDOW = 32
NARROWING = 16
# cycles that the narrowing gear may run on past its length for a whole limit cycle to average before it hands
# over to the tracking gear (sequencer parameter HANDOVER_WAIT)
HANDOVER_WAIT = 96

# reference edges from the one that takes the restart write to the one that releases the divider, on the
# stored-code path, and from the release to loop closure
RELEASE_CYCLES = 10
CLOSE_CYCLES = 2
# the bias's fast start is high through reset and for START_CYCLES edges after the reset synchroniser lets go, and
# a restart written before its fall waits for it
START_CYCLES = 16
# a restart written while the start is high releases the divider this many edges after the start's fall
START_TO_RELEASE = 8

# status bits, with the hop count modulo 16 above them
LOCKED = 0x01
TRACKING = 0x02
CALIBRATED = 0x04
FAILED = 0x08
HOP_SHIFT = 4

NODE = re.compile(r"^[A-Za-z0-9_.:#+-]+$")


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} {value!r} must be a positive number")
    return float(value)


def _node(name, what):
    if not isinstance(name, str) or not NODE.match(name):
        raise ValueError(f"{what} {name!r} is not a node name")
    return name


def _ports(mapping, names, what):
    mapping = dict(mapping or {})
    unknown = sorted(set(mapping) - set(names))
    if unknown:
        raise ValueError(f"no logic {what} named {', '.join(map(str, unknown))}")
    return {name: _node(node, f"node of {name}") for name, node in mapping.items()}


def deck_lines(inputs, outputs, vdd, input_delay, logic_delay, output_edge, digital=None, thresholds=None,
               library=LIBRARY, prefix="logic", output_load=1e-15):
    """adc_bridge, d_cosim and dac_bridge lines for the logic.

    inputs and outputs map each logic port (names of INPUTS and OUTPUTS) to the analog node that it is
    bridged from or to; digital maps ports to XSPICE nets that other digital models drive or read. Every
    port must appear exactly once. thresholds gives an input its own switching level (default vdd / 2)."""
    vdd = _positive(vdd, "vdd")
    input_delay = _positive(input_delay, "input delay")
    logic_delay = _positive(logic_delay, "logic delay")
    output_edge = _positive(output_edge, "output edge")
    output_load = _positive(output_load, "output load")
    _node(prefix, "prefix")
    inputs = _ports(inputs, INPUTS, "input")
    outputs = _ports(outputs, OUTPUTS, "output")
    digital = _ports(digital, INPUTS + OUTPUTS, "port")
    for name in INPUTS + OUTPUTS:
        count = (name in inputs) + (name in outputs) + (name in digital)
        if count != 1:
            raise ValueError(f"logic port {name} is connected {count} times, not once")
    thresholds = dict(thresholds or {})
    for name, level in thresholds.items():
        if name not in inputs:
            raise ValueError(f"threshold for {name!r}, which is no bridged input")
        if _positive(level, f"threshold of {name}") >= vdd:
            raise ValueError(f"threshold of {name} is {level}, not below vdd {vdd}")

    def net(name):
        return digital.get(name, f"{prefix}_{name}")

    lines = []

    # inputs, one bridge for each switching level
    levels = {}
    for name in INPUTS:
        if name in inputs:
            levels.setdefault(float(thresholds.get(name, vdd / 2)), []).append(name)
    for index, (level, names) in enumerate(levels.items()):
        model = f"{prefix}_in{index}"
        lines += [f"a{model} [{' '.join(inputs[name] for name in names)}] [{' '.join(net(name) for name in names)}] {model}",
                  f".model {model} adc_bridge in_low={level:.6g} in_high={level:.6g} "
                  f"rise_delay={input_delay:.6g} fall_delay={input_delay:.6g}"]

    # the wrapper's brackets list the most significant bit first
    lines += [f"a{prefix} [{' '.join(net(name) for name in reversed(INPUTS))}] "
              f"[{' '.join(net(name) for name in reversed(OUTPUTS))}] {prefix}_model",
              f'.model {prefix}_model d_cosim simulation="{Path(library)}" delay={logic_delay:.6g}']

    bridged = [name for name in OUTPUTS if name in outputs]
    if bridged:
        lines += [f"a{prefix}_out [{' '.join(net(name) for name in bridged)}] [{' '.join(outputs[name] for name in bridged)}] "
                  f"{prefix}_out",
                  f".model {prefix}_out dac_bridge out_low=0 out_high={vdd:.6g} out_undef={vdd / 2:.6g} "
                  f"input_load={output_load:.6g} t_rise={output_edge:.6g} t_fall={output_edge:.6g}"]
    return lines


def _integer(value, what, smallest, largest):
    if isinstance(value, bool) or not isinstance(value, int) or not smallest <= value <= largest:
        raise ValueError(f"{what} {value!r} is not an integer from {smallest} to {largest}")
    return value


def timing(lock_window=LOCK_WINDOW, narrowing=NARROWING):
    """Timing register value for a lock window and a narrowing gear, each 16, 32, 64 or 128 cycles."""
    codes = []
    for value, what in ((lock_window, "lock window"), (narrowing, "narrowing gear")):
        if isinstance(value, bool) or not isinstance(value, int) or value not in LENGTHS:
            raise ValueError(f"{what} {value!r} is not one of {', '.join(map(str, LENGTHS))} cycles")
        codes.append(LENGTHS.index(value))
    return codes[1] << 2 | codes[0]


def stored_start(first_edge, period, band, fine, span=None, ratio=None, hop_enable=True, lock_window=LOCK_WINDOW,
                 narrowing=NARROWING):
    """Writes on consecutive reference edges from first_edge that restart the logic from stored codes,
    with no count at all: band and fine code, optionally the counted span and the ratio, the timing register
    where it differs from its reset value, then the restart. The divider is released RELEASE_CYCLES edges after
    the last write."""
    first_edge = _positive(first_edge, "first edge")
    period = _positive(period, "period")
    values = [(BAND, _integer(band, "band", 0, 31)), (FINE, _integer(fine, "fine code", 0, 63))]
    if span is not None:
        values.append((SPAN, _integer(span, "span", 1, 255)))
    if ratio is not None:
        values.append((RATIO, _integer(ratio, "ratio", LOWEST_RATIO, HIGHEST_RATIO)))
    setting = timing(lock_window, narrowing)
    if setting != timing():
        values.append((TIMING, setting))
    control = SKIP_SEARCH | SKIP_SPAN | SKIP_STEPS | RESTART | (HOP_ENABLE if hop_enable else 0)
    values.append((CONTROL, control))
    return [(first_edge + index * period, address, data) for index, (address, data) in enumerate(values)]


def _writes(writes, period):
    checked = []
    for entry in writes:
        try:
            time, address, data = entry
        except (TypeError, ValueError):
            raise ValueError(f"write {entry!r} is not (time, address, data)") from None
        time = _positive(time, "write time")
        _integer(address, "write address", 0, 15)
        _integer(data, "write data", 0, 255)
        if time - period / 2 <= 0:
            raise ValueError(f"write at {time} starts before time 0")
        if checked and time - checked[-1][0] < period * (1 - 1e-9):
            raise ValueError(f"write at {time} comes less than a period after the one at {checked[-1][0]}")
        checked.append((time, address, data))
    return checked


def write_sources(writes, nodes, vdd, period, edge, prefix="vreg"):
    """PWL sources for the register write port.

    Each write (time, address, data) lands on the rising reference edge at time: the strobe, address and
    data settle one edge time after the falling edge before it and hold until the falling edge after it.
    nodes maps every name of WRITE_PORT to its analog node."""
    vdd = _positive(vdd, "vdd")
    period = _positive(period, "period")
    edge = _positive(edge, "edge")
    if edge >= period / 2:
        raise ValueError(f"edge {edge} is not shorter than half the period {period}")
    nodes = _ports(nodes, WRITE_PORT, "write port")
    missing = [name for name in WRITE_PORT if name not in nodes]
    if missing:
        raise ValueError(f"no node for {', '.join(missing)}")
    writes = _writes(writes, period)

    lines = []
    for name in WRITE_PORT:
        if name == "reg_write":
            level = [1] * len(writes)
        elif name.startswith("reg_addr"):
            level = [address >> int(name[8:]) & 1 for _, address, _ in writes]
        else:
            level = [data >> int(name[9:]) & 1 for _, _, data in writes]

        # a level change at each window's start, and a return to 0 where the next window is not close
        points = [(0.0, 0)]
        for index, (time, _, _) in enumerate(writes):
            start, stop = time - period / 2, time + period / 2
            if points[-1][1] != level[index]:
                points += [(start, points[-1][1]), (start + edge, level[index])]
            close = index + 1 < len(writes) and writes[index + 1][0] - period / 2 < stop + 2 * edge
            if not close and level[index]:
                points += [(stop, level[index]), (stop + edge, 0)]
        text = " ".join(f"{when:.12g} {vdd * value:.6g}" for when, value in points)
        lines.append(f"{prefix}_{name} {nodes[name]} 0 pwl({text})")
    return lines
