# ------------------------------------------------------------------------------
# measure.py : waveform measurements for the PA benches
# ------------------------------------------------------------------------------

import math
import operator
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """Raised when a record or file cannot give a trustworthy figure."""


# ---- settings ----------------------------------------------------------------

DFT_POINTS_PER_CYCLE = 512      # uniform grid behind every harmonic figure
CYCLE_SLACK          = 1e-9     # rounding allowance on a whole-cycle window, in periods
HARMONIC_FLOOR       = 1e-9     # relative level treated as a zero harmonic
EDGES                = ("rise", "fall")


# ---- input checks ------------------------------------------------------------

def _number(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number):
        raise MeasurementError(f"{name} must be finite, got {number}")
    if positive and number <= 0.0:
        raise MeasurementError(f"{name} must be positive, got {number}")
    return number


def _count(value, name, minimum):
    if isinstance(value, bool):
        raise MeasurementError(f"{name} must be an integer, got {value!r}")
    try:
        number = operator.index(value)
    except TypeError:
        raise MeasurementError(f"{name} must be an integer, got {value!r}") from None
    if number < minimum:
        raise MeasurementError(f"{name} must be at least {minimum}, got {number}")
    return number


def _vector(values, name):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a numeric vector") from None
    if vector.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, got shape {vector.shape}")
    if not np.all(np.isfinite(vector)):
        index = int(np.argmin(np.isfinite(vector)))
        raise MeasurementError(f"{name} holds a non-finite value at sample {index}")
    return vector


def _record(t, **signals):
    time = _vector(t, "t")
    if time.size < 2:
        raise MeasurementError(f"t holds {time.size} points, at least 2 are needed")

    vectors = []
    for name, values in signals.items():
        vector = _vector(values, name)
        if vector.size != time.size:
            raise MeasurementError(f"{name} holds {vector.size} points but t holds {time.size}")
        vectors.append(vector)

    steps = np.diff(time)
    if not np.all(steps > 0.0):
        index = int(np.argmin(steps > 0.0)) + 1
        raise MeasurementError(
            f"t is not strictly increasing at sample {index} (t = {time[index]:.6e} s)")
    return time, vectors


def _window(time, t_start, t_stop, slack=0.0):
    t_start = _number(t_start, "t_start")
    t_stop = _number(t_stop, "t_stop")
    if t_stop <= t_start:
        raise MeasurementError(f"window [{t_start:.6e}, {t_stop:.6e}] s is empty")
    if t_start < time[0] or t_stop > time[-1] + slack:
        raise MeasurementError(
            f"window [{t_start:.6e}, {t_stop:.6e}] s lies outside the record "
            f"[{time[0]:.6e}, {time[-1]:.6e}] s")
    return t_start, min(t_stop, time[-1])


def _cycle_window(time, f0, t_start, cycles):
    f0 = _number(f0, "f0", positive=True)
    cycles = _count(cycles, "cycles", 1)
    t_start = _number(t_start, "t_start")
    t_start, t_stop = _window(time, t_start, t_start + cycles / f0, CYCLE_SLACK / f0)
    return f0, cycles, t_start, t_stop


def _whole_cycles(t_start, t_stop, f0):
    cycles = int(math.floor((t_stop - t_start) * f0 + CYCLE_SLACK))
    if cycles < 1:
        raise MeasurementError(
            f"window of {t_stop - t_start:.6e} s holds no whole carrier period ({1.0 / f0:.6e} s)")
    return cycles


# ---- uniform grid and averages -----------------------------------------------

def _uniform(time, values, t_start, cycles, f0, points_per_cycle):
    grid = t_start + np.arange(cycles * points_per_cycle) / (f0 * points_per_cycle)
    return grid, np.interp(grid, time, values)


def _harmonic(samples, harmonic, points_per_cycle):
    index = np.arange(samples.size)
    phase = 2.0 * np.pi * ((harmonic * index) % points_per_cycle) / points_per_cycle
    return 2.0 * abs(np.dot(samples, np.exp(-1j * phase))) / samples.size


def _time_average(time, values, t_start, t_stop):
    inside = (time > t_start) & (time < t_stop)
    edges = np.interp([t_start, t_stop], time, values)
    grid = np.concatenate(([t_start], time[inside], [t_stop]))
    level = np.concatenate(([edges[0]], values[inside], [edges[1]]))
    area = np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid))
    return float(area / (t_stop - t_start))


def resample(t, y, t_start, t_stop, points_per_cycle, f0):
    """Interpolate y onto a uniform grid of whole carrier periods from t_start.

    The window end is snapped down to a whole number of periods. The grid
    holds cycles * points_per_cycle samples and stops one step short of the
    window end, as a DFT over whole periods expects.
    """
    time, (values,) = _record(t, y=y)
    f0 = _number(f0, "f0", positive=True)
    points_per_cycle = _count(points_per_cycle, "points_per_cycle", 2)
    t_start, t_stop = _window(time, t_start, t_stop)
    cycles = _whole_cycles(t_start, t_stop, f0)
    return _uniform(time, values, t_start, cycles, f0, points_per_cycle)


# ---- carrier measurements ----------------------------------------------------

def harmonic_amplitude(t, y, f0, harmonic, t_start, cycles):
    """Peak amplitude of harmonic n of y over whole periods from t_start.

    Linear interpolation flattens the peaks, so the record needs about 60 or
    more samples per carrier period for 0.1 % accuracy on the fundamental.
    """
    time, (values,) = _record(t, y=y)
    harmonic = _count(harmonic, "harmonic", 1)
    if 2 * harmonic >= DFT_POINTS_PER_CYCLE:
        raise MeasurementError(f"harmonic {harmonic} is beyond the DFT grid")
    f0, cycles, t_start, _ = _cycle_window(time, f0, t_start, cycles)
    _, samples = _uniform(time, values, t_start, cycles, f0, DFT_POINTS_PER_CYCLE)
    return float(_harmonic(samples, harmonic, DFT_POINTS_PER_CYCLE))


def fundamental_power(t, v_load, r_load, f0, t_start, cycles):
    """Fundamental power in watts delivered to r_load, A1^2 / (2 R)."""
    r_load = _number(r_load, "r_load", positive=True)
    amplitude = harmonic_amplitude(t, v_load, f0, 1, t_start, cycles)
    return amplitude ** 2 / (2.0 * r_load)


def dbm(watts):
    """Power in dBm."""
    watts = _number(watts, "power", positive=True)
    return 10.0 * math.log10(watts / 1e-3)


def second_harmonic_suppression_db(t, v_load, f0, t_start, cycles):
    """Fundamental over second harmonic, 20 log10(A1 / A2), positive when A2 < A1."""
    fundamental = harmonic_amplitude(t, v_load, f0, 1, t_start, cycles)
    second = harmonic_amplitude(t, v_load, f0, 2, t_start, cycles)
    if fundamental <= 0.0:
        raise MeasurementError("fundamental amplitude is zero")
    if second <= HARMONIC_FLOOR * fundamental:
        raise MeasurementError(
            f"second harmonic ({second:.3e} V) is at the numerical floor, no ratio can be given")
    return 20.0 * math.log10(fundamental / second)


def supply_power(t, v_supply, i_source, t_start, cycles, f0):
    """Power in watts delivered by a supply, time-averaged over whole periods.

    ngspice reports the current of a voltage source flowing into its positive
    terminal, so a supply that delivers power shows a negative i(v). The power
    returned is the time average of -v * i, positive for a delivering supply.
    """
    time, (voltage, current) = _record(t, v_supply=v_supply, i_source=i_source)
    _, _, t_start, t_stop = _cycle_window(time, f0, t_start, cycles)
    return _time_average(time, -voltage * current, t_start, t_stop)


def cycle_amplitudes(t, y, f0, t_start, t_stop):
    """Fundamental amplitude of each whole period from t_start to t_stop.

    Returns the end time of every period and its amplitude.
    """
    time, (values,) = _record(t, y=y)
    f0 = _number(f0, "f0", positive=True)
    t_start, t_stop = _window(time, t_start, t_stop)
    cycles = _whole_cycles(t_start, t_stop, f0)

    _, samples = _uniform(time, values, t_start, cycles, f0, DFT_POINTS_PER_CYCLE)
    phase = 2.0 * np.pi * np.arange(DFT_POINTS_PER_CYCLE) / DFT_POINTS_PER_CYCLE
    rows = samples.reshape(cycles, DFT_POINTS_PER_CYCLE)
    amplitudes = 2.0 * np.abs(rows @ np.exp(-1j * phase)) / DFT_POINTS_PER_CYCLE

    ends = t_start + np.arange(1, cycles + 1) / f0
    return ends, amplitudes


# ---- edges and envelope ------------------------------------------------------

def crossings(t, y, level, edge):
    """Times where y crosses level on the given edge ('rise' or 'fall').

    A sample that sits exactly on level counts once. An empty array means
    no crossing.
    """
    if edge not in EDGES:
        raise MeasurementError(f"unknown edge {edge!r}, expected 'rise' or 'fall'")
    time, (values,) = _record(t, y=y)
    level = _number(level, "level")

    offset = values - level
    if edge == "rise":
        hits = np.nonzero((offset[:-1] < 0.0) & (offset[1:] >= 0.0))[0]
    else:
        hits = np.nonzero((offset[:-1] > 0.0) & (offset[1:] <= 0.0))[0]

    fraction = offset[hits] / (offset[hits] - offset[hits + 1])
    return time[hits] + fraction * (time[hits + 1] - time[hits])


def settle_time(t, v_load, f0, t_enable, t_stop, settled_cycles=10, window_db=1.0):
    """Seconds from t_enable until the output stays within window_db of settled.

    The settled amplitude is the mean of the last settled_cycles whole periods
    before t_stop. The settle time ends with the last period whose amplitude
    is outside the window, above or below. With no such period it is one
    period.
    """
    settled_cycles = _count(settled_cycles, "settled_cycles", 1)
    window_db = _number(window_db, "window_db", positive=True)
    ends, amplitudes = cycle_amplitudes(t, v_load, f0, t_enable, t_stop)
    t_enable = float(t_enable)

    if amplitudes.size < settled_cycles + 2:
        raise MeasurementError(
            f"record after enable holds {amplitudes.size} whole periods, "
            f"{settled_cycles + 2} are needed")
    settled = float(np.mean(amplitudes[-settled_cycles:]))
    if settled <= 0.0:
        raise MeasurementError("settled amplitude is zero")

    ratio = 10.0 ** (window_db / 20.0)
    outside = (amplitudes < settled / ratio) | (amplitudes > settled * ratio)

    # A period outside the window inside the reference span means the record
    # ends before the output settles, and any figure would be set by t_stop.
    if np.any(outside[-settled_cycles:]):
        last = int(np.nonzero(outside)[0][-1])
        raise MeasurementError(
            f"amplitude is still outside +/-{window_db} dB in the period ending at "
            f"{ends[last]:.6e} s, the record is too short to settle")

    if not np.any(outside):
        return float(ends[0] - t_enable)
    return float(ends[np.nonzero(outside)[0][-1]] - t_enable)


def turn_on_voltage(t, v_drain, v_gate, gate_threshold, t_start, t_stop):
    """Largest drain voltage magnitude at a rising gate edge in the window.

    A drain clamped negative by the body diode is reported as a positive
    magnitude, because it is not zero-voltage switching either.
    """
    time, (drain, gate) = _record(t, v_drain=v_drain, v_gate=v_gate)
    gate_threshold = _number(gate_threshold, "gate_threshold")
    t_start, t_stop = _window(time, t_start, t_stop)

    edges = crossings(time, gate, gate_threshold, "rise")
    edges = edges[(edges >= t_start) & (edges <= t_stop)]
    if edges.size == 0:
        raise MeasurementError(
            f"no rising gate edge through {gate_threshold} V in "
            f"[{t_start:.6e}, {t_stop:.6e}] s")
    return float(np.max(np.abs(np.interp(edges, time, drain))))


# ---- window statistics -------------------------------------------------------

def peak(t, y, t_start, t_stop):
    """Largest value of y in the window, interpolated edges included."""
    time, (values,) = _record(t, y=y)
    t_start, t_stop = _window(time, t_start, t_stop)
    inside = values[(time > t_start) & (time < t_stop)]
    edges = np.interp([t_start, t_stop], time, values)
    return float(max(np.max(edges), np.max(inside, initial=-np.inf)))


def average(t, y, t_start, t_stop):
    """Time average of y over the window by the trapezoid rule."""
    time, (values,) = _record(t, y=y)
    t_start, t_stop = _window(time, t_start, t_stop)
    return _time_average(time, values, t_start, t_stop)


# ---- ngspice wrdata files ----------------------------------------------------

def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns a dict of arrays keyed by 'time' and by each of names. The header
    must list time and then names in order (case is ignored, as in SPICE).
    """
    if isinstance(names, str):
        raise MeasurementError(f"names must be a list of vector names, got the string {names!r}")
    names = list(names)
    if not names:
        raise MeasurementError("no vector names given")
    for name in names:
        if not isinstance(name, str) or not name or any(char.isspace() for char in name):
            raise MeasurementError(f"bad vector name {name!r}")
    folded = [name.lower() for name in names]
    if "time" in folded or len(set(folded)) != len(folded):
        raise MeasurementError(f"vector names must be unique and exclude time, got {names}")

    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path}: file not found") from None
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read ({error})") from None
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasurementError(f"{path}: file is empty")

    # header
    header = lines[0].split()
    expected = ["time"] + names
    if [field.lower() for field in header] != ["time"] + folded:
        raise MeasurementError(
            f"{path}: header {header} does not match {expected} "
            f"(write with wr_singlescale and wr_vecnames set)")
    if len(lines) < 2:
        raise MeasurementError(f"{path}: header holds no data rows")

    # data rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise MeasurementError(
                f"{path}:{number}: {len(fields)} fields, {len(expected)} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(
                f"{path}:{number}: non-numeric field in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(row)

    table = np.array(rows)
    return {name: table[:, column].copy() for column, name in enumerate(expected)}
