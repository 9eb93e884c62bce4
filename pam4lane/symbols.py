import numpy as np

FRAMING = [0] * 8 + [3] * 8

# GRAY MAP
GRAY_TO_LEVEL = np.array([0, 1, 3, 2], dtype=np.int8)  # indexed by 2*msb + lsb
LEVEL_TO_GRAY = np.array([0, 1, 3, 2], dtype=np.int8)


def _as_bits(bits):
    array = np.asarray(bits)
    if array.ndim != 1:
        raise ValueError("bits must be a flat sequence")
    if array.size and not np.isin(array, (0, 1)).all():
        raise ValueError("bits must be 0 or 1")
    return array.astype(np.uint8)


def _as_levels(levels):
    array = np.asarray(levels)
    if array.ndim != 1:
        raise ValueError("levels must be a flat sequence")
    if array.size and not np.isin(array, (0, 1, 2, 3)).all():
        raise ValueError("levels must lie in 0..3")
    return array.astype(np.int8)


# PRBS7

def prbs7(n, seed=0x7F):
    """Return n bits of PRBS7 (x^7 + x^6 + 1, Fibonacci form).

    Each step shifts state bit 7 xor state bit 6 in at bit 1, and that new
    bit is also the output.
    """
    if not 0 < seed <= 0x7F:
        raise ValueError(f"PRBS7 seed must be in 1..0x7F, got {seed:#x}")
    if n < 0:
        raise ValueError("bit count must not be negative")
    state = int(seed)
    bits = np.empty(n, dtype=np.uint8)
    for index in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits[index] = new
    return bits


def bits_to_levels(bits):
    array = _as_bits(bits)
    if array.size % 2:
        raise ValueError("a PAM4 symbol needs an even number of bits")
    pairs = array.reshape(-1, 2).astype(np.int8)
    return GRAY_TO_LEVEL[2 * pairs[:, 0] + pairs[:, 1]]


def levels_to_bits(levels):
    codes = LEVEL_TO_GRAY[_as_levels(levels)]
    bits = np.empty(2 * codes.size, dtype=np.uint8)
    bits[0::2] = codes >> 1
    bits[1::2] = codes & 1
    return bits


def prbs7_symbols(count=127, seed=0x7F):
    return bits_to_levels(prbs7(2 * count, seed))


# ENCODER AND SLICER CODES

def level_to_binary(level):
    if level not in (0, 1, 2, 3):
        raise ValueError(f"level must lie in 0..3, got {level!r}")
    return int(level) >> 1, int(level) & 1


def thermometer_to_level(low, mid, high):
    code = (low, mid, high)
    if any(bit not in (0, 1) for bit in code):
        raise ValueError(f"slicer outputs must be 0 or 1, got {code!r}")
    valid = {(0, 0, 0): 0, (1, 0, 0): 1, (1, 1, 0): 2, (1, 1, 1): 3}
    return valid.get(tuple(int(bit) for bit in code), -1)
