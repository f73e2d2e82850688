# ------------------------------------------------------------------------------
# test_model.py : model fits and bench helpers without ngspice
# ------------------------------------------------------------------------------

import importlib.util
import math
import pathlib
import re
import sys
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# The bench puts trim/ on the path and imports trim/trim.py as trim, while
# other tests import the trim folder as a package. Both are put back after
# loading, so the test order does not matter.
_path = list(sys.path)
_shadow = sys.modules.pop("trim", None)
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
sys.path[:] = _path
sys.modules.pop("trim", None)
if _shadow is not None:
    sys.modules["trim"] = _shadow
fit = bench.fit

SWITCH = {"vth": 0.82, "kp": 0.09, "theta": 0.2, "vc": 2.5}
DIODE = {"isat": 4e-11, "nd": 1.5, "rd": 1.5}
JUNCTION = {"clin": 200e-15, "cj0": 80e-15, "pb": 0.4, "mj": 0.4}


# ==============================================================================
# Channel
# ==============================================================================

class ChannelTest(unittest.TestCase):

    def test_small_signal_conductance(self):
        # 1.8 V gate: overdrive 0.98 V, G = 0.09 * 0.98 / 1.196
        conductance = fit.channel_current(SWITCH, 1.8, 1e-5) / 1e-5
        self.assertAlmostEqual(conductance, 0.09 * 0.98 / (1 + 0.2 * 0.98), delta=1e-4)

    def test_reverse_conducts_harder_than_forward(self):
        forward = fit.channel_current(SWITCH, 1.8, 0.5)
        reverse = fit.channel_current(SWITCH, 1.8, -0.5)
        self.assertGreater(forward, 0.0)
        self.assertLess(reverse, 0.0)
        self.assertGreater(-reverse, forward)

    def test_gate_low_is_off(self):
        self.assertLess(abs(fit.channel_current(SWITCH, 0.0, 1.8)), 1e-9)

    def test_saturation(self):
        # vdsat = vc (sqrt(1 + 2 vov / vc) - 1), current flat beyond it
        overdrive = 0.98
        vdsat = 2.5 * (math.sqrt(1 + 2 * overdrive / 2.5) - 1)
        limit = 0.09 / (1 + 0.2 * overdrive) * (overdrive - vdsat / 2) * vdsat / (1 + vdsat / 2.5)
        self.assertAlmostEqual(fit.channel_current(SWITCH, 1.8, 20.0), limit, delta=1e-3 * limit)
        currents = fit.channel_current(SWITCH, 1.8, np.linspace(0.0, 3.0, 301))
        self.assertTrue(np.all(np.diff(currents) > 0.0))

    def test_fit_recovers_known_channel(self):
        gates = np.linspace(1.17, 1.8, 8)
        conductance = fit.channel_current(SWITCH, gates, 1e-4) / 1e-4
        drains = np.arange(0.02, 1.0001, 0.02)
        currents = fit.channel_current(SWITCH, 1.8, drains)
        result = fit.fit_channel(gates, conductance, drains, currents, 1.8)
        self.assertAlmostEqual(result["vth"], 0.82, delta=0.01)
        self.assertAlmostEqual(result["kp"], 0.09, delta=0.002)
        self.assertAlmostEqual(result["theta"], 0.2, delta=0.03)
        self.assertAlmostEqual(result["vc"], 2.5, delta=0.25)

    def test_fit_rejects_garbled_input(self):
        gates = np.linspace(1.17, 1.8, 8)
        conductance = fit.channel_current(SWITCH, gates, 1e-4) / 1e-4
        drains = np.arange(0.02, 1.0001, 0.02)
        currents = fit.channel_current(SWITCH, 1.8, drains)
        with self.assertRaises(fit.FitError):
            fit.fit_channel(gates, conductance[::-1], drains, currents, 1.8)
        with self.assertRaises(fit.FitError):
            fit.fit_channel(gates, np.where(gates > 1.5, np.nan, conductance), drains, currents, 1.8)
        with self.assertRaises(fit.FitError):
            fit.fit_channel(gates, conductance, drains, -currents, 1.8)
        with self.assertRaises(fit.FitError):
            fit.fit_channel(gates[:-1], conductance, drains, currents, 1.8)
        with self.assertRaises(fit.FitError):
            fit.fit_channel(gates, conductance, drains, "garbled", 1.8)


# ==============================================================================
# Body diode
# ==============================================================================

class DiodeTest(unittest.TestCase):

    def test_fit_recovers_known_diode(self):
        bias = np.arange(0.02, 1.0001, 0.02)
        current = fit.diode_current(DIODE, bias, 25.0)
        result = fit.fit_diode(bias, current, 25.0)
        self.assertAlmostEqual(result["nd"], 1.5, delta=0.01)
        self.assertAlmostEqual(math.log(result["isat"] / 4e-11), 0.0, delta=0.05)
        self.assertAlmostEqual(result["rd"], 1.5, delta=0.05)

    def test_current_solves_the_diode_equation(self):
        vt = fit.thermal_voltage(25.0)
        current = fit.diode_current(DIODE, np.array([0.5, 0.9]), 25.0)
        drop = current * 1.5 + 1.5 * vt * np.log1p(current / 4e-11)
        np.testing.assert_allclose(drop, [0.5, 0.9], rtol=1e-9)

    def test_temperature_enters_through_vt(self):
        bias = np.arange(0.02, 1.0001, 0.02)
        current = fit.diode_current(DIODE, bias, 25.0)
        cold = fit.fit_diode(bias, current, -20.0)
        self.assertAlmostEqual(cold["nd"], 1.5 * 298.15 / 253.15, delta=0.01)

    def test_too_few_points_fail(self):
        bias = np.arange(0.02, 0.3, 0.02)
        with self.assertRaises(fit.FitError):
            fit.fit_diode(bias, fit.diode_current(DIODE, bias, 25.0), 25.0)
        with self.assertRaises(fit.FitError):
            fit.fit_diode([], [], 25.0)


# ==============================================================================
# Drain charge
# ==============================================================================

class CapacitanceTest(unittest.TestCase):

    def test_charge_is_the_integral_of_capacitance(self):
        voltage = np.linspace(0.0, 7.0, 7001)
        capacitance = fit.junction_capacitance(JUNCTION, voltage)
        integral = np.concatenate(([0.0], np.cumsum(0.5 * (capacitance[1:] + capacitance[:-1]) * np.diff(voltage))))
        np.testing.assert_allclose(fit.junction_charge(JUNCTION, voltage)[1:], integral[1:], rtol=1e-6)

    def test_fit_reproduces_the_curve(self):
        voltage = np.arange(0.25, 7.2001, 0.25)
        capacitance = fit.junction_capacitance(JUNCTION, voltage)
        result = fit.fit_capacitance(voltage, capacitance)
        np.testing.assert_allclose(fit.junction_capacitance(result, voltage), capacitance, rtol=3e-3)
        self.assertAlmostEqual(result["clin"] / 200e-15, 1.0, delta=0.1)
        self.assertAlmostEqual(float(fit.junction_capacitance(result, 0.0)) / 280e-15, 1.0, delta=0.02)

    def test_bad_points_fail(self):
        voltage = np.arange(0.25, 7.2001, 0.25)
        capacitance = fit.junction_capacitance(JUNCTION, voltage)
        with self.assertRaises(fit.FitError):
            fit.fit_capacitance(voltage, -capacitance)
        with self.assertRaises(fit.FitError):
            fit.fit_capacitance(voltage[:3], capacitance[:3])
        with self.assertRaises(fit.FitError):
            fit.fit_capacitance(voltage, capacitance[:-1])

    def test_capacitance_along_a_ramp(self):
        # 0.1 V/ns ramp into the junction: i = C(V) dV/dt
        time = np.linspace(0.0, 80e-9, 8001)
        voltage = np.clip((time - 5e-9) * 0.1e9, 0.0, None)
        current = fit.junction_capacitance(JUNCTION, voltage) * np.where(time > 5e-9, 0.1e9, 0.0)
        levels = np.array([0.5, 2.0, 6.5])
        found = bench.capacitance_along(time, voltage, current, levels)
        np.testing.assert_allclose(found, fit.junction_capacitance(JUNCTION, levels), rtol=2e-3)
        with self.assertRaises(bench.BenchError):
            bench.capacitance_along(time, voltage, current, np.array([9.0]))


# ==============================================================================
# Trim bank
# ==============================================================================

class TrimSeriesTest(unittest.TestCase):

    def test_round_trip_through_the_admittance(self):
        frequency = 403.5e6
        omega = 2 * math.pi * frequency
        capacitance, resistance = fit.trim_series(150e-15, 60.0, frequency)
        admittance = 1.0 / (resistance + 1.0 / (1j * omega * capacitance))
        self.assertAlmostEqual(admittance.imag / omega / 150e-15, 1.0, delta=1e-9)
        self.assertAlmostEqual(admittance.imag / admittance.real, 60.0, delta=1e-6)
        self.assertAlmostEqual(resistance, 1.0 / (60.0 * omega * 150e-15), delta=0.05)

    def test_lower_q_is_more_loss(self):
        _, lossy = fit.trim_series(150e-15, 30.0, 403.5e6)
        _, clean = fit.trim_series(150e-15, 60.0, 403.5e6)
        self.assertAlmostEqual(lossy / clean, 2.0, delta=0.01)

    def test_non_positive_input_fails(self):
        for arguments in ((0.0, 60.0, 403.5e6), (150e-15, -60.0, 403.5e6), (150e-15, 60.0, 0.0)):
            with self.assertRaises(fit.FitError):
                fit.trim_series(*arguments)
        with self.assertRaises(fit.FitError):
            fit.trim_series("garbled", 60.0, 403.5e6)


# ==============================================================================
# Gate waveform
# ==============================================================================

PERIOD = 2.4783891e-9


def pulse(low, high, delay, rise, fall, width, period, stop=40e-9, step=1e-12):
    """PULSE source samples, as ngspice draws it."""
    time = np.arange(0.0, stop, step)
    phase = np.where(time >= delay, (time - delay) % period, -1.0)
    level = np.select(
        [phase < 0.0, phase < rise, phase < rise + width, phase < rise + width + fall],
        [0.0, phase / rise, 1.0, 1.0 - (phase - rise - width) / fall],
        0.0)
    return time, low + (high - low) * level


def replay(points, delay, time):
    """The repeated PWL source of the model deck, sampled at time."""
    times = np.array([point[0] for point in points])
    levels = np.array([point[1] for point in points])
    phase = np.where(time >= delay, (time - delay) % times[-1], 0.0)
    return np.interp(phase, times, levels)


class GateWaveformTest(unittest.TestCase):

    def test_known_pulse(self):
        time, gate = pulse(0.0, 1.8, 5.7e-9, 150e-12, 100e-12, 1.2e-9, PERIOD)
        result = fit.gate_waveform(time, gate, PERIOD, 20e-9, 4)
        self.assertAlmostEqual(result["low"], 0.0, delta=1e-6)
        self.assertAlmostEqual(result["high"], 1.8, delta=1e-6)
        self.assertAlmostEqual(result["rise"], 0.8 * 150e-12, delta=1e-12)
        self.assertAlmostEqual(result["fall"], 0.8 * 100e-12, delta=1e-12)
        self.assertAlmostEqual(result["duty"], (1.2e-9 + 125e-12) / PERIOD, delta=1e-3)
        self.assertAlmostEqual(result["first_rise"], 5.7e-9 + 75e-12, delta=1e-12)
        expected = [(fraction - 0.5) * 150e-12 for fraction in fit.EDGE_LEVELS]
        np.testing.assert_allclose(result["rise_shape"], expected, atol=1e-12)

    def test_rise_and_fall_in_both_orders(self):
        time, gate = pulse(0.0, 1.8, 5.7e-9, 100e-12, 150e-12, 1.2e-9, PERIOD)
        result = fit.gate_waveform(time, gate, PERIOD, 20e-9, 4)
        self.assertAlmostEqual(result["rise"], 80e-12, delta=1e-12)
        self.assertAlmostEqual(result["fall"], 120e-12, delta=1e-12)
        self.assertLess(result["fall_shape"][-1], 0.0)
        self.assertGreater(result["fall_shape"][0], 0.0)

    def test_levels_ignore_a_short_overshoot(self):
        time, gate = pulse(0.0, 1.6, 5.7e-9, 150e-12, 100e-12, 1.2e-9, PERIOD)
        phase = (time - 5.7e-9) % PERIOD
        gate = gate + np.where((time > 5.7e-9) & (phase > 1.1e-9) & (phase < 1.3e-9), 0.05, 0.0)
        result = fit.gate_waveform(time, gate, PERIOD, 20e-9, 4)
        self.assertAlmostEqual(result["high"], 1.6, delta=1e-6)

    def test_pwl_replays_the_pulse(self):
        time, gate = pulse(0.1, 1.7, 5.7e-9, 140e-12, 110e-12, 1.1e-9, PERIOD)
        measured = fit.gate_waveform(time, gate, PERIOD, 20e-9, 4)
        points, delay = fit.gate_pwl(measured, PERIOD)
        self.assertAlmostEqual(delay, 5.7e-9, delta=1e-12)
        self.assertAlmostEqual(points[-1][0], PERIOD, delta=1e-18)
        self.assertTrue(np.all(np.diff([point[0] for point in points]) > 0.0))
        np.testing.assert_allclose(replay(points, delay, time), gate, atol=2e-3)

    def test_pwl_keeps_an_uneven_edge(self):
        # fast bottom and slow top on the rise: 10 to 50 % in 50 ps, 50 to 90 % in 100 ps
        shape = {"low": 0.0, "high": 1.6, "duty": 0.55, "first_rise": 6e-9,
                 "rise_shape": [-56.25e-12, -50e-12, -25e-12, 0.0, 50e-12, 100e-12, 112.5e-12],
                 "fall_shape": [60e-12, 48e-12, 24e-12, 0.0, -24e-12, -48e-12, -60e-12]}
        points, delay = fit.gate_pwl(shape, PERIOD)
        times = np.array([point[0] for point in points])
        levels = np.array([point[1] for point in points])
        rise50 = np.interp(0.8, levels[:9], times[:9])
        self.assertAlmostEqual(np.interp(0.16, levels[:9], times[:9]) - rise50, -50e-12, delta=1e-15)
        self.assertAlmostEqual(np.interp(1.44, levels[:9], times[:9]) - rise50, 100e-12, delta=1e-15)
        self.assertAlmostEqual(delay + rise50, 6e-9, delta=1e-15)

    def test_no_switching_fails(self):
        time = np.arange(0.0, 40e-9, 1e-12)
        with self.assertRaises(fit.FitError):
            fit.gate_waveform(time, np.full_like(time, 1.8), PERIOD, 20e-9, 4)

    def test_short_record_fails(self):
        time, gate = pulse(0.0, 1.8, 5.7e-9, 150e-12, 100e-12, 1.2e-9, PERIOD, stop=22e-9)
        with self.assertRaises(fit.FitError):
            fit.gate_waveform(time, gate, PERIOD, 20e-9, 4)

    def test_garbled_record_fails(self):
        time, gate = pulse(0.0, 1.8, 5.7e-9, 150e-12, 100e-12, 1.2e-9, PERIOD)
        gate[100] = np.nan
        with self.assertRaises(fit.FitError):
            fit.gate_waveform(time, gate, PERIOD, 20e-9, 4)
        with self.assertRaises(fit.FitError):
            fit.gate_waveform(time[::-1], gate, PERIOD, 20e-9, 4)

    def test_duty_too_long_for_the_edges_fails(self):
        time, gate = pulse(0.0, 1.8, 5.7e-9, 150e-12, 100e-12, 1.2e-9, PERIOD)
        measured = fit.gate_waveform(time, gate, PERIOD, 20e-9, 4)
        with self.assertRaises(fit.FitError):
            fit.gate_pwl({**measured, "duty": 0.99}, PERIOD)


class GateChargeTest(unittest.TestCase):

    def test_channel_divides_equally(self):
        result = fit.gate_charge(100e-15, 250e-15)
        self.assertAlmostEqual(result["cgd"], 100e-15, delta=1e-20)
        self.assertAlmostEqual(result["cch"], 300e-15, delta=1e-20)

    def test_swapped_or_missing_states_fail(self):
        with self.assertRaises(fit.FitError):
            fit.gate_charge(250e-15, 100e-15)
        with self.assertRaises(fit.FitError):
            fit.gate_charge(-1e-15, 100e-15)
        with self.assertRaises(fit.FitError):
            fit.gate_charge(float("nan"), 100e-15)


# ==============================================================================
# Comparison and card
# ==============================================================================

class WorstPointTest(unittest.TestCase):

    def test_largest_magnitude_in_both_orders(self):
        self.assertEqual(fit.worst_point([1.0, 2.0, 3.0], [1.1, 1.7, 3.05]), (1, 0.30000000000000004))
        index, error = fit.worst_point([1.0, 2.0, 3.0], [1.3, 1.9, 3.05])
        self.assertEqual(index, 0)
        self.assertAlmostEqual(error, 0.3, delta=1e-12)

    def test_negative_difference_is_a_magnitude(self):
        index, error = fit.worst_point([8.0, 8.0], [8.1, 7.6])
        self.assertEqual(index, 1)
        self.assertAlmostEqual(error, 0.4, delta=1e-12)

    def test_missing_points_fail(self):
        with self.assertRaises(fit.FitError):
            fit.worst_point([], [])
        with self.assertRaises(fit.FitError):
            fit.worst_point([1.0, 2.0], [1.0])
        with self.assertRaises(fit.FitError):
            fit.worst_point([1.0, float("nan")], [1.0, 2.0])


class CardTest(unittest.TestCase):

    @staticmethod
    def declared(module):
        text = (ROOT / "model" / f"{module}.va").read_text()
        return set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", text))

    def test_every_card_parameter_is_declared(self):
        # a misspelt card parameter is only a warning in ngspice
        bank = {code: (100e-15 + 25e-15 * code, 60.0) for code in range(8)}
        switch = {key: 1.0 for key in bench.SWITCH_CARD}
        text = bench.card_text(switch, bench.bank_card(bank))
        blocks = text.split(".model ")[1:]
        self.assertEqual(len(blocks), 2)
        for block in blocks:
            module = block.split()[1]
            names = set(re.findall(r"^\+ (\w+)", block, re.MULTILINE))
            self.assertTrue(names)
            self.assertLessEqual(names, self.declared(module), module)
        self.assertEqual(self.declared("pa_switch_va"), set(bench.SWITCH_CARD))

    def test_bank_card_keeps_code_order(self):
        bank = {code: (100e-15 + 25e-15 * code, 60.0) for code in range(8)}
        values = bench.bank_card(bank)
        capacitances = [values[f"c{code}"] for code in range(8)]
        self.assertTrue(np.all(np.diff(capacitances) > 0.0))
        self.assertAlmostEqual(values["c3"], 175e-15 * (1 + 1 / 3600), delta=1e-20)

    def test_twelve_points(self):
        self.assertEqual(len(bench.POINTS), 12)
        self.assertEqual([value for kind, value in bench.POINTS if kind == "code"], list(range(8)))
        self.assertEqual([value for kind, value in bench.POINTS if kind == "phase"], [1, 2, 3, 4])


if __name__ == "__main__":
    unittest.main()
