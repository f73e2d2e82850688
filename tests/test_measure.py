# ------------------------------------------------------------------------------
# test_measure.py : unit tests for the waveform measurements
# ------------------------------------------------------------------------------

import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

from trim import measure
from trim.measure import MeasurementError


# ---- signals -----------------------------------------------------------------

F0     = 403.5e6
PERIOD = 1.0 / F0
OMEGA  = 2.0 * math.pi * F0
R_LOAD = 50.0


def jittered_time(cycles, points_per_cycle=200, seed=1):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, cycles * points_per_cycle)
    return np.concatenate(([0.0], np.cumsum(steps * PERIOD / points_per_cycle)))


def stepped_sine(t, start, amplitudes):
    """Sine from start whose amplitude changes at each period boundary."""
    index = np.floor((t - start) / PERIOD).astype(int)
    inside = (index >= 0) & (index < len(amplitudes))
    envelope = np.where(inside, np.asarray(amplitudes)[np.clip(index, 0, len(amplitudes) - 1)], 0.0)
    return envelope * np.sin(OMEGA * (t - start))


def assert_relative(case, measured, expected, tolerance):
    case.assertLessEqual(abs(measured - expected), tolerance * abs(expected),
                         f"{measured!r} vs {expected!r}")


# ---- resampling --------------------------------------------------------------

class ResampleTest(unittest.TestCase):

    def setUp(self):
        self.t = jittered_time(6)
        self.y = 1.0 + 3.0 * self.t / PERIOD

    def test_grid_snapped_to_whole_periods(self):
        start = 0.25 * PERIOD
        grid, values = measure.resample(self.t, self.y, start, start + 3.7 * PERIOD, 16, F0)
        self.assertEqual(grid.size, 48)
        self.assertEqual(grid[0], start)
        np.testing.assert_allclose(np.diff(grid), PERIOD / 16, rtol=1e-9)
        self.assertAlmostEqual(grid[-1] + PERIOD / 16, start + 3 * PERIOD, delta=1e-9 * PERIOD)
        np.testing.assert_allclose(values, 1.0 + 3.0 * grid / PERIOD, rtol=1e-12)

    def test_less_than_one_period_fails(self):
        with self.assertRaises(MeasurementError):
            measure.resample(self.t, self.y, 0.1 * PERIOD, 1.05 * PERIOD, 16, F0)

    def test_too_few_points_per_cycle_fails(self):
        with self.assertRaises(MeasurementError):
            measure.resample(self.t, self.y, 0.0, 3 * PERIOD, 1, F0)


# ---- carrier measurements ----------------------------------------------------

class HarmonicTest(unittest.TestCase):

    FUNDAMENTAL = 0.9
    SECOND      = 0.045
    START       = 0.37 * PERIOD

    def carrier(self, first, second):
        t = jittered_time(14)
        v = 0.3 + first * np.sin(OMEGA * t + 0.7) + second * np.sin(2 * OMEGA * t - 1.1)
        return t, v

    def test_amplitudes(self):
        t, v = self.carrier(self.FUNDAMENTAL, self.SECOND)
        first = measure.harmonic_amplitude(t, v, F0, 1, self.START, 12)
        second = measure.harmonic_amplitude(t, v, F0, 2, self.START, 12)
        third = measure.harmonic_amplitude(t, v, F0, 3, self.START, 12)
        assert_relative(self, first, self.FUNDAMENTAL, 1e-3)
        assert_relative(self, second, self.SECOND, 1e-3)
        self.assertLess(third, 1e-3 * self.FUNDAMENTAL)

    def test_fundamental_power(self):
        t, v = self.carrier(self.FUNDAMENTAL, self.SECOND)
        power = measure.fundamental_power(t, v, R_LOAD, F0, self.START, 12)
        assert_relative(self, power, self.FUNDAMENTAL ** 2 / (2 * R_LOAD), 2e-3)
        self.assertAlmostEqual(measure.dbm(power), 10 * math.log10(8.1), delta=0.01)

    def test_suppression_sign(self):
        expected = 20 * math.log10(self.FUNDAMENTAL / self.SECOND)

        t, v = self.carrier(self.FUNDAMENTAL, self.SECOND)
        self.assertAlmostEqual(
            measure.second_harmonic_suppression_db(t, v, F0, self.START, 12), expected, delta=0.01)

        t, v = self.carrier(self.SECOND, self.FUNDAMENTAL)
        self.assertAlmostEqual(
            measure.second_harmonic_suppression_db(t, v, F0, self.START, 12), -expected, delta=0.01)

    def test_suppression_without_second_harmonic_fails(self):
        # A uniform grid keeps the half-wave symmetry, so no even harmonic appears
        t = np.arange(0, 12 * 200 + 1) * PERIOD / 200
        with self.assertRaises(MeasurementError):
            measure.second_harmonic_suppression_db(t, np.sin(OMEGA * t), F0, 0.0, 10)
        with self.assertRaises(MeasurementError):
            measure.second_harmonic_suppression_db(t, np.zeros_like(t), F0, 0.0, 10)

    def test_dbm(self):
        self.assertAlmostEqual(measure.dbm(1e-3), 0.0, places=12)
        self.assertAlmostEqual(measure.dbm(2e-3), 3.0103, places=4)
        self.assertAlmostEqual(measure.dbm(1e-6), -30.0, places=12)
        for bad in (0.0, -1e-3, float("nan"), float("inf"), "abc"):
            with self.subTest(power=bad), self.assertRaises(MeasurementError):
                measure.dbm(bad)

    def test_harmonic_out_of_range_fails(self):
        t, v = self.carrier(self.FUNDAMENTAL, self.SECOND)
        for harmonic in (0, -1, 1.5, 10000):
            with self.subTest(harmonic=harmonic), self.assertRaises(MeasurementError):
                measure.harmonic_amplitude(t, v, F0, harmonic, self.START, 4)


class CycleAmplitudeTest(unittest.TestCase):

    def test_stepped_amplitudes(self):
        t = jittered_time(8)
        start = 0.21 * PERIOD
        levels = [0.2, 0.7, 1.0, 0.4, 1.3]
        y = stepped_sine(t, start, levels)
        ends, amplitudes = measure.cycle_amplitudes(t, y, F0, start, start + 5.5 * PERIOD)
        np.testing.assert_allclose(ends, start + PERIOD * np.arange(1, 6), rtol=1e-12)
        np.testing.assert_allclose(amplitudes, levels, rtol=2e-3)


# ---- supply power ------------------------------------------------------------

class SupplyPowerTest(unittest.TestCase):
    """1.8 V plus ripple and a negative source current, on a lopsided grid."""

    VOLTAGE = 1.8
    CURRENT = 1e-3
    START   = 1.13 * PERIOD
    CYCLES  = 8

    def setUp(self):
        # 150 samples in the first half of each period and 30 in the second
        halves = []
        for cycle in range(12):
            begin = cycle * PERIOD
            halves.append(np.linspace(begin, begin + PERIOD / 2, 150, endpoint=False))
            halves.append(np.linspace(begin + PERIOD / 2, begin + PERIOD, 30, endpoint=False))
        self.t = np.concatenate(halves)
        ripple = np.sin(OMEGA * self.t)
        self.v = self.VOLTAGE + 0.1 * ripple
        self.i = -(self.CURRENT + 0.5e-3 * ripple)
        self.expected = self.VOLTAGE * self.CURRENT + 0.5 * 0.1 * 0.5e-3

    def test_delivered_power_is_positive(self):
        power = measure.supply_power(self.t, self.v, self.i, self.START, self.CYCLES, F0)
        assert_relative(self, power, self.expected, 1e-3)

    def test_absorbed_power_is_negative(self):
        power = measure.supply_power(self.t, self.v, -self.i, self.START, self.CYCLES, F0)
        assert_relative(self, power, -self.expected, 1e-3)

    def test_sample_mean_would_be_wrong(self):
        stop = self.START + self.CYCLES * PERIOD
        inside = (self.t >= self.START) & (self.t < stop)
        sample_mean = np.mean(-self.v[inside] * self.i[inside])
        self.assertGreater(abs(sample_mean / self.expected - 1.0), 0.1)


# ---- crossings ---------------------------------------------------------------

class CrossingsTest(unittest.TestCase):
    """Sawtooth rising over 0.8 of a period and falling over 0.2."""

    def setUp(self):
        self.t = jittered_time(6)
        phase = (self.t / PERIOD) % 1.0
        self.y = np.where(phase < 0.8, phase / 0.8, (1.0 - phase) / 0.2)

    def expected(self, phase):
        times = (np.arange(7) + phase) * PERIOD
        return times[times <= self.t[-1]]

    def test_rising_edges(self):
        rises = measure.crossings(self.t, self.y, 0.5, "rise")
        np.testing.assert_allclose(rises, self.expected(0.4), rtol=0, atol=1e-6 * PERIOD)

    def test_falling_edges(self):
        falls = measure.crossings(self.t, self.y, 0.5, "fall")
        np.testing.assert_allclose(falls, self.expected(0.9), rtol=0, atol=1e-6 * PERIOD)

    def test_sample_on_level_counts_once(self):
        t = [0.0, 1.0, 2.0, 3.0, 4.0]
        y = [0.0, 1.0, 1.0, 2.0, 0.0]
        np.testing.assert_array_equal(measure.crossings(t, y, 1.0, "rise"), [1.0])
        np.testing.assert_array_equal(measure.crossings(t, y, 1.0, "fall"), [3.5])

    def test_no_crossing_is_empty(self):
        self.assertEqual(measure.crossings(self.t, self.y, 2.0, "rise").size, 0)

    def test_unknown_edge_fails(self):
        for edge in ("up", "Rise", "both", None):
            with self.subTest(edge=edge), self.assertRaises(MeasurementError):
                measure.crossings(self.t, self.y, 0.5, edge)


# ---- settle time -------------------------------------------------------------

class SettleTimeTest(unittest.TestCase):

    ENABLE = 5.3e-9
    TAU    = 10e-9

    def envelope_record(self, envelope, length=150e-9):
        t = jittered_time(int((self.ENABLE + length) / PERIOD) + 2)
        after = t - self.ENABLE
        y = np.where(after > 0, envelope(np.maximum(after, 0.0)) * np.sin(OMEGA * after), 0.0)
        return t, y

    def settle(self, t, y, **options):
        return measure.settle_time(t, y, F0, self.ENABLE, t[-1], **options)

    def test_exponential_rise(self):
        t, y = self.envelope_record(lambda x: 1.1 * (1 - np.exp(-x / self.TAU)))
        for window in (1.0, 3.0):
            expected = self.TAU * math.log(1 / (1 - 10 ** (-window / 20)))
            with self.subTest(window_db=window):
                self.assertLessEqual(abs(self.settle(t, y, window_db=window) - expected), PERIOD)

    def test_overshoot_counts(self):
        t, y = self.envelope_record(lambda x: 1.1 * (1 + 0.5 * np.exp(-x / self.TAU)))
        expected = self.TAU * math.log(0.5 / (10 ** (1 / 20) - 1))
        self.assertLessEqual(abs(self.settle(t, y) - expected), PERIOD)

    def test_settled_from_start(self):
        t, y = self.envelope_record(lambda x: 0.8 + 0 * x)
        self.assertAlmostEqual(self.settle(t, y), PERIOD, delta=1e-6 * PERIOD)

    def test_end_of_last_period_outside(self):
        # last outside period is the fourth, low and high in either order
        t = jittered_time(24)
        for head in ([0.1, 0.5, 0.8, 1.2, 0.95], [0.1, 1.2, 0.8, 0.5, 1.05]):
            y = stepped_sine(t, self.ENABLE, head + [1.0] * 16)
            with self.subTest(head=head):
                self.assertAlmostEqual(self.settle(t, y), 4 * PERIOD, delta=1e-6 * PERIOD)

    def test_too_short_fails(self):
        t = jittered_time(16)
        y = stepped_sine(t, self.ENABLE, [1.0] * 14)
        stop = self.ENABLE + 11.5 * PERIOD
        with self.assertRaises(MeasurementError):
            measure.settle_time(t, y, F0, self.ENABLE, stop)
        stop = self.ENABLE + 12.5 * PERIOD
        self.assertAlmostEqual(measure.settle_time(t, y, F0, self.ENABLE, stop), PERIOD,
                               delta=1e-6 * PERIOD)

    def test_zero_output_fails(self):
        t = jittered_time(30)
        with self.assertRaises(MeasurementError):
            self.settle(t, np.zeros_like(t))

    def test_still_rising_fails(self):
        t, y = self.envelope_record(lambda x: x / 50e-9, length=50e-9)
        with self.assertRaises(MeasurementError):
            self.settle(t, y)

    def test_bad_options_fail(self):
        t, y = self.envelope_record(lambda x: 0.8 + 0 * x, length=60e-9)
        for options in ({"settled_cycles": 0}, {"settled_cycles": 2.5}, {"window_db": 0.0},
                        {"window_db": -1.0}, {"window_db": float("nan")}):
            with self.subTest(**options), self.assertRaises(MeasurementError):
                self.settle(t, y, **options)


# ---- turn-on voltage ---------------------------------------------------------

class TurnOnVoltageTest(unittest.TestCase):
    """Gate rises through 0.9 V at 0.25 of each period and falls at 0.75."""

    CYCLES = 6

    def setUp(self):
        self.t = jittered_time(self.CYCLES)
        phase = self.t / PERIOD
        fraction = phase % 1.0
        ramps = np.minimum((fraction - 0.2) / 0.1, (0.8 - fraction) / 0.1)
        self.gate = 1.8 * np.clip(ramps, 0.0, 1.0)
        self.phase = phase

    def drain(self, at_rise, at_fall):
        """Drain held flat around every gate edge, linear in between."""
        knots, values = [], []
        for cycle in range(self.CYCLES + 1):
            knots += [cycle + 0.15, cycle + 0.35, cycle + 0.65, cycle + 0.85]
            values += [at_rise[cycle], at_rise[cycle], at_fall[cycle], at_fall[cycle]]
        return np.interp(self.phase, knots, values)

    def read(self, at_rise, at_fall, start=0.0, stop=5.0):
        drain = self.drain(at_rise, at_fall)
        return measure.turn_on_voltage(self.t, drain, self.gate, 0.9, start * PERIOD, stop * PERIOD)

    def test_body_diode_clamp_is_a_magnitude(self):
        self.assertAlmostEqual(self.read([-0.6] * 7, [1.5] * 7), 0.6, places=9)

    def test_positive_residual(self):
        self.assertAlmostEqual(self.read([0.3] * 7, [-0.9] * 7), 0.3, places=9)

    def test_worst_edge_in_both_orders(self):
        fall = [-1.2] * 7
        for rise in ([0.1, 0.45, 0.2, 0.05, 0.15, 0.9, 0.9],
                     [0.15, 0.05, 0.2, 0.45, 0.1, 0.9, 0.9],
                     [-0.5, 0.3, 0.1, 0.1, 0.1, 0.9, 0.9],
                     [0.3, 0.1, 0.1, 0.1, -0.5, 0.9, 0.9]):
            expected = max(abs(value) for value in rise[:5])
            with self.subTest(rise=rise):
                self.assertAlmostEqual(self.read(rise, fall), expected, places=9)

    def test_window_selects_edges(self):
        rise = [0.11, 0.22, 0.33, 0.44, 0.55, 0.66, 0.77]
        fall = [1.0] * 7
        self.assertAlmostEqual(self.read(rise, fall, 1.0, 2.0), 0.22, places=9)
        self.assertAlmostEqual(self.read(rise, fall, 0.0, 3.0), 0.33, places=9)

    def test_no_rising_edge_fails(self):
        rise = fall = [0.2] * 7
        for start, stop in ((0.3, 1.2), (0.5, 0.9)):
            with self.subTest(window=(start, stop)), self.assertRaises(MeasurementError):
                self.read(rise, fall, start, stop)


# ---- window statistics -------------------------------------------------------

class WindowStatisticsTest(unittest.TestCase):

    T = [0.0, 1.0, 2.0, 3.0, 4.0]
    Y = [0.0, 5.0, 1.0, 7.0, 2.0]

    def test_peak(self):
        self.assertEqual(measure.peak(self.T, self.Y, 0.0, 4.0), 7.0)
        self.assertEqual(measure.peak(self.T, self.Y, 0.5, 2.5), 5.0)
        self.assertAlmostEqual(measure.peak(self.T, self.Y, 3.2, 3.6), 6.0, places=12)
        self.assertAlmostEqual(measure.peak(self.T, self.Y, 1.5, 1.8), 3.0, places=12)

    def test_peak_in_both_orders(self):
        self.assertEqual(measure.peak(self.T, [0.0, 7.0, 1.0, 5.0, 2.0], 0.0, 4.0), 7.0)
        self.assertEqual(measure.peak(self.T, [0.0, 5.0, 1.0, 7.0, 2.0], 0.0, 4.0), 7.0)

    def test_average(self):
        self.assertAlmostEqual(measure.average(self.T, self.Y, 0.0, 4.0), 3.5, places=12)
        self.assertAlmostEqual(measure.average(self.T, self.Y, 0.5, 3.5), 11.75 / 3, places=12)

    def test_average_on_lopsided_grid(self):
        # dense early samples would pull a sample mean of the ramp down
        dense = np.linspace(0.0, 1e-6, 900, endpoint=False)
        t = np.concatenate((dense, np.linspace(1e-6, 10e-6, 100)))
        current = 2e-9 + 1e-3 * t
        self.assertAlmostEqual(measure.average(t, current, 0.0, 10e-6) / 7e-9, 1.0, places=9)
        self.assertAlmostEqual(measure.average(t, current, 0.3e-6, 8.1e-6) / 6.2e-9, 1.0, places=9)


# ---- wrdata files ------------------------------------------------------------

GOOD_FILE = (
    " time            v(a)            v(b)           \n"
    " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
    " 2.00000000e-13  5.07053033e-04  2.53526516e-04 \n"
    " 4.00000000e-13  1.01410593e-03 -5.07052967e-04 \n"
)


class ReadWrdataTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, text):
        path = Path(self.folder.name) / "out.txt"
        path.write_text(text)
        return path

    def test_good_file(self):
        data = measure.read_wrdata(self.write(GOOD_FILE), ["v(a)", "V(b)"])
        self.assertEqual(sorted(data), ["V(b)", "time", "v(a)"])
        np.testing.assert_array_equal(data["time"], [0.0, 2e-13, 4e-13])
        np.testing.assert_array_equal(data["v(a)"], [0.0, 5.07053033e-04, 1.01410593e-03])
        np.testing.assert_array_equal(data["V(b)"], [0.0, 2.53526516e-04, -5.07052967e-04])

    def test_header_mismatch_fails(self):
        for names in (["v(b)", "v(a)"], ["v(a)"], ["v(a)", "v(b)", "v(c)"]):
            with self.subTest(names=names), self.assertRaises(MeasurementError):
                measure.read_wrdata(self.write(GOOD_FILE), names)

    def test_wrong_layout_fails(self):
        paired = GOOD_FILE.replace("v(a)            v(b)", "v(a)            time            v(b)")
        headless = "".join(GOOD_FILE.splitlines(keepends=True)[1:])
        for text in (paired, headless):
            with self.subTest(text=text[:40]), self.assertRaises(MeasurementError):
                measure.read_wrdata(self.write(text), ["v(a)", "v(b)"])

    def test_garbled_number_fails(self):
        for bad in ("1.01410593e-0x", "nan", "inf", "--"):
            text = GOOD_FILE.replace("1.01410593e-03", bad)
            with self.subTest(field=bad), self.assertRaises(MeasurementError):
                measure.read_wrdata(self.write(text), ["v(a)", "v(b)"])

    def test_ragged_row_fails(self):
        short = GOOD_FILE.replace("  2.53526516e-04", "")
        long = GOOD_FILE.replace("2.53526516e-04", "2.53526516e-04  1.0")
        gap = GOOD_FILE.replace("2.53526516e-04 \n", "2.53526516e-04 \n\n")
        for text in (short, long, gap):
            with self.subTest(text=text), self.assertRaises(MeasurementError):
                measure.read_wrdata(self.write(text), ["v(a)", "v(b)"])

    def test_missing_file_fails(self):
        with self.assertRaises(MeasurementError):
            measure.read_wrdata(Path(self.folder.name) / "absent.txt", ["v(a)", "v(b)"])

    def test_empty_file_fails(self):
        header_only = GOOD_FILE.splitlines(keepends=True)[0]
        for text in ("", "\n  \n", header_only):
            with self.subTest(text=text), self.assertRaises(MeasurementError):
                measure.read_wrdata(self.write(text), ["v(a)", "v(b)"])

    def test_bad_names_fail(self):
        for names in ([], "v(a)", ["time", "v(a)"], ["v(a)", "V(A)"], ["v (a)"]):
            with self.subTest(names=names), self.assertRaises(MeasurementError):
                measure.read_wrdata(self.write(GOOD_FILE), names)


# ---- input checks ------------------------------------------------------------

def _stop(start, cycles):
    return start + cycles * PERIOD


# name, call(t, y, start, cycles), too few cycles (None where no period count applies)
CALLS = [
    ("resample",
     lambda t, y, s, c: measure.resample(t, y, s, _stop(s, c), 64, F0), 0.6),
    ("harmonic_amplitude",
     lambda t, y, s, c: measure.harmonic_amplitude(t, y, F0, 2, s, c), 0),
    ("fundamental_power",
     lambda t, y, s, c: measure.fundamental_power(t, y, R_LOAD, F0, s, c), 0),
    ("second_harmonic_suppression_db",
     lambda t, y, s, c: measure.second_harmonic_suppression_db(t, y, F0, s, c), 0),
    ("supply_power",
     lambda t, y, s, c: measure.supply_power(t, np.full(len(y), 1.8), y, s, c, F0), 0),
    ("cycle_amplitudes",
     lambda t, y, s, c: measure.cycle_amplitudes(t, y, F0, s, _stop(s, c)), 0.6),
    ("settle_time",
     lambda t, y, s, c: measure.settle_time(t, y, F0, s, _stop(s, c), settled_cycles=3), 4.5),
    ("turn_on_voltage",
     lambda t, y, s, c: measure.turn_on_voltage(t, y, y, 0.0, s, _stop(s, c)), None),
    ("peak",
     lambda t, y, s, c: measure.peak(t, y, s, _stop(s, c)), None),
    ("average",
     lambda t, y, s, c: measure.average(t, y, s, _stop(s, c)), None),
    ("crossings",
     lambda t, y, s, c: measure.crossings(t, y, 0.0, "rise"), None),
]


class InputCheckTest(unittest.TestCase):
    """Every measurement rejects a broken record before it measures."""

    START  = 0.3 * PERIOD
    CYCLES = 8

    def setUp(self):
        self.t = jittered_time(20)
        self.y = np.sin(OMEGA * self.t) + 0.05 * np.sin(2 * OMEGA * self.t)

    def check_fails(self, t, y, start=START, cycles=CYCLES):
        for name, call, _ in CALLS:
            with self.subTest(function=name), self.assertRaises(MeasurementError):
                call(t, y, start, cycles)

    def test_good_record_passes(self):
        for name, call, _ in CALLS:
            with self.subTest(function=name):
                call(self.t, self.y, self.START, self.CYCLES)

    def test_mismatched_lengths(self):
        self.check_fails(self.t, self.y[:-1])
        self.check_fails(self.t[:-1], self.y)

    def test_time_not_increasing(self):
        repeated = self.t.copy()
        repeated[50] = repeated[49]
        swapped = self.t.copy()
        swapped[[80, 81]] = swapped[[81, 80]]
        self.check_fails(repeated, self.y)
        self.check_fails(swapped, self.y)

    def test_non_finite_values(self):
        for bad in (float("nan"), float("inf")):
            y = self.y.copy()
            y[10] = bad
            self.check_fails(self.t, y)
            t = self.t.copy()
            t[10] = bad
            self.check_fails(t, self.y)

    def test_single_point(self):
        self.check_fails(self.t[:1], self.y[:1])

    def test_not_a_vector(self):
        self.check_fails(self.t, np.vstack((self.y, self.y)))
        self.check_fails(self.t, ["a"] * self.t.size)

    def test_window_outside_record(self):
        for name, call, _ in CALLS:
            if name == "crossings":
                continue
            with self.subTest(function=name, side="before"), self.assertRaises(MeasurementError):
                call(self.t, self.y, -PERIOD, self.CYCLES)
            with self.subTest(function=name, side="after"), self.assertRaises(MeasurementError):
                call(self.t, self.y, self.START, 30)

    def test_too_few_cycles(self):
        for name, call, few in CALLS:
            if few is None:
                continue
            with self.subTest(function=name), self.assertRaises(MeasurementError):
                call(self.t, self.y, self.START, few)


if __name__ == "__main__":
    unittest.main()
