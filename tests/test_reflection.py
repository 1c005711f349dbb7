"""Reflection bench tests"""

import numpy as np
import pytest

import benches.tdr as tdr
from measure.reflection import ReflectionError, arrival, step_reflection, waves

STEP = 1e-12
EDGE = 40e-12
START = 100e-12
STOP = 2000e-12


def ramp(time, at, height=1.0):
    return height * np.clip((time - at) / EDGE + 0.5, 0, 1)


def port(echoes, height=0.2):
    """Port voltage and current for a matched launch at START and echoes of (time, share) after it."""
    time = np.arange(0, STOP + STEP / 2, STEP)
    leaving = ramp(time, START + EDGE, height)
    arriving = sum((share * ramp(time, START + EDGE + delay, height) for delay, share in echoes),
                   np.zeros_like(time))
    return time, leaving + arriving, (leaving - arriving) / 100


def test_resistive_load_in_both_directions(progress):
    time = np.arange(0, STOP, STEP)
    for load, expected in ((150.0, 20.0), (50.0, -100 / 3)):
        voltage = ramp(time, 300e-12, 0.3)
        found = step_reflection(time, voltage, voltage / load, START, STOP)
        progress(f"{load:g} ohm load reflects {found.peak()[0]:.3f} %")
        assert found.percent[-1] == pytest.approx(expected, abs=1e-6)
        assert found.step == pytest.approx(0.3 * (1 + 100 / load) / 2)


def test_echo_time_and_size(progress):
    time, voltage, current = port([(700e-12, 0.12)])
    found = step_reflection(time, voltage, current, START, STOP)
    value, when = found.peak()
    progress(f"echo {value:.2f} % at {when * 1e12:.1f} ps")
    assert value == pytest.approx(12.0, abs=1e-6)
    assert 700e-12 + EDGE / 2 - 2e-12 <= when <= 700e-12 + EDGE / 2 + 2e-12
    assert found.launch == pytest.approx(START + EDGE, abs=1e-12)


def test_peak_is_the_largest_size_in_either_order():
    cases = (([(300e-12, 0.10), (900e-12, -0.25)], -15.0), ([(300e-12, -0.25), (900e-12, 0.10)], -25.0))
    for echoes, expected in cases:
        time, voltage, current = port(echoes)
        value, _ = step_reflection(time, voltage, current, START, STOP).peak()
        assert value == pytest.approx(expected, abs=1e-6)


def test_peak_from_a_start():
    time, voltage, current = port([(300e-12, -0.25), (900e-12, 0.10)])
    value, when = step_reflection(time, voltage, current, START, STOP).peak(1000e-12)
    assert value == pytest.approx(-15.0, abs=1e-6)
    assert when >= 1000e-12


def test_static_signal_does_not_count():
    time, voltage, current = port([(500e-12, 0.05)])
    found = step_reflection(time, voltage + 0.3, current - 0.001, START, STOP)
    assert found.peak()[0] == pytest.approx(5.0, abs=1e-6)


def test_waves_of_a_matched_line():
    leaving, arriving = waves(np.array([0.2, 0.4]), np.array([0.002, 0.004]))
    assert np.allclose(leaving, [0.2, 0.4]) and np.allclose(arriving, 0)


def test_arrival_of_a_late_step():
    time = np.arange(0, STOP, STEP)
    assert arrival(time, ramp(time, 600e-12, -0.2), START, STOP) == pytest.approx(600e-12, abs=1e-13)


@pytest.mark.parametrize("garble", ["nan", "short", "flat", "window", "backwards"])
def test_garbled_input_fails(garble):
    time, voltage, current = port([(500e-12, 0.05)])
    start, stop = START, STOP
    if garble == "nan":
        voltage[400] = np.nan
    elif garble == "short":
        current = current[:-5]
    elif garble == "flat":
        voltage, current = np.zeros_like(voltage), np.zeros_like(current)
    elif garble == "window":
        stop = 2 * STOP
    else:
        time = time[::-1]
    with pytest.raises(ReflectionError):
        step_reflection(time, voltage, current, start, stop)


def far_end_plot(msb=0.12, lsb=0.06, flight=400e-12):
    """Far-end voltage of both planes' steps through a lossless, matched channel."""
    steps = tdr.step_times()
    time = np.arange(0, tdr.stop_time() + STEP / 2, STEP)
    voltage = -0.09 + ramp(time, steps["msb"] + flight, msb) + ramp(time, steps["lsb"] + flight, lsb)
    zero = np.zeros_like(time)
    return {"time": time, "v(farp)": voltage / 2, "v(farn)": -voltage / 2, "v(txp)": zero, "v(txn)": zero}


def test_plane_pulses_of_known_steps(progress):
    pulses = tdr.plane_pulses(far_end_plot(), {})
    swing = pulses.settled(3) - pulses.settled(0)
    progress(f"swing {swing * 1e3:.2f} mV, base {pulses.base * 1e3:.2f} mV")
    assert pulses.base == pytest.approx(-0.09)
    assert swing == pytest.approx(0.18, abs=1e-4)
    assert pulses.settled(1) - pulses.settled(0) == pytest.approx(0.06, abs=1e-4)
    assert np.max(pulses.responses[("msb", "main")]) == pytest.approx(0.12, abs=1e-4)


def test_plane_that_never_steps_fails():
    with pytest.raises(tdr.BenchError):
        tdr.plane_pulses(far_end_plot(lsb=0.0), {})


def test_reflections_file_round_trip_and_garble(tmp_path):
    time, voltage, current = port([(500e-12, 0.05)])
    found = step_reflection(time, voltage, current, START, STOP)
    path = tmp_path / "reflections.csv"
    tdr.write_reflections(path, tdr.Reflections(found, 300e-12, found, found.peak()))
    table = tdr.read_reflections(path)
    assert np.max(table["far_step_reflection_pct"]) == pytest.approx(5.0, abs=1e-3)
    path.write_text("time_ps,driver_step_reflection_pct\n1,2\n")
    with pytest.raises(tdr.BenchError):
        tdr.read_reflections(path)
    with pytest.raises(tdr.BenchError):
        tdr.read_reflections(tmp_path / "missing.csv")


def linear_termination(p_start, n_start, step=1.0):
    calls = []

    def measure(code):
        calls.append(code)
        return {"p": p_start + step * code, "n": n_start + step * code}
    return measure, calls


def test_calibration_picks_the_code_nearest_50_ohm(progress):
    measure, calls = linear_termination(42.4, 42.2)
    code, found = tdr.calibrate(measure, 16)
    progress(f"term_code {code} after {len(calls)} runs")
    assert code == 8
    assert len(calls) <= 6 and len(set(calls)) == len(calls)
    assert found[8]["p"] == pytest.approx(50.4)


def test_calibration_judges_the_worse_side_in_either_order():
    for p_start, n_start in ((41.0, 43.2), (43.2, 41.0)):
        code, _ = tdr.calibrate(linear_termination(p_start, n_start)[0], 16)
        assert code == 8


def test_calibration_at_the_ends_of_the_trim():
    assert tdr.calibrate(linear_termination(55.0, 55.0)[0], 16)[0] == 0
    assert tdr.calibrate(linear_termination(30.0, 30.0)[0], 16)[0] == 15


def test_calibration_fails_on_a_falling_termination():
    with pytest.raises(tdr.BenchError):
        tdr.calibrate(linear_termination(60.0, 60.0, -1.0)[0], 16)
