import dataclasses

import numpy as np
import pytest

from model import bench, budget
from model.lane import LaneModel
from model.parameters import Parameters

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


def calibration_file(path, **fields):
    from verification.library import TRIMMED, State

    state = State()
    state.calibrated = 1
    state.phase = 77
    for lane in range(16):
        state.result[lane] = TRIMMED
        state.trim_up[lane] = 10 + lane % 3
        state.trim_down[lane] = 20 - lane % 5
        state.rotation[lane] = lane
    for name, value in fields.items():
        if name == "result3":
            state.result[3] = value
        else:
            setattr(state, name, value)
    import json
    path.write_text(json.dumps({"state": bytes(state).hex()}))
    return path


def test_trained_codes_take_the_transistor_lanes_own_codes(tmp_path):
    codes = bench.trained_codes(calibration_file(tmp_path / "calibration.json"))
    assert bench.TRANSISTOR_LANE == 3
    assert (codes["trim_up"], codes["trim_down"], codes["phase_code"], codes["rotation"]) == (10, 17, 77, 3)
    assert codes["all_trim_up"][4] == 11 and codes["all_trim_down"][4] == 16


@pytest.mark.parametrize("fields", [{"calibrated": 0}, {"result3": 2}])
def test_trained_codes_refuse_a_lane_that_did_not_trim(tmp_path, fields):
    with pytest.raises(RuntimeError):
        bench.trained_codes(calibration_file(tmp_path / "calibration.json", **fields))


def test_trained_codes_refuse_a_missing_or_garbled_state(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench.trained_codes(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"state": "0102"}')
    with pytest.raises(ValueError):
        bench.trained_codes(garbled)
    garbled.write_text("not json")
    with pytest.raises(ValueError):
        bench.trained_codes(garbled)


def test_model_with_codes_takes_every_lanes_trims_and_the_phase(design, tmp_path):
    codes = bench.trained_codes(calibration_file(tmp_path / "calibration.json"))
    model = bench.model_with_codes(design, codes)
    assert model.phase_code == 77
    assert list(model.trim_up) == codes["all_trim_up"]
    assert list(model.trim_down) == codes["all_trim_down"]


def test_block_work_sums_every_run():
    runs = {"clock": {"work": 87.8e6}, "pulse": {"work": 84.1e6}, "slicers": {"work": 12.8e6}}
    assert bench.block_work(runs) == pytest.approx(184.7e6)


@pytest.mark.parametrize("runs", [{}, {"clock": {"work": 1e6}, "pulse": {"ngspice_s": 80.0}}])
def test_block_work_refuses_a_run_without_its_figure(runs):
    with pytest.raises(bench.LaneError):
        bench.block_work(runs)
