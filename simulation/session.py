import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy as np

from simulation.spice import SPICEINIT, SimulationError

_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PAUSE = re.compile(r"condition met: stop")
_FAILURE = re.compile(r"^(stdout|stderr) \s*(error|Error|ERROR)\b|singular matrix|Timestep too small"
                      r"|could not find a valid modelname|Too many iterations without convergence")


def failures(lines):
    """Lines of ngspice output that void a run. The first stop of a transient reports itself as
    too many iterations, which is no failure when the stop condition is met in the same output."""
    pausing = any(_PAUSE.search(line) for line in lines)
    return [line for line in lines if _FAILURE.search(line) and not (pausing and "Too many iterations" in line)]


class Session:
    """ngspice's shared library holding one circuit, for a search whose next analysis depends on
    the last. A transient can be stopped, its sources altered and then resumed, and the mismatch
    drawn when the circuit was loaded is kept throughout."""

    _library = None

    def __init__(self, folder, name):
        if not os.environ.get("PDK_ROOT"):
            raise SimulationError("PDK_ROOT is not set, so the kit's models cannot be found")
        self.folder, self.name = Path(folder), name
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log, self.exited = [], None
        if Session._library is not None:
            raise SimulationError("one ngspice session at a time: the shared library keeps global state")
        path = ctypes.util.find_library("ngspice")
        if not path:
            raise SimulationError("the ngspice shared library is not installed")
        library = ctypes.CDLL(path)
        library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        library.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._callbacks = (_PRINT(self._printed), _PRINT(lambda *_: 0), _EXIT(self._exited), _RUNNING(lambda *_: 0))
        # The library reads .spiceinit from the working folder when it starts, as the batch runs do.
        (self.folder / ".spiceinit").write_text(SPICEINIT)
        here = os.getcwd()
        os.chdir(self.folder)
        try:
            failed = library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                                          None, None, self._callbacks[3], None)
        finally:
            os.chdir(here)
        if failed:
            raise SimulationError("the ngspice shared library did not start")
        Session._library = self.library = library

    def _printed(self, text, _ident, _user):
        self.log.append(text.decode(errors="replace"))
        return 0

    def _exited(self, status, _unload, _quit, _ident, _user):
        self.exited = status
        return 0

    def _check(self, what, start):
        self._write_log()
        if self.exited is not None:
            raise SimulationError(f"{self.name}: ngspice quit with status {self.exited} during {what}")
        bad = failures(self.log[start:])
        if bad:
            raise SimulationError(f"{self.name}: {what}: {'; '.join(bad[:3])}")

    def _write_log(self):
        (self.folder / f"{self.name}.log").write_text("\n".join(self.log) + "\n")

    def load(self, text):
        """Loads a deck; its control section, if any, is left out."""
        (self.folder / f"{self.name}.sp").write_text(text)
        lines = re.split(r"^\.control\b.*?^\.endc\b[^\n]*\n?", text, flags=re.S | re.M | re.I)
        lines = "".join(lines).splitlines()
        if not lines or not re.match(r"\.end\b", lines[-1].strip(), re.I):
            lines.append(".end")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.log)
        self.library.ngSpice_Circ(array)
        self._check("loading", start)

    def command(self, line):
        start = len(self.log)
        self.library.ngSpice_Command(line.encode())
        self._check(line, start)

    def vector(self, name):
        """A real vector of the current plot as a NumPy array; a missing one raises."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"{self.name}: vector {name} is missing")
        return np.ctypeslib.as_array(info.contents.real, shape=(info.contents.length,)).copy()

    def analyse(self, line):
        """Runs an analysis to its end, with no stop left from a transient."""
        self.command("delete all")
        self.command(line)

    def run_until(self, stop, analysis=None):
        """Starts `analysis` or resumes the stopped transient, and returns once it passes `stop`."""
        self.command("delete all")
        self.command(f"stop when time > {stop:.6e}")
        self.command(analysis or "resume")
        reached = self.vector("time")[-1]
        if reached < stop:
            raise SimulationError(f"{self.name}: the transient ended at {reached:.4e} s, short of {stop:.4e} s")
