#!/usr/bin/env python3
# Channel models and their check

import argparse
import math
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "channels"

Z0 = 50.0
TARGET_FREQUENCY = 8e9
UI = 62.5e-12
EDGE_20_80 = 25e-12

# Trace per metre before calibration (stripline, FR4 class)
TRACE_DELAY_PER_M = 6.6e-9
TRACE_RDC_PER_M = 6.0
TRACE_SKIN_PER_M = 250.0     # series resistance at 8 GHz, grows as sqrt(f)
TRACE_LOSS_TANGENT = 0.016

SKIN_CORNERS = np.logspace(np.log10(30e6), np.log10(30e9), 4)
DIELECTRIC_CORNERS = np.logspace(np.log10(1e9), np.log10(50e9), 3)
FIT_FREQUENCIES = np.logspace(np.log10(20e6), np.log10(60e9), 300)

# Package shared by both channels
BOND_INDUCTANCE = 0.35e-9
PACKAGE_Z0 = 38.0
PACKAGE_DELAY = 25e-12
BALL_CAPACITANCE = 0.12e-12

CHANNELS = {
    "ch_long": {"length": 0.20, "sections": 8, "via": 0.15e-12, "far_via": False,
                "connector": (62.0, 30e-12, 0.12e-12), "target_db": 10.0},
    # The short channel's via, at both of its ends, is set by its loss target.
    "ch_short": {"length": 0.05, "sections": 4, "via": None, "far_via": True,
                 "connector": None, "target_db": 4.0},
}


class ChannelCheckError(RuntimeError):
    pass


def log(message):
    print(f"channel: {message}", flush=True)


# Ladder fit
def step_basis(frequencies, corners):
    x = np.asarray(frequencies)[:, None] / np.asarray(corners)[None, :]
    return x**2 / (1 + x**2)


def fit_steps(target, corners, weight):
    basis = step_basis(FIT_FREQUENCIES, corners)
    values, *_ = np.linalg.lstsq(basis * weight[:, None], target * weight, rcond=None)
    if np.any(values <= 0):
        raise ChannelCheckError(f"ladder fit gave a branch of no loss: {values}")
    return values


def trace_loss_parts(length, scale):
    """Series skin resistance and shunt dielectric conductance of the whole trace."""
    f = FIT_FREQUENCIES
    skin = scale * TRACE_SKIN_PER_M * length * np.sqrt(f / TARGET_FREQUENCY)
    capacitance = TRACE_DELAY_PER_M * length / Z0
    dielectric = scale * 2 * math.pi * f * capacitance * TRACE_LOSS_TANGENT
    return skin, dielectric


def fit_ladder(length, scale, sections):
    """Branch values of one ladder section, each arm carrying half of every loss."""
    skin, dielectric = trace_loss_parts(length, scale)
    skin_half = skin / 2 / sections
    dielectric_half = dielectric * Z0**2 / 2 / sections
    weight = 1 / (skin_half + dielectric_half)
    skin_resistance = fit_steps(skin_half, SKIN_CORNERS, weight)
    skin_fit = step_basis(FIT_FREQUENCIES, SKIN_CORNERS) @ skin_resistance
    dielectric_resistance = fit_steps(skin_half + dielectric_half - skin_fit, DIELECTRIC_CORNERS, weight)
    return {
        "rdc": TRACE_RDC_PER_M * length * scale,
        "skin": [(r, r / (2 * math.pi * fc)) for r, fc in zip(skin_resistance, SKIN_CORNERS)],
        "dielectric": [(Z0**2 / r, r / (2 * math.pi * fc) / Z0**2)
                       for r, fc in zip(dielectric_resistance, DIELECTRIC_CORNERS)],
        "sections": sections,
    }


# Two-port blocks
def series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def line(omega, z0, delay):
    theta = omega * delay
    return np.array([[np.cos(theta), 1j * z0 * np.sin(theta)],
                     [1j * np.sin(theta) / z0, np.cos(theta) + 0j]])


def cascade(matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = np.einsum("ijf,jkf->ikf", total, matrix)
    return total


def ladder_arms(ladder, omega):
    """Series impedance and shunt admittance of one section.

    Every series branch has its dual in the shunt arm (R' = Z0^2/R, C' = L/Z0^2), so the
    section stays at 50 ohm at every frequency and carries the loss with no delay of its own.
    """
    jw = 1j * omega
    z = np.zeros_like(jw)
    y = np.zeros_like(jw)
    for resistance, inductance in ladder["skin"]:
        z = z + resistance * jw * inductance / (resistance + jw * inductance)
        y = y + 1 / (Z0**2 / resistance + Z0**2 / (jw * inductance))
    for resistance, capacitance in ladder["dielectric"]:
        y = y + 1 / (resistance + 1 / (jw * capacitance))
        z = z + (Z0**2 / resistance) * jw * capacitance * Z0**2 / (Z0**2 / resistance + jw * capacitance * Z0**2)
    return z, y


def model_parameters(name, scale, via):
    settings = CHANNELS[name]
    ladder = fit_ladder(settings["length"], scale, settings["sections"])
    flight = settings["length"] * TRACE_DELAY_PER_M
    return {"ladder": ladder, "flight": flight, "via": via, "settings": settings}


def single_line_abcd(parameters, frequencies):
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    omega = np.where(omega == 0, 1e-3, omega)
    settings = parameters["settings"]
    ladder = parameters["ladder"]
    blocks = [series(1j * omega * BOND_INDUCTANCE), line(omega, PACKAGE_Z0, PACKAGE_DELAY),
              shunt(1j * omega * BALL_CAPACITANCE), shunt(1j * omega * parameters["via"]),
              series(ladder["rdc"] + 0j * omega)]
    z, y = ladder_arms(ladder, omega)
    blocks += [series(z), shunt(y)] * ladder["sections"]
    blocks.append(line(omega, Z0, parameters["flight"]))
    if settings["connector"]:
        z0, delay, capacitance = settings["connector"]
        blocks += [line(omega, z0, delay), shunt(1j * omega * capacitance)]
    if settings["far_via"]:
        blocks.append(shunt(1j * omega * parameters["via"]))
    return cascade(blocks)


def s21_from_abcd(matrix):
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def predicted_loss_db(parameters, frequency=TARGET_FREQUENCY):
    matrix = single_line_abcd(parameters, np.array([frequency]))
    return float(-20 * np.log10(np.abs(s21_from_abcd(matrix))[0]))


def bisect(function, low, high, target, rising=True):
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (function(middle) < target) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# Calibration
def calibrate():
    long_via = CHANNELS["ch_long"]["via"]
    scale = bisect(lambda s: predicted_loss_db(model_parameters("ch_long", s, long_via)),
                   0.1, 3.0, CHANNELS["ch_long"]["target_db"])
    short_via = bisect(lambda c: predicted_loss_db(model_parameters("ch_short", scale, c)),
                       0.0, 1.5e-12, CHANNELS["ch_short"]["target_db"])
    return {"ch_long": model_parameters("ch_long", scale, long_via),
            "ch_short": model_parameters("ch_short", scale, short_via)}, scale


# Netlist
def spice_value(value):
    return f"{value:.6g}"


def line_subcircuit(name, parameters):
    settings = parameters["settings"]
    ladder = parameters["ladder"]
    lines = [f".subckt {name}_package pad ball",
             f"lbond pad bond {spice_value(BOND_INDUCTANCE)}",
             f"tpackage bond 0 ball 0 z0={spice_value(PACKAGE_Z0)} td={spice_value(PACKAGE_DELAY)} rel=10",
             f"cball ball 0 {spice_value(BALL_CAPACITANCE)}",
             f".ends {name}_package",
             "",
             f".subckt {name}_line in out",
             "* package and board via",
             f"xpackage in ball {name}_package",
             f"cvia ball 0 {spice_value(parameters['via'])}",
             "* trace loss, ladder",
             f"rdc ball s0 {spice_value(ladder['rdc'])}"]
    for k in range(ladder["sections"]):
        node = f"s{k}"
        chain = []
        for i, (resistance, inductance) in enumerate(ladder["skin"]):
            chain.append((f"skin{i}", ("r", resistance), ("l", inductance)))
        for i, (resistance, capacitance) in enumerate(ladder["dielectric"]):
            chain.append((f"dual{i}", ("r", Z0**2 / resistance), ("l", capacitance * Z0**2)))
        for j, (label, (_, resistance), (_, inductance)) in enumerate(chain):
            after = f"s{k + 1}" if j == len(chain) - 1 else f"s{k}_{j}"
            lines.append(f"r{label}_{k} {node} {after} {spice_value(resistance)}")
            lines.append(f"l{label}_{k} {node} {after} {spice_value(inductance)}")
            node = after
        for i, (resistance, capacitance) in enumerate(ladder["dielectric"]):
            lines.append(f"rdielectric{i}_{k} {node} g{k}_{i} {spice_value(resistance)}")
            lines.append(f"cdielectric{i}_{k} g{k}_{i} 0 {spice_value(capacitance)}")
        for i, (resistance, inductance) in enumerate(ladder["skin"]):
            lines.append(f"rskindual{i}_{k} {node} h{k}_{i} {spice_value(Z0**2 / resistance)}")
            lines.append(f"cskindual{i}_{k} h{k}_{i} 0 {spice_value(inductance / Z0**2)}")
    end = f"s{ladder['sections']}"
    lines.append("* trace flight")
    if settings["connector"]:
        z0, delay, capacitance = settings["connector"]
        lines += [f"ttrace {end} 0 board 0 z0={spice_value(Z0)} td={spice_value(parameters['flight'])} rel=10",
                  "* connector",
                  f"tconnector board 0 out 0 z0={spice_value(z0)} td={spice_value(delay)} rel=10",
                  f"cconnector out 0 {spice_value(capacitance)}"]
    else:
        lines.append(f"ttrace {end} 0 out 0 z0={spice_value(Z0)} td={spice_value(parameters['flight'])} rel=10")
    if settings["far_via"]:
        lines += ["* far-end via", f"cfarvia out 0 {spice_value(parameters['via'])}"]
    lines.append(f".ends {name}_line")
    return lines


def write_channel(name, parameters, scale, folder=OUT):
    settings = parameters["settings"]
    ladder = parameters["ladder"]
    text = [f"* {name.split('_')[1]} channel",
            f"* package, {settings['length'] * 100:g} cm of trace"
            + (", connector" if settings["connector"] else "")
            + f", {predicted_loss_db(parameters):.2f} dB at 8 GHz from the fit",
            f"* trace loss scale {scale:.4f}, {ladder['sections']} ladder sections, flight {parameters['flight'] * 1e12:.0f} ps",
            "",
            f".subckt {name} inp inn outp outn",
            f"xp inp outp {name}_line",
            f"xn inn outn {name}_line",
            f".ends {name}",
            ""]
    text += line_subcircuit(name, parameters)
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join(text) + "\n")
    return path


def write_all(folder=OUT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models, scale = calibrate()
    paths = []
    for name, parameters in models.items():
        path = write_channel(name, parameters, scale, folder)
        paths.append(path)
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        log(f"wrote {shown}: via {parameters['via'] * 1e15:.0f} fF, "
            f"{predicted_loss_db(parameters):.2f} dB at 8 GHz from the fit")
    return paths


# ngspice runs
def run_ngspice(deck_text, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "check.sp"
    deck.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    output = result.stdout + result.stderr
    (folder / "check.log").write_text(output)
    for line in output.splitlines():
        lowered = line.lower()
        if "error" in lowered or "aborted" in lowered or "not found" in lowered:
            raise ChannelCheckError(f"ngspice: {line.strip()}")
    if result.returncode != 0:
        raise ChannelCheckError(f"ngspice exit code {result.returncode}")


def read_table(path, columns, min_rows=2):
    path = Path(path)
    if not path.exists():
        raise ChannelCheckError(f"no ngspice output {path}")
    if path.stat().st_size == 0:
        raise ChannelCheckError(f"empty ngspice output {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as failure:
        raise ChannelCheckError(f"garbled ngspice output {path}: {failure}") from None
    if data.shape[1] != columns or data.shape[0] < min_rows:
        raise ChannelCheckError(f"ngspice output {path} has shape {data.shape}, "
                                f"{columns} columns expected")
    if not np.all(np.isfinite(data)):
        raise ChannelCheckError(f"ngspice output {path} holds values that are not finite")
    return data


def bench(channel_path, name, source, analysis):
    return "\n".join([
        f"* {name} check",
        f".include {Path(channel_path).resolve()}",
        f"vp sp 0 {source}",
        "en sn 0 sp 0 -1",
        "rsp sp ip 50",
        "rsn sn in 50",
        f"xchannel ip in op on {name}",
        "rlp op 0 50",
        "rln on 0 50",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *analysis,
        ".endc",
        ".end",
        ""])


def measure_s21(channel_path, name, step, stop, folder=None):
    """Differential S21 of a channel deck from an ngspice ac run, 50 ohm per side."""
    count = int(round(stop / step)) + 1
    analysis = [f"ac lin {count} 0 {step * (count - 1)!r}",
                "let s21 = 2*(v(op)-v(on))",
                "let s21re = real(s21)",
                "let s21im = imag(s21)",
                "wrdata s21.txt s21re s21im"]
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        output = folder / "s21.txt"
        if output.exists():
            output.unlink()
        run_ngspice(bench(channel_path, name, "dc 0 ac 0.5", analysis), folder)
        data = read_table(output, 3)
    if data.shape[0] != count:
        raise ChannelCheckError(f"ac run gave {data.shape[0]} points, {count} expected")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def s21_db(channel_path, name, step=50e6, stop=20e9, folder=None):
    frequencies, s21 = measure_s21(channel_path, name, step, stop, folder)
    return frequencies, 20 * np.log10(np.maximum(np.abs(s21), 1e-30))


def pulse_shape(times, start, amplitude=1.0, width=UI, edge=EDGE_20_80):
    """One-UI trapezoid of 20-80 % edge time `edge`, width measured at half height."""
    ramp = edge / 0.6
    rising = np.clip((times - start) / ramp, 0, 1)
    falling = np.clip((times - start - width) / ramp, 0, 1)
    return amplitude * (rising - falling)


def pulse_pwl(start, amplitude=1.0, width=UI, edge=EDGE_20_80):
    ramp = edge / 0.6
    points = [(0, 0), (start, 0), (start + ramp, amplitude), (start + width, amplitude),
              (start + width + ramp, 0)]
    return "pwl(" + " ".join(f"{spice_value(t)} {spice_value(v)}" for t, v in points) + ")"


def measure_pulse(channel_path, name, start, duration, step=0.25e-12, folder=None):
    """Received differential pulse of a channel deck from an ngspice transient run."""
    analysis = [f"tran {spice_value(step)} {spice_value(duration)} 0 {spice_value(step)}",
                "let received = v(op)-v(on)",
                "wrdata pulse.txt received"]
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(folder or scratch)
        output = folder / "pulse.txt"
        if output.exists():
            output.unlink()
        run_ngspice(bench(channel_path, name, pulse_pwl(start, amplitude=0.5), analysis), folder)
        data = read_table(output, 2)
    if data[-1, 0] < duration * 0.999:
        raise ChannelCheckError(f"transient run stopped at {data[-1, 0]:.3e} s")
    return data[:, 0], data[:, 1]


# Pulse against FFT
def predict_pulse(frequencies, s21, times, start):
    """Pulse through S21 by FFT on the uniform grid `times`; S21 is zero above its last point."""
    count = len(times)
    dt = times[1] - times[0]
    grid = np.fft.rfftfreq(count, dt)
    if abs(frequencies[1] - frequencies[0] - grid[1]) > 1e-6 * grid[1] or frequencies[0] != 0:
        raise ChannelCheckError("S21 grid does not match the time window")
    response = np.zeros(len(grid), complex)
    points = min(len(frequencies), len(grid))
    response[:points] = s21[:points]
    # A differential source of amplitude A launches A/2 into the matched line.
    spectrum = np.fft.rfft(pulse_shape(times, start)) * response / 2
    return np.fft.irfft(spectrum, count)


def align(reference, signal, dt):
    """Delay of `signal` against `reference` by circular cross-correlation, sub-sample."""
    count = len(reference)
    correlation = np.fft.irfft(np.fft.rfft(signal) * np.conj(np.fft.rfft(reference)), count)
    k = int(np.argmax(correlation))
    left, middle, right = correlation[k - 1], correlation[k], correlation[(k + 1) % count]
    denominator = left - 2 * middle + right
    offset = 0.5 * (left - right) / denominator if denominator != 0 else 0.0
    lag = k + offset
    if lag > count / 2:
        lag -= count
    return lag * dt


def shift(signal, delay, dt):
    count = len(signal)
    frequencies = np.fft.rfftfreq(count, dt)
    return np.fft.irfft(np.fft.rfft(signal) * np.exp(-2j * math.pi * frequencies * delay), count)


def compare_pulse(times, received, predicted):
    """Worst difference of the aligned pulses as a share of the predicted peak, and the delay."""
    if len(times) != len(received) or len(times) != len(predicted):
        raise ChannelCheckError("pulse and prediction differ in length")
    dt = times[1] - times[0]
    delay = align(predicted, received, dt)
    moved = shift(predicted, delay, dt)
    peak = np.max(np.abs(moved))
    if not np.isfinite(peak) or peak <= 0:
        raise ChannelCheckError("predicted pulse is empty")
    return float(np.max(np.abs(received - moved)) / peak), delay


def pulse_check(channel_path, name, window=10.24e-9, dt=1e-12, start=100e-12,
                ac_stop=80e9, folder=None):
    """Compare the transient pulse through a channel with the FFT prediction from its S21."""
    times = np.arange(int(round(window / dt))) * dt
    frequencies, s21 = measure_s21(channel_path, name, 1 / window, ac_stop, folder)
    predicted = predict_pulse(frequencies, s21, times, start)
    tran_times, tran_values = measure_pulse(channel_path, name, start, window - dt, folder=folder)
    received = np.interp(times, tran_times, tran_values)
    worst, delay = compare_pulse(times, received, predicted)
    return {"worst_share": worst, "delay": delay, "peak": float(np.max(received)),
            "peak_time": float(times[np.argmax(received)]), "times": times,
            "received": received, "predicted": predicted}


def check_all():
    results = {}
    for name in CHANNELS:
        path = OUT / f"{name}.spice"
        if not path.exists():
            raise ChannelCheckError(f"{path} is missing, run make channels")
        frequencies, loss = s21_db(path, name, step=TARGET_FREQUENCY / 40, stop=TARGET_FREQUENCY)
        log(f"{name}: |S21| {loss[-1]:.2f} dB at 8 GHz (ngspice ac)")
        pulse = pulse_check(path, name)
        log(f"{name}: pulse against FFT worst difference {pulse['worst_share'] * 100:.3f} % of peak, "
            f"peak {pulse['peak'] * 1e3:.1f} mV per V at {pulse['peak_time'] * 1e12:.0f} ps")
        results[name] = (loss[-1], pulse["worst_share"])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="channel models")
    parser.add_argument("command", nargs="?", default="write", choices=("write", "check"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "write":
            write_all()
        else:
            check_all()
    except ChannelCheckError as failure:
        print(f"channel: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
