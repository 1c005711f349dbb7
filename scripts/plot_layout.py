#!/usr/bin/env python3
# Output stage layout plot

import sys
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "drv_out.gds"
OUTPUT = ROOT / "doc" / "plots" / "drv_out_layout.png"
LAYERS = [((31, 0), "NWell", "#c8e6c9"), ((1, 0), "Activ", "#66bb6a"), ((128, 0), "poly resistor", "#ef9a9a"),
          ((5, 0), "GatPoly", "#e53935"), ((8, 0), "Metal1", "#90caf9"), ((30, 0), "Metal3", "#7986cb"),
          ((50, 0), "Metal4", "#ba68c8"), ((36, 0), "MIM", "#ffb74d"), ((126, 0), "TopMetal1", "#8d6e63")]


def main():
    if not GDS.exists():
        print(f"plot_layout: {GDS} is missing, run make layout", file=sys.stderr)
        return 1
    top = gdstk.read_gds(str(GDS)).top_level()[0]
    print(f"plot_layout: flattening {top.name}", flush=True)
    flat = top.copy("flat").flatten()
    figure, axes = plt.subplots(figsize=(6, 5), dpi=100)

    # One translucent collection a layer, from the wells up to the top metal
    for (layer, datatype), name, colour in LAYERS:
        shapes = [p.points for p in flat.polygons if (p.layer, p.datatype) == (layer, datatype)]
        alpha = 0.35 if layer == 126 else 0.6
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))

    # Port labels
    for label in flat.labels:
        if label.texttype == 25 and label.layer in (126,):
            axes.text(*label.origin, label.text, fontsize=7, ha="center", va="center")
    (x0, y0), (x1, y1) = flat.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"drv_out layout, {x1 - x0:.0f} x {y1 - y0:.0f} um", fontsize=10)
    axes.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.0, 1.0), frameon=False)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_layout: wrote {OUTPUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
