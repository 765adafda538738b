# ==============================================================================
# test_model_params.py  Known-answer tests of the oscillator's tuning points
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest

from model import params, report, transfer
from model.params import BANDS, Oscillator, ParamsError

from test_model_transfer import corner

VMID = 0.9
STEP = 0.03


def grid(low=-5, high=5):
    return [round(VMID + STEP * index, 6) for index in range(low, high + 1)]


def bent(volts, slope=90e6, turn=0.95, change=-50e6, width=0.04, base=3.1e9):
    """A curve whose slope moves by change across a tanh of width about turn, with its exact slope."""
    volts = np.asarray(volts, float)
    hertz = base + slope * (volts - VMID) + change * width * np.log(np.cosh((volts - turn) / width)) / 2 \
        + change * (volts - VMID) / 2
    gain = slope + change / 2 * (1 + np.tanh((volts - turn) / width))
    return hertz, gain


def oscillator(volts, hertz, band=10):
    band_hz = [3.3e9 - 15e6 * code for code in range(BANDS)]
    coarse = [0.55, VMID, 1.25]
    return Oscillator(VMID, band_hz, coarse, {band: [3.07e9, float(np.interp(VMID, volts, hertz)), 3.14e9]}, 300e-15,
                      dense_v={band: list(volts)}, dense_hz={band: [float(value) for value in hertz]})


# ------------------------------------------------------------------------------
# Slope on the fine grid
# ------------------------------------------------------------------------------

def test_a_cubic_curve_reads_its_exact_slope_and_frequency():
    volts = grid()
    offsets = np.asarray(volts) - VMID
    osc = oscillator(volts, 3.1e9 + 80e6 * offsets + 300e6 * offsets ** 3)
    for vtune in (0.81, 0.9, 0.955, 1.02):
        assert osc.gain(10, vtune) == pytest.approx(80e6 + 900e6 * (vtune - VMID) ** 2, rel=1e-6)
        assert osc.frequency(10, vtune) == pytest.approx(3.1e9 + 80e6 * (vtune - VMID) + 300e6 * (vtune - VMID) ** 3,
                                                         abs=1.0)


@pytest.mark.parametrize("change", [-50e6, 50e6])
def test_a_bend_on_the_30_mv_grid_reads_within_two_percent(change):
    volts = grid(-7, 7)
    hertz, _ = bent(volts, change=change)
    osc = oscillator(volts, hertz)
    probe = np.linspace(0.72, 1.08, 97)
    _, exact = bent(probe, change=change)
    found = np.array([osc.gain(10, vtune) for vtune in probe])
    assert np.max(np.abs(found / exact - 1)) < 0.02

    # The five-point curve's segment slopes, which the model once read, miss the same bend by far more
    coarse = Oscillator(VMID, osc.band_hz, [0.55, 0.7, VMID, 1.1, 1.25],
                        {10: list(bent([0.55, 0.7, VMID, 1.1, 1.25], change=change)[0])}, 300e-15)
    assert max(abs(coarse.gain(10, vtune) / gain - 1) for vtune, gain in zip(probe, exact)) > 0.1


def test_twice_the_tuning_gives_twice_the_gain():
    volts = grid()
    hertz, _ = bent(volts)
    single = oscillator(volts, hertz)
    double = oscillator(volts, 3.1e9 + 2 * (hertz - 3.1e9))
    for vtune in (0.8, 0.93, 1.0):
        assert double.gain(10, vtune) == pytest.approx(2 * single.gain(10, vtune), rel=1e-9)
        assert single.gain(10, vtune) > 0


def test_a_short_grid_gives_the_same_lock_point_and_gain():
    # One ratio's walk stops two points past its target; the whole range's walk goes further
    volts = grid(-7, 7)
    hertz, _ = bent(volts)
    whole = oscillator(volts, hertz)
    target = float(np.interp(0.955, volts, hertz))
    vtune = whole.lock_vtune(10, target)
    near = [index for index, volt in enumerate(volts) if abs(volt - vtune) < 2.5 * STEP]
    short = oscillator([volts[index] for index in near], hertz[near])
    assert short.lock_vtune(10, target) == pytest.approx(vtune, abs=1e-9)
    assert short.gain(10, vtune) == pytest.approx(whole.gain(10, vtune), rel=1e-12)
    assert whole.frequency(10, vtune) == pytest.approx(target, abs=1.0)


def test_coarse_points_inside_the_grid_are_left_out():
    volts = grid(-2, 2)
    osc = oscillator(volts, bent(volts)[0])
    merged_v, merged_hz = osc.points(10)
    assert list(merged_v) == [0.55, *volts, 1.25]
    assert np.all(np.diff(merged_hz) > 0)
    # Outside the grid the coarse curve serves, as before
    assert osc.frequency(10, 0.6) == pytest.approx(float(np.interp(0.6, merged_v, merged_hz)))


@pytest.mark.parametrize("change", [
    lambda osc: dataclasses.replace(osc, dense_hz={}),
    lambda osc: dataclasses.replace(osc, dense_v={10: osc.dense_v[10][:3]}, dense_hz={10: osc.dense_hz[10][:3]}),
    lambda osc: dataclasses.replace(osc, dense_v={10: osc.dense_v[10][::-1]}),
    lambda osc: dataclasses.replace(osc, dense_v={11: osc.dense_v[10]}, dense_hz={11: osc.dense_hz[10]}),
])
def test_a_garbled_grid_fails(change):
    base = corner()
    volts = grid()
    osc = oscillator(volts, bent(volts)[0], band=0)
    osc = dataclasses.replace(osc, tune_hz=base.oscillator.tune_hz, dense_v={0: osc.dense_v[0]},
                              dense_hz={0: osc.dense_hz[0]})
    dataclasses.replace(base, oscillator=osc).check()
    broken = change(dataclasses.replace(osc, dense_v={10: osc.dense_v[0]}, dense_hz={10: osc.dense_hz[0]},
                                        tune_hz={**osc.tune_hz, 10: osc.tune_hz[0]}))
    with pytest.raises(ParamsError):
        dataclasses.replace(base, oscillator=broken).check()


def test_the_grid_survives_a_file(tmp_path):
    base = corner()
    volts = grid()
    osc = dataclasses.replace(base.oscillator, dense_v={0: volts}, dense_hz={0: list(bent(volts)[0])})
    setting = dataclasses.replace(base, oscillator=osc)
    params.dump(setting, tmp_path / "set.toml")
    loaded = params.load(tmp_path / "set.toml")
    assert loaded.oscillator.dense_v == {0: volts}
    assert loaded.oscillator.gain(0, 0.93) == pytest.approx(osc.gain(0, 0.93), rel=1e-12)
    assert math.isclose(loaded.noise.output_jitter_s, setting.noise.output_jitter_s)


# ------------------------------------------------------------------------------
# Integer mode in the sweep
# ------------------------------------------------------------------------------

def test_integer_mode_counts_for_peaking_and_bandwidth():
    # A band whose curve flattens just above 3.198 GHz locks 16 there and 15.97 below it
    setting = corner()
    band = transfer.search_band(setting, 3.2e9)
    middle = setting.oscillator.band_hz[band]
    volts = grid(-7, 7)
    hertz = np.array([middle + 80e6 * (volt - VMID) for volt in volts])
    knee = VMID + (3.1985e9 - middle) / 80e6
    hertz = np.where(np.asarray(volts) > knee, hertz - 60e6 * (np.asarray(volts) - knee), hertz)
    osc = dataclasses.replace(setting.oscillator, dense_v={band: volts}, dense_hz={band: list(hertz)},
                              tune_hz={**setting.oscillator.tune_hz,
                                       band: [float(middle - 80e6 * 0.35), float(middle), float(middle + 20e6)]})
    setting = dataclasses.replace(setting, oscillator=osc).check()
    result = report.figures(setting, 0.02, words=[40960])
    assert result["detail"]["narrowest"][:2] == (16.0, band)
    assert result["detail"]["narrowest"][2] == pytest.approx(20e6, rel=0.02)
