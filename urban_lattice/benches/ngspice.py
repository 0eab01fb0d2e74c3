# ngspice shared library session

import ctypes
import ctypes.util
import math
import re

import numpy as np

LIBRARY = "libngspice.so"

# Words of ngspice's output that void a run
ERROR_WORDS = ("error", "fatal", "abort", "singular", "timestep too small")


NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class SpiceError(RuntimeError):
    """A simulation that ngspice refused or could not finish."""


def printed_figures(text, names, error=SpiceError):
    """Each named figure of ngspice's output, printed exactly once as a finite number."""
    figures = {}
    for name in names:
        found = [line.split("=", 1)[1].strip() for line in text.splitlines()
                 if "=" in line and line.split("=", 1)[0].strip().lower() == name.lower()]
        if not found:
            raise error(f"ngspice printed no value for {name}")
        if len(found) > 1:
            raise error(f"ngspice printed {name} {len(found)} times")
        if not NUMBER.fullmatch(found[0]):
            raise error(f"{name} = {found[0]!r} is not a number")
        value = float(found[0])
        if not math.isfinite(value):
            raise error(f"{name} = {found[0]} is not finite")
        figures[name] = value
    return figures


class VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p),
                ("length", ctypes.c_int)]


PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                        ctypes.c_void_p)
RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


def error_line(line):
    """True for a line of ngspice's output that names an error."""
    text = line.lower()
    if text.startswith("stdout "):
        text = text[len("stdout "):]
    if text.startswith("stderr "):
        text = text[len("stderr "):]
        if text.startswith("note:") or text.startswith("warning:"):
            return False
    return any(word in text for word in ERROR_WORDS)


class Session:
    """One ngspice in this process, driven command by command in the foreground.

    ngspice keeps one circuit per process and its library holds global state, so a
    process opens at most one session. Every line that ngspice prints goes to log.
    """

    opened = False

    def __init__(self, log):
        if Session.opened:
            raise SpiceError("this process already holds an ngspice session")
        path = ctypes.util.find_library("ngspice") or LIBRARY
        try:
            self.library = ctypes.CDLL(path)
        except OSError as error:
            raise SpiceError(f"cannot load the ngspice shared library: {error}") from None
        Session.opened = True
        self.log = log
        self.errors = []
        self.exited = None

        # Keep the callbacks referenced for the life of the library
        self.callbacks = (PRINT(self.printed), STATUS(lambda *_: 0), EXIT(self.exit),
                          RUNNING(lambda *_: 0))
        self.library.ngSpice_Init(self.callbacks[0], self.callbacks[1], self.callbacks[2],
                                  None, None, self.callbacks[3], None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]

    def printed(self, text, ident, user):
        line = text.decode(errors="replace")
        self.log.write(line + "\n")
        if error_line(line):
            self.errors.append(line)
        return 0

    def exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def command(self, text):
        """Run one command; any error that it prints raises."""
        self.log.write(f"> {text}\n")
        before = len(self.errors)
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0 or self.exited is not None or len(self.errors) > before:
            found = "; ".join(self.errors[before:]) or f"status {status}"
            raise SpiceError(f"ngspice failed on '{text}': {found}")

    def vector(self, name):
        """A copy of a real vector of the current plot."""
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info:
            raise SpiceError(f"ngspice holds no vector {name}")
        info = info.contents
        if not info.real or info.length <= 0:
            raise SpiceError(f"vector {name} is empty or not real")
        return np.ctypeslib.as_array(info.real, (info.length,)).copy()
