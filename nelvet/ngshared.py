"""ngspice as a shared library, for transients whose inputs follow what the circuit does."""

from __future__ import annotations

import ctypes
import threading
from ctypes import CFUNCTYPE, POINTER, Structure, c_bool, c_char_p, c_double, c_int, c_void_p
from pathlib import Path

LIBRARY = "libngspice.so.0"


class SharedNgspiceError(RuntimeError):
    pass


class VectorValue(Structure):
    _fields_ = [("name", c_char_p), ("creal", c_double), ("cimag", c_double), ("is_scale", c_bool),
                ("is_complex", c_bool)]


class VectorValues(Structure):
    _fields_ = [("veccount", c_int), ("vecindex", c_int), ("vecsa", POINTER(POINTER(VectorValue)))]


class VectorInfo(Structure):
    _fields_ = [("number", c_int), ("vecname", c_char_p), ("is_real", c_bool), ("pdvec", c_void_p),
                ("pdvecscale", c_void_p)]


class PlotInfo(Structure):
    _fields_ = [("name", c_char_p), ("title", c_char_p), ("date", c_char_p), ("type", c_char_p),
                ("veccount", c_int), ("vecs", POINTER(POINTER(VectorInfo)))]


SEND_CHAR = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
SEND_STAT = CFUNCTYPE(c_int, c_char_p, c_int, c_void_p)
CONTROLLED_EXIT = CFUNCTYPE(c_int, c_int, c_bool, c_bool, c_int, c_void_p)
SEND_DATA = CFUNCTYPE(c_int, POINTER(VectorValues), c_int, c_int, c_void_p)
SEND_INIT_DATA = CFUNCTYPE(c_int, POINTER(PlotInfo), c_int, c_void_p)
BG_THREAD_RUNNING = CFUNCTYPE(c_int, c_bool, c_int, c_void_p)
GET_SOURCE_DATA = CFUNCTYPE(c_int, POINTER(c_double), c_double, c_char_p, c_int, c_void_p)
GET_SYNC_DATA = CFUNCTYPE(c_int, c_double, POINTER(c_double), c_double, c_int, c_int, c_int, c_void_p)

_LOCK = threading.Lock()
_SESSION = None


class Session:
    """The one ngspice of this process (Session.shared()). Sources written with 'external' take their voltage
    from source(name, time), with the source's name as ngspice gives it (bytes, lower case); point(time, values)
    sees every accepted time point, with the values of the vectors named in probes, in that order."""

    @classmethod
    def shared(cls) -> "Session":
        global _SESSION
        with _LOCK:
            if _SESSION is None:
                _SESSION = cls()
            else:
                _SESSION.clear()
            return _SESSION

    def __init__(self, library: str = LIBRARY):
        self.loaded = False
        try:
            self.lib = ctypes.CDLL(library)
        except OSError as error:
            raise SharedNgspiceError(f"cannot load {library}: {error}") from error
        self.output: list[str] = []
        self.exited = None
        self.source = None
        self.point = None
        self.probes: tuple[str, ...] = ()
        self.columns: list[int] | None = None
        self.scale: int | None = None
        self.failure: BaseException | None = None
        # ctypes must keep the callbacks alive for as long as ngspice may call them
        self._callbacks = (SEND_CHAR(self._send_char), SEND_STAT(self._send_stat), CONTROLLED_EXIT(self._exit),
                           SEND_DATA(self._send_data), SEND_INIT_DATA(self._send_init), BG_THREAD_RUNNING(self._bg),
                           GET_SOURCE_DATA(self._voltage), GET_SOURCE_DATA(self._current), GET_SYNC_DATA(self._sync))
        self.lib.ngSpice_Init.argtypes = [SEND_CHAR, SEND_STAT, CONTROLLED_EXIT, SEND_DATA, SEND_INIT_DATA,
                                          BG_THREAD_RUNNING, c_void_p]
        self.lib.ngSpice_Init_Sync.argtypes = [GET_SOURCE_DATA, GET_SOURCE_DATA, GET_SYNC_DATA, POINTER(c_int),
                                               c_void_p]
        self.lib.ngSpice_Command.argtypes = [c_char_p]
        self.lib.ngSpice_Circ.argtypes = [POINTER(c_char_p)]
        self.lib.ngSpice_SetBkpt.argtypes = [c_double]
        self.lib.ngSpice_SetBkpt.restype = c_bool
        self.lib.ngSpice_Init(*self._callbacks[:6], None)
        ident = c_int(0)
        self.lib.ngSpice_Init_Sync(self._callbacks[6], self._callbacks[7], self._callbacks[8], ctypes.byref(ident),
                                   None)

    # Callbacks
    def _send_char(self, text, ident, user):
        self.output.append(text.decode(errors="replace"))
        return 0

    def _send_stat(self, text, ident, user):
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = status
        return 0

    def _bg(self, running, ident, user):
        return 0

    def _send_init(self, info, ident, user):
        plot = info.contents
        vectors = [plot.vecs[index].contents for index in range(plot.veccount)]
        names = [vector.vecname.decode().lower() for vector in vectors]
        self.columns = []
        for probe in self.probes:
            if probe not in names:
                self.failure = SharedNgspiceError(f"the plot has no vector {probe}")
                return 0
            self.columns.append(names.index(probe))
        self.scale = names.index("time") if "time" in names else None
        if self.scale is None:
            self.failure = SharedNgspiceError("the plot has no time vector")
        return 0

    def _send_data(self, values, count, ident, user):
        if self.failure is not None or self.point is None or self.columns is None:
            return 0
        data = values.contents.vecsa
        try:
            self.point(data[self.scale].contents.creal, [data[column].contents.creal for column in self.columns])
        except BaseException as error:  # noqa: BLE001 - kept and raised after the run
            self.failure = error
        return 0

    def _voltage(self, value, time, name, ident, user):
        try:
            value[0] = self.source(name, time)
        except BaseException as error:  # noqa: BLE001
            self.failure = error
            value[0] = 0.0
        return 0

    def _current(self, value, time, name, ident, user):
        value[0] = 0.0
        return 0

    def _sync(self, time, delta, old_delta, redo, ident, location, user):
        return 0

    # Use
    def clear(self) -> None:
        """Forgets the last circuit, its plots and its stop conditions."""
        if self.loaded:
            for text in ("delete all", "destroy all", "remcirc"):
                self.lib.ngSpice_Command(text.encode())
            self.loaded = False
        self.output.clear()
        self.exited = None
        self.source = self.point = None
        self.probes = ()
        self.columns = None
        self.failure = None

    def command(self, text: str) -> None:
        if self.lib.ngSpice_Command(text.encode()) != 0 or self.exited is not None:
            raise SharedNgspiceError(f"ngspice failed on '{text}': {self.tail()}")
        errors = [line for line in self.output if line.lower().startswith("stderr error")]
        if errors:
            raise SharedNgspiceError(f"ngspice failed on '{text}': {errors[0]}")

    def circuit(self, lines: list[str]) -> None:
        array = (c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self.loaded = True
        self.lib.ngSpice_Circ(array)
        errors = [line for line in self.output if line.lower().startswith("stderr error")]
        if errors or self.exited is not None:
            raise SharedNgspiceError(f"ngspice did not load the circuit: {errors[0] if errors else self.tail()}")

    def breakpoint(self, time: float) -> None:
        self.lib.ngSpice_SetBkpt(time)

    def tail(self, lines: int = 20) -> str:
        return "\n".join(self.output[-lines:])
