import dataclasses

import numpy as np
import pytest

from model import bench, budget
from model.lane import LaneModel
from model.parameters import LANES, VALID_LANE, Parameters
from pam4lane import lane as transistor_lane
from pam4lane import symbols
from pam4lane.lane import AGGRESSOR_SEEDS, T0

UI = 500e-12


@pytest.fixture(scope="module")
def design():
    return Parameters.design()


def test_prbs_rebuild_of_a_clean_edge_keeps_the_level_spacing(design):
    t = np.arange(4000) * 1e-12
    step = np.clip((t - 300e-12) / 100e-12, 0, 1)
    parameters = dataclasses.replace(design, response_start=-200e-12, step_response=step.tolist(),
                                     fall_response=[], crosstalk_response=[0.0] * 4000)
    model = LaneModel(parameters)
    model.set_trims(14, 16, 16)
    metrics = bench.prbs_eyes(model, 3)
    spacing = np.diff(model.levels()[3])
    for name, expected in zip(budget.EYE_NAMES, spacing):
        assert metrics[name]["height"] == pytest.approx(expected, abs=1e-3)
    # a 100 ps edge leaves at least the peak-distortion width
    worst = min(model.analyse()[3]["eyes"][name]["width"] for name in budget.EYE_NAMES) / UI
    assert metrics["worst_width_ui"] >= worst - 0.01


def test_centred_phase_is_the_best_code_nearest_mid_range(design):
    model = LaneModel(design)
    code = bench.centred_phase(model)
    model.set_phase(0)
    centres = model.sample_time() - model.sampling_offset()
    worst = []
    for candidate in range(128):
        model.set_phase(candidate)
        worst.append(np.abs(budget.wrap(model.sample_time() - centres, UI)).max())
    assert worst[code] <= min(worst) + 5e-12 + 1e-13
    better = [c for c in range(128) if worst[c] <= min(worst) + 5e-12 and abs(c - 64) < abs(code - 64)]
    assert not better
    model.set_phase(code)
    assert np.abs(model.sampling_offset()).max() == pytest.approx(worst[code], abs=1e-13)


def test_nearest_trims_put_the_levels_nearest_the_taps(design):
    model = LaneModel(design)
    up, down = bench.nearest_trims(model)
    for codes, level, tap in ((up, 2, 2 / 3), (down, 1, 1 / 3)):
        errors = []
        for code in range(32):
            model.set_trims(code, code, 16)
            errors.append(abs(model.levels()[0, level] - tap * model.vddq))
        assert codes[0] == int(np.argmin(errors))


@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0], -3.0), ([2.0, -1.0], 2.0)])
def test_farthest_keeps_the_sign_in_both_orders(values, expected):
    assert budget.farthest(values) == expected


def test_bench_without_a_corner_fails(tmp_path, capsys):
    assert bench.main(["--header", str(tmp_path / "none.spice"), "--netlist", str(tmp_path / "none.spice"),
                       "--dir", str(tmp_path)]) == 1
    assert "missing" in capsys.readouterr().err


# MODEL AGAINST TRANSISTORS

def test_model_error_is_the_worst_eye_in_percent_of_the_transistors():
    lane = {"lower": 0.200, "middle": 0.180, "upper": 0.190}
    model = {"lower": 0.210, "middle": 0.162, "upper": 0.190}
    # 5% on the lower eye, 10% on the middle one
    assert bench.model_error_pct(model, lane) == pytest.approx(10.0, abs=1e-9)
    # the same eyes in the other order of size: the worst is still picked
    assert bench.model_error_pct({"lower": 0.162, "middle": 0.189, "upper": 0.190},
                                 {"lower": 0.180, "middle": 0.180, "upper": 0.190}) == pytest.approx(10.0)
    # in percent of the transistors' height, not the model's
    assert bench.model_error_pct({"lower": 0.3, "middle": 0.1, "upper": 0.1},
                                 {"lower": 0.1, "middle": 0.1, "upper": 0.1}) == pytest.approx(200.0)


@pytest.mark.parametrize("model, lane", [
    ({"lower": 0.2, "middle": 0.2}, {"lower": 0.2, "middle": 0.2, "upper": 0.2}),
    ({"lower": 0.2, "middle": 0.2, "upper": 0.2}, {"lower": 0.2, "middle": 0.0, "upper": 0.2}),
    ({"lower": 0.2, "middle": float("nan"), "upper": 0.2}, {"lower": 0.2, "middle": 0.2, "upper": 0.2}),
])
def test_model_error_refuses_a_missing_or_closed_eye(model, lane):
    with pytest.raises(ValueError):
        bench.model_error_pct(model, lane)


def die_state(phase, offset, **fields):
    from verification.library import TRIMMED, State

    state = State()
    state.calibrated = 1
    state.phase = phase
    for lane in range(len(state.tx_result)):
        state.tx_result[lane] = TRIMMED
        state.rx_result[lane] = TRIMMED
        state.trim_up[lane] = 10 + offset + lane % 3
        state.trim_down[lane] = 20 - offset - lane % 5
        state.rotation[lane] = (lane + offset) % 16
    for name, value in fields.items():
        if name in ("tx_result3", "rx_result3"):
            getattr(state, name[:-1])[3] = value
        else:
            setattr(state, name, value)
    return state


def calibration_file(path, a=None, b=None):
    """Die A's drivers and die B's receiver carry different codes, so a swapped die shows."""
    import json

    states = {"a": die_state(77, 0, **(a or {})), "b": die_state(41, 5, **(b or {}))}
    path.write_text(json.dumps({name: bytes(state).hex() for name, state in states.items()}))
    return path


def test_trained_codes_take_die_a_trims_and_die_b_phase(tmp_path):
    codes = bench.trained_codes(calibration_file(tmp_path / "calibration.json"))
    assert bench.TRANSISTOR_LANE == 3
    assert (codes["trim_up"], codes["trim_down"], codes["phase_code"], codes["rotation"]) == (10, 17, 41, 8)
    assert codes["all_trim_up"][4] == 11 and codes["all_trim_down"][4] == 16


@pytest.mark.parametrize("dies", [{"a": {"calibrated": 0}}, {"b": {"calibrated": 0}}, {"a": {"tx_result3": 2}},
                                  {"b": {"rx_result3": 5}}])
def test_trained_codes_refuse_a_lane_that_did_not_trim(tmp_path, dies):
    with pytest.raises(RuntimeError, match="calibrated|tx_result 2|rx_result 5"):
        bench.trained_codes(calibration_file(tmp_path / "calibration.json", **dies))


def test_trained_codes_ignore_the_other_sides(tmp_path):
    """Die B's drivers and die A's receiver do not carry the transistor lane."""
    codes = bench.trained_codes(calibration_file(tmp_path / "calibration.json", a={"rx_result3": 5},
                                                 b={"tx_result3": 2}))
    assert codes["phase_code"] == 41


def test_trained_codes_refuse_a_missing_or_garbled_state(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.trained_codes(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"a": "0102", "b": "0102"}')
    with pytest.raises(ValueError):
        bench.trained_codes(garbled)
    garbled.write_text('{"state": "00"}')
    with pytest.raises(ValueError):
        bench.trained_codes(garbled)
    garbled.write_text("not json")
    with pytest.raises(ValueError):
        bench.trained_codes(garbled)


def test_model_with_codes_takes_every_lanes_trims_and_the_phase(design):
    codes = {"phase_code": 77, "all_trim_up": [10 + lane % 3 for lane in range(LANES)],
             "all_trim_down": [20 - lane % 5 for lane in range(LANES)]}
    model = bench.model_with_codes(design, codes)
    assert model.phase_code == 77
    assert list(model.trim_up) == codes["all_trim_up"]
    assert list(model.trim_down) == codes["all_trim_down"]
    assert model.trim_up[VALID_LANE] == 11 and model.trim_down[VALID_LANE] == 19


def test_model_with_codes_refuses_codes_of_the_data_lanes_alone(design):
    codes = {"phase_code": 77, "all_trim_up": [10] * 16, "all_trim_down": [20] * 16}
    with pytest.raises(ValueError, match="array of 17"):
        bench.model_with_codes(design, codes)


def test_block_work_sums_every_run():
    runs = {"clock": {"work": 87.8e6}, "pulse": {"work": 84.1e6}, "slicers": {"work": 12.8e6}}
    assert bench.block_work(runs) == pytest.approx(184.7e6)


@pytest.mark.parametrize("runs", [{}, {"clock": {"work": 1e6}, "pulse": {"ngspice_s": 80.0}}])
def test_block_work_refuses_a_run_without_its_figure(runs):
    with pytest.raises(bench.LaneError):
        bench.block_work(runs)


# KICK, APERTURE AND BUDGET TERMS

def clean_edge(design, **changes):
    t = np.arange(4000) * 1e-12
    step = np.clip((t - 300e-12) / 100e-12, 0, 1)
    return dataclasses.replace(design, response_start=-200e-12, step_response=step.tolist(), fall_response=[],
                               crosstalk_response=[0.0] * 4000, **changes)


def kick_table(values, start=0.0, stop=UI):
    t = np.arange(500) * 1e-12
    window = (t >= start) & (t < stop)
    return [(value * window).tolist() for value in values]


def clean_model(parameters, code=64):
    model = LaneModel(parameters)
    model.set_trims(14, 16, 16)
    model.set_phase(code)
    return model


def test_prbs_rebuild_with_a_flat_kick_closes_each_eye_by_its_difference(design):
    plain = bench.prbs_eyes(clean_model(clean_edge(design)), 3)
    kicked = bench.prbs_eyes(clean_model(clean_edge(design, kick_v=kick_table([0.012, 0.008, 0.005, 0.002]))), 3)
    for name, closing in zip(budget.EYE_NAMES, (0.004, 0.003, 0.003)):
        assert plain[name]["height"] - kicked[name]["height"] == pytest.approx(closing, abs=1e-6)
        assert plain[name]["at_sample"] - kicked[name]["at_sample"] == pytest.approx(closing, abs=1e-6)


def test_prbs_kick_lands_by_the_time_since_the_clock_edge(design):
    # a 20 mV bump on level 1 from 40 to 90 ps after the edge: with the edge 65 ps ahead of the
    # eye's centre it lifts the lower eye's top and the middle eye's bottom at the centre
    parameters = clean_edge(design, kick_v=kick_table([0.0, 0.020, 0.0, 0.0], 40e-12, 90e-12))
    plain = bench.prbs_eyes(clean_model(clean_edge(design)), 3)
    centre = plain["middle"]["centre_phase_s"]
    heights = {}
    for name, target in (("on", centre - 65e-12), ("off", centre + 185e-12)):
        model = clean_model(parameters, code=0)
        base_phase, base_time = bench.prbs_eyes(model, 3)["clock_phase_s"], model.sample_time()

        def miss(code):
            model.set_phase(code)
            return abs(budget.wrap(base_phase + model.sample_time() - base_time - target, UI))

        code = min(range(128), key=miss)
        model.set_phase(code)
        metrics = bench.prbs_eyes(model, 3)
        assert abs(budget.wrap(metrics["clock_phase_s"] - target, UI)) < 10e-12
        heights[name] = {eye: metrics[eye]["height"] for eye in budget.EYE_NAMES}
    spacing = np.diff(clean_model(parameters).levels()[3])
    assert heights["on"]["lower"] == pytest.approx(spacing[0] + 0.020, abs=1e-3)
    assert heights["on"]["middle"] == pytest.approx(spacing[1] - 0.020, abs=1e-3)
    assert heights["on"]["upper"] == pytest.approx(spacing[2], abs=1e-3)
    for name, expected in zip(budget.EYE_NAMES, spacing):
        assert heights["off"][name] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("aperture", [[100e-12, 150e-12, 200e-12], [200e-12, 120e-12, 60e-12]])
def test_prbs_samples_each_eye_its_aperture_after_the_clock_edge(design, aperture):
    metrics = bench.prbs_eyes(clean_model(clean_edge(design, slicer_aperture_s=aperture)), 3)
    for name, delay in zip(budget.EYE_NAMES, aperture):
        assert budget.wrap(metrics[name]["sample_phase_s"] - metrics["clock_phase_s"], UI) == pytest.approx(delay)


def test_budget_terms_print_the_supply_term_at_the_code(design, capsys):
    parameters = dataclasses.replace(design, delay_vdd_codes=[0, 127], delay_vdd_s_per_v=[-2.0e-9, -4.0e-9])
    model = clean_model(parameters, code=127)
    bench.print_budget_terms(parameters, model.analyse(), model.phase_code)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line
                   and not line.startswith("#"))
    assert float(figures["model_delay_vdd_ps_per_mv"]) == pytest.approx(-4.0)
    assert float(figures["model_timing_supply_ps"]) == pytest.approx(4.0 * 18, abs=0.05)
    assert float(figures["model_vddq_noise_mv"]) == 10.0
    assert float(figures["model_noise_mv"]) == 1.0 and float(figures["model_kick_mv"]) == 0.0


def printed_figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines()
                                                   if " = " in line and not line.startswith("#"))}


@pytest.mark.parametrize("slicer_offset, worse", [(0.005, 10), (-0.005, -10)])
def test_vddq_difference_takes_the_worse_sign(design, capsys, slicer_offset, worse):
    # thresholds put above the eyes' middles lose more when the receiving die's VDDQ is higher
    model = clean_model(clean_edge(design))
    model.slicer_offset[:] = slicer_offset
    bench.print_vddq_difference(model)
    out = capsys.readouterr().out
    figures = printed_figures(out)
    assert figures["model_rx_vddq_difference_mv"] == 10.0
    for name, shift in zip(budget.EYE_NAMES, (1.7, 5.0, 8.3)):
        assert figures[f"model_threshold_shift_{name}_mv"] == shift
    assert model.rx_vddq_offset == 0.0
    lefts = {}
    for offset in (0.010, -0.010):
        model.rx_vddq_offset = offset
        lefts[round(offset * 1e3)] = min(result["budget"][name]["voltage_left"] for result in model.analyse()
                                         for name in budget.EYE_NAMES)
    assert lefts[worse] < lefts[-worse] - 0.005
    assert figures["model_voltage_left_vddq_difference_mv"] == pytest.approx(lefts[worse] * 1e3, abs=0.05)
    assert f"VDDQ {worse:+d} mV" in out


@pytest.mark.parametrize("lane", [VALID_LANE, 2])
def test_least_voltage_margin_is_found_in_any_lane(design, capsys, lane):
    model = clean_model(clean_edge(design))
    model.slicer_offset[:] = 0.0
    model.slicer_offset[lane] = 0.020
    bench.print_budget_terms(model.parameters, model.analyse(), model.phase_code)
    assert f"# least voltage margin from a threshold in lane {lane}\n" in capsys.readouterr().out


def test_model_figures_cover_the_valid_lane(design, capsys):
    bench.print_model_figures(design)
    out = capsys.readouterr().out
    assert "# lane 16 upper eye" in out and "# lane 3 upper eye" in out and "# lane 7 upper eye" in out
    figures = printed_figures(out)
    assert figures["model_threshold_shift_upper_mv"] == 8.3
    assert figures["model_voltage_left_vddq_difference_mv"] < figures["model_voltage_left_mv"]


# LANE BENCH AGGRESSORS

def test_aggressor_deck_has_the_lane_decks_own_network(tmp_path):
    setup = {"vdd": 1.8, "vddq": 0.6, "temp": 27.0, "root": tmp_path}
    lane_deck = transistor_lane.lane_deck(setup, {"trim_up": 16, "trim_down": 16}, {"phase_code": 0}, [0, 3] * 4)
    aggressor_deck = bench.aggressor_deck(setup).splitlines()
    network = [line for line in lane_deck.splitlines() if line.split()[:1]
               and line.split()[0].startswith(("R_agg_", "C_near_", "C_far_"))]
    assert len(network) == 6 and all(line in aggressor_deck for line in network)
    step = next(line for line in aggressor_deck if line.startswith("V_agg_a"))
    times = [float(word) for word in step[step.index("(") + 1:-1].split()[0::2]]
    assert times[-1] - times[-2] == pytest.approx(60e-12)


def test_aggressor_lead_is_two_ui():
    assert bench.AGGRESSOR_LEAD == pytest.approx(2 * UI)


def synthetic_aggressor_run(delay=30e-12, bump_at=100e-12, height=0.012, vdd=1.8):
    """Phase edges delay after each UI boundary of T0, and a 12 mV bump on rxd bump_at after the step."""
    t = np.arange(0.0, bench.AGGRESSOR_STEP_AT + 5e-9, 1e-12)
    data = {"time": t, "v(rxd)": 0.1 + height * np.exp(-((t - bench.AGGRESSOR_STEP_AT - bump_at) / 20e-12) ** 2)}
    for k, name in enumerate(("v(tph0)", "v(tph90)", "v(tph180)", "v(tph270)")):
        phase = ((t - T0 - delay - k * UI) % (4 * UI)) < 2 * UI
        data[name] = np.where(phase, vdd, 0.0)
    return data


@pytest.mark.parametrize("delay", [20e-12, 45e-12])
def test_aggressor_response_is_timed_from_the_victims_launch_edge(delay):
    result = bench.measure_aggressor(synthetic_aggressor_run(delay=delay), 1.8, 0.6)
    response = np.asarray(result["response"])
    peak = result["start"] + np.argmax(response) * 1e-12
    # the step leads the launch edge of the same symbol by two UI and the phase inverters' delay
    assert result["lead"] == pytest.approx(2 * UI + delay, abs=1.5e-12)
    assert peak == pytest.approx(100e-12 - 2 * UI - delay, abs=1.5e-12)
    assert response.max() == pytest.approx(0.012 / 0.6, rel=3e-3)


def test_aggressor_measure_refuses_a_short_or_incomplete_run():
    data = synthetic_aggressor_run()
    short = {name: values[data["time"] < bench.AGGRESSOR_STEP_AT + 1e-9] for name, values in data.items()}
    with pytest.raises(bench.LaneError):
        bench.measure_aggressor(short, 1.8, 0.6)
    missing = {name: values for name, values in data.items() if name != "v(rxd)"}
    with pytest.raises(bench.LaneError, match="v\\(rxd\\)"):
        bench.measure_aggressor(missing, 1.8, 0.6)


def test_prbs_rebuild_adds_the_lane_aggressors_where_they_land(design):
    # A 20 mV/V aggressor bump over the victim's eye two symbols later: at the centre of victim
    # symbol m it adds 0.02 times both aggressors' steps at symbol m + 2, which sets each height.
    model = clean_model(clean_edge(design))
    runs = transistor_lane.segments(1)
    plain = bench.prbs_eyes(model, 3, runs=runs)
    centre = model.responses.pulse_centre() - UI / 2 + plain["middle"]["centre_phase_s"]
    start = -3 * UI
    since = start + np.arange(4000) * 1e-12
    bump = np.where(np.abs(since - (centre - 2 * UI)) < 150e-12, 0.02, 0.0)
    kicked = bench.prbs_eyes(model, 3, aggressor={"start": start, "response": bump}, runs=runs)

    run = runs[0]
    sent = np.asarray(run["sent"])
    steps = sum(np.diff(bench.lane_aggressor_volts(symbols.prbs7_symbols(len(sent), seed=seed), model.vddq),
                        prepend=0.0) for seed in AGGRESSOR_SEEDS)
    steps[0] = 0.0
    index = run["offset"] + np.arange(len(run["compared"]))
    levels = model.levels()[3][sent[index]]
    added = 0.02 * steps[index + 2]
    for e, name in enumerate(budget.EYE_NAMES):
        above, below = sent[index] >= e + 1, sent[index] <= e
        expected = (levels + added)[above].min() - (levels + added)[below].max()
        assert kicked[name]["height"] == pytest.approx(expected, abs=1e-4)
        assert kicked[name]["height"] < plain[name]["height"] - 0.005


# BLOCK RUNS SHARED BY THE BENCHES OF ONE CORNER

def bench_setup(root, bench_name, corner="tt", netlist_comment="* The cells of bench {}", header="vdd 1.8"):
    folder = root / "spec" / bench_name / corner
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(header + "\n")
    (folder / "cells.spice").write_text(netlist_comment.format(bench_name) + "\n.subckt pad a\n.ends\n")
    return {"dir": folder, "header": folder / "header.spice", "netlist": folder / "cells.spice",
            "corner": corner, "vdd": 1.8, "vddq": 0.6, "temp": 27}


def counting_make(calls):
    def make(setup):
        calls.append(setup["dir"])
        return {"figure": len(calls)}
    return make


def test_second_bench_of_a_corner_takes_the_first_ones_runs(tmp_path):
    calls = []
    first, second = bench_setup(tmp_path, "model"), bench_setup(tmp_path, "lane")
    assert bench.shared_runs(first, counting_make(calls)) == ({"figure": 1}, str(first["dir"]))
    assert bench.shared_runs(second, counting_make(calls)) == ({"figure": 1}, str(first["dir"]))
    assert calls == [first["dir"]]


@pytest.mark.parametrize("change", ["corner", "header", "netlist"])
def test_other_corner_header_or_circuit_runs_again(tmp_path, change):
    calls = []
    first = bench_setup(tmp_path, "model")
    other = {"corner": dict(corner="ss"), "header": dict(header="vdd 1.62"),
             "netlist": dict(netlist_comment="* The cells of bench {}\nR1 a 0 1")}[change]
    second = bench_setup(tmp_path, "lane", **other)
    bench.shared_runs(first, counting_make(calls))
    assert bench.shared_runs(second, counting_make(calls)) == ({"figure": 2}, str(second["dir"]))


def test_a_failed_make_leaves_the_runs_to_the_next_bench(tmp_path):
    first, second = bench_setup(tmp_path, "model"), bench_setup(tmp_path, "lane")

    def failing(setup):
        raise ValueError("block run failed")

    with pytest.raises(ValueError):
        bench.shared_runs(first, failing)
    calls = []
    assert bench.shared_runs(second, counting_make(calls)) == ({"figure": 1}, str(second["dir"]))


def test_a_bench_outside_a_sign_off_run_makes_its_own_runs(tmp_path):
    calls = []
    setups = []
    for name in ("model", "lane"):
        folder = tmp_path / name
        folder.mkdir()
        setup = bench_setup(tmp_path / f"{name}_root", name)
        setup["dir"] = folder
        setups.append(setup)
    for setup in setups:
        bench.shared_runs(setup, counting_make(calls))
    assert calls == [setups[0]["dir"], setups[1]["dir"]]
    assert not list(tmp_path.glob("**/" + bench.SHARED_FOLDER))
