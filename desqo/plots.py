# ==============================================================================
# plots.py  Datasheet plots from a loop bench run
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

TARGET_GHZ = 3.125


def lock_transient(folder, output, title):
    edge, error, vtune = np.loadtxt(folder / "loop_history.csv", delimiter=",", unpack=True)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=100)
    top.plot(edge * 1e6, error * 1e12, ".-", markersize=3, linewidth=0.8)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("fb - refck (ps)")
    top.set_ylim(-150, 60)
    top.set_title(title, fontsize=9)
    bottom.plot(edge * 1e6, vtune, linewidth=0.8)
    bottom.set_ylabel("vtune, cycle mean (V)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def band_plan(folder, output, title):
    band, hertz = np.loadtxt(folder / "bands.csv", delimiter=",", unpack=True)
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=100)
    axes.plot(band, hertz / 1e9, "o-", markersize=3, linewidth=0.8)
    axes.axhspan(3.05, 3.20, color="tab:green", alpha=0.15, label="3.05 to 3.20 GHz")
    axes.axhline(TARGET_GHZ, color="grey", linewidth=0.5)
    axes.set_xlabel("band code")
    axes.set_ylabel("frequency at vmid (GHz)")
    axes.set_title(title, fontsize=9)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plots for the datasheet from one loop bench run folder")
    parser.add_argument("folder", type=Path, help="run folder of the loop bench, holding loop_history.csv and bands.csv")
    parser.add_argument("images", type=Path, help="folder for the PNG files")
    parser.add_argument("--corner", default="typical")
    arguments = parser.parse_args(argv)
    arguments.images.mkdir(parents=True, exist_ok=True)
    run = f"loop bench, {arguments.corner} corner"
    lock_transient(arguments.folder, arguments.images / f"lock_{arguments.corner}.png",
                   f"100 ps phase step at 15.625 ({run}, fallback run:\n"
                   "behavioural oscillator and dividers, other blocks schematic)")
    band_plan(arguments.folder, arguments.images / f"bands_{arguments.corner}.png",
              f"Band plan at vmid ({run}, oscillator preset, schematic)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
