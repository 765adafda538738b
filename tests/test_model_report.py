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


@pytest.mark.parametrize("weaker, side", [(3, "high"), (4, "low")])
def test_peaking_is_the_worst_on_either_side_of_the_trim_split(typical, weaker, side):
    # Starve one trim code, so that the ratios using it have the least damping and peak the most
    up = list(typical.pump.up_amps)
    up[weaker] *= 0.6
    setting = dataclasses.replace(typical, pump=dataclasses.replace(typical.pump, up_amps=up,
                                                                    down_amps=list(up)))
    ratio = report.figures(setting, 0.0, words=[40960])["detail"]["peaking"][0]
    assert (ratio >= transfer.TRIM_SPLIT) == (side == "high")


@pytest.mark.parametrize("weaker, ratio", [(3, 15.97), (4, 15.25)])
def test_jitter_is_the_worst_of_the_named_ratios_either_way(typical, weaker, ratio):
    # Half the pump current makes the ratios on that trim code the noisiest
    up = list(typical.pump.up_amps)
    up[weaker] *= 0.5
    setting = dataclasses.replace(typical, pump=dataclasses.replace(typical.pump, up_amps=up, down_amps=list(up)))
    assert report.figures(setting, 0.0, words=[40960])["detail"]["jitter_ratio"] == ratio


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
