import numpy as np
import pytest

from model.lane import LaneModel
from model.parameters import Parameters
from verification import statistics
from verification.library import COMPARATOR_FAULT, LANES, STUCK, TRIMMED, Library, build
from verification.registers import RegisterMap
from verification.statistics import CalibrationRegisters, StatisticsError, count_failures

REGISTERS = RegisterMap()


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return Library(build(tmp_path_factory.mktemp("calibration")))


@pytest.fixture(scope="module")
def parameters():
    return Parameters.design()


def engine(device, select, swap, code, votes=3):
    """One engine step with every lane holding the level that the tap selects, at one code."""
    for lane in range(LANES):
        device.write(REGISTERS.address("lane_control", lane), REGISTERS.put("lane_control", mode=3,
                                                                            hold_level=1 + select))
    for address in {address for address, _ in statistics.lane_fields(REGISTERS, "trim_up" if select else "trim_down",
                                                                    LANES)}:
        device.write(address, sum(code << field.lsb for field in REGISTERS.by_address[address].fields))
    device.write(REGISTERS.address("cal_control"), REGISTERS.put("cal_control", start=1, select=select, swap=swap,
                                                                 votes=votes))
    read = {name: device.read(REGISTERS.address(name)) for name in ("cal_decision", "cal_valid", "cal_unanimous")}
    return [[value >> lane & 1 for lane in range(LANES)] for value in read.values()]


# REGISTER DOUBLE

def test_lane_fields_follow_the_register_map():
    trims = statistics.lane_fields(REGISTERS, "trim_down", LANES)
    assert trims[5] == (REGISTERS.address("trim_down", 1), REGISTERS["trim_down[1]"].field("lane1"))
    assert trims[16][0] == REGISTERS.address("trim_down_valid")
    results = statistics.lane_fields(REGISTERS, "tx_result", LANES)
    assert results[9] == (REGISTERS.address("tx_result", 1), REGISTERS["tx_result[1]"].field("lane1"))
    assert results[16][0] == REGISTERS.address("tx_result", 2)
    with pytest.raises(StatisticsError, match="24 fields of rx_result for 25 lanes"):
        statistics.lane_fields(REGISTERS, "rx_result", 25)
    with pytest.raises(StatisticsError, match="0 fields"):
        statistics.lane_fields(REGISTERS, "trim_sideways", LANES)



@pytest.mark.parametrize("select, code, plain", [(0, 0, 1), (0, 31, 0), (1, 0, 0), (1, 31, 1)])
def test_double_decides_from_the_model(parameters, select, code, plain):
    # every level lies 30 mV or more from its tap at the rail codes, level 1 falling and level 2 rising
    model = LaneModel(parameters, seed=3)
    broken = {2: "swap_blind", 5: "stuck_low", 9: "stuck_high"}
    device = CalibrationRegisters(REGISTERS, model, broken, np.random.default_rng(1))
    decided, valid, unanimous = engine(device, select, 0, code)
    swapped, _, _ = engine(device, select, 1, code)
    assert valid == [1] * LANES and unanimous == [1] * LANES
    expected = [(plain, 1 - plain)] * LANES
    expected[2], expected[5], expected[9] = (plain, plain), (0, 0), (1, 1)
    assert list(zip(decided, swapped)) == expected
    assert device.steps == 2


def test_double_sets_trims_and_holds_offsets(parameters):
    model = LaneModel(parameters, seed=3)
    offsets = model.comparator_offset.copy()
    device = CalibrationRegisters(REGISTERS, model, {4: "noisy"}, np.random.default_rng(1))
    engine(device, 0, 0, 7)
    assert list(model.trim_down) == [7] * LANES and list(model.trim_up) == [16] * LANES
    assert np.array_equal(model.comparator_offset, offsets)


def test_noisy_double_splits_its_votes_near_the_tap(parameters):
    # 3 codes past the tap, about 6 mV, 20 mV rms splits most steps of 5 votes and 1 mV none
    model = LaneModel(parameters, seed=3)
    model.comparator_offset[:] = 0.0
    device = CalibrationRegisters(REGISTERS, model, {4: "noisy"}, np.random.default_rng(1))
    level1 = parameters.levels(np.full(32, 16), np.arange(32), parameters.vddq, parameters.temp)[:, 1]
    crossing = int(np.argmin(np.abs(level1 - parameters.vddq / 3)))
    split = [0] * LANES
    for _ in range(40):
        _, _, unanimous = engine(device, 0, 0, crossing + 3, votes=5)
        split = [count + 1 - bit for count, bit in zip(split, unanimous)]
    assert split[4] >= 20
    assert split[:4] + split[5:] == [0] * (LANES - 1)


def test_double_refuses_other_registers(parameters):
    device = CalibrationRegisters(REGISTERS, LaneModel(parameters, seed=1), {}, np.random.default_rng(1))
    held = [register.address for register in REGISTERS.registers.values()
            if statistics.base_name(register.name) in statistics.REGISTERS]
    assert len(held) == 17 + 3 * 5 + 2 * 3 + 11
    assert None not in [device.read(address) for address in held]
    assert device.read(REGISTERS.address("phase")) is None
    assert device.write(REGISTERS.address("request"), 0) is False
    assert device.read(REGISTERS.address("link_status")) == 0
    device.write(REGISTERS.address("link_control"), REGISTERS.put("link_control", claim=1))
    assert REGISTERS.get("link_status", "claimed", device.read(REGISTERS.address("link_status"))) == 1


def test_double_needs_a_comparator_a_lane(parameters):
    model = LaneModel(parameters, seed=1)
    model.comparator_offset = model.comparator_offset[:16]
    with pytest.raises(StatisticsError, match="16 comparators"):
        CalibrationRegisters(REGISTERS, model, {}, np.random.default_rng(1))


# COUNTS

def test_short_run_fails_every_broken_comparator(library, parameters):
    counts = count_failures(library, runs=8, seed=5, broken=4, parameters=parameters)
    assert counts["healthy_lanes"] == 8 * (LANES - 4)
    assert counts["healthy_lanes_failed"] == 0
    assert counts["broken_comparators"] == 32
    assert [counts[f"broken_{kind}"] for kind in statistics.KINDS] == [8, 8, 8, 8]
    assert counts["broken_comparators_passed"] == 0
    # 2 trims, 2 polarities: 2 rails, 5 search steps and 2 confirmations each
    assert counts["engine_steps_max"] == 36


def test_stuck_comparators_all_end_stuck(library, parameters):
    results, planted, _ = statistics.power_up(library, REGISTERS, parameters, 2, 0, 3, ("stuck_low", "stuck_high"))
    assert sorted(planted.values()) == ["stuck_high", "stuck_low", "stuck_low"]
    assert [results[lane] for lane in sorted(planted)] == [STUCK] * 3
    assert [result for lane, result in enumerate(results) if lane not in planted] == [TRIMMED] * (LANES - 3)


@pytest.mark.parametrize("kind", ["swap_blind", "noisy"])
def test_swap_blind_and_noisy_comparators_end_faulty(library, parameters, kind):
    results, planted, _ = statistics.power_up(library, REGISTERS, parameters, 3, 1, 2, (kind,))
    assert [results[lane] for lane in sorted(planted)] == [COMPARATOR_FAULT] * 2


@pytest.mark.parametrize("steps", [lambda run: 30 + run, lambda run: 32 - run])
def test_counts_tell_healthy_from_broken(monkeypatch, library, parameters, steps):
    # lane 2 broken and passed, lane 5 broken and failed, lane 7 healthy and failed
    def power_up(library, registers, parameters, seed, run, broken_count, kinds):
        results = [TRIMMED] * LANES
        results[5], results[7] = STUCK, COMPARATOR_FAULT
        return results, {2: "noisy", 5: "stuck_low"}, steps(run)
    monkeypatch.setattr(statistics, "power_up", power_up)
    counts = count_failures(library, runs=3, broken=2, parameters=parameters)
    assert (counts["healthy_lanes"], counts["healthy_lanes_failed"]) == (3 * (LANES - 2), 3)
    assert (counts["broken_comparators"], counts["broken_comparators_passed"]) == (6, 3)
    assert (counts["broken_noisy_passed"], counts["broken_stuck_low_passed"]) == (3, 0)
    assert counts["engine_steps_max"] == 32
    assert not statistics.passed(counts)


def test_module_failure_stops_the_count(monkeypatch, library, parameters):
    monkeypatch.setattr(CalibrationRegisters, "read", lambda self, address: None)
    with pytest.raises(StatisticsError, match="bus_error"):
        count_failures(library, runs=1, parameters=parameters)


# OPTIONS

@pytest.mark.parametrize("argv, message", [
    (["--runs", "0"], "runs must be at least 1"),
    (["--broken", "18"], "0..17"),
    (["--kinds", "stuck_low,stuck_sideways"], "stuck_sideways"),
    (["--library", "/nonexistent/libd2dcal.so"], "not found"),
])
def test_bad_options_fail(capsys, argv, message):
    assert statistics.main(argv) == 2
    assert message in capsys.readouterr().err


def test_garbled_option_fails():
    with pytest.raises(SystemExit) as stop:
        statistics.main(["--runs", "many"])
    assert stop.value.code == 2


def test_main_prints_the_figures(capsys, library):
    assert statistics.main(["--runs", "2", "--seed", "4", "--library", str(library.path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["healthy_lanes"] == str(2 * (LANES - 2))
    assert figures["broken_comparators"] == "4"
    assert figures["healthy_lanes_failed"] == figures["broken_comparators_passed"] == "0"
    assert float(figures["statistics_cpu_s"]) > 0
