import math

import numpy as np
from scipy import integrate as quadrature, optimize

ESTIMATE = "estimate from .noise and simulated sensitivities"
REFERENCE_HZ = 250e6
BAND_HZ = (10e3, 100e6)
DETECTOR_GAIN = math.sqrt(2 / math.pi)
ACQUISITION = {"proportional_lsb": 3.0, "integral_lsb": 1 / 16}
FRACTION_BITS = 8
PLACES = ("input", "loop")

# the decision of reference edge n reaches the fine code at edge n + 1, so it first moves the feedback edge n + 2
LATENCY_CYCLES = 2
GRID_POINTS = 1500
ALIASES = 60


def _number(value, what, positive=True):
    if value is None or isinstance(value, bool):
        raise ValueError(f"{what} missing")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{what} {value!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{what} {value} must be finite" + (" and positive" if positive else ""))
    return value


def _spectrum(frequency, density, what):
    if frequency is None or density is None:
        raise ValueError(f"{what}: frequency or density missing")
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise ValueError(f"{what}: at least two frequencies needed")
    if density.shape != frequency.shape:
        raise ValueError(f"{what}: {density.shape} densities for {frequency.shape} frequencies")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ValueError(f"{what}: NaN or infinity")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{what}: frequencies must be positive and rising")
    if np.any(density < 0):
        raise ValueError(f"{what}: negative density")
    return frequency, density


def integrate(frequency, density, start=BAND_HZ[0], stop=BAND_HZ[1]):
    """Integral of a one-sided density from start to stop, the density taken straight in log-log between grid
    points (straight in linear scale on a segment with a zero end), by SciPy's adaptive vector quadrature over
    every segment at once."""
    frequency, density = _spectrum(frequency, density, "spectrum")
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not (frequency[0] <= start < stop <= frequency[-1] * (1 + 1e-12)):
        raise ValueError(f"band {start:g} to {stop:g} Hz outside the grid {frequency[0]:g} to {frequency[-1]:g} Hz")
    stop = min(stop, frequency[-1])
    inside = (frequency > start) & (frequency < stop)
    points = np.concatenate([[start], frequency[inside], [stop]])
    values = interpolate(frequency, density, points)
    f1, f2, s1, s2 = points[:-1], points[1:], values[:-1], values[1:]
    linear = (s1 == 0) | (s2 == 0)
    # each segment mapped to t from 0 to 1: f = f1 (f2/f1)^t and S = s1 (s2/s1)^t, so S df is exponential in t
    span = np.log(f2 / f1)
    growth = np.where(linear, 0.0, np.log(np.where(linear, 1.0, s2) / np.where(linear, 1.0, s1)) + span)
    scale = np.where(linear, 0.0, s1 * f1 * span)

    def segments(t):
        return np.where(linear, (s1 + (s2 - s1) * t) * (f2 - f1), scale * np.exp(growth * t))

    total, _ = quadrature.quad_vec(segments, 0.0, 1.0, epsrel=1e-13, epsabs=0.0, norm="max")
    return float(np.sum(total))


def rms(frequency, density, start=BAND_HZ[0], stop=BAND_HZ[1]):
    return math.sqrt(integrate(frequency, density, start, stop))


def interpolate(frequency, density, points):
    """Density at points, straight in log-log between grid points and along the end segments beyond them."""
    frequency, density = _spectrum(frequency, density, "spectrum")
    points = np.asarray(points, dtype=float)
    if np.any(density == 0):
        return np.interp(points, frequency, density)
    logs, values = np.log(frequency), np.log(density)
    inner = np.interp(np.log(points), logs, values)
    low_slope = (values[1] - values[0]) / (logs[1] - logs[0])
    high_slope = (values[-1] - values[-2]) / (logs[-1] - logs[-2])
    below, above = points < frequency[0], points > frequency[-1]
    inner[below] = values[0] + low_slope * (np.log(points[below]) - logs[0])
    inner[above] = values[-1] + high_slope * (np.log(points[above]) - logs[-1])
    return np.exp(inner)


def fit_isf(phase, value, order):
    """Fourier coefficients (dc, then cosine and sine of each harmonic) of a periodic function of phase in
    cycles, by least squares."""
    phase = np.asarray(phase, dtype=float)
    value = np.asarray(value, dtype=float)
    if phase.shape != value.shape or phase.ndim != 1:
        raise ValueError("phase and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(phase)) and np.all(np.isfinite(value))):
        raise ValueError("phase or value carries NaN")
    if phase.size < 2 * order + 2:
        raise ValueError(f"{phase.size} points cannot fit {2 * order + 1} coefficients with a residual")
    coefficients, *_ = np.linalg.lstsq(_basis(phase, order), value, rcond=None)
    return coefficients


def isf_at(coefficients, phase):
    coefficients = np.asarray(coefficients, dtype=float)
    return _basis(np.asarray(phase, dtype=float), (coefficients.size - 1) // 2) @ coefficients


def _basis(phase, order):
    columns = [np.ones_like(phase)]
    for harmonic in range(1, order + 1):
        columns += [np.cos(2 * np.pi * harmonic * phase), np.sin(2 * np.pi * harmonic * phase)]
    return np.stack(columns, axis=-1)


def isf_frequency_noise(sensitivity, white, flicker):
    """Density of the timing rate (one-sided, 1/Hz) that a node's noise currents give through its timing
    sensitivity, taken at points evenly spread over one cycle.

    sensitivity is the output edge shift per charge (s/C) at each point. white holds the node's white
    current density (A^2/Hz) at each point, summed over its devices, so the cycle mean of sensitivity^2 times
    white gives the 1/f^2 part. flicker holds each device's flicker density (points, devices, frequencies); a
    device's flicker is one slow process that the bias scales over the cycle, so only the cycle mean of
    sensitivity times its amplitude converts it, and devices add in power."""
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    if sensitivity.ndim != 1 or sensitivity.size < 4:
        raise ValueError("at least four points over the cycle are needed")
    if white.shape[:1] != sensitivity.shape or flicker.ndim != 3 or flicker.shape[0] != sensitivity.size:
        raise ValueError("white and flicker need one row per point of the cycle")
    for what, values in (("sensitivity", sensitivity), ("white", white), ("flicker", flicker)):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{what} carries NaN or infinity")
    if np.any(white < 0) or np.any(flicker < 0):
        raise ValueError("negative noise density")
    weight = sensitivity.reshape((-1,) + (1,) * (white.ndim - 1))
    white_part = np.mean(weight ** 2 * white, axis=0)
    amplitude = np.mean(sensitivity[:, None, None] * np.sqrt(flicker), axis=0)
    return white_part, np.sum(amplitude ** 2, axis=0)


def timing_density(frequency, rate_density):
    """Timing density (s^2/Hz) of a free-running oscillator from the density of its timing rate."""
    frequency = np.asarray(frequency, dtype=float)
    return np.asarray(rate_density, dtype=float) / (2 * np.pi * frequency) ** 2


def phase_noise_dbc(timing, output_hz):
    """Single-sideband phase noise in dBc/Hz from a one-sided timing density."""
    return 10 * np.log10((2 * np.pi * output_hz) ** 2 * np.asarray(timing, dtype=float) / 2)


def prepare(inputs):
    """The budget's inputs checked and converted, with the timing step of one LSB held for one cycle."""
    if not isinstance(inputs, dict):
        raise ValueError("inputs must be a dict")
    settings = {}
    for key in ("ratio", "lsb_hz", "proportional_lsb"):
        settings[key] = _number(inputs.get(key), key)
    settings["integral_lsb"] = _number(inputs.get("integral_lsb"), "integral_lsb", positive=False)
    if settings["integral_lsb"] < 0:
        raise ValueError("integral_lsb must not be negative")
    settings["reference_hz"] = _number(inputs.get("reference_hz", REFERENCE_HZ), "reference_hz")
    settings["output_hz"] = _number(inputs.get("output_hz", settings["ratio"] * settings["reference_hz"]),
                                    "output_hz")
    settings["latency"] = int(_number(inputs.get("latency_cycles", LATENCY_CYCLES), "latency_cycles"))
    settings["fraction_bits"] = int(_number(inputs.get("fraction_bits", FRACTION_BITS), "fraction_bits"))
    # one LSB held for one reference cycle moves the feedback edge by this many seconds
    settings["lsb_s"] = settings["lsb_hz"] / (settings["reference_hz"] * settings["output_hz"])
    oscillator, edges = inputs.get("oscillator"), inputs.get("edges")
    if not isinstance(oscillator, dict) or not oscillator:
        raise ValueError("oscillator sources missing")
    if not isinstance(edges, dict) or not edges:
        raise ValueError("edge sources missing")
    settings["oscillator"] = {}
    for name, source in oscillator.items():
        if not isinstance(source, dict):
            raise ValueError(f"oscillator source {name} must be a dict")
        settings["oscillator"][name] = _spectrum(source.get("frequency"), source.get("psd"), f"oscillator {name}")
    settings["edges"] = {}
    for name, source in edges.items():
        if not isinstance(source, dict):
            raise ValueError(f"edge source {name} must be a dict")
        white = _number(source.get("white_s2"), f"edge {name} white variance", positive=False)
        if white < 0:
            raise ValueError(f"edge {name}: negative variance")
        flicker = _spectrum(source.get("frequency"), source.get("flicker"), f"edge {name}")
        place = source.get("place", "input")
        if place not in PLACES:
            raise ValueError(f"edge {name}: place {place!r} is not one of {', '.join(PLACES)}")
        settings["edges"][name] = {"white": white, "flicker": flicker, "place": place}
    return settings


def loop_gain(frequency, settings, sigma, proportional=None, integral=None):
    """Open-loop gain of the linearised bang-bang loop at the given frequencies, per reference cycle."""
    proportional = settings["proportional_lsb"] if proportional is None else proportional
    integral = settings["integral_lsb"] if integral is None else integral
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / settings["reference_hz"])
    gain = DETECTOR_GAIN / sigma * settings["lsb_s"]
    accumulate = 1 / (1 - 1 / z)
    return gain * (proportional + integral * accumulate) * z ** -settings["latency"] * accumulate


def stable(settings, sigma, proportional=None, integral=None):
    """True when every closed-loop pole lies inside the unit circle."""
    proportional = settings["proportional_lsb"] if proportional is None else proportional
    integral = settings["integral_lsb"] if integral is None else integral
    gain = DETECTOR_GAIN / sigma * settings["lsb_s"]
    delay = [1] + [0] * (settings["latency"] - 1)
    if integral == 0:
        # without the integral the accumulator's pole at z = 1 cancels, and a root on the circle would remain
        polynomial = np.polyadd(np.polymul([1, -1], delay), [gain * proportional])
    else:
        # (z - 1)^2 z^(latency - 1) + gain ((proportional + integral) z - proportional) = 0
        polynomial = np.polyadd(np.polymul([1, -2, 1], delay), [gain * (proportional + integral), -gain * proportional])
    return bool(np.all(np.abs(np.roots(polynomial)) < 1))


def _folded(frequency, density, grid, reference_hz):
    total = interpolate(frequency, density, grid)
    for k in range(1, ALIASES + 1):
        total = total + interpolate(frequency, density, k * reference_hz - grid)
        total = total + interpolate(frequency, density, k * reference_hz + grid)
    return total


def _detector_sources(settings, grid, quantisation):
    """Density at the detector of every source before the loop's error transfer, which does not depend on the
    sigma that the loop is linearised at."""
    white = 2 / settings["reference_hz"]
    density = np.zeros_like(grid)
    for frequency, values in settings["oscillator"].values():
        density += _folded(frequency, values, grid, settings["reference_hz"])
    density += white * quantisation
    for edge in settings["edges"].values():
        density += white * edge["white"] + interpolate(*edge["flicker"], grid)
    return density


def _detector_sigma(settings, sigma, grid, proportional, integral, sources):
    """rms timing error at the detector that the loop leaves when linearised at sigma."""
    if not stable(settings, sigma, proportional, integral):
        return math.inf
    gain = loop_gain(grid, settings, sigma, proportional, integral)
    error = np.abs(1 / (1 + gain)) ** 2
    tracking = np.abs(gain / (1 + gain)) ** 2
    density = sources * error + 2 / settings["reference_hz"] * (math.pi / 2 - 1) * sigma ** 2 * tracking
    return math.sqrt(integrate(grid, density, grid[0], grid[-1]))


def _fixed_point(settings, proportional, integral, quantisation):
    """The timing error at the detector that the loop leaves when linearised at it: the last fall of
    log(sigma_left / sigma) through zero on a scan from 1 fs to 1 ns, solved by SciPy's brentq."""
    grid = np.geomspace(1e3, settings["reference_hz"] / 2, GRID_POINTS)
    sources = _detector_sources(settings, grid, quantisation)

    def excess(log_sigma):
        sigma = math.exp(log_sigma)
        return math.log(_detector_sigma(settings, sigma, grid, proportional, integral, sources) / sigma)

    logs = np.log(np.geomspace(1e-15, 1e-9, 121))
    values = [excess(value) for value in logs]
    crossing = [index for index in range(len(logs) - 1) if values[index] > 0 >= values[index + 1]]
    if not crossing:
        raise ValueError("no timing error at the detector is consistent with the loop between 1 fs and 1 ns")
    index = crossing[-1]
    if values[index + 1] == 0:
        return math.exp(logs[index + 1])
    return math.exp(optimize.brentq(excess, logs[index], logs[index + 1], xtol=1e-12, rtol=1e-12))


def bandwidth(settings, sigma, proportional=None, integral=None):
    """-3 dB frequency of the jitter transfer, the first fall of |H| through 1/sqrt(2), solved by SciPy's brentq
    between the grid points around it."""
    grid = np.geomspace(1e3, settings["reference_hz"] / 2, 4000)
    gain = loop_gain(grid, settings, sigma, proportional, integral)
    transfer = np.abs(gain / (1 + gain)) ** 2
    below = np.flatnonzero(transfer < 0.5)
    if below.size == 0 or below[0] == 0:
        raise ValueError("the jitter transfer does not cross -3 dB inside the grid")

    def excess(log_frequency):
        gain = loop_gain(math.exp(log_frequency), settings, sigma, proportional, integral)
        return abs(gain / (1 + gain)) ** 2 - 0.5

    low, high = math.log(grid[below[0] - 1]), math.log(grid[below[0]])
    return math.exp(optimize.brentq(excess, low, high, xtol=1e-12, rtol=1e-12))


def edge_density(place, white_s2, flicker, error, tracking, hold, reference_hz, output_hz):
    """Output timing density (s^2/Hz) of an edge's noise: white_s2 is its variance at every edge and flicker its
    slow timing density, each on the grid of the loop's error, tracking and hold transfers.

    An edge on a detector input ("input") is sampled once a reference cycle and reaches the output low-passed.
    An edge between the dco and the output ("loop") is at every output edge: its slow part and the white part
    within the output edges' own band are high-passed like the dco's, and the aliases that the detector folds
    down from sampling one edge in ratio reach the output low-passed."""
    if place not in PLACES:
        raise ValueError(f"place {place!r} is not one of {', '.join(PLACES)}")
    white_s2 = _number(white_s2, "white variance", positive=False)
    if white_s2 < 0:
        raise ValueError("negative white variance")
    reference_hz, output_hz = _number(reference_hz, "reference_hz"), _number(output_hz, "output_hz")
    if output_hz < reference_hz:
        raise ValueError(f"output {output_hz:g} Hz below the reference {reference_hz:g} Hz")
    arrays = [np.asarray(value, dtype=float) for value in (flicker, error, tracking, hold)]
    if any(array.shape != arrays[1].shape for array in arrays) or arrays[1].ndim != 1:
        raise ValueError("flicker and the transfers must share one frequency grid")
    if not all(np.all(np.isfinite(array)) and np.all(array >= 0) for array in arrays):
        raise ValueError("flicker and the transfers must be finite and not negative")
    flicker, error, tracking, hold = arrays
    sampled = 2 * white_s2 / reference_hz
    if place == "input":
        return (sampled + flicker) * tracking * hold
    direct = 2 * white_s2 / output_hz
    return (direct + flicker) * error + (sampled - direct) * tracking * hold


def _sinc2(frequency, reference_hz):
    return np.sinc(frequency / reference_hz) ** 2


def solve(inputs, band=BAND_HZ, points=400):
    """Random jitter budget of the loop in its tracking gains, an estimate from .noise and simulated
    sensitivities.

    The detector's timing error sigma and the loop's bandwidth are solved together, since the linearised
    detector gain sqrt(2/pi)/sigma depends on the jitter that the loop leaves. Returns the output's rms
    jitter over the band, sigma, the -3 dB bandwidth of the jitter transfer, each source's share, and the
    output timing density of each source on the returned frequency grid."""
    settings = prepare(inputs)
    quantisation = settings["lsb_s"] ** 2 * (1 - 4.0 ** -settings["fraction_bits"]) / 12
    sigma = _fixed_point(settings, None, None, quantisation)
    frequency = np.geomspace(band[0], band[1], points)
    gain = loop_gain(frequency, settings, sigma)
    error = np.abs(1 / (1 + gain)) ** 2
    tracking = np.abs(gain / (1 + gain)) ** 2
    hold = _sinc2(frequency, settings["reference_hz"])
    white = 2 / settings["reference_hz"]

    psd = {}
    for name, (grid, values) in settings["oscillator"].items():
        psd[name] = interpolate(grid, values, frequency) * error
    psd["delta_sigma"] = white * quantisation * error * hold
    psd["limit_cycle"] = white * (math.pi / 2 - 1) * sigma ** 2 * tracking * hold
    for name, edge in settings["edges"].items():
        psd[name] = edge_density(edge["place"], edge["white"], interpolate(*edge["flicker"], frequency), error,
                                 tracking, hold, settings["reference_hz"], settings["output_hz"])
    shares = {name: math.sqrt(integrate(frequency, values, band[0], band[1])) for name, values in psd.items()}
    total = math.sqrt(sum(value ** 2 for value in shares.values()))
    return {"rj_ps": total * 1e12, "sigma_ps": sigma * 1e12, "bandwidth_mhz": bandwidth(settings, sigma) / 1e6,
            "by_source": {name: value * 1e12 for name, value in shares.items()},
            "frequency_hz": frequency, "psd_by_source": psd, "output_hz": settings["output_hz"],
            "proportional_lsb": settings["proportional_lsb"], "integral_lsb": settings["integral_lsb"],
            "note": ESTIMATE}


def acquisition_bandwidth(inputs, proportional_lsb=ACQUISITION["proportional_lsb"],
                          integral_lsb=ACQUISITION["integral_lsb"]):
    """Bandwidth in MHz and sigma in ps of the same linearised loop with the acquisition gains, sigma solved
    again, because the wide gear's own limit cycle sets it."""
    settings = prepare(inputs)
    proportional = _number(proportional_lsb, "acquisition proportional step")
    integral = _number(integral_lsb, "acquisition integral step")
    quantisation = settings["lsb_s"] ** 2 * (1 - 4.0 ** -settings["fraction_bits"]) / 12
    sigma = _fixed_point(settings, proportional, integral, quantisation)
    return {"bandwidth_mhz": bandwidth(settings, sigma, proportional, integral) / 1e6, "sigma_ps": sigma * 1e12,
            "note": ESTIMATE}
