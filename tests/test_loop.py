# ==============================================================================
# test_loop.py  Known-answer tests of the loop bench's arithmetic
# ==============================================================================

import numpy as np
import pytest

from desqo.loop import FALLBACK_CELLS, divide_sequence, fallback_cells, fit_gain, steady_offset, transient
from desqo.spice import Setting, SpiceError


def test_steady_offset_counts_the_two_reset_cycles():
    assert steady_offset(40960) == pytest.approx(0.75)
    assert steady_offset(16384) == pytest.approx(1.5)
    assert steady_offset(0) == pytest.approx(2.0)


def test_fit_gain_of_a_straight_line():
    codes = np.arange(0, 1024, 64)
    assert fit_gain(codes, 800e-12 + codes * 1.0e-12, 640e-12, 40960) == pytest.approx(640, rel=1e-6)
    assert fit_gain(codes, 800e-12 + codes * 2.0e-12, 640e-12, 40960) == pytest.approx(320, rel=1e-6)


def test_fit_gain_follows_a_bow_where_the_codes_are_used():
    codes = np.arange(0, 1024, 64)
    delays = codes * 1.0e-12 + 20e-12 * np.sin(np.pi * codes / 1023)
    residues = np.arange(8) / 8

    def worst(gain):
        return np.max(np.abs(np.interp(gain * residues, codes, delays) - delays[0] - residues * 640e-12))

    gain = fit_gain(codes, delays, 640e-12, 40960)
    endpoints = 640e-12 / ((delays[-1] - delays[0]) / (codes[-1] - codes[0]))
    assert gain == pytest.approx(612.76, abs=0.05)
    assert worst(gain) < worst(endpoints) / 2


def test_transient_stops_off_the_step_grid():
    stop = float(transient(20e-9, 2e-12).split()[2])
    assert stop == pytest.approx(20.001e-9, abs=1e-15)


def test_divide_sequence_of_five_eighths():
    # two reset cycles at 16, then the carries of 0.625: 0 1 0 1 1 0 1 1, five in eight
    assert divide_sequence(40960, 10) == [16, 16, 15, 16, 15, 16, 16, 15, 16, 16]
    assert divide_sequence(0, 4) == [16, 16, 15, 15]


def cells_setting(tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    return Setting("typical", 1.8, 27.0, tmp_path / "header.spice", netlist, tmp_path)


def test_fallback_cells_swap_the_four_views(tmp_path):
    kept = ".subckt dtc in out vdd vss\nr1 in out 1k\n.ends dtc\n"
    text = kept + "".join(f".subckt {name} a b\nr9 a b 1\n.ends {name}\n" for name in FALLBACK_CELLS)
    swapped = fallback_cells(cells_setting(tmp_path, text)).read_text()
    assert kept in swapped
    assert "r9 a b 1" not in swapped
    assert "d_osc" in swapped and "bfreq" in swapped and "bhalf" in swapped


def test_fallback_cells_refuse_a_missing_view(tmp_path):
    text = "".join(f".subckt {name} a b\nr9 a b 1\n.ends {name}\n" for name in FALLBACK_CELLS[:-1])
    with pytest.raises(SpiceError):
        fallback_cells(cells_setting(tmp_path, text))
