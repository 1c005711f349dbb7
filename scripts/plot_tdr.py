#!/usr/bin/env python3
"""Reflection plot, drawn into doc/plots/tdr.png from a reflection bench run"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.tdr import BenchError, read_reflections  # noqa: E402

OUTPUT = os.path.join(ROOT, "doc", "plots", "tdr.png")
TRACES = {"driver_step_reflection_pct": "driver step, seen at the pads",
          "far_step_reflection_pct": "far-end step, seen at the far end"}


def main():
    parser = argparse.ArgumentParser(description="Draw the reflection bench's traces")
    parser.add_argument("--csv", required=True, help="reflections.csv of a reflection bench run")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--out", default=OUTPUT)
    arguments = parser.parse_args()

    # Read the run
    try:
        table = read_reflections(arguments.csv)
    except BenchError as error:
        print(f"plot_tdr: {error}; run make CORNER={arguments.corner} tdr first", file=sys.stderr)
        return 1
    print(f"plot_tdr: {table['time_ps'].size} points from {arguments.csv}", flush=True)

    # Draw both traces
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for key, label in TRACES.items():
        axes.plot(table["time_ps"], table[key], linewidth=1, label=label)
    axes.axhline(0, color="gray", linewidth=0.5)
    axes.set_xlim(-100, 2000)
    axes.set_xlabel("time after the launch (ps)")
    axes.set_ylabel("returning wave (% of the step)")
    axes.set_title(f"Short channel reflections at {arguments.corner}, extracted drv_out (reflection bench)",
                   fontsize=9)
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()

    # Save
    os.makedirs(os.path.dirname(arguments.out), exist_ok=True)
    figure.savefig(arguments.out, dpi=100)
    print(f"plot_tdr: wrote {os.path.relpath(arguments.out, ROOT)} ({os.path.getsize(arguments.out) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
