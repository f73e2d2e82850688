# ------------------------------------------------------------------------------
# test_trim.py : trim procedure logic without ngspice
# ------------------------------------------------------------------------------

import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

import importlib.util

import numpy as np

# trim/ is also a folder on the path, so the script is loaded by its file name
FOLDER = pathlib.Path(__file__).resolve().parent.parent / "trim"
sys.path.insert(0, str(FOLDER))
_spec = importlib.util.spec_from_file_location("trim_procedure", FOLDER / "trim.py")
trim = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(trim)


# ==============================================================================
# Synthetic record
# ==============================================================================
# A settled carrier of 1 V with a 0.1 V second harmonic into 50 ohm gives
# 10 mW (+10 dBm) and 20 dB. Supplies of 1, 2 and 10 mA at 1.8 V give 1.8,
# 3.6 and 18 mW, so overall efficiency is 10 / 23.4 and drain efficiency
# 10 / 18. The drain reads 0.3 V at every rising gate edge and 2 V elsewhere.
# The snubber gate pulses to 1.8 V before the window and to 0.4 V inside it.

def record(supply=1.8, drain_at_turn_on=0.3):
    rng = np.random.default_rng(1)
    steps = rng.uniform(1e-12, 3e-12, size=60000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= trim.STOP_TIME]
    phase = 2 * np.pi * trim.CARRIER * time

    enable = np.clip((time - trim.ENABLE_AT) / 200e-12, 0.0, 1.0) * supply
    envelope = np.where(time > trim.ENABLE_AT, 1.0, 0.0)
    output = envelope * (np.sin(phase) + 0.1 * np.sin(2 * phase))

    # gate: square wave with 50 ps edges, rising at whole periods
    fraction = (time * trim.CARRIER) % 1.0
    ramp = 50e-12 * trim.CARRIER
    gate = np.clip(np.minimum(fraction / ramp, (0.5 - fraction) / ramp + 1.0), 0.0, 1.0) * supply
    near_edge = (fraction < ramp) | (fraction > 1.0 - ramp)
    drain = np.where(near_edge, drain_at_turn_on, 2.0)

    damp = np.where((time > 2e-9) & (time < 3e-9), 1.8, 0.0)
    damp = np.where((time > trim.WINDOW_START + 3e-9) & (time < trim.WINDOW_START + 3.1e-9), 0.4, damp)

    ones = np.ones_like(time)
    return {
        "time": time, "supply": supply, "v(out)": output, "v(en)": enable,
        "v(drain)": drain, "v(xpa.gate)": gate, "v(xpa.damp)": damp,
        "i(vbuf)": -1e-3 * ones, "i(vdrv)": -2e-3 * ones, "i(vpa)": -10e-3 * ones,
    }


class FiguresTest(unittest.TestCase):

    def test_known_record(self):
        result = trim.figures(record())
        self.assertAlmostEqual(result["pout_dbm"], 10.0, delta=0.01)
        self.assertAlmostEqual(result["overall_eff_pct"], 100 * 10 / 23.4, delta=0.05)
        self.assertAlmostEqual(result["drain_eff_pct"], 100 * 10 / 18, delta=0.05)
        self.assertAlmostEqual(result["total_mw"], 23.4, delta=0.01)
        self.assertAlmostEqual(result["driver_mw"], 3.6, delta=0.01)
        self.assertAlmostEqual(result["buffer_mw"], 1.8, delta=0.01)
        self.assertAlmostEqual(result["h2_suppression_db"], 20.0, delta=0.05)
        self.assertAlmostEqual(result["drain_peak_v"], 2.0, delta=1e-9)
        self.assertAlmostEqual(result["drain_min_v"], 0.3, delta=1e-9)

    def test_snubber_gate_in_the_settled_window_only(self):
        self.assertAlmostEqual(trim.figures(record())["damp_settled_max_v"], 0.4, delta=1e-9)

    def test_drain_extremes_keep_their_sign(self):
        result = trim.figures(record(drain_at_turn_on=-0.6))
        self.assertAlmostEqual(result["drain_min_v"], -0.6, delta=1e-9)
        self.assertAlmostEqual(result["drain_peak_v"], 2.0, delta=1e-9)

    def test_turn_on_is_a_magnitude_over_vdd(self):
        self.assertAlmostEqual(trim.figures(record(drain_at_turn_on=0.3))["zvs_ratio"], 0.3 / 1.8, delta=1e-3)
        self.assertAlmostEqual(trim.figures(record(drain_at_turn_on=-0.6))["zvs_ratio"], 0.6 / 1.8, delta=1e-3)

    def test_settle_of_a_step(self):
        settle = trim.figures(record())["settle_ns"]
        self.assertGreater(settle, 0.0)
        self.assertLess(settle, 2 * trim.PERIOD * 1e9)

    def test_dead_supply_fails(self):
        data = record()
        data["i(vbuf)"] = 0.0 * data["i(vbuf)"]
        with self.assertRaises(trim.TrimError):
            trim.figures(data)

    def test_missing_enable_edge_fails(self):
        data = record()
        data["v(en)"] = 0.0 * data["v(en)"]
        with self.assertRaises(trim.TrimError):
            trim.figures(data)

    def test_short_record_fails(self):
        data = record()
        keep = data["time"] < 0.5 * trim.STOP_TIME
        for name, values in list(data.items()):
            if isinstance(values, np.ndarray):
                data[name] = values[keep]
        with self.assertRaises(Exception):
            trim.figures(data)


# ==============================================================================
# Code choice
# ==============================================================================

def table(efficiencies):
    return {code: {"overall_eff_pct": value} for code, value in enumerate(efficiencies)}


class BestCodeTest(unittest.TestCase):

    def test_interior_maximum(self):
        self.assertEqual(trim.best_code(table([50, 51, 52, 53, 52.5, 52, 51, 50])), 3)

    def test_both_orders(self):
        rising = [50, 51, 52, 53, 54, 55, 56, 57]
        self.assertEqual(trim.best_code(table(rising)), 7)
        self.assertEqual(trim.best_code(table(rising[::-1])), 0)

    def test_unequal_neighbours_in_both_orders(self):
        self.assertEqual(trim.best_code(table([0, 0, 0, 58.1, 58.2, 0, 0, 0])), 4)
        self.assertEqual(trim.best_code(table([0, 0, 0, 58.2, 58.1, 0, 0, 0])), 3)

    def test_tie_goes_to_mid_scale(self):
        self.assertEqual(trim.best_code(table([58, 0, 0, 0, 0, 0, 0, 58])), 0)
        self.assertEqual(trim.best_code(table([0, 0, 58, 0, 0, 58, 0, 0])), 2)

    def test_missing_code_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.best_code({code: {"overall_eff_pct": 1.0} for code in range(7)})


class PlateauTest(unittest.TestCase):

    def test_codes_within_the_band(self):
        # 0.04 below the top is in, 0.06 below is out
        efficiencies = [57.00, 57.14, 57.20, 57.16, 57.10, 56.90, 56.50, 56.00]
        self.assertEqual(trim.plateau(table(efficiencies)), [2, 3])

    def test_both_orders(self):
        efficiencies = [57.20, 57.18, 57.16, 57.10, 57.00, 56.90, 56.80, 56.70]
        self.assertEqual(trim.plateau(table(efficiencies)), [0, 1, 2])
        self.assertEqual(trim.plateau(table(efficiencies[::-1])), [5, 6, 7])

    def test_a_sharp_top_is_one_code(self):
        self.assertEqual(trim.plateau(table([50, 51, 52, 53, 52, 51, 50, 49])), [3])

    def test_missing_code_fails(self):
        with self.assertRaises(trim.TrimError):
            trim.plateau({code: {"overall_eff_pct": 1.0} for code in range(1, 8)})


# ==============================================================================
# Carrier faults
# ==============================================================================

NAMES = ("stuck_high_peak_v", "pause_one_peak_v")
LOADS = (0, 1, 2)


def fault_peaks(high, pause):
    peaks = {("stuck_high_peak_v", load): value for load, value in zip(LOADS, high)}
    peaks.update({("pause_one_peak_v", load): value for load, value in zip(LOADS, pause)})
    return peaks


class WorstPeaksTest(unittest.TestCase):

    def test_known_worst_of_each_case(self):
        worst = trim.worst_peaks(fault_peaks((7.4, 8.8, 6.7), (7.5, 11.9, 6.8)), NAMES, LOADS)
        self.assertEqual(worst, {"stuck_high_peak_v": 8.8, "pause_one_peak_v": 11.9})

    def test_unequal_peaks_in_both_orders(self):
        rising = (6.0, 7.0, 9.6)
        for high, pause in ((rising, rising[::-1]), (rising[::-1], rising)):
            worst = trim.worst_peaks(fault_peaks(high, pause), NAMES, LOADS)
            self.assertEqual(worst, {"stuck_high_peak_v": 9.6, "pause_one_peak_v": 9.6})
        worst = trim.worst_peaks(fault_peaks((9.49, 9.51, 1.0), (9.51, 9.49, 1.0)), NAMES, LOADS)
        self.assertEqual(worst, {"stuck_high_peak_v": 9.51, "pause_one_peak_v": 9.51})

    def test_figures_keep_the_case_order(self):
        worst = trim.worst_peaks(fault_peaks((1.0, 2.0, 3.0), (4.0, 5.0, 6.0)), NAMES[::-1], LOADS)
        self.assertEqual(list(worst), list(NAMES[::-1]))

    def test_missing_load_fails(self):
        peaks = fault_peaks((7.4, 8.8, 6.7), (7.5, 11.9, 6.8))
        del peaks["pause_one_peak_v", 2]
        with self.assertRaises(trim.TrimError):
            trim.worst_peaks(peaks, NAMES, LOADS)

    def test_unknown_case_fails(self):
        peaks = fault_peaks((7.4, 8.8, 6.7), (7.5, 11.9, 6.8))
        peaks["stuck_low_peak_v", 0] = 7.5
        with self.assertRaises(trim.TrimError):
            trim.worst_peaks(peaks, NAMES, LOADS)

    def test_garbled_peak_fails(self):
        for bad in (float("nan"), float("inf"), "8.1 V", None, True):
            peaks = fault_peaks((7.4, 8.8, 6.7), (7.5, 11.9, 6.8))
            peaks["stuck_high_peak_v", 1] = bad
            with self.assertRaises(trim.TrimError):
                trim.worst_peaks(peaks, NAMES, LOADS)


class FaultCasesTest(unittest.TestCase):

    def test_four_cases_with_their_figures(self):
        names = [case[0] for case in trim.fault_cases()]
        self.assertEqual(names, ["stuck_high_peak_v", "stuck_low_peak_v", "pause_one_peak_v", "pause_two_peak_v"])

    def test_stopped_carrier_is_followed_by_en_falling(self):
        for name, _, stop, edges, carrier in trim.fault_cases()[:2]:
            self.assertEqual(carrier["pause"], 0)
            self.assertGreater(edges["off1"], trim.STUCK_CYCLES * trim.PERIOD + 10e-9)
            self.assertLess(edges["off1"], stop - 10e-9)

    def test_pause_resumes_inside_the_run_with_en_high(self):
        for name, _, stop, edges, carrier in trim.fault_cases()[2:]:
            self.assertEqual(carrier["stuck"], 0)
            resume = (trim.STUCK_CYCLES + carrier["pause"]) * trim.PERIOD
            self.assertLess(resume + 5 * trim.PERIOD, stop)
            self.assertGreater(edges["off1"], stop)

    def test_pause_lengths(self):
        pauses = [carrier["pause"] for _, _, _, _, carrier in trim.fault_cases()[2:]]
        self.assertEqual(pauses, [1, 2])

    def test_faults_follow_nine_periods_of_burst(self):
        self.assertGreaterEqual(trim.STUCK_CYCLES * trim.PERIOD - trim.ENABLE_AT, 9 * trim.PERIOD)

    def test_runs_are_as_short_as_their_cases(self):
        stops = [stop for _, _, stop, _, _ in trim.fault_cases()]
        self.assertAlmostEqual(stops[0], trim.STUCK_ENABLE_OFF + trim.RING_DOWN)
        for stop, pause in zip(stops[2:], trim.PAUSES):
            recovery = stop - (trim.STUCK_CYCLES + pause) * trim.PERIOD
            self.assertGreaterEqual(recovery, trim.PAUSE_RECOVERY)
            self.assertLess(recovery, trim.PAUSE_RECOVERY + 1e-9)

    def test_stop_times_print_exactly(self):
        for _, _, stop, _, _ in trim.fault_cases():
            self.assertEqual(float(f"{stop:g}"), stop)

    def test_every_load_is_run(self):
        self.assertEqual(sorted(trim.FAULT_LOADS), [0] + sorted(trim.LOAD_PHASES))


# ==============================================================================
# Stimulus and set-up
# ==============================================================================

class SetUpTest(unittest.TestCase):

    def test_single_burst_stays_on(self):
        edges = trim.bursts(1)
        self.assertAlmostEqual(edges["on1"], trim.ENABLE_AT)
        self.assertGreater(edges["off1"], trim.VSWR_STOP)

    def test_four_bursts_end_a_quarter_period_apart(self):
        edges = trim.bursts(4)
        times = [edges[f"{edge}{burst}"] for burst in range(1, 5) for edge in ("on", "off")]
        self.assertEqual(times, sorted(times))
        lengths = [edges[f"off{burst}"] - edges[f"on{burst}"] for burst in range(1, 5)]
        for first, second in zip(lengths, lengths[1:]):
            self.assertAlmostEqual(second - first, trim.PERIOD / 4, delta=1e-15)
        self.assertLess(edges["off4"], trim.VSWR_STOP)

    def test_ring_down_follows_each_disable_edge(self):
        edges = trim.bursts(4)
        windows = trim.ring_down_windows(edges, 4)
        self.assertEqual(len(windows), 4)
        for burst, (start, stop) in enumerate(windows, start=1):
            self.assertAlmostEqual(start, edges[f"off{burst}"])
            self.assertAlmostEqual(stop - start, trim.RING_DOWN)
            self.assertLess(stop, edges[f"on{burst + 1}"] if burst < 4 else trim.VSWR_STOP)

    def test_sleep_edges_fall_inside_the_burst_half_a_period_apart(self):
        rises = [(trim.SLEEP_CYCLE + fraction) * trim.PERIOD for fraction in trim.SLEEP_PHASES]
        for rise in rises:
            self.assertGreater(rise, trim.ENABLE_AT + 30e-9)
            self.assertLess(rise, trim.SLEEP_STOP - 20e-9)
        self.assertAlmostEqual(rises[1] - rises[0], trim.PERIOD / 2, delta=1e-15)

    def test_code_bits(self):
        self.assertEqual(trim.code_bits(0), {"b0": 0, "b1": 0, "b2": 0})
        self.assertEqual(trim.code_bits(1), {"b0": 1, "b1": 0, "b2": 0})
        self.assertEqual(trim.code_bits(4), {"b0": 0, "b1": 0, "b2": 1})
        self.assertEqual(trim.code_bits(6), {"b0": 0, "b1": 1, "b2": 1})

    def test_header_and_netlist_come_together(self):
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "/nonexistent"}, clear=False):
            os.environ.pop("SIGNOFF_NETLIST", None)
            with self.assertRaises(trim.TrimError):
                trim.deck_text("tt")

    def test_netlist_without_a_cell_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            header = pathlib.Path(folder) / "header.spice"
            cells = pathlib.Path(folder) / "cells.spice"
            header.write_text(".param vdd=1.8\n")
            cells.write_text(".subckt pa_buffer in sleep out vdd vss\n.ends\n")
            with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells)}):
                with self.assertRaises(trim.TrimError):
                    trim.deck_text("tt")

    def test_extracted_macro_replaces_the_cells(self):
        with tempfile.TemporaryDirectory() as folder:
            macro = pathlib.Path(folder) / "ocotillo_pa.spice"
            macro.write_text(".subckt ocotillo_pa rf_in en sleep trim0 trim1 trim2 drain vdd_buf vdd_drv vss\n.ends\n")
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
                os.environ.pop(name, None)
            deck = trim.deck_text("tt", macro)
            self.assertIn(".subckt ocotillo_pa ", deck)
            self.assertNotIn("cells/ocotillo_pa.spice", deck)
            self.assertNotIn(".subckt pa_driver ", deck)

    def test_macro_without_its_subcircuit_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            macro = pathlib.Path(folder) / "ocotillo_pa.spice"
            macro.write_text(".subckt pa_trim drain trim0 trim1 trim2 vdd vss\n.ends\n")
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
                os.environ.pop(name, None)
            with self.assertRaises(trim.TrimError):
                trim.deck_text("tt", macro)
            with self.assertRaises(trim.TrimError):
                trim.deck_text("tt", pathlib.Path(folder) / "missing.spice")

    def test_wrong_kit_fails(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/nokit"}):
            for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
                os.environ.pop(name, None)
            with self.assertRaises(trim.TrimError):
                trim.deck_text("tt")

    def test_garbled_corner_supply_fails(self):
        arguments = mock.Mock(vdd=1.8, temp=25.0)
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "1.8V", "SIGNOFF_TEMP": "25"}):
            with self.assertRaises(trim.TrimError):
                trim.corner_conditions(arguments)
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "1.62", "SIGNOFF_TEMP": "-20"}):
            self.assertEqual(trim.corner_conditions(arguments), (1.62, -20.0))


if __name__ == "__main__":
    unittest.main()
