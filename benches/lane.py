"""Lane bench"""

import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

import numpy as np  # noqa: E402

from measure.eye import EyeError, find_latency, measure_eye  # noqa: E402
from measure.prbs import gray_planes, prbs7_symbols, symbol_levels  # noqa: E402
from measure.raw import RawError, read_raw, read_transient  # noqa: E402
from measure.stress import (HBT, Netlist, StressError, check, flatten, largest_vbc, largest_vce,  # noqa: E402
                            saved_vectors)
from model.spice import SpiceError, write_spiceinit  # noqa: E402
from model.spice import wrapped as _wrapped  # noqa: E402

UI = 62.5e-12
SYMBOLS = 200
SETTLE_SYMBOLS = 60
ISI_SYMBOLS = 10
COMPARED = 127
FIRST_SOLVE_SYMBOLS = 5
TIME_STEP = 1e-12
MAX_STEP = 4.5e-12

# Pin timing, all as 50 % crossings in seconds
CK4_0_RISE = 100e-12
CK2_AFTER_CK4_0 = -50e-12

# Source edges, 20-80 % times stretched to full linear ramps
CML_RAMP = 25e-12 / 0.6
CMOS_RAMP = 50e-12 / 0.6
SOURCE_OHMS = 50

SEGMENTS = {"pre": 3, "main": 16, "post": 6}
DUMP_SEGMENTS = 8
FINE_BITS = 5
TERM_BITS = 4
CODE_PIN = re.compile(r"^[ml](pre|main|post|dump)_[tf]\d+$|^term\d+$")
CAL_INPUT = re.compile(r"^cal_\w+$|^cmp_clk$")
CAL_OUTPUT = "cmp_out"

PARENTS = ["circuits/tx_retimer.spice", "circuits/tx_ffe.spice", "circuits/tx_driver.spice",
           "circuits/tx_cal.spice", "circuits/tx_lane.spice"]
CHANNEL = "build/channels/ch_long.spice"
DRIVER_OUTPUT_CELL = "drv_out"

# The calibration ladder sits still while the lane sends data (codes and cal_en low), and its 947
# devices were a third of the transient's load time. The transient holds its tap at the first solve's
# voltage through 1 kohm, and the ladder's devices are checked for overstress in the first solve.
HELD_PARENT = "circuits/tx_cal.spice"
HELD_INSTANCE = "Xladder"
HELD_CELL = "cal_ladder"
HELD_TAP = "xlane.xcal.tap"
HOLD_OHMS = 1000

# npn13G2 thermal resistance at Nx = 4, scaled by (4/Nx)^0.9 as in the kit's model card
RTH_NX4 = 3260.0

PROBES = ["v(farp)", "v(farn)", "i(vvcc)", "i(vvdd)"]
SUPPLY_NETS = {"vcc": "supply_vcc", "vdd": "supply_vdd"}
POWER_CORNER = "tt"

# Starting guesses for the bias nodes. iref is a current into a diode-connected NMOS that Newton
# starts off, and without these the operating point failed at slow and cold. The comparator's output
# latch is given one of its two states.
BIAS_GUESS = {"iref": 0.83, "xlane.vbh": 0.83, "xlane.vbn": 0.62, "xlane.vbq": 0.95, "xlane.vcas": 1.9,
              "xlane.vmid": 0.6,
              "xlane.xbias.pmos_gate": 1.6, "xlane.xbias.vbq_collector": 1.8,
              "xlane.xcal.xcmp.q": 0, "xlane.xcal.xcmp.qb": 1.2}


# Bias nodes of the lane and their names in a deck of the bias block alone. The first solve starts
# from that block's own operating point at the corner: with the tt guesses above, the lane's operating
# point failed gmin stepping, source stepping and the transient fallback at hot.
BIAS_NODES = {"iref": "iref", "xlane.vbh": "vbh", "xlane.vbn": "vbn", "xlane.vbq": "vbq", "xlane.vcas": "vcas",
              "xlane.vcg": "vcg", "xlane.vmid": "vmid", "xlane.xbias.pmos_gate": "xbias.pmos_gate",
              "xlane.xbias.vbq_collector": "xbias.vbq_collector", "xlane.xbias.copy_gate": "xbias.copy_gate",
              "xlane.xbias.drain_copy": "xbias.drain_copy", "xlane.xbias.copy_feed": "xbias.copy_feed"}


class BenchError(Exception):
    pass


def progress(message):
    print(f"lane: {message}", flush=True)


def code_levels(codes):
    """Static code pins, each on or off, from a codes dict with term_code."""
    check_codes(codes)
    levels = {}
    for plane, prefix in (("msb", "m"), ("lsb", "l")):
        taps = codes[plane]
        for tap, count in SEGMENTS.items():
            units, fine = taps[tap]
            for i in range(count):
                levels[f"{prefix}{tap}_t{i}"] = i < units
            for i in range(FINE_BITS):
                levels[f"{prefix}{tap}_f{i}"] = bool(fine >> i & 1)
        for i in range(DUMP_SEGMENTS):
            levels[f"{prefix}dump_t{i}"] = i < taps.get("dump", 0)
    for i in range(TERM_BITS):
        levels[f"term{i}"] = bool(codes["term_code"] >> i & 1)
    return levels


def check_codes(codes):
    """Every field in range, and 16 units a plane within the level trim's reach."""
    try:
        for plane in ("msb", "lsb"):
            taps = codes[plane]
            for tap, count in SEGMENTS.items():
                units, fine = taps[tap]
                if not (0 <= units <= count and 0 <= fine < 2 ** FINE_BITS):
                    raise BenchError(f"{plane} {tap} code {units}, {fine} out of range")
            dump = taps.get("dump", 0)
            if not 0 <= dump <= DUMP_SEGMENTS:
                raise BenchError(f"{plane} dump code {dump} out of range")
            # The level trim moves the LSB main fine code away from its preset's 16, so the LSB plane may
            # sit up to one unit either side of 16; the MSB plane holds exactly 16.
            total = sum(taps[tap][0] + taps[tap][1] / 16 for tap in SEGMENTS) + dump
            reach = 1 if plane == "lsb" else 1e-9
            if not -reach <= total - 16 < reach:
                raise BenchError(f"{plane} codes turn on {total:g} units, out of reach of 16")
        if not 0 <= codes["term_code"] < 2 ** TERM_BITS:
            raise BenchError(f"term_code {codes['term_code']} out of range")
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"garbled codes: {error!r}") from error


def pin_levels(pins, codes):
    """Level of every code pin the lane has, failing on a lane code pin the codes leave open."""
    levels = code_levels(codes)
    wanted = [pin for pin in pins if CODE_PIN.match(pin)]
    missing = [pin for pin in wanted if pin not in levels]
    if missing:
        raise BenchError(f"no code for lane pins {' '.join(missing[:8])}")
    return {pin: on for pin, on in levels.items() if pin in wanted}


def calibration_pins(pins, low):
    """Calibration inputs held low through 50 ohm (cal_en 0, codes 0, cmp_clk low), cmp_out loaded."""
    lines = [f"rcal_{pin} {low} {pin} {SOURCE_OHMS}" for pin in pins if CAL_INPUT.match(pin)]
    if CAL_OUTPUT in pins:
        lines.append(f"c{CAL_OUTPUT} {CAL_OUTPUT} 0 20f $ synchroniser input and wire, est.")
    return lines


def sent_symbols():
    """PRBS7 symbols for every word the lines carry."""
    words = math.ceil(SYMBOLS / 8) + 1
    return prbs7_symbols(8 * words)


# The stimulus is written as B-sources of time. A pwl or pulse source sets a breakpoint at every
# corner, and ngspice cuts the step to a tenth after each one, which with four clock phases and sixteen
# data lines made about a third of the time points. A B-source pwl extends its last segment, so each
# one ends on a flat point past the end of the run.
def time_source(name, node, points):
    """B-source through (time, value) points, flat after the last."""
    points = points + [(max(SYMBOLS * UI, points[-1][0]) + 16 * UI, points[-1][1])]
    pairs = [f"{time * 1e12:.3f}p, {value}" for time, value in points]
    return _wrapped(f"{name} {node} 0 v = pwl(time,", [pair + "," for pair in pairs[:-1]] + [pairs[-1] + " )"])


def data_source(name, node, bits, first_edge, low="0", high="{vdd}"):
    """CMOS line holding one bit per 500 ps word, edges centred on first_edge + k * 500 ps."""
    values = [low if bit == 0 else high for bit in bits]
    points = [(0, values[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            edge = first_edge + k * 8 * UI
            points += [(edge - CMOS_RAMP / 2, values[k - 1]), (edge + CMOS_RAMP / 2, values[k])]
    return time_source(name, node, points)


def clock_source(name, node, period, rise, ramp, low, high):
    """Clock of linear ramps, low until its first rising edge, centred on rise modulo the period."""
    start = (rise - ramp / 2) % period
    points = [(0, low)]
    while start < SYMBOLS * UI:
        for time, value in ((start, low), (start + ramp, high), (start + period / 2, high),
                            (start + period / 2 + ramp, low)):
            if time > 0:
                points.append((time, value))
        start += period
    return time_source(name, node, points)


def lane_pins():
    """Lane ports as bench nets."""
    with open(os.path.join(ROOT, "circuits/tx_lane.spice")) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    match = re.search(r"^\.subckt\s+tx_lane\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError("tx_lane subcircuit not found")
    return [SUPPLY_NETS.get(pin, pin) for pin in match.group(1).split()]


def deck_text(header, netlists, channel, stop, vectors, codes, line_delay, nodeset=None, heating=None,
              analysis="tran"):
    """Lane deck; codes maps each code pin to on or off, heating each driver HBT to its rise in K, and the
    data lines change line_delay after each ck2 rise."""
    symbols = sent_symbols()
    msb, lsb = gray_planes(symbols)
    ck2_rise = CK4_0_RISE + CK2_AFTER_CK4_0
    data_edge = ck2_rise + line_delay
    pins = lane_pins()
    lines = ["* transmitter lane bench", f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {channel}", ".option warn=1 maxwarns=20"]

    # KLU for the transient only: the operating point of the HBT bias can fail under KLU, and the
    # transient starts from the first solve's nodes. A switched-off tail segment leaves a node
    # between two off devices that KLU finds singular, so every node gets 1 Tohm to ground.
    if analysis != "op":
        lines.append(".option klu rshunt=1e12")
    lines.append("")

    # Supplies, on nets named apart from the corner parameters vcc and vdd, which numparam
    # otherwise writes into some subcircuit lines in their place
    lines += [f"vvcc {SUPPLY_NETS['vcc']} 0 {{vcc}}", f"vvdd {SUPPLY_NETS['vdd']} 0 {{vdd}}", "vvss vss 0 0", ""]

    # Data lines, symbol 8k + j on line j
    for plane_name, plane in (("dm", msb), ("dl", lsb)):
        for j in range(8):
            lines.append(data_source(f"b{plane_name}{j}", f"{plane_name}{j}_source", plane[j::8], data_edge))
            lines.append(f"r{plane_name}{j} {plane_name}{j}_source {plane_name}{j} {SOURCE_OHMS}")
    lines.append("")

    # Clocks
    lines.append(clock_source("bck2", "ck2_source", 8 * UI, ck2_rise, CMOS_RAMP, "0", "{vdd}"))
    lines.append(f"rck2 ck2_source ck2 {SOURCE_OHMS}")
    for phase in (0, 90, 180, 270):
        rise = CK4_0_RISE + phase / 90 * UI
        lines.append(clock_source(f"bck4_{phase}", f"ck4_{phase}_source", 4 * UI, rise, CML_RAMP,
                                  "{vcc-0.45}", "{vcc-0.05}"))
        lines.append(f"rck4_{phase} ck4_{phase}_source ck4_{phase} {SOURCE_OHMS}")
    lines.append("")

    # Reference current and static codes
    lines += ["iiref 0 iref_source 100u", f"riref iref_source iref {SOURCE_OHMS}",
              "vcode_on code_on 0 {vdd}", "vcode_off code_off 0 0"]
    for pin, on in codes.items():
        lines.append(f"rcode_{pin} {'code_on' if on else 'code_off'} {pin} {SOURCE_OHMS}")
    lines += calibration_pins(pins, "code_off")
    lines.append("")

    # Lane, channel and far end
    lines.append(_wrapped("xlane", pins + ["tx_lane"]))
    lines += ["xchannel txp txn farp farn ch_long", "rfar farp farn 100",
              "cfarp farp 0 200f", "cfarn farn 0 200f", ""]

    # Bias guesses for a first solve, else every transistor terminal from the first solve. Holding
    # them there by .ic moved the eye by 1 mV, because the bias nodes then start from a solve without
    # the drivers' rise and take about 1 us to settle.
    guesses = BIAS_GUESS if nodeset is None else nodeset
    lines.append(_wrapped(".nodeset", [f"v({node})={value:.6g}" for node, value in guesses.items()]))

    # Driver temperatures
    lines += ["", ".control", "set num_threads=1"]
    for path, rise in (heating or {}).items():
        lines.append(f"alter @q.{path}.qnpn13g2[dtemp]={rise:.3f}")
    if analysis == "op":
        # A short transient, whose operating point converges where a plain op did not. A run of one
        # 1 ps step failed at its first time point at slow, where 5 UI at the lane's ceiling pass.
        lines += ["save all " + " ".join(vectors),
                  f"tran {TIME_STEP * 1e12:g}p {FIRST_SOLVE_SYMBOLS * UI * 1e12:g}p 0 {MAX_STEP * 1e12:g}p",
                  "write op.raw"]
    else:
        for start in range(0, len(vectors), 40):
            lines.append("save " + " ".join(vectors[start:start + 40]))
        lines += [f"tran {TIME_STEP * 1e12:g}p {stop * 1e12:g}p 0 {MAX_STEP * 1e12:g}p", "write lane.raw"]
    lines += ["rusage all", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def held_calibration(folder, tap_volts, parent=None):
    """Copy of tx_cal whose ladder is a source at the first solve's tap voltage."""
    with open(parent or os.path.join(ROOT, HELD_PARENT)) as handle:
        lines = handle.read().split("\n")
    start = [i for i, line in enumerate(lines) if line.split()[:1] == [HELD_INSTANCE]]
    if len(start) != 1:
        raise BenchError(f"{HELD_PARENT} holds {len(start)} {HELD_INSTANCE} lines, not one")
    end = start[0] + 1
    while end < len(lines) and lines[end].startswith("+"):
        end += 1
    words = " ".join([lines[start[0]]] + [line[1:] for line in lines[start[0] + 1:end]]).split()
    if words[-1] != HELD_CELL:
        raise BenchError(f"{HELD_INSTANCE} in {HELD_PARENT} is a {words[-1]}, not a {HELD_CELL}")
    tap, ground = words[-4], words[-2]
    hold = [f"* {HELD_CELL} held at its first-solve tap voltage for the PRBS run",
            f"v{HELD_INSTANCE.lower()}_hold {tap}_hold {ground} {tap_volts:.6f}",
            f"r{HELD_INSTANCE.lower()}_hold {tap}_hold {tap} {HOLD_OHMS}"]
    path = os.path.join(folder, "tx_cal_held.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines[:start[0]] + hold + lines[end:]))
    return path


def run_ngspice(folder, deck="lane.sp", log_name="ngspice.log"):
    env = dict(os.environ, PDK="ihp-sg13g2")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.time()
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    progress(f"ngspice finished in {time.time() - started:.0f} s wall, {cpu:.0f} s CPU")
    with open(os.path.join(folder, log_name)) as log:
        text = log.read()
    # Gmin and source stepping print singular-matrix warnings on the way to a good operating
    # point, so only errors, aborts and a collapsed time step count as failures.
    failures = [line for line in text.splitlines()
                if re.search(r"^\s*error\b|aborted|timestep too small", line, re.IGNORECASE)]
    if result.returncode != 0 or failures:
        raise BenchError(f"ngspice failed (exit {result.returncode}): {' | '.join(failures[:5])}")
    return cpu


def devices_of(netlists, pins):
    netlist = Netlist()
    for path in netlists:
        netlist.add_file(path)
    netlist.add_text(_wrapped("xlane", pins + ["tx_lane"]))
    return flatten(netlist)


def compared_window(time_axis, voltage, levels):
    """First compared symbol, so the window starts 60 UI into the run and fits before its end."""
    latency = find_latency(time_axis, voltage, UI, levels, ISI_SYMBOLS)
    first = max(ISI_SYMBOLS, math.ceil(SETTLE_SYMBOLS - latency / UI))
    if (first + COMPARED) * UI + latency > time_axis[-1]:
        raise BenchError(f"latency {latency * 1e12:.0f} ps leaves no room for {COMPARED} symbols")
    return first


def netlist_source(netlist):
    """Schematic, or schematic with the cells that the netlist's headers name as extracted."""
    extracted = []
    try:
        with open(netlist) as handle:
            for line in handle:
                if match := re.match(r"\*\s*(\S+), extracted\b", line):
                    extracted.append(match.group(1))
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error}") from error
    if not extracted:
        return "schematic"
    return f"schematic with {', '.join(extracted)} extracted"


def write_far_end(folder, time_axis, voltage, result, corner):
    path = os.path.join(folder, "far_end.csv")
    with open(path, "w") as handle:
        handle.write(f"# corner {corner}\n# unit_interval_ps {UI * 1e12}\n")
        handle.write(f"# source {netlist_source(os.environ['SIGNOFF_NETLIST'])}\n")
        handle.write(f"# latency_ps {result.latency_ps:.3f}\n# first_symbol {result.first_symbol}\n")
        handle.write(f"# thresholds_mv {' '.join(f'{t:.3f}' for t in result.thresholds_mv)}\n")
        handle.write("time_ps,far_end_mv\n")
        for t, v in zip(time_axis, voltage):
            handle.write(f"{t * 1e12:.3f},{v * 1e3:.4f}\n")
    return path


def analyse(folder, devices, corner, supplies):
    """Eye, bit compare and stress from lane.raw."""
    plot = read_transient(os.path.join(folder, "lane.raw"))
    time_axis = np.real(plot["time"])
    voltage = np.real(plot["v(farp)"] - plot["v(farn)"])
    levels = symbol_levels(sent_symbols())
    if time_axis[-1] < 0.99 * SYMBOLS * UI:
        raise BenchError(f"run ended at {time_axis[-1] * 1e9:.2f} ns")

    progress("slicing the far-end waveform")
    first = compared_window(time_axis, voltage, levels)
    result = measure_eye(time_axis, voltage, UI, levels, first)
    write_far_end(folder, time_axis, voltage, result, corner)

    progress("averaging the supply power over the compared symbols")
    power = supply_power(plot, time_axis, result, supplies)

    progress(f"checking {len(devices)} devices for overstress")
    vectors = {name: plot[name] for name in plot.names}
    report = check(devices, vectors)
    return result, report, power


def supply_power(plot, time_axis, result, supplies):
    """Mean power from both supplies while the compared symbols leave the lane."""
    start = result.first_symbol * UI
    stop = start + COMPARED * UI
    inside = (time_axis >= start) & (time_axis <= stop)
    if inside.sum() < 2:
        raise BenchError("no samples inside the compared symbols")
    vcc, vdd = supplies
    current = {name: np.real(plot[f"i({name})"])[inside] for name in ("vvcc", "vvdd")}
    times = time_axis[inside]
    drawn = -(vcc * current["vvcc"] + vdd * current["vvdd"])
    return float(np.trapezoid(drawn, times) / (times[-1] - times[0]))


def analysis_seconds(folder, log_name="ngspice.log"):
    """Total and transient analysis seconds from the rusage report at the end of a log."""
    with open(os.path.join(folder, log_name)) as log:
        text = log.read()
    found = {}
    for key, pattern in (("total", r"Total analysis time \(seconds\) = (\S+)"),
                         ("transient", r"Transient analysis time = (\S+)"),
                         ("points", r"Accepted timepoints = (\S+)"),
                         ("rejected", r"Rejected timepoints = (\S+)"),
                         ("iterations", r"Transient iterations = (\S+)")):
        match = re.findall(pattern, text)
        if not match:
            raise BenchError(f"no '{pattern.split(' =')[0]}' in {log_name}")
        found[key] = float(match[-1])
    return found


def driver_heating(devices, op_plot):
    """PRBS-average temperature rise in K of every drv_out HBT, from a static operating point.

    Each pair carries its tail on one side or the other, and PRBS7 keeps either side on for
    half the symbols, so each device takes half of the pair's dissipation on average.
    """
    pairs = {}
    for device in devices:
        if device.model == HBT and DRIVER_OUTPUT_CELL in device.cells:
            pairs.setdefault(device.nets["e"], []).append(device)
    if not pairs:
        raise BenchError(f"no npn13G2 inside {DRIVER_OUTPUT_CELL}")

    def voltage(net):
        return 0.0 if net in ("0", "gnd") else float(np.real(op_plot[f"v({net})"])[0])

    # Self-heating must be off in the lane. In ngspice a selft=1 npn13G2 passes its temperature
    # to a selft=0 one loaded after it, so the drivers' rise is set by dtemp instead.
    heated = [device.path for members in pairs.values() for device in members
              if abs(voltage(f"{device.path}.t")) > 1e-3]
    if heated:
        raise BenchError(f"self-heating is on in {heated[0]} and {len(heated) - 1} more drv_out devices")

    heating = {}
    for members in pairs.values():
        power = sum(float(np.real(op_plot[f"i({device.current_vector})"])[0])
                    * (voltage(device.nets["c"]) - voltage(device.nets["e"])) for device in members)
        for device in members:
            try:
                emitters = float(device.params.get("nx", "1"))
            except ValueError as error:
                raise BenchError(f"{device.path}: Nx is not a number") from error
            heating[device.path] = RTH_NX4 * (4 / emitters) ** 0.9 * power / len(members)
    return heating


def bias_guess(folder, header, netlist):
    """Guesses for the lane's bias nodes from an operating point of the bias block alone."""
    lines = ["* bias block alone at the corner", f".include {header}", f".include {netlist}",
             "vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "iiref 0 iref_source 100u",
             f"riref iref_source iref {SOURCE_OHMS}", "xbias iref vbn vbh vbq vcas vcg vmid vcc vdd 0 bias",
             ".control", "set num_threads=1", "op", "write bias.raw", "quit", ".endc", ".end", ""]
    with open(os.path.join(folder, "bias.sp"), "w") as handle:
        handle.write("\n".join(lines))
    run_ngspice(folder, "bias.sp", "bias.log")
    plot = read_raw(os.path.join(folder, "bias.raw"))[-1]
    guesses = dict(BIAS_GUESS)
    for node, local in BIAS_NODES.items():
        if f"v({local})" not in plot.names:
            raise BenchError(f"bias.raw holds no v({local})")
        guesses[node] = float(np.real(plot[f"v({local})"])[0])
    return guesses


def first_solve(folder, header, netlists, channel, devices, levels, line_delay):
    """Operating point that seeds the transient's nodes and sets the driver temperatures."""
    currents = [device.current_vector for device in devices if device.model == HBT]
    guesses = bias_guess(folder, header, netlists[0])
    with open(os.path.join(folder, "op.sp"), "w") as handle:
        handle.write(deck_text(header, netlists, channel, SYMBOLS * UI, currents, levels, line_delay, guesses,
                               analysis="op"))
    cpu = run_ngspice(folder, "op.sp", "op.log")
    plot = read_raw(os.path.join(folder, "op.raw"))[-1]
    # Transistor terminals only: KLU cannot add the diagonal a nodeset needs, and a net that
    # touches nothing but kit resistors (vmid) has none
    terminals = {net for device in devices for net in device.nets.values()}
    nodes = {name[2:-1]: float(np.real(plot[name])[0]) for name in plot.names
             if name.startswith("v(") and name[2:-1] in terminals}

    # A net that numparam renamed after a parameter is left floating
    renamed = [name for name in plot.names if "{" in name]
    if renamed:
        raise BenchError(f"nets renamed by numparam and left floating: {' '.join(renamed)}")

    # Held ladder: its tap voltage and its devices' stress
    if f"v({HELD_TAP})" not in plot.names:
        raise BenchError(f"op.raw holds no v({HELD_TAP})")
    tap_volts = float(np.real(plot[f"v({HELD_TAP})"])[-1])
    held = [device for device in devices if HELD_CELL in device.cells]
    if not held:
        raise BenchError(f"no devices inside {HELD_CELL}")
    held_report = check(held, {name: plot[name] for name in plot.names})
    return cpu, driver_heating(devices, plot), nodes, tap_volts, held, held_report


def lane_codes(folder, header, netlist, corner, codes_file):
    """Codes the logic found at this corner, from the model bench, or from a codes file."""
    if codes_file:
        with open(codes_file) as handle:
            return json.load(handle), None
    try:
        from benches.model import BenchError as ModelError, run as run_model
    except ImportError as error:
        raise BenchError(f"model bench not importable: {error}") from error
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    try:
        result = run_model(model_folder, header, netlist, corner, short=False)
    except ModelError as error:
        raise BenchError(f"model bench failed: {error}") from error
    return result.codes, float(result.model_eye_mv)


def block_power(folder, header, netlist, codes):
    """Summed supply power of the lane's blocks, each on supplies of its own at one static state."""
    try:
        from benches.model import BenchError as ModelError, lane_block_power
    except ImportError as error:
        raise BenchError(f"model bench not importable: {error}") from error
    progress("lane blocks on their own supplies at one static state")
    try:
        power = lane_block_power(os.path.join(folder, "power"), header, netlist, codes, progress)
    except ModelError as error:
        raise BenchError(f"block power run failed: {error}") from error
    progress("block power " + ", ".join(f"{block} {value * 1e3:.1f} mW" for block, value in power.items()))
    return sum(power.values())


def tree_line_delay(folder, header, netlist):
    """Delay in s from a ck2 rise to the change of a tree branch's line, from the tree's own run."""
    try:
        from benches import tree
    except ImportError as error:
        raise BenchError(f"tree bench not importable: {error}") from error
    vdd = float(os.environ["SIGNOFF_VDD"])
    tree_folder = os.path.join(folder, "tree")
    os.makedirs(tree_folder, exist_ok=True)
    try:
        return tree.branch_delay(tree_folder, header, netlist, vdd)
    except (tree.BenchError, tree.TimingError, RawError, SpiceError) as error:
        raise BenchError(f"tree run failed: {error}") from error


def main():
    parser = argparse.ArgumentParser(description="Whole transistor lane, PRBS7 through the long channel")
    parser.add_argument("--codes", help="codes JSON to run on in place of the model bench's (no model comparison)")
    arguments = parser.parse_args()

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    parents = [os.path.join(ROOT, path) for path in PARENTS]
    netlists = [netlist] + parents
    channel = os.path.join(ROOT, CHANNEL)
    for path in [header, netlist, channel] + parents:
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")

    # Codes from the logic
    progress(f"finding the codes for corner {corner}")
    codes, model_eye = lane_codes(folder, header, netlist, corner, arguments.codes)
    progress(f"codes {json.dumps(codes)}")
    if corner == POWER_CORNER:
        blocks = block_power(folder, header, netlist, codes)

    # Line edges where one tree branch puts them at this corner
    progress("timing one tree branch from ck2")
    line_delay = tree_line_delay(folder, header, netlist)
    progress(f"data lines change {line_delay * 1e12:.1f} ps after each ck2 rise")

    progress(f"flattening the lane for corner {corner}")
    pins = lane_pins()
    levels = pin_levels(pins, codes)
    devices = devices_of(netlists, pins)
    drivers = [d.path for d in devices if d.model == HBT and DRIVER_OUTPUT_CELL in d.cells]
    progress(f"{len(devices)} kit devices")
    write_spiceinit(folder)

    # First solve
    progress("solving the operating point")
    op_cpu, heating, nodes, tap_volts, held, held_report = first_solve(folder, header, netlists, channel, devices,
                                                                         levels, line_delay)
    hottest = max(heating, key=heating.get)
    progress(f"driver devices start {min(heating.values()):.1f} to {heating[hottest]:.1f} K above ambient "
             f"(hottest {hottest}), set by dtemp")
    progress(f"{len(held)} {HELD_CELL} devices checked in the first solve, {held_report.count} overstressed; "
             f"tap held at {tap_volts:.4f} V for the PRBS run")

    # PRBS run, without the held ladder
    moving = [device for device in devices if HELD_CELL not in device.cells]
    moving_nets = {net for device in moving for net in device.nets.values()}
    moving_nodes = {node: value for node, value in nodes.items() if node in moving_nets}
    held_parent = os.path.join(ROOT, HELD_PARENT)
    run_netlists = [held_calibration(folder, tap_volts) if path == held_parent else path for path in netlists]
    vectors = PROBES + saved_vectors(moving)
    progress(f"running ngspice on {SYMBOLS} symbols, {len(moving)} kit devices, {len(vectors)} saved vectors")
    with open(os.path.join(folder, "lane.sp"), "w") as handle:
        handle.write(deck_text(header, run_netlists, channel, SYMBOLS * UI, vectors, levels, line_delay,
                               moving_nodes, heating))
    cpu = run_ngspice(folder)
    seconds = analysis_seconds(folder)
    progress(f"{seconds['points']:.0f} time points, {seconds['rejected']:.0f} rejected, "
             f"{seconds['iterations']:.0f} iterations, {seconds['total'] - seconds['transient']:.1f} s "
             f"in the transient's own operating point")

    supplies = (float(os.environ["SIGNOFF_VCC"]), float(os.environ["SIGNOFF_VDD"]))
    result, report, power = analyse(folder, moving, corner, supplies)
    worst = sorted(report.overstressed + held_report.overstressed)[:10]
    if worst:
        progress(f"overstressed devices include {' '.join(worst)}")
    vbc, vbc_device = largest_vbc(report)
    progress(f"largest conducting VBC {vbc:.3f} V at {vbc_device}")
    progress(f"eye heights {' '.join(f'{h:.1f}' for h in result.heights_mv)} mV, "
             f"widths {' '.join(f'{w:.3f}' for w in result.widths_ui)} UI")

    print(f"bit_errors = {result.bit_errors}")
    print(f"bits_compared = {result.bits_compared}")
    print(f"latency_ps = {result.latency_ps:.2f}")
    print(f"first_symbol = {result.first_symbol}")
    print(f"line_delay_ps = {line_delay * 1e12:.1f}")
    print(f"eye_height_mv = {result.eye_height_mv:.2f}")
    print(f"eye_width_ui = {result.eye_width_ui:.4f}")
    print(f"overstress_devices = {report.count + held_report.count}")
    print(f"driver_vce_max_v = {largest_vce(report, drivers):.4f}")
    print(f"vbc_max_v = {vbc:.4f}")
    print(f"driver_rise_max_k = {heating[hottest]:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")  # without the held ladder's string current
    if corner == POWER_CORNER:
        print(f"block_power_mw = {blocks * 1e3:.2f}")
    print(f"op_cpu_s = {op_cpu + seconds['total'] - seconds['transient']:.1f}")
    print(f"cpu_s = {seconds['transient']:.1f}")
    print(f"total_cpu_s = {op_cpu + cpu:.1f}")
    if model_eye is not None:
        if result.eye_height_mv <= 0:
            raise BenchError(f"lane eye closed ({result.eye_height_mv:.2f} mV), no model comparison")
        print(f"model_eye_mv = {model_eye:.2f}")
        print(f"model_error_pct = {100 * abs(model_eye - result.eye_height_mv) / result.eye_height_mv:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, EyeError, RawError, SpiceError, StressError, OSError, KeyError, ValueError) as error:
        print(f"lane: failed: {error}", file=sys.stderr)
        sys.exit(1)
