# ==============================================================================
# blocks.py  Block measurements for the loop model
# ==============================================================================

import math
import re

import numpy as np

from desqo import loop, measure
from desqo.loop import PERIOD, bits, driven, supplies, transient
from desqo.measure import MeasureError, crossings
from desqo.spice import preamble, run, values
from model import transfer

BANDS = 32
TRIM_CODES = 8
BBPD_MID = 32
RATIOS = np.round(np.arange(15.25, 15.9701, 0.01), 2)
NOMINAL_RATIO = 15.625
PUMP_TRIM = transfer.pump_trim(NOMINAL_RATIO)
REFERENCE_HZ = 100e6

# Oscillator points: the cycles skipped while the tank settles from its kick, and those timed.
# The run must hold all of them at the slowest band of the slow corner, near 2.7 GHz.
OSC_SKIP, OSC_CYCLES, OSC_STOP = 4, 6, 4.3e-9
# Coarse tuning points at the ends of the varactor's range, with vmid (near 0.9 V) between
# them, and a fine grid about the lock points walked from vmid within TUNE_LIMITS. On a
# 5 mV grid at fast (bands 18 and 22) and slow (bands 3 and 5), the cubic through the four
# grid points about a lock point read the slope of a 10 mV step within 1.8% at 30 mV steps.
TUNE_POINTS = (0.55, None, 1.25)
TUNE_COARSE = tuple(point for point in TUNE_POINTS if point is not None)
TUNE_STEP = 0.03
TUNE_LIMITS = (0.45, 1.35)


def ckpre_period(ratio):
    return 1 / (ratio * REFERENCE_HZ)


def oscillator_hz(ratio):
    return 2 * ratio * REFERENCE_HZ


def pwl(points):
    if len(points) == 1:
        return f"dc {points[0][1]:.6g}"
    return "pwl(" + " ".join(f"{time:.6e} {level:.6g}" for time, level in points) + ")"


def stepped(levels, starts, edge=50e-12):
    """PWL points that hold levels[k] from starts[k], with edge-long ramps between them."""
    points = [(0.0, levels[0])]
    for start, before, after in zip(starts[1:], levels[:-1], levels[1:]):
        if after != before:
            points += [(start, before), (start + edge, after)]
    return points


def read(setting, name, columns):
    return measure.read_columns(setting.folder / f"{name}.txt", columns)


# ------------------------------------------------------------------------------
# Waveform measurements
# ------------------------------------------------------------------------------

def band_choice(band_hz, targets):
    """The band whose frequency at vmid is nearest each target, as the band search keeps it."""
    band_hz = np.asarray(band_hz, float)
    if band_hz.size != BANDS or not np.all(np.isfinite(band_hz)):
        raise MeasureError(f"{band_hz.size} band frequencies, not {BANDS}")
    return np.array([int(np.argmin(np.abs(band_hz - target))) for target in np.atleast_1d(targets)])


def mismatch_pct(up, down):
    up, down = np.asarray(up, float), np.asarray(down, float)
    if np.any(up <= 0) or np.any(down <= 0):
        raise MeasureError("a pump current is not positive")
    return 200 * (up - down) / (up + down)


def overlaps(time, up, down, level, period):
    """Time that up and down are both above level, for each pulse of up, with up's rising edge.

    A down pulse belongs to an up pulse when it starts within a quarter period of it.
    """
    up_rise, up_fall = crossings(time, up, level, "rise"), crossings(time, up, level, "fall")
    down_rise, down_fall = crossings(time, down, level, "rise"), crossings(time, down, level, "fall")
    found = []
    for start in up_rise:
        stop = up_fall[up_fall > start]
        partner = down_rise[np.abs(down_rise - start) < period / 4]
        if stop.size == 0 or partner.size != 1:
            raise MeasureError(f"the up pulse at {start * 1e9:.3f} ns has no complete down pulse beside it")
        down_stop = down_fall[down_fall > partner[0]]
        if down_stop.size == 0:
            raise MeasureError(f"the down pulse at {partner[0] * 1e9:.3f} ns does not end")
        found.append((start, min(stop[0], down_stop[0]) - max(start, partner[0])))
    if not found:
        raise MeasureError("no up pulse")
    return np.array(found)


def dtc_line(codes, delays, residue_span):
    """Step and INL of the DTC over the codes that a residue of up to residue_span asks for.

    The codes in use run from 0 to residue_span over the step, which itself comes from the
    line through those codes, so the two are found together. The line is a least-squares fit,
    which is where sign-sign LMS leaves K, and the INL is the largest distance from it.
    Returns step, INL and the last code in use.
    """
    codes, delays = np.asarray(codes, float), np.asarray(delays, float)
    if codes.size < 3 or codes.shape != delays.shape or codes[0] != 0 or np.any(np.diff(codes) <= 0):
        raise MeasureError("DTC codes must rise from 0, with a delay for each")
    if np.any(np.diff(delays) <= 0):
        raise MeasureError("the DTC delay does not rise with the code")
    step = (delays[-1] - delays[0]) / (codes[-1] - codes[0])
    for _ in range(5):
        last = residue_span / step
        if last > codes[-1]:
            raise MeasureError(f"the residue needs code {last:.0f}, past the last code measured")
        used = codes <= last
        if np.count_nonzero(used) < 3:
            raise MeasureError(f"fewer than three measured codes below code {last:.0f}")
        step, offset = np.polyfit(codes[used], delays[used], 1)
    residual = delays[used] - (offset + step * codes[used])
    return float(step), float(np.max(np.abs(residual))), float(residue_span / step)


def flicker_corner(frequency, density, white_band=(5e6, 50e6)):
    """White level and flicker corner of a noise density that falls as 1/f toward a floor.

    The white level is the median over white_band. The corner is where the density is twice
    that level, by log interpolation; where even the first point is below it, the corner is zero.
    """
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 10 or frequency.shape != density.shape or np.any(density <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a noise spectrum needs at least ten rising frequencies and positive densities")
    band = (frequency >= white_band[0]) & (frequency <= white_band[1])
    if np.count_nonzero(band) < 3:
        raise MeasureError("the spectrum has fewer than three points in its white band")
    white = float(np.median(density[band]))
    above = density > 2 * white
    if not above[0]:
        return white, 0.0
    index = int(np.argmin(above)) if not above.all() else above.size - 1
    if index == 0 or above.all():
        raise MeasureError("the density never falls to twice its top-decade level")
    x0, x1 = np.log(frequency[index - 1]), np.log(frequency[index])
    y0, y1 = np.log(density[index - 1]), np.log(density[index])
    return white, float(np.exp(x0 + (np.log(2 * white) - y0) * (x1 - x0) / (y1 - y0)))


def integrate(frequency, density):
    """Integral of a one-sided density over frequency, trapezoids on a log grid."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if frequency.size < 2 or frequency.shape != density.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a density needs rising frequencies")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("a density is negative or not finite")
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))


def ramp_jitter(frequency, current_density, current, duration, lowest=10e3):
    """rms time error of a ramp of duration whose current carries noise of current_density (A^2/Hz).

    The charge error is the noise integrated over the ramp, whose window |sin(pi f T)/(pi f)|^2
    weights the spectrum; flicker below lowest is left to the loop.
    """
    frequency, current_density = np.asarray(frequency, float), np.asarray(current_density, float)
    if current <= 0 or duration <= 0:
        raise MeasureError("a ramp needs a positive current and duration")
    keep = frequency >= lowest
    window = (np.sin(np.pi * frequency[keep] * duration) / (np.pi * frequency[keep])) ** 2
    return math.sqrt(integrate(frequency[keep], current_density[keep] * window)) / current


def edge_jitter(frequency, voltage_density, slope):
    """rms time error of an edge: output noise (V^2/Hz) integrated, over the edge's slope (V/s)."""
    if slope <= 0:
        raise MeasureError("an edge slope must be positive")
    return math.sqrt(integrate(frequency, voltage_density)) / slope


def slope(time, value, level, edge="rise", span=0.1):
    """Mean slope of each edge through level, over level plus and minus span times level."""
    times = crossings(time, value, level, edge)
    if times.size == 0:
        raise MeasureError("no edge")
    low = crossings(time, value, level * (1 - span), edge)
    high = crossings(time, value, level * (1 + span), edge)
    found = []
    for at in times:
        before = low[(low <= at) & (low > at - 1e-9)] if edge == "rise" else high[(high <= at) & (high > at - 1e-9)]
        after = high[(high >= at) & (high < at + 1e-9)] if edge == "rise" else low[(low >= at) & (low < at + 1e-9)]
        if before.size == 0 or after.size == 0:
            raise MeasureError(f"the edge at {at * 1e9:.3f} ns is not monotonic about its level")
        found.append(2 * span * level / (after[0] - before[-1]))
    return np.array(found)


def kick_shifts(time, tank, kicks, charge, settle, window):
    """Phase and time shift per unit charge of each charge kick into an oscillator.

    The tank's rising zero crossings in the window before each kick and in the window that
    starts settle after it are fitted with lines of one period each, and the shift is the
    difference of the two lines at the kick, positive where the oscillator is delayed. The
    kick's phase is its place in the cycle after the last rising crossing before it.
    """
    edges = crossings(time, tank, 0.0)
    phases, shifts = [], []
    for index, kick in enumerate(kicks):
        stop = kicks[index + 1] if index + 1 < len(kicks) else time[-1]
        before = edges[(edges > kick - window) & (edges < kick)]
        after = edges[(edges > kick + settle) & (edges < min(kick + settle + window, stop))]
        if before.size < 4 or after.size < 4:
            raise MeasureError(f"too few tank cycles around the kick at {kick * 1e9:.3f} ns")
        period = (np.polyfit(np.arange(before.size), before, 1)[0] + np.polyfit(np.arange(after.size), after, 1)[0]) / 2
        line_before = np.mean(before - np.arange(before.size) * period)
        line_after = np.mean(after - np.arange(after.size) * period)
        shift = (line_after - line_before) % period
        shift = shift - period if shift > period / 2 else shift
        phases.append(((kick - before[-1]) / period) % 1.0)
        shifts.append(shift / charge)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(shifts)[order]


def phase_noise(offsets, carrier_hz, isf_phase, isf_shift, white, flicker_at):
    """Single-sideband phase noise L(f) in dBc/Hz of an oscillator from its time-shift ISF.

    isf_shift is the time shift per coulomb at each phase, white the node's white noise
    current density (A^2/Hz, one-sided) at those phases, and flicker_at(f) its
    low-frequency excess at offset f, which converts through the ISF's mean.
    """
    offsets = np.asarray(offsets, float)
    isf_shift, white = np.asarray(isf_shift, float), np.asarray(white, float)
    if isf_shift.size < 8 or isf_shift.shape != white.shape:
        raise MeasureError("the ISF needs at least eight phases and a white density at each")
    omega = 2 * np.pi * carrier_hz
    h = omega * isf_shift                                 # rad per coulomb
    white_part = np.mean(h ** 2 * white)
    flicker_part = np.array([np.mean(h * np.sqrt(flicker_at(offset, isf_phase))) ** 2 for offset in offsets])
    phase_density = (white_part + flicker_part) / (2 * np.pi * offsets) ** 2
    return 10 * np.log10(phase_density / 2)


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def point_lines(number):
    """Control lines that time one point after its run and print its frequency and tank common mode."""
    return ["run", "let tank = v(outp) - v(outn)",
            f"meas tran first when tank=0 rise={OSC_SKIP}",
            f"meas tran last when tank=0 rise={OSC_SKIP + OSC_CYCLES}",
            f"let hz_{number} = {OSC_CYCLES}/(last - first)",
            "let middle = (v(outp) + v(outn))/2",
            f"meas tran common_{number} avg middle from=$&first to=$&last",
            f"print hz_{number} common_{number}"]


def oscillator_points(setting, name, points, common):
    """Frequency and tank common mode at each (band, vtune) point, with the oscillator loaded as in the loop.

    The bank's plates are biased through 100 kohm, so a band change takes tens of ns to
    settle in a transient. Each point therefore starts from its own operating point, in one
    ngspice session, and counts OSC_CYCLES cycles after OSC_SKIP.
    """
    body = loop.oscillator_circuit(setting, common)[:-1] + [transient(OSC_STOP, loop.MAX_STEP), ".control",
                                                            "set num_threads=1"]
    for number, (band, vtune) in enumerate(points):
        body += loop.band_bits(setting, band) + [f"alter vtune dc = {vtune:.5f}", *point_lines(number), "destroy all"]
    result = run(setting, name, "oscillator points", body + ["rusage", ".endc"])
    names = [f"{kind}_{number}" for number in range(len(points)) for kind in ("hz", "common")]
    found = values(result.log, names)
    hertz = np.array([found[f"hz_{number}"] for number in range(len(points))])
    commons = np.array([found[f"common_{number}"] for number in range(len(points))])
    return hertz, commons, result


def walk_lines(direction, count_name, test):
    """A while loop that steps vtune from vmid by the grid step until two points pass the test."""
    sign = "-" if direction < 0 else "+"
    return [
        "let walk_k = 1",
        f"while {count_name} < 2",
        f"  let walk_v = walk_mid {sign} walk_k*walk_step",
        "  if walk_v < walk_bottom", "    break", "  end",
        "  if walk_v > walk_top", "    break", "  end",
        "  alter vtune dc = $&walk_v",
        *["  " + line for line in point_lines("walk")],
        "  print walk_v",
        f"  if {test}", f"    let {count_name} = {count_name} + 1", "  end",
        "  let walk_k = walk_k + 1",
        "  destroy all",
        "end"]


def tune_band(setting, name, band, vmid, common, low_hz, high_hz, coarse=TUNE_COARSE):
    """One band's frequency at the coarse points and on a fine grid about its lock points.

    The grid holds vmid and steps of TUNE_STEP from it. It is walked down until two of its
    points lie below low_hz and up until two lie above high_hz, within TUNE_LIMITS. Every
    point starts from the tank common mode given, which must be the band's own, because the
    oscillator's compensation well settles over about 0.3 us and its start moves the
    frequency read in the first nanoseconds. Returns the coarse frequencies, the grid's vtune,
    frequencies and tank common modes in rising vtune, and the run.
    """
    middle = round(float(vmid), 5)
    body = loop.oscillator_circuit(setting, common)[:-1] + [
        transient(OSC_STOP, loop.MAX_STEP), ".control", "set num_threads=1", "set numdgt=12",
        *loop.band_bits(setting, band),
        f"let walk_mid = {middle:.5f}", f"let walk_step = {TUNE_STEP:g}",
        f"let walk_bottom = {TUNE_LIMITS[0]:g}", f"let walk_top = {TUNE_LIMITS[1]:g}",
        f"let walk_low = {low_hz:.6e}", f"let walk_high = {high_hz:.6e}",
        "let walk_k = 0", "let walk_v = 0", "let walk_below = 0", "let walk_above = 0"]

    # Coarse points, then vmid itself, which counts towards either end of the walk
    for number, vtune in enumerate(coarse):
        body += [f"alter vtune dc = {vtune:.5f}", *point_lines(number), "destroy all"]
    body += ["let walk_v = walk_mid", "alter vtune dc = $&walk_v", *point_lines("walk"), "print walk_v",
             "if hz_walk < walk_low", "  let walk_below = walk_below + 1", "end",
             "if hz_walk > walk_high", "  let walk_above = walk_above + 1", "end", "destroy all"]
    body += walk_lines(-1, "walk_below", "hz_walk < walk_low")
    body += walk_lines(1, "walk_above", "hz_walk > walk_high")
    result = run(setting, name, f"band {band} tuning points", body + ["rusage", ".endc"])

    found = values(result.log, [f"hz_{number}" for number in range(len(coarse))])
    coarse_hz = [found[f"hz_{number}"] for number in range(len(coarse))]
    walked_v = [float(item) for item in re.findall(r"(?m)^walk_v\s*=\s*(\S+)", result.log)]
    walked_hz = [float(item) for item in re.findall(r"(?m)^hz_walk\s*=\s*(\S+)", result.log)]
    walked_common = [float(item) for item in re.findall(r"(?m)^common_walk\s*=\s*(\S+)\s*$", result.log)]
    if not len(walked_v) == len(walked_hz) == len(walked_common) or len(walked_v) < 4:
        raise MeasureError(f"band {band}: the walk printed {len(walked_v)} vtune, {len(walked_hz)} frequencies "
                           f"and {len(walked_common)} common modes")
    order = np.argsort(walked_v)
    volts, hertz = np.array(walked_v)[order], np.array(walked_hz)[order]
    commons = np.array(walked_common)[order]
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise MeasureError(f"band {band} does not rise with vtune on its fine grid: {hertz}")
    if np.count_nonzero(hertz < low_hz) < 2 or np.count_nonzero(hertz > high_hz) < 2:
        raise MeasureError(f"band {band} does not span {low_hz / 1e9:.4f} to {high_hz / 1e9:.4f} GHz with two "
                           f"grid points beyond each end between {TUNE_LIMITS[0]} and {TUNE_LIMITS[1]} V")
    return coarse_hz, volts, hertz, commons, result


# ------------------------------------------------------------------------------
# Band sweep and the tuning curves
# ------------------------------------------------------------------------------

# The sweep runs in groups of consecutive bands, each deck started from the tank common mode
# expected for its bands
SWEEP_GROUPS = 4


def probe_common(setting, vmid):
    """Tank common mode of bands 0 and 31 at vmid, each started from the first guess."""
    _, commons, result = oscillator_points(setting, "osc_probe", [(0, vmid), (BANDS - 1, vmid)],
                                           loop.COMMON_MODE_GUESS)
    return [float(value) for value in commons], result


def group_bands(group):
    size = BANDS // SWEEP_GROUPS
    return list(range(group * size, (group + 1) * size))


def group_common(probe, group):
    """Start common mode of a sweep group: the probe's two ends, interpolated over its bands and averaged.

    The oscillator's compensation well settles over about 0.3 us and starts at this value, so
    a start 0.1 V off the tank's own mean shifts the frequency read in the first nanoseconds by
    about 7 MHz. The common mode falls steadily with the band code, so the interpolation
    lands within a few mV.
    """
    bands = np.array(group_bands(group), float)
    return float(np.mean(probe[0] + (probe[1] - probe[0]) * bands / (BANDS - 1)))


def sweep_group(setting, vmid, probe, group, bands=None):
    """Frequency and tank common mode at vmid of the bands of one sweep group (or some of them)."""
    bands = group_bands(group) if bands is None else list(bands)
    if not set(bands) <= set(group_bands(group)):
        raise MeasureError(f"bands {bands} are not all in sweep group {group}")
    hertz, commons, result = oscillator_points(setting, f"osc_bands_{group}", [(band, vmid) for band in bands],
                                               group_common(probe, group))
    return bands, hertz, commons, result


def band_targets(band_hz, ratios):
    """The band that the search picks for each ratio, and the lowest and highest target of each band."""
    targets = oscillator_hz(np.asarray(ratios, float))
    picked = band_choice(band_hz, targets)
    spans = {}
    for band, target in zip(picked, targets):
        low, high = spans.get(int(band), (target, target))
        spans[int(band)] = (min(low, target), max(high, target))
    return picked, spans


def oscillator_farad(setting, band, vtune, common):
    """Charge per volt on vtune of the oscillator alone at a lock point, by a small step while oscillating."""
    step = f"pwl(0 {vtune:.5f} {loop.CAP_AT:.4e} {vtune:.5f} {loop.CAP_AT + 50e-12:.4e} {vtune + loop.CAP_STEP:.5f})"
    body = loop.oscillator_circuit(setting, common, step) + [".control", "set num_threads=1",
                                                             *loop.band_bits(setting, band), "run",
                                                             "wrdata osc_cap.txt v(outp) v(outn) i(vtune) v(vtune)",
                                                             "rusage", ".endc"]
    result = run(setting, "osc_cap", "oscillator vtune capacitance", body)
    time, wave = read(setting, "osc_cap", ["outp", "outn", "current", "vtune"])
    farad = measure.step_capacitance(time, wave["outp"] - wave["outn"], wave["current"], wave["vtune"],
                                     loop.CAP_AT, loop.CAP_BEFORE, loop.CAP_AFTER)
    return farad, result


def measure_vmid(setting):
    """vmid at the bias block's operating point; it is a divider from the supply, so loads do not move it."""
    body = preamble(setting, top=False) + supplies() + driven("en", 1) + [
        "xbias en ivco idiv icp vmid vdd 0 bias", "rivco ivco 0 1k", "ridiv idiv 0 1k", "ricp icp 0 1k",
        ".control", "set num_threads=1", "op", "let vmid_v = v(vmid)", "print vmid_v", ".endc"]
    return values(run(setting, "vmid", "vmid operating point", body).log, ["vmid_v"])["vmid_v"]


# ------------------------------------------------------------------------------
# Pump
# ------------------------------------------------------------------------------

PUMP_INPUTS = ["up", "upb", "dn", "dnb", "t0", "t1", "t2"]

# Mirror diodes of the oscillator tail and the divider in place of those blocks
BIAS_LOADS = ["xlvco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16",
              "xldiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16"]


def pump_circuit(setting, vtune):
    """The pump and its bias block, every input through a kit buffer, with vtune held by a source."""
    lines = preamble(setting, top=False) + supplies() + driven("en", 1) + [
        "xbias en ivco idiv icp vmid vdd 0 bias", *BIAS_LOADS,
        "xcp up upb dn dnb vtune icp t0 t1 t2 vdd 0 cp",
        f"vtune vtune 0 dc {vtune:.5f} ac 0",
        "hsense sense 0 vtune 1",
    ]
    for name in PUMP_INPUTS:
        lines += driven(name, 0)
    return lines


def pump_levels(setting, up, down, trim):
    level = {"up": up, "upb": 1 - up, "dn": down, "dnb": 1 - down}
    level |= dict(zip(["t0", "t1", "t2"], bits(trim, 3)))
    return [f"alter vset_{name} dc = {level[name] * setting.vdd:g}" for name in PUMP_INPUTS]


def measure_pump(setting, vtune):
    """Up and down current at every trim code at vtune, and the output noise with both sides on.

    The source current is positive into vtune's source while the pump sources, so up reads
    i(vtune) and down its negative. The noise is the current through vtune's source, read as
    the voltage of a 1 ohm transresistance, with the detector's reset state on both sides.
    """
    body = pump_circuit(setting, vtune) + [".control", "set num_threads=1"]
    for trim in range(TRIM_CODES):
        body += pump_levels(setting, 1, 0, trim) + ["op", f"let up_{trim} = i(vtune)", f"print up_{trim}"]
        body += pump_levels(setting, 0, 1, trim) + ["op", f"let down_{trim} = -i(vtune)", f"print down_{trim}"]
    body += pump_levels(setting, 1, 1, PUMP_TRIM) + [
        "noise v(sense) vtune dec 10 1k 100meg", "setplot previous", "wrdata pump_noise.txt onoise_spectrum", ".endc"]
    result = run(setting, "pump", "pump currents and noise", body)
    found = values(result.log, [f"{side}_{trim}" for trim in range(TRIM_CODES) for side in ("up", "down")])
    up = [found[f"up_{trim}"] for trim in range(TRIM_CODES)]
    down = [found[f"down_{trim}"] for trim in range(TRIM_CODES)]
    mismatch_pct(up, down)
    frequency, wave = read(setting, "pump_noise", ["density"])
    return up, down, frequency, wave["density"] ** 2, result


# ------------------------------------------------------------------------------
# DTC and prescaler
# ------------------------------------------------------------------------------

# Codes 0 and 1023 and the pair across every unary segment boundary
DTC_CODES = [0] + [code for segment in range(1, 16) for code in (64 * segment - 1, 64 * segment)] + [1023]
DTC_LEAD = 6e-9
DTC_FIRST = 2e-9
DTC_STEP = 20e-12
CKPRE_TEST = 1.6e9


def dtc_circuit(setting, edges, codes):
    """The DTC fed by a kit inverter from a 50 ohm source, loaded by the detector and flop.

    Each code is set DTC_LEAD before its input edge through kit buffers, as the logic sets it.
    """
    vdd = setting.vdd
    falling = [(0.0, vdd)]
    for edge in edges:
        falling += [(edge - 25e-12, vdd), (edge + 25e-12, 0.0), (edge + 3e-9, 0.0), (edge + 3.05e-9, vdd)]
    lines = preamble(setting, top=False) + supplies() + [
        f"vsource source 0 {pwl(falling)}",
        "rsource source drive 50",
        "xdrive drive 0 0 vdd vdd in sky130_fd_sc_hd__inv_2",
        "cw_in in 0 5f",
        "xdtc in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 out vdd 0 dtc",
        "xpfd 0 out up upb dn dnb 0 vdd 0 pfd",
        "xbbpd 0 out q 0 0 0 0 0 0 vdd 0 bbpd",
        "cw_fb out 0 10f",
        ".ic v(xbbpd.decision)=0",
    ]
    starts = [0.0] + [edge - DTC_LEAD for edge in edges[1:]]
    for index in range(10):
        levels = [((code >> index) & 1) * vdd for code in codes]
        lines += [f"vset_c{index} set_c{index} 0 {pwl(stepped(levels, starts, 40e-12))}",
                  f"xset_c{index} set_c{index} 0 0 vlogic vlogic c{index} sky130_fd_sc_hd__buf_2"]
    return lines + [".options method=trap"]


def measure_dtc(setting):
    """Delay from the DTC input to its output at each of DTC_CODES, and the output edge's slope."""
    edges = [DTC_FIRST + index * PERIOD for index in range(len(DTC_CODES))]
    stop = edges[-1] + PERIOD / 2
    body = dtc_circuit(setting, edges, DTC_CODES) + [
        transient(stop, DTC_STEP), ".control", "set num_threads=1", "save in out", "run",
        "wrdata dtc.txt v(in) v(out)", "rusage", ".endc"]
    result = run(setting, "dtc", "DTC delay over its codes", body)
    time, wave = read(setting, "dtc", ["in", "out"])
    level = setting.vdd / 2
    inputs, outputs = crossings(time, wave["in"], level), crossings(time, wave["out"], level)
    if inputs.size != len(DTC_CODES):
        raise MeasureError(f"{inputs.size} input edges for {len(DTC_CODES)} codes")
    delays = measure.pair_edges(inputs, outputs, PERIOD)
    if np.any(delays <= 0):
        raise MeasureError("a DTC output edge comes before its input edge")
    return np.array(DTC_CODES), delays, float(np.median(slope(time, wave["out"], level))), result


# ------------------------------------------------------------------------------
# Detector reset pulse and flop threshold
# ------------------------------------------------------------------------------

# A short reference cycle, so that many skews fit in one run. The DTC sits at code 0, whose
# ramp recovers well within the low half of the cycle.
EDGE_PERIOD = 4e-9
EDGE_STEP = 10e-12
EDGE_FIRST = 2e-9
FLOP_CODES = (BBPD_MID, BBPD_MID + 16)
COARSE_SKEWS = np.arange(-45e-12, 45.1e-12, 15e-12)
FINE_POINTS = 6
# Guesses of the kit inverter's and the reference buffer's delays, which place the first
# cycles near zero skew; the runs measure the true skew of every cycle.
GUESS_INVERTER = 35e-12
GUESS_BUFFER = 80e-12
PFD_CLEAR = [".ic v(xpfd.qup)=0 v(xpfd.qdn)=0", ".ic v(xpfd.xffup.a_1108_47#)=0 v(xpfd.xffdn.a_1108_47#)=0"]


def edge_circuit(setting, reference, divider, trims, vtune):
    """Reference buffer and DTC edges into the detector, pump and flop, as in the loop.

    reference and divider are the source edges; trims is the flop's trim code in each cycle.
    Both sources are 50 ohm with 50 ps edges, and the DTC is fed through a kit inverter.
    """
    vdd = setting.vdd
    half = EDGE_PERIOD / 2
    ref_points = [(0.0, 0.0)]
    for edge in reference:
        ref_points += [(edge - 25e-12, 0.0), (edge + 25e-12, vdd), (edge + half - 25e-12, vdd), (edge + half + 25e-12, 0.0)]
    div_points = [(0.0, vdd)]
    for edge in divider:
        div_points += [(edge - 25e-12, vdd), (edge + 25e-12, 0.0), (edge + half - 25e-12, 0.0), (edge + half + 25e-12, vdd)]
    lines = preamble(setting, top=False) + supplies() + driven("en", 1) + [
        f"vref refsrc 0 {pwl(ref_points)}", "rref refsrc refin 50",
        "xrefbuf refin refck vdd 0 refbuf",
        "xreflog refck 0 0 vdd vdd refck_logic sky130_fd_sc_hd__buf_2",
        f"vdiv divsrc 0 {pwl(div_points)}", "rdiv divsrc divdrv 50",
        "xdivin divdrv 0 0 vdd vdd divout sky130_fd_sc_hd__inv_2",
        "xdtc divout 0 0 0 0 0 0 0 0 0 0 fb vdd 0 dtc",
        "xpfd refck fb up upb dn dnb 0 vdd 0 pfd",
        "xbias en ivco idiv icp vmid vdd 0 bias", *BIAS_LOADS,
        "xcp up upb dn dnb vtune icp t0 t1 t2 vdd 0 cp",
        *[line for index, bit in enumerate(bits(PUMP_TRIM, 3)) for line in driven(f"t{index}", bit)],
        f"vtune vtune 0 {vtune:.5f}",
        "xbbpd refck fb q o0 o1 o2 o3 o4 o5 vdd 0 bbpd",
        "xqlog q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2",
        "cw_refck refck 0 12f", "cw_fb fb 0 10f", "cw_divout divout 0 5f",
        "cw_up up 0 3f", "cw_upb upb 0 3f", "cw_dn dn 0 3f", "cw_dnb dnb 0 3f",
        *PFD_CLEAR, ".ic v(xbbpd.decision)=0",
    ]
    starts = [0.0] + [edge - 1.5e-9 for edge in reference[1:]]
    for index in range(6):
        levels = [((trim >> index) & 1) * vdd for trim in trims]
        lines += [f"vset_o{index} set_o{index} 0 {pwl(stepped(levels, starts))}",
                  f"xset_o{index} set_o{index} 0 0 vlogic vlogic o{index} sky130_fd_sc_hd__buf_2"]
    return lines + [".options method=trap"]


def edge_run(setting, name, skews, trims, vtune, shift):
    """One cycle for each (skew, trim): pin skew, flop decision and detector overlap of each cycle.

    shift is the guessed pin skew at zero source skew, which is taken off every source skew.
    """
    reference = [EDGE_FIRST + index * EDGE_PERIOD for index in range(len(skews))]
    divider = [edge + skew - shift for edge, skew in zip(reference, skews)]
    stop = reference[-1] + EDGE_PERIOD
    body = edge_circuit(setting, reference, divider, trims, vtune) + [
        transient(stop, EDGE_STEP), ".control", "set num_threads=1", "save refin refck fb upb dn q", "run",
        f"wrdata {name}.txt v(refin) v(refck) v(fb) v(upb) v(dn) v(q)", "rusage", ".endc"]
    result = run(setting, name, "detector and flop edges", body)
    time, wave = read(setting, name, ["refin", "refck", "fb", "upb", "dn", "q"])
    level = setting.vdd / 2
    refin, refck = crossings(time, wave["refin"], level), crossings(time, wave["refck"], level)
    if refck.size != len(skews) or refin.size != len(skews):
        raise MeasureError(f"{refck.size} reference edges for {len(skews)} cycles")
    pins = measure.pair_edges(refck, crossings(time, wave["fb"], level), EDGE_PERIOD)
    decisions = np.interp(refck + EDGE_PERIOD - 0.1e-9, time, wave["q"]) > level
    # The pump's output switches conduct while upb is low and dn is high; up and dnb
    # drive its dump switches over a shorter window inside that one.
    pulses = overlaps(time, setting.vdd - wave["upb"], wave["dn"], level, EDGE_PERIOD)
    return refck, pins, decisions, pulses, float(np.median(refck - refin)), result


def reset_at_zero(reference, pins, pulses, within=10e-12):
    """The detector's overlap in the cycle whose pin skew is nearest zero.

    pulses holds (up rise, overlap) rows, and the row taken is the one that starts nearest
    that cycle's reference edge.
    """
    pins = np.asarray(pins, float)
    nearest = int(np.argmin(np.abs(pins)))
    if abs(pins[nearest]) > within:
        raise MeasureError(f"no cycle came within {within * 1e12:g} ps of zero skew "
                           f"(nearest {pins[nearest] * 1e12:.1f} ps)")
    row = int(np.argmin(np.abs(pulses[:, 0] - reference[nearest])))
    if abs(pulses[row, 0] - reference[nearest]) > EDGE_PERIOD / 4:
        raise MeasureError("no detector pulse belongs to the cycle nearest zero skew")
    return float(pulses[row, 1])


def threshold(pins, decisions):
    """Pin skew at which the flop's decision turns from 1 (fb first) to 0, with its bracket."""
    order = np.argsort(pins)
    pins, decisions = np.asarray(pins, float)[order], np.asarray(decisions, bool)[order]
    if not decisions[0] or decisions[-1]:
        raise MeasureError("the skews do not bracket the flop's threshold")
    turn = int(np.argmin(decisions))
    if np.any(decisions[turn:]) or not np.all(decisions[:turn]):
        raise MeasureError(f"the flop's decisions are not monotonic in skew: {decisions.astype(int)}")
    return (pins[turn - 1] + pins[turn]) / 2, pins[turn - 1], pins[turn]


def measure_edges(setting, vtune, shift):
    """Reset pulse of the detector with the DTC edge on fb, the reference buffer delay, and the flop."""
    # Coarse pass at both trim codes
    skews = [skew for _ in FLOP_CODES for skew in COARSE_SKEWS]
    trims = [code for code in FLOP_CODES for _ in COARSE_SKEWS]
    reference, pins, decisions, pulses, buffer_delay, first = edge_run(setting, "edges_coarse", skews, trims, vtune,
                                                                        shift)
    reset = reset_at_zero(reference, pins, pulses)
    count = len(COARSE_SKEWS)
    brackets = [threshold(pins[index * count:(index + 1) * count], decisions[index * count:(index + 1) * count])
                for index in range(len(FLOP_CODES))]

    # Fine pass inside each bracket, on the same source-to-pin offset. Each trim code starts
    # with a thrown-away cycle 10 ps below its bracket, so that every counted cycle follows a
    # decision made the way the coarse pass made it. At the fast corner the first cycle after
    # the change from the lower code decided against the coarse bracket.
    offset = float(np.median(np.asarray(pins) - np.asarray(skews)))
    skews, trims = [], []
    for code, (_, low, high) in zip(FLOP_CODES, brackets):
        fine = list(np.linspace(low - 1e-12, high + 1e-12, FINE_POINTS) - offset)
        skews += [fine[0] - 10e-12] + fine
        trims += [code] * (FINE_POINTS + 1)
    _, pins, decisions, _, _, second = edge_run(setting, "edges_fine", skews, trims, vtune, shift)
    group = FINE_POINTS + 1
    found = [threshold(pins[index * group + 1:(index + 1) * group],
                       decisions[index * group + 1:(index + 1) * group])[0] for index in range(len(FLOP_CODES))]
    step = (found[1] - found[0]) / (FLOP_CODES[1] - FLOP_CODES[0])
    return reset, buffer_delay, found[0], step, (first, second)


# ------------------------------------------------------------------------------
# Edge jitter of the DTC ramp and the prescaler output
# ------------------------------------------------------------------------------

# Copies of the devices that set each edge, with their drawn sizes: the DTC's discharge
# nfet, and the prescaler's output inverter loaded by the DTC input and its wire.
JITTER_DEVICES = [
    "xmdis ramp vdd 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=0.3 ad=0.812 as=0.812 pd=6.18 ps=6.18",
    "xmoutp out in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58",
    "xmoutn out in 0 0 sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58",
    "xloadp 0 out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "xloadn 0 out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "cw_out out 0 6.4f",
]


def measure_jitter(setting, ramp_s):
    """Random edge jitter of the DTC and of the divider output, from .noise at the edge's bias point.

    The DTC's error is the discharge current's noise integrated over a ramp of ramp_s, at
    the ramp's midpoint. The divider's is the output noise of the prescaler's output inverter
    held at its switching point, over the slope of its own edge. These are estimates.
    """
    vdd = setting.vdd
    body = preamble(setting, top=False) + ["vdd vdd 0 {vdd}", *JITTER_DEVICES,
        f"vramp ramp 0 dc {vdd / 2:g} ac 0", "hsense sense 0 vramp 1",
        f"vin in 0 dc {vdd / 2:g} ac 0 pwl(0 0 1n 0 1.05n {vdd:g})",
        ".control", "set num_threads=1",
        f"dc vin 0 {vdd:g} 1m", "let crossing = v(out) - {0:g}".format(vdd / 2),
        "meas dc trip when crossing=0", "print trip", "alter vin dc = $&trip", "op",
        "let ramp_amps = -i(vramp)", "print ramp_amps",
        "noise v(sense) vramp dec 10 10k 100g", "setplot previous", "wrdata jitter_ramp.txt onoise_spectrum",
        "noise v(out) vin dec 10 10k 100g", "setplot previous", "wrdata jitter_output.txt onoise_spectrum",
        "tran 1p 2n", "wrdata jitter_edge.txt v(out)", ".endc"]
    result = run(setting, "jitter", "edge noise at the bias points", body)
    found = values(result.log, ["trip", "ramp_amps"])
    frequency, ramp = read(setting, "jitter_ramp", ["density"])
    dtc = ramp_jitter(frequency, ramp["density"] ** 2, found["ramp_amps"], ramp_s)
    frequency, output = read(setting, "jitter_output", ["density"])
    time, edge = read(setting, "jitter_edge", ["out"])
    falling = slope(time, edge["out"], vdd / 2, "fall")
    divider = edge_jitter(frequency, output["density"] ** 2, float(falling[0]))
    return dtc, divider, result


# ------------------------------------------------------------------------------
# Edge jitter of the divide-by-2 and the phase buffers
# ------------------------------------------------------------------------------

# The stages that time the rising edge of ck0: the I latch (i_p rising as q_p falls), its
# converter (conv0 falling), then square0 rising, predrive0 falling and ck0 rising. A stage
# holds every device of the iqdiv cell whose channel, body or ends touch one of its own nets,
# and the gates on its output as loads, so the schematic and the extracted netlist (whose
# devices are renumbered, with wiring capacitors) give the same stages. Its input step is in
# CML swings for a differential input and in vdd for the others. The tails mirror the cell's
# diode, fed with its 100 uA.
OUTPUT_STAGES = {
    "latch": {"nets": ["ibias", "i_tail", "i_track", "i_hold", "i_p", "i_n"], "held": ["clkp", "clkn"],
              "input": ("q_p", "q_n"), "step": (1, -1), "output": ("i_p", "i_n"), "edge": "rise"},
    "converter": {"nets": ["ibias", "convtail0", "mirror0", "conv0"], "held": [],
                  "input": ("i_p", "i_n"), "step": (-1, 1), "output": ("conv0",), "edge": "fall"},
    "square": {"nets": ["square0"], "held": [],
               "input": ("conv0",), "step": (1, 0), "output": ("square0",), "edge": "rise"},
    "predrive": {"nets": ["predrive0"], "held": [],
                 "input": ("square0",), "step": (0, 1), "output": ("predrive0",), "edge": "fall"},
    "driver": {"nets": ["ck0"], "held": [],
               "input": ("predrive0",), "step": (1, 0), "output": ("ck0",), "edge": "rise"},
}
OUTPUT_LOAD_FF = 200
CML_SWING = 0.7                               # the latch's differential swing, V, as the cell is sized
CLOCK_OVERDRIVE = 0.3                         # track pair held on, hold pair off
RAILS = ("vdd", "vss")


def cell_body(netlist_text, cell):
    """The device lines of a subcircuit, continuation lines joined and comments dropped."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist_text)
    if not match:
        raise MeasureError(f"the netlist holds no cell {cell}")
    lines = []
    for line in match[0].splitlines()[1:-1]:
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"cell {cell} starts with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(" ".join(line.split()))
    return lines


def device_terminals(line):
    """A device line's kind (mos, two-terminal or other) and its nodes."""
    words = line.split()
    if words[0][0] in "xX":
        bare = [word for word in words[1:] if "=" not in word]
        model, nodes = bare[-1].lower(), bare[:-1]
        if "fet" in model:
            if len(nodes) != 4:
                raise MeasureError(f"a transistor without four nodes: {line}")
            return "mos", nodes
        return "other", nodes
    if words[0][0] in "cCrR" and len(words) >= 4:
        return "passive", words[1:3]
    raise MeasureError(f"a device line that the stage reader does not know: {line}")


def gate_load(line):
    """A device line kept as the gate load of its gate node alone: drain, source and body on its rail."""
    words = line.split()
    rail = "vdd" if "pfet" in line.lower() else "vss"
    model_at = max(index for index, word in enumerate(words) if "=" not in word)
    return " ".join([f"{words[0]}_load", rail, words[2], rail, rail, *words[model_at:]])


def stage_lines(netlist_text, cell, stage):
    """The lines of one stage of a cell: its devices, and the gates on its output as loads.

    A device belongs to the stage when a node other than a transistor's gate is one of the
    stage's nets. Nodes outside the stage's nets, its inputs, held nets and the rails go to
    vss, so a coupling capacitor to another part of the cell counts as a load to ground.
    """
    own = {net.lower() for net in stage["nets"]}
    outputs = {net.lower() for net in stage["output"]}
    kept = own | {net.lower() for net in [*stage["input"], *stage["held"], *RAILS]}
    devices, loads = [], []
    for line in cell_body(netlist_text, cell):
        kind, nodes = device_terminals(line)
        lowered = [node.lower() for node in nodes]
        channel = [lowered[0], *lowered[2:]] if kind == "mos" else lowered
        if any(node in own for node in channel):
            words = line.split()
            mapped = [node if node in kept else "vss" for node in lowered]
            devices.append(" ".join([words[0], *mapped, *words[1 + len(nodes):]]))
        elif kind == "mos" and lowered[1] in outputs:
            loads.append(gate_load(line))
    if not devices or not loads:
        raise MeasureError(f"cell {cell} gives the stage on {', '.join(sorted(own))} "
                           f"{len(devices)} devices and {len(loads)} loads")
    return devices + loads


def stage_jitter(setting, name, stage, netlist_text):
    """rms jitter of one stage's edge: output noise at its switching point over its own edge's slope.

    The input is held where the output crosses mid-swing (zero for a differential output), and
    .noise gives the output's density there; a step on the input gives the edge. Like the
    prescaler's, the estimate takes the stage's gain at the balance point over the whole
    noise band, so it errs high.
    """
    vdd = setting.vdd
    lines = stage_lines(netlist_text, "iqdiv", stage)
    body = preamble(setting, top=False) + ["vdd vdd 0 {vdd}", "vground vss 0 dc 0", *lines]
    if "ibias" in stage["nets"]:
        body += ["iref vdd ibias dc 100u"]
    if "clkp" in stage["held"]:
        body += [f"vclkp clkp 0 dc {0.7 * vdd + CLOCK_OVERDRIVE:g}", f"vclkn clkn 0 dc {0.7 * vdd - CLOCK_OVERDRIVE:g}"]
    if stage["output"][0] == "ck0":
        body += [f"cload ck0 0 {OUTPUT_LOAD_FF}f"]

    start, stop = stage["step"]
    if len(stage["input"]) == 2:
        # A differential input steps across the CML swing about the latch's own common mode
        start, stop = start * CML_SWING, stop * CML_SWING
        positive, negative = stage["input"]
        body += [f"vin vd 0 dc 0 ac 0 pwl(0 {start:g} 1n {start:g} 1.05n {stop:g})",
                 f"vcm cm 0 dc {vdd - CML_SWING / 2:g}",
                 f"ep {positive} cm vd 0 0.5", f"en {negative} cm vd 0 -0.5"]
    else:
        start, stop = start * vdd, stop * vdd
        body += [f"vin {stage['input'][0]} 0 dc {vdd / 2:g} ac 0 pwl(0 {start:g} 1n {start:g} 1.05n {stop:g})"]
    sweep = (min(start, stop), max(start, stop))

    output = stage["output"]
    probe = f"v({output[0]},{output[1]})" if len(output) == 2 else f"v({output[0]})"
    level = 0.0 if len(output) == 2 else vdd / 2
    body += [".control", "set num_threads=1",
             f"dc vin {sweep[0]:g} {sweep[1]:g} 1m", f"let crossing = {probe} - {level:g}",
             "meas dc trip when crossing=0", "print trip", "alter vin dc = $&trip", "op",
             f"noise {probe} vin dec 10 10k 100g", "setplot previous", f"wrdata {name}_noise.txt onoise_spectrum",
             "tran 1p 2n", f"wrdata {name}_edge.txt {probe}", ".endc"]
    result = run(setting, name, f"{name} stage noise at its switching point", body)
    values(result.log, ["trip"])
    frequency, noise = read(setting, f"{name}_noise", ["density"])
    time, edge = read(setting, f"{name}_edge", ["out"])
    # slope() reads a window relative to the level, so a differential edge is lifted by vdd
    shifted, at = (edge["out"] + vdd, vdd) if level == 0 else (edge["out"], level)
    steep = slope(time, shifted, at, stage["edge"], span=0.05)
    return edge_jitter(frequency, noise["density"] ** 2, float(np.median(steep))), result


def output_jitter(setting):
    """Random jitter of the ck0 rising edge from the divide-by-2 and its buffers, and of each stage.

    The stages are independent, so their jitter adds in power. Every other phase has the same
    stages. These are estimates.
    """
    text = setting.netlist.read_text()
    stages = {name: stage_jitter(setting, f"output_{name}", stage, text)[0] for name, stage in OUTPUT_STAGES.items()}
    return math.sqrt(sum(value ** 2 for value in stages.values())), stages, None


# ------------------------------------------------------------------------------
# Filter
# ------------------------------------------------------------------------------

def measure_filter(setting, vmid):
    """R1, C1, the hold switch's resistance and the vtune node's capacitance outside the oscillator.

    The pump (off, at PUMP_TRIM), the filter with hold low and the top level's vtune wire sit on
    vtune as in the loop, with vtune held at vmid by a source. R1, C1 and the node capacitance
    (pump, R1 and hold switch junctions and the wire) come from a fit to the node's admittance,
    as the loop bench fits it. With hold high and vtune 10 mV above vmid, the current through
    the switches gives their on-resistance.
    """
    levels = dict(zip(["t0", "t1", "t2"], bits(PUMP_TRIM, 3))) | {"up": 0, "upb": 1, "dn": 0, "dnb": 1}
    body = preamble(setting, top=False) + supplies() + driven("en", 1) + [
        "xbias en ivco idiv icp vmid vdd 0 bias", *BIAS_LOADS,
        *[line for name, level in levels.items() for line in driven(name, level)],
        "xcp up upb dn dnb vtune icp t0 t1 t2 vdd 0 cp",
        "xlpf vtune hold vmid 0 lpf",
        f"cw_vtune vtune 0 {loop.wire_on_vtune():.4e}",
        f"vtune vtune 0 dc {vmid:.5f} ac 1", "vhold hold 0 dc 0",
        ".control", "set num_threads=1",
        "ac dec 20 1k 1g", "wrdata filter_ac.txt real(i(vtune)) imag(i(vtune))", "destroy all",
        f"alter vtune dc = {vmid + 0.01:.5f}", "alter vhold dc = {0:g}".format(setting.vdd), "op",
        "let hold_ohm = -0.01/i(vtune)", "print hold_ohm", ".endc"]
    result = run(setting, "filter", "filter values and the vtune node", body)
    hold = values(result.log, ["hold_ohm"])["hold_ohm"]
    hertz, wave = read(setting, "filter_ac", ["real", "imag"])
    r1, c1, rest = measure.filter_fit(hertz, -(wave["real"] + 1j * wave["imag"]), loop.FILTER_LOW,
                                      loop.FILTER_MIDDLE, loop.FILTER_HIGH, loop.FILTER_RANGE, loop.FILTER_FIT)
    if not hold > 0:
        raise MeasureError(f"the hold switches read {hold:g} ohm")
    return r1, c1, hold, rest, result


# ------------------------------------------------------------------------------
# Oscillator phase noise
# ------------------------------------------------------------------------------

KICKS = 24
KICK_CHARGE = 20e-15
KICK_WIDTH = 10e-12
KICK_FIRST = 4e-9
KICK_SETTLE = 2e-9
KICK_WINDOW = 1.3e-9
NOISE_PHASES = 8
VCO_OFFSETS = np.geomspace(10e3, 50e6, 15)


def kick_times(period):
    """Kick times that step through the cycle by 1/KICKS of a period, about KICK_SETTLE + KICK_WINDOW apart."""
    spacing = (math.ceil((KICK_SETTLE + KICK_WINDOW) / period) + 1 / KICKS) * period
    return [KICK_FIRST + KICK_WINDOW + index * spacing for index in range(KICKS)]


def measure_isf(setting, common, band, vtune, frequency):
    """Time shift per coulomb of a differential charge kick across the tank, over the cycle."""
    kicks = kick_times(1 / frequency)
    peak = 2 * KICK_CHARGE / KICK_WIDTH
    points = [(0.0, 0.0)]
    for kick in kicks:
        points += [(kick, 0.0), (kick + KICK_WIDTH / 2, peak), (kick + KICK_WIDTH, 0.0)]
    stop = kicks[-1] + KICK_SETTLE + KICK_WINDOW
    body = loop.oscillator_circuit(setting, common, f"dc {vtune:.5f}")[:-1] + [
        f"ikickp 0 outp {pwl(points)}", f"ikickn outn 0 {pwl(points)}",
        transient(stop, loop.MAX_STEP), ".control", "set num_threads=1", *loop.band_bits(setting, band), "run",
        "wrdata isf.txt v(outp)-v(outn) (v(outp)+v(outn))/2", "rusage", ".endc"]
    result = run(setting, "isf", "oscillator impulse sensitivity", body)
    time, wave = read(setting, "isf", ["tank", "common"])
    phases, shifts = kick_shifts(time, wave["tank"], kicks, KICK_CHARGE, KICK_SETTLE, KICK_WINDOW)
    late = time > KICK_FIRST
    amplitude = float((wave["tank"][late].max() - wave["tank"][late].min()) / 2)
    return phases, shifts, amplitude, float(np.mean(wave["common"][late])), result


def measure_tank_noise(setting, band, vtune, common, amplitude, phases, name="tank_noise"):
    """Differential noise current into the held tank nodes at bias points across the cycle.

    The tank nodes are held by sources at cm plus and minus half the differential swing of
    each phase, and the noise of half the difference of their currents is read. The coil is
    held apart at 0 V, because across the held nodes it would carry the swing as DC; its own
    noise joins the sum there. Returns the
    frequencies and one density (A^2/Hz) per phase.
    """
    body = loop.oscillator_circuit(setting, common, f"dc {vtune:.5f}")[:-1]
    # The divider's latch start goes in as a nodeset. Without it the operating point of the
    # band 19 point at fast found no solution, and ngspice fell back to a transient op that ran on.
    body = [".nodeset" + line[3:] if line.startswith(".ic v(xiq") else line for line in body
            if not line.startswith((".ic v(outp)", "xcoil"))]
    body += ["voutp outp 0 dc 1 ac 0", "voutn outn 0 dc 1 ac 0",
             "xcoil coilp coiln 0 coil", "vcoilp coilp 0 dc 0", "vcoiln coiln 0 dc 0",
             "bsense sense 0 v = 0.5*(i(voutp) - i(voutn) + i(vcoilp) - i(vcoiln))",
             ".control", "set num_threads=1", *loop.band_bits(setting, band)]
    for number, phase in enumerate(phases):
        swing = amplitude / 2 * math.sin(2 * math.pi * phase)
        body += [f"alter voutp dc = {common + swing:.5f}", f"alter voutn dc = {common - swing:.5f}", "op",
                 "noise v(sense) voutp dec 10 10k 10g", "setplot previous",
                 f"wrdata {name}_{number}.txt onoise_spectrum", "destroy all"]
    result = run(setting, name, "tank noise at the cycle's bias points", body + ["rusage", ".endc"])
    densities = []
    for number in range(len(phases)):
        frequency, wave = read(setting, f"{name}_{number}", ["density"])
        densities.append(wave["density"] ** 2)
    return frequency, np.array(densities), result


def oscillator_noise(isf_phase, isf_shift, noise_frequency, densities, noise_phases, carrier):
    """Phase noise at VCO_OFFSETS from the ISF and the tank noise at the cycle's bias points.

    The white density is read at the carrier. The flicker part at an offset is what the
    density there holds above its value at 100 MHz, where the low-frequency noise is flat.
    """
    densities = np.asarray(densities, float)
    shift_at = np.interp(noise_phases, isf_phase, isf_shift, period=1.0)
    white = np.array([np.interp(np.log(carrier), np.log(noise_frequency), row) for row in densities])
    floor = np.array([np.interp(np.log(100e6), np.log(noise_frequency), row) for row in densities])

    def flicker_at(offset, _):
        level = np.array([np.interp(np.log(offset), np.log(noise_frequency), row) for row in densities])
        return np.clip(level - floor, 0.0, None)

    return phase_noise(VCO_OFFSETS, carrier, noise_phases, shift_at, white, flicker_at)


# ------------------------------------------------------------------------------
# Prescaler timing
# ------------------------------------------------------------------------------

# mc is sampled by flop 1 at the third clock edge of the last quarter, 14 periods after the
# output edge, as the prescaler cell is built; the model takes it from there.
MC_SAMPLE_PERIODS = 14.0


def measure_divider(setting):
    """Delay from the ckpre rising edge that retimes the prescaler output to that output's edge."""
    half = 0.5 / CKPRE_TEST
    body = preamble(setting, top=False) + supplies() + [
        f"vclock clock 0 pulse({setting.vdd:g} 0 0 40p 40p {half - 40e-12:.4e} {2 * half:.4e})",
        "xclock clock 0 0 vdd vdd ck sky130_fd_sc_hd__inv_4", "cw_ck ck 0 8f",
        *driven("mc", 1),
        "xprescaler ck mc out vdd 0 prescaler",
        ".ic " + loop.PRESCALER_START.format("xprescaler"),
        "xdtcinp inverted out vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdtcinn inverted out 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        "cw_out out 0 6.5f", ".options method=trap", transient(25e-9, 5e-12),
        ".control", "set num_threads=1", "save ck out", "run", "wrdata divider.txt v(ck) v(out)", "rusage", ".endc"]
    result = run(setting, "divider", "prescaler clock to output", body)
    time, wave = read(setting, "divider", ["ck", "out"])
    level = setting.vdd / 2
    clocks, outputs = crossings(time, wave["ck"], level), crossings(time, wave["out"], level)
    outputs = outputs[outputs > clocks[0]]
    if outputs.size < 2:
        raise MeasureError(f"{outputs.size} prescaler output edges in 25 ns")
    delays = [edge - clocks[clocks < edge][-1] for edge in outputs]
    if max(delays) - min(delays) > 2e-12:
        raise MeasureError(f"the prescaler's clock-to-output delay varies by more than 2 ps: {delays}")
    return float(np.mean(delays)), result


# ------------------------------------------------------------------------------
# Flop noise
# ------------------------------------------------------------------------------

# A copy of the flop's clock path at the mid trim code (bit 5 set), ending in the sample
# inverter's gate. The data path is a copy of it, so the flop's noise is taken as twice its
# power.
FLOP_PATH = [
    "xckn drive ckin 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    "xckp drive ckin vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58",
    "xckr drive trim 0 sky130_fd_pr__res_xhigh_po w=2.85 l=8.16",
    "cw_trim trim 0 3f",
    "xload5 0 trim 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 nf=32 ad=1.9488 as=2.0706 pd=22.72 ps=24.14",
    "xloads vdd trim vdd 0 sky130_fd_pr__nfet_01v8 w=12.18 l=0.15 nf=29 ad=1.7661 as=1.8879 pd=20.59 ps=22.01",
    "xsamplen sample trim 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
    "xsamplep sample trim vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58",
]


def flop_noise(setting):
    """Input-referred rms noise of the flop, estimated from its clock path.

    When trim crosses the sample threshold its driver has already switched, so the bias point
    is the driver held on with trim discharged, where the noise at trim is the RC node's own.
    It is integrated and divided by trim's slope, and the data path adds the same again.
    """
    vdd = setting.vdd
    body = preamble(setting, top=False) + ["vdd vdd 0 {vdd}", *FLOP_PATH,
        f"vin ckin 0 dc {vdd / 2:g} ac 0 pwl(0 0 1n 0 1.05n {vdd:g})",
        ".control", "set num_threads=1", f"alter vin dc = {vdd:g}", "op",
        "noise v(trim) vin dec 10 10k 100g", "setplot previous", "wrdata flop_noise.txt onoise_spectrum",
        "tran 1p 2n", "wrdata flop_edge.txt v(trim)", ".endc"]
    run(setting, "flop_noise", "flop clock path noise", body)
    frequency, output = read(setting, "flop_noise", ["density"])
    time, edge = read(setting, "flop_edge", ["trim"])
    falling = slope(time, edge["trim"], vdd / 2, "fall")
    return math.sqrt(2) * edge_jitter(frequency, output["density"] ** 2, float(falling[0]))
