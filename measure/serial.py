"""Serial line timing"""

import numpy as np


class TimingError(Exception):
    pass


def _waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise TimingError("waveform missing, short or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise TimingError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise TimingError("waveform time does not increase")
    return time, voltage


def crossings(time, voltage, level, direction=0):
    """Interpolated times where voltage crosses level: rising for direction 1, falling for -1, both for 0."""
    time, voltage = _waveform(time, voltage)
    above = voltage >= level
    index = np.flatnonzero(above[:-1] != above[1:])
    rising = above[index + 1]
    if direction > 0:
        index = index[rising]
    elif direction < 0:
        index = index[~rising]
    v0, v1 = voltage[index], voltage[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def sample_bits(time, voltage, level, instants):
    """Logic value of voltage against level at each instant."""
    time, voltage = _waveform(time, voltage)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise TimingError("sample instant outside the waveform")
    return (np.interp(instants, time, voltage) > level).astype(np.int8)


def align(received, expected, first, count):
    """Offset o with received[n - o] compared to expected[n] for n in first .. first + count - 1.

    Returns (offset, errors) for the offset with fewest errors, and fails when two offsets tie.
    """
    received = np.asarray(received, dtype=np.int8)
    expected = np.asarray(expected, dtype=np.int8)
    if count < 1 or first < 0 or first + count > expected.size:
        raise TimingError("compared bits fall outside the expected sequence")
    wanted = expected[first:first + count]
    results = []
    for offset in range(first + count - received.size, first + 1):
        start = first - offset
        errors = int(np.count_nonzero(received[start:start + count] != wanted))
        results.append((errors, offset))
    if not results:
        raise TimingError("too few received bits to compare")
    results.sort()
    if len(results) > 1 and results[1][0] == results[0][0]:
        raise TimingError(f"received bits match offsets {results[0][1]} and {results[1][1]} equally")
    return results[0][1], results[0][0]


def launch_delays(edges, clock_edges, reference_rises):
    """Delay of each edge from the reference rise before the clock edge before it."""
    edges = np.asarray(edges, dtype=float)
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    reference_rises = np.sort(np.asarray(reference_rises, dtype=float))
    if edges.size == 0 or clock_edges.size == 0 or reference_rises.size == 0:
        raise TimingError("no edges to time")
    clock = np.searchsorted(clock_edges, edges, side="right") - 1
    if np.any(clock < 0):
        raise TimingError("an edge comes before every clock edge")
    reference = np.searchsorted(reference_rises, clock_edges[clock], side="right") - 1
    if np.any(reference < 0):
        raise TimingError("a clock edge comes before every reference rise")
    return edges - reference_rises[reference]


def capture_margins(data_edges, captures):
    """Setup (capture less the data edge before it) and hold (next data edge less the capture) of each
    capture that has data edges on both sides."""
    data_edges = np.sort(np.asarray(data_edges, dtype=float))
    captures = np.asarray(captures, dtype=float)
    after = np.searchsorted(data_edges, captures, side="right")
    inside = (after > 0) & (after < data_edges.size)
    if not np.any(inside):
        raise TimingError("no capture has data edges on both sides")
    setup = captures[inside] - data_edges[after[inside] - 1]
    hold = data_edges[after[inside]] - captures[inside]
    return setup, hold


def divided_clock(fast_rises, slow_rises, factor):
    """Periods of a clock divided by factor from a faster one, and the lag of each of its rises behind the
    nearest rise of the faster clock. Fails unless every rise falls on every factor-th faster rise."""
    fast_rises = np.sort(np.asarray(fast_rises, dtype=float))
    slow_rises = np.sort(np.asarray(slow_rises, dtype=float))
    if fast_rises.size < 2 or slow_rises.size < 2:
        raise TimingError("too few clock rises to time")
    fast_period = float(np.median(np.diff(fast_rises)))
    inside = (slow_rises > fast_rises[0] - fast_period / 2) & (slow_rises < fast_rises[-1] + fast_period / 2)
    slow_rises = slow_rises[inside]
    if slow_rises.size < 2:
        raise TimingError("too few divided rises inside the faster clock's run")

    # Nearest faster rise of each divided rise
    nearest = np.argmin(np.abs(slow_rises[:, None] - fast_rises[None, :]), axis=1)
    lags = slow_rises - fast_rises[nearest]
    steps = np.diff(nearest)
    if np.any(steps != factor):
        raise TimingError(f"divided rises lie {sorted(set(steps.tolist()))} faster periods apart, not {factor}")
    return np.diff(slow_rises), lags
