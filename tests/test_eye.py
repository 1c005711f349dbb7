"""Slicer, eye and raw reader tests"""

import struct

import numpy as np
import pytest

from measure.eye import EyeError, measure_eye
from measure.prbs import prbs7_symbols, symbol_levels
from measure.raw import RawError, read_raw, read_transient

UI = 62.5e-12
RISE = 0.3 * UI
DELAY = 1.234e-9
SYMBOLS = 200
FIRST = 40
EVEN = (-0.150, -0.050, 0.050, 0.150)
LOW_FIRST = (-0.150, -0.060, 0.040, 0.150)
HIGH_FIRST = (-0.150, -0.040, 0.060, 0.150)


def waveform(levels, volts, delay=DELAY, rise=RISE):
    """Piecewise-linear PAM4 with straight edges of length rise, starting at delay."""
    values = np.asarray(volts)[levels]
    times = [0.0]
    points = [values[0]]
    for k in range(1, len(levels)):
        start = delay + k * UI
        times += [start, start + rise]
        points += [values[k - 1], values[k]]
    times.append(delay + len(levels) * UI)
    points.append(values[-1])
    return np.array(times), np.array(points)


def expected_width(volts, eye, rise=RISE):
    """Open span at the eye's centre threshold when every edge is straight."""
    threshold = (volts[eye] + volts[eye + 1]) / 2
    fractions = [(threshold - a) / (b - a) for a in volts for b in volts
                 if min(a, b) < threshold < max(a, b)]
    return 1 - rise / UI * (max(fractions) - min(fractions))


@pytest.fixture(scope="module")
def sent():
    return symbol_levels(prbs7_symbols(SYMBOLS))


def test_even_eye(sent):
    print("slicing an even eye with known height, width and latency")
    time, voltage = waveform(sent, EVEN)
    result = measure_eye(time, voltage, UI, sent, FIRST)
    print(f"height {result.eye_height_mv:.2f} mV, width {result.eye_width_ui:.3f} UI, "
          f"latency {result.latency_ps:.2f} ps")
    assert result.bit_errors == 0
    assert result.bits_compared == 254
    assert result.first_symbol == FIRST
    assert result.eye_height_mv == pytest.approx(100.0, abs=0.5)
    assert result.eye_width_ui == pytest.approx(1 - RISE / UI * 2 / 3, abs=0.02)
    assert result.eye_width_ui == pytest.approx(0.8, abs=0.02)
    assert result.latency_ps == pytest.approx((DELAY + (UI + RISE) / 2) * 1e12, abs=1.0)
    assert result.thresholds_mv == pytest.approx((-100, 0, 100), abs=0.5)


def test_latency_follows_delay(sent):
    print("moving the waveform by 7.3 UI must move the latency by the same")
    shift = 7.3 * UI
    base = measure_eye(*waveform(sent, EVEN), UI, sent, FIRST)
    later = measure_eye(*waveform(sent, EVEN, delay=DELAY + shift), UI, sent, FIRST)
    assert later.latency_ps - base.latency_ps == pytest.approx(shift * 1e12, abs=1.0)


def test_slower_edges_narrow_the_eye(sent):
    print("doubling the edge length must narrow the eye as predicted")
    result = measure_eye(*waveform(sent, EVEN, rise=2 * RISE), UI, sent, FIRST)
    assert result.eye_width_ui == pytest.approx(1 - 2 * RISE / UI * 2 / 3, abs=0.02)
    assert result.eye_height_mv == pytest.approx(100.0, abs=0.5)


@pytest.mark.parametrize("volts, worst_eye", [(LOW_FIRST, 0), (HIGH_FIRST, 2)])
def test_unequal_eyes(sent, volts, worst_eye):
    print(f"unequal eyes, worst is eye {worst_eye}")
    result = measure_eye(*waveform(sent, volts), UI, sent, FIRST)
    heights = [1e3 * (volts[i + 1] - volts[i]) for i in range(3)]
    widths = [expected_width(volts, i) for i in range(3)]
    print(f"heights {result.heights_mv}, widths {result.widths_ui}")
    assert result.heights_mv == pytest.approx(heights, abs=0.5)
    assert result.widths_ui == pytest.approx(widths, abs=0.02)
    assert result.eye_height_mv == pytest.approx(90.0, abs=0.5)
    assert result.eye_width_ui == pytest.approx(0.79, abs=0.02)
    assert int(np.argmin(result.heights_mv)) == worst_eye
    assert int(np.argmin(result.widths_ui)) == worst_eye
    assert result.bit_errors == 0


@pytest.mark.parametrize("true_level, sent_level, errors", [(2, 1, 1), (2, 0, 2), (3, 0, 1), (0, 3, 1)])
def test_wrong_symbol_counts_gray_bits(sent, true_level, sent_level, errors):
    print(f"one level {true_level} received where {sent_level} was sent: {errors} bit errors")
    index = FIRST + int(np.flatnonzero(sent[FIRST:FIRST + 127] == sent_level)[3])
    received = sent.copy()
    received[index] = true_level
    result = measure_eye(*waveform(received, EVEN), UI, sent, FIRST)
    assert result.bit_errors == errors
    assert result.eye_height_mv <= 0


def test_inverted_waveform_fails(sent):
    print("an inverted waveform must give many errors")
    time, voltage = waveform(sent, EVEN)
    result = measure_eye(time, -voltage, UI, sent, FIRST)
    print(f"{result.bit_errors} errors")
    assert result.bit_errors > 60
    assert result.eye_height_mv < 0


def test_slipped_symbols_fail(sent):
    print("comparing against the wrong symbols must give errors")
    time, voltage = waveform(sent, EVEN)
    result = measure_eye(time, voltage, UI, np.roll(sent, 1) ^ 1, FIRST)
    assert result.bit_errors > 0


def test_bad_waveforms_raise(sent):
    print("missing, short, garbled or non-increasing waveforms must raise")
    time, voltage = waveform(sent, EVEN)
    with pytest.raises(EyeError):
        measure_eye(np.array([]), np.array([]), UI, sent, FIRST)
    with pytest.raises(EyeError):
        measure_eye(time[: len(time) // 2], voltage[: len(time) // 2], UI, sent, FIRST)
    garbled = voltage.copy()
    garbled[100] = np.nan
    with pytest.raises(EyeError):
        measure_eye(time, garbled, UI, sent, FIRST)
    with pytest.raises(EyeError):
        measure_eye(time[::-1], voltage, UI, sent, FIRST)
    with pytest.raises(EyeError):
        measure_eye(time, voltage, UI, sent, SYMBOLS - 100)
    with pytest.raises(EyeError):
        measure_eye(time, np.zeros_like(voltage), UI, np.zeros_like(sent), FIRST)


def write_raw(path, names, columns, binary=True, points=None):
    """A raw file laid out as ngspice writes it."""
    points = len(columns[0]) if points is None else points
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{i}\t{name}\t{'time' if i == 0 else 'voltage'}" for i, name in enumerate(names)]
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            for row in zip(*columns):
                handle.write(struct.pack(f"<{len(row)}d", *row))
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for k, row in enumerate(zip(*columns)):
                handle.write(f" {k}\t{row[0]:.15e}\n".encode())
                for value in row[1:]:
                    handle.write(f"\t{value:.15e}\n".encode())
                handle.write(b"\n")


@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    print(f"reading a {'binary' if binary else 'ascii'} raw file")
    time = np.linspace(0, 1e-9, 11)
    columns = [time, np.sin(time * 1e9), -time]
    path = tmp_path / "wave.raw"
    write_raw(path, ["time", "v(farp)", "v(farn)"], columns, binary)
    plot = read_transient(path)
    assert plot.points == 11
    assert np.allclose(plot["v(farp)"], columns[1])
    assert np.allclose(plot["V(FARN)"], columns[2])


def test_raw_missing_empty_or_garbled(tmp_path):
    print("missing, empty, truncated or garbled raw files must raise")
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")
    empty = tmp_path / "empty.raw"
    empty.write_bytes(b"")
    with pytest.raises(RawError):
        read_raw(empty)
    columns = [np.linspace(0, 1e-9, 11), np.ones(11)]
    truncated = tmp_path / "truncated.raw"
    write_raw(truncated, ["time", "v(a)"], columns, points=20)
    with pytest.raises(RawError):
        read_raw(truncated)
    ascii_short = tmp_path / "short.raw"
    write_raw(ascii_short, ["time", "v(a)"], columns, binary=False, points=20)
    with pytest.raises(RawError):
        read_raw(ascii_short)
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(b"\x00\xff garbage without a header\n" * 4)
    with pytest.raises(RawError):
        read_raw(garbled)
    text = tmp_path / "text.raw"
    write_raw(text, ["time", "v(a)"], columns, binary=False)
    text.write_text(text.read_text().replace("1.000000000000000e+00", "nonsense", 1))
    with pytest.raises(RawError):
        read_raw(text)
