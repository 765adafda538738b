# ==============================================================================
# plots.py  Model plots of one corner's parameter set
# ==============================================================================

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model import noise, params
from model.report import GRID, NAMED, loops

OFFSETS = np.geomspace(1e3, 100e6, 600)
LABELS = {"oscillator": "oscillator", "pump": "pump", "r1": "R1", "dtc": "DTC jitter", "divider": "divider jitter",
          "quantisation": "DTC quantisation", "output": "divide-by-2 and buffers"}


def source_note(figure, corner):
    figure.text(0.01, 0.005, f"Parameters: {corner.source}", fontsize=5.5, color="dimgrey", wrap=True,
                va="bottom")


def phase_noise(corner, output, ratio=15.625):
    loop = loops(corner, [ratio])[ratio]
    output_hz = loop.oscillator_hz / 2
    parts = noise.output_noise(corner, loop, OFFSETS)
    total, _ = noise.jitter_estimate(corner, loop)

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, density in parts.items():
        axes.semilogx(OFFSETS, noise.phase_noise_dbc(density, output_hz), linewidth=0.9, label=LABELS[name])
    axes.semilogx(OFFSETS, noise.phase_noise_dbc(sum(parts.values()), output_hz), "k", linewidth=1.4, label="sum")
    free = noise.phase_noise_dbc(noise.oscillator_free(corner, OFFSETS), output_hz)
    axes.semilogx(OFFSETS, free, "k:", linewidth=0.8, label="oscillator, free running")
    axes.axvspan(noise.JITTER_START_HZ, noise.JITTER_STOP_HZ, color="grey", alpha=0.08)
    axes.set_ylim(-170, -70)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel(f"phase noise at {output_hz / 1e9:.4f} GHz (dBc/Hz)")
    axes.set_title(f"Estimated phase noise by source, {corner.name}, ratio {ratio}, band {loop.band}\n"
                   f"jitter estimate {total * 1e12:.2f} ps rms, 10 kHz to 50 MHz (shaded), reference excluded",
                   fontsize=9)
    axes.grid(linewidth=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    source_note(figure, corner)
    figure.savefig(output)
    plt.close(figure)


def tuning(corner, output):
    used = sorted({loop.band for loop in loops(corner, sorted(set(GRID + NAMED))).values()})
    osc = corner.oscillator
    volts = np.linspace(osc.tune_v[0], osc.tune_v[-1], 200)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 5.0), dpi=100)
    for band in used:
        top.plot(volts, [osc.frequency(band, volt) / 1e9 for volt in volts], linewidth=0.9)
        bottom.plot(volts, [osc.gain(band, volt) / 1e6 for volt in volts], linewidth=0.9, label=f"band {band}")
    top.axhspan(2 * GRID[0] * 0.1, 2 * GRID[-1] * 0.1, color="tab:green", alpha=0.12, label="locked range")
    top.set_ylabel("oscillator (GHz)")
    top.set_title(f"Tuning curves of the bands that ratios 15.25 to 15.97 lock in, {corner.name}", fontsize=9)
    top.legend(fontsize=7, loc="upper left")
    bottom.legend(fontsize=7, ncol=3, loc="upper right")
    bottom.set_ylabel("Kvco (MHz/V)")
    bottom.set_xlabel("vtune (V)")
    for axes in (top, bottom):
        axes.axvline(osc.vmid, color="grey", linewidth=0.5)
        axes.grid(linewidth=0.3)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    source_note(figure, corner)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase noise and tuning plots from a corner's parameter set")
    parser.add_argument("corner", type=Path, help="parameter set (TOML) of the corner")
    parser.add_argument("images", type=Path, help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    setting = params.load(arguments.corner)
    arguments.images.mkdir(parents=True, exist_ok=True)
    phase_noise(setting, arguments.images / f"phase_noise_{setting.name}.png")
    tuning(setting, arguments.images / f"tuning_{setting.name}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
