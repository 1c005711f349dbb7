"""Bathtub of the model eye at the slow corner, doc/plots/bathtub_slow.png"""

import argparse
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model.pulses import PulseError, bathtub, peak_distortion_eye, read_pulses  # noqa: E402

PULSES = "build/signoff/model_{corner}/spec/model/{corner}/trained/pulses.csv"
OUT = "doc/plots/bathtub_{corner}.png"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's bathtub from a model bench run.")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--pulses")
    parser.add_argument("--out")
    args = parser.parse_args(argv)
    path = args.pulses or os.path.join(ROOT, PULSES.format(corner=args.corner))
    out = args.out or os.path.join(ROOT, OUT.format(corner=args.corner))

    print(f"plot_bathtub: reading {path}", flush=True)
    try:
        pulses = read_pulses(path)
    except PulseError as error:
        raise SystemExit(f"plot_bathtub: {error}; run the model bench at {args.corner} first") from error
    eye = peak_distortion_eye(pulses)
    phases, curves = bathtub(pulses)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.2, 3.6))
    for index, curve in enumerate(curves):
        axis.plot(phases, np.log10(curve), label=f"eye {index} (levels {index} and {index + 1})")
    axis.axhline(np.log10(eye.ser), color="k", linestyle="--", linewidth=0.8)
    axis.set_ylim(-16, 0)
    axis.set_xlabel("sampling phase from the best phase (UI)")
    axis.set_ylabel("log10 SER, estimate")
    axis.set_title(f"Model bathtub, {args.corner}: worst eye {eye.height * 1e3:.1f} mV at SER {eye.ser:g}\n"
                   f"{eye.assumptions()}", fontsize=7)
    axis.legend(fontsize=6, loc="upper right")
    figure.tight_layout()
    os.makedirs(os.path.dirname(out), exist_ok=True)
    figure.savefig(out, dpi=80)
    print(f"plot_bathtub: wrote {out}", flush=True)


if __name__ == "__main__":
    main()
