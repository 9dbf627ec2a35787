import ctypes
import ctypes.util
import os
import re


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_STATUS = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

# ngspice reports a failed analysis only in its text output, so every command's output is kept and scanned.
_FAILURE = re.compile(r"(?i)(^|\s)(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix")


class Session:
    """One ngspice session in this process: the circuit and its mismatch draw stay loaded between analyses."""

    def __init__(self, library=None):
        path = library or os.environ.get("NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice") or "libngspice.so"
        self.library = ctypes.CDLL(path)
        self.output = []
        self.exited = False
        self._callbacks = (_PRINT(self._print), _STATUS(lambda *_: 0), _EXIT(self._exit))
        self.library.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.library.ngSpice_CurPlot.restype = ctypes.c_char_p

        # The shared library does not read the start-up file that SPICE_USERINIT_DIR points to, as the
        # ngspice program does, so its commands (device models, one thread) are given here.
        start = os.path.join(os.environ.get("SPICE_USERINIT_DIR", "."), ".spiceinit")
        if os.path.isfile(start):
            with open(start) as file:
                for line in file:
                    if line.strip() and not line.lstrip().startswith("*"):
                        self.command(line.strip())

    def _print(self, text, _ident, _user):
        self.output.append(text.decode(errors="replace").removeprefix("stdout ").removeprefix("stderr "))
        return 0

    def _exit(self, status, _unload, _quit, _ident, _user):
        self.exited = True
        return status

    def command(self, text):
        start = len(self.output)
        if self.library.ngSpice_Command(text.encode()) != 0 or self.exited:
            raise SimulationError(f"ngspice refused '{text}'")
        said = self.output[start:]
        if failed := [number for number, line in enumerate(said) if _FAILURE.search(line)]:
            raise SimulationError(f"ngspice, after '{text}': " + " ".join(line.strip() for line in said[failed[0]:failed[0] + 3]))
        return "\n".join(said)

    def load(self, path):
        self.command(f"source {path}")

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length <= 0:
            raise SimulationError(f"ngspice has no vector {name}")
        return [info.contents.real[index] for index in range(info.contents.length)]

    def value(self, name):
        return self.vector(name)[-1]
