"""One ngspice session in this process, through the shared library."""

import ctypes
import os
from pathlib import Path

import numpy as np

LIBRARY_PATHS = ("/usr/local/lib/libngspice.so", "libngspice.so.0", "libngspice.so")

_SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_Exit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("v_name", ctypes.c_char_p),
        ("v_type", ctypes.c_int),
        ("v_flags", ctypes.c_short),
        ("v_realdata", ctypes.POINTER(ctypes.c_double)),
        ("v_compdata", ctypes.c_void_p),
        ("v_length", ctypes.c_int),
    ]


class SimulationError(Exception):
    pass


def _load_library():
    for name in LIBRARY_PATHS:
        try:
            return ctypes.CDLL(name)
        except OSError:
            continue
    raise SimulationError("libngspice not found (" + ", ".join(LIBRARY_PATHS) + ")")


class Session:
    """The shared library keeps global state, so a process holds one session."""

    _taken = False

    def __init__(self, pdk_root=None):
        if Session._taken:
            raise SimulationError("one ngspice session per process")
        Session._taken = True
        self.lines = []
        self.exited = None
        self.loaded = False
        self._lib = _load_library()
        self._lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]

        # callbacks must outlive the session
        self._print = _SendChar(self._on_print)
        self._status = _SendStat(lambda text, ident, user: 0)
        self._exit = _Exit(self._on_exit)
        if self._lib.ngSpice_Init(self._print, self._status, self._exit, None, None, None, None) != 0:
            raise SimulationError("ngSpice_Init failed")

        pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.models = pdk_root / "ihp-sg13g2/libs.tech/ngspice"
        osdi = self.models / "osdi/psp103.osdi"
        if not osdi.is_file():
            raise SimulationError(f"{osdi}: no PSP model")
        self.command("set num_threads=1")
        self.command(f"osdi {osdi}")

    def _on_print(self, text, ident, user):
        self.lines.append(text.decode(errors="replace"))
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self.exited = status
        return 0

    def _errors(self, start):
        found = []
        for line in self.lines[start:]:
            body = line.removeprefix("stderr ").removeprefix("stdout ").strip()
            if body.lower().startswith("error") or "fatal" in body.lower() or "singular matrix" in body.lower():
                found.append(body)
            elif "timestep too small" in body.lower():
                found.append(body)
        return found

    def command(self, text):
        start = len(self.lines)
        status = self._lib.ngSpice_Command(text.encode())
        errors = self._errors(start)
        if self.exited is not None:
            raise SimulationError(f"ngspice exited ({self.exited}) on '{text}'")
        if status != 0 or errors:
            raise SimulationError(f"ngspice '{text}': " + ("; ".join(errors) or f"status {status}"))

    def load(self, deck):
        if self.loaded:
            self.command("remcirc")
            self.loaded = False
        self.command("destroy all")
        lines = [line for line in deck.splitlines() if line.strip()]
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.lines)
        status = self._lib.ngSpice_Circ(array)
        errors = self._errors(start)
        if status != 0 or errors or self.exited is not None:
            raise SimulationError("ngspice refused the circuit: " + ("; ".join(errors) or f"status {status}"))
        self.loaded = True

    def run(self, analysis):
        self.command("destroy all")
        self.command(analysis)

    def vector(self, name):
        pointer = self._lib.ngGet_Vec_Info(name.encode())
        if not pointer:
            raise SimulationError(f"no vector {name}")
        info = pointer.contents
        if info.v_length <= 0 or not info.v_realdata:
            raise SimulationError(f"vector {name} is empty")
        return np.ctypeslib.as_array(info.v_realdata, (info.v_length,)).copy()
