# ==============================================================================
# report.py  Model figures of one corner for sign-off
# ==============================================================================

import argparse
import math
import sys

from model import params
from model.noise import jitter_estimate
from model.spur import worst_fractional_spur
from model.transfer import TRIM_BASE, bandwidth_hz, from_corner, peaking_db, pump_trim

GRID = tuple(round(15.25 + 0.01 * step, 2) for step in range(73))
NAMED = (15.25, 15.625, 15.97)                # the sweep's ends and the nominal ratio
INTEGER = 16.0                                # integer mode, which locks in a band of its own


class ReportError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def loops(corner, ratios, trim_base=TRIM_BASE):
    return {ratio: from_corner(corner, ratio, pump_trim(ratio, trim_base)) for ratio in ratios}


def figures(corner, k_error, trim_base=TRIM_BASE, words=None):
    """Model figures of a corner, with the DTC gain off by k_error (relative) after LMS.

    Bandwidth and peaking cover every band that the ratio sweep and integer mode lock in. The
    jitter is an estimate, the worst of the named ratios. The spur takes the K error with both
    signs.
    """
    if not (math.isfinite(k_error) and abs(k_error) < 0.5):
        raise ReportError(f"K error {k_error} is not a plausible fraction")
    corner.check()

    # A noise input of zero is a measurement that did not happen, never a quiet block
    noise = corner.noise
    measured = {"pump_a2_hz": noise.pump_a2_hz, "dtc_jitter_s": noise.dtc_jitter_s,
                "divider_jitter_s": noise.divider_jitter_s, "output_jitter_s": noise.output_jitter_s,
                "dtc.step_s": corner.dtc.step_s}
    silent = [name for name, value in measured.items() if not (math.isfinite(value) and value > 0)]
    if silent or not noise.vco_dbc_hz:
        raise ReportError(f"{corner.name}: no usable noise input for {', '.join(silent) or 'the oscillator'}")

    swept = loops(corner, sorted(set(GRID + NAMED + (INTEGER,))), trim_base)
    bandwidths = {ratio: bandwidth_hz(loop) for ratio, loop in swept.items()}
    peakings = {ratio: peaking_db(loop) for ratio, loop in swept.items()}
    jitters = {ratio: jitter_estimate(corner, swept[ratio]) for ratio in NAMED}
    spurs = [worst_fractional_spur(corner, sign * k_error, words, trim_base)
             for sign in ((1, -1) if k_error else (1,))]

    narrow = min(bandwidths, key=bandwidths.get)
    wide = max(bandwidths, key=bandwidths.get)
    peaked = max(peakings, key=peakings.get)
    noisy = max(jitters, key=lambda ratio: jitters[ratio][0])
    spur = max(spurs, key=lambda line: line.dbc)
    result = {
        "bandwidth_mhz": (bandwidths[narrow] / 1e6, bandwidths[wide] / 1e6),
        "peaking_db": peakings[peaked],
        "jitter_ps": jitters[noisy][0] * 1e12,
        "frac_spur_dbc": spur.dbc,
        "detail": {
            "narrowest": (narrow, swept[narrow].band, swept[narrow].kvco_hz_v, swept[narrow].vtune),
            "widest": (wide, swept[wide].band, swept[wide].kvco_hz_v, swept[wide].vtune),
            "peaking": (peaked, swept[peaked].band, swept[peaked].kvco_hz_v, swept[peaked].vtune),
            "bands": sorted({loop.band for loop in swept.values()}),
            "trims": sorted({loop.trim for loop in swept.values()}),
            "jitter_ratio": noisy,
            "jitter_parts_ps": {name: value * 1e12 for name, value in jitters[noisy][1].items()},
            "spur": spur,
        },
    }
    values = [*result["bandwidth_mhz"], result["peaking_db"], result["jitter_ps"], result["frac_spur_dbc"]]
    if not all(math.isfinite(value) for value in values):
        raise ReportError(f"{corner.name}: a model figure is not finite: {values}")
    return result


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def where(point):
    ratio, band, kvco, vtune = point
    return f"{ratio} (band {band}, vtune {vtune:.3f} V, Kvco {kvco / 1e6:.1f} MHz/V)"


def print_figures(result, stream=sys.stdout):
    """Figure lines for sign-off, then notes that carry no figure."""
    detail = result["detail"]
    spur = detail["spur"]
    low, high = result["bandwidth_mhz"]
    lines = [
        f"bandwidth_mhz = {low:.4f}",
        f"bandwidth_mhz = {high:.4f}",
        f"peaking_db = {result['peaking_db']:.4f}",
        f"jitter_ps = {result['jitter_ps']:.4f}",
        f"frac_spur_dbc = {result['frac_spur_dbc']:.3f}",
        f"model: bandwidth lowest at ratio {where(detail['narrowest'])}, highest at {where(detail['widest'])}, "
        f"bands {detail['bands']}",
        f"model: peaking worst at ratio {where(detail['peaking'])}; "
        f"pump trim {', '.join(str(trim) for trim in detail['trims'])} over the sweep, as the logic sets it",
        f"model: jitter_ps is an estimate, 10 kHz to 50 MHz, reference excluded, worst at ratio "
        f"{detail['jitter_ratio']}; by source " + ", ".join(f"{name} {value:.3f}" for name, value in
                                                            detail["jitter_parts_ps"].items()),
        f"model: worst fractional line at ratio {spur.ratio:.6f} (frac word {spur.word}), "
        f"{spur.offset_hz / 1e6:.4f} MHz offset",
    ]
    stream.write("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model figures of one corner's parameter set")
    parser.add_argument("corner", help="parameter set (TOML) of the corner")
    parser.add_argument("--k-error", type=float, required=True, help="relative DTC gain error left after LMS")
    arguments = parser.parse_args(argv)
    try:
        print_figures(figures(params.load(arguments.corner), arguments.k_error))
    except (params.ParamsError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
