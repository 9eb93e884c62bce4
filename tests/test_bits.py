import numpy as np
import pytest

from pam4lane import bits
from pam4lane.bits import compare, words_to_levels
from pam4lane.symbols import prbs7_symbols

THERMOMETER = {0: (0, 0, 0), 1: (1, 0, 0), 2: (1, 1, 0), 3: (1, 1, 1)}


def words_from(levels):
    bits = [bit for level in levels for bit in THERMOMETER[level]]
    return np.array(bits).reshape(-1, 24)


# COMPARISON

def test_compare_counts_gray_errors():
    sent = prbs7_symbols()
    assert compare(sent, sent) == (0, 254)

    received = sent.copy()
    received[5] = {0: 1, 1: 2, 2: 3, 3: 2}[int(sent[5])]     # neighbouring level, one bit
    received[9] = {0: 2, 1: 3, 2: 0, 3: 1}[int(sent[9])]     # two levels away, both bits
    assert compare(sent, received) == (3, 254)


def test_compare_neighbour_versus_far_level():
    assert compare([0], [1]) == (1, 2)
    assert compare([0], [3]) == (1, 2)
    assert compare([0], [2]) == (2, 2)
    assert compare([3], [0]) == (1, 2)


def test_compare_bubble_costs_both_bits():
    assert compare([0, 1, 2, 3], [0, -1, 2, -1]) == (4, 8)


def test_compare_rejects_bad_input():
    with pytest.raises(ValueError):
        compare([0, 1], [0])
    with pytest.raises(ValueError):
        compare([], [])
    with pytest.raises(ValueError):
        compare([0, 1], [0, 4])
    with pytest.raises(ValueError):
        compare([0, -1], [0, 1])


# RECEIVED WORDS

def test_words_to_levels_in_time_order():
    levels = prbs7_symbols(128)
    assert np.array_equal(words_to_levels(words_from(levels)), levels)


def test_words_to_levels_column_order():
    word = np.zeros((1, 24), dtype=int)
    word[0, 0] = 1                      # symbol 0 low threshold only
    word[0, 21:24] = 1                  # symbol 7 every threshold
    word[0, 4] = 1                      # symbol 1 middle threshold alone
    assert words_to_levels(word).tolist() == [1, -1, 0, 0, 0, 0, 0, 3]


@pytest.mark.parametrize("words", [np.zeros((2, 23)), np.zeros(24), np.zeros((0, 24)), np.full((1, 24), 2)])
def test_words_to_levels_rejects_bad_words(words):
    with pytest.raises(ValueError):
        words_to_levels(words)


# ALIGNMENT BY CORRELATION

def test_find_offset_known_rotation():
    known = prbs7_symbols(40)
    received = np.concatenate([[3, 3, 0, 1, 2], known, [0, 0]])
    assert bits.find_offset(received, known) == 5


def test_find_offset_tolerates_a_few_errors():
    known = prbs7_symbols(40)
    received = np.concatenate([[0] * 9, known, [1]])
    received[12] = 3 - received[12]
    received[30] = 3 - received[30]
    assert bits.find_offset(received, known) == 9


@pytest.mark.parametrize("first, second", [(2, 11), (11, 2)])
def test_find_offset_refuses_two_placements(first, second):
    known = np.array([0, 3, 1, 2, 2, 1, 3, 0])
    received = np.zeros(24, dtype=int) + 1
    received[first:first + 8] = known
    received[second:second + 8] = known
    with pytest.raises(ValueError, match="nearly as well"):
        bits.find_offset(received, known)


def test_find_offset_refuses_a_poor_match():
    known = prbs7_symbols(40)
    with pytest.raises(ValueError, match="agree at best"):
        bits.find_offset(np.concatenate([[0] * 4, 3 - known]), known)


@pytest.mark.parametrize("received, known", [([0, 1], [0, 1, 2]), ([[0, 1]], [0]), ([0, 1, 2], [])])
def test_find_offset_rejects_bad_input(received, known):
    with pytest.raises(ValueError):
        bits.find_offset(received, known)
