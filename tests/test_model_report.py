# ==============================================================================
# test_model_report.py  Tests of the model figures and their printing
# ==============================================================================

import dataclasses
import io
import math
from pathlib import Path

import pytest

from model import noise, params, report, spur, transfer

TYPICAL = Path(__file__).parent / "cases" / "model_typical.toml"
WORDS = [round(0.5015 * 65536), 40960, 63570]


@pytest.fixture(scope="module")
def typical():
    return params.load(TYPICAL)


@pytest.fixture(scope="module")
def result(typical):
    return report.figures(typical, 0.02, words=WORDS)


def test_figures_follow_the_loop_and_the_sweep(typical, result):
    low, high = result["bandwidth_mhz"]
    named = [transfer.from_corner(typical, ratio, transfer.pump_trim(ratio)) for ratio in report.NAMED]
    assert low <= min(transfer.bandwidth_hz(loop) for loop in named) / 1e6
    assert high >= max(transfer.bandwidth_hz(loop) for loop in named) / 1e6
    assert 1.0 < low < high < 3.0
    assert result["peaking_db"] >= max(transfer.peaking_db(loop) for loop in named)
    assert result["jitter_ps"] == pytest.approx(max(noise.jitter_estimate(typical, loop)[0] for loop in named) * 1e12)
    assert result["frac_spur_dbc"] == pytest.approx(spur.worst_fractional_spur(typical, 0.02, WORDS).dbc, abs=0.01)


def test_the_spur_takes_the_k_error_with_both_signs(typical, result):
    negative = spur.worst_fractional_spur(typical, -0.02, WORDS).dbc
    positive = spur.worst_fractional_spur(typical, 0.02, WORDS).dbc
    assert result["frac_spur_dbc"] == pytest.approx(max(negative, positive), abs=1e-9)


def scaled_band(corner, band, scale):
    """The corner with one band's tuning curve scaled about its vmid point, and so its Kvco."""
    oscillator = corner.oscillator
    middle = oscillator.band_hz[band]
    curves = dict(oscillator.tune_hz)
    curves[band] = [float(middle + (hertz - middle) * scale) for hertz in oscillator._curve(band)]
    return dataclasses.replace(corner, oscillator=dataclasses.replace(oscillator, tune_hz=curves))


@pytest.mark.parametrize("band, scale, low, high", [(None, 1.0, 15.25, 15.4), (20, 0.6, 15.85, 15.97)])
def test_peaking_is_the_worst_at_either_end_of_the_sweep(typical, band, scale, low, high):
    # Kvco follows f cubed in this set, so the low end peaks most, until the top bands are flattened
    setting = typical if band is None else scaled_band(typical, band, scale)
    ratio, found, kvco, vtune = report.figures(setting, 0.0, words=[40960])["detail"]["peaking"]
    assert low <= ratio <= high
    loop = transfer.from_corner(setting, ratio, transfer.pump_trim(ratio))
    assert (found, kvco, vtune) == (loop.band, loop.kvco_hz_v, loop.vtune)


@pytest.mark.parametrize("band, scale, ratio", [(None, 1.0, 15.97), (12, 1.6, 15.25)])
def test_jitter_is_the_worst_of_the_named_ratios_either_way(typical, band, scale, ratio):
    # The pump leads at typical, so the widest loop integrates the most noise
    setting = typical if band is None else scaled_band(typical, band, scale)
    assert report.figures(setting, 0.0, words=[40960])["detail"]["jitter_ratio"] == ratio


def test_the_pump_trim_is_the_one_the_logic_sets(typical, result):
    assert result["detail"]["trims"] == [transfer.TRIM_BASE]
    assert report.figures(typical, 0.0, trim_base=2, words=[40960])["detail"]["trims"] == [2]
    stream = io.StringIO()
    report.print_figures(result, stream)
    assert f"pump trim {transfer.TRIM_BASE} over the sweep" in stream.getvalue()


def test_printing_gives_both_bandwidths_and_every_figure(result):
    stream = io.StringIO()
    report.print_figures(result, stream)
    figures = [line.split(" = ") for line in stream.getvalue().splitlines() if " = " in line]
    assert [name for name, _ in figures] == ["bandwidth_mhz", "bandwidth_mhz", "peaking_db", "jitter_ps",
                                             "frac_spur_dbc"]
    assert float(figures[0][1]) == pytest.approx(result["bandwidth_mhz"][0], abs=1e-4)
    assert float(figures[1][1]) == pytest.approx(result["bandwidth_mhz"][1], abs=1e-4)
    assert "estimate" in stream.getvalue()


def test_a_garbled_parameter_set_prints_no_figure(tmp_path, capsys):
    text = TYPICAL.read_text()
    broken = tmp_path / "broken.toml"
    broken.write_text(text.replace("[noise]", "[noises]"))
    assert report.main([str(broken), "--k-error", "0.001"]) == 1
    truncated = tmp_path / "truncated.toml"
    truncated.write_text(text[: len(text) // 2])
    assert report.main([str(truncated), "--k-error", "0.001"]) == 1
    assert report.main([str(tmp_path / "missing.toml"), "--k-error", "0.001"]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["pump_a2_hz", "dtc_jitter_s", "divider_jitter_s"])
def test_a_zero_noise_input_fails(typical, name):
    setting = dataclasses.replace(typical, noise=dataclasses.replace(typical.noise, **{name: 0.0}))
    with pytest.raises(report.ReportError):
        report.figures(setting, 0.001, words=[40960])


def test_bad_noise_or_k_error_fails(typical):
    setting = dataclasses.replace(typical, noise=dataclasses.replace(typical.noise, pump_a2_hz=math.nan))
    with pytest.raises(ValueError):
        report.figures(setting, 0.001, words=[40960])
    with pytest.raises(report.ReportError):
        report.figures(typical, math.nan, words=[40960])
