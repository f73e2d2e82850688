# ------------------------------------------------------------------------------
# record_figures.py : load power, FSK phase and burst spectrum figures
# ------------------------------------------------------------------------------

import math
import re

import numpy as np

import measure

MeasurementError = measure.MeasurementError

DFT_POINTS_PER_CYCLE = 512
PRBS9_SEED           = 0x1FF
LEVEL_FLOOR_W        = 1e-30         # an empty filter reads -270 dBm
SPICE_SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
                "f": 1e-15}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


def _finite(value, name, positive=False):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or (positive and number <= 0.0):
        raise MeasurementError(f"{name} must be {'positive and ' if positive else ''}finite, got {number}")
    return number


def _vector(values, name, minimum=1):
    try:
        vector = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a numeric vector") from None
    if vector.ndim != 1 or vector.size < minimum:
        raise MeasurementError(f"{name} must be a vector of at least {minimum} points")
    if not np.all(np.isfinite(vector)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return vector


# ==============================================================================
# Carrier phasors and load power
# ==============================================================================

def phasor(t, y, f0, t_start, cycles):
    """Complex peak amplitude of y at f0 over whole periods from t_start, cosine reference."""
    f0 = _finite(f0, "f0", positive=True)
    cycles = int(cycles)
    if cycles < 1:
        raise MeasurementError(f"cycles must be at least 1, got {cycles}")
    grid, samples = measure.resample(t, y, t_start, t_start + cycles / f0, DFT_POINTS_PER_CYCLE, f0)
    if grid.size != cycles * DFT_POINTS_PER_CYCLE:
        raise MeasurementError(f"the record holds {grid.size // DFT_POINTS_PER_CYCLE} whole periods "
                               f"from {t_start:.6e} s, not {cycles}")
    phase = 2.0 * np.pi * np.arange(grid.size) / DFT_POINTS_PER_CYCLE
    return complex(2.0 * np.dot(samples, np.exp(-1j * phase)) / grid.size)


def load_power(t, v_load, i_load, f0, t_start, cycles):
    """Power in watts delivered into a load at f0, half the real part of V I*.

    i_load flows into the load. A negative figure means that the current is
    the wrong way round or the record is not a load, so it is refused.
    """
    voltage = phasor(t, v_load, f0, t_start, cycles)
    current = phasor(t, i_load, f0, t_start, cycles)
    power = 0.5 * (voltage * current.conjugate()).real
    if not power > 0.0:
        raise MeasurementError(f"the load takes {power:.4g} W at the carrier, so its current is reversed "
                               f"or it is not a load")
    return power


# ==============================================================================
# Loads on the VSWR circle
# ==============================================================================

def load_impedance(vswr, phase_deg, reference=50.0):
    """Impedance whose reflection against reference has magnitude (s - 1)/(s + 1) at phase_deg."""
    vswr = _finite(vswr, "vswr")
    if vswr < 1.0:
        raise MeasurementError(f"a VSWR is at least 1, got {vswr}")
    reference = _finite(reference, "reference", positive=True)
    reflection = (vswr - 1.0) / (vswr + 1.0) * np.exp(1j * math.radians(_finite(phase_deg, "phase_deg")))
    return complex(reference * (1.0 + reflection) / (1.0 - reflection))


def load_parts(impedance, frequency, flat=1e-9):
    """Series resistance with an inductance or a capacitance, exact at frequency.

    Returns (resistance, kind, value) with kind "L", "C" or "" when the
    reactance is below flat times the resistance.
    """
    impedance = complex(impedance)
    omega = 2.0 * math.pi * _finite(frequency, "frequency", positive=True)
    if not (math.isfinite(impedance.real) and math.isfinite(impedance.imag)) or impedance.real <= 0.0:
        raise MeasurementError(f"a passive load needs a positive resistance, got {impedance}")
    if abs(impedance.imag) <= flat * impedance.real:
        return impedance.real, "", 0.0
    if impedance.imag > 0.0:
        return impedance.real, "L", impedance.imag / omega
    return impedance.real, "C", -1.0 / (omega * impedance.imag)


# ==============================================================================
# FSK carrier phase
# ==============================================================================

def prbs9(count, seed=PRBS9_SEED):
    """First count bits of the x^9 + x^5 + 1 sequence from a non-zero 9-bit seed."""
    if not 0 < seed < 512:
        raise MeasurementError(f"a PRBS9 seed is a non-zero 9-bit number, got {seed}")
    register, bits = seed, []
    for _ in range(int(count)):
        bit = ((register >> 8) ^ (register >> 4)) & 1
        bits.append(bit)
        register = ((register << 1) | bit) & 0x1FF
    return bits


def fsk_phase_times(bits, bit_time, carrier, deviation, phases):
    """Times, from the start of the first bit, at which a continuous-phase 2-FSK
    carrier has advanced by each of phases (in cycles).

    A one sends carrier + deviation and a zero carrier - deviation.
    """
    bits = [int(bit) for bit in bits]
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasurementError("bits must be a non-empty sequence of 0 and 1")
    bit_time = _finite(bit_time, "bit_time", positive=True)
    carrier = _finite(carrier, "carrier", positive=True)
    deviation = _finite(deviation, "deviation")
    if not abs(deviation) < carrier:
        raise MeasurementError("the deviation must be smaller than the carrier")
    phases = _vector(phases, "phases")

    frequencies = carrier + deviation * (2.0 * np.array(bits) - 1.0)
    boundaries = np.concatenate(([0.0], np.cumsum(frequencies * bit_time)))
    if np.any(phases < 0.0) or np.any(phases > boundaries[-1]):
        raise MeasurementError(f"a phase lies outside the burst's {boundaries[-1]:.6g} cycles")
    index = np.clip(np.searchsorted(boundaries, phases, side="right") - 1, 0, len(bits) - 1)
    return index * bit_time + (phases - boundaries[index]) / frequencies[index]


def burst_cycles(bits, bit_time, carrier, deviation):
    """Whole carrier cycles that fit in the burst."""
    frequencies = carrier + deviation * (2.0 * np.array(bits, dtype=float) - 1.0)
    return int(math.floor(float(np.sum(frequencies)) * bit_time + 1e-9))


# ==============================================================================
# Burst spectrum
# ==============================================================================

def power_spectrum(y, step, resistance, padding=2):
    """One-sided power of each DFT bin of a uniformly sampled load voltage.

    The record is taken as it is, with no taper, so it must start and end at
    rest. The bins sum to the mean power over the record into resistance.
    Returns the bin frequencies and their powers in watts.
    """
    values = _vector(y, "y", minimum=4)
    step = _finite(step, "step", positive=True)
    resistance = _finite(resistance, "resistance", positive=True)
    padding = int(padding)
    if padding < 1:
        raise MeasurementError(f"padding must be at least 1, got {padding}")
    size = values.size * padding
    spectrum = np.fft.rfft(values, n=size)
    powers = np.abs(spectrum) ** 2 / (padding * values.size ** 2 * resistance)
    powers[1:] *= 2.0
    if size % 2 == 0:
        powers[-1] /= 2.0
    return np.fft.rfftfreq(size, step), powers


def band_power(frequencies, powers, low, high):
    """Sum of the bin powers from low to high, both included."""
    frequencies = _vector(frequencies, "frequencies", minimum=2)
    powers = _vector(powers, "powers", minimum=2)
    if frequencies.size != powers.size:
        raise MeasurementError("frequencies and powers differ in length")
    low, high = _finite(low, "low"), _finite(high, "high")
    inside = (frequencies >= low) & (frequencies <= high)
    if high <= low or np.count_nonzero(inside) < 1:
        raise MeasurementError(f"no bin lies between {low:.6g} and {high:.6g} Hz")
    return float(np.sum(powers[inside]))


def rbw_levels(frequencies, powers, rbw, low, high):
    """Power in a rectangular filter of width rbw centred on every bin from low to high, in dBm.

    A bin that lies on a filter edge counts half, so the filter spans
    exactly rbw whatever the bin spacing.
    """
    frequencies = _vector(frequencies, "frequencies", minimum=2)
    powers = _vector(powers, "powers", minimum=2)
    if frequencies.size != powers.size or np.any(np.diff(frequencies) <= 0.0):
        raise MeasurementError("frequencies must rise and match powers in length")
    rbw = _finite(rbw, "rbw", positive=True)
    spacing = frequencies[1] - frequencies[0]
    if rbw < spacing:
        raise MeasurementError(f"a {rbw:g} Hz filter is narrower than a bin")
    centres = np.nonzero((frequencies >= low) & (frequencies <= high))[0]
    if centres.size < 2:
        raise MeasurementError(f"fewer than two bins lie between {low:.6g} and {high:.6g} Hz")

    total = np.concatenate(([0.0], np.cumsum(powers)))
    tolerance = 1e-6 * spacing

    def between(lower, upper, side_lower, side_upper):
        return (total[np.searchsorted(frequencies, upper, side=side_upper)]
                - total[np.searchsorted(frequencies, lower, side=side_lower)])

    lower, upper = frequencies[centres] - rbw / 2, frequencies[centres] + rbw / 2
    inside = between(lower + tolerance, upper - tolerance, "right", "left")
    inside += 0.5 * between(lower - tolerance, lower + tolerance, "left", "right")
    inside += 0.5 * between(upper - tolerance, upper + tolerance, "left", "right")
    if not np.max(inside) > 0.0:
        raise MeasurementError(f"no power lies between {low:.6g} and {high:.6g} Hz")
    return frequencies[centres], 10.0 * np.log10(np.maximum(inside, LEVEL_FLOOR_W) / 1e-3)


def bandwidth(frequencies, levels, drop_db=20.0):
    """Outermost frequencies at which the level is drop_db below its highest, interpolated."""
    frequencies = _vector(frequencies, "frequencies", minimum=3)
    levels = _vector(levels, "levels", minimum=3)
    if frequencies.size != levels.size or np.any(np.diff(frequencies) <= 0.0):
        raise MeasurementError("frequencies must rise and match levels in length")
    drop_db = _finite(drop_db, "drop_db", positive=True)
    threshold = float(np.max(levels)) - drop_db
    above = np.nonzero(levels >= threshold)[0]
    first, last = int(above[0]), int(above[-1])
    if first == 0 or last == levels.size - 1:
        raise MeasurementError(f"the level is still within {drop_db:g} dB of its peak at the edge of the span")

    def crossing(outside, inside):
        fraction = (threshold - levels[outside]) / (levels[inside] - levels[outside])
        return float(frequencies[outside] + fraction * (frequencies[inside] - frequencies[outside]))

    return crossing(first - 1, first), crossing(last + 1, last)


def highest_outside(frequencies, levels, low, high, rbw):
    """Frequency and level of the highest filter position lying wholly outside low to high."""
    frequencies = _vector(frequencies, "frequencies", minimum=1)
    levels = _vector(levels, "levels", minimum=1)
    if frequencies.size != levels.size:
        raise MeasurementError("frequencies and levels differ in length")
    rbw = _finite(rbw, "rbw", positive=True)
    outside = (frequencies + rbw / 2 <= low) | (frequencies - rbw / 2 >= high)
    if not np.any(outside):
        raise MeasurementError(f"no filter position lies outside {low:.6g} to {high:.6g} Hz")
    index = np.nonzero(outside)[0][np.argmax(levels[outside])]
    return float(frequencies[index]), float(levels[index])


# ==============================================================================
# Tables
# ==============================================================================

def extreme(rows, key, highest=True):
    """The row with the highest (or lowest) value of key, the first one on a tie."""
    rows = list(rows)
    if not rows:
        raise MeasurementError(f"no rows to pick a {key} from")
    values = [_finite(row[key], key) if key in row else None for row in rows]
    if None in values:
        raise MeasurementError(f"a row has no {key}")
    index = int(np.argmax(values) if highest else np.argmin(values))
    return rows[index]


def spice_value(text):
    """Number of a SPICE value with its scale suffix, 875.65n or 3.567p."""
    match = SPICE_NUMBER.fullmatch(str(text).strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a SPICE value")
    scale = SPICE_SCALES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale
