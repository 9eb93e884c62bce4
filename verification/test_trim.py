import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import First, RisingEdge, Timer, ValueChange

from verification.harness import LANES, Bench, decode_tx_d16, held_levels, join_words, words_of
from verification.library import CODES
from verification.transistor import TRIM_MID, TransistorLane, TrimError, WindowLane, level_ratio, read_setup

# a flagged search is a result; any other status voids the run
RESULTS = ("ok", "out_of_range", "stuck")


class GuardedBench(Bench):
    """A bench whose transistor errors stop the decisions instead of the simulation."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.failure = None
        self.clocked = 0          # lanes whose cal_clock is high
        self.cycle = 0            # lanes of the present comparator cycle

    def _join_cycle(self, lanes):
        """Adds lanes to the comparator cycle; true for the first lane of a new cycle."""
        first = not self.cycle
        self.clocked |= lanes
        self.cycle |= lanes
        return first

    def _run(self, action):
        if self.failure is not None:
            return None
        try:
            return action()
        except Exception as error:  # noqa: BLE001
            self.failure = error
            return None

    def _apply_codes(self):
        self._run(super()._apply_codes)


class TransistorBench(GuardedBench):
    """The logic bench with the transistor comparator's decisions.

    The logic raises and drops cal_clock lane by lane within one time step, so the transistor clock
    rises with the first lane and falls after the last, and every lane clocked in that cycle takes
    the one decision. Valid reaches the logic when the transistor's valid is up, polled every
    decision_ns, and falls when the transistor's valid has fallen. The decision is read from the
    transistors just before the engine samples it. An error in the transistor session
    stops the decisions, so the engine times out, and is raised again once the library has returned.
    """

    RELEASE_POLLS = 64

    async def start(self):
        self.model.attach(self.now_ns)
        await super().start()
        cocotb.start_soon(self._watch())

    async def _watch(self):
        dut = self.dut
        self._run(self._sample_inputs)
        while True:
            await First(ValueChange(dut.tx_d16), ValueChange(dut.cal_select), ValueChange(dut.cal_swap))
            self._run(self._sample_inputs)

    def _sample_inputs(self):
        dut = self.dut
        self.model.set_held(held_levels(decode_tx_d16(dut.tx_d16.value.to_unsigned())))
        self.model.set_controls(words_of(dut.cal_select.value.to_unsigned(), 1, LANES),
                                words_of(dut.cal_swap.value.to_unsigned(), 1, LANES))

    async def _decide(self, lanes):
        if not self._join_cycle(lanes):
            return
        self._run(self._sample_inputs)
        self._run(lambda: self.model.clock_edge(1))
        dut = self.dut
        while self.clocked and self.failure is None:
            await Timer(self.decision_ns, unit="ns")
            select = words_of(dut.cal_select.value.to_unsigned(), 1, LANES)
            swap = words_of(dut.cal_swap.value.to_unsigned(), 1, LANES)
            held = held_levels(decode_tx_d16(dut.tx_d16.value.to_unsigned()))
            if self._run(lambda: self.model.compare(held, select, swap, held < 0)):
                break
        else:
            return
        self.valid |= self.cycle
        dut.cal_valid.value = self.valid

        # The engine samples cal_decision on the third pclk edge after valid rises, once valid has
        # passed its two synchroniser flops, so the transistor's decision is read just before it.
        for _ in range(2):
            await RisingEdge(dut.pclk)
        await Timer(1, unit="ns")
        outputs = self._run(self.model.decision)
        if outputs is None:
            return
        bits = join_words([int(bit) for bit in outputs], 1)
        self.decisions += 1
        self.decision = (self.decision & ~self.cycle) | (bits & self.cycle)
        dut.cal_decision.value = self.decision

    async def _release(self, lanes):
        self.clocked &= ~lanes
        if self.clocked or not self.cycle:
            return
        self._run(lambda: self.model.clock_edge(0))
        for _ in range(self.RELEASE_POLLS):
            await Timer(1, unit="ns")
            low = self._run(self.model.valid_low)
            if low is None:
                break
            if low:
                self.valid &= ~self.cycle
                self.dut.cal_valid.value = self.valid
                self.cycle = 0
                return
        if self.failure is None:
            self.failure = TrimError(f"valid stayed high {self.RELEASE_POLLS} ns after the comparator clock fell")


class WindowBench(GuardedBench):
    """The logic bench with the transistor comparator's decisions from windows.

    A comparator cycle starts with the first lane's cal_clock and ends with the last lane's, and
    every lane clocked in it takes the one decision. The decision and valid reach the logic the
    window's latency after the clock rises, and valid falls the window's release time after the
    clock falls. A window without valid leaves valid low, so the engine times out. An error stops
    the decisions in the same way and is raised again once the library has returned.
    """

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.cycles = 0
        self.key = None
        self.release_ns = None

    def _key_now(self):
        dut = self.dut
        return self.model.key(held_levels(decode_tx_d16(dut.tx_d16.value.to_unsigned())),
                              words_of(dut.cal_select.value.to_unsigned(), 1, LANES),
                              words_of(dut.cal_swap.value.to_unsigned(), 1, LANES))

    def _check_key(self):
        key = self._key_now()
        if key != self.key:
            raise TrimError(f"the comparator's inputs changed from {self.key} to {key} while its clock was high")
        return key

    async def _decide(self, lanes):
        if not self._join_cycle(lanes):
            return
        self.cycles += 1
        cycle = self.cycles
        self.key = self._run(self._key_now)
        answer = None if self.key is None else self._run(lambda: self.model.answer(self.key))
        if answer is None or answer.decision is None:
            return
        await Timer(round(answer.latency_ns * 1e3), unit="ps")
        if cycle != self.cycles or not self.clocked or self._run(self._check_key) is None:
            return
        bits = join_words([answer.decision] * LANES, 1)
        self.decisions += 1
        self.release_ns = answer.release_ns
        self.decision = (self.decision & ~self.cycle) | (bits & self.cycle)
        self.valid |= self.cycle
        self.dut.cal_decision.value = self.decision
        self.dut.cal_valid.value = self.valid

    async def _release(self, lanes):
        self.clocked &= ~lanes
        if self.clocked or not self.cycle:
            return
        if self.valid & self.cycle:
            self._run(self._check_key)
            await Timer(round(self.release_ns * 1e3), unit="ps")
            self.valid &= ~self.cycle
            self.dut.cal_valid.value = self.valid
        self.cycle = 0


def uniform(codes, name):
    codes = np.asarray(codes).ravel()
    if np.any(codes != codes[0]):
        raise TrimError(f"the lanes were left with different {name} codes: {codes.tolist()}")
    return int(codes[0])


def write_result(result):
    Path(os.environ["D2D_TRIM_RESULT"]).write_text(json.dumps(result))


async def search(dut, lane, bench_class, figures):
    """Levels before, the library's level search, and levels after on the codes it wrote; its status."""
    before = lane.levels(TRIM_MID, TRIM_MID, TRIM_MID)

    bench = bench_class(dut, lane)
    await bench.start()
    status, clocks, state = await bench.run_library("d2d_search_levels")
    if bench.failure is not None:
        raise bench.failure
    dut._log.info("level search: %s in %d word clocks, %d transistor decisions", status, clocks, bench.decisions)
    if status not in RESULTS:
        raise TrimError(f"the level search returned {status}")

    up, down, fixed = (uniform(codes, name) for codes, name in zip(bench.trims, ("trim_up", "trim_down",
                                                                              "trim_fixed")))
    after = lane.levels(up, down, fixed)

    figures.update({
        "rlm_before": level_ratio(before),
        "rlm_after": level_ratio(after),
        "trim_down_code": down,
        "trim_up_code": up,
        "trim_fixed_code": fixed,
        **{f"level{level}_before_mv": value * 1e3 for level, value in enumerate(before)},
        **{f"level{level}_after_mv": value * 1e3 for level, value in enumerate(after)},
        "search_status": CODES[status],
        **{f"flip_{kind}_{polarity}": state.flip[index][swap][0] for index, kind in enumerate(("down", "up"))
           for swap, polarity in enumerate(("plain", "swapped"))},
        "decisions": bench.decisions,
        "word_clocks": clocks,
    })
    return status


async def run_search(dut, make_lane, bench_class, finish):
    result = {"figures": {}, "status": None, "error": None}
    figures = result["figures"]
    lane = None
    try:
        lane = make_lane(read_setup())
        result["status"] = await search(dut, lane, bench_class, figures)
        finish(lane, figures)
    except BaseException as error:
        result["error"] = f"{type(error).__name__}: {error}"
        raise
    finally:
        if lane is not None:
            try:
                figures["ngspice_cpu_s"] = lane.close()
            except Exception as error:  # noqa: BLE001
                result["error"] = result["error"] or f"closing ngspice: {type(error).__name__}: {error}"
        write_result(result)


def finish_windows(lane, figures):
    # The first window again, after every alter of the session: the same decision and latency show
    # that no alter or new transient drew the kit's mismatch again and that no window depends on an
    # earlier one. Near the trip point the latency moves by about 10 ps when the held difference
    # moves by a tenth of itself, and the check allows 0.1 ps.
    latency_ps, level_v = lane.repeat_first()
    figures.update({"windows": lane.windows, "repeat_latency_ps": latency_ps, "repeat_level_uv": level_v * 1e6})


def finish_continuous(lane, figures):
    figures["stop_overshoot_ns"] = lane.session.late_ns


@cocotb.test(timeout_time=400, timeout_unit="us")
async def trim_search(dut):
    await run_search(dut, WindowLane, WindowBench, finish_windows)


@cocotb.test(timeout_time=400, timeout_unit="us")
async def trim_history(dut):
    await run_search(dut, TransistorLane, TransistorBench, finish_continuous)
