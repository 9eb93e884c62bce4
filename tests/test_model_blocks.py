import numpy as np
import pytest

from model import blocks
from pam4lane import lane, rawfile

UI = 500e-12
VDD = 1.8


def write_raw(path, vectors):
    """An ascii ngspice transient raw file of the given vectors, time first."""
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{n}\t{name}\t{'time' if name == 'time' else 'voltage'}" for n, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


# LEVELS RUN

def level_waveforms(vddqs, moving=False):
    """Levels that settle 50 ps into each code slot, with known values."""
    ends = blocks.level_slot_ends(len(vddqs))
    count = len(blocks.LEVEL_CODES)
    truth1 = np.array([[0.1 * vddq + 0.001 * code for code in blocks.LEVEL_CODES] for vddq in vddqs])
    truth2 = np.array([[0.6 * vddq + 0.001 * code for code in blocks.LEVEL_CODES] for vddq in vddqs])
    t = np.arange(0, ends[-1] + 20e-12, 5e-12)
    slot = np.minimum((t // blocks.LEVEL_SLOT).astype(int), len(ends) - 1)
    out1 = truth1.ravel()[slot]
    out2 = truth2.ravel()[slot]
    if moving:
        out1 = out1 + 6e-3 * ((t % blocks.LEVEL_SLOT) / blocks.LEVEL_SLOT)
    assert truth1.shape == (len(vddqs), count)
    return {"time": t, "v(out1)": out1, "v(out2)": out2}, truth1, truth2


def test_levels_are_read_at_the_end_of_each_slot(tmp_path):
    vddqs = [0.57, 0.6]
    vectors, truth1, truth2 = level_waveforms(vddqs)
    data = rawfile.read_raw(write_raw(tmp_path / "levels0.raw", vectors))
    level1, level2 = blocks.sample_levels(data, vddqs)
    assert level1 == pytest.approx(truth1, abs=1e-9)
    assert level2 == pytest.approx(truth2, abs=1e-9)


def test_levels_still_moving_fail(tmp_path):
    vectors, _, _ = level_waveforms([0.6], moving=True)
    data = rawfile.read_raw(write_raw(tmp_path / "levels0.raw", vectors))
    with pytest.raises(blocks.BlockError):
        blocks.sample_levels(data, [0.6])


def test_levels_run_without_a_level_or_cut_short_fails(tmp_path):
    vectors, _, _ = level_waveforms([0.6])
    short = {name: values[: len(values) // 2] for name, values in vectors.items()}
    with pytest.raises(blocks.BlockError):
        blocks.sample_levels(short, [0.6])
    del vectors["v(out2)"]
    with pytest.raises(blocks.BlockError):
        blocks.sample_levels(vectors, [0.6])
    with pytest.raises(FileNotFoundError):
        rawfile.read_raw(tmp_path / "missing.raw")
    (tmp_path / "garbled.raw").write_text("Title: x\nNo. Points: 3\n")
    with pytest.raises(ValueError):
        rawfile.read_raw(tmp_path / "garbled.raw")


def test_level_expansion_is_exact_for_linear_conductances():
    # segments of linear conductance: level 1 = VDDQ g / (g + g (1 + f)), level 2 = VDDQ (1 + f) / (2 + f)
    codes = np.arange(32)
    fraction = (12 + codes) / 28
    vddqs = np.array([0.6, 0.75])
    true1 = vddqs[:, None] / (2 + fraction[None, :])
    true2 = vddqs[:, None] * (1 + fraction[None, :]) / (2 + fraction[None, :])
    picked = list(blocks.LEVEL_CODES)
    level1, level2 = blocks.expand_levels(true1[:, picked], true2[:, picked], vddqs)
    assert level1 == pytest.approx(true1, abs=1e-12)
    assert level2 == pytest.approx(true2, abs=1e-12)


def test_levels_that_do_not_follow_the_code_fail():
    level1 = np.array([[[0.25, 0.22, 0.20, 0.18, 0.16]]])
    level2 = np.array([[[0.35, 0.38, 0.40, 0.39, 0.43]]])
    with pytest.raises(blocks.BlockError):
        blocks.check_levels(level1, level2, [27.0], [0.6])
    blocks.check_levels(level1, np.sort(level2), [27.0], [0.6])


# LOGS

def test_rusage_time_known_answer():
    log = "Circuit Equations = 489\nTotal elapsed time (seconds) = 7.179 \nTotal analysis time (seconds) = 6.4\n"
    assert blocks.parse_rusage_time(log) == pytest.approx(7.179)


@pytest.mark.parametrize("log", ["", "Total elapsed time (seconds) = soon\n"])
def test_rusage_time_missing_or_garbled_fails(log):
    with pytest.raises(blocks.BlockError):
        blocks.parse_rusage_time(log)


def slicer_log(trips_mv, extra=""):
    lines = []
    for n, step in enumerate(blocks.SLICER_STEPS):
        values = [VDD if step * 1e3 > trip else 1e-6 for trip in trips_mv]
        lines.append(f"slicer_point {n} " + " ".join(f"{value:.5E}" for value in values))
    return "noise\n" + "\n".join(lines) + extra + "\n"


def test_slicer_trip_points_known_answer():
    decisions = blocks.parse_slicer_log(slicer_log([-9.5, 0.5, 3.5]))
    trips = blocks.trip_points(decisions, blocks.SLICER_STEPS, VDD)
    assert trips * 1e3 == pytest.approx([-9.5, 0.5, 3.5])


def test_slicer_log_missing_or_garbled_fails():
    with pytest.raises(blocks.BlockError):
        blocks.parse_slicer_log("")
    with pytest.raises(blocks.BlockError):
        blocks.parse_slicer_log(slicer_log([0.5, 0.5, 0.5]).replace("slicer_point 3 ", "slicer_point 3 x "))
    with pytest.raises(blocks.BlockError):
        blocks.parse_slicer_log("\n".join(slicer_log([0.5, 0.5, 0.5]).splitlines()[:-2]))


def test_slicer_that_never_flips_or_flips_twice_fails():
    steps = blocks.SLICER_STEPS
    never = np.zeros((len(steps), 3))
    with pytest.raises(blocks.BlockError):
        blocks.trip_points(never, steps, VDD)
    twice = np.where(steps[:, None] > 0, VDD, 0.0) * np.ones((1, 3))
    twice[3, 1] = VDD
    with pytest.raises(blocks.BlockError):
        blocks.trip_points(twice, steps, VDD)


# PULSE RUN

def square(t, edges_rise, edges_fall, high=VDD, rise=20e-12):
    """A waveform stepping up at each rising edge time and down at each falling one."""
    v = np.zeros_like(t)
    for edge in edges_rise:
        v += high * np.clip((t - edge) / rise + 0.5, 0, 1)
    for edge in edges_fall:
        v -= high * np.clip((t - edge) / rise + 0.5, 0, 1)
    return v


def pulse_vectors(vddq=0.6, flight=400e-12, tau=60e-12, crosstalk=0.01, reverse=False):
    t = np.arange(0, 20e-9, 2e-12)
    phase_edges = [np.arange(0.5e-9 + k * UI, 20e-9, 4 * UI) for k in range(4)]
    rise, fall, aggressor = 6.5e-9, 10.5e-9, 14.5e-9

    def edge(start):
        shifted = np.clip(t - start - flight, 0, None)
        return 1 - np.exp(-shifted / tau) * (t > start + flight) - (t <= start + flight)

    victim = vddq * (edge(rise) - edge(fall))
    if reverse:
        victim = vddq - victim
    bump = crosstalk * vddq * np.exp(-((t - aggressor - flight) / 50e-12) ** 2)
    vectors = {"time": t}
    for k, name in enumerate(("v(tph0)", "v(tph90)", "v(tph180)", "v(tph270)")):
        vectors[name] = square(t, phase_edges[k], phase_edges[k] + 2 * UI)
    vectors["v(vh)"] = square(t, [rise + 200e-12], [fall + 200e-12])
    vectors["v(ah)"] = square(t, [aggressor + 200e-12], [])
    vectors["v(txd)"] = victim + 0.5 * bump
    vectors["v(rxd)"] = victim + bump
    return vectors


def test_pulse_run_known_answer():
    result = blocks.measure_pulse(pulse_vectors(), VDD, 0.6)
    t = -blocks.RESPONSE_BEFORE + np.arange(blocks.RESPONSE_LENGTH) * 1e-12
    half = t[np.searchsorted(result["rise"], 0.5)]
    # 400 ps of flight and a 60 ps exponential edge: 50% at 400 + 60 ln 2 ps after the launch
    assert half == pytest.approx(400e-12 + 60e-12 * np.log(2), abs=2e-12)
    assert result["fall"] == pytest.approx(result["rise"], abs=1e-3)
    assert result["low"] == pytest.approx(0.0, abs=1e-6) and result["high"] == pytest.approx(0.6, abs=1e-6)
    assert result["crosstalk"].max() == pytest.approx(0.01, rel=0.01)
    assert t[np.argmax(result["crosstalk"])] == pytest.approx(400e-12, abs=2e-12)
    assert result["near_end_v"] == pytest.approx(0.5 * 0.01 * 0.6, rel=0.01)


def test_pulse_run_with_the_steps_reversed_fails():
    with pytest.raises(blocks.BlockError):
        blocks.measure_pulse(pulse_vectors(reverse=True), VDD, 0.6)


def test_pulse_run_without_a_step_fails():
    vectors = pulse_vectors()
    vectors["v(vh)"] = np.zeros_like(vectors["time"])
    with pytest.raises(blocks.BlockError):
        blocks.measure_pulse(vectors, VDD, 0.6)


def test_launch_edge_is_the_latest_phase_edge_before_the_symbol():
    edges = np.array([1e-9, 1.5e-9, 2e-9])
    assert blocks.launch_edge(edges, 1.7e-9) == 1.5e-9
    with pytest.raises(blocks.BlockError):
        blocks.launch_edge(edges, 0.9e-9)


# FORWARD RUN

@pytest.mark.parametrize("delay", [123e-12, 470e-12])
def test_forward_run_known_answer(delay):
    t = np.arange(0, 6.5e-9, 1e-12)
    reference = 0.5e-9
    crossings = reference + 3 * UI + delay + np.arange(12) * UI
    ckp = square(t, crossings[0::2], crossings[1::2], high=0.6, rise=100e-12)
    vectors = {"time": t, "v(tph0)": square(t, [reference], []), "v(rxd)": 1e-4 * np.sin(t / 1e-10),
               "v(ckp_rx)": ckp, "v(ckn_rx)": 0.6 - ckp}
    result = blocks.measure_forward(vectors, VDD)
    assert result["clock_delay"] == pytest.approx(delay, abs=1e-12)
    assert result["clock_ripple_v"] == pytest.approx(2e-4, rel=0.01)


def test_forward_run_without_a_clock_fails():
    t = np.arange(0, 6.5e-9, 1e-12)
    vectors = {"time": t, "v(tph0)": square(t, [0.5e-9], []), "v(rxd)": np.zeros_like(t),
               "v(ckp_rx)": np.zeros_like(t), "v(ckn_rx)": np.zeros_like(t) + 0.1}
    with pytest.raises(blocks.BlockError):
        blocks.measure_forward(vectors, VDD)


def test_clock_crosstalk_scale_known_answer():
    shape = np.exp(-((np.arange(4000) * 1e-12 - 600e-12) / 40e-12) ** 2)
    unit = blocks.clock_crosstalk_scale(shape, 100e-12, 1.0, 0.6)
    assert blocks.clock_crosstalk_scale(shape, 100e-12, 2e-3, 0.6) == pytest.approx(2e-3 * unit)
    assert blocks.clock_crosstalk_scale(shape, 100e-12, 0.0, 0.6) == 0.0


# CLOCK PATH RUN

def clock_vectors(delays, grid, step_time=6e-9, settle=4e-9, receiver=80e-12, divider=150e-12):
    """Pad clock, delay line in and out, and the divider phases, with a known line delay per code."""
    stop = settle + step_time * len(grid)
    t = np.arange(0, stop, 1e-12)
    pad = 0.5e-9 + np.arange(int(stop / UI)) * UI
    rises, falls = pad[0::2], pad[1::2]
    line_in = (rises + receiver, falls + receiver)

    def line_delay(time):
        index = np.clip(((time - settle) // step_time).astype(int), -1, len(grid) - 1)
        return np.where(index < 0, delays[0], np.asarray(delays)[np.maximum(index, 0)])

    line_out = (line_in[0] + line_delay(line_in[0]), line_in[1] + line_delay(line_in[1]))
    out_edges = np.sort(np.concatenate(line_out))
    phases = out_edges + divider
    vectors = {"time": t,
               "v(ckp)": square(t, rises, falls, high=0.6), "v(ckn)": 0.6 - square(t, rises, falls, high=0.6),
               "v(ckr)": square(t, *line_in), "v(ckd)": square(t, *line_out)}
    for k, name in enumerate(("v(ph0)", "v(ph90)", "v(ph180)", "v(ph270)")):
        mine = phases[k::4]
        vectors[name] = square(t, mine, mine + 2 * UI)
    return vectors


def test_clock_run_known_answer():
    grid = [0, 64, 127]
    lines = [1.9e-9, 2.5e-9, 3.2e-9]
    delays = lane.phase_delays(clock_vectors(lines, grid), VDD, grid, 6e-9, 4e-9)
    assert delays == pytest.approx(np.array(lines) + 80e-12 + 150e-12, abs=1e-12)


def test_clock_run_whose_delay_falls_with_the_code_fails():
    grid = [0, 64, 127]
    with pytest.raises(lane.LaneError):
        lane.phase_delays(clock_vectors([2.5e-9, 2.4e-9, 3.2e-9], grid), VDD, grid, 6e-9, 4e-9)


def test_drift_runs_at_the_far_end_of_the_temperature_range():
    assert blocks.drift_temperature(27.0) == 125.0
    assert blocks.drift_temperature(125.0) == -40.0
    assert blocks.drift_temperature(-40.0) == 125.0


WORK_LOG = """Transient iterations = 2500
Transient timepoints = 700
Transient analysis time = 20.5
Circuit Equations = 3434
"""


def test_run_work_known_answer():
    assert blocks.run_work(WORK_LOG) == 3434 * 2500


@pytest.mark.parametrize("log", [WORK_LOG.replace("Circuit Equations = 3434\n", ""),
                                 WORK_LOG.replace("2500", "lots"), ""])
def test_run_work_missing_or_garbled_fails(log):
    with pytest.raises(blocks.LaneError):
        blocks.run_work(log)
