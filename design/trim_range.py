# ------------------------------------------------------------------------------
# trim_range.py : drain shunt capacitance against trim code
# ------------------------------------------------------------------------------

import dataclasses
import os
import re

from . import network


class KitError(RuntimeError):
    pass


class TrimRangeError(RuntimeError):
    pass


# process corners locked to each MIM corner
CAP_CORNERS = (("nom", "tt"), ("high", "ss"), ("low", "ff"))


# ------------------------------------------------------------------------------
# Kit MIM figures
# ------------------------------------------------------------------------------
# The kit writes each figure as {base+corner_factor*delta} followed by the
# Monte Carlo term. Corner files are read with corner_factor = 1 and the Monte
# Carlo term is dropped.

@dataclasses.dataclass(frozen=True)
class MimCorner:
    name:        str
    density:     float   # F/um^2
    edge_growth: float   # um added to each of w and l


_EXPRESSION = re.compile(
    r"\{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}")


def kit_file(corner, pdk_root=None):
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set")
    return os.path.join(pdk_root, "sky130A", "libs.tech", "combined", "continuous",
                        f"parameters_cap_{corner}.spice")


def _parameter(text, name, path):
    pattern = re.compile(r"^\s*\.param\s+" + re.escape(name) + r"\s*=\s*(.*)$", re.MULTILINE | re.IGNORECASE)
    found = pattern.findall(text)
    if not found:
        raise KitError(f"{name} is missing from {path}")
    if len(found) > 1:
        raise KitError(f"{name} is defined {len(found)} times in {path}")
    match = _EXPRESSION.search(found[0])
    if not match:
        raise KitError(f"cannot parse {name} in {path}: {found[0].strip()}")
    try:
        base, delta = float(match.group(1)), float(match.group(2))
    except ValueError as error:
        raise KitError(f"cannot parse {name} in {path}: {found[0].strip()}") from error
    return base + 1.0 * delta


def read_mim(corner, pdk_root=None):
    path = kit_file(corner, pdk_root)
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from error

    density = _parameter(text, "sw_cap_mim_ca", path)
    edge_growth = _parameter(text, "sw_cap_mim_dw", path) * 1e6
    if not (density > 0.0 and edge_growth >= 0.0):
        raise KitError(f"implausible MIM figures in {path}: ca = {density:g}, dw = {edge_growth:g} um")
    return MimCorner(corner, density, edge_growth)


def read_corners(pdk_root=None):
    return {corner: read_mim(corner, pdk_root) for corner, _ in CAP_CORNERS}


def mim_capacitance(width, length, mim):
    return mim.density * (width + mim.edge_growth) * (length + mim.edge_growth)


# ------------------------------------------------------------------------------
# C1 against code
# ------------------------------------------------------------------------------
# An off bit leaves its units in series with its switch's off-state drain
# capacitance, so every code carries a small share of the whole bank.

def shunt_capacitance(point, code, mim, external):
    if not 0 <= code < point.code_count:
        raise TrimRangeError(f"code {code} is outside 0 to {point.code_count - 1}")

    total = point.switch_capacitance + point.wire_capacitance + external
    if point.fixed_mim_width > 0.0 and point.fixed_mim_length > 0.0:
        total += mim_capacitance(point.fixed_mim_width, point.fixed_mim_length, mim)

    unit = mim_capacitance(point.unit_width, point.unit_length, mim)
    off_unit = point.off_capacitance_per_unit
    for bit, weight in enumerate(point.bit_weights):
        if code >> bit & 1:
            total += weight * unit
        elif off_unit > 0.0:
            total += weight * unit * off_unit / (unit + off_unit)
    return total


def capacitance_table(point, mim, external):
    return [shunt_capacitance(point, code, mim, external) for code in range(point.code_count)]


def fractional_code(point, mim, external, target):
    """Code that meets target by linear interpolation, extrapolated past either end."""
    table = capacitance_table(point, mim, external)
    steps = [upper - lower for lower, upper in zip(table, table[1:])]
    if min(steps) <= 0.0:
        raise TrimRangeError(f"C1 does not rise with code at cap {mim.name}")

    segment = 0
    while segment < len(steps) - 1 and target > table[segment + 1]:
        segment += 1
    return segment + (target - table[segment]) / steps[segment]


def shunt_target(point):
    """C1 that the bank must reach: the simulated ZVS value where known, else Sokal's."""
    if point.zvs_capacitance > 0.0:
        return point.zvs_capacitance
    return network.element_values(point).shunt_capacitance


def fractional_codes(point, pdk_root=None, corners=None):
    """Needed code at every cap corner and external capacitance, keyed (cap corner, external)."""
    if corners is None:
        corners = read_corners(pdk_root)
    target = shunt_target(point)
    return {
        (corner, external): fractional_code(point, corners[corner], external, target)
        for corner, _ in CAP_CORNERS
        for external in point.external_capacitances
    }
