# ==============================================================================
# test_loop.py  Known-answer tests of the loop bench's arithmetic
# ==============================================================================

import re
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from desqo import loop
from desqo.loop import FALLBACK_CELLS, divide_sequence, fallback_cells, fit_gain, steady_offset, transient
from desqo.measure import MeasureError
from desqo.spice import TOP, Setting, SpiceError, preamble
from model import transfer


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
    return Setting("typical", 1.8, 27.0, corner_header(tmp_path), netlist, tmp_path)


def corner_header(tmp_path):
    """A corner's header as signoff writes it, with the kit's mismatch off."""
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.param MC_MM_SWITCH=0\n")
    return header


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


# ------------------------------------------------------------------------------
# Band bisection
# ------------------------------------------------------------------------------

def test_pick_band_takes_the_nearer_of_the_bracket_in_any_order():
    bands = np.array([15, 7, 11, 13, 12])
    hertz = np.array([3.092, 3.230, 3.158, 3.1244, 3.1410]) * 1e9
    assert loop.pick_band(bands, hertz, 3.125e9) == 13
    assert loop.pick_band(bands[::-1], hertz[::-1], 3.125e9) == 13
    assert loop.pick_band(bands, hertz, 3.140e9) == 12


def test_pick_band_at_the_ends_of_the_bank():
    assert loop.pick_band(np.array([15, 23, 27, 29, 30, 31]), np.linspace(3.0, 2.9, 6) * 1e9, 2.5e9) == 31
    assert loop.pick_band(np.array([15, 7, 3, 1, 0]), np.linspace(3.0, 3.4, 5) * 1e9, 3.5e9) == 0


def test_pick_band_refuses_a_curve_that_does_not_fall():
    with pytest.raises(SpiceError):
        loop.pick_band(np.array([15, 7, 11]), np.array([3.1, 3.0, 3.2]) * 1e9, 3.125e9)
    with pytest.raises(SpiceError):
        loop.pick_band(np.array([15, 7]), np.array([3.1, 3.2]) * 1e9, 3.125e9)
    with pytest.raises(SpiceError):
        loop.pick_band(np.array([15]), np.array([3.1]) * 1e9, 3.125e9)


# ------------------------------------------------------------------------------
# Ratio step
# ------------------------------------------------------------------------------

def test_feedback_offsets_hold_the_grid_and_then_ramp():
    offsets = loop.feedback_offsets([40960] * 10 + [41984] * 10) - steady_offset(40960)
    assert offsets[:2] == pytest.approx([-0.75, -0.375])
    assert np.all(np.abs(offsets[2:13]) < 1e-12)
    assert np.diff(offsets[12:]) == pytest.approx(np.full(8, 1 / 64))


def test_step_start_is_two_edges_after_the_switch():
    assert loop.step_start(10, 20) == 12
    assert loop.step_start(5, 20) == 7
    with pytest.raises(SpiceError):
        loop.step_start(10, 12)


# ------------------------------------------------------------------------------
# Check run correction
# ------------------------------------------------------------------------------

# Cycles 3 to 10 of the check run at typical: the tank's start-up lifts vtune, so the error
# first grows, and the pump then pulls it back
ERRORS = np.array([-136.2, -143.8, -149.0, -150.1, -147.9, -144.4, -141.2, -135.0]) * 1e-12
VTUNE = np.array([0.93603, 0.92179, 0.90971, 0.90308, 0.89654, 0.89382, 0.89020, 0.88934])
START = 0.91322
# The same deck with the pump's output cut, by a deliberate test bug patched into a copy of the
# cells in a hand run at typical: the error keeps growing, and vtune drains to above its start
DEAD_ERRORS = np.array([-140.5, -151.7, -161.8, -169.0, -173.9, -178.4, -182.9, -185.5]) * 1e-12
DEAD_VTUNE = np.array([0.94809, 0.93839, 0.93133, 0.92645, 0.92333, 0.92067, 0.91946, 0.91786])


def test_corrects_the_recorded_run():
    ok, ratio, moved = loop.corrects(ERRORS, VTUNE, START)
    assert ok
    assert ratio == pytest.approx(135.0 / 150.1)
    assert moved == pytest.approx(0.02388, abs=1e-5)


def test_corrects_fails_a_dead_pump():
    ok, ratio, moved = loop.corrects(DEAD_ERRORS, DEAD_VTUNE, START)
    assert not ok and ratio == 1
    assert moved == pytest.approx(-0.00464, abs=1e-5)


def test_corrects_on_either_criterion_alone():
    assert loop.corrects(ERRORS, DEAD_VTUNE, START)[0]
    assert loop.corrects(DEAD_ERRORS, VTUNE, START)[0]


def test_corrects_reads_vtune_in_the_right_direction():
    # a late DTC output needs vtune to rise, so the same fall is then wrong
    assert not loop.corrects(-DEAD_ERRORS, VTUNE, START)[0]
    assert loop.corrects(-DEAD_ERRORS, 2 * START - VTUNE, START)[0]


def test_corrects_fails_a_growing_error():
    assert not loop.corrects(np.linspace(-100, -160, 7) * 1e-12, np.full(7, START), START)[0]


def test_corrects_refuses_garbled_input():
    with pytest.raises(MeasureError):
        loop.corrects(ERRORS[:1], VTUNE[:1], START)
    with pytest.raises(MeasureError):
        loop.corrects(ERRORS, VTUNE[:5], START)
    with pytest.raises(MeasureError):
        loop.corrects(np.zeros(8), VTUNE, START)
    with pytest.raises(MeasureError):
        loop.corrects(ERRORS * np.array([1, 1, 1, -1, 1, 1, 1, 1]), VTUNE, START)
    with pytest.raises(MeasureError):
        loop.corrects(ERRORS, VTUNE, np.nan)


# ------------------------------------------------------------------------------
# Flop margin
# ------------------------------------------------------------------------------

def test_flop_margin_of_known_thresholds_in_either_order():
    rising = {0: -60e-12, 32: -8e-12, 63: 45e-12}
    falling = {0: 45e-12, 32: -8e-12, 63: -60e-12}
    for thresholds in (rising, falling):
        margin, offset, early, late = loop.flop_margin(thresholds, -15e-12)
        assert margin == pytest.approx(45e-12)
        assert offset == pytest.approx(-8e-12)
        assert (early, late) == pytest.approx((52e-12, 53e-12))
    assert loop.flop_margin(rising, 30e-12)[0] == pytest.approx(15e-12)
    assert loop.flop_margin(rising, 50e-12)[0] == pytest.approx(-5e-12)


def test_flop_margin_refuses_missing_codes():
    with pytest.raises(MeasureError):
        loop.flop_margin({0: -60e-12, 63: 45e-12}, 0.0)
    with pytest.raises(MeasureError):
        loop.flop_margin({0: -60e-12, 32: np.nan, 63: 45e-12}, 0.0)


# ------------------------------------------------------------------------------
# Step agreement
# ------------------------------------------------------------------------------

# Values of the typical corner's presets in an earlier release
NOMINAL = transfer.Loop(pump_amps=21.3e-6, r1_ohm=118.7e3, c1_farad=8.10e-12, c2_farad=0.30e-12,
                        kvco_hz_v=85.8e6, ratio=15.625)
HALF_PUMP = replace(NOMINAL, pump_amps=NOMINAL.pump_amps / 2)
STATIC = -15e-12


def phase_run(model, cycles=230):
    """Errors at each reference edge of a run whose third edge lies 100 ps early on the grid, from the model."""
    errors = STATIC + transfer.step_response(model, "phase", np.arange(cycles - 2) * 1e-8, 100e-12 + STATIC)
    return np.concatenate([[0.0, 0.0], errors])


def ratio_run(model, step_edge=12, cycles=215):
    """The same for a run that starts on the grid and whose edges move from step_edge on by 1/64 of a ratio."""
    errors = STATIC + transfer.step_response(model, "phase", np.arange(cycles - 2) * 1e-8, STATIC)
    ramp = transfer.step_response(model, "frequency", np.arange(cycles - step_edge) * 1e-8, 1 / 64)
    errors[step_edge - 2:] += ramp
    return np.concatenate([[0.0, 0.0], errors])


def test_step_agreement_of_known_curves_in_either_order():
    assert loop.step_agreement([1.0, 0.5, 0.2], [1.0, 0.4, 0.2], 1.0) == pytest.approx(10)
    assert loop.step_agreement([1.0, 0.4, 0.2], [1.0, 0.5, 0.2], 2.0) == pytest.approx(5)
    # the worst difference first or last
    assert loop.step_agreement([0.7, 0.4, 0.2], [1.0, 0.5, 0.2], 1.0) == pytest.approx(30)
    assert loop.step_agreement([1.0, 0.5, 0.5], [1.0, 0.4, 0.2], 1.0) == pytest.approx(30)


def test_step_agreement_refuses_garbled_input():
    with pytest.raises(MeasureError):
        loop.step_agreement([1.0, 0.5], [1.0, 0.4, 0.2], 1.0)
    with pytest.raises(MeasureError):
        loop.step_agreement([1.0, np.nan], [1.0, 0.4], 1.0)
    with pytest.raises(MeasureError):
        loop.step_agreement([1.0, 0.5], [1.0, 0.4], 0.0)
    with pytest.raises(MeasureError):
        loop.step_agreement([], [], 1.0)


def comparison(window, measured, modelled):
    return loop.StepComparison(window, 1e-10, measured, modelled, np.zeros(3), np.zeros(3))


def test_a_step_figure_is_the_largest_of_its_three_parts():
    assert comparison(12.0, (5e5, 1.0), (5e5, 1.0)).figure == pytest.approx(12)
    assert comparison(3.0, (6e5, 1.0), (5e5, 1.0)).figure == pytest.approx(20)
    assert comparison(3.0, (4e5, 1.0), (5e5, 1.0)).figure == pytest.approx(20)
    assert comparison(3.0, (5e5, 0.75), (5e5, 1.0)).figure == pytest.approx(25)
    assert comparison(3.0, (5e5, 1.25), (5e5, 1.0)).figure == pytest.approx(25)
    step = comparison(3.0, (4.5e5, 0.8), (5e5, 1.0))
    assert (step.natural_pct, step.damping_pct) == pytest.approx((-10, -20))


def test_phase_step_agrees_with_its_own_model():
    step = loop.phase_step_error(phase_run(NOMINAL), STATIC, NOMINAL)
    assert step.figure < 0.1
    assert step.deviation[0] == pytest.approx(-85e-12)
    assert step.size_s == 100e-12


def test_phase_step_with_half_the_pump_current_fails_either_way():
    assert loop.phase_step_error(phase_run(NOMINAL), STATIC, HALF_PUMP).figure > 20
    assert loop.phase_step_error(phase_run(HALF_PUMP), STATIC, NOMINAL).figure > 20


def test_phase_step_is_taken_against_the_step_and_not_a_matched_point():
    # the same shape at 80% of the size fails, where a figure scaled to the first edge would not
    errors = np.concatenate([[0.0, 0.0], STATIC + 0.8 * (phase_run(NOMINAL)[2:] - STATIC)])
    step = loop.phase_step_error(errors, STATIC, NOMINAL)
    assert step.window_pct == pytest.approx(17, abs=0.1)
    assert abs(step.natural_pct) < 0.1 and abs(step.damping_pct) < 0.1


def test_frequency_step_agrees_with_its_own_model():
    step = loop.frequency_step_error(ratio_run(NOMINAL), STATIC, NOMINAL, 12)
    assert step.figure < 0.1
    assert np.max(step.deviation) == pytest.approx(np.max(step.answer))
    assert step.size_s == pytest.approx(np.max(transfer.step_response(NOMINAL, "frequency",
                                                                      np.arange(201) * 1e-8, 1 / 64)))


def test_frequency_step_with_half_the_pump_current_fails_either_way():
    assert loop.frequency_step_error(ratio_run(NOMINAL), STATIC, HALF_PUMP, 12).figure > 20
    assert loop.frequency_step_error(ratio_run(HALF_PUMP), STATIC, NOMINAL, 12).figure > 20


def test_frequency_step_catches_a_swapped_sign():
    assert loop.frequency_step_error(ratio_run(NOMINAL), STATIC, NOMINAL, 12, -1 / 64).window_pct > 100


def test_frequency_step_refuses_a_step_outside_the_run():
    with pytest.raises(MeasureError):
        loop.frequency_step_error(ratio_run(NOMINAL), STATIC, NOMINAL, 300)
    with pytest.raises(MeasureError):
        loop.frequency_step_error(ratio_run(NOMINAL), STATIC, NOMINAL, 2)


# ------------------------------------------------------------------------------
# Second-order fit
# ------------------------------------------------------------------------------

def closed_form(natural, damping, times):
    """Phase-step and ramp errors of an underdamped second-order loop, from the textbook's formulas."""
    omega = 2 * np.pi * natural
    ringing = omega * np.sqrt(1 - damping ** 2)
    decay = np.exp(-damping * omega * times)
    phase = decay * (np.cos(ringing * times) - damping / np.sqrt(1 - damping ** 2) * np.sin(ringing * times))
    return phase, decay * np.sin(ringing * times) / ringing


def test_second_order_responses_of_an_underdamped_loop():
    phase, ramp = loop.second_order(0.4e6, 0.6, 120)
    expected_phase, expected_ramp = closed_form(0.4e6, 0.6, np.arange(120) * 1e-8)
    assert phase == pytest.approx(expected_phase, abs=1e-9)
    assert ramp == pytest.approx(expected_ramp, abs=1e-9 * np.max(expected_ramp))


@pytest.mark.parametrize("natural, damping", [(0.4e6, 0.6), (0.45e6, 1.3), (0.9e6, 0.9)])
def test_fit_second_order_finds_a_known_loop(natural, damping):
    phase, ramp = loop.second_order(natural, damping, 200)
    found = loop.fit_second_order(-85e-12 * phase, [("phase", 0)])
    assert found[:2] == pytest.approx((natural, damping), rel=1e-4)
    assert found[2] == pytest.approx([-85e-12], rel=1e-4)
    found = loop.fit_second_order(4e-6 * ramp, [("ramp", 0)])
    assert found[:2] == pytest.approx((natural, damping), rel=1e-4)
    assert found[2] == pytest.approx([4e-6], rel=1e-4)


def test_fit_second_order_with_a_start_and_a_later_ramp():
    phase, ramp = loop.second_order(0.45e6, 1.2, 210)
    values = 3e-12 * phase
    values[10:] += 6e-6 * ramp[:200]
    natural, damping, sizes, misfit = loop.fit_second_order(values, [("phase", 0), ("ramp", 10)])
    assert (natural, damping) == pytest.approx((0.45e6, 1.2), rel=1e-4)
    assert sizes == pytest.approx([3e-12, 6e-6], rel=1e-3)
    assert misfit < 1e-6


def test_fit_second_order_of_the_model_without_its_second_pole():
    # w = sqrt(Icp Kvco / (N C1)) and zeta = w R1 C1 / 2, with N the oscillator's cycles per reference
    # cycle. The sampled loop takes each edge's charge at once, which reads 4% fast at 100 MHz, so
    # the model is sampled at 1 GHz here.
    bare = replace(NOMINAL, c2_farad=1e-16, reference_hz=1e9)
    omega = np.sqrt(bare.pump_amps * bare.kvco_hz_v / (2 * bare.ratio * bare.c1_farad))
    for model, scale in ((bare, 1), (replace(bare, kvco_hz_v=2 * bare.kvco_hz_v), np.sqrt(2))):
        answer = transfer.step_response(model, "phase", np.arange(1000) * 1e-9, 1e-10)
        found = loop.fit_second_order(answer, [("phase", 0)], period=1e-9)
        assert found[:2] == pytest.approx((scale * omega / (2 * np.pi), scale * omega * bare.r1_ohm * bare.c1_farad / 2),
                                          rel=0.01)


def test_fit_second_order_refuses_garbled_input():
    phase, _ = loop.second_order(0.4e6, 0.8, 200)
    with pytest.raises(MeasureError):
        loop.fit_second_order(phase[:10], [("phase", 0)])
    with pytest.raises(MeasureError):
        loop.fit_second_order(np.where(np.arange(200) == 50, np.nan, phase), [("phase", 0)])
    with pytest.raises(MeasureError):
        loop.fit_second_order(np.zeros(200), [("phase", 0)])
    with pytest.raises(MeasureError):
        loop.fit_second_order(phase, [("step", 0)])
    with pytest.raises(MeasureError):
        loop.fit_second_order(phase, [("phase", 195)])
    with pytest.raises(MeasureError):
        loop.fit_second_order(phase, [])
    with pytest.raises(MeasureError):
        loop.fit_second_order(np.random.default_rng(1).normal(size=200), [("phase", 0)])


# ------------------------------------------------------------------------------
# Fallback oscillator against the model
# ------------------------------------------------------------------------------

FIT = {"fb_f0": 3.1, "fb_f1": 0.5, "fb_f2": 0.2, "fb_v0": 0.9, "fb_vlo": 0.75, "fb_vhi": 1.05, "fb_cvt": 250e-15}


def test_fallback_gain_is_the_slope_of_its_quadratic():
    assert loop.fallback_gain(FIT, 1.0) == pytest.approx(0.54e9)
    assert loop.fallback_gain(FIT, 0.8) == pytest.approx(0.46e9)
    assert loop.fallback_gain(FIT, 1.1) == 0
    assert loop.fallback_gain(FIT, 0.7) == 0


def test_fallback_gain_refuses_a_garbled_fit():
    with pytest.raises(MeasureError):
        loop.fallback_gain(FIT | {"fb_f1": np.nan}, 1.0)
    with pytest.raises(MeasureError):
        loop.fallback_gain(FIT | {"fb_vlo": 1.1}, 1.0)
    with pytest.raises(KeyError):
        loop.fallback_gain({key: value for key, value in FIT.items() if key != "fb_f2"}, 1.0)


def test_gain_difference_in_either_direction():
    assert loop.gain_difference(110e6, 100e6) == pytest.approx(10)
    assert loop.gain_difference(100e6, 110e6) == pytest.approx(-9.0909, abs=1e-3)
    with pytest.raises(MeasureError):
        loop.gain_difference(100e6, 0.0)
    with pytest.raises(MeasureError):
        loop.gain_difference(np.nan, 100e6)


def test_behavioural_note_names_the_views_and_the_transistor_blocks():
    note = loop.behavioural_note()
    assert "views of vco, coil, iqdiv, prescaler (analog/behavioural/) and refbuf, bias, pfd, cp, lpf, dtc, bbpd on" in note
    assert "sky130" not in note


# ------------------------------------------------------------------------------
# Step agreement on the recorded typical runs
# ------------------------------------------------------------------------------

# Both settling runs of the loop bench at typical at 5f02c3e (behavioural oscillator and
# dividers, every other block on transistors), with the model's loop from that run's comparison
# runs and the fallback's fit, as write_steps left them
STEPS = Path(__file__).parent / "cases" / "steps_typical.csv"
WRONG_MODELS = {"Kvco x0.7": {"kvco_hz_v": 0.7}, "Kvco x1.4": {"kvco_hz_v": 1.4}, "R1 x0.6": {"r1_ohm": 0.6},
                "C2 x3": {"c2_farad": 3}}


def recorded_figures(model=None):
    phase, ratio, static, step_edge, measured = loop.read_steps(STEPS)
    model = model or measured
    return (loop.phase_step_error(phase, static, model).figure,
            loop.frequency_step_error(ratio, static, model, step_edge).figure)


def test_recorded_steps_agree_with_the_model_as_measured():
    assert max(recorded_figures()) <= 20


@pytest.mark.parametrize("name", WRONG_MODELS)
def test_recorded_steps_fail_a_wrong_model(name):
    measured = loop.read_steps(STEPS)[4]
    wrong = replace(measured, **{key: getattr(measured, key) * scale for key, scale in WRONG_MODELS[name].items()})
    assert max(recorded_figures(wrong)) > 20


def test_recorded_ratio_step_fits_best_at_its_own_edge():
    phase, ratio, static, step_edge, model = loop.read_steps(STEPS)
    edges = range(step_edge - 2, step_edge + 3)
    figures = [loop.frequency_step_error(ratio, static, model, edge).window_pct for edge in edges]
    assert np.argmin(figures) == 2


def gain_bound():
    rows = tomllib.loads((Path(__file__).parents[1] / "signoff" / "desqo.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "fallback_oscillator_gain")
    return row["min"], row["max"]


def recorded_gain_difference(model_hz_v=None, scale=1.0):
    fit = loop.read_fallback(STEPS)
    fit = fit | {"fb_f1": scale * fit["fb_f1"], "fb_f2": scale * fit["fb_f2"]}
    return loop.gain_difference(loop.fallback_gain(fit, fit["vtune"]), model_hz_v or loop.read_steps(STEPS)[4].kvco_hz_v)


def test_recorded_fallback_gain_lies_within_its_row():
    low, high = gain_bound()
    assert low <= recorded_gain_difference() <= high


def test_fallback_gain_row_fails_a_fit_an_eighth_off_either_way():
    low, high = gain_bound()
    assert recorded_gain_difference(scale=0.875) < low
    assert recorded_gain_difference(scale=1.125) > high


def test_fallback_gain_row_fails_the_five_point_kvco():
    # The model bench's Kvco before it read a fine grid about the lock point: the segment slopes
    # of its five-point curve gave 94.82 MHz/V at 0.852 V at typical, in a hand run of
    # comparison_loop at 4c36ccd on the cells of the recorded run.
    assert recorded_gain_difference(94.82e6) > gain_bound()[1]


def test_read_fallback_refuses_a_garbled_line(tmp_path):
    lines = STEPS.read_text().splitlines()
    for text in ([line for line in lines if not line.startswith("# fb_f0=")],
                 [line.replace("fb_f2=", "fb_f3=") for line in lines],
                 [line.replace("fb_f1=", "fb_f1=x") for line in lines]):
        path = tmp_path / "steps.csv"
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(MeasureError):
            loop.read_fallback(path)


def test_read_steps_refuses_a_garbled_case(tmp_path):
    lines = STEPS.read_text().splitlines()
    values_line = next(index for index, line in enumerate(lines) if line.startswith("# pump_amps="))
    garbled = [lines[:values_line] + lines[values_line + 1:],
               [line.replace("c1_farad", "c9_farad") for line in lines],
               [line.replace("kvco_hz_v=", "kvco_hz_v=-") for line in lines],
               lines[:8] + ["12,abc,1e-12"],
               lines[:8] + ["17,1e-12,1e-12"],
               lines[:8] + ["5,nan,1e-12", "6,1e-12,1e-12"],
               lines + [lines[values_line]]]
    for text in garbled:
        path = tmp_path / "steps.csv"
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(MeasureError):
            loop.read_steps(path)


def test_write_steps_reads_back(tmp_path):
    path = tmp_path / "steps.csv"
    errors = phase_run(NOMINAL)
    loop.write_steps(path, errors, ratio_run(NOMINAL), STATIC, 12, NOMINAL, "corner typical, commit 0000000",
                     FIT | {"vtune": 1.0})
    phase, ratio, static, step_edge, model = loop.read_steps(path)
    assert loop.read_fallback(path) == pytest.approx(FIT | {"vtune": 1.0})
    assert path.read_text().startswith("# Written by desqo/loop.py (write_steps) in the loop bench, corner typical")
    assert (phase.size, ratio.size) == (230, 215)
    assert phase == pytest.approx(errors, rel=1e-6)
    assert (static, step_edge) == (pytest.approx(STATIC), 12)
    assert model.kvco_hz_v == pytest.approx(NOMINAL.kvco_hz_v)


# ------------------------------------------------------------------------------
# Code hold in the top level
# ------------------------------------------------------------------------------

def top_instances():
    text = re.sub(r"\n\+", " ", TOP.read_text())
    return {fields[0]: fields[1:] for fields in (line.split() for line in text.splitlines())
            if fields and fields[0].lower().startswith("x")}


def test_the_dtc_and_prescaler_take_the_held_code_and_mc():
    instances = top_instances()
    held = {fields[-2]: name for name, fields in instances.items()
            if fields[-1] == "sky130_fd_sc_hd__dlxtn_1" and fields[1] == "dtc_busy"}
    assert instances["xdtc"][1:11] == [f"held_c{index}" for index in range(10)]
    assert instances["xpre"][1] == "held_mc"
    assert {instances[held[f"held_c{index}"]][0] for index in range(10)} == {f"c{index}" for index in range(10)}
    assert instances[held["held_mc"]][0] == "mc"


def test_the_hold_closes_from_the_dtc_input_edge_to_its_output_edge():
    busy = top_instances()["xbusy"]
    assert busy[-1].startswith("sky130_fd_sc_hd__and2b_")
    assert busy[:2] == ["fb", "divout"]
    assert busy[-2] == "dtc_busy"


def test_the_bench_judges_the_lines_that_the_blocks_take():
    nodes = {re.sub(r"^v\(xtop\.|\)$", "", node) for node in loop.code_lines(False).values()}
    assert nodes == set(top_instances()["xdtc"][1:11] + [top_instances()["xpre"][1]])
    assert all(not node.startswith("v(xtop.") for node in loop.LOGIC_LINES.values())


def test_a_deck_with_the_top_level_loads_its_kit_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    setting = Setting("typical", 1.8, 27, corner_header(tmp_path), netlist, tmp_path)
    lines = preamble(setting)
    kit = Path(lines[2].split('"')[1]).read_text()
    for cell in ("sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__and2b_2", "sky130_fd_sc_hd__buf_2"):
        assert f".subckt {cell} " in kit
    assert lines[-1] == f'.include "{TOP}"'
    alone = preamble(setting, top=False)
    assert alone[2] != lines[2]
    assert "dlxtn" not in Path(alone[2].split('"')[1]).read_text()
    assert ".subckt sky130_fd_sc_hd__dlxtn_1 " in Path(lines[2].split('"')[1]).read_text()


def test_a_run_whose_compiled_logic_is_missing_is_refused_before_ngspice(tmp_path, monkeypatch):
    setting = cells_setting(tmp_path, "* no cells\n")
    body = ['.model accum_vvp d_cosim simulation="ivlng" sim_args=["accum_1_2_0_0.vvp"] delay=1p']
    monkeypatch.setattr(loop, "run", lambda *arguments: pytest.fail("ngspice was started"))
    with pytest.raises(loop.cosim.CosimError, match="accum_1_2_0_0.vvp"):
        loop.simulate(setting, "closed", "closed loop", body)
    (tmp_path / "accum_1_2_0_0.vvp").write_text("#! vvp\n")

    class Started(Exception):
        pass

    def started(*arguments, **keywords):
        raise Started

    monkeypatch.setattr(loop, "run", started)
    with pytest.raises(Started):
        loop.simulate(setting, "closed", "closed loop", body)


def fake_gain_run(delay_of, lead_delay=None):
    """A stand-in for the gain run's ngspice: in rises once a period and fb follows by delay_of(code)."""

    def simulate(setting, name, title, body):
        # The code of each period, read back from the deck's own bit sources: the first level,
        # then every fourth word from the level after the first change
        words = {index: next(line for line in body if line.startswith(f"vset_c{index} ")).split("pwl(")[1].rstrip(")").split()
                 for index in range(10)}
        count = (len(words[0]) - 2) // 4 + 1
        levels = {index: [float(words[index][1])] + [float(value) for value in words[index][5::4]] for index in range(10)}
        codes = [sum((levels[index][number] > 0) << index for index in range(10)) for number in range(count)]
        time = np.arange(0, count * loop.PERIOD, 1e-12)
        start = np.zeros_like(time)
        end = np.zeros_like(time)
        for number, code in enumerate(codes):
            edge = (number + 0.2) * loop.PERIOD
            delay = lead_delay if number == 0 and lead_delay is not None else delay_of(code)
            start[(time >= edge) & (time < edge + loop.PERIOD / 2)] = setting.vdd
            end[(time >= edge + delay) & (time < edge + delay + loop.PERIOD / 2)] = setting.vdd
        np.savetxt(setting.folder / f"{name}.txt", np.column_stack([time, start, time, end]))
        return None

    return simulate


def test_gain_runs_drop_their_lead_edge_and_keep_the_codes_in_order(tmp_path, monkeypatch):
    setting = cells_setting(tmp_path, "* no cells\n")
    monkeypatch.setattr(loop, "preamble", lambda *arguments, **options: [])
    delay_of = lambda code: 700e-12 + code * 0.8e-12
    monkeypatch.setattr(loop, "simulate", fake_gain_run(delay_of, lead_delay=650e-12))
    gain, delays = loop.dtc_gain(setting)
    assert delays == pytest.approx([delay_of(code) for code in loop.GAIN_CODES], abs=2e-12)
    assert gain == pytest.approx(loop.CKPRE_PERIOD / 0.8e-12, rel=0.01)

    # A DTC twice as slow halves K, and a DTC whose delay falls with the code is refused
    monkeypatch.setattr(loop, "simulate", fake_gain_run(lambda code: 700e-12 + code * 1.6e-12))
    assert loop.dtc_gain(setting)[0] == pytest.approx(gain / 2, rel=0.01)
    monkeypatch.setattr(loop, "simulate", fake_gain_run(lambda code: 1600e-12 - code * 0.8e-12))
    with pytest.raises(SpiceError):
        loop.dtc_gain(setting)


def test_gain_run_with_a_missing_edge_fails(tmp_path, monkeypatch):
    setting = cells_setting(tmp_path, "* no cells\n")
    monkeypatch.setattr(loop, "preamble", lambda *arguments, **options: [])
    monkeypatch.setattr(loop, "simulate", fake_gain_run(lambda code: 20e-9 if code == 64 else 700e-12 + code * 0.8e-12))
    with pytest.raises((SpiceError, MeasureError)):
        loop.dtc_gain(setting)


def test_oscillator_preset_keeps_its_tuning_points_in_order(tmp_path, monkeypatch):
    setting = cells_setting(tmp_path, "* no cells\n")
    vmid, slope = 0.9, 100e6
    # On target 0.1 V below vmid, at 100 MHz/V
    monkeypatch.setattr(loop, "band_search", lambda setting: (12, vmid, 1.1, np.array([[12, 3.1e9, 1.1, vmid]])))
    monkeypatch.setattr(loop, "tune_capacitance", lambda *arguments: 250e-15)

    def oscillator_run(setting, name, points, common):
        (band, vtune), = points
        return vmid, np.array([loop.TARGET_HZ + slope * (vtune - vmid + 0.1)]), common + 0.01 * vtune

    monkeypatch.setattr(loop, "oscillator_run", oscillator_run)
    preset = loop.oscillator_preset(setting)
    assert preset["band"] == 12
    assert preset["vtune"] == pytest.approx(vmid - 0.1, abs=1e-9)
    assert preset["kvco"] == pytest.approx(slope, rel=1e-9)
    assert preset["fit"]["fb_f1"] == pytest.approx(slope / 1e9, rel=1e-9)
    assert preset["common"] == pytest.approx(1.1 + 0.01 * vmid, rel=1e-9)

    # A curve that falls with vtune is refused
    monkeypatch.setattr(loop, "oscillator_run", lambda setting, name, points, common:
                        (vmid, np.array([loop.TARGET_HZ - slope * (points[0][1] - vmid)]), common))
    with pytest.raises(SpiceError):
        loop.oscillator_preset(setting)


# ------------------------------------------------------------------------------
# Oscillator preset window
# ------------------------------------------------------------------------------

def preset_with_curve(monkeypatch, tmp_path, hertz_of, vmid=0.9):
    """oscillator_preset on a synthetic tuning curve, with the windows it asked for."""
    asked = []

    def runs(*jobs):
        asked.append([job[3][0][1] for job in jobs])
        return [(vmid, np.array([hertz_of(job[3][0][1])]), 1.1) for job in jobs]

    monkeypatch.setattr(loop, "band_search", lambda setting: (12, vmid, 1.1, np.array([[12, 3.1e9, 1.1, vmid]])))
    monkeypatch.setattr(loop, "side_by_side", runs)
    monkeypatch.setattr(loop, "tune_capacitance", lambda *arguments: 250e-15)
    setting = Setting("typical", 1.8, 27, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    return loop.oscillator_preset(setting), asked


def test_oscillator_preset_keeps_the_window_about_vmid(monkeypatch, tmp_path):
    preset, asked = preset_with_curve(monkeypatch, tmp_path, lambda v: loop.TARGET_HZ + 100e6 * (v - 0.95))
    assert len(asked) == 1 and asked[0] == pytest.approx([0.75, 0.9, 1.05])
    assert preset["vtune"] == pytest.approx(0.95)
    assert preset["fit"]["fb_v0"] == pytest.approx(0.9)
    assert loop.fallback_gain(preset["fit"], preset["vtune"]) == pytest.approx(100e6, rel=1e-6)


@pytest.mark.parametrize("lock", [0.752, 1.07])
def test_oscillator_preset_recentres_a_lock_point_near_an_end(monkeypatch, tmp_path, lock):
    preset, asked = preset_with_curve(monkeypatch, tmp_path, lambda v: loop.TARGET_HZ + 90e6 * (v - lock))
    assert len(asked) == 2
    centre = round(lock, 2)
    assert asked[1] == pytest.approx([centre - 0.15, centre, centre + 0.15])
    assert preset["vtune"] == pytest.approx(lock)
    assert preset["fit"]["fb_vlo"] < preset["vtune"] - loop.TUNE_ROOM
    assert preset["fit"]["fb_vhi"] > preset["vtune"] + loop.TUNE_ROOM


def test_oscillator_preset_refuses_a_curve_it_cannot_centre(monkeypatch, tmp_path):
    # A curve that bends so hard that each window puts the lock point near its own end
    def bent(v):
        return loop.TARGET_HZ + 400e6 * (v - 0.70) - 1.5e9 * (v - 0.70) ** 2
    with pytest.raises(SpiceError):
        preset_with_curve(monkeypatch, tmp_path, bent)
