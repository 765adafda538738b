# ==============================================================================
# noise.py  Phase noise by source and integrated jitter estimate
# ==============================================================================

import math

import numpy as np

from model.transfer import closed_loop, error_transfer

BOLTZMANN = 1.380649e-23
NOISE_REFERENCE_HZ = 3.125e9                  # the oscillator frequency of params.Noise's phase noise
JITTER_START_HZ = 10e3
JITTER_STOP_HZ = 50e6
SOURCES = ("oscillator", "pump", "r1", "dtc", "divider", "quantisation", "output")


class NoiseError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Sources, as time error at their point of entry (s^2/Hz, one-sided)
# ------------------------------------------------------------------------------

def oscillator_free(corner, f):
    """Free-running oscillator time error, from its phase noise interpolated in log frequency."""
    offsets = np.asarray(corner.noise.vco_offset_hz, float)
    levels = np.asarray(corner.noise.vco_dbc_hz, float)
    if (offsets.ndim != 1 or len(offsets) == 0 or len(offsets) != len(levels) or np.any(offsets <= 0)
            or np.any(np.diff(offsets) <= 0) or not np.all(np.isfinite(levels))):
        raise NoiseError(f"{corner.name}: oscillator phase noise needs rising offsets with one level each")
    logs = np.log10(offsets)
    position = np.log10(f)

    # Beyond the measured offsets, carry on the slope of the nearest segment, or 1/f^2 from a single point
    if len(offsets) == 1:
        low_slope = high_slope = -20.0
    else:
        low_slope = (levels[1] - levels[0]) / (logs[1] - logs[0])
        high_slope = (levels[-1] - levels[-2]) / (logs[-1] - logs[-2])
    level = np.interp(position, logs, levels)
    level = np.where(position < logs[0], levels[0] + low_slope * (position - logs[0]), level)
    level = np.where(position > logs[-1], levels[-1] + high_slope * (position - logs[-1]), level)
    return 2 * 10 ** (level / 10) / (2 * math.pi * NOISE_REFERENCE_HZ) ** 2


def pump_input(corner, loop, f):
    """Pump current noise referred to a time error at the detector.

    Locked, the pump drives only for the detector's reset pulse. Its white noise is
    independent from pulse to pulse and scales with the duty cycle, while its flicker
    noise is nearly constant across a pulse and scales with the duty cycle squared.
    """
    duty = corner.pump.reset_s / loop.period_s
    white = corner.noise.pump_a2_hz * duty
    flicker = corner.noise.pump_a2_hz * corner.noise.pump_corner_hz / f * duty ** 2
    return (white + flicker) * (loop.period_s / loop.pump_amps) ** 2


def r1_vtune(corner, loop, f):
    """R1 thermal noise as it reaches vtune through C1 and C2, in V^2/Hz."""
    kelvin = corner.temp_c + 273.15
    s = 2j * math.pi * f
    divider = loop.c1_farad / (loop.c1_farad + loop.c2_farad + s * loop.r1_ohm * loop.c1_farad * loop.c2_farad)
    return 4 * BOLTZMANN * kelvin * loop.r1_ohm * np.abs(divider) ** 2


def edge_white(loop, rms_s):
    """A white error of rms_s on every feedback edge, sampled once a reference period."""
    return 2 * rms_s ** 2 * loop.period_s


def output_white(loop, rms_s):
    """A white error of rms_s on every rising edge of an output phase, at half the oscillator frequency."""
    return 2 * rms_s ** 2 / (loop.oscillator_hz / 2)


# ------------------------------------------------------------------------------
# At the output
# ------------------------------------------------------------------------------

def _checked(corner):
    noise = corner.noise
    values = (noise.pump_a2_hz, noise.pump_corner_hz, noise.dtc_jitter_s, noise.divider_jitter_s,
              noise.output_jitter_s, corner.pump.reset_s, corner.dtc.step_s, corner.temp_c + 273.15)
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise NoiseError(f"{corner.name}: a noise input is missing, negative or not finite")


def output_noise(corner, loop, f):
    """Output time error density of each source after the loop, s^2/Hz one-sided."""
    _checked(corner)
    f = np.asarray(f, float)
    lowpass = np.abs(closed_loop(loop, f, sampled=False)) ** 2
    highpass = np.abs(error_transfer(loop, f, sampled=False)) ** 2
    vtune_to_time = (loop.kvco_hz_v / (loop.oscillator_hz * 2 * math.pi * f)) ** 2
    return {
        "oscillator": oscillator_free(corner, f) * highpass,
        "pump": pump_input(corner, loop, f) * lowpass,
        "r1": r1_vtune(corner, loop, f) * vtune_to_time * highpass,
        "dtc": np.full_like(f, edge_white(loop, corner.noise.dtc_jitter_s)) * lowpass,
        "divider": np.full_like(f, edge_white(loop, corner.noise.divider_jitter_s)) * lowpass,
        # The residue left by a DTC of this step, taken as white and uniform over one step
        "quantisation": np.full_like(f, edge_white(loop, corner.dtc.step_s / math.sqrt(12))) * lowpass,
        # The divide-by-2 and the phase buffers, on the way to every output after the loop's tap
        "output": np.full_like(f, output_white(loop, corner.noise.output_jitter_s)),
    }


def phase_noise_dbc(density, output_hz):
    """Single-sideband phase noise in dBc/Hz at output_hz from a time error density."""
    return 10 * np.log10((2 * math.pi * output_hz) ** 2 * np.asarray(density) / 2)


def integrate(f, density):
    return float(np.trapezoid(density, f))


def jitter_estimate(corner, loop, start=JITTER_START_HZ, stop=JITTER_STOP_HZ, points=4000):
    """Estimated rms jitter in seconds from start to stop, total and by source, reference excluded."""
    if not 0 < start < stop:
        raise NoiseError(f"jitter band {start} to {stop} Hz is empty")
    f = np.geomspace(start, stop, points)
    parts = {name: integrate(f, density) for name, density in output_noise(corner, loop, f).items()}
    if not all(math.isfinite(value) and value >= 0 for value in parts.values()):
        raise NoiseError(f"{corner.name}: a noise integral is not finite")
    return math.sqrt(sum(parts.values())), {name: math.sqrt(value) for name, value in parts.items()}
