import ctypes
import os
import re

import numpy

LIBRARY = "/usr/local/lib/libngspice.so"

# Lines of ngspice output that void a run. A failed measure is left out on
# purpose because the bench never uses one. A d_cosim model that fails to load
# or has other ports only warns, and its outputs stay low. The transient
# operating point that follows failed gmin and source stepping is refused,
# because every staircase must start from the settled operating point.
ERROR_PATTERN = re.compile(
    r"^(error|fatal|.*\berror\b:|.*\bno such vector\b|.*\bunknown (subckt|model|parameter)|"
    r".*\bcould not find\b|.*\btimestep too small\b|.*\bsingular matrix\b|.*\bsimulation\(s\) aborted\b|"
    r".*\bd_cosim failed\b|.*\bcannot open shared library\b|.*\bmismatched xspice/co-simulator\b|"
    r".*\btransient op started\b)",
    re.IGNORECASE,
)


class SimulationError(Exception):
    pass


class VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool,
                                   ctypes.c_int, ctypes.c_void_p)
SEND_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
SEND_INIT_DATA = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_int, ctypes.c_void_p)
BACKGROUND_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class NgSpice:
    """One libngspice instance in this process, driven in the foreground."""

    def __init__(self, library=LIBRARY, log_path=None):
        if not os.path.isfile(library):
            raise SimulationError(f"libngspice not found at {library}")
        self.lib = ctypes.CDLL(library)
        self.lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self.lib.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.output = []
        self.errors = []
        self.exited = False
        self.log = open(log_path, "a") if log_path else None

        # callbacks must stay referenced for the life of the library
        self._callbacks = (
            SEND_CHAR(self._send_char),
            SEND_STAT(lambda text, ident, user: 0),
            CONTROLLED_EXIT(self._exit),
            SEND_DATA(lambda data, count, ident, user: 0),
            SEND_INIT_DATA(lambda data, ident, user: 0),
            BACKGROUND_RUNNING(lambda running, ident, user: 0),
        )
        status = self.lib.ngSpice_Init(*self._callbacks[:5], self._callbacks[5], None)
        if status != 0:
            raise SimulationError(f"ngSpice_Init returned {status}")

    def _send_char(self, text, ident, user):
        line = text.decode(errors="replace")
        stream, _, message = line.partition(" ")
        self.output.append(message)
        if self.log:
            self.log.write(message + "\n")
        if ERROR_PATTERN.match(message.strip()):
            self.errors.append(message.strip())
        return 0

    def _exit(self, status, unload, quit_request, ident, user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return status

    def _check(self, what):
        if self.exited or self.errors:
            errors = "; ".join(self.errors[-5:])
            self.errors = []
            raise SimulationError(f"{what}: {errors}")

    def command(self, text):
        status = self.lib.ngSpice_Command(text.encode())
        if status != 0:
            self.errors.append(f"command {text!r} returned {status}")
        self._check(text)

    def load(self, lines):
        array = (ctypes.c_char_p * (len(lines) + 1))()
        array[:-1] = [line.encode() for line in lines]
        array[-1] = None
        status = self.lib.ngSpice_Circ(array)
        if status != 0:
            self.errors.append(f"ngSpice_Circ returned {status}")
        self._check("loading the deck")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length <= 0:
            raise SimulationError(f"no vector {name}")
        return numpy.ctypeslib.as_array(info.contents.v_realdata, shape=(info.contents.v_length,)).copy()

    def close(self):
        if self.log:
            self.log.close()
            self.log = None
