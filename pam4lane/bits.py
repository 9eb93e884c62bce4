import numpy as np

from pam4lane.symbols import levels_to_bits

WORD_BITS = 24
THRESHOLDS = 3

# THERMOMETER DECODE
CODE_TO_LEVEL = np.array([0, 1, -1, 2, -1, -1, -1, 3], dtype=np.int8)  # indexed by low + 2*mid + 4*high


def find_offset(received_levels, known_levels, least_match=0.9):
    """Position in the received stream at which the known sequence begins.

    Every placement of the known sequence inside the received one is scored by the share of
    symbols that agree; the best must reach least_match and beat every other placement by
    at least a quarter of the sequence, so a short or periodic pattern cannot be placed twice.
    """
    received = np.asarray(received_levels)
    known = np.asarray(known_levels)
    if received.ndim != 1 or known.ndim != 1 or known.size == 0:
        raise ValueError("levels must be flat, non-empty sequences")
    if received.size < known.size:
        raise ValueError(f"known sequence not found: {received.size} symbols received, {known.size} known")

    windows = np.lib.stride_tricks.sliding_window_view(received, known.size)
    score = (windows == known).mean(axis=1)
    best = int(np.argmax(score))
    if score[best] < least_match:
        raise ValueError(f"known sequence not found: {score[best]:.0%} of symbols agree at best")
    others = np.delete(score, best)
    if others.size and others.max() > score[best] - 0.25:
        second = int(np.flatnonzero(score == others.max())[0])
        raise ValueError(f"known sequence fits at {best} and nearly as well at {second}")
    return best


def compare(sent_levels, received_levels):
    sent = np.asarray(sent_levels)
    received = np.asarray(received_levels)
    if sent.ndim != 1 or received.ndim != 1:
        raise ValueError("level sequences must be flat")
    if sent.size != received.size:
        raise ValueError(f"sent {sent.size} symbols but received {received.size}")
    if sent.size == 0:
        raise ValueError("no symbols to compare")
    if not np.isin(received, (-1, 0, 1, 2, 3)).all():
        raise ValueError("received levels must lie in -1..3")

    # BUBBLES COST BOTH BITS
    bubble = received == -1
    sent_bits = levels_to_bits(sent).reshape(-1, 2)
    received_bits = levels_to_bits(np.where(bubble, 0, received)).reshape(-1, 2)
    errors = (sent_bits != received_bits).sum(axis=1)
    errors[bubble] = 2
    return int(errors.sum()), 2 * sent.size


def words_to_levels(words):
    array = np.asarray(words)
    if array.ndim != 2 or array.shape[0] == 0 or array.shape[1] != WORD_BITS:
        raise ValueError(f"words must be a non-empty n x {WORD_BITS} array, got shape {array.shape}")
    if not np.isin(array, (0, 1)).all():
        raise ValueError("word bits must be 0 or 1")

    codes = array.astype(np.int8).reshape(-1, THRESHOLDS)
    return CODE_TO_LEVEL[codes[:, 0] + 2 * codes[:, 1] + 4 * codes[:, 2]]
