# ==============================================================================
# test_loop.py  Known-answer tests of the loop bench's arithmetic
# ==============================================================================

import re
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

# Values of the typical corner's presets
NOMINAL = transfer.Loop(pump_amps=21.3e-6, r1_ohm=118.7e3, c1_farad=8.10e-12, c2_farad=0.30e-12,
                        kvco_hz_v=85.8e6, ratio=15.625)
HALF_PUMP = transfer.Loop(pump_amps=21.3e-6 / 2, r1_ohm=118.7e3, c1_farad=8.10e-12, c2_farad=0.30e-12,
                          kvco_hz_v=85.8e6, ratio=15.625)
STATIC = -15e-12


def phase_run(model, cycles=230):
    """Errors at each reference edge of a run whose third edge lies 100 ps early on the grid, from the model."""
    errors = STATIC + transfer.step_response(model, "phase", np.arange(cycles - 2) * 1e-8, 100e-12 + STATIC)
    return np.concatenate([[0.0, 0.0], errors])


def ratio_run(model, step_edge=12, cycles=215):
    """The same for a run that starts on the grid and whose edges move from step_edge on by 1/64 of a ratio."""
    errors = STATIC + loop.phase_answer(model, np.arange(cycles - 2), -STATIC)
    ramp = transfer.step_response(model, "frequency", np.arange(cycles - step_edge) * 1e-8, 1 / 64)
    errors[step_edge - 2:] += ramp
    return np.concatenate([[0.0, 0.0], errors])


def test_step_agreement_of_known_curves():
    assert loop.step_agreement([1.0, 0.5, 0.2], [1.0, 0.4, 0.2], [1.0, 0.4, 0.2]) == pytest.approx(10)
    assert loop.step_agreement([1.0, 0.4, 0.2], [1.0, 0.5, 0.2], [2.0, 0.5, 0.2]) == pytest.approx(5)


def test_step_agreement_refuses_garbled_input():
    with pytest.raises(MeasureError):
        loop.step_agreement([1.0, 0.5], [1.0, 0.4, 0.2], [1.0, 0.4, 0.2])
    with pytest.raises(MeasureError):
        loop.step_agreement([1.0, np.nan], [1.0, 0.4], [1.0, 0.4])
    with pytest.raises(MeasureError):
        loop.step_agreement([1.0, 0.5], [0.0, 0.0], [0.0, 0.0])


def test_phase_step_agrees_with_its_own_model():
    figure, deviation, modelled = loop.phase_step_error(phase_run(NOMINAL), STATIC, NOMINAL)
    assert figure < 0.1
    assert deviation[0] == pytest.approx(-85e-12)


def test_phase_step_with_half_the_pump_current_fails():
    assert loop.phase_step_error(phase_run(NOMINAL), STATIC, HALF_PUMP)[0] > 20
    assert loop.phase_step_error(phase_run(HALF_PUMP), STATIC, NOMINAL)[0] > 20


def test_frequency_step_agrees_with_its_own_model():
    figure, deviation, modelled = loop.frequency_step_error(ratio_run(NOMINAL), STATIC, NOMINAL, 12, 1 / 64)
    assert figure < 0.1
    assert np.max(deviation) == pytest.approx(np.max(modelled))


def test_frequency_step_with_half_the_pump_current_fails():
    assert loop.frequency_step_error(ratio_run(NOMINAL), STATIC, HALF_PUMP, 12, 1 / 64)[0] > 20
    assert loop.frequency_step_error(ratio_run(HALF_PUMP), STATIC, NOMINAL, 12, 1 / 64)[0] > 20


def test_frequency_step_catches_a_swapped_sign():
    assert loop.frequency_step_error(ratio_run(NOMINAL), STATIC, NOMINAL, 12, -1 / 64)[0] > 100


def test_frequency_step_refuses_a_step_outside_the_run():
    with pytest.raises(MeasureError):
        loop.frequency_step_error(ratio_run(NOMINAL), STATIC, NOMINAL, 300, 1 / 64)


# ------------------------------------------------------------------------------
# Step agreement on the recorded typical runs
# ------------------------------------------------------------------------------

# Both settling runs of the loop bench at typical (behavioural oscillator and dividers, every
# other block on transistors), with the model's loop from that run's own presets
STEPS = Path(__file__).parent / "cases" / "steps_typical.csv"


def test_recorded_steps_agree_with_the_model():
    phase, ratio, static, step_edge, model = loop.read_steps(STEPS)
    assert loop.phase_step_error(phase, static, model)[0] == pytest.approx(3.03, abs=0.01)
    assert loop.frequency_step_error(ratio, static, model, step_edge, 1 / 64)[0] == pytest.approx(3.64, abs=0.01)


def test_recorded_steps_fail_a_model_with_half_the_pump_current():
    phase, ratio, static, step_edge, model = loop.read_steps(STEPS)
    half = replace(model, pump_amps=model.pump_amps / 2)
    assert loop.phase_step_error(phase, static, half)[0] > 20
    assert loop.frequency_step_error(ratio, static, half, step_edge, 1 / 64)[0] > 20


def test_recorded_ratio_step_fits_best_at_its_own_edge():
    phase, ratio, static, step_edge, model = loop.read_steps(STEPS)
    edges = range(step_edge - 2, step_edge + 3)
    figures = [loop.frequency_step_error(ratio, static, model, edge, 1 / 64)[0] for edge in edges]
    assert np.argmin(figures) == 2


def test_read_steps_refuses_a_garbled_case(tmp_path):
    lines = STEPS.read_text().splitlines()
    for garbled in (lines[:1] + lines[2:], [lines[0], lines[1].replace("c1_farad", "c9_farad")] + lines[2:],
                    lines[:5] + ["12,abc,1e-12"]):
        path = tmp_path / "steps.csv"
        path.write_text("\n".join(garbled) + "\n")
        with pytest.raises(MeasureError):
            loop.read_steps(path)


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
    setting = Setting("typical", 1.8, 27, tmp_path / "header.spice", netlist, tmp_path)
    lines = preamble(setting)
    kit = Path(lines[2].split('"')[1]).read_text()
    for cell in ("sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__and2b_2", "sky130_fd_sc_hd__buf_2"):
        assert f".subckt {cell} " in kit
    assert lines[-1] == f'.include "{TOP}"'
    alone = preamble(setting, top=False)
    assert alone[2] != lines[2]
    assert "dlxtn" not in Path(alone[2].split('"')[1]).read_text()
    assert ".subckt sky130_fd_sc_hd__dlxtn_1 " in Path(lines[2].split('"')[1]).read_text()
