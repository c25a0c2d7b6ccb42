import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

# the bit mean is drawn over a sliding window of this many cycles
BIT_WINDOW = 10


def main():
    parser = argparse.ArgumentParser(description="phase, bit mean and vtune of bench loop_transistor's run")
    parser.add_argument("cycles", help="cycles.csv that bench loop_transistor writes in its run folder")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent / "loop_transistor.png"))
    parser.add_argument("--run", default="", help="the run that made the table, for the title")
    arguments = parser.parse_args()
    table = np.genfromtxt(arguments.cycles, delimiter=",", names=True)
    time_us = table["time_us"]
    bit_mean = np.convolve(2 * table["bit"] - 1, np.ones(BIT_WINDOW) / BIT_WINDOW, mode="valid")

    figure, axes = plt.subplots(3, 1, figsize=(6, 5.4), dpi=100, sharex=True)
    axes[0].plot(time_us, table["phase_ps"], marker=".", linewidth=0.8)
    axes[0].set_ylabel("phase error (ps)")
    axes[1].plot(time_us[BIT_WINDOW - 1:], bit_mean, linewidth=0.8)
    axes[1].axhspan(-0.25, 0.25, color="grey", alpha=0.2)
    axes[1].set_ylim(-1.05, 1.05)
    axes[1].set_ylabel(f"bit mean, {BIT_WINDOW} cycles")
    axes[2].plot(time_us, table["vtune_mv"], linewidth=0.8)
    axes[2].set_ylabel("vtune, cycle mean (mV)")
    axes[2].set_xlabel("time (us)")
    title = "Whole PLL on transistors at tt, schematic with the core extracted"
    if arguments.run:
        title += f"\n{arguments.run}"
    axes[0].set_title(title, fontsize=8)
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
