# ==============================================================================
# test_measure.py  Known-answer tests of the loop measurements
# ==============================================================================

import numpy as np
import pytest

from desqo.measure import (MeasureError, crossings, cycle_means, divider_counts, filter_fit, lock_error, mean_power,
                           pair_edges, pulse_widths, read_columns, settle_margin, step_capacitance)

PERIOD = 10e-9
VDD = 1.8


def square(edges, time, rise=50e-12, width=5e-9):
    """A clock of trapezoids with 10-90-free linear edges, rising through vdd/2 at each edge."""
    value = np.zeros_like(time)
    for edge in edges:
        up = np.clip((time - (edge - rise / 2)) / rise, 0, 1)
        down = np.clip((time - (edge + width - rise / 2)) / rise, 0, 1)
        value += VDD * (up - down)
    return value


TIME = np.arange(0, 31 * PERIOD, 1e-12)


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def test_crossings_of_a_sine_are_exact():
    time = np.linspace(0, 4e-9, 4001)
    value = np.sin(2 * np.pi * 1e9 * time - 0.3)
    rises = crossings(time, value, 0.0, "rise")
    falls = crossings(time, value, 0.0, "fall")
    assert np.allclose(rises, (0.3 / (2 * np.pi) + np.arange(4)) * 1e-9, atol=1e-14)
    assert np.allclose(falls, (0.3 / (2 * np.pi) + 0.5 + np.arange(4)) * 1e-9, atol=1e-14)


def test_crossings_tell_rising_from_falling_edges():
    value = square([2e-9], TIME[:10000])
    assert crossings(TIME[:10000], value, VDD / 2, "rise") == pytest.approx([2e-9], abs=1e-15)
    assert crossings(TIME[:10000], value, VDD / 2, "fall") == pytest.approx([7e-9], abs=1e-15)


def test_crossings_refuse_garbled_input():
    with pytest.raises(MeasureError):
        crossings([0, 1, 1, 2], [0, 1, 0, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, np.nan, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        crossings([0, 1, 2], [0, 1, 0], 0.5, "both")


# ------------------------------------------------------------------------------
# Pairing and lock error
# ------------------------------------------------------------------------------

def test_pair_edges_keeps_the_sign():
    reference = np.array([10e-9, 20e-9])
    assert pair_edges(reference, reference + 30e-12, PERIOD) == pytest.approx([30e-12, 30e-12])
    assert pair_edges(reference, reference - 30e-12, PERIOD) == pytest.approx([-30e-12, -30e-12])


def test_pair_edges_raises_on_a_missing_edge():
    with pytest.raises(MeasureError):
        pair_edges(np.array([10e-9, 20e-9, 30e-9]), np.array([10e-9, 30e-9]), PERIOD)


def test_lock_error_reads_a_known_ripple():
    reference = (np.arange(30) + 0.5) * PERIOD
    wobble = 12e-12 * np.sin(2 * np.pi * np.arange(30) / 8)
    feedback = reference + 40e-12 + wobble
    error, errors, (start, stop) = lock_error(TIME, square(reference, TIME), square(feedback, TIME), VDD / 2, PERIOD, 20)
    expected = wobble[-20:].max() - wobble[-20:].min()
    assert error == pytest.approx(expected, abs=0.05e-12)
    assert errors.mean() == pytest.approx(40e-12 + wobble[-20:].mean(), abs=0.05e-12)
    assert start == pytest.approx(reference[-20], abs=1e-15)
    assert stop == pytest.approx(reference[-1] + PERIOD, abs=1e-15)


def test_lock_error_drops_a_cycle_cut_by_the_end_of_the_run():
    reference = (np.arange(30) + 0.5) * PERIOD
    feedback = reference.copy()
    feedback[-1] += 50e-12
    time = TIME[TIME < 29.9 * PERIOD]
    error, _, (start, stop) = lock_error(time, square(reference, time), square(feedback, time), VDD / 2, PERIOD, 20)
    assert error == pytest.approx(0, abs=0.05e-12)
    assert stop <= time[-1]


def test_lock_error_looks_only_at_the_last_cycles():
    reference = (np.arange(30) + 0.5) * PERIOD
    feedback = reference.copy()
    feedback[:9] += 300e-12
    feedback[-1] += 7e-12
    error, _, _ = lock_error(TIME, square(reference, TIME), square(feedback, TIME), VDD / 2, PERIOD, 20)
    assert error == pytest.approx(7e-12, abs=0.05e-12)
    feedback[-20] -= 9e-12
    error, _, _ = lock_error(TIME, square(reference, TIME), square(feedback, TIME), VDD / 2, PERIOD, 20)
    assert error == pytest.approx(16e-12, abs=0.05e-12)


def test_lock_error_needs_enough_cycles():
    reference = (np.arange(5) + 0.5) * PERIOD
    with pytest.raises(MeasureError):
        lock_error(TIME, square(reference, TIME), square(reference, TIME), VDD / 2, PERIOD, 20)


# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

def test_mean_power_of_a_known_current():
    time = np.linspace(0, 100e-9, 1001)
    current = -(2e-3 + 1e-3 * np.sign(np.sin(2 * np.pi * time / 10e-9)))
    assert mean_power(time, current, 1.8, 0, 100e-9) == pytest.approx(3.6e-3, rel=2e-3)
    assert mean_power(time, -np.full_like(time, 5e-3), 1.8, 20e-9, 30e-9) == pytest.approx(9e-3)


def test_mean_power_keeps_the_sign_of_a_source_current():
    time = np.linspace(0, 10e-9, 11)
    assert mean_power(time, np.full_like(time, 1e-3), 1.8, 0, 10e-9) == pytest.approx(-1.8e-3)


def test_mean_power_refuses_a_window_outside_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        mean_power(time, -np.ones_like(time), 1.8, 5e-9, 20e-9)


def test_cycle_means_remove_the_ripple_and_keep_the_trend():
    time = np.linspace(0, 100e-9, 100001)
    value = 0.9 + 1e6 * time + 0.05 * np.sin(2 * np.pi * time / PERIOD)
    means = cycle_means(time, value, [10e-9, 50e-9], PERIOD)
    assert means == pytest.approx([0.9 + 15e-3, 0.9 + 55e-3], abs=1e-6)


def test_cycle_means_refuse_a_cycle_past_the_run():
    time = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        cycle_means(time, np.ones_like(time), [5e-9], PERIOD)


# ------------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------------

def test_read_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, columns = read_columns(path, ["a", "b"])
    assert list(time) == [0, 1e-9]
    assert list(columns["b"]) == [2, 4]


@pytest.mark.parametrize("text", ["", "0 1 0\n1 2 1\n", "0 1 0 2\n1 x 1 4\n", "0 1 0 2\n1 3 2 4\n", "0 1 0 2\n1 nan 1 4\n"])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        read_columns(path, ["a", "b"])


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", ["a"])


# ------------------------------------------------------------------------------
# Fallback checks
# ------------------------------------------------------------------------------

def test_divider_counts_read_a_sixteen_then_fifteen():
    clock_period = 0.64e-9
    time = np.arange(0, 25e-9, 1e-12)
    clock_edges = np.arange(0.1e-9, 25e-9, clock_period)
    output_edges = [clock_edges[0] + 20e-12, clock_edges[16] + 20e-12, clock_edges[31] + 20e-12]
    clock = square(clock_edges, time, rise=20e-12, width=clock_period / 2)
    output = square(output_edges, time, rise=40e-12, width=12 * clock_period)
    assert list(divider_counts(time, clock, output, VDD / 2)) == [16, 15]


def test_divider_counts_need_two_output_edges():
    time = np.arange(0, 5e-9, 1e-12)
    clock = square(np.arange(0.1e-9, 5e-9, 0.64e-9), time, rise=20e-12, width=0.32e-9)
    with pytest.raises(MeasureError):
        divider_counts(time, clock, square([1e-9], time, width=2e-9), VDD / 2)


def test_pulse_widths_of_two_known_pulses_in_either_order():
    time = np.arange(0, 20e-9, 1e-12)
    for first, second in ((100e-12, 250e-12), (250e-12, 100e-12)):
        wave = square([2e-9], time, rise=20e-12, width=first) + square([12e-9], time, rise=20e-12, width=second)
        widths = pulse_widths(time, wave, VDD / 2, [(0, 10e-9), (10e-9, 20e-9 - 1e-12)])
        assert widths == pytest.approx([first, second], abs=0.5e-12)


def test_pulse_widths_refuse_a_window_past_the_run():
    time = np.arange(0, 5e-9, 1e-12)
    wave = square([1e-9], time, width=100e-12)
    with pytest.raises(MeasureError):
        pulse_widths(time, wave, VDD / 2, [(0, 6e-9)])


def tuning_step(capacitance, sign=1.0, step=0.05):
    """A node charged through a source by a step at 9 ns, beside a 3 GHz tank, with a small leak."""
    time = np.arange(0, 14e-9, 0.5e-12)
    tau, leak = 0.3e-9, 2e-9
    node = 0.9 + step * np.where(time > 9e-9, 1 - np.exp(-(time - 9e-9) / tau), 0.0)
    charging = capacitance * np.gradient(node, time)
    current = sign * -(charging + leak)
    tank = 0.4 * np.sin(2 * np.pi * 3.1e9 * time)
    return time, tank, current, node


def test_step_capacitance_reads_a_known_capacitor():
    time, tank, current, node = tuning_step(290e-15)
    assert step_capacitance(time, tank, current, node, 9e-9, 6e-9, 11e-9) == pytest.approx(290e-15, rel=0.01)
    time, tank, current, node = tuning_step(145e-15)
    assert step_capacitance(time, tank, current, node, 9e-9, 6e-9, 11e-9) == pytest.approx(145e-15, rel=0.01)


def test_step_capacitance_refuses_a_swapped_current_sign():
    time, tank, current, node = tuning_step(290e-15, sign=-1.0)
    with pytest.raises(MeasureError):
        step_capacitance(time, tank, current, node, 9e-9, 6e-9, 11e-9)


def test_step_capacitance_refuses_windows_on_one_side():
    time, tank, current, node = tuning_step(290e-15)
    with pytest.raises(MeasureError):
        step_capacitance(time, tank, current, node, 9e-9, 6e-9, 6.5e-9)


# ------------------------------------------------------------------------------
# Code timing
# ------------------------------------------------------------------------------

RAMP = 1.2e-9
INPUTS = [3e-9, 13e-9, 23e-9]


def dtc_edges(time):
    return square(INPUTS, time, rise=30e-12, width=3e-9), square([edge + RAMP for edge in INPUTS], time, rise=30e-12)


def step_at(time, moment):
    return VDD * np.clip((time - moment) / 40e-12 + 0.5, 0, 1)


def test_settle_margin_finds_the_latest_change_in_either_order():
    time = np.arange(0, 30e-9, 1e-12)
    start, stop = dtc_edges(time)
    early, late = step_at(time, 6e-9), step_at(time, 17.5e-9)
    for lines in ({"c0": early, "c1": late}, {"c1": late, "c0": early}):
        margin, name = settle_margin(time, lines, start, stop, VDD / 2, PERIOD)
        assert margin == pytest.approx(23e-9 - 17.5e-9, abs=2e-12)
        assert name == "c1"


def test_settle_margin_is_negative_inside_a_ramp():
    time = np.arange(0, 30e-9, 1e-12)
    start, stop = dtc_edges(time)
    lines = {"c0": step_at(time, 6e-9), "plate3": VDD - step_at(time, 13.4e-9)}
    margin, name = settle_margin(time, lines, start, stop, VDD / 2, PERIOD)
    assert margin == pytest.approx(-0.4e-9, abs=2e-12)
    assert name == "plate3"


def test_settle_margin_ignores_changes_before_after():
    time = np.arange(0, 30e-9, 1e-12)
    start, stop = dtc_edges(time)
    lines = {"c0": step_at(time, 2.5e-9) - step_at(time, 7e-9) + step_at(time, 8e-9)}
    assert settle_margin(time, lines, start, stop, VDD / 2, PERIOD)[0] == pytest.approx(0.5e-9, abs=2e-12)
    assert settle_margin(time, lines, start, stop, VDD / 2, PERIOD, after=5e-9)[0] == pytest.approx(5e-9, abs=2e-12)


def test_settle_margin_refuses_missing_edges():
    time = np.arange(0, 30e-9, 1e-12)
    start, stop = dtc_edges(time)
    lines = {"c0": step_at(time, 6e-9)}
    with pytest.raises(MeasureError):
        settle_margin(time, lines, np.zeros_like(time), stop, VDD / 2, PERIOD)
    with pytest.raises(MeasureError):
        settle_margin(time, lines, start, np.zeros_like(time), VDD / 2, PERIOD)
    with pytest.raises(MeasureError):
        settle_margin(time, {"c0": np.zeros_like(time)}, start, stop, VDD / 2, PERIOD)


# ------------------------------------------------------------------------------
# Loop filter
# ------------------------------------------------------------------------------

FILTER_HERTZ = np.geomspace(1e3, 1e9, 121)


def filter_admittance(r1, c1, c2, hertz=FILTER_HERTZ):
    s = 2j * np.pi * hertz
    return s * c2 + 1 / (r1 + 1 / (s * c1))


def fit(admittance, hertz=FILTER_HERTZ):
    return filter_fit(hertz, admittance, 10e3, 3e6, 300e6, (10e3, 10e6), 0.05)


def test_filter_fit_reads_known_values():
    assert fit(filter_admittance(118e3, 8.1e-12, 27e-15)) == pytest.approx((118e3, 8.1e-12, 27e-15), rel=0.01)
    assert fit(filter_admittance(59e3, 16.2e-12, 300e-15)) == pytest.approx((59e3, 16.2e-12, 300e-15), rel=0.01)


def test_filter_fit_refuses_a_swapped_sign():
    with pytest.raises(MeasureError):
        fit(-filter_admittance(118e3, 8.1e-12, 27e-15))


def test_filter_fit_refuses_a_node_that_is_not_the_filter():
    # a bare capacitor has no series branch to fit
    with pytest.raises(MeasureError):
        fit(2j * np.pi * FILTER_HERTZ * 1e-12 + 1 / 50e3)


def test_filter_fit_refuses_garbled_input():
    admittance = filter_admittance(118e3, 8.1e-12, 27e-15)
    garbled = admittance.copy()
    garbled[40] = np.nan
    with pytest.raises(MeasureError):
        fit(garbled)
    with pytest.raises(MeasureError):
        fit(admittance[:60], FILTER_HERTZ[:60])
    with pytest.raises(MeasureError):
        fit(admittance[::-1], FILTER_HERTZ[::-1])
