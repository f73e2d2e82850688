# ------------------------------------------------------------------------------
# test_simulator.py : unit tests for the ngspice driver
# ------------------------------------------------------------------------------

import math
import os
import subprocess
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

from trim.simulator import SimulationError, Simulator, error_lines


# ---- decks -------------------------------------------------------------------

REPOSITORY  = Path(__file__).resolve().parent.parent
CAPACITANCE = 1e-9
TAU         = 1e-6          # 1k into 1n
TRAN        = "tran 1n 3u 0 5n"
TOLERANCE   = 0.005

RC_DECK = [
    "rc low-pass step response",
    ".param rval=1k",
    "Vstep in 0 pwl(0 0 1p 1) ac 1",
    "R1 in out {rval}",
    "C1 out 0 1n",
    ".end",
]

# The B source asks for v(out) = 1 - 2*u(v(out) - 0.5), which has no solution.
NO_SOLUTION_DECK = [
    "source without a fixed point",
    "Vin in 0 pwl(0 0 1n 1)",
    "R1 in a 1k",
    "B1 out 0 v = 1 - 2*u(v(out) - 0.5) + 0*v(a)",
    "R2 out 0 1k",
    ".end",
]

BAD_LINES = {
    "short resistor":  "R2 out",
    "unknown model":   "M1 out in 0 0 nomodel w=1u l=1u",
    "unknown subckt":  "X1 out 0 nosub",
    "garbled value":   "R3 out 0 abc",
}


def with_line(deck, line):
    return deck[:-1] + [line, deck[-1]]


def voltage_at(sim, name, time):
    return float(np.interp(time, sim.vector("time"), sim.vector(name)))


# ---- error markers -----------------------------------------------------------

class ErrorLinesTest(unittest.TestCase):

    def test_known_failures_are_flagged(self):
        failures = [
            "stderr Error: TSTEP is invalid, must be greater than zero.",
            "stderr ERROR: something",
            "stderr Fatal error: this: transmission line z0 must be given",
            "stderr Error on line 4 or its substitute:",
            "stderr could not find a valid modelname",
            "stderr Warning: singular matrix:  check node out",
            "stderr doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"out\"",
            "stderr Error: unknown subckt: x1 out 0 nosub",
            "stderr no such vector zzz",
            "stderr Warning from checkvalid: vector zzz is not available or has zero length.",
            "stderr bogus: no such command available in ngspice",
            "stderr Warning: 'r2 out' is not a valid resistor instance line, ignored!",
            "stderr tran simulation(s) aborted",
        ]
        for line in failures:
            with self.subTest(line=line):
                self.assertEqual(error_lines([line]), [line])

    def test_routine_lines_pass(self):
        routine = [
            "stdout Circuit: rc low-pass step response",
            "stdout Note: No compatibility mode selected!",
            "stdout No. of Data Rows : 526",
            "stderr Warning: there is no circuit loaded.",
            "stderr Warning: Multiple 'option seed=val|random' found!",
            "stdout Reset re-loads circuit rc low-pass step response",
        ]
        self.assertEqual(error_lines(routine), [])


# ---- library lookup ----------------------------------------------------------

class LibraryTest(unittest.TestCase):

    def test_missing_library_argument_raises(self):
        with self.assertRaises(SimulationError):
            Simulator(library="/nonexistent/libngspice.so")

    def test_missing_library_variable_raises(self):
        with mock.patch.dict(os.environ, {"NGSPICE_LIBRARY": "/nonexistent/libngspice.so"}):
            with self.assertRaises(SimulationError):
                Simulator()


# ---- shared session ----------------------------------------------------------

class SimulatorTest(unittest.TestCase):
    # ngspice can be initialised once per process, so these tests share one
    # Simulator, and the cases that end ngspice run in ChildProcessTest.

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.log_path = Path(cls.folder.name) / "ngspice.log"
        cls.sim = Simulator(log_path=cls.log_path)

    @classmethod
    def tearDownClass(cls):
        cls.sim.close()
        cls.folder.cleanup()

    def expect_step(self, resistance):
        expected = 1.0 - math.exp(-TAU / (resistance * CAPACITANCE))
        measured = voltage_at(self.sim, "v(out)", TAU)
        self.assertLessEqual(abs(measured - expected), TOLERANCE * expected,
                             f"R = {resistance}: {measured} vs {expected}")

    # step response

    def test_step_response_from_lines(self):
        self.sim.load_lines(RC_DECK)
        self.assertEqual(self.sim.run(TRAN), "tran1")
        self.expect_step(1e3)

    def test_step_response_from_file(self):
        deck = Path(self.folder.name) / "rc.cir"
        deck.write_text("\n".join(RC_DECK) + "\n")
        self.sim.load(deck)
        self.sim.run(TRAN)
        self.expect_step(1e3)

    def test_kept_plots_get_new_names(self):
        self.sim.load_lines(RC_DECK)
        first = self.sim.run(TRAN)
        second = self.sim.run(TRAN, keep_plots=True)
        self.assertNotEqual(first, second)
        self.expect_step(1e3)

    # parameters

    def test_parameter_takes_effect_in_both_orders(self):
        for order in ((1e3, 2e3), (2e3, 1e3)):
            with self.subTest(order=order):
                self.sim.load_lines(RC_DECK)
                for resistance in order:
                    self.sim.set_parameter("rval", resistance)
                    self.sim.reset()
                    self.sim.run(TRAN)
                    self.expect_step(resistance)

    def test_run_without_reset_raises(self):
        self.sim.load_lines(RC_DECK)
        self.sim.set_parameter("rval", 2e3)
        with self.assertRaises(SimulationError):
            self.sim.run(TRAN)
        self.sim.reset()
        self.sim.run(TRAN)
        self.expect_step(2e3)

    def test_bad_parameter_raises(self):
        self.sim.load_lines(RC_DECK)
        for name, value in (("nopar", 1.0), ("rval", math.nan), ("rval", "1k"), ("r val", 1.0)):
            with self.subTest(name=name, value=value):
                with self.assertRaises(SimulationError):
                    self.sim.set_parameter(name, value)

    # bad decks

    def test_bad_deck_line_raises(self):
        for label, line in BAD_LINES.items():
            with self.subTest(label):
                with self.assertRaises(SimulationError):
                    self.sim.load_lines(with_line(RC_DECK, line))
                with self.assertRaises(SimulationError):
                    self.sim.run(TRAN)

    def test_bad_deck_file_raises(self):
        deck = Path(self.folder.name) / "garbled.cir"
        deck.write_text("\n".join(with_line(RC_DECK, BAD_LINES["short resistor"])) + "\n")
        with self.assertRaises(SimulationError):
            self.sim.load(deck)
        with self.assertRaises(SimulationError):
            self.sim.run(TRAN)

    def test_unusable_deck_input_raises(self):
        with self.assertRaises(SimulationError):
            self.sim.load(Path(self.folder.name) / "missing.cir")
        blank = Path(self.folder.name) / "with blank.cir"
        blank.write_text("\n".join(RC_DECK) + "\n")
        with self.assertRaises(SimulationError):
            self.sim.load(blank)
        with self.assertRaises(SimulationError):
            self.sim.load_lines(RC_DECK[:-1])

    # vectors

    def test_missing_vector_raises(self):
        self.sim.load_lines(RC_DECK)
        self.sim.run(TRAN)
        with self.assertRaises(SimulationError):
            self.sim.vector("nosuchnode")
        with self.assertRaises(SimulationError):
            self.sim.vectors(["out", "nosuchnode"])
        self.assertEqual(set(self.sim.vectors(["time", "out"])), {"time", "out"})

    def test_complex_and_infinite_vectors_raise(self):
        self.sim.load_lines(RC_DECK)
        self.sim.run("ac lin 3 1k 1meg")
        with self.assertRaises(SimulationError):
            self.sim.vector("out")
        self.sim.command("let huge = 1e308*10")
        with self.assertRaises(SimulationError):
            self.sim.vector("huge")

    # failed analyses and commands

    def test_transient_without_solution_raises(self):
        self.sim.load_lines(NO_SOLUTION_DECK)
        with self.assertRaisesRegex(SimulationError, "(?i)timestep too small"):
            self.sim.run("tran 1p 10n")

    def test_bad_commands_raise(self):
        self.sim.load_lines(RC_DECK)
        for text in ("tran 0 1u", "tran abc", "bogus"):
            with self.subTest(text):
                with self.assertRaises(SimulationError):
                    self.sim.run(text)
        for text in ("print v(nosuchnode)", "echo one\necho two", "bg_run", "echo " + "x" * 1100):
            with self.subTest(text[:20]):
                with self.assertRaises(SimulationError):
                    self.sim.command(text)

    # session

    def test_second_simulator_raises(self):
        with self.assertRaises(SimulationError):
            Simulator()

    def test_log_holds_every_line(self):
        self.sim.command("echo logged line")
        logged = self.log_path.read_text().splitlines()
        self.assertEqual(logged, self.sim.lines)
        self.assertIn("stdout logged line", logged)


# ---- child process -----------------------------------------------------------

CHILD = textwrap.dedent("""
    import sys
    from trim.simulator import SimulationError, Simulator

    DECK = {deck!r}

    def outcome(action):
        try:
            action()
        except SimulationError:
            return "raised"
        return "returned"

    with Simulator() as first:
        first.load_lines(DECK)
        first.run("tran 1n 3u")

    second = Simulator()
    print("stale run =", outcome(lambda: second.run("tran 1n 3u")))
    second.load_lines(DECK)
    print("fresh run =", second.run("tran 1n 3u"))
    if sys.argv[1] == "quit":
        print("ending =", outcome(lambda: second.command("quit")))
    else:
        lines = ["missing include", ".include /nonexistent/nofile.spice", "R1 a 0 1", ".end"]
        print("ending =", outcome(lambda: second.load_lines(lines)))
    print("command after =", outcome(lambda: second.command("echo alive")))
    print("vector after =", outcome(lambda: second.vector("time")))
    second.close()
    print("restart =", outcome(Simulator))
""").format(deck=RC_DECK)


class ChildProcessTest(unittest.TestCase):

    def run_child(self, ending):
        result = subprocess.run([sys.executable, "-c", CHILD, ending], cwd=REPOSITORY,
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 0, result.stderr)
        return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)

    def check_ending(self, ending):
        report = self.run_child(ending)
        self.assertEqual(report, {
            "stale run":     "raised",
            "fresh run":     "tran1",
            "ending":        "raised",
            "command after": "raised",
            "vector after":  "raised",
            "restart":       "raised",
        })

    def test_fatal_error_raises_and_ends_ngspice(self):
        self.check_ending("fatal")

    def test_quit_raises_and_ends_ngspice(self):
        self.check_ending("quit")


if __name__ == "__main__":
    unittest.main()
