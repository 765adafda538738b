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
# schematics of commit b5fc1b9. lpf: an ngspice operating point and 1 MHz AC run of the
# filter's own devices (R1, C1 and one hold switch at 0.9 V) on the same kit corner.
FIGURES = {
    "typical": {
        "vco": {"fmin_ghz": 2.8395, "fmax_ghz": 3.3992, "kvco_mhz_per_v": 84.926, "reach_lo_mhz": 31.585,
                "reach_hi_mhz": 22.598, "band_lock": 13, "fmid_ghz": 3.1322, "vmid_v": 0.90495, "vtune_lock_v": 0.83002,
                "cvt_lo_ff": 271.42, "cvt_hi_ff": 184.14},
        "lpf": {"r1_ohm": 117940.0, "c1_farad": 8.100e-12, "hold_ohm": 10227.0},
        "cp": {"code0_up_ua": 14.583, "code0_dn_ua": 14.674, "up_09_ua": 21.186, "dn_09_ua": 21.338,
               "code7_up_ua": 29.874, "code7_dn_ua": 30.128},
        "pfd": {"reset_ps": 288.84},
        "dtc": {"delay0_ps": 300, "lsb_ps": 1.04},
        "bbpd": {"offset_ps": 0.0, "trim_step_ps": 1.63},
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
    if "segment1_ps" not in figures:
        codes = [0, 1023]
        return params.Dtc(codes=codes, delay_s=[figures["delay0_ps"] * 1e-12,
                                                (figures["delay0_ps"] + 1023 * figures["lsb_ps"]) * 1e-12])
    bits = [figures[f"bit{index}_ps"] for index in range(6)]
    segments = np.cumsum([0.0] + [figures[f"segment{index}_ps"] for index in range(1, 16)])
    codes = list(range(1024))
    delays = [figures["delay0_ps"] + segments[code >> 6] + sum(bits[index] for index in range(6) if code >> index & 1)
              for code in codes]
    return params.Dtc(codes=codes, delay_s=[delay * 1e-12 for delay in delays])


def corner(name, figures):
    return params.Corner(
        name=name,
        source=f"block benches at {name}, schematic, commit b5fc1b9; flop noise, edge jitter, divider timing "
               f"and noise inputs estimated",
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
