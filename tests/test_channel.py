# Channel model checks

import math

import numpy as np
import pytest

import channel

WINDOW = 10.24e-9
STEP = 1e-12
START = 100e-12


@pytest.fixture(scope="module")
def models(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channels")
    channel.write_all(folder)
    return folder


def single_pole_pulse(times, start, delay, pole):
    """Trapezoid pulse through a pure delay and a single pole, in closed form."""
    tau = 1 / (2 * math.pi * pole)
    ramp = channel.EDGE_20_80 / 0.6

    def ramp_response(t):
        t = np.maximum(t, 0)
        return t - tau * (1 - np.exp(-t / tau))

    t = times - start - delay
    return (ramp_response(t) - ramp_response(t - ramp) - ramp_response(t - channel.UI)
            + ramp_response(t - channel.UI - ramp)) / ramp


def synthetic(delay=300e-12, pole=5e9, extra=0.0):
    times = np.arange(int(round(WINDOW / STEP))) * STEP
    frequencies = np.arange(int(round(80e9 * WINDOW)) + 1) / WINDOW
    s21 = np.exp(-2j * math.pi * frequencies * delay) / (1 + 1j * frequencies / pole)
    # The differential source launches half its amplitude into the line.
    received = 0.5 * single_pole_pulse(times, START, delay + extra, pole)
    predicted = channel.predict_pulse(frequencies, s21, times, START)
    return times, received, predicted


# Loss at 8 GHz
@pytest.mark.parametrize("name", ["ch_long", "ch_short"])
def test_loss_at_8ghz(models, name, progress):
    target = channel.CHANNELS[name]["target_db"]
    frequencies, loss = channel.s21_db(models / f"{name}.spice", name, step=200e6, stop=8e9)
    progress(f"{name}: {-loss[-1]:.2f} dB at {frequencies[-1] / 1e9:g} GHz, target {target} dB")
    assert frequencies[-1] == pytest.approx(8e9)
    assert abs(-loss[-1] - target) <= 0.5


# Pulse against FFT
@pytest.mark.parametrize("name", ["ch_long", "ch_short"])
def test_pulse_matches_fft(models, name, progress):
    result = channel.pulse_check(models / f"{name}.spice", name, window=WINDOW, dt=STEP, start=START)
    progress(f"{name}: worst difference {result['worst_share'] * 100:.3f} % of peak, "
             f"alignment {result['delay'] * 1e12:.2f} ps")
    assert result["peak"] > 0.1
    assert result["worst_share"] < 0.05
    assert abs(result["delay"]) < 2e-12


# Comparison on a known answer
def test_comparison_known_answer(progress):
    times, received, predicted = synthetic()
    worst, delay = channel.compare_pulse(times, received, predicted)
    progress(f"single pole: {worst * 100:.3f} % of peak, alignment {delay * 1e12:.3f} ps")
    assert worst < 0.005
    assert abs(delay) < 0.1e-12
    assert np.max(predicted) == pytest.approx(np.max(received), rel=0.005)


def test_comparison_finds_delay(progress):
    times, received, predicted = synthetic(extra=37.3e-12)
    worst, delay = channel.compare_pulse(times, received, predicted)
    progress(f"extra delay: found {delay * 1e12:.2f} ps of 37.3 ps, {worst * 100:.3f} % of peak")
    assert delay == pytest.approx(37.3e-12, abs=0.3e-12)
    assert worst < 0.01


def test_comparison_catches_errors(progress):
    times, received, predicted = synthetic()
    peak = int(np.argmax(received))
    mirrored = np.roll(received[::-1], 2 * peak - len(received) + 1)
    cases = {"double": 2 * received, "negated": -received, "half": 0.5 * received,
             "mirrored": mirrored}
    for label, wrong in cases.items():
        worst, _ = channel.compare_pulse(times, wrong, predicted)
        progress(f"{label}: {worst * 100:.1f} % of peak")
        assert worst > 0.05, label


def test_worst_difference_either_order(progress):
    times, received, predicted = synthetic()
    peak = np.max(predicted)
    early, late = 400, 900
    for small, large in ((early, late), (late, early)):
        disturbed = received.copy()
        disturbed[small] += 0.02 * peak
        disturbed[large] -= 0.06 * peak
        worst, _ = channel.compare_pulse(times, disturbed, predicted)
        progress(f"bumps at {small} and {large} ps: {worst * 100:.2f} % of peak")
        assert worst == pytest.approx(0.06, abs=0.003)


# Bad ngspice output
def test_missing_output_raises(tmp_path):
    with pytest.raises(channel.ChannelCheckError):
        channel.read_table(tmp_path / "absent.txt", 3)


@pytest.mark.parametrize("text", [
    "frequency s21re s21im\n1 0.5 abc\n2 0.4 0.1\n",
    "frequency s21re s21im\n1 0.5\n2 0.4\n",
    "frequency s21re s21im\n1 nan 0\n2 0.4 0.1\n",
    "",
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "s21.txt"
    path.write_text(text)
    with pytest.raises(channel.ChannelCheckError):
        channel.read_table(path, 3)


def test_failed_run_raises(tmp_path, progress):
    broken = tmp_path / "broken.spice"
    broken.write_text("* broken\n.subckt ch_long inp inn outp outn\nxa inp outp missing_line\n.ends ch_long\n")
    with pytest.raises(channel.ChannelCheckError) as failure:
        channel.measure_s21(broken, "ch_long", 1e9, 8e9, folder=tmp_path / "run")
    progress(f"broken deck: {failure.value}")
    with pytest.raises(channel.ChannelCheckError):
        channel.measure_s21(tmp_path / "absent.spice", "ch_long", 1e9, 8e9, folder=tmp_path / "run2")
