"""Serial line timing tests"""

import numpy as np
import pytest

from measure.prbs import gray_planes, prbs7_bits, prbs7_symbols
from measure.serial import (TimingError, align, capture_margins, crossings, divided_clock, launch_delays,
                            sample_bits)

BIT = 500e-12
RAMP = 80e-12


def line(bits, first_edge, high=1.2):
    """CMOS line with straight edges of RAMP centred on first_edge + k * BIT."""
    times, values = [0.0], [bits[0] * high]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = first_edge + k * BIT
            times += [centre - RAMP / 2, centre + RAMP / 2]
            values += [bits[k - 1] * high, bits[k] * high]
    times.append(first_edge + (len(bits) + 1) * BIT)
    values.append(bits[-1] * high)
    return np.array(times), np.array(values)


def test_crossings_rising_and_falling():
    print("checking crossing times and their direction on a known line")
    time, voltage = line([0, 1, 1, 0, 1], 100e-12)
    rising = crossings(time, voltage, 0.6, 1)
    falling = crossings(time, voltage, 0.6, -1)
    assert np.allclose(rising, [600e-12, 2100e-12])
    assert np.allclose(falling, [1600e-12])
    assert np.allclose(crossings(time, voltage, 0.6), [600e-12, 1600e-12, 2100e-12])

    # A crossing at a quarter of the swing lies a quarter of the ramp before the centre
    assert np.allclose(crossings(time, voltage, 0.3, 1)[0], 600e-12 - RAMP / 4)
    assert np.allclose(crossings(time, voltage, 0.3, -1)[0], 1600e-12 + RAMP / 4)


def test_sample_and_align_find_the_offset():
    print("checking that a PRBS7 line shifted by 5 bits aligns at offset 5 with no errors")
    expected = prbs7_bits(120)
    time, voltage = line(expected[5:], 0.0)
    received = sample_bits(time, voltage, 0.6, BIT / 2 + np.arange(100) * BIT)
    assert np.array_equal(received, expected[5:105])
    offset, errors = align(received, expected, 16, 64)
    assert (offset, errors) == (5, 0)


def test_align_counts_flipped_bits():
    print("checking that two flipped bits count as two errors")
    expected = prbs7_bits(120)
    received = expected.copy()
    received[20] ^= 1
    received[70] ^= 1
    assert align(received, expected, 16, 64) == (0, 2)
    assert align(received, expected, 0, 16) == (0, 0)


def test_align_catches_line_order():
    print("checking that a branch sending inputs 0 and 4 in each other's place fails, and a rotation too")
    msb, _ = gray_planes(prbs7_symbols(64 * 12))
    expected = msb[3::8]
    swapped = expected.reshape(-1, 8)[:, [4, 1, 2, 3, 0, 5, 6, 7]].reshape(-1)
    rotated = expected.reshape(-1, 8)[:, [1, 2, 3, 4, 5, 6, 7, 0]].reshape(-1)
    assert align(expected, expected, 16, 64) == (0, 0)
    assert align(swapped, expected, 16, 64)[1] > 0
    assert align(rotated, expected, 16, 64)[1] > 0


def test_align_refuses_a_constant_line():
    print("checking that a stuck line cannot be aligned")
    expected = np.tile([0, 1], 60)
    with pytest.raises(TimingError):
        align(np.zeros(100, dtype=np.int8), expected, 16, 64)


def test_launch_delays():
    print("checking delays through a clock edge back to the reference rise")
    reference = 200e-12 + np.arange(10) * BIT
    clock = reference + 150e-12
    edges = clock[2:6] + 90e-12
    assert np.allclose(launch_delays(edges, clock, reference), 240e-12)

    # An edge that comes before every clock edge cannot be timed
    with pytest.raises(TimingError):
        launch_delays([100e-12], clock, reference)


def test_capture_margins_in_both_orders():
    print("checking setup and hold around captures early and late in the bit")
    data = np.arange(1, 6) * BIT
    early = data[:-1] + 100e-12
    setup, hold = capture_margins(data, early)
    assert np.allclose(setup, 100e-12) and np.allclose(hold, 400e-12)
    late = data[:-1] + 420e-12
    setup, hold = capture_margins(data, late)
    assert np.allclose(setup, 420e-12) and np.allclose(hold, 80e-12)

    # A capture with no data edge after it gives no margin
    setup, hold = capture_margins(data, [data[-1] + 10e-12, data[0] + 250e-12])
    assert setup.size == 1 and np.allclose(setup, 250e-12)


def test_garbled_inputs_fail():
    print("checking that missing, short or broken waveforms fail")
    with pytest.raises(TimingError):
        crossings([], [], 0.6)
    with pytest.raises(TimingError):
        crossings([0.0, 1e-9, 0.5e-9], [0.0, 1.2, 0.0], 0.6)
    with pytest.raises(TimingError):
        crossings([0.0, 1e-9], [0.0, np.nan], 0.6)
    with pytest.raises(TimingError):
        sample_bits([0.0, 1e-9], [0.0, 1.2], 0.6, [2e-9])
    with pytest.raises(TimingError):
        align([0, 1], prbs7_bits(120), 16, 64)
    with pytest.raises(TimingError):
        launch_delays([], [1e-9], [0.5e-9])
    with pytest.raises(TimingError):
        capture_margins([1e-9], [2e-9])


def test_divided_clock_against_its_source():
    print("checking a word clock that rises 120 ps after every second serial clock rise")
    serial = 200e-12 + np.arange(12) * 4e-9
    word = serial[1::2] + 120e-12
    periods, lags = divided_clock(serial, word, 2)
    assert np.allclose(periods, 8e-9) and np.allclose(lags, 120e-12)

    # Toggling on the serial clock's fall puts the rise about 1.9 ns before the next serial rise
    _, lags = divided_clock(serial, serial[1::2] + 2e-9 + 120e-12, 2)
    assert np.allclose(lags, -1.88e-9)

    # A word clock at the serial rate, or at a quarter of it, is refused
    with pytest.raises(TimingError):
        divided_clock(serial, serial + 120e-12, 2)
    with pytest.raises(TimingError):
        divided_clock(serial, serial[::4] + 120e-12, 2)

    # Missing rises cannot be timed
    with pytest.raises(TimingError):
        divided_clock(serial, [], 2)
    with pytest.raises(TimingError):
        divided_clock([], word, 2)
