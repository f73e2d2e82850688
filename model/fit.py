# ------------------------------------------------------------------------------
# fit.py : model parameter fits and gate waveform figures
# ------------------------------------------------------------------------------

import math

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5      # V/K
ZERO_CELSIUS     = 273.15
SMOOTHING        = 0.04                # V, threshold corner of the channel


class FitError(ValueError):
    """Raised when a data set cannot give a trustworthy parameter."""


# ==============================================================================
# Input checks
# ==============================================================================

def _vectors(*pairs, minimum=2):
    vectors = []
    for name, values in pairs:
        try:
            vector = np.asarray(values, dtype=float)
        except (TypeError, ValueError):
            raise FitError(f"{name} is not a numeric vector") from None
        if vector.ndim != 1:
            raise FitError(f"{name} must be one-dimensional, got shape {vector.shape}")
        if not np.all(np.isfinite(vector)):
            raise FitError(f"{name} holds a non-finite value")
        vectors.append(vector)
    sizes = {vector.size for vector in vectors}
    if len(sizes) != 1:
        raise FitError(f"{', '.join(name for name, _ in pairs)} differ in length")
    if sizes.pop() < minimum:
        raise FitError(f"{pairs[0][0]} holds fewer than {minimum} points")
    return vectors


def thermal_voltage(temperature):
    return BOLTZMANN_OVER_Q * (float(temperature) + ZERO_CELSIUS)


# ==============================================================================
# Channel
# ==============================================================================
# The lower of drain and source is the source. With vov the smoothed overdrive,
# vdsat = vc (sqrt(1 + 2 vov/vc) - 1) and vde = vds / sqrt(1 + (vds/vdsat)^2),
# ids = kp / (1 + theta vov) (vov - vde/2) vde / (1 + vde/vc).

def softplus(x, width=SMOOTHING):
    x = np.asarray(x, dtype=float)
    return np.where(x / width > 40.0, x, width * np.log1p(np.exp(np.clip(x / width, -40.0, 40.0))))


def channel_current(parameters, gate, drain):
    """Drain-to-source current of the model channel, source at 0 V."""
    gate, drain = np.broadcast_arrays(np.asarray(gate, dtype=float), np.asarray(drain, dtype=float))
    direction = np.where(drain >= 0.0, 1.0, -1.0)
    vgs = np.where(drain >= 0.0, gate, gate - drain)
    vds = np.abs(drain)
    vc = parameters["vc"]
    overdrive = softplus(vgs - parameters["vth"])
    vdsat = vc * (np.sqrt(1.0 + 2.0 * overdrive / vc) - 1.0)
    vde = vds / np.sqrt(1.0 + (vds / vdsat) ** 2)
    current = parameters["kp"] / (1.0 + parameters["theta"] * overdrive) * (overdrive - 0.5 * vde) * vde / (1.0 + vde / vc)
    return direction * current


def minimise(function, start, steps, iterations=2000):
    """Nelder-Mead simplex minimum of function from start."""
    start = np.asarray(start, dtype=float)
    simplex = [start] + [start + step * np.eye(start.size)[index] for index, step in enumerate(steps)]
    values = [function(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(values)
        simplex = [simplex[index] for index in order]
        values = [values[index] for index in order]
        if abs(values[-1] - values[0]) <= 1e-12 * (abs(values[0]) + 1e-30):
            break
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centre + 2.0 * (centre - simplex[-1])
            expanded_value = function(expanded)
            simplex[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            simplex[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                simplex[-1], values[-1] = contracted, contracted_value
            else:
                simplex = [simplex[0] + 0.5 * (point - simplex[0]) for point in simplex]
                values = [function(point) for point in simplex]
    best = int(np.argmin(values))
    return simplex[best], values[best]


def fit_channel(gate, conductance, drain, current, full_gate):
    """vth, kp, theta and vc from conductance against gate and the output curve.

    gate and conductance are taken at a small drain voltage, drain and
    current at full_gate. The error is relative, so both sets weigh alike.
    """
    gate, conductance = _vectors(("gate", gate), ("conductance", conductance), minimum=3)
    drain, current = _vectors(("drain", drain), ("current", current), minimum=3)
    if np.any(conductance <= 0.0) or np.any(np.diff(gate) <= 0.0) or np.any(np.diff(conductance) <= 0.0):
        raise FitError("conductance must be positive and rise along a rising gate grid")
    if np.any(drain <= 0.0) or np.any(current <= 0.0):
        raise FitError("the output curve must hold positive drain voltages and currents")

    small = 1e-4
    gates = np.concatenate((gate, np.full(drain.size, float(full_gate))))
    drains = np.concatenate((np.full(gate.size, small), drain))
    targets = np.concatenate((conductance * small, current))

    def unpack(point):
        return {"vth": point[0], "kp": math.exp(point[1]), "theta": math.exp(point[2]), "vc": math.exp(point[3])}

    def error(point):
        model = channel_current(unpack(point), gates, drains)
        return float(np.mean((model / targets - 1.0) ** 2))

    # threshold from the steepest part of G(vg), gain from its slope
    slopes = np.diff(conductance) / np.diff(gate)
    steepest = int(np.argmax(slopes))
    vth = gate[steepest] - conductance[steepest] / slopes[steepest]
    best = None
    for theta in (0.01, 0.3, 1.0):
        for vc in (0.3, 1.0, 3.0):
            start = (vth, math.log(slopes[steepest]), math.log(theta), math.log(vc))
            point, value = minimise(error, start, (0.1, 0.3, 1.0, 1.0))
            if best is None or value < best[1]:
                best = (point, value)
    point, value = best
    if not math.sqrt(value) < 0.1:
        raise FitError(f"the channel fit leaves an rms error of {100 * math.sqrt(value):.1f} %")
    return {key: float(number) for key, number in unpack(point).items()}


def gate_charge(off, on):
    """cgd and cch from the gate-to-drain capacitance with the gate low and high.

    With the drain near the source the channel charge divides equally, so
    the gate-high capacitance is cgd + cch / 2.
    """
    off, on = float(off), float(on)
    if not (math.isfinite(off) and math.isfinite(on) and 0.0 < off < on):
        raise FitError(f"gate-to-drain capacitance must be positive and rise with the gate, "
                       f"got {off:.3g} F low and {on:.3g} F high")
    return {"cgd": off, "cch": 2.0 * (on - off)}


# ==============================================================================
# Body diode
# ==============================================================================

def fit_diode(voltage, current, temperature, low=(1e-7, 1e-4), high=1e-3):
    """isat, nd and rd of a diode from its forward curve.

    voltage and current are the forward bias and current (both positive).
    The exponential is fitted where the current lies in low, where the
    series resistance drops nothing, and rd from the points above high.
    """
    voltage, current = _vectors(("voltage", voltage), ("current", current), minimum=4)
    vt = thermal_voltage(temperature)

    bottom = (current > low[0]) & (current < low[1])
    if np.count_nonzero(bottom) < 2:
        raise FitError(f"fewer than two diode points between {low[0]:g} and {low[1]:g} A")
    slope, intercept = np.polyfit(voltage[bottom], np.log(current[bottom]), 1)
    if slope <= 0.0:
        raise FitError("diode current does not rise with forward bias")
    nd = 1.0 / (slope * vt)
    isat = math.exp(intercept)

    top = current > high
    if np.count_nonzero(top) < 1:
        raise FitError(f"no diode point above {high:g} A for the series resistance")
    drop = voltage[top] - nd * vt * np.log(current[top] / isat + 1.0)
    rd = float(np.dot(drop, current[top]) / np.dot(current[top], current[top]))
    if rd <= 0.0:
        raise FitError(f"series resistance came out at {rd:.3g} ohm")
    return {"isat": isat, "nd": float(nd), "rd": rd}


def diode_current(parameters, voltage, temperature):
    """Forward current of the fitted diode at each forward bias, by bisection."""
    vt = thermal_voltage(temperature)
    voltage = np.asarray(voltage, dtype=float)
    low = np.zeros_like(voltage)
    high = np.maximum(voltage, 0.0) / parameters["rd"] + parameters["isat"]
    for _ in range(200):
        middle = 0.5 * (low + high)
        drop = middle * parameters["rd"] + parameters["nd"] * vt * np.log1p(middle / parameters["isat"])
        above = drop > voltage
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


# ==============================================================================
# Drain charge
# ==============================================================================
# C(V) = clin + cj0 / (1 + V/pb)^mj for V above -fc pb.

def junction_capacitance(parameters, voltage):
    voltage = np.asarray(voltage, dtype=float)
    return parameters["clin"] + parameters["cj0"] / (1.0 + voltage / parameters["pb"]) ** parameters["mj"]


def junction_charge(parameters, voltage):
    """Charge from 0 V to each voltage, for voltages above -fc pb."""
    voltage = np.asarray(voltage, dtype=float)
    pb, mj = parameters["pb"], parameters["mj"]
    junction = parameters["cj0"] * pb / (1.0 - mj) * ((1.0 + voltage / pb) ** (1.0 - mj) - 1.0)
    return parameters["clin"] * voltage + junction


def fit_capacitance(voltage, capacitance):
    """clin, cj0, pb and mj from C(V), least squares on a grid of pb and mj."""
    voltage, capacitance = _vectors(("voltage", voltage), ("capacitance", capacitance), minimum=4)
    if np.any(voltage < 0.0) or np.any(capacitance <= 0.0):
        raise FitError("C(V) points must have reverse bias and positive capacitance")

    best = None
    for pb in np.geomspace(0.1, 5.0, 60):
        for mj in np.linspace(0.05, 0.95, 46):
            shape = 1.0 / (1.0 + voltage / pb) ** mj
            basis = np.column_stack((np.ones_like(voltage), shape)) / capacitance[:, None]
            (clin, cj0), *_ = np.linalg.lstsq(basis, np.ones_like(voltage), rcond=None)
            if clin < 0.0 or cj0 < 0.0:
                continue
            error = np.sum((basis @ (clin, cj0) - 1.0) ** 2)
            if best is None or error < best[0]:
                best = (error, clin, cj0, pb, mj)
    if best is None:
        raise FitError("no junction shape fits C(V) with positive parts")
    _, clin, cj0, pb, mj = best
    return {"clin": float(clin), "cj0": float(cj0), "pb": float(pb), "mj": float(mj)}


# ==============================================================================
# Trim bank
# ==============================================================================

def trim_series(capacitance, quality, frequency):
    """Series capacitance and resistance of an admittance w C (1/Q + j)."""
    try:
        capacitance, quality, frequency = float(capacitance), float(quality), float(frequency)
    except (TypeError, ValueError):
        raise FitError(f"capacitance, Q and frequency must be numbers, got "
                       f"{capacitance!r}, {quality!r}, {frequency!r}") from None
    if not (capacitance > 0.0 and quality > 0.0 and frequency > 0.0):
        raise FitError(f"capacitance, Q and frequency must be positive, got "
                       f"{capacitance:g}, {quality:g}, {frequency:g}")
    omega = 2.0 * math.pi * frequency
    series_c = capacitance * (1.0 + 1.0 / quality ** 2)
    series_r = 1.0 / (quality * omega * capacitance * (1.0 + 1.0 / quality ** 2))
    return series_c, series_r


# ==============================================================================
# Gate waveform
# ==============================================================================

EDGE_LEVELS = (0.05, 0.1, 0.3, 0.5, 0.7, 0.9, 0.95)


def _crossings(time, values, level, rising):
    offset = values - level
    if rising:
        hits = np.nonzero((offset[:-1] < 0.0) & (offset[1:] >= 0.0))[0]
    else:
        hits = np.nonzero((offset[:-1] > 0.0) & (offset[1:] <= 0.0))[0]
    fraction = offset[hits] / (offset[hits] - offset[hits + 1])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def gate_waveform(time, gate, period, settled_from, cycles):
    """Levels, edge shapes, 10-90 % edges, duty and first rise of a gate pulse train.

    Levels are the medians of the settled waveform below and above the
    middle of its range. Each edge is kept as the mean time, over those
    cycles, at which it crosses each of EDGE_LEVELS, taken from its own
    mid-swing crossing. The duty is the high time at mid-swing over the period.
    """
    time, gate = _vectors(("time", time), ("gate", gate), minimum=10)
    if np.any(np.diff(time) <= 0.0):
        raise FitError("time is not strictly increasing")
    period = float(period)
    stop = settled_from + cycles * period
    if not (period > 0.0 and cycles >= 1 and time[0] <= settled_from and stop <= time[-1]):
        raise FitError("the settled cycles lie outside the record")

    # plateaus, from a uniform grid so that the solver's steps carry no weight
    uniform = np.interp(np.linspace(settled_from, stop, 1000 * cycles), time, gate)
    centre = 0.5 * (uniform.min() + uniform.max())
    if not uniform.max() - uniform.min() > 0.0:
        raise FitError("the gate does not switch")
    low, high = float(np.median(uniform[uniform < centre])), float(np.median(uniform[uniform >= centre]))
    swing = high - low

    # mid-swing edges, each rise paired with the fall after it
    middle = low + 0.5 * swing
    rises = _crossings(time, gate, middle, True)
    falls = _crossings(time, gate, middle, False)
    rises = rises[(rises >= settled_from) & (rises <= stop - period)]
    if rises.size < 1:
        raise FitError("no settled rising gate edge")
    after = np.searchsorted(falls, rises)
    if np.any(after >= falls.size):
        raise FitError("a rising gate edge has no falling edge after it")
    falls = falls[after]
    if np.any(falls - rises >= period) or np.any(np.diff(rises) < 0.5 * period):
        raise FitError("the gate edges do not alternate once a period")

    def shape(edges, rising):
        offsets = []
        for fraction in EDGE_LEVELS:
            found = _crossings(time, gate, low + fraction * swing, rising)
            if found.size == 0:
                raise FitError(f"the gate never crosses {100 * fraction:g} % of its swing")
            nearest = found[np.argmin(np.abs(found[:, None] - edges[None, :]), axis=0)]
            if np.any(np.abs(nearest - edges) > 0.25 * period):
                raise FitError(f"an edge has no crossing of {100 * fraction:g} % within a quarter period")
            offsets.append(float(np.mean(nearest - edges)))
        steps = np.diff(offsets)
        if np.any(steps <= 0.0 if rising else steps >= 0.0):
            raise FitError("gate edge crossings are out of order")
        return offsets

    rise_shape, fall_shape = shape(rises, True), shape(falls, False)
    ten, ninety = EDGE_LEVELS.index(0.1), EDGE_LEVELS.index(0.9)
    first = _crossings(time, gate, middle, True)
    return {
        "low": low,
        "high": high,
        "rise": rise_shape[ninety] - rise_shape[ten],
        "fall": fall_shape[ten] - fall_shape[ninety],
        "duty": float(np.mean(falls - rises)) / period,
        "first_rise": float(first[0]),
        "rise_shape": rise_shape,
        "fall_shape": fall_shape,
    }


def gate_pwl(waveform, period):
    """One period of PWL points, time and voltage, and the delay of its first rise.

    Each edge runs through its measured crossings and is carried on to the
    rail along its outer segment. The period starts at the low level, so the
    source can repeat it from time zero.
    """
    low, high = waveform["low"], waveform["high"]
    levels = np.array(EDGE_LEVELS)

    def edge(offsets, rising):
        # progress runs from 0 to 1 along the edge, whichever way it goes
        progress = levels if rising else 1.0 - levels[::-1]
        times = np.asarray(offsets if rising else offsets[::-1], dtype=float)
        start = times[0] - progress[0] * (times[1] - times[0]) / (progress[1] - progress[0])
        end = times[-1] + (1.0 - progress[-1]) * (times[-1] - times[-2]) / (progress[-1] - progress[-2])
        times = np.concatenate(([start], times, [end]))
        progress = np.concatenate(([0.0], progress, [1.0]))
        return times, progress if rising else 1.0 - progress

    rise_times, rise_levels = edge(waveform["rise_shape"], True)
    fall_times, fall_levels = edge(waveform["fall_shape"], False)
    origin = -rise_times[0]
    width = waveform["duty"] * period
    times = np.concatenate((rise_times + origin, fall_times + origin + width, [period]))
    fractions = np.concatenate((rise_levels, fall_levels, [0.0]))
    if np.any(np.diff(times) <= 0.0):
        raise FitError(f"the gate edges and a duty of {100 * waveform['duty']:.1f} % do not fit in one period")
    delay = waveform["first_rise"] - origin
    if delay < 0.0:
        raise FitError("the first gate edge comes before its own rise time")
    return [(float(t), float(low + fraction * (high - low))) for t, fraction in zip(times, fractions)], delay


# ==============================================================================
# Comparison
# ==============================================================================

def worst_point(transistor, model):
    """Index and size of the largest |model - transistor| in dB."""
    transistor, model = _vectors(("transistor", transistor), ("model", model), minimum=1)
    error = np.abs(model - transistor)
    index = int(np.argmax(error))
    return index, float(error[index])
