import cocotb
import numpy as np

from verification.cases import (
    apply_die_state, link_bench, power_up_link, record, restore_link, save_link,
)
from verification.harness import DATA_LANES, LANES
from verification.library import NOT_RUN, TRIMMED
from verification.measure import temperature_path, worst_high, worst_low

DATA = (1 << DATA_LANES) - 1
TEMPERATURES = (-40.0, 0.0, 27.0, 70.0, 125.0)
VDDQ_STEPS = (0.57, 0.60, 0.63)
TRAINED_AT = 27.0


@cocotb.test(timeout_time=800, timeout_unit="us")
async def calibration_time(dut):
    link = await link_bench(dut)
    status_a, status_b, clocks = await power_up_link(link)
    model = link.a.tx_model
    for die in link.dies:
        dut._log.info("die %s at %.0f C, VDDQ %.3f V: tx_result %s, rx_result %s", die.name, model.temp, model.vddq,
                      list(die.state.tx_result), list(die.state.rx_result))
    dut._log.info("two-die power-up: %s and %s in %.0f word clocks", status_a, status_b, clocks)
    assert (status_a, status_b) == ("ok", "ok"), f"power-up returned {status_a} and {status_b}"
    record("cal_word_clocks", clocks)
    save_link(link)


async def die_a_trimmed(link, dut):
    """Die A alone, its levels searched at the model's present conditions and marked calibrated. Die B
    stays in reset and the model's receive path is stopped, since only die A's comparators decide."""
    link.carry = False
    die = link.a
    await link.release(die)
    status, _, state = await die.run_library("d2d_search_levels")
    assert status == "ok", f"level search returned {status}"
    state.calibrated = 1
    die.signal("tx_idle").value = DATA
    await die.clock(4)
    return die, state


@cocotb.test(timeout_time=400, timeout_unit="us")
async def retrim_time(dut):
    link = await link_bench(dut)
    die, state = await die_a_trimmed(link, dut)
    status, clocks, state = await die.run_library("d2d_retrim_levels", state=state)
    dut._log.info("level re-trim of the 16 idle lanes and the valid lane: %s in %.0f word clocks", status, clocks)
    assert status == "ok", f"re-trim returned {status}"
    record("retrim_word_clocks", clocks)


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def level_drift(dut):
    link = await link_bench(dut)
    model = link.a.tx_model
    model.temp = TRAINED_AT
    model.vddq = 0.60
    die, state = await die_a_trimmed(link, dut)
    dut._log.info("trimmed at %.0f C: ratio %.4f", TRAINED_AT, worst_low(model.rlm()))

    ratios = {}
    failures = []
    for temp in TEMPERATURES:
        for vddq in VDDQ_STEPS:
            model.temp, model.vddq = temp, vddq
            before = worst_low(model.rlm())
            status, clocks, state = await die.run_library("d2d_retrim_levels", state=state)
            if status != "ok":
                failures.append(f"{temp:.0f} C {vddq:.2f} V: {status}")
            ratios[(temp, vddq)] = worst_low(model.rlm())
            dut._log.info("%.0f C, %.2f V: ratio %.4f before the re-trim, %.4f after (%s, %.0f word clocks)",
                          temp, vddq, before, ratios[(temp, vddq)], status, clocks)
    record("rlm_drift_min", worst_low(list(ratios.values())))
    assert not failures, "re-trims failed: " + "; ".join(failures)


# Four data lanes and the valid lane carry the phase training and its re-trims: both edge lanes and
# the two beside the clock pair. Die A holds the others at level 0, which keeps the simulation light.
TRAINED_LANES = (0, 7, 8, 15, 16)


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def phase_drift(dut):
    """Die B's receiver trained on die A's drivers at 27 C, then taken to both ends of the temperature
    range with its phase re-trim running, each step inside a window of die A's."""
    link = await link_bench(dut)
    model = link.a.tx_model
    await restore_link(link)
    sender, receiver = link.a, link.b
    state = receiver.state
    model.temp = TRAINED_AT
    registers = link.registers
    for lane in range(LANES):
        if lane not in TRAINED_LANES:
            await sender.write("lane_control", registers.put("lane_control", mode=3), lane)
            state.rx_result[lane] = NOT_RUN
        else:
            state.rx_result[lane] = TRIMMED
    status, _, state = await receiver.run_library("d2d_train_phase", state=state)
    assert status == "ok", f"phase training at {TRAINED_AT} C returned {status}"
    status, _, state = await receiver.run_library("d2d_align", state=state)
    assert status == "ok", f"alignment at {TRAINED_AT} C returned {status}"
    state.calibrated = 1
    trained = bytes(state)
    dut._log.info("trained at %.0f C: phase %d, eye %d to %d, offset %.1f ps", TRAINED_AT, state.phase,
                  state.eye_left, state.eye_right, worst_high(np.abs(model.sampling_offset())) * 1e12)

    offsets, estimates, failures = [], [], []
    for end in (-40.0, 125.0):
        # each excursion starts from the codes trained at 27 C
        state = type(state).from_buffer_copy(trained)
        model.temp = TRAINED_AT
        await apply_die_state(receiver, state)
        await receiver.write("link_control", registers.put("link_control", state=3))
        for temp in temperature_path(TRAINED_AT, end):
            model.temp = temp
            status, clocks, state = await receiver.run_library("d2d_retrim_phase", state=state)
            if status != "ok":
                failures.append(f"{temp:.0f} C: {status}")
            offset = worst_high(np.abs(model.sampling_offset())) * 1e12
            estimate = worst_high(model.error_estimate_log10())
            offsets.append(offset)
            estimates.append(estimate)
            dut._log.info("%.0f C: %s in %.0f word clocks, phase %d, worst offset %.1f ps, worst estimate 1e%.1f",
                          temp, status, clocks, state.phase, offset, estimate)
    record("drift_offset_ps", worst_high(offsets))
    record("drift_error_estimate_log10", worst_high(estimates))
    assert not failures, "phase re-trims failed: " + "; ".join(failures)
