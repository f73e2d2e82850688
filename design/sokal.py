# ------------------------------------------------------------------------------
# sokal.py : Sokal's class-E design equations
# ------------------------------------------------------------------------------

import dataclasses
import math


# ------------------------------------------------------------------------------
# Ideal class E
# ------------------------------------------------------------------------------
# Infinite choke, infinite QL and 50 % duty, after "Class E, a new class of
# high-efficiency tuned single-ended switching power amplifiers" (N. O. Sokal
# and A. D. Sokal, IEEE JSSC, June 1975).

@dataclasses.dataclass(frozen=True)
class IdealConstants:
    capacitance: float   # omega C1 R
    reactance:   float   # X / R
    power:       float   # P R / VDD^2
    peak:        float   # drain peak / VDD


def ideal_waveform(theta):
    """Drain voltage over VDD while the switch is open (pi <= theta <= 2 pi)."""
    return math.pi * ((theta - 1.5 * math.pi) - 0.5 * math.pi * math.cos(theta) - math.sin(theta))


def ideal_constants():
    capacitance = 8.0 / (math.pi * (math.pi ** 2 + 4.0))
    reactance = math.pi * (math.pi ** 2 - 4.0) / 16.0
    power = 8.0 / (math.pi ** 2 + 4.0)

    # peak where 1 - cos(theta) + (pi/2) sin(theta) = 0, so tan(theta/2) = -pi/2
    theta_peak = 2.0 * (math.pi - math.atan(0.5 * math.pi))
    peak = ideal_waveform(theta_peak)

    return IdealConstants(capacitance, reactance, power, peak)


# ------------------------------------------------------------------------------
# Finite QL and finite feed
# ------------------------------------------------------------------------------
# Curve fits from "Class-E RF Power Amplifiers" (N. O. Sokal, QEX,
# January/February 2001). A feed inductance of math.inf gives the choke forms.

def power_factor(loaded_quality):
    q = loaded_quality
    return 1.001245 - 0.451759 / q - 0.402444 / q ** 2


def capacitance_factor(loaded_quality):
    q = loaded_quality
    return 0.99866 + 0.91424 / q - 1.03175 / q ** 2


def drain_resistance(supply, power, loaded_quality):
    return (supply ** 2 / power) * 0.576801 * power_factor(loaded_quality)


def output_power(supply, resistance, loaded_quality):
    return (supply ** 2 / resistance) * 0.576801 * power_factor(loaded_quality)


def shunt_capacitance(frequency, resistance, loaded_quality, feed_inductance):
    omega = 2.0 * math.pi * frequency
    return (capacitance_factor(loaded_quality) / (34.2219 * frequency * resistance)
            + 0.6 / (omega ** 2 * feed_inductance))


def series_capacitance(frequency, resistance, loaded_quality, feed_inductance):
    omega = 2.0 * math.pi * frequency
    q = loaded_quality
    return (1.0 / (omega * resistance) / (q - 0.104823) * (1.00121 + 1.01468 / (q - 1.7879))
            - 0.2 / (omega ** 2 * feed_inductance))


def series_inductance(frequency, resistance, loaded_quality):
    return loaded_quality * resistance / (2.0 * math.pi * frequency)
