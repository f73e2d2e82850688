# ------------------------------------------------------------------------------
# test_burst.py : burst bench figures on synthetic records
# ------------------------------------------------------------------------------

import os
import pathlib
import sys
import unittest
from unittest import mock

import importlib.util

import numpy as np

# burst_post puts trim/ first on the path and imports trim.py as the module
# trim, which would hide the trim package from the other tests, so the path
# and that name are given back once it is loaded
FOLDER = pathlib.Path(__file__).resolve().parent.parent
_path = list(sys.path)
_package = sys.modules.pop("trim", None)
_spec = importlib.util.spec_from_file_location("burst_post", FOLDER / "benches" / "burst_post.py")
burst = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(burst)
sys.path[:] = _path
sys.modules.pop("trim", None)
if _package is not None:
    sys.modules["trim"] = _package

measure = burst.measure

PERIOD = burst.PERIOD


# ==============================================================================
# Synthetic record
# ==============================================================================
# Two en pulses (100 to 300 ns and 500 to 600 ns) carry a 2 V carrier into
# 50 ohm, which is 40 mW (+16.02 dBm). Sleep falls at 60 ns and rises at
# 383 ns, ready rises at 183 ns, and the drain peaks once at 7 V at 550 ns.

def pulse(time, start, stop, supply):
    return np.where((time >= start) & (time < stop), supply, 0.0)


def record(supply=1.8, pulses=((100e-9, 300e-9), (500e-9, 600e-9)), sleep_rise=383e-9):
    time = np.arange(0.0, 700e-9, 2e-12)
    en = sum(pulse(time, start, stop, supply) for start, stop in pulses)
    on = en > 0
    output = np.where(on, 2.0 * np.sin(2 * np.pi * burst.CARRIER * time), 0.0)
    sleep = supply - pulse(time, 60e-9, sleep_rise, supply) - pulse(time, 450e-9, 650e-9, supply)
    ready = pulse(time, 183e-9, 300e-9, supply)
    drain = np.where(on, 3.0, 1.8)
    drain[np.argmin(abs(time - 550e-9))] = 7.0
    return {"time": time, "v(out)": output, "v(drain)": drain, "v(en)": en, "v(sleep)": sleep,
            "v(ready)": ready, "v(trim1)": 0 * time + supply, "v(xpa.gate)": en}


class BurstFiguresTest(unittest.TestCase):

    def test_known_record(self):
        result = burst.figures(record(), 1.8)
        self.assertAlmostEqual(result["pout_dbm"], 10 * np.log10(40.0), places=2)
        self.assertAlmostEqual(result["drain_peak_v"], 7.0, places=6)
        self.assertAlmostEqual(result["wake_to_en_ns"], 40.0, places=1)
        self.assertAlmostEqual(result["en_to_ready_ns"], 83.0, places=1)
        self.assertAlmostEqual(result["en_to_sleep_ns"], 83.0, places=1)
        self.assertAlmostEqual(result["burst_ns"], 200.0, places=1)

    def test_half_amplitude_is_6_db_down(self):
        half = record()
        half["v(out)"] = half["v(out)"] / 2
        self.assertAlmostEqual(burst.figures(record(), 1.8)["pout_dbm"] - burst.figures(half, 1.8)["pout_dbm"],
                               20 * np.log10(2), places=3)

    def test_one_burst_fails(self):
        with self.assertRaises(measure.MeasurementError):
            burst.figures(record(pulses=((100e-9, 300e-9),)), 1.8)

    def test_short_first_burst_fails(self):
        with self.assertRaises(measure.MeasurementError):
            burst.figures(record(pulses=((100e-9, 130e-9), (500e-9, 600e-9))), 1.8)

    def test_sleep_not_rising_after_the_burst_fails(self):
        with self.assertRaises(measure.MeasurementError):
            burst.figures(record(sleep_rise=700e-9), 1.8)

    def test_missing_or_garbled_supply_fails(self):
        for value in (None, "1.8V", "18"):
            environment = {} if value is None else {"SIGNOFF_VDD": value}
            with mock.patch.dict(os.environ, environment, clear=True):
                with self.assertRaises(measure.MeasurementError):
                    burst.corner_supply()
        with mock.patch.dict(os.environ, {"SIGNOFF_VDD": "1.62"}):
            self.assertEqual(burst.corner_supply(), 1.62)


if __name__ == "__main__":
    unittest.main()
