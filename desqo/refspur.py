# ==============================================================================
# refspur.py  Reference spur of the locked detector and pump
# ==============================================================================

import math
import resource
import sys

import numpy as np

from desqo import measure
from desqo.spice import Setting, SpiceError, preamble, run, values
from model import transfer

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
TARGET_HZ = 3.125e9
DIVIDE = 2
LOAD_FF = 200
PUMP_TRIM = transfer.pump_trim(TARGET_HZ / (2 * REFERENCE_HZ))
BAND = 16
TUNE_STEP = 0.1
OSC_STEP = 6.4e-12
PUMP_STEP = 5e-12
PROBE = 10e-12
LOCKED_CYCLES = 2
COMMON_MODE_GUESS = 1.05


class SpurError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Spur arithmetic
# ------------------------------------------------------------------------------

def fundamental(time, value, start, period):
    """Amplitude of the component of value at 1/period over one period from start.

    The straight line from the first to the last sample of the window is taken out first, so
    that a slow drift across the period does not read as ripple.
    """
    try:
        time, value = measure.checked(time, value)
    except measure.MeasureError as error:
        raise SpurError(str(error)) from None
    if not (math.isfinite(period) and period > 0):
        raise SpurError(f"the period must be positive, not {period!r}")
    stop = start + period
    if not time[0] <= start < stop <= time[-1]:
        raise SpurError(f"the window {start:g} to {stop:g} s lies outside the run")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    if grid.size < 16:
        raise SpurError(f"only {grid.size} samples in the window")
    wave = np.interp(grid, time, value)
    wave = wave - (wave[0] + (wave[-1] - wave[0]) * (grid - start) / period)
    phase = 2 * np.pi * (grid - start) / period
    cosine = np.trapezoid(wave * np.cos(phase), grid) * 2 / period
    sine = np.trapezoid(wave * np.sin(phase), grid) * 2 / period
    return float(np.hypot(cosine, sine))


def spur_dbc(ripple_v, kvco_hz_per_v, reference_hz=REFERENCE_HZ, divide=DIVIDE):
    """Reference sideband at the divided output, from the vtune ripple's fundamental.

    Narrowband FM puts each sideband at Kvco dV / (2 f_ref) of the carrier, and the divider
    lowers it by its ratio.
    """
    for name, number in (("ripple", ripple_v), ("Kvco", kvco_hz_per_v), ("reference", reference_hz), ("ratio", divide)):
        if not (isinstance(number, (int, float)) and math.isfinite(number) and number > 0):
            raise SpurError(f"the {name} must be a positive number, not {number!r}")
    return 20 * math.log10(kvco_hz_per_v * ripple_v / (2 * reference_hz)) - 20 * math.log10(divide)


def largest_ripple(time, value, edges, lead, period):
    """The largest fundamental of value over the periods that start lead before each of edges."""
    if len(edges) == 0:
        raise SpurError("no reference edge to measure from")
    return max(fundamental(time, value, edge - lead, period) for edge in edges)


def tank_frequency(time, tank, start, stop):
    """Mean frequency of tank from its rising zero crossings inside [start, stop]."""
    edges = measure.crossings(time, tank, 0.0)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 8:
        raise SpurError(f"only {edges.size} tank cycles between {start:g} and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def driven(name, level):
    """A static logic level through a kit buffer, as the logic drives it."""
    return [f"vset_{name} set_{name} 0 {{{level}*vdd}}",
            f"xset_{name} set_{name} 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2"]


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def transient(stop, step):
    """A .tran card that stops half a step past a whole number of steps, away from a rounding stall."""
    return f"{(math.floor(stop / step) + 0.5) * step:.6e}"


# ------------------------------------------------------------------------------
# Oscillator gain
# ------------------------------------------------------------------------------

# The oscillator runs at band 16 with its divider loads, and vtune steps from 50 mV
# below half the supply to 50 mV above at STEP_AT. Kvco follows f cubed, so it is
# scaled from that band to the target frequency.
OSC_WINDOWS = ((3.5e-9, 7.5e-9), (9.5e-9, 13.5e-9))
STEP_AT = 8e-9


def oscillator_deck(setting):
    low, high = setting.vdd / 2 - TUNE_STEP / 2, setting.vdd / 2 + TUNE_STEP / 2
    band = [line for index, bit in enumerate(bits(BAND, 5)) for line in driven(f"b{index}", bit)]
    start = COMMON_MODE_GUESS
    return preamble(setting, top=False) + ["vdd vdd 0 {vdd}", *driven("en", 1), *driven("mc", 1), *band,
        "xbias en ivco idiv icp vmid vdd 0 bias",
        "xmicp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        f"vtune tune_set 0 pwl(0 {low:.4f} {STEP_AT:.4e} {low:.4f} {STEP_AT + 100e-12:.4e} {high:.4f})",
        "rtune tune_set vtune 1k",
        "xvco outp outn vtune b0 b1 b2 b3 b4 ivco vdd 0 vco",
        "xcoil outp outn 0 coil",
        "xiq outp outn ck0 ck90 ck180 ck270 ckpre idiv vdd 0 iqdiv",
        "xpre ckpre mc divout vdd 0 prescaler",
        *[f"cload_{phase} {phase} 0 {LOAD_FF}f" for phase in ("ck0", "ck90", "ck180", "ck270")],
        "cw_outp outp 0 8f", "cw_outn outn 0 8f", "cw_ckpre ckpre 0 8f", "cw_divout divout 0 5f", "cw_vtune vtune 0 4f",
        f".ic v(outp)={start + 0.05:.4f} v(outn)={start - 0.05:.4f} v(xvco.cm)={start:.4f}",
        ".ic v(xiq.i_p)={vdd-0.30} v(xiq.i_n)={vdd-0.38}",
        ".ic v(xpre.q1)={vdd} v(xpre.q2)={vdd} v(xpre.r)=0 v(xpre.qa)=0 v(xpre.qb)=0",
        ".options method=trap",
        f".tran 1p {transient(OSC_WINDOWS[1][1], OSC_STEP)} 0 {OSC_STEP:.4e}",
        ".control", "run", "wrdata refspur_osc.txt v(outp) v(outn)", "rusage", ".endc"]


def oscillator_gain(setting):
    """Kvco at the target frequency, the band's frequency at half the supply, and the tank common mode."""
    run(setting, "refspur_osc", "DESQO reference spur, oscillator gain", oscillator_deck(setting))
    time, wave = measure.read_columns(setting.folder / "refspur_osc.txt", ["outp", "outn"])
    tank = wave["outp"] - wave["outn"]
    low, high = (tank_frequency(time, tank, *window) for window in OSC_WINDOWS)
    if not high > low:
        raise SpurError(f"the oscillator does not speed up with vtune ({low:.6g} then {high:.6g} Hz)")
    middle = (low + high) / 2
    late = time >= OSC_WINDOWS[1][0]
    common = float(np.mean((wave["outp"][late] + wave["outn"][late]) / 2))
    kvco = (high - low) / TUNE_STEP * (TARGET_HZ / middle) ** 3
    return kvco, middle, common


# ------------------------------------------------------------------------------
# Locked detector, pump and filter
# ------------------------------------------------------------------------------

# The DTC input edges start at 1 ns and repeat every reference period. A first
# short run finds the DTC's delay and moves the reference onto the feedback edge,
# a second finds the offset at which the pump charge cancels from two probe
# cycles, and a third runs locked at that offset.
FIRST_EDGE = 1e-9


def feedback_source(cycles):
    points = ["0 0"]
    for cycle in range(cycles):
        edge = FIRST_EDGE + cycle * PERIOD
        for at, level in ((edge - 25e-12, "0"), (edge + 25e-12, "{vdd}"), (edge + PERIOD / 2 - 25e-12, "{vdd}"),
                          (edge + PERIOD / 2 + 25e-12, "0")):
            points.append(f"{{{at:.6e}+shift{cycle}}} {level}")
    lines, line = [], "vfb fbsrc 0 pwl("
    for point in points:
        if len(line) + len(point) > 100:
            lines.append(line)
            line = "+"
        line += " " + point
    return lines + [line + " )"]


def pump_deck(setting, common):
    cycles = LOCKED_CYCLES + 1
    mid = setting.vdd / 2
    trims = [line for index, bit in enumerate(bits(PUMP_TRIM, 3)) for line in driven(f"t{index}", bit)]
    return preamble(setting, top=False) + ["vdd vdd 0 {vdd}", *driven("en", 1), *driven("hold", 0), *trims,
        ".param refdelay=1n " + " ".join(f"shift{cycle}=0" for cycle in range(cycles)),
        "xbias en ivco idiv icp vmid vdd 0 bias",
        "xldiv idiv idiv 0 0 sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16",
        "vref refsrc 0 pulse(0 {vdd} {refdelay} 50p 50p 4.95n 10n)",
        "rref refsrc refin 50",
        "xrefbuf refin ref vdd 0 refbuf",
        "xreflog ref 0 0 vdd vdd reflog sky130_fd_sc_hd__buf_2",
        *feedback_source(cycles),
        "xfbin1 fbsrc 0 0 vdd vdd fbmid sky130_fd_sc_hd__inv_2",
        "xfbin2 fbmid 0 0 vdd vdd divout sky130_fd_sc_hd__inv_2",
        "xdtc divout 0 0 0 0 0 0 0 0 0 vdd fb vdd 0 dtc",
        "xbbpd ref fb q 0 0 0 0 0 vdd vdd 0 bbpd",
        "xpfd ref fb up upb dn dnb 0 vdd 0 pfd",
        "xcp up upb dn dnb pumpout icp t0 t1 t2 vdd 0 cp",
        "vmeter pumpout vtune 0",
        "xlpf vtune hold vmid 0 lpf",
        # The tank is held at its running common mode, so the varactors load vtune
        # as they do about the lock point. The coil shorts outp to outn at DC.
        f"vtankp outp 0 {common:.4f}",
        f"vtankn outn 0 {common:.4f}",
        *[line for index in range(5) for line in driven(f"b{index}", bits(BAND, 5)[index])],
        "xvco outp outn vtune b0 b1 b2 b3 b4 ivco vdd 0 vco",
        "cw_ref ref 0 12f", "cw_fb fb 0 10f", "cw_vtune vtune 0 4f",
        "cw_up up 0 3f", "cw_upb upb 0 3f", "cw_dn dn 0 3f", "cw_dnb dnb 0 3f",
        f".ic v(vtune)={mid:.4f} v(pumpout)={mid:.4f} v(xlpf.zero)={mid:.4f}",
        ".ic v(xpfd.qup)=0 v(xpfd.qdn)=0 v(xpfd.xffup.a_1108_47#)=0 v(xpfd.xffdn.a_1108_47#)=0",
        ".options method=trap",
        ".control",

        # align the reference with the first feedback edge
        f"tran 2p {transient(FIRST_EDGE + 4e-9, PUMP_STEP)} 0 {PUMP_STEP:g}",
        "let half = v(vdd)[0]/2",
        "meas tran fb_first when v(fb)=$&half rise=1",
        "meas tran ref_first when v(ref)=$&half rise=1",
        "let delay = 1e-12*floor(1e12*(1e-9 + fb_first - ref_first) + 0.5)",
        "set delay = \"$&delay\"",
        # stops half a step past a whole number of steps
        f"let probe_stop = {PUMP_STEP:g}*(floor((delay + 2.85e-8)/{PUMP_STEP:g}) + 0.5)",
        f"let locked_stop = {PUMP_STEP:g}*(floor((delay + {(cycles - 1) * PERIOD + 8.5e-9:.4e})/{PUMP_STEP:g}) + 0.5)",
        "set probe_stop = \"$&probe_stop\"",
        "set locked_stop = \"$&locked_stop\"",
        "alterparam refdelay = $&delay",
        f"alterparam shift2 = {PROBE:g}",
        "reset",

        # probe cycles 1 and 2 at offsets 0 and PROBE
        f"tran 2p $probe_stop 0 {PUMP_STEP:g}",
        "let from1 = $delay + 8e-9",
        "let to1 = from1 + 10e-9",
        "let to2 = to1 + 10e-9",
        "meas tran charge_zero integ i(vmeter) from=$&from1 to=$&to1",
        "meas tran charge_probe integ i(vmeter) from=$&to1 to=$&to2",
        f"let lock = 1e-13*floor(1e13*(-{PROBE:g}*charge_zero/(charge_probe - charge_zero)) + 0.5)",
        "let charge_zero_fc = charge_zero*1e15",
        "let charge_probe_fc = charge_probe*1e15",
        "let lock_offset_ps = lock*1e12",
        "print charge_zero_fc charge_probe_fc lock_offset_ps",
        *[f"alterparam shift{cycle} = $&lock" for cycle in range(cycles)],
        "reset",

        # locked
        f"tran 2p $locked_stop 0 {PUMP_STEP:g}",
        "wrdata refspur_lock.txt v(ref) v(fb) v(vtune) i(vmeter)",
        "rusage",
        ".endc"]


def locked_ripple(setting, common):
    """The vtune ripple's fundamental in the last two locked cycles, the larger, and the run's figures."""
    done = run(setting, "refspur_lock", "DESQO reference spur, locked detector and pump", pump_deck(setting, common))
    found = values(done.log, ["charge_zero_fc", "charge_probe_fc", "lock_offset_ps"])
    time, wave = measure.read_columns(setting.folder / "refspur_lock.txt", ["ref", "fb", "vtune", "pump"])
    edges = measure.crossings(time, wave["ref"], setting.vdd / 2)
    edges = edges[edges - 2e-9 + PERIOD <= time[-1]]
    if edges.size < 3:
        raise SpurError(f"the locked run holds only {edges.size} whole reference cycles")
    skew = measure.pair_edges(edges[-1:], measure.crossings(time, wave["fb"], setting.vdd / 2), PERIOD)
    found |= {"ripple_v": largest_ripple(time, wave["vtune"], edges[-2:], 2e-9, PERIOD), "skew_ps": float(skew[-1]) * 1e12,
              "vtune_v": float(np.mean(wave["vtune"][time >= edges[-1] - 2e-9])),
              "drift_v": float(np.interp(edges[-1] + PERIOD - 2e-9, time, wave["vtune"])
                               - np.interp(edges[-1] - 2e-9, time, wave["vtune"]))}
    return found


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def main():
    try:
        setting = Setting.from_environment()
        kvco, frequency, common = oscillator_gain(setting)
        found = locked_ripple(setting, common)
        spur = spur_dbc(found["ripple_v"], kvco)
    except (SpiceError, SpurError, measure.MeasureError) as error:
        print(f"refspur: {error}", file=sys.stderr)
        return 1
    print(f"band16_ghz = {frequency / 1e9:.5f}")
    print(f"tank_common_v = {common:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"lock_offset_ps = {found['lock_offset_ps']:.2f}")
    print(f"locked_skew_ps = {found['skew_ps']:.2f}")
    print(f"vtune_v = {found['vtune_v']:.4f}")
    print(f"vtune_drift_uv = {found['drift_v'] * 1e6:.2f}")
    print(f"ripple_uv = {found['ripple_v'] * 1e6:.3f}")
    print(f"spur_dbc = {spur:.2f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
