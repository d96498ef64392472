"""ngspice as a shared library: one circuit loaded once, then many analyses on it."""

import ctypes
import ctypes.util
import os
import re


class SimulationError(RuntimeError):
    pass


class _VectorInfo(ctypes.Structure):
    _fields_ = [("name", ctypes.c_char_p), ("type", ctypes.c_int), ("flags", ctypes.c_short),
                ("real", ctypes.POINTER(ctypes.c_double)), ("complex", ctypes.c_void_p), ("length", ctypes.c_int)]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


class Ngspice:
    """One ngspice instance. Every line it prints goes to the log; any error line fails the next call."""

    def __init__(self, log_path):
        path = ctypes.util.find_library("ngspice") or "libngspice.so"
        self.lib = ctypes.CDLL(path)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
        self.lib.ngSpice_CurPlot.restype = ctypes.c_char_p
        self.log = open(log_path, "w")
        self.errors = []
        self.fallbacks = 0
        self.exited = False
        self._callbacks = (_SEND_CHAR(self._print), _SEND_STAT(lambda *_: 0), _EXIT(self._exit))
        self.lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2], None, None, None, None)
        self._start_up()

    def _start_up(self):
        """The shared library skips the start-up file that batch ngspice reads, so its lines are given here."""
        folder = os.environ.get("SPICE_USERINIT_DIR")
        if not folder:
            raise SimulationError("SPICE_USERINIT_DIR is not set, so the device models (OSDI) cannot be loaded")
        for line in open(os.path.join(folder, ".spiceinit")):
            if line.strip() and not line.lstrip().startswith("*"):
                self.command(line.strip())

    def _print(self, text, _id, _user):
        line = text.decode(errors="replace")
        for prefix in ("stdout ", "stderr "):
            if line.startswith(prefix):
                line = line[len(prefix):]
        self.log.write(line + "\n")
        lowered = line.lower()
        if "transient op started" in lowered:
            self.fallbacks += 1
        if re.search(r"^error|error:|fatal|timestep too small|no such (command|vector)|not available|aborted", lowered):
            self.errors.append(line.strip())
        return 0

    def _exit(self, status, _unload, _quit, _id, _user):
        self.exited = True
        self.errors.append(f"ngspice exited with status {status}")
        return 0

    def command(self, text):
        """Runs one command. `fallbacks` then counts the points that ngspice solved as a transient.

        ngspice falls back to a transient operating point, with only a note, when gmin and source
        stepping fail. Near a latch's trip point that can settle the wrong way, so a caller that
        reads a latch from a sweep checks it.
        """
        self.errors.clear()
        self.fallbacks = 0
        self.log.write(f"> {text}\n")
        self.lib.ngSpice_Command(text.encode())
        self.log.flush()
        if self.errors or self.exited:
            raise SimulationError(f"'{text}': {self.errors[0] if self.errors else 'ngspice stopped'}")

    def load(self, deck_path):
        self.command(f"source {os.path.abspath(deck_path)}")

    def vector(self, name):
        info = self.lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.real or info.contents.length < 1:
            raise SimulationError(f"no vector {name} in plot {self.lib.ngSpice_CurPlot().decode()}")
        return [info.contents.real[i] for i in range(info.contents.length)]

    def value(self, name):
        return self.vector(name)[-1]
