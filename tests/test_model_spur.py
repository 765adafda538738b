# ==============================================================================
# test_model_spur.py  Known-answer tests of the fractional spur
# ==============================================================================

import dataclasses
import math
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

from model import params, spur, transfer
from model.spur import SpurError

TYPICAL = Path(__file__).parent / "cases" / "model_typical.toml"
GRID = [round((0.25 + 0.01 * step) * 65536) for step in range(73)]


@pytest.fixture(scope="module")
def typical():
    return params.load(TYPICAL)


def with_dtc(setting, codes, delays):
    return dataclasses.replace(setting, dtc=params.Dtc(list(codes), list(delays)))


def with_r1(setting, r1):
    return dataclasses.replace(setting, filter=dataclasses.replace(setting.filter, r1_ohm=r1))


# ------------------------------------------------------------------------------
# Lines of a sequence
# ------------------------------------------------------------------------------

def test_a_two_picosecond_line_is_minus_forty_dbc():
    k = np.arange(4096)
    sequence = 2.04e-12 * np.sin(2 * np.pi * 37 * k / 4096 + 0.3)
    level, offset = spur.worst_line(sequence, output_hz=1.5625e9)
    assert level == pytest.approx(-40.0, abs=0.02)
    assert offset == pytest.approx(37 * 100e6 / 4096)
    alternating = 2.04e-12 * (-1.0) ** k
    assert spur.worst_line(alternating, output_hz=1.5625e9) == pytest.approx((-40.0, 50e6), abs=0.02)


def test_the_larger_line_wins_in_either_order():
    k = np.arange(1000)
    low, high = np.sin(2 * np.pi * 3 * k / 1000), np.sin(2 * np.pi * 200 * k / 1000)
    assert spur.worst_line(2e-12 * low + 1e-12 * high, output_hz=1.5625e9)[1] == pytest.approx(0.3e6)
    assert spur.worst_line(1e-12 * low + 2e-12 * high, output_hz=1.5625e9)[1] == pytest.approx(20e6)


def test_lines_pass_through_the_closed_loop(typical):
    loop = transfer.from_corner(typical, 15.625, 3)
    k = np.arange(1000)
    sequence = 2.04e-12 * np.cos(2 * np.pi * 3 * k / 1000)
    level, offset = spur.worst_line(sequence, loop)
    gain = 20 * np.log10(abs(transfer.closed_loop(loop, [0.3e6])[0]))
    assert gain > 0.5
    assert level == pytest.approx(-40.0 + gain, abs=0.02)
    # Far above the bandwidth the loop removes most of the line
    fast = 2.04e-12 * np.cos(2 * np.pi * 200 * k / 1000)
    assert spur.worst_line(fast, loop)[0] < -65


def test_a_quiet_sequence_has_no_line(typical):
    loop = transfer.from_corner(typical, 15.625, 3)
    assert spur.worst_line(np.full(64, 3e-12), loop) is None
    assert spur.worst_line(np.zeros(64), output_hz=1.5625e9) is None


@pytest.mark.parametrize("sequence", [[1e-12], [1e-12, np.nan, 0.0], np.zeros((4, 4)), []])
def test_garbled_sequences_fail(sequence):
    with pytest.raises(SpurError):
        spur.lines(sequence, output_hz=1.5625e9)


def test_an_output_frequency_is_needed():
    with pytest.raises(SpurError):
        spur.lines([1e-12, -1e-12])


# ------------------------------------------------------------------------------
# Accumulator and DTC
# ------------------------------------------------------------------------------

def test_residues_of_fifteen_and_five_eighths():
    assert np.allclose(spur.residues(40960), [0, 5 / 8, 2 / 8, 7 / 8, 4 / 8, 1 / 8, 6 / 8, 3 / 8])
    assert len(spur.residues(32866)) == 32768
    for word in (0, 65536, 1.5):
        with pytest.raises(SpurError):
            spur.residues(word)


def test_ratio_words_cover_the_grid_and_the_offsets():
    words = spur.ratio_words(0.33e6)
    assert set(GRID) <= set(words)
    assert min(words) >= 16384 and max(words) <= round(0.97 * 65536)
    # 1/2 moved by 0.3 MHz / (2 x 100 MHz), and 2/3 moved down to the loop's peak
    assert 32866 in words and 32670 in words
    assert round((2 / 3 - 0.33e6 / 300e6) * 65536) in words
    assert round((1 / 4 - 0.1e6 / 400e6) * 65536) not in words
    # Each fraction can take its own loop's peak
    own = spur.ratio_words({Fraction(1, 2): 0.25e6, Fraction(3, 4): 0.45e6})
    assert round((1 / 2 + 0.25e6 / 200e6) * 65536) in own and round((3 / 4 - 0.45e6 / 400e6) * 65536) in own
    assert round((2 / 3 - 0.33e6 / 300e6) * 65536) not in own


def test_a_straight_dtc_leaves_quantisation_alone(typical):
    acc = spur.residues(40960)
    ckpre = 1 / (100e6 * 15.625)
    assert spur.lms_gain(typical, acc, ckpre) == pytest.approx(ckpre / 1.04e-12, rel=2e-3)
    error = spur.dtc_error(typical, 40960, 0.0)
    assert np.max(np.abs(error)) < 0.6e-12 and len(error) == 8


def test_a_k_error_leaves_a_sawtooth(typical):
    error = spur.dtc_error(typical, 40960, 0.01) - spur.dtc_error(typical, 40960, 0.0)
    acc = spur.residues(40960)
    # 1% of a 640 ps period across the residues, within a code either way
    assert np.allclose(error, 6.4e-12 * (acc - acc.mean()), atol=2.2e-12)
    assert np.corrcoef(error, acc)[0, 1] > 0.95


def test_garbled_dtc_curves_fail(typical):
    with pytest.raises(SpurError):
        spur.dtc_error(with_dtc(typical, [0, 1023], [0.0, math.nan]), 40960, 0.0)
    with pytest.raises(SpurError):
        spur.dtc_error(with_dtc(typical, [0, 1023], [1e-9, 0.0]), 40960, 0.0)
    with pytest.raises(SpurError):
        spur.dtc_error(typical, 40960, math.inf)


def test_a_short_dtc_range_is_held_at_the_last_code(typical):
    # 300 ps over the whole range leaves the upper residues uncorrected
    word = round(0.5015 * 65536)
    error = spur.dtc_error(with_dtc(typical, [0, 1023], [0.0, 300e-12]), word, 0.0)
    assert np.ptp(error) > 300e-12
    loop = transfer.from_corner(typical, 15 + word / 65536, 4)
    assert spur.worst_line(error, loop)[0] > -20


# ------------------------------------------------------------------------------
# Design review findings 7 and 8
# ------------------------------------------------------------------------------

def test_an_inl_harmonic_at_the_peak_reads_about_minus_39_dbc(typical):
    peak = transfer.peak_hz(transfer.from_corner(typical, 15.5, 4))
    word = round((0.5 + peak / 200e6) * 65536)
    ratio = 15 + word / 65536
    codes = np.arange(1024)
    per_period = 1 / (100e6 * ratio) / 1.04e-12
    # The second harmonic over one ckpre period survives the even and odd residues near 1/2
    delays = 95e-12 + 1.04e-12 * codes + 2e-12 * np.cos(4 * np.pi * codes / per_period)
    setting = with_dtc(typical, codes, delays)
    loop = transfer.from_corner(setting, ratio, 4)
    level, offset = spur.worst_line(spur.dtc_error(setting, word, 0.0), loop)
    assert offset == pytest.approx(peak, abs=5e3)
    assert level == pytest.approx(-40 + 20 * math.log10(2 / 2.04) + transfer.peaking_db(loop), abs=0.3)
    assert -39.5 < level < -38.5


def test_a_two_percent_k_error_near_one_half(typical):
    # Both sides run on one fixed trim, because the trim sets how much of the grid's 3 MHz line passes
    word = round(0.5015 * 65536)
    loop = transfer.from_corner(typical, 15 + word / 65536, 3)
    level, offset = spur.worst_line(spur.dtc_error(typical, word, 0.02), loop)
    assert offset == pytest.approx(0.3e6, abs=2e3)
    # The sawtooth's slow part has half a period's swing, so its line is 2% of a ckpre period over 2 pi
    line = 0.02 / (100e6 * 15.5015) / (2 * math.pi)
    gain = 20 * math.log10(abs(transfer.closed_loop(loop, [offset])[0]))
    assert level == pytest.approx(20 * math.log10(math.pi * 1.550e9 * line) + gain, abs=0.2)
    assert level > -39.2
    grid = spur.worst_fractional_spur(typical, 0.02, GRID, trim_base=3)
    assert grid.dbc < level - 4


def test_a_two_percent_k_error_reads_minus_38_8_dbc_at_the_peaking_limit(typical):
    # R1 of 90 kohm puts this loop's peaking just inside 1.5 dB
    setting = with_r1(typical, 90e3)
    word = round(0.5015 * 65536)
    loop = transfer.from_corner(setting, 15 + word / 65536, 4)
    assert 1.4 < transfer.peaking_db(loop) <= 1.5
    assert spur.worst_fractional_spur(setting, 0.02, [word]).dbc >= -38.8


def test_the_sweep_finds_the_worst_word_in_either_order(typical):
    words = [round(0.5015 * 65536), 40960, round(0.33 * 65536)]
    forward = spur.worst_fractional_spur(typical, 0.02, words)
    backward = spur.worst_fractional_spur(typical, 0.02, words[::-1])
    assert forward == backward and forward.word == words[0]
