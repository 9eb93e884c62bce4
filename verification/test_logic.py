import cocotb
import numpy as np
from cocotb.triggers import ClockCycles, ValueChange

from verification.cases import bench, record, restore_calibration, save_calibration
from verification.harness import LANES, gray_word
from verification.library import NO_DECISION, NO_EYE, OUT_OF_RANGE, STUCK, TRIMMED, State
from verification.registers import RegisterMap

ALL = (1 << LANES) - 1
FRAMING_GRAY = gray_word([0] * 8 + [3] * 8)


async def field(setup, name, field_name, index=None):
    return setup.registers.get(name, field_name, await setup.read(name, index))


async def trim_codes(setup, name):
    codes = []
    for index in range(LANES // 4):
        value = await setup.read(name, index)
        codes += [setup.registers.get("trim_down", f"lane{slot}", value) for slot in range(4)]
    return codes


async def deliver_clean(setup, words=64, lanes=ALL):
    """Runs fabric words through the lanes and checks that each arrives once, in order."""
    start = list(setup.fabric.received)
    for lane in range(LANES):
        setup.fabric.strict[lane] = bool(lanes >> lane & 1)
    await setup.clock(words + 24)
    setup.fabric.strict[:] = False
    short = [lane for lane in range(LANES) if lanes >> lane & 1 and setup.fabric.received[lane] - start[lane] < words]
    assert not setup.fabric.errors, "fabric check: " + "; ".join(setup.fabric.errors[:5])
    assert not short, f"lanes {short} delivered fewer than {words} words"


async def quiet_lanes(setup, lanes):
    """Holds level 0 on lanes that a case does not use, which also keeps the simulation light."""
    for lane in range(LANES):
        if lanes >> lane & 1:
            await setup.write("lane_control", setup.registers.put("lane_control", mode=3), lane)


async def clear_and_wait(setup, snapshots=3):
    await setup.write("check_control", setup.registers.put("check_control", clear=1))
    await setup.wait_snapshots(snapshots)


# POWER-UP

def log_stages(setup, log):
    """Word clocks of the level search, phase training and alignment, split at their first writes."""
    registers = setup.registers
    trace = setup.trace
    if not trace:
        return
    controls = {registers.address("lane_control", lane) for lane in range(LANES)}
    phase_start = next((time for time, address, _ in trace if address == registers.address("phase")), None)
    align_start = next((time for time, address, value in trace if address in controls
                        and registers.get("lane_control", "mode", value) == 2), None)
    marks = [trace[0][0], phase_start, align_start, setup.now_ns()]
    names = ("level search", "phase training", "alignment and check")
    for name, begin, end in zip(names, marks, marks[1:]):
        if begin is not None and end is not None:
            log.info("%s: %.0f word clocks", name, (end - begin) / 8)


@cocotb.test(timeout_time=400, timeout_unit="us")
async def power_up_16_lanes(dut):
    setup = await bench(dut)
    status, clocks, state = await setup.run_library("d2d_power_up")
    record("cal_word_clocks", clocks)
    results = await setup.lane_results()
    log_stages(setup, dut._log)
    dut._log.info("power-up %s in %.0f word clocks, trim_down %s, trim_up %s, phase %d (eye %d to %d), "
                  "rotations %s", status, clocks, list(state.trim_down), list(state.trim_up), state.phase,
                  state.eye_left, state.eye_right, list(state.rotation))
    assert status == "ok", f"power-up returned {status}"
    assert results == [TRIMMED] * LANES, f"cal_result {results}"
    save_calibration(state)
    ready = await field(setup, "idle_status", "tx_ready")
    assert ready == ALL, f"tx_ready {ready:04x} after calibration"
    await deliver_clean(setup, words=128)


# LEVEL SEARCH FAILURES

def range_excess(model, vddq):
    """How far (V) each lane's worse middle level lies beyond its tap at the nearer rail code, negative inside."""
    nominal = model.vddq
    codes = model.trim_up, model.trim_down, model.trim_fixed
    try:
        model.vddq = vddq
        rails = []
        for code in (0, 31):
            model.set_trims(np.full(LANES, code), np.full(LANES, code), codes[2])
            rails.append(np.asarray(model.levels())[:, 1:3])
        taps = np.array([vddq / 3, 2 * vddq / 3])
        first, last = rails[0] - taps, rails[1] - taps
        outside = np.sign(first) == np.sign(last)
        nearer = np.minimum(np.abs(first), np.abs(last))
        return np.where(outside, nearer, -nearer).max(axis=1)
    finally:
        model.vddq = nominal
        model.set_trims(*codes)


def out_of_range_vddq(model, margin=0.0, step=0.002):
    """Lowest VDDQ above nominal, or failing that the highest below it, at which every lane has a middle
    level more than margin (V) beyond its trim range. The scan stops where the model's tables end."""
    nominal = model.vddq
    for direction in (1, -1):
        for count in range(1, int(nominal / step)):
            vddq = nominal + direction * count * step
            try:
                outside = range_excess(model, vddq) > margin
            except ValueError:
                break
            if outside.all():
                return vddq
    raise AssertionError("no VDDQ between zero and twice nominal puts every lane beyond its trim range")


@cocotb.test(timeout_time=200, timeout_unit="us")
async def vddq_beyond_trim_range(dut):
    setup = await bench(dut, receive=False)
    vddq = out_of_range_vddq(setup.model)
    setup.model.vddq = vddq + 0.03 if vddq > setup.model.vddq else vddq - 0.03
    dut._log.info("VDDQ %.3f V", setup.model.vddq)
    status, clocks, state = await setup.run_library("d2d_power_up")
    results = await setup.lane_results()
    codes = await trim_codes(setup, "trim_down"), await trim_codes(setup, "trim_up")
    assert status == "out_of_range", f"power-up returned {status}"
    assert results == [OUT_OF_RANGE] * LANES, f"cal_result {results}"
    assert codes == ([16] * LANES, [16] * LANES), f"codes {codes} changed on failed lanes"
    ready = await field(setup, "idle_status", "tx_ready")
    assert ready == 0, f"tx_ready {ready:04x} on failed lanes"


@cocotb.test(timeout_time=200, timeout_unit="us")
async def vddq_just_out_with_offset(dut):
    """The level lies a few mV beyond the rail code, less than the comparator's 10 mV offset, so one
    polarity still flips inside the range. The search must fail the lane all the same."""
    setup = await bench(dut, receive=False)
    model = setup.model
    vddq = out_of_range_vddq(model, margin=0.002)
    excess = range_excess(model, vddq)
    lanes = [lane for lane in range(LANES) if 0 < excess[lane] < 0.008]
    dut._log.info("VDDQ %.3f V, excess at the far rail %s mV, lanes just out %s", vddq,
                  np.round(excess * 1e3, 1).tolist(), lanes)
    assert lanes, "no lane lies less than 8 mV beyond its trim range"
    model.vddq = vddq
    model.comparator_offset = np.full(LANES, 0.010)
    status, _, _ = await setup.run_library("d2d_search_levels")
    results = await setup.lane_results()
    flagged = [lane for lane in lanes if results[lane] != OUT_OF_RANGE]
    assert not flagged, f"lanes {flagged} just out of range were not flagged (cal_result {results})"
    assert status == "out_of_range", f"level search returned {status}"


@cocotb.test(timeout_time=200, timeout_unit="us")
async def comparator_stuck(dut):
    setup = await bench(dut, receive=False)
    setup.stuck = 1 << 5
    status, _, _ = await setup.run_library("d2d_search_levels")
    results = await setup.lane_results()
    expected = [TRIMMED] * LANES
    expected[5] = STUCK
    assert results == expected, f"cal_result {results}"
    assert status == "stuck", f"level search returned {status}"


@cocotb.test(timeout_time=200, timeout_unit="us")
async def comparator_never_answers(dut):
    setup = await bench(dut, receive=False)
    setup.mute = 1 << 9
    status, clocks, _ = await setup.run_library("d2d_search_levels", limit_clocks=5000)
    results = await setup.lane_results()
    expected = [TRIMMED] * LANES
    expected[9] = NO_DECISION
    assert results == expected, f"cal_result {results}"
    assert status == "no_decision", f"level search returned {status}"
    dut._log.info("level search with a mute comparator: %.0f word clocks", clocks)

    # one engine step on the mute lane and a live one: time-out shown, only the live lane valid
    registers = setup.registers
    await setup.write("cal_lanes", registers.put("cal_lanes", mask=(1 << 9) | (1 << 2)))
    await setup.write("cal_control", registers.put("cal_control", start=1, votes=1, settle=2))
    for _ in range(100):
        status = await setup.read("cal_status")
        if registers.get("cal_status", "done", status):
            break
    summary = await setup.read("cal_summary")
    assert registers.get("cal_status", "timeout", status), f"cal_status {status:08x} shows no time-out"
    assert registers.get("cal_summary", "valid", summary) == 1 << 2, f"cal_summary {summary:08x}"


# PRBS CHECKER

@cocotb.test(timeout_time=100, timeout_unit="us")
async def all_zero_stream_loss_of_signal(dut):
    setup = await bench(dut)
    registers = setup.registers
    await setup.write("lane_control", registers.put("lane_control", mode=3, hold_level=0, check=1), 3)
    await setup.write("lane_control", registers.put("lane_control", mode=3, hold_level=2, check=1), 4)
    await setup.clock(16)
    await clear_and_wait(setup)
    los = await field(setup, "error_summary", "los")
    lane3 = await setup.read("lane_status", 3)
    assert registers.get("lane_status", "los", lane3), f"lane 3 at level 0 shows no loss of signal ({lane3:08x})"
    assert los == 1 << 3, f"loss of signal on lanes {los:04x}, only lane 3 holds level 0"


@cocotb.test(timeout_time=300, timeout_unit="us")
async def one_bit_error_counted_once(dut):
    setup = await bench(dut)
    state = await restore_calibration(setup)
    registers = setup.registers
    lane = 6
    await quiet_lanes(setup, ALL & ~(1 << lane))
    await setup.write("lane_control", registers.put("lane_control", mode=1, check=1, rotation=state.rotation[lane]),
                      lane)
    await setup.clock(16)
    await clear_and_wait(setup)
    before = await setup.read("lane_status", lane)
    assert registers.get("lane_status", "locked", before), f"checker not seeded ({before:08x})"
    assert registers.get("lane_status", "errors", before) == 0, f"errors before the injection ({before:08x})"
    setup.inject_symbol_error(lane)
    await setup.wait_snapshots(3)
    after = await setup.read("lane_status", lane)
    errors = registers.get("lane_status", "errors", after)
    assert errors == 1, f"one flipped bit counted {errors} times"


# RECEIVE CLOCK

@cocotb.test(timeout_time=300, timeout_unit="us")
async def stopped_receive_clock(dut):
    setup = await bench(dut, receive=False)
    await setup.stop_rx_clock()
    status, clocks, _ = await setup.run_library("d2d_power_up", limit_clocks=8000)
    results = await setup.lane_results()
    active = await field(setup, "rx_summary", "active")
    first = await field(setup, "snapshot_status", "sequence")
    await setup.clock(200)
    second = await field(setup, "snapshot_status", "sequence")
    dut._log.info("power-up with rx_ck250 stopped: %s after %.0f word clocks", status, clocks)
    assert status == "rx_clock_stopped", f"power-up returned {status}"
    assert results == [NO_EYE] * LANES, f"cal_result {results}"
    assert active == 0, f"active bits {active:04x} with rx_ck250 stopped"
    assert second != first, "snapshot sequence stopped with rx_ck250"


@cocotb.test(timeout_time=300, timeout_unit="us")
async def rx_word_at_rx_clock_phases(dut):
    setup = await bench(dut)
    await restore_calibration(setup)
    await deliver_clean(setup, words=32)
    # rx_ck250 rising edges land 1.0, 4.0, 7.0, 0.0 and 2.5 ns after those of pclk
    for shift in (3000, 3000, 1000, 2500):
        await setup.shift_rx_clock(shift)
        await setup.clock(24)
        dut._log.info("rx_ck250 moved %d ps later", shift)
        await deliver_clean(setup, words=32)


# ALIGNMENT

@cocotb.test(timeout_time=400, timeout_unit="us")
async def framing_all_16_rotations(dut):
    setup = await bench(dut)
    await restore_calibration(setup)
    registers = setup.registers
    lanes = (0, 5, 10, 15)
    await quiet_lanes(setup, ALL & ~sum(1 << lane for lane in lanes))
    for lane in lanes:
        await setup.write("lane_control", registers.put("lane_control", mode=2), lane)

    found = {lane: [] for lane in lanes}
    wrong_words = []
    for delay in range(16):
        setup.symbol_delay = delay
        # the new boundary needs the pipeline's latency to reach the matcher, then one whole snapshot
        await setup.clock(12)
        await setup.wait_snapshots(1)
        frames = await field(setup, "rx_summary", "frame_found")
        for lane in lanes:
            status = await setup.read("lane_status", lane)
            rotation = registers.get("lane_status", "frame_rotation", status)
            found[lane].append(rotation if frames >> lane & 1 else None)
            await setup.write("lane_control", registers.put("lane_control", mode=2, rotation=rotation, deliver=1),
                              lane)
        await setup.clock(12)
        for lane in lanes:
            words = list(setup.delivered[lane])[-3:]
            if words != [FRAMING_GRAY] * 3:
                wrong_words.append((delay, lane, [f"{word:08x}" for word in words]))
            await setup.write("lane_control", registers.put("lane_control", mode=2), lane)
    dut._log.info("frame rotation against symbol delay: %s", found)
    for lane in lanes:
        assert None not in found[lane], f"lane {lane}: framing word missed at some delay ({found[lane]})"
        assert sorted(found[lane]) == list(range(16)), f"lane {lane}: rotations {found[lane]} are not all 16"
    assert not wrong_words, f"words at the found rotation are not the framing word: {wrong_words[:4]}"


# RE-TRIM AND PHASE

@cocotb.test(timeout_time=400, timeout_unit="us")
async def retrim_idle_withdrawn(dut):
    setup = await bench(dut)
    state = await restore_calibration(setup)
    lane = 4
    codes = await trim_codes(setup, "trim_down"), await trim_codes(setup, "trim_up")
    await deliver_clean(setup, words=32)

    setup.fabric.strict[:] = True
    setup.fabric.strict[lane] = False
    dut.tx_idle.value = 1 << lane
    await setup.clock(4)
    retrim = cocotb.start_soon(setup.run_library("d2d_retrim_levels", state=state))
    for _ in range(400):
        await ClockCycles(dut.pclk, 1)
        if not dut.tx_ready.value.to_unsigned() >> lane & 1:
            break
    else:
        raise AssertionError("tx_ready never fell for the re-trim")
    await setup.clock(60)
    assert not dut.tx_ready.value.to_unsigned() >> lane & 1, "tx_ready rose during the re-trim"
    rises = []

    async def watch_ready():
        while True:
            await ValueChange(dut.tx_ready)
            if dut.tx_ready.value.to_unsigned() >> lane & 1:
                rises.append(setup.now_ns())
                return

    watcher = cocotb.start_soon(watch_ready())
    dut.tx_idle.value = 0
    withdrawn_at = setup.now_ns()
    status, clocks, state = await retrim
    after = await trim_codes(setup, "trim_down"), await trim_codes(setup, "trim_up")
    ready = await field(setup, "idle_status", "tx_ready")
    await setup.clock(64)
    setup.fabric.strict[:] = False
    dut._log.info("re-trim with the idle window withdrawn: %s, %.0f word clocks, withdrawn lanes %04x", status,
                  clocks, state.withdrawn_lanes)
    assert status == "idle_withdrawn", f"re-trim returned {status}"
    assert state.withdrawn_lanes == 1 << lane, f"withdrawn lanes {state.withdrawn_lanes:04x}"
    assert after == codes, "codes of the withdrawn lane were not restored"
    assert ready == ALL, f"tx_ready {ready:04x} after the re-trim"
    watcher.cancel()
    assert rises, "tx_ready did not rise after the withdrawal"
    dut._log.info("tx_ready back %.0f word clocks after the withdrawal", (rises[0] - withdrawn_at) / 8)
    assert rises[0] - withdrawn_at < 200 * 8, "tx_ready came back more than 200 word clocks after the withdrawal"
    assert not setup.fabric.errors, "fabric check: " + "; ".join(setup.fabric.errors[:5])
    behind = setup.fabric.in_flight(lane)
    assert 0 <= behind <= 16, f"lane {lane}: {behind} words sent but not delivered"


@cocotb.test(timeout_time=200, timeout_unit="us")
async def phase_held_by_live_lane(dut):
    setup = await bench(dut, receive=False)
    registers = setup.registers
    for lane in range(LANES):
        await setup.write("lane_control", registers.put("lane_control", mode=0), lane)
    dut.tx_idle.value = ALL & ~(1 << 7)
    start = await field(setup, "phase_status", "code")
    await setup.write("phase", registers.put("phase", target=start + 6, step_wait=1))
    await setup.clock(40)
    status = await setup.read("phase_status")
    assert registers.get("phase_status", "code", status) == start, f"phase moved with lane 7 live ({status:08x})"
    assert registers.get("phase_status", "held", status), f"held not shown ({status:08x})"

    state = State()
    state.calibrated = 1
    for lane in range(LANES):
        state.result[lane] = TRIMMED
    state.phase, state.eye_left, state.eye_right = start, start - 10, start + 10
    result, _, _ = await setup.run_library("d2d_retrim_phase", state=state)
    assert result == "not_idle", f"phase re-trim with lane 7 live returned {result}"

    dut.tx_idle.value = ALL
    await setup.clock(40)
    status = await setup.read("phase_status")
    assert registers.get("phase_status", "code", status) == start + 6, f"phase did not move when idle ({status:08x})"
    assert not registers.get("phase_status", "held", status), f"held still shown ({status:08x})"


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def retrim_20_without_drift(dut):
    setup = await bench(dut, receive=False)
    state = await restore_calibration(setup)
    registers = setup.registers
    victim = 5
    await quiet_lanes(setup, ALL & ~(0b111 << 4))
    for lane in (4, 6):
        await setup.write("lane_control", registers.put("lane_control", mode=1), lane)
    dut.tx_idle.value = 1 << victim
    start = (await trim_codes(setup, "trim_down"))[victim], (await trim_codes(setup, "trim_up"))[victim]
    walked = []
    statuses = []
    for _ in range(20):
        status, clocks, state = await setup.run_library("d2d_retrim_levels", state=state)
        statuses.append(status)
        walked.append(((await trim_codes(setup, "trim_down"))[victim], (await trim_codes(setup, "trim_up"))[victim]))
    dut._log.info("lane %d codes (down, up) from %s: %s, last re-trim %.0f word clocks", victim, start, walked, clocks)
    assert statuses == ["ok"] * 20, f"re-trims returned {statuses}"
    drift = max(max(abs(down - start[0]), abs(up - start[1])) for down, up in walked)
    assert drift <= 1, f"codes moved {drift} steps over 20 re-trims with no drift"


# REGISTERS

UNMAPPED = (0x014, 0x01C, 0x050, 0x05C, 0x074, 0x088, 0x08C, 0x098, 0x0FC, 0x102, 0x180, 0x7FC, 0xFFC)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def unmapped_address_pslverr(dut):
    setup = await bench(dut, receive=False)
    writable = [register for register in setup.registers.registers.values()
                if any(item.writable for item in register.fields)
                and register.name.split("[")[0] not in ("cal_control", "check_control")]
    before = [await setup.read_address(register.address) for register in writable]
    for address in UNMAPPED:
        await setup.write_address(address, 0xFFFFFFFF, error_expected=True)
        await setup.read_address(address, error_expected=True)
    after = [await setup.read_address(register.address) for register in writable]
    changed = [register.name for register, old, new in zip(writable, before, after) if old != new]
    assert not changed, f"registers changed by writes to unmapped addresses: {changed}"


@cocotb.test(timeout_time=100, timeout_unit="us")
async def register_reset_values(dut):
    setup = await bench(dut, receive=False)
    registers = RegisterMap()
    wrong = []
    for register in registers.registers.values():
        expected, mask = registers.reset_value(register.name)
        if not mask:
            continue
        value = await setup.read_address(register.address)
        if value & mask != expected:
            wrong.append(f"{register.name} {value & mask:08x} != {expected:08x}")
    assert not wrong, "reset values: " + "; ".join(wrong)
