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
