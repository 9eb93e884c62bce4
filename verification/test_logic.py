import cocotb
import numpy as np
from cocotb.triggers import ValueChange

from verification.cases import (
    link_bench, power_up_link, record, restore_link, save_link, wait_link_ready,
)
from verification.harness import DATA_LANES, LANES
from verification.library import COMPARATOR_FAULT, NO_DECISION, NO_EYE, OUT_OF_RANGE, STUCK, TRIMMED
from verification.registers import RegisterMap

ALL = (1 << LANES) - 1
DATA = (1 << DATA_LANES) - 1


# TRAFFIC

def watch(link, lanes=DATA):
    """Marks every delivered word of both directions as checked, and returns the counts to compare."""
    for die in link.dies:
        for lane in range(DATA_LANES):
            die.fabric.strict[lane] = bool(lanes >> lane & 1)
    return {die.name: (list(die.fabric.received), list(die.fabric.lost), list(die.fabric.foreign),
                       len(die.fabric.errors)) for die in link.dies}


def traffic_report(link, before):
    """Per sending die: words delivered, lost and non-fabric words delivered since before."""
    report = {}
    for die in link.dies:
        received, lost, foreign, errors = before[die.name]
        report[die.name] = {
            "delivered": sum(die.fabric.received) - sum(received),
            "lost": sum(die.fabric.lost) - sum(lost),
            "foreign": sum(die.fabric.foreign) - sum(foreign),
            "errors": die.fabric.errors[errors:],
        }
    return report


def unwatch(link):
    for die in link.dies:
        die.fabric.strict[:] = False


async def deliver_clean(link, words=64, lanes=DATA):
    """Runs fabric words both ways and checks that each arrives once, in order, on every lane."""
    start = {die.name: list(die.fabric.received) for die in link.dies}
    before = watch(link, lanes)
    await link.a.clock(words + 32)
    report = traffic_report(link, before)
    unwatch(link)
    for die in link.dies:
        short = [lane for lane in range(DATA_LANES)
                 if lanes >> lane & 1 and die.fabric.received[lane] - start[die.name][lane] < words]
        assert not report[die.name]["errors"], f"from die {die.name}: " + "; ".join(report[die.name]["errors"][:5])
        assert not short, f"from die {die.name}: lanes {short} delivered fewer than {words} words"


def tail_in_flight(link):
    """Words sent but not yet delivered, per sending die; a few words of pipeline at most."""
    return {die.name: max(die.fabric.in_flight(lane) for lane in range(DATA_LANES)) for die in link.dies}


async def field(die, name, field_name, index=None):
    return die.registers.get(name, field_name, await die.read(name, index))


async def service(link, die, every=200, stop=None):
    """Calls the library's link service on one die now and then, as a system would."""
    while stop is None or not stop():
        await die.clock(every)
        await die.run_library("d2d_service", limit_clocks=8000)


# POWER-UP

def log_stages(link, log):
    registers = link.registers
    for die in link.dies:
        marks = []
        for time, address, value in die.trace:
            if address == registers.address("request"):
                marks.append(f"{(time - die.release_ns) / 8:.0f} request {registers.get('request', 'source', value)}")
            elif address == registers.address("link_control"):
                marks.append(f"{(time - die.release_ns) / 8:.0f} state {registers.get('link_control', 'state', value)}")
        log.info("die %s, word clocks from its release: %s", die.name, ", ".join(marks))


@cocotb.test(timeout_time=600, timeout_unit="us")
async def power_up_two_dies(dut):
    link = await link_bench(dut)
    status_a, status_b, clocks = await power_up_link(link)
    record("cal_word_clocks", clocks)
    log_stages(link, dut._log)
    for die in link.dies:
        dut._log.info("die %s: trim_down %s, trim_up %s, phase %d (eye %d to %d), rotations %s", die.name,
                      list(die.state.trim_down), list(die.state.trim_up), die.state.phase, die.state.eye_left,
                      die.state.eye_right, list(die.state.rotation))
    dut._log.info("two-die power-up, resets 64 word clocks apart: %s and %s in %.0f word clocks",
                  status_a, status_b, clocks)
    assert (status_a, status_b) == ("ok", "ok"), f"power-up returned {status_a} and {status_b}"
    for die in link.dies:
        for name in ("tx_result", "rx_result"):
            results = await die.results(name)
            assert results == [TRIMMED] * LANES, f"die {die.name} {name} {results}"
    save_link(link)
    await wait_link_ready(link)
    await deliver_clean(link, words=128)
    for die in link.dies:
        assert not die.fabric.errors, f"from die {die.name} since the start: " + "; ".join(die.fabric.errors[:5])
    assert clocks <= 4000, f"two-die power-up took {clocks:.0f} word clocks"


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


@cocotb.test(timeout_time=600, timeout_unit="us")
async def vddq_beyond_trim_range(dut):
    """The shared rail leaves the trim range on both dies: both searches fail every lane, nothing hangs
    and no lane takes fabric words."""
    link = await link_bench(dut)
    vddq = out_of_range_vddq(link.a.tx_model)
    beyond = vddq + 0.03 if vddq > link.a.tx_model.vddq else vddq - 0.03
    for die in link.dies:
        die.tx_model.vddq = beyond
    dut._log.info("shared VDDQ %.3f V", beyond)
    status_a, status_b, clocks = await power_up_link(link, limit_clocks=12000)
    dut._log.info("power-up beyond the trim range: %s and %s in %.0f word clocks", status_a, status_b, clocks)
    for die, status in zip(link.dies, (status_a, status_b)):
        results = await die.results("tx_result")
        codes = await die.trim_codes("trim_down"), await die.trim_codes("trim_up")
        ready = await field(die, "idle_status", "tx_ready")
        assert status == "out_of_range", f"die {die.name}: power-up returned {status}"
        assert results == [OUT_OF_RANGE] * LANES, f"die {die.name} tx_result {results}"
        assert codes == ([16] * LANES, [16] * LANES), f"die {die.name}: codes {codes} changed on failed lanes"
        assert ready == 0, f"die {die.name}: tx_ready {ready:04x} on failed lanes"


@cocotb.test(timeout_time=200, timeout_unit="us")
async def vddq_just_out_with_offset(dut):
    """The level lies a few mV beyond the rail code, less than the comparator's 10 mV offset, so one
    polarity still flips inside the range. The search must fail the lane all the same."""
    link = await link_bench(dut)
    model = link.a.tx_model
    vddq = out_of_range_vddq(model, margin=0.002)
    excess = range_excess(model, vddq)
    lanes = [lane for lane in range(LANES) if 0 < excess[lane] < 0.008]
    dut._log.info("VDDQ %.3f V, excess at the far rail %s mV, lanes just out %s", vddq,
                  np.round(excess * 1e3, 1).tolist(), lanes)
    assert lanes, "no lane lies less than 8 mV beyond its trim range"
    model.vddq = vddq
    model.comparator_offset = np.full(LANES, 0.010)
    await link.release(link.a)
    status, _, _ = await link.a.run_library("d2d_search_levels")
    results = await link.a.results("tx_result")
    flagged = [lane for lane in lanes if results[lane] != OUT_OF_RANGE]
    assert not flagged, f"lanes {flagged} just out of range were not flagged (tx_result {results})"
    assert status == "out_of_range", f"level search returned {status}"


@cocotb.test(timeout_time=200, timeout_unit="us")
async def broken_comparators_flagged(dut):
    """A swap input that does nothing (10 mV of offset), 20 mV rms of noise, stuck low and stuck high,
    each on its own lane of one search: each ends flagged, and every other lane trims."""
    link = await link_bench(dut)
    die = link.a
    blind, noisy, low, high = 2, 6, 9, 16
    die.swap_blind = 1 << blind
    die.tx_model.comparator_offset[blind] = 0.010
    die.noise = {noisy: 0.020}
    die.stuck_low = 1 << low
    die.stuck_high = 1 << high
    await link.release(die)
    status, clocks, _ = await die.run_library("d2d_search_levels")
    results = await die.results("tx_result")
    expected = [TRIMMED] * LANES
    expected[blind] = expected[noisy] = COMPARATOR_FAULT
    expected[low] = expected[high] = STUCK
    dut._log.info("level search with planted comparators: %s in %.0f word clocks, tx_result %s", status, clocks,
                  results)
    assert results == expected, f"tx_result {results}, expected {expected}"
    assert status in ("stuck", "comparator_fault"), f"level search returned {status}"


@cocotb.test(timeout_time=200, timeout_unit="us")
async def comparator_never_answers(dut):
    link = await link_bench(dut)
    die = link.a
    die.mute = 1 << 9
    await link.release(die)
    status, clocks, _ = await die.run_library("d2d_search_levels", limit_clocks=6000)
    results = await die.results("tx_result")
    expected = [TRIMMED] * LANES
    expected[9] = NO_DECISION
    assert results == expected, f"tx_result {results}"
    assert status == "no_decision", f"level search returned {status}"
    dut._log.info("level search with a mute comparator: %.0f word clocks", clocks)

    # one engine step on the mute lane and a live one: time-out shown, only the live lane valid
    registers = link.registers
    await die.write("cal_lanes", registers.put("cal_lanes", mask=(1 << 9) | (1 << 2)))
    await die.write("cal_control", registers.put("cal_control", start=1, votes=1, settle=2))
    for _ in range(100):
        status = await die.read("cal_status")
        if registers.get("cal_status", "done", status):
            break
    valid = await field(die, "cal_valid", "valid")
    assert registers.get("cal_status", "timeout", status), f"cal_status {status:08x} shows no time-out"
    assert valid == 1 << 2, f"cal_valid {valid:05x}"


@cocotb.test(timeout_time=600, timeout_unit="us")
async def comparator_muted_in_retrim(dut):
    """A comparator that stops answering during a level re-trim fails its lane as no decision, keeps its
    codes, and leaves the other lanes' re-trim and the far die's traffic alone."""
    link = await link_bench(dut)
    await restore_link(link)
    die = link.a
    lane = 5
    codes = await die.trim_codes("trim_down"), await die.trim_codes("trim_up")
    before = watch(link, DATA & ~(1 << lane))
    die.signal("tx_idle").value = 0b111 << 4
    await die.clock(4)
    die.mute = 1 << lane
    status, clocks, _ = await die.run_library("d2d_retrim_levels", limit_clocks=8000)
    die.signal("tx_idle").value = 0
    await die.clock(64)
    report = traffic_report(link, before)
    unwatch(link)
    results = await die.results("tx_result")
    after = await die.trim_codes("trim_down"), await die.trim_codes("trim_up")
    dut._log.info("re-trim with lane %d muted: %s in %.0f word clocks, tx_result %s", lane, status, clocks, results)
    assert status == "no_decision", f"re-trim returned {status}"
    assert results[lane] == NO_DECISION, f"lane {lane} tx_result {results[lane]}"
    assert (after[0][lane], after[1][lane]) == (codes[0][lane], codes[1][lane]), "the muted lane's codes moved"
    for name, counts in report.items():
        assert not counts["errors"], f"from die {name}: " + "; ".join(counts["errors"][:5])


# PRBS CHECKER

@cocotb.test(timeout_time=300, timeout_unit="us")
async def all_zero_stream_loss_of_signal(dut):
    """Die A's lane 3 holds level 0 and lane 4 level 2 into die B's checkers."""
    link = await link_bench(dut)
    await power_up_link(link, library=False)
    registers = link.registers
    await link.b.write("control", registers.put("control", divider_reset=0))
    await link.a.write("lane_control", registers.put("lane_control", mode=3, hold_level=0), 3)
    await link.a.write("lane_control", registers.put("lane_control", mode=3, hold_level=2), 4)
    for lane in (3, 4):
        await link.b.write("lane_control", registers.put("lane_control", check=1), lane)
    await link.b.clock(16)
    await link.b.write("check_control", registers.put("check_control", clear=1))
    await wait_snapshots(link.b, 3)
    los = await field(link.b, "los_summary", "los")
    lane3 = await link.b.read("lane_status", 3)
    assert registers.get("lane_status", "los", lane3), f"lane 3 at level 0 shows no loss of signal ({lane3:08x})"
    assert los & (1 << 3 | 1 << 4) == 1 << 3, f"loss of signal on lanes {los:05x}, only lane 3 holds level 0"


async def wait_snapshots(die, count=2, limit=64):
    first = await field(die, "snapshot_status", "sequence")
    for _ in range(limit):
        await die.clock(8)
        sequence = await field(die, "snapshot_status", "sequence")
        if (sequence - first) % 256 >= count:
            return
    raise TimeoutError(f"die {die.name}: snapshot sequence did not advance by {count} in {limit} polls")


@cocotb.test(timeout_time=400, timeout_unit="us")
async def one_bit_error_counted_once(dut):
    """Die A sends PRBS7 on lane 6 in a window that die B's library asked for; one flipped symbol is one error."""
    link = await link_bench(dut)
    await restore_link(link)
    registers = link.registers
    lane = 6
    await link.b.write("request", registers.put("request", source=1, send=1))
    await wait_acked(link.b)
    await link.b.write("lane_control", registers.put("lane_control", check=1,
                                                     rotation=link.b.state.rotation[lane]), lane)
    await link.b.clock(16)
    await link.b.write("check_control", registers.put("check_control", clear=1))
    await wait_snapshots(link.b, 3)
    before = await link.b.read("lane_status", lane)
    assert registers.get("lane_status", "locked", before), f"checker not seeded ({before:08x})"
    assert registers.get("lane_status", "errors", before) == 0, f"errors before the injection ({before:08x})"
    link.a.injections.append(lane)
    await wait_snapshots(link.b, 3)
    after = await link.b.read("lane_status", lane)
    errors = registers.get("lane_status", "errors", after)
    await link.b.write("request", registers.put("request", source=0, send=1))
    assert errors == 1, f"one flipped symbol counted {errors} times"


async def wait_acked(die, limit=600):
    for _ in range(limit // 4):
        status = await die.read("request_status")
        if die.registers.get("request_status", "acked", status):
            return
        await die.clock(4)
    raise AssertionError(f"die {die.name}: request not acknowledged in {limit} word clocks")


# RECEIVE CLOCK

@cocotb.test(timeout_time=600, timeout_unit="us")
async def stopped_receive_clock(dut):
    """Die B's receive clock is stopped: its power-up ends flagged without a hang, while die A trains."""
    link = await link_bench(dut)
    await link.b.stop_rx_clock()
    status_a, status_b, clocks = await power_up_link(link, limit_clocks=12000)
    results = await link.b.results("rx_result")
    active = await field(link.b, "active_summary", "active")
    first = await field(link.b, "snapshot_status", "sequence")
    await link.b.clock(200)
    second = await field(link.b, "snapshot_status", "sequence")
    dut._log.info("power-up with die B's rx_ck250 stopped: A %s, B %s after %.0f word clocks", status_a, status_b,
                  clocks)
    assert status_b == "rx_clock_stopped", f"die B's power-up returned {status_b}"
    assert status_a == "ok", f"die A's power-up returned {status_a}"
    assert results == [NO_EYE] * LANES, f"die B rx_result {results}"
    assert active == 0, f"active bits {active:05x} with rx_ck250 stopped"
    assert second != first, "snapshot sequence stopped with rx_ck250"


@cocotb.test(timeout_time=400, timeout_unit="us")
async def rx_word_at_rx_clock_phases(dut):
    """Die B's rx_ck250 is moved against its rx_ck125 crossing and its pclk; every word still arrives."""
    link = await link_bench(dut)
    await restore_link(link)
    await deliver_clean(link, words=32)
    # rx_ck250 rising edges of die B land 1.0, 4.0, 7.0, 0.0 and 2.5 ns after those of its pclk
    for shift in (3000, 3000, 1000, 2500):
        await link.b.shift_rx_clock(shift)
        await link.b.clock(24)
        dut._log.info("die B's rx_ck250 moved %d ps later", shift)
        await deliver_clean(link, words=32)


# ALIGNMENT

@cocotb.test(timeout_time=600, timeout_unit="us")
async def framing_all_16_rotations(dut):
    link = await link_bench(dut)
    await restore_link(link)
    registers = link.registers
    receiver = link.b
    lanes = (0, 5, 10, 15, 16)
    await receiver.write("request", registers.put("request", source=2, send=1))
    await wait_acked(receiver)

    found = {lane: [] for lane in lanes}
    for delay in range(16):
        receiver.symbol_delay = delay
        # the new boundary needs the pipeline's latency to reach the matcher, then one whole snapshot
        await receiver.clock(12)
        await wait_snapshots(receiver, 1)
        frames = await field(receiver, "frame_summary", "frame_found")
        for lane in lanes:
            status = await receiver.read("lane_status", lane)
            rotation = registers.get("lane_status", "frame_rotation", status)
            found[lane].append(rotation if frames >> lane & 1 else None)
    await receiver.write("request", registers.put("request", source=0, send=1))
    dut._log.info("frame rotation against symbol delay: %s", found)
    for lane in lanes:
        assert None not in found[lane], f"lane {lane}: framing word missed at some delay ({found[lane]})"
        assert sorted(found[lane]) == list(range(16)), f"lane {lane}: rotations {found[lane]} are not all 16"


# RE-TRIM AND PHASE

@cocotb.test(timeout_time=600, timeout_unit="us")
async def retrim_idle_withdrawn(dut):
    link = await link_bench(dut)
    await restore_link(link)
    die = link.a
    lane = 4
    codes = await die.trim_codes("trim_down"), await die.trim_codes("trim_up")
    await deliver_clean(link, words=32)

    before = watch(link, DATA & ~(1 << lane))
    die.signal("tx_idle").value = 1 << lane
    await die.clock(4)
    retrim = cocotb.start_soon(die.run_library("d2d_retrim_levels"))
    for _ in range(600):
        await die.clock(1)
        if not die.signal("tx_ready").value.to_unsigned() >> lane & 1:
            break
    else:
        raise AssertionError("tx_ready never fell for the re-trim")
    await die.clock(60)
    assert not die.signal("tx_ready").value.to_unsigned() >> lane & 1, "tx_ready rose during the re-trim"
    rises = []

    async def watch_ready():
        while True:
            await ValueChange(die.signal("tx_ready"))
            if die.signal("tx_ready").value.to_unsigned() >> lane & 1:
                rises.append(link.now_ns())
                return

    watcher = cocotb.start_soon(watch_ready())
    die.signal("tx_idle").value = 0
    withdrawn_at = link.now_ns()
    status, clocks, state = await retrim
    after = await die.trim_codes("trim_down"), await die.trim_codes("trim_up")
    ready = await field(die, "idle_status", "tx_ready")
    await die.clock(64)
    report = traffic_report(link, before)
    unwatch(link)
    dut._log.info("re-trim with the idle window withdrawn: %s, %.0f word clocks, withdrawn lanes %05x", status,
                  clocks, state.withdrawn_lanes)
    assert status == "idle_withdrawn", f"re-trim returned {status}"
    assert state.withdrawn_lanes == 1 << lane, f"withdrawn lanes {state.withdrawn_lanes:05x}"
    assert after == codes, "codes of the withdrawn lane were not restored"
    assert ready == DATA, f"tx_ready {ready:04x} after the re-trim"
    watcher.cancel()
    assert rises, "tx_ready did not rise after the withdrawal"
    dut._log.info("tx_ready back %.0f word clocks after the withdrawal", (rises[0] - withdrawn_at) / 8)
    assert rises[0] - withdrawn_at < 300 * 8, "tx_ready came back more than 300 word clocks after the withdrawal"
    for name, counts in report.items():
        assert not counts["errors"], f"from die {name}: " + "; ".join(counts["errors"][:5])
    behind = die.fabric.in_flight(lane)
    assert 0 <= behind <= 16, f"lane {lane}: {behind} words sent but not delivered"


@cocotb.test(timeout_time=600, timeout_unit="us")
async def phase_held_by_far_traffic(dut):
    """Die B's phase code stays put while die A's fabric words may reach it, and moves inside a window
    that die A granted."""
    link = await link_bench(dut)
    await restore_link(link)
    registers = link.registers
    die = link.b
    start = await field(die, "phase_status", "code")
    await die.write("phase", registers.put("phase", target=start + 6, step_wait=1))
    await die.clock(40)
    status = await die.read("phase_status")
    assert registers.get("phase_status", "code", status) == start, f"phase moved under fabric traffic ({status:08x})"
    assert registers.get("phase_status", "held", status), f"held not shown ({status:08x})"

    await die.write("request", registers.put("request", source=1, send=1))
    await wait_acked(die)
    await die.clock(40)
    status = await die.read("phase_status")
    moved = registers.get("phase_status", "code", status)
    await die.write("phase", registers.put("phase", target=start, step_wait=1))
    await die.clock(40)
    await die.write("request", registers.put("request", source=0, send=1))
    assert moved == start + 6, f"phase did not move inside the window ({status:08x})"


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def retrim_20_without_drift(dut):
    link = await link_bench(dut)
    await restore_link(link)
    die = link.a
    victim = 5
    die.signal("tx_idle").value = 1 << victim
    start = (await die.trim_codes("trim_down"))[victim], (await die.trim_codes("trim_up"))[victim]
    walked, statuses = [], []
    # the neighbours keep sending fabric words, so their crosstalk reaches the comparator, while the
    # model's receive path stops to keep the case light
    link.carry = False
    for _ in range(20):
        status, clocks, _ = await die.run_library("d2d_retrim_levels")
        statuses.append(status)
        walked.append(((await die.trim_codes("trim_down"))[victim], (await die.trim_codes("trim_up"))[victim]))
    dut._log.info("lane %d codes (down, up) from %s: %s, last re-trim %.0f word clocks", victim, start, walked, clocks)
    assert statuses == ["ok"] * 20, f"re-trims returned {statuses}"
    drift = max(max(abs(down - start[0]), abs(up - start[1])) for down, up in walked)
    assert drift <= 1, f"codes moved {drift} steps over 20 re-trims with no drift"


def ideal_codes(model, lanes):
    """Per lane, the trim_down and trim_up codes that put levels +1 and +2 nearest their taps."""
    saved = model.trim_up.copy(), model.trim_down.copy(), model.trim_fixed.copy()
    try:
        levels = []
        for code in range(32):
            model.set_trims(np.full(LANES, code), np.full(LANES, code), saved[2])
            levels.append(np.asarray(model.levels()))
        levels = np.array(levels)
        down = np.abs(levels[:, :, 1] - model.vddq / 3).argmin(axis=0)
        up = np.abs(levels[:, :, 2] - 2 * model.vddq / 3).argmin(axis=0)
        return [(int(down[lane]), int(up[lane])) for lane in lanes]
    finally:
        model.set_trims(*saved)


@cocotb.test(timeout_time=2500, timeout_unit="us")
async def retrim_20_with_drift(dut):
    """Die A's drivers warm from 27 to 125 C while the shared VDDQ falls from 0.60 to 0.57 V over 20
    re-trims: the codes follow the levels."""
    link = await link_bench(dut)
    await restore_link(link)
    die = link.a
    lanes = (3, 5)
    die.signal("tx_idle").value = sum(1 << lane for lane in lanes)
    first = ideal_codes(die.tx_model, lanes)
    trail = []
    link.carry = False
    for step in range(1, 21):
        die.tx_model.temp = 27.0 + (125.0 - 27.0) * step / 20
        die.tx_model.vddq = 0.60 - 0.03 * step / 20
        status, _, _ = await die.run_library("d2d_retrim_levels")
        assert status == "ok", f"re-trim {step} returned {status}"
        codes = (await die.trim_codes("trim_down"), await die.trim_codes("trim_up"))
        trail.append([(codes[0][lane], codes[1][lane]) for lane in lanes])
    last = ideal_codes(die.tx_model, lanes)
    dut._log.info("ideal codes at 27 C %s and 125 C %s, codes after each re-trim %s", first, last, trail)
    moved = max(max(abs(a[0] - b[0]), abs(a[1] - b[1])) for a, b in zip(first, last))
    assert moved >= 3, f"the drift moved the ideal codes by only {moved}, too little to test the re-trim"
    misses = [(lane, code, ideal) for lane, code, ideal in zip(lanes, trail[-1], last)
              if max(abs(code[0] - ideal[0]), abs(code[1] - ideal[1])) > 1]
    assert not misses, f"codes did not follow the drift (lane, code, ideal): {misses}"


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def retrim_both_dies_with_traffic(dut):
    """Level re-trim on one die and phase re-trim on the other at the same time, both ways round, while
    the fabric words that may flow do: no non-fabric word is delivered and no fabric word is lost."""
    link = await link_bench(dut)
    await restore_link(link)
    idle = 0b111 << 4
    before = watch(link, DATA)
    totals = {}
    for level_die, phase_die in ((link.a, link.b), (link.b, link.a)):
        level_die.signal("tx_idle").value = idle
        await level_die.clock(4)
        level = cocotb.start_soon(level_die.run_library("d2d_retrim_levels"))
        phase = cocotb.start_soon(phase_die.run_library("d2d_retrim_phase"))
        level_status, level_clocks, _ = await level
        phase_status, phase_clocks, _ = await phase
        level_die.signal("tx_idle").value = 0
        dut._log.info("die %s level re-trim %s in %.0f, die %s phase re-trim %s in %.0f word clocks",
                      level_die.name, level_status, level_clocks, phase_die.name, phase_status, phase_clocks)
        assert level_status == "ok", f"die {level_die.name} level re-trim returned {level_status}"
        assert phase_status == "ok", f"die {phase_die.name} phase re-trim returned {phase_status}"
        await wait_link_ready(link)
        await link.a.clock(64)
    report = traffic_report(link, before)
    unwatch(link)
    for die in link.dies:
        totals[die.name] = report[die.name]
    dut._log.info("from each die: %s, in flight %s", {name: {key: value for key, value in counts.items()
                                                               if key != "errors"} for name, counts in totals.items()},
                  tail_in_flight(link))
    for name, counts in totals.items():
        assert counts["foreign"] == 0, f"from die {name}: {counts['foreign']} non-fabric words delivered valid"
        assert counts["lost"] == 0, f"from die {name}: {counts['lost']} fabric words lost: " + "; ".join(counts["errors"][:6])
        assert not counts["errors"], f"from die {name}: " + "; ".join(counts["errors"][:5])
        assert counts["delivered"] > 0, f"from die {name}: no fabric word delivered"
    assert max(tail_in_flight(link).values()) <= 16, f"words in flight {tail_in_flight(link)}"


# DIE RESET

@cocotb.test(timeout_time=2500, timeout_unit="us")
async def one_die_reset_in_traffic(dut):
    """Die A is reset alone while both ways carry fabric words, then powers up again while die B's library
    services the link. Every word is delivered in order, held by tx_ready, or lost while flagged."""
    link = await link_bench(dut)
    await restore_link(link)
    before = watch(link, DATA)
    await link.a.clock(100)
    sent_before = {die.name: list(die.fabric.index) for die in link.dies}
    raised = []

    async def watch_flag():
        while True:
            await ValueChange(dut.die_b.link.far_restart)
            if dut.die_b.link.far_restart.value:
                raised.append(link.now_ns())

    flag_watcher = cocotb.start_soon(watch_flag())

    done = {"flag": False}
    servicer = cocotb.start_soon(service(link, link.b, stop=lambda: done["flag"]))
    await link.reset(link.a, 200)
    status, clocks, _ = await link.a.run_library("d2d_power_up", limit_clocks=12000)
    await wait_link_ready(link, limit=6000)
    flag_watcher.cancel()
    flagged = bool(raised)
    done["flag"] = True
    await servicer
    await link.a.clock(200)
    report = traffic_report(link, before)
    unwatch(link)
    dut._log.info("die A back from reset: %s in %.0f word clocks; die B realigned %d times; from each die %s",
                  status, clocks, link.b.state.realignments,
                  {name: {key: value for key, value in counts.items() if key != "errors"}
                   for name, counts in report.items()})
    assert status == "ok", f"die A's power-up after its reset returned {status}"
    assert link.b.state.realignments >= 1, "die B never realigned after die A's restart"
    for name, counts in report.items():
        assert counts["foreign"] == 0, f"from die {name}: {counts['foreign']} non-fabric words delivered valid"
        corrupted = [error for error in counts["errors"] if "lost" not in error]
        assert not corrupted, f"from die {name}: " + "; ".join(corrupted[:5])
    # words lost towards the reset die were sent before die B saw it go; die A's own were in its pipeline
    assert report["b"]["lost"] <= 64 * DATA_LANES, f"{report['b']['lost']} of die B's words lost"
    assert report["a"]["lost"] <= 8 * DATA_LANES, f"{report['a']['lost']} of die A's words lost in its reset"
    assert flagged or report["b"]["lost"] == 0, "die B lost words without flagging the far restart"
    await deliver_clean(link, words=64)
    assert all(sent_before[die.name] != die.fabric.index for die in link.dies), "traffic did not resume"


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def receive_clock_stops_in_traffic(dut):
    """Die B's receive clock stops for 100 word clocks in mid-traffic: die B announces its link trained,
    die A holds its words, and die B's library service resets the dividers and realigns."""
    link = await link_bench(dut)
    await restore_link(link)
    before = watch(link, DATA)
    await link.a.clock(100)
    falls = []

    async def watch_ready():
        while True:
            await ValueChange(link.a.signal("tx_ready"))
            if link.a.signal("tx_ready").value.to_unsigned() == 0:
                falls.append(link.now_ns())
                return

    watcher = cocotb.start_soon(watch_ready())
    done = {"flag": False}
    await link.b.stop_rx_clock()
    stopped = link.now_ns()
    await link.a.clock(40)
    lost_flag = await field(link.b, "link_status", "rx_lost")
    servicer = cocotb.start_soon(service(link, link.b, every=100, stop=lambda: done["flag"]))
    await link.a.clock(160)
    held = link.a.signal("tx_ready").value.to_unsigned()
    await link.b.restart_rx_clock()
    await link.a.clock(100)
    await wait_link_ready(link, limit=4000)
    done["flag"] = True
    await servicer
    await link.a.clock(200)
    report = traffic_report(link, before)
    unwatch(link)
    watcher.cancel()
    dut._log.info("die B's receive clock stopped: rx_lost %d, die A's tx_ready low %.0f word clocks after the stop, "
                  "die B realigned %d times; from each die %s", lost_flag,
                  (falls[0] - stopped) / 8 if falls else float("nan"), link.b.state.realignments,
                  {name: {key: value for key, value in counts.items() if key != "errors"}
                   for name, counts in report.items()})
    assert lost_flag, "rx_lost not set with die B's receive clock stopped"
    assert held == 0, f"die A's tx_ready {held:04x} while die B's receive clock was stopped"
    assert falls and falls[0] - stopped < 160 * 8, "die A's tx_ready fell more than 160 word clocks after the stop"
    assert link.b.state.realignments >= 1, "die B never realigned after its receive clock came back"
    for name, counts in report.items():
        assert counts["foreign"] == 0, f"from die {name}: {counts['foreign']} non-fabric words delivered valid"
        corrupted = [error for error in counts["errors"] if "lost" not in error]
        assert not corrupted, f"from die {name}: " + "; ".join(corrupted[:5])
    await deliver_clean(link, words=64)


# SIDEBAND

@cocotb.test(timeout_time=600, timeout_unit="us")
async def far_hold_level_request(dut):
    """Die B asks die A to hold level 2: every lane of die A holds it, its fabric words wait, and the
    resume gives them back."""
    link = await link_bench(dut)
    await restore_link(link)
    registers = link.registers
    before = watch(link, DATA)
    await link.b.write("request", registers.put("request", source=3, hold_level=2, send=1))
    await wait_acked(link.b)
    await link.a.clock(16)
    held = list(link.a.held)
    ready = link.a.signal("tx_ready").value.to_unsigned()
    lease = await link.a.read("link_status")
    await link.b.write("request", registers.put("request", source=0, send=1))
    await wait_acked(link.b)
    await wait_link_ready(link)
    await link.a.clock(64)
    report = traffic_report(link, before)
    unwatch(link)
    assert held == [2] * LANES, f"die A's lanes held {held}"
    assert ready == 0, f"die A's tx_ready {ready:04x} in the window"
    assert registers.get("link_status", "lease", lease) and registers.get("link_status", "lease_source", lease) == 3
    for name, counts in report.items():
        assert counts["foreign"] == 0 and counts["lost"] == 0, f"from die {name}: {counts}"
        assert not counts["errors"], f"from die {name}: " + "; ".join(counts["errors"][:5])


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def sideband_messages_dropped(dut):
    """A request, an acknowledgement and a heartbeat are each dropped once during phase re-trims, and the
    re-trims still end with the far fabric resumed."""
    link = await link_bench(dut)
    await restore_link(link)
    dropped_before = await field(link.b, "sideband_count", "dropped"), await field(link.a, "sideband_count", "dropped")
    for direction, kind, trainer in (("ab", "request", link.a), ("ba", "ack", link.a), ("ab", "heartbeat", link.b)):
        link.plan_tamper(direction, "drop", kind=kind)
        status, clocks, _ = await trainer.run_library("d2d_retrim_phase", limit_clocks=8000)
        dut._log.info("%s dropped on %s: die %s phase re-trim %s in %.0f word clocks", kind, direction,
                      trainer.name, status, clocks)
        assert status == "ok", f"phase re-trim with a {kind} dropped returned {status}"
        assert direction not in link.tamper, f"no {kind} went out on {direction} to drop"
    await wait_link_ready(link)
    dropped_after = await field(link.b, "sideband_count", "dropped"), await field(link.a, "sideband_count", "dropped")
    assert dropped_after[0] - dropped_before[0] >= 2, f"die B counted {dropped_after[0] - dropped_before[0]} drops"
    assert dropped_after[1] - dropped_before[1] >= 1, f"die A counted {dropped_after[1] - dropped_before[1]} drops"
    await deliver_clean(link, words=32)


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def sideband_message_cut_and_flipped(dut):
    """A resume cut in mid-message and a request with a flipped bit are dropped by the far receiver,
    which decodes every later message, and the retries bring the link back."""
    link = await link_bench(dut)
    await restore_link(link)
    received = await field(link.b, "sideband_count", "received")
    link.plan_tamper("ab", "flip", kind="request", at=14)
    status, _, _ = await link.a.run_library("d2d_retrim_phase", limit_clocks=8000)
    assert status == "ok", f"phase re-trim with a flipped bit returned {status}"
    link.plan_tamper("ab", "cut", kind="request", at=12, count=3)
    status, _, _ = await link.a.run_library("d2d_retrim_phase", limit_clocks=8000)
    assert status == "ok", f"phase re-trim with cut messages returned {status}"
    await wait_link_ready(link)
    later = [message for message in link.messages["ab"] if not message["tampered"]][-5:]
    assert all(message["good"] for message in later), f"messages after the tampering {later}"
    assert (await field(link.b, "sideband_count", "received")) != received, "die B stopped receiving"
    await deliver_clean(link, words=32)


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def both_dies_ask_at_once(dut):
    """Both libraries ask the other die for a window in the same word clock, twice."""
    link = await link_bench(dut)
    await restore_link(link)
    for _ in range(2):
        first = cocotb.start_soon(link.a.run_library("d2d_retrim_phase", limit_clocks=8000))
        second = cocotb.start_soon(link.b.run_library("d2d_retrim_phase", limit_clocks=8000))
        status_a, _, _ = await first
        status_b, _, _ = await second
        assert (status_a, status_b) == ("ok", "ok"), f"phase re-trims at once returned {status_a} and {status_b}"
    await wait_link_ready(link)
    await deliver_clean(link, words=32)


# SUPPLIES

@cocotb.test(timeout_time=600, timeout_unit="us")
async def vddq_difference_10mv(dut):
    """Die B's rail sits 10 mV above die A's: each transmitter's levels follow its own rail and each
    receiver's thresholds its own."""
    link = await link_bench(dut)
    difference = 0.010
    link.b.tx_model.vddq = link.a.tx_model.vddq + difference
    link.a.tx_model.rx_vddq_offset = difference
    link.b.tx_model.rx_vddq_offset = -difference
    status_a, status_b, clocks = await power_up_link(link)
    dut._log.info("power-up with 10 mV between the rails: %s and %s in %.0f word clocks", status_a, status_b, clocks)
    assert (status_a, status_b) == ("ok", "ok"), f"power-up returned {status_a} and {status_b}"
    await wait_link_ready(link)
    await deliver_clean(link, words=128)


# REGISTERS

UNMAPPED = (0x014, 0x01C, 0x034, 0x054, 0x074, 0x07C, 0x0B4, 0x0CC, 0x0DC, 0x0FC, 0x11C, 0x1FC, 0x244, 0x27C,
            0x2C4, 0x7FC, 0xFFC)


@cocotb.test(timeout_time=100, timeout_unit="us")
async def unmapped_address_pslverr(dut):
    link = await link_bench(dut)
    await power_up_link(link, library=False)
    die = link.a
    writable = [register for register in die.registers.registers.values()
                if any(item.writable for item in register.fields)
                and register.name.split("[")[0] not in ("cal_control", "check_control", "request", "link_clear")]
    before = [await die.apb.read(register.address) for register in writable]
    for address in UNMAPPED:
        await die.apb.write(address, 0xFFFFFFFF, error_expected=True)
        await die.apb.read(address, error_expected=True)
    after = [await die.apb.read(register.address) for register in writable]
    changed = [register.name for register, old, new in zip(writable, before, after) if old != new]
    assert not changed, f"registers changed by writes to unmapped addresses: {changed}"


@cocotb.test(timeout_time=100, timeout_unit="us")
async def register_reset_values(dut):
    link = await link_bench(dut)
    await power_up_link(link, library=False)
    registers = RegisterMap()
    wrong = []
    for die in link.dies:
        for register in registers.registers.values():
            expected, mask = registers.reset_value(register.name)
            if not mask:
                continue
            value = await die.apb.read(register.address)
            if value & mask != expected:
                wrong.append(f"die {die.name} {register.name} {value & mask:08x} != {expected:08x}")
    assert not wrong, "reset values: " + "; ".join(wrong)
