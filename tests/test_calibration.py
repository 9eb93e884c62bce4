import ctypes

import pytest

from verification.library import (
    NO_DECISION, NO_EYE, OUT_OF_RANGE, STATUS, STUCK, TRIMMED, BusAdapter, Library, LibraryError, State, build,
)
from verification.registers import RegisterMap

LANES = 16
REGISTERS = RegisterMap()


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return Library(build(tmp_path_factory.mktemp("calibration")))


class Device:
    """Register-level double of the logic for the library's own tests: the engine answers at once from
    a comparator function, and PRBS errors follow a pass window in phase codes."""

    def __init__(self, comparator=None, window=None):
        self.values = {register.address: REGISTERS.reset_value(register.name)[0]
                       for register in REGISTERS.registers.values()}
        self.comparator = comparator
        self.window = window or (lambda lane, code: True)
        self.clock = 0
        self.clear_clock = 0
        self.rotation = [(3 * lane) % 16 for lane in range(LANES)]
        self.mute = set()
        self.stuck = set()
        self.rx_running = True
        self.idle = 0
        self.fail_reads = False
        self.starts = 0

    def field(self, name, field, index=None):
        return REGISTERS.get(name, field, self.values[REGISTERS.address(name, index)])

    def code(self, name, lane):
        return REGISTERS.get("trim_down", f"lane{lane % 4}", self.values[REGISTERS.address(name, lane // 4)])

    def lane_control(self, lane, field):
        return self.field("lane_control", field, lane)

    def read(self, address):
        if self.fail_reads:
            return None
        if address not in self.values:
            return None
        phase = self.field("phase", "target")
        if address == REGISTERS.address("phase_status"):
            return REGISTERS.put("phase_status", code=phase)
        if address == REGISTERS.address("idle_status"):
            ready = sum(1 << lane for lane in range(LANES) if self.lane_control(lane, "mode") == 0)
            return REGISTERS.put("idle_status", tx_idle=self.idle, tx_ready=ready)
        if address == REGISTERS.address("snapshot_status"):
            since = (self.clock - self.clear_clock) // 32 if self.rx_running else 0
            return REGISTERS.put("snapshot_status", sequence=(self.clock // 32) % 256, since_clear=min(since, 255))
        if address == REGISTERS.address("error_summary"):
            failing = sum(1 << lane for lane in range(LANES) if not self.window(lane, phase))
            return REGISTERS.put("error_summary", errors=failing)
        if address == REGISTERS.address("rx_summary"):
            framing = sum(1 << lane for lane in range(LANES) if self.lane_control(lane, "mode") == 2)
            return REGISTERS.put("rx_summary", frame_found=framing, active=0xFFFF if self.rx_running else 0)
        for lane in range(LANES):
            if address == REGISTERS.address("lane_status", lane):
                return REGISTERS.put("lane_status", frame_rotation=self.rotation[lane], frame_found=1, active=1)
        return self.values[address]

    def write(self, address, value):
        if address not in self.values:
            return False
        self.values[address] = value
        if address == REGISTERS.address("cal_control") and value & 1:
            self.run_engine()
        if address == REGISTERS.address("check_control") and value & 1:
            self.clear_clock = self.clock
        return True

    def wait(self, clocks):
        self.clock += clocks

    def run_engine(self):
        self.starts += 1
        mask = self.field("cal_lanes", "mask")
        select = self.field("cal_control", "select")
        swap = self.field("cal_control", "swap")
        votes = self.field("cal_control", "votes")
        decision = valid = 0
        for lane in range(LANES):
            if not mask >> lane & 1 or lane in self.mute:
                continue
            held = self.lane_control(lane, "hold_level") if self.lane_control(lane, "mode") == 3 else -1
            code = self.code("trim_up" if select else "trim_down", lane)
            ones = sum(bool(self.comparator(lane, held, code, select, swap)) or lane in self.stuck
                       for _ in range(votes))
            decision |= (2 * ones > votes) << lane
            valid |= 1 << lane
        self.values[REGISTERS.address("cal_summary")] = REGISTERS.put("cal_summary", decision=decision, valid=valid)
        self.values[REGISTERS.address("cal_status")] = REGISTERS.put("cal_status", done=1)


def linear_levels(crossing, offset=0.0):
    """Level 1 falls and level 2 rises by 2 mV a code, each meeting its tap at crossing[lane]."""
    def comparator(lane, held, code, select, swap):
        tap = 0.4 if select else 0.2
        slope = 0.002 if select else -0.002
        pad = tap + slope * (code - crossing[lane])
        bias = offset[lane] if hasattr(offset, "__len__") else offset
        return (tap + bias > pad) if swap else (pad + bias > tap)
    return comparator


def run(library, device, name="d2d_search_levels", state=None):
    adapter = BusAdapter(device.read, device.write, device.wait)
    state = state if state is not None else State()
    status = library.call(name, adapter.bus, library.default_options(), state)
    adapter.check()
    results = [REGISTERS.get("cal_result", f"lane{lane % 8}", device.values[REGISTERS.address("cal_result", lane // 8)])
               for lane in range(LANES)]
    return STATUS[status], state, results


# LEVEL SEARCH

@pytest.mark.parametrize("offset", [0.006, -0.006])
def test_search_takes_midpoint_of_both_polarities(library, offset):
    crossing = [10 + lane for lane in range(LANES)]
    device = Device(linear_levels(crossing, offset))
    status, state, results = run(library, device)
    assert status == "ok"
    assert results == [TRIMMED] * LANES
    # each polarity alone would sit 3 codes off, and the midpoint puts the code on the crossing
    assert list(state.trim_down) == crossing
    assert list(state.trim_up) == crossing
    assert [device.code("trim_down", lane) for lane in range(LANES)] == crossing
    assert [device.code("trim_up", lane) for lane in range(LANES)] == crossing


def test_search_fails_lane_with_one_polarity_at_a_rail(library):
    # level 1 sits 3.5 mV above the tap at code 31; a 10 mV offset lets the swapped polarity flip at 27
    crossing = [25] * LANES
    crossing[2] = 33
    offsets = [0.0] * LANES
    offsets[2] = 0.010
    device = Device(linear_levels(crossing, offsets))
    status, state, results = run(library, device)
    assert results[2] == OUT_OF_RANGE
    assert results[:2] + results[3:] == [TRIMMED] * (LANES - 1)
    assert status == "out_of_range"
    assert device.code("trim_down", 2) == 16


def test_search_flags_level_beyond_both_rails(library):
    crossing = [25] * LANES
    crossing[7] = 40
    crossing[8] = -5
    device = Device(linear_levels(crossing))
    status, _, results = run(library, device)
    assert results[7] == OUT_OF_RANGE and results[8] == OUT_OF_RANGE
    assert status == "out_of_range"


def test_search_flags_stuck_and_mute_comparators(library):
    device = Device(linear_levels([20] * LANES))
    device.stuck = {4}
    device.mute = {11}
    status, _, results = run(library, device)
    assert results[4] == STUCK
    assert results[11] == NO_DECISION
    assert results.count(TRIMMED) == LANES - 2
    assert status == "stuck"  # the first failed lane gives the status


def test_search_tests_the_rail_codes(library):
    device = Device(linear_levels([0.6] * 8 + [30.6] * 8))
    status, state, _ = run(library, device)
    assert status == "ok"
    assert list(state.trim_down) == [1] * 8 + [31] * 8


# PHASE TRAINING

def train(library, window):
    device = Device(linear_levels([16] * LANES), window)
    status, state, results = run(library, device, "d2d_power_up")
    return status, state, results, device


def test_phase_centre_of_common_eye(library):
    # every lane passes 40 to 80, lane 3 only 44 to 85; windows cut by the code range are not eyes
    def window(lane, code):
        low, high = (44, 85) if lane == 3 else (40, 80)
        return low <= code <= high or code <= 6 or code >= 118
    status, state, results, device = train(library, window)
    assert status == "ok"
    assert (state.eye_left, state.eye_right, state.phase) == (44, 80, 62)
    assert device.field("phase", "target") == 62
    assert list(state.rotation) == device.rotation
    assert [device.lane_control(lane, "mode") for lane in range(LANES)] == [0] * LANES
    assert [device.lane_control(lane, "deliver") for lane in range(LANES)] == [1] * LANES


@pytest.mark.parametrize("wide, narrow", [((20, 70), (90, 110)), ((80, 120), (10, 30))])
def test_phase_takes_the_wider_eye_in_either_order(library, wide, narrow):
    def window(lane, code):
        return wide[0] <= code <= wide[1] or narrow[0] <= code <= narrow[1]
    status, state, _, _ = train(library, window)
    assert status == "ok"
    assert (state.eye_left, state.eye_right) == wide


def test_lane_with_no_eye_is_left_out(library):
    def window(lane, code):
        return lane != 12 and 30 <= code <= 90
    status, state, results, _ = train(library, window)
    assert results[12] == NO_EYE
    assert results.count(TRIMMED) == LANES - 1
    assert status == "no_eye"
    assert state.phase == 60


def test_stopped_receive_clock_is_flagged(library):
    device = Device(linear_levels([16] * LANES))
    device.rx_running = False
    status, _, results = run(library, device, "d2d_power_up")
    assert status == "rx_clock_stopped"
    assert results == [NO_EYE] * LANES


# BAD INPUT

def test_bus_error_is_reported(library):
    device = Device(linear_levels([16] * LANES))
    device.fail_reads = True
    status, _, _ = run(library, device)
    assert status == "bus_error"


def test_null_bus_is_rejected(library):
    state = State()
    status = library.handle.d2d_power_up(None, ctypes.byref(library.default_options()), ctypes.byref(state))
    assert STATUS[status] == "bad_argument"


def test_wrong_identity_is_rejected(library):
    device = Device(linear_levels([16] * LANES))
    device.values[REGISTERS.address("id")] = REGISTERS.put("id", lanes=8, phase_bits=7, trim_bits=5)
    status, _, _ = run(library, device)
    assert status == "bad_identity"


def test_missing_library_fails(tmp_path):
    with pytest.raises(LibraryError):
        Library(tmp_path / "libd2dcal.so")


# RE-TRIM

def calibrated(library, crossing):
    device = Device(linear_levels(crossing), lambda lane, code: 40 <= code <= 80)
    status, state, _ = run(library, device, "d2d_power_up")
    assert status == "ok"
    return device, state


def test_retrim_takes_a_large_drift_at_once(library):
    crossing = [16] * LANES
    device, state = calibrated(library, crossing)
    crossing[:] = [21] * LANES
    device.idle = 0xFFFF
    status, state, _ = run(library, device, "d2d_retrim_levels", state)
    assert status == "ok"
    assert list(state.trim_down) == [21] * LANES
    assert [device.code("trim_up", lane) for lane in range(LANES)] == [21] * LANES
    assert [device.lane_control(lane, "mode") for lane in range(LANES)] == [0] * LANES


def test_retrim_follows_a_small_drift_over_several_runs(library):
    crossing = [16] * LANES
    device, state = calibrated(library, crossing)
    crossing[:] = [17] * LANES
    device.idle = 0xFFFF
    codes = []
    for _ in range(10):
        status, state, _ = run(library, device, "d2d_retrim_levels", state)
        assert status == "ok"
        codes.append(device.code("trim_down", 0))
    assert codes[0] == 16 and codes[-1] == 17
    assert codes == sorted(codes)


def test_retrim_gives_codes_back_when_idle_ends(library):
    crossing = [16] * LANES
    device, state = calibrated(library, crossing)
    crossing[:] = [21] * LANES
    device.idle = 0xFFFF
    engine = device.run_engine
    starts = device.starts

    def withdraw_lane_3():
        engine()
        if device.starts - starts == 3:
            device.idle &= ~(1 << 3)
    device.run_engine = withdraw_lane_3
    status, state, _ = run(library, device, "d2d_retrim_levels", state)
    assert status == "idle_withdrawn"
    assert state.withdrawn_lanes == 1 << 3
    assert device.code("trim_down", 3) == 16 and device.code("trim_up", 3) == 16
    assert device.code("trim_down", 2) == 21
    assert device.lane_control(3, "mode") == 0 and device.lane_control(3, "deliver") == 1


def test_retrim_needs_an_idle_lane(library):
    device, state = calibrated(library, [16] * LANES)
    before = dict(device.values)
    status, _, _ = run(library, device, "d2d_retrim_levels", state)
    assert status == "not_idle"
    assert device.values == before


def test_retrim_needs_a_calibration(library):
    device = Device(linear_levels([16] * LANES))
    device.idle = 0xFFFF
    status, _, _ = run(library, device, "d2d_retrim_levels")
    assert status == "not_calibrated"


# PHASE RE-TRIM

def test_phase_retrim_follows_a_moved_eye(library):
    eye = [40, 80]
    device = Device(linear_levels([16] * LANES), lambda lane, code: eye[0] <= code <= eye[1])
    status, state, _ = run(library, device, "d2d_power_up")
    assert status == "ok" and state.phase == 60
    eye[:] = [43, 83]
    device.idle = 0xFFFF
    status, state, _ = run(library, device, "d2d_retrim_phase", state)
    assert status == "ok"
    assert (state.eye_left, state.eye_right, state.phase) == (43, 83, 63)
    assert device.field("phase", "target") == 63
    assert [device.lane_control(lane, "mode") for lane in range(LANES)] == [0] * LANES


def test_phase_retrim_waits_for_every_lane(library):
    device = Device(linear_levels([16] * LANES), lambda lane, code: 40 <= code <= 80)
    status, state, _ = run(library, device, "d2d_power_up")
    assert status == "ok"
    device.idle = 0xFFFF & ~(1 << 9)
    status, state, _ = run(library, device, "d2d_retrim_phase", state)
    assert status == "not_idle"
    assert device.field("phase", "target") == 60


def test_phase_retrim_goes_back_when_idle_ends(library):
    eye = [40, 80]
    device = Device(linear_levels([16] * LANES), lambda lane, code: eye[0] <= code <= eye[1])
    status, state, _ = run(library, device, "d2d_power_up")
    assert status == "ok"
    eye[:] = [44, 84]
    device.idle = 0xFFFF
    read = device.read
    probes = []

    def withdraw_after_two_probes(address):
        if address == REGISTERS.address("error_summary"):
            probes.append(address)
            if len(probes) == 2:
                device.idle &= ~(1 << 2)
        return read(address)
    device.read = withdraw_after_two_probes
    status, state, _ = run(library, device, "d2d_retrim_phase", state)
    assert status == "idle_withdrawn"
    assert device.field("phase", "target") == 60
    assert [device.lane_control(lane, "mode") for lane in range(LANES)] == [0] * LANES
    assert (state.eye_left, state.eye_right) == (40, 80)
