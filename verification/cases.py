import ctypes
import json
import os
import pickle
from pathlib import Path

from model.lane import LaneModel
from model.parameters import Parameters
from verification.harness import LANES, Bench
from verification.library import TRIMMED, State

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


async def bench(dut, **options):
    lanes = LaneModel(parameters(), seed=SEED)
    setup = Bench(dut, lanes, seed=SEED, **options)
    await setup.start()
    return setup


def record(name, value):
    """Keeps a figure for the runner, which prints it as name = value."""
    path = os.environ.get("D2D_FIGURES")
    if not path:
        return
    with open(path, "a") as stream:
        stream.write(json.dumps({"name": name, "value": float(value)}) + "\n")


# CALIBRATION SHARED BETWEEN CASES
# Cases that need a trained link but do not test the power-up itself load the state that the
# power-up case left in the run folder, and write its codes back through the registers. The same
# model, seed and logic give the same codes, and a case runs the power-up itself when no state is there.

def save_calibration(state):
    path = os.environ.get("D2D_CALIBRATION")
    if path:
        Path(path).write_text(json.dumps({"state": bytes(state).hex()}))


def read_calibration(path):
    """The library state that a power-up case left in a file; a missing or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no calibration state at {path}")
    try:
        data = bytes.fromhex(json.loads(path.read_text())["state"])
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"the calibration state in {path} is garbled ({error})") from None
    if len(data) != ctypes.sizeof(State):
        raise ValueError(f"the calibration state in {path} holds {len(data)} bytes, not {ctypes.sizeof(State)}")
    return State.from_buffer_copy(data)


def load_calibration():
    path = os.environ.get("D2D_CALIBRATION")
    if not path or not Path(path).is_file():
        return None
    return read_calibration(path)


async def restore_calibration(setup):
    state = load_calibration()
    if state is None:
        status, _, state = await setup.run_library("d2d_power_up")
        if status != "ok":
            raise AssertionError(f"power-up for the case returned {status}")
        return state
    await apply_state(setup, state)
    return state


async def apply_state(setup, state):
    """Writes the codes, phase, rotations and results of a calibration state through the registers."""
    registers = setup.registers
    await setup.write("control", registers.put("control", divider_reset=0))
    for index in range(LANES // 4):
        for name, codes in (("trim_down", state.trim_down), ("trim_up", state.trim_up)):
            value = registers.put("trim_down", **{f"lane{slot}": codes[4 * index + slot] for slot in range(4)})
            await setup.write(name, value, index)
    await setup.write("phase", registers.put("phase", target=state.phase, step_wait=1))
    for _ in range(200):
        status = await setup.read("phase_status")
        if registers.get("phase_status", "code", status) == state.phase and not registers.get(
                "phase_status", "moving", status):
            break
        await setup.clock(4)
    else:
        raise AssertionError(f"phase code did not reach {state.phase}")
    for lane in range(LANES):
        if state.result[lane] == TRIMMED:
            value = registers.put("lane_control", mode=0, rotation=state.rotation[lane], deliver=1)
        else:
            value = registers.put("lane_control", mode=3)
        await setup.write("lane_control", value, lane)
    for index in range(2):
        value = sum(state.result[8 * index + slot] << (4 * slot) for slot in range(8))
        await setup.write("cal_result", value, index)
