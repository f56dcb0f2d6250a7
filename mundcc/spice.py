# -----------------------------------------------------------------------------
# spice.py   ngspice shared-library session for interactive benches
# -----------------------------------------------------------------------------
"""One ngspice process held from Python, for benches that decide mid-run.

A trim search and the run it presets must keep one mismatch sample, so they
share one circuit and one transient: the run is paused, read, altered and
resumed. Everything ngspice prints goes to a log, and any line that makes the
results worthless raises SpiceError.
"""

import ctypes
import os
import re
import subprocess
from pathlib import Path

import numpy as np

FATAL = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|unable to find definition|could not find|cannot open|failed to load|unknown model",
    re.IGNORECASE,
)


class SpiceError(Exception):
    """ngspice failed, or a vector that a figure needs is missing."""


def batch(folder, deck_name, log_name):
    """Run a deck in ngspice's batch mode in its folder and return what it printed."""
    log_path = Path(folder) / log_name
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = log_path.read_text()
    fatal = [line for line in text.splitlines() if FATAL.search(line)]
    if status != 0 or fatal:
        raise SpiceError(f"ngspice failed ({fatal[0] if fatal else f'status {status}'}); see {log_path}")
    return text


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Session:
    """ngspice loaded once in this process, its output kept in `log`."""

    def __init__(self, log_path):
        self.log_path = Path(log_path)
        self.lines = []
        self.exited = None
        self._library = ctypes.CDLL("libngspice.so")
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngSpice_Command.argtypes = [ctypes.c_char_p]

        # Keep the callbacks alive for as long as the library may call them
        self._callbacks = (
            _PRINT(self._on_print),
            _STATUS(lambda text, ident, user: 0),
            _EXIT(self._on_exit),
            _RUNNING(lambda running, ident, user: 0),
        )
        printer, status, exit_, running = self._callbacks
        if self._library.ngSpice_Init(printer, status, exit_, None, None, running, None) != 0:
            raise SpiceError("libngspice did not start")
        self._run_init()

    def _run_init(self):
        """Apply the .spiceinit that the batch program would read.

        The shared library reads no .spiceinit of its own, so the device
        libraries (OSDI) and settings there are applied here, line by line.
        """
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            raise SpiceError("SPICE_USERINIT_DIR is not set, so the device libraries cannot be loaded")
        init = Path(folder) / ".spiceinit"
        try:
            lines = init.read_text().splitlines()
        except OSError as error:
            raise SpiceError(f"cannot read {init}: {error.strerror}") from None
        for line in lines:
            line = line.strip()
            if line and not line.startswith(("*", "#")):
                self.command(line)

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.lines.append(line)
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def _flush(self):
        self.log_path.write_text("\n".join(self.lines) + "\n")

    def command(self, text):
        """Run one command and fail on any fatal line it printed."""
        start = len(self.lines)
        self.lines.append(f"> {text}")
        status = self._library.ngSpice_Command(text.encode())
        self._flush()
        fatal = [line for line in self.lines[start + 1:] if FATAL.search(line)]
        if status != 0 or fatal or self.exited is not None:
            raise SpiceError(f"'{text}' failed: {fatal[0] if fatal else 'status %d' % status}; see {self.log_path}")

    def source(self, deck_path):
        self.command(f"source {deck_path}")

    def vector(self, name):
        """A real vector of the current plot as a numpy array (a copy)."""
        pointer = self._library.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SpiceError(f"ngspice has no vector {name}")
        info = pointer.contents
        if not info.realdata or info.length < 1:
            raise SpiceError(f"vector {name} holds no real data")
        return np.ctypeslib.as_array(info.realdata, shape=(info.length,)).copy()

    def run_until(self, stop_time, first=None):
        """Start the transient `first`, or resume it, and pause at stop_time."""
        self.command(f"stop when time = {stop_time:.6e}")
        self.command(first if first else "resume")
