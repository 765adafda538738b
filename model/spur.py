# ==============================================================================
# spur.py  Fractional spur of the DTC-corrected accumulator
# ==============================================================================

import math
from dataclasses import dataclass
from fractions import Fraction

import numpy as np

from model.transfer import REFERENCE_HZ, TRIM_BASE, closed_loop, from_corner, peak_hz, peaking_db, pump_trim

WORD_BITS = 16
MODULUS = 1 << WORD_BITS
DTC_CODES = 1024
K_STEPS = 64                                  # the K word's fraction bits
FRAC_LOW, FRAC_HIGH = 0.25, 0.97
GRID_STEP = 0.01
DENOMINATORS = range(2, 9)
LINE_OFFSETS_HZ = (0.1e6, 0.2e6, 0.3e6, 0.4e6, 0.5e6)
LINE_FLOOR_S = 1e-18                          # lines below this are numerical noise, -160 dBc
PEAKING_MARGIN_DB = 0.1                       # the peak search's grid, for lines left out
SHORT_SEQUENCE = 512                          # lines that are cheaper to filter than to bound


class SpurError(ValueError):
    pass


@dataclass
class Line:
    dbc: float
    offset_hz: float
    ratio: float
    word: int


# ------------------------------------------------------------------------------
# Ratios
# ------------------------------------------------------------------------------

def fractions():
    return sorted({Fraction(p, q) for q in DENOMINATORS for p in range(1, q)})


def ratio_words(peak_offset_hz, reference_hz=REFERENCE_HZ):
    """frac words to sweep: the 0.01 grid, and each simple fraction p/q moved to put a line at the given offsets.

    peak_offset_hz is the closed-loop peak, one offset for all or a dict from each fraction.
    """
    words = {round((FRAC_LOW + GRID_STEP * step) * MODULUS)
             for step in range(round((FRAC_HIGH - FRAC_LOW) / GRID_STEP) + 1)}

    # A word d away from p/q puts the pattern's slow line at q d times the reference
    for fraction in fractions():
        peak = peak_offset_hz.get(fraction, math.nan) if isinstance(peak_offset_hz, dict) else peak_offset_hz
        for line in LINE_OFFSETS_HZ + ((peak,) if math.isfinite(peak) else ()):
            for sign in (1, -1):
                word = round((float(fraction) + sign * line / (fraction.denominator * reference_hz)) * MODULUS)
                if FRAC_LOW * MODULUS <= word <= FRAC_HIGH * MODULUS:
                    words.add(word)
    return sorted(words)


def residues(word):
    """Accumulator content after each update over one whole period, as a fraction of a ckpre period."""
    if not (isinstance(word, (int, np.integer)) and 0 < word < MODULUS):
        raise SpurError(f"frac word {word!r} is not a 16-bit fraction above zero")
    period = MODULUS // math.gcd(int(word), MODULUS)
    return (np.arange(period, dtype=np.int64) * int(word) % MODULUS) / MODULUS


# ------------------------------------------------------------------------------
# DTC error
# ------------------------------------------------------------------------------

def lms_gain(corner, acc, ckpre_s):
    """K in codes per ckpre period that leaves no linear trend of the error over these residues.

    Taken as the least-squares fit over the residues, which is where LMS settles on a
    DTC whose INL is symmetric about the trend.
    """
    dtc = corner.dtc
    gain = ckpre_s / dtc.step_s
    centred = acc - acc.mean()
    for _ in range(6):
        codes = np.clip(np.round(gain * acc), 0, DTC_CODES - 1)
        delay = np.interp(codes, dtc.codes, dtc.delay_s)
        slope = np.sum(centred * delay) / np.sum(centred * centred)
        if not (math.isfinite(slope) and slope > 0):
            raise SpurError(f"{corner.name}: DTC delay does not rise with the code")
        gain *= ckpre_s / slope
    return gain


def dtc_error(corner, word, k_error, reference_hz=REFERENCE_HZ):
    """fb-minus-refck time error left on each divider edge once the DTC has corrected it, mean removed."""
    dtc = corner.dtc
    delays = np.asarray(dtc.delay_s, float)
    if not (len(delays) == len(dtc.codes) >= 2 and np.all(np.isfinite(delays))):
        raise SpurError(f"{corner.name}: DTC delay curve is missing or not finite")
    if not math.isfinite(k_error):
        raise SpurError(f"K error is not finite: {k_error}")
    acc = residues(word)
    ckpre = 1 / (reference_hz * (15 + word / MODULUS))
    gain = np.round(lms_gain(corner, acc, ckpre) * (1 + k_error) * K_STEPS) / K_STEPS

    # As in the logic, the code is rounded half up and held at the last code
    codes = np.minimum(np.floor(gain * acc + 0.5), DTC_CODES - 1)
    error = np.interp(codes, dtc.codes, delays) - delays[0] - acc * ckpre
    return error - error.mean()


# ------------------------------------------------------------------------------
# Lines
# ------------------------------------------------------------------------------

def lines(sequence, loop=None, reference_hz=REFERENCE_HZ, output_hz=None, floor_dbc=-math.inf):
    """Offsets and dBc of the lines of a periodic time error sequence (one period, one value a reference cycle).

    With a loop the lines are read at the output after its closed-loop transfer, and the
    output runs at half the oscillator. A line of 2.04 ps is -40 dBc at 1.5625 GHz. Lines
    that stay under floor_dbc even at the top of the closed-loop peak are left out.
    """
    sequence = np.asarray(sequence, float)
    if sequence.ndim != 1 or len(sequence) < 2 or not np.all(np.isfinite(sequence)):
        raise SpurError("a time error sequence needs at least two finite values")
    if loop is not None:
        reference_hz, output_hz = loop.reference_hz, loop.oscillator_hz / 2
    if output_hz is None:
        raise SpurError("the output frequency is needed without a loop")

    count = len(sequence)
    spectrum = np.fft.rfft(sequence - sequence.mean()) / count
    amplitude = 2 * np.abs(spectrum)
    if count % 2 == 0:
        amplitude[-1] /= 2
    bins = np.nonzero(amplitude > LINE_FLOOR_S)[0]
    bins = bins[bins > 0]
    if loop is not None and floor_dbc > -math.inf and len(bins) > SHORT_SEQUENCE:
        lift = 10 ** ((peaking_db(loop) + PEAKING_MARGIN_DB) / 20)
        bins = bins[amplitude[bins] > 10 ** (floor_dbc / 20) / (math.pi * output_hz * lift)]
    offsets = bins * reference_hz / count
    amplitude = amplitude[bins]
    if loop is not None and len(bins):
        amplitude = amplitude * np.abs(closed_loop(loop, offsets))
    return offsets, 20 * np.log10(math.pi * output_hz * np.maximum(amplitude, LINE_FLOOR_S))


def worst_line(sequence, loop=None, **options):
    """(dBc, offset) of the largest line, or None for a sequence with no line."""
    offsets, levels = lines(sequence, loop, **options)
    if len(levels) == 0:
        return None
    index = int(np.argmax(levels))
    return float(levels[index]), float(offsets[index])


def worst_fractional_spur(corner, k_error, words=None, trim_base=TRIM_BASE):
    """Largest line at the output over the ratio sweep, with this corner's DTC and a relative K error."""
    if words is None:
        peaks = {fraction: peak_hz(from_corner(corner, 15 + float(fraction), pump_trim(15 + float(fraction), trim_base)))
                 for fraction in fractions() if FRAC_LOW <= fraction <= FRAC_HIGH}
        words = ratio_words(peaks)
    worst = None
    for word in words:
        ratio = 15 + word / MODULUS
        loop = from_corner(corner, ratio, pump_trim(ratio, trim_base))
        floor = worst.dbc if worst is not None else -math.inf
        found = worst_line(dtc_error(corner, word, k_error), loop, floor_dbc=floor)
        if found is not None and (worst is None or found[0] > worst.dbc):
            worst = Line(found[0], found[1], ratio, word)
    if worst is None:
        raise SpurError(f"{corner.name}: no line at any ratio, which a quantising DTC cannot give")
    return worst
