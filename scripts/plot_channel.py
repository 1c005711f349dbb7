#!/usr/bin/env python3
# Channel insertion loss plot

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402

OUTPUT = channel.ROOT / "doc" / "plots" / "channel_loss.png"
LABELS = {"ch_long": "long (package, 20 cm, connector)", "ch_short": "short (package, 5 cm)"}


def main():
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)

    # Run ngspice ac on each model
    for name in channel.CHANNELS:
        path = channel.OUT / f"{name}.spice"
        if not path.exists():
            print(f"plot_channel: {path} is missing, run make channels", file=sys.stderr)
            return 1
        print(f"plot_channel: ac run of {name}", flush=True)
        frequencies, loss = channel.s21_db(path, name, step=50e6, stop=20e9)
        at_target = loss[abs(frequencies - channel.TARGET_FREQUENCY).argmin()]
        axes.plot(frequencies / 1e9, loss, label=f"{LABELS[name]}, {-at_target:.1f} dB loss at 8 GHz")

    # Mark the Nyquist frequency
    axes.axvline(channel.TARGET_FREQUENCY / 1e9, color="gray", linestyle="--", linewidth=1)
    axes.text(channel.TARGET_FREQUENCY / 1e9 + 0.2, -1.5, "8 GHz", color="gray")
    axes.set_xlim(0, 20)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential |S21| (dB)")
    axes.set_title("Insertion loss of the channel models (ngspice ac)", fontsize=10)
    axes.grid(True, linewidth=0.5, alpha=0.5)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT, dpi=100)
    print(f"plot_channel: wrote {OUTPUT.relative_to(channel.ROOT)} "
          f"({OUTPUT.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
