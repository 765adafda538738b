# ==============================================================================
# blocks.py  Block measurements for the loop model
# ==============================================================================

import math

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
# Tuning points over the varactor's range, with vmid (near 0.9 V) in the middle
TUNE_POINTS = (0.55, 0.70, None, 1.10, 1.25)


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


def lock_vtune(tune_v, curve_hz, target):
    """vtune at which a rising tuning curve reaches target, or None where it lies outside the curve."""
    tune_v, curve_hz = np.asarray(tune_v, float), np.asarray(curve_hz, float)
    if tune_v.size < 2 or tune_v.shape != curve_hz.shape or np.any(np.diff(curve_hz) <= 0):
        raise MeasureError("a tuning curve must rise with vtune")
    if not curve_hz[0] <= target <= curve_hz[-1]:
        return None
    return float(np.interp(target, curve_hz, tune_v))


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

def oscillator_points(setting, name, points, common):
    """Frequency at each (band, vtune) point, with the oscillator loaded as in the loop.

    The bank's plates are biased through 100 kohm, so a band change takes tens of ns to
    settle in a transient. Each point therefore starts from its own operating point, in one
    ngspice session, and counts OSC_CYCLES cycles after OSC_SKIP.
    """
    body = loop.oscillator_circuit(setting, common)[:-1] + [transient(OSC_STOP, loop.MAX_STEP), ".control",
                                                            "set num_threads=1"]
    for number, (band, vtune) in enumerate(points):
        body += loop.band_bits(setting, band) + [
            f"alter vtune dc = {vtune:.5f}", "run", "let tank = v(outp) - v(outn)",
            f"meas tran first when tank=0 rise={OSC_SKIP}",
            f"meas tran last when tank=0 rise={OSC_SKIP + OSC_CYCLES}",
            f"let hz_{number} = {OSC_CYCLES}/(last - first)",
            "let middle = (v(outp) + v(outn))/2",
            f"meas tran common_{number} avg middle from=$&first to=$&last",
            f"print hz_{number} common_{number}", "destroy all"]
    result = run(setting, name, "oscillator points", body + ["rusage", ".endc"])
    names = [f"{kind}_{number}" for number in range(len(points)) for kind in ("hz", "common")]
    found = values(result.log, names)
    hertz = np.array([found[f"hz_{number}"] for number in range(len(points))])
    common = float(np.mean([found[f"common_{number}"] for number in range(len(points))]))
    return hertz, common, result


def measure_oscillator(setting, common=loop.COMMON_MODE_GUESS):
    """Band frequencies at vmid, tuning curves of the bands in use, and the vtune-node charge per volt."""
    from model.params import Oscillator

    # Bands at vmid
    vmid = measure_vmid(setting)
    band_hz, common, _ = oscillator_points(setting, "osc_bands", [(band, vmid) for band in range(BANDS)], common)
    if np.any(np.diff(band_hz) >= 0):
        raise MeasureError(f"band frequencies do not fall with the band code: {band_hz}")

    # Tuning curves of the bands that the ratio range picks
    used = sorted({int(band) for band in band_choice(band_hz, oscillator_hz(RATIOS))})
    tune_v = [vmid if point is None else point for point in TUNE_POINTS]
    if np.any(np.diff(tune_v) <= 0):
        raise MeasureError(f"vmid {vmid:.3f} V lies outside the tuning points {TUNE_POINTS}")
    points = [(band, vtune) for band in used for point, vtune in zip(TUNE_POINTS, tune_v) if point is not None]
    found, common, _ = oscillator_points(setting, "osc_tune", points, common)
    tune_hz, others = {}, iter(found)
    for band in used:
        tune_hz[band] = [float(band_hz[band]) if point is None else float(next(others)) for point in TUNE_POINTS]
        if np.any(np.diff(tune_hz[band]) <= 0):
            raise MeasureError(f"band {band} does not rise with vtune: {tune_hz[band]}")

    # Charge per volt on vtune at the nominal lock point
    band = int(band_choice(band_hz, oscillator_hz(NOMINAL_RATIO))[0])
    vtune = lock_vtune(tune_v, tune_hz[band], oscillator_hz(NOMINAL_RATIO))
    if vtune is None:
        raise MeasureError(f"band {band} does not reach {oscillator_hz(NOMINAL_RATIO) / 1e9:.4f} GHz")
    farad = loop.tune_capacitance(setting, band, vtune, common)
    return Oscillator(vmid=vmid, band_hz=[float(value) for value in band_hz], tune_v=tune_v, tune_hz=tune_hz,
                      vtune_farad=float(farad)), common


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
# Filter
# ------------------------------------------------------------------------------

def measure_filter(setting, vmid):
    """R1 and C1 from the filter's impedance at two frequencies, and the hold switch's resistance.

    With hold low the filter is R1 in series with C1, so the real part of its impedance is R1
    and the imaginary part gives C1. With hold high and vtune 10 mV above vmid, the current
    through the switch gives its on-resistance.
    """
    body = preamble(setting, top=False) + ["vdd vdd 0 {vdd}", "xlpf vtune hold vmid 0 lpf",
        "vtune vtune 0 dc 0.9 ac 1", "vhold hold 0 dc 0", f"vmid vmid 0 dc {vmid:.5f}",
        ".control", "set num_threads=1", "ac lin 1 100k 100k",
        "let z = -1/i(vtune)", "let r1 = real(z)", "let c1 = -1/(2*pi*100e3*imag(z))", "print r1 c1",
        f"alter vtune dc = {vmid + 0.01:.5f}", "alter vhold dc = {0:g}".format(setting.vdd), "op",
        "let hold_ohm = -0.01/i(vtune)", "print hold_ohm", ".endc"]
    result = run(setting, "filter", "filter values", body)
    found = values(result.log, ["r1", "c1", "hold_ohm"])
    if min(found.values()) <= 0:
        raise MeasureError(f"a filter value is not positive: {found}")
    return found["r1"], found["c1"], found["hold_ohm"], result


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


def measure_tank_noise(setting, band, vtune, common, amplitude, phases):
    """Differential noise current into the held tank nodes at bias points across the cycle.

    The tank nodes are held by sources at cm plus and minus half the differential swing of
    each phase, and the noise of half the difference of their currents is read. The coil is
    held apart at 0 V, because across the held nodes it would carry the swing as DC; its own
    noise joins the sum there. Returns the
    frequencies and one density (A^2/Hz) per phase.
    """
    body = loop.oscillator_circuit(setting, common, f"dc {vtune:.5f}")[:-1]
    body = [line for line in body if not line.startswith((".ic v(outp)", ".ic v(xiq", "xcoil"))]
    body += ["voutp outp 0 dc 1 ac 0", "voutn outn 0 dc 1 ac 0",
             "xcoil coilp coiln 0 coil", "vcoilp coilp 0 dc 0", "vcoiln coiln 0 dc 0",
             "bsense sense 0 v = 0.5*(i(voutp) - i(voutn) + i(vcoilp) - i(vcoiln))",
             ".control", "set num_threads=1", *loop.band_bits(setting, band)]
    for number, phase in enumerate(phases):
        swing = amplitude / 2 * math.sin(2 * math.pi * phase)
        body += [f"alter voutp dc = {common + swing:.5f}", f"alter voutn dc = {common - swing:.5f}", "op",
                 "noise v(sense) voutp dec 10 10k 10g", "setplot previous",
                 f"wrdata tank_noise_{number}.txt onoise_spectrum", "destroy all"]
    result = run(setting, "tank_noise", "tank noise at the cycle's bias points", body + ["rusage", ".endc"])
    densities = []
    for number in range(len(phases)):
        frequency, wave = read(setting, f"tank_noise_{number}", ["density"])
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
