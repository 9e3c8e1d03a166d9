import numpy as np

PERIOD = 8191
SEED = 0x1FFF
SYMBOLS_PER_WORD = 16
SYMBOLS_PER_CYCLE = 8


def prbs13(count, seed=SEED):
    """PRBS13 bits of x^13 + x^12 + x^2 + x + 1, b[n] = b[n-1] ^ b[n-2] ^ b[n-12] ^ b[n-13].

    The seed holds the first 13 bits, b[0] in its bit 12.
    """
    count = int(count)
    if count < 0:
        raise ValueError(f"prbs13: bit count must not be negative, got {count}")
    if not 0 < seed < 1 << 13:
        raise ValueError(f"prbs13: seed must be a non-zero 13-bit value, got {seed:#x}")

    bits = np.empty(max(count, 13), dtype=np.uint8)
    bits[:13] = [(seed >> (12 - k)) & 1 for k in range(13)]
    for n in range(13, count):
        bits[n] = bits[n - 1] ^ bits[n - 2] ^ bits[n - 12] ^ bits[n - 13]
    return bits[:count]


def _bit_array(bits, name):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise ValueError(f"{name}: expected a non-empty 1-d bit sequence")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError(f"{name}: bits must be 0 or 1")
    if bits.size % 2:
        raise ValueError(f"{name}: an odd bit count ({bits.size}) leaves half a symbol")
    return bits.astype(np.uint8)


def gray_pairs(bits):
    bits = _bit_array(bits, "gray_pairs")
    return bits[0::2], bits[1::2]


def segment_controls(bits):
    """Binary segment controls (msb, lsb) for each Gray symbol."""
    g1, g0 = gray_pairs(bits)
    return g1.copy(), g1 ^ g0


def levels_from_controls(msb, lsb):
    msb = np.asarray(msb, dtype=int)
    lsb = np.asarray(lsb, dtype=int)
    return 2 * (2 * msb - 1) + (2 * lsb - 1)


def levels(bits):
    return levels_from_controls(*segment_controls(bits))


def gray_bits_of_level(level):
    """Inverse Gray map: level -> (g1, g0)."""
    level = np.asarray(level, dtype=int)
    if not np.all(np.isin(level, (-3, -1, 1, 3))):
        raise ValueError("gray_bits_of_level: levels must be -3, -1, +1 or +3")
    msb = (level > 0).astype(np.uint8)
    lsb = ((level == 3) | (level == -1)).astype(np.uint8)
    return msb, msb ^ lsb


def words(bits):
    """Pack 32-bit words, word bit 0 sent first."""
    bits = _bit_array(bits, "words")
    if bits.size % 32:
        raise ValueError(f"words: {bits.size} bits is not a whole number of 32-bit words")
    weights = np.uint64(1) << np.arange(32, dtype=np.uint64)
    return (bits.reshape(-1, 32).astype(np.uint64) * weights).sum(axis=1).astype(np.uint64)


def word_bits(word_list):
    word_list = np.atleast_1d(np.asarray(word_list, dtype=np.uint64))
    if word_list.ndim != 1 or word_list.size == 0:
        raise ValueError("word_bits: expected a non-empty list of words")
    if np.any(word_list >> np.uint64(32)):
        raise ValueError("word_bits: a word does not fit in 32 bits")
    shifts = np.arange(32, dtype=np.uint64)
    return ((word_list[:, None] >> shifts) & np.uint64(1)).astype(np.uint8).ravel()


def gearbox(word_list):
    """Two clk312 cycles per word: (rail_msb, rail_lsb) bytes, rail bit k = k-th symbol of the cycle."""
    msb, lsb = segment_controls(word_bits(word_list))
    weights = 1 << np.arange(SYMBOLS_PER_CYCLE)
    rail_msb = (msb.reshape(-1, SYMBOLS_PER_CYCLE) * weights).sum(axis=1)
    rail_lsb = (lsb.reshape(-1, SYMBOLS_PER_CYCLE) * weights).sum(axis=1)
    return rail_msb.astype(int), rail_lsb.astype(int)


def rail_bits(rail):
    """Unpack rail bytes into a (cycles, 8) array, column k = rail bit k."""
    rail = np.asarray(rail, dtype=int)
    return (rail[:, None] >> np.arange(SYMBOLS_PER_CYCLE)) & 1
