"""Model bench"""

import copy
import csv
import json
import os
import re
import resource
import subprocess
import sys
import time
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
# The root comes first and benches/ last, so that "model" is the package and not this file, also
# where PYTHONPATH or the script's own folder put benches/ ahead of the root
for folder in (ROOT, BENCHES):
    while folder in sys.path:
        sys.path.remove(folder)
sys.path.insert(0, ROOT)
sys.path.append(BENCHES)

import numpy as np  # noqa: E402

from measure.prbs import prbs7_symbols, symbol_levels  # noqa: E402
from measure.raw import Plot, RawError, read_raw  # noqa: E402
from measure.stress import HBT, Netlist, StressError, _positional, flatten  # noqa: E402
from model import calibration  # noqa: E402
from model import case as case_file  # noqa: E402
from model import spice  # noqa: E402
from model.levels import LevelError, deemphasis_db, rlm, walk_steps_pct  # noqa: E402
from model.pulses import (PulseError, PulseSet, peak_distortion_eye, read_pulses, sequence_eye,  # noqa: E402
                          write_pulses)
from model.readout import SIDES, Readout  # noqa: E402
import energy  # noqa: E402
from train import FAULT_FLAGS, training_faults  # noqa: E402

UI = 62.5e-12
SAMPLES_PER_UI = 64
PLANES = {"msb": "m", "lsb": "l"}
TAPS = ("pre", "main", "post")
DRIVER = "circuits/tx_driver.spice"
LANE = "circuits/tx_lane.spice"
LANE_PARENTS = ("circuits/tx_retimer.spice", "circuits/tx_ffe.spice", "circuits/tx_driver.spice", "circuits/tx_cal.spice")
# Starting guesses for the bias nodes, as in the lane bench: without them the operating point of
# the whole lane fails at some corners.
POWER_GUESS = {"iref": 0.83, "vbh": 0.83, "vbn": 0.62, "vbq": 0.95, "vcas": 1.9, "vmid": 0.6,
               "xbias.pmos_gate": 1.6, "xbias.vbq_collector": 1.8}
BIAS = "circuits/bias.spice"
CHANNEL = "build/channels/ch_long.spice"
TRAIN = "benches/train.py"
TRAIN_SEED = 1
IREFS_UA = (100.0, 99.0, 101.0)
TEST_CURRENT = 2e-3
TERM_FREQUENCY = 1e3
REFERENCE_TERM_CODE = 8
SOURCE_OHMS = 50
CML_SWING = 0.3
CML_RAMP = 25e-12 / 0.6
SUPPLY_NETS = {"vcc": "supply_vcc", "vdd": "supply_vdd"}
LANE_SUPPLIES = {lane: name for name, lane in SUPPLY_NETS.items()}
BIAS_NETS = ("vbn", "vbh", "vbq", "vcas", "vmid")

# Pulse run: the taps are pulsed one after another, 22 UI apart. A pulse reaches the far end about
# 22 UI after its launch (1.32 ns of flight and the package), so each response is kept from 16 UI after
# its symbol until the next tap's pulse arrives, which leaves about 15 UI of tail after the cursor.
# The far end holds the operating point's own error, tens of uV, until the driver's settled level has
# crossed the channel, and each response inherits any error of the base as an offset. The run is
# therefore quiet for 2 ns, and the base is read in its last 4 UI.
PULSE_START = 2e-9
PULSE_SPACING_UI = 22
PULSE_LEAD_UI = 2
PULSE_DELAY_UI = 16
PULSE_LENGTH_UI = PULSE_SPACING_UI
PULSE_STEP = 1e-12
PULSE_MAX_STEP = 5e-12
RETURN_LOSS_STOP = 8e9
# A plain Newton start never converges for the whole driver or the whole lane, so their operating
# points go straight to gmin stepping.
NO_PLAIN_NEWTON = ".option noopiter"
OUTPUT_STAGE = "drv_out"
NOT_TAILS = ("drv_pre", "drv_out", "pad_esd")
ENERGY_CORNER = "tt"
# The short-channel eye is judged at slow only, so the short mode runs there
SHORT_CORNERS = ("slow",)


class BenchError(Exception):
    pass


def progress(message):
    print(f"model: {message}", flush=True)


@dataclass
class ModelResult:
    corner: str
    codes: dict
    model_eye_mv: float
    eye_height_1e12_mv: float
    figures: list = field(default_factory=list)
    cpu_seconds: float = 0.0


# Driver ports

@dataclass
class DriverPorts:
    ports: list
    data: dict
    codes: dict
    term: list
    segments: dict


def driver_ports():
    """tx_driver ports sorted into data inputs, code pins, trim bits, pads, bias and supplies."""
    ports = spice.subckt_ports(os.path.join(ROOT, DRIVER), "tx_driver")
    data, codes, term, segments = {}, {}, [], {}
    for port in ports:
        if match := re.fullmatch(r"([ml])(pre|main|post)([pn])", port):
            data[port] = match.groups()
        elif match := re.fullmatch(r"([ml])(pre|main|post|dump)_t(\d+)", port):
            key = f"{match.group(1)}{match.group(2)}"
            codes[port] = (f"{key}_units", int(match.group(3)), "thermometer")
            segments[key] = segments.get(key, 0) + 1
        elif match := re.fullmatch(r"([ml])(pre|main|post)_f(\d)", port):
            codes[port] = (f"{match.group(1)}{match.group(2)}_fine", int(match.group(3)), "binary")
        elif match := re.fullmatch(r"term(\d)", port):
            codes[port] = ("term", int(match.group(1)), "binary")
            term.append(port)
        elif port in ("txp", "txn") + BIAS_NETS + ("vcc", "vdd", "vss"):
            continue
        else:
            raise BenchError(f"tx_driver port {port} is not one the bench knows")
    if len(data) != 12 or not term or "txp" not in ports or "txn" not in ports:
        raise BenchError("tx_driver lacks data inputs, trim bits or pads")
    return DriverPorts(ports, data, codes, term, segments)


def knob_values(codes, ports, term_code=None):
    """Static knob values for a codes dict."""
    values = {}
    for plane, prefix in PLANES.items():
        for tap in TAPS:
            units, fine = codes[plane][tap]
            if not (0 <= units <= ports.segments.get(f"{prefix}{tap}", 0) and 0 <= fine < 32):
                raise BenchError(f"{plane} {tap} code {units}, {fine} is out of range")
            values[f"{prefix}{tap}_units"] = int(units)
            values[f"{prefix}{tap}_fine"] = int(fine)
        dump = int(codes[plane].get("dump", 0))
        if dump and f"{prefix}dump" not in ports.segments:
            raise BenchError(f"{plane} asks for {dump} dump units and the driver has no dump pins")
        values[f"{prefix}dump_units"] = dump
    code = codes.get("term_code", REFERENCE_TERM_CODE) if term_code is None else term_code
    if not 0 <= int(code) < 2 ** len(ports.term):
        raise BenchError(f"term_code {code} out of range")
    values["term"] = int(code)
    return values


# Deck

def code_level(knob, index, kind):
    """A code pin's logic level from its knob: thermometer unit or binary bit."""
    if kind == "thermometer":
        return f"u(v(k_{knob}) - {index + 0.5})"
    return f"(floor((v(k_{knob}) + 0.25) / {2 ** index}) - 2 * floor((v(k_{knob}) + 0.25) / {2 ** (index + 1)}))"


def pulse_windows():
    """Launch of the symbol each tap and plane carries in its window, and the tap's own slot."""
    windows = {}
    for index, (plane, tap) in enumerate((p, t) for p in PLANES for t in TAPS):
        symbol = PULSE_START + (index * PULSE_SPACING_UI + PULSE_LEAD_UI) * UI
        # pre carries the next symbol and post the previous one
        shift = {"pre": -1, "main": 0, "post": 1}[tap]
        windows[(plane, tap)] = (symbol, symbol + shift * UI)
    return windows


def pulse_stop():
    last = (len(PLANES) * len(TAPS) - 1) * PULSE_SPACING_UI + PULSE_LEAD_UI
    return PULSE_START + (last + PULSE_DELAY_UI + PULSE_LENGTH_UI) * UI


def pulse_source(name, node, launch):
    if launch is None:
        return f"{name} {node} 0 dc 0"
    edges = [launch - CML_RAMP / 2, launch + CML_RAMP / 2, launch + UI - CML_RAMP / 2, launch + UI + CML_RAMP / 2]
    points = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in zip(edges, (0, 1, 1, 0)))
    return f"{name} {node} 0 dc 0 pwl(0 0 {points})"


# Each static state of the whole driver is an operating point of its own. A dc sweep spends 100 Newton
# iterations on each new state before it falls back to the same gmin stepping from scratch, and they
# did not converge when a symbol, a preset, a trim step or a walk entry changed.
def state_control(base, states, name):
    """An operating point at each static state, appended to one raw file, and the base knobs after."""
    control = ["set appendwrite"]
    previous = base
    for state in states:
        control += alter_lines(state, previous) + ["op", f"write {name}"]
        previous = state
    return control + ["unset appendwrite"] + alter_lines(base, previous)


def state_plots(folder, name, groups):
    """The operating points of a raw file gathered into one plot a group, in their order."""
    plots = read_raw(os.path.join(folder, name))
    if len(plots) != sum(count for _, count in groups):
        raise BenchError(f"{name} holds {len(plots)} states, not {sum(count for _, count in groups)}")
    gathered, start = {}, 0
    for label, count in groups:
        chunk = plots[start:start + count]
        data = {vector: np.concatenate([plot.data[vector] for plot in chunk]) for vector in chunk[0].data}
        gathered[label] = Plot(chunk[0].title, label, chunk[0].flags, chunk[0].names, data)
        start += count
    return gathered


def clear_appended(folder, names):
    """Remove the raw files that a run appends to, left by an earlier run in the same folder."""
    for name in names:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))


def deck_text(header, netlist, ports, knobs, with_pulses, control):
    """Whole driver with its bias, pads, long channel and far end."""
    channel = os.path.join(ROOT, CHANNEL)
    bias_ports = spice.subckt_ports(os.path.join(ROOT, BIAS), "bias")
    lines = ["* model bench, driver and channel at the corner", f".include {header}", f".include {netlist}",
             f".include {os.path.join(ROOT, DRIVER)}", f".include {channel}", NO_PLAIN_NEWTON, ""]

    # Supplies and bias
    lines += [f"vvcc {SUPPLY_NETS['vcc']} 0 {{vcc}}", f"vvdd {SUPPLY_NETS['vdd']} 0 {{vdd}}", "vvss vss 0 0",
              "iiref 0 iref_source 100u", f"riref iref_source iref {SOURCE_OHMS}"]
    lines.append(spice.wrapped("xbias", [SUPPLY_NETS.get(p, p) for p in bias_ports] + ["bias"]))
    lines.append("")

    # Knobs: static codes, test current, symbol, post flip and one pulse per tap and plane
    for name, value in dict(knobs, test=0, sym=0, flip=0).items():
        lines.append(f"vk_{name} k_{name} 0 dc {value}")
    windows = pulse_windows()
    for plane, prefix in PLANES.items():
        for tap in TAPS:
            launch = windows[(plane, tap)][1] if with_pulses else None
            lines.append(pulse_source(f"vk_pulse_{prefix}{tap}", f"k_pulse_{prefix}{tap}", launch))
    lines.append("")

    # Post flip and termination step of the flip knob: 0 and 1 flip the post data, 2 and 3 leave it and
    # move the trim code one step down and up, so that one sweep reads both without a new operating point.
    lines += ["bflip flip 0 v = u(v(k_flip) - 0.5) - u(v(k_flip) - 1.5)",
              "btermstep termstep 0 v = 2 * u(v(k_flip) - 2.5) - u(v(k_flip) - 1.5)"]

    # Plane bits of the symbol, Gray-mapped: level = 2 msb + lsb
    lines += ["bbit_m bit_m 0 v = u(v(k_sym) - 1.5)",
              "bbit_l bit_l 0 v = u(v(k_sym) - 0.5) - u(v(k_sym) - 1.5) + u(v(k_sym) - 2.5)"]
    for prefix in PLANES.values():
        for tap in TAPS:
            bit = f"v(bit_{prefix})"
            if tap == "post":
                lines.append(f"bflip_{prefix}{tap} flip_{prefix}{tap} 0 v = {bit} + v(flip) - 2 * {bit} * v(flip)")
                bit = f"v(flip_{prefix}{tap})"
            pulse = f"v(k_pulse_{prefix}{tap})"
            lines.append(f"bx_{prefix}{tap} x_{prefix}{tap} 0 v = {bit} + {pulse} - 2 * {bit} * {pulse}")
    lines.append("")

    # Pre-driver inputs at mux4 levels through 50 ohm; pre and post pairs take inverted data
    for pin, (prefix, tap, side) in ports.data.items():
        sign = (1 if side == "p" else -1) * (-1 if tap in ("pre", "post") else 1)
        lines.append(f"bdata_{pin} data_{pin} 0 v = {{vcc}} - {CML_SWING / 2:g} + "
                     f"{sign * CML_SWING / 2:g} * (2 * v(x_{prefix}{tap}) - 1)")
        lines.append(f"rdata_{pin} data_{pin} {pin} {SOURCE_OHMS}")
        lines.append(f"cwire_{pin} {pin} vss 15f $ wire, est., mux4 to pre-driver")
    lines.append("")

    # Static code pins through 50 ohm, the trim code held inside its range when stepped
    top = 2 ** len(ports.term) - 1
    for pin, (knob, index, kind) in ports.codes.items():
        level = code_level(knob, index, kind)
        if knob == "term":
            level = level.replace("v(k_term)", f"max(0, min({top}, v(k_term) + v(termstep)))")
        lines.append(f"bcode_{pin} code_{pin} 0 v = {{vdd}} * {level}")
        lines.append(f"rcode_{pin} code_{pin} {pin} {SOURCE_OHMS}")
    lines.append("")

    # Driver, pads, test currents, long channel and far end
    names = [SUPPLY_NETS.get(p, p) for p in ports.ports]
    lines.append(spice.wrapped("xdriver", names + ["tx_driver"]))
    lines += cal_front_lines()
    lines += ["gtestp txp 0 k_test 0 1", "gtestn txn 0 k_test 0 1",
              "iac txn txp dc 0 ac 1",
              "rlinkp txp chp 1m", "rlinkn txn chn 1m",
              "rpackagep txp packagep 1e12", "rpackagen txn packagen 1e12",
              "xpackagep packagep ballp ch_long_package", "xpackagen packagen balln ch_long_package",
              "iball balln ballp dc 0 ac 0",
              "xchannel chp chn farp farn ch_long", "rfar farp farn 100", "cfarp farp 0 200f",
              "cfarn farn 0 200f", ""]
    lines += [".control"] + control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def cal_front_lines():
    """tx_cal's loads on the pads, idle: the dividers with side 0 and the test sinks with every control
    low. The ladder and comparator hang on no pad, and are left out so that every driver operating point
    does not carry the ladder's thousand resistors."""
    return ["rcal_side cal_side 0 50", "rcal_isink0 cal_isink0 0 50", "rcal_isink1 cal_isink1 0 50",
            "rcal_en cal_en 0 50", "rcal_ladder cal_ladder 0 1k",
            f"xcal_sense txp txn cal_side cal_ladder cal_sense cal_reference {SUPPLY_NETS['vdd']} vss cal_sense",
            f"xcal_sink txp txn cal_isink0 cal_isink1 cal_en vbh vcg vcas {SUPPLY_NETS['vcc']} {SUPPLY_NETS['vdd']} vss cal_sink",
            "ccal_sense cal_sense 0 10f", "ccal_reference cal_reference 0 10f"]


def pad_collectors(netlist, ports):
    """HBTs whose collectors sit on a pad: the driver's current out of each pad."""
    parsed = Netlist()
    parsed.add_file(netlist)
    parsed.add_file(os.path.join(ROOT, DRIVER))
    parsed.add_text(spice.wrapped("xdriver", [SUPPLY_NETS.get(p, p) for p in ports.ports] + ["tx_driver"]))
    devices = [d for d in flatten(parsed) if d.model == HBT]
    collectors = {side: [d.current_vector for d in devices if d.nets["c"] == f"tx{side}"] for side in "pn"}
    if not collectors["p"] or not collectors["n"]:
        raise BenchError("no driver HBT has its collector on a pad")
    return collectors


def alter_lines(values, previous=None):
    return [f"alter vk_{name} dc = {value}" for name, value in values.items()
            if previous is None or previous.get(name) != value]


# Tails of the driver on their own

@dataclass
class Tails:
    text: str
    holds: dict


def driver_tails(ports):
    """tx_driver's tail cells as a subcircuit whose emitter nets are ports, and the tap of each emitter."""
    parsed = Netlist()
    parsed.add_file(os.path.join(ROOT, DRIVER))
    body = parsed.subckts.get("tx_driver")
    if body is None:
        raise BenchError("tx_driver not found")
    stage = [t for t in body.lines if _positional(t[1:])[-1] == OUTPUT_STAGE]
    if len(stage) != 1:
        raise BenchError(f"tx_driver holds {len(stage)} {OUTPUT_STAGE} instances, not one")
    tails = [t for t in body.lines if _positional(t[1:])[-1] not in NOT_TAILS]
    stage_nets = set(_positional(stage[0][1:])[:-1])
    holds = {}
    for tokens in tails:
        nets = _positional(tokens[1:])[:-1]
        taps = {m.group(1) for net in nets if (m := re.fullmatch(r"([ml](?:pre|main|post|dump))_[tf]\d+", net))}
        for net in nets:
            if net in stage_nets and net not in ports.ports:
                holds.setdefault(net, set()).update(taps)
    # a net that several taps share (a gate hold, say) is held as well, and carries no tap
    holds = {net: taps.pop() if len(taps) == 1 else None for net, taps in holds.items()}
    if not any(holds.values()):
        raise BenchError("no tail of tx_driver has an emitter net of its own tap")
    names = list(holds)
    text = [spice.wrapped(".subckt model_tails", ports.ports + names)]
    text += [" ".join(tokens) for tokens in tails] + [".ends model_tails", ""]
    return Tails("\n".join(text), holds)


def tails_deck(header, netlist, ports, tails, knobs, emitters, control):
    """Bias and every tail cell, emitters held at the voltages the whole driver gives them."""
    bias_ports = spice.subckt_ports(os.path.join(ROOT, BIAS), "bias")
    lines = ["* model bench, driver tails at the corner", f".include {header}", f".include {netlist}",
             tails.text, f"vvcc {SUPPLY_NETS['vcc']} 0 {{vcc}}", f"vvdd {SUPPLY_NETS['vdd']} 0 {{vdd}}",
             "vvss vss 0 0", "iiref 0 iref_source 100u", f"riref iref_source iref {SOURCE_OHMS}",
             spice.wrapped("xbias", [SUPPLY_NETS.get(p, p) for p in bias_ports] + ["bias"]), ""]
    steps = None
    for name, value in knobs.items():
        if isinstance(value, list):
            steps = len(value)
            table = ", ".join(f"{k}, {v}" for k, v in enumerate(value))
            lines.append(f"bk_{name} k_{name} 0 v = pwl(v(k_step), {table})")
        else:
            lines.append(f"vk_{name} k_{name} 0 dc {value}")
    if steps is not None:
        lines.append("vk_step k_step 0 dc 0")
    for pin, (knob, index, kind) in ports.codes.items():
        lines.append(f"bcode_{pin} code_{pin} 0 v = {{vdd}} * {code_level(knob, index, kind)}")
        lines.append(f"rcode_{pin} code_{pin} {pin} {SOURCE_OHMS}")
    for net, voltage in emitters.items():
        lines.append(f"vhold_{net} hold_{net} 0 dc {voltage:.6f}")
    names = [SUPPLY_NETS.get(p, p) for p in ports.ports] + [f"hold_{net}" for net in tails.holds]
    lines += [spice.wrapped("xtails", names + ["model_tails"]), ""]
    lines += [".control"] + control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def tap_currents(plot, tails):
    """Tail current of each tap, summed over its emitter nets."""
    currents = {}
    for net, tap in tails.holds.items():
        if tap:
            currents[tap] = currents.get(tap, 0) - np.real(plot[f"i(vhold_{net})"])
    return currents


# Run 1: termination and pad currents before training

def case_control(ports, presets, collectors, tails):
    emitters = [f"v(xdriver.{net})" for net in tails.holds]
    saves = ["v(txp)", "v(txn)", "v(farp)", "v(farn)"] + collectors["p"] + collectors["n"] + emitters
    control = ["save " + " ".join(saves[i:i + 20]) for i in range(0, len(saves), 20)]
    long_knobs = knob_values(presets["long"], ports, REFERENCE_TERM_CODE)

    # Termination: both pads sink half the test current, far end open, and a small common-mode current
    # on top gives each pad's impedance. That slope differs from the secant over the test current only by
    # the third-order bend of the pad's V-I curve, and needs one operating point a code where a dc sweep
    # of the current took two. The dc sweep also left its 2 mA points 10 to 50 uV away from a plain
    # operating point of the same state.
    control += ["echo model: termination against term_code", "alter rfar = 1e9", "alter iac acmag = 0",
                f"alter vk_test dc = {TEST_CURRENT / 2:g}", "alter vk_test acmag = 1", "set appendwrite"]
    control += alter_lines(long_knobs)
    for code in range(case_file.TERM_CODES):
        control += [f"alter vk_term dc = {code}", f"ac lin 1 {TERM_FREQUENCY:g} {TERM_FREQUENCY:g}", "write term.raw"]
    control += ["unset appendwrite", "alter rfar = 100", "alter vk_test dc = 0", "alter vk_test acmag = 0",
                f"alter vk_term dc = {REFERENCE_TERM_CODE}"]

    # static symbols of each mode's preset
    control += ["echo model: pad currents"]
    control += state_control(dict(long_knobs, sym=0), case_states(ports, presets), "pads.raw")
    return control


def case_states(ports, presets):
    """Static symbols of each mode's preset."""
    return [dict(knob_values(presets[mode], ports, REFERENCE_TERM_CODE), sym=symbol)
            for mode in case_file.MODES for symbol in range(4)]


def pad_plots(folder):
    return state_plots(folder, "pads.raw", [(mode, 4) for mode in case_file.MODES])


def dac_control(tails):
    control = ["save " + " ".join(f"i(vhold_{net})" for net in tails.holds)]
    for iref in IREFS_UA:
        control += [f"alter iiref dc = {iref}u", "dc vk_lmain_fine 0 31 1", f"write dac_{iref:g}.raw"]
    return control


def last_plot(folder, name):
    plots = read_raw(os.path.join(folder, name))
    return plots[-1]


def read_terminations(folder):
    plots = read_raw(os.path.join(folder, "term.raw"))
    if len(plots) != case_file.TERM_CODES:
        raise BenchError(f"termination run holds {len(plots)} codes, not {case_file.TERM_CODES}")
    # a unit current sinks from each pad, so the pad voltage is minus its impedance
    return {side: [-float(np.real(plot[f"v(tx{side})"])[0]) for plot in plots] for side in "pn"}


def read_pad_currents(folder, scale, collectors, dac, presets):
    """Pad currents of each mode at its preset, scaled to an iref by the tails, and widened over the
    LSB main fine code by the DAC run at that iref."""
    currents, far_end = {}, []
    plots = pad_plots(folder)
    for mode in case_file.MODES:
        plot = plots[mode]
        fine = presets[mode]["lsb"]["main"][1]
        table, steer = {}, {}
        for side in "pn":
            table[side] = sum(np.real(plot[f"i({n})"]) for n in collectors[side]) * 1e3 * scale
            steer[side] = sum((np.real(plot[f"i({n})"]) for n in collectors[side] if "lmain" in n),
                              np.zeros(4)) * 1e3
            if table[side].size != 4:
                raise BenchError(f"pad current sweep holds {table[side].size} points, not 4")
        if not (np.any(steer["p"]) or np.any(steer["n"])):
            raise BenchError("no LSB main collector found on the pads")
        currents[mode] = {}
        for side in "pn":
            # the LSB main pair carries the DAC step to the pad it steers at each symbol
            carries = steer[side] > steer["n" if side == "p" else "p"]
            currents[mode][side] = [(table[side] + carries * (dac[code] - dac[fine])).tolist()
                                    for code in range(case_file.FINE_CODES)]
        pads = np.real(plot["v(txp)"] - plot["v(txn)"])
        far = np.real(plot["v(farp)"] - plot["v(farn)"])
        usable = np.abs(far) > 0.05
        far_end.extend(100 * pads[usable] / far[usable])
    if not far_end:
        raise BenchError("no symbol drove the far end")
    return currents, float(np.median(far_end))


def read_emitters(plot, tails):
    return {net: float(np.mean(np.real(plot[f"v(xdriver.{net})"]))) for net in tails.holds}


def read_dac(folder, tails, alpha, fine):
    """LSB main collector current against its fine code in mA, and the tails' total current against
    that at nominal iref, at each iref."""
    dac, scale = {}, {}
    for iref in IREFS_UA:
        currents = tap_currents(last_plot(folder, f"dac_{iref:g}.raw"), tails)
        if currents.get("lmain") is None or currents["lmain"].size != 32:
            raise BenchError("DAC sweep lacks the LSB main tail or its 32 codes")
        dac[iref] = alpha * currents["lmain"] * 1e3
        scale[iref] = sum(current[fine] for current in currents.values())
    return dac, {iref: total / scale[IREFS_UA[0]] for iref, total in scale.items()}


def build_cases(folder, collectors, dac, scale, presets, corner, vcc, blocks):
    rterm = read_terminations(folder)
    cases = {}
    for iref in IREFS_UA:
        tag = f"{iref:g}"
        currents, far_end = read_pad_currents(folder, scale[iref], collectors, dac[iref], presets)
        source = f"the model bench's transistor runs at corner {corner}, iref {tag} uA"
        cases[iref] = case_file.make_case(f"{corner}_iref{tag}", source, vcc, iref, rterm, far_end, currents,
                                          calibration.blocks(blocks, iref))
    return cases


# Calibration blocks

def cal_blocks_deck(header, netlist, vdd, ladder):
    """The calibration blocks on a bias of their own, or the reference and ladder alone."""
    nets = {"vcc": SUPPLY_NETS["vcc"], "vdd": SUPPLY_NETS["vdd"], "vss": "vss", "vbh": "vbh", "vcg": "vcg", "vcas": "vcas"}
    lines = [f"* model bench, calibration {'ladder' if ladder else 'blocks'} at the corner", f".include {header}",
             f".include {netlist}", f"vvcc {SUPPLY_NETS['vcc']} 0 {{vcc}}", f"vvdd {SUPPLY_NETS['vdd']} 0 {{vdd}}",
             "vvss vss 0 0", ""]
    if ladder:
        lines += [calibration.LADDER_OPTIONS] + calibration.ladder_netlist(nets)
        control = calibration.ladder_control(vdd)
    else:
        bias_ports = spice.subckt_ports(os.path.join(ROOT, BIAS), "bias")
        lines += ["iiref 0 iref_source 100u", f"riref iref_source iref {SOURCE_OHMS}",
                  spice.wrapped("xbias", [SUPPLY_NETS.get(p, p) for p in bias_ports] + ["bias"]), ""]
        lines += calibration.netlist(nets)
        control = calibration.control(vdd, IREFS_UA)
    lines += [".control"] + control + ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def measure_cal_blocks(folder, header, netlist):
    """Printed figures of the calibration blocks at the corner, and the ngspice CPU they took."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise BenchError("SIGNOFF_VDD is not set")
    figures, cpu = {}, 0.0
    for stem, ladder in (("cal_blocks", False), ("cal_ladder", True)):
        with open(os.path.join(folder, f"{stem}.sp"), "w") as handle:
            handle.write(cal_blocks_deck(header, netlist, vdd, ladder))
        cpu += spice.run(folder, f"{stem}.sp", progress)
        with open(os.path.join(folder, f"{stem}.log")) as handle:
            figures.update(calibration.read_figures(handle.read()))
    calibration.blocks(figures, IREFS_UA[0])
    return figures, cpu


# Training

def train(folder, case_path, tag, walk=False, trace=None, mode="long"):
    """Codes, status flags and walk of one training, failing on any flag that forbids the codes."""
    script = os.path.join(ROOT, TRAIN)
    if not os.path.isfile(script):
        raise BenchError(f"missing {script}")
    out = os.path.join(folder, f"codes_{tag}.json")
    command = [sys.executable, script, "--case", case_path, "--mode", mode, "--seed", str(TRAIN_SEED),
               "--out", out]
    walk_path = os.path.join(folder, f"walk_{tag}.json")
    if walk:
        command += ["--walk", walk_path]
    if trace:
        command += ["--trace", trace]
    with open(os.path.join(folder, f"train_{tag}.log"), "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"training on case {tag} failed (exit {result.returncode}), see train_{tag}.log")
    trained = load_json(out)
    codes = trained.get("codes", trained)
    for key in ("msb", "lsb", "term_code"):
        if key not in codes:
            raise BenchError(f"trained codes {out} lack {key}")
    flags = trained.get("flags", trained.get("status", {}))
    faults = training_faults(flags)
    if faults:
        raise BenchError(f"training on case {tag} ended with {', '.join(faults)}, see train_{tag}.log")
    walk_codes = None
    if walk:
        walk_codes = load_json(walk_path)
        if isinstance(walk_codes, dict):
            walk_codes = walk_codes.get("walk", walk_codes.get("codes"))
        if not isinstance(walk_codes, list) or len(walk_codes) < 2:
            raise BenchError(f"walk {walk_path} holds no list of codes")
    return codes, flags, walk_codes


def termination_readings(trace_path):
    """Distinct (term_code, cal_isink, cal_side, symbol) of the termination step in a training trace.
    The step ends with a reading under the test current, so its rows run to the last one with the sinks on."""
    try:
        with open(trace_path, newline="") as handle:
            rows = [{key: int(float(value)) for key, value in row.items()} for row in csv.DictReader(handle)]
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise BenchError(f"cannot read the training trace {trace_path}: {error}") from error
    sunk = [index for index, row in enumerate(rows) if row.get("cal_isink")]
    if not sunk:
        raise BenchError(f"the training trace {trace_path} holds no reading under the test current")
    readings = []
    for row in rows[:sunk[-1] + 1]:
        reading = tuple(row[key] for key in ("term_code", "cal_isink", "cal_side", "symbol"))
        if reading not in readings:
            readings.append(reading)
    return readings


def term_read_margin(case_path, trace_path, codes):
    """Smallest distance in mV of a termination reading at the comparator to either end of the ladder,
    negative for a reading outside it, and the reading that set it."""
    readout = Readout(case_path, TRAIN_SEED)
    mode, _ = readout.mode_of(codes)
    ladder = readout.case["ladder"]
    ends = {"bottom": readout.ladder_voltage(0, 0),
            "top": readout.ladder_voltage(ladder["coarse_taps"] - 1, ladder["fine_taps"] - 1)}
    offset = readout.case["comparator"]["offset_mv"] * 1e-3

    # During the termination step the LSB main fine code is the preset's
    held = copy.deepcopy(codes)
    held["lsb"]["main"] = [held["lsb"]["main"][0], readout.presets[mode]["lsb"]["main"][1]]
    worst = None
    for term_code, isink, side, symbol in termination_readings(trace_path):
        held["term_code"] = term_code
        sensed = readout.ratios[SIDES[side]] * readout.pad_voltages(held, symbol, isink)[side] + offset
        for end, distance in (("bottom", sensed - ends["bottom"]), ("top", ends["top"] - sensed)):
            if worst is None or distance < worst["margin_v"]:
                worst = {"margin_v": distance, "end": end, "term_code": term_code, "cal_isink": isink,
                         "cal_side": side, "symbol": symbol, "sensed_v": sensed}
    return worst["margin_v"] * 1e3, worst


def load_json(path):
    if not os.path.isfile(path):
        raise BenchError(f"missing {path}")
    try:
        with open(path) as handle:
            return json.load(handle)
    except json.JSONDecodeError as error:
        raise BenchError(f"garbled {path}: {error}") from error


# Run 2: measurements at the trained codes

def trained_states(ports, codes, preset, walk):
    """Static states of the trained run and their groups: settled levels trimmed and untrimmed, and
    both ends of the de-emphasis walk. The walk's first code, post off, is also the swing's FFE off,
    and its flip knob also steps the trim code either side of the calibrated one (DR10)."""
    trained = knob_values(codes, ports)
    untrimmed = dict(trained, lmain_fine=knob_values(preset, ports)["lmain_fine"])
    levels = [("levels_trimmed", trained)]
    if untrimmed != trained:
        levels.append(("levels_untrimmed", untrimmed))
    states, counts = [], []
    for label, values in levels:
        states += [dict(values, sym=symbol) for symbol in range(4)]
        counts.append((label, 4))
    for label, entry, flips in (("walk_first", walk[0], 3), ("walk_last", walk[-1], 1)):
        values = knob_values(entry, ports, trained["term"])
        states += [dict(values, sym=symbol, flip=flip) for flip in range(flips + 1) for symbol in (0, 3)]
        counts.append((label, 2 * (flips + 1)))
    return states, counts


def trained_control(base, states):
    control = ["save v(txp) v(txn) v(farp) v(farn) v(ballp) v(balln)"]

    # settled levels and both ends of the de-emphasis walk
    control += ["echo model: settled levels and ends of the de-emphasis walk"]
    control += state_control(dict(base, sym=0, flip=0), states, "states.raw")

    # return loss at the pads with the channel lifted off, then at the package balls
    control += ["echo model: return loss"]
    control += ["alter rlinkp = 1e12", "alter rlinkn = 1e12", "alter vk_sym dc = 0",
                "ac lin 161 50meg 8g", "write return_loss.raw",
                "alter rpackagep = 1m", "alter rpackagen = 1m", "alter iac acmag = 0", "alter iball acmag = 1",
                "ac lin 161 50meg 8g", "write return_loss_balls.raw",
                "alter rlinkp = 1m", "alter rlinkn = 1m", "alter rpackagep = 1e12", "alter rpackagen = 1e12",
                "alter iball acmag = 0", "alter iac acmag = 1"]

    # pulse responses through the long channel
    control += ["echo model: pulse responses", "save v(farp) v(farn)",
                f"tran {PULSE_STEP * 1e12:g}p {pulse_stop() * 1e12:.0f}p 0 {PULSE_MAX_STEP * 1e12:g}p",
                "write pulses.raw"]
    return control


def swing_term_codes(code, bits):
    """Termination codes one step below and above the calibrated one, held inside the trim."""
    return {"term_low": max(code - 1, 0), "term_high": min(code + 1, 2 ** bits - 1)}


def walk_knobs(ports, walk):
    """Knob tables over the walk's steps."""
    entries = [knob_values(entry, ports, 0) for entry in walk]
    return {name: [entry[name] for entry in entries] for name in entries[0]}


def walk_control(tails, length):
    return ["save " + " ".join(f"i(vhold_{net})" for net in tails.holds),
            f"dc vk_step 0 {length - 1} 1", "write walk_tails.raw"]


def read_levels(plot, name, count):
    levels = np.real(plot["v(txp)"] - plot["v(txn)"])
    if levels.size != count:
        raise BenchError(f"{name} holds {levels.size} points, not {count}")
    return levels


def read_walk_end(plot, name, count=4):
    """Steady and transition peak-to-peak swing at one walk entry, and the steady swing one trim step
    down and up where the sweep holds them."""
    levels = read_levels(plot, name, count)
    # points: 0 and 3 steady, 0 after 3 and 3 after 0, then 0 and 3 a step down and a step up
    return levels[1] - levels[0], levels[3] - levels[2], levels[5::2] - levels[4::2]


def read_walk_tails(folder, tails, length):
    """Steady and transition swing of every walk entry from its tail currents, in any unit."""
    currents = tap_currents(last_plot(folder, "walk_tails.raw"), tails)
    zero = np.zeros(length)
    steady = zero.copy()
    transition = zero.copy()
    for prefix in PLANES.values():
        main = currents.get(f"{prefix}main", zero)
        pre = currents.get(f"{prefix}pre", zero)
        post = currents.get(f"{prefix}post", zero)
        if np.size(main) != length:
            raise BenchError(f"walk tail sweep holds {np.size(main)} points for a walk of {length}")
        steady = steady + main - pre - post
        transition = transition + main - pre + post
    return steady, transition


def differential_impedance(folder, name, positive, negative):
    """Frequency and the impedance between two nodes driven by 1 A of AC."""
    plot = last_plot(folder, name)
    frequency = np.real(plot["frequency"])
    if frequency[-1] < RETURN_LOSS_STOP * (1 - 1e-9):
        raise BenchError(f"{name} stops at {frequency[-1] / 1e9:.3g} GHz")
    return frequency, plot[f"v({positive})"] - plot[f"v({negative})"]


def return_loss_db(frequency, impedance):
    """Worst differential return loss against 100 ohm up to the stop frequency."""
    reflection = np.abs((impedance - 100) / (impedance + 100))
    inside = frequency <= RETURN_LOSS_STOP * (1 + 1e-9)
    return float(np.min(-20 * np.log10(reflection[inside])))


def pad_capacitance_ff(frequency, impedance):
    """Capacitance of one pad at the stop frequency, from the odd-mode admittance of both."""
    admittance = 2 / np.interp(RETURN_LOSS_STOP, frequency, impedance)
    return float(np.imag(admittance) / (2 * np.pi * RETURN_LOSS_STOP) * 1e15)


def extract_pulses(folder, corner):
    plot = last_plot(folder, "pulses.raw")
    time_axis = np.real(plot["time"])
    voltage = np.real(plot["v(farp)"] - plot["v(farn)"])
    if time_axis[-1] < 0.999 * pulse_stop():
        raise BenchError(f"pulse run ended at {time_axis[-1] * 1e9:.2f} ns")
    step = UI / SAMPLES_PER_UI
    settled = (time_axis > PULSE_START - 4 * UI) & (time_axis < PULSE_START)
    base = float(np.mean(voltage[settled]))
    length = PULSE_LENGTH_UI * SAMPLES_PER_UI
    responses = {}
    for (plane, tap), (symbol, _) in pulse_windows().items():
        start = symbol + PULSE_DELAY_UI * UI
        instants = start + np.arange(length) * step
        responses[(plane, tap)] = np.interp(instants, time_axis, voltage) - base
    pulses = PulseSet(UI, step, base, responses)
    path = os.path.join(folder, "pulses.csv")
    write_pulses(path, pulses, {"corner": corner, "source": "transistor pulse run, long channel"})
    return path


# Short mode

def short_mode(folder, header, netlist, corner, codes):
    """Figures of the short mode from the reflection deck's plane steps at its trained codes, and the
    ngspice CPU they took. The far end's own step is left out, because the model needs only the driver's."""
    # Imported here, because the reflection bench imports this module
    import tdr
    try:
        plot, cpu = tdr.run_steps(folder, header, netlist, codes, far=False, report=progress)
        found = tdr.reflections(plot, far=False)
        facts = {"corner": corner, "source": "plane steps of the reflection deck, short channel"}
        pulses = tdr.plane_pulses(plot, facts)
    except (tdr.BenchError, tdr.model_bench.BenchError, tdr.ReflectionError) as error:
        raise BenchError(f"reflection deck: {error}") from error
    write_pulses(os.path.join(folder, "pulses.csv"), pulses, pulses.facts)
    superposed = sequence_eye(pulses, symbol_levels(prbs7_symbols(127)))
    distortion = peak_distortion_eye(pulses)
    swing = pulses.settled(3) - pulses.settled(0)
    peak, when = found.driver.peak()
    progress(f"short channel: {swing * 1e3:.1f} mVppd at the far end, flight {found.flight * 1e12:.1f} ps, "
             f"reflection at the pads {peak:.2f} % of the step at {when * 1e12:.1f} ps")
    progress(f"short mode: superposed PRBS7 eyes {' '.join(f'{h:.1f}' for h in superposed.heights_mv)} mV, "
             f"{superposed.bit_errors} bit errors, peak-distortion eyes "
             f"{' '.join(f'{h * 1e3:.1f}' for h in distortion.heights)} mV, an estimate at {distortion.assumptions()}")
    figures = [("short_term_code", codes["term_code"]), ("short_far_swing_mvppd", swing * 1e3),
               ("short_prbs_eye_height_mv", superposed.eye_height_mv),
               ("short_eye_height_1e12_mv", distortion.height * 1e3)]
    return figures, cpu


# Supply power by block

def lane_body():
    """tx_lane's ports and the logical lines of its body."""
    with open(os.path.join(ROOT, LANE)) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    match = re.search(r"^\.subckt\s+tx_lane\s+(.*?)$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("tx_lane subcircuit not found")
    ports = [word.lower() for word in match.group(1).split()]
    body = [line.split(" $")[0].strip() for line in match.group(2).splitlines()]
    return ports, [line for line in body if line and not line.startswith("*")]


def power_preamble(header, netlist):
    """Title, netlists and options of a static deck of the lane's blocks."""
    lines = ["* model bench, supply current by block", f".include {header}", f".include {netlist}"]
    lines += [f".include {os.path.join(ROOT, path)}" for path in LANE_PARENTS]
    # Every node gets 1 Tohm to ground: the ladder's switched-off segments leave nodes that only its off
    # switches define, and the solver found no pivot for them.
    lines += [NO_PLAIN_NEWTON, ".option rshunt=1e12", "vvss vss 0 0", ""]
    return lines


def power_inputs(lane_ports, ports, codes):
    """tx_lane's inputs at one static state through 50 ohm, the far end and the bias guesses."""
    lines = []
    levels = knob_values(codes, ports)
    for port in lane_ports:
        if port in LANE_SUPPLIES or port == "vss":
            continue
        if match := re.fullmatch(r"d[ml](\d)", port):
            value = "{vdd}" if int(match.group(1)) % 2 else "0"
        elif port == "ck2":
            value = "0"
        elif port in ("ck4_0", "ck4_90"):
            value = "{vcc-0.05}"
        elif port in ("ck4_180", "ck4_270"):
            value = "{vcc-0.45}"
        elif port in ports.codes:
            knob, index, kind = ports.codes[port]
            value_code = levels[knob]
            bit = value_code > index if kind == "thermometer" else (value_code >> index) & 1
            value = "{vdd}" if bit else "0"
        elif port == "iref":
            lines += ["iiref 0 iref_source 100u", f"riref iref_source iref {SOURCE_OHMS}"]
            continue
        elif port in ("txp", "txn", "cmp_out"):
            continue
        elif port.startswith("cal_") or port == "cmp_clk":
            value = "0"
        else:
            raise BenchError(f"tx_lane port {port} is not one the bench knows")
        lines += [f"vin_{port} in_{port} 0 {value}", f"rin_{port} in_{port} {port} {SOURCE_OHMS}"]
    lines += ["rfar txp txn 100", ""]
    known = [f"v({net})={value}" for net, value in POWER_GUESS.items()]
    lines += [".nodeset " + " ".join(known), ""]
    return lines


def power_control(saves, raw):
    """Control block that solves the static state and keeps the supply currents."""
    lines = [".control"] + ["save " + " ".join(saves[i:i + 20]) for i in range(0, len(saves), 20)]
    return lines + ["op", f"write {raw}", "quit", ".endc", ".end", ""]


def power_deck(header, netlist, ports, codes):
    """The lane's blocks at one static state, each on supplies of its own."""
    lane_ports, body = lane_body()
    lines = power_preamble(header, netlist)
    blocks = []
    for line in body:
        tokens = line.split()
        if tokens[0][0] in "xX":
            block = tokens[0].lower()
            blocks.append(block)
            tokens = [f"{LANE_SUPPLIES[token.lower()]}_{block}" if token.lower() in LANE_SUPPLIES else token
                      for token in tokens]
            lines.append(spice.wrapped(tokens[0], tokens[1:]))
        else:
            lines.append(line)
    for block in blocks:
        lines += [f"vpower_vcc_{block} vcc_{block} 0 {{vcc}}", f"vpower_vdd_{block} vdd_{block} 0 {{vdd}}"]
    lines.append("")
    lines += power_inputs(lane_ports, ports, codes)
    saves = [f"i(vpower_{supply}_{block})" for block in blocks for supply in SUPPLY_NETS]
    return "\n".join(lines + power_control(saves, "power.raw")), blocks


def block_power(folder, blocks, supplies):
    plot = last_plot(folder, "power.raw")
    power = {}
    for block in blocks:
        power[block] = -sum(supplies[supply] * float(np.real(plot[f"i(vpower_{supply}_{block})"])[0])
                            for supply in SUPPLY_NETS)
    return power


def lane_block_power(folder, header, netlist, codes, report=progress):
    """Supply power of each lane block in W, each on supplies of its own at one static state of the codes."""
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    text, blocks = power_deck(header, netlist, driver_ports(), codes)
    with open(os.path.join(folder, "power.sp"), "w") as handle:
        handle.write(text)
    spice.run(folder, "power.sp", report)
    supplies = {"vcc": corner_supplies(), "vdd": float(os.environ.get("SIGNOFF_VDD", "nan"))}
    if not np.isfinite(supplies["vdd"]):
        raise BenchError("SIGNOFF_VDD is not set")
    return block_power(folder, blocks, supplies)


def lane_energy(folder, header, netlist, codes, tree, report=progress):
    """Energy table of every leaf cell of the lane at one static state of the codes, with the tree's power."""
    os.makedirs(folder, exist_ok=True)
    spice.write_spiceinit(folder)
    lane_ports, body = lane_body()
    cells = energy.read_subckts([netlist] + [os.path.join(ROOT, path) for path in LANE_PARENTS])
    parents, lines, sources = energy.lane_deck(cells, body, LANE_SUPPLIES)
    deck = power_preamble(header, netlist) + [parents] + lines + [""]
    deck += power_inputs(lane_ports, driver_ports(), codes)
    deck += power_control([f"i(vpower_{node})" for node in sources], "energy.raw")
    with open(os.path.join(folder, "energy.sp"), "w") as handle:
        handle.write("\n".join(deck))
    cpu = spice.run(folder, "energy.sp", report)
    supplies = {"vcc": corner_supplies(), "vdd": float(os.environ.get("SIGNOFF_VDD", "nan"))}
    if not np.isfinite(supplies["vdd"]):
        raise BenchError("SIGNOFF_VDD is not set")
    power = energy.group_power(last_plot(folder, "energy.raw"), sources, supplies)
    rows, total = energy.energy_table(power, tree)
    energy.write_table(folder, rows, total)
    return rows, total, cpu


# Bench

def corner_supplies():
    try:
        return float(os.environ["SIGNOFF_VCC"])
    except KeyError as error:
        raise BenchError("SIGNOFF_VCC is not set") from error


def load_presets():
    try:
        from model.presets import presets
    except ImportError as error:
        raise BenchError(f"model/presets.py cannot be imported: {error}") from error
    table = presets()
    for mode in case_file.MODES:
        if mode not in table:
            raise BenchError(f"presets lack mode {mode}")
    return table


def run(folder, header, netlist, corner, short=True):
    """Block runs at the corner, training on their case, and the trained codes measured on transistors,
    in long mode and, unless short is False, in short mode."""
    started = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    for path in (header, netlist, os.path.join(ROOT, CHANNEL), os.path.join(ROOT, DRIVER)):
        if not os.path.isfile(path):
            raise BenchError(f"missing {path}")
    vcc = corner_supplies()
    ports = driver_ports()
    presets = load_presets()
    collectors = pad_collectors(netlist, ports)
    tails = driver_tails(ports)
    figures = []
    ngspice_cpu = 0.0

    # termination and static pad currents on the whole driver
    blocks = os.path.join(folder, "blocks")
    os.makedirs(blocks, exist_ok=True)
    spice.write_spiceinit(blocks)
    progress(f"corner {corner}: termination and pad currents on the whole driver")
    knobs = knob_values(presets["long"], ports, REFERENCE_TERM_CODE)
    control = case_control(ports, presets, collectors, tails)
    clear_appended(blocks, ("term.raw", "pads.raw"))
    with open(os.path.join(blocks, "case.sp"), "w") as handle:
        handle.write(deck_text(header, netlist, ports, knobs, False, control))
    ngspice_cpu += spice.run(blocks, "case.sp", progress)

    # LSB main fine DAC on the tails alone, emitters where the driver holds them
    pads = pad_plots(blocks)["long"]
    emitters = read_emitters(pads, tails)
    with open(os.path.join(blocks, "dac.sp"), "w") as handle:
        handle.write(tails_deck(header, netlist, ports, tails, knobs, emitters, dac_control(tails)))
    ngspice_cpu += spice.run(blocks, "dac.sp", progress)
    lmain = [name for side in "pn" for name in collectors[side] if "lmain" in name]
    preset_fine = presets["long"]["lsb"]["main"][1]
    tail_current = tap_currents(last_plot(blocks, f"dac_{IREFS_UA[0]:g}.raw"), tails)["lmain"][preset_fine]
    lmain_collectors = sum(np.real(pads[f"i({name})"]) for name in lmain)
    alpha = float(np.mean(lmain_collectors) / tail_current)
    if not 0.9 < alpha < 1.0:
        raise BenchError(f"LSB main collector over tail current is {alpha:.4f}")
    dac, scale = read_dac(blocks, tails, alpha, preset_fine)
    progress("tail current against nominal iref: " + ", ".join(f"{scale[i]:.4f} at {i:g} uA" for i in IREFS_UA))
    progress("calibration blocks: comparator, pad sense, sinks, reference and ladder")
    cal_figures, cpu = measure_cal_blocks(blocks, header, netlist)
    ngspice_cpu += cpu
    nominal_blocks = calibration.blocks(cal_figures, IREFS_UA[0])
    progress(f"divider ratio {nominal_blocks['divider_ratio']['p']:.5f} (p), {nominal_blocks['divider_ratio']['n']:.5f} (n), "
             f"sinks {nominal_blocks['sink_ma']['p'][2]:.4f} and {nominal_blocks['sink_ma']['n'][2]:.4f} mA at code 2, "
             f"ladder {nominal_blocks['ladder']['bottom_v']:.4f} V + {nominal_blocks['ladder']['fine_step_mv']:.4f} mV a step, "
             f"comparator {nominal_blocks['comparator']['offset_mv']:.3f} mV offset and "
             f"{nominal_blocks['comparator']['noise_mv_rms']:.3f} mV rms")
    for name in ("ratio_p", "ratio_n", "offset_mv", "noise_mv_rms", "integration_ns"):
        figures.append((f"cal_{name}", cal_figures[name]))
    figures.append(("cal_fine_step_mv", nominal_blocks["ladder"]["fine_step_mv"]))
    cases = build_cases(blocks, collectors, dac, scale, presets, corner, vcc, cal_figures)
    case_paths = {}
    for iref, case in cases.items():
        case_paths[iref] = os.path.join(folder, f"case_iref{iref:g}.json")
        case_file.write(case_paths[iref], case)
    nominal = cases[IREFS_UA[0]]
    progress(f"termination {min(nominal['rterm_ohm']['p']):.1f} to {max(nominal['rterm_ohm']['p']):.1f} ohm "
             f"over the trim, far end {nominal['far_end_ohm']:.1f} ohm, LSB main alpha {alpha:.4f}")

    # training on each case
    progress("training, long mode")
    trace = os.path.join(folder, "trace_iref100.csv")
    codes, flags, walk = train(folder, case_paths[IREFS_UA[0]], "iref100", walk=True, trace=trace)
    raised = ", ".join(name for name, value in flags.items() if value) or "none"
    progress(f"trained term_code {codes['term_code']}, LSB main {codes['lsb']['main']}, flags {raised}, "
             f"walk of {len(walk)} codes")
    for name in ("done", "term_valid") + FAULT_FLAGS:
        figures.append((f"train_{name}", int(flags[name])))

    # termination readings against the ends of the ladder
    margin, worst = term_read_margin(case_paths[IREFS_UA[0]], trace, codes)
    progress(f"termination readings keep {margin:.1f} mV from the ladder's ends, least at term_code "
             f"{worst['term_code']}, cal_isink {worst['cal_isink']}, side {SIDES[worst['cal_side']]}, "
             f"symbol {worst['symbol']}, {worst['sensed_v'] * 1e3:.1f} mV at the comparator against the "
             f"{worst['end']}")
    figures.append(("term_read_margin_mv", margin))
    iref_codes = {}
    for iref in IREFS_UA[1:]:
        iref_codes[iref], _, _ = train(folder, case_paths[iref], f"iref{iref:g}")
        progress(f"iref {iref:g} uA: trained term_code {iref_codes[iref]['term_code']}")

    # the whole driver at the trained codes
    trained = os.path.join(folder, "trained")
    os.makedirs(trained, exist_ok=True)
    spice.write_spiceinit(trained)
    progress("whole driver at the trained codes")
    knobs = knob_values(codes, ports)
    states, groups = trained_states(ports, codes, presets["long"], walk)
    clear_appended(trained, ("states.raw",))
    with open(os.path.join(trained, "trained.sp"), "w") as handle:
        handle.write(deck_text(header, netlist, ports, knobs, True, trained_control(knobs, states)))
    ngspice_cpu += spice.run(trained, "trained.sp", progress)

    # every step of the walk on the tails
    progress(f"tails over the {len(walk)} steps of the walk")
    with open(os.path.join(trained, "walk.sp"), "w") as handle:
        handle.write(tails_deck(header, netlist, ports, tails, walk_knobs(ports, walk), emitters,
                                walk_control(tails, len(walk))))
    ngspice_cpu += spice.run(trained, "walk.sp", progress)

    # level ratio
    plots = state_plots(trained, "states.raw", groups)
    levels = read_levels(plots["levels_trimmed"], "levels_trimmed", 4)
    trimmed = codes["lsb"]["main"][1] != presets["long"]["lsb"]["main"][1]
    untrimmed = read_levels(plots["levels_untrimmed"], "levels_untrimmed", 4) if trimmed else levels
    progress(f"levels {' '.join(f'{v * 1e3:.1f}' for v in levels)} mV trimmed, "
             f"{' '.join(f'{v * 1e3:.1f}' for v in untrimmed)} mV untrimmed")
    model_levels = case_file.settled_levels(nominal, "long", codes["lsb"]["main"][1], codes["term_code"])
    progress(f"the case's network gives {' '.join(f'{v * 1e3:.1f}' for v in model_levels)} mV at the same codes")
    figures.append(("rlm", rlm(levels)))
    figures.append(("rlm_untrimmed", rlm(untrimmed)))

    # termination at the trained codes
    for side in "pn":
        figures.append(("rterm_ohm", case_file.termination(nominal, side, codes["term_code"])))
    for iref in IREFS_UA[1:]:
        for side in "pn":
            figures.append((f"rterm_iref{iref:g}_ohm",
                            case_file.termination(cases[iref], side, iref_codes[iref]["term_code"])))

    # de-emphasis: both ends on the whole driver, every step on the tails
    ends = [read_walk_end(plots["walk_first"], "walk_first", 8), read_walk_end(plots["walk_last"], "walk_last")]
    emphasis = [abs(deemphasis_db(transition, steady)) for steady, transition, _ in ends]
    steady, transition = read_walk_tails(trained, tails, len(walk))
    steps = walk_steps_pct(steady, transition[0])
    tail_emphasis = [deemphasis_db(t, s) for t, s in ((transition[0], steady[0]), (transition[-1], steady[-1]))]
    progress(f"walk from {emphasis[0]:.3f} to {emphasis[1]:.2f} dB on the driver ({tail_emphasis[0]:.3f} to "
             f"{tail_emphasis[1]:.2f} dB from the tails), largest step {max(steps):.3f} % of full swing")
    figures.append(("deemphasis_max_db", max(emphasis)))
    figures.append(("deemphasis_min_db", emphasis[0]))
    figures.append(("deemphasis_step_pct", max(steps)))

    # swing and return loss of the schematic driver
    figures.append(("swing_mvppd", float(ends[0][0]) * 1e3))
    frequency, impedance = differential_impedance(trained, "return_loss.raw", "txp", "txn")
    figures.append(("return_loss_db", return_loss_db(frequency, impedance)))
    figures.append(("pad_capacitance_ff", pad_capacitance_ff(frequency, impedance)))
    frequency, impedance = differential_impedance(trained, "return_loss_balls.raw", "ballp", "balln")
    figures.append(("return_loss_balls_db", return_loss_db(frequency, impedance)))
    progress(f"return loss {figures[-3][1]:.2f} dB at the pads with {figures[-2][1]:.1f} fF a pad at 8 GHz, "
             f"{figures[-1][1]:.2f} dB at the package balls")
    for (name, code), steady in zip(swing_term_codes(codes["term_code"], len(ports.term)).items(), ends[0][2]):
        progress(f"swing {steady * 1e3:.1f} mVppd at term_code {code}")
        figures.append((f"swing_{name}_mvppd", float(steady) * 1e3))

    # eyes from the pulse responses
    pulses = read_pulses(extract_pulses(trained, corner))
    superposed = sequence_eye(pulses, symbol_levels(prbs7_symbols(127)))
    distortion = peak_distortion_eye(pulses)
    progress(f"superposed PRBS7 eyes {' '.join(f'{h:.1f}' for h in superposed.heights_mv)} mV, "
             f"{superposed.bit_errors} bit errors")
    progress(f"peak-distortion eyes {' '.join(f'{h * 1e3:.1f}' for h in distortion.heights)} mV, an estimate at "
             f"{distortion.assumptions()}")
    figures.append(("prbs_eye_height_mv", superposed.eye_height_mv))
    figures.append(("eye_height_1e12_mv", distortion.height * 1e3))

    # short mode: the logic's training, then the reflection deck's plane steps at its codes
    if short:
        progress("training, short mode")
        short_codes, _, _ = train(folder, case_paths[IREFS_UA[0]], "short_iref100", mode="short")
        progress(f"short mode: term_code {short_codes['term_code']}, MSB main {short_codes['msb']['main']}, post "
                 f"{short_codes['msb']['post']}, dump {short_codes['msb']['dump']}, LSB main "
                 f"{short_codes['lsb']['main']}, dump {short_codes['lsb']['dump']}")
        short_figures, cpu = short_mode(os.path.join(folder, "short"), header, netlist, corner, short_codes)
        ngspice_cpu += cpu
        figures += short_figures

    finished = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (time.process_time() - started + finished.ru_utime - children.ru_utime
           + finished.ru_stime - children.ru_stime)
    progress(f"{cpu:.0f} s of CPU in all, {ngspice_cpu:.0f} s of it in ngspice")
    figures.append(("cpu_s", cpu))
    return ModelResult(corner, codes, superposed.eye_height_mv, distortion.height * 1e3, figures, cpu)


def tree_power(folder, header, netlist):
    """Power in W of the 16 branches and the divider chain, from the tree's own run at the corner."""
    import tree
    os.makedirs(folder, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        plot, _ = tree.simulate(folder, header, netlist, tree.WORDS)
        figures = tree.measure(plot, vdd)
    except (tree.BenchError, tree.TimingError) as error:
        raise BenchError(f"tree run failed: {error}") from error
    if figures["bit_errors"]:
        raise BenchError(f"tree run for the energy table had {figures['bit_errors']} bit errors")
    return {energy.TREE_GROUPS[0]: 16 * figures["power_mw"] * 1e-3,
            energy.TREE_GROUPS[1]: figures["chain_power_mw"] * 1e-3}


def energy_figures(folder, header, netlist, codes):
    """Energy per bit summed block by block, with the table written beside the run."""
    progress("energy: the tree's own run at the corner")
    tree_groups = tree_power(os.path.join(folder, "tree"), header, netlist)
    progress("energy: every leaf cell of the lane on supplies of its own")
    try:
        rows, total, _ = lane_energy(os.path.join(folder, "energy"), header, netlist, codes, tree_groups)
    except energy.EnergyError as error:
        raise BenchError(f"energy table: {error}") from error
    for name, milliwatts, share in rows:
        progress(f"energy: {name} {milliwatts:.2f} mW ({share:.1f} %)")
    return [("energy_power_mw", total * 1e3), ("energy_pj_per_bit", energy.pj_per_bit(total))]


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = os.environ["SIGNOFF_DIR"]
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    result = run(folder, header, netlist, corner, short=corner in SHORT_CORNERS)
    figures = list(result.figures)
    if corner == ENERGY_CORNER:
        figures += energy_figures(folder, header, netlist, result.codes)
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, case_file.CaseError, calibration.CalibrationError, PulseError, LevelError,
            RawError, StressError, OSError, KeyError, ValueError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
