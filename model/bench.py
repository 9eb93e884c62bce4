import argparse
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from pam4lane import eye, symbols
from pam4lane import lane as transistor_lane
from pam4lane.lane import AGGRESSOR_SEEDS, LaneError, read_setup

from . import blocks, budget
from .lane import LaneModel
from .parameters import PHASE_CODES, TRIM_CODES, UI

PARAMETER_FILE = "model_parameters.json"
# Work of the six block runs at a corner, in circuit equations times Newton iterations. ff takes
# the most, 302 million; the limit keeps the 9% of headroom that 480 CPU s had over the ff runs
# before the budget was counted in work instead of seconds, which grew by half under CI's load.
BLOCK_WORK_LIMIT = 330e6

# The transistor lane stands for lane 3 of the model: two data neighbours, no clock line beside it,
# as the lane deck's two aggressors.
TRANSISTOR_LANE = 3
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


# PRBS REBUILD

def prbs_eyes(model, lane, symbols_count=127):
    """The lane bench's measurement on a 127-symbol PRBS7 rebuilt by superposition.

    The victim sends PRBS7 and its data neighbours the lane bench's aggressor streams; the
    waveform is built over three periods and the middle one is measured.
    """
    responses = model.responses
    levels = model.levels()
    sent = np.tile(symbols.prbs7_symbols(symbols_count), 3)
    start = symbols_count * UI + responses.pulse_centre() - UI / 2
    t = start + np.arange(int(round(symbols_count * UI / 1e-12)) + 3) * 1e-12
    index = np.arange(len(sent))

    def waveform(volts, response, step_shape=True):
        steps = np.diff(volts, prepend=volts[0])
        total = np.full(t.shape, volts[0]) if step_shape else np.zeros(t.shape)
        for n in np.flatnonzero(steps):
            since = t - n * UI
            if step_shape:
                total += steps[n] * responses.step_at(since, falling=steps[n] < 0)
            else:
                total += steps[n] * response(since)
        return total

    v = waveform(levels[lane][sent], None)
    for other, seed in zip(budget.neighbours(lane), AGGRESSOR_SEEDS):
        aggressor = np.tile(symbols.prbs7_symbols(symbols_count, seed=seed), 3)
        v += waveform(levels[other][aggressor], responses.crosstalk_at, step_shape=False)
    if budget.beside_clock(lane):
        clock = model.vddq * (index % 2)
        v += waveform(clock, lambda since: responses.crosstalk_at(since - UI / 2, clock=True), step_shape=False)
    thresholds = model.vddq * np.asarray(model.parameters.slicer_fractions)
    return eye.eye_metrics(t, v, sent[symbols_count:2 * symbols_count], start, UI, thresholds)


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
    print(f"block_clock_ripple_mv = {runs['forward']['clock_ripple_v'] * 1e3:.3f}")
    print(f"block_clock_delay_ps = {runs['forward']['clock_delay'] * 1e12:.1f}")
    for code, delay in zip(runs["clock"]["grid"], runs["clock"]["delays"]):
        print(f"block_d_code{code}_ps = {delay * 1e12:.1f}")
    for code, slope in zip(parameters.drift_codes, parameters.drift_s_per_c):
        print(f"block_drift_code{code}_ps = {slope * 165 * 1e12:.1f}")
    for name, offset in zip(("low", "middle", "high"), runs["slicers"]["offsets"]):
        print(f"block_slicer_offset_{name}_mv = {offset * 1e3:.1f}")


def print_model_figures(parameters):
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
    ber = max(result["ber_log10"] for result in results)
    print(f"model_ber_estimate_log10 = {ber:.1f}")
    print(f"model_noise_mv = {parameters.noise_v * 1e3:.2f}")
    print(f"model_jitter_ps = {parameters.jitter_s * 1e12:.2f}")
    print("# the BER estimate is peak distortion with Gaussian noise and jitter of the sigmas above, both assumed")

    # budgets of the lane next to the clock and of an inner lane
    for lane in (budget.CLOCK_SIDE[0], 3):
        for name in budget.EYE_NAMES:
            items = results[lane]["budget"][name]
            print(f"# lane {lane} {name} eye (mV): ideal {items['ideal'] * 1e3:.1f}, level error "
                  f"{items['level_error'] * 1e3:+.1f}, ISI {items['isi'] * 1e3:+.1f}, crosstalk "
                  f"{items['crosstalk'] * 1e3:+.1f}, height {items['height'] * 1e3:.1f}; offset 3 sigma "
                  f"{items['offset_3_sigma'] * 1e3:.1f}, noise 7 sigma {items['noise'] * 1e3:.1f}; "
                  f"width {items['width'] / UI:.3f} UI, timing left {items['timing_left'] * 1e12:.1f} ps")

    # the lane bench's own measurement on the rebuilt PRBS7, lane 3 having two data neighbours
    metrics = prbs_eyes(model, 3)
    for name in budget.EYE_NAMES:
        print(f"model_prbs_eye_{name}_mv = {metrics[name]['height'] * 1e3:.1f}")
    print(f"model_prbs_eye_width_ui = {metrics['worst_width_ui']:.3f}")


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
    """Phase, trims and rotation of one lane from the state that the cocotb power-up left."""
    from verification.cases import read_calibration
    from verification.library import TRIMMED

    state = read_calibration(calibration_file)
    if not state.calibrated:
        raise LaneError(f"the calibration state in {calibration_file} is not marked calibrated")
    if state.result[lane] != TRIMMED:
        raise LaneError(f"lane {lane} ended the power-up with cal_result {state.result[lane]}, not trimmed")
    return {
        "trim_up": int(state.trim_up[lane]), "trim_down": int(state.trim_down[lane]),
        "phase_code": int(state.phase), "rotation": int(state.rotation[lane]),
        "all_trim_up": [int(code) for code in state.trim_up],
        "all_trim_down": [int(code) for code in state.trim_down],
    }


def model_with_codes(parameters, codes):
    model = LaneModel(parameters, seed=1)
    model.set_trims(codes["all_trim_up"], codes["all_trim_down"], parameters.trim_fixed)
    model.set_phase(codes["phase_code"])
    return model


def run_lane(setup, parameters, parameter_file, started):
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
        metrics = prbs_eyes(model, TRANSISTOR_LANE)
        model_offset = model.analyse()[TRANSISTOR_LANE]["sampling_offset"]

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


def main(argv=None):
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
        runs = blocks.run_all(setup)
        parameters = blocks.parameters_from_runs(setup, runs)
        parameter_file = setup["dir"] / PARAMETER_FILE
        parameters.save(parameter_file)
        print(f"# parameters written to {parameter_file}")
    except (LaneError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    total = 0.0
    for name, figures in setup["usage"].items():
        total += figures["cpu_s"]
        print(f"block_{name}_cpu_s = {figures['cpu_s']:.1f}")
        print(f"# {name}: ngspice rusage {runs[name]['ngspice_s']:.1f} s, {figures['rss_mb']:.0f} MB, "
              f"{runs[name]['work'] / 1e6:.1f} million equation iterations")
    print(f"block_cpu_s = {total:.0f}")
    work = block_work(runs)
    print(f"block_work_million = {work / 1e6:.1f}")
    print_block_figures(setup, runs, parameters)
    print_model_figures(parameters)
    print(f"# wall time of the block runs and the model {time.time() - started:.0f} s", flush=True)
    if work > BLOCK_WORK_LIMIT:
        print(f"model: the block runs took {work / 1e6:.1f} million equation iterations, over the "
              f"{BLOCK_WORK_LIMIT / 1e6:.0f} million allowed a corner", file=sys.stderr)
        return 1
    if args.no_cocotb:
        print("# the cocotb bench was not run (--no-cocotb)")
        return 0
    if args.lane:
        return run_lane(setup, parameters, parameter_file, started)
    return run_cocotb(parameter_file, setup["dir"])


if __name__ == "__main__":
    sys.exit(main())
