import cocotb
import numpy as np

from verification.cases import apply_state, bench, record, restore_calibration, save_calibration
from verification.harness import LANES
from verification.library import NOT_RUN
from verification.measure import temperature_path, worst_high, worst_low

ALL = (1 << LANES) - 1
TEMPERATURES = (-40.0, 0.0, 27.0, 70.0, 125.0)
VDDQ_STEPS = (0.57, 0.60, 0.63)
TRAINED_AT = 27.0


@cocotb.test(timeout_time=600, timeout_unit="us")
async def calibration_time(dut):
    setup = await bench(dut)
    status, clocks, state = await setup.run_library("d2d_power_up")
    results = await setup.lane_results()
    dut._log.info("power-up at %.0f C, VDDQ %.3f V: %s in %.0f word clocks, cal_result %s", setup.model.temp,
                  setup.model.vddq, status, clocks, results)
    assert status == "ok", f"power-up returned {status}"
    record("cal_word_clocks", clocks)
    save_calibration(state)


@cocotb.test(timeout_time=400, timeout_unit="us")
async def retrim_time(dut):
    setup = await bench(dut, receive=False)
    state = await restore_calibration(setup)
    dut.tx_idle.value = ALL
    await setup.clock(4)
    status, clocks, state = await setup.run_library("d2d_retrim_levels", state=state)
    dut._log.info("level re-trim of 16 idle lanes: %s in %.0f word clocks", status, clocks)
    assert status == "ok", f"re-trim returned {status}"
    record("retrim_word_clocks", clocks)


@cocotb.test(timeout_time=1500, timeout_unit="us")
async def level_drift(dut):
    setup = await bench(dut, receive=False)
    model = setup.model
    model.temp = TRAINED_AT
    model.vddq = 0.60
    status, _, state = await setup.run_library("d2d_search_levels")
    assert status == "ok", f"level search at {TRAINED_AT} C returned {status}"
    dut._log.info("trimmed at %.0f C: ratio %.4f", TRAINED_AT, worst_low(model.rlm()))
    state.calibrated = 1
    dut.tx_idle.value = ALL

    ratios = {}
    failures = []
    for temp in TEMPERATURES:
        for vddq in VDDQ_STEPS:
            model.temp, model.vddq = temp, vddq
            before = worst_low(model.rlm())
            status, clocks, state = await setup.run_library("d2d_retrim_levels", state=state)
            if status != "ok":
                failures.append(f"{temp:.0f} C {vddq:.2f} V: {status}")
            ratios[(temp, vddq)] = worst_low(model.rlm())
            dut._log.info("%.0f C, %.2f V: ratio %.4f before the re-trim, %.4f after (%s, %.0f word clocks)",
                          temp, vddq, before, ratios[(temp, vddq)], status, clocks)
    record("rlm_drift_min", worst_low(list(ratios.values())))
    assert not failures, "re-trims failed: " + "; ".join(failures)


# Four lanes carry the phase training and its re-trims: both edge lanes and the two beside the clock
# pair. The others hold level 0, which keeps the simulation light.
TRAINED_LANES = (0, 7, 8, 15)


@cocotb.test(timeout_time=3000, timeout_unit="us")
async def phase_drift(dut):
    setup = await bench(dut)
    model = setup.model
    state = await restore_calibration(setup)
    model.temp = TRAINED_AT
    for lane in range(LANES):
        await setup.write("lane_control", setup.registers.put("lane_control", mode=3), lane)
        if lane not in TRAINED_LANES:
            state.result[lane] = NOT_RUN
    status, _, state = await setup.run_library("d2d_train_phase", state=state)
    assert status == "ok", f"phase training at {TRAINED_AT} C returned {status}"
    status, _, state = await setup.run_library("d2d_align", state=state)
    assert status == "ok", f"alignment at {TRAINED_AT} C returned {status}"
    state.calibrated = 1
    trained = bytes(state)
    dut._log.info("trained at %.0f C: phase %d, eye %d to %d, offset %.1f ps", TRAINED_AT, state.phase,
                  state.eye_left, state.eye_right, worst_high(np.abs(model.sampling_offset())) * 1e12)

    dut.tx_idle.value = ALL
    offsets, estimates, failures = [], [], []
    for end in (-40.0, 125.0):
        # each excursion starts from the codes trained at 27 C
        state = type(state).from_buffer_copy(trained)
        model.temp = TRAINED_AT
        await apply_state(setup, state)
        for temp in temperature_path(TRAINED_AT, end):
            model.temp = temp
            status, clocks, state = await setup.run_library("d2d_retrim_phase", state=state)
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
