"""PRBS7 and Gray map tests"""

import numpy as np

from measure.prbs import gray_planes, level_bits, prbs7_bits, prbs7_symbols, symbol_levels

# First 28 bits from the all-ones seed, worked out by hand from a[n] = a[n-7] xor a[n-6]
FIRST_BITS = "0000001000001100001010001111"


def test_first_bits():
    print("checking the first PRBS7 bits from the all-ones seed")
    bits = "".join(str(b) for b in prbs7_bits(len(FIRST_BITS)))
    assert bits == FIRST_BITS


def test_recurrence_and_period():
    print("checking the PRBS7 recurrence, period and balance")
    bits = prbs7_bits(3 * 127)
    for n in range(7, len(bits)):
        assert bits[n] == bits[n - 7] ^ bits[n - 6]
    assert np.array_equal(bits[:127], bits[127:254])
    for period in range(1, 127):
        assert not np.array_equal(bits[:127], np.roll(bits[:127], period)), period
    assert bits[:127].sum() == 64


def test_run_lengths():
    print("checking that one period holds one run of seven ones and one of six zeros")
    bits = prbs7_bits(127)
    start = int(np.flatnonzero(bits != np.roll(bits, 1))[0])
    text = "".join(str(b) for b in np.roll(bits, -start))
    runs = [(run[0], len(run)) for run in text.replace("01", "0 1").replace("10", "1 0").split()]
    assert [length for value, length in runs if value == "1"].count(7) == 1
    assert [length for value, length in runs if value == "0"].count(6) == 1
    assert max(length for _, length in runs) == 7
    assert len(runs) == 64


def test_symbol_pairs_and_period():
    print("checking symbol pairs (b1 first) and the 127-symbol period")
    bits = prbs7_bits(2 * 300)
    symbols = prbs7_symbols(300)
    assert np.array_equal(symbols[:, 0], bits[0::2])
    assert np.array_equal(symbols[:, 1], bits[1::2])
    assert np.array_equal(symbols[:127], symbols[127:254])
    levels = symbol_levels(symbols)
    assert not np.array_equal(levels[:127], levels[1:128])
    assert sorted(np.bincount(levels[:127]).tolist()) == [31, 32, 32, 32]


def test_gray_map():
    print("checking the Gray map 00 01 11 10 to levels 0 1 2 3")
    symbols = np.array([[0, 0], [0, 1], [1, 1], [1, 0]])
    msb, lsb = gray_planes(symbols)
    assert msb.tolist() == [0, 0, 1, 1]
    assert lsb.tolist() == [0, 1, 0, 1]
    assert symbol_levels(symbols).tolist() == [0, 1, 2, 3]
    assert level_bits([0, 1, 2, 3]).tolist() == symbols.tolist()


def test_every_transition_present():
    print("checking that 127 symbols hold all sixteen level transitions")
    levels = symbol_levels(prbs7_symbols(128))
    pairs = {(int(a), int(b)) for a, b in zip(levels[:-1], levels[1:])}
    assert len(pairs) == 16
