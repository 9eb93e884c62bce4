import numpy as np
import pytest

from pam4lane.symbols import (
    FRAMING,
    bits_to_levels,
    level_to_binary,
    levels_to_bits,
    prbs7,
    prbs7_symbols,
    thermometer_to_level,
)


def windows_of(bits, width=7):
    return [int("".join(map(str, bits[start:start + width])), 2) for start in range(len(bits) - width + 1)]


# PRBS7

def test_prbs7_covers_every_nonzero_window_once_per_period():
    bits = prbs7(127 + 6)
    assert sorted(windows_of(bits)) == list(range(1, 128))


def test_prbs7_period_is_127():
    bits = prbs7(3 * 127)
    assert np.array_equal(bits[:127], bits[127:254])
    assert np.array_equal(bits[:127], bits[254:])
    assert bits[:127].sum() == 64


def test_prbs7_feedback_taps_7_and_6():
    # From all ones the shifted-in zeros reach tap 6 after six steps.
    assert prbs7(9).tolist() == [0, 0, 0, 0, 0, 0, 1, 0, 0]
    assert prbs7(8, seed=0x01).tolist() == [0, 0, 0, 0, 0, 1, 1, 0]


@pytest.mark.parametrize("seed", [0, 0x80, -1])
def test_prbs7_rejects_bad_seed(seed):
    with pytest.raises(ValueError):
        prbs7(10, seed)


# GRAY MAP

def test_gray_map():
    assert bits_to_levels([0, 0, 0, 1, 1, 1, 1, 0]).tolist() == [0, 1, 2, 3]
    assert levels_to_bits([3, 2, 1, 0]).tolist() == [1, 0, 1, 1, 0, 1, 0, 0]


def test_gray_map_round_trip():
    bits = prbs7(254)
    assert np.array_equal(levels_to_bits(bits_to_levels(bits)), bits)


@pytest.mark.parametrize("bits", [[0, 1, 1], [0, 2], [0.5, 1]])
def test_bits_to_levels_rejects_bad_bits(bits):
    with pytest.raises(ValueError):
        bits_to_levels(bits)


@pytest.mark.parametrize("levels", [[0, 4], [-1, 2], [1.5]])
def test_levels_to_bits_rejects_bad_levels(levels):
    with pytest.raises(ValueError):
        levels_to_bits(levels)


def test_prbs7_symbols_repeat_every_127():
    levels = prbs7_symbols(254)
    assert levels.size == 254
    assert np.array_equal(levels[:127], levels[127:])
    assert np.array_equal(prbs7_symbols(), levels[:127])
    assert np.array_equal(levels_to_bits(levels[:127]), prbs7(254))
    assert sorted(set(levels.tolist())) == [0, 1, 2, 3]


# ENCODER AND SLICER CODES

def test_level_to_binary():
    assert [level_to_binary(level) for level in range(4)] == [(0, 0), (0, 1), (1, 0), (1, 1)]
    with pytest.raises(ValueError):
        level_to_binary(4)


def test_thermometer_to_level():
    assert thermometer_to_level(0, 0, 0) == 0
    assert thermometer_to_level(1, 0, 0) == 1
    assert thermometer_to_level(1, 1, 0) == 2
    assert thermometer_to_level(1, 1, 1) == 3
    for bubble in [(0, 1, 0), (0, 0, 1), (1, 0, 1), (0, 1, 1)]:
        assert thermometer_to_level(*bubble) == -1
    with pytest.raises(ValueError):
        thermometer_to_level(2, 0, 0)


def test_framing_word():
    assert FRAMING == [0] * 8 + [3] * 8
