import os
import shutil
import subprocess

import numpy as np
import pytest

from pam4lane import nodes, rawfile

DECK = """node range known answer
Vdd vdd 0 1.8
Vhigh src_high 0 pulse(0 2.05 1n 50p 50p 1n 10n)
Vlow src_low 0 pulse(0 -0.12 2n 50p 50p 1n 10n)
R1 src_high boost 1k
C1 boost 0 10f
R2 src_low sink 1k
C2 sink 0 10f
.control
tran 10p 5n
write nodes.raw
.endc
.end
"""


def vectors(**columns):
    data = {"time": np.linspace(0, 1e-9, 5)}
    data.update({name: np.asarray(values, dtype=float) for name, values in columns.items()})
    return data


# KNOWN ANSWERS

def test_overshoot_above_vdd():
    high_name, high, low_name, low, beyond = nodes.node_range(
        vectors(**{"v(a)": [0, 1.0, 2.0, 1.0, 0], "v(vdd)": [1.8] * 5}), 1.8)
    assert (high_name, low_name) == ("v(a)", "v(a)")
    assert high == pytest.approx(2.0)
    assert beyond == pytest.approx(0.2)


def test_undershoot_below_ground():
    *_, low_name, low, beyond = nodes.node_range(
        vectors(**{"v(a)": [0, 1.8, 0], "v(b)": [0, -0.15, 0], "v(vdd)": [1.8] * 3}), 1.8)
    assert low_name == "v(b)"
    assert low == pytest.approx(-0.15)
    assert beyond == pytest.approx(0.15)


@pytest.mark.parametrize("order", [("v(a)", "v(b)"), ("v(b)", "v(a)")])
def test_worst_side_in_both_orders(order):
    first, second = order
    columns = {first: [0, 1.95, 0], second: [0, -0.3, 0]}
    high_name, _, low_name, _, beyond = nodes.node_range(vectors(**columns), 1.8)
    assert high_name == first and low_name == second
    assert beyond == pytest.approx(0.3)
    columns = {first: [0, 2.2, 0], second: [0, -0.05, 0]}
    assert nodes.node_range(vectors(**columns), 1.8)[4] == pytest.approx(0.4)


def test_currents_are_not_nodes():
    data = vectors(**{"v(a)": [0, 1.0, 0], "i(vdd)": [0, 5.0, -5.0]})
    assert nodes.node_range(data, 1.8)[4] == pytest.approx(0.0)


def test_a_swapped_rail_is_caught():
    data = vectors(**{"v(a)": [0, 1.8, 0]})
    assert nodes.node_range(data, 1.8)[4] == pytest.approx(0.0)
    assert nodes.node_range(data, 0.9)[4] == pytest.approx(0.9)


# BAD INPUT

def test_no_node_fails():
    with pytest.raises(ValueError, match="no node"):
        nodes.node_range(vectors(**{"i(vdd)": [0, 1, 0]}), 1.8)


def test_bad_rail_fails():
    with pytest.raises(ValueError, match="positive"):
        nodes.node_range(vectors(**{"v(a)": [0, 1, 0]}), 0.0)


def test_missing_raw_fails(tmp_path, capsys):
    assert nodes.main(["--raw", str(tmp_path / "nodes.raw"), "--vdd", "1.8"]) == 1
    assert "no raw file" in capsys.readouterr().err


def test_garbled_raw_fails(tmp_path, capsys):
    (tmp_path / "nodes.raw").write_text("Title: x\nNo. Variables: 2\nNo. Points: 3\nFlags: real\nVariables:\n")
    assert nodes.main(["--raw", str(tmp_path / "nodes.raw"), "--vdd", "1.8"]) == 1
    assert "nodes:" in capsys.readouterr().err


def test_missing_rail_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert nodes.main(["--raw", str(tmp_path / "nodes.raw")]) == 1
    assert "SIGNOFF_VDD" in capsys.readouterr().err


# NGSPICE RUN

@pytest.fixture(scope="module")
def raw_path(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("nodes")
    (folder / "range.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "range.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, HOME=str(folder)), timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    return folder / "nodes.raw"


def test_ngspice_run_prints_the_excursion(raw_path, capsys):
    assert nodes.main(["--raw", str(raw_path), "--vdd", "1.8"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["node_high_v"]) == pytest.approx(2.05, abs=0.01)
    assert float(figures["node_low_v"]) == pytest.approx(-0.12, abs=0.01)
    assert float(figures["beyond_rail_mv"]) == pytest.approx(250, abs=10)


def test_extremes_read_in_place_match_the_whole_file(raw_path):
    whole = rawfile.read_raw(raw_path)
    extremes = rawfile.raw_extremes(raw_path)
    assert set(extremes) == set(whole)
    for name, values in whole.items():
        assert extremes[name] == (values.min(), values.max())


def test_extremes_refuse_a_truncated_file(raw_path, tmp_path):
    data = raw_path.read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:len(data) - 100])
    with pytest.raises(ValueError, match="truncated"):
        rawfile.raw_extremes(tmp_path / "cut.raw")
