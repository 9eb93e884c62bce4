import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ClockCycles, Timer

INPUTS = (
    "presetn", "paddr", "psel", "penable", "pwrite", "pwdata",
    "tx_word", "tx_idle", "cal_decision", "cal_valid", "rx_d24",
)
CLOCKS = ("pclk", "tx_ck250", "rx_ck250")
OUTPUTS = (
    "prdata", "pready", "pslverr", "tx_ready", "tx_d16",
    "trim_up", "trim_down", "trim_fixed", "cal_clock", "cal_swap", "cal_select",
    "rx_ck125", "rx_word", "rx_valid", "sb_out", "phase", "divider_reset",
)
DIES = ("a", "b")
TAMPER = ("cut_ab", "flip_ab", "cut_ba", "flip_ba")


def unknown_bits(dut):
    found = []
    for name in (f"{die}_{port}" for die in DIES for port in OUTPUTS):
        text = str(getattr(dut, name).value).lower()
        width = len(text)
        for position, bit in enumerate(text):
            if bit not in "01":
                found.append(f"{name}[{width - 1 - position}]={bit}")
    return found


async def reset_and_check(dut, rx_clock_running):
    for name in [f"{die}_{port}" for die in DIES for port in INPUTS + CLOCKS] + list(TAMPER):
        getattr(dut, name).value = 0

    # pclk and tx_ck250 share rising edges; each die's sideband clock runs from its pclk
    for die in DIES:
        cocotb.start_soon(Clock(getattr(dut, f"{die}_pclk"), 8, unit="ns").start())
        cocotb.start_soon(Clock(getattr(dut, f"{die}_tx_ck250"), 4, unit="ns").start())
        if rx_clock_running:
            cocotb.start_soon(Clock(getattr(dut, f"{die}_rx_ck250"), 4, unit="ns").start())

    await ClockCycles(dut.a_pclk, 4)
    await Timer(1, unit="ns")
    for die in DIES:
        getattr(dut, f"{die}_presetn").value = 1
    await ClockCycles(dut.a_pclk, 8)
    await Timer(1, unit="ns")

    found = unknown_bits(dut)
    assert not found, f"{len(found)} output bits unknown after reset: " + ", ".join(found[:20])


# The stopped-clock case runs first, while the simulation is fresh, so no receive
# register has been set by a clock that ran in an earlier case.
@cocotb.test()
async def outputs_known_with_rx_clock_stopped(dut):
    await reset_and_check(dut, rx_clock_running=False)


@cocotb.test()
async def outputs_known_after_reset(dut):
    await reset_and_check(dut, rx_clock_running=True)
