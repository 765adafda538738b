# ==============================================================================
# test_evloop.py  Known-answer tests of the event-driven loop
# ==============================================================================

import dataclasses
import math

import numpy as np
import pytest
from scipy import signal

from model import params
from model.evloop import PERIOD, Accumulator, Controls, Filter, Loop, LoopError, run

# ------------------------------------------------------------------------------
# A corner with round numbers
# ------------------------------------------------------------------------------

KVCO = 100e6
VMID = 0.9
CURRENT = 20e-6
R1, C1, C2 = 118e3, 8.1e-12, 0.3e-12
DTC_STEP, DTC_BASE = 1e-12, 300e-12
DIVIDER_DELAY = 100e-12


def round_corner(pump_up=CURRENT, pump_down=CURRENT, offset=0.0, flop_noise=0.0, jitter=0.0):
    """Band 16 runs at 3.200 GHz at vmid and band 20 at 3.125 GHz, both with Kvco near 100 MHz/V."""
    bands = [3.5e9 - band * 18.75e6 for band in range(params.BANDS)]
    return params.Corner(
        name="round", source="typed for the tests", temp_c=27.0,
        oscillator=params.Oscillator(vmid=VMID, band_hz=bands, tune_v=[0.4, 1.4],
                                     tune_hz={16: [3.2e9 - 0.5 * KVCO, 3.2e9 + 0.5 * KVCO]}, vtune_farad=C2),
        filter=params.Filter(r1_ohm=R1, c1_farad=C1, hold_ohm=2e3),
        pump=params.Pump(up_amps=[pump_up] * 8, down_amps=[pump_down] * 8, reset_s=300e-12),
        dtc=params.Dtc(codes=[0, 1023], delay_s=[DTC_BASE, DTC_BASE + 1023 * DTC_STEP]),
        flop=params.Flop(offset_s=offset, trim_step_s=1.5e-12, noise_s=flop_noise),
        divider=params.Divider(mc_sample_periods=12, delay_s=DIVIDER_DELAY),
        noise=params.Noise(vco_offset_hz=[1e6], vco_dbc_hz=[-110], pump_a2_hz=1e-24, pump_corner_hz=1e5,
                           dtc_jitter_s=0, divider_jitter_s=0, pump_trim=6),
        edge_jitter_s=jitter)


def aligned_start(hertz, error=0.0):
    """The first reference edge for a fb edge error seconds after it, from count 0 at code 0."""
    return 16 * 2 / hertz + DIVIDER_DELAY + DTC_BASE - error


def errors(history):
    return np.array([cycle.error for cycle in history if cycle.error is not None])


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def test_filter_keeps_charge_and_settles_to_the_shared_voltage():
    lpf = Filter(R1, C1, C2, 2e3, VMID)
    v1, v2, _ = lpf.step(0.8, 1.0, 0.0, False, 50e-6)
    assert v1 == pytest.approx(v2, abs=1e-9)
    assert v2 == pytest.approx((C1 * 0.8 + C2 * 1.0) / (C1 + C2), abs=1e-9)


def test_filter_integrates_a_constant_current():
    lpf = Filter(R1, C1, C2, 2e3, VMID)
    v1, v2, area = lpf.step(0.9, 0.9, 1e-6, False, 1e-10)
    # For a time much shorter than R1 C2 the current lands on C2 alone
    assert v2 - 0.9 == pytest.approx(1e-6 * 1e-10 / C2, rel=0.01)
    assert area - 0.9e-10 == pytest.approx(1e-6 * 1e-20 / (2 * C2), rel=0.01)
    assert v1 == pytest.approx(0.9, abs=1e-6)
    # Long after, it has spread over both capacitors
    v1, v2, _ = lpf.step(0.9, 0.9, 1e-6, False, 1e-6)
    assert v2 - 0.9 == pytest.approx(1e-6 * 1e-6 / (C1 + C2) + 1e-6 * R1 * C1 ** 2 / (C1 + C2) ** 2, rel=0.01)


def test_hold_pulls_both_nodes_to_vmid():
    lpf = Filter(R1, C1, C2, 2e3, VMID)
    v1, v2, _ = lpf.step(0.5, 1.3, 0.0, True, 1e-6)
    assert (v1, v2) == pytest.approx((VMID, VMID), abs=1e-6)
    v1, v2, _ = lpf.step(0.5, 1.3, 0.0, True, 2e3 * C2)
    assert v2 != pytest.approx(VMID, abs=1e-3)


# ------------------------------------------------------------------------------
# Divider and detector
# ------------------------------------------------------------------------------

def test_integer_mode_with_no_error_stays_put():
    corner = round_corner()
    loop = Loop(corner, first_reference=aligned_start(3.2e9), noise=False)
    history = [loop.cycle(Controls(band=16)) for _ in range(400)]
    assert np.max(np.abs(errors(history))) < 1e-15
    assert history[-1].vtune == pytest.approx(VMID, abs=1e-9)


def test_frequency_offset_drifts_by_the_period_difference():
    corner = round_corner(pump_up=0.0, pump_down=0.0)
    vtune = VMID + 0.01
    hertz = 3.2e9 + 0.01 * KVCO
    loop = Loop(corner, vtune=vtune, first_reference=aligned_start(hertz), noise=False)
    history = [loop.cycle(Controls(band=16)) for _ in range(40)]
    drift = np.diff(errors(history))
    assert drift == pytest.approx(np.full(drift.size, 32 / hertz - PERIOD), abs=1e-16)
    assert drift[0] < 0


@pytest.mark.parametrize("pattern", [[0], [1], [1, 0, 1, 1, 0, 0, 0, 1]])
def test_divider_counts_follow_mc_cycle_by_cycle(pattern):
    corner = round_corner(pump_up=0.0, pump_down=0.0)
    hertz = 3.2e9
    ckpre = 2 / hertz
    loop = Loop(corner, first_reference=aligned_start(hertz), noise=False)
    starts, edges = [], []
    for index in range(60):
        cycle = loop.cycle(Controls(band=16, mc=pattern[index % len(pattern)]))
        starts.append(loop.last_reference)
        edges += cycle.divider_edges
    assert len(edges) > 40

    # Each count ends 15 or 16 ckpre periods on, by mc at 12 periods into it
    for first, second in zip(edges[:-1], edges[1:]):
        sample = first - DIVIDER_DELAY + 12 * ckpre
        window = int(np.searchsorted(starts, sample))
        mc = pattern[window % len(pattern)]
        assert (second - first) / ckpre == pytest.approx(15 + mc, abs=1e-6)


def test_detector_turns_a_late_fb_edge_into_up_charge():
    corner = round_corner()
    loop = Loop(corner, first_reference=aligned_start(3.2e9, error=30e-12), noise=False)
    history = [loop.cycle(Controls(band=16)) for _ in range(2)]
    assert errors(history)[0] == pytest.approx(30e-12, abs=1e-15)
    # Up stays on for the error and the reset pulse, down for the pulse alone
    assert history[-1].vtune > VMID
    charge = C1 * loop.v1 + C2 * loop.v2 - (C1 + C2) * VMID
    assert charge == pytest.approx(30e-12 * CURRENT, rel=0.05)


def test_hold_keeps_the_detector_idle():
    # Band 17 runs 18.75 MHz below the 3.200 GHz grid, about 60 ps a cycle; held, vtune stays at vmid
    corner = round_corner()
    held = Loop(corner, first_reference=aligned_start(3.2e9), noise=False)
    history = [held.cycle(Controls(band=17, hold=1)) for _ in range(100)]
    assert np.ptp(errors(history)) > 1e-9
    assert max(abs(cycle.vtune - VMID) for cycle in history) < 1e-9

    # Released, the same drift pumps vtune up
    free = Loop(corner, first_reference=aligned_start(3.2e9), noise=False)
    history = [free.cycle(Controls(band=17)) for _ in range(20)]
    assert history[-1].vtune > VMID + 1e-3


def test_pump_mismatch_moves_the_lock_point():
    # Lock puts the up charge equal to the down charge, I_up reset = I_down (reset - e)
    corner = round_corner(pump_up=1.05 * CURRENT, pump_down=0.95 * CURRENT)
    history = run(corner, 0, 3000, integer_mode=True, hold_code=0, band=16,
                  first_reference=aligned_start(3.2e9), noise=False)
    static = np.mean(errors(history)[-200:])
    assert static == pytest.approx(-300e-12 * (1.05 / 0.95 - 1), abs=0.5e-12)


# ------------------------------------------------------------------------------
# Linear loop
# ------------------------------------------------------------------------------

def test_phase_step_follows_the_linear_loop():
    corner = round_corner()
    loop = Loop(corner, first_reference=aligned_start(3.2e9), noise=False)
    for _ in range(20):
        loop.cycle(Controls(band=16))
    step = 20e-12
    loop.phase_step(step)
    history = [loop.cycle(Controls(band=16)) for _ in range(400)]
    model = errors(history)[1:]

    # e(s) = -step / s / (1 + L(s)), L = Icp Kvco Z(s) / (2 N s), N = 16
    kvco = corner.oscillator.gain(16, VMID)
    total, tau, twice_n = C1 + C2, R1 * C1 * C2 / (C1 + C2), 32
    numerator = [twice_n * total * tau, twice_n * total, 0, 0]
    denominator = [twice_n * total * tau, twice_n * total, CURRENT * kvco * R1 * C1, CURRENT * kvco]
    times = np.arange(model.size) * PERIOD
    _, linear = signal.step(signal.lti(numerator, denominator), T=times)
    linear = -step * linear

    assert model[0] == pytest.approx(-step, abs=0.5e-12)
    assert np.max(np.abs(model - linear)) < 0.1 * step
    # A loop twice as fast or slow misses by more
    fast = signal.step(signal.lti(numerator, [denominator[0], denominator[1], 2 * denominator[2],
                                              2 * denominator[3]]), T=times)[1]
    assert np.max(np.abs(model + step * fast)) > 0.1 * step


# ------------------------------------------------------------------------------
# Fractional mode
# ------------------------------------------------------------------------------

def test_accumulator_matches_the_logic_pipeline():
    accumulator = Accumulator(40960, k_word=40960)
    outputs = [accumulator.clock() for _ in range(10)]
    # Reset values for two edges, then the carries and codes of 0.625 steps
    assert [mc for mc, _ in outputs[:2]] == [1, 1]
    assert [code for _, code in outputs[:2]] == [0, 0]
    assert [mc for mc, _ in outputs[2:10]] == [0, 1, 0, 1, 1, 0, 1, 1]
    assert [code for _, code in outputs[2:10]] == [400, 160, 560, 320, 80, 480, 240, 0]
    held = Accumulator(40960, integer_mode=True, hold_code=512)
    assert [held.clock() for _ in range(4)][2:] == [(1, 512), (1, 512)]


def test_fraction_is_cancelled_only_with_the_right_gain():
    corner = round_corner()
    ckpre = PERIOD / 15.625
    right = round(ckpre / DTC_STEP * 64)
    options = dict(band=20, first_reference=aligned_start(3.125e9), noise=False)
    settled = errors(run(corner, 40960, 1500, k_word=right, **options))[-300:]
    assert np.ptp(settled) < 2e-12
    wrong = errors(run(corner, 40960, 1500, k_word=round(right * 1.1), **options))[-300:]
    assert np.ptp(wrong) > 20e-12


# ------------------------------------------------------------------------------
# Flop and noise
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("offset, trim, expected", [(0.0, 32, 0), (40e-12, 32, 1), (0.0, 60, 1), (40e-12, 0, 0)])
def test_flop_decides_against_its_threshold(offset, trim, expected):
    # fb arrives 20 ps after the reference; the threshold sits at offset + (trim - 32) 1.5 ps
    corner = round_corner(offset=offset)
    loop = Loop(corner, first_reference=aligned_start(3.2e9, error=20e-12), noise=False)
    loop.cycle(Controls(band=16, bbpd_trim=trim))
    cycle = loop.cycle(Controls(band=16, bbpd_trim=trim))
    assert cycle.decision == expected


def test_seed_repeats_and_differs():
    corner = round_corner(flop_noise=2e-12, jitter=1e-12)

    def decisions(seed):
        loop = Loop(corner, seed=seed, first_reference=aligned_start(3.2e9))
        return [loop.cycle(Controls(band=16)).error for _ in range(50)][1:]

    assert decisions(3) == decisions(3)
    assert decisions(3) != decisions(4)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [{"band": 32}, {"code": 1024}, {"pump_trim": -1}, {"mc": 2}, {"hold": True},
                                    {"code": 3.0}])
def test_controls_out_of_range_fail(change):
    loop = Loop(round_corner())
    with pytest.raises(LoopError):
        loop.cycle(dataclasses.replace(Controls(), **change))


@pytest.mark.parametrize("options", [{"vtune": math.nan}, {"vtune": 2.5}, {"start_count": 16},
                                     {"first_reference": 0.0}])
def test_bad_start_fails(options):
    with pytest.raises(LoopError):
        Loop(round_corner(), **options)


def test_bad_corner_fails():
    corner = round_corner()
    corner.filter.r1_ohm = -1.0
    with pytest.raises(params.ParamsError):
        Loop(corner)
    with pytest.raises(LoopError):
        Accumulator(65536)
