# ==============================================================================
# test_loop.py  Known-answer tests of the loop bench's arithmetic
# ==============================================================================

import numpy as np
import pytest

from desqo.loop import fit_gain, steady_offset, transient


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
