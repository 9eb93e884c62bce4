import dataclasses
import json

import numpy as np
import pytest

from model import budget, driver
from model.lane import LaneModel
from model.parameters import LANES, ParameterError, Parameters
from pam4lane import symbols

UI = 500e-12
LEVELS = np.array([0.0, 0.2, 0.4, 0.6])
THRESHOLDS = [0.1, 0.3, 0.5]


@pytest.fixture(scope="module")
def design():
    return Parameters.design()


def ramp_responses(rise=100e-12, tail=0.0, fall=None):
    """A step that ramps linearly to 1 - tail in `rise`, then creeps to 1 over the next UI."""
    t = np.arange(2000) * 1e-12
    step = (1 - tail) * np.clip(t / rise, 0, 1) + tail * np.clip((t - rise) / UI, 0, 1)
    falling = () if fall is None else fall
    return budget.Responses.from_arrays(step, 0.0, np.zeros(2000), np.zeros(2000), UI, falling)


def lane_eyes(responses, aggressors=()):
    times = responses.pulse_centre() - UI / 2 + np.arange(500) * 1e-12
    top, bottom, _ = budget.eye_bounds(responses, LEVELS, aggressors, 0.0, times)
    return budget.eyes(top, bottom, THRESHOLDS, times), times


# PEAK DISTORTION

def test_eye_of_a_ramp_pulse_known_answer():
    # A 100 ps linear edge with no ISI: every eye is 200 mV high. The lower and upper eyes
    # close where a full-swing edge crosses their threshold, 83.3 ps in and 16.7 ps before the
    # end of the next edge; the middle eye from 75 ps to 25 ps into the next edge.
    found, _ = lane_eyes(ramp_responses())
    for name in budget.EYE_NAMES:
        assert found[name]["height"] == pytest.approx(0.2, abs=1e-4)
    assert found["lower"]["width"] == pytest.approx(433.3e-12, abs=2e-12)
    assert found["middle"]["width"] == pytest.approx(450e-12, abs=2e-12)
    assert found["upper"]["width"] == pytest.approx(433.3e-12, abs=2e-12)
    assert found["middle"]["centre"] == pytest.approx(300e-12, abs=2e-12)


def test_postcursor_closes_the_eye_by_its_peak_distortion():
    # 10% of the step arrives over the following UI: at time tau the main cursor is s(tau) and
    # the previous symbol leaves 1 - s(tau), which a full-swing neighbour symbol turns into ISI.
    responses = ramp_responses(tail=0.1)
    found, _ = lane_eyes(responses)
    centre = found["middle"]["centre"]
    main = float(responses.step_at(centre))
    expected = 0.2 * main - 0.6 * (1 - main)
    assert found["middle"]["height"] == pytest.approx(expected, abs=2e-4)
    assert found["middle"]["height"] < 0.2 - 0.02


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_crosstalk_lowers_every_eye_by_both_neighbours(sign):
    responses = ramp_responses()
    t = np.arange(2000) * 1e-12
    bump = sign * 0.01 * np.exp(-((t - 300e-12) / 50e-12) ** 2)  # 10 mV per volt, centred on the eye
    responses.crosstalk = bump
    one, _ = lane_eyes(responses, [LEVELS])
    two, _ = lane_eyes(responses, [LEVELS, LEVELS])
    clean, _ = lane_eyes(ramp_responses())
    loss_one = clean["middle"]["height"] - one["middle"]["height"]
    loss_two = clean["middle"]["height"] - two["middle"]["height"]
    assert loss_one == pytest.approx(2 * 0.6 * 0.01, rel=0.05)  # both sides, full swing
    assert loss_two == pytest.approx(2 * loss_one, rel=1e-6)


def test_rise_and_fall_bounds_take_the_worse_in_both_orders():
    fast = ramp_responses(rise=100e-12).rise
    slow = ramp_responses(rise=200e-12).rise
    parameters = Parameters.design()
    widths = {}
    for name, (rise, fall) in {"fast": (fast, fast), "slow": (slow, slow), "fast rise": (fast, slow),
                               "slow rise": (slow, fast)}.items():
        responses = budget.Responses.from_arrays(rise, 0.0, np.zeros(2000), np.zeros(2000), UI, fall)
        result = budget.analyse_lane(parameters, responses, LEVELS, [], 0.0, 0.6, 300e-12)
        widths[name] = result["eyes"]["middle"]["width"]
    assert widths["fast"] > widths["slow"]
    assert widths["fast rise"] <= widths["slow"] + 1e-12
    assert widths["slow rise"] <= widths["slow"] + 1e-12
    assert widths["fast rise"] == pytest.approx(widths["slow rise"], abs=2e-12)


@pytest.mark.parametrize("values, index", [([3.0, 1.0, 2.0], 1), ([1.0, 3.0], 0), ([3.0, 1.0], 1),
                                           ([2.0, 2.0, 5.0], 0)])
def test_worst_picks_the_smallest(values, index):
    assert budget.worst(values) == (index, min(values))


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [[1.0]]])
def test_worst_refuses_bad_input(values):
    with pytest.raises(ValueError):
        budget.worst(values)


@pytest.mark.parametrize("shift", [20e-12, -30e-12])
def test_sampling_offset_is_positive_when_late(design, shift):
    responses = ramp_responses()
    found, _ = lane_eyes(responses)
    sample = found["middle"]["centre"] + shift + 3 * UI
    result = budget.analyse_lane(design, responses, LEVELS, [], 0.0, 0.6, sample)
    assert result["sampling_offset"] == pytest.approx(shift, abs=1.5e-12)


def test_error_estimate_rises_towards_the_eye_edge(design):
    responses = ramp_responses()
    found, _ = lane_eyes(responses)
    centre = found["middle"]["centre"]
    logs = [budget.analyse_lane(design, responses, LEVELS, [], 0.0, 0.6, centre + shift)["ber_log10"]
            for shift in (0.0, 210e-12, 222e-12)]
    assert logs[0] < -100 and logs[0] < logs[1] < logs[2]
    assert logs[2] > -6


def test_log10_q_known_values():
    assert budget.log10_q(0.0) == pytest.approx(np.log10(0.5))
    assert budget.log10_q(7.034) == pytest.approx(-12.0, abs=0.01)
    assert budget.log10_q(20.0) == pytest.approx(-88.56, abs=0.01)


def test_lane_placement():
    assert budget.neighbours(0) == [1]
    assert budget.neighbours(3) == [2, 4]
    assert budget.neighbours(7) == [6] and budget.neighbours(8) == [9]
    assert budget.beside_clock(7) and budget.beside_clock(8) and not budget.beside_clock(6)
    with pytest.raises(ValueError):
        budget.neighbours(16)


# LEVELS

def linear_table(parameters):
    """Levels exactly linear in temperature and VDDQ, so interpolation must return them."""
    temps = np.array([-40.0, 125.0])
    vddqs = np.array([0.5, 0.7])
    codes = np.arange(32)
    level1 = (0.3 - 0.002 * codes)[None, None, :] * vddqs[None, :, None] * (1 + 1e-4 * temps)[:, None, None]
    level2 = (0.6 + 0.002 * codes)[None, None, :] * vddqs[None, :, None] * (1 - 1e-4 * temps)[:, None, None]
    return dataclasses.replace(parameters, level_temps=temps.tolist(), level_vddqs=vddqs.tolist(),
                               level1=level1.tolist(), level2=level2.tolist())


def test_level_interpolation_known_answer(design):
    parameters = linear_table(design)
    levels = parameters.levels(np.array([10]), np.array([20]), 0.6, 42.5)
    assert levels[0, 1] == pytest.approx((0.3 - 0.04) * 0.6 * (1 + 42.5e-4), rel=1e-9)
    assert levels[0, 2] == pytest.approx((0.6 + 0.02) * 0.6 * (1 - 42.5e-4), rel=1e-9)
    assert levels[0, 0] == 0.0 and levels[0, 3] == 0.6
    # beyond the table the straight line goes on
    beyond = parameters.levels(np.array([0]), np.array([0]), 0.9, 150.0)
    assert beyond[0, 1] == pytest.approx(0.3 * 0.9 * (1 + 150e-4), rel=1e-9)


def test_level_interpolation_refuses_a_code_out_of_range(design):
    with pytest.raises(ValueError):
        design.levels(np.array([32]), np.array([0]), 0.6, 27.0)


def test_fixed_code_maps_onto_the_middle_code(design):
    lanes = LaneModel(design)
    lanes.set_trims(16, 16, 16)
    reference = lanes.levels()[0]
    # a larger fixed code strengthens H and L, which pulls level 1 up and level 2 down
    lanes.set_trims(16, 16, 20)
    moved = lanes.levels()[0]
    assert moved[1] > reference[1] and moved[2] < reference[2]


def test_driver_with_ideal_switches_divides_by_its_resistors():
    # near-ideal devices leave the finger resistors, so a level is a plain conductance ratio
    device = {"vth0": 0.3, "gamma": 0.0, "phi2": 0.85, "beta": 1e4, "theta": 0.0, "vsat_l": 1e9, "vth_tc": 0.0,
              "mobility_exponent": 0.0, "finger_resistor": 14.0, "resistor_tc": 0.0}
    codes = np.array([0, 16, 31])
    fraction = (12 + codes) / 28
    level1, level2 = driver.middle_levels(device, codes, codes, 0.6, 1.8, 27.0)
    assert level1 == pytest.approx(0.6 / (2 + fraction), abs=1e-4)
    assert level2 == pytest.approx(0.6 * (1 + fraction) / (2 + fraction), abs=1e-4)


def test_design_trims_reach_the_taps_over_supply_and_temperature(design):
    lanes = LaneModel(design)
    for vddq in (0.57, 0.63):
        for temp in (-40.0, 125.0):
            lanes.vddq, lanes.temp = vddq, temp
            lanes.set_trims(0, 0, 16)
            low_up, high_down = lanes.levels()[0, 2], lanes.levels()[0, 1]
            lanes.set_trims(31, 31, 16)
            high_up, low_down = lanes.levels()[0, 2], lanes.levels()[0, 1]
            margin = 0.015
            assert low_up < 2 * vddq / 3 - margin and high_up > 2 * vddq / 3 + margin
            assert low_down < vddq / 3 - margin and high_down > vddq / 3 + margin


def test_design_level_two_falls_behind_vddq(design):
    # the pull-up loses overdrive and gains body effect as the output rises
    lanes = LaneModel(design)
    lanes.set_trims(31, 31, 16)
    fractions = []
    for vddq in (0.6, 0.75, 0.9, 1.0):
        lanes.vddq = vddq
        fractions.append(lanes.levels()[0, 2] / vddq)
    assert np.all(np.diff(fractions) < 0)
    assert fractions[-1] < 2 / 3


def test_rlm_of_equal_and_unequal_eyes(design):
    lanes = LaneModel(design)
    lanes.set_trims(0, 0, 16)
    levels = lanes.levels()[0]
    eyes = np.diff(levels)
    assert lanes.rlm()[0] == pytest.approx(eyes.min() / eyes.max())
    assert lanes.rlm()[0] < 0.8


# PARAMETERS

def test_parameters_round_trip(tmp_path, design):
    path = tmp_path / "parameters.json"
    design.save(path)
    loaded = Parameters.load(path)
    assert loaded.delay_s == design.delay_s and loaded.level1 == design.level1


@pytest.mark.parametrize("content", [None, "{not json", "[]", json.dumps({"source": "x"})])
def test_parameters_refuse_a_missing_or_garbled_file(tmp_path, content):
    path = tmp_path / "parameters.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(ParameterError):
        Parameters.load(path)


def test_parameters_refuse_a_bad_step(tmp_path, design):
    bad = dataclasses.replace(design, step_response=[0.0] * 4000)
    with pytest.raises(ParameterError):
        bad.check()


# CALIBRATION COMPARATOR

def quiet(parameters):
    return dataclasses.replace(parameters, comparator_noise_v=0.0)


def test_compare_with_and_without_swap(design):
    lanes = LaneModel(quiet(design))
    lanes.set_trims(16, 16, 16)
    pad = lanes.levels()[:, 2]
    tap = 2 * lanes.vddq / 3
    held = np.full(LANES, 2)
    idle = np.zeros(LANES, bool)
    lanes.comparator_offset = np.zeros(LANES)
    assert (lanes.compare(held, 1, 0, idle) == (pad > tap)).all()
    assert (lanes.compare(held, 1, 1, idle) == (tap > pad)).all()

    # an offset beyond the gap pushes both polarities the same way, so their midpoint cancels it
    gap = float(np.abs(pad - tap).max())
    lanes.comparator_offset = np.full(LANES, gap + 0.005)
    assert lanes.compare(held, 1, 0, idle).all() and lanes.compare(held, 1, 1, idle).all()
    lanes.comparator_offset = np.full(LANES, -gap - 0.005)
    assert not lanes.compare(held, 1, 0, idle).any() and not lanes.compare(held, 1, 1, idle).any()

    # select 0 compares with VDDQ/3, far below level 2
    lanes.comparator_offset = np.zeros(LANES)
    assert lanes.compare(held, 0, 0, idle).all() and not lanes.compare(held, 0, 1, idle).any()


def test_near_end_crosstalk_of_live_neighbours_spreads_decisions(design):
    lanes = LaneModel(quiet(design), seed=4)
    lanes.comparator_offset = np.zeros(LANES)
    lanes.set_trims(16, 16, 16)
    tap = lanes.vddq / 3
    # trim lane 5 until its level 1 lies 4 mV above the tap
    level = lanes.levels()[5, 1]
    held = np.full(LANES, 1)
    idle = np.zeros(LANES, bool)
    live = np.ones(LANES, bool)
    if abs(level - tap) > 0.008:
        pytest.skip("level 1 at code 16 is not within 8 mV of the tap at design values")
    still = [lanes.compare(held, 0, 0, idle)[5] for _ in range(50)]
    moving = [lanes.compare(held, 0, 0, live)[5] for _ in range(200)]
    assert len(set(still)) == 1
    assert 0 < sum(moving) < 200


def test_compare_refuses_bad_input(design):
    lanes = LaneModel(design)
    with pytest.raises(ValueError):
        lanes.compare(np.full(LANES, 4), 0, 0, np.zeros(LANES, bool))
    with pytest.raises(ValueError):
        lanes.compare(np.zeros(3, int), 0, 0, np.zeros(LANES, bool))


# TIME DOMAIN

def received_levels(lanes, stream, cycles):
    words = []
    for cycle in range(cycles):
        sent = np.tile(stream[8 * cycle:8 * cycle + 8], (LANES, 1))
        bits = lanes.transfer(sent).reshape(LANES, 8, 3)
        words.append(bits.sum(axis=2))
    return np.concatenate(words, axis=1)


def best_alignment(received, stream, skip=24):
    errors = []
    for shift in range(skip + 1):
        sent = stream[skip - shift:received.shape[1] - shift]
        errors.append((received[:, skip:] != sent[None, :]).sum())
    shift = int(np.argmin(errors))
    return shift, errors[shift]


def good_code(lanes):
    lanes.set_phase(0)
    offsets = lanes.sampling_offset()
    base = lanes.sample_time()
    worst = []
    for code in range(128):
        lanes.set_phase(code)
        worst.append(np.abs(budget.wrap(offsets + lanes.sample_time() - base, UI)).max())
    return int(np.argmin(worst))


def test_transfer_returns_the_sent_prbs7_at_a_good_code(design):
    lanes = LaneModel(design, seed=2)
    lanes.slicer_offset[:] = 0.0
    lanes.set_trims(14, 16, 16)
    lanes.set_phase(good_code(lanes))
    stream = symbols.prbs7_symbols(127 * 3)
    received = received_levels(lanes, stream, 40)
    shift, errors = best_alignment(received, stream)
    assert errors == 0


def test_transfer_errs_at_the_eye_edge(design):
    lanes = LaneModel(design, seed=2)
    lanes.set_trims(14, 16, 16)
    centre = good_code(lanes)
    lanes.set_phase(centre)
    width = min(result["eyes"][name]["width"] for result in lanes.analyse() for name in budget.EYE_NAMES)
    # step the code until the sampling instant sits half an eye width from the centre
    code = centre
    while abs(lanes.sampling_offset()[0]) < width / 2 and code < 127:
        code += 1
        lanes.set_phase(code)
    stream = symbols.prbs7_symbols(127 * 3)
    received = received_levels(lanes, stream, 40)
    _, errors = best_alignment(received, stream)
    assert errors > 0


def test_transfer_latency_follows_the_sampling_instant(design):
    lanes = LaneModel(design, seed=2)
    lanes.slicer_offset[:] = 0.0
    lanes.set_trims(14, 16, 16)
    centre = good_code(lanes)
    stream = symbols.prbs7_symbols(127 * 3)
    shifts = []
    for code in (centre, None):
        if code is None:
            # the code nearest one UI later samples the same eye one symbol later
            base = lanes.clock_path_delay()
            code = min(range(128), key=lambda c: abs(float(design.clock_path_delay(c, lanes.temp, lanes.vdd))
                                                       - base - UI))
        lanes = LaneModel(design, seed=2)
        lanes.slicer_offset[:] = 0.0
        lanes.set_trims(14, 16, 16)
        lanes.set_phase(code)
        shifts.append(best_alignment(received_levels(lanes, stream, 40), stream))
    assert shifts[0][1] == 0 and shifts[1][1] <= 8
    assert shifts[1][0] == shifts[0][0] - 1


def test_transfer_refuses_bad_input(design):
    lanes = LaneModel(design)
    with pytest.raises(ValueError):
        lanes.transfer(np.zeros((16, 7), int))
    with pytest.raises(ValueError):
        lanes.transfer(np.full((16, 8), 4))
