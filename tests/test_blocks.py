# ==============================================================================
# test_blocks.py  Known-answer tests of the block measurements
# ==============================================================================

import math

import numpy as np
import pytest

from desqo.blocks import (OUTPUT_STAGES, band_choice, band_targets, cell_body, dtc_line, edge_jitter, flicker_corner, gate_load,
                          group_bands, group_common, kick_shifts, kick_times, mismatch_pct, overlaps, phase_noise, pwl,
                          ramp_jitter, reset_at_zero, slope, stage_lines, stepped, threshold)
from desqo.measure import MeasureError

VDD = 1.8


def pulse(time, start, width, edge=20e-12):
    rise = np.clip((time - (start - edge / 2)) / edge, 0, 1)
    fall = np.clip((time - (start + width - edge / 2)) / edge, 0, 1)
    return VDD * (rise - fall)


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def test_band_choice_keeps_the_nearest_band():
    bands = 3.4e9 - 18e6 * np.arange(32)
    assert list(band_choice(bands, [3.4e9 - 18e6 * 13 + 8e6, 3.4e9 - 18e6 * 13 - 10e6])) == [13, 14]
    with pytest.raises(MeasureError):
        band_choice(bands[:31], [3.1e9])


def test_band_targets_give_each_band_its_lowest_and_highest_target():
    bands = 3.4e9 - 18e6 * np.arange(32)
    ratios = [15.97, 15.25, 16.0, 15.62, 15.63]
    picked, spans = band_targets(bands, ratios)
    assert list(picked) == list(band_choice(bands, [2 * ratio * 1e8 for ratio in ratios]))
    assert spans[int(picked[3])] == (min(3.124e9, 3.126e9), max(3.124e9, 3.126e9))
    assert spans[int(picked[3])] == band_targets(bands, ratios[::-1])[1][int(picked[3])]
    assert sorted(spans) == sorted({int(band) for band in picked})


def test_group_common_interpolates_the_probe_over_its_bands():
    assert group_common([1.2, 1.1], 0) == pytest.approx(1.2 - 0.1 * 3.5 / 31)
    assert group_common([1.2, 1.1], 3) == pytest.approx(1.2 - 0.1 * 27.5 / 31)
    assert group_common([1.1, 1.2], 3) == pytest.approx(1.1 + 0.1 * 27.5 / 31)
    assert group_bands(1) == list(range(8, 16))


CELL = """.subckt iqdiv inp inn vdd vss
xmsquaren0  square0 conv0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2  $ idle edge
xmsquarep0  square0 conv0 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8
xmpredriven0 predrive0 square0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2
xmckpren1   ckprebuf ck0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends iqdiv
"""

# An extracted view of the same stage: renumbered devices, continuation lines, and wiring
# capacitors to ground and to a net outside the stage
EXTRACTED = """.subckt iqdiv inp inn vdd vss
X0 square0 conv0 vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58
+ w=3 l=0.15
X1 square0 conv0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X2 vdd conv0 square0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
X3 predrive0 square0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15
C0 square0 vss 2.1f
C1 square0 a_120_55# 0.4f
C2 predrive0 vss 1.5f
.ends
"""

SQUARE = OUTPUT_STAGES["square"]


def test_stage_lines_take_the_stage_devices_and_its_gate_loads():
    lines = stage_lines(CELL, "iqdiv", SQUARE)
    assert lines == ["xmsquaren0 square0 conv0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2",
                     "xmsquarep0 square0 conv0 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8",
                     "xmpredriven0_load vss square0 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2"]


def test_stage_lines_read_an_extracted_cell():
    lines = stage_lines(EXTRACTED, "iqdiv", SQUARE)
    assert lines[0] == "X0 square0 conv0 vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15"
    # the pfet is drawn with its source first, and is still a stage device
    assert "X2 vdd conv0 square0 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15" in lines
    # a capacitor to a net outside the stage is grounded; one on another stage's net stays out
    assert "C0 square0 vss 2.1f" in lines and "C1 square0 vss 0.4f" in lines
    assert not any(line.startswith("C2") for line in lines)
    assert lines[-1] == "X3_load vss square0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15"
    assert len(lines) == 6


def test_stage_lines_fail_on_a_missing_stage_load_or_cell():
    with pytest.raises(MeasureError):
        stage_lines(CELL, "iqdiv", OUTPUT_STAGES["latch"])
    with pytest.raises(MeasureError):
        stage_lines(CELL.replace("xmpredriven0 predrive0 square0", "xmpredriven0 predrive0 conv0"), "iqdiv", SQUARE)
    with pytest.raises(MeasureError):
        stage_lines(CELL, "prescaler", SQUARE)
    with pytest.raises(MeasureError):
        stage_lines(CELL.replace("xmsquaren0  square0 conv0 vss vss", "xmsquaren0  square0 conv0 vss"), "iqdiv", SQUARE)
    with pytest.raises(MeasureError):
        cell_body(".subckt iqdiv a b\n+ w=1\n.ends\n", "iqdiv")


def test_mismatch_keeps_its_sign():
    assert mismatch_pct([21e-6], [20e-6]) == pytest.approx([200 / 41])
    assert mismatch_pct([20e-6], [21e-6]) == pytest.approx([-200 / 41])
    with pytest.raises(MeasureError):
        mismatch_pct([20e-6], [0.0])


@pytest.mark.parametrize("lead", [30e-12, -30e-12])
def test_overlaps_of_a_known_reset_pulse_with_either_side_first(lead):
    time = np.arange(0, 20e-9, 0.5e-12)
    up, down = np.zeros_like(time), np.zeros_like(time)
    for start in (2e-9, 12e-9):
        end = max(start, start + lead) + 300e-12
        up += pulse(time, start, end - start)
        down += pulse(time, start + lead, end - start - lead)
    found = overlaps(time, up, down, VDD / 2, 10e-9)
    assert found[:, 1] == pytest.approx([300e-12, 300e-12], abs=0.5e-12)
    assert found[:, 0] == pytest.approx([2e-9, 12e-9], abs=0.5e-12)


def test_overlaps_read_a_pulse_twice_as_long():
    time = np.arange(0, 10e-9, 0.5e-12)
    found = overlaps(time, pulse(time, 2e-9, 600e-12), pulse(time, 2e-9, 600e-12), VDD / 2, 10e-9)
    assert found[0, 1] == pytest.approx(600e-12, abs=0.5e-12)


def test_overlaps_need_a_down_pulse():
    time = np.arange(0, 10e-9, 0.5e-12)
    with pytest.raises(MeasureError):
        overlaps(time, pulse(time, 2e-9, 300e-12), np.zeros_like(time), VDD / 2, 10e-9)


def test_reset_at_zero_takes_the_cycle_nearest_zero_skew_in_either_order():
    reference = np.array([2e-9, 6e-9, 10e-9])
    pins = np.array([-12e-12, 3e-12, 18e-12])
    pulses = np.array([[2.05e-9, 280e-12], [6.05e-9, 290e-12], [10.05e-9, 300e-12]])
    assert reset_at_zero(reference, pins, pulses) == pytest.approx(290e-12)
    assert reset_at_zero(reference[::-1], pins[::-1], pulses[::-1]) == pytest.approx(290e-12)
    pins = np.array([2e-12, -14e-12, 18e-12])
    assert reset_at_zero(reference, pins, pulses) == pytest.approx(280e-12)


def test_reset_at_zero_needs_a_cycle_near_zero_and_its_pulse():
    reference = np.array([2e-9, 6e-9])
    pulses = np.array([[2.05e-9, 280e-12], [6.05e-9, 290e-12]])
    with pytest.raises(MeasureError):
        reset_at_zero(reference, np.array([-25e-12, 30e-12]), pulses)
    with pytest.raises(MeasureError):
        reset_at_zero(reference, np.array([-25e-12, 1e-12]), pulses[:1])


def test_threshold_lies_between_the_decisions():
    pins = np.array([-10, -5, 0, 5, 10]) * 1e-12
    assert threshold(pins, [1, 1, 1, 0, 0])[0] == pytest.approx(2.5e-12)
    assert threshold(pins[::-1], [0, 0, 1, 1, 1])[0] == pytest.approx(2.5e-12)


@pytest.mark.parametrize("decisions", [[1, 1, 1, 1, 1], [0, 0, 0, 0, 0], [1, 0, 1, 0, 0], [0, 0, 1, 1, 1]])
def test_threshold_refuses_an_unbracketed_or_broken_sweep(decisions):
    with pytest.raises(MeasureError):
        threshold(np.array([-10, -5, 0, 5, 10]) * 1e-12, decisions)


# ------------------------------------------------------------------------------
# DTC
# ------------------------------------------------------------------------------

def test_dtc_line_of_a_straight_converter():
    codes = np.array([0, 63, 64, 127, 128, 255, 256, 511, 512, 1023])
    for step in (1.0e-12, 2.0e-12):
        found, inl, last = dtc_line(codes, 900e-12 + step * codes, 640e-12)
        assert found == pytest.approx(step, rel=1e-9)
        assert inl == pytest.approx(0, abs=1e-18)
        assert last == pytest.approx(640e-12 / step)


def test_dtc_line_reads_the_bow_over_the_codes_in_use():
    codes = np.arange(0, 1024, 32)
    bow = 2e-12 * np.sin(np.pi * codes / 640)
    _, inl, _ = dtc_line(codes, 900e-12 + 1e-12 * codes + bow, 640e-12)
    used = codes <= 640
    line = np.polyval(np.polyfit(codes[used], bow[used], 1), codes[used])
    assert inl == pytest.approx(np.max(np.abs(bow[used] - line)), rel=0.05)


def test_dtc_line_refuses_a_falling_delay_and_a_short_sweep():
    codes = np.array([0, 256, 512, 768])
    with pytest.raises(MeasureError):
        dtc_line(codes, [1e-9, 1.3e-9, 1.2e-9, 1.8e-9], 640e-12)
    with pytest.raises(MeasureError):
        dtc_line(codes, 1e-9 + 0.5e-12 * codes, 640e-12)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_flicker_corner_of_a_known_spectrum():
    frequency = np.geomspace(1e3, 100e6, 51)
    for corner in (50e3, 200e3):
        white, found = flicker_corner(frequency, 4e-24 * (1 + corner / frequency))
        assert white == pytest.approx(4e-24, rel=0.02)
        assert found == pytest.approx(corner, rel=0.05)


def test_flicker_corner_needs_its_white_band():
    frequency = np.geomspace(1e3, 1e6, 31)
    with pytest.raises(MeasureError):
        flicker_corner(frequency, np.full_like(frequency, 1e-24))


def test_ramp_jitter_of_white_current_noise():
    frequency = np.geomspace(1e3, 1e13, 4001)
    density, current, duration = 1e-24, 50e-6, 1e-9
    expected = math.sqrt(density * duration / 2) / current
    assert ramp_jitter(frequency, np.full_like(frequency, density), current, duration, lowest=1e3) == \
        pytest.approx(expected, rel=0.01)
    assert ramp_jitter(frequency, np.full_like(frequency, density), 2 * current, duration, lowest=1e3) == \
        pytest.approx(expected / 2, rel=0.01)


def test_edge_jitter_of_band_limited_noise():
    frequency = np.linspace(0, 1e9, 1001)
    assert edge_jitter(frequency, np.full_like(frequency, 1e-12), 1e10) == pytest.approx(math.sqrt(1e-3) / 1e10)
    with pytest.raises(MeasureError):
        edge_jitter(frequency, np.full_like(frequency, -1e-12), 1e10)


def test_slope_of_a_linear_edge_in_both_directions():
    time = np.arange(0, 2e-9, 0.1e-12)
    rising = np.clip((time - 0.5e-9) / 100e-12, 0, 1) * VDD
    assert slope(time, rising, VDD / 2) == pytest.approx([VDD / 100e-12], rel=1e-6)
    assert slope(time, VDD - rising, VDD / 2, "fall") == pytest.approx([VDD / 100e-12], rel=1e-6)


def test_kick_shifts_recover_a_known_sensitivity():
    frequency, charge = 3.125e9, 20e-15
    period = 1 / frequency
    kicks = kick_times(period)
    time = np.arange(0, kicks[-1] + 4e-9, 0.5e-12)

    def shift_of(phase):
        return 0.05e-12 / 1e-15 * charge * np.cos(2 * np.pi * phase)

    delay, total = np.zeros_like(time), 0.0
    for kick in kicks:
        phase = ((kick - total) * frequency) % 1.0
        delay += np.where(time > kick, shift_of(phase), 0.0)
        total += shift_of(phase)
    tank = np.sin(2 * np.pi * frequency * (time - delay))
    phases, shifts = kick_shifts(time, tank, kicks, charge, 1e-9, 1.3e-9)
    assert shifts * charge == pytest.approx(shift_of(phases), abs=0.02e-12)
    assert np.ptp(phases) > 0.9


def test_phase_noise_of_a_white_source():
    offsets = np.array([1e5, 1e6])
    shift = np.full(8, 1e-12 / 1e-15)
    found = phase_noise(offsets, 3e9, np.arange(8) / 8, shift, np.full(8, 1e-22), lambda offset, _: np.zeros(8))
    h = 2 * np.pi * 3e9 * shift[0]
    expected = 10 * np.log10(h ** 2 * 1e-22 / (2 * np.pi * offsets) ** 2 / 2)
    assert found == pytest.approx(expected, abs=1e-9)
    assert found[0] - found[1] == pytest.approx(20, abs=1e-9)


def test_phase_noise_needs_a_density_per_phase():
    with pytest.raises(MeasureError):
        phase_noise([1e6], 3e9, np.arange(8) / 8, np.ones(8), np.ones(7), lambda offset, _: np.zeros(8))


# ------------------------------------------------------------------------------
# Sources and the bench's entry
# ------------------------------------------------------------------------------

def test_stepped_levels_change_only_where_they_differ():
    points = stepped([0, 1.8, 1.8, 0], [0, 10e-9, 20e-9, 30e-9], 50e-12)
    expected = [(0.0, 0), (10e-9, 0), (10.05e-9, 1.8), (30e-9, 1.8), (30.05e-9, 0)]
    assert np.array(points) == pytest.approx(np.array(expected), abs=1e-18)
    assert pwl([(0.0, 1.8)]) == "dc 1.8"


def test_model_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    from desqo import modelbench
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main() == 1
    assert "run this through signoff" in capsys.readouterr().err
