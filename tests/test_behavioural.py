# ==============================================================================
# test_behavioural.py  The fallback prescaler's controlled oscillator in ngspice
# ==============================================================================

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
PERIOD_END = 100e-9


def clock_model():
    """The .model line of the fallback prescaler's clock, joined with its continuation."""
    text = (ROOT / "analog/behavioural/prescaler.spice").read_text()
    found = re.search(r"(?m)^\.model pre_clock .*\n(\+.*\n)*", text)
    assert found, "the behavioural prescaler has no pre_clock model"
    return found[0]


def rising_edges(tmp_path, control):
    deck = tmp_path / "clock.sp"
    deck.write_text("\n".join([
        "fallback prescaler clock", f"vc ck 0 pwl({control})", "aclock ck dck pre_clock", clock_model(),
        "aout [dck] [out] dac", ".model dac dac_bridge(out_low=0 out_high=1.8 t_rise=10p t_fall=10p)",
        "rload out 0 1k", ".tran 1p 100n 0 50p", ".control", "run", "wrdata clock.txt v(out)", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(tmp_path / "clock.txt")
    time, value = data[:, 0], data[:, 1]
    index = np.flatnonzero((value[:-1] < 0.9) & (value[1:] >= 0.9))
    return time[index] + (0.9 - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index])


@pytest.mark.parametrize("rise", [0.6e-9, 20e-9])
def test_clock_phase_follows_the_integral_of_a_small_frequency_step(tmp_path, rise):
    # 2 MHz at the prescaler clock is more than the fallback loop moves in its reset cycles
    times = np.array([0, 10e-9, 10e-9 + rise, PERIOD_END])
    ghz = np.array([1.5625, 1.5625, 1.5645, 1.5645])
    control = " ".join(f"{at:.4e} {value}" for at, value in zip(times, ghz))
    edges = rising_edges(tmp_path, control)
    grid = np.linspace(0, PERIOD_END, 200001)
    hertz = np.interp(grid, times, ghz * 1e9)
    phase = np.concatenate([[0], np.cumsum((hertz[1:] + hertz[:-1]) / 2 * np.diff(grid))])
    residue = np.interp(edges, grid, phase)
    residue -= np.round(residue)
    shift = residue[edges > 40e-9].mean() - residue[edges < 9e-9].mean()
    assert abs(shift / 1.5645e9) < 0.5e-12
    # a step taken the wrong way, or not at all, moves the edges by hundreds of ps
    assert edges.size == pytest.approx(np.floor(phase[-1]) + 1, abs=1)
