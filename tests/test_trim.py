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


# DECISION WINDOWS

RISE = ("time", "prior_time", "valid", "prior_valid", "pad", "tap1", "tap2")
EDGE_NS = transistor.WINDOW_RISE_NS + transistor.WINDOW_EDGE_NS / 2
FALL_NS = EDGE_NS + transistor.CLOCK_HIGH_NS


def rise(name, edits=()):
    """Answers of a recorded window; edits replace whole answer lines of the recording."""
    text = (CASES / name).read_text()
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    return transistor.parse_answers(text, 5, RISE)


def test_latency_known_answer():
    # valid from 1.5 to 1.7 V between 2.0 and 2.1 ns crosses 1.62 V at 2.06 ns
    known = (("trim_answer 5 time 2.17968E-09", "trim_answer 5 time 2.1E-09"),
             ("trim_answer 5 prior_time 2.17456E-09", "trim_answer 5 prior_time 2E-09"),
             ("trim_answer 5 valid 1.62625", "trim_answer 5 valid 1.7"),
             ("trim_answer 5 prior_valid 1.57897", "trim_answer 5 prior_valid 1.5"))
    assert transistor.latency_of(rise("window_rise.txt", known), 1.8) == pytest.approx(2.06 - EDGE_NS, abs=1e-9)


def test_latency_of_an_ngspice_window():
    values = rise("window_rise.txt")
    crossing = 2.17456 + (1.62 - 1.57897) / (1.62625 - 1.57897) * (2.17968 - 2.17456)
    assert transistor.latency_of(values, 1.8) == pytest.approx(crossing - EDGE_NS, abs=1e-6)
    assert (values["pad"], values["tap1"]) == (pytest.approx(0.261161), pytest.approx(0.21))


def test_window_without_valid():
    assert transistor.latency_of(rise("window_no_valid.txt"), 1.8) is None


def test_valid_after_its_limit_is_no_valid():
    late = EDGE_NS + transistor.VALID_LIMIT_NS + 0.5
    values = {"prior_time": late * 1e-9, "prior_valid": 1.5, "time": (late + 0.1) * 1e-9, "valid": 1.7}
    assert transistor.latency_of(values, 1.8) is None
    values = {"prior_time": 2e-9, "prior_valid": 1.5, "time": 2.1e-9, "valid": 1.7}
    assert transistor.latency_of(values, 1.8) is not None


def test_valid_high_at_the_end_without_a_stop_fails():
    values = {"prior_time": 60.4e-9, "prior_valid": 1.8, "time": transistor.WINDOW_NS * 1e-9, "valid": 1.8}
    with pytest.raises(TrimError, match="its stop never came"):
        transistor.latency_of(values, 1.8)


def test_valid_before_the_clock_fails():
    values = {"prior_time": 0.1e-9, "prior_valid": 1.5, "time": 0.2e-9, "valid": 1.7}
    with pytest.raises(TrimError, match="before the comparator clock"):
        transistor.latency_of(values, 1.8)


def test_a_stop_without_a_crossing_fails():
    # a falling valid where a rise is due, and a rise with time standing still
    with pytest.raises(TrimError, match="does not cross"):
        transistor.latency_of({"prior_time": 2e-9, "prior_valid": 1.7, "time": 2.1e-9, "valid": 1.5}, 1.8)
    with pytest.raises(TrimError, match="does not cross"):
        transistor.latency_of({"prior_time": 2e-9, "prior_valid": 1.5, "time": 2e-9, "valid": 1.7}, 1.8)


def test_release_of_an_ngspice_window():
    values = transistor.parse_answers((CASES / "window_release.txt").read_text(), 7,
                                      ("time", "prior_time", "valid", "prior_valid"))
    crossing = 41.8524 + (0.193308 - 0.18) / (0.193308 - 0.143731) * (41.8562 - 41.8524)
    assert transistor.release_of(values, 1.8) == pytest.approx(crossing - FALL_NS, abs=1e-6)


def test_release_known_answer_and_a_rising_edge():
    falling = {"prior_time": 41.0e-9, "prior_valid": 0.3, "time": 41.2e-9, "valid": 0.1}
    assert transistor.release_of(falling, 1.8) == pytest.approx(41.12 - FALL_NS, abs=1e-9)
    with pytest.raises(TrimError, match="does not cross"):
        transistor.release_of({"prior_time": 41.0e-9, "prior_valid": 0.1, "time": 41.2e-9, "valid": 0.15}, 1.8)


def test_valid_that_never_falls_fails():
    values = {"prior_time": 60.4e-9, "prior_valid": 1.8, "time": 60.5e-9, "valid": 1.8}
    with pytest.raises(TrimError, match="stayed"):
        transistor.release_of(values, 1.8)


def test_settled_decision():
    values = transistor.parse_answers((CASES / "window_settled.txt").read_text(), 6, ("time", "valid", "decision"))
    assert transistor.decision_of(values, 1.8) == 1
    assert transistor.decision_of({"valid": 1.8, "decision": 0.01}, 1.8) == 0
    with pytest.raises(TrimError, match="valid fell"):
        transistor.decision_of({"valid": 0.9, "decision": 1.8}, 1.8)
    with pytest.raises(TrimError, match="between the rails"):
        transistor.decision_of({"valid": 1.8, "decision": 0.9}, 1.8)


def test_garbled_window_answer_fails():
    with pytest.raises(TrimError, match="garbled"):
        rise("window_rise.txt", (("trim_answer 5 valid 1.62625", "trim_answer 5 valid 1.62.625"),))


def test_missing_window_answer_fails():
    with pytest.raises(TrimError, match="no prior_valid"):
        rise("window_rise.txt", (("trim_answer 5 prior_valid 1.57897\n", ""),))


class ScriptedSession(transistor.WindowSession):
    """A window session that answers each block from a case file instead of ngspice."""

    def __init__(self, blocks):
        self.vdd = 1.8
        self.applied = {}
        self.started = True
        self.windows = 0
        self.blocks = list(blocks)
        self.sent = []

    def block(self, commands, names=()):
        self.sent.append(commands)
        sequence, name = self.blocks.pop(0)
        return transistor.parse_answers((CASES / name).read_text(), sequence, names)


def test_a_whole_window():
    session = ScriptedSession([(5, "window_rise.txt"), (6, "window_settled.txt"), (7, "window_release.txt")])
    answer = session.window({"v_td4": 0.0, "v_swap": 1.8})
    assert answer.decision == 1
    assert answer.latency_ns == pytest.approx(1.6780, abs=1e-4)
    assert answer.release_ns == pytest.approx(1.3524, abs=1e-4)
    assert not session.blocks
    assert session.sent[0][:2] == ["alter v_swap dc=1.8", "alter v_td4 dc=0"]
    assert "stop when v(valid) > 1.62" in session.sent[0]
    # the decision is read SETTLE_NS after valid
    assert "stop when time = 3.1790n" in session.sent[1]
    # an unchanged source is not altered again
    assert session._alters({"v_td4": 0.0, "v_swap": 0.0}) == ["alter v_swap dc=0"]


def test_a_window_whose_release_is_known():
    session = ScriptedSession([(11, "window_rise_second.txt"), (12, "window_settled_second.txt")])
    answer = session.window({}, known=(1,))
    assert (answer.decision, answer.latency_ns) == (1, pytest.approx(1.9160, abs=1e-4))
    assert np.isnan(answer.release_ns)
    assert not session.blocks


def test_a_window_whose_decision_settles_elsewhere_fails():
    session = ScriptedSession([(5, "window_rise.txt"), (12, "window_settled_second.txt")])
    with pytest.raises(TrimError, match="read the decision at 3.4170 ns, not 3.1790 ns"):
        session.window({})


def test_a_whole_window_without_valid():
    session = ScriptedSession([(5, "window_no_valid.txt")])
    answer = session.window({})
    assert answer.decision is None
    assert not session.blocks


class CountingSession:
    def __init__(self, answers=None):
        self.calls = []
        self.answers = answers or {}

    def window(self, sources, known=()):
        self.calls.append((sources, known))
        key = tuple(sorted(sources.items()))
        answer = self.answers.get(key, transistor.Answer(1, 2.0, 1.3, 0.2, 0.19, 0.38))
        return answer._replace(release_ns=float("nan")) if answer.decision in known else answer

    def close(self):
        return 0.0


def lanes(value):
    return np.full(transistor.LANES, value)


def test_window_key_and_its_repeat():
    lane = transistor.WindowLane({"vdd": 1.8}, session=CountingSession())
    lane.set_trims(lanes(14), lanes(17), lanes(16))
    key = lane.key(lanes(2), lanes(1), lanes(0))
    assert key == transistor.Decision(level=2, select=1, swap=0, down=17, up=14, fixed=16)
    first = lane.answer(key)
    for _ in range(2):
        assert lane.answer(lane.key(lanes(2), lanes(1), lanes(0))) is first
    assert len(lane.session.calls) == 1 and lane.windows == 1

    # another swap is another window, whose release comes from the first window of its decision
    second = lane.answer(lane.key(lanes(2), lanes(1), lanes(1)))
    assert len(lane.session.calls) == 2 and lane.windows == 2
    assert lane.session.calls[1][1] == (1,)
    assert second.release_ns == first.release_ns == 1.3


def test_release_of_each_decision_from_its_first_window():
    lane = transistor.WindowLane({"vdd": 1.8}, session=CountingSession())
    lane.set_trims(lanes(16), lanes(16), lanes(16))
    low = tuple(sorted(lane.sources(lane.key(lanes(1), lanes(0), lanes(1))).items()))
    lane.session.answers[low] = transistor.Answer(0, 2.1, 1.4, 0.2, 0.19, 0.38)
    assert lane.answer(lane.key(lanes(1), lanes(0), lanes(0))).release_ns == 1.3
    assert lane.answer(lane.key(lanes(1), lanes(0), lanes(1))).release_ns == 1.4
    assert lane.releases == {1: 1.3, 0: 1.4}
    assert [known for _, known in lane.session.calls] == [(), (1,)]


def test_window_sources_follow_the_key():
    lane = transistor.WindowLane({"vdd": 1.8}, session=CountingSession())
    sources = lane.sources(transistor.Decision(level=1, select=1, swap=0, down=17, up=14, fixed=16))
    # the bench inverters invert, so a logic 1 is a low source
    assert (sources["v_h"], sources["v_m"], sources["v_l"]) == (1.8, 1.8, 0.0)
    assert (sources["v_select"], sources["v_swap"]) == (0.0, 1.8)
    assert [sources[f"v_td{i}"] for i in range(5)] == [1.8, 0.0, 0.0, 0.0, 1.8]      # 17
    assert [sources[f"v_tu{i}"] for i in range(5)] == [0.0, 1.8, 1.8, 1.8, 0.0]      # 14


def test_window_key_of_disagreeing_lanes_fails():
    lane = transistor.WindowLane({"vdd": 1.8}, session=CountingSession())
    select = lanes(0)
    select[5] = 1
    with pytest.raises(TrimError, match="select differs"):
        lane.key(lanes(1), select, lanes(0))
    with pytest.raises(TrimError, match="sends data"):
        lane.key(lanes(-1), lanes(0), lanes(0))


def test_repeated_first_window():
    same = transistor.Answer(1, 2.0, 1.3, 0.2, 0.19, 0.38)
    assert transistor.compare_repeat(same, same) == (0.0, 0.0)
    assert transistor.compare_repeat(transistor.Answer(None, float("nan"), float("nan"), 0.2, 0.19, 0.38),
                                     transistor.Answer(None, float("nan"), float("nan"), 0.2, 0.19, 0.38))[0] == 0
    with pytest.raises(TrimError, match="decided 0"):
        transistor.compare_repeat(same, same._replace(decision=0))
    with pytest.raises(TrimError, match="latency"):
        transistor.compare_repeat(same, same._replace(latency_ns=2.001))
    with pytest.raises(TrimError, match="latency"):
        transistor.compare_repeat(same._replace(latency_ns=2.001), same)
    with pytest.raises(TrimError, match="uV"):
        transistor.compare_repeat(same, same._replace(pad=0.20001))


def test_repeat_of_the_first_window_in_a_lane():
    lane = transistor.WindowLane({"vdd": 1.8}, session=CountingSession())
    with pytest.raises(TrimError, match="no window"):
        lane.repeat_first()
    lane.set_trims(lanes(16), lanes(16), lanes(16))
    lane.answer(lane.key(lanes(1), lanes(0), lanes(0)))
    lane.answer(lane.key(lanes(1), lanes(0), lanes(1)))
    assert lane.repeat_first() == (0.0, 0.0)
    assert lane.session.calls[-1] == lane.session.calls[0]

    first = tuple(sorted(lane.session.calls[0][0].items()))
    lane.session.answers[first] = transistor.Answer(0, 2.0, 1.3, 0.2, 0.19, 0.38)
    with pytest.raises(TrimError, match="repeated window decided 0"):
        lane.repeat_first()


def test_window_deck_has_the_clock_and_the_latch(tmp_path):
    setup = transistor.read_setup(CASES / "header_tt.spice", CASES / "cells.spice", tmp_path)
    deck = transistor.deck(setup, window=True)
    assert "V_clock clock_s 0 pwl(0 1.8 0.5n 1.8 0.502n 0 40.5n 0 40.502n 1.8)" in deck
    assert ".ic v(xcal_comparator.q)=0 v(xcal_comparator.qb)=1.8" in deck
    # every other line as in the continuous deck, so both draw the same mismatch
    continuous = [line for line in transistor.deck(setup).splitlines() if line and not line.startswith("V_clock")]
    assert ".options klu bypass=1 reltol=1e-5" in deck
    window = [line for line in deck.splitlines() if line and not line.startswith(
        ("V_clock", ".ic", ".options", "* The SR", "* which", "* Windows run", "* wrong in"))]
    assert [line for line in continuous if not line.startswith(".options")] == window


# HISTORY CHECK

def test_history_codes_moved_in_both_orders():
    windows = {"trim_down_code": 16, "trim_up_code": 15}
    continuous = {"trim_down_code": 17, "trim_up_code": 13}
    assert trim.codes_moved(windows, continuous) == 3
    assert trim.codes_moved(continuous, windows) == 3
    assert trim.codes_moved(windows, dict(windows)) == 0


NOMINAL = {"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "", "SIGNOFF_TEMP": "27", "SIGNOFF_VDDQ": "0.6"}
SETUP = {"vdd": 1.8, "vddq": 0.6, "temp": 27.0}


def test_typical_nominal_point():
    assert trim.tt_nominal(NOMINAL, SETUP)
    assert trim.tt_nominal({"SIGNOFF_CORNER": "tt"}, SETUP)


@pytest.mark.parametrize("change", [
    {"SIGNOFF_SEED": "4"},
    {"SIGNOFF_TEMP": "-40"},
    {"SIGNOFF_VDDQ": "0.57"},
    {"SIGNOFF_CORNER": "ss"},
])
def test_other_points_are_not_nominal(change):
    assert not trim.tt_nominal({**NOMINAL, **change}, SETUP)


def test_a_header_off_the_nominal_point_is_not_nominal():
    assert not trim.tt_nominal(NOMINAL, {**SETUP, "temp": 125.0})
    assert not trim.tt_nominal(NOMINAL, {**SETUP, "vddq": 0.63})


def test_garbled_corner_environment_fails():
    with pytest.raises(TrimError, match="SIGNOFF_TEMP"):
        trim.tt_nominal({**NOMINAL, "SIGNOFF_TEMP": "warm"}, SETUP)


def test_history_result_without_its_figure_fails(tmp_path):
    path = tmp_path / "history.json"
    figures = {name: 1.0 for name in trim.HISTORY if name != "stop_overshoot_ns"}
    path.write_text(json.dumps({"figures": figures, "status": "ok", "error": None}))
    with pytest.raises(TrimError, match="stop_overshoot_ns"):
        trim.read_result(path, trim.HISTORY)


def history_figures(down, up):
    figures = {name: 1.0 for name in trim.HISTORY}
    figures.update({"trim_down_code": down, "trim_up_code": up})
    return figures


def test_history_figure_only_where_judged(capsys):
    trim.print_history(history_figures(16, 15), history_figures(17, 13), judged=True)
    assert "history_codes_moved = 3" in capsys.readouterr().out
    trim.print_history(history_figures(16, 15), history_figures(17, 13), judged=False)
    out = capsys.readouterr().out
    assert "history_codes_moved =" not in out and "moved by 3" in out
