"""Device stress from a transient"""

import os
import re
from dataclasses import dataclass, field

import numpy as np

MOS_LIMITS = {
    "sg13_lv_nmos": 1.32,
    "sg13_lv_pmos": 1.32,
    "sg13_hv_nmos": 3.6,
    "sg13_hv_pmos": 3.6,
}
HBT = "npn13g2"
HBT_VCE_MAX = 1.6
CONDUCTING_FRACTION = 0.01
# A collector below this counts as off whatever its tail, so a switched-off segment never conducts.
CONDUCTING_FLOOR = 1e-6
TERMINALS = {"mos": ("d", "g", "s", "b"), "hbt": ("c", "b", "e", "bn")}
GROUNDS = {"0", "gnd"}


class StressError(Exception):
    pass


@dataclass
class Device:
    path: str
    model: str
    nets: dict
    params: dict = field(default_factory=dict)
    cells: tuple = ()

    @property
    def current_vector(self):
        return f"@q.{self.path}.qnpn13g2[ic]"


@dataclass
class Subckt:
    name: str
    ports: list
    lines: list


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r";|\s\$\s|\s\$$", line)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise StressError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return [line.lower() for line in lines]


def _positional(tokens):
    words = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        words.append(token)
    return words


def _params(tokens):
    text = " ".join(tokens)
    text = re.sub(r"\s*=\s*", "=", text)
    return dict(re.findall(r"(\w+)=(\S+)", text))


class Netlist:
    def __init__(self):
        self.subckts = {}
        self.top = []
        self.globals = set(GROUNDS)

    def add_text(self, text, folder="."):
        current = None
        for line in _logical_lines(text):
            tokens = line.split()
            keyword = tokens[0]
            if keyword == ".subckt":
                if current is not None:
                    raise StressError(f"nested .subckt {tokens[1]} inside {current.name}")
                current = Subckt(tokens[1], _positional(tokens[2:]), [])
            elif keyword == ".ends":
                if current is None:
                    raise StressError(".ends without .subckt")
                # ngspice keeps the first definition of a subcircuit
                self.subckts.setdefault(current.name, current)
                current = None
            elif keyword == ".global":
                self.globals.update(tokens[1:])
            elif keyword == ".include":
                path = os.path.join(folder, tokens[1].strip("'\""))
                self.add_file(path)
            elif keyword.startswith("x"):
                (current.lines if current is not None else self.top).append(tokens)
        if current is not None:
            raise StressError(f".subckt {current.name} has no .ends")

    def add_file(self, path):
        if not os.path.isfile(path):
            raise StressError(f"netlist missing: {path}")
        with open(path) as handle:
            self.add_text(handle.read(), os.path.dirname(path))


def _expand(netlist, instances, prefix, mapping, devices, cells=()):
    if len(cells) > 32:
        raise StressError("subcircuit hierarchy deeper than 32, probably recursive")

    def net_name(net):
        if net in mapping:
            return mapping[net]
        if net in netlist.globals:
            return net
        return f"{prefix}.{net}" if prefix else net

    for tokens in instances:
        name = tokens[0]
        words = _positional(tokens[1:])
        if not words:
            raise StressError(f"instance {name} names no subcircuit")
        model, nodes = words[-1], words[:-1]
        path = f"{prefix}.{name}" if prefix else name
        nets = [net_name(node) for node in nodes]
        if model in MOS_LIMITS or model == HBT:
            kind = "hbt" if model == HBT else "mos"
            if len(nets) != 4:
                raise StressError(f"{path}: {model} takes 4 terminals, has {len(nets)}")
            devices.append(Device(path, model, dict(zip(TERMINALS[kind], nets)),
                                  _params(tokens[1 + len(words):]), cells))
            continue
        subckt = netlist.subckts.get(model)
        if subckt is None:
            # Kit resistors, capacitors and diodes carry no limit here
            continue
        if len(subckt.ports) != len(nets):
            raise StressError(f"{path}: {model} has {len(subckt.ports)} ports, called with {len(nets)}")
        _expand(netlist, subckt.lines, path, dict(zip(subckt.ports, nets)), devices, cells + (model,))


def flatten(netlist):
    """Every kit device with its terminal nets named as ngspice names them."""
    devices = []
    _expand(netlist, netlist.top, "", {}, devices)
    return devices


def saved_vectors(devices):
    """ngspice save list for a stress check of these devices."""
    nets = sorted({net for device in devices for net in device.nets.values()} - GROUNDS)
    vectors = [f"v({net})" for net in nets]
    vectors += [device.current_vector for device in devices if device.model == HBT]
    return vectors


class Waveform:
    def __init__(self, vectors):
        self.vectors = {name.lower(): np.asarray(value).real for name, value in vectors.items()}
        if "time" not in self.vectors:
            raise StressError("waveform has no time axis")
        self.length = len(self.vectors["time"])

    def voltage(self, net):
        if net in GROUNDS:
            return np.zeros(self.length)
        key = f"v({net})"
        if key not in self.vectors:
            raise StressError(f"voltage of net {net} not saved")
        return self.vectors[key]

    def current(self, vector):
        for key in (f"i({vector})", vector):
            if key in self.vectors:
                return self.vectors[key]
        raise StressError(f"current {vector} not saved")


@dataclass
class StressReport:
    overstressed: list
    worst_mos: dict
    hbt_vce: dict
    hbt_vbc: dict = field(default_factory=dict)

    @property
    def count(self):
        return len(self.overstressed)


def _conducting(devices, waveform):
    """Per HBT, where it carries more than 1 % of the current of all HBTs on its emitter net."""
    currents = {d.path: np.clip(waveform.current(d.current_vector), 0, None)
                for d in devices if d.model == HBT}
    tails = {}
    for device in devices:
        if device.model == HBT:
            emitter = device.nets["e"]
            tails[emitter] = tails.get(emitter, 0) + currents[device.path]
    conducting = {}
    for device in devices:
        if device.model == HBT:
            ic = currents[device.path]
            tail = tails[device.nets["e"]]
            conducting[device.path] = (ic > CONDUCTING_FRACTION * tail) & (ic > CONDUCTING_FLOOR)
    return conducting


def check(devices, waveform):
    """Devices past their limits, worst MOS pair voltage and each HBT's largest conducting VCE and VBC."""
    if not isinstance(waveform, Waveform):
        waveform = Waveform(waveform)
    overstressed = []
    worst_mos = {}
    hbt_vce = {}
    hbt_vbc = {}
    conducting = _conducting(devices, waveform)

    for device in devices:
        if device.model in MOS_LIMITS:
            voltages = [waveform.voltage(net) for net in device.nets.values()]
            stacked = np.stack(voltages)
            worst = float((stacked.max(axis=0) - stacked.min(axis=0)).max())
            worst_mos[device.path] = worst
            if worst > MOS_LIMITS[device.model]:
                overstressed.append(device.path)
        elif device.model == HBT:
            collector = waveform.voltage(device.nets["c"])
            vce = collector - waveform.voltage(device.nets["e"])
            vbc = waveform.voltage(device.nets["b"]) - collector
            on = conducting[device.path]
            largest = float(vce[on].max()) if np.any(on) else float("nan")
            hbt_vce[device.path] = largest
            hbt_vbc[device.path] = float(vbc[on].max()) if np.any(on) else float("nan")
            if np.any(on) and largest > HBT_VCE_MAX:
                overstressed.append(device.path)
    return StressReport(overstressed, worst_mos, hbt_vce, hbt_vbc)


def largest_vce(report, paths):
    """Largest conducting VCE among the given HBTs."""
    values = [report.hbt_vce[path] for path in paths if np.isfinite(report.hbt_vce.get(path, np.nan))]
    if not values:
        raise StressError("none of the given HBTs conducts")
    return max(values)


def largest_vbc(report, paths=None):
    """Largest base-collector forward bias among the given HBTs (all of them by default) while they conduct.

    Returns the value and the device that sets it.
    """
    paths = report.hbt_vbc if paths is None else paths
    values = [(report.hbt_vbc[path], path) for path in paths
              if np.isfinite(report.hbt_vbc.get(path, np.nan))]
    if not values:
        raise StressError("none of the given HBTs conducts")
    return max(values)


def lv_peak(report, devices):
    """Largest voltage between any two terminals of a sg13_lv device, body included.

    Returns the value and the device that sets it.
    """
    values = [(report.worst_mos[device.path], device.path) for device in devices
              if device.model.startswith("sg13_lv") and device.path in report.worst_mos]
    if not values:
        raise StressError("no sg13_lv device in the report")
    return max(values)
