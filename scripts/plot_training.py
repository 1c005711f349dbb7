#!/usr/bin/env python3
"""Training trace plot, written to doc/plots/training_trace.png"""

import argparse
import csv
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "doc" / "plots" / "training_trace.png"
WORK = ROOT / "build" / "training_trace"
COLUMNS = ("time_ns", "term_code", "cal_isink", "cal_side", "ladder_code", "lsb_main_fine", "symbol")


def run_training(case, mode, seed):
    WORK.mkdir(parents=True, exist_ok=True)
    trace = WORK / "trace.csv"
    command = [sys.executable, str(ROOT / "benches" / "train.py"), "--case", str(case), "--mode", mode,
               "--seed", str(seed), "--out", str(WORK / "codes.json"), "--trace", str(trace)]
    print(f"plot_training: running {' '.join(command[1:])}", flush=True)
    if subprocess.run(command, cwd=ROOT).returncode != 0:
        raise SystemExit("plot_training: the training run failed")
    return trace


def read_trace(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if tuple(reader.fieldnames or ()) != COLUMNS:
            raise SystemExit(f"plot_training: {path} does not hold a training trace")
        rows = [{key: float(value) for key, value in row.items()} for row in reader]
    if len(rows) < 10:
        raise SystemExit(f"plot_training: {path} holds only {len(rows)} rows")
    return rows


def plot(rows, title, output):
    time_us = [row["time_ns"] / 1000 for row in rows]
    # Last termination reading, where the level trim starts
    trim_start = max(time for time, row in zip(time_us, rows) if row["cal_isink"] != 0)

    figure, axes = plt.subplots(3, 1, figsize=(7, 5), sharex=True, dpi=100)
    series = [("term_code", "term_code"), ("ladder_code", "ladder code\n(coarse x 32 + fine)"),
              ("lsb_main_fine", "LSB main\nfine code")]
    for axis, (key, label) in zip(axes, series):
        axis.step(time_us, [row[key] for row in rows], where="post", linewidth=0.9)
        axis.axvline(trim_start, color="grey", linestyle="--", linewidth=0.8)
        axis.set_ylabel(label, fontsize=8)
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=8)
    axes[0].text(trim_start, axes[0].get_ylim()[1], " preset, then level trim", fontsize=7, va="top")
    axes[-1].set_xlabel("time (us)", fontsize=8)
    axes[0].set_title(title, fontsize=9)
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    print(f"plot_training: wrote {output}", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", default=str(ROOT / "tests" / "cases" / "lsb_strong.json"))
    parser.add_argument("--mode", default="long")
    parser.add_argument("--seed", type=int, default=7)
    parser.add_argument("--trace", help="plot this trace in place of a new run")
    parser.add_argument("--out", default=str(OUTPUT))
    args = parser.parse_args()

    trace = Path(args.trace) if args.trace else run_training(args.case, args.mode, args.seed)
    rows = read_trace(trace)
    title = (f"tx_logic RTL on Icarus around the readout of case {Path(args.case).stem}, "
             f"{args.mode} mode, seed {args.seed}")
    plot(rows, title, Path(args.out))


if __name__ == "__main__":
    main()
