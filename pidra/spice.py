# ----------------------------------------------------------------------------
# spice.py : one ngspice session in this process
# ----------------------------------------------------------------------------
import ctypes
import os
from ctypes import (CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double,
                    c_int, c_short, c_void_p)
from pathlib import Path

import numpy as np


class SpiceError(RuntimeError):
    pass


class _VectorInfo(Structure):
    _fields_ = [("v_name", c_char_p), ("v_type", c_int), ("v_flags", c_short),
                ("v_realdata", POINTER(c_double)), ("v_compdata", c_void_p),
                ("v_length", c_int)]


_SendChar = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_SendStat = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
_ControlledExit = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
_SendData = CFUNCTYPE(c_int, c_void_p, c_int, c_int, c_void_p)
_SendInitData = CFUNCTYPE(c_int, c_void_p, c_int, c_void_p)
_BGThreadRunning = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)

_active = None


class Session:
    """The shared library keeps global state, so a process holds one session."""

    def __init__(self, deck, log):
        global _active
        if _active is not None:
            raise SpiceError("this process already runs an ngspice session")
        os.environ["OMP_NUM_THREADS"] = "1"
        self.deck = Path(deck)
        self.log_path = Path(log)
        self._log = open(self.log_path, "w")
        self._errors = []
        self._exited = False
        self._capture = None
        try:
            self._lib = ctypes.CDLL(os.environ.get("PIDRA_LIBNGSPICE", "libngspice.so.0"))
        except OSError as error:
            raise SpiceError(f"libngspice could not be loaded: {error}") from None
        self._lib.ngGet_Vec_Info.restype = POINTER(_VectorInfo)
        self._lib.ngGet_Vec_Info.argtypes = [c_char_p]
        self._lib.ngSpice_Command.argtypes = [c_char_p]
        self._lib.ngSpice_CurPlot.restype = c_char_p

        # callbacks must outlive the session
        self._callbacks = (_SendChar(self._on_char), _SendStat(self._on_stat),
                           _ControlledExit(self._on_exit))
        self._lib.ngSpice_Init(self._callbacks[0], self._callbacks[1], self._callbacks[2],
                               _SendData(0), _SendInitData(0), _BGThreadRunning(0), None)
        _active = self
        self.command("set num_threads=1")
        self.command(f"source {self.deck}")
        if self._errors:
            raise SpiceError(f"deck {self.deck} did not load: {self._errors[0]} (log {self.log_path})")

    # ------------------------------------------------------------ callbacks
    def _on_char(self, text, ident, user):
        line = text.decode(errors="replace")
        self._log.write(line + "\n")
        if self._capture is not None:
            self._capture.append(line)
        body = line.split(" ", 1)[-1].lower()
        if line.startswith("stderr") and ("error" in body or "fatal" in body):
            self._errors.append(line[7:])
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit_, ident, user):
        self._exited = True
        self._errors.append(f"ngspice exited with status {status}")
        return 0

    # ------------------------------------------------------------ commands
    def command(self, text):
        if self._exited:
            raise SpiceError(f"ngspice has exited (log {self.log_path})")
        self._log.write(f"> {text}\n")
        status = self._lib.ngSpice_Command(text.encode())
        if status != 0:
            raise SpiceError(f"ngspice refused '{text}' (log {self.log_path})")

    def run(self, analysis):
        """Run an analysis and raise on any error that ngspice reports."""
        self._errors.clear()
        self.command(analysis)
        if self._errors:
            raise SpiceError(f"'{analysis}' failed: {self._errors[0]} (log {self.log_path})")

    def vector(self, name):
        info = self._lib.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata:
            raise SpiceError(f"vector {name} is missing after the last analysis (log {self.log_path})")
        data = info.contents
        return np.ctypeslib.as_array(data.v_realdata, shape=(data.v_length,)).copy()

    def analysis_seconds(self):
        """ngspice's own transient analysis time, summed over the circuit's runs so far."""
        self._capture = []
        try:
            self.command("rusage trantime")
        finally:
            lines, self._capture = self._capture, None
        for line in lines:
            name, _, value = line.partition("=")
            if name.split(" ", 1)[-1].strip() == "Transient analysis time":
                try:
                    return float(value)
                except ValueError:
                    break
        raise SpiceError(f"rusage gave no transient analysis time: {lines} (log {self.log_path})")

    def destroy(self):
        self.command("destroy all")

    def close(self):
        global _active
        self._log.close()
        _active = None
