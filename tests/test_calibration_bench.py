import numpy as np
import pytest

from verification.harness import Fabric, decode_tx_d16, encode_rx_d24, gray_word, held_levels, thermometer
from verification.measure import temperature_path, worst_high, worst_low
from verification.run import main, parse_results, read_figures


# LINE CODING

def test_tx_d16_symbol_order():
    # lane 0: symbols 0..7 at levels 0, 1, 2, 3, 3, 2, 1, 0; lane 15: symbol 7 alone at level 2;
    # the valid lane (16): symbol 0 alone at level 1
    lane0 = sum(level << (2 * symbol) for symbol, level in enumerate([0, 1, 2, 3, 3, 2, 1, 0]))
    value = lane0 | (2 << (16 * 15 + 14)) | (1 << (16 * 16))
    levels = decode_tx_d16(value)
    assert levels.shape == (17, 8)
    assert levels[0].tolist() == [0, 1, 2, 3, 3, 2, 1, 0]
    assert levels[15].tolist() == [0] * 7 + [2]
    assert levels[16].tolist() == [1] + [0] * 7
    assert not levels[1:15].any()


def test_held_level_only_when_all_symbols_agree():
    levels = np.zeros((16, 8), dtype=int)
    levels[1] = 2
    levels[2, 7] = 3
    held = held_levels(levels)
    assert held[0] == 0 and held[1] == 2 and held[2] == -1


def test_rx_d24_thermometer_order():
    bits = np.zeros((16, 24), dtype=np.uint8)
    bits[0, 0:3] = thermometer(1)       # symbol 0 at level 1: low slicer only
    bits[3, 21:24] = thermometer(3)     # lane 3, symbol 7 at level 3
    value = encode_rx_d24(bits)
    assert value == (0b001 << 0) | (0b111 << (24 * 3 + 21))
    assert thermometer(2) == [1, 1, 0]


def test_framing_word_in_gray():
    assert gray_word([0] * 8 + [3] * 8) == 0x0000AAAA
    assert gray_word([2] * 16) == 0xFFFFFFFF
    with pytest.raises(ValueError):
        gray_word([4] * 16)


# FABRIC CHECK

def test_fabric_finds_lost_and_repeated_words():
    fabric = Fabric(seed=3)
    fabric.advance(1 << 2)
    fabric.advance(1 << 2)
    fabric.advance(1 << 2)
    words = fabric.sent[2]
    for word in (words[0], words[1], words[3], words[3]):
        fabric.receive(2, word, 0.0)
    assert len(fabric.errors) == 2
    assert "lost" in fabric.errors[0] and "repeated" in fabric.errors[1]


def test_fabric_counts_foreign_words_and_fails_them_when_strict():
    fabric = Fabric(seed=3)
    fabric.receive(5, 0x0000AAAA, 0.0)
    assert fabric.foreign[5] == 1 and not fabric.errors
    fabric.strict[5] = True
    fabric.receive(5, 0x55555555, 0.0)
    assert len(fabric.errors) == 1


def test_fabric_never_sends_a_reserved_word():
    fabric = Fabric(seed=1)
    for lane in range(16):
        assert not set(fabric.sent[lane]) & fabric.reserved
        assert len(set(fabric.sent[lane])) == len(fabric.sent[lane])


# WORST VALUES

@pytest.mark.parametrize("values", [[0.95, 0.91, 0.97], [0.97, 0.91, 0.95]])
def test_worst_low_in_either_order(values):
    assert worst_low(values) == 0.91


@pytest.mark.parametrize("values", [[12.0, -30.0, 4.0], [-30.0, 12.0, 4.0]])
def test_worst_high_of_magnitudes_in_either_order(values):
    assert worst_high(np.abs(values)) == 30.0


@pytest.mark.parametrize("values", [[], [0.9, float("nan")]])
def test_worst_rejects_empty_or_garbled(values):
    with pytest.raises(ValueError):
        worst_low(values)


def test_temperature_steps():
    assert temperature_path(27.0, -40.0) == [10.25, -6.5, -23.25, -40.0]
    path = [27.0] + temperature_path(27.0, 125.0)
    assert path[-1] == 125.0 and max(np.abs(np.diff(path))) <= 20.0
    assert temperature_path(27.0, 27.0) == []


# RUNNER

def test_results_of_a_case(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text('<testsuites><testsuite><testcase name="good"/><testcase name="bad"><failure/></testcase>'
                    '</testsuite></testsuites>')
    assert parse_results(path) == {"good": True, "bad": False}


def test_missing_or_garbled_results_give_no_pass(tmp_path):
    assert parse_results(tmp_path / "none.xml") == {}
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testcase name=")
    assert parse_results(garbled) == {}


def test_figures_file(tmp_path):
    path = tmp_path / "figures.jsonl"
    path.write_text('{"name": "cal_word_clocks", "value": 2890}\n')
    assert read_figures(path) == {"cal_word_clocks": 2890.0}
    path.write_text('{"name": "cal_word_clocks"\n')
    with pytest.raises(ValueError):
        read_figures(path)


def test_runner_needs_an_existing_folder(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        main(["--suite", "logic", "--dir", str(tmp_path / "missing")])
    assert exit_info.value.code == 2


def test_corner_suite_needs_parameters(tmp_path):
    with pytest.raises(SystemExit) as exit_info:
        main(["--suite", "corner", "--dir", str(tmp_path)])
    assert exit_info.value.code == 2
    with pytest.raises(SystemExit):
        main(["--suite", "corner", "--dir", str(tmp_path), "--parameters", str(tmp_path / "none.json")])
