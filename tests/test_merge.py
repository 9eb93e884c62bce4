"""layout/merge.py: the driver's extraction with each leg's parallel fingers as one instance."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)

PORTS = ["g1", "g2", "out", "vddq", "vss"]


def case():
    return (CASES / "extracted.spice").read_text().splitlines()


def transistors(lines):
    return [line for line in lines if "nfet" in line]


def values(line):
    return {key: float(value) for key, value in (item.split("=") for item in line.split() if "=" in item)}


def test_known_answer():
    lines = merge.merge(case(), PORTS)
    assert lines[0] == ".subckt driver g1 g2 out vddq vss"
    assert lines[-1] == ".ends driver"
    # four fingers of one leg, written either way round, as one instance with the means of their
    # junctions (three of 0.22185 and an end finger of 0.4437 at a_1#); the pull-down alone
    devices = transistors(lines)
    assert [line.split()[:6] for line in devices] == [
        ["XM1", "a_1#", "g1", "vddq", "vss", "sky130_fd_pr__nfet_01v8_lvt"],
        ["XM2", "a_2#", "g2", "vss", "vss", "sky130_fd_pr__nfet_01v8_lvt"],
    ]
    assert values(devices[0]) == pytest.approx({"ad": 0.2773125, "as": 0.22185, "pd": 2.275, "ps": 1.82,
                                                 "l": 0.2, "w": 1.53, "mult": 4, "m": 4}, rel=1e-5)
    assert values(devices[1]) == pytest.approx({"ad": 0.1537, "as": 0.1537, "pd": 1.35, "ps": 1.35,
                                                 "l": 0.2, "w": 1.06, "mult": 1, "m": 1}, rel=1e-5)
    # resistors one by one, capacitors with their nets in order and Magic's notes gone, a zero one dropped
    assert sum(" sky130_fd_pr__res_" in line for line in lines) == 4
    assert "C2 seg vss 96.3916f" in lines
    assert "C1 a_1# g1 1.60064f" in lines
    assert len([line for line in lines if line.startswith("C")]) == 2


def test_order_of_magics_lines_does_not_matter():
    # Magic writes its elements, and a capacitor's two nets, in an order that changes between runs
    lines = case()
    body = [line for line in lines if line.startswith(("X", "C"))]
    shuffled = [line for line in lines if not line.startswith(("X", "C", ".ends"))] + body[::-1] + [".ends"]
    shuffled = [line.replace("C2 seg vss", "C2 vss seg") for line in shuffled]
    assert merge.merge(shuffled, PORTS) == merge.merge(lines, PORTS)


def test_junctions_follow_the_swapped_ends():
    # the end finger written the other way round keeps its larger junction on the same net
    text = [line.replace("X3 a_1# g1 vddq vss sky130_fd_pr__nfet_01v8_lvt ad=0.4437 pd=3.64 as=0.22185 ps=1.82",
                         "X3 vddq g1 a_1# vss sky130_fd_pr__nfet_01v8_lvt ad=0.22185 pd=1.82 as=0.4437 ps=3.64")
            for line in case()]
    assert transistors(merge.merge(text, PORTS)) == transistors(merge.merge(case(), PORTS))
    # and on the other net, the means move with it
    text = [line.replace("ad=0.4437 pd=3.64 as=0.22185 ps=1.82", "ad=0.22185 pd=1.82 as=0.4437 ps=3.64")
            for line in case()]
    moved = values(transistors(merge.merge(text, PORTS))[0])
    assert (moved["ad"], moved["as"], moved["pd"], moved["ps"]) == pytest.approx((0.22185, 0.2773125, 1.82, 2.275),
                                                                                 rel=1e-5)


def test_unlike_gates_stay_apart():
    text = [line.replace("X2 vddq g1 ", "X2 vddq g2 ") for line in case()]
    counts = [line.rsplit("m=", 1)[1] for line in transistors(merge.merge(text, PORTS))]
    assert counts == ["3", "1", "1"]


@pytest.mark.parametrize("edit", [
    lambda lines: [line.replace("X4 a_1# seg vss", "X4 a_1# seg") for line in lines],          # a garbled resistor
    lambda lines: [line for line in lines if not line.startswith(".ends")],                  # no end
    lambda lines: [line.replace(" w=1.53 l=0.2", " w=1.53 l=0.2 m=2", 1) for line in lines],  # already multiplied
    lambda lines: [line for line in lines if "nfet" not in line],                            # no transistor
    lambda lines: [line for line in lines if not line.startswith(".subckt")],                # no subcircuit
    lambda lines: [line.replace("ad=0.1537 pd=1.35 ", "") for line in lines],                # no drain junction
    lambda lines: [line.replace("C1 g1 a_1# 1.60064f", "C1 g1 a_1# 1.6e-15") for line in lines],  # no unit
])
def test_garbled_input_fails(edit):
    with pytest.raises(merge.MergeError):
        merge.merge(edit(case()), PORTS)


def test_a_port_with_no_net_fails():
    with pytest.raises(merge.MergeError, match="pad"):
        merge.merge(case(), PORTS + ["pad"])


def test_main_writes_the_merged_netlist(tmp_path, capsys):
    target = tmp_path / "driver.spice"
    assert merge.main([str(CASES / "extracted.spice"), str(CASES / "schematic.sp"), str(target)]) == 0
    text = target.read_text()
    assert text.startswith("* generated by layout/merge.py from extracted.spice: 5 fingers as 2 instances")
    assert "5 fingers as 2 instances" in capsys.readouterr().out


def test_main_fails_on_a_missing_input(tmp_path, capsys):
    assert merge.main([str(tmp_path / "none.spice"), str(CASES / "schematic.sp"), str(tmp_path / "out.spice")]) == 1
    assert "no file" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_main_fails_on_a_cell_missing_from_the_schematic(tmp_path, capsys):
    schematic = tmp_path / "other.sp"
    schematic.write_text(".subckt other a b\n.ends\n")
    assert merge.main([str(CASES / "extracted.spice"), str(schematic), str(tmp_path / "out.spice")]) == 1
    assert "no .subckt driver" in capsys.readouterr().err
