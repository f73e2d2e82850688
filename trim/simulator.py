# ------------------------------------------------------------------------------
# simulator.py : in-process ngspice driver for trim runs
# ------------------------------------------------------------------------------

import ctypes
import ctypes.util
import math
import os
import re
import signal
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    """Raised when ngspice reports an error, quits or returns unusable data."""


# ---- settings ----------------------------------------------------------------

# Printed lines that mark a failed command. Lines arrive prefixed with the
# stream name ("stdout " or "stderr ").
ERROR_MARKERS = (
    re.compile(r"^stderr Error"),
    re.compile(r"^stderr ERROR"),
    re.compile(r"error:", re.IGNORECASE),
    re.compile(r"Error on line"),
    re.compile(r"could not find a valid modelname", re.IGNORECASE),
    re.compile(r"singular matrix", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
    re.compile(r"vector \S+ is not available", re.IGNORECASE),
    re.compile(r"no such command", re.IGNORECASE),
    re.compile(r"is not a valid", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"interrupted", re.IGNORECASE),
)

DEFAULT_LIBRARY  = "/usr/local/lib/libngspice.so"
LIBRARY_VARIABLE = "NGSPICE_LIBRARY"
COMMAND_LIMIT    = 1023        # bytes
CIRCUIT_LIMIT    = 1000        # remcirc calls before giving up on a clean slate
SOURCE_PATH      = re.compile(r"[A-Za-z0-9_./+,=@%:-]+")
PARAMETER_NAME   = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
NO_CIRCUIT       = "no circuit loaded"
VF_REAL          = 1           # real-data flag of a dvec


def error_lines(lines):
    """Return the lines that match any of ERROR_MARKERS."""
    return [line for line in lines if any(marker.search(line) for marker in ERROR_MARKERS)]


# ---- shared library ----------------------------------------------------------

class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name",     ctypes.c_char_p),
        ("v_type",     ctypes.c_int),
        ("v_flags",    ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length",   ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT  = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                          ctypes.c_int, ctypes.c_void_p)


def _library_path(library):
    # explicit path, then environment
    if library is not None:
        path = Path(library)
        if not path.is_file():
            raise SimulationError(f"ngspice library {path} does not exist")
        return str(path.resolve())

    if os.environ.get(LIBRARY_VARIABLE):
        path = Path(os.environ[LIBRARY_VARIABLE])
        if not path.is_file():
            raise SimulationError(f"{LIBRARY_VARIABLE} names {path}, which does not exist")
        return str(path.resolve())

    # loader search, then the install default
    found = ctypes.util.find_library("ngspice")
    if found:
        return found

    if not Path(DEFAULT_LIBRARY).is_file():
        raise SimulationError(f"no ngspice library found (set {LIBRARY_VARIABLE})")
    return DEFAULT_LIBRARY


class _Engine:
    """The one ngspice instance of this process and its callbacks."""

    def __init__(self, path):
        try:
            self.library = ctypes.CDLL(path)
        except OSError as error:
            raise SimulationError(f"cannot load ngspice library {path}: {error}") from None
        self.path = path
        self.owner = None
        self.exit_status = None
        self.exit_on_quit = False

        # prototypes
        library = self.library
        library.ngSpice_Init.argtypes = [_PRINT, ctypes.c_void_p, _EXIT, ctypes.c_void_p,
                                         ctypes.c_void_p, ctypes.c_void_p, ctypes.c_void_p]
        library.ngSpice_Init.restype = ctypes.c_int
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngSpice_Command.restype = ctypes.c_int
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        library.ngSpice_Circ.restype = ctypes.c_int
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_CurPlot.argtypes = []
        library.ngSpice_CurPlot.restype = ctypes.c_char_p
        library.ngSpice_AllVecs.argtypes = [ctypes.c_char_p]
        library.ngSpice_AllVecs.restype = ctypes.POINTER(ctypes.c_char_p)

        # The callback objects live as long as the engine, which the module
        # holds for the life of the process. ngspice calls them until exit.
        self.print_callback = _PRINT(self._on_print)
        self.exit_callback = _EXIT(self._on_exit)

        handler = signal.getsignal(signal.SIGINT)
        status = library.ngSpice_Init(self.print_callback, None, self.exit_callback,
                                      None, None, None, None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")

        # ngSpice_Init installs its own SIGINT handler, which would swallow
        # Ctrl-C between commands. Put the Python handler back.
        try:
            signal.signal(signal.SIGINT, handler)
        except (ValueError, TypeError):
            pass

    def _on_print(self, text, ident, user):
        if self.owner is not None and text is not None:
            self.owner._receive(text.decode("utf-8", errors="replace").rstrip("\r\n"))
        return 0

    def _on_exit(self, status, immediate, on_quit, ident, user):
        self.exit_status = status
        self.exit_on_quit = bool(on_quit)
        return 0


_engine = None


# ---- simulator ---------------------------------------------------------------

class Simulator:
    """Synchronous ngspice session on the shared library.

    ngspice keeps its state in process globals and cannot be initialised
    twice, so the library is initialised by the first Simulator and reused by
    later ones. Only one Simulator can be open at a time, and none can be
    opened after ngspice has quit or failed fatally in this process. Run
    independent sessions in separate processes.
    """

    def __init__(self, library=None, log_path=None):
        global _engine
        path = _library_path(library)

        # one open session per process
        if _engine is not None and _engine.owner is not None:
            raise SimulationError("another Simulator is open in this process")
        if _engine is not None and _engine.exit_status is not None:
            raise SimulationError("ngspice has exited in this process and cannot be restarted")
        if _engine is not None and path != _engine.path:
            raise SimulationError(f"ngspice is already loaded from {_engine.path}")

        if _engine is None:
            _engine = _Engine(path)

        self.lines = []
        self._log = open(log_path, "w", encoding="utf-8") if log_path is not None else None
        self._open = True
        self._loaded = False
        self._pending = []
        self._engine = _engine
        _engine.owner = self

        # clean slate
        try:
            self.command("set num_threads=1")
            self._remove_circuits()
            self.command("destroy all")
        except BaseException:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        """Release ngspice for the next Simulator, which clears it on start-up."""
        if not self._open:
            return
        self._open = False
        self._loaded = False
        self._engine.owner = None
        if self._log is not None:
            self._log.close()
            self._log = None

    # ---- messages ------------------------------------------------------------

    def _receive(self, line):
        self.lines.append(line)
        if self._log is not None:
            self._log.write(line + "\n")
            self._log.flush()

    def messages_since(self, mark):
        """Lines printed since len(self.lines) was mark."""
        return self.lines[mark:]

    def _check(self, mark, what):
        if self._engine.exit_status is not None:
            self._loaded = False
            reason = "quit" if self._engine.exit_on_quit else "failed fatally"
            raise SimulationError(f"ngspice {reason} during {what!r} "
                                  f"(status {self._engine.exit_status})"
                                  + self._excerpt(self.messages_since(mark)))
        errors = error_lines(self.messages_since(mark))
        if errors:
            raise SimulationError(f"ngspice reported an error during {what!r}"
                                  + self._excerpt(errors))

    @staticmethod
    def _excerpt(lines, count=8):
        if not lines:
            return ""
        return ":\n  " + "\n  ".join(lines[:count])

    # ---- commands ------------------------------------------------------------

    def _require_open(self):
        if not self._open:
            raise SimulationError("Simulator is closed")
        if self._engine.exit_status is not None:
            raise SimulationError("ngspice has exited and cannot be used again in this process")

    def _send(self, text):
        self._require_open()
        if "\n" in text or "\r" in text:
            raise SimulationError(f"command holds a line break: {text!r}")
        if text.lstrip().lower().startswith("bg_"):
            raise SimulationError(f"background command {text!r} is not supported")

        # ngspice truncates a longer command without terminating it
        encoded = text.encode("utf-8")
        if len(encoded) > COMMAND_LIMIT:
            raise SimulationError(f"command is longer than {COMMAND_LIMIT} bytes")
        return self._engine.library.ngSpice_Command(encoded)

    def command(self, text):
        """Run one ngspice command and raise on any error it prints."""
        mark = len(self.lines)
        status = self._send(text)
        self._check(mark, text)
        if status != 0:
            raise SimulationError(f"ngSpice_Command returned {status} for {text!r}"
                                  + self._excerpt(self.messages_since(mark)))

    def _remove_circuits(self):
        # remcirc makes the previously loaded circuit current again, so every
        # circuit is removed before a load to avoid running a stale one.
        for _ in range(CIRCUIT_LIMIT):
            mark = len(self.lines)
            self._send("remcirc")
            self._check(mark, "remcirc")
            if any(NO_CIRCUIT in line for line in self.messages_since(mark)):
                return
        raise SimulationError(f"ngspice still holds a circuit after {CIRCUIT_LIMIT} remcirc")

    # ---- circuits ------------------------------------------------------------

    def load(self, path):
        """Source a deck file, replacing any circuit loaded before."""
        deck = Path(path).resolve()
        if not deck.is_file():
            raise SimulationError(f"deck {deck} does not exist")

        # ngspice splits the source argument on blanks and a quoted path ends
        # in a fatal error, so only plain path characters are passed.
        if not SOURCE_PATH.fullmatch(str(deck)):
            raise SimulationError(f"deck path {deck} holds characters ngspice cannot source")

        self._loaded = False
        self._pending = []
        self._remove_circuits()
        self.command(f"source {deck}")
        self._loaded = True

    def load_lines(self, lines):
        """Load a deck given as lines, title first and .end last."""
        lines = [str(line) for line in lines]
        if len(lines) < 2 or lines[-1].strip().lower() != ".end":
            raise SimulationError("deck lines must hold a title and end with .end")
        if any("\n" in line or "\r" in line for line in lines):
            raise SimulationError("deck lines must not hold line breaks")

        self._loaded = False
        self._pending = []
        self._remove_circuits()

        # NULL-terminated char* array
        encoded = [line.encode("utf-8") for line in lines]
        array = (ctypes.c_char_p * (len(encoded) + 1))(*encoded, None)
        mark = len(self.lines)
        status = self._engine.library.ngSpice_Circ(array)
        self._check(mark, "ngSpice_Circ")
        if status != 0:
            raise SimulationError(f"ngSpice_Circ returned {status}"
                                  + self._excerpt(self.messages_since(mark)))
        self._loaded = True

    def set_parameter(self, name, value):
        """Change a global .param, to take effect at the next reset()."""
        # name and value checks
        if not PARAMETER_NAME.fullmatch(str(name)):
            raise SimulationError(f"bad parameter name {name!r}")
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise SimulationError(f"parameter {name} must be a number, got {value!r}") from None
        if not math.isfinite(number):
            raise SimulationError(f"parameter {name} must be finite, got {number}")

        self.command(f"alterparam {name}={number!r}")
        self._pending.append(name)

    def reset(self):
        # reset parses the deck again, so agauss() mismatch draws repeat only
        # when the deck sets .option seed. Without it every reset draws anew.
        self.command("reset")
        self._pending = []

    # ---- analyses ------------------------------------------------------------

    @property
    def current_plot(self):
        self._require_open()
        name = self._engine.library.ngSpice_CurPlot()
        return name.decode("utf-8", errors="replace") if name else ""

    def run(self, analysis, keep_plots=False):
        """Run one analysis (e.g. 'tran 5p 60n 0 5p') and return its plot name."""
        # nothing stale
        if not self._loaded:
            raise SimulationError("no circuit is loaded")
        if self._pending:
            raise SimulationError(f"parameters {', '.join(self._pending)} were altered "
                                  f"without a reset")

        if not keep_plots:
            self.command("destroy all")
        before = self.current_plot

        self.command(analysis)

        # a failed analysis leaves the plot unchanged
        after = self.current_plot
        if after == before or after == "const":
            raise SimulationError(f"{analysis!r} made no new plot")
        return after

    def vector_names(self):
        """Names of the vectors in the current plot."""
        plot = self.current_plot
        names = self._engine.library.ngSpice_AllVecs(plot.encode("utf-8"))
        if not names:
            raise SimulationError(f"plot {plot} holds no vectors")

        # NULL-terminated list
        result = []
        index = 0
        while names[index] is not None:
            result.append(names[index].decode("utf-8", errors="replace"))
            index += 1
        return result

    def vector(self, name):
        """Copy of a real vector in the current plot as a float array."""
        self._require_open()

        pointer = self._engine.library.ngGet_Vec_Info(str(name).encode("utf-8"))
        if not pointer:
            raise SimulationError(f"no vector {name} in plot {self.current_plot}")

        # real, non-empty, finite
        info = pointer.contents
        if info.v_compdata or not info.v_flags & VF_REAL:
            raise SimulationError(f"vector {name} is complex")
        if info.v_length <= 0 or not info.v_realdata:
            raise SimulationError(f"vector {name} is empty")

        values = np.ctypeslib.as_array(info.v_realdata, shape=(info.v_length,)).copy()
        if not np.all(np.isfinite(values)):
            index = int(np.argmin(np.isfinite(values)))
            raise SimulationError(f"vector {name} holds a non-finite value at point {index}")
        return values

    def vectors(self, names):
        return {name: self.vector(name) for name in names}
