import json
import os
from pathlib import Path

import numpy as np
import pytest

from verification import transistor, trim
from verification.transistor import TrimError

CASES = Path(__file__).resolve().parent / "cases" / "trim"
NAMES = ("decision", "valid", "time")


# LEVEL-MISMATCH RATIO

def test_ratio_of_equal_eyes_is_one():
    assert transistor.level_ratio([0.0, 0.2, 0.4, 0.6]) == pytest.approx(1.0)


def test_ratio_is_smallest_over_largest_eye():
    # eyes 190, 210 and 200 mV
    assert transistor.level_ratio([0.0, 0.19, 0.40, 0.60]) == pytest.approx(190 / 210)
    # eyes 100, 200 and 300 mV: a ratio of 1/2 would be one of the neighbouring eyes
    assert transistor.level_ratio([0.0, 0.1, 0.3, 0.6]) == pytest.approx(1 / 3)


def test_ratio_picks_the_worst_eyes_in_both_orders():
    rising = transistor.level_ratio([0.0, 0.1, 0.3, 0.6])
    falling = transistor.level_ratio([0.0, 0.3, 0.5, 0.6])
    middle = transistor.level_ratio([0.0, 0.2, 0.3, 0.6])
    assert rising == pytest.approx(1 / 3)
    assert falling == pytest.approx(1 / 3)
    assert middle == pytest.approx(1 / 3)


@pytest.mark.parametrize("levels", [
    [0.0, 0.4, 0.2, 0.6],          # levels 1 and 2 swapped
    [0.0, 0.2, 0.2, 0.6],          # a closed eye
    [0.0, 0.2, 0.4],               # a level missing
    [0.0, 0.2, float("nan"), 0.6],
])
def test_ratio_of_bad_levels_fails(levels):
    with pytest.raises(TrimError):
        transistor.level_ratio(levels)


# NGSPICE ANSWERS

def test_answers_of_a_decision_block():
    text = (CASES / "decision_block.txt").read_text()
    values = transistor.parse_answers(text, 14, NAMES)
    assert values == {"decision": pytest.approx(1.74483), "valid": pytest.approx(1.74674),
                      "time": pytest.approx(7.92073e-7)}
    assert transistor.logic_value(values["decision"], 1.8, "decision") == 1


def test_garbled_answer_fails():
    with pytest.raises(TrimError, match="garbled"):
        transistor.parse_answers((CASES / "decision_garbled.txt").read_text(), 14, NAMES)


def test_missing_answer_fails():
    with pytest.raises(TrimError, match="no valid"):
        transistor.parse_answers((CASES / "decision_missing.txt").read_text(), 14, NAMES)


def test_answer_of_another_block_fails():
    with pytest.raises(TrimError, match="block 14 where 15"):
        transistor.parse_answers((CASES / "decision_block.txt").read_text(), 15, NAMES)


def test_ngspice_error_line_fails():
    text = (CASES / "decision_block.txt").read_text() + "Error: no such vector v(valid)\n"
    with pytest.raises(TrimError, match="no such vector"):
        transistor.parse_answers(text, 14, NAMES)


def test_logic_levels():
    assert transistor.logic_value(0.05, 1.8, "valid") == 0
    assert transistor.logic_value(1.75, 1.8, "valid") == 1
    with pytest.raises(TrimError, match="between the rails"):
        transistor.logic_value(0.9, 1.8, "decision")


def test_held_levels_as_thermometer():
    assert [transistor.thermometer(level) for level in range(4)] == [(0, 0, 0), (0, 0, 1), (0, 1, 1), (1, 1, 1)]


# SETUP

def test_setup_reads_the_corner(tmp_path):
    setup = transistor.read_setup(CASES / "header_tt.spice", CASES / "cells.spice", tmp_path)
    assert (setup["vdd"], setup["vddq"], setup["temp"]) == (1.8, 0.6, 27.0)


def test_setup_without_vddq_fails(tmp_path):
    with pytest.raises(TrimError, match="garbled"):
        transistor.read_setup(CASES / "header_no_vddq.spice", CASES / "cells.spice", tmp_path)


def test_setup_without_comparator_fails(tmp_path):
    with pytest.raises(TrimError, match="cal_comparator"):
        transistor.read_setup(CASES / "header_tt.spice", CASES / "cells_no_comparator.spice", tmp_path)


def test_deck_follows_the_ports(tmp_path):
    setup = transistor.read_setup(CASES / "header_tt.spice", CASES / "cells.spice", tmp_path)
    deck = transistor.deck(setup)
    assert "Xcal_comparator pad tap1 tap2 clock select swap decision valid vdd vss cal_comparator" in deck
    assert "Xtx_ladder tap1 tap2 vddq vss tx_ladder" in deck
    # code 16 at reset: bit 4 alone
    assert "V_tu4 tu4 0 1.8" in deck and "V_tu3 tu3 0 0" in deck


def test_ngspice_that_dies_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'ngspice-45 fake'\nexit 3\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    setup = transistor.read_setup(CASES / "header_tt.spice", CASES / "cells.spice", tmp_path)
    with pytest.raises(TrimError, match="exit code 3"):
        transistor.TransistorLane(setup)


# RESULT OF THE COCOTB CASE

def write_result(path, **changes):
    figures = {name: 1.0 for name in trim.FIGURES + trim.NOTES}
    result = {"figures": figures, "status": "ok", "error": None, **changes}
    path.write_text(json.dumps(result))
    return path


def test_result_is_read(tmp_path):
    assert trim.read_result(write_result(tmp_path / "trim.json"))["status"] == "ok"


def test_result_with_an_error_fails(tmp_path):
    with pytest.raises(TrimError, match="no decision"):
        trim.read_result(write_result(tmp_path / "trim.json", error="TrimError: no decision"))


def test_result_without_a_figure_fails(tmp_path):
    path = write_result(tmp_path / "trim.json")
    result = json.loads(path.read_text())
    del result["figures"]["rlm_after"]
    path.write_text(json.dumps(result))
    with pytest.raises(TrimError, match="rlm_after"):
        trim.read_result(path)


def test_missing_or_garbled_result_fails(tmp_path):
    with pytest.raises(TrimError, match="no result"):
        trim.read_result(tmp_path / "absent.json")
    (tmp_path / "trim.json").write_text("{figures")
    with pytest.raises(TrimError, match="unreadable"):
        trim.read_result(tmp_path / "trim.json")


def test_flagged_status_codes_are_the_library_codes():
    from verification.library import CODES
    assert [CODES[name] for name in ("ok", "out_of_range", "stuck")] == [0, 2, 3]
