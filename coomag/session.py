# =============================================================================
# session.py  ngspice shared-library session for searches
# =============================================================================
"""One ngspice circuit kept loaded, so that a search can alter sources and rerun the operating point
without drawing its mismatch sample again."""

import ctypes
import shutil
from pathlib import Path


class SpiceError(Exception):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def _library():
    program = shutil.which("ngspice")
    beside = Path(program).resolve().parent.parent / "lib" / "libngspice.so" if program else None
    path = str(beside) if beside and beside.exists() else "libngspice.so"
    try:
        return ctypes.CDLL(path)
    except OSError as error:
        raise SpiceError(f"libngspice could not be loaded: {error}") from None


class Session:
    """Load a deck (no analysis in it), then run commands and read scalar vectors."""

    ERRORS = ("error", "fatal", "simulation(s) aborted", "timestep too small", "no such vector")

    def __init__(self, deck, log):
        self.log = open(log, "a", buffering=1)
        self.lines = []
        self.exited = False
        self.fallbacks = 0
        self._print = _PRINT(self._on_print)
        self._status = _STATUS(lambda text, ident, user: 0)
        self._exit = _EXIT(self._on_exit)
        self.library = _library()
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.library.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None)
        for line in ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck"):
            self.command(line)
        self.command(f"source {Path(deck).resolve()}")

    def _on_print(self, text, ident, user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            line = line[len(prefix):] if line.startswith(prefix) else line
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        if self.library.ngSpice_Command(text.encode()) != 0 or self.exited:
            raise SpiceError(f"ngspice refused '{text}'")
        said = [line for line in self.lines[start:] if any(word in line.lower() for word in self.ERRORS)]
        said = [line for line in said if "warning" not in line.lower()]
        if said:
            raise SpiceError(f"ngspice, after '{text}': {said[0]}")
        return self.lines[start:]

    def operating_point(self, allow_transient=False):
        """Run op. ngspice falls back to a transient op when stepping fails, which can leave a latch
        undecided. Benches that read only linear nodes may accept it; it is counted either way."""
        said = [line.lower() for line in self.command("op")]
        if any("transient op" in line for line in said):
            if not allow_transient:
                raise SpiceError("the operating point did not converge directly")
            if not any("transient op finished successfully" in line for line in said):
                raise SpiceError("the transient operating point did not finish")
            self.fallbacks += 1

    def scalar(self, expression, name="probe_value"):
        self.command(f"let {name} = {expression}")
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SpiceError(f"no value for {expression}")
        value = info.contents.real[info.contents.length - 1]
        if value != value:
            raise SpiceError(f"{expression} is not a number")
        return value

    def close(self):
        self.log.close()

