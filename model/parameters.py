import json
import math
from dataclasses import MISSING, asdict, dataclass, field
from pathlib import Path

import numpy as np

from . import driver

UI = 500e-12
LANES = 17  # sixteen data lanes and the valid lane
VALID_LANE = 16
TRIM_CODES = 32
PHASE_CODES = 128
RESPONSE_STEP = 1e-12
KICK_SAMPLES = 500  # one UI of RESPONSE_STEP


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    source: str
    corner: str
    vdd: float
    vddq: float
    temp: float

    # pad levels 1 and 2 against temperature, VDDQ and trim code, in volts
    level_temps: list
    level_vddqs: list
    level1: list  # [temp][vddq][code]
    level2: list
    trim_fixed: int

    # normalised step response at the slicer input, and the victim's response to a neighbour's
    # step of one volt (far end at the slicer input, near end at the transmit pad)
    response_start: float  # time of the first sample after the launch edge
    step_response: list
    crosstalk_response: list
    clock_crosstalk_response: list
    near_end_crosstalk_v: float  # peak at the transmit pad for a full-swing neighbour
    clock_delay: float  # forwarded clock's pad crossing after the launch edge, modulo UI

    # clock path
    delay_codes: list
    delay_s: list  # D at delay_codes, at delay_temp and vdd
    delay_temp: float
    drift_codes: list
    drift_s_per_c: list
    delay_vdd_codes: list
    delay_vdd_s_per_v: list  # dD/dVDD at delay_vdd_codes, at the corner's temperature

    # slicers and calibration comparator
    slicer_fractions: list  # ladder taps as fractions of VDDQ
    slicer_offset_v: list  # systematic offset of the low, middle and high slicers
    slicer_sigma_v: float
    tap_fractions: list
    comparator_sigma_v: float
    comparator_noise_v: float

    # bounded terms, peak: core supply through D, VDDQ and switching through the levels
    supply_noise_v: float
    vddq_noise_v: float

    # Gaussian terms of the BER estimate and of transfer(), one sigma
    noise_v: float  # slicer noise
    jitter_s: float  # random jitter

    # low, middle and high slicer: effective sampling instant after the slicer clock edge
    slicer_aperture_s: list

    fall_response: list = field(default_factory=list)  # falling step, normalised 0 to 1; empty when alike
    driver_device: dict = field(default_factory=dict)
    kick_v: list = field(default_factory=list)  # (4, KICK_SAMPLES) by held level; empty when not measured
    ui: float = UI
    notes: dict = field(default_factory=dict)

    # CONSTRUCTION

    @classmethod
    def design(cls):
        return design_parameters()

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"no parameter file at {path}")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ParameterError(f"{path} is not JSON: {error}") from None
        if not isinstance(data, dict):
            raise ParameterError(f"{path} holds no parameter object")
        fields = cls.__dataclass_fields__
        missing = sorted(name for name, spec in fields.items() if name not in data
                         and spec.default is MISSING and spec.default_factory is MISSING)
        unknown = sorted(set(data) - set(fields))
        if missing or unknown:
            raise ParameterError(f"{path}: missing {missing}, unknown {unknown}")
        parameters = cls(**data)
        try:
            parameters.check()
        except (TypeError, ValueError) as error:
            raise ParameterError(f"{path}: {error}") from None
        return parameters

    def save(self, path):
        self.check()
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    # CHECKS

    def check(self):
        temps = np.asarray(self.level_temps, float)
        vddqs = np.asarray(self.level_vddqs, float)
        shape = (len(temps), len(vddqs), TRIM_CODES)
        for name in ("level1", "level2"):
            table = np.asarray(getattr(self, name), float)
            if table.shape != shape or not np.isfinite(table).all():
                raise ParameterError(f"{name} must be a finite table of shape {shape}, got {table.shape}")
        if len(temps) < 2 or len(vddqs) < 2 or (np.diff(temps) <= 0).any() or (np.diff(vddqs) <= 0).any():
            raise ParameterError("level_temps and level_vddqs must rise, two values at least")
        for name in ("step_response", "crosstalk_response", "clock_crosstalk_response"):
            values = np.asarray(getattr(self, name), float)
            if values.ndim != 1 or values.size < 10 or not np.isfinite(values).all():
                raise ParameterError(f"{name} must hold at least 10 finite samples")
        for name in ("step_response", "fall_response"):
            step = np.asarray(getattr(self, name), float)
            if name == "fall_response" and step.size == 0:
                continue
            if step.shape != (len(self.step_response),) or not np.isfinite(step).all():
                raise ParameterError(f"{name} must match step_response in length")
            if not 0.9 < step[-1] < 1.1 or abs(step[0]) > 0.05:
                raise ParameterError(f"{name} runs from {step[0]:.3f} to {step[-1]:.3f}, not 0 to 1")
        codes = np.asarray(self.delay_codes)
        if len(codes) < 2 or len(codes) != len(self.delay_s) or (np.diff(codes) <= 0).any():
            raise ParameterError("delay_codes must rise and match delay_s")
        if codes[0] > 0 or codes[-1] < PHASE_CODES - 1:
            raise ParameterError("delay_codes must span 0 to 127")
        if len(self.drift_codes) != len(self.drift_s_per_c) or len(self.drift_codes) < 1:
            raise ParameterError("drift_codes must match drift_s_per_c")
        vdd_codes = _finite(self.delay_vdd_codes, "delay_vdd_codes")
        vdd_slopes = _finite(self.delay_vdd_s_per_v, "delay_vdd_s_per_v")
        if vdd_codes.ndim != 1 or vdd_codes.size < 1 or vdd_codes.shape != vdd_slopes.shape:
            raise ParameterError("delay_vdd_codes must match delay_vdd_s_per_v, one value at least")
        if (np.diff(vdd_codes) <= 0).any() or vdd_codes[0] < 0 or vdd_codes[-1] >= PHASE_CODES:
            raise ParameterError("delay_vdd_codes must rise within 0..127")
        aperture = _finite(self.slicer_aperture_s, "slicer_aperture_s")
        if aperture.shape != (3,) or (aperture < 0).any() or (aperture >= self.ui).any():
            raise ParameterError("slicer_aperture_s holds three times in 0..UI, low, middle and high slicer")
        kick = _finite(self.kick_v, "kick_v")
        if kick.size and kick.shape != (4, KICK_SAMPLES):
            raise ParameterError(f"kick_v must be empty or of shape (4, {KICK_SAMPLES}), got {kick.shape}")
        if len(self.slicer_fractions) != 3 or len(self.slicer_offset_v) != 3 or len(self.tap_fractions) != 2:
            raise ParameterError("three slicer taps and offsets, two comparator taps")
        for name in ("noise_v", "jitter_s", "supply_noise_v", "vddq_noise_v", "slicer_sigma_v",
                     "comparator_sigma_v", "comparator_noise_v"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise ParameterError(f"{name} must be a finite number, not negative, got {value!r}")
        if not 0 <= self.trim_fixed < TRIM_CODES:
            raise ParameterError("trim_fixed lies in 0..31")

    # DERIVED VALUES

    def response_times(self, length=None):
        count = len(self.step_response) if length is None else length
        return self.response_start + np.arange(count) * RESPONSE_STEP

    def levels(self, trim_up, trim_down, vddq, temp):
        """(lanes, 4) pad levels in volts, interpolated in temperature and VDDQ.

        The tables hold level / VDDQ, which varies slowly with VDDQ; outside the table the
        nearest two points are extended in a straight line.
        """
        trim_up = np.asarray(trim_up)
        trim_down = np.asarray(trim_down)
        if np.any((trim_up < 0) | (trim_up >= TRIM_CODES) | (trim_down < 0) | (trim_down >= TRIM_CODES)):
            raise ValueError("trim codes lie in 0..31")
        vddqs = np.asarray(self.level_vddqs, float)
        ratio1 = np.asarray(self.level1, float) / vddqs[None, :, None]
        ratio2 = np.asarray(self.level2, float) / vddqs[None, :, None]
        level1 = vddq * interpolate_2d(ratio1[:, :, trim_down.astype(int)], self.level_temps, vddqs, temp, vddq)
        level2 = vddq * interpolate_2d(ratio2[:, :, trim_up.astype(int)], self.level_temps, vddqs, temp, vddq)
        zeros = np.zeros_like(level1)
        return np.stack([zeros, level1, level2, zeros + vddq], axis=-1)

    def clock_path_delay(self, code, temp, vdd):
        code = np.asarray(code, float)
        if np.any((code < 0) | (code >= PHASE_CODES)):
            raise ValueError("phase codes lie in 0..127")
        base = np.interp(code, self.delay_codes, self.delay_s)
        drift = np.interp(code, self.drift_codes, self.drift_s_per_c)
        return base + drift * (temp - self.delay_temp) + self.delay_vdd_slope(code) * (vdd - self.vdd)

    def delay_vdd_slope(self, code):
        """dD/dVDD in seconds per volt at a phase code."""
        return np.interp(np.asarray(code, float), self.delay_vdd_codes, self.delay_vdd_s_per_v)

    def kick_at(self, level, since_edge):
        """Kick on a symbol at a pad level (0..3), time since the last slicer clock edge; 0 when not measured."""
        since_edge = np.asarray(since_edge, float)
        level = np.asarray(level, int)
        if not len(self.kick_v):
            return np.zeros(np.broadcast(level, since_edge).shape)
        kick = np.asarray(self.kick_v, float)
        # the kick repeats every UI, so the row is closed on its first sample
        wrapped = np.concatenate([kick, kick[:, :1]], axis=1)
        index = (since_edge % self.ui) / RESPONSE_STEP
        below = np.minimum(np.floor(index).astype(int), kick.shape[1] - 1)
        weight = index - below
        return (1 - weight) * wrapped[level, below] + weight * wrapped[level, below + 1]


def _finite(value, name):
    try:
        array = np.asarray(value, float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} must hold numbers") from None
    if not np.isfinite(array).all():
        raise ParameterError(f"{name} must be finite")
    return array


def _extend(axis, value):
    """Index and weight of value on a rising axis, extended in a straight line beyond its ends."""
    axis = np.asarray(axis, float)
    index = int(np.clip(np.searchsorted(axis, value) - 1, 0, len(axis) - 2))
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, weight


def interpolate_2d(table, rows, columns, row, column):
    """Bilinear interpolation of table[row, column, ...], linear extension outside the grid."""
    i, u = _extend(rows, row)
    j, w = _extend(columns, column)
    table = np.asarray(table, float)
    return ((1 - u) * ((1 - w) * table[i, j] + w * table[i, j + 1])
            + u * ((1 - w) * table[i + 1, j] + w * table[i + 1, j + 1]))


# DESIGN VALUES

# Driver devices. vth0, gamma, beta, theta and vsat_l are effective values, fitted by least
# squares to the driver bench's levels at codes 0, 16 and 31 and its output resistance in levels
# 1 and 2 at tt (moulin-four, Results: Blocks). They fit the driver, not the kit's device cards. The
# temperature terms are the usual ones for a short nfet, and the finger resistor is the driver
# netlist's 393 ohm finger (14 ohm a unit at code 16).
DESIGN_DEVICE = {
    "vth0": 0.2558, "gamma": 0.7299, "phi2": 0.85, "beta": 0.02880, "theta": 0.2657, "vsat_l": 3.104,
    "vth_tc": -0.8e-3, "mobility_exponent": -1.5, "finger_resistor": 393.0 / driver.FINGERS_UNIT,
    "resistor_tc": 0.0,
}


def edge_step(rise_10_90, delay, length):
    """Step response of two equal real poles, placed by its 50% point."""
    tau = rise_10_90 / 3.3577
    t = np.arange(length) * RESPONSE_STEP
    shape = np.where(t > 0, 1.0 - (1.0 + t / tau) * np.exp(-t / tau), 0.0)
    half = t[np.searchsorted(shape, 0.5)]
    return np.interp(t + half - delay, t, shape, left=0.0, right=1.0)


def _middle_eye_centre(step, start, crosstalk):
    from . import budget

    responses = budget.Responses.from_arrays(step, start, crosstalk, np.zeros_like(crosstalk))
    levels = np.array([0.0, 0.2, 0.4, 0.6])
    times = responses.pulse_centre() - UI / 2 + np.arange(500) * 1e-12
    top, bottom, _ = budget.eye_bounds(responses, levels, [levels, levels], 0.0, times)
    return budget.eyes(top, bottom, [0.1, 0.3, 0.5], times)["middle"]["centre"]


def design_parameters():
    vdd, vddq, temp = 1.8, 0.6, 27.0
    device = dict(DESIGN_DEVICE)

    level_temps = [-40.0, 0.0, 27.0, 60.0, 90.0, 125.0]
    level_vddqs = [round(0.45 + 0.05 * n, 3) for n in range(12)]
    codes = np.arange(TRIM_CODES)
    temps = np.asarray(level_temps)[:, None, None]
    supplies = np.asarray(level_vddqs)[None, :, None]
    level1, level2 = driver.middle_levels(device, codes[None, None, :], codes[None, None, :],
                                          supplies, vdd, temps)

    # Step response at the slicer input. The driver bench's 166 ps pad edge into the line and
    # receiver at tt (moulin-four, Results: Blocks), its 50% point 400 ps after the launch edge
    # (mux4 213 ps plus predriver, driver and line). Only its place against the clock matters.
    start = -200e-12
    length = 4000
    step = edge_step(166e-12, 400e-12 - start, length)

    # Far-end crosstalk of a data neighbour: capacitive, so the derivative of the edge, scaled to
    # about 15 mV peak for a full-swing step, half the budget's 30 mV for two neighbours
    # (PAM4 data slice: architecture, Budgets).
    derivative = np.gradient(step)
    crosstalk = derivative / derivative.max() * 0.015 / 0.6

    # The channel model's grounded shields leave no coupling from the clock pair to a data line.
    clock_crosstalk = np.zeros(length)

    # The lane measured its slicer clock 9.7 ps early against the middle eye's centre at code 86
    # at tt (moulin-four, Results: Lane). The clock's pad crossing is placed so that this model does too.
    delay_codes, delay_s = [0, 64, 127], [2133e-12, 2779e-12, 3473e-12]
    centre = _middle_eye_centre(step, start, crosstalk)
    clock_delay = (centre - 9.7e-12 - np.interp(86, delay_codes, delay_s)) % UI

    return Parameters(
        source="design values", corner="design", vdd=vdd, vddq=vddq, temp=temp,
        level_temps=level_temps, level_vddqs=level_vddqs,
        level1=level1.tolist(), level2=level2.tolist(), trim_fixed=16,
        response_start=start, step_response=step.tolist(), crosstalk_response=crosstalk.tolist(),
        clock_crosstalk_response=clock_crosstalk.tolist(),
        # about 9 mV from each live neighbour at the transmit pad (Design review of the architecture, L6)
        near_end_crosstalk_v=0.009,
        clock_delay=clock_delay,
        # clock_path bench at tt and 27 C (moulin-four, Results: Blocks)
        delay_codes=delay_codes, delay_s=delay_s, delay_temp=27.0,
        # drift of D from -40 to 125 C at codes 0 and 127 at tt, 77 and 168 ps (moulin-four, Results: Blocks)
        drift_codes=[0, 127], drift_s_per_c=[77e-12 / 165, 168e-12 / 165],
        # dD/dVDD at codes 0 and 127 at tt, -2.0 and -3.9 ps a mV (Design review of the architecture, C5)
        delay_vdd_codes=[0, 127], delay_vdd_s_per_v=[-2.0e-9, -3.9e-9],
        # 1% of VDD, and the 10 mV of VDDQ noise and simultaneous switching (PAM4 data slice:
        # architecture, Budgets)
        supply_noise_v=0.018, vddq_noise_v=0.010,
        slicer_fractions=[1 / 6, 1 / 2, 5 / 6],
        slicer_offset_v=[0.0, 0.0, 0.0],
        # StrongARM design target (PAM4 data slice: architecture, Blocks)
        slicer_sigma_v=4.8e-3,
        tap_fractions=[1 / 3, 2 / 3],
        # calibration comparator, 30 mismatch samples of its own bench at tt: 5.99 mV at the VDDQ/3 tap
        comparator_sigma_v=6.0e-3,
        # assumed input-referred noise of a StrongARM of this size
        comparator_noise_v=1.0e-3,
        # The transient runs carry no device noise, so both Gaussian terms are assumed: 1 mV of
        # slicer noise, and the budget's 20 ps of receiver jitter read as 7 sigma.
        noise_v=1.0e-3,
        jitter_s=20e-12 / 7,
        # Assumed. The review's range for the slicers' aperture is 75 to 225 ps after the clock
        # edge (Design review of the architecture, C6), and its middle is taken for all three.
        slicer_aperture_s=[150e-12, 150e-12, 150e-12],
        driver_device=device,
        notes={"levels": "driver equations (model.driver) with the design device values"},
    )
