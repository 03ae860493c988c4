# ============================================================================
# ngspice.py   One ngspice session through the shared library
# ============================================================================

import ctypes
import ctypes.util
import os
import re
from pathlib import Path

import numpy


class SimulationError(RuntimeError):
    pass


class _Complex(ctypes.Structure):
    _fields_ = [("real", ctypes.c_double), ("imag", ctypes.c_double)]


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.POINTER(_Complex)),
                ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                   r"unable to open|undefined parameter|too (few|many) parameters|could not find a valid modelname|"
                   r"transient op|stepping failed",
                   re.IGNORECASE)
COMPATIBILITY = re.compile(r"Compatibility modes selected:.*\bhs\b.*\ba\b")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\b")


def _library():
    for name in (os.environ.get("NGSPICE_LIBRARY"), "libngspice.so.0", ctypes.util.find_library("ngspice")):
        if name:
            try:
                return ctypes.CDLL(name)
            except OSError:
                continue
    raise SimulationError("libngspice is not installed")


class Session:
    """The circuit is loaded once, and every analysis after that runs in the same session.

    An operating point that only a transient found counts as an error, because its
    nodes may be unsettled.
    """

    _instance = None

    def __init__(self, deck, folder, log_name="ngspice.log"):
        if Session._instance is not None:
            raise SimulationError("only one ngspice session can live in a process")
        Session._instance = self
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.log = open(self.folder / log_name, "w")
        self.lines = []
        self.exited = False
        self._library = _library()
        self._callbacks = (_SEND_CHAR(self._on_char), _SEND_STAT(lambda *_: 0), _EXIT(self._on_exit))
        self._library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self._library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._library.ngSpice_AllPlots.restype = ctypes.POINTER(ctypes.c_char_p)
        for setting in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set numdgt=10"):
            self.command(setting)
        self.load(deck, "deck")

    def load(self, deck, name):
        """Read a circuit, which becomes the one that every later command runs."""
        path = self.folder / f"{name}.spice"
        path.write_text(deck)
        said = self.command(f"source {path}")

        # SKY130 reads wrongly, with no warning, unless the deck was read in this mode
        if not any(COMPATIBILITY.search(line) for line in said):
            raise SimulationError(f"ngspice did not read {name} with ngbehavior=hsa")

    def _on_char(self, text, _ident, _data):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ", "", line)
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, _unload, _quit, _ident, _data):
        self.exited = True
        return 0

    def command(self, text):
        """Run one control command, and fail on any error that ngspice prints."""
        start = len(self.lines)
        self.log.write(f"> {text}\n")
        self.log.flush()
        self._library.ngSpice_Command(text.encode())
        said = self.lines[start:]
        bad = [line for line in said if ERROR.search(line)]
        if bad or self.exited:
            raise SimulationError(f"ngspice: '{text}': {'; '.join(bad[:3]) or 'exited'}")
        return said

    def values(self, text):
        """The 'name = number' values that a command prints."""
        found = {}
        for line in self.command(text):
            match = VALUE.match(line)
            if match:
                found[match[1].lower()] = float(match[2])
        return found

    def scalar(self, expression):
        """One value of an expression in the current plot."""
        self.command(f"let probe_value = {expression}")
        found = self.values("print probe_value")
        if "probe_value" not in found:
            raise SimulationError(f"ngspice printed no value for {expression}")
        return found["probe_value"]

    def vector(self, name):
        info = self._library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SimulationError(f"ngspice has no vector {name}")
        vector = info.contents
        if vector.length <= 0:
            raise SimulationError(f"the vector {name} is empty")
        if vector.real:
            return numpy.ctypeslib.as_array(vector.real, (vector.length,)).copy()
        pairs = numpy.ctypeslib.as_array(ctypes.cast(vector.complex, ctypes.POINTER(ctypes.c_double)), (2 * vector.length,))
        return pairs[0::2] + 1j * pairs[1::2]

    def plots(self):
        """Plot names, newest first."""
        names = self._library.ngSpice_AllPlots()
        found = []
        while names and names[len(found)]:
            found.append(names[len(found)].decode())
        return found

    def noise_spectrum(self):
        """The input-referred noise density of the newest noise analysis."""
        for plot in self.plots():
            if plot.startswith("noise"):
                try:
                    return self.vector(f"{plot}.inoise_spectrum")
                except SimulationError:
                    continue
        raise SimulationError("no noise analysis holds inoise_spectrum")

    def temperature(self):
        """The temperature of the latest analysis, as ngspice printed it."""
        for line in reversed(self.lines):
            match = re.search(r"Doing analysis at TEMP = (\S+)", line)
            if match:
                return float(match[1])
        raise SimulationError("ngspice ran no analysis")
