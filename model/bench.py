import argparse
import fcntl
import hashlib
import os
import pickle
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from pam4lane import eye, rawfile
from pam4lane import lane as transistor_lane
from pam4lane.lane import (AGGRESSOR_SEEDS, LANE_MAX_STEP, LANE_OPTIONS, T0, TX_START, LaneError, cell_view, phase_sources,
                           read_setup, rising_edges, run_ngspice, static_bits, supplies)
from pam4lane.usage import print_bench_cpu

from . import blocks, budget
from .lane import LaneModel
from .parameters import PHASE_CODES, RESPONSE_STEP, TRIM_CODES, UI, VALID_LANE

PARAMETER_FILE = "model_parameters.json"
# Work of the block runs at a corner, in circuit equations times Newton iterations. ff takes the
# most: 313 million on the driver's schematic, with dD/dVDD, the kick, the clock spine and the
# calibration comparator's load in the runs, and 321.6 million on its extracted netlist with each
# leg's fingers joined (357 million at ss with one transistor a finger). The limit is kept.
BLOCK_WORK_LIMIT = 330e6

# The transistor lane stands for lane 3 of the model: two data neighbours, no clock line beside it,
# as the lane deck's two aggressors.
TRANSISTOR_LANE = 3
VDDQ_DIFFERENCE = 0.010  # between the two dies' rails, of either sign
LANE_FIGURES = ("bit_errors", "bits_compared", "eye_lower_mv", "eye_middle_mv", "eye_upper_mv", "eye_width_ui",
                "energy_pj_per_bit", "sampling_offset_ps", "alignment_symbols")


# CODES OF THE MODEL

def nearest_trims(model):
    """Per lane, the trim codes whose middle levels lie nearest the comparator taps."""
    saved = model.trim_up.copy(), model.trim_down.copy(), model.trim_fixed.copy()
    errors_up, errors_down = [], []
    for code in range(TRIM_CODES):
        model.set_trims(code, code, saved[2])
        levels = model.levels()
        taps = model.vddq * np.asarray(model.parameters.tap_fractions)
        errors_down.append(np.abs(levels[:, 1] - taps[0]))
        errors_up.append(np.abs(levels[:, 2] - taps[1]))
    model.set_trims(*saved)
    return np.argmin(errors_up, axis=0), np.argmin(errors_down, axis=0)


def centred_phase(model, tolerance=5e-12):
    """The phase code whose sampling instant lies nearest the middle eye's centre, over every lane.

    Of the codes within tolerance of the best, the one nearest mid-range is taken, which leaves
    the most room for drift.
    """
    saved = model.phase_code
    model.set_phase(0)
    offsets = model.sampling_offset()
    base = model.sample_time()
    worst = []
    for code in range(PHASE_CODES):
        model.set_phase(code)
        shift = model.sample_time() - base
        worst.append(np.abs(budget.wrap(offsets + shift, UI)).max())
    model.set_phase(saved)
    worst = np.array(worst)
    candidates = np.flatnonzero(worst <= worst.min() + tolerance)
    return int(candidates[np.argmin(np.abs(candidates - PHASE_CODES // 2))])


# LANE BENCH AGGRESSORS

# The transmit pipeline launches the victim's symbol n on the phase edge at T0 + (8 + n) UI, two UI
# after the lane deck starts its aggressors' symbol n at TX_START + n UI.
AGGRESSOR_LEAD = 8 * UI - (TX_START - T0)
AGGRESSOR_STEP_AT = T0 + 12 * UI
AGGRESSOR_BEFORE = AGGRESSOR_LEAD + 200e-12
AGGRESSOR_LENGTH = 4000  # samples of RESPONSE_STEP
AGGRESSOR_SAVES = ["v(rxd)", "v(tph0)", "v(tph90)", "v(tph180)", "v(tph270)"]


def aggressor_deck(setup):
    """The victim's transmitter quiet at level 0, with the lane deck's aggressor a stepping from 0
    to VDDQ with its edge through its own source network and loads, and aggressor b held at 0."""
    lines = [supplies(), "Vss vss 0 0"]
    lines += phase_sources()
    lines += static_bits("tf", blocks.TRIM_FIXED, blocks.TRIM_BITS)

    # the victim's muxes load the phases as in the pulse run
    lines += blocks.mux_inputs("v", ())
    lines += blocks.mux_inputs("a", ())
    ph = "tph0 tph90 tph180 tph270"
    for lane in "va":
        inputs = " ".join(f"{lane}{k}" for k in range(4))
        for segment in "hml":
            lines.append(f"Xmux_{lane}{segment} {inputs} {ph} {lane}{segment} vdd vss mux4")
            lines.append(f"Cw_{lane}{segment} {lane}{segment} vss 4f")
    lines += blocks.transmitters((("v", "txd"),))
    lines += blocks.calibration_load("txd")

    ramp_end = AGGRESSOR_STEP_AT + transistor_lane.AGGRESSOR_EDGE
    lines.append(f"V_agg_a agg_a_src 0 pwl(0 0 {AGGRESSOR_STEP_AT:.4e} 0 {ramp_end:.4e} {{vddq}})")
    lines.append("V_agg_b agg_b_src 0 0")
    lines += transistor_lane.aggressor_loads("a") + transistor_lane.aggressor_loads("b")
    lines += ["R_ckp ckp_tx vss 50", "R_ckn ckn_tx vss 50"]
    lines.append("Xchannel agg_a txd agg_b ckp_tx ckn_tx far_a rxd far_b ckp_rx ckn_rx vss channel")
    # the victim's receive load as in the pulse run, without its neighbours' far ends
    lines += [line for line in blocks.receive_load() if not ({"rxa", "rxb"} & set(line.split()))]
    stop = AGGRESSOR_STEP_AT + (AGGRESSOR_LENGTH + 100) * RESPONSE_STEP
    lines.append(LANE_OPTIONS)
    lines.append(f".tran 1p {stop:.4e} 0 {LANE_MAX_STEP:.1e}")
    return "\n".join(lines)


def measure_aggressor(data, vdd, vddq):
    """Victim's slicer input per volt of a lane-bench aggressor step, against the launch edge of the
    victim's symbol with the same index, from -AGGRESSOR_BEFORE."""
    missing = [name for name in ["time"] + AGGRESSOR_SAVES if name not in data]
    if missing:
        raise LaneError(f"the aggressor run saved no {', '.join(missing)}")
    t = data["time"]
    edges = np.sort(np.concatenate([rising_edges(t, data[f"v(tph{p})"], vdd / 2) for p in (0, 90, 180, 270)]))
    launch = blocks.launch_edge(edges, AGGRESSOR_STEP_AT + AGGRESSOR_LEAD + UI / 2)
    start = launch - AGGRESSOR_BEFORE
    if start > AGGRESSOR_STEP_AT - 50e-12:
        raise LaneError("the aggressor response window starts after its step")
    samples = blocks.window(t, data["v(rxd)"], start, AGGRESSOR_LENGTH)
    before = float(np.mean(samples[:20]))
    return {"start": -AGGRESSOR_BEFORE, "response": (samples - before) / vddq,
            "lead": launch - AGGRESSOR_STEP_AT}


def run_aggressor(setup):
    control = ["save " + " ".join(AGGRESSOR_SAVES), "run", "rusage all", "write aggressor.raw"]
    log = run_ngspice(setup, "aggressor", aggressor_deck(setup), control=control)
    data = rawfile.read_raw(setup["dir"] / "aggressor" / "aggressor.raw")
    result = measure_aggressor(data, setup["vdd"], setup["vddq"])
    result["work"] = blocks.run_work(log)
    return result


def lane_aggressor_volts(symbols_sent, vddq):
    """The lane deck's aggressor source levels: ideal PAM4 from 0 to VDDQ."""
    return np.asarray(symbols_sent) * vddq / 3


# PRBS REBUILD

def prbs_eyes(model, lane, aggressor=None, runs=None):
    """The lane bench's measurement on its 127 symbols of PRBS7, rebuilt by superposition.

    runs are the lane bench's own segments (pam4lane.lane.segments), by default its split into
    RUNS runs: each sends its lead-in, its share and its tail, the data neighbours send the lane
    deck's aggressor streams from the same start, and the shares' windows are laid end to end
    as the lane bench does. With aggressor (from run_aggressor) the neighbours are the lane deck's
    own sources, timed as in that deck; without it they are the model's transistor neighbours,
    launched with the victim. The slicers' kick is added by the level standing at the slicer
    input. Beside the lane bench's eyes, each eye's opening at its own slicer's sampling instant
    (clock edge and aperture) is given as at_sample.
    """
    runs = transistor_lane.segments(transistor_lane.RUNS) if runs is None else runs
    responses = model.responses
    parameters = model.parameters
    levels = model.levels()
    window_start = responses.pulse_centre() - UI / 2
    edge = model.sample_time()

    times, values, compared = [], [], []
    offset = 0.0
    for run in runs:
        sent = np.asarray(run["sent"], int)
        count = len(run["compared"])
        start = run["offset"] * UI + window_start
        t = start + np.arange(int(round(count * UI / RESPONSE_STEP)) + 1) * RESPONSE_STEP
        v = _superpose(model, lane, sent, t, aggressor, levels, run["offset"], run["first"])
        if len(parameters.kick_v):
            standing = np.floor((t - window_start) / UI).astype(int)
            v += parameters.kick_at(sent[np.clip(standing, 0, len(sent) - 1)], t - edge)
        times.append(t[:-1] - start + offset)
        values.append(v[:-1])
        compared.extend(sent[run["offset"]:run["offset"] + count])
        offset += count * UI
    times.append([offset])
    values.append(v[-1:])
    t = np.concatenate(times)
    v = np.concatenate(values)
    compared = np.asarray(compared)

    thresholds = budget.receive_vddq(model.vddq, model.rx_vddq_offset) * np.asarray(parameters.slicer_fractions)
    metrics = eye.eye_metrics(t, v, compared, 0.0, UI, thresholds)
    starts = np.arange(len(compared)) * UI
    for e, name in enumerate(budget.EYE_NAMES):
        phase = (edge + parameters.slicer_aperture_s[e] - window_start) % UI
        sampled = np.interp(starts + phase, t, v)
        metrics[name]["at_sample"] = float(sampled[compared >= e + 1].min() - sampled[compared <= e].max())
        metrics[name]["sample_phase_s"] = float(phase)
    metrics["clock_phase_s"] = float((edge - window_start) % UI)
    return metrics


def _superpose(model, lane, sent, t, aggressor, levels, lead=transistor_lane.LEAD, first=0):
    """Slicer input of one lane-bench run at times t, symbol 0 launched at 0."""
    responses = model.responses

    def waveform(volts, response=None):
        steps = np.diff(volts, prepend=volts[0])
        total = np.full(t.shape, volts[0]) if response is None else np.zeros(t.shape)
        for n in np.flatnonzero(steps):
            since = t - n * UI
            if response is None:
                total += steps[n] * responses.step_at(since, falling=steps[n] < 0)
            else:
                total += steps[n] * response(since)
        return total

    v = waveform(levels[lane][sent])
    for other, seed in zip(budget.neighbours(lane), AGGRESSOR_SEEDS):
        stream = transistor_lane.aggressor_levels(seed, len(sent), lead, first)
        if aggressor is None:
            v += waveform(levels[other][stream], responses.crosstalk_at)
        else:
            shape = np.asarray(aggressor["response"], float)
            v += waveform(lane_aggressor_volts(stream, model.vddq),
                          lambda since: budget.sample_response(shape, aggressor["start"], since))
    if budget.beside_clock(lane):
        clock = model.vddq * (np.arange(len(sent)) % 2)
        v += waveform(clock, lambda since: responses.crosstalk_at(since - UI / 2, clock=True))
    return v


# FIGURES

def print_block_figures(setup, runs, parameters):
    levels = runs["levels"]
    index_temp = levels["temps"].index(setup["temp"])
    index_vddq = levels["vddqs"].index(setup["vddq"])
    for code in (0, 16, 31):
        print(f"block_level1_code{code}_mv = {levels['level1'][index_temp, index_vddq, code] * 1e3:.1f}")
        print(f"block_level2_code{code}_mv = {levels['level2'][index_temp, index_vddq, code] * 1e3:.1f}")
    for vddq in blocks.BEYOND_VDDQS:
        beyond = levels["vddqs"].index(vddq)
        for n, temp in enumerate(levels["temps"]):
            print(f"# at VDDQ {vddq} V and {temp:g} C: level 1 from {levels['level1'][n, beyond, 31] * 1e3:.1f} "
                  f"to {levels['level1'][n, beyond, 0] * 1e3:.1f} mV against {vddq / 3 * 1e3:.1f}, level 2 from "
                  f"{levels['level2'][n, beyond, 0] * 1e3:.1f} to {levels['level2'][n, beyond, 31] * 1e3:.1f} mV "
                  f"against {2 * vddq / 3 * 1e3:.1f}")
    pulse = runs["pulse"]
    print(f"block_step_rise_fall_difference_pct = {pulse['rise_fall_difference'] * 100:.1f}")
    print(f"block_near_end_crosstalk_mv = {pulse['near_end_v'] * 1e3:.2f}")
    print(f"block_far_end_crosstalk_peak_mv = {np.abs(pulse['crosstalk']).max() * setup['vddq'] * 1e3:.2f}")
    print(f"block_clock_delay_ps = {runs['forward']['clock_delay'] * 1e12:.1f}")
    clock = runs["clock"]
    for code, delay in zip(clock["grid"], clock["delays"]):
        print(f"block_d_code{code}_ps = {delay * 1e12:.1f}")
    for code, slope in zip(parameters.drift_codes, parameters.drift_s_per_c):
        print(f"block_drift_code{code}_ps = {slope * 165 * 1e12:.1f}")
    supply = clock["vdd"]
    for code, slope, high, low in zip(supply["codes"], supply["slopes"], supply["high"], supply["low"]):
        print(f"block_d_vdd_code{code}_ps_per_mv = {slope * 1e9:.2f}")
        print(f"# code {code}: D {high * 1e12:.1f} ps at VDD + 5%, {low * 1e12:.1f} ps at VDD - 5%")
    for name in ("clock", "drift"):
        print(f"# the {name} run holds its windows " + ", ".join(f"{hold * 1e9:.1f}" for hold in runs[name]["holds"])
              + " ns")
    slicers = runs["slicers"]
    for n, name in enumerate(("low", "middle", "high")):
        print(f"block_slicer_offset_{name}_mv = {slicers['offsets'][n] * 1e3:.2f}")
        print(f"block_slicer_aperture_{name}_ps = {slicers['aperture'][n] * 1e12:.1f}")
        print(f"block_slicer_aperture_rise_{name}_ps = {slicers['aperture_rise'][n] * 1e12:.1f}")
        print(f"block_slicer_aperture_fall_{name}_ps = {slicers['aperture_fall'][n] * 1e12:.1f}")
    print(f"# apertures of a {slicers['ramp_10_90'] * 1e12:.0f} ps (10-90%) ramp of {slicers['swing'] * 1e3:.0f} mV "
          "through each trip point, input crossing at the pad after the clock edge")
    kick = runs["kick"]
    for level, (peak, mean) in enumerate(zip(kick["peaks"], kick["means"])):
        print(f"block_kick_level{level}_peak_mv = {peak * 1e3:.1f}")
        print(f"block_kick_level{level}_mean_mv = {mean * 1e3:.1f}")
    print("# kick: the receive pad against its settled level after a slicer clock edge, mean over the first 120 ps")


def print_aggressor_figures(setup, aggressor, usage):
    print(f"model_aggressor_cpu_s = {usage['cpu_s']:.1f}")
    print(f"model_aggressor_work_million = {aggressor['work'] / 1e6:.1f}")
    response = np.asarray(aggressor["response"])
    peak = int(np.argmax(np.abs(response)))
    print(f"model_lane_aggressor_peak_mv = {response[peak] * setup['vddq'] * 1e3:.2f}")
    print(f"# aggressor run: the lane deck's aggressor source stepping 0 to VDDQ gives its peak on the victim "
          f"{(aggressor['start'] + peak * RESPONSE_STEP + aggressor['lead']) * 1e12:.0f} ps after the source's step, "
          f"which leads the victim's launch edge by {aggressor['lead'] * 1e12:.0f} ps")


def print_model_figures(parameters, aggressor=None):
    model = LaneModel(parameters, seed=1)
    trim_up, trim_down = nearest_trims(model)
    model.set_trims(trim_up, trim_down, parameters.trim_fixed)
    model.set_phase(centred_phase(model))
    results = model.analyse()

    # eye heights and widths at the slicer input carry no slicer offset
    print(f"model_phase_code = {model.phase_code}")
    print(f"model_trim_up_code = {int(np.median(trim_up))}")
    print(f"model_trim_down_code = {int(np.median(trim_down))}")
    print(f"model_rlm_after_trim = {model.rlm().min():.4f}")
    for name in budget.EYE_NAMES:
        lane, height = budget.worst([result["eyes"][name]["height"] for result in results])
        print(f"model_eye_{name}_mv = {height * 1e3:.1f}")
        print(f"# worst {name} eye in lane {lane}")
    lane, width = budget.worst([min(result["eyes"][name]["width"] for name in budget.EYE_NAMES) for result in results])
    print(f"model_eye_width_ui = {width / UI:.3f}")
    print(f"# narrowest eye in lane {lane}")
    offsets = np.array([result["sampling_offset"] for result in results])
    print(f"model_sampling_offset_ps = {budget.farthest(offsets) * 1e12:.1f}")
    effective = np.array([result["effective_offset"] for result in results])
    print(f"model_sampling_offset_aperture_ps = {budget.farthest(effective) * 1e12:.1f}")
    print("# sampling offset: slicer clock edge against the middle eye's centre, as the lane measures it; "
          "with aperture: the middle slicer's sampling instant, its aperture after the edge")
    apertures = " / ".join(f"{value * 1e12:.0f}" for value in parameters.slicer_aperture_s)
    print(f"# slicer aperture low / middle / high {apertures} ps after the clock edge")
    print_budget_terms(parameters, results, model.phase_code)
    print_vddq_difference(model)

    # budgets of the lane next to the clock, of an inner lane and of the valid lane
    for lane in (budget.CLOCK_SIDE[0], 3, VALID_LANE):
        for name in budget.EYE_NAMES:
            items = results[lane]["budget"][name]
            print(f"# lane {lane} {name} eye (mV): ideal {items['ideal'] * 1e3:.1f}, level error "
                  f"{items['level_error'] * 1e3:+.1f}, ISI {items['isi'] * 1e3:+.1f}, crosstalk "
                  f"{items['crosstalk'] * 1e3:+.1f}, kick {items['kick'] * 1e3:+.1f}, height "
                  f"{items['height'] * 1e3:.1f}; at the sampling instant {items['voltage_left'] * 1e3:.1f} left "
                  f"after VDDQ noise {items['vddq_noise'] * 1e3:.1f}, noise 7 sigma {items['noise'] * 1e3:.1f} and "
                  f"the receiving die's threshold shift {items['threshold_shift'] * 1e3:+.1f}; "
                  f"width {items['width'] / UI:.3f} UI, sampling {items['sample_offset'] * 1e12:+.1f} ps from "
                  f"its centre, timing left {items['timing_left'] * 1e12:.1f} ps after supply "
                  f"{items['timing_supply'] * 1e12:.1f} and jitter 7 sigma {items['timing_jitter'] * 1e12:.1f}")

    # the lane bench's own measurement on the rebuilt PRBS7, lane 3 having two data neighbours
    metrics = prbs_eyes(model, TRANSISTOR_LANE, aggressor)
    if aggressor is None:
        print("# PRBS7 rebuilt with the model's transistor neighbours, not the lane deck's aggressors")
    for name in budget.EYE_NAMES:
        print(f"model_prbs_eye_{name}_mv = {metrics[name]['height'] * 1e3:.1f}")
    print(f"model_prbs_eye_width_ui = {metrics['worst_width_ui']:.3f}")
    for name in budget.EYE_NAMES:
        print(f"model_prbs_eye_{name}_at_sample_mv = {metrics[name]['at_sample'] * 1e3:.1f}")
    print("# at_sample: each eye's opening at its own slicer's sampling instant, not at the eye's centre")


def print_budget_terms(parameters, results, phase_code):
    """Bounded and Gaussian terms of the budget, and the BER estimate that the Gaussian ones give."""
    slope, shift = budget.supply_timing(parameters, phase_code)
    print(f"model_delay_vdd_ps_per_mv = {slope * 1e9:.2f}")
    print(f"model_timing_supply_ps = {shift * 1e12:.1f}")
    print(f"# supply term: dD/dVDD at code {phase_code} times {parameters.supply_noise_v * 1e3:.0f} mV of core "
          "supply noise, peak, off the timing margin")
    print(f"model_vddq_noise_mv = {parameters.vddq_noise_v * 1e3:.1f}")
    kick = min(result["budget"][name]["kick"] for result in results for name in budget.EYE_NAMES)
    print(f"model_kick_mv = {kick * 1e3:.1f}")
    if len(parameters.kick_v):
        centre = -results[TRANSISTOR_LANE]["sampling_offset"]
        landed = " / ".join(f"{parameters.kick_at(level, centre) * 1e3:.1f}" for level in range(4))
        print(f"# kick at the middle eye's centre, {centre * 1e12:.0f} ps after the slicer clock edge in lane "
              f"{TRANSISTOR_LANE}: {landed} mV at levels 0 to 3")
    else:
        print("# kick not measured: the parameters hold no kick_v")
    lane, left = budget.worst([min(result["budget"][name]["timing_left"] for name in budget.EYE_NAMES)
                               for result in results])
    print(f"model_timing_left_ps = {left * 1e12:.1f}")
    print(f"# least timing margin in lane {lane}")
    lane, left = budget.worst([min(result["budget"][name]["voltage_left"] for name in budget.EYE_NAMES)
                               for result in results])
    print(f"model_voltage_left_mv = {left * 1e3:.1f}")
    print(f"# least voltage margin from a threshold in lane {lane}")
    ber = max(result["ber_log10"] for result in results)
    print(f"model_ber_estimate_log10 = {ber:.1f}")
    print(f"model_noise_mv = {parameters.noise_v * 1e3:.2f}")
    print(f"model_jitter_ps = {parameters.jitter_s * 1e12:.2f}")
    print("# the BER estimate is an estimate: peak distortion with the bounded terms above at their peaks, and "
          "Gaussian slicer noise and random jitter of the sigmas above, both assumed")


def print_vddq_difference(model, difference=VDDQ_DIFFERENCE):
    """The voltage budget with the receiving die's VDDQ above and below the transmitting die's."""
    saved = model.rx_vddq_offset
    analysed = []
    try:
        for offset in (difference, -difference):
            model.rx_vddq_offset = offset
            analysed.append((offset, model.analyse()))
    finally:
        model.rx_vddq_offset = saved

    print(f"model_rx_vddq_difference_mv = {difference * 1e3:.1f}")
    for name in budget.EYE_NAMES:
        shift = analysed[0][1][0]["budget"][name]["threshold_shift"]
        print(f"model_threshold_shift_{name}_mv = {shift * 1e3:.1f}")
    margins = []
    for offset, results in analysed:
        lane, left = budget.worst([min(result["budget"][name]["voltage_left"] for name in budget.EYE_NAMES)
                                   for result in results])
        margins.append((left, offset, lane))
    left, offset, lane = min(margins)
    print(f"model_voltage_left_vddq_difference_mv = {left * 1e3:.1f}")
    print(f"# least voltage margin with the receiving die's VDDQ {offset * 1e3:+.0f} mV from the transmitting "
          f"die's, in lane {lane}; each threshold moves by its fraction of the difference")


# MODEL AGAINST TRANSISTORS

def model_error_pct(model_heights, lane_heights):
    """Worst difference between the model's and the transistors' eye heights, eye by eye, in percent
    of the transistors'."""
    missing = [name for name in budget.EYE_NAMES if name not in model_heights or name not in lane_heights]
    if missing:
        raise ValueError(f"eye heights missing for the {', '.join(missing)} eye")
    errors = []
    for name in budget.EYE_NAMES:
        model_height, lane_height = float(model_heights[name]), float(lane_heights[name])
        if not (np.isfinite(model_height) and np.isfinite(lane_height)):
            raise ValueError(f"the {name} eye height is not a number")
        if lane_height <= 0:
            raise ValueError(f"the transistor lane's {name} eye is closed ({lane_height * 1e3:.1f} mV), "
                             "so no agreement can be stated")
        errors.append(abs(model_height - lane_height) / lane_height * 100.0)
    return max(errors)


def block_work(runs):
    """Equations times Newton iterations, summed over the block runs."""
    missing = [name for name, run in runs.items() if "work" not in run]
    if missing or not runs:
        raise LaneError(f"no work figure from the block runs {', '.join(missing) or '(none)'}")
    return sum(run["work"] for run in runs.values())


def trained_codes(calibration_file, lane=TRANSISTOR_LANE):
    """Trims of one lane of die A's drivers and the phase and rotation of die B's receiver, which
    the transistor lane stands for, from the states that the two-die cocotb power-up left."""
    from verification.cases import read_link_calibration
    from verification.library import TRIMMED

    states = read_link_calibration(calibration_file)
    sender, receiver = states["a"], states["b"]
    for name, state in states.items():
        if not state.calibrated:
            raise LaneError(f"the calibration state of die {name} in {calibration_file} is not marked calibrated")
    for name, state, side in (("A", sender, "tx_result"), ("B", receiver, "rx_result")):
        result = getattr(state, side)[lane]
        if result != TRIMMED:
            raise LaneError(f"lane {lane} of die {name} ended the power-up with {side} {result}, not trimmed")
    return {
        "trim_up": int(sender.trim_up[lane]), "trim_down": int(sender.trim_down[lane]),
        "phase_code": int(receiver.phase), "rotation": int(receiver.rotation[lane]),
        "all_trim_up": [int(code) for code in sender.trim_up],
        "all_trim_down": [int(code) for code in sender.trim_down],
    }


def model_with_codes(parameters, codes):
    model = LaneModel(parameters, seed=1)
    model.set_trims(codes["all_trim_up"], codes["all_trim_down"], parameters.trim_fixed)
    model.set_phase(codes["phase_code"])
    return model


def run_lane(setup, parameters, parameter_file, started, aggressor):
    """The cocotb power-up on the model, then the transistor lane with the codes it found."""
    status = run_cocotb(parameter_file, setup["dir"], cases=["calibration_time"])
    if status:
        return status
    calibration_file = setup["dir"] / "cocotb_corner" / "calibration.json"
    try:
        codes = trained_codes(calibration_file)
        print(f"# codes of lane {TRANSISTOR_LANE} found by the logic and the C library on the model")
        print(f"trained_phase_code = {codes['phase_code']}")
        print(f"trained_trim_down_code = {codes['trim_down']}")
        print(f"trained_trim_up_code = {codes['trim_up']}")
        print(f"trained_rotation = {codes['rotation']}")
        print("# the transistor lane ends at rx_d24, ahead of the word alignment, so the rotation is printed only; "
              "the bench places the compared symbols by correlation", flush=True)

        model = model_with_codes(parameters, codes)
        metrics = prbs_eyes(model, TRANSISTOR_LANE, aggressor)
        analysed = model.analyse()[TRANSISTOR_LANE]
        model_offset = analysed["sampling_offset"]
        model_effective = analysed["effective_offset"]

        trims = {"trim_up": codes["trim_up"], "trim_down": codes["trim_down"]}
        _, result = transistor_lane.run_and_print(setup, trims, {"phase_code": codes["phase_code"]})
    except (LaneError, ValueError, FileNotFoundError) as error:
        print(f"lane: {error}", file=sys.stderr)
        return 1

    model_heights = {name: metrics[name]["height"] for name in budget.EYE_NAMES}
    lane_heights = {name: result[f"eye_{name}_mv"] * 1e-3 for name in budget.EYE_NAMES}
    for name in budget.EYE_NAMES:
        print(f"model_lane_eye_{name}_mv = {model_heights[name] * 1e3:.1f}")
        print(f"# {name} eye: model {model_heights[name] * 1e3:.1f} mV, transistors {lane_heights[name] * 1e3:.1f} mV")
    print(f"model_lane_eye_width_ui = {metrics['worst_width_ui']:.3f}")
    print(f"model_lane_sampling_offset_ps = {model_offset * 1e12:.1f}")
    print(f"model_lane_sampling_offset_aperture_ps = {model_effective * 1e12:.1f}")
    print(f"# sampling offset from the middle eye's centre: model {model_offset * 1e12:.1f} ps, "
          f"transistors {result['sampling_offset_ps']:.1f} ps")
    try:
        error = model_error_pct(model_heights, lane_heights)
    except ValueError as problem:
        print(f"lane: {problem}", file=sys.stderr)
        return 1
    print(f"model_error_pct = {error:.2f}")
    transistor_lane.print_usage(setup, started)
    return 0


# BLOCK RUNS SHARED BY THE BENCHES OF ONE CORNER

SHARED_FOLDER = "shared_block_runs"


def block_key(setup):
    """What the block runs depend on: the corner's header, the netlist's circuit lines (its comments
    name the bench) and the corner's settings."""
    digest = hashlib.sha256()
    digest.update(Path(setup["header"]).read_bytes())
    for line in Path(setup["netlist"]).read_text(errors="replace").splitlines():
        if not line.lstrip().startswith("*"):
            digest.update(line.encode() + b"\n")
    for name in sorted(os.environ):
        if name.startswith("SIGNOFF_") and name not in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            digest.update(f"{name}={os.environ[name]}\n".encode())
    digest.update(f"{setup['corner']} {setup['vdd']} {setup['vddq']} {setup['temp']}".encode())
    return digest.hexdigest()[:16]


def shared_folder(setup):
    """The sign-off run's own folder, which holds the benches' run folders as spec/BENCH/POINT and is
    emptied at the start of every sign-off run; None for a bench run anywhere else."""
    spec = Path(setup["dir"]).parent.parent
    return spec.parent / SHARED_FOLDER if spec.name == "spec" else None


def shared_runs(setup, make):
    """make(setup), once for every bench of one sign-off run that has the same block_key. The first
    bench to lock the key's file in the shared folder runs make and stores its result, and a later
    one waits for the lock and reads it. A make that fails stores nothing, so the next bench runs it
    itself. A bench run outside a sign-off run makes its own. Returns the result and the folder that
    made it."""
    shared = shared_folder(setup)
    if shared is None:
        return make(setup), str(setup["dir"])
    shared.mkdir(exist_ok=True)
    key = f"{setup['corner']}_{block_key(setup)}"
    with open(shared / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stored = shared / f"{key}.pickle"
        if stored.is_file():
            with open(stored, "rb") as handle:
                made_in, result = pickle.load(handle)
            return result, made_in
        result = make(setup)
        partial = shared / f"{key}.partial"
        with open(partial, "wb") as handle:
            pickle.dump((str(setup["dir"]), result), handle)
        partial.replace(stored)
        return result, str(setup["dir"])


def block_and_aggressor_runs(setup):
    runs = blocks.run_all(setup)
    aggressor = run_aggressor(setup)
    return {"runs": runs, "aggressor": aggressor, "usage": dict(setup["usage"])}


# MAIN

def run_cocotb(parameter_file, folder, cases=()):
    if not Path("verification/run.py").is_file() and not Path("verification/run/__init__.py").is_file():
        print("model: verification.run is missing, so the cocotb bench on the model did not run", file=sys.stderr)
        return 1
    command = [sys.executable, "-m", "verification.run", "--suite", "corner", "--parameters", str(parameter_file),
               "--dir", str(folder)]
    for case in cases:
        command += ["--case", case]
    print("# " + " ".join(command), flush=True)
    process = subprocess.run(command)
    if process.returncode:
        print(f"model: the cocotb bench exited with {process.returncode}", file=sys.stderr)
    return process.returncode


def bench(argv=None):
    parser = argparse.ArgumentParser(description="Block runs, the model's figures and the cocotb bench on the model")
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    parser.add_argument("--no-cocotb", action="store_true", help="stop after the model's figures")
    parser.add_argument("--lane", action="store_true",
                        help="go on with the cocotb power-up and the transistor lane on the codes it found")
    args = parser.parse_args(argv)
    if args.lane and args.no_cocotb:
        parser.error("--lane needs the cocotb power-up, so it cannot go with --no-cocotb")
    started = time.time()
    try:
        setup = read_setup(args)
        print(f"# corner {setup['corner']}: vdd {setup['vdd']} V, vddq {setup['vddq']} V, {setup['temp']} C",
              flush=True)
        print(f"# the driver is its {cell_view(setup['netlist'].read_text(errors='replace'), 'driver')} netlist, "
              "in the block runs and the lane", flush=True)
        shared, made_in = shared_runs(setup, block_and_aggressor_runs)
        runs, aggressor, block_usage = shared["runs"], shared["aggressor"], shared["usage"]
        if made_in != str(setup["dir"]):
            print(f"# block runs and aggressor run taken from {made_in}, which made them at this corner in this "
                  "sign-off run; their CPU is counted there", flush=True)
        parameters = blocks.parameters_from_runs(setup, runs)
        parameter_file = setup["dir"] / PARAMETER_FILE
        parameters.save(parameter_file)
        print(f"# parameters written to {parameter_file}")
    except (LaneError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    total = 0.0
    for name, figures in block_usage.items():
        if name not in runs:
            continue
        total += figures["cpu_s"]
        print(f"block_{name}_cpu_s = {figures['cpu_s']:.1f}")
        print(f"# {name}: ngspice rusage {runs[name]['ngspice_s']:.1f} s, {figures['rss_mb']:.0f} MB, "
              f"{runs[name]['work'] / 1e6:.1f} million equation iterations")
    print(f"block_cpu_s = {total:.0f}")
    work = block_work(runs)
    print(f"block_work_million = {work / 1e6:.1f}")
    print_block_figures(setup, runs, parameters)
    print_aggressor_figures(setup, aggressor, block_usage["aggressor"])
    print_model_figures(parameters, aggressor)
    print(f"# wall time of the block runs and the model {time.time() - started:.0f} s", flush=True)
    if work > BLOCK_WORK_LIMIT:
        print(f"model: the block runs took {work / 1e6:.1f} million equation iterations, over the "
              f"{BLOCK_WORK_LIMIT / 1e6:.0f} million allowed a corner", file=sys.stderr)
        return 1
    if args.no_cocotb:
        print("# the cocotb bench was not run (--no-cocotb)")
        return 0
    if args.lane:
        return run_lane(setup, parameters, parameter_file, started, aggressor)
    return run_cocotb(parameter_file, setup["dir"])


def main(argv=None):
    status = bench(argv)
    print_bench_cpu()
    return status


if __name__ == "__main__":
    sys.exit(main())
