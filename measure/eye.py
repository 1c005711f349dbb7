"""PAM4 slicer and eye"""

from dataclasses import dataclass

import numpy as np

from measure.prbs import level_bits

COMPARED_SYMBOLS = 127
PHASE_STEPS = 64
PLATEAU_V = 1e-5


class EyeError(Exception):
    pass


@dataclass
class EyeResult:
    bit_errors: int
    bits_compared: int
    latency_ps: float
    first_symbol: int
    eye_height_mv: float
    eye_width_ui: float
    heights_mv: tuple
    widths_ui: tuple
    thresholds_mv: tuple


def _check_waveform(time, voltage, ui):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 16:
        raise EyeError("waveform missing, short or of unequal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise EyeError("waveform holds values that are not finite")
    if np.any(np.diff(time) <= 0):
        raise EyeError("waveform time does not increase")
    if not ui > 0:
        raise EyeError("unit interval must be positive")
    return time, voltage


def _samples(time, voltage, delays, indices, ui):
    instants = delays[:, None] + indices[None, :] * ui
    return np.interp(instants, time, voltage)


def _eye_edges(samples, levels):
    """Per eye i: lowest sample of levels above i and highest of levels up to i."""
    tops = np.stack([samples[..., levels > i].min(axis=-1) for i in range(3)], axis=-1)
    bottoms = np.stack([samples[..., levels <= i].max(axis=-1) for i in range(3)], axis=-1)
    return tops, bottoms


def find_latency(time, voltage, ui, levels, first_symbol, count=COMPARED_SYMBOLS):
    """Delay from a symbol's launch to the centre of its far-end eye."""
    time, voltage = _check_waveform(time, voltage, ui)
    levels = np.asarray(levels)
    if first_symbol < 0 or first_symbol + count > len(levels):
        raise EyeError("compared symbols fall outside the sent ones")
    indices = np.arange(first_symbol, first_symbol + count)
    compared = levels[indices]
    if len(set(compared.tolist())) != 4:
        raise EyeError("compared symbols do not hold all four levels")

    # Scan delays by correlation
    latest = time[-1] - indices[-1] * ui
    earliest = max(0.0, time[0] - indices[0] * ui)
    if latest <= earliest:
        raise EyeError("waveform too short for the compared symbols")
    delays = np.arange(earliest, latest, ui / PHASE_STEPS)
    samples = _samples(time, voltage, delays, indices, ui)
    centred = samples - samples.mean(axis=1, keepdims=True)
    sent = compared - compared.mean()
    spread = np.sqrt((centred ** 2).sum(axis=1) * (sent ** 2).sum())
    correlation = np.where(spread > 0, centred @ sent / np.where(spread > 0, spread, 1), -1)
    coarse = delays[np.argmax(correlation)]

    # Refine by fewest errors, then by worst eye height
    window = delays[np.abs(delays - coarse) <= ui]
    samples = _samples(time, voltage, window, indices, ui)
    tops, bottoms = _eye_edges(samples, compared)
    worst = (tops - bottoms).min(axis=1)
    errors = np.array([_bit_errors(row, compared)[0] for row in samples])
    candidates = errors == errors.min()
    best = int(np.argmax(np.where(candidates, worst, -np.inf)))

    # Take the middle of a flat optimum, not its first phase
    flat = candidates & (worst >= worst[best] - PLATEAU_V)
    left, right = best, best
    while left > 0 and flat[left - 1]:
        left -= 1
    while right + 1 < len(flat) and flat[right + 1]:
        right += 1
    return float(window[(left + right) // 2])


def _bit_errors(samples, compared):
    """Gray bit errors with thresholds halfway between the level medians."""
    medians = np.array([np.median(samples[compared == level]) for level in range(4)])
    thresholds = (medians[:-1] + medians[1:]) / 2
    decided = (samples[:, None] > thresholds[None, :]).sum(axis=1)
    errors = int(np.count_nonzero(level_bits(decided) != level_bits(compared)))
    return errors, thresholds


def _width(time, voltage, ui, indices, compared, centre, eye, threshold):
    """Open span around the centre phase at which slicer eye decides every symbol right."""
    offsets = np.arange(-PHASE_STEPS, PHASE_STEPS + 1) * ui / (2 * PHASE_STEPS)
    samples = _samples(time, voltage, centre + offsets, indices, ui)
    above = compared > eye
    correct = np.all(np.where(above, samples > threshold, samples < threshold), axis=1)
    middle = PHASE_STEPS
    if not correct[middle]:
        return 0.0
    right = middle
    while right + 1 < len(correct) and correct[right + 1]:
        right += 1
    left = middle
    while left > 0 and correct[left - 1]:
        left -= 1
    return (right - left) / (2 * PHASE_STEPS)


def measure_eye(time, voltage, ui, levels, first_symbol, count=COMPARED_SYMBOLS):
    """Slice the far-end voltage and compare the sent symbols from first_symbol on."""
    time, voltage = _check_waveform(time, voltage, ui)
    levels = np.asarray(levels)
    latency = find_latency(time, voltage, ui, levels, first_symbol, count)
    indices = np.arange(first_symbol, first_symbol + count)
    compared = levels[indices]

    # Take eye edges at the chosen phase
    samples = _samples(time, voltage, np.array([latency]), indices, ui)[0]
    tops, bottoms = _eye_edges(samples, compared)
    heights = tops - bottoms

    # Slice between level medians, so a wrong symbol cannot move the thresholds
    errors, thresholds = _bit_errors(samples, compared)

    widths = [_width(time, voltage, ui, indices, compared, latency, eye, thresholds[eye])
              for eye in range(3)]
    return EyeResult(
        bit_errors=errors,
        bits_compared=2 * count,
        latency_ps=latency * 1e12,
        first_symbol=int(first_symbol),
        eye_height_mv=float(heights.min()) * 1e3,
        eye_width_ui=float(min(widths)),
        heights_mv=tuple(float(h) * 1e3 for h in heights),
        widths_ui=tuple(widths),
        thresholds_mv=tuple(float(t) * 1e3 for t in thresholds),
    )
