import dataclasses
import json

import numpy as np
import pytest

from model import budget, driver
from model.lane import LaneModel
from model.parameters import LANES, VALID_LANE, ParameterError, Parameters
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
    parameters = dataclasses.replace(design, supply_noise_v=0.0, vddq_noise_v=0.0)
    responses = ramp_responses()
    found, _ = lane_eyes(responses)
    edge = found["middle"]["centre"] - parameters.slicer_aperture_s[1]
    logs = [budget.analyse_lane(parameters, responses, LEVELS, [], 0.0, 0.6, edge + shift)["ber_log10"]
            for shift in (0.0, 210e-12, 222e-12)]
    assert logs[0] < -100 and logs[0] < logs[1] < logs[2]
    assert logs[2] > -6


def test_log10_q_known_values():
    assert budget.log10_q(0.0) == pytest.approx(np.log10(0.5))
    assert budget.log10_q(7.034) == pytest.approx(-12.0, abs=0.01)
    assert budget.log10_q(20.0) == pytest.approx(-88.56, abs=0.01)


def test_lane_placement():
    assert LANES == 17 and VALID_LANE == 16
    assert budget.neighbours(0) == [1]
    assert budget.neighbours(3) == [2, 4]
    assert budget.neighbours(7) == [6] and budget.neighbours(8) == [9]
    assert budget.beside_clock(7) and budget.beside_clock(8) and not budget.beside_clock(6)
    assert budget.neighbours(15) == [14, 16] and budget.neighbours(16) == [15]
    assert not budget.beside_clock(16)
    for lane in (-1, 17):
        with pytest.raises(ValueError, match="0..16"):
            budget.neighbours(lane)


def test_valid_lane_couples_only_with_lane_15(design):
    lanes = LaneModel(design)
    assert np.flatnonzero(lanes.adjacent[VALID_LANE]).tolist() == [15]
    assert np.flatnonzero(lanes.adjacent[:, VALID_LANE]).tolist() == [15]
    assert np.flatnonzero(lanes.adjacent[15]).tolist() == [14, 16]


def test_valid_lane_closes_lane_15_like_an_inner_lane(design):
    lanes = LaneModel(design)
    lanes.set_trims(14, 16, 16)
    results = lanes.analyse()
    assert len(results) == LANES
    for name in budget.EYE_NAMES:
        heights = {lane: results[lane]["eyes"][name]["height"] for lane in (0, 3, 15, VALID_LANE)}
        assert heights[15] == pytest.approx(heights[3], abs=1e-9)
        assert heights[VALID_LANE] == pytest.approx(heights[0], abs=1e-9)
        assert heights[15] < heights[VALID_LANE]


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


@pytest.mark.parametrize("seed", [1, 7])
def test_data_lanes_keep_their_offsets_beside_the_valid_lane(design, seed):
    # the sixteen data lanes draw first, as a bundle without the valid lane did
    random = np.random.default_rng(seed)
    comparator = random.normal(0.0, design.comparator_sigma_v, 16)
    slicer = random.normal(0.0, design.slicer_sigma_v, (16, 4, 3))
    lanes = LaneModel(design, seed=seed)
    assert lanes.comparator_offset.shape == (LANES,) and lanes.slicer_offset.shape == (LANES, 4, 3)
    assert np.array_equal(lanes.comparator_offset[:16], comparator)
    assert np.array_equal(lanes.slicer_offset[:16], slicer + np.asarray(design.slicer_offset_v))
    assert lanes.comparator_offset[VALID_LANE] not in comparator
    assert np.isfinite(lanes.slicer_offset[VALID_LANE]).all()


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
    with pytest.raises(ValueError, match=r"\(17, 8\) levels, got \(16, 8\)"):
        lanes.transfer(np.zeros((16, 8), int))
    with pytest.raises(ValueError):
        lanes.transfer(np.zeros((LANES, 7), int))
    with pytest.raises(ValueError):
        lanes.transfer(np.full((LANES, 8), 4))
    assert lanes.transfer(np.zeros((LANES, 8), int)).shape == (LANES, 24)


# BOUNDED AND GAUSSIAN TERMS

def flat_parameters(design, **changes):
    """Design values with every bounded and Gaussian term zero unless given."""
    quiet = {"supply_noise_v": 0.0, "vddq_noise_v": 0.0, "noise_v": 0.0, "jitter_s": 0.0,
             "slicer_offset_v": [0.0, 0.0, 0.0]}
    quiet.update(changes)
    return dataclasses.replace(design, **quiet)


def middle_edge(parameters, responses):
    found, _ = lane_eyes(responses)
    return found["middle"]["centre"] - parameters.slicer_aperture_s[1]


def test_clock_path_delay_follows_the_measured_supply_slope(design):
    parameters = dataclasses.replace(design, delay_vdd_codes=[0, 127], delay_vdd_s_per_v=[-2.0e-9, -4.0e-9])
    for code, slope in ((0, -2.0e-9), (127, -4.0e-9), (63.5, -3.0e-9)):
        moved = parameters.clock_path_delay(code, 27.0, parameters.vdd + 0.018) - parameters.clock_path_delay(
            code, 27.0, parameters.vdd)
        assert moved == pytest.approx(slope * 0.018, rel=1e-9)


@pytest.mark.parametrize("slopes", [[-2.0e-9, -4.0e-9], [-4.0e-9, -2.0e-9]])
def test_supply_term_takes_the_steepest_slope_in_both_orders(design, slopes):
    parameters = dataclasses.replace(design, delay_vdd_codes=[0, 127], delay_vdd_s_per_v=slopes)
    slope, shift = budget.supply_timing(parameters)
    assert slope == -4.0e-9 and shift == pytest.approx(4.0e-9 * parameters.supply_noise_v)
    slope, shift = budget.supply_timing(parameters, phase_code=0)
    assert slope == slopes[0] and shift == pytest.approx(abs(slopes[0]) * parameters.supply_noise_v)


@pytest.mark.parametrize("code, slope", [(0, -2.0e-9), (127, -3.9e-9)])
def test_supply_noise_through_d_moves_the_timing_margin_by_its_peak(design, code, slope):
    responses = ramp_responses()
    base = flat_parameters(design, delay_vdd_codes=[0, 127], delay_vdd_s_per_v=[-2.0e-9, -3.9e-9])
    noisy = dataclasses.replace(base, supply_noise_v=0.018)
    edge = middle_edge(base, responses)
    quiet = budget.analyse_lane(base, responses, LEVELS, [], 0.0, 0.6, edge, phase_code=code)
    loud = budget.analyse_lane(noisy, responses, LEVELS, [], 0.0, 0.6, edge, phase_code=code)
    for name in budget.EYE_NAMES:
        lost = quiet["budget"][name]["timing_left"] - loud["budget"][name]["timing_left"]
        assert lost == pytest.approx(abs(slope) * 0.018, abs=1e-15)
        assert loud["budget"][name]["timing_supply"] == pytest.approx(abs(slope) * 0.018)
    # the eye itself and the sampling instant do not move
    assert loud["eyes"] == quiet["eyes"] and loud["sampling_offset"] == quiet["sampling_offset"]


def test_error_estimate_takes_only_the_gaussian_terms(design):
    # flat eyes 200 mV high, thresholds in their middles: six margins of 100 mV against sigma 20 mV
    responses = ramp_responses()
    parameters = flat_parameters(design, noise_v=0.020)
    edge = middle_edge(parameters, responses)
    result = budget.analyse_lane(parameters, responses, LEVELS, [], 0.0, 0.6, edge)
    assert result["ber_log10"] == pytest.approx(np.log10(6 * 0.125 * 2.8665e-7), abs=1e-3)

    # 20 mV of VDDQ noise is a peak off every margin (Q(4)), never a wider Gaussian
    bounded = dataclasses.replace(parameters, vddq_noise_v=0.020)
    result = budget.analyse_lane(bounded, responses, LEVELS, [], 0.0, 0.6, edge)
    assert result["ber_log10"] == pytest.approx(np.log10(6 * 0.125 * 3.1671e-5), abs=1e-3)

    # supply noise on a flat eye shifts the instant but leaves the margins, so the estimate stays
    shifted = dataclasses.replace(parameters, supply_noise_v=0.018)
    result = budget.analyse_lane(shifted, responses, LEVELS, [], 0.0, 0.6, edge)
    assert result["ber_log10"] == pytest.approx(np.log10(6 * 0.125 * 2.8665e-7), abs=1e-3)


def test_supply_shift_pushes_the_instant_towards_the_worse_side(design):
    # near the eye's closing edge a later instant is worse; the peak shift must find it from either side
    responses = ramp_responses()
    parameters = flat_parameters(design, noise_v=0.002)
    edge = middle_edge(parameters, responses)
    for offset in (190e-12, -190e-12):
        quiet = budget.analyse_lane(parameters, responses, LEVELS, [], 0.0, 0.6, edge + offset)["ber_log10"]
        noisy = budget.analyse_lane(dataclasses.replace(parameters, supply_noise_v=0.018), responses, LEVELS, [],
                                    0.0, 0.6, edge + offset)["ber_log10"]
        assert noisy > quiet + 1


# SLICER APERTURE

@pytest.mark.parametrize("aperture", [100e-12, 180e-12])
def test_aperture_moves_the_sampling_instant_after_the_edge(design, aperture):
    responses = ramp_responses()
    parameters = flat_parameters(design, slicer_aperture_s=[aperture, aperture + 20e-12, aperture - 20e-12])
    found, _ = lane_eyes(responses)
    edge = found["middle"]["centre"] - 40e-12
    result = budget.analyse_lane(parameters, responses, LEVELS, [], 0.0, 0.6, edge)
    # the clock edge's offset carries no aperture; the slicer's instant lies its aperture later
    assert result["sampling_offset"] == pytest.approx(-40e-12, abs=1.5e-12)
    assert result["effective_offset"] == pytest.approx(aperture + 20e-12 - 40e-12, abs=1.5e-12)
    for e, name in enumerate(budget.EYE_NAMES):
        sample = result["budget"][name]["sample"]
        assert budget.wrap(sample - edge, UI) == pytest.approx(parameters.slicer_aperture_s[e], abs=1e-15)


def step_lane(design, aperture, delay=300e-12):
    """A lane with an ideal step `delay` after the launch, no crosstalk, noise or offset."""
    t = np.arange(3000) * 1e-12
    step = np.clip((t - delay - 200e-12) / 2e-12, 0, 1)
    parameters = flat_parameters(design, response_start=-200e-12, step_response=step.tolist(), fall_response=[],
                                 crosstalk_response=[0.0] * 3000, slicer_aperture_s=aperture)
    lanes = LaneModel(parameters, seed=3)
    lanes.slicer_offset[:] = 0.0
    lanes.set_trims(14, 16, 16)
    return lanes


def phase_for(lanes, instant):
    """The code whose clock edge, modulo UI, lies nearest instant after the launch."""
    def miss(code):
        lanes.set_phase(code)
        return abs(budget.wrap(lanes.sample_time() - instant, UI))
    best = min(range(128), key=miss)
    lanes.set_phase(best)
    return miss(best)


def decisions(lanes, stream):
    bits = [lanes.transfer(np.tile(stream[8 * n:8 * n + 8], (LANES, 1)))[0].reshape(8, 3)
            for n in range(len(stream) // 8)]
    return np.concatenate(bits)


def slicer_lag(bits, stream, threshold, skip=24):
    """Symbols by which one slicer's decisions trail the stream; fails unless one lag fits every bit."""
    for lag in range(skip):
        sent = stream[skip - lag:len(bits) - lag] > threshold
        if (bits[skip:, threshold] == sent).all():
            return lag
    raise AssertionError(f"slicer {threshold} matches the stream at no lag")


def test_transfer_samples_each_threshold_at_its_aperture(design):
    # The step lands 300 ps after the launch and the clock edge 100 ps before that, so a slicer
    # with no aperture reads the symbol on the line and one with 200 ps reads the symbol after it.
    stream = symbols.prbs7_symbols(16 * 8)
    lags = {}
    for name, aperture in (("none", [0.0, 0.0, 0.0]), ("middle", [0.0, 200e-12, 0.0])):
        lanes = step_lane(design, aperture)
        assert phase_for(lanes, 200e-12) < 8e-12
        bits = decisions(lanes, stream)
        lags[name] = [slicer_lag(bits, stream, threshold) for threshold in range(3)]
    assert lags["none"][0] == lags["none"][1] == lags["none"][2]
    assert lags["middle"][0] == lags["middle"][2]
    assert lags["middle"][1] == lags["middle"][0] - 1


# SLICER KICK

def kick_table(values, start=0.0, stop=UI):
    """kick_v holding values[level] from start to stop after the clock edge, zero elsewhere."""
    t = np.arange(500) * 1e-12
    window = (t >= start) & (t < stop)
    return [(value * window).tolist() for value in values]


def test_kick_lookup_repeats_every_ui(design):
    ramp = np.arange(500) * 1e-3
    parameters = dataclasses.replace(design, kick_v=[ramp.tolist(), (2 * ramp).tolist(), [0.0] * 500,
                                                     [0.0] * 500])
    assert parameters.kick_at(0, 10.5e-12) == pytest.approx(0.0105)
    assert parameters.kick_at(1, 10e-12 + 3 * UI) == pytest.approx(0.020)
    assert parameters.kick_at(0, -490e-12) == pytest.approx(0.010)
    # between the last sample and the next UI the row closes on its first
    assert parameters.kick_at(0, 499.5e-12) == pytest.approx(0.2495)
    assert design.kick_at(2, 50e-12) == 0.0


def test_level_dependent_kick_closes_each_eye_by_its_difference(design):
    responses = ramp_responses()
    plain = flat_parameters(design)
    kicked = flat_parameters(design, kick_v=kick_table([0.012, 0.008, 0.005, 0.002]))
    edge = middle_edge(plain, responses)
    before = budget.analyse_lane(plain, responses, LEVELS, [], 0.0, 0.6, edge)
    after = budget.analyse_lane(kicked, responses, LEVELS, [], 0.0, 0.6, edge)
    for name, closing in zip(budget.EYE_NAMES, (0.004, 0.003, 0.003)):
        assert before["eyes"][name]["height"] - after["eyes"][name]["height"] == pytest.approx(closing, abs=1e-9)
        assert after["budget"][name]["kick"] == pytest.approx(-closing, abs=1e-9)
        assert before["budget"][name]["kick"] == 0.0


def test_kick_counts_only_where_it_lands_against_the_eye_centre(design):
    # a 20 mV bump on level 1 from 40 to 90 ps after the edge: on the centre it lifts the lower
    # eye's top and the middle eye's bottom; 250 ps away from the centre it leaves both heights
    responses = ramp_responses()
    parameters = flat_parameters(design, kick_v=kick_table([0.0, 0.020, 0.0, 0.0], 40e-12, 90e-12))
    found, _ = lane_eyes(responses)
    centre = found["middle"]["centre"]
    on = budget.analyse_lane(parameters, responses, LEVELS, [], 0.0, 0.6, centre - 65e-12)
    off = budget.analyse_lane(parameters, responses, LEVELS, [], 0.0, 0.6, centre - 65e-12 + 250e-12)
    assert on["eyes"]["lower"]["height"] == pytest.approx(0.2 + 0.020, abs=1e-6)
    assert on["eyes"]["middle"]["height"] == pytest.approx(0.2 - 0.020, abs=1e-6)
    assert on["eyes"]["upper"]["height"] == pytest.approx(0.2, abs=1e-6)
    for name in budget.EYE_NAMES:
        assert off["eyes"][name]["height"] == pytest.approx(0.2, abs=1e-6)


def test_transfer_adds_the_kick_of_the_standing_level(design):
    # 150 mV of kick on level 0 lifts it over the low threshold: every 0 reads as 1
    stream = symbols.prbs7_symbols(16 * 8)
    lanes = step_lane(design, [100e-12] * 3)
    phase_for(lanes, 350e-12)
    plain = decisions(lanes, stream).sum(axis=1)
    lanes = step_lane(dataclasses.replace(design, kick_v=kick_table([0.150, 0.0, 0.0, 0.0])), [100e-12] * 3)
    phase_for(lanes, 350e-12)
    kicked = decisions(lanes, stream).sum(axis=1)
    assert (kicked[plain == 0] == 1).all() and (plain == 0).any()
    assert (kicked[plain > 0] == plain[plain > 0]).all()


# PARAMETER CHECKS

@pytest.mark.parametrize("changes", [
    {"slicer_aperture_s": [150e-12, 150e-12]},
    {"slicer_aperture_s": [150e-12, float("nan"), 150e-12]},
    {"slicer_aperture_s": [150e-12, -1e-12, 150e-12]},
    {"slicer_aperture_s": ["soon", 150e-12, 150e-12]},
    {"kick_v": [[0.0] * 500] * 3},
    {"kick_v": [[0.0] * 499] * 4},
    {"kick_v": [[float("inf")] * 500] * 4},
    {"delay_vdd_codes": [0, 127], "delay_vdd_s_per_v": [-2e-9]},
    {"delay_vdd_codes": [127, 0], "delay_vdd_s_per_v": [-2e-9, -3.9e-9]},
    {"delay_vdd_s_per_v": [-2e-9, float("nan")]},
    {"supply_noise_v": -0.018},
    {"supply_noise_v": "18 mV"},
    {"vddq_noise_v": float("nan")},
    {"noise_v": None},
])
def test_parameters_refuse_garbled_budget_terms(design, changes):
    with pytest.raises(ParameterError):
        dataclasses.replace(design, **changes).check()


@pytest.mark.parametrize("name", ["slicer_aperture_s", "supply_noise_v", "vddq_noise_v", "delay_vdd_s_per_v"])
def test_parameter_file_without_a_budget_term_fails(tmp_path, design, name):
    data = dataclasses.asdict(design)
    del data[name]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match=name):
        Parameters.load(path)


def test_parameter_file_with_the_old_supply_formula_fails(tmp_path, design):
    data = dataclasses.asdict(design)
    data["delay_vdd_coefficient"] = -0.41
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(ParameterError, match="delay_vdd_coefficient"):
        Parameters.load(path)


def test_design_values_of_the_budget_terms(design):
    assert design.supply_noise_v == 0.018 and design.vddq_noise_v == 0.010
    assert design.noise_v == 1.0e-3 and design.jitter_s == pytest.approx(20e-12 / 7)
    assert design.slicer_aperture_s == [150e-12] * 3 and design.kick_v == []
    assert design.delay_vdd_s_per_v == [-2.0e-9, -3.9e-9]


# VDDQ DIFFERENCE BETWEEN THE DIES

def held_decisions(design, held, slicer_offsets, rx_vddq_offset):
    """Bits of every lane holding one level long enough to fill the history, noise and jitter off."""
    parameters = flat_parameters(design, slicer_offset_v=slicer_offsets, clock_crosstalk_response=[0.0] * 4000)
    lanes = LaneModel(parameters, seed=5)
    lanes.slicer_offset[:] = np.asarray(slicer_offsets)
    lanes.set_trims(14, 16, 16)
    lanes.rx_vddq_offset = rx_vddq_offset
    for _ in range(lanes.depth // 8 + 2):
        bits = lanes.transfer(np.full((LANES, 8), held))
    return bits.reshape(LANES, 8, 3)


# Each slicer's threshold is put 6 mV from a rail level, so it crosses that level where the receiving
# die's VDDQ is 6 mV over the slicer's fraction away: 7.2, 12 and 36 mV for the high, middle and low
# slicers. The offsets either side tell a threshold moved by the fraction from one moved by the whole
# difference, by twice it or the wrong way.
@pytest.mark.parametrize("slicer, held, offsets, cases", [
    (2, 3, [0.0, 0.0, 0.6 - 0.5 - 0.006], [(0.0, 1), (0.0066, 1), (0.0078, 0), (-0.0078, 1)]),
    (1, 3, [0.0, 0.6 - 0.3 - 0.006, 0.0], [(0.0, 1), (0.011, 1), (0.013, 0), (-0.013, 1)]),
    (0, 0, [-0.1 + 0.006, 0.0, 0.0], [(0.0, 0), (-0.033, 0), (-0.039, 1), (0.039, 0)]),
])
def test_receiving_vddq_moves_each_threshold_by_its_fraction(design, slicer, held, offsets, cases):
    for rx_vddq_offset, expected in cases:
        bits = held_decisions(design, held, offsets, rx_vddq_offset)
        assert (bits[:, :, slicer] == expected).all(), f"rx_vddq_offset {rx_vddq_offset * 1e3:+.1f} mV"


def test_receiving_vddq_leaves_the_levels_and_the_taps(design):
    lanes = LaneModel(quiet(design))
    lanes.set_trims(16, 16, 16)
    lanes.comparator_offset = np.zeros(LANES)
    held = np.full(LANES, 2)
    idle = np.zeros(LANES, bool)
    levels = lanes.levels()
    plain = lanes.compare(held, 1, 0, idle)
    lanes.rx_vddq_offset = 0.010
    assert np.array_equal(lanes.levels(), levels)
    assert np.array_equal(lanes.compare(held, 1, 0, idle), plain)


@pytest.mark.parametrize("offset", [0.010, -0.010])
def test_budget_carries_the_threshold_shift_of_the_receiving_vddq(design, offset):
    responses = ramp_responses()
    parameters = flat_parameters(design)
    edge = middle_edge(parameters, responses)
    same = budget.analyse_lane(parameters, responses, LEVELS, [], 0.0, 0.6, edge)
    moved = budget.analyse_lane(parameters, responses, LEVELS, [], 0.0, 0.6, edge, rx_vddq_offset=offset)
    for name, fraction in zip(budget.EYE_NAMES, (1 / 6, 1 / 2, 5 / 6)):
        shift = moved["budget"][name]["threshold_shift"]
        assert shift == pytest.approx(offset * fraction, abs=1e-12)
        assert same["budget"][name]["threshold_shift"] == 0.0
        assert moved["budget"][name]["threshold"] - same["budget"][name]["threshold"] == pytest.approx(shift)
        # the thresholds stand in the middles of flat 200 mV eyes, so every margin loses the shift
        assert same["budget"][name]["voltage_left"] - moved["budget"][name]["voltage_left"] == pytest.approx(
            abs(shift), abs=1e-9)
        # the ideal eye is the transmitting die's
        assert moved["budget"][name]["ideal"] == same["budget"][name]["ideal"] == pytest.approx(0.2)
    assert moved["budget"]["upper"]["threshold_shift"] == pytest.approx(offset * 5 / 6)


def test_analyse_takes_the_models_receiving_vddq(design):
    lanes = LaneModel(design)
    lanes.set_trims(14, 16, 16)
    lanes.rx_vddq_offset = -0.010
    for result in lanes.analyse():
        assert result["budget"]["upper"]["threshold_shift"] == pytest.approx(-0.010 * 5 / 6)


@pytest.mark.parametrize("offset", [float("nan"), "10 mV", None, 0.7])
def test_a_garbled_receiving_vddq_fails(design, offset):
    lanes = LaneModel(design)
    lanes.rx_vddq_offset = offset
    with pytest.raises(ValueError, match="rx_vddq_offset"):
        lanes.transfer(np.zeros((LANES, 8), int))
    with pytest.raises(ValueError, match="rx_vddq_offset"):
        lanes.analyse()


@pytest.mark.parametrize("change", ["trim_set", "trim_in_place", "vddq", "temp", "parameters"])
def test_levels_follow_every_change_of_their_inputs(design, change):
    model = LaneModel(design)
    fresh = LaneModel(design)
    before = model.levels()
    before[:] = 0.0  # a caller's copy, not the model's
    if change == "trim_set":
        model.set_trims(20, 10, design.trim_fixed)
        fresh.set_trims(20, 10, design.trim_fixed)
    elif change == "trim_in_place":
        model.trim_up[5] = 25
        fresh.trim_up = fresh.trim_up.copy()
        fresh.trim_up[5] = 25
    elif change == "vddq":
        model.vddq = fresh.vddq = 0.63
    elif change == "temp":
        model.temp = fresh.temp = 125.0
    else:
        other = dataclasses.replace(design, level1=(np.asarray(design.level1) * 0.99).tolist())
        model.parameters = fresh.parameters = other
    assert np.array_equal(model.levels(), fresh.levels())
    assert not np.array_equal(model.levels(), LaneModel(design).levels())


def test_transfer_refuses_a_level_between_or_beyond_the_four(design):
    model = LaneModel(design)
    for bad in (1.5, 4, -1):
        levels = np.zeros((LANES, 8))
        levels[2, 3] = bad
        with pytest.raises(ValueError, match="levels lie in 0..3"):
            model.transfer(levels)
