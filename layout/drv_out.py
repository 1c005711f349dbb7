# drv_out layout

import math
import os
import subprocess
import sys

import gdstk

import density

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "drv_out.gds")
KIT_CELLS = os.path.join(ROOT, "build", "gds", "drv_out_kit.gds")
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KLAYOUT_PYTHON = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "klayout", "python")

# Buses follow the kit's average DC current density (density.RULES). Each collector and emitter strap
# is sized for its pair's nominal tail. The pad bus (TopMetal1, 2.2 um, 33 mA) and the stacks under it
# carry the largest pad and collector currents at the fast corner (density.PAD_MA, COLLECTOR_MA), and the
# trim path is sized for the worst branch currents (density.BRANCH_MA) with a tenth in hand.
MARGIN = 1.1

# layers
GATPOLY, CONT, NWELL, TGO = (5, 0), (6, 0), (31, 0), (44, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]
M1, M2, M3, M4, M5, TM1 = METALS
CUTS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]
NAMES = {"m1": 0, "m2": 1, "m3": 2, "m4": 3, "m5": 4, "tm1": 5}

# trim branch length and switch finger width (um), both small for the pads' capacitance
BRANCH_L = 4.6
SWITCH_FINGER = 2.5

# kit devices, drawn by the PDK's PCells
DEVICES = {
    **{f"npn{emitters}": ("npn13G2", {"Nx": emitters}) for emitters in (1, 2, 3, 6)},
    "rterm": ("rppd", {"w": "20u", "l": "4.1u", "b": "0"}),
    **{f"rbranch{bit}": ("rppd", {"w": f"{2 ** bit}u", "l": f"{BRANCH_L}u", "b": "0"}) for bit in range(4)},
    **{f"switch{bit}": ("pmosHV", {"w": f"{SWITCH_FINGER * 2 ** (bit + 1):g}u", "l": "0.4u", "ng": f"{2 ** (bit + 1)}"})
       for bit in range(4)},
    "latch": ("pmosHV", {"w": "0.5u", "l": "1u", "ng": "1"}),
    "pull": ("nmosHV", {"w": "2u", "l": "0.45u", "ng": "1"}),
    "invn": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "invp": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "cdump": ("cmim", {"w": "10u", "l": "10u"}),
    "rhold": ("rhigh", {"w": "0.5u", "l": "40u", "b": "0"}),
    "ptap": ("ptap1", {"w": "1u", "l": "1u"}),
    "ntap": ("ntap1", {"w": "1u", "l": "1u"}),
}

PCELLS = """
import sys
sys.path[:0] = [sys.argv[1], sys.argv[1] + "/pycell4klayout-api/source/python"]
import pya
import sg13g2_pycell_lib
devices = eval(sys.argv[3])
layout = pya.Layout()
layout.dbu = 0.001
for name, (pcell, params) in devices.items():
    cell = layout.create_cell(pcell, "SG13_dev", params)
    flat = layout.create_cell(name)
    flat.copy_tree(cell)
    flat.flatten(True)
for cell in [c for c in layout.each_cell() if c.name not in devices]:
    cell.delete()
layout.write(sys.argv[2])
"""


def kit_cells():
    """Draw every device once in KLayout and read the cells back."""
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    subprocess.run([python, "-c", PCELLS, KLAYOUT_PYTHON, KIT_CELLS, repr(DEVICES)], check=True)
    return {cell.name: cell for cell in gdstk.read_gds(KIT_CELLS).cells}


class Drawing:
    def __init__(self, kit):
        self.kit = kit
        self.top = gdstk.Cell("drv_out")

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted(snap(v) for v in (x0, x1))
        y0, y1 = sorted(snap(v) for v in (y0, y1))
        self.top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def label(self, net, layer, x, y):
        self.top.add(gdstk.Label(net, (x, y), layer=layer[0], texttype=25))

    def place(self, name, x, y):
        self.top.add(gdstk.Reference(self.kit[name], (x, y)))

    def shapes(self, name, layer, x, y):
        """Rectangles of a kit cell's layer, moved to where the cell is placed."""
        found = []
        for polygon in self.kit[name].polygons:
            if (polygon.layer, polygon.datatype) == layer:
                (x0, y0), (x1, y1) = polygon.bounding_box()
                found.append((x0 + x, y0 + y, x1 + x, y1 + y))
        return sorted(found)

    def cuts(self, cut, x0, y0, x1, y1, size, space, inset):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        x0, y0, x1, y1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
        columns = max(1, int((x1 - x0 + space) // (size + space)))
        rows = max(1, int((y1 - y0 + space) // (size + space)))
        left = snap((x0 + x1 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y0 + y1 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect(cut, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, low, high):
        """Metal plates from one level to another over a rectangle, with full via arrays between."""
        first, last = NAMES[low], NAMES[high]
        for level in range(first, last + 1):
            self.rect(METALS[level], x0, y0, x1, y1)
        for level in range(first, last):
            if level == 4:
                self.cuts(CUTS[level], x0, y0, x1, y1, 0.42, 0.42, 0.42)
            else:
                self.cuts(CUTS[level], x0, y0, x1, y1, 0.19, 0.29, 0.06)

    def via1(self, x, y):
        """One Via1 with 0.4 um pads on Metal1 and Metal2."""
        self.rect(M1, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(CUTS[0], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def via2(self, x, y):
        self.rect(M2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(M3, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.rect(CUTS[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def snap(value):
    return round(value / 0.005) * 0.005


def strap(current_ma, layer, least):
    return max(least, current_ma / density.RULES[layer])


def rise(pair, tail_ma):
    """Height of a pair's stack under the pad bus: its collector strap, or more for the TopVia1 that its
    largest collector current needs."""
    columns = int((BUS_OUTER - BUS_INNER - 0.42) / 0.84 + 1e-6)
    rows = math.ceil(density.COLLECTOR_MA[pair] / density.RULES["topvia1"] / columns)
    return max(strap(tail_ma, "m3", 1.5), round(0.84 * rows + 0.47, 3))


def stack_reach(pair, collector, side, height):
    """Outer edge of a pair's stack under the bus, taken further along the collector where the Metal3
    strap past it would carry too much. The collector's vias are taken as sharing its current evenly."""
    near, far = sorted((side * collector[0], side * collector[2]))
    reach = BUS_OUTER
    while sized(density.COLLECTOR_MA[pair] * max(0.0, far - reach) / (far - near), "m3", 0) > height:
        reach += 0.84
    return reach


def sized(current_ma, layer, least):
    """Width for a current with the margin, rounded up to 0.1 um."""
    return max(least, math.ceil(round(MARGIN * current_ma / density.RULES[layer] * 10, 6)) / 10)


# MOS devices

def mos(drawing, name, x, y):
    """Place a MOS PCell and join its gates with a poly bar above the active, contacted left of the device."""
    drawing.place(name, x, y)
    strips = sorted(set(drawing.shapes(name, M1, x, y)))
    gates = drawing.shapes(name, GATPOLY, x, y)
    top = max(s[3] for s in strips)
    right = max(g[2] for g in gates)
    contact = x - 0.35
    drawing.rect(GATPOLY, contact - 0.15, top + 0.12, right, top + 0.48)
    drawing.rect(CONT, contact - 0.08, top + 0.22, contact + 0.08, top + 0.38)
    drawing.rect(M1, contact - 0.2, top + 0.1, contact + 0.2, top + 0.5)
    return {"strips": strips, "gate": (contact, top + 0.3)}


def source_reach(strip):
    """Half the length of a source's widened strip and Via1 column, clear of the active's ends."""
    return min(1.16, (strip[3] - strip[1]) / 2 - 0.3)


def join_sources_drains(drawing, device, source_y, drain_y):
    """Even strips meet on Metal2 across the active, odd strips run down to a Metal1 bar at drain_y."""
    strips = device["strips"]
    for index, strip in enumerate(strips):
        centre = (strip[0] + strip[2]) / 2
        if index % 2:
            # drain strips widened, since each carries two fingers
            drawing.rect(M1, centre - 0.26, drain_y, centre + 0.26, strip[3])
            continue

        # a Via1 column along most of the source, which keeps the current in its strip inside the rule
        reach = source_reach(strip)
        drawing.rect(M1, centre - 0.2, source_y - reach, centre + 0.2, source_y + reach)
        drawing.rect(M2, centre - 0.2, source_y - reach, centre + 0.2, source_y + reach)
        vias = int((reach - 0.2) // 0.48)
        for step in range(-vias, vias + 1):
            y = source_y + 0.48 * step
            drawing.rect(CUTS[0], centre - 0.095, y - 0.095, centre + 0.095, y + 0.095)
    drawing.rect(M2, strips[0][0] - 0.12, source_y - 0.25, strips[-1][2] + 0.12, source_y + 0.25)


def main():
    os.makedirs(os.path.dirname(OUT), exist_ok=True)
    kit = kit_cells()
    drawing = Drawing(kit)
    draw(drawing)
    library = gdstk.Library("drv_out", unit=1e-6, precision=1e-9)
    library.add(drawing.top, *drawing.top.dependencies(True))
    library.write_gds(OUT)
    (x0, y0), (x1, y1) = drawing.top.bounding_box()
    print(f"layout: wrote {os.path.relpath(OUT, ROOT)}, {x1 - x0:.1f} x {y1 - y0:.1f} um")


# floorplan
PITCH = 9.5
GAP = 3.2
BUS_INNER = GAP + 3.35 - 0.925
BUS_OUTER = BUS_INNER + 2.2
ROWS = [("mdump", 2, 2.75), ("ldump", 1, 1.4), ("lpost", 2, 2.7), ("mpost", 3, 5.5),
        ("mmain", 6, 11.0), ("lmain", 3, 5.5), ("lpre", 1, 1.7), ("mpre", 2, 3.4)]
TERM_Y = len(ROWS) * PITCH + 1.0
SWITCH_Y = TERM_Y + 15.6
GATE_Y = SWITCH_Y + 6.6
TRIMS = [(3, 44.0), (2, 57.1), (1, 65.5), (0, 71.5)]
BRANCHES = {3: 41.0, 2: 48.0, 1: 52.0, 0: 54.5}
OUTER = 75.5
LEG = 16.0
SHIFTERS = -15.0
HOLD_X = 11.0
VSS_Y = -18.6

# trim path: Metal1 links, Metal2 jogs and Metal1 drain bars. Branch 3 sits under its own switch and
# rises straight to it. The other jogs take slots above the heads (from TERM_Y), branch 1 lowest. The
# links of branches 2 and 0 rise under the drain bars of switches 3 and 2, so SWITCH_Y keeps those bars
# clear of the slots of branches 2 and 0.
LINKS = {bit: sized(ma, "m1", 0.8) for bit, ma in density.BRANCH_MA.items()}
JOGS = {bit: sized(ma, "m2", 0.8) for bit, ma in density.BRANCH_MA.items()}
BARS = {bit: sized(ma / 2, "m1", 0.4) for bit, ma in density.BRANCH_MA.items()}


def foot_width(current_ma):
    """Width of a branch's stack to the pad strap: enough TopVia1 columns, at least TopMetal1's width."""
    columns = math.ceil(round(MARGIN * current_ma / density.RULES["topvia1"], 6))
    return max(1.7, round(0.84 * columns + 0.47, 3))


FEET = {bit: foot_width(ma) for bit, ma in density.BRANCH_MA.items()}


def jog_slots(order, bottom, space):
    slots = {}
    for bit in order:
        slots[bit] = (bottom, round(bottom + JOGS[bit], 3))
        bottom = slots[bit][1] + space
    return slots


JOG_SLOTS = jog_slots((1, 2, 0), 10.5, 0.25)


def hbt_rows(drawing):
    """Pairs in rows about the centre line, MSB rows at 0, 3, 4 and 7 and LSB rows at 1, 2, 5 and 6."""
    for row, (pair, emitters, tail_ma) in enumerate(ROWS):
        y = row * PITCH
        name = f"npn{emitters}"
        reach = 3.35 + 1.85 * (emitters - 1)
        emitter_bars = []
        base_bars = []
        for side in (-1, 1):
            x = -GAP - reach if side < 0 else GAP + 3.35
            drawing.place(name, x, y)
            metal1 = drawing.shapes(name, M1, x, y)
            collector = [r for r in metal1 if r[1] > y + 0.9][0]
            base = [r for r in metal1 if r[3] < y - 0.9][0]
            emitter = drawing.shapes(name, M2, x, y)[0]
            emitter_bars.append(emitter)
            base_bars.append(base)

            # collector up to the pad bus, which runs over the inner end of every collector
            top = collector[3] + 0.9
            drawing.rect(M1, collector[0], collector[1], collector[2], top)
            drawing.rect(M2, collector[0], y + 1.25, collector[2], top)
            drawing.cuts(CUTS[0], collector[0], y + 1.25, collector[2], top, 0.19, 0.29, 0.06)
            drawing.cuts(CUTS[1], collector[0], y + 1.25, collector[2], top, 0.19, 0.29, 0.06)
            height = strap(tail_ma, "m3", 1.5)
            reach = stack_reach(pair, collector, side, height)
            outer = min(collector[0], -BUS_OUTER) if side < 0 else max(collector[2], BUS_OUTER)
            drawing.rect(M3, outer, y + 1.25, side * BUS_INNER, y + 1.25 + height)
            drawing.stack(side * reach, y + 1.25, side * BUS_INNER, y + 1.25 + rise(pair, tail_ma), "m3", "tm1")

            # emitter up to Metal3
            drawing.rect(M3, *emitter)
            drawing.cuts(CUTS[1], *emitter, 0.19, 0.29, 0.06)

        # emitter strap across the pair, widened downward, clear of the collector stacks above it
        left, right = emitter_bars
        height = strap(tail_ma, "m3", right[3] - right[1])
        drawing.rect(M3, left[0], left[3] - height, right[2], left[3])
        drawing.label(f"{pair}_e", M3, 0, left[3] - 0.5)

        if pair.endswith("dump"):
            # both bases to the hold capacitor
            drawing.rect(M1, base_bars[0][0], base_bars[0][1], base_bars[1][2], base_bars[0][3])
            x0, x1 = (-2.46, -0.82) if pair == "mdump" else (0.82, 2.46)
            drawing.rect(M1, x0, y - 3.6, x1, base_bars[0][3])
            drawing.stack(x0, y - 3.6, x1, y - 1.5, "m1", "tm1")
            drawing.rect(TM1, x0, -5.5, x1, y - 1.5)
            drawing.label(f"{pair}_b", M1, (x0 + x1) / 2, y - 1.14)
        else:
            for base, suffix in zip(base_bars, "np"):
                drawing.label(f"{pair}{suffix}", M1, (base[0] + base[2]) / 2, (base[1] + base[3]) / 2)

    # pad buses, up the array and across to the fixed legs
    for side, net in ((-1, "padp"), (1, "padn")):
        drawing.rect(TM1, side * BUS_OUTER, 1.25, side * BUS_INNER, TERM_Y + 2.2)
        drawing.rect(TM1, side * BUS_INNER, TERM_Y + 0.2, side * (LEG + 0.02), TERM_Y + 2.2)
        drawing.label(net, TM1, side * (BUS_INNER + BUS_OUTER) / 2, TERM_Y)


def dump_capacitors(drawing):
    """Hold capacitors below the array, their bottom plates on vss."""
    top = -5.0
    # The Metal5 bottom plates reach 0.6 um past each MIM and stand side by side, 11.2 um wide over
    # 10.6 um, so the MIMs 1.84 um apart keep the 0.6 um space of wide Metal5 lines (M5.f), 0.04 um in hand.
    drawing.place("cdump", -0.92 - 10.0, top - 10.04)
    drawing.place("cdump", 0.92, top - 10.04)
    drawing.rect(M5, -11.4, VSS_Y, 11.4, top - 10.04)
    drawing.stack(-11.4, VSS_Y, 11.4, VSS_Y + 2.0, "m1", "m5")


def substrate(drawing):
    """vss rail with substrate ties, and a Metal2 spine up to the level shifters."""
    drawing.rect(M1, -25.0, VSS_Y, 25.0, VSS_Y + 2.0)
    for n in range(-12, 13, 2):
        drawing.place("ptap", n * 2.0 - 0.39, VSS_Y + 0.6)
    drawing.rect(M2, -0.4, VSS_Y, 0.4, TERM_Y + 0.8)
    drawing.cuts(CUTS[0], -0.4, TERM_Y, 0.4, TERM_Y + 0.8, 0.19, 0.29, 0.06)
    drawing.label("vss", M1, -22.0, VSS_Y + 1.0)


def termination(drawing, side):
    """Fixed leg over the pad bus, trim branches outward of it, their switches above."""
    inner = LEG
    leg = (side * inner, side * (inner + 20))
    drawing.place("rterm", min(leg), TERM_Y + 3)
    low, high = min(leg) + 0.02, max(leg) - 0.02

    def rect(layer, u0, y0, u1, y1):
        drawing.rect(layer, side * u0, y0, side * u1, y1)

    # pad side: TopMetal1 strap from the bus past the last branch, each leg and branch stacked up to it
    drawing.rect(M1, low, TERM_Y + 0.5, high, TERM_Y + 3 - 0.13)
    drawing.stack(low, TERM_Y + 0.5, high, TERM_Y + 2.2, "m1", "tm1")
    rect(TM1, inner + 0.02, TERM_Y + 0.5, BRANCHES[0] + 0.85, TERM_Y + 2.2)

    # supply side, the TopMetal1 plate kept off the pad strap and the links
    drawing.rect(M1, low, TERM_Y + 3 + 4.1 + 0.13, high, TERM_Y + 9.1)
    drawing.stack(low, TERM_Y + 7.6, high, TERM_Y + 9.1, "m1", "tm1")
    rect(TM1, inner + 0.02, TERM_Y + 7.6, inner + 20, GATE_Y + 8.0)
    rect(TM1, inner + 0.02, SWITCH_Y + 1.0, OUTER, GATE_Y + 8.0)

    # Each switch's vcc stacks start at the TopMetal1 plate's lower edge, to leave no notch below it.
    supply_low, supply_high = SWITCH_Y + 1.0, SWITCH_Y + 2.3
    well = [side * OUTER]
    head = TERM_Y + 3 + BRANCH_L + 0.13
    for bit, centre in TRIMS:
        # branch packed beside the fixed leg, which keeps the pad strap short
        width = 2 ** bit
        branch = BRANCHES[bit]
        x = side * branch - width / 2
        drawing.place(f"rbranch{bit}", x, TERM_Y + 3)
        drawing.rect(M1, x + 0.02, TERM_Y + 0.5, x + width - 0.02, TERM_Y + 3 - 0.13)
        foot = FEET[bit] / 2
        drawing.stack(side * branch - foot, TERM_Y + 0.5, side * branch + foot, TERM_Y + 2.2, "m1", "tm1")

        # switch above its branch
        strips = drawing.shapes(f"switch{bit}", M1, 0, 0)
        span = strips[-1][2] + strips[0][0]
        device = mos(drawing, f"switch{bit}", side * centre - span / 2, SWITCH_Y)
        middle = SWITCH_Y + SWITCH_FINGER / 2
        join_sources_drains(drawing, device, middle, SWITCH_Y - 0.5)
        bar = SWITCH_Y - 0.5 - BARS[bit]

        # link up to the drain bar: straight under the switch, or jogging on Metal2 in the bit's slot
        half = LINKS[bit] / 2
        if bit in JOG_SLOTS:
            slot_low, slot_high = (TERM_Y + v for v in JOG_SLOTS[bit])
            rect(M1, branch - half, head, branch + half, slot_high)
            rect(M2, branch - half, slot_low, centre + half, slot_high)
            rect(M1, centre - half, slot_low, centre + half, bar)
            for end in (branch, centre):
                drawing.cuts(CUTS[0], side * (end - half), slot_low, side * (end + half), slot_high, 0.19, 0.29, 0.06)
            link = (centre - half, centre + half)
        else:
            link = (branch - width / 2 + 0.02, branch + width / 2 - 0.02)
            rect(M1, link[0], head, link[1], bar)

        # drain bar under every drain strip, reaching past the link on the outer side
        drains = [side * (s[0] + s[2]) / 2 for s in device["strips"][1::2]]
        rect(M1, min(min(drains) - 0.26, link[0]), bar, max(max(drains) + 0.26, link[1] + 0.6), SWITCH_Y - 0.5)

        first, last = device["strips"][0][0] - 0.12, device["strips"][-1][2] + 0.12
        if last - first < 1.7:
            first, last = side * centre - 0.85, side * centre + 0.85
        drawing.stack(first, supply_low, last, supply_high, "m2", "tm1")

        # gate up to its line
        gate_x, gate_y = device["gate"]
        drawing.via1(gate_x, gate_y)
        line = GATE_Y + bit * 1.0 + 0.25
        drawing.rect(M2, gate_x - 0.2, gate_y, gate_x + 0.2, line)
        drawing.via2(gate_x, line)
        well += [side * centre - span / 2 - 1.5, side * centre + span / 2 + 1.5]

        # well tie outward of each switch, within latch-up reach of its drains
        tie = side * (centre + span / 2 + 0.9) - (side < 0)
        drawing.place("ntap", tie, middle - 0.5)
        drawing.stack(tie - 0.35, supply_low, tie + 1.35, supply_high, "m1", "tm1")

    # switch well
    for layer in (NWELL, TGO):
        drawing.rect(layer, min(well), SWITCH_Y - 1.2, max(well), SWITCH_Y + 6.0)


def level_shifter(drawing, bit):
    """One vdd-to-vcc shifter in a column: NMOS row on vss, lv PMOS on vdd, hv PMOS latch on vcc."""
    x, y = SHIFTERS + 6.0 * bit, TERM_Y
    invn = mos(drawing, "invn", x + 0.6, y + 1.5)
    pull_a = mos(drawing, "pull", x + 2.4, y + 1.5)
    pull_b = mos(drawing, "pull", x + 4.4, y + 1.5)
    invp = mos(drawing, "invp", x + 0.6, y + 6.0)
    latch_a = mos(drawing, "latch", x + 0.6, y + 13.5)
    latch_b = mos(drawing, "latch", x + 3.6, y + 13.5)
    drawing.rect(TGO, x + 1.75, y + 0.9, x + 5.85, y + 4.4)

    def centre(strip):
        return (strip[0] + strip[2]) / 2

    # sources to their rails
    for device in (invn, pull_a, pull_b):
        source = device["strips"][0]
        drawing.rect(M1, source[0], y + 0.4, source[2], source[1] + 0.01)
    source = invp["strips"][0]
    drawing.rect(M1, source[0], source[3] - 0.01, source[2], y + 8.5)
    for device in (latch_a, latch_b):
        source = device["strips"][0]
        drawing.rect(M1, source[0], y + 12.6, source[2], source[1] + 0.01)

    # term to the three gates it drives
    term_x = invn["gate"][0]
    drawing.via1(*invn["gate"])
    drawing.via1(*invp["gate"])
    drawing.rect(M2, term_x - 0.2, invn["gate"][1], term_x + 0.2, invp["gate"][1])
    drawing.rect(M1, term_x - 0.2, pull_a["gate"][1] - 0.2, pull_a["gate"][0] + 0.2, pull_a["gate"][1] + 0.2)
    drawing.via1(term_x, pull_a["gate"][1])
    drawing.label(f"term{bit}", M2, term_x, y + 5.0)

    # inverter output to the second pull-down
    tb_x = centre(invn["strips"][1])
    drawing.via1(tb_x, y + 1.75)
    drawing.via1(tb_x, y + 6.5)
    drawing.rect(M2, tb_x - 0.2, y + 1.75, tb_x + 0.2, y + 6.5)
    drawing.via1(*pull_b["gate"])
    drawing.rect(M2, pull_b["gate"][0] - 0.2, pull_b["gate"][1], pull_b["gate"][0] + 0.2, y + 5.0)
    drawing.via2(tb_x, y + 5.0)
    drawing.via2(pull_b["gate"][0], y + 5.0)
    drawing.rect(M3, tb_x - 0.2, y + 4.75, pull_b["gate"][0] + 0.2, y + 5.25)

    # shift node
    drawing.via1(centre(pull_a["strips"][1]), y + 2.5)
    drawing.via1(*latch_b["gate"])
    drawing.rect(M2, x + 3.05, y + 2.5, x + 3.58, latch_b["gate"][1])
    drawing.via1(centre(latch_a["strips"][1]), y + 13.75)
    drawing.rect(M2, centre(latch_a["strips"][1]) - 0.2, y + 10.5, centre(latch_a["strips"][1]) + 0.2, y + 13.75)
    drawing.via2(centre(latch_a["strips"][1]), y + 10.5)
    drawing.via2(x + 3.3, y + 10.5)
    drawing.rect(M3, centre(latch_a["strips"][1]) - 0.2, y + 10.25, x + 3.5, y + 10.75)

    # gate node, up to its switch line
    line = GATE_Y + bit * 1.0 + 0.25
    drawing.via1(centre(pull_b["strips"][1]), y + 2.5)
    drawing.via1(centre(latch_b["strips"][1]), y + 13.75)
    drawing.rect(M2, x + 4.93, y + 2.5, x + 5.58, y + 13.75)
    drawing.rect(M2, x + 5.05, y + 13.75, x + 5.45, line)
    drawing.via2(x + 5.25, line)
    drawing.via2(x + 5.25, y + 16.0)
    drawing.via1(*latch_a["gate"])
    drawing.rect(M2, latch_a["gate"][0] - 0.2, latch_a["gate"][1], latch_a["gate"][0] + 0.2, y + 16.0)
    drawing.via2(latch_a["gate"][0], y + 16.0)
    drawing.rect(M3, latch_a["gate"][0] - 0.2, y + 15.75, x + 5.45, y + 16.25)

    # vdd well tie
    drawing.place("ntap", x + 3.0, y + 8.0)


def shifter_rails(drawing):
    """vss, vdd and vcc rails of the shifters and the hold transistor, with the wells."""
    y = TERM_Y
    left, right = SHIFTERS - 0.5, HOLD_X + 1.5
    drawing.rect(M1, left, y, right, y + 0.8)
    drawing.rect(M1, left, y + 8.2, right, y + 8.8)
    drawing.rect(M1, left - 1.4, y + 12.3, right, y + 12.9)
    drawing.rect(NWELL, left, y + 5.4, right, y + 9.7)
    for layer in (NWELL, TGO):
        drawing.rect(layer, left - 2.0, y + 11.4, right, y + 15.1)
    drawing.label("vdd", M1, left + 0.5, y + 8.5)

    # hv well ties at both ends, the left one under the vcc drop from TopMetal1
    drawing.place("ntap", left - 1.05, y + 12.1)
    drawing.stack(left - 1.4, y + 11.75, left + 0.3, y + 13.45, "m1", "tm1")
    drawing.place("ntap", HOLD_X - 1.0, y + 12.1)


def hold(drawing):
    """Tail hold: rhigh from vcc across the top, hv NMOS gated by vdd beside the shifters."""
    y = TERM_Y
    device = mos(drawing, "pull", HOLD_X, y + 1.5)
    drawing.rect(TGO, HOLD_X - 0.65, y + 0.9, HOLD_X + 1.5, y + 4.4)
    source, drain = device["strips"]
    drawing.rect(M1, source[0], y + 0.4, source[2], source[1] + 0.01)
    gate_x, gate_y = device["gate"]
    drawing.rect(M1, gate_x - 0.2, gate_y, gate_x + 0.2, y + 8.4)

    # rhigh turned to run along the top, its right head over the drain
    drain_x = (drain[0] + drain[2]) / 2
    top = GATE_Y + 5.0
    drawing.top.add(gdstk.Reference(drawing.kit["rhold"], (drain_x + 0.25, top - 0.25), rotation=math.pi / 2))
    drawing.via1(drain_x, y + 2.5)
    drawing.via1(drain_x, top)
    drawing.rect(M1, drain_x - 0.2, top - 0.23, drain_x + 0.66, top + 0.23)
    drawing.rect(M2, drain_x - 0.2, y + 2.5, drain_x + 0.2, top)
    drawing.label("hold", M2, drain_x, y + 6.0)
    head = drain_x - 39.9
    drawing.rect(M1, head - 1.9, top - 0.85, head, top + 0.85)
    drawing.stack(head - 1.9, top - 0.85, head - 0.2, top + 0.85, "m1", "tm1")
    drawing.label("vcc", TM1, head - 1.05, top)

    # vcc across the centre, joining both sides
    drawing.rect(TM1, -LEG - 0.1, top - 0.5, LEG + 0.1, GATE_Y + 8.0)


def gate_lines(drawing):
    for bit in range(4):
        y = GATE_Y + bit * 1.0
        drawing.rect(M3, -OUTER, y, OUTER, y + 0.5)


def draw(drawing):
    hbt_rows(drawing)
    dump_capacitors(drawing)
    substrate(drawing)
    for side in (-1, 1):
        termination(drawing, side)
    gate_lines(drawing)
    shifter_rails(drawing)
    for bit in range(4):
        level_shifter(drawing, bit)
    hold(drawing)


if __name__ == "__main__":
    sys.exit(main())
