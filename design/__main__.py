# ------------------------------------------------------------------------------
# __main__.py : prints the design point and budgets
# ------------------------------------------------------------------------------

import argparse
import math
import sys

from . import exact
from . import network
from . import sokal
from . import trim_range
from .point import POINT

RULE = "-" * 78

# architecture budgets at tt, as (target, limit)
BUDGET = {
    "drain supply power":           ("4.6 mW", ""),
    "driver and enable gate power": ("1.3 mW", ""),
    "buffer power":                 ("0.2 mW", ""),
    "total supply power":           ("6.3 mW", "14 mW"),
    "overall efficiency":           ("50 %",   "40 %"),
    "expected output power":        ("+5 dBm", "+3 dBm"),
}


def title(text):
    print()
    print(RULE)
    print(text)
    print(RULE)


def row(label, *cells, width=12):
    print(f"{label:<34}" + "".join(f"{cell:>{width}}" for cell in cells))


def dbm(power):
    return 10.0 * math.log10(power / 1e-3)


# ------------------------------------------------------------------------------
# Sections
# ------------------------------------------------------------------------------

def print_ideal():
    ideal = sokal.ideal_constants()
    title("Ideal class E, infinite choke and QL (Sokal and Sokal, 1975)")
    row("quantity", "closed form", "rounded")
    row("omega C1 R", f"{ideal.capacitance:.5f}", "0.1836")
    row("1 / (omega C1 R)", f"{1.0 / ideal.capacitance:.4f}", "5.447")
    row("P R / VDD^2", f"{ideal.power:.5f}", "0.5768")
    row("X / R", f"{ideal.reactance:.5f}", "1.1525")
    row("drain peak / VDD", f"{ideal.peak:.4f}", "3.56")


def print_point(point, elements, corners):
    resistance = point.drain_resistance
    fixed_mim = 0.0
    if point.fixed_mim_width > 0.0 and point.fixed_mim_length > 0.0:
        fixed_mim = trim_range.mim_capacitance(point.fixed_mim_width, point.fixed_mim_length, corners["nom"])
    trim_share = (trim_range.shunt_target(point) - point.switch_capacitance - point.wire_capacitance
                  - point.external_capacitance - fixed_mim)
    match = elements.match

    title("Design point (Sokal finite QL and finite feed)")
    row("f0", f"{point.frequency / 1e6:.1f} MHz")
    row("R at the drain", f"{resistance:.1f} ohm")
    row("QL, omega L1 / R, part Q", f"{point.loaded_quality:g}", f"{point.feed_ratio:g}", f"{point.part_quality:g}")
    row("L1 (feed)", f"{elements.feed_inductance * 1e9:.1f} nH")
    row("L1 parallel loss", f"{elements.feed_resistance / 1e3:.2f} kohm")
    row("C1 total, Sokal", f"{elements.shunt_capacitance * 1e15:.1f} fF")
    row("C1 total, tt efficiency peak", f"{trim_range.shunt_target(point) * 1e15:.1f} fF")
    row("  switch output", f"{point.switch_capacitance * 1e15:.1f} fF")
    row("  drain wire estimate", f"{point.wire_capacitance * 1e15:.1f} fF")
    row("  external (pad, ESD, bond)", f"{point.external_capacitance * 1e15:.1f} fF")
    row("  fixed MIM, cap nom", f"{fixed_mim * 1e15:.1f} fF")
    row("  left to the trim bank", f"{trim_share * 1e15:.1f} fF")
    row("L2 (tank)", f"{elements.tank_inductance * 1e9:.1f} nH")
    row("C2 (tank)", f"{elements.tank_capacitance * 1e15:.1f} fF")
    row("excess reactance X", f"{elements.excess_reactance:.1f} ohm",
        f"{elements.excess_reactance / resistance:.4f} R")
    row("tank series loss", f"{elements.tank_resistance:.2f} ohm")
    row("L-match, high side", f"{match.input_impedance.real:.2f} ohm")
    row("L-match shunt C", f"{elements.match_capacitance * 1e12:.3f} pF")
    row("L-match series L", f"{elements.match_inductance * 1e9:.2f} nH")
    row("L-match Q", f"{math.sqrt(match.input_impedance.real / point.load_resistance - 1.0):.3f}")


def print_supply_table(point, elements, finite_feed):
    ideal = sokal.ideal_constants()
    title("Drain figures against supply (ideal switch)")
    row("quantity", *(f"{supply:.2f} V" for supply in point.supplies))
    powers = [sokal.output_power(supply, point.drain_resistance, point.loaded_quality) for supply in point.supplies]
    row("drain output power, Sokal QL", *(f"{power * 1e3:.2f} mW" for power in powers))
    row("drain DC current", *(f"{power / supply * 1e3:.2f} mA" for power, supply in zip(powers, point.supplies)))
    row("drain peak, ideal choke", *(f"{ideal.peak * supply:.2f} V" for supply in point.supplies))
    row("drain peak, exact finite feed", *(f"{finite_feed.peak * supply:.2f} V" for supply in point.supplies))
    row("total C1", *(f"{elements.shunt_capacitance * 1e15:.0f} fF" for _ in point.supplies))


def print_losses(point, flows):
    title("Network losses and output power (ideal switch, Q = %g)" % point.part_quality)
    row("quantity", *(f"{flow.supply:.2f} V" for flow in flows))
    row("drain fundamental into tank", *(f"{flow.branch_power * 1e3:.3f} mW" for flow in flows))
    row("feed inductor loss", *(f"{flow.feed_loss * 1e3:.3f} mW" for flow in flows))
    row("tank loss", *(f"{flow.tank_loss * 1e3:.3f} mW" for flow in flows))
    row("L-match loss", *(f"{flow.match_loss * 1e3:.3f} mW" for flow in flows))
    row("power into 50 ohm", *(f"{flow.load_power * 1e3:.3f} mW" for flow in flows))
    row("drain to load efficiency", *(f"{flow.efficiency * 100:.1f} %" for flow in flows))
    row("expected output power", *(f"{dbm(flow.load_power):+.2f} dBm" for flow in flows))
    row("drain impedance", *(f"{flow.drain_impedance.real:.0f}{flow.drain_impedance.imag:+.0f}j" for flow in flows))


def print_budget(point, flow):
    total = flow.drain_power + point.driver_power + point.buffer_power
    expected = {
        "drain supply power":           f"{flow.drain_power * 1e3:.2f} mW",
        "driver and enable gate power": f"{point.driver_power * 1e3:.2f} mW",
        "buffer power":                 f"{point.buffer_power * 1e3:.2f} mW",
        "total supply power":           f"{total * 1e3:.2f} mW",
        "overall efficiency":           f"{flow.load_power / total * 100:.1f} %",
        "expected output power":        f"{dbm(flow.load_power):+.2f} dBm",
    }
    title("Budget at tt, 1.8 V (ideal switch)")
    row("quantity", "expected", "target", "limit")
    for name, figure in expected.items():
        row(name, figure, *BUDGET[name])


def print_trim(point, elements, corners):
    target = trim_range.shunt_target(point)
    title("C1 against trim code, %g fF external" % (point.external_capacitance * 1e15))
    labels = [f"{process}/cap {corner}" for corner, process in trim_range.CAP_CORNERS]
    row("code", *labels, width=14)
    tables = [trim_range.capacitance_table(point, corners[corner], point.external_capacitance)
              for corner, _ in trim_range.CAP_CORNERS]
    for code in range(point.code_count):
        row(f"{code}", *(f"{table[code] * 1e15:.1f} fF" for table in tables), width=14)
    row("unit capacitor", *(f"{trim_range.mim_capacitance(point.unit_width, point.unit_length, corners[corner]) * 1e15:.1f} fF"
                            for corner, _ in trim_range.CAP_CORNERS), width=14)

    print()
    source = "the tt efficiency peak on the extracted blocks" if point.zvs_capacitance > 0.0 else "Sokal's value"
    print(f"Code that gives C1 = {target * 1e15:.1f} fF ({source}), interpolated between codes.")
    print("The efficiency top moves with process as well as with the MIM, so the trim")
    print("benches, not this table, decide the code at each corner.")
    print()
    codes = trim_range.fractional_codes(point, corners=corners)
    row("corner", *(f"{external * 1e15:.0f} fF ext" for external in point.external_capacitances), width=14)
    for (corner, process), label in zip(trim_range.CAP_CORNERS, labels):
        row(label, *(f"{codes[(corner, external)]:.2f}" for external in point.external_capacitances), width=14)


def print_comparison(point, finite_feed):
    ideal = sokal.ideal_constants()
    ratio = point.feed_ratio
    feed = ratio * point.drain_resistance / point.omega

    def sokal_capacitance(quality):
        return point.omega * point.drain_resistance * sokal.shunt_capacitance(
            point.frequency, point.drain_resistance, quality, feed)

    title(f"Exact finite feed against Sokal, omega L1 / R = {ratio:g}")
    row("quantity", "Sokal", "exact", "ideal")
    row("omega C1 R, QL infinite", f"{sokal_capacitance(math.inf):.4f}", f"{finite_feed.capacitance:.4f}",
        f"{ideal.capacitance:.4f}")
    row(f"omega C1 R, QL = {point.loaded_quality:g}", f"{sokal_capacitance(point.loaded_quality):.4f}", "", "")
    row("X / R, QL infinite", "", f"{finite_feed.reactance:.4f}", f"{ideal.reactance:.4f}")
    row("P R / VDD^2, QL infinite", f"{0.576801 * sokal.power_factor(math.inf):.4f}",
        f"{finite_feed.power:.4f}", f"{ideal.power:.4f}")
    row("drain peak / VDD", "", f"{finite_feed.peak:.4f}", f"{ideal.peak:.4f}")
    row("drain AC RMS / VDD", "", f"{finite_feed.rms:.4f}", "")
    print()
    print("The exact column has an ideal switch at 50 % duty and a sinusoidal output")
    print("current. The ideal column is the closed form with an infinite choke.")


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m design")
    parser.add_argument("--spice", action="store_true", help="print the network as .param lines")
    arguments = parser.parse_args(argv)

    point = POINT
    if arguments.spice:
        for name, value in network.spice_parameters(point).items():
            print(f".param {name:<5} = {network.engineering(value)}")
        return 0

    elements = network.element_values(point)
    finite_feed = exact.solve(point.feed_ratio)
    corners = trim_range.read_corners()
    flows = [network.power_flow(point, supply) for supply in point.supplies]

    print_ideal()
    print_point(point, elements, corners)
    print_supply_table(point, elements, finite_feed)
    print_losses(point, flows)
    print_budget(point, flows[1])
    print_trim(point, elements, corners)
    print_comparison(point, finite_feed)
    return 0


if __name__ == "__main__":
    sys.exit(main())
