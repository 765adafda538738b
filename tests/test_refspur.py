# ==============================================================================
# test_refspur.py  Known-answer tests of the reference spur arithmetic
# ==============================================================================

import math

import numpy as np
import pytest

from desqo.refspur import SpurError, fundamental, largest_ripple, spur_dbc, tank_frequency

PERIOD = 10e-9
TIME = np.linspace(0, 3 * PERIOD, 30001)


def ripple(amplitude, harmonic=1, phase=0.3, offset=0.9, drift=0.0):
    return offset + drift * TIME / PERIOD + amplitude * np.sin(2 * np.pi * harmonic * TIME / PERIOD + phase)


# ------------------------------------------------------------------------------
# Fundamental of the vtune ripple
# ------------------------------------------------------------------------------

def test_sine_of_known_amplitude():
    assert fundamental(TIME, ripple(1e-3), PERIOD, PERIOD) == pytest.approx(1e-3, rel=1e-3)


def test_twice_the_amplitude_reads_twice():
    once = fundamental(TIME, ripple(1e-3), PERIOD, PERIOD)
    twice = fundamental(TIME, ripple(2e-3), PERIOD, PERIOD)
    assert twice / once == pytest.approx(2, rel=1e-3)


def test_window_start_does_not_matter():
    assert fundamental(TIME, ripple(1e-3), 0.37 * PERIOD, PERIOD) == pytest.approx(1e-3, rel=1e-3)


def test_second_harmonic_is_not_fundamental():
    assert fundamental(TIME, ripple(1e-3, harmonic=2), PERIOD, PERIOD) < 1e-6


def test_drift_is_taken_out():
    assert fundamental(TIME, ripple(1e-3, drift=5e-3), PERIOD, PERIOD) == pytest.approx(1e-3, rel=1e-3)


def test_short_pulse_train():
    # A 200 ps rectangle of 3 mV each period has a fundamental of (2/pi) 3 mV sin(pi 0.02)
    time = np.linspace(0, 2 * PERIOD, 200001)
    wave = np.where((time % PERIOD) < 200e-12, 3e-3, 0.0)
    expected = 2 / np.pi * 3e-3 * np.sin(np.pi * 0.02)
    assert fundamental(time, wave, 0.5 * PERIOD, PERIOD) == pytest.approx(expected, rel=2e-3)


def test_window_outside_the_run_fails():
    with pytest.raises(SpurError):
        fundamental(TIME, ripple(1e-3), 2.5 * PERIOD, PERIOD)


def test_time_that_does_not_increase_fails():
    with pytest.raises(SpurError):
        fundamental(TIME[::-1], ripple(1e-3), PERIOD, PERIOD)


def test_missing_sample_fails():
    wave = ripple(1e-3)
    wave[15000] = np.nan
    with pytest.raises(SpurError):
        fundamental(TIME, wave, PERIOD, PERIOD)


def test_too_few_samples_fail():
    with pytest.raises(SpurError):
        fundamental(np.array([0, 5e-9, 10e-9, 15e-9]), np.zeros(4), 0, PERIOD)


@pytest.mark.parametrize("first, second", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_largest_ripple_in_either_order(first, second):
    time = np.linspace(0, 2 * PERIOD, 40001)
    amplitude = np.where(time < PERIOD, first, second)
    wave = amplitude * np.sin(2 * np.pi * time / PERIOD)
    edges = np.array([0.0, PERIOD]) + 1e-15
    assert largest_ripple(time, wave, edges, 0.0, PERIOD - 2e-15) == pytest.approx(3e-3, rel=2e-3)


def test_largest_ripple_needs_an_edge():
    with pytest.raises(SpurError):
        largest_ripple(TIME, ripple(1e-3), [], 0.0, PERIOD)


# ------------------------------------------------------------------------------
# Sideband
# ------------------------------------------------------------------------------

def test_sideband_of_known_modulation():
    # 100 MHz/V and 1 mV give a peak deviation of 100 kHz, beta = 1e-3, and each
    # sideband beta/2 = 5e-4 of the carrier (-66.02 dBc), 6.02 dB less after the divider
    assert spur_dbc(1e-3, 100e6) == pytest.approx(-72.04, abs=0.01)


def test_twice_the_ripple_is_six_db_more():
    assert spur_dbc(2e-3, 100e6) - spur_dbc(1e-3, 100e6) == pytest.approx(20 * math.log10(2), abs=1e-9)


def test_divider_lowers_the_sideband():
    assert spur_dbc(1e-3, 100e6, divide=1) - spur_dbc(1e-3, 100e6) == pytest.approx(6.02, abs=0.01)


@pytest.mark.parametrize("arguments", [(0.0, 100e6), (-1e-3, 100e6), (1e-3, 0.0), (1e-3, -100e6),
                                       (float("nan"), 100e6), (1e-3, float("inf")), ("1e-3", 100e6), (None, 100e6)])
def test_bad_input_fails(arguments):
    with pytest.raises(SpurError):
        spur_dbc(*arguments)


# ------------------------------------------------------------------------------
# Oscillator frequency
# ------------------------------------------------------------------------------

def test_tank_frequency_of_known_sine():
    time = np.linspace(0, 10e-9, 100001)
    tank = 0.5 * np.sin(2 * np.pi * 3.1e9 * time)
    assert tank_frequency(time, tank, 1e-9, 9e-9) == pytest.approx(3.1e9, rel=1e-5)


def test_too_few_tank_cycles_fail():
    time = np.linspace(0, 10e-9, 10001)
    with pytest.raises(SpurError):
        tank_frequency(time, np.sin(2 * np.pi * 0.3e9 * time), 1e-9, 9e-9)
