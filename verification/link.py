import logging
from collections import deque

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ClockCycles, FallingEdge, First, RisingEdge, Timer, ValueChange
from cocotbext.apb import ApbBus, ApbMaster

from verification.harness import (
    DATA_LANES, LANES, WORD_NS, Fabric, call_library, decode_tx_d16, encode_rx_d24, held_levels, join_words,
    thermometer, words_of,
)
from verification.library import Library, State
from verification.registers import RegisterMap

# sideband message format, as sideband_pkg
KINDS = {0: "heartbeat", 1: "request", 2: "ack"}


def crc8(content, bits=12):
    crc = 0
    for index in range(bits - 1, -1, -1):
        feedback = ((crc >> 7) & 1) ^ ((content >> index) & 1)
        crc = ((crc << 1) & 0xFF) ^ (0x07 if feedback else 0)
    return crc


def frame_bits(content):
    """The 25 bits of a frame, first bit first."""
    payload = (content << 8) | crc8(content)
    bits = []
    for group in range(5):
        bits.append(1)
        nibble = (payload >> (16 - 4 * group)) & 0xF
        bits += [(nibble >> shift) & 1 for shift in (3, 2, 1, 0)]
    return bits


def split_content(content):
    return {"kind": KINDS.get(content >> 10, "reserved"), "sequence": (content >> 6) & 0xF,
            "source": (content >> 4) & 3, "level": (content >> 2) & 3, "state": content & 3}


# ONE DIE

class Die:
    """One die's logic in the two-die wrapper: its registers, library, fabric and comparators."""

    def __init__(self, link, name, seed):
        self.link = link
        self.name = name
        self.dut = link.dut
        self.library = Library()
        self.registers = link.registers
        self.fabric = Fabric(seed)
        self.log = logging.getLogger(f"cocotb.die_{name}")
        self.apb = None
        self.state = State()

        self.far = None
        self.tx_model = None              # this die's drivers to the far die's slicers
        self.held = np.full(LANES, -1)
        self.rx_queue = deque()
        self.rx_clock = None
        self.rx_offset_ps = 1000
        self.symbol_delay = 0
        self.history = np.zeros((LANES, 72), dtype=np.uint8)
        self.injections = []

        self.stuck_high = 0
        self.stuck_low = 0
        self.mute = 0
        self.swap_blind = 0
        self.noise = {}                   # lane: added comparator noise, V rms
        self.noise_random = np.random.default_rng(seed + 100)
        self.decision_ns = 2.0
        self.decision = 0
        self.valid = 0
        self.trace = []
        self.delivered = [deque(maxlen=8) for _ in range(DATA_LANES)]

    def signal(self, name):
        return getattr(self.dut, f"{self.name}_{name}")

    def now_ns(self):
        return get_sim_time("ns")

    # REGISTERS

    async def read(self, name, index=None):
        return await self.apb.read(self.registers.address(name, index))

    async def write(self, name, value, index=None):
        await self.apb.write(self.registers.address(name, index), value)

    async def field(self, name, field_name, index=None):
        return self.registers.get(name, field_name, await self.read(name, index))

    async def results(self, name):
        found = []
        for index in range(3):
            found += words_of(await self.read(name, index), 4, 8)
        return found[:LANES]

    def trim_address(self, name, index):
        """Four registers of four data lanes each, then the valid lane's, at consecutive addresses."""
        return self.registers.address(name, 0) + 4 * index

    async def trim_codes(self, name):
        codes = []
        for index in range(5):
            value = await self.apb.read(self.trim_address(name, index))
            codes += [self.registers.get("trim_down", f"lane{slot}", value) for slot in range(4)]
        return codes[:LANES]

    async def clock(self, count):
        await ClockCycles(self.signal("pclk"), count)

    # TRANSMIT THROUGH THE MODEL TO THE FAR RECEIVER

    async def transmit(self):
        far = self.far
        while True:
            await FallingEdge(self.signal("tx_ck250"))
            levels = decode_tx_d16(self.signal("tx_d16").value.to_unsigned())
            self.held = held_levels(levels)
            if not self.link.carry:
                far.rx_queue.append(0)
                while len(far.rx_queue) > 16:
                    far.rx_queue.popleft()
                continue
            bits = np.asarray(self.tx_model.transfer(levels), dtype=np.uint8).copy()
            for lane in self.injections:
                level = int(bits[lane, 0:3].sum())
                bits[lane, 0:3] = thermometer(level + 1 if level < 3 else level - 1)
            self.injections = []
            far.history = np.concatenate([far.history[:, 24:], bits], axis=1)
            delay = 3 * far.symbol_delay
            far.rx_queue.append(encode_rx_d24(far.history[:, 48 - delay:72 - delay]))
            while len(far.rx_queue) > 16:
                far.rx_queue.popleft()

    async def receive_clock(self):
        await Timer(self.rx_offset_ps, unit="ps")
        for _ in range(2):
            self.rx_queue.append(0)
        self.rx_clock = Clock(self.signal("rx_ck250"), WORD_NS // 2, unit="ns", impl="gpi")
        self.rx_clock.start(start_high=True)
        cocotb.start_soon(self.launch())

    async def launch(self):
        """rx_d24 changes at the rising edge of rx_ck250, after the logic has sampled the old value."""
        port = self.signal("rx_d24")
        clock = self.signal("rx_ck250")
        while True:
            await RisingEdge(clock)
            port.value = self.rx_queue.popleft() if self.rx_queue else 0

    async def stop_rx_clock(self):
        await RisingEdge(self.signal("rx_ck250"))
        await Timer(1, unit="ns")
        self.rx_clock.stop()

    async def restart_rx_clock(self):
        self.rx_clock.start(start_high=True)

    async def shift_rx_clock(self, picoseconds):
        """Stretches one high phase of rx_ck250, so every later edge moves without an edge dropped or added."""
        await self.stop_rx_clock()
        await Timer(int(picoseconds), unit="ps")
        await self.restart_rx_clock()

    # FABRIC

    async def source(self):
        """The fabric holds its word while tx_ready is low."""
        port = self.signal("tx_word")
        ready_port = self.signal("tx_ready")
        clock = self.signal("pclk")
        ready_before = 0
        while True:
            await FallingEdge(clock)
            if ready_before:
                self.fabric.advance(ready_before)
                port.value = join_words([self.fabric.word(lane) for lane in range(DATA_LANES)], 32)
            ready_before = ready_port.value.to_unsigned()

    async def sink(self):
        """Every word delivered here is checked against the far die's fabric."""
        valid_port = self.signal("rx_valid")
        word_port = self.signal("rx_word")
        clock = self.signal("rx_ck125")
        while True:
            await RisingEdge(clock)
            valid = valid_port.value.to_unsigned()
            if not valid:
                continue
            words = words_of(word_port.value.to_unsigned(), 32, DATA_LANES)
            now = self.now_ns()
            for lane in range(DATA_LANES):
                if valid >> lane & 1:
                    self.delivered[lane].append(words[lane])
                    self.far.fabric.receive(lane, words[lane], now)

    # CALIBRATION COMPARATOR

    async def comparator(self):
        port = self.signal("cal_clock")
        previous = 0
        while True:
            await ValueChange(port)
            now = port.value.to_unsigned()
            rising, falling = now & ~previous, previous & ~now
            previous = now
            if rising:
                cocotb.start_soon(self.decide(rising))
            if falling:
                cocotb.start_soon(self.release(falling))

    async def decide(self, lanes):
        await Timer(self.decision_ns, unit="ns")
        select = np.array(words_of(self.signal("cal_select").value.to_unsigned(), 1, LANES))
        swap = np.array(words_of(self.signal("cal_swap").value.to_unsigned(), 1, LANES))
        swap = np.where([self.swap_blind >> lane & 1 for lane in range(LANES)], 0, swap)
        held = self.held.copy()
        offsets = self.tx_model.comparator_offset.copy()
        for lane, sigma in self.noise.items():
            self.tx_model.comparator_offset[lane] += self.noise_random.normal(0.0, sigma)
        try:
            outputs = np.asarray(self.tx_model.compare(held, select, swap, held < 0), dtype=bool)
        finally:
            self.tx_model.comparator_offset = offsets
        bits = (join_words([int(bit) for bit in outputs], 1) | self.stuck_high) & ~self.stuck_low
        self.decision = (self.decision & ~lanes) | (bits & lanes)
        self.valid |= lanes & ~self.mute
        self.signal("cal_decision").value = self.decision
        self.signal("cal_valid").value = self.valid

    async def release(self, lanes):
        await Timer(1, unit="ns")
        self.valid &= ~lanes
        self.signal("cal_valid").value = self.valid

    # CODES TO THE MODELS

    def apply_codes(self):
        codes = tuple(np.array(words_of(self.signal(name).value.to_unsigned(), 5, LANES))
                      for name in ("trim_up", "trim_down", "trim_fixed"))
        self.tx_model.set_trims(*codes)
        self.far.tx_model.set_phase(int(self.signal("phase").value))

    async def codes(self):
        while True:
            await First(ValueChange(self.signal("phase")), ValueChange(self.signal("trim_up")),
                        ValueChange(self.signal("trim_down")), ValueChange(self.signal("trim_fixed")))
            self.apply_codes()

    # LIBRARY

    async def run_library(self, name, state=None, options=None, limit_clocks=20000):
        """Runs a library function against this die's registers; (status, word clocks, state)."""
        state = state if state is not None else self.state
        status, clocks = await call_library(self.library, self.apb, self.signal("pclk"), name, state, options,
                                            limit_clocks, self.trace)
        self.state = state
        self.log.info("die %s %s: %s in %.0f word clocks", self.name, name, status, clocks)
        return status, clocks, state


# TWO DIES

class Link:
    """Die A and die B, each transmitter through the model to the other's receiver, with the
    sideband between their logic. Die B's clocks run at another phase than A's."""

    B_PCLK_OFFSET_PS = 3000      # die B's word clock against A's
    B_TX_OFFSET_PS = 1000        # die B's tx_ck250 against its own pclk

    def __init__(self, dut, model_ab, model_ba, seed=1):
        self.dut = dut
        self.registers = RegisterMap()
        self.a = Die(self, "a", seed)
        self.b = Die(self, "b", seed + 1)
        self.a.far, self.b.far = self.b, self.a
        self.a.tx_model, self.b.tx_model = model_ab, model_ba
        self.messages = {"ab": [], "ba": []}
        self.tamper = {}
        self.carry = True     # False stops the model's lanes, for cases about the comparators alone

    @property
    def dies(self):
        return self.a, self.b

    def now_ns(self):
        return get_sim_time("ns")

    async def start(self):
        """Clocks running, both dies held in reset."""
        dut = self.dut
        for die in self.dies:
            for name in ("presetn", "paddr", "psel", "penable", "pwrite", "pwdata", "tx_idle", "cal_decision",
                         "cal_valid", "rx_d24", "rx_ck250"):
                die.signal(name).value = 0
            die.signal("tx_word").value = join_words([die.fabric.word(lane) for lane in range(DATA_LANES)], 32)
        for name in ("cut_ab", "flip_ab", "cut_ba", "flip_ba"):
            getattr(dut, name).value = 0

        Clock(dut.a_pclk, WORD_NS, unit="ns", impl="gpi").start(start_high=True)
        Clock(dut.a_tx_ck250, WORD_NS // 2, unit="ns", impl="gpi").start(start_high=True)
        cocotb.start_soon(self._start_b_clocks())
        for die in self.dies:
            die.apb = ApbMaster(ApbBus.from_prefix(dut, die.name), die.signal("pclk"), seednum=1)
            die.apb.return_int = True
            die.apb.log.setLevel(logging.WARNING)

        await Timer(40, unit="ns")
        for die in self.dies:
            cocotb.start_soon(die.receive_clock())
        for direction in ("ab", "ba"):
            cocotb.start_soon(self._monitor(direction))
        await Timer(20, unit="ns")

    async def _start_b_clocks(self):
        await Timer(self.B_PCLK_OFFSET_PS, unit="ps")
        Clock(self.dut.b_pclk, WORD_NS, unit="ns", impl="gpi").start(start_high=True)
        await Timer(self.B_TX_OFFSET_PS, unit="ps")
        Clock(self.dut.b_tx_ck250, WORD_NS // 2, unit="ns", impl="gpi").start(start_high=True)

    async def release(self, die):
        await FallingEdge(die.signal("pclk"))
        die.signal("presetn").value = 1
        await ClockCycles(die.signal("pclk"), 4)
        die.apply_codes()
        die.far.apply_codes()
        if not getattr(die, "started", False):
            die.started = True
            for task in (die.source(), die.comparator(), die.codes(), die.transmit(), die.sink()):
                cocotb.start_soon(task)
        die.release_ns = self.now_ns()

    async def reset(self, die, clocks):
        """Holds one die in reset for some word clocks; its transmitter then sends level 0."""
        die.signal("presetn").value = 0
        await ClockCycles(die.signal("pclk"), clocks)
        await self.release(die)

    # SIDEBAND MONITOR AND TAMPERING

    async def _monitor(self, direction):
        """Decodes the messages on one sideband direction at its clock, and applies the tampering
        asked for: drop (cut the rest of the frame after its kind is known), cut at a bit, flip a bit."""
        source = self.a if direction == "ab" else self.b
        port = source.signal("sb_out")
        cut = getattr(self.dut, f"cut_{direction}")
        flip = getattr(self.dut, f"flip_{direction}")
        bits = []
        zeros = 0
        clock = self.dut.a_pclk if direction == "ab" else self.dut.b_pclk
        previous_clock = 0
        while True:
            # 1 ns after the word clock's edge: a falling sideband clock has just moved the data
            await RisingEdge(clock)
            await Timer(1, unit="ns")
            value = port.value.to_unsigned()
            clock_bit, data_bit = value & 1, (value >> 1) & 1
            falling = previous_clock and not clock_bit
            previous_clock = clock_bit
            if not falling:
                continue
            cut.value = 0
            flip.value = 0
            if not bits and not data_bit:
                zeros += 1
                continue
            bits.append(data_bit)
            plan = self.tamper.get(direction)
            if plan and len(bits) == 6:
                content_kind = (bits[1] << 1) | bits[2]
                if plan["kind"] is None or KINDS.get(content_kind) == plan["kind"]:
                    plan["armed"] = True
            if plan and plan.get("armed"):
                if plan["action"] in ("drop", "cut") and len(bits) >= plan["at"]:
                    cut.value = 1
                elif plan["action"] == "flip" and len(bits) == plan["at"]:
                    flip.value = 1
            if len(bits) == 25:
                content = 0
                for group in range(5):
                    for position in range(4):
                        content = (content << 1) | bits[5 * group + 1 + position]
                message = split_content(content >> 8)
                message["good"] = (content & 0xFF) == crc8(content >> 8)
                message["ns"] = self.now_ns()
                message["tampered"] = bool(plan and plan.get("armed"))
                self.messages[direction].append(message)
                if plan and plan.get("armed"):
                    plan["count"] -= 1
                    plan["armed"] = False
                    if plan["count"] <= 0:
                        del self.tamper[direction]
                bits = []
                zeros = 0

    def plan_tamper(self, direction, action, kind=None, at=8, count=1):
        """Tampers with the next count messages of a kind (None for any): drop, cut or flip at bit at."""
        self.tamper[direction] = {"action": action, "kind": kind, "at": at, "count": count, "armed": False}
