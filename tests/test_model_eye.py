"""Model eye tests"""

import math

import numpy as np
import pytest

from measure.prbs import prbs7_symbols, symbol_levels
from model.pulses import (PulseError, PulseSet, peak_distortion_eye, q_factor, read_pulses, sequence_eye,
                          write_pulses)

UI = 62.5e-12
PER_UI = 64
STEP = UI / PER_UI
LENGTH = 8 * PER_UI


def rectangle(cursors):
    """Trace holding cursor value k over the whole of UI k."""
    trace = np.zeros(LENGTH)
    for k, value in cursors.items():
        trace[k * PER_UI:(k + 1) * PER_UI] = value
    return trace


def triangle(peak, centre):
    samples = np.arange(LENGTH)
    return peak * np.clip(1 - np.abs(samples - centre) / PER_UI, 0, None)


def pulse_set(msb_main, lsb_main, msb_post=None, lsb_post=None):
    zero = np.zeros(LENGTH)
    responses = {("msb", "pre"): zero.copy(), ("msb", "main"): msb_main,
                 ("msb", "post"): zero.copy() if msb_post is None else msb_post,
                 ("lsb", "pre"): zero.copy(), ("lsb", "main"): lsb_main,
                 ("lsb", "post"): zero.copy() if lsb_post is None else lsb_post}
    return PulseSet(UI, STEP, -0.2, responses)


def test_q_factor_at_1e12(progress):
    progress("Q at SER 1e-12")
    assert q_factor(1e-12) == pytest.approx(7.034, abs=1e-3)


def test_peak_distortion_rectangle_by_hand(progress):
    progress("peak distortion of a cursor and one post cursor")
    a, b = 0.100, -0.010
    pulses = pulse_set(rectangle({2: 2 * a}), rectangle({2: a}),
                       rectangle({3: 2 * b}), rectangle({3: b}))
    eye = peak_distortion_eye(pulses, noise=1e-3, random_jitter=0.5e-12, deterministic_jitter_ui=0.05)
    # Levels step by a, the post cursor spans 3 |b|, and noise takes Q sigma off each edge
    expected = a - 3 * abs(b) - 2 * q_factor(1e-12) * 1e-3
    assert eye.height == pytest.approx(expected, abs=1e-5)
    assert eye.height == pytest.approx(0.055932, abs=1e-5)


def test_peak_distortion_sign_of_isi(progress):
    progress("post cursor of either sign closes the eye alike")
    a = 0.100
    for b in (-0.010, 0.010):
        pulses = pulse_set(rectangle({2: 2 * a}), rectangle({2: a}),
                           rectangle({3: 2 * b}), rectangle({3: b}))
        eye = peak_distortion_eye(pulses, noise=0.0, random_jitter=0.0, deterministic_jitter_ui=0.0)
        assert eye.height == pytest.approx(a - 3 * abs(b), abs=1e-6)


def test_peak_distortion_inverted_cursor(progress):
    progress("an inverted cursor gives no open eye")
    pulses = pulse_set(rectangle({2: -0.2}), rectangle({2: -0.1}))
    eye = peak_distortion_eye(pulses, noise=0.0, random_jitter=0.0, deterministic_jitter_ui=0.0)
    # Every level lands below level 0, by up to three steps
    assert eye.height == pytest.approx(-0.3, abs=1e-6)


def test_peak_distortion_triangle_jitter(progress):
    progress("jitter on a triangular pulse")
    peak = 0.300
    centre = 3 * PER_UI
    pulses = pulse_set(triangle(2 * peak, centre), triangle(peak, centre))
    noise, jitter, window = 1e-3, 0.5e-12, 0.05
    eye = peak_distortion_eye(pulses, noise=noise, random_jitter=jitter, deterministic_jitter_ui=window)

    # At the peak the dual-Dirac edges sit 0.025 UI out, where one neighbour adds its ISI
    q = q_factor(1e-12)
    slope = peak / UI
    edge = window / 2
    heights = []
    for i in range(3):
        top_sigma = math.hypot(noise, (i + 1) * slope * jitter)
        bottom_sigma = math.hypot(noise, (3 - i) * slope * jitter)
        heights.append(peak * (1 - edge) - 3 * peak * edge - q * (top_sigma + bottom_sigma))
    assert eye.height == pytest.approx(min(heights), abs=1e-5)
    assert eye.phase_ui == pytest.approx(3.0, abs=1e-9)


@pytest.mark.parametrize("msb_weight, worst_eye, worst", [(1.8, 1, 0.8), (2.4, 0, 1.0)])
def test_peak_distortion_picks_worst_eye(progress, msb_weight, worst_eye, worst):
    progress(f"MSB at {msb_weight} LSB: eye {worst_eye} is the worst")
    a = 0.1
    pulses = pulse_set(rectangle({2: msb_weight * a}), rectangle({2: a}))
    eye = peak_distortion_eye(pulses, noise=0.0, random_jitter=0.0, deterministic_jitter_ui=0.0)
    assert eye.height == pytest.approx(worst * a, abs=1e-6)
    assert int(np.argmin(eye.heights)) == worst_eye or eye.heights[worst_eye] == pytest.approx(eye.height)


@pytest.mark.parametrize("msb_weight, worst", [(1.8, 0.8), (2.4, 1.0)])
def test_sequence_eye_picks_worst_eye(progress, msb_weight, worst):
    progress(f"superposed PRBS7 eye, MSB at {msb_weight} LSB")
    a = 0.1
    pulses = pulse_set(rectangle({2: msb_weight * a}), rectangle({2: a}))
    levels = symbol_levels(prbs7_symbols(127))
    result = sequence_eye(pulses, levels)
    assert result.bit_errors == 0
    assert result.eye_height_mv == pytest.approx(worst * a * 1e3, abs=0.01)


def test_sequence_eye_with_isi(progress):
    progress("superposed PRBS7 eye with a post cursor")
    a, b = 0.1, -0.01
    pulses = pulse_set(rectangle({2: 2 * a}), rectangle({2: a}), rectangle({3: 2 * b}), rectangle({3: b}))
    result = sequence_eye(pulses, symbol_levels(prbs7_symbols(127)))
    # PRBS7 holds every pair of adjacent levels, so the worst case of one post cursor is reached
    assert result.eye_height_mv == pytest.approx((a - 3 * abs(b)) * 1e3, abs=0.01)


def test_pulse_file_round_trip(tmp_path, progress):
    progress("pulse file written and read back")
    pulses = pulse_set(triangle(0.2, 100), triangle(0.1, 100), rectangle({3: -0.02}), rectangle({3: -0.01}))
    path = tmp_path / "pulses.csv"
    write_pulses(path, pulses, {"corner": "tt"})
    back = read_pulses(path)
    assert back.per_ui == PER_UI
    assert back.base == pytest.approx(-0.2)
    assert back.facts["corner"] == "tt"
    np.testing.assert_allclose(back.responses[("msb", "main")], pulses.responses[("msb", "main")], atol=1e-8)


def test_pulse_file_missing(tmp_path, progress):
    progress("missing pulse file fails")
    with pytest.raises(PulseError):
        read_pulses(tmp_path / "none.csv")


@pytest.mark.parametrize("damage", ["value", "column", "header", "empty", "nan", "step"])
def test_pulse_file_garbled(tmp_path, progress, damage):
    progress(f"garbled pulse file ({damage}) fails")
    pulses = pulse_set(triangle(0.2, 100), triangle(0.1, 100))
    path = tmp_path / "pulses.csv"
    write_pulses(path, pulses)
    lines = path.read_text().splitlines()
    first = next(i for i, line in enumerate(lines) if line.startswith("time_ps")) + 1
    if damage == "value":
        lines[first + 5] = lines[first + 5].replace(",", ",x", 1)
    elif damage == "column":
        lines[first - 1] = lines[first - 1].replace("lsb_post", "lsb_tail")
    elif damage == "header":
        lines = [line for line in lines if not line.startswith("# step_ps")]
    elif damage == "empty":
        lines = lines[:first]
    elif damage == "nan":
        lines[first + 5] = lines[first + 5].rsplit(",", 1)[0] + ",nan"
    elif damage == "step":
        del lines[first + 10]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PulseError):
        read_pulses(path)
