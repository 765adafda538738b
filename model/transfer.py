# ==============================================================================
# transfer.py  Loop gain, closed loop and step response
# ==============================================================================

import math
from dataclasses import dataclass

import numpy as np
from scipy import linalg, optimize

REFERENCE_HZ = 100e6
TRIM_BASE = 6                                 # reset value of the pump trim base register
TRIM_TOP = 7
RATIO_RANGE = (15.0, 16.0)                    # frac word 0 up to integer mode


class TransferError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

@dataclass
class Loop:
    pump_amps: float
    r1_ohm: float
    c1_farad: float
    c2_farad: float                           # the whole vtune node
    kvco_hz_v: float                          # oscillator gain at the lock vtune
    ratio: float                              # ckpre periods per reference period
    reference_hz: float = REFERENCE_HZ
    band: int = -1                            # band code, where the loop came from a corner
    vtune: float = math.nan                   # lock vtune in that band
    trim: int = -1                            # pump trim code

    def __post_init__(self):
        values = (self.pump_amps, self.r1_ohm, self.c1_farad, self.kvco_hz_v, self.ratio, self.reference_hz)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise TransferError(f"loop values must be finite and positive: {self}")
        if not (math.isfinite(self.c2_farad) and self.c2_farad >= 0):
            raise TransferError(f"C2 must be finite and not negative: {self.c2_farad}")

    @property
    def modulus(self):
        """Oscillator cycles per reference cycle."""
        return 2 * self.ratio

    @property
    def oscillator_hz(self):
        return self.modulus * self.reference_hz

    @property
    def period_s(self):
        return 1 / self.reference_hz


def pump_trim(ratio, base=TRIM_BASE):
    """Pump trim code that the logic applies at this ratio, which is the base register at every ratio."""
    low, high = RATIO_RANGE
    if not (isinstance(ratio, (int, float, np.floating)) and low <= ratio <= high):
        raise TransferError(f"ratio {ratio} lies outside {low} to {high}")
    if not (isinstance(base, (int, np.integer)) and not isinstance(base, bool) and 0 <= base <= TRIM_TOP):
        raise TransferError(f"pump trim base {base!r} is not a code from 0 to {TRIM_TOP}")
    return int(base)


# ------------------------------------------------------------------------------
# Frequency domain
# ------------------------------------------------------------------------------

def _frequencies(f):
    f = np.asarray(f, float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise TransferError("frequencies must be finite and positive")
    return f


def impedance(loop, f):
    """Filter impedance seen by the pump: R1 in series with C1, C2 across both."""
    s = 2j * np.pi * _frequencies(f)
    series = loop.r1_ohm + 1 / (s * loop.c1_farad)
    if loop.c2_farad == 0:
        return series
    return series / (1 + s * loop.c2_farad * series)


def open_loop(loop, f):
    """Continuous-time loop gain G = Icp Kvco Z / (N s), time error in, time error out."""
    s = 2j * np.pi * _frequencies(f)
    return loop.pump_amps * loop.kvco_hz_v * impedance(loop, f) / (loop.modulus * s)


def _state_space(loop):
    """Filter and oscillator between reference edges: states v1 (C1), vtune and fb-minus-ref time error."""
    if loop.c2_farad <= 0:
        raise TransferError("the sampled loop needs C2 above zero, since the pump charge lands on it")
    r1, c1, c2 = loop.r1_ohm, loop.c1_farad, loop.c2_farad
    matrix = np.array([[-1 / (r1 * c1), 1 / (r1 * c1), 0.0],
                       [1 / (r1 * c2), -1 / (r1 * c2), 0.0],
                       [0.0, -loop.kvco_hz_v / loop.oscillator_hz, 0.0]])
    charge = np.array([0.0, 1 / c2, 0.0])
    return matrix, charge


def sampled_open_loop(loop, f):
    """Loop gain of the sampled loop, the pump charge Icp e(kT) taken as an impulse at each reference edge."""
    f = _frequencies(f)
    matrix, charge = _state_space(loop)
    step = linalg.expm(matrix * loop.period_s)
    z = np.exp(2j * np.pi * f * loop.period_s)
    response = np.linalg.solve(z[:, None, None] * np.eye(3) - step, np.broadcast_to(charge, (len(f), 3))[..., None])
    # The charge lowers the error, so the gain is the negative of that response
    return -loop.pump_amps * (step @ response)[:, 2, 0]


def closed_loop(loop, f, sampled=True):
    """Reference-to-feedback time transfer; sampled at the reference edges unless sampled is False."""
    gain = sampled_open_loop(loop, f) if sampled else open_loop(loop, f)
    return gain / (1 + gain)


def error_transfer(loop, f, sampled=True):
    """Transfer from a disturbance inside the loop (oscillator, vtune) to the output time error."""
    gain = sampled_open_loop(loop, f) if sampled else open_loop(loop, f)
    return 1 / (1 + gain)


def sampled_poles(loop):
    """Poles of the sampled closed loop, from one reference cycle's state map with the pump charge."""
    matrix, charge = _state_space(loop)
    kick = np.eye(3) + loop.pump_amps * np.outer(charge, [0.0, 0.0, 1.0])
    return np.linalg.eigvals(linalg.expm(matrix * loop.period_s) @ kick)


def _checked_stable(loop, sampled):
    if sampled and np.max(np.abs(sampled_poles(loop))) >= 1:
        raise TransferError(f"the sampled loop is unstable: {loop}")


def _grid(loop):
    return np.geomspace(loop.reference_hz * 1e-7, loop.reference_hz * 0.45, 1600)


def _magnitude_db(loop, sampled):
    return lambda f: 20 * np.log10(np.abs(closed_loop(loop, np.atleast_1d(f), sampled)[0]))


def peak_hz(loop, sampled=True):
    """Offset where the closed loop peaks."""
    _checked_stable(loop, sampled)
    grid = _grid(loop)
    level = 20 * np.log10(np.abs(closed_loop(loop, grid, sampled)))
    index = int(np.argmax(level))
    if index in (0, len(grid) - 1):
        raise TransferError(f"no closed-loop peak inside {grid[0]:.3g} to {grid[-1]:.3g} Hz")
    result = optimize.minimize_scalar(lambda x: -_magnitude_db(loop, sampled)(math.exp(x)), method="bounded",
                                      bounds=(math.log(grid[index - 1]), math.log(grid[index + 1])),
                                      options={"xatol": 1e-6})
    return math.exp(result.x)


def peaking_db(loop, sampled=True):
    return max(0.0, float(_magnitude_db(loop, sampled)(peak_hz(loop, sampled))))


def bandwidth_hz(loop, sampled=True):
    """Offset above the peak where the closed loop falls 3 dB below its low-frequency level."""
    _checked_stable(loop, sampled)
    grid = _grid(loop)
    level = 20 * np.log10(np.abs(closed_loop(loop, grid, sampled)))
    target = -10 * math.log10(2)
    start = int(np.argmax(level))
    below = np.nonzero(level[start:] < target)[0]
    if len(below) == 0:
        raise TransferError(f"the closed loop stays above -3 dB up to {grid[-1]:.3g} Hz")
    upper = start + int(below[0])
    lower = max(upper - 1, 0)
    return optimize.brentq(lambda f: _magnitude_db(loop, sampled)(f) - target, grid[lower], grid[upper], xtol=1e-3)


# ------------------------------------------------------------------------------
# Time domain
# ------------------------------------------------------------------------------

def step_response(loop, kind, times, size):
    """fb-minus-refck time error in seconds at times after a step at t = 0.

    Reference edges fall at t = 0, T, 2T and so on, and each puts its pump charge on the
    vtune node at once. A "phase" step makes every reference edge from the one at t = 0 on
    late by size seconds, so the error starts at -size. A "frequency" step raises the ratio
    by size (1/64, say) for the cycle after the edge at t = 0 and every later one, so the
    error is still 0 at t = 0 and the edge at T is late by size T / ratio.
    """
    times = np.asarray(times, float)
    if times.ndim != 1 or len(times) == 0 or not np.all(np.isfinite(times)) or np.any(times < 0):
        raise TransferError("times must be a non-empty list of finite values from 0 on")
    if not math.isfinite(size):
        raise TransferError(f"step size is not finite: {size}")

    matrix, charge = _state_space(loop)
    augmented = np.zeros((4, 4))
    augmented[:3, :3] = matrix
    augmented[2, 3] = 1.0                     # constant drift of the time error, the ratio step
    period = loop.period_s

    if kind == "phase":
        state = np.array([0.0, 0.0, -size, 0.0])
    elif kind == "frequency":
        state = np.array([0.0, 0.0, 0.0, size / loop.ratio])
    else:
        raise TransferError(f"unknown step kind {kind!r}, expected 'phase' or 'frequency'")

    # States just after each edge's charge
    edges = int(times.max() // period) + 1
    cycle = linalg.expm(augmented * period)
    kick = np.zeros(4)
    kick[:3] = loop.pump_amps * charge
    after = np.empty((edges, 4))
    for edge in range(edges):
        state = state + kick * state[2]
        after[edge] = state
        state = cycle @ state

    # From the last edge to each time
    index = np.minimum((times // period).astype(int), edges - 1)
    offsets, which = np.unique(np.round(times - index * period, 18), return_inverse=True)
    propagators = linalg.expm(augmented[None] * offsets[:, None, None])
    return np.einsum("ij,ij->i", propagators[which, 2, :], after[index])


# ------------------------------------------------------------------------------
# From a corner
# ------------------------------------------------------------------------------

def search_band(corner, target_hz):
    """Band whose frequency at vmid lies nearest the target, as the band search picks it."""
    bands = np.asarray(corner.oscillator.band_hz, float)
    return int(np.argmin(np.abs(bands - target_hz)))


def lock_vtune(corner, band, target_hz):
    vtune = corner.oscillator.lock_vtune(band, target_hz)
    if vtune is None:
        volts, hertz = corner.oscillator.points(band)
        raise TransferError(f"{corner.name}: band {band} spans {hertz[0] / 1e9:.4f} to "
                            f"{hertz[-1] / 1e9:.4f} GHz and misses {target_hz / 1e9:.4f} GHz")
    return vtune


def from_corner(corner, ratio, trim, reference_hz=REFERENCE_HZ):
    """Loop at a corner, in the band the search picks and at its lock vtune."""
    if not (math.isfinite(ratio) and ratio > 0):
        raise TransferError(f"ratio must be positive: {ratio}")
    if not 0 <= trim < len(corner.pump.up_amps):
        raise TransferError(f"pump trim {trim} is outside the {len(corner.pump.up_amps)} codes")
    target = 2 * ratio * reference_hz
    band = search_band(corner, target)
    vtune = lock_vtune(corner, band, target)
    kvco = corner.oscillator.gain(band, vtune)
    if not kvco > 0:
        raise TransferError(f"{corner.name}: Kvco {kvco:.4g} Hz/V at band {band}, {vtune:.3f} V; "
                            "the pump raises vtune to speed the oscillator up, so it must be positive")

    # The pump's small-signal gain is the mean of its two sides
    pump = (corner.pump.up_amps[trim] + corner.pump.down_amps[trim]) / 2
    return Loop(pump_amps=pump, r1_ohm=corner.filter.r1_ohm, c1_farad=corner.filter.c1_farad,
                c2_farad=corner.oscillator.vtune_farad, kvco_hz_v=kvco, ratio=ratio, reference_hz=reference_hz,
                band=band, vtune=vtune, trim=trim)
