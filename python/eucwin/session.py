# ==============================================================================
# session.py  One ngspice transient driven step by step
# ==============================================================================
"""A transient in the shared ngspice library that stops at chosen times, where
sources can be altered and node voltages read before it resumes."""

import ctypes
import os
import re
from pathlib import Path

LIBRARY = os.environ.get("EUCWIN_LIBNGSPICE", "/usr/local/lib/libngspice.so")

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


# ngspice only warns of some of these and goes on with a wrong circuit.
FAULTS = re.compile(r"^(Error|ERROR|Fatal|FATAL)\b|^error:|Timestep too small|simulation\(s\) aborted|is not a valid .* line|"
                    r"Unable to open|Undefined parameter|no such command|Too (few|many) parameters|Cannot (find|alter)")


class _Vector(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("realdata", ctypes.POINTER(ctypes.c_double)), ("compdata", ctypes.c_void_p), ("length", ctypes.c_int)]


class SimulationError(RuntimeError):
    """ngspice reported an error, or a stop was not reached."""


class Session:
    """ngspice loaded once per process; every line it prints goes to the log."""

    _loaded = None

    def __init__(self, log):
        if Session._loaded is not None:
            raise SimulationError("one ngspice session per process")
        self.log = open(log, "w")
        self.errors = []
        self._library = ctypes.CDLL(LIBRARY)
        self._callbacks = (_PRINT(self._printed), _STATUS(lambda *_: 0), _EXIT(self._exited))
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_Vector)
        self._library.ngSpice_Init(*self._callbacks, None, None, None, None)
        self.started = False
        Session._loaded = self

    def _printed(self, text, _identity, _user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        body = line.split(" ", 1)[-1]
        if FAULTS.search(body.removeprefix("Warning: ")):
            self.errors.append(body)
        return 0

    def _exited(self, status, _unload, _quit, _identity, _user):
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        before = len(self.errors)
        if self._library.ngSpice_Command(text.encode()) != 0:
            raise SimulationError(f"ngspice refused '{text}'")
        self.log.flush()
        if len(self.errors) > before:
            raise SimulationError(f"'{text}': {self.errors[before]}")

    def load(self, deck):
        """Read the start-up file that the ngspice program would read (the shared
        library reads none), then the deck."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        startup = Path(folder, ".spiceinit") if folder else None
        if startup and startup.is_file():
            for line in startup.read_text().splitlines():
                if line.strip() and not line.lstrip().startswith("*"):
                    self.command(line.strip())
        self.command(f"source {Path(deck)}")

    def advance(self, time):
        """Run the transient on to time (seconds) and stop there."""
        self.command("delete all")
        self.command(f"stop when time = {time:.6e}")
        self.command("resume" if self.started else "run")
        self.started = True
        reached = self.last("time")
        if abs(reached - time) > 1e-12:
            raise SimulationError(f"the transient stopped at {reached:.6e} s, not at {time:.6e} s")

    def advance_until(self, vector, level, limit, falling=False):
        """Run on until vector rises above level (or falls below it), or to limit
        (seconds) at the latest, and return the time reached. The vector must be
        on the other side of level when called."""
        relation = "<" if falling else ">"
        if self.started and (self.last(vector) < level if falling else self.last(vector) > level):
            raise SimulationError(f"{vector} is already {'below' if falling else 'above'} {level:g}")
        self.command("delete all")
        self.command(f"stop when {vector} {relation} {level:.6g}")
        self.command(f"stop when time = {limit:.6e}")
        self.command("resume" if self.started else "run")
        self.started = True
        self.command("delete all")
        reached = self.last("time")
        if reached > limit + 1e-12:
            raise SimulationError(f"the transient ran past {limit:.6e} s to {reached:.6e} s")
        return reached

    def last(self, name):
        """The newest value of a vector of the running transient."""
        pointer = self._library.ngGet_Vec_Info(name.encode())
        if not pointer or pointer.contents.length < 1 or not pointer.contents.realdata:
            raise SimulationError(f"ngspice has no vector {name}")
        vector = pointer.contents
        return vector.realdata[vector.length - 1]

    def history(self, name):
        """Every value of a vector of the running transient so far, as a list."""
        pointer = self._library.ngGet_Vec_Info(name.encode())
        if not pointer or pointer.contents.length < 1 or not pointer.contents.realdata:
            raise SimulationError(f"ngspice has no vector {name}")
        vector = pointer.contents
        return vector.realdata[:vector.length]

    def alter(self, source, value):
        self.command(f"alter {source} dc = {value:.9g}")
