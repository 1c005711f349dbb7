"""Pulse responses and PAM4 eyes"""

import math
import os
from dataclasses import dataclass

import numpy as np

from measure.eye import measure_eye

PLANES = ("msb", "lsb")
TAPS = ("pre", "main", "post")
COLUMNS = tuple(f"{plane}_{tap}" for plane in PLANES for tap in TAPS)
HEADER_KEYS = ("unit_interval_ps", "step_ps", "base_mv")
MIN_SAMPLES_PER_UI = 16

# Statistical assumptions of the specification's model row
NOISE_V_RMS = 1e-3
RANDOM_JITTER_S_RMS = 0.5e-12
DETERMINISTIC_JITTER_UI = 0.05
TARGET_SER = 1e-12


class PulseError(Exception):
    pass


@dataclass
class PulseSet:
    """Far-end response of each tap and plane to its own one-UI bit, aligned to the symbol that it carries."""

    unit_interval: float
    step: float
    base: float
    responses: dict
    facts: dict = None

    def __post_init__(self):
        if not (self.unit_interval > 0 and self.step > 0):
            raise PulseError("unit interval and step must be positive")
        ratio = self.unit_interval / self.step
        if abs(ratio - round(ratio)) > 1e-6 or round(ratio) < MIN_SAMPLES_PER_UI:
            raise PulseError(f"step {self.step * 1e12:.4f} ps does not divide the UI into "
                             f"{MIN_SAMPLES_PER_UI} or more samples")
        lengths = set()
        for column in COLUMNS:
            plane, tap = column.split("_")
            if (plane, tap) not in self.responses:
                raise PulseError(f"no response for {column}")
            response = np.asarray(self.responses[(plane, tap)], dtype=float)
            if response.ndim != 1 or not np.all(np.isfinite(response)):
                raise PulseError(f"response {column} is not a finite trace")
            self.responses[(plane, tap)] = response
            lengths.add(response.size)
        if len(lengths) != 1 or lengths.pop() < 2 * self.per_ui:
            raise PulseError("responses differ in length or are shorter than two UI")
        if not math.isfinite(self.base):
            raise PulseError("base level is not finite")
        self.facts = dict(self.facts or {})

    @property
    def per_ui(self):
        return int(round(self.unit_interval / self.step))

    def symbol_response(self, plane):
        return sum(self.responses[(plane, tap)] for tap in TAPS)

    def cursors(self, plane):
        """Symbol response cut into UI-long rows: row k holds cursor k at every phase."""
        response = self.symbol_response(plane)
        rows = math.ceil(response.size / self.per_ui)
        padded = np.zeros(rows * self.per_ui)
        padded[:response.size] = response
        return padded.reshape(rows, self.per_ui)

    def settled(self, level):
        """Level reached when one symbol repeats for ever."""
        bits = {"msb": level >> 1, "lsb": level & 1}
        return self.base + sum(bits[plane] * self.symbol_response(plane).sum() / self.per_ui
                               for plane in PLANES)


def write_pulses(path, pulses, facts=None):
    facts = dict(facts or {})
    with open(path, "w") as handle:
        handle.write("# pulse responses at the far end\n")
        for key, value in facts.items():
            handle.write(f"# {key} {value}\n")
        handle.write(f"# unit_interval_ps {pulses.unit_interval * 1e12:.6f}\n")
        handle.write(f"# step_ps {pulses.step * 1e12:.9f}\n")
        handle.write(f"# base_mv {pulses.base * 1e3:.6f}\n")
        handle.write("time_ps," + ",".join(COLUMNS) + "\n")
        columns = [pulses.responses[tuple(c.split("_"))] for c in COLUMNS]
        for k in range(columns[0].size):
            values = ",".join(f"{column[k] * 1e3:.6f}" for column in columns)
            handle.write(f"{k * pulses.step * 1e12:.6f},{values}\n")


def read_pulses(path):
    if not os.path.isfile(path):
        raise PulseError(f"pulse file missing: {path}")
    facts = {}
    rows = []
    header = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line:
                continue
            if line.startswith("#"):
                key, _, value = line[1:].strip().partition(" ")
                facts[key] = value.strip()
                continue
            if header is None:
                header = line.split(",")
                if tuple(header) != ("time_ps",) + COLUMNS:
                    raise PulseError(f"{path}: columns {header} are not time_ps and {', '.join(COLUMNS)}")
                continue
            fields = line.split(",")
            if len(fields) != len(header):
                raise PulseError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise PulseError(f"{path}:{number}: garbled value") from error
    if header is None or not rows:
        raise PulseError(f"{path}: no pulse data")
    for key in HEADER_KEYS:
        if key not in facts:
            raise PulseError(f"{path}: header lacks {key}")
    try:
        unit_interval = float(facts["unit_interval_ps"]) * 1e-12
        step = float(facts["step_ps"]) * 1e-12
        base = float(facts["base_mv"]) * 1e-3
    except ValueError as error:
        raise PulseError(f"{path}: garbled header value") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PulseError(f"{path}: values that are not finite")
    if not np.allclose(np.diff(data[:, 0]), step * 1e12, rtol=1e-6, atol=1e-6):
        raise PulseError(f"{path}: time column does not advance by step_ps")
    responses = {tuple(column.split("_")): data[:, i + 1] * 1e-3 for i, column in enumerate(COLUMNS)}
    return PulseSet(unit_interval, step, base, responses, facts)


def superpose(pulses, levels, periods=3):
    """Far-end voltage for a symbol sequence repeated cyclically, one row of samples per symbol."""
    levels = np.asarray(levels, dtype=int)
    if levels.ndim != 1 or levels.size < 2 or np.any((levels < 0) | (levels > 3)):
        raise PulseError("symbol levels must be a sequence of 0..3")
    sequence = np.tile(levels, periods)
    voltage = np.full((sequence.size, pulses.per_ui), pulses.base)
    for plane, bits in (("msb", sequence >> 1), ("lsb", sequence & 1)):
        for k, cursor in enumerate(pulses.cursors(plane)):
            voltage += np.roll(bits, k)[:, None] * cursor[None, :]
    return voltage


def sequence_eye(pulses, levels):
    """Eye over one period of a cyclic symbol sequence, sliced as the lane slices its far end."""
    levels = np.asarray(levels, dtype=int)
    rows = superpose(pulses, levels, periods=3)
    voltage = rows.ravel()
    time = np.arange(voltage.size) * pulses.step
    return measure_eye(time, voltage, pulses.unit_interval, np.tile(levels, 3), levels.size, levels.size)


def q_factor(ser):
    """One-sided Gaussian tail: the number of sigmas beyond which the probability is ser."""
    if not 0 < ser < 0.5:
        raise PulseError(f"error rate {ser} outside (0, 0.5)")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if 0.5 * math.erfc(middle / math.sqrt(2)) > ser:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclass
class PeakDistortion:
    height: float
    heights: tuple
    phase_ui: float
    q: float
    noise: float
    random_jitter: float
    deterministic_jitter_ui: float
    ser: float

    def assumptions(self):
        return (f"SER {self.ser:g} (Q {self.q:.3f}), {self.noise * 1e3:g} mV rms noise, "
                f"{self.random_jitter * 1e12:g} ps rms RJ, {self.deterministic_jitter_ui:g} UI DJ "
                "(dual-Dirac)")


def eye_edges(pulses):
    """Worst-case top and bottom of each eye at every sampling position, by peak distortion."""
    msb, lsb = pulses.cursors("msb"), pulses.cursors("lsb")
    contribution = np.stack([(level >> 1) * msb + (level & 1) * lsb for level in range(4)])
    lowest = contribution.min(axis=0)
    highest = contribution.max(axis=0)
    others_low = lowest.sum(axis=0)[None, :] - lowest
    others_high = highest.sum(axis=0)[None, :] - highest
    tops = np.stack([contribution[eye + 1:].min(axis=0) + others_low for eye in range(3)])
    bottoms = np.stack([contribution[:eye + 1].max(axis=0) + others_high for eye in range(3)])
    size = msb.size
    return tops.reshape(3, size), bottoms.reshape(3, size)


def _window_extreme(trace, slope, positions, offsets, worst):
    """Worst value of a trace over a jitter window, and the slope where it occurs."""
    samples = np.arange(trace.size)
    instants = positions[:, None] + offsets[None, :]
    values = np.interp(instants, samples, trace)
    index = worst(values, axis=1)
    chosen = np.take_along_axis(values, index[:, None], axis=1)[:, 0]
    where = np.take_along_axis(instants, index[:, None], axis=1)[:, 0]
    return chosen, np.interp(where, samples, slope)


def margins(pulses, noise=NOISE_V_RMS, random_jitter=RANDOM_JITTER_S_RMS,
            deterministic_jitter_ui=DETERMINISTIC_JITTER_UI, ser=TARGET_SER):
    """Top and bottom of each eye, after jitter, with the Gaussian sigma at each edge."""
    tops, bottoms = eye_edges(pulses)
    half = deterministic_jitter_ui / 2 * pulses.per_ui
    reach = int(math.ceil(half)) + 1
    positions = np.arange(reach, tops.shape[1] - reach, dtype=float)
    offsets = np.linspace(-half, half, 9)
    result = []
    for eye in range(3):
        top_slope = np.gradient(tops[eye], pulses.step)
        bottom_slope = np.gradient(bottoms[eye], pulses.step)
        top, top_rate = _window_extreme(tops[eye], top_slope, positions, offsets, np.argmin)
        bottom, bottom_rate = _window_extreme(bottoms[eye], bottom_slope, positions, offsets, np.argmax)
        top_sigma = np.sqrt(noise ** 2 + (top_rate * random_jitter) ** 2)
        bottom_sigma = np.sqrt(noise ** 2 + (bottom_rate * random_jitter) ** 2)
        result.append((top, top_sigma, bottom, bottom_sigma))
    return positions, result


def peak_distortion_eye(pulses, noise=NOISE_V_RMS, random_jitter=RANDOM_JITTER_S_RMS,
                        deterministic_jitter_ui=DETERMINISTIC_JITTER_UI, ser=TARGET_SER):
    """Worst of the three eyes at the SER target, at the sampling phase where that worst is largest."""
    q = q_factor(ser)
    positions, edges = margins(pulses, noise, random_jitter, deterministic_jitter_ui, ser)
    heights = np.stack([(top - q * top_sigma) - (bottom + q * bottom_sigma)
                        for top, top_sigma, bottom, bottom_sigma in edges])
    worst = heights.min(axis=0)
    best = int(np.argmax(worst))
    return PeakDistortion(
        height=float(worst[best]),
        heights=tuple(float(h) for h in heights[:, best]),
        phase_ui=float(positions[best] / pulses.per_ui),
        q=q, noise=noise, random_jitter=random_jitter,
        deterministic_jitter_ui=deterministic_jitter_ui, ser=ser)


def bathtub(pulses, noise=NOISE_V_RMS, random_jitter=RANDOM_JITTER_S_RMS,
            deterministic_jitter_ui=DETERMINISTIC_JITTER_UI, ser=TARGET_SER, span_ui=1.0):
    """Estimated SER of each eye against sampling phase, thresholds at each eye's best centre."""
    q = q_factor(ser)
    positions, edges = margins(pulses, noise, random_jitter, deterministic_jitter_ui, ser)
    best = peak_distortion_eye(pulses, noise, random_jitter, deterministic_jitter_ui, ser)
    centre = best.phase_ui * pulses.per_ui
    keep = np.abs(positions - centre) <= span_ui / 2 * pulses.per_ui
    index = int(np.argmin(np.abs(positions - centre)))
    curves = []
    for top, top_sigma, bottom, bottom_sigma in edges:
        upper = top[index] - q * top_sigma[index]
        lower = bottom[index] + q * bottom_sigma[index]
        threshold = (upper + lower) / 2
        rate = (0.5 * _erfc((top - threshold) / (top_sigma * math.sqrt(2)))
                + 0.5 * _erfc((threshold - bottom) / (bottom_sigma * math.sqrt(2))))
        curves.append(np.clip(rate[keep], 1e-300, 1.0))
    return (positions[keep] - centre) / pulses.per_ui, curves


def _erfc(values):
    return np.array([math.erfc(v) for v in np.ravel(values)]).reshape(np.shape(values))
