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


# SLICER RUN

def run_bisection(decide, low, high, low_decision, trials, reading=None):
    search = blocks.Bisection(low, high, low_decision, "test")
    for _ in range(trials):
        value = search.next_value()
        search.record(value, decide(value), None if reading is None else reading(value))
    return search.result()


@pytest.mark.parametrize("trip", [3.3e-3, -9.7e-3])
def test_trip_point_bisection_known_answer(trip):
    point, reading = run_bisection(lambda value: value > trip, -24e-3, 12e-3, False, 9)
    assert point == pytest.approx(trip, abs=0.08e-3)
    assert reading is None


def test_trip_point_outside_the_bracket_fails():
    with pytest.raises(blocks.BlockError, match="outside the bracket"):
        run_bisection(lambda value: value > 20e-3, -24e-3, 12e-3, False, 9)
    with pytest.raises(blocks.BlockError, match="outside the bracket"):
        run_bisection(lambda value: True, -24e-3, 12e-3, False, 9)


@pytest.mark.parametrize("rising", [True, False])
def test_aperture_bisection_known_answer(rising):
    # the decision follows the input until 120 ps after the edge; the pad lags the source by 10 ps
    def decide(value):
        early = value < 120e-12
        return early if rising else not early
    point, reading = run_bisection(decide, -300e-12, 700e-12, rising, 9, reading=lambda value: value + 10e-12)
    assert point == pytest.approx(120e-12, abs=2e-12)
    assert reading == pytest.approx(130e-12, abs=2e-12)


def test_aperture_from_a_record_in_either_order():
    record = [(-300e-12, True, -290e-12), (200e-12, False, 210e-12), (100e-12, True, 110e-12),
              (150e-12, False, 160e-12), (125e-12, True, 135e-12)]
    for trials in (record, record[::-1]):
        point, reading = blocks.bisection_point(trials, "test")
        assert point == pytest.approx(137.5e-12)
        assert reading == pytest.approx(147.5e-12)


def test_session_answers_known_answer():
    text = "noise\nngspice 3 -> block_answer 3 1.5e-09 1.79 2e-06 0.9\n"
    assert blocks.parse_answers(text, 3, 4) == [1.5e-9, 1.79, 2e-6, 0.9]


@pytest.mark.parametrize("text", ["", "block_answer 4 1 2 3 4\n", "block_answer 3 1 2 3\n",
                                  "block_answer 3 1 2 x 4\n", "block_answer 3 1 2 nan 4\n",
                                  "block_answer 3 1 2 3 4\nblock_answer 3 1 2 3 4\n",
                                  "block_answer 3 1 2 3 4\nError: no such vector x_l\n"])
def test_session_answers_missing_or_garbled_fail(text):
    with pytest.raises(blocks.BlockError):
        blocks.parse_answers(text, 3, 4)


def rusage(iterations, equations=489):
    return f"Circuit Equations = {equations}\nTransient iterations = {iterations}\n" \
           f"Total analysis time (seconds) = {iterations / 1000}\n"


def test_session_work_sums_the_report_of_every_trial():
    restarted = rusage(100) + rusage(150) + rusage(150)
    assert blocks.session_work(restarted) == 489 * 400
    assert blocks.session_time(restarted) == pytest.approx(0.4)


@pytest.mark.parametrize("log", ["", rusage(100).replace("100", "many"), "Transient iterations = 5\n"])
def test_session_work_missing_or_garbled_fails(log):
    with pytest.raises(blocks.BlockError):
        blocks.session_work(log)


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


def test_pulse_run_whose_step_has_not_settled_fails():
    with pytest.raises(blocks.BlockError, match="still moved"):
        blocks.measure_pulse(pulse_vectors(tau=900e-12), VDD, 0.6)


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
    vectors = {"time": t, "v(tph0)": square(t, [reference], []), "v(ckp_rx)": ckp, "v(ckn_rx)": 0.6 - ckp}
    assert blocks.measure_forward(vectors, VDD)["clock_delay"] == pytest.approx(delay, abs=1e-12)


def test_forward_run_without_a_clock_fails():
    t = np.arange(0, 6.5e-9, 1e-12)
    vectors = {"time": t, "v(tph0)": square(t, [0.5e-9], []),
               "v(ckp_rx)": np.zeros_like(t), "v(ckn_rx)": np.zeros_like(t) + 0.1}
    with pytest.raises(blocks.BlockError):
        blocks.measure_forward(vectors, VDD)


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


# SUPPLY SENSITIVITY

def test_supply_slope_known_answer_and_sign():
    # D of 2.000 ns at 1.89 V and 2.360 ns at 1.71 V: -2.0 ps a mV
    slopes = blocks.supply_slopes([2.0e-9, 3.2e-9], [2.36e-9, 3.902e-9], 1.8)
    assert slopes == pytest.approx([-2.0e-9, -3.9e-9], rel=1e-9)
    swapped = blocks.supply_slopes([2.36e-9, 3.902e-9], [2.0e-9, 3.2e-9], 1.8)
    assert swapped == pytest.approx([2.0e-9, 3.9e-9], rel=1e-9)


@pytest.mark.parametrize("high, low", [([2e-9], []), ([2e-9], [np.nan]), ([], [])])
def test_supply_slope_missing_delay_fails(high, low):
    with pytest.raises(blocks.BlockError):
        blocks.supply_slopes(high, low, 1.8)


def test_supply_windows_step_either_way_at_each_code():
    windows = blocks.supply_windows(1.8, (0, 127))
    assert windows == [(0, pytest.approx(1.89)), (0, pytest.approx(1.71)),
                       (127, pytest.approx(1.89)), (127, pytest.approx(1.71))]


def test_stepped_supply_moves_only_vdd():
    body = "Vdd vdd 0 {vdd}\nVddq vddq 0 {vddq}\nVbench vbench 0 {vdd}\nV_c0 c0 0 pwl(0 0 1n {vdd})"
    stepped = blocks.stepped_supply(body, 1.8, [1.89, 1.71, 1.8, 1.8], 4e-9, 2e-9)
    lines = stepped.splitlines()
    assert lines[1:] == body.splitlines()[1:]
    assert lines[0] == ("Vdd vdd 0 pwl(0.0000e+00 1.8000 2.0000e-09 1.8000 2.0500e-09 1.8900 "
                        "6.0000e-09 1.8900 6.0500e-09 1.7100 1.0000e-08 1.7100 1.0050e-08 1.8000)")
    with pytest.raises(blocks.BlockError):
        blocks.stepped_supply(body.replace("Vdd vdd 0 {vdd}", "Vdd vdd 0 1.8"), 1.8, [1.89], 4e-9, 2e-9)


def test_window_length_in_whole_ui_known_answer():
    # a code window holds the line's share: a UI's lead, 3.49 - 0.349 ns, a UI and 0.15 ns of margin
    assert blocks.window_length(3.49e-9, 3.49e-9, False) == pytest.approx(4.5e-9)
    # the whole path, and one edge more for the first window of a run
    assert blocks.window_length(3.49e-9, 3.49e-9, True) == pytest.approx(5.0e-9)
    assert blocks.window_length(3.49e-9, 3.49e-9, True, first=True) == pytest.approx(5.5e-9)
    assert blocks.window_length(1.84e-9, 3.49e-9, True) == pytest.approx(3.0e-9)


def test_windows_before_a_supply_step_or_the_end_hold_the_whole_path():
    specs = [(0, 1.8), (127, 1.8), (127, 1.89), (0, 1.89)]
    windows = blocks.plan_windows(specs, [2.2e-9, 3.49e-9, 3.3e-9, 2.1e-9], 3.49e-9)
    assert [code for code, _, _ in windows] == [0, 127, 127, 0]
    assert [length for _, _, length in windows] == pytest.approx([4.0e-9, 5.0e-9, 4.5e-9, 3.5e-9])


def test_estimated_delay_spans_code_0_to_127():
    assert blocks.estimated_delay(3.49e-9, 127) == pytest.approx(3.49e-9)
    assert blocks.estimated_delay(3.49e-9, 0) == pytest.approx(blocks.D0_SHARE * 3.49e-9)
    assert blocks.estimated_delay(3.49e-9, 127, 1.12) == pytest.approx(3.49e-9 * 1.12)


def test_hold_estimate_of_an_unknown_process_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_PROCESS", "nokit")
    with pytest.raises(blocks.BlockError):
        blocks.estimated_d127({"corner": "tt"})
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    assert blocks.estimated_d127({"corner": "tt"}) == blocks.D127_ESTIMATES["ss"]


def test_process_read_from_the_header_without_the_sign_off_tool(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/libs.tech/combined/corners/ff.spice\n.include /kit/corners/ff/cells.spice\n")
    assert blocks.estimated_d127({"header": header}) == blocks.D127_ESTIMATES["ff"]
    header.write_text(".include /kit/corners/ff.spice\n.include /kit/corners/ss.spice\n")
    with pytest.raises(blocks.BlockError):
        blocks.estimated_d127({"header": header})
    header.write_text(".param vdd=1.8\n")
    with pytest.raises(blocks.BlockError):
        blocks.estimated_d127({"header": header})


def trapezoid(t, rises, rise, fall, high, vdd=VDD):
    """A clock whose 0-100% ramps last rise and fall, rising at each time in rises and high for high."""
    v = np.zeros_like(t)
    for start in rises:
        up = np.clip((t - start) / rise, 0, 1)
        down = np.clip((t - start - high) / fall, 0, 1)
        v += vdd * (up - down)
    return v


def test_clock_edge_shape_known_answer():
    t = np.arange(0, 12e-9, 1e-12)
    rises = 0.5e-9 + np.arange(5) * 2e-9
    v = trapezoid(t, rises, 60e-12, 100e-12, 1.0e-9)
    shape = blocks.edge_shape(t, v, VDD)
    assert shape["rise"] == pytest.approx(48e-12, abs=1e-12)
    assert shape["fall"] == pytest.approx(80e-12, abs=1e-12)
    # 50% to 50%: one ns less half the rise, plus half the fall
    assert shape["high"] == pytest.approx(1.0e-9 - 30e-12 + 50e-12, abs=1e-12)


def test_clock_edge_shape_without_edges_fails():
    t = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.edge_shape(t, np.zeros_like(t), VDD)


def test_step_rise_time_known_answer():
    step = np.clip((np.arange(1000) * 1e-12 - 300e-12) / 100e-12, 0, 1)
    assert blocks.rise_time(step) == pytest.approx(80e-12, abs=0.5e-12)
    with pytest.raises(blocks.BlockError):
        blocks.rise_time(1 - step)


# KICK RUN

def kick_vectors(amplitudes, settled):
    """Four clock phases and a pad that holds each settled level with a bump of known size after every edge."""
    t = np.arange(0, blocks.KICK_STOP, 1e-12)
    rises = [blocks.KICK_FIRST_EDGE + k * UI + np.arange(0, blocks.KICK_STOP, 4 * UI) for k in range(4)]
    vectors = {"time": t}
    for k in range(4):
        vectors[f"v(kph{90 * k})"] = trapezoid(t, rises[k], 60e-12, 60e-12, 1.0e-9)
    edges = np.sort(np.concatenate(rises)) + 60e-12  # the clock's 50% point and 30 ps
    # each level reaches the pad 0.3 ns after its change at the transmitter
    changes = np.array(blocks.kick_windows()) - blocks.KICK_SETTLE + 0.3e-9
    level = np.searchsorted(changes, t) - 1
    level = np.clip(level, 0, 3)
    pad = np.asarray(settled)[level]
    for edge in edges:
        since = t - edge
        shape = np.where(since >= 0, since / 40e-12 * np.exp(1 - since / 40e-12), 0.0)
        pad = pad + np.asarray(amplitudes)[np.clip(np.searchsorted(changes, edge) - 1, 0, 3)] * shape
    vectors["v(rxd)"] = pad
    return vectors


def test_kick_known_answer():
    amplitudes = [0.030, 0.020, -0.010, 0.005]
    settled = [0.0, 0.2, 0.4, 0.6]
    kick = blocks.measure_kick(kick_vectors(amplitudes, settled), VDD, settled)
    assert kick.shape == (4, blocks.KICK_SAMPLES)
    # the bump peaks 40 ps after it starts, 30 ps after the clock's 50% point
    assert kick.max(axis=1)[[0, 1, 3]] == pytest.approx([0.030, 0.020, 0.005], rel=0.02)
    assert kick.min(axis=1)[2] == pytest.approx(-0.010, rel=0.02)
    assert np.argmax(kick[0]) == pytest.approx(70, abs=2)
    peaks, means = blocks.kick_figures(kick)
    assert peaks == pytest.approx(amplitudes, rel=0.02)
    assert np.sign(means).tolist() == [1, 1, -1, 1]


def test_kick_with_a_wrong_settled_level_fails_its_mean_check():
    settled = [0.0, 0.2, 0.4, 0.6]
    vectors = kick_vectors([0.0, 0.0, 0.0, 0.0], settled)
    blocks.check_kick_mean(blocks.measure_kick(vectors, VDD, settled))
    with pytest.raises(blocks.BlockError, match="level 1"):
        blocks.check_kick_mean(blocks.measure_kick(vectors, VDD, [0.0, 0.198, 0.4, 0.6]))


def test_kick_run_missing_edges_or_levels_fails():
    settled = [0.0, 0.2, 0.4, 0.6]
    vectors = kick_vectors([0.01] * 4, settled)
    with pytest.raises(blocks.BlockError):
        blocks.measure_kick(vectors, VDD, settled[:3])
    quiet = dict(vectors, **{"v(kph90)": np.zeros_like(vectors["time"])})
    with pytest.raises(blocks.BlockError, match="not 4"):
        blocks.measure_kick(quiet, VDD, settled)
    short = {name: values[: len(values) - 600] for name, values in vectors.items()}
    with pytest.raises(blocks.BlockError):
        blocks.measure_kick(short, VDD, settled)


def test_kick_peak_keeps_its_sign_in_both_orders():
    kick = np.zeros((2, 10))
    kick[0, 3], kick[0, 6] = 0.004, -0.009
    kick[1, 3], kick[1, 6] = -0.009, 0.004
    peaks, _ = blocks.kick_figures(kick)
    assert peaks.tolist() == [-0.009, -0.009]
    with pytest.raises(blocks.BlockError):
        blocks.kick_figures(np.full((4, 10), np.nan))


# CLOCK PATH WINDOWS

def synthetic_passes(windows, delays, settle, receiver=150e-12, divider=350e-12, split=6e-12):
    """Traced edges every UI with a known D per window, the falling passes `split` slower than the rising."""
    ends = settle + np.cumsum([length for _, _, length in windows])
    launch = 0.584e-9 + np.arange(int((ends[-1] + 3e-9) / UI)) * UI
    window = np.clip(np.searchsorted(ends, launch + receiver, side="right"), 0, len(windows) - 1)
    sense = np.arange(len(launch)) % 2
    total = np.asarray(delays)[window] + sense * split
    entry = launch + receiver
    phase = launch + total
    return {"launch": launch, "entry": entry, "exit": phase - divider, "phase": phase, "sense": sense}


def test_window_delays_known_answer_average_both_senses():
    windows = [(0, 1.8, 4.5e-9), (64, 1.8, 4.5e-9), (127, 1.8, 5.0e-9)]
    delays = [2.1e-9, 2.8e-9, 3.5e-9]
    edges = synthetic_passes(windows, delays, 2.084e-9)
    found = blocks.window_delays(edges, windows, 2.084e-9, 1.8)
    assert found == pytest.approx(np.array(delays) + 3e-12, abs=0.01e-12)


def test_window_without_a_clean_pair_fails():
    # a window shorter than the line's delay leaves no pass clear of the code changes
    windows = [(0, 1.8, 4.5e-9), (64, 1.8, 2.5e-9), (127, 1.8, 5.0e-9)]
    edges = synthetic_passes(windows, [2.1e-9, 2.8e-9, 3.5e-9], 2.084e-9)
    with pytest.raises(blocks.BlockError, match="window 1"):
        blocks.window_delays(edges, windows, 2.084e-9, 1.8, "test")


def test_supply_step_cleans_the_whole_path_and_a_code_change_only_the_line():
    steady = [(0, 1.8, 4e-9)] * 3
    edges = synthetic_passes(steady, [2.0e-9] * 3, 2.084e-9)
    window_codes = blocks.clean_windows(edges, [(0, 1.8, 4e-9), (127, 1.8, 4e-9), (127, 1.8, 4e-9)], 2.084e-9, 1.8)
    window_supply = blocks.clean_windows(edges, [(0, 1.8, 4e-9), (0, 1.71, 4e-9), (0, 1.71, 4e-9)], 2.084e-9, 1.8)
    # a pass whose line exit precedes the change but whose divider edge follows it
    change = 2.084e-9 + 4e-9
    straddles = (edges["exit"] < change) & (edges["phase"] > change) & (edges["entry"] > 2.084e-9)
    assert straddles.any()
    assert (window_codes[straddles] == 0).all()
    assert (window_supply[straddles] == -1).all()


def test_divider_high_time_known_answer():
    # ph0 rises 350 ps and falls 300 ps after a line exit, exits every UI: high is 2 UI less 50 ps
    t = np.arange(0, 14e-9, 1e-12)
    pads = 0.584e-9 + np.arange(26) * UI
    entries, exits = pads + 150e-12, pads + 2.0e-9
    rises = exits[0::4] + 350e-12
    falls = exits[2::4] + 300e-12
    vectors = {"time": t, "v(ckp)": square(t, pads[0::2], pads[1::2], high=0.6),
               "v(ckn)": 0.6 - square(t, pads[0::2], pads[1::2], high=0.6),
               "v(ckr)": square(t, entries[0::2], entries[1::2]), "v(ckd)": square(t, exits[0::2], exits[1::2]),
               "v(ph0)": square(t, rises, falls[falls > rises[0]])}
    assert blocks.divider_high_time(vectors, VDD, 2e-9, 14e-9) == pytest.approx(950e-12, abs=1e-12)
    with pytest.raises(blocks.BlockError):
        blocks.divider_high_time(vectors, VDD, 13e-9, 14e-9)


def test_parameters_from_block_runs_fill_the_model_interface():
    from model.parameters import KICK_SAMPLES, Parameters

    temps, vddqs = [-40.0, 27.0, 125.0], [0.57, 0.6, 0.63, 0.75, 0.95]
    codes = np.arange(32)
    level1 = np.array([[[v / (2 + (12 + c) / 28) for c in codes] for v in vddqs] for _ in temps])
    level2 = np.array([[[v * (1 + (12 + c) / 28) / (2 + (12 + c) / 28) for c in codes] for v in vddqs] for _ in temps])
    step = np.clip((np.arange(4000) - 400) / 100, 0, 1)
    runs = {
        "levels": {"temps": temps, "vddqs": vddqs, "level1": level1, "level2": level2},
        "pulse": {"rise": step, "fall": step, "crosstalk": np.gradient(step) * 0.01, "near_end_v": 0.009},
        "forward": {"clock_delay": 280e-12},
        "clock": {"grid": [0, 32, 64, 96, 127], "delays": np.array([2.15, 2.47, 2.79, 3.15, 3.49]) * 1e-9,
                  "vdd": {"codes": [0, 127], "slopes": np.array([-2.1e-9, -3.1e-9])}},
        "drift": {"grid": [0, 127], "temp": 125.0, "delays": np.array([2.20e-9, 3.59e-9])},
        "slicers": {"offsets": np.array([-0.010, -0.006, -0.0024]),
                    "aperture": np.array([99e-12, 112e-12, 140e-12])},
        "kick": {"kick": np.zeros((4, KICK_SAMPLES))},
    }
    setup = {"corner": "tt", "vdd": 1.8, "vddq": 0.6, "temp": 27.0}
    parameters = blocks.parameters_from_runs(setup, runs)
    parameters.check()
    assert isinstance(parameters, Parameters)
    assert parameters.delay_vdd_codes == [0, 127]
    assert parameters.delay_vdd_s_per_v == pytest.approx([-2.1e-9, -3.1e-9])
    assert parameters.slicer_aperture_s == pytest.approx([99e-12, 112e-12, 140e-12])
    assert np.shape(parameters.kick_v) == (4, KICK_SAMPLES)
    assert not np.any(parameters.clock_crosstalk_response)
    assert parameters.drift_s_per_c == pytest.approx([50e-12 / 98, 100e-12 / 98])
    assert not hasattr(parameters, "delay_vdd_coefficient")
