"""Energy per bit by block"""

import csv
import os

import numpy as np

from measure.stress import _logical_lines, _positional
from model import spice

BIT_RATE = 32e9
SUPPLIES = ("vcc", "vdd")
PARENTS = ("tx_retimer", "tx_ffe", "tx_driver", "tx_cal")

# Leaf cells by their group in the energy table
GROUPS = {
    "cml_in": "retimers and cml_in", "cml_latch": "retimers and cml_in", "cml_mux2": "retimers and cml_in",
    "clk2_buf": "clock buffers", "clk_buf": "clock buffers",
    "clk_pulse": "slot pulses",
    "mux4": "mux4",
    "drv_pre": "pre-drivers",
    "tail_seg": "driver tails, dump and termination", "idac_fine": "driver tails, dump and termination",
    "drv_out": "driver tails, dump and termination", "pad_esd": "driver tails, dump and termination",
    "bias": "bias",
    "cal_sink": "calibration blocks, idle", "cal_sense": "calibration blocks, idle",
    "strongarm": "calibration blocks, idle", "cal_vref": "calibration blocks, idle",
    "cal_ladder": "calibration blocks, idle",
}
PARENT_PARTS = "parts placed in the parents"
TREE_GROUPS = ("tree branches, 16", "tree divider chain")


class EnergyError(Exception):
    pass


def read_subckts(paths):
    """Ports and body lines (as token lists) of every subcircuit in the files, first definition kept."""
    found = {}
    for path in paths:
        if not os.path.isfile(path):
            raise EnergyError(f"missing {path}")
        with open(path) as handle:
            lines = _logical_lines(handle.read())
        body = None
        for line in lines:
            tokens = line.split()
            if tokens[0] == ".subckt":
                body = []
                found.setdefault(tokens[1], (_positional(tokens[2:]), body))
            elif tokens[0] == ".ends":
                body = None
            elif body is not None and not tokens[0].startswith("."):
                body.append(tokens)
    return found


def instance_cell(tokens):
    """Subcircuit and node count of an instance line."""
    words = _positional(tokens[1:])
    if len(words) < 2:
        raise EnergyError(f"instance {tokens[0]} names no subcircuit")
    return words[-1], len(words) - 1


def supply_slots(cells, cell):
    """Node positions of a cell's vcc and vdd ports."""
    if cell not in cells:
        raise EnergyError(f"subcircuit {cell} not found")
    return {index: port for index, port in enumerate(cells[cell][0]) if port in SUPPLIES}


def split_parent(cells, parent):
    """A copy of a parent whose leaf cells take their supplies from extra ports; its text and extra ports."""
    if parent not in cells:
        raise EnergyError(f"subcircuit {parent} not found")
    ports, body = cells[parent]
    extra, lines = [], []
    for tokens in body:
        tokens = list(tokens)
        if tokens[0].startswith("x"):
            cell, _ = instance_cell(tokens)
            # kit devices placed in the parent stay on its supplies
            if cell not in cells:
                lines.append(spice.wrapped(tokens[0], tokens[1:]))
                continue
            if cell not in GROUPS:
                raise EnergyError(f"{parent}: {tokens[0]} is a {cell}, which has no group in the energy table")
            for index, port in supply_slots(cells, cell).items():
                tokens[1 + index] = f"{port}__{tokens[0]}__{cell}"
                extra.append(tokens[1 + index])
        lines.append(spice.wrapped(tokens[0], tokens[1:]))
    head = spice.wrapped(".subckt", [f"{parent}_split"] + ports + extra)
    return "\n".join([head] + lines + [".ends", ""]), extra


def lane_deck(cells, body, lane_supplies):
    """tx_lane's body with each leaf cell on supplies of its own.

    Returns the split parents' text, the body lines with their sources, and for each source its
    supply and group. Parts placed directly in tx_lane or a parent stay on the main supplies."""
    split = {parent: split_parent(cells, parent) for parent in PARENTS}
    lines, sources = [], {}
    for line in body:
        tokens = line.lower().split()
        if not tokens[0].startswith("x"):
            lines.append(line)
            continue
        block = tokens[0]
        cell, count = instance_cell(tokens)
        nodes, params = tokens[1:1 + count], tokens[2 + count:]
        if cell in split:
            for net in split[cell][1]:
                port, leaf, leaf_cell = net.split("__")
                node = f"{port}_{block}_{leaf}"
                nodes.append(node)
                sources[node] = (port, GROUPS[leaf_cell])
            lines.append(spice.wrapped(block, nodes + [f"{cell}_split"] + params))
        elif cell in GROUPS:
            for index, port in supply_slots(cells, cell).items():
                nodes[index] = f"{port}_{block}"
                sources[nodes[index]] = (port, GROUPS[cell])
            lines.append(spice.wrapped(block, nodes + [cell] + params))
        else:
            raise EnergyError(f"tx_lane: {block} is a {cell}, which has no group in the energy table")
    for node, (port, _) in sources.items():
        lines.append(f"vpower_{node} {node} 0 {{{port}}}")
    for lane_net, port in lane_supplies.items():
        lines.append(f"vpower_main_{port} {lane_net} 0 {{{port}}}")
        sources[f"main_{port}"] = (port, PARENT_PARTS)
    return "\n".join(text for text, _ in split.values()), lines, sources


def group_power(plot, sources, supplies):
    """Power in W of each group, from the supply currents of a solved static state."""
    power = {}
    for node, (port, group) in sources.items():
        current = float(np.real(plot[f"i(vpower_{node})"])[0])
        power[group] = power.get(group, 0.0) - supplies[port] * current
    return power


def energy_table(power, tree):
    """Rows of group, mW and share of the total, the lane's groups by size and the tree's last."""
    rows = dict(power)
    rows.update(tree)
    total = sum(rows.values())
    if not total > 0:
        raise EnergyError(f"summed power {total * 1e3:.2f} mW")
    lane = sorted((name for name in rows if name not in TREE_GROUPS), key=lambda name: -rows[name])
    ordered = lane + [name for name in TREE_GROUPS if name in rows]
    return [(name, rows[name] * 1e3, 100 * rows[name] / total) for name in ordered], total


def pj_per_bit(total):
    return total / BIT_RATE * 1e12


def write_table(folder, rows, total):
    path = os.path.join(folder, "energy.csv")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "power_mw", "share_pct"])
        for name, milliwatts, share in rows:
            writer.writerow([name, f"{milliwatts:.3f}", f"{share:.2f}"])
        writer.writerow(["total", f"{total * 1e3:.3f}", "100.00"])
    return path
