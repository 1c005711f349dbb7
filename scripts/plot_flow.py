#!/usr/bin/env python3
# Routed logic plot, generates doc/plots/tx_logic_routed.png from the flow's final GDS

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "tx_logic" / "base" / "6_final.gds"
OUTPUT = ROOT / "doc" / "plots" / "tx_logic_routed.png"
SIZE = 640


def main():
    if not GDS.exists():
        print(f"plot_flow: {GDS.relative_to(ROOT)} is missing, run make flow", file=sys.stderr)
        return 1
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2" / "sg13g2.lyp"

    # Load the layout with the platform's colours
    print(f"plot_flow: loading {GDS.relative_to(ROOT)}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # Draw on white without grid or text
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(OUTPUT), SIZE, SIZE)
    print(f"plot_flow: wrote {OUTPUT.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
