# ------------------------------------------------------------------------------
# test_plots.py : record readers of the datasheet curves
# ------------------------------------------------------------------------------

import importlib.util
import pathlib
import sys
import tempfile
import unittest

# plots.py puts trim/ first on the path, which would hide the trim package
# from the other tests, so the path is given back once it is loaded
FOLDER = pathlib.Path(__file__).resolve().parent.parent
_path = list(sys.path)
_spec = importlib.util.spec_from_file_location("datasheet_plots", FOLDER / "doc" / "plots.py")
plots = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(plots)
sys.path[:] = _path

HEADER = "*  code   overall %   drain %   pout dBm   total mW   turn-on V   turn-on/VDD   peak V   min V\n"


def row(code, efficiency, power):
    return (f"*  {code:4d}   {efficiency:9.3f}   {65.0:7.3f}   {power:8.3f}   {11.0:8.3f}   {0.1:9.3f}"
            f"   {0.05:11.3f}   {6.5:6.3f}   {-0.25:5.2f}\n")


def search_log(codes=range(8), chosen=2):
    text = "* code search at 1.8 V and 25 C\n" + HEADER
    text += "".join(row(code, 58.0 + 0.01 * code, 8.5 - 0.1 * code) for code in codes)
    if chosen is not None:
        text += f"code = {chosen}\n"
    return text


class CodeTableTest(unittest.TestCase):

    def test_known_log(self):
        rows, chosen = plots.code_table(search_log())
        self.assertEqual(chosen, 2)
        self.assertAlmostEqual(rows[3]["overall_eff_pct"], 58.03)
        self.assertAlmostEqual(rows[3]["pout_dbm"], 8.2)
        self.assertAlmostEqual(rows[7]["drain_min_v"], -0.25)

    def test_missing_code_fails(self):
        with self.assertRaises(plots.RecordError):
            plots.code_table(search_log(codes=range(7)))

    def test_repeated_code_fails(self):
        with self.assertRaises(plots.RecordError):
            plots.code_table(search_log(codes=[0, 1, 2, 3, 4, 5, 6, 7, 3]))

    def test_missing_choice_fails(self):
        with self.assertRaises(plots.RecordError):
            plots.code_table(search_log(chosen=None))


class PhasePeaksTest(unittest.TestCase):

    LOG = "".join(f"* load phase {phase:3d} degrees: drain peak {peak:.3f} V, snubber gate -0.08 to 2.0 V\n"
                  for phase, peak in ((0, 9.0), (90, 6.4), (180, 8.5), (270, 9.2)))

    def test_known_log(self):
        self.assertEqual(plots.phase_peaks(self.LOG), {0: 9.0, 90: 6.4, 180: 8.5, 270: 9.2})

    def test_missing_phase_fails(self):
        with self.assertRaises(plots.RecordError):
            plots.phase_peaks("\n".join(self.LOG.splitlines()[:3]))


class CsvTest(unittest.TestCase):

    def test_notes_skipped_and_numbers_read(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "record.csv"
            path.write_text("# written by a generator\ncorner,freq_mhz,pout_dbm\ntt,402,8.25\ntt,405,8.1\n")
            rows = plots.read_csv(path, ("freq_mhz", "pout_dbm"))
        self.assertEqual([row["freq_mhz"] for row in rows], [402.0, 405.0])
        self.assertEqual(rows[1]["corner"], "tt")

    def test_garbled_or_missing_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "record.csv"
            path.write_text("corner,freq_mhz,pout_dbm\ntt,402,high\n")
            with self.assertRaises(plots.RecordError):
                plots.read_csv(path, ("freq_mhz", "pout_dbm"))
            path.write_text("corner,freq_mhz\ntt,402\n")
            with self.assertRaises(plots.RecordError):
                plots.read_csv(path, ("freq_mhz", "pout_dbm"))
            with self.assertRaises(plots.RecordError):
                plots.read_csv(pathlib.Path(folder) / "missing.csv", ("freq_mhz",))


if __name__ == "__main__":
    unittest.main()
