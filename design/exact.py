# ------------------------------------------------------------------------------
# exact.py : finite-feed class E with an ideal switch
# ------------------------------------------------------------------------------
# Time-domain solution at 50 % duty, zero on-resistance and infinite QL, to be
# compared with "Analytical design equations for class-E power amplifiers"
# (M. Acar, A. J. Annema and B. Nauta, IEEE TCAS-I, 2007). Quantities are
# normalized to omega = 1, R = 1 and VDD = 1.

import dataclasses
import functools
import math

import numpy


class SolverError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class ExactSolution:
    feed_ratio:  float   # omega L1 / R
    capacitance: float   # K_C = omega C1 R
    reactance:   float   # K_X = X / R
    power:       float   # K_P = P R / VDD^2
    peak:        float   # drain peak / VDD
    rms:         float   # drain AC RMS / VDD


# ------------------------------------------------------------------------------
# Off phase
# ------------------------------------------------------------------------------
# The switch is closed for 0 <= theta < pi with the drain at 0 and open for
# pi <= theta < 2 pi. The output current p = A sin(theta) + B cos(theta) and
# its derivative q are carried as states, so the off phase is one constant
# linear system in (feed current, drain voltage, p, q, VDD) and every RK4 step
# is the same matrix. Every column of the state is one case.

def _off_phase(feed_ratio, capacitance, start_current, sine, cosine, supply, steps):
    step = math.pi / steps
    system = numpy.array([
        [0.0,                -1.0 / feed_ratio,   0.0,                0.0, 1.0 / feed_ratio],
        [1.0 / capacitance,  0.0,                 -1.0 / capacitance, 0.0, 0.0],
        [0.0,                0.0,                 0.0,                1.0, 0.0],
        [0.0,                0.0,                 -1.0,               0.0, 0.0],
        [0.0,                0.0,                 0.0,                0.0, 0.0],
    ])

    # RK4 step matrix
    scaled = step * system
    term = numpy.eye(5)
    advance = numpy.eye(5)
    for order in range(1, 5):
        term = term @ scaled / order
        advance = advance + term

    # state at turn-off, theta = pi
    start_current = numpy.asarray(start_current, dtype=float)
    state = numpy.array([
        start_current + supply * math.pi / feed_ratio,
        numpy.zeros_like(start_current),
        -numpy.asarray(cosine, dtype=float),
        -numpy.asarray(sine, dtype=float),
        numpy.asarray(supply, dtype=float),
    ])

    states = numpy.empty((steps + 1,) + state.shape)
    states[0] = state
    for index in range(steps):
        state = advance @ state
        states[index + 1] = state

    thetas = math.pi + step * numpy.arange(steps + 1)
    return thetas, states[:, 0], states[:, 1]


def _simpson(values, step):
    if (len(values) - 1) % 2:
        raise SolverError("Simpson's rule needs an even number of intervals")
    weights = numpy.ones(len(values))
    weights[1:-1:2] = 4.0
    weights[2:-1:2] = 2.0
    return step / 3.0 * numpy.tensordot(weights, values, axes=(0, 0))


# ------------------------------------------------------------------------------
# Steady state at one C1
# ------------------------------------------------------------------------------
# Periodic feed current, zero drain voltage and zero drain slope at turn-on are
# linear in (start current, A, B) once C1 is fixed. The load the fundamental
# sees is then V1 / I1.

def _steady_state(feed_ratio, capacitance, steps):
    # columns: supply alone, then unit start current, unit A, unit B
    start = numpy.array([0.0, 1.0, 0.0, 0.0])
    sine = numpy.array([0.0, 0.0, 1.0, 0.0])
    cosine = numpy.array([0.0, 0.0, 0.0, 1.0])
    supply = numpy.array([1.0, 0.0, 0.0, 0.0])
    thetas, currents, voltages = _off_phase(feed_ratio, capacitance, start, sine, cosine, supply, steps)

    end_current = currents[-1]
    end_voltage = voltages[-1]
    matrix = numpy.array([
        [end_current[1] - 1.0, end_current[2], end_current[3]],
        [end_voltage[1],       end_voltage[2], end_voltage[3]],
        [1.0,                  0.0,            -1.0],
    ])
    source = -numpy.array([end_current[0], end_voltage[0], 0.0])
    try:
        unknowns = numpy.linalg.solve(matrix, source)
    except numpy.linalg.LinAlgError as error:
        raise SolverError(f"singular steady state at omega C1 R = {capacitance:g}") from error

    weights = numpy.concatenate(([1.0], unknowns))
    current = currents @ weights
    voltage = voltages @ weights
    step = math.pi / steps
    in_phase = _simpson(voltage * numpy.sin(thetas), step) / math.pi
    quadrature = _simpson(voltage * numpy.cos(thetas), step) / math.pi
    impedance = complex(in_phase, quadrature) / complex(unknowns[1], unknowns[2])
    return impedance, unknowns, thetas, current, voltage


# ------------------------------------------------------------------------------
# Solver
# ------------------------------------------------------------------------------
# Small C1 has further roots in which the feed and C1 ring for whole cycles
# while the switch is open. Scan down from a large C1 and keep the first root,
# which is the ordinary class-E branch.

@functools.lru_cache(maxsize=64)
def solve(feed_ratio, steps=2000, tolerance=1e-12):
    if not feed_ratio > 0.0:
        raise SolverError(f"omega L1 / R must be positive, got {feed_ratio}")
    if steps % 2:
        raise SolverError("steps must be even")

    def residual(capacitance):
        return _steady_state(feed_ratio, capacitance, steps)[0].real - 1.0

    # bracket
    grid = numpy.geomspace(20.0, 0.01, 61)
    upper = grid[0]
    upper_residual = residual(upper)
    if upper_residual >= 0.0:
        raise SolverError(f"no class-E root below omega C1 R = {upper:g}")
    for lower in grid[1:]:
        lower_residual = residual(lower)
        if lower_residual >= 0.0:
            break
        upper, upper_residual = lower, lower_residual
    else:
        raise SolverError(f"no class-E root for omega L1 / R = {feed_ratio:g}")

    # Illinois regula falsi
    side = 0
    for _ in range(200):
        middle = (lower * upper_residual - upper * lower_residual) / (upper_residual - lower_residual)
        middle_residual = residual(middle)
        if abs(middle_residual) < tolerance or abs(upper - lower) < tolerance * middle:
            break
        if middle_residual > 0.0:
            lower, lower_residual = middle, middle_residual
            if side == -1:
                upper_residual /= 2.0
            side = -1
        else:
            upper, upper_residual = middle, middle_residual
            if side == 1:
                lower_residual /= 2.0
            side = 1
    else:
        raise SolverError(f"omega C1 R did not converge for omega L1 / R = {feed_ratio:g}")

    impedance, unknowns, thetas, current, voltage = _steady_state(feed_ratio, middle, steps)
    step = math.pi / steps
    amplitude = abs(complex(unknowns[1], unknowns[2]))
    power = amplitude ** 2 / 2.0

    # DC balance as a check on the step size
    mean_current = (math.pi * unknowns[0] + math.pi ** 2 / (2.0 * feed_ratio) + _simpson(current, step)) / (2.0 * math.pi)
    if abs(mean_current - power) > 1e-6 * power:
        raise SolverError(f"supply power {mean_current:.9g} differs from output power {power:.9g}")

    mean_square = _simpson(voltage ** 2, step) / (2.0 * math.pi)
    return ExactSolution(
        feed_ratio=feed_ratio,
        capacitance=float(middle),
        reactance=impedance.imag,
        power=power,
        peak=float(voltage.max()),
        rms=math.sqrt(mean_square - 1.0),
    )
