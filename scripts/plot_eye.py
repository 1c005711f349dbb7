"""Far-end eye plot"""

import argparse
import glob
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = "build/signoff/*lane*/**/{corner}/far_end.csv"
COMPARED = 127


def read_far_end(path):
    if not os.path.isfile(path):
        raise SystemExit(f"plot_eye: no far-end waveform at {path}; run the lane bench first")
    facts = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith("#"):
                key, _, value = line[1:].strip().partition(" ")
                facts[key] = value
    data = np.loadtxt(path, delimiter=",", comments="#", skiprows=1 + len(facts))
    if data.ndim != 2 or data.shape[0] < 16:
        raise SystemExit(f"plot_eye: {path} holds no usable waveform")
    return facts, data[:, 0], data[:, 1]


def newest_run(corner):
    paths = glob.glob(os.path.join(ROOT, RUNS.format(corner=corner)), recursive=True)
    if not paths:
        raise SystemExit(f"plot_eye: no lane run at corner {corner} under build/signoff")
    return max(paths, key=os.path.getmtime)


def main():
    parser = argparse.ArgumentParser(description="Eye of a lane run's far-end waveform")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--csv", help="far_end.csv of one lane run (default: the newest at the corner)")
    parser.add_argument("--out", default=None)
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path = arguments.csv or newest_run(arguments.corner)
    out = arguments.out or os.path.join(ROOT, "doc", "plots", f"eye_{arguments.corner}.png")
    print(f"plot_eye: reading {os.path.relpath(path, ROOT)}")
    facts, time_ps, voltage_mv = read_far_end(path)
    ui = float(facts["unit_interval_ps"])
    latency = float(facts["latency_ps"])
    first = int(facts["first_symbol"])

    # Fold the compared symbols around their sampling instants
    start = latency + (first - 1) * ui
    stop = latency + (first + COMPARED) * ui
    inside = (time_ps >= start) & (time_ps <= stop)
    phase = (time_ps[inside] - latency + ui) % (2 * ui) - ui
    trace = voltage_mv[inside]
    breaks = np.flatnonzero(np.diff(phase) < 0) + 1

    print(f"plot_eye: folding {COMPARED} symbols of {ui} ps")
    figure, axes = plt.subplots(figsize=(6, 4.5))
    for segment_phase, segment in zip(np.split(phase, breaks), np.split(trace, breaks)):
        axes.plot(segment_phase / ui, segment, color="tab:blue", linewidth=0.5, alpha=0.4)
    for threshold in facts.get("thresholds_mv", "").split():
        axes.axhline(float(threshold), color="tab:red", linewidth=0.8, linestyle="--")
    axes.axvline(0, color="grey", linewidth=0.8)
    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel("far-end differential voltage (mV)")
    if "source" not in facts:
        raise SystemExit(f"plot_eye: {path} does not say which netlists the run simulated")
    axes.set_title(f"Lane far-end eye, corner {facts.get('corner', arguments.corner)}, {facts['source']}, lane bench",
                   fontsize=10)
    axes.set_xlim(-1, 1)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"plot_eye: wrote {os.path.relpath(out, ROOT)}")


if __name__ == "__main__":
    sys.exit(main())
