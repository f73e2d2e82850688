# ------------------------------------------------------------------------------
# test_design.py : class-E equations, network and trim range
# ------------------------------------------------------------------------------

import contextlib
import dataclasses
import io
import math
import os
import tempfile
import unittest
from unittest import mock

from design import POINT
from design import __main__ as command
from design import exact
from design import network
from design import sokal
from design import trim_range


KIT_LINE = ".param {name} = {{{base}+corner_factor*{delta}}} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.027,1)\n"


def write_kit(root, corner, lines):
    folder = os.path.join(root, "sky130A", "libs.tech", "combined", "continuous")
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"parameters_cap_{corner}.spice"), "w", encoding="utf-8") as handle:
        handle.write("* made-up kit\n" + "".join(lines))


# ------------------------------------------------------------------------------
# Sokal
# ------------------------------------------------------------------------------

class IdealTest(unittest.TestCase):

    def test_closed_forms_match_rounded_constants(self):
        ideal = sokal.ideal_constants()
        self.assertAlmostEqual(ideal.capacitance, 0.1836, delta=5e-5)
        self.assertAlmostEqual(1.0 / ideal.capacitance, 5.447, delta=5e-4)
        self.assertAlmostEqual(ideal.power, 0.5768, delta=5e-5)
        self.assertAlmostEqual(ideal.reactance, 1.1525, delta=5e-5)
        self.assertAlmostEqual(ideal.peak, 3.562, delta=5e-4)

    def test_peak_is_waveform_maximum(self):
        samples = [sokal.ideal_waveform(math.pi * (1.0 + index / 20000)) for index in range(20001)]
        self.assertAlmostEqual(max(samples), sokal.ideal_constants().peak, delta=1e-7)

    def test_waveform_switches_at_zero_voltage_and_slope(self):
        self.assertAlmostEqual(sokal.ideal_waveform(math.pi), 0.0, delta=1e-12)
        self.assertAlmostEqual(sokal.ideal_waveform(2.0 * math.pi), 0.0, delta=1e-12)
        step = 1e-6
        slope = (sokal.ideal_waveform(2.0 * math.pi) - sokal.ideal_waveform(2.0 * math.pi - step)) / step
        self.assertAlmostEqual(slope, 0.0, delta=1e-4)

        # mean over the period is VDD
        count = 20000
        total = sum(sokal.ideal_waveform(math.pi * (1.0 + (index + 0.5) / count)) for index in range(count))
        self.assertAlmostEqual(total / count / 2.0, 1.0, delta=1e-6)


class FiniteQualityTest(unittest.TestCase):

    def test_factors_at_quality_four(self):
        self.assertAlmostEqual(sokal.capacitance_factor(4.0), 1.1627, delta=1e-4)
        # 0.8635 is the quoted figure, the polynomial gives 0.8632, hence 5e-4
        self.assertAlmostEqual(sokal.power_factor(4.0), 0.8635, delta=5e-4)

    def test_resistance_and_power_are_inverse(self):
        power = sokal.output_power(1.8, 350.0, 4.0)
        self.assertAlmostEqual(sokal.drain_resistance(1.8, power, 4.0), 350.0, delta=1e-9)

    def test_design_point_values(self):
        # the plan's first point, R = 350 ohm, whose values are quoted in its budget table
        elements = network.element_values(dataclasses.replace(POINT, drain_resistance=350.0, feed_ratio=4.0,
                                                              tank_capacitance_ratio=1.0))
        self.assertAlmostEqual(elements.feed_inductance * 1e9, 552.2, delta=0.1)
        self.assertAlmostEqual(elements.tank_inductance * 1e9, 552.2, delta=0.1)
        self.assertAlmostEqual(elements.shunt_capacitance * 1e15, 410.0, delta=1.0)
        self.assertAlmostEqual(elements.tank_capacitance * 1e15, 366.0, delta=1.0)
        self.assertAlmostEqual(sokal.output_power(1.8, 350.0, 4.0) * 1e3, 4.6, delta=0.05)

    def test_feed_terms_move_the_right_way(self):
        choke = sokal.shunt_capacitance(403.5e6, 350.0, 4.0, math.inf)
        finite = sokal.shunt_capacitance(403.5e6, 350.0, 4.0, 552e-9)
        self.assertGreater(finite, choke)
        choke = sokal.series_capacitance(403.5e6, 350.0, 4.0, math.inf)
        finite = sokal.series_capacitance(403.5e6, 350.0, 4.0, 552e-9)
        self.assertLess(finite, choke)


# ------------------------------------------------------------------------------
# Exact finite feed
# ------------------------------------------------------------------------------

class ExactTest(unittest.TestCase):

    def test_large_feed_gives_sokal(self):
        solution = exact.solve(1e4)
        self.assertAlmostEqual(solution.capacitance, 0.1836, delta=5e-4)
        self.assertAlmostEqual(solution.reactance, 1.1525, delta=2e-3)
        self.assertAlmostEqual(solution.power, 0.5768, delta=5e-4)
        self.assertAlmostEqual(solution.peak, 3.56, delta=0.01)

    def test_parallel_circuit_class_e(self):
        solution = exact.solve(0.732)
        self.assertAlmostEqual(solution.reactance, 0.0, delta=0.02)
        self.assertAlmostEqual(solution.capacitance, 0.685, delta=0.02 * 0.685)
        self.assertAlmostEqual(solution.power, 1.365, delta=0.02 * 1.365)

    def test_step_count_has_converged(self):
        coarse = exact.solve(4.0, steps=1000)
        fine = exact.solve(4.0, steps=2000)
        self.assertAlmostEqual(coarse.capacitance, fine.capacitance, delta=1e-8)
        self.assertAlmostEqual(coarse.power, fine.power, delta=1e-8)

    def test_bad_feed_ratio_raises(self):
        with self.assertRaises(exact.SolverError):
            exact.solve(0.0)
        with self.assertRaises(exact.SolverError):
            exact.solve(0.5)


# ------------------------------------------------------------------------------
# Network
# ------------------------------------------------------------------------------

class NetworkTest(unittest.TestCase):

    def test_lossless_parts(self):
        point = dataclasses.replace(POINT, part_quality=math.inf)
        flow = network.power_flow(point, 1.8)
        elements = network.element_values(point)
        self.assertAlmostEqual(flow.efficiency, 1.0, delta=1e-12)
        self.assertEqual(flow.feed_loss, 0.0)
        self.assertAlmostEqual(flow.drain_impedance.real, point.drain_resistance, delta=1e-9)
        self.assertAlmostEqual(flow.drain_impedance.imag, elements.excess_reactance, delta=1e-9)

    def test_lossy_drain_still_sees_resistance(self):
        flow = network.power_flow(POINT, 1.8)
        self.assertAlmostEqual(flow.drain_impedance.real, POINT.drain_resistance, delta=1e-7)
        self.assertLess(flow.efficiency, 0.9)

    def test_single_series_element(self):
        reactance, resistance, quality = 100.0, 50.0, 40.0
        first_order = reactance / (quality * resistance)
        for element in (network.lossy_inductor(reactance, quality), network.lossy_capacitor(reactance, quality)):
            fraction = network.series_loss_fraction(element, complex(resistance, 0.0))
            self.assertAlmostEqual(fraction, first_order, delta=first_order ** 2 * 1.01)

    def test_tank_loss_in_network(self):
        elements = network.element_values(POINT)
        flow = network.power_flow(POINT, 1.8)
        omega = POINT.omega
        reactances = omega * elements.tank_inductance + 1.0 / (omega * elements.tank_capacitance)
        expected = reactances / (POINT.part_quality * POINT.drain_resistance)
        self.assertAlmostEqual(flow.tank_loss / flow.branch_power, expected, delta=1e-12)

    def test_l_match_first_order_loss(self):
        high = 288.0
        match_quality = math.sqrt(high / 50.0 - 1.0)
        for quality, tolerance in ((40.0, 0.1), (4000.0, 1e-3)):
            match = network.design_l_match(high, 50.0, quality, quality)
            self.assertAlmostEqual(match.input_impedance.real, high, delta=1e-9)
            self.assertAlmostEqual(match.input_impedance.imag, 0.0, delta=1e-9)
            first_order = 2.0 * match_quality / quality
            self.assertAlmostEqual(1.0 - match.efficiency(), first_order, delta=tolerance * first_order)

    def test_l_match_losses_per_part(self):
        high = 288.0
        match_quality = math.sqrt(high / 50.0 - 1.0)
        for inductor_quality, capacitor_quality in ((400.0, 4000.0), (4000.0, 400.0)):
            match = network.design_l_match(high, 50.0, inductor_quality, capacitor_quality)
            inductor_loss, capacitor_loss, load = match.powers(1.0)
            total = inductor_loss + capacitor_loss + load
            self.assertAlmostEqual(inductor_loss / total, match_quality / inductor_quality,
                                   delta=0.02 * match_quality / inductor_quality)
            self.assertAlmostEqual(capacitor_loss / total, match_quality / capacitor_quality,
                                   delta=0.02 * match_quality / capacitor_quality)

    def test_lossless_l_match(self):
        match = network.design_l_match(288.0, 50.0, math.inf, math.inf)
        match_quality = math.sqrt(288.0 / 50.0 - 1.0)
        self.assertAlmostEqual(match.inductor_reactance, 50.0 * match_quality, delta=1e-9)
        self.assertAlmostEqual(match.capacitor_reactance, 288.0 / match_quality, delta=1e-9)
        self.assertAlmostEqual(match.efficiency(), 1.0, delta=1e-15)

    def test_l_match_needs_higher_resistance(self):
        with self.assertRaises(network.NetworkError):
            network.design_l_match(40.0, 50.0, 40.0, 40.0)

    def test_feed_parallel_loss(self):
        self.assertAlmostEqual(network.feed_loss(2.0, 1400.0, 40.0), 4.0 / 56000.0, delta=1e-15)

        flow = network.power_flow(POINT, 1.8)
        drain_rms = exact.solve(POINT.feed_ratio).rms * 1.8
        reactance = POINT.feed_ratio * POINT.drain_resistance
        self.assertAlmostEqual(flow.feed_loss, drain_rms ** 2 / (POINT.part_quality * reactance), delta=1e-12)

    def test_spice_parameters(self):
        values = network.spice_parameters(dataclasses.replace(POINT, drain_resistance=350.0, feed_ratio=4.0))
        self.assertEqual(set(values), {"L1", "RP_L1", "L2", "RS_L2", "C2", "RS_C2", "CM", "RS_CM", "LM", "RS_LM"})
        self.assertAlmostEqual(values["RP_L1"], 40.0 * 4.0 * 350.0, delta=1e-6)
        self.assertAlmostEqual(values["RS_L2"], 4.0 * 350.0 / 40.0, delta=1e-9)

    def test_engineering_notation(self):
        self.assertEqual(network.engineering(552.21e-9), "552.21n")
        self.assertEqual(network.engineering(56000.0), "56k")
        self.assertEqual(network.engineering(2.8302e-12), "2.8302p")
        self.assertEqual(network.engineering(35.0), "35")
        with self.assertRaises(network.NetworkError):
            network.engineering(math.inf)


# ------------------------------------------------------------------------------
# Kit MIM figures
# ------------------------------------------------------------------------------

class KitTest(unittest.TestCase):

    def test_unit_spread_at_cap_corners(self):
        corners = trim_range.read_corners()
        self.assertAlmostEqual(corners["nom"].density, 2.00e-15, delta=1e-18)
        self.assertAlmostEqual(corners["high"].density, 2.23e-15, delta=1e-18)
        self.assertAlmostEqual(corners["low"].density, 1.78e-15, delta=1e-18)
        self.assertAlmostEqual(corners["nom"].edge_growth, 0.15, delta=1e-9)
        self.assertAlmostEqual(corners["high"].edge_growth, 0.245, delta=1e-9)
        self.assertAlmostEqual(corners["low"].edge_growth, 0.055, delta=1e-9)

        for size, high, low in ((5.0, 0.16, -0.14), (2.0, 0.22, -0.19)):
            nominal = trim_range.mim_capacitance(size, size, corners["nom"])
            self.assertAlmostEqual(trim_range.mim_capacitance(size, size, corners["high"]) / nominal - 1.0,
                                   high, delta=0.005)
            self.assertAlmostEqual(trim_range.mim_capacitance(size, size, corners["low"]) / nominal - 1.0,
                                   low, delta=0.005)

        self.assertAlmostEqual(trim_range.mim_capacitance(5.0, 5.0, corners["nom"]), 2e-15 * 5.15 ** 2, delta=1e-20)

    def test_corner_delta_is_added(self):
        with tempfile.TemporaryDirectory() as root:
            write_kit(root, "high", [KIT_LINE.format(name="sw_cap_mim_ca", base="1e-15", delta="5e-16"),
                                     KIT_LINE.format(name="sw_cap_mim_dw", base="2e-07", delta="-5e-08")])
            mim = trim_range.read_mim("high", root)
            self.assertAlmostEqual(mim.density, 1.5e-15, delta=1e-24)
            self.assertAlmostEqual(mim.edge_growth, 0.15, delta=1e-12)

    def test_missing_file_raises(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(trim_range.KitError):
                trim_range.read_mim("nom", os.path.join(root, "nokit"))

    def test_missing_root_raises(self):
        with mock.patch.dict(os.environ, clear=True):
            with self.assertRaises(trim_range.KitError):
                trim_range.read_mim("nom")

    def test_missing_parameter_raises(self):
        with tempfile.TemporaryDirectory() as root:
            write_kit(root, "nom", [KIT_LINE.format(name="sw_cap_mim_ca", base="2e-15", delta="0.0")])
            with self.assertRaises(trim_range.KitError):
                trim_range.read_mim("nom", root)

    def test_garbled_parameter_raises(self):
        with tempfile.TemporaryDirectory() as root:
            write_kit(root, "nom", [KIT_LINE.format(name="sw_cap_mim_ca", base="2e-15", delta="0.0"),
                                    ".param sw_cap_mim_dw = {1.5e-07*corner_factor}\n"])
            with self.assertRaises(trim_range.KitError):
                trim_range.read_mim("nom", root)


# ------------------------------------------------------------------------------
# Trim range
# ------------------------------------------------------------------------------
# A made-up MIM of 1 fF/um^2 with no edge growth makes a 5 um unit exactly
# 25 fF, so the needed codes follow by hand.

FLAT = trim_range.MimCorner("nom", 1e-15, 0.0)
FLAT_CORNERS = {"nom": FLAT, "high": FLAT, "low": FLAT}


class TrimTest(unittest.TestCase):

    def hand_point(self, off_capacitance):
        return dataclasses.replace(POINT, switch_capacitance=100e-15, external_capacitance=200e-15,
                                   fixed_mim_width=0.0, fixed_mim_length=0.0, unit_width=5.0,
                                   unit_length=5.0, off_capacitance_per_unit=off_capacitance,
                                   wire_capacitance=0.0, zvs_capacitance=0.0)

    def test_bit_weights_in_order(self):
        point = self.hand_point(0.0)
        base = trim_range.shunt_capacitance(point, 0, FLAT, 200e-15)
        self.assertAlmostEqual(base, 300e-15, delta=1e-21)
        for code, units in ((1, 1), (2, 2), (4, 4), (6, 6), (7, 7)):
            added = trim_range.shunt_capacitance(point, code, FLAT, 200e-15) - base
            self.assertAlmostEqual(added, units * 25e-15, delta=1e-21)

    def test_off_bits_add_series_share(self):
        # an off-state capacitance equal to the unit halves every off unit
        point = self.hand_point(25e-15)
        self.assertAlmostEqual(trim_range.shunt_capacitance(point, 0, FLAT, 200e-15), 387.5e-15, delta=1e-21)
        self.assertAlmostEqual(trim_range.shunt_capacitance(point, 7, FLAT, 200e-15), 475e-15, delta=1e-21)

    def test_fractional_code(self):
        point = self.hand_point(0.0)
        self.assertAlmostEqual(trim_range.fractional_code(point, FLAT, 200e-15, 375e-15), 3.0, delta=1e-12)
        self.assertAlmostEqual(trim_range.fractional_code(point, FLAT, 200e-15, 362.5e-15), 2.5, delta=1e-12)
        self.assertAlmostEqual(trim_range.fractional_code(point, FLAT, 170e-15, 375e-15), 4.2, delta=1e-12)
        self.assertAlmostEqual(trim_range.fractional_code(point, FLAT, 200e-15, 275e-15), -1.0, delta=1e-12)
        self.assertAlmostEqual(trim_range.fractional_code(point, FLAT, 200e-15, 500e-15), 8.0, delta=1e-12)

        point = self.hand_point(25e-15)
        self.assertAlmostEqual(trim_range.fractional_code(point, FLAT, 200e-15, 425e-15), 3.0, delta=1e-12)

    def test_code_out_of_bank_raises(self):
        with self.assertRaises(trim_range.TrimRangeError):
            trim_range.shunt_capacitance(POINT, 8, FLAT, 200e-15)

    def test_kit_corners_order_codes(self):
        codes = trim_range.fractional_codes(POINT)
        for external in POINT.external_capacitances:
            self.assertLess(codes[("high", external)], codes[("nom", external)])
            self.assertLess(codes[("nom", external)], codes[("low", external)])
        for corner, _ in trim_range.CAP_CORNERS:
            self.assertGreater(codes[(corner, POINT.external_capacitance_low)],
                               codes[(corner, POINT.external_capacitance_high)])


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

class CommandTest(unittest.TestCase):

    def test_spice_lines(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            self.assertEqual(command.main(["--spice"]), 0)
        lines = output.getvalue().splitlines()
        self.assertEqual(len(lines), 10)
        for line in lines:
            self.assertRegex(line, r"^\.param [A-Z0-9_]+ += [-0-9.]+(f|p|n|u|m|k|meg|g)?$")

    def test_report_prints_every_section(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = command.main([])
        self.assertEqual(status, 0)
        text = output.getvalue()
        for heading in ("Ideal class E", "Design point", "Drain figures against supply", "Network losses",
                        "Budget at tt", "C1 against trim code", "Exact finite feed against Sokal"):
            self.assertIn(heading, text)



# ------------------------------------------------------------------------------
# Network netlists against the design point
# ------------------------------------------------------------------------------

class NetlistTest(unittest.TestCase):

    ELEMENTS = {
        "L1": ("feed.spice", "L1"), "RP_L1": ("feed.spice", "RP1"),
        "L2": ("tank.spice", "L2"), "RS_L2": ("tank.spice", "RS2"),
        "C2": ("tank.spice", "C2"), "RS_C2": ("tank.spice", "RC2"),
        "CM": ("lmatch.spice", "CM"), "RS_CM": ("lmatch.spice", "RCM"),
        "LM": ("lmatch.spice", "LM"), "RS_LM": ("lmatch.spice", "RLM"),
    }
    SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

    def value(self, file_name, element):
        folder = os.path.join(os.path.dirname(__file__), "..", "network")
        with open(os.path.join(folder, file_name)) as netlist:
            for line in netlist:
                fields = line.split()
                if fields and fields[0] == element:
                    text = fields[3]
                    scale = self.SCALE.get(text[-1], 1.0)
                    return float(text[:-1] if text[-1] in self.SCALE else text) * scale
        self.fail(f"{element} is missing from {file_name}")

    def test_netlists_hold_the_design_values(self):
        values = network.spice_parameters(POINT)
        for name, (file_name, element) in self.ELEMENTS.items():
            with self.subTest(name=name):
                self.assertAlmostEqual(self.value(file_name, element) / values[name], 1.0, delta=1e-3)


if __name__ == "__main__":
    unittest.main()
