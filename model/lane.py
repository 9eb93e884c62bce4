import math

import numpy as np

from . import budget, driver
from .parameters import LANES, PHASE_CODES, TRIM_CODES, VALID_LANE, Parameters

SYMBOLS_PER_CYCLE = 8
PHASES = 4


def _lane_array(value, name, dtype=int):
    array = np.asarray(value)
    if array.ndim == 0:
        array = np.full(LANES, array)
    if array.shape != (LANES,):
        raise ValueError(f"{name} must be a scalar or an array of {LANES}, got shape {array.shape}")
    return array.astype(dtype)


class LaneModel:
    """The sixteen data lanes and the valid lane in the time domain: levels, comparator decisions and
    slicer bits.

    vddq is the rail that both dies share. rx_vddq_offset is the receiving die's VDDQ less vddq:
    it moves the slicer thresholds, while vddq alone sets the levels and the comparator's taps.
    """

    def __init__(self, parameters, seed=1):
        if not isinstance(parameters, Parameters):
            raise TypeError("LaneModel takes a Parameters object")
        parameters.check()
        self.parameters = parameters
        self.responses = budget.Responses(parameters)
        self.random = np.random.default_rng(seed)
        self.vddq = parameters.vddq
        self.temp = parameters.temp
        self.vdd = parameters.vdd
        self.rx_vddq_offset = 0.0

        # The valid lane's offsets are drawn after the data lanes', so that a seed gives the data
        # lanes the same offsets as in a bundle of sixteen.
        comparator = self.random.normal(0.0, parameters.comparator_sigma_v, VALID_LANE)
        slicer = self.random.normal(0.0, parameters.slicer_sigma_v, (VALID_LANE, PHASES, 3))
        valid_comparator = self.random.normal(0.0, parameters.comparator_sigma_v, 1)
        valid_slicer = self.random.normal(0.0, parameters.slicer_sigma_v, (1, PHASES, 3))
        self.comparator_offset = np.concatenate([comparator, valid_comparator])
        self.slicer_offset = (np.asarray(parameters.slicer_offset_v, float)[None, None, :]
                              + np.concatenate([slicer, valid_slicer]))
        self.trim_up = np.full(LANES, 16)
        self.trim_down = np.full(LANES, 16)
        self.trim_fixed = np.full(LANES, parameters.trim_fixed)
        self.phase_code = 0
        self._levels_key = None  # codes and conditions that the levels below were worked out for
        self._levels_parameters = None  # and the parameters, held so that no other object takes their place
        self._levels = None

        # Samples wait this many symbols behind the launch so that every symbol a sample
        # sees has been sent, up to the longest clock path (code 127, 150 C, VDD 10% low) and
        # the longest aperture.
        longest = (float(parameters.clock_path_delay(PHASE_CODES - 1, 150.0, 0.9 * parameters.vdd))
                   + max(parameters.slicer_aperture_s))
        reach = parameters.clock_delay % parameters.ui + longest - parameters.response_start
        self.latency = int(math.ceil(reach / parameters.ui)) + 1

        # Symbols kept: the wait, the response's span and a cycle, so that the oldest one has
        # settled at every sample and stands for all before it.
        self.depth = self.latency + int(math.ceil(self.responses.span / parameters.ui)) + 2 * SYMBOLS_PER_CYCLE
        self.sent = 0
        self.history = np.zeros((LANES, self.depth))  # pad volts of the last symbols sent
        self.history_levels = np.zeros((LANES, self.depth), int)
        self.adjacent = np.zeros((LANES, LANES))
        for lane in range(LANES):
            self.adjacent[lane, budget.neighbours(lane)] = 1.0
        self.clock_swing = np.array([self.vddq if budget.beside_clock(lane) else 0.0 for lane in range(LANES)])

    # CODES

    def set_trims(self, trim_up, trim_down, trim_fixed):
        codes = [_lane_array(value, name) for value, name in
                 ((trim_up, "trim_up"), (trim_down, "trim_down"), (trim_fixed, "trim_fixed"))]
        for code in codes:
            if np.any((code < 0) | (code >= TRIM_CODES)):
                raise ValueError("trim codes lie in 0..31")
        self.trim_up, self.trim_down, self.trim_fixed = codes

    def set_phase(self, code):
        code = int(code)
        if not 0 <= code < PHASE_CODES:
            raise ValueError("phase codes lie in 0..127")
        self.phase_code = code

    # LEVELS

    def levels(self):
        """(17, 4) pad levels in volts.

        The tables hold H and L at trim_fixed. Another fixed code is mapped onto the equivalent
        middle code, because a middle level depends on the ratio of the trimmed segment to the
        fixed ones.
        """
        key = (np.asarray(self.trim_up).tobytes(), np.asarray(self.trim_down).tobytes(),
               np.asarray(self.trim_fixed).tobytes(), float(self.vddq), float(self.temp))
        if key != self._levels_key or self.parameters is not self._levels_parameters:
            table_fixed = driver.unit_fraction(self.parameters.trim_fixed)
            scale = table_fixed / driver.unit_fraction(self.trim_fixed)
            up = driver.unit_fraction(self.trim_up) * scale * driver.FINGERS_UNIT - driver.FINGERS_MAIN
            down = driver.unit_fraction(self.trim_down) * scale * driver.FINGERS_UNIT - driver.FINGERS_MAIN
            self._levels = self.parameters.levels(up, down, self.vddq, self.temp)
            self._levels_key = key
            self._levels_parameters = self.parameters
        return self._levels.copy()

    def rlm(self):
        eyes = np.diff(self.levels(), axis=1)
        return eyes.min(axis=1) / eyes.max(axis=1)

    # CALIBRATION COMPARATOR

    def compare(self, held, select, swap, active):
        held = _lane_array(held, "held")
        select = _lane_array(select, "select")
        swap = _lane_array(swap, "swap")
        active = _lane_array(active, "active", bool)
        if np.any((held < -1) | (held > 3)):
            raise ValueError("held levels lie in 0..3, or -1 for a lane that sends data")
        if np.any((select < 0) | (select > 1)) or np.any((swap < 0) | (swap > 1)):
            raise ValueError("select and swap are 0 or 1")

        levels = self.levels()
        shown = np.where(held >= 0, held, self.random.integers(0, 4, LANES))
        pad = levels[np.arange(LANES), shown]
        tap = self.vddq * np.asarray(self.parameters.tap_fractions)[select]

        # Near-end crosstalk of each live neighbour at the instant of this decision.
        for lane in range(LANES):
            for other in budget.neighbours(lane):
                if active[other]:
                    pad[lane] += self.parameters.near_end_crosstalk_v * self.random.uniform(-1.0, 1.0)

        noise = self.random.normal(0.0, self.parameters.comparator_noise_v, LANES)
        plain = pad + self.comparator_offset + noise > tap
        swapped = tap + self.comparator_offset + noise > pad
        return np.where(swap == 1, swapped, plain)

    # DATA PATH

    def clock_path_delay(self):
        return float(self.parameters.clock_path_delay(self.phase_code, self.temp, self.vdd))

    def sample_time(self):
        """Slicer clock edge at the slicers' clock pins after the launch edge of symbol 0, before the
        pipeline wait. Each slicer decides its aperture later."""
        return self.parameters.clock_delay % self.parameters.ui + self.clock_path_delay()

    def transfer(self, levels):
        levels = np.asarray(levels)
        if levels.shape != (LANES, SYMBOLS_PER_CYCLE):
            raise ValueError(f"transfer takes ({LANES}, {SYMBOLS_PER_CYCLE}) levels, got {levels.shape}")
        if not np.all((levels >= 0) & (levels <= 3) & (levels % 1 == 0)):
            raise ValueError("levels lie in 0..3")
        ui = self.parameters.ui
        volts = self.levels()[np.arange(LANES)[:, None], levels.astype(int)]
        self.history = np.concatenate([self.history[:, SYMBOLS_PER_CYCLE:], volts], axis=1)
        self.history_levels = np.concatenate([self.history_levels[:, SYMBOLS_PER_CYCLE:], levels.astype(int)], axis=1)
        self.sent += SYMBOLS_PER_CYCLE
        self.clock_swing = np.array([self.vddq if budget.beside_clock(lane) else 0.0 for lane in range(LANES)])

        # sampling instants (lane, symbol, slicer), symbol 0 launched at 0: the clock edge, its
        # jitter and each slicer's aperture after it
        first = self.sent - SYMBOLS_PER_CYCLE
        slots = first + np.arange(SYMBOLS_PER_CYCLE) - self.latency
        jitter = self.random.normal(0.0, self.parameters.jitter_s, (LANES, SYMBOLS_PER_CYCLE))
        edges = slots[None, :] * ui + self.sample_time() + jitter
        aperture = np.asarray(self.parameters.slicer_aperture_s, float)
        times = edges[:, :, None] + aperture[None, None, :]

        # symbols of the history, newest last: symbol index of each column
        index = self.sent - self.depth + np.arange(self.depth)
        steps = np.diff(self.history, axis=1, prepend=self.history[:, :1])
        since = times[..., None] - index * ui
        # each symbol's step response, rising or falling by the sign of its step
        rises = np.broadcast_to(steps[:, None, None, :] >= 0, since.shape)
        shape = np.empty(since.shape)
        shape[rises] = self.responses.step_at(since[rises])
        shape[~rises] = self.responses.step_at(since[~rises], falling=True)
        signal = self.history[:, :1, None] + (steps[:, None, None, :] * shape).sum(axis=3)

        # far-end crosstalk of the data neighbours and, beside the clock pair, of the clock
        aggressors = self.adjacent @ steps
        signal += (self.responses.crosstalk_at(since) * aggressors[:, None, None, :]).sum(axis=3)
        for lane in range(LANES):
            if self.clock_swing[lane]:
                clock = self.clock_swing[lane] * (index % 2)
                clock_response = self.responses.crosstalk_at(since[lane] - ui / 2, clock=True)
                signal[lane] += (clock_response * np.diff(clock, prepend=clock[0])).sum(axis=2)

        # the slicers' kick, by the level of the symbol standing at the slicer input
        if len(self.parameters.kick_v):
            standing = np.floor((times - self.responses.pulse_centre() + ui / 2) / ui).astype(int)
            column = np.clip(standing - index[0], 0, self.depth - 1)
            level = self.history_levels[np.arange(LANES)[:, None, None], column]
            signal += self.parameters.kick_at(level, np.broadcast_to(aperture, times.shape))

        signal += self.random.normal(0.0, self.parameters.noise_v, signal.shape)
        phases = (slots % PHASES).astype(int)
        receive = budget.receive_vddq(self.vddq, self.rx_vddq_offset)
        thresholds = (receive * np.asarray(self.parameters.slicer_fractions)[None, None, :]
                      + self.slicer_offset[:, phases, :])
        decided = signal > thresholds
        return decided.reshape(LANES, 3 * SYMBOLS_PER_CYCLE).astype(np.uint8)

    # ANALYSIS

    def analyse(self):
        return budget.analyse(self)

    def sampling_offset(self):
        """Effective sampling instant (clock edge and the middle slicer's aperture) against the middle
        eye's centre, positive when late, per lane. This is what the phase training centres."""
        return np.array([result["effective_offset"] for result in self.analyse()])

    def error_estimate(self):
        """Estimated bit error ratio of each lane; below about 1e-308 it reads 0."""
        return 10.0 ** self.error_estimate_log10()

    def error_estimate_log10(self):
        return np.array([result["ber_log10"] for result in self.analyse()])
