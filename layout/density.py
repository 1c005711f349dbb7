# Current density of the output stage

import os
import sys
from dataclasses import dataclass

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "drv_out.gds")

# DC current density of the kit's tech LEF (sg13g2_tech.lef, DCCURRENTDENSITY AVERAGE), in mA per um of
# width on a metal and in mA per cut on a via. The LEF gives neither a temperature nor a unit for its cut
# layers. The cut figures are read as mA per cut, and every figure is held as it stands at every corner,
# the 105 C ones included. The kit's layout rules on this machine have no current section to check this.
RULES = {"m1": 1.0, "m2": 2.0, "m3": 2.0, "m4": 2.0, "m5": 2.0, "tm1": 15.0,
         "via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4}
LAYERS = {"m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0), "tm1": (126, 0),
          "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0), "topvia1": (125, 0)}
CUT_SIZES = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}
STACK = ["via1", "via2", "via3", "via4", "topvia1"]

# Worst currents of one pad (mA), from a DC operating point of tx_driver with the extracted drv_out at
# the fast corner: term_code 0 (every trim branch on), symbol 0 with both planes' main tails at 16 units
# and fine code 31 and both dump tails at 8 units, 2 mA of test current out of each pad, and the far end
# open. That pad sits 1.013 V below vcc. With the channel and far end in place the drop is 0.850 V and
# branch 3 takes 3.26 mA. The extraction holds capacitance only, so the wiring leaves these currents alone.
BRANCH_MA = {3: 3.873, 2: 1.939, 1: 0.971, 0: 0.488}
LEG_MA = 19.76
TRIM_MA = sum(BRANCH_MA.values())
PAD_MA = LEG_MA + TRIM_MA

# Largest collector current of each pair's device (mA), read as its emitter current in the same state
# with every segment of every tap on and every fine code at 31. These run 10 to 25 % above the nominal
# tails of drv_out.ROWS.
COLLECTOR_MA = {"mdump": 3.08, "ldump": 1.54, "lpost": 3.05, "mpost": 6.08, "mmain": 13.69, "lmain": 6.85,
                "lpre": 1.89, "mpre": 3.78}


class DensityError(Exception):
    pass


@dataclass
class Section:
    name: str
    layer: str
    box: tuple
    current: float


class Drawn:
    """Shapes of a GDS file's top cell, flattened and sorted by layer."""

    def __init__(self, path):
        if not os.path.isfile(path):
            raise DensityError(f"{path} is missing")
        try:
            library = gdstk.read_gds(path)
        except Exception as error:
            raise DensityError(f"{path} cannot be read: {error}") from error
        tops = library.top_level()
        if len(tops) != 1:
            raise DensityError(f"{path} holds {len(tops)} top cells, not one")
        self.top = tops[0]
        self.shapes = {}
        for polygon in self.top.copy(f"{self.top.name}_flat").flatten().polygons:
            self.shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
        if not self.shapes:
            raise DensityError(f"{path} holds no shapes")

    def references(self, name):
        return [r for r in self.top.references if r.cell.name == name]

    def width(self, layer, box):
        """Length of a horizontal or vertical probe line that a metal covers."""
        x0, y0, x1, y1 = box
        if x0 != x1 and y0 != y1:
            raise DensityError(f"probe {box} is neither horizontal nor vertical")
        thin = 0.01
        if x0 == x1:
            probe = gdstk.rectangle((x0 - thin / 2, y0), (x0 + thin / 2, y1))
        else:
            probe = gdstk.rectangle((x0, y0 - thin / 2), (x1, y0 + thin / 2))
        covered = gdstk.boolean(self.shapes.get(LAYERS[layer], []), probe, "and", precision=1e-4)
        return sum(p.area() for p in covered) / thin

    def cuts(self, layer, box):
        """Cuts of a via layer, of the drawn size, wholly inside a window."""
        x0, y0, x1, y1 = box
        size = CUT_SIZES[layer]
        found = set()
        for polygon in self.shapes.get(LAYERS[layer], []):
            (a, b), (c, d) = polygon.bounding_box()
            if abs(c - a - size) < 1e-3 and abs(d - b - size) < 1e-3 and x0 <= a and c <= x1 and y0 <= b and d <= y1:
                found.add((round(a, 3), round(b, 3)))
        return len(found)

    def capacity(self, section):
        """Current a section may carry by the rule, in mA."""
        if section.layer in CUT_SIZES:
            return self.cuts(section.layer, section.box) * RULES[section.layer]
        return self.width(section.layer, section.box) * RULES[section.layer]


def check(path, sections):
    """Each section with the current it may carry, from the drawn GDS."""
    drawn = Drawn(path)
    if callable(sections):
        sections = sections(drawn)
    if not sections:
        raise DensityError("no section to check")
    return [(section, drawn.capacity(section)) for section in sections]


def strips(reference):
    """Metal1 strips of a placed MOS cell, left to right."""
    x, y = reference.origin
    found = []
    for polygon in reference.cell.polygons:
        if (polygon.layer, polygon.datatype) == LAYERS["m1"]:
            (a, b), (c, d) = polygon.bounding_box()
            found.append((a + x, b + y, c + x, d + y))
    return sorted(set(found))


def output_stage(drawn):
    """Sections of drv_out that carry termination or trim current, with their worst currents."""
    import drv_out as plan

    sections = []
    term, switch = plan.TERM_Y, plan.SWITCH_Y
    for side in (-1, 1):
        pad = "padp" if side < 0 else "padn"

        def span(u0, y0, u1, y1):
            return (min(side * u0, side * u1), y0, max(side * u0, side * u1), y1)

        def add(name, layer, box, current):
            sections.append(Section(f"{pad} {name}", layer, box, current))

        # pad bus, its piece to the fixed leg, and the leg's own stacks
        add("bus", "tm1", span(plan.BUS_INNER - 1, term - 0.5, plan.BUS_OUTER + 1, term - 0.5), PAD_MA)
        add("bus to leg", "tm1", span(plan.LEG - 1, term - 1, plan.LEG - 1, term + 3), PAD_MA)
        for cut in STACK:
            add(f"leg pad {cut}", cut, span(plan.LEG, term + 0.3, plan.LEG + 20, term + 2.4), LEG_MA)
            add(f"leg vcc {cut}", cut, span(plan.LEG, term + 7.4, plan.LEG + 20, term + 9.3), LEG_MA)

        # each pair's collector, up to Metal3 and up the stack under the bus
        for row, (pair, emitters, tail_ma) in enumerate(plan.ROWS):
            y = row * plan.PITCH
            current = COLLECTOR_MA[pair]
            placed = [r for r in drawn.references(f"npn{emitters}")
                      if r.origin[0] * side > 0 and abs(r.origin[1] - y) < 1e-3]
            if len(placed) != 1:
                raise DensityError(f"{pad} has {len(placed)} placements of {pair}, not one")
            collector = [m for m in strips(placed[0]) if m[1] > y + 0.9][0]
            window = (collector[0], y + 1.2, collector[2], collector[3] + 0.95)
            for cut in STACK[:2]:
                add(f"{pair} collector {cut}", cut, window, current)
            window = span(plan.BUS_INNER, y + 1.2, plan.BUS_OUTER, y + 1.3 + plan.rise(pair, tail_ma))
            for cut in STACK[2:]:
                add(f"{pair} collector {cut}", cut, window, current)

            # Metal3 past the bus, its vias taken as sharing the current evenly along the collector
            near, far = sorted((side * collector[0], side * collector[2]))
            edge = plan.stack_reach(pair, collector, side, plan.strap(tail_ma, "m3", 1.5)) + 0.05
            add(f"{pair} collector strap", "m3", span(edge, y + 1.2, edge, y + 1.3 + plan.rise(pair, tail_ma)),
                current * max(0.0, far - edge) / (far - near))

        for bit, centre in plan.TRIMS:
            current = BRANCH_MA[bit]
            branch = plan.BRANCHES[bit]
            left, right = branch - 2 ** bit / 2 - 0.5, branch + 2 ** bit / 2 + 0.5
            outward = sum(BRANCH_MA[b] for b in BRANCH_MA if b <= bit)

            # pad side
            add(f"strap before branch {bit}", "tm1", span(left, term - 1, left, term + 3), outward)
            for cut in STACK:
                add(f"branch {bit} pad {cut}", cut, span(left, term + 0.3, right, term + 2.4), current)
            add(f"branch {bit} pad riser", "m1", span(left, term + 2.5, right, term + 2.5), current)

            # link from the branch head to the switch
            add(f"branch {bit} link", "m1", span(left, term + 10.4, right, term + 10.4), current)
            if bit in plan.JOG_SLOTS:
                low, high = (term + v for v in plan.JOG_SLOTS[bit])
                reach, middle = plan.LINKS[bit] / 2 + 0.3, (branch + centre) / 2
                add(f"branch {bit} link vias", "via1", span(branch - reach, low - 0.1, branch + reach, high + 0.1),
                    current)
                add(f"branch {bit} jog", "m2", span(middle, low - 0.1, middle, high + 0.1), current)
                add(f"switch {bit} link vias", "via1", span(centre - reach, low - 0.1, centre + reach, high + 0.1),
                    current)
                add(f"switch {bit} link", "m1", span(centre - reach, high + 0.15, centre + reach, high + 0.15),
                    current)
                edge = centre + plan.LINKS[bit] / 2 + 0.1
            else:
                edge = branch + 2 ** bit / 2 + 0.1

            # drain bar beside the link, and the drain strips just below the active
            add(f"switch {bit} drain bar", "m1", span(edge, switch - 3.5, edge, switch - 0.5), current / 2)
            reference = [r for r in drawn.references(f"switch{bit}") if r.origin[0] * side > 0]
            if len(reference) != 1:
                raise DensityError(f"{pad} has {len(reference)} placements of switch{bit}, not one")
            metal = strips(reference[0])
            first, last = metal[0][0] - 0.3, metal[-1][2] + 0.3
            add(f"switch {bit} drain strips", "m1", (first, switch - 0.25, last, switch - 0.25), current)
            sources, fingers = (len(metal) + 1) // 2, len(metal) - 1
            middle = switch + plan.SWITCH_FINGER / 2

            # source strips just below their Via1 column, the fingers' current taken as even along them
            for index, strip in enumerate(metal[::2]):
                shared = 1 if index in (0, sources - 1) else 2
                x, below = (strip[0] + strip[2]) / 2, middle - plan.source_reach(strip) - 0.05
                add(f"switch {bit} source strip {index}", "m1", (x - 0.35, below, x + 0.35, below),
                    current / fingers * shared * (below - strip[1]) / (strip[3] - strip[1]))

            # source vias, each strip's column taken as carrying two fingers, and the stack from vcc
            add(f"switch {bit} source via1", "via1", (first, middle - 1.3, last, middle + 1.3),
                current * 2 * sources / fingers)
            for cut in STACK[1:]:
                add(f"switch {bit} source {cut}", cut, (first, middle - 1.3, last, middle + 1.3), current)
    return sections


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else GDS
    print(f"density: checking {os.path.relpath(path, ROOT)}", flush=True)
    failed = 0
    for section, capacity in check(path, output_stage):
        verdict = "ok" if capacity >= section.current else "OVER"
        failed += verdict != "ok"
        print(f"  {verdict:4s} {section.name:34s} {section.layer:8s} {section.current:7.3f} mA of {capacity:7.3f}")
    print(f"density: {failed} section(s) over the rule")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
