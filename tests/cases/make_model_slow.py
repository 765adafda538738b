# ==============================================================================
# make_model_slow.py  Slow-corner parameter set for the model plots
# ==============================================================================

"""Writes tests/cases/model_slow.toml from the slow-corner figures typed in below.

Run from the project's root: python3 tests/cases/make_model_slow.py
"""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))

from model import params  # noqa: E402

# ------------------------------------------------------------------------------
# Figures at the slow corner
# ------------------------------------------------------------------------------

# vco, cp and pfd: `signoff sim signoff/desqo.toml BENCH --corner slow` on the schematics
# of commit b5fc1b9. The vco run took 411 CPU seconds and cp 4 s, and pfd at slow and fast with
# cp at fast took 397 s together.
VCO = {"fmin_ghz": 2.7087, "fmax_ghz": 3.2915, "fmid_ghz": 3.132, "band_lock": 7, "vmid_v": 0.86152,
       "reach_lo_mhz": 29.495, "reach_hi_mhz": 12.196, "vtune_lock_v": 0.782, "cvt_lo_ff": 252.85,
       "cvt_hi_ff": 163.31}
PUMP = {"code0_up_ua": 12.096, "code0_dn_ua": 12.151, "up_09_ua": 17.56, "dn_09_ua": 17.66, "code7_up_ua": 24.737,
        "code7_dn_ua": 24.913, "reset_ps": 416}

# Band 7 from vmid - 0.12 V to 1.25 V: one ngspice session of the oscillator loaded with the
# divider, prescaler and 200 fF a phase, eight cycles after three, on the same schematics and
# corner (27 CPU seconds). Its frequency at vmid lay 8.2 MHz below the vco bench's, so the
# curve is moved up by that much, and the vco bench's reach gives the point at 0.55 V.
TUNE_V = [0.55, 0.74152, 0.86152, 0.89152, 0.92152, 0.95152, 0.98152, 1.02152, 1.06152, 1.10152, 1.16152,
          1.25002]
TUNE_MHZ = [None, 3113.731, 3123.832, 3126.026, 3128.039, 3129.879, 3131.521, 3133.379, 3134.877, 3136.009,
            3137.036, 3137.170]

# R1 and C1: an ngspice operating point of xhigh_po at 0.85 V and a 1 MHz AC run of
# cap_mim_m3_1, with the filter's sizes, on the slow models at 125 C.
FILTER = params.Filter(r1_ohm=135.6e3, c1_farad=9.06e-12, hold_ohm=1e4)

# DTC step: the dtc bench's 1349 ps span at slow in the sign-off run of commit 8729766
DTC_STEP_S = 1349e-12 / 1023

# Noise inputs, flop, divider and hold switch: assumed values, not measured
NOISE = params.Noise(vco_offset_hz=[1e4, 1e5, 1e6, 1e7], vco_dbc_hz=[-60.0, -88.0, -114.0, -134.0],
                     pump_a2_hz=4e-24, pump_corner_hz=1e5, dtc_jitter_s=0.2e-12, divider_jitter_s=0.2e-12)
WIRE_FARAD = 28e-15                           # pump, R1, hold switches and wire on vtune


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def oscillator():
    """Bands from 1/f^2 quadratic in the code through both ends and the chosen band, all at vmid."""
    middle = VCO["fmid_ghz"] * 1e9
    below, above = VCO["reach_lo_mhz"] * 1e6, VCO["reach_hi_mhz"] * 1e6
    top, bottom = VCO["fmax_ghz"] * 1e9, VCO["fmin_ghz"] * 1e9
    for _ in range(5):
        top = VCO["fmax_ghz"] * 1e9 - above * (top / middle) ** 3
        bottom = VCO["fmin_ghz"] * 1e9 + below * (bottom / middle) ** 3
    chosen = VCO["band_lock"]
    fit = np.polyfit([0, chosen, params.BANDS - 1], 1 / np.array([top, middle, bottom]) ** 2, 2)
    bands = 1 / np.sqrt(np.polyval(fit, np.arange(params.BANDS)))

    shift = middle - TUNE_MHZ[2] * 1e6
    curve = [middle - below] + [value * 1e6 + shift for value in TUNE_MHZ[1:]]
    varactor = np.interp(VCO["vtune_lock_v"], [0.55, 1.25], [VCO["cvt_lo_ff"], VCO["cvt_hi_ff"]]) * 1e-15
    return params.Oscillator(vmid=VCO["vmid_v"], band_hz=[float(value) for value in bands], tune_v=TUNE_V,
                             tune_hz={chosen: [float(value) for value in curve]},
                             vtune_farad=float(varactor) + WIRE_FARAD)


def pump():
    def side(low, middle, high):
        return [float(np.interp(code, [0, 3, 7], [low, middle, high])) * 1e-6 for code in range(params.TRIM_CODES)]
    return params.Pump(up_amps=side(PUMP["code0_up_ua"], PUMP["up_09_ua"], PUMP["code7_up_ua"]),
                       down_amps=side(PUMP["code0_dn_ua"], PUMP["dn_09_ua"], PUMP["code7_dn_ua"]),
                       reset_s=PUMP["reset_ps"] * 1e-12)


def corner():
    return params.Corner(
        name="slow", temp_c=125.0,
        source="vco, cp and pfd benches, a band 7 tuning run and an R1 and C1 run at slow on the schematics of "
               "commit b5fc1b9; DTC step from the sign-off run of commit 8729766; noise inputs assumed",
        oscillator=oscillator(), filter=FILTER, pump=pump(),
        dtc=params.Dtc(codes=[0, 1023], delay_s=[300e-12, 300e-12 + 1023 * DTC_STEP_S]),
        flop=params.Flop(offset_s=0.0, trim_step_s=1.63e-12, noise_s=0.3e-12),
        divider=params.Divider(mc_sample_periods=12.0, delay_s=150e-12),
        noise=NOISE, edge_jitter_s=1e-12).check()


if __name__ == "__main__":
    params.dump(corner(), HERE / "model_slow.toml",
                "Slow-corner parameter set of the model plots, generated by tests/cases/make_model_slow.py\n"
                "from the figures typed in there; do not edit by hand.")
