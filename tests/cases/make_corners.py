# ==============================================================================
# make_corners.py  Corner parameter sets of the logic bench
# ==============================================================================

"""Writes tests/cases/corner_NAME.toml from the block bench figures typed in below.

Run from the project's root: python3 tests/cases/make_corners.py
"""

from pathlib import Path

import numpy as np

from model import params

HERE = Path(__file__).resolve().parent
BANDS = params.BANDS
VLOW, VHIGH, VSTEP = 0.55, 1.25, 0.025

# ------------------------------------------------------------------------------
# Figures of the block benches
# ------------------------------------------------------------------------------

# vco, cp, pfd, dtc and bbpd: `signoff sim signoff/desqo.toml BENCH --corner NAME` on the
# schematics of commit b5fc1b9, one run each. lpf: an ngspice operating point and 1 MHz AC
# run of the filter's own devices (R1, C1 and one hold switch at 0.9 V) on the same kit
# corner. The flop was run at typical only. At slow and fast its trim step is the sum of
# bbpd_trim_below and bbpd_trim_above over 63 codes, from the sign-off run of commit 8729766
# in the datasheet, and its offset is the typical one, an estimate.
FIGURES = {
    "typical": {
        "vco": {"fmin_ghz": 2.8395, "fmax_ghz": 3.3992, "kvco_mhz_per_v": 84.926, "reach_lo_mhz": 31.585,
                "reach_hi_mhz": 22.598, "band_lock": 13, "fmid_ghz": 3.1322, "vmid_v": 0.90495, "vtune_lock_v": 0.83002,
                "cvt_lo_ff": 271.42, "cvt_hi_ff": 184.14},
        "lpf": {"r1_ohm": 117940.0, "c1_farad": 8.100e-12, "hold_ohm": 10227.0},
        "cp": {"code0_up_ua": 14.583, "code0_dn_ua": 14.674, "up_09_ua": 21.186, "dn_09_ua": 21.338,
               "code7_up_ua": 29.874, "code7_dn_ua": 30.128},
        "pfd": {"reset_ps": 288.84},
        "dtc": {"delay0_ps": 946.25, "bit0_ps": 1.0441, "bit1_ps": 2.0939, "bit2_ps": 4.1834, "bit3_ps": 8.3646,
                "bit4_ps": 16.745, "bit5_ps": 33.472,
                "segments_ps": [66.936, 66.844, 66.781, 66.706, 66.66, 66.594, 66.558, 66.483, 66.463, 66.422,
                                66.37, 66.357, 66.297, 66.273, 66.258]},
        "bbpd": {"offset_ps": -0.409, "trim_step_ps": 1.6295},
    },
    "slow": {
        "vco": {"fmin_ghz": 2.7087, "fmax_ghz": 3.29152, "kvco_mhz_per_v": 75.7245, "reach_lo_mhz": 29.4948,
                "reach_hi_mhz": 12.1961, "band_lock": 7, "fmid_ghz": 3.13198, "vmid_v": 0.861521,
                "vtune_lock_v": 0.781998, "cvt_lo_ff": 252.85, "cvt_hi_ff": 163.313},
        "lpf": {"r1_ohm": 135601.0, "c1_farad": 9.0586e-12, "hold_ohm": 25212.0},
        "cp": {"code0_up_ua": 12.096, "code0_dn_ua": 12.151, "up_09_ua": 17.56, "dn_09_ua": 17.66,
               "code7_up_ua": 24.737, "code7_dn_ua": 24.913},
        "dtc": {"delay0_ps": 1270.7, "bit0_ps": 1.325, "bit1_ps": 2.655, "bit2_ps": 5.317, "bit3_ps": 10.639,
                "bit4_ps": 21.272, "bit5_ps": 42.544,
                "segments_ps": [85.056, 84.935, 84.808, 84.715, 84.615, 84.525, 84.431, 84.352, 84.276, 84.211,
                                84.134, 84.074, 84.034, 83.948, 83.89]},
        "pfd": {"reset_ps": 416.001},
        "bbpd": {"offset_ps": -0.409, "trim_step_ps": (57.2 + 54.4) / 63},
    },
    "fast": {
        "vco": {"fmin_ghz": 2.9706, "fmax_ghz": 3.498, "kvco_mhz_per_v": 78.989, "reach_lo_mhz": 31.088,
                "reach_hi_mhz": 21.612, "band_lock": 21, "fmid_ghz": 3.1301, "vmid_v": 0.94908,
                "vtune_lock_v": 0.89078, "cvt_lo_ff": 280.72, "cvt_hi_ff": 215.45},
        "lpf": {"r1_ohm": 100249.0, "c1_farad": 7.1876e-12, "hold_ohm": 4288.4},
        "cp": {"code0_up_ua": 17.9882, "code0_dn_ua": 18.1164, "up_09_ua": 26.1374, "dn_09_ua": 26.3475,
               "code7_up_ua": 36.8675, "code7_dn_ua": 37.2088},
        "pfd": {"reset_ps": 211.295},
        "dtc": {"delay0_ps": 724.26, "bit0_ps": 0.85, "bit1_ps": 1.6915, "bit2_ps": 3.3701, "bit3_ps": 6.7534,
                "bit4_ps": 13.493, "bit5_ps": 26.992,
                "segments_ps": [53.994, 53.961, 53.927, 53.907, 53.886, 53.859, 53.804, 53.821, 53.78, 53.755,
                                53.737, 53.711, 53.692, 53.697, 53.646]},
        "bbpd": {"offset_ps": -0.409, "trim_step_ps": (44.6 + 43.0) / 63},
    },
}

# Values that no bench measures yet, shared by every corner: estimates
ESTIMATES = {
    "flop_noise_s": 0.3e-12,          # input-referred
    "edge_jitter_s": 1.0e-12,         # every source of the plan's jitter budget, summed in power
    "mc_sample_periods": 12.0,        # mc is read late in the count
    "divider_delay_s": 150e-12,       # ckpre edge to divider output
    "wire_farad": 28e-15,             # pump, R1, hold switches and wire on vtune, from the filter's sizing
}

# Noise inputs of the phase-domain model, estimates until the noise benches exist
NOISE = params.Noise(vco_offset_hz=[1e4, 1e5, 1e6, 1e7], vco_dbc_hz=[-60.0, -88.0, -114.0, -134.0],
                     pump_a2_hz=4e-24, pump_corner_hz=1e5, dtc_jitter_s=0.2e-12, divider_jitter_s=0.2e-12)


# ------------------------------------------------------------------------------
# Blocks from the figures
# ------------------------------------------------------------------------------

def oscillator(vco):
    """Band frequencies at vmid and the tuning curve of the band nearest 3.125 GHz.

    1/f^2 of an LC tank is linear in the switched capacitance, so a quadratic in the band code
    is put through the bench's band at vmid and the two end bands, brought to vmid with their
    reach scaled by f cubed. The curve of the chosen band comes from its ends, vmid and the gain
    at vmid; other bands borrow it. The vtune node is the varactor charge per volt, taken
    linearly between the bench's two ends at the lock vtune, and the other loads on it.
    """
    vmid, chosen = vco["vmid_v"], vco["band_lock"]
    middle = vco["fmid_ghz"] * 1e9
    below, above = vco["reach_lo_mhz"] * 1e6, vco["reach_hi_mhz"] * 1e6
    top = vco["fmax_ghz"] * 1e9
    bottom = vco["fmin_ghz"] * 1e9
    for _ in range(5):
        top = vco["fmax_ghz"] * 1e9 - above * (top / middle) ** 3
        bottom = vco["fmin_ghz"] * 1e9 + below * (bottom / middle) ** 3
    codes = np.array([0, chosen, BANDS - 1])
    fit = np.polyfit(codes, 1 / np.array([top, middle, bottom]) ** 2, 2)
    bands = 1 / np.sqrt(np.polyval(fit, np.arange(BANDS)))
    slope = vco["kvco_mhz_per_v"] * 1e6
    tune_v = [VLOW, vmid - VSTEP, vmid, vmid + VSTEP, VHIGH]
    curve = [middle - below, middle - slope * VSTEP, middle, middle + slope * VSTEP, middle + above]
    varactor = np.interp(vco["vtune_lock_v"], [VLOW, VHIGH], [vco["cvt_lo_ff"], vco["cvt_hi_ff"]]) * 1e-15
    return params.Oscillator(vmid=vmid, band_hz=[float(hertz) for hertz in bands], tune_v=tune_v,
                             tune_hz={chosen: curve}, vtune_farad=float(varactor) + ESTIMATES["wire_farad"])


def pump(cp, pfd):
    """Currents at each trim code, through the measured ends and mid code 3 at vtune 0.9 V."""
    def side(low, middle, high):
        return [float(np.interp(code, [0, 3, 7], [low, middle, high])) * 1e-6 for code in range(params.TRIM_CODES)]
    return params.Pump(up_amps=side(cp["code0_up_ua"], cp["up_09_ua"], cp["code7_up_ua"]),
                       down_amps=side(cp["code0_dn_ua"], cp["dn_09_ua"], cp["code7_dn_ua"]),
                       reset_s=pfd["reset_ps"] * 1e-12)


def dtc(figures):
    """Delay of every code: the binary bits' and unary segments' measured weights added up."""
    bits = [figures[f"bit{index}_ps"] for index in range(6)]
    segments = np.cumsum([0.0] + list(figures["segments_ps"]))
    codes = list(range(1024))
    delays = [figures["delay0_ps"] + segments[code >> 6] + sum(bits[index] for index in range(6) if code >> index & 1)
              for code in codes]
    return params.Dtc(codes=codes, delay_s=[float(delay) * 1e-12 for delay in delays])


def corner(name, figures):
    return params.Corner(
        name=name,
        source=f"block benches at {name}, schematic, commit b5fc1b9; band frequencies away from the bench's band "
               f"fitted; flop noise, edge jitter, divider timing and noise inputs estimated",
        temp_c={"typical": 27.0, "slow": 125.0, "fast": -40.0}[name],
        oscillator=oscillator(figures["vco"]),
        filter=params.Filter(**figures["lpf"]),
        pump=pump(figures["cp"], figures["pfd"]),
        dtc=dtc(figures["dtc"]),
        flop=params.Flop(offset_s=figures["bbpd"]["offset_ps"] * 1e-12,
                         trim_step_s=figures["bbpd"]["trim_step_ps"] * 1e-12, noise_s=ESTIMATES["flop_noise_s"]),
        divider=params.Divider(mc_sample_periods=ESTIMATES["mc_sample_periods"], delay_s=ESTIMATES["divider_delay_s"]),
        noise=NOISE,
        edge_jitter_s=ESTIMATES["edge_jitter_s"]).check()


def main():
    for name, figures in FIGURES.items():
        header = (f"Corner {name} of the logic bench, generated by tests/cases/make_corners.py from the\n"
                  f"block bench figures typed in there; do not edit by hand.")
        params.dump(corner(name, figures), HERE / f"corner_{name}.toml", header)


if __name__ == "__main__":
    main()
