import logging
import math

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.task import bridge, resume
from cocotb.triggers import ClockCycles, First, Timer, ValueChange
from cocotbext.apb import ApbBus, ApbMaster

from pam4lane.symbols import FRAMING, levels_to_bits, prbs7
from verification.library import STATUS, BusAdapter, Library, State
from verification.registers import RegisterMap

LANES = 17              # data lanes and the valid lane, as driven and received
DATA_LANES = 16
WORD_NS = 8
MASK32 = 0xFFFFFFFF


def words_of(value, width, count):
    mask = (1 << width) - 1
    return [(value >> (width * index)) & mask for index in range(count)]


def join_words(words, width):
    value = 0
    for index, word in enumerate(words):
        value |= (word & ((1 << width) - 1)) << (width * index)
    return value


def decode_tx_d16(value):
    """(17, 8) binary levels from tx_d16, symbol s of lane i in bits 16i + 2s + 1 .. 16i + 2s."""
    raw = np.frombuffer(value.to_bytes(2 * LANES, "little"), dtype=np.uint8)
    return ((raw[:, None] >> np.array([0, 2, 4, 6], dtype=np.uint8)) & 3).reshape(LANES, 8).astype(np.int64)


def held_levels(levels):
    """The level of each lane whose 8 symbols are equal, -1 for a lane that sends data."""
    return np.where((levels == levels[:, :1]).all(axis=1), levels[:, 0], -1)


def encode_rx_d24(bits):
    """rx_d24 as an integer from (17, 24) slicer bits, bit j of lane i at 24i + j."""
    flat = np.asarray(bits, dtype=np.uint8).reshape(-1)
    return int.from_bytes(np.packbits(flat, bitorder="little").tobytes(), "little")


def thermometer(level):
    return [1 if level > count else 0 for count in range(3)]


def gray_word(levels):
    return int("".join(str(bit) for bit in levels_to_bits(levels)), 2)


def reserved_words():
    """Words a lane can carry outside fabric mode: held levels, framing rotations, PRBS7 windows."""
    words = {gray_word([level] * 16) for level in range(4)}
    framing = list(FRAMING) * 2
    words |= {gray_word(framing[start:start + 16]) for start in range(16)}
    stream = prbs7(127 + 32)
    words |= {int("".join(map(str, stream[start:start + 32])), 2) for start in range(127)}
    return words


# FABRIC

class Fabric:
    """Word source that holds its word while tx_ready is low, and a checker of every delivered word."""

    CHUNK = 4096

    def __init__(self, seed=1):
        self.reserved = reserved_words()
        self.salt = [((seed * 0x2545F491 + lane * 0x85EBCA77) & MASK32) for lane in range(DATA_LANES)]
        self.sent = [[] for _ in range(DATA_LANES)]
        self.lookup = [{} for _ in range(DATA_LANES)]
        self.counter = [0] * DATA_LANES
        self.index = [0] * DATA_LANES          # word on tx_word
        self.expected = [0] * DATA_LANES       # next word due at the receiver
        self.received = [0] * DATA_LANES
        self.foreign = [0] * DATA_LANES
        self.errors = []
        self.lost = [0] * DATA_LANES      # words skipped at the receiver
        self.strict = np.zeros(DATA_LANES, dtype=bool)
        for lane in range(DATA_LANES):
            self._extend(lane)

    def _extend(self, lane):
        while len(self.sent[lane]) < self.index[lane] + self.CHUNK:
            self.counter[lane] += 1
            word = ((self.counter[lane] * 0x9E3779B1) ^ self.salt[lane]) & MASK32
            if word in self.reserved:
                continue
            self.lookup[lane][word] = len(self.sent[lane])
            self.sent[lane].append(word)

    def word(self, lane):
        return self.sent[lane][self.index[lane]]

    def advance(self, lanes):
        for lane in range(DATA_LANES):
            if lanes >> lane & 1:
                self.index[lane] += 1
                if self.index[lane] + 16 >= len(self.sent[lane]):
                    self._extend(lane)

    def receive(self, lane, word, time_ns):
        position = self.lookup[lane].get(word)
        if position is None:
            self.foreign[lane] += 1
            if self.strict[lane]:
                self.errors.append(f"{time_ns:.0f} ns lane {lane}: word {word:08x} was never sent")
            return
        self.received[lane] += 1
        if position != self.expected[lane]:
            kind = "lost" if position > self.expected[lane] else "repeated"
            if position > self.expected[lane]:
                self.lost[lane] += position - self.expected[lane]
            self.errors.append(f"{time_ns:.0f} ns lane {lane}: word {position} arrived where {self.expected[lane]} "
                               f"was due ({kind})")
        self.expected[lane] = position + 1

    def in_flight(self, lane):
        return self.index[lane] - self.expected[lane]


# BENCH

class Bench:
    """One die's logic with its calibration comparators, for the level search alone: the receive path
    carries nothing, and each comparator sees its lane's held level from tx_d16."""

    def __init__(self, dut, model, library=None):
        self.dut = dut
        self.model = model
        self.library = library or Library()
        self.registers = RegisterMap()
        self.log = logging.getLogger("cocotb.bench")

        self.stuck = 0                    # comparator outputs held high
        self.mute = 0                     # comparators that never answer
        self.decision_ns = 2.0
        self.decision = 0
        self.valid = 0
        self.decisions = 0

        self.trace = []                   # (ns, address, value) of the library's writes
        self.apb = None
        self.trims = None

    # START AND RESET

    async def start(self):
        dut = self.dut
        for name in ("presetn", "paddr", "psel", "penable", "pwrite", "pwdata", "tx_word", "tx_idle",
                     "cal_decision", "cal_valid", "rx_d24", "rx_ck250", "sb_in", "die_id"):
            getattr(dut, name).value = 0

        # The simulator toggles the clocks itself, which is several times faster than Python timers in Icarus.
        Clock(dut.pclk, WORD_NS, unit="ns", impl="gpi").start(start_high=True)
        Clock(dut.tx_ck250, WORD_NS // 2, unit="ns", impl="gpi").start(start_high=True)
        self.apb = ApbMaster(ApbBus.from_entity(dut), dut.pclk, seednum=1)
        self.apb.return_int = True
        self.apb.log.setLevel(logging.WARNING)

        await ClockCycles(dut.pclk, 4)
        dut.presetn.value = 1
        await ClockCycles(dut.pclk, 4)

        self._apply_codes()
        for task in (self._comparator(), self._codes()):
            cocotb.start_soon(task)
        await ClockCycles(dut.pclk, 2)

    def now_ns(self):
        return get_sim_time("ns")

    # CALIBRATION COMPARATOR

    async def _comparator(self):
        dut = self.dut
        previous = 0
        while True:
            await ValueChange(dut.cal_clock)
            now = dut.cal_clock.value.to_unsigned()
            rising, falling = now & ~previous, previous & ~now
            previous = now
            if rising:
                cocotb.start_soon(self._decide(rising))
            if falling:
                cocotb.start_soon(self._release(falling))

    async def _decide(self, lanes):
        dut = self.dut
        await Timer(self.decision_ns, unit="ns")
        select = np.array([(dut.cal_select.value.to_unsigned() >> lane) & 1 for lane in range(LANES)])
        swap = np.array([(dut.cal_swap.value.to_unsigned() >> lane) & 1 for lane in range(LANES)])
        held = held_levels(decode_tx_d16(dut.tx_d16.value.to_unsigned()))
        outputs = np.asarray(self.model.compare(held, select, swap, held < 0), dtype=bool)
        bits = join_words([int(bit) for bit in outputs], 1) | self.stuck
        self.decisions += bin(lanes).count("1")
        self.decision = (self.decision & ~lanes) | (bits & lanes)
        self.valid |= lanes & ~self.mute
        dut.cal_decision.value = self.decision
        dut.cal_valid.value = self.valid

    async def _release(self, lanes):
        await Timer(1, unit="ns")
        self.valid &= ~lanes
        self.dut.cal_valid.value = self.valid

    # CODES TO THE MODEL

    def _apply_codes(self):
        dut = self.dut
        codes = tuple(np.array(words_of(getattr(dut, name).value.to_unsigned(), 5, LANES))
                      for name in ("trim_up", "trim_down", "trim_fixed"))
        self.trims = codes
        self.model.set_trims(*codes)

    async def _codes(self):
        dut = self.dut
        while True:
            await First(ValueChange(dut.trim_up), ValueChange(dut.trim_down), ValueChange(dut.trim_fixed))
            self._apply_codes()

    # REGISTERS

    async def clock(self, count):
        await ClockCycles(self.dut.pclk, count)

    # LIBRARY

    async def run_library(self, name, state=None, options=None, limit_clocks=20000):
        state = state if state is not None else State()
        status, clocks = await call_library(self.library, self.apb, self.dut.pclk, name, state, options,
                                            limit_clocks, self.trace)
        self.log.info("%s: %s in %.0f word clocks", name, status, clocks)
        return status, clocks, state


# LIBRARY THROUGH THE BUS

async def call_library(library, apb, pclk, name, state, options=None, limit_clocks=20000, trace=None):
    """Runs a library function in a thread against an APB master, each access resumed in the
    simulation. Returns the status name and the word clocks from its first access to its return;
    writes are appended to trace as (ns, address, value)."""
    options = options if options is not None else library.default_options()
    timing = {"first": None}
    if trace is not None:
        trace.clear()

    def check_deadline():
        now = get_sim_time("ns")
        if timing["first"] is None:
            timing["first"] = now
        if now > timing["first"] + limit_clocks * WORD_NS:
            raise TimeoutError(f"{name} ran past {limit_clocks} word clocks")

    @resume
    async def read(address):
        check_deadline()
        return await apb.read(address)

    @resume
    async def write(address, value):
        check_deadline()
        if trace is not None:
            trace.append((get_sim_time("ns"), address, value))
        await apb.write(address, value)

    @resume
    async def wait(count):
        check_deadline()
        await ClockCycles(pclk, count)

    adapter = BusAdapter(read, write, wait)
    status = await bridge(library.call)(name, adapter.bus, options, state)
    end = get_sim_time("ns")
    adapter.check()
    clocks = 0 if timing["first"] is None else math.ceil((end - timing["first"]) / WORD_NS)
    return STATUS.get(status, f"unknown {status}"), clocks
