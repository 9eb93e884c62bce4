import ctypes
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "calibration"
LANES = 17
DATA_LANES = 16
VALID_LANE = 16

STATUS = {
    0: "ok",
    2: "out_of_range",
    3: "stuck",
    4: "no_decision",
    5: "no_eye",
    6: "no_frame",
    16: "bad_argument",
    17: "bus_error",
    18: "bad_identity",
    19: "engine_timeout",
    20: "phase_timeout",
    21: "snapshot_timeout",
    22: "rx_clock_stopped",
    23: "no_common_eye",
    24: "not_idle",
    25: "idle_withdrawn",
    26: "not_calibrated",
    7: "comparator_fault",
    27: "no_answer",
    28: "not_claimed",
}
CODES = {name: code for code, name in STATUS.items()}

# tx_result and rx_result values
NOT_RUN, TRIMMED, OUT_OF_RANGE, STUCK, NO_DECISION, NO_EYE, NO_FRAME, COMPARATOR_FAULT = range(8)

READ = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.POINTER(ctypes.c_uint32))
WRITE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
WAIT = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("wait", WAIT), ("context", ctypes.c_void_p)]


class Options(ctypes.Structure):
    _fields_ = [(name, ctypes.c_uint32) for name in (
        "settle", "votes_power_up", "votes_retrim", "decision_timeout", "step_wait",
        "coarse_step", "snapshots", "window", "poll_interval", "poll_limit", "walk_limit",
        "votes_confirm", "separation_limit", "answer_timeout")]


class State(ctypes.Structure):
    _fields_ = [
        ("calibrated", ctypes.c_uint32),
        ("tx_result", ctypes.c_uint8 * LANES),
        ("rx_result", ctypes.c_uint8 * LANES),
        ("trim_down", ctypes.c_uint8 * LANES),
        ("trim_up", ctypes.c_uint8 * LANES),
        ("flip", ctypes.c_uint8 * LANES * 2 * 2),
        ("estimate", ctypes.c_uint16 * LANES * 2),
        ("sense", ctypes.c_uint8 * LANES * 2 * 2),
        ("rotation", ctypes.c_uint8 * LANES),
        ("phase", ctypes.c_uint8),
        ("eye_left", ctypes.c_uint8),
        ("eye_right", ctypes.c_uint8),
        ("idle_lanes", ctypes.c_uint32),
        ("withdrawn_lanes", ctypes.c_uint32),
        ("realignments", ctypes.c_uint32),
    ]


class LibraryError(RuntimeError):
    pass


def build(build_dir):
    build_dir = Path(build_dir).resolve()
    result = subprocess.run(["make", "-C", str(SOURCE), f"BUILD={build_dir}"], capture_output=True, text=True)
    if result.returncode:
        raise LibraryError(f"calibration library build failed:\n{result.stdout}{result.stderr}")
    return build_dir / "libd2dcal.so"


class Library:
    ENTRY_POINTS = ("d2d_power_up", "d2d_search_levels", "d2d_train_phase", "d2d_align",
                    "d2d_retrim_levels", "d2d_retrim_phase", "d2d_service")

    def __init__(self, path=None):
        path = Path(path or os.environ.get("D2D_CAL_LIBRARY") or SOURCE / "build" / "libd2dcal.so")
        if not path.is_file():
            raise LibraryError(f"calibration library {path} not found (make -C calibration)")
        self.path = path
        self.handle = ctypes.CDLL(str(path))
        for name in self.ENTRY_POINTS:
            function = getattr(self.handle, name)
            function.argtypes = [ctypes.POINTER(Bus), ctypes.POINTER(Options), ctypes.POINTER(State)]
            function.restype = ctypes.c_int
        self.handle.d2d_default_options.argtypes = [ctypes.POINTER(Options)]
        self.handle.d2d_default_options.restype = None
        self.handle.d2d_status_name.argtypes = [ctypes.c_int]
        self.handle.d2d_status_name.restype = ctypes.c_char_p
        for name, structure in (("d2d_state_size", State), ("d2d_options_size", Options)):
            function = getattr(self.handle, name)
            function.restype = ctypes.c_uint32
            if function() != ctypes.sizeof(structure):
                raise LibraryError(f"{path}: {structure.__name__} is {function()} bytes in C and "
                                   f"{ctypes.sizeof(structure)} here")

    def default_options(self):
        options = Options()
        self.handle.d2d_default_options(ctypes.byref(options))
        return options

    def status_name(self, status):
        return self.handle.d2d_status_name(status).decode()

    def call(self, name, bus, options, state):
        return getattr(self.handle, name)(ctypes.byref(bus), ctypes.byref(options), ctypes.byref(state))


class BusAdapter:
    """Python callables as the library's bus. An exception in a callable ends the call as a bus error
    and is raised again by `check` once the library has returned."""

    def __init__(self, read, write, wait):
        self.error = None
        self._read, self._write, self._wait = read, write, wait
        self.bus = Bus(READ(self._on_read), WRITE(self._on_write), WAIT(self._on_wait), None)

    def _on_read(self, context, address, value):
        if self.error is not None:
            return 1
        try:
            result = self._read(address)
        except BaseException as error:  # noqa: BLE001
            self.error = error
            return 1
        if result is None:
            return 1
        value[0] = result & 0xFFFFFFFF
        return 0

    def _on_write(self, context, address, value):
        if self.error is not None:
            return 1
        try:
            return 0 if self._write(address, value) is not False else 1
        except BaseException as error:  # noqa: BLE001
            self.error = error
            return 1

    def _on_wait(self, context, word_clocks):
        if self.error is not None:
            return
        try:
            self._wait(word_clocks)
        except BaseException as error:  # noqa: BLE001
            self.error = error

    def check(self):
        if self.error is not None:
            raise self.error
