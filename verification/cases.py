import ctypes
import json
import os
import pickle
from pathlib import Path

import cocotb
from cocotb.triggers import ClockCycles

from model.lane import LaneModel
from model.parameters import Parameters
from verification.harness import LANES
from verification.library import TRIMMED, State
from verification.link import Link

SEED = 1


def parameters():
    """The runner's parameters, or the design values for a case run on its own."""
    path = os.environ.get("D2D_PARAMETERS_PICKLE")
    if not path:
        return Parameters.design()
    if not Path(path).is_file():
        raise FileNotFoundError(f"model parameters {path} not found")
    loaded = pickle.loads(Path(path).read_bytes())
    if not isinstance(loaded, Parameters):
        raise TypeError(f"{path} does not hold model parameters")
    return loaded


def record(name, value):
    """Keeps a figure for the runner, which prints it as name = value."""
    path = os.environ.get("D2D_FIGURES")
    if not path:
        return
    with open(path, "a") as stream:
        stream.write(json.dumps({"name": name, "value": float(value)}) + "\n")


# TWO DIES

async def link_bench(dut, seed=SEED):
    """Die A and die B through the model at the runner's parameters, clocks running, both in reset."""
    design = parameters()
    link = Link(dut, LaneModel(design, seed=seed), LaneModel(design, seed=seed + 1), seed=seed)
    await link.start()
    return link


RELEASE_GAP = 64             # word clocks between the two dies' resets


async def power_up_link(link, gap=RELEASE_GAP, limit_clocks=8000, library=True):
    """Releases die A, then die B gap word clocks later, each running its library's power-up at once.
    Returns both statuses and the word clocks from A's release until both have returned."""
    results = {}

    async def run(die):
        await link.release(die)
        if library:
            results[die.name] = await die.run_library("d2d_power_up", state=State(), limit_clocks=limit_clocks)
        else:
            results[die.name] = ("not run", 0, die.state)
        results[die.name + "_end"] = link.now_ns()

    first = cocotb.start_soon(run(link.a))
    await ClockCycles(link.dut.a_pclk, gap + 5)
    second = cocotb.start_soon(run(link.b))
    await first
    await second
    clocks = (max(results["a_end"], results["b_end"]) - link.a.release_ns) / 8
    return results["a"][0], results["b"][0], clocks


# TWO-DIE CALIBRATION SHARED BETWEEN CASES
# The power-up case leaves both dies' states in the run folder, and a later case releases the dies
# at the same clock edges and writes those states back through the registers, so each case need not
# spend a two-die power-up. The same model, seeds and logic give the same codes and rotations.

def save_link(link):
    path = os.environ.get("D2D_CALIBRATION")
    if path:
        Path(path).write_text(json.dumps({die.name: bytes(die.state).hex() for die in link.dies}))


def read_link_calibration(path):
    """Both dies' library states from a file; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no calibration state at {path}")
    try:
        stored = json.loads(path.read_text())
        states = {name: bytes.fromhex(stored[name]) for name in ("a", "b")}
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"the calibration state in {path} is garbled ({error})") from None
    for name, data in states.items():
        if len(data) != ctypes.sizeof(State):
            raise ValueError(f"the calibration state of die {name} in {path} holds {len(data)} bytes, "
                             f"not {ctypes.sizeof(State)}")
    return {name: State.from_buffer_copy(data) for name, data in states.items()}


async def apply_die_state(die, state):
    """Codes, phase, lane settings and results of one die's state through its registers. The link is
    announced in training meanwhile, which frees the phase code; the caller announces it aligned."""
    registers = die.registers
    await die.write("link_control", registers.put("link_control", state=1))
    await die.write("control", registers.put("control", divider_reset=0))
    for index in range(5):
        for name, codes in (("trim_down", state.trim_down), ("trim_up", state.trim_up)):
            value = registers.put("trim_down", **{f"lane{slot}": codes[4 * index + slot]
                                                  for slot in range(4) if 4 * index + slot < LANES})
            await die.apb.write(die.trim_address(name, index), value)
    await die.write("phase", registers.put("phase", target=state.phase, step_wait=1))
    for _ in range(200):
        status = await die.read("phase_status")
        if registers.get("phase_status", "code", status) == state.phase and not registers.get(
                "phase_status", "moving", status):
            break
        await die.clock(4)
    else:
        raise AssertionError(f"die {die.name}: phase code did not reach {state.phase}")
    for lane in range(LANES):
        fields = {"mode": 0 if state.tx_result[lane] == TRIMMED else 3}
        if state.rx_result[lane] == TRIMMED:
            fields.update(rotation=state.rotation[lane], deliver=1)
        await die.write("lane_control", registers.put("lane_control", **fields), lane)
    for name, values in (("tx_result", state.tx_result), ("rx_result", state.rx_result)):
        for index in range(3):
            value = sum(values[8 * index + slot] << (4 * slot) for slot in range(8) if 8 * index + slot < LANES)
            await die.write(name, value, index)
    die.state = state


async def restore_link(link):
    """Both dies trained: from the power-up case's states, or by a power-up of their own."""
    path = os.environ.get("D2D_CALIBRATION")
    if not path or not Path(path).is_file():
        status_a, status_b, _ = await power_up_link(link)
        if (status_a, status_b) != ("ok", "ok"):
            raise AssertionError(f"power-up for the case returned {status_a} and {status_b}")
    else:
        states = read_link_calibration(path)
        await power_up_link(link, library=False)
        for die in link.dies:
            await apply_die_state(die, states[die.name])
        for die in link.dies:
            await die.write("link_control", link.registers.put("link_control", state=3))
    await wait_link_ready(link)


async def wait_link_ready(link, limit=2000):
    """Waits until both dies take fabric words on all 16 lanes."""
    for _ in range(limit // 8):
        if all(die.signal("tx_ready").value.to_unsigned() == 0xFFFF for die in link.dies):
            return
        await link.a.clock(8)
    states = []
    for die in link.dies:
        states.append(f"die {die.name} tx_ready {die.signal('tx_ready').value.to_unsigned():04x}, "
                      f"link_status {await die.read('link_status'):08x}, "
                      f"request_status {await die.read('request_status'):08x}, "
                      f"link_control {await die.read('link_control'):08x}")
    raise AssertionError("tx_ready did not rise on both dies: " + "; ".join(states))
