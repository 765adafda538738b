# ==============================================================================
# loop.py  Closed-loop transistor bench of the synthesiser
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from desqo import cosim, measure
from desqo.spice import Setting, SpiceError, preamble, run, values

ROOT = Path(__file__).resolve().parents[1]

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
FRAC_WORD = 40960
RATIO = 15 + FRAC_WORD / 65536
TARGET_HZ = 2 * RATIO * REFERENCE_HZ
CKPRE_PERIOD = 2 / TARGET_HZ
PHASE_STEP = 100e-12
RUN_TIME = 2.3e-6
COST_TIME = 100e-9
MAX_STEP = 6.4e-12
LOAD_FF = 200
BANDS = 32
PUMP_TRIM = 3
BBPD_TRIM = 32
RESET_RELEASE = 1e-9
RESET_MARGIN = 1e-9

# The coil shorts the tank at DC, so the start kick is small, and the divider's
# latches start in one state so that its phase is the same from run to run. The
# oscillator's compensation well settles over about 0.3 us, so it starts at the tank's
# measured mean common mode, and the kick is centred there.
COMMON_MODE_GUESS = 1.05


def tank_start(prefix, common):
    return f".ic v({prefix}outp)={common + 0.05:.4f} v({prefix}outn)={common - 0.05:.4f} v({prefix}xvco.cm)={common:.4f}"

# The detector's flops must start clear, or the pump runs from time zero. Their slave
# latch node inside the kit cell decides the state that the operating point finds.
PFD_CLEAR = [".ic v(xtop.xpfd.qup)=0 v(xtop.xpfd.qdn)=0",
             ".ic v(xtop.xpfd.xffup.a_1108_47#)=0 v(xtop.xpfd.xffdn.a_1108_47#)=0"]
# With ck low the prescaler's TSPC outputs hold only charge, and the operating point
# leaves them near mid-rail at the fast corner. They start in the last quarter of a count.
PRESCALER_START = "v({0}.q1)={{vdd}} v({0}.q2)={{vdd}} v({0}.r)=0 v({0}.qa)=0 v({0}.qb)=0"

SETTLED = 10e-12

# Corners whose 2.3 us run on transistors stays within 30 minutes. The 100 ns cost runs
# recorded in the datasheet project more than 30 minutes at every corner on this machine,
# so every corner takes the plan's fallback: a settling run with a behavioural oscillator
# and dividers fitted at the corner, and ten reference cycles on transistors alone.
WHOLE_RUN = ()

# The fallback's behavioural views, in analog/behavioural/, replace these cells.
FALLBACK_CELLS = ("vco", "coil", "iqdiv", "prescaler")
# With no 3 GHz waveform left, the step is set by the edges. In a hand run of the fallback
# deck at typical, with rough rather than fitted oscillator values, 50 ps moved the divider's
# edges by 1.7 ps at most over 200 ns against a 20 ps maximum step, and 100 or 200 ps by 6 ps.
FALLBACK_STEP = 50e-12
# The check run on transistors: its reference cycles, and those left out of its power while
# the tank and the bias settle
CHECK_CYCLES = 10
CHECK_SKIP = 2
# vtune window of the oscillator fit, about vmid
TUNE_SPAN = 0.15
# The vtune step of the capacitance run, and where its windows start
CAP_STEP, CAP_AT, CAP_BEFORE, CAP_AFTER = 0.05, 9e-9, 6e-9, 11e-9

CONTROLS = ["b0", "b1", "b2", "b3", "b4", "t0", "t1", "t2", "o0", "o1", "o2", "o3", "o4", "o5", "hold", "en"]
PHASES = ("ck0", "ck90", "ck180", "ck270")


def bits(value, count):
    return [(value >> index) & 1 for index in range(count)]


def driven(name, level):
    """A static logic level through a kit buffer, as the logic drives it."""
    return [f"vset_{name} set_{name} 0 {{{level}*vdd}}",
            f"xset_{name} set_{name} 0 0 vlogic vlogic {name} sky130_fd_sc_hd__buf_2"]


def clock_pwl(rising, vdd, edge=50e-12, width=PERIOD / 2):
    """PWL points of a clock whose 0-100% edges of length edge are centred on the rising times."""
    points = [(0.0, 0.0)]
    for time in rising:
        points += [(time - edge / 2, 0.0), (time + edge / 2, vdd), (time + width - edge / 2, vdd), (time + width + edge / 2, 0.0)]
    return " ".join(f"{at:.6e} {level:.4g}" for at, level in points)


def transient(stop, step):
    """A .tran card whose stop time lies half a maximum step past a whole number of them.

    Where the stop time is an exact multiple of the maximum step, the summed steps can land a
    rounding error short of it, and ngspice then stops with "timestep too small" at the end.
    """
    stop = (np.floor(stop / step) + 0.5) * step
    return f".tran 1p {stop:.9e} 0 {step:.4e}"


def supplies():
    return ["vdd vdd 0 {vdd}", "vlogic vlogic 0 {vdd}"]


# ------------------------------------------------------------------------------
# Oscillator preset
# ------------------------------------------------------------------------------

def oscillator_circuit(setting, common, tune="dc 0.9"):
    """The oscillator loaded as in the loop, its band bits altered in place and vtune fed from tune."""
    return preamble(setting, top=False) + supplies() + driven("en", 1) + [
        "xbias en ivco idiv icp vmid vdd 0 bias",
        f"vtune tune_set 0 {tune}",
        "rtune tune_set vtune 1k",
        *[line for index in range(5) for line in driven(f"b{index}", 0)],
        "xvco outp outn vtune b0 b1 b2 b3 b4 ivco vdd 0 vco",
        "xcoil outp outn 0 coil",
        "xiq outp outn ck0 ck90 ck180 ck270 ckpre idiv vdd 0 iqdiv",
        "xpre ckpre mc divout vdd 0 prescaler",
        *driven("mc", 1),
        *[f"cload_{phase} {phase} 0 {LOAD_FF}f" for phase in PHASES],
        "cw_outp outp 0 8f", "cw_outn outn 0 8f", "cw_ckpre ckpre 0 8f", "cw_divout divout 0 5f",
        tank_start("", common),
        ".ic v(xiq.i_p)={vdd-0.30} v(xiq.i_n)={vdd-0.38}",
        ".ic " + PRESCALER_START.format("xpre"),
        ".options method=trap",
        transient(14e-9, MAX_STEP),
    ]


def band_bits(setting, band):
    return [f"alter vset_b{index} dc = {bit * setting.vdd}" for index, bit in enumerate(bits(band, 5))]


def oscillator_deck(setting, name, points, common):
    """A deck that prints the oscillator frequency, loaded as in the loop, at each (band, vtune) point."""
    body = oscillator_circuit(setting, common) + [".control"]
    for number, (band, vtune) in enumerate(points):
        body += band_bits(setting, band)
        body += [f"alter vtune dc = {vtune:.5f}", "run", "let tank = v(outp) - v(outn)",
                 "meas tran t_first when tank=0 rise=12",
                 "meas tran t_last when tank=0 rise=32",
                 "let hertz = 20/(t_last - t_first)",
                 "let vmid_start = v(vmid)[0]",
                 "let tank_mean = (v(outp) + v(outn))/2",
                 "meas tran common avg tank_mean from=$&t_first to=$&t_last",
                 f"print hertz vmid_start common > {name}_{number}.txt",
                 "destroy all"]
    return body + ["rusage", ".endc"]


def oscillator_run(setting, name, points, common=COMMON_MODE_GUESS):
    """Frequencies at the points, with vmid and the tank's mean common mode over all of them."""
    run(setting, name, "oscillator preset", oscillator_deck(setting, name, points, common))
    found = [values((setting.folder / f"{name}_{number}.txt").read_text(), ["hertz", "vmid_start", "common"])
             for number in range(len(points))]
    return (float(np.mean([point["vmid_start"] for point in found])), np.array([point["hertz"] for point in found]),
            float(np.mean([point["common"] for point in found])))


def oscillator_preset(setting):
    """The band nearest the target at vmid, and the vtune that puts the oscillator on target.

    The band whose frequency at vmid is nearest is the one the band search is meant to find.
    """
    vmid, _, common = oscillator_run(setting, "osc_vmid", [(0, 0.9)])
    _, sweep, common = oscillator_run(setting, "osc_bands", [(band, vmid) for band in range(BANDS)], common)
    np.savetxt(setting.folder / "bands.csv", np.column_stack([np.arange(BANDS), sweep]), delimiter=",",
               header=f"band code, frequency at vmid = {vmid:.4f} V (Hz)")
    band = int(np.argmin(np.abs(sweep - TARGET_HZ)))
    tunes = vmid + np.array([-TUNE_SPAN, 0.0, TUNE_SPAN])
    _, curve, common = oscillator_run(setting, "osc_tune", [(band, tune) for tune in tunes], common)
    if not np.all(np.diff(curve) > 0):
        raise SpiceError(f"the oscillator's frequency does not rise with vtune in band {band}: {curve}")
    fit = np.polyfit(tunes, curve - TARGET_HZ, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9 and tunes[0] - 0.2 <= root.real <= tunes[-1] + 0.2]
    if not roots:
        raise SpiceError(f"no vtune reaches {TARGET_HZ / 1e9:.4f} GHz in band {band}")
    vtune = min(roots, key=lambda root: abs(root - vmid))
    kvco = np.polyval(np.polyder(np.polyfit(tunes, curve, 2)), vtune)
    # The fallback's oscillator: frequency about vmid, in GHz, over the window measured
    f2, f1, f0 = np.polyfit(tunes - vmid, curve / 1e9, 2)
    fit = {"fb_f0": f0, "fb_f1": f1, "fb_f2": f2, "fb_v0": vmid, "fb_vlo": tunes[0], "fb_vhi": tunes[-1],
           "fb_cvt": tune_capacitance(setting, band, float(vtune), common)}
    return band, vmid, float(vtune), float(kvco), common, sweep, fit


def tune_capacitance(setting, band, vtune, common):
    """Charge per volt on vtune at the lock point of the band, by a small step while oscillating."""
    step = f"pwl(0 {vtune:.5f} {CAP_AT:.4e} {vtune:.5f} {CAP_AT + 50e-12:.4e} {vtune + CAP_STEP:.5f})"
    body = oscillator_circuit(setting, common, step) + [".control", *band_bits(setting, band), "run",
                                                        "wrdata osc_cap.txt v(outp) v(outn) i(vtune) v(vtune)",
                                                        "rusage", ".endc"]
    run(setting, "osc_cap", "oscillator vtune capacitance", body)
    time, wave = measure.read_columns(setting.folder / "osc_cap.txt", ["outp", "outn", "current", "vtune"])
    return measure.step_capacitance(time, wave["outp"] - wave["outn"], wave["current"], wave["vtune"],
                                    CAP_AT, CAP_BEFORE, CAP_AFTER)


# ------------------------------------------------------------------------------
# DTC gain preset
# ------------------------------------------------------------------------------

GAIN_CODES = list(range(0, 1024, 64)) + [1023]


def dtc_gain(setting):
    """K in codes per ckpre period, fitted to the codes that the accumulator will ask for."""
    rising = [(index + 0.2) * PERIOD for index in range(len(GAIN_CODES))]
    body = preamble(setting, top=False) + supplies() + [
        f"vin in_set 0 pwl({clock_pwl(rising, setting.vdd, 40e-12)})",
        "xdrive in_set 0 0 vlogic vlogic in_mid sky130_fd_sc_hd__inv_2",
        "xdrive2 in_mid 0 0 vlogic vlogic in sky130_fd_sc_hd__inv_2",
        "xdtc in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 fb vdd 0 dtc",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        "xbbpd ref fb q o0 o1 o2 o3 o4 o5 vdd 0 bbpd",
        "cw_fb fb 0 10f",
        *driven("ref", 0),
        *[line for index in range(6) for line in driven(f"o{index}", bits(BBPD_TRIM, 6)[index])],
    ]
    for index in range(10):
        levels = [(code >> index) & 1 for code in GAIN_CODES]
        points = [f"0 {levels[0] * setting.vdd:g}"]
        for number in range(1, len(GAIN_CODES)):
            at = (number - 0.4) * PERIOD
            points += [f"{at:.6e} {levels[number - 1] * setting.vdd:g}", f"{at + 50e-12:.6e} {levels[number] * setting.vdd:g}"]
        body += [f"vset_c{index} set_c{index} 0 pwl({' '.join(points)})",
                 f"xset_c{index} set_c{index} 0 0 vlogic vlogic c{index} sky130_fd_sc_hd__buf_2"]
    stop = len(GAIN_CODES) * PERIOD
    body += [".options method=trap", transient(stop, 2e-12), ".control", "run",
             "wrdata dtc_gain.txt v(in) v(fb)", "rusage", ".endc"]
    run(setting, "dtc_gain", "DTC gain preset", body)
    time, wave = measure.read_columns(setting.folder / "dtc_gain.txt", ["in", "fb"])
    starts = measure.crossings(time, wave["in"], setting.vdd / 2)
    ends = measure.crossings(time, wave["fb"], setting.vdd / 2)
    delays = measure.pair_edges(starts, ends, PERIOD)
    if delays.size != len(GAIN_CODES) or np.any(np.diff(delays) <= 0):
        raise SpiceError(f"DTC delays are not monotonic over codes {GAIN_CODES}: {delays}")
    gain = fit_gain(GAIN_CODES, delays, CKPRE_PERIOD, FRAC_WORD)
    if not 0 < gain * 7 / 8 <= 1023:
        raise SpiceError(f"the DTC cannot span 7/8 of a ckpre period (K = {gain:.1f})")
    return gain, delays


def fit_gain(codes, delays, period, frac_word):
    """K, in codes per period, that puts the accumulator's residues on their delays in least squares.

    The delay between measured codes is taken as linear, so a bow in the DTC is fitted where
    the loop uses it rather than at full scale.
    """
    codes, delays = np.asarray(codes, float), np.asarray(delays, float)
    residues = np.unique((np.arange(65536 // np.gcd(frac_word, 65536)) * frac_word % 65536) / 65536)

    def misfit(gain):
        return np.interp(gain * residues, codes, delays) - delays[0] - residues * period

    gain = period / ((delays[-1] - delays[0]) / (codes[-1] - codes[0]))
    for _ in range(20):
        slope = (misfit(gain * 1.001) - misfit(gain)) / (gain * 0.001)
        gain -= np.dot(slope, misfit(gain)) / np.dot(slope, slope)
    return float(gain)


# ------------------------------------------------------------------------------
# Reference buffer delay
# ------------------------------------------------------------------------------

def reference_delay(setting):
    rising = [2e-9, 12e-9]
    body = preamble(setting, top=False) + supplies() + [
        f"vref refsrc 0 pwl({clock_pwl(rising, setting.vdd)})",
        "rref refsrc refin 50",
        "xrefbuf refin refck vdd 0 refbuf",
        "xlog refck 0 0 vdd vdd refck_logic sky130_fd_sc_hd__buf_2",
        "xpfd refck fb up upb dn dnb vdd 0 pfd",
        "xbbpd refck fb q o0 o1 o2 o3 o4 o5 vdd 0 bbpd",
        "cw_refck refck 0 12f",
        *driven("fb", 0),
        *[line for index in range(6) for line in driven(f"o{index}", bits(BBPD_TRIM, 6)[index])],
        ".options method=trap", transient(20e-9, 2e-12), ".control", "run",
        "wrdata refbuf_delay.txt v(refin) v(refck)", ".endc",
    ]
    run(setting, "refbuf_delay", "reference buffer delay", body)
    time, wave = measure.read_columns(setting.folder / "refbuf_delay.txt", ["refin", "refck"])
    delays = measure.pair_edges(measure.crossings(time, wave["refin"], setting.vdd / 2),
                                measure.crossings(time, wave["refck"], setting.vdd / 2), PERIOD)
    return float(delays[-1])


# ------------------------------------------------------------------------------
# Whole loop
# ------------------------------------------------------------------------------

def fallback_cells(setting):
    """The corner's cells with the oscillator, coil and dividers swapped for their behavioural views."""
    text = setting.netlist.read_text()
    for name in FALLBACK_CELLS:
        text, found = re.subn(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*\n", "", text)
        if found != 1:
            raise SpiceError(f"the netlist holds {found} definitions of {name}, not one")
        text += "\n" + (ROOT / "analog" / "behavioural" / f"{name}.spice").read_text()
    path = setting.folder / "fallback_cells.spice"
    path.write_text(text)
    return path


def loop_deck(setting, preset, reference_edges, stop, saved, wave_file, fallback=False):
    """The closed loop, on transistors or, with fallback, with the behavioural oscillator and dividers."""
    band, vtune, gain = preset["band"], preset["vtune"], preset["gain"]
    levels = dict(zip(["b0", "b1", "b2", "b3", "b4"], bits(band, 5)))
    levels |= dict(zip(["t0", "t1", "t2"], bits(PUMP_TRIM, 3)))
    levels |= dict(zip(["o0", "o1", "o2", "o3", "o4", "o5"], bits(BBPD_TRIM, 6)))
    levels |= {"hold": 0, "en": 1}
    logic = cosim.accumulator(setting.folder, FRAC_WORD, gain, vdd="vlogic", vss="0")
    refin = f"pwl({clock_pwl(reference_edges, setting.vdd)})" if reference_edges else "dc 0"
    if fallback:
        fit = " ".join(f"{key}={value:.6g}" for key, value in preset["fit"].items())
        cells, starts = fallback_cells(setting), [f".param {fit} fb_vdd={setting.vdd:g}"]
    else:
        cells, starts = None, [tank_start("xtop.", preset["common"]),
                               ".ic v(xtop.xiqdiv.i_p)={vdd-0.30} v(xtop.xiqdiv.i_n)={vdd-0.38}",
                               ".ic " + PRESCALER_START.format("xtop.xpre")]
    body = preamble(setting, cells=cells) + supplies() + [
        f"vref refsrc 0 {refin}",
        "rref refsrc refin 50",
        *[line for name in CONTROLS for line in driven(name, levels[name])],
        f"vreset set_rstn 0 pwl(0 0 {RESET_RELEASE:.4e} 0 {RESET_RELEASE + 50e-12:.4e} {setting.vdd:g})",
        "xreset set_rstn 0 0 vlogic vlogic rstn_logic sky130_fd_sc_hd__buf_2",
        logic,
        "xtop refin c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 mc b0 b1 b2 b3 b4 t0 t1 t2 o0 o1 o2 o3 o4 o5 hold en",
        "+ ck0 ck90 ck180 ck270 refck_logic q_logic vdd 0 desqo",
        *[f"cload_{phase} {phase} 0 {LOAD_FF}f" for phase in PHASES],
        *starts,
        f".ic v(xtop.vtune)={vtune:.5f} v(xtop.xlpf.zero)={vtune:.5f}",
        ".ic v(xtop.xbbpd.decision)=0",
        *PFD_CLEAR,
        ".options method=trap noopiter",
        ".save " + " ".join(saved),
        transient(stop, FALLBACK_STEP if fallback else MAX_STEP),
        ".control", "run", f"wrdata {wave_file} " + " ".join(saved), "rusage", ".endc",
    ]
    return body


def first_feedback_edge(setting, preset, fallback=False):
    """The first DTC output edge with the reference held low, which is where the reference is put."""
    saved = ["v(xtop.fb)", "v(xtop.up)", "v(xtop.dn)"]
    name = "align_fallback" if fallback else "align"
    deck = loop_deck(setting, preset, [], 40e-9, saved, f"{name}.txt", fallback)
    cosim.check_log(run(setting, name, "loop alignment", deck).log)
    time, wave = measure.read_columns(setting.folder / f"{name}.txt", ["fb", "up", "dn"])
    edges = measure.crossings(time, wave["fb"], setting.vdd / 2)
    if edges.size == 0:
        raise SpiceError("the divider gave no edge in the first 40 ns")
    before = time <= edges[0]
    if max(wave["up"][before].max(), wave["dn"][before].max()) > setting.vdd / 2:
        raise SpiceError("the pump was on before the first divider edge, so the loop did not start from its preset")
    return float(edges[0])


def carries(frac_word, cycles):
    """The accumulator's mc at each reference edge from reset: 1 twice, then the carries."""
    fraction, carry, acc = frac_word / 65536, [1, 1], [0.0, 0.0]
    for _ in range(cycles):
        total = acc[-1] + fraction
        carry.append(int(total >= 1))
        acc.append(total % 1)
    return carry, acc


def divide_sequence(frac_word, count):
    """ckpre periods from each divider edge to the next, from its first edge."""
    carry, _ = carries(frac_word, count)
    return [15 + value for value in carry[:count]]


def steady_offset(frac_word, cycles=64):
    """Where the divider's steady edge grid sits after its first edge, in ckpre periods.

    The accumulator's code pipeline answers two reference edges late and leaves reset
    at divide by 16 and code 0, so edges 2 and 3 come after 16 periods each. From edge 4
    on, edge k follows the update that was made three reference edges before it.
    """
    fraction = frac_word / 65536
    carry, acc = carries(frac_word, cycles)
    position, offsets = 0.0, []
    for edge in range(2, cycles):
        position += 15 + carry[edge - 2]
        offsets.append(position + acc[edge - 2] - (edge - 1) * (15 + fraction))
    return float(np.mean(offsets[2:]))


def closed_loop(setting, preset, stop=None, fallback=False, name="loop", saved=None, cycles=None):
    """A run from the preset with the reference put PHASE_STEP late on the steady divider grid.

    The run ends at stop, or half a period after the end of its first cycles reference cycles.
    """
    first = first_feedback_edge(setting, preset, fallback)
    grid = first + steady_offset(FRAC_WORD) * CKPRE_PERIOD - preset["refbuf_delay"] + PHASE_STEP
    if cycles is not None:
        stop = grid + preset["refbuf_delay"] + (cycles + 0.5) * PERIOD
    count = int((stop - first) / PERIOD) + 1
    if grid + preset["refbuf_delay"] < RESET_RELEASE + RESET_MARGIN:
        # The accumulator would miss the first reference edge and add a third reset cycle.
        raise SpiceError(f"the first reference edge at {(grid + preset['refbuf_delay']) * 1e9:.2f} ns comes "
                         f"less than {RESET_MARGIN * 1e9:g} ns after the logic leaves reset")
    reference = [grid + index * PERIOD for index in range(count)]
    saved = saved or {"refck": "v(xtop.refck)", "fb": "v(xtop.fb)", "supply": "i(vdd)", "vtune": "v(xtop.vtune)"}
    deck = loop_deck(setting, preset, reference, stop, list(saved.values()), f"{name}.txt", fallback)
    result = run(setting, name, "closed loop", deck)
    cosim.check_log(result.log)
    if result.cpu_seconds is None or result.points is None:
        raise SpiceError(f"the {name} run's log gives no analysis time or point count")
    print(f"{name}_cpu_s = {result.cpu_seconds:.1f}")
    print(f"{name}_points = {result.points}")
    time, wave = measure.read_columns(setting.folder / f"{name}.txt", list(saved))
    return result, time, wave


def presets(setting):
    band, vmid, vtune, kvco, common, sweep, fit = oscillator_preset(setting)
    gain, delays = dtc_gain(setting)
    preset = {"band": band, "vmid": vmid, "vtune": vtune, "kvco": kvco, "common": common, "gain": gain,
              "refbuf_delay": reference_delay(setting), "fit": fit}
    return preset


def report(setting, time, wave, with_power):
    """Print the lock figures and keep the cycle-by-cycle error for the datasheet's plot."""
    error, errors, window = measure.lock_error(time, wave["refck"], wave["fb"], setting.vdd / 2, PERIOD)
    reference = measure.crossings(time, wave["refck"], setting.vdd / 2)
    reference = reference[reference + PERIOD <= time[-1]]
    history = measure.pair_edges(reference, measure.crossings(time, wave["fb"], setting.vdd / 2), PERIOD)
    away = np.flatnonzero(np.abs(history - errors.mean()) > SETTLED)
    settle = reference[away[-1] + 1] - reference[0] if away.size else 0.0
    vtune = measure.cycle_means(time, wave["vtune"], reference, PERIOD)
    np.savetxt(setting.folder / "loop_history.csv", np.column_stack([reference, history, vtune]),
               delimiter=",", header="reference edge (s), feedback minus reference (s), vtune over the cycle (V)")
    print(f"initial_error_ps = {history[2] * 1e12:.1f}")
    print(f"settle_ns = {settle * 1e9:.0f}")
    print(f"lock_error_ps = {error * 1e12:.2f}")
    print(f"static_error_ps = {errors.mean() * 1e12:.2f}")
    if with_power:
        print(f"power_mw = {measure.mean_power(time, wave['supply'], setting.vdd, *window) * 1e3:.3f}")


CHECK_SAVED = {"refck": "v(xtop.refck)", "fb": "v(xtop.fb)", "supply": "i(vdd)", "vtune": "v(xtop.vtune)",
               "ckpre": "v(xtop.ckpre)", "divout": "v(xtop.divout)", "up": "v(xtop.up)", "dn": "v(xtop.dn)"}


def check_run(setting, preset):
    """Ten reference cycles on transistors alone, from the preset with the reference late.

    The divider must count the accumulator's 16, 16 and then 15 or 16 ckpre periods, and
    each cycle's down pulse must outlast its up pulse, which turns the oscillator back; the
    supply power over the cycles after the first CHECK_SKIP is the IP's power.
    """
    _, time, wave = closed_loop(setting, preset, name="check", saved=CHECK_SAVED, cycles=CHECK_CYCLES)
    level = setting.vdd / 2
    counts = measure.divider_counts(time, wave["ckpre"], wave["divout"], level)
    expected = divide_sequence(FRAC_WORD, counts.size)
    reference = measure.crossings(time, wave["refck"], level)
    reference = reference[reference + PERIOD / 2 <= time[-1]]
    if reference.size < CHECK_CYCLES:
        raise SpiceError(f"the check run holds {reference.size} whole reference cycles")
    # Each cycle's pulses lie within a nanosecond of its reference edge, so the first window
    # may start at time zero where the first edge comes early.
    windows = [(max(edge - PERIOD / 2, time[0]), edge + PERIOD / 2) for edge in reference]
    correction = (measure.pulse_widths(time, wave["dn"], level, windows)
                  - measure.pulse_widths(time, wave["up"], level, windows))
    start, stop = reference[CHECK_SKIP], reference[-1] + PERIOD / 2
    power = measure.mean_power(time, wave["supply"], setting.vdd, start, stop)
    print(f"check run, ckpre periods of each divider cycle: {' '.join(str(count) for count in counts)}",
          file=sys.stderr)
    print(f"check_counts_ok = {int(list(counts) == expected)}")
    print(f"check_cycles = {counts.size}")
    print(f"check_dn_minus_up_ps = {np.mean(correction[CHECK_SKIP:]) * 1e12:.1f}")
    print(f"check_sign_ok = {int(np.all(correction[CHECK_SKIP:] > 0))}")
    print(f"power_mw = {power * 1e3:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop bench: transistor run, or the plan's fallback runs")
    parser.add_argument("--cost", action="store_true", help="time a 100 ns run of the whole loop and stop")
    arguments = parser.parse_args(argv)
    setting = Setting.from_environment()
    try:
        preset = presets(setting)
        for key in ("band", "vmid", "vtune", "kvco", "common", "gain", "refbuf_delay"):
            print(f"preset_{key} = {preset[key]:.6g}")
        print(f"preset_cvt_ff = {preset['fit']['fb_cvt'] * 1e15:.1f}")
        if arguments.cost:
            result, _, _ = closed_loop(setting, preset, COST_TIME)
            print(f"projected_cpu_min = {result.cpu_seconds * RUN_TIME / COST_TIME / 60:.1f}")
        elif setting.corner in WHOLE_RUN:
            _, time, wave = closed_loop(setting, preset, RUN_TIME)
            report(setting, time, wave, with_power=True)
        else:
            _, time, wave = closed_loop(setting, preset, RUN_TIME, fallback=True, name="fallback")
            report(setting, time, wave, with_power=False)
            check_run(setting, preset)
        return 0
    except (SpiceError, cosim.CosimError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed at {setting.corner}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
