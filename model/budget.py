import functools
import math

import numpy as np

from pam4lane.eye import longest_run

from .parameters import LANES, RESPONSE_STEP, UI

EYE_NAMES = ("lower", "middle", "upper")
CLOCK_SIDE = (7, 8)  # lanes beside the shielded clock pair, which sits between them
Q_TARGET = 7.03  # Q of a 1e-12 error ratio


# LANE PLACEMENT

def neighbours(lane):
    """Lanes beside a lane. The clock pair sits between lanes 7 and 8, and the valid lane 16 beside
    lane 15 at the bundle's far end."""
    if not 0 <= lane < LANES:
        raise ValueError(f"lane {lane} is not one of 0..{LANES - 1}")
    found = []
    if lane > 0 and lane != CLOCK_SIDE[1]:
        found.append(lane - 1)
    if lane < LANES - 1 and lane != CLOCK_SIDE[0]:
        found.append(lane + 1)
    return found


def beside_clock(lane):
    return lane in CLOCK_SIDE


# RESPONSES

class Responses:
    """Step, pulse and crosstalk pulse responses on a 1 ps grid, time from the launch edge."""

    def __init__(self, parameters):
        self._setup(parameters.step_response, parameters.response_start, parameters.crosstalk_response,
                    parameters.clock_crosstalk_response, parameters.ui, parameters.fall_response)

    @classmethod
    def from_arrays(cls, step, start, crosstalk, clock_crosstalk, ui=UI, fall=()):
        responses = cls.__new__(cls)
        responses._setup(step, start, crosstalk, clock_crosstalk, ui, fall)
        return responses

    def _setup(self, step, start, crosstalk, clock_crosstalk, ui, fall):
        self.ui = ui
        self.start = start
        step = np.asarray(step, float)
        self.rise = step / step[-1]
        fall = np.asarray(fall, float) if len(fall) else step
        self.fall = fall / fall[-1]
        self.step = self.rise
        self.crosstalk = np.asarray(crosstalk, float)
        self.clock_crosstalk = np.asarray(clock_crosstalk, float)
        self.span = len(self.step) * RESPONSE_STEP
        self._centre = None  # pulse_centre, worked out once

    def step_at(self, t, falling=False):
        return _sample(self.fall if falling else self.rise, self.start, t, 1.0)

    def pulse_at(self, t, falling=False):
        return self.step_at(t, falling) - self.step_at(t - self.ui, falling)

    def crosstalk_at(self, t, clock=False):
        response = self.clock_crosstalk if clock else self.crosstalk
        return _sample(response, self.start, t, response[-1])

    def crosstalk_pulse_at(self, t, clock=False):
        return self.crosstalk_at(t, clock) - self.crosstalk_at(t - self.ui, clock)

    def pulse_centre(self):
        """Middle of the span where the pulse response stands above half its peak."""
        if self._centre is None:
            t = self.start + np.arange(len(self.step)) * RESPONSE_STEP
            pulse = self.pulse_at(t)
            above = np.flatnonzero(pulse >= pulse.max() / 2)
            self._centre = float((t[above[0]] + t[above[-1]]) / 2)
        return self._centre

    def cursor_range(self):
        """Symbol offsets n whose pulse, shifted by n UI, reaches a window one UI wide around the peak."""
        reach = int(math.ceil(self.span / self.ui)) + 2
        return np.arange(-reach, reach + 1)


@functools.lru_cache(maxsize=8)
def _grid(length):
    return np.arange(length)


def _sample(response, start, t, after):
    index = (np.asarray(t, float) - start) / RESPONSE_STEP
    return np.interp(index, _grid(len(response)), response, left=0.0, right=after)


def sample_response(response, start, t):
    """A response on the RESPONSE_STEP grid from start, zero before it and held at its last value after."""
    response = np.asarray(response, float)
    return _sample(response, start, t, response[-1])


# PEAK DISTORTION

def eye_bounds(responses, levels, aggressors, clock_swing, times, falling=False):
    """Worst top and bottom of each eye at each time, over every symbol history.

    levels: the victim's four pad levels. aggressors: the four levels of each data neighbour.
    clock_swing: the clock's swing on a shielded neighbour line, 0 where there is none.
    times: sampling times of the main symbol, launched at 0. Returns (top, bottom, cursors),
    top and bottom of shape (3, len(times)).
    """
    levels = np.asarray(levels, float)
    times = np.asarray(times, float)
    offsets = responses.cursor_range()
    cursors = responses.pulse_at(times[None, :] - offsets[:, None] * responses.ui, falling)
    main = offsets == 0
    others = cursors[~main]
    low, high = levels.min(), levels.max()
    isi_low = np.minimum(low * others, high * others).sum(axis=0)
    isi_high = np.maximum(low * others, high * others).sum(axis=0)

    crosstalk_low = np.zeros_like(times)
    crosstalk_high = np.zeros_like(times)
    for aggressor in aggressors:
        aggressor = np.asarray(aggressor, float)
        pulses = responses.crosstalk_pulse_at(times[None, :] - offsets[:, None] * responses.ui)
        crosstalk_low += np.minimum(aggressor.min() * pulses, aggressor.max() * pulses).sum(axis=0)
        crosstalk_high += np.maximum(aggressor.min() * pulses, aggressor.max() * pulses).sum(axis=0)
    if clock_swing:
        # the clock leaves half a UI after the data, in quadrature
        pulses = responses.crosstalk_pulse_at(times[None, :] - (offsets[:, None] + 0.5) * responses.ui, clock=True)
        pattern = (offsets % 2)[:, None] * clock_swing
        first = (pattern * pulses).sum(axis=0)
        second = ((clock_swing - pattern) * pulses).sum(axis=0)
        crosstalk_low += np.minimum(first, second)
        crosstalk_high += np.maximum(first, second)

    top = np.array([levels[e + 1] * cursors[main][0] for e in range(3)]) + isi_low + crosstalk_low
    bottom = np.array([levels[e] * cursors[main][0] for e in range(3)]) + isi_high + crosstalk_high
    isi = {"low": isi_low, "high": isi_high}
    crosstalk = {"low": crosstalk_low, "high": crosstalk_high}
    return top, bottom, {"main": cursors[main][0], "isi": isi, "crosstalk": crosstalk}


def eyes(top, bottom, thresholds, times):
    """Height at the centre, width at the threshold and centre time of each eye."""
    step = times[1] - times[0]
    result = {}
    for e, name in enumerate(EYE_NAMES):
        open_ = (top[e] > thresholds[e]) & (thresholds[e] > bottom[e])
        first, length = longest_run(open_)
        if length:
            centre_index = first + (length - 1) / 2
        else:
            centre_index = float(np.argmax(top[e] - bottom[e]))
        centre = times[0] + centre_index * step
        height = float(np.interp(centre, times, top[e]) - np.interp(centre, times, bottom[e]))
        result[name] = {"height": height, "width": length * step, "centre": float(centre)}
    return result


def worst(values):
    """Index and value of the smallest entry; the first of equal ones."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.isfinite(values).all():
        raise ValueError("worst() takes a non-empty flat array of finite values")
    index = int(np.argmin(values))
    return index, float(values[index])


def farthest(values):
    """The entry farthest from zero, sign kept; the first of equal ones."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.isfinite(values).all():
        raise ValueError("farthest() takes a non-empty flat array of finite values")
    return float(values[int(np.argmax(np.abs(values)))])


def wrap(value, ui):
    return (value + ui / 2) % ui - ui / 2


# GAUSSIAN TAILS

def log10_q(x):
    """log10 of the Gaussian tail Q(x), without underflow for large x."""
    if x < 8:
        return math.log10(max(0.5 * math.erfc(x / math.sqrt(2)), 1e-300))
    return (-x * x / 2) / math.log(10) - math.log10(x * math.sqrt(2 * math.pi)) + math.log10(
        1 - 1 / (x * x) + 3 / x ** 4)


def log10_sum(logs):
    peak = max(logs)
    return peak + math.log10(sum(10 ** (value - peak) for value in logs))


# LANE ANALYSIS

def kick_bounds(parameters, times, clock_edge):
    """Kick added to the top and bottom of each eye, (3, len(times)).

    The top of an eye is set by symbols at the level above it and the bottom by those at the
    level below, so each side takes the kick of that level at the time since the last clock edge.
    """
    since = np.asarray(times, float) - clock_edge
    kicks = np.array([parameters.kick_at(level, since) for level in range(4)])
    return kicks[1:], kicks[:3]


def supply_timing(parameters, phase_code=None):
    """dD/dVDD and the peak shift of the sampling instant that the core supply's noise gives.

    Without a phase code the steepest slope over the codes is taken.
    """
    if phase_code is None:
        slopes = np.asarray(parameters.delay_vdd_s_per_v, float)
        slope = float(slopes[np.argmax(np.abs(slopes))])
    else:
        slope = float(parameters.delay_vdd_slope(phase_code))
    return slope, abs(slope) * parameters.supply_noise_v


def analyse_lane(parameters, responses, levels, aggressor_levels, clock_swing, vddq, sample_time,
                 slicer_offsets=None, grid_step=1e-12, phase_code=None, rx_vddq_offset=0.0):
    """Peak-distortion eyes, budgets, sampling offsets and BER estimate of one lane.

    vddq: the transmitting die's VDDQ, which sets the levels. sample_time: the slicer clock edge at
    the slicers' clock pins after the launch edge of the symbol it samples, taken modulo UI. Each
    threshold is decided slicer_aperture_s after it. slicer_offsets: (phases, 3) offsets, averaged
    in the estimate. phase_code: the code whose dD/dVDD sets the supply term, the steepest when
    None. rx_vddq_offset: the receiving die's VDDQ less vddq, which moves the slicer thresholds.
    """
    ui = responses.ui
    centre_guess = responses.pulse_centre()
    times = centre_guess - ui / 2 + np.arange(int(round(ui / grid_step))) * grid_step
    # The driver's rise and fall differ, so the bounds of both pulse shapes are combined.
    top, bottom, parts = eye_bounds(responses, levels, aggressor_levels, clock_swing, times)
    top_fall, bottom_fall, _ = eye_bounds(responses, levels, aggressor_levels, clock_swing, times, falling=True)
    top, bottom = np.minimum(top, top_fall), np.maximum(bottom, bottom_fall)
    fractions = np.asarray(parameters.slicer_fractions, float)
    thresholds = receive_vddq(vddq, rx_vddq_offset) * fractions
    threshold_shifts = thresholds - vddq * fractions
    edge = times[0] + (sample_time - times[0]) % ui
    kick_top, kick_bottom = kick_bounds(parameters, times, edge)
    quiet = eyes(top, bottom, thresholds, times)
    top, bottom = top + kick_top, bottom + kick_bottom
    found = eyes(top, bottom, thresholds, times)

    aperture = np.asarray(parameters.slicer_aperture_s, float)
    samples = times[0] + (edge + aperture - times[0]) % ui
    offset = wrap(edge - found["middle"]["centre"], ui)
    effective = wrap(samples[1] - found["middle"]["centre"], ui)
    slope, supply_shift = supply_timing(parameters, phase_code)

    if slicer_offsets is None:
        slicer_offsets = np.tile(parameters.slicer_offset_v, (1, 1))
    mean_offsets = np.mean(np.atleast_2d(slicer_offsets), axis=0)

    # Bounded terms are taken at their peaks: VDDQ noise off each margin, and the supply's shift of
    # the sampling instant to whichever side is worse. Only noise_v and jitter_s enter the sigmas.
    slope_top = np.gradient(top, grid_step, axis=1)
    slope_bottom = np.gradient(bottom, grid_step, axis=1)
    logs = []
    budget = {}
    for e, name in enumerate(EYE_NAMES):
        threshold = thresholds[e] + mean_offsets[e]
        sample = samples[e]
        shifted = sample + np.array([-supply_shift, 0.0, supply_shift])
        high = float(np.interp(sample, times, top[e]))
        low = float(np.interp(sample, times, bottom[e]))
        margin_high = float(np.interp(shifted, times, top[e]).min()) - threshold - parameters.vddq_noise_v
        margin_low = threshold - float(np.interp(shifted, times, bottom[e]).max()) - parameters.vddq_noise_v
        sigma_high = math.hypot(parameters.noise_v, parameters.jitter_s * np.interp(sample, times, slope_top[e]))
        sigma_low = math.hypot(parameters.noise_v, parameters.jitter_s * np.interp(sample, times, slope_bottom[e]))
        for margin, sigma in ((margin_high, sigma_high), (margin_low, sigma_low)):
            logs.append(log10_q(margin / sigma) + math.log10(0.25 / 2) if sigma > 0 else (
                -300.0 if margin > 0 else math.log10(0.25 / 2)))

        centre = found[name]["centre"]
        main = float(np.interp(centre, times, parts["main"]))
        ideal = vddq / 3
        spacing = levels[e + 1] - levels[e]
        isi = spacing * (1 - main) + float(np.interp(centre, times, parts["isi"]["high"] - parts["isi"]["low"]))
        crosstalk = float(np.interp(centre, times, parts["crosstalk"]["high"] - parts["crosstalk"]["low"]))
        timing_jitter = Q_TARGET * parameters.jitter_s
        budget[name] = {
            "ideal": ideal, "level_error": spacing - ideal, "isi": -isi, "crosstalk": -crosstalk,
            "kick": found[name]["height"] - quiet[name]["height"],
            "height": found[name]["height"], "width": found[name]["width"],
            "offset_3_sigma": 3 * parameters.slicer_sigma_v,
            "vddq_noise": parameters.vddq_noise_v, "threshold_shift": float(threshold_shifts[e]),
            "noise": Q_TARGET * parameters.noise_v,
            "top_at_sample": high, "bottom_at_sample": low, "threshold": threshold,
            "voltage_left": min(high - threshold, threshold - low) - parameters.vddq_noise_v
                            - Q_TARGET * parameters.noise_v,
            "sample": float(sample), "sample_offset": wrap(sample - centre, ui),
            "delay_vdd_slope": slope, "timing_supply": supply_shift, "timing_jitter": timing_jitter,
            "timing_left": found[name]["width"] / 2 - abs(wrap(sample - centre, ui)) - timing_jitter - supply_shift,
        }
    return {
        "eyes": found, "budget": budget, "sampling_offset": offset, "effective_offset": effective,
        "ber_log10": log10_sum(logs), "times": times, "top": top, "bottom": bottom,
    }


def receive_vddq(vddq, rx_vddq_offset):
    """The receiving die's VDDQ, which sets the slicer thresholds."""
    try:
        offset = float(rx_vddq_offset)
    except (TypeError, ValueError):
        raise ValueError(f"rx_vddq_offset must be a number of volts, got {rx_vddq_offset!r}") from None
    if not math.isfinite(offset) or abs(offset) >= vddq:
        raise ValueError(f"rx_vddq_offset of {offset!r} V is not a difference between two VDDQ rails of {vddq} V")
    return vddq + offset


def analyse(model):
    """Every lane of a LaneModel at its present codes and conditions."""
    levels = model.levels()
    responses = model.responses
    sample_time = model.sample_time()
    results = []
    for lane in range(LANES):
        aggressors = [levels[other] for other in neighbours(lane)]
        swing = model.vddq if beside_clock(lane) else 0.0
        results.append(analyse_lane(model.parameters, responses, levels[lane], aggressors, swing,
                                    model.vddq, sample_time, model.slicer_offset[lane], phase_code=model.phase_code,
                                    rx_vddq_offset=model.rx_vddq_offset))
    return results
