import ctypes
import random

import pytest

from verification.library import (
    COMPARATOR_FAULT, DATA_LANES, LANES, NO_DECISION, NO_EYE, OUT_OF_RANGE, STATUS, STUCK, TRIMMED, VALID_LANE,
    BusAdapter, Library, LibraryError, State, build,
)
from verification.registers import RegisterMap
from verification.statistics import lane_fields

REGISTERS = RegisterMap()
TX_FIELDS = REGISTERS["lane_control[0]"].field("mode").mask | REGISTERS["lane_control[0]"].field("hold_level").mask


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return Library(build(tmp_path_factory.mktemp("calibration")))


class Device:
    """Register-level double of the logic for the library's own tests: the engine answers at once from
    a comparator function, the local window and far requests are granted at once, and PRBS errors
    follow a pass window in phase codes."""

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
        self.asked = [0] * LANES  # engine steps that clocked each lane
        self.engine_done = True
        self.grant = True
        self.sequence = 0
        self.far_source = 0
        self.far_answers = True     # the far die acknowledges requests
        self.requests = []          # sources asked of the far die, in order
        self.unclaimed_changes = 0  # transmit fields of lane_control changed outside a granted window

    def field(self, name, field, index=None):
        return REGISTERS.get(name, field, self.values[REGISTERS.address(name, index)])

    def code(self, name, lane):
        address, field = lane_fields(REGISTERS, name, LANES)[lane]
        return (self.values[address] & field.mask) >> field.lsb

    def lane_control(self, lane, field):
        return self.field("lane_control", field, lane)

    def results(self, name="tx_result"):
        return [(self.values[address] & field.mask) >> field.lsb
                for address, field in lane_fields(REGISTERS, name, LANES)]

    def claimed(self):
        return self.grant and self.field("link_control", "claim") == 1

    def read(self, address):
        if self.fail_reads:
            return None
        if address not in self.values:
            return None
        phase = self.field("phase", "target")
        everyone = (1 << LANES) - 1
        framing = self.far_source == 2
        if address == REGISTERS.address("phase_status"):
            return REGISTERS.put("phase_status", code=phase)
        if address == REGISTERS.address("idle_status"):
            ready = sum(1 << lane for lane in range(DATA_LANES) if self.lane_control(lane, "mode") == 0)
            return REGISTERS.put("idle_status", tx_idle=self.idle & 0xFFFF, tx_ready=ready)
        if address == REGISTERS.address("snapshot_status"):
            since = (self.clock - self.clear_clock) // 32 if self.rx_running else 0
            return REGISTERS.put("snapshot_status", sequence=(self.clock // 32) % 256, since_clear=min(since, 255))
        if address == REGISTERS.address("error_summary"):
            failing = sum(1 << lane for lane in range(LANES) if not self.window(lane, phase))
            return REGISTERS.put("error_summary", errors=failing)
        if address == REGISTERS.address("frame_summary"):
            return REGISTERS.put("frame_summary", frame_found=everyone if framing else 0)
        if address == REGISTERS.address("active_summary"):
            return REGISTERS.put("active_summary", active=everyone if self.rx_running else 0)
        if address == REGISTERS.address("link_status"):
            return REGISTERS.put("link_status", claimed=int(self.claimed()),
                                 announced=self.field("link_control", "state"))
        if address == REGISTERS.address("request_status"):
            acked = int(self.far_answers)
            return REGISTERS.put("request_status", sequence=self.sequence, acked=acked,
                                 window=int(acked and self.far_source != 0))
        for lane in range(LANES):
            if address == REGISTERS.address("lane_status", lane):
                return REGISTERS.put("lane_status", frame_rotation=self.rotation[lane], frame_found=int(framing),
                                     active=int(self.rx_running))
        return self.values[address]

    def write(self, address, value):
        if address not in self.values:
            return False
        for lane in range(LANES):
            if address == REGISTERS.address("lane_control", lane) and not self.claimed():
                if (value ^ self.values[address]) & TX_FIELDS:
                    self.unclaimed_changes += 1
        if address == REGISTERS.address("request"):
            if REGISTERS.get("request", "send", value):
                self.sequence = (self.sequence + 1) % 16
                self.far_source = REGISTERS.get("request", "source", value)
                self.requests.append(self.far_source)
            value &= ~REGISTERS.put("request", send=1)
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
        if not self.engine_done:
            self.values[REGISTERS.address("cal_status")] = REGISTERS.put("cal_status", busy=1)
            return
        mask = self.field("cal_lanes", "mask")
        select = self.field("cal_control", "select")
        swap = self.field("cal_control", "swap")
        votes = self.field("cal_control", "votes")
        decision = valid = unanimous = 0
        for lane in range(LANES):
            self.asked[lane] += mask >> lane & 1
            if not mask >> lane & 1 or lane in self.mute:
                continue
            held = self.lane_control(lane, "hold_level") if self.lane_control(lane, "mode") == 3 else -1
            code = self.code("trim_up" if select else "trim_down", lane)
            ones = sum(bool(self.comparator(lane, held, code, select, swap)) or lane in self.stuck
                       for _ in range(votes))
            decision |= (2 * ones > votes) << lane
            valid |= 1 << lane
            unanimous |= (ones in (0, votes)) << lane
        self.values[REGISTERS.address("cal_decision")] = REGISTERS.put("cal_decision", decision=decision)
        self.values[REGISTERS.address("cal_valid")] = REGISTERS.put("cal_valid", valid=valid)
        self.values[REGISTERS.address("cal_unanimous")] = REGISTERS.put("cal_unanimous", unanimous=unanimous)
        self.values[REGISTERS.address("cal_status")] = REGISTERS.put(
            "cal_status", done=1, timeout=int(valid != mask), split=int(unanimous != valid))


def linear_levels(crossing, offset=0.0, noise=0.0, seed=1):
    """Level 1 falls and level 2 rises by 2 mV a code, each meeting its tap at crossing[lane]. noise is
    the comparator's rms noise in volts, the same on every lane or one value a lane."""
    draw = random.Random(seed)

    def comparator(lane, held, code, select, swap):
        tap = 0.4 if select else 0.2
        slope = 0.002 if select else -0.002
        pad = tap + slope * (code - crossing[lane])
        bias = offset[lane] if hasattr(offset, "__len__") else offset
        sigma = noise[lane] if hasattr(noise, "__len__") else noise
        if sigma:
            bias += draw.gauss(0.0, sigma)
        return (tap + bias > pad) if swap else (pad + bias > tap)
    return comparator


def swap_blind(comparator, lanes):
    """The swap input of these lanes does nothing."""
    def blind(lane, held, code, select, swap):
        return comparator(lane, held, code, select, 0 if lane in lanes else swap)
    return blind


def run(library, device, name="d2d_search_levels", state=None, options=None):
    adapter = BusAdapter(device.read, device.write, device.wait)
    state = state if state is not None else State()
    status = library.call(name, adapter.bus, options or library.default_options(), state)
    adapter.check()
    return STATUS[status], state, device.results()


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


def test_search_runs_in_a_local_window_and_keeps_receive_fields(library):
    device = Device(linear_levels([16] * LANES))
    receive = REGISTERS.put("lane_control", mode=3, rotation=5, check=1, deliver=1)
    for lane in range(LANES):
        device.values[REGISTERS.address("lane_control", lane)] = receive
    device.stuck = {6}
    status, _, results = run(library, device)
    assert status == "stuck"
    assert device.unclaimed_changes == 0
    assert device.field("link_control", "claim") == 0
    assert [device.lane_control(lane, "mode") for lane in range(LANES)] == [3 if lane == 6 else 0
                                                                            for lane in range(LANES)]
    assert device.lane_control(6, "hold_level") == 0
    assert {(device.lane_control(lane, "rotation"), device.lane_control(lane, "check"),
             device.lane_control(lane, "deliver")) for lane in range(LANES)} == {(5, 1, 1)}


def test_two_dies_search_side_by_side(library):
    # die B's whole search runs inside die A's first wait, so any state kept outside the caller's
    # structures would mix the two
    first = Device(linear_levels([12] * LANES, 0.004))
    second = Device(linear_levels([20] * LANES, -0.004))
    inner = {}
    wait = first.wait

    def wait_and_run_second(clocks):
        if not inner:
            inner["run"] = run(library, second)
        wait(clocks)
    first.wait = wait_and_run_second
    status, state, results = run(library, first)
    assert (status, results, list(state.trim_down)) == ("ok", [TRIMMED] * LANES, [12] * LANES)
    status, state, results = inner["run"]
    assert (status, results, list(state.trim_down)) == ("ok", [TRIMMED] * LANES, [20] * LANES)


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
    device = Device(linear_levels([0.6] * 8 + [30.6] * 9))
    status, state, _ = run(library, device)
    assert status == "ok"
    assert list(state.trim_down) == [1] * 8 + [31] * 9


def test_confirmation_codes_are_clamped_at_the_rails(library):
    # flips at codes 1 and 31 put the confirmation codes beyond the rails, where an unclamped code
    # would wrap in the 5-bit field onto the wrong side of the flip
    crossing = [16] * LANES
    crossing[3], crossing[12] = 0.6, 30.6
    device = Device(linear_levels(crossing))
    status, state, results = run(library, device)
    assert status == "ok"
    assert results == [TRIMMED] * LANES
    assert (state.trim_down[3], state.trim_down[12]) == (1, 31)
    assert list(state.flip[0][0])[3] == 1 and list(state.flip[0][1])[12] == 31


@pytest.mark.parametrize("offset", [0.010, -0.010])
def test_swap_blind_comparator_is_faulty(library, offset):
    # both polarities flip at one code in one sense, which no working comparator does
    crossing = [16] * LANES
    device = Device(swap_blind(linear_levels(crossing, offset), {9}))
    status, state, results = run(library, device)
    assert results[9] == COMPARATOR_FAULT
    assert results.count(TRIMMED) == LANES - 1
    assert status == "comparator_fault"
    assert (device.code("trim_down", 9), device.code("trim_up", 9)) == (16, 16)
    assert device.lane_control(9, "mode") == 3 and device.lane_control(9, "hold_level") == 0


@pytest.mark.parametrize("seed", [1, 2, 3])
def test_noisy_comparator_is_faulty(library, seed):
    noise = [0.001] * LANES
    noise[5] = 0.020
    device = Device(linear_levels([16] * LANES, noise=noise, seed=seed))
    status, _, results = run(library, device)
    assert results[5] == COMPARATOR_FAULT
    assert results[:5] + results[6:] == [TRIMMED] * (LANES - 1)
    assert status == "comparator_fault"


@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_healthy_comparator_with_offset_and_noise_passes(library, offset):
    crossing = [10.5 + 0.5 * lane for lane in range(LANES)]
    device = Device(linear_levels(crossing, offset, noise=0.001, seed=7))
    status, state, results = run(library, device)
    assert status == "ok"
    assert results == [TRIMMED] * LANES
    for lane in range(LANES):
        assert abs(state.trim_down[lane] - crossing[lane]) <= 1
        assert abs(state.trim_up[lane] - crossing[lane]) <= 1


def test_separation_beyond_the_limit_is_faulty(library):
    # crossings a quarter code off put 10 mV of offset 10 codes apart and 11 mV 11 codes apart
    crossing = [15.25] * LANES
    offsets = [0.0] * LANES
    offsets[2], offsets[3] = 0.010, -0.010
    offsets[4], offsets[5] = 0.011, -0.011
    options = library.default_options()
    options.separation_limit = 10
    device = Device(linear_levels(crossing, offsets))
    status, state, results = run(library, device, options=options)
    assert [abs(state.flip[0][0][lane] - state.flip[0][1][lane]) for lane in (2, 3, 4, 5)] == [10, 10, 11, 11]
    assert results[2:4] == [TRIMMED, TRIMMED]
    assert results[4:6] == [COMPARATOR_FAULT, COMPARATOR_FAULT]
    assert results.count(TRIMMED) == LANES - 2
    assert status == "comparator_fault"


def test_search_waits_for_the_local_window(library):
    device = Device(linear_levels([16] * LANES))
    device.grant = False
    before = {lane: device.values[REGISTERS.address("lane_control", lane)] for lane in range(LANES)}
    status, _, results = run(library, device)
    assert status == "not_claimed"
    assert device.starts == 0
    assert {lane: device.values[REGISTERS.address("lane_control", lane)] for lane in range(LANES)} == before
    assert device.field("link_control", "claim") == 0


def test_engine_time_out_releases_the_window(library):
    device = Device(linear_levels([16] * LANES))
    device.engine_done = False
    status, _, results = run(library, device)
    assert status == "engine_timeout"
    assert results == [NO_DECISION] * LANES
    assert device.field("link_control", "claim") == 0
    assert [device.lane_control(lane, "mode") for lane in range(LANES)] == [3] * LANES
    assert [device.lane_control(lane, "hold_level") for lane in range(LANES)] == [0] * LANES
    assert [device.code("trim_down", lane) for lane in range(LANES)] == [16] * LANES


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
    status, state, results, device = train(library, window)
    received = device.results("rx_result")
    assert received[12] == NO_EYE
    assert received.count(TRIMMED) == LANES - 1
    # the far die's lane 12 failing here says nothing of this die's own driver
    assert results == [TRIMMED] * LANES
    assert status == "no_eye"
    assert state.phase == 60


def test_stopped_receive_clock_is_flagged(library):
    device = Device(linear_levels([16] * LANES))
    device.rx_running = False
    status, _, results = run(library, device, "d2d_power_up")
    assert status == "rx_clock_stopped"
    assert device.results("rx_result") == [NO_EYE] * LANES
    assert results == [TRIMMED] * LANES
    assert device.requests[-1] == 0, "the far die's window was not resumed"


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

RECEIVE = REGISTERS.put("lane_control", rotation=5, check=0, deliver=1)


def calibrated(library, crossing, comparator=None):
    """A level search, with the receive side as the phase training would leave it."""
    device = Device(comparator or linear_levels(crossing))
    for lane in range(LANES):
        device.values[REGISTERS.address("lane_control", lane)] = RECEIVE
    status, state, _ = run(library, device)
    assert status == "ok"
    state.calibrated = 1
    return device, state


def receive_fields(device):
    return [device.values[REGISTERS.address("lane_control", lane)] & ~TX_FIELDS for lane in range(LANES)]


def test_retrim_takes_a_large_drift_at_once(library):
    crossing = [16] * LANES
    device, state = calibrated(library, crossing)
    crossing[:] = [21] * LANES
    device.idle = 0xFFFF
    status, state, _ = run(library, device, "d2d_retrim_levels", state)
    assert status == "ok"
    assert state.idle_lanes == (1 << LANES) - 1
    assert list(state.trim_down) == [21] * LANES
    assert [device.code("trim_up", lane) for lane in range(LANES)] == [21] * LANES
    assert [device.lane_control(lane, "mode") for lane in range(LANES)] == [0] * LANES
    assert receive_fields(device) == [RECEIVE] * LANES
    assert device.unclaimed_changes == 0
    assert device.field("link_control", "claim") == 0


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
    # the valid lane's window ends with any data lane's
    assert state.withdrawn_lanes == 1 << 3 | 1 << VALID_LANE
    for lane in (3, VALID_LANE):
        assert device.code("trim_down", lane) == 16 and device.code("trim_up", lane) == 16
        assert device.lane_control(lane, "mode") == 0
    assert device.code("trim_down", 2) == 21
    assert receive_fields(device) == [RECEIVE] * LANES
    assert device.unclaimed_changes == 0


def test_valid_lane_waits_for_every_data_lane(library):
    crossing = [16] * LANES
    device, state = calibrated(library, crossing)
    crossing[:] = [21] * LANES
    device.idle = 0xFFFF & ~(1 << 7)
    status, state, _ = run(library, device, "d2d_retrim_levels", state)
    assert status == "ok"
    assert state.idle_lanes == 0xFFFF & ~(1 << 7)
    assert [device.code("trim_down", lane) for lane in range(LANES)] == [16 if lane in (7, VALID_LANE) else 21
                                                                          for lane in range(LANES)]
    device.idle = 0xFFFF
    status, state, _ = run(library, device, "d2d_retrim_levels", state)
    assert status == "ok"
    assert state.idle_lanes == (1 << LANES) - 1
    assert device.code("trim_down", VALID_LANE) == 21 and device.code("trim_up", VALID_LANE) == 21


def test_missing_decision_in_a_retrim_fails_the_lane(library):
    crossing = [16] * LANES
    device, state = calibrated(library, crossing)
    crossing[:] = [21] * LANES
    device.idle = 0xFFFF
    device.mute = {5}
    asked = device.asked[5]
    status, state, results = run(library, device, "d2d_retrim_levels", state)
    assert status == "no_decision"
    assert device.asked[5] == asked + 1
    assert results[5] == NO_DECISION
    assert results.count(TRIMMED) == LANES - 1
    assert (state.trim_down[5], state.trim_up[5]) == (16, 16)
    assert (device.code("trim_down", 5), device.code("trim_up", 5)) == (16, 16)
    assert device.lane_control(5, "mode") == 0
    assert device.code("trim_down", 4) == 21
    assert receive_fields(device) == [RECEIVE] * LANES
    assert device.field("link_control", "claim") == 0


def test_walk_at_its_limit_fails_the_lane(library):
    # 8 codes of drift take more than the 2 + walk_limit steps a polarity may walk
    crossing = [16] * LANES
    device, state = calibrated(library, crossing)
    crossing[11] = 24
    device.idle = 0xFFFF
    status, state, results = run(library, device, "d2d_retrim_levels", state)
    assert status == "no_decision"
    assert results[11] == NO_DECISION
    assert results.count(TRIMMED) == LANES - 1
    assert (device.code("trim_down", 11), device.code("trim_up", 11)) == (16, 16)
    assert device.lane_control(11, "mode") == 0


def test_retrim_releases_the_window_after_an_engine_time_out(library):
    crossing = [16] * LANES
    device, state = calibrated(library, crossing)
    crossing[:] = [18] * LANES
    device.idle = 0xFFFF
    device.engine_done = False
    status, state, _ = run(library, device, "d2d_retrim_levels", state)
    assert status == "engine_timeout"
    assert device.field("link_control", "claim") == 0
    assert [device.code("trim_down", lane) for lane in range(LANES)] == [16] * LANES
    assert [device.lane_control(lane, "mode") for lane in range(LANES)] == [0] * LANES
    assert receive_fields(device) == [RECEIVE] * LANES


def test_retrim_waits_for_the_local_window(library):
    device, state = calibrated(library, [16] * LANES)
    device.idle = 0xFFFF
    device.grant = False
    starts = device.starts
    status, _, _ = run(library, device, "d2d_retrim_levels", state)
    assert status == "not_claimed"
    assert device.starts == starts
    assert [device.lane_control(lane, "mode") for lane in range(LANES)] == [0] * LANES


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


def test_phase_retrim_needs_the_far_window(library):
    """Without an acknowledgement the code never moves, and the request is withdrawn by a resume."""
    device = Device(linear_levels([16] * LANES), lambda lane, code: 40 <= code <= 80)
    status, state, _ = run(library, device, "d2d_power_up")
    assert status == "ok"
    device.far_answers = False
    device.requests.clear()
    options = library.default_options()
    options.answer_timeout = 200
    status, state, _ = run(library, device, "d2d_retrim_phase", state, options)
    assert status == "no_answer"
    assert device.field("phase", "target") == 60
    assert device.requests[0] == 1 and device.requests[-1] == 0


def test_phase_retrim_goes_back_when_an_edge_is_lost(library):
    eye = [40, 80]
    device = Device(linear_levels([16] * LANES), lambda lane, code: eye[0] <= code <= eye[1])
    status, state, _ = run(library, device, "d2d_power_up")
    assert status == "ok"
    # the eye grew past the walk limit on both sides, so no edge is seen
    eye[:] = [20, 100]
    device.requests.clear()
    status, state, _ = run(library, device, "d2d_retrim_phase", state)
    assert status == "no_eye"
    assert device.field("phase", "target") == 60
    assert [device.lane_control(lane, "deliver") for lane in range(LANES)] == [1] * LANES
    assert (state.eye_left, state.eye_right) == (40, 80)
    assert device.requests == [1, 0]