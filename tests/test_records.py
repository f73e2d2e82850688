# ------------------------------------------------------------------------------
# test_records.py : model record figures and decks without ngspice
# ------------------------------------------------------------------------------

import importlib.util
import json
import math
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

# records.py puts model/ and trim/ on the path and imports trim/trim.py as
# trim, while other tests import the trim folder as a package. Both are put
# back after loading, so the test order does not matter.
_path = list(sys.path)
_shadow = sys.modules.pop("trim", None)
_spec = importlib.util.spec_from_file_location("model_records", ROOT / "model" / "records.py")
records = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(records)
sys.path[:] = _path
sys.modules.pop("trim", None)
if _shadow is not None:
    sys.modules["trim"] = _shadow
figures = records.figures
MeasurementError = figures.MeasurementError

CARRIER = 403.5e6
PERIOD  = 1.0 / CARRIER
OMEGA   = 2.0 * math.pi * CARRIER

# a gate as the model bench stores it: 1.8 V, 100 ps edges, 54 % duty
GATE = {"low": 0.0, "high": 1.8, "rise": 80e-12, "fall": 80e-12, "duty": 0.54, "first_rise": 5.8e-9,
        "rise_shape": [-45e-12, -40e-12, -20e-12, 0.0, 20e-12, 40e-12, 45e-12],
        "fall_shape": [45e-12, 40e-12, 20e-12, 0.0, -20e-12, -40e-12, -45e-12]}


def jittered_time(cycles, points_per_cycle=200, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, cycles * points_per_cycle)
    return np.concatenate(([0.0], np.cumsum(steps * PERIOD / points_per_cycle)))


# ==============================================================================
# Load power
# ==============================================================================

class LoadPowerTest(unittest.TestCase):

    def setUp(self):
        self.time = jittered_time(20)

    def test_phasor_of_a_shifted_cosine(self):
        signal = 3.0 * np.cos(OMEGA * self.time + math.radians(40.0))
        value = figures.phasor(self.time, signal, CARRIER, 4 * PERIOD, 10)
        self.assertAlmostEqual(abs(value), 3.0, delta=3e-3)
        self.assertAlmostEqual(math.degrees(np.angle(value)), 40.0, delta=0.1)

    def test_power_is_half_v_i_cos_phi(self):
        # 2 V and 30 mA, current 30 degrees behind: 0.5 * 2 * 0.03 * cos 30 = 25.98 mW
        voltage = 2.0 * np.cos(OMEGA * self.time)
        current = 0.03 * np.cos(OMEGA * self.time - math.radians(30.0))
        power = figures.load_power(self.time, voltage, current, CARRIER, 4 * PERIOD, 10)
        self.assertAlmostEqual(power, 0.5 * 2.0 * 0.03 * math.cos(math.radians(30.0)), delta=5e-5)

    def test_power_into_a_resistor_matches_v_squared(self):
        voltage = 1.5 * np.sin(OMEGA * self.time)
        power = figures.load_power(self.time, voltage, voltage / 100.0, CARRIER, 4 * PERIOD, 10)
        self.assertAlmostEqual(power, 1.5 ** 2 / 200.0, delta=2e-5)

    def test_reversed_current_fails(self):
        voltage = 2.0 * np.cos(OMEGA * self.time)
        with self.assertRaises(MeasurementError):
            figures.load_power(self.time, voltage, -voltage / 50.0, CARRIER, 4 * PERIOD, 10)

    def test_garbled_record_fails(self):
        voltage = 2.0 * np.cos(OMEGA * self.time)
        current = voltage / 50.0
        broken = voltage.copy()
        broken[50] = np.nan
        with self.assertRaises(MeasurementError):
            figures.load_power(self.time, broken, current, CARRIER, 4 * PERIOD, 10)
        with self.assertRaises(MeasurementError):
            figures.load_power(self.time, voltage, current[:-1], CARRIER, 4 * PERIOD, 10)
        with self.assertRaises(MeasurementError):
            figures.load_power(self.time, voltage, current, CARRIER, 15 * PERIOD, 10)
        with self.assertRaises(MeasurementError):
            figures.load_power(self.time, voltage, current, CARRIER, 4 * PERIOD, 0)


# ==============================================================================
# Loads on the VSWR circle
# ==============================================================================

class LoadTest(unittest.TestCase):

    def test_two_to_one_matches_the_bench_loads(self):
        text = (ROOT / "network" / "loads.spice").read_text().split("\n")
        inductor = figures.spice_value(next(line for line in text if line.startswith("LX")).split()[3])
        capacitor = figures.spice_value(next(line for line in text if line.startswith("CX")).split()[3])
        resistance, kind, value = figures.load_parts(figures.load_impedance(2.0, 90.0), CARRIER)
        self.assertEqual(kind, "L")
        self.assertAlmostEqual(resistance, 40.0, delta=1e-9)
        self.assertAlmostEqual(value / inductor, 1.0, delta=1e-4)
        resistance, kind, value = figures.load_parts(figures.load_impedance(2.0, 270.0), CARRIER)
        self.assertEqual(kind, "C")
        self.assertAlmostEqual(value / capacitor, 1.0, delta=1e-4)

    def test_real_loads(self):
        self.assertAlmostEqual(figures.load_impedance(2.0, 0.0).real, 100.0, delta=1e-9)
        self.assertAlmostEqual(figures.load_impedance(2.0, 180.0).real, 25.0, delta=1e-9)
        self.assertAlmostEqual(figures.load_impedance(3.0, 0.0).real, 150.0, delta=1e-9)
        self.assertAlmostEqual(figures.load_impedance(3.0, 180.0).real, 50.0 / 3.0, delta=1e-9)
        self.assertEqual(figures.load_parts(figures.load_impedance(3.0, 180.0), CARRIER)[1], "")

    def test_every_point_lies_on_its_circle(self):
        for vswr in (2.0, 3.0):
            for phase in range(0, 360, 15):
                impedance = figures.load_impedance(vswr, phase)
                reflection = (impedance - 50.0) / (impedance + 50.0)
                self.assertAlmostEqual(abs(reflection), (vswr - 1) / (vswr + 1), delta=1e-12)
                self.assertAlmostEqual(math.degrees(np.angle(reflection)) % 360.0, phase, delta=1e-9)

    def test_bad_loads_fail(self):
        with self.assertRaises(MeasurementError):
            figures.load_impedance(0.5, 0.0)
        with self.assertRaises(MeasurementError):
            figures.load_impedance("two", 0.0)
        with self.assertRaises(MeasurementError):
            figures.load_parts(complex(-5.0, 10.0), CARRIER)


# ==============================================================================
# FSK phase
# ==============================================================================

class FskTest(unittest.TestCase):

    def test_fixed_carrier(self):
        times = figures.fsk_phase_times([1, 0, 1], 10e-6, CARRIER, 0.0, [0.0, 1.0, 2.5, 5000.25])
        np.testing.assert_allclose(times, np.array([0.0, 1.0, 2.5, 5000.25]) / CARRIER, rtol=1e-12)

    def test_one_is_above_and_zero_below_the_carrier(self):
        bit = 10e-6
        first = (CARRIER + 50e3) * bit
        times = figures.fsk_phase_times([1, 0], bit, CARRIER, 50e3, [1000.0, first + 1000.0])
        self.assertAlmostEqual(times[0], 1000.0 / (CARRIER + 50e3), delta=1e-18)
        self.assertAlmostEqual(times[1], bit + 1000.0 / (CARRIER - 50e3), delta=1e-16)
        swapped = figures.fsk_phase_times([0, 1], bit, CARRIER, 50e3, [1000.0])
        self.assertGreater(swapped[0], times[0])

    def test_burst_cycles(self):
        self.assertEqual(figures.burst_cycles([1, 0, 1], 10e-6, CARRIER, 50e3),
                         math.floor((3 * CARRIER + 50e3) * 10e-6))

    def test_prbs9_is_maximal(self):
        bits = figures.prbs9(1022)
        self.assertEqual(bits[:511], bits[511:])
        self.assertEqual(sum(bits[:511]), 256)
        self.assertNotEqual(bits[:510], bits[1:511])

    def test_bad_input_fails(self):
        with self.assertRaises(MeasurementError):
            figures.fsk_phase_times([1, 2], 10e-6, CARRIER, 50e3, [1.0])
        with self.assertRaises(MeasurementError):
            figures.fsk_phase_times([], 10e-6, CARRIER, 50e3, [1.0])
        with self.assertRaises(MeasurementError):
            figures.fsk_phase_times([1], 10e-6, CARRIER, 50e3, [1e6])
        with self.assertRaises(MeasurementError):
            figures.fsk_phase_times([1], 10e-6, CARRIER, 50e3, [float("nan")])
        with self.assertRaises(MeasurementError):
            figures.prbs9(10, seed=0)


# ==============================================================================
# Spectrum
# ==============================================================================

class SpectrumTest(unittest.TestCase):
    # 2 us at 1 GS/s, so a whole number of periods of a 100 MHz tone sits on a 500 kHz bin

    def setUp(self):
        self.step = 1e-9
        self.time = np.arange(2000) * self.step

    def tone(self, amplitude, frequency):
        return amplitude * np.sin(2.0 * np.pi * frequency * self.time)

    def test_tone_on_a_bin_holds_its_power(self):
        signal = self.tone(2.0, 100e6)
        frequencies, powers = figures.power_spectrum(signal, self.step, 50.0, padding=1)
        self.assertAlmostEqual(np.sum(powers), 4.0 / 100.0, delta=1e-9)
        self.assertAlmostEqual(figures.band_power(frequencies, powers, 99e6, 101e6), 0.04, delta=1e-9)
        self.assertAlmostEqual(figures.band_power(frequencies, powers, 150e6, 200e6), 0.0, delta=1e-12)

    def test_padding_keeps_the_total(self):
        signal = self.tone(1.0, 123.4e6) + 0.3
        for padding in (1, 2, 3):
            _, powers = figures.power_spectrum(signal, self.step, 50.0, padding)
            self.assertAlmostEqual(np.sum(powers), np.mean(signal ** 2) / 50.0, delta=1e-12)

    def test_burst_at_rest_padded(self):
        # a raised-cosine burst of 1 V holds 3/8 of a steady tone's 10 mW
        envelope = 0.5 - 0.5 * np.cos(2.0 * np.pi * self.time / (self.time[-1] + self.step))
        frequencies, powers = figures.power_spectrum(envelope * self.tone(1.0, 100e6), self.step, 50.0)
        self.assertAlmostEqual(frequencies[1], 250e3, delta=1e-6)
        self.assertAlmostEqual(figures.band_power(frequencies, powers, 95e6, 105e6), 0.01 * 3 / 8, delta=1e-7)

    def test_two_tones_in_both_orders(self):
        for low, high in ((1.0, 0.1), (0.1, 1.0)):
            signal = self.tone(low, 100e6) + self.tone(high, 200e6)
            frequencies, powers = figures.power_spectrum(signal, self.step, 50.0, padding=1)
            self.assertAlmostEqual(figures.band_power(frequencies, powers, 95e6, 105e6), low ** 2 / 100.0,
                                   delta=1e-9)
            self.assertAlmostEqual(figures.band_power(frequencies, powers, 195e6, 205e6), high ** 2 / 100.0,
                                   delta=1e-9)

    def test_level_in_a_resolution_bandwidth(self):
        # 1 V into 50 ohm is 10 mW, +10 dBm, all in the filter around the tone
        frequencies, powers = figures.power_spectrum(self.tone(1.0, 100e6), self.step, 50.0, padding=1)
        centres, levels = figures.rbw_levels(frequencies, powers, 1e6, 90e6, 110e6)
        self.assertAlmostEqual(levels[np.argmin(np.abs(centres - 100e6))], 10.0, delta=1e-6)
        self.assertAlmostEqual(centres[np.argmax(levels)], 100e6, delta=1.0)
        self.assertAlmostEqual(levels[np.argmin(np.abs(centres - 99.5e6))], 10.0 - 10.0 * math.log10(2.0),
                               delta=1e-6)
        self.assertLess(levels[np.argmin(np.abs(centres - 105e6))], -100.0)

    def test_bad_spectrum_input_fails(self):
        signal = self.tone(1.0, 100e6)
        broken = signal.copy()
        broken[3] = np.inf
        with self.assertRaises(MeasurementError):
            figures.power_spectrum(broken, self.step, 50.0)
        with self.assertRaises(MeasurementError):
            figures.power_spectrum(signal, 0.0, 50.0)
        with self.assertRaises(MeasurementError):
            figures.power_spectrum(signal, self.step, 50.0, padding=0)
        with self.assertRaises(MeasurementError):
            figures.power_spectrum("garbled", self.step, 50.0)
        frequencies, powers = figures.power_spectrum(signal, self.step, 50.0)
        with self.assertRaises(MeasurementError):
            figures.band_power(frequencies, powers, 101e6, 99e6)
        with self.assertRaises(MeasurementError):
            figures.band_power(frequencies, powers[:-1], 99e6, 101e6)
        with self.assertRaises(MeasurementError):
            figures.rbw_levels(frequencies, powers, 10e3, 90e6, 110e6)


class BandwidthTest(unittest.TestCase):

    def setUp(self):
        self.frequencies = 403.5e6 + np.arange(-100, 101) * 1e3

    def test_uneven_skirts_in_both_orders(self):
        # 1 dB/kHz below the peak and 2 dB/kHz above: -20 dB at -20 and +10 kHz
        offset = (self.frequencies - 403.5e6) / 1e3
        levels = 5.0 - np.where(offset < 0.0, -offset, 2.0 * offset)
        low, high = figures.bandwidth(self.frequencies, levels)
        self.assertAlmostEqual(low, 403.48e6, delta=1.0)
        self.assertAlmostEqual(high, 403.51e6, delta=1.0)
        low, high = figures.bandwidth(self.frequencies, 5.0 - np.where(offset < 0.0, -2.0 * offset, offset))
        self.assertAlmostEqual(low, 403.49e6, delta=1.0)
        self.assertAlmostEqual(high, 403.52e6, delta=1.0)

    def test_outermost_crossings_span_a_gap(self):
        # two lobes 60 kHz apart with a 30 dB notch between them
        offset = (self.frequencies - 403.5e6) / 1e3
        levels = np.maximum(-np.abs(offset + 30.0), -np.abs(offset - 30.0))
        low, high = figures.bandwidth(self.frequencies, levels)
        self.assertAlmostEqual(high - low, 100e3, delta=1.0)

    def test_level_high_at_the_span_edge_fails(self):
        with self.assertRaises(MeasurementError):
            figures.bandwidth(self.frequencies, np.zeros(self.frequencies.size))
        with self.assertRaises(MeasurementError):
            figures.bandwidth(self.frequencies[::-1], -np.abs(self.frequencies - 403.5e6) / 1e3)
        with self.assertRaises(MeasurementError):
            figures.bandwidth(self.frequencies, np.zeros(10))

    def test_highest_outside_in_both_orders(self):
        frequencies = np.arange(400e6, 407e6 + 1.0, 2.5e3)
        for below, above in ((-40.0, -30.0), (-30.0, -40.0)):
            levels = np.full(frequencies.size, -80.0)
            levels[np.argmin(np.abs(frequencies - 403.5e6))] = 5.0
            levels[np.argmin(np.abs(frequencies - 401e6))] = below
            levels[np.argmin(np.abs(frequencies - 406e6))] = above
            levels[np.argmin(np.abs(frequencies - 402.0025e6))] = 0.0
            frequency, level = figures.highest_outside(frequencies, levels, 402e6, 405e6, 10e3)
            self.assertEqual(level, max(below, above))
            self.assertAlmostEqual(frequency, 401e6 if below > above else 406e6, delta=1.0)

    def test_nothing_outside_fails(self):
        frequencies = np.arange(402.1e6, 404.9e6, 10e3)
        with self.assertRaises(MeasurementError):
            figures.highest_outside(frequencies, np.zeros(frequencies.size), 402e6, 405e6, 10e3)


# ==============================================================================
# Tables and values
# ==============================================================================

class TableTest(unittest.TestCase):

    def test_extreme_in_both_orders(self):
        rows = [{"phase": 0, "peak": 8.1}, {"phase": 90, "peak": 9.7}, {"phase": 180, "peak": 7.2}]
        for order in (rows, rows[::-1]):
            self.assertEqual(figures.extreme(order, "peak")["phase"], 90)
            self.assertEqual(figures.extreme(order, "peak", highest=False)["phase"], 180)

    def test_extreme_of_nothing_fails(self):
        with self.assertRaises(MeasurementError):
            figures.extreme([], "peak")
        with self.assertRaises(MeasurementError):
            figures.extreme([{"peak": 1.0}, {"other": 2.0}], "peak")
        with self.assertRaises(MeasurementError):
            figures.extreme([{"peak": "high"}], "peak")

    def test_spice_values(self):
        self.assertAlmostEqual(figures.spice_value("875.65n"), 875.65e-9, delta=1e-18)
        self.assertAlmostEqual(figures.spice_value("3.567p"), 3.567e-12, delta=1e-21)
        self.assertAlmostEqual(figures.spice_value("100fF"), 100e-15, delta=1e-24)
        self.assertAlmostEqual(figures.spice_value("10meg"), 10e6, delta=1e-6)
        self.assertAlmostEqual(figures.spice_value("2m"), 2e-3, delta=1e-15)
        self.assertAlmostEqual(figures.spice_value("88.8k"), 88.8e3, delta=1e-9)
        self.assertAlmostEqual(figures.spice_value("2.7645"), 2.7645, delta=1e-12)
        for text in ("", "n", "{cext}", "1.2.3"):
            with self.assertRaises(MeasurementError):
                figures.spice_value(text)

    def test_misses(self):
        row = {"pout_dbm": 8.0, "drain_peak_v": 7.0, "turn_on_vdd": 0.2}
        self.assertEqual(records.misses(row), "")
        self.assertIn("turn-on", records.misses(row, judge_turn_on=True))
        self.assertIn("pout", records.misses({**row, "pout_dbm": 2.9}))
        self.assertIn("drain peak", records.misses({**row, "drain_peak_v": 9.6}))


# ==============================================================================
# Decks
# ==============================================================================

class DeckTest(unittest.TestCase):

    def setUp(self):
        self.run = {"card": "/nowhere/pa_model.lib", "gate": GATE, "supply": 1.8, "temperature": 25.0,
                    "switch": {key: 1.0 for key in records.bench.SWITCH_CARD}}
        self.deck = records.base_deck(self.run)

    def test_gate_at_the_carrier_gives_the_model_deck(self):
        lines = records.bench.gate_lines(GATE, records.trim.PERIOD)
        self.assertEqual(records.base_deck(self.run, gate_source=lines), self.deck)

    def test_gate_at_another_frequency(self):
        deck = records.base_deck(self.run, gate_source=records.bench.gate_lines(GATE, 1.0 / 402e6))
        self.assertNotEqual(deck, self.deck)
        self.assertIn(f"+ {1.0 / 402e6:.6g} ", deck)
        self.assertEqual(deck.count("Vgate"), 1)

    def test_other_gate_source_replaces_the_pwl(self):
        deck = records.base_deck(self.run, gate_source=["Agate   %v([g_src])  gate_file"])
        self.assertNotIn("Vgate", deck)
        self.assertEqual(deck.count("Agate"), 1)

    def test_deck_without_an_end_fails(self):
        with self.assertRaises(records.RecordError):
            records.append_lines(self.deck.replace(".end", ""), ["R1 a 0 1"])

    def test_network_part_scaled_alone(self):
        text, nominal, value = records.scaled_part("network/feed.spice", "L1", 1.1)
        original = (ROOT / "network" / "feed.spice").read_text()
        self.assertAlmostEqual(value / nominal, 1.1, delta=1e-12)
        changed = [(old, new) for old, new in zip(original.split("\n"), text.split("\n")) if old != new]
        self.assertEqual(len(changed), 1)
        self.assertAlmostEqual(figures.spice_value(changed[0][1].split()[3]) / nominal, 1.1, delta=1e-5)
        with self.assertRaises(records.RecordError):
            records.scaled_part("network/feed.spice", "L9", 1.1)

    def test_include_swapped(self):
        deck = records.replace_include(self.deck, "network/tank.spice", "/tmp/tank_copy.spice")
        self.assertIn(".include /tmp/tank_copy.spice\n", deck)
        self.assertNotIn(str(ROOT / "network" / "tank.spice"), deck)
        with self.assertRaises(records.RecordError):
            records.replace_include(deck, "network/tank.spice", "/tmp/again.spice")

    def test_snubber_card(self):
        lines, scale = records.snubber_card(self.run["switch"])
        self.assertAlmostEqual(scale, 100.0 / 275.0, delta=1e-12)
        values = {line.split()[1]: float(line.split()[3]) for line in lines[1:]}
        self.assertAlmostEqual(values["kp"], scale, delta=1e-5)
        self.assertAlmostEqual(values["rd"], 1.0 / scale, delta=1e-5)
        self.assertEqual((values["cgd"], values["clin"], values["cj0"]), (0.0, 0.0, 0.0))
        self.assertEqual(values["vth"], 1.0)

    def test_fsk_gate_follows_the_phase(self):
        bits = [1, 0]
        rows, edges = records.fsk_gate(GATE, bits, 50e3, 100e-9)
        self.assertTrue(np.all(np.diff(rows[:, 0]) > 0.0))
        rises = records.measure.crossings(rows[:, 0], rows[:, 1], 0.9, "rise")
        boundary = edges["start"] + 10e-6
        first, second = rises[rises < boundary - PERIOD], rises[rises > boundary + PERIOD]
        np.testing.assert_allclose(np.diff(first), 1.0 / (CARRIER + 50e3), rtol=1e-9)
        np.testing.assert_allclose(np.diff(second), 1.0 / (CARRIER - 50e3), rtol=1e-9)
        self.assertEqual(rises.size, edges["cycles"])
        self.assertAlmostEqual(edges["end"] - edges["start"], 20e-6, delta=PERIOD)
        self.assertLess(edges["last_fall"], edges["end"])
        self.assertAlmostEqual(edges["stop"], edges["end"] + 100e-9, delta=1e-15)


class ParameterRunTest(unittest.TestCase):

    def test_missing_or_garbled_run_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(records, "MODEL_RUN", pathlib.Path(folder)):
                with self.assertRaises(records.RecordError):
                    records.corner_run("tt")
                corner = pathlib.Path(folder) / "spec" / "model" / "tt"
                corner.mkdir(parents=True)
                (corner / "pa_model.lib").write_text("* card\n")
                (corner / "pa_model.json").write_text("{not json")
                with self.assertRaises(records.RecordError):
                    records.corner_run("tt")
                (corner / "pa_model.json").write_text(json.dumps({"corner": "ff_1v98_85c"}))
                with self.assertRaises(records.RecordError):
                    records.corner_run("tt")
                (corner / "pa_model.json").write_text(json.dumps({"corner": "tt", "supply_v": 1.8}))
                with self.assertRaises(records.RecordError):
                    records.corner_run("tt")

    def test_record_without_rows_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(records, "RECORDS", pathlib.Path(folder)):
                self.assertEqual(records.read_csv("code_sweep.csv"), (None, None))
                (pathlib.Path(folder) / "code_sweep.csv").write_text("# header only\ncorner,code\n")
                with self.assertRaises(records.RecordError):
                    records.read_csv("code_sweep.csv")


if __name__ == "__main__":
    unittest.main()
