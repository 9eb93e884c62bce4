import numpy as np
import pytest

from pam4lane.eye import boundary_phase, eye_metrics, sampling_offset
from pam4lane.symbols import prbs7, prbs7_symbols

UI = 100e-12
RISE = 30e-12
T0 = 1e-9


def pam4_wave(levels, volts, rise=RISE, delay=0.0):
    """Piecewise-linear PAM4: symbol n ramps in over [T0 + n*UI, T0 + n*UI + rise].

    The sequence is extended by one symbol on each side, repeating it cyclically.
    """
    volts = np.asarray(volts)
    padded = np.concatenate(([levels[-1]], levels, [levels[0]]))
    t, v = [0.0], [volts[padded[0]]]
    for n, level in enumerate(padded[1:]):
        start = T0 + n * UI + delay
        t += [start, start + rise]
        v += [v[-1], volts[level]]
    t.append(t[-1] + UI)
    v.append(v[-1])
    return np.array(t), np.array(v)


def crossing_fractions(volts, threshold):
    fractions = [
        (threshold - volts[a]) / (volts[b] - volts[a])
        for a in range(4) for b in range(4)
        if (volts[a] - threshold) * (volts[b] - threshold) < 0
    ]
    return min(fractions), max(fractions)


def expected_width(volts, threshold, rise=RISE):
    # The window starts and ends mid-ramp, so the eye opens and closes inside it.
    early, late = crossing_fractions(volts, threshold)
    return UI - rise * (late - early)


def measure(volts, delay=0.0):
    levels = prbs7_symbols()
    t, v = pam4_wave(levels, volts, delay=delay)
    thresholds = (np.asarray(volts[:-1]) + np.asarray(volts[1:])) / 2
    return eye_metrics(t, v, levels, T0 + RISE / 2, UI, thresholds)


# KNOWN EYES

def test_equal_spacing():
    volts = [0.2, 0.4, 0.6, 0.8]
    eyes = measure(volts)
    # Crossings of the outer eyes spread over 2/3 of the ramp, of the middle eye over 1/2.
    widths = {"lower": 80e-12, "middle": 85e-12, "upper": 80e-12}
    for name, width in widths.items():
        eye = eyes[name]
        assert eye["height"] == pytest.approx(0.2, abs=1e-3)
        assert eye["width_s"] == pytest.approx(width, abs=1e-12)
        assert eye["width_ui"] == pytest.approx(eye["width_s"] / UI)
        assert eye["centre_phase_s"] == pytest.approx(50e-12, abs=1e-12)
    assert eyes["worst_height"] == pytest.approx(0.2, abs=1e-3)
    assert eyes["worst_width_ui"] == pytest.approx(0.8, abs=0.011)


@pytest.mark.parametrize("volts, worst", [
    ([0.0, 0.15, 0.35, 0.6], "lower"),
    ([0.0, 0.25, 0.45, 0.6], "upper"),
])
def test_unequal_spacing_finds_worst_eye(volts, worst):
    eyes = measure(volts)
    thresholds = (np.array(volts[:-1]) + np.array(volts[1:])) / 2
    for index, name in enumerate(("lower", "middle", "upper")):
        assert eyes[name]["height"] == pytest.approx(volts[index + 1] - volts[index], abs=1e-3)
        assert eyes[name]["width_s"] == pytest.approx(expected_width(volts, thresholds[index]), abs=1e-12)
    assert eyes["worst_height"] == pytest.approx(0.15, abs=1e-3)
    assert eyes["worst_height"] == eyes[worst]["height"]
    assert eyes["worst_width_ui"] == eyes[worst]["width_ui"]
    for name in {"lower", "middle", "upper"} - {worst}:
        assert eyes[name]["height"] > eyes[worst]["height"] + 0.04
        assert eyes[name]["width_ui"] > eyes[worst]["width_ui"] + 0.01


def test_delayed_waveform_moves_centre_later():
    eyes = measure([0.2, 0.4, 0.6, 0.8], delay=7e-12)
    assert eyes["middle"]["centre_phase_s"] == pytest.approx(57e-12, abs=1e-12)
    assert eyes["middle"]["width_s"] == pytest.approx(85e-12, abs=1e-12)


def test_closed_eye_reports_largest_opening():
    # One level-2 symbol settles 40 mV below the middle threshold.
    levels = prbs7_symbols()
    t, v = pam4_wave(levels, [0.2, 0.4, 0.6, 0.8])
    symbol = int(np.flatnonzero(levels == 2)[0])
    settled = (t >= T0 + symbol * UI + RISE) & (t <= T0 + (symbol + 1) * UI)
    v[settled] = 0.46
    eyes = eye_metrics(t, v, levels, T0 + RISE / 2, UI, [0.3, 0.5, 0.7])
    assert eyes["middle"]["width_s"] == 0
    assert eyes["middle"]["height"] == pytest.approx(0.46 - 0.4, abs=1e-3)
    assert eyes["lower"]["height"] == pytest.approx(0.2, abs=1e-3)
    assert eyes["upper"]["height"] == pytest.approx(0.2, abs=1e-3)
    assert eyes["worst_width_ui"] == 0
    assert eyes["worst_height"] == pytest.approx(0.06, abs=1e-3)


# BAD INPUT

def test_eye_metrics_rejects_bad_input():
    levels = prbs7_symbols()
    t, v = pam4_wave(levels, [0.2, 0.4, 0.6, 0.8])
    start = T0 + RISE / 2
    with pytest.raises(ValueError, match="span"):
        eye_metrics(t, v, levels, start + 2 * UI, UI, [0.3, 0.5, 0.7])
    with pytest.raises(ValueError, match="span"):
        eye_metrics(t, v, levels, -UI, UI, [0.3, 0.5, 0.7])
    with pytest.raises(ValueError, match="increasing"):
        eye_metrics(t, v, levels, start, UI, [0.5, 0.3, 0.7])
    with pytest.raises(ValueError, match="0..3"):
        eye_metrics(t, v, np.where(levels == 3, 4, levels), start, UI, [0.3, 0.5, 0.7])
    with pytest.raises(ValueError, match="upper eye"):
        eye_metrics(t, v, np.minimum(levels, 2), start, UI, [0.3, 0.5, 0.7])
    with pytest.raises(ValueError):
        eye_metrics(t, v[:-1], levels, start, UI, [0.3, 0.5, 0.7])
    with pytest.raises(ValueError):
        eye_metrics(t, np.full_like(v, np.nan), levels, start, UI, [0.3, 0.5, 0.7])


# CLOCK PHASE

def test_boundary_phase_of_delayed_edges():
    levels = 3 * prbs7(127).astype(int)
    t, v = pam4_wave(levels, [0.2, 0.4, 0.6, 0.8], delay=13e-12)
    assert boundary_phase(t, v, 0.5, UI) == pytest.approx(13e-12 + RISE / 2, abs=0.1e-12)


def test_boundary_phase_wraps_around_the_ui():
    t = np.array([0.0, 10e-12, 98e-12, 99e-12, 202e-12, 203e-12])
    v = np.array([0.0, 0.0, 0.0, 1.0, 1.0, 0.0])
    # Crossings at 98.5 ps and 202.5 ps, that is -1.5 ps and +2.5 ps about the boundary.
    assert boundary_phase(t, v, 0.5, UI) == pytest.approx(0.5e-12, abs=0.01e-12)


def test_boundary_phase_needs_two_crossings():
    with pytest.raises(ValueError):
        boundary_phase([0, 1e-12, 2e-12], [0, 1, 1], 0.5, UI)
    with pytest.raises(ValueError):
        boundary_phase([0, 1e-12], [0, 0], 0.5, UI)


def test_sampling_offset_sign_and_wrap():
    assert sampling_offset(60e-12, 50e-12, UI) == pytest.approx(10e-12)
    assert sampling_offset(40e-12, 50e-12, UI) == pytest.approx(-10e-12)
    assert sampling_offset(5e-12, 95e-12, UI) == pytest.approx(10e-12)
    assert sampling_offset(95e-12, 5e-12, UI) == pytest.approx(-10e-12)
