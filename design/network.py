# ------------------------------------------------------------------------------
# network.py : off-chip feed, tank and L-match at f0
# ------------------------------------------------------------------------------

import dataclasses
import math

from . import exact
from . import sokal


class NetworkError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Lossy parts
# ------------------------------------------------------------------------------
# Reactances are magnitudes. A quality of math.inf gives a lossless part.

def lossy_inductor(reactance, quality):
    return complex(reactance / quality, reactance)


def lossy_capacitor(reactance, quality):
    return complex(reactance / quality, -reactance)


def parallel(first, second):
    return first * second / (first + second)


def series_loss_fraction(element, load):
    """Share of the power lost in a series element that carries the load's current."""
    return element.real / (element.real + load.real)


def feed_loss(drain_rms, reactance, quality):
    """Power in the feed inductor's parallel loss resistance Q X."""
    return drain_rms ** 2 / (quality * reactance)


# ------------------------------------------------------------------------------
# L-match
# ------------------------------------------------------------------------------
# Shunt capacitor on the high side, series inductor on the low side. The
# reactances are chosen with both parts' losses in place, so the high side sees
# exactly high_resistance. Setting Im(Y) = 0 and Re(Y) = 1 / high_resistance
# leaves a quadratic in the inductor's reactance.

@dataclasses.dataclass(frozen=True)
class LMatch:
    inductor_reactance:  float
    capacitor_reactance: float
    inductor_quality:    float
    capacitor_quality:   float
    low_resistance:      float

    @property
    def series_branch(self):
        return self.low_resistance + lossy_inductor(self.inductor_reactance, self.inductor_quality)

    @property
    def shunt_branch(self):
        return lossy_capacitor(self.capacitor_reactance, self.capacitor_quality)

    @property
    def input_impedance(self):
        return parallel(self.series_branch, self.shunt_branch)

    def powers(self, voltage):
        """Inductor loss, capacitor loss and load power for a peak voltage on the high side."""
        series_current = voltage / self.series_branch
        shunt_current = voltage / self.shunt_branch
        inductor_loss = abs(series_current) ** 2 * self.inductor_reactance / self.inductor_quality / 2.0
        capacitor_loss = abs(shunt_current) ** 2 * self.capacitor_reactance / self.capacitor_quality / 2.0
        load = abs(series_current) ** 2 * self.low_resistance / 2.0
        return inductor_loss, capacitor_loss, load

    def efficiency(self):
        inductor_loss, capacitor_loss, load = self.powers(1.0)
        return load / (inductor_loss + capacitor_loss + load)


def design_l_match(high_resistance, low_resistance, inductor_quality, capacitor_quality):
    if not high_resistance > low_resistance > 0.0:
        raise NetworkError(f"L-match needs {high_resistance:g} ohm > {low_resistance:g} ohm > 0")

    inductor_conductance = 1.0 / inductor_quality
    capacitor_conductance = 1.0 / capacitor_quality
    a = 1.0 + inductor_conductance ** 2
    b = 2.0 * low_resistance * inductor_conductance - high_resistance * (inductor_conductance + capacitor_conductance)
    c = low_resistance ** 2 - high_resistance * low_resistance
    discriminant = b * b - 4.0 * a * c
    if discriminant < 0.0:
        raise NetworkError(f"no lossy L-match from {low_resistance:g} to {high_resistance:g} ohm")
    inductor_reactance = (-b + math.sqrt(discriminant)) / (2.0 * a)

    series_magnitude = (low_resistance + inductor_reactance * inductor_conductance) ** 2 + inductor_reactance ** 2
    capacitor_reactance = series_magnitude / (inductor_reactance * (1.0 + capacitor_conductance ** 2))

    match = LMatch(inductor_reactance, capacitor_reactance, inductor_quality, capacitor_quality, low_resistance)
    error = match.input_impedance - high_resistance
    if abs(error) > 1e-9 * high_resistance:
        raise NetworkError(f"L-match misses {high_resistance:g} ohm by {abs(error):.3g} ohm")
    return match


# ------------------------------------------------------------------------------
# Element values
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Elements:
    feed_inductance:      float
    feed_resistance:      float   # parallel loss
    shunt_capacitance:    float   # C1 target
    tank_inductance:      float
    tank_capacitance:     float
    tank_resistance:      float   # L2 and C2 series losses together
    excess_reactance:     float
    match:                LMatch
    match_inductance:     float
    match_capacitance:    float


def element_values(point):
    omega = point.omega
    resistance = point.drain_resistance
    quality = point.part_quality

    feed_inductance = point.feed_ratio * resistance / omega
    feed_reactance = omega * feed_inductance
    shunt = sokal.shunt_capacitance(point.frequency, resistance, point.loaded_quality, feed_inductance)
    tank_inductance = sokal.series_inductance(point.frequency, resistance, point.loaded_quality)
    tank_capacitance = point.tank_capacitance_ratio * sokal.series_capacitance(
        point.frequency, resistance, point.loaded_quality, feed_inductance)
    if not (shunt > 0.0 and tank_capacitance > 0.0):
        raise NetworkError(f"Sokal's equations give C1 = {shunt:g} F and C2 = {tank_capacitance:g} F")

    tank_inductor_reactance = omega * tank_inductance
    tank_capacitor_reactance = 1.0 / (omega * tank_capacitance)
    tank_resistance = (tank_inductor_reactance + tank_capacitor_reactance) / quality

    # the match takes up what the tank's own loss leaves of R
    match = design_l_match(resistance - tank_resistance, point.load_resistance, quality, quality)

    return Elements(
        feed_inductance=feed_inductance,
        feed_resistance=quality * feed_reactance,
        shunt_capacitance=shunt,
        tank_inductance=tank_inductance,
        tank_capacitance=tank_capacitance,
        tank_resistance=tank_resistance,
        excess_reactance=tank_inductor_reactance - tank_capacitor_reactance,
        match=match,
        match_inductance=match.inductor_reactance / omega,
        match_capacitance=1.0 / (omega * match.capacitor_reactance),
    )


# ------------------------------------------------------------------------------
# Power flow at one supply
# ------------------------------------------------------------------------------
# The drain delivers Sokal's finite-QL power into the output branch (ideal
# switch). The feed loss uses the drain's AC RMS voltage from the exact
# finite-feed waveform, taken wholly at f0, which overstates it slightly
# because harmonics see a larger Q X.

@dataclasses.dataclass(frozen=True)
class PowerFlow:
    supply:           float
    drain_impedance:  complex
    branch_power:     float   # drain fundamental into the tank
    feed_loss:        float
    tank_loss:        float
    match_loss:       float   # inductor and capacitor together
    load_power:       float

    @property
    def drain_power(self):
        return self.branch_power + self.feed_loss

    @property
    def efficiency(self):
        return self.load_power / self.drain_power


def power_flow(point, supply):
    elements = element_values(point)
    match = elements.match

    tank = complex(elements.tank_resistance, elements.excess_reactance)
    drain_impedance = tank + match.input_impedance

    branch_power = sokal.output_power(supply, point.drain_resistance, point.loaded_quality)
    current = math.sqrt(2.0 * branch_power / drain_impedance.real)
    tank_loss = current ** 2 * elements.tank_resistance / 2.0
    inductor_loss, capacitor_loss, load_power = match.powers(current * match.input_impedance)

    drain_rms = exact.solve(point.feed_ratio).rms * supply
    feed_reactance = point.omega * elements.feed_inductance

    flow = PowerFlow(
        supply=supply,
        drain_impedance=drain_impedance,
        branch_power=branch_power,
        feed_loss=feed_loss(drain_rms, feed_reactance, point.part_quality),
        tank_loss=tank_loss,
        match_loss=inductor_loss + capacitor_loss,
        load_power=load_power,
    )
    balance = flow.tank_loss + flow.match_loss + flow.load_power - flow.branch_power
    if abs(balance) > 1e-9 * branch_power:
        raise NetworkError(f"power balance misses by {balance:.3g} W at {supply} V")
    return flow


# ------------------------------------------------------------------------------
# SPICE parameters
# ------------------------------------------------------------------------------

def spice_parameters(point):
    elements = element_values(point)
    match = elements.match
    omega = point.omega
    quality = point.part_quality
    return {
        "L1":    elements.feed_inductance,
        "RP_L1": elements.feed_resistance,
        "L2":    elements.tank_inductance,
        "RS_L2": omega * elements.tank_inductance / quality,
        "C2":    elements.tank_capacitance,
        "RS_C2": 1.0 / (omega * elements.tank_capacitance) / quality,
        "CM":    elements.match_capacitance,
        "RS_CM": match.capacitor_reactance / quality,
        "LM":    elements.match_inductance,
        "RS_LM": match.inductor_reactance / quality,
    }


def engineering(value, digits=5):
    prefixes = ((1e9, "g"), (1e6, "meg"), (1e3, "k"), (1.0, ""), (1e-3, "m"),
                (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))
    if not math.isfinite(value):
        raise NetworkError(f"cannot write {value} as a SPICE number")
    value = float(f"{value:.{digits}g}")
    if value == 0.0:
        return "0"
    for scale, prefix in prefixes:
        if abs(value) >= scale:
            return f"{value / scale:.{digits}g}{prefix}"
    return f"{value:.{digits}g}"
