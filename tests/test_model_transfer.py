# ==============================================================================
# test_model_transfer.py  Known-answer tests of the loop transfer
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg

from model import transfer
from model.params import BANDS, Corner, Divider, Dtc, Filter, Flop, Noise, Oscillator, Pump
from model.transfer import Loop, TransferError


# ------------------------------------------------------------------------------
# Type-II loop with C2 = 0
# ------------------------------------------------------------------------------

PUMP, R1, C1, KVCO, RATIO = 20e-6, 118e3, 8.1e-12, 85.8e6, 15.625


def natural(c2=0.0, reference_hz=transfer.REFERENCE_HZ, r1=R1):
    loop = Loop(PUMP, r1, C1, c2, KVCO, RATIO, reference_hz)
    omega = math.sqrt(PUMP * KVCO / (2 * RATIO * C1))
    return loop, omega, r1 * C1 * omega / 2


def test_bandwidth_and_peaking_of_the_second_order_loop():
    loop, omega, zeta = natural()
    spread = 1 + 2 * zeta ** 2
    bandwidth = omega * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    a = 4 * zeta ** 2
    x = (math.sqrt(1 + 2 * a) - 1) / a
    peaking = 10 * math.log10((1 + a * x) / ((1 - x) ** 2 + a * x))
    assert transfer.bandwidth_hz(loop, sampled=False) == pytest.approx(bandwidth, rel=1e-3)
    assert transfer.peaking_db(loop, sampled=False) == pytest.approx(peaking, rel=1e-3)
    assert transfer.peak_hz(loop, sampled=False) == pytest.approx(omega * math.sqrt(x) / (2 * math.pi), rel=1e-3)


def test_open_loop_is_icp_kvco_z_over_n_s():
    loop, omega, zeta = natural(c2=300e-15)
    f = 1e6
    s = 2j * math.pi * f
    z = 1 / (1 / (R1 + 1 / (s * C1)) + s * 300e-15)
    assert transfer.open_loop(loop, [f])[0] == pytest.approx(PUMP * KVCO * z / (2 * RATIO * s), rel=1e-9)


def test_bandwidth_doubles_with_four_times_the_gain():
    slow = Loop(PUMP, R1, C1, 0.0, KVCO, RATIO)
    fast = Loop(4 * PUMP, R1 / 2, C1, 0.0, KVCO, RATIO)
    assert transfer.bandwidth_hz(fast, sampled=False) == pytest.approx(2 * transfer.bandwidth_hz(slow, sampled=False),
                                                                         rel=1e-3)


def test_sampled_loop_follows_the_continuous_one_well_below_the_reference():
    loop = Loop(PUMP, R1, C1, 300e-15, KVCO, RATIO)
    f = np.geomspace(1e4, 3e6, 30)
    assert np.allclose(transfer.closed_loop(loop, f), transfer.closed_loop(loop, f, sampled=False), rtol=0.01)
    assert transfer.peaking_db(loop) == pytest.approx(transfer.peaking_db(loop, sampled=False), abs=0.05)


def test_second_pole_raises_the_peaking():
    bare = Loop(PUMP, R1, C1, 0.0, KVCO, RATIO)
    loaded = Loop(PUMP, R1, C1, 1e-12, KVCO, RATIO)
    assert transfer.peaking_db(loaded, sampled=False) > transfer.peaking_db(bare, sampled=False) + 0.2


# ------------------------------------------------------------------------------
# Steps
# ------------------------------------------------------------------------------

def test_step_responses_of_the_second_order_loop():
    # A tiny C2 and a fast reference bring the sampled loop onto the continuous closed form
    loop, omega, zeta = natural(c2=C1 / 2000, reference_hz=20e9, r1=R1 / 2.5)
    assert zeta < 0.6
    damped = omega * math.sqrt(1 - zeta ** 2)
    times = np.linspace(0, 3e-6, 61)
    decay = np.exp(-zeta * omega * times)
    phase = -100e-12 * decay * (np.cos(damped * times) - zeta * omega / damped * np.sin(damped * times))
    ramp = (1 / 64) / RATIO / damped * decay * np.sin(damped * times)
    assert np.allclose(transfer.step_response(loop, "phase", times, 100e-12), phase, atol=1e-12)
    assert np.allclose(transfer.step_response(loop, "frequency", times, 1 / 64), ramp, atol=1e-12)


def test_impulse_charge_matches_real_pump_pulses():
    # Drive the same network with a pump pulse as wide as each edge's error
    loop = Loop(PUMP, R1, C1, 300e-15, KVCO, RATIO)
    matrix, charge = transfer._state_space(loop)
    driven = np.zeros((4, 4))
    driven[:3, :3] = matrix
    driven[:3, 3] = charge
    state = np.array([0.0, 0.0, -100e-12, 0.0])
    errors = []
    for _ in range(150):
        errors.append(state[2])
        width = abs(state[2])
        state[3] = math.copysign(PUMP, state[2])
        state = linalg.expm(driven * width) @ state
        state[3] = 0.0
        state = linalg.expm(driven * (loop.period_s - width)) @ state
    sampled = transfer.step_response(loop, "phase", np.arange(150) * loop.period_s, 100e-12)
    assert np.max(np.abs(sampled - np.array(errors))) < 0.1e-12


def test_sampled_closed_loop_is_the_transform_of_the_step():
    # The edge errors of a phase step transform to -x z / (z - 1) / (1 + L(z))
    loop = Loop(PUMP, R1, C1, 300e-15, KVCO, RATIO)
    edges = np.arange(1500)
    errors = transfer.step_response(loop, "phase", edges * loop.period_s, 1e-12)
    f = np.array([0.2e6, 1e6, 5e6])
    z = np.exp(2j * np.pi * f * loop.period_s)
    transform = np.array([np.sum(errors * point ** -edges) for point in z])
    expected = -1e-12 * z / (z - 1) * transfer.error_transfer(loop, f)
    assert np.allclose(transform, expected, rtol=1e-6)


def test_step_signs_and_settling():
    loop = Loop(PUMP, R1, C1, 300e-15, KVCO, RATIO)
    times = np.array([0.0, 5e-9, 0.3e-6, 20e-6])
    phase = transfer.step_response(loop, "phase", times, 100e-12)
    ramp = transfer.step_response(loop, "frequency", times, 1 / 64)
    assert phase[0] == pytest.approx(-100e-12)
    assert abs(phase[-1]) < 1e-13
    assert ramp[0] == 0 and ramp[1] == pytest.approx(5e-9 / 64 / RATIO, rel=0.02)
    assert ramp[2] > 50e-12 and abs(ramp[-1]) < 1e-13


def test_step_times_in_any_order():
    loop = Loop(PUMP, R1, C1, 300e-15, KVCO, RATIO)
    times = np.array([1e-6, 0.2e-6, 0.5e-6])
    forward = transfer.step_response(loop, "phase", np.sort(times), 100e-12)
    shuffled = transfer.step_response(loop, "phase", times, 100e-12)
    assert np.allclose(shuffled, forward[[2, 0, 1]])


@pytest.mark.parametrize("kind, times", [("ramp", [0.0]), ("phase", []), ("phase", [-1e-9]), ("phase", [np.nan])])
def test_bad_step_requests_fail(kind, times):
    loop = Loop(PUMP, R1, C1, 300e-15, KVCO, RATIO)
    with pytest.raises(TransferError):
        transfer.step_response(loop, kind, times, 100e-12)


def test_an_unstable_sampled_loop_fails():
    loop = Loop(PUMP, R1, C1, 300e-15, KVCO, RATIO)
    assert np.max(np.abs(transfer.sampled_poles(loop))) < 0.999
    # A thousand times the gain puts the crossover near the reference
    wild = Loop(PUMP, R1, C1, 300e-15, 1000 * KVCO, RATIO)
    assert np.max(np.abs(transfer.sampled_poles(wild))) > 1
    with pytest.raises(TransferError):
        transfer.bandwidth_hz(wild)
    with pytest.raises(TransferError):
        transfer.peaking_db(wild)


def test_bad_loops_fail():
    with pytest.raises(TransferError):
        Loop(0.0, R1, C1, 300e-15, KVCO, RATIO)
    with pytest.raises(TransferError):
        Loop(PUMP, R1, C1, -1e-15, KVCO, RATIO)
    with pytest.raises(TransferError):
        transfer.step_response(Loop(PUMP, R1, C1, 0.0, KVCO, RATIO), "phase", [0.0], 1e-12)


# ------------------------------------------------------------------------------
# From a corner
# ------------------------------------------------------------------------------

def corner(gain_hz_v=80e6, step_hz=18e6):
    volts = [0.55, 0.9, 1.25]
    band_hz = [2.85e9 + step_hz * code for code in range(BANDS)]
    tune_hz = {code: [band_hz[code] + gain_hz_v * (volt - 0.9) for volt in volts] for code in (0, 31)}
    up = [14e-6 + 2e-6 * code for code in range(8)]
    down = [value * 1.02 for value in up]
    return Corner(name="test", source="made up for the test", temp_c=27.0,
                  oscillator=Oscillator(0.9, band_hz, volts, tune_hz, 300e-15),
                  filter=Filter(R1, C1, 1e3), pump=Pump(up, down, 300e-12),
                  dtc=Dtc([0, 1023], [0.0, 1023e-12]), flop=Flop(0.0, 1.5e-12, 0.5e-12),
                  divider=Divider(12.0, 100e-12), noise=Noise([1e6], [-120.0], 1e-23, 1e5, 0.2e-12, 0.1e-12, 0.05e-12, 6),
                  edge_jitter_s=0.3e-12).check()


def test_from_corner_picks_the_nearest_band_and_its_vtune():
    setting = corner()
    # 3.125 GHz lies 5 MHz above band 15 and 13 MHz below band 16
    loop = transfer.from_corner(setting, 15.625, 3)
    assert loop.band == 15
    scale = (setting.oscillator.band_hz[15] / setting.oscillator.band_hz[0]) ** 3
    assert loop.vtune == pytest.approx(0.9 + 5e6 / (80e6 * scale))
    # 3.13 GHz lies 10 MHz above band 15 and 8 MHz below band 16
    assert transfer.from_corner(setting, 15.65, 3).band == 16
    assert loop.kvco_hz_v == pytest.approx(80e6 * scale, rel=1e-6)
    assert loop.pump_amps == pytest.approx(20e-6 * 1.01)
    assert loop.c2_farad == 300e-15 and loop.oscillator_hz == pytest.approx(3.125e9)


def test_from_corner_refuses_what_cannot_lock():
    with pytest.raises(TransferError):
        transfer.from_corner(corner(gain_hz_v=-80e6), 15.625, 3)
    with pytest.raises(TransferError):
        transfer.from_corner(corner(gain_hz_v=10e6), 15.625, 3)
    with pytest.raises(TransferError):
        transfer.from_corner(corner(), 15.625, 8)


def test_pump_trim_is_the_base_at_every_ratio():
    assert [transfer.pump_trim(ratio) for ratio in (15.0, 15.25, 15.624, 15.625, 15.97, 16.0)] == [6] * 6
    assert transfer.pump_trim(15.3, base=2) == 2 and transfer.pump_trim(15.9, base=7) == 7
    assert transfer.pump_trim(np.float64(15.5), base=np.int64(0)) == 0


@pytest.mark.parametrize("ratio, base", [(14.99, 6), (16.01, 6), (math.nan, 6), ("15.6", 6), (15.6, 8), (15.6, -1),
                                         (15.6, 5.0), (15.6, True), (15.6, None)])
def test_pump_trim_refuses_a_ratio_or_base_the_logic_cannot_hold(ratio, base):
    with pytest.raises(TransferError):
        transfer.pump_trim(ratio, base)


def test_trim_base_is_the_register_reset():
    # The model judges the trim the logic leaves reset, so both must name the same code
    regs = (Path(__file__).resolve().parents[1] / "rtl" / "regs.sv").read_text()
    found = re.findall(r"^\s*pump_base\s*<=\s*3'd(\d)\s*;", regs, re.MULTILINE)
    assert found == [str(transfer.TRIM_BASE)]
