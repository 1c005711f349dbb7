"""PRBS7 and PAM4 symbols"""

import numpy as np

PERIOD_BITS = 127
PERIOD_SYMBOLS = 127


def prbs7_bits(count, seed=0x7F):
    """Bits of PRBS7 (x^7 + x^6 + 1), a[n] = a[n-7] xor a[n-6]."""
    if not 0 < seed <= 0x7F:
        raise ValueError("PRBS7 seed must be a nonzero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.int8)
    for n in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[n] = bit
    return bits


def prbs7_symbols(count, seed=0x7F):
    """Symbol k is the bit pair (b1, b0) = (bit 2k, bit 2k+1)."""
    bits = prbs7_bits(2 * count, seed)
    return bits.reshape(count, 2)


def gray_planes(symbols):
    """MSB and LSB planes of Gray-coded symbols."""
    symbols = np.asarray(symbols)
    msb = symbols[:, 0].astype(np.int8)
    lsb = (symbols[:, 0] ^ symbols[:, 1]).astype(np.int8)
    return msb, lsb


def symbol_levels(symbols):
    """PAM4 level 0..3 of each symbol (00, 01, 11, 10 give 0, 1, 2, 3)."""
    msb, lsb = gray_planes(symbols)
    return 2 * msb + lsb


def level_bits(levels):
    """Bit pairs (b1, b0) of PAM4 levels, inverse of symbol_levels."""
    levels = np.asarray(levels)
    if np.any((levels < 0) | (levels > 3)):
        raise ValueError("PAM4 level outside 0..3")
    msb = levels >> 1
    lsb = levels & 1
    return np.stack([msb, msb ^ lsb], axis=1).astype(np.int8)
