# ==============================================================================
# test_model_noise.py  Known-answer tests of the noise sum
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest

from model import noise
from model.noise import NoiseError
from model.transfer import Loop

from test_model_transfer import C1, KVCO, PUMP, R1, RATIO, corner


def quiet(setting, **changes):
    """The test corner with every source silent except those given."""
    values = dict(vco_offset_hz=[1e6], vco_dbc_hz=[-300.0], pump_a2_hz=0.0, pump_corner_hz=0.0, dtc_jitter_s=0.0,
                  divider_jitter_s=0.0, output_jitter_s=0.0)
    values.update(changes)
    return dataclasses.replace(setting, noise=dataclasses.replace(setting.noise, **values),
                               dtc=dataclasses.replace(setting.dtc, delay_s=[0.0, 1e-30]))


def second_order():
    loop = Loop(PUMP, R1 / 2.5, C1, 0.0, KVCO, RATIO)
    omega = math.sqrt(PUMP * KVCO / (2 * RATIO * C1))
    return loop, omega, loop.r1_ohm * C1 * omega / 2


def test_oscillator_phase_noise_converts_to_time():
    setting = quiet(corner(), vco_offset_hz=[1e5, 1e6], vco_dbc_hz=[-90.0, -110.0])
    density = noise.oscillator_free(setting, np.array([1e6, 1e7, 1e4]))
    # -110 dBc/Hz at 3.125 GHz is 2e-11 rad^2/Hz, so 5.19e-32 s^2/Hz
    assert density[0] == pytest.approx(5.1875e-32, rel=1e-3)
    assert density[1] == pytest.approx(density[0] / 100, rel=1e-6)
    assert density[2] == pytest.approx(density[0] * 1e4, rel=1e-6)
    assert noise.phase_noise_dbc(density[0], 3.125e9) == pytest.approx(-110.0, abs=1e-6)
    assert noise.phase_noise_dbc(density[0], 1.5625e9) == pytest.approx(-116.02, abs=0.01)


def test_oscillator_jitter_through_the_second_order_loop():
    # One-sided a / f^2 through s^2 / (s^2 + 2 zeta wn s + wn^2) integrates to a pi^2 / (2 zeta wn)
    loop, omega, zeta = second_order()
    setting = quiet(corner(), vco_dbc_hz=[-110.0])
    a = noise.oscillator_free(setting, np.array([1e6]))[0] * 1e12
    total, parts = noise.jitter_estimate(setting, loop, start=1.0, stop=1e11, points=40000)
    assert parts["oscillator"] == pytest.approx(math.sqrt(a * math.pi ** 2 / (2 * zeta * omega)), rel=2e-3)
    assert total == pytest.approx(parts["oscillator"], rel=1e-6)


def test_edge_jitter_through_the_second_order_loop():
    # White 2 sigma^2 T through the low pass has the noise bandwidth wn (1 + 4 zeta^2) / (8 zeta)
    loop, omega, zeta = second_order()
    setting = quiet(corner(), dtc_jitter_s=1e-12)
    total, parts = noise.jitter_estimate(setting, loop, start=1.0, stop=1e11, points=40000)
    expected = math.sqrt(2 * 1e-24 * 1e-8 * omega * (1 + 4 * zeta ** 2) / (8 * zeta))
    assert parts["dtc"] == pytest.approx(expected, rel=2e-3)
    assert parts["divider"] == 0 and parts["oscillator"] < 1e-20


def test_output_jitter_is_white_at_the_output_edges_and_not_shaped():
    # sigma on every edge at 1.5625 GHz spreads 2 sigma^2 / 1.5625 GHz over each Hz, loop or not
    loop, _, _ = second_order()
    wide = Loop(PUMP, R1, C1, 0.0, 4 * KVCO, RATIO)
    setting = quiet(corner(), output_jitter_s=1e-12)
    expected = 1e-12 * math.sqrt(2 * (50e6 - 10e3) / 1.5625e9)
    for each in (loop, wide):
        total, parts = noise.jitter_estimate(setting, each, points=4000)
        assert parts["output"] == pytest.approx(expected, rel=1e-6)
        assert total == pytest.approx(expected, rel=1e-6) and parts["divider"] == 0
    # Twice the jitter gives twice the figure, and the edges of the feedback path stay apart
    assert noise.jitter_estimate(quiet(corner(), output_jitter_s=2e-12), loop)[1]["output"] == pytest.approx(
        2 * expected, rel=1e-6)


@pytest.mark.parametrize("value", [math.nan, -1e-12, math.inf])
def test_a_missing_or_garbled_output_jitter_fails(value):
    loop, _, _ = second_order()
    with pytest.raises(NoiseError):
        noise.jitter_estimate(quiet(corner(), output_jitter_s=value), loop)


def test_pump_noise_is_scaled_by_its_duty_cycle():
    loop, omega, zeta = second_order()
    setting = quiet(corner(), pump_a2_hz=1e-23)
    # 1e-23 A^2/Hz, 300 ps of 10 ns, and (10 ns / 20 uA)^2 give 7.5e-32 s^2/Hz
    assert noise.pump_input(setting, loop, np.array([1e5]))[0] == pytest.approx(7.5e-32, rel=1e-9)
    flicker = quiet(corner(), pump_a2_hz=1e-23, pump_corner_hz=1e6)
    # The flicker part, 10 times the white density at 100 kHz, carries the 3% duty once more
    assert noise.pump_input(flicker, loop, np.array([1e5]))[0] == pytest.approx(7.5e-32 + 10 * 0.03 * 7.5e-32,
                                                                                rel=1e-9)
    density = noise.output_noise(setting, loop, np.array([1e3]))["pump"][0]
    assert density == pytest.approx(7.5e-32, rel=1e-3)


def test_resistor_noise_reaches_vtune_through_the_capacitor_divider():
    setting = corner()
    loop = Loop(PUMP, R1, C1, 300e-15, KVCO, RATIO)
    kt4r = 4 * 1.380649e-23 * 300.15 * R1
    low = noise.r1_vtune(setting, loop, np.array([1.0]))[0]
    assert low == pytest.approx(kt4r * (C1 / (C1 + 300e-15)) ** 2, rel=1e-6)
    pole = (C1 + 300e-15) / (2 * math.pi * R1 * C1 * 300e-15)
    assert noise.r1_vtune(setting, loop, np.array([pole]))[0] == pytest.approx(low / 2, rel=1e-6)


def test_quantisation_of_a_two_picosecond_step():
    loop, omega, zeta = second_order()
    setting = quiet(corner())
    setting = dataclasses.replace(setting, dtc=dataclasses.replace(setting.dtc, delay_s=[0.0, 1023 * 2e-12]))
    total, parts = noise.jitter_estimate(setting, loop, start=1.0, stop=1e11, points=40000)
    expected = math.sqrt(2 * (2e-12 ** 2 / 12) * 1e-8 * omega * (1 + 4 * zeta ** 2) / (8 * zeta))
    assert parts["quantisation"] == pytest.approx(expected, rel=2e-3)


def test_garbled_noise_inputs_fail():
    loop = Loop(PUMP, R1, C1, 300e-15, KVCO, RATIO)
    for changes in (dict(pump_a2_hz=math.nan), dict(dtc_jitter_s=-1e-12), dict(vco_offset_hz=[1e6, 1e5],
                                                                                   vco_dbc_hz=[-110.0, -90.0]),
                    dict(vco_offset_hz=[1e6], vco_dbc_hz=[-110.0, -90.0]), dict(vco_offset_hz=[], vco_dbc_hz=[])):
        with pytest.raises(NoiseError):
            noise.jitter_estimate(quiet(corner(), **changes), loop)
    with pytest.raises(NoiseError):
        noise.jitter_estimate(corner(), loop, start=50e6, stop=10e3)
