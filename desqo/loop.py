# ==============================================================================
# loop.py  Closed-loop transistor bench of the synthesiser
# ==============================================================================

import argparse
import re
import resource
import subprocess
import sys
import threading
import time as clock
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy import linalg, optimize

from desqo import cosim, measure, spice
from desqo.spice import TOP, Setting, SpiceError, preamble, run, values
from model import transfer

ROOT = Path(__file__).resolve().parents[1]

REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
FRAC_WORD = 40960
RATIO = 15 + FRAC_WORD / 65536
TARGET_HZ = 2 * RATIO * REFERENCE_HZ
CKPRE_PERIOD = 2 / TARGET_HZ
PHASE_STEP = 100e-12
RUN_TIME = 2.3e-6
STEP_FRAC = 41984
STEP_AT = 0.1e-6
STEP_WINDOW = 2e-6
COST_TIME = 100e-9
MAX_STEP = 6.4e-12
LOAD_FF = 200
# The logic's divck input: the clock pins of the 15 flops that the divider clock times (two
# two-flop synchronisers, the race counter's last-run flop and its 10-bit count), 1.79 fF each
# for the kit's dfrtp_1 in its typical library
DIVCK_LOAD_FF = 27
BANDS = 32
PUMP_TRIM = transfer.pump_trim(RATIO)
BBPD_TRIM = 32
# The first reference edge meets the first divider edge itself, 2.2 ns in on transistors at
# typical, so the logic leaves reset early enough to leave 1 ns before it.
RESET_RELEASE = 0.5e-9
RESET_MARGIN = 1e-9

# The coil shorts the tank at DC, so the start kick is small, and the divider's
# latches start in one state so that its phase is the same from run to run. The
# oscillator's compensation well settles over about 0.3 us, so it starts at the tank's
# measured mean common mode, and the kick is centred there.
COMMON_MODE_GUESS = 1.05
COMMON_PROBE_TUNE = 0.9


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

# The 100 ns cost runs recorded in the datasheet project more than 30 minutes for 2.3 us of
# the whole loop on transistors at every corner on this machine, so every corner takes the
# plan's fallback: settling runs with a behavioural oscillator and dividers fitted at the
# corner, and ten reference cycles on transistors alone.

# Independent runs go side by side, one ngspice thread each, at most this many at once
WORKERS = 3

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
# Least share by which the check run's error must fall back from its largest value over
# cycles 3 to 10, or least move of vtune's last cycle mean past its start the right way.
# The tank's start-up lifts vtune's mean by about 70 mV over its first 2 ns (typical), which
# then drains into C1 over 30 ns with or without the pump, so vtune is judged against where
# it started, not against its third cycle.
CHECK_SHRINK = 0.05
CHECK_MOVE = 0.5e-3
# Alignment run: long enough for the first divider edge
ALIGN_TIME = 15e-9
# vtune window of the oscillator fit, about vmid, and the room that the lock vtune must keep
# from its ends. A ratio step of 1/64 moves the lock vtune by about 30 mV, and the fallback's
# oscillator is held flat outside the window, so a lock point nearer an end than this gets a
# window of its own.
TUNE_SPAN = 0.15
TUNE_ROOM = 0.05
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
# Runs and their cost
# ------------------------------------------------------------------------------

COSTS = {}
SPANS = {}
WAITS = {}
COSTS_LOCK = threading.Lock()
STARTED = clock.monotonic()
# Set once a run of the bench has failed, so that no thread starts another
FAILED = threading.Event()


def simulate(setting, name, title, body):
    """run(), keeping the CPU seconds, the wait for a slot and the wall span of each named run for the bench's cost figures."""
    if FAILED.is_set():
        raise SpiceError(f"the {name} run was not started, since another run of the bench failed")
    cosim.check_files(setting.folder, "\n".join(body))
    began = clock.monotonic()
    result = run(setting, name, title, body)
    with COSTS_LOCK:
        COSTS[name] = result.process_seconds
        WAITS[name] = result.waited_seconds
        SPANS[name] = (began - STARTED, clock.monotonic() - STARTED)
    sys.stderr.write(f"{name}: {result.process_seconds:.1f} CPU s after {result.waited_seconds:.1f} s waiting\n")
    sys.stderr.flush()
    return result


def side_by_side(*jobs):
    """Call each (function, arguments...) on its own thread and return their results in order."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(*job) for job in jobs]
        return [future.result() for future in futures]


def handed(future, function, *arguments):
    """function(*arguments), its result or its failure also handed to the threads that wait on future."""
    try:
        value = function(*arguments)
    except BaseException as error:
        future.set_exception(error)
        raise
    future.set_result(value)
    return value


def guarded(function, *arguments):
    try:
        return function(*arguments)
    except BaseException:
        FAILED.set()
        raise


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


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
    simulate(setting, name, "oscillator preset", oscillator_deck(setting, name, points, common))
    found = [values((setting.folder / f"{name}_{number}.txt").read_text(), ["hertz", "vmid_start", "common"])
             for number in range(len(points))]
    return (float(np.mean([point["vmid_start"] for point in found])), np.array([point["hertz"] for point in found]),
            float(np.mean([point["common"] for point in found])))


def band_search_deck(setting, common):
    """A deck that finds vmid and bisects the band codes at vmid for the target, printing each band it tries.

    The frequency falls as the band code rises, so every probe halves the bracket. The bracket
    starts one code past each end, so that a target outside the bank still ends on a measured band.
    """
    body = oscillator_circuit(setting, common) + [".control",
                                                  f"let target = {TARGET_HZ:.6e}",
                                                  "let supply = @vdd[dc]",
                                                  "let vmid_found = 0", "let level = 0", "let band = 0",
                                                  "let low = -1", f"let high = {BANDS}",
                                                  "op", "let vmid_found = v(vmid)", "destroy all",
                                                  "alter vtune dc = $&vmid_found",
                                                  "while high - low > 1",
                                                  "let band = floor((low + high)/2)"]
    for index in range(5):
        body += [f"let level = (floor(band/{2 ** index}) - 2*floor(band/{2 ** (index + 1)}))*supply",
                 f"alter vset_b{index} dc = $&level"]
    body += ["run", "let tank = v(outp) - v(outn)",
             "meas tran t_first when tank=0 rise=12",
             "meas tran t_last when tank=0 rise=32",
             "let hertz = 20/(t_last - t_first)",
             "let tank_mean = (v(outp) + v(outn))/2",
             "meas tran mean_common avg tank_mean from=$&t_first to=$&t_last",
             'echo "$&band $&hertz $&mean_common $&vmid_found" >> band_search.txt',
             "if hertz > target", "let low = band", "else", "let high = band", "end",
             "destroy all", "end", "rusage", ".endc"]
    return body


def band_search(setting):
    """vmid, the band nearest the target at vmid, the tank's common mode and every band tried.

    The compensation well settles over about 0.3 us, so a band measured from a wrong start
    reads off for the whole run (11 MHz at the fast corner from 0.15 V off). One run at the
    middle band gives the common mode that the search then starts from.
    """
    _, _, common = oscillator_run(setting, "common_probe", [(BANDS // 2, COMMON_PROBE_TUNE)], COMMON_MODE_GUESS)
    (setting.folder / "band_search.txt").unlink(missing_ok=True)
    simulate(setting, "band_search", "oscillator band search", band_search_deck(setting, common))
    try:
        found = np.loadtxt(setting.folder / "band_search.txt", ndmin=2)
    except (OSError, ValueError) as error:
        raise SpiceError(f"the band search printed no bands: {error}") from None
    if found.shape[1] != 4 or not np.all(np.isfinite(found)):
        raise SpiceError(f"the band search printed garbled lines: {found}")
    band = pick_band(found[:, 0].astype(int), found[:, 1], TARGET_HZ)
    return band, float(found[0, 3]), float(np.mean(found[:, 2])), found


def pick_band(bands, hertz, target):
    """The band nearest target among those the bisection tried, which must bracket it on a falling curve."""
    order = np.argsort(bands)
    bands, hertz = np.asarray(bands)[order], np.asarray(hertz, float)[order]
    if bands.size == 0 or np.any(np.diff(bands) == 0) or np.any(np.diff(hertz) >= 0):
        raise SpiceError(f"band frequencies do not fall with the code: {dict(zip(bands.tolist(), hertz))}")
    above = np.flatnonzero(hertz > target)
    below = np.flatnonzero(hertz <= target)
    near = above[-1:].tolist() + below[:1].tolist()
    if len(near) == 2 and bands[near[1]] - bands[near[0]] != 1:
        raise SpiceError(f"bands {bands[near[0]]} and {bands[near[1]]} bracket the target but are not adjacent")
    if len(near) == 1 and bands[near[0]] not in (0, BANDS - 1):
        raise SpiceError(f"the target lies beyond band {bands[near[0]]}, which is not an end of the bank")
    return int(bands[min(near, key=lambda index: abs(hertz[index] - target))])


def tune_window(setting, band, centre, common, first):
    """Frequencies at three vtune points about centre, the tank's mean common mode, and the lock vtune."""
    # The three points run side by side, since the oscillator presets are one serial chain
    tunes = centre + np.array([-TUNE_SPAN, 0.0, TUNE_SPAN])
    runs = side_by_side(*[(oscillator_run, setting, f"osc_tune{first + number}", [(band, float(tune))], common)
                          for number, tune in enumerate(tunes)])
    curve = np.array([hertz[0] for _, hertz, _ in runs])
    if not np.all(np.diff(curve) > 0):
        raise SpiceError(f"the oscillator's frequency does not rise with vtune in band {band}: {curve}")
    fit = np.polyfit(tunes, curve - TARGET_HZ, 2)
    roots = [root.real for root in np.roots(fit) if abs(root.imag) < 1e-9 and tunes[0] - 0.2 <= root.real <= tunes[-1] + 0.2]
    if not roots:
        raise SpiceError(f"no vtune reaches {TARGET_HZ / 1e9:.4f} GHz in band {band}")
    vtune = float(min(roots, key=lambda root: abs(root - centre)))
    return tunes, curve, float(np.mean([mean for _, _, mean in runs])), vtune


def recentred(vtune, step=0.01):
    """The centre of a second window about a lock vtune, on a 10 mV grid."""
    return round(vtune / step) * step


def oscillator_preset(setting):
    """The band nearest the target at vmid, and the vtune that puts the oscillator on target.

    The band whose frequency at vmid is nearest is the one the band search is meant to find.
    Where the lock vtune lies within TUNE_ROOM of the ends of the window about vmid, a second
    window about the lock vtune gives the fit.
    """
    band, vmid, common, tried = band_search(setting)
    np.savetxt(setting.folder / "bands.csv", tried[np.argsort(tried[:, 0])][:, :2], delimiter=",",
               header=f"band code, frequency at vmid = {vmid:.4f} V (Hz), bands tried by the bisection")
    centre, number = vmid, 0
    while True:
        tunes, curve, mean, vtune = tune_window(setting, band, centre, common, number)
        if tunes[0] + TUNE_ROOM - 1e-9 <= vtune <= tunes[-1] - TUNE_ROOM + 1e-9:
            break
        if centre != vmid:
            raise SpiceError(f"the lock vtune {vtune:.3f} V lies near the end of a window about itself, "
                             f"{tunes[0]:.3f} to {tunes[-1]:.3f} V")
        centre, number = recentred(vtune), number + len(tunes)
    common = mean
    kvco = np.polyval(np.polyder(np.polyfit(tunes, curve, 2)), vtune)
    # The fallback's oscillator: frequency about the window's centre, in GHz, over the window measured
    f2, f1, f0 = np.polyfit(tunes - centre, curve / 1e9, 2)
    fit = {"fb_f0": f0, "fb_f1": f1, "fb_f2": f2, "fb_v0": centre, "fb_vlo": tunes[0], "fb_vhi": tunes[-1],
           "fb_cvt": tune_capacitance(setting, band, float(vtune), common)}
    return {"band": band, "vmid": vmid, "vtune": float(vtune), "kvco": float(kvco), "common": common, "fit": fit,
            "bands_tried": len(tried)}


def tune_capacitance(setting, band, vtune, common):
    """Charge per volt on vtune at the lock point of the band, by a small step while oscillating."""
    step = f"pwl(0 {vtune:.5f} {CAP_AT:.4e} {vtune:.5f} {CAP_AT + 50e-12:.4e} {vtune + CAP_STEP:.5f})"
    body = oscillator_circuit(setting, common, step) + [".control", *band_bits(setting, band), "run",
                                                        "wrdata osc_cap.txt v(outp) v(outn) i(vtune) v(vtune)",
                                                        "rusage", ".endc"]
    simulate(setting, "osc_cap", "oscillator vtune capacitance", body)
    time, wave = measure.read_columns(setting.folder / "osc_cap.txt", ["outp", "outn", "current", "vtune"])
    return measure.step_capacitance(time, wave["outp"] - wave["outn"], wave["current"], wave["vtune"],
                                    CAP_AT, CAP_BEFORE, CAP_AFTER)


# ------------------------------------------------------------------------------
# DTC gain preset
# ------------------------------------------------------------------------------

GAIN_CODES = list(range(0, 1024, 64)) + [1023]
# The run's points are set by its maximum step. At typical 5 ps gave K within 0.001% of 2 ps,
# the same word in the accumulator, in half the CPU time; 10 ps moved K by 0.008%.
GAIN_STEP = 5e-12
# The codes go in three runs side by side, because one run of all 17 was the longest part of
# the presets when the machine was loaded. Each run repeats its first code once ahead, and
# that edge is dropped, so that no kept edge is the first of its run.
GAIN_RUNS = 3


def gain_deck(setting, codes):
    """A deck that steps the DTC through codes, one reference period each, with the detector and flop as loads."""
    rising = [(index + 0.2) * PERIOD for index in range(len(codes))]
    body = preamble(setting, top=False) + supplies() + [
        f"vin in_set 0 pwl({clock_pwl(rising, setting.vdd, 40e-12)})",
        "xdrive in_set 0 0 vlogic vlogic in_mid sky130_fd_sc_hd__inv_2",
        "xdrive2 in_mid 0 0 vlogic vlogic in sky130_fd_sc_hd__inv_2",
        "xdtc in c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 fb vdd 0 dtc",
        "xpfd ref fb up upb dn dnb 0 vdd 0 pfd",
        "xbbpd ref fb q o0 o1 o2 o3 o4 o5 vdd 0 bbpd",
        "cw_fb fb 0 10f",
        *driven("ref", 0),
        *[line for index in range(6) for line in driven(f"o{index}", bits(BBPD_TRIM, 6)[index])],
    ]
    for index in range(10):
        levels = [(code >> index) & 1 for code in codes]
        points = [f"0 {levels[0] * setting.vdd:g}"]
        for number in range(1, len(codes)):
            at = (number - 0.4) * PERIOD
            points += [f"{at:.6e} {levels[number - 1] * setting.vdd:g}", f"{at + 50e-12:.6e} {levels[number] * setting.vdd:g}"]
        body += [f"vset_c{index} set_c{index} 0 pwl({' '.join(points)})",
                 f"xset_c{index} set_c{index} 0 0 vlogic vlogic c{index} sky130_fd_sc_hd__buf_2"]
    return body + [".options method=trap", transient(len(codes) * PERIOD, GAIN_STEP)]


def gain_delays(setting, name, codes):
    """The DTC's delay at each of codes, in seconds, from one run that steps through them after a lead edge."""
    body = gain_deck(setting, [codes[0], *codes]) + [".control", "run", f"wrdata {name}.txt v(in) v(fb)", "rusage",
                                                      ".endc"]
    simulate(setting, name, "DTC gain preset", body)
    time, wave = measure.read_columns(setting.folder / f"{name}.txt", ["in", "fb"])
    starts = measure.crossings(time, wave["in"], setting.vdd / 2)
    ends = measure.crossings(time, wave["fb"], setting.vdd / 2)
    delays = measure.pair_edges(starts, ends, PERIOD)
    if delays.size != len(codes) + 1:
        raise SpiceError(f"the {name} run gave {delays.size} DTC edges for {len(codes) + 1} codes")
    return delays[1:]


def dtc_gain(setting):
    """K in codes per ckpre period, fitted to the codes that the accumulator will ask for."""
    parts = np.array_split(np.array(GAIN_CODES), GAIN_RUNS)
    runs = side_by_side(*[(gain_delays, setting, f"dtc_gain{index}", [int(code) for code in part])
                          for index, part in enumerate(parts)])
    delays = np.concatenate(runs)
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
        "xpfd refck fb up upb dn dnb 0 vdd 0 pfd",
        "xbbpd refck fb q o0 o1 o2 o3 o4 o5 vdd 0 bbpd",
        "cw_refck refck 0 12f",
        *driven("fb", 0),
        *[line for index in range(6) for line in driven(f"o{index}", bits(BBPD_TRIM, 6)[index])],
        ".options method=trap", transient(20e-9, 2e-12), ".control", "run",
        "wrdata refbuf_delay.txt v(refin) v(refck)", ".endc",
    ]
    simulate(setting, "refbuf_delay", "reference buffer delay", body)
    time, wave = measure.read_columns(setting.folder / "refbuf_delay.txt", ["refin", "refck"])
    delays = measure.pair_edges(measure.crossings(time, wave["refin"], setting.vdd / 2),
                                measure.crossings(time, wave["refck"], setting.vdd / 2), PERIOD)
    return float(delays[-1])


# ------------------------------------------------------------------------------
# Filter fit and the vtune wire
# ------------------------------------------------------------------------------

# Frequencies of the model bench's filter fit: C1 from the lowest, R1 from the middle, the
# vtune node from the highest, and the fit must hold within FILTER_FIT over the loop's range
FILTER_LOW, FILTER_MIDDLE, FILTER_HIGH = 10e3, 3e6, 300e6
FILTER_RANGE = (10e3, 10e6)
FILTER_FIT = 0.05


def wire_on_vtune():
    """The top level's wire estimate on vtune."""
    text = (ROOT / "analog" / "desqo.spice").read_text()
    found = re.findall(r"(?im)^cw_vtune\s+vtune\s+\S+\s+(\S+)", text)
    if len(found) != 1:
        raise SpiceError(f"the top level holds {len(found)} vtune wire estimates, not one")
    scale = {"f": 1e-15, "p": 1e-12}
    value = found[0].lower()
    if value[-1] not in scale:
        raise SpiceError(f"unexpected unit in the vtune wire estimate {found[0]}")
    return float(value[:-1]) * scale[value[-1]]


# ------------------------------------------------------------------------------
# Flop threshold preset
# ------------------------------------------------------------------------------

FLOP_CODES = (0, 32, 63)
FLOP_BRACKET = 120e-12
FLOP_HALVINGS = 7
FLOP_EDGE = 2e-9
FLOP_STOP = 8e-9
# The run that lines fb up with refck stops before refck falls. Run to 8 ns with fb 1 ns
# late, it stopped at every code with "timestep too small" as refck fell at typical.
FLOP_ALIGN_STOP = 5.001e-9


def flop_deck(setting):
    """The flop with its loads, fed by the reference buffer and the DTC at code 0, bisecting its threshold.

    A kit inverter from a 50 ohm source stands in for the prescaler output. Each run has one
    edge pair, and q is read at its end, after refck has fallen. The skew at which fb lines up
    with refck is measured first; each code's bisection then spans FLOP_BRACKET either side.
    """
    vdd = setting.vdd
    body = preamble(setting, top=False) + supplies() + [
        ".param code = 32", ".param skew = 0",
        *[f".param b{index} = {{floor(code/{2 ** index}) - 2*floor(code/{2 ** (index + 1)})}}" for index in range(6)],
        f"vref refsrc 0 pwl({clock_pwl([FLOP_EDGE], vdd)})",
        "rref refsrc refin 50",
        "xrefbuf refin refck vdd 0 refbuf",
        "xreflog refck 0 0 vdd vdd refck_logic sky130_fd_sc_hd__buf_2",
        "xpfd refck fb up upb dn dnb 0 vdd 0 pfd",
        "cw_refck refck 0 12f", "cw_fb fb 0 10f", "cw_divout divout 0 5f",
        f"vdiv divsrc 0 pwl(0 {vdd:g} {{{FLOP_EDGE:.4e}+skew}} {vdd:g} {{{FLOP_EDGE + 50e-12:.4e}+skew}} 0"
        f" {{{FLOP_EDGE + 3e-9:.4e}+skew}} 0 {{{FLOP_EDGE + 3.05e-9:.4e}+skew}} {vdd:g})",
        "rdiv divsrc divdrive 50",
        "xdiv divdrive 0 0 vlogic vlogic divout sky130_fd_sc_hd__inv_2",
        *[line for index in range(10) for line in driven(f"c{index}", 0)],
        "xdtc divout c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 fb vdd 0 dtc",
        *[f"vbit{index} bit{index} 0 {{b{index}*vdd}}" for index in range(6)],
        *[f"xbit{index} bit{index} 0 0 vlogic vlogic o{index} sky130_fd_sc_hd__buf_2" for index in range(6)],
        "xbbpd refck fb q o0 o1 o2 o3 o4 o5 vdd 0 bbpd",
        "xqlog q 0 0 vdd vdd q_logic sky130_fd_sc_hd__buf_2",
        ".options method=trap",
        ".control",
        "let half = 0.5*@vdd[dc]", "let shift = 0", "let low = 0", "let high = 0", "let middle = 0",
        "let step = 0", "let qend = 0", "let found = 0",
        "alterparam code = 32", "alterparam skew = 0", "reset",
        f"tran 1p {FLOP_ALIGN_STOP:.4e} 0 2p",
        "meas tran refcross when v(refck)=$&half rise=1",
        "meas tran fbcross when v(fb)=$&half rise=1",
        "let shift = fbcross - refcross",
        'echo "flop_shift = $&shift"',
        "destroy all",
    ]
    for code in FLOP_CODES:
        body += [f"alterparam code = {code}",
                 f"let low = -shift - {FLOP_BRACKET:.4e}",
                 f"let high = -shift + {FLOP_BRACKET:.4e}",
                 "let step = 0",
                 f"while step lt {FLOP_HALVINGS}",
                 "let middle = 0.5*(low + high)",
                 "alterparam skew = $&middle",
                 "reset",
                 f"tran 1p {FLOP_STOP:.4e} 0 2p",
                 "let qend = v(q)[length(v(q))-1]",
                 "if qend gt half", "let low = middle", "else", "let high = middle", "end",
                 "destroy all",
                 "let step = step + 1",
                 "end",
                 "let found = 0.5*(low + high) + shift",
                 f'echo "flop_threshold_{code} = $&found"']
    body += [
        "rusage", ".endc",
    ]
    return body


def flop_thresholds(setting):
    """fb minus refck at which the flop's decision turns, at trim codes 0, 32 and 63."""
    result = simulate(setting, "flop", "flop thresholds", flop_deck(setting))
    found = values(result.log, [f"flop_threshold_{code}" for code in FLOP_CODES])
    thresholds = {code: found[f"flop_threshold_{code}"] for code in FLOP_CODES}
    resolution = 2 * FLOP_BRACKET / 2 ** FLOP_HALVINGS
    for code, threshold in thresholds.items():
        if abs(threshold) > FLOP_BRACKET - 2 * resolution:
            raise SpiceError(f"the flop's threshold at code {code} lies outside the bisection's "
                             f"{FLOP_BRACKET * 1e12:.0f} ps bracket ({threshold * 1e12:.1f} ps)")
    return thresholds


def flop_margin(thresholds, static_error):
    """Reach of the flop's trim left over once the threshold is moved onto the loop's lock point.

    thresholds maps trim codes to the fb-minus-refck balance point, static_error is the loop's
    fb minus refck in lock. Returns the margin, the mid-code offset and the reach either side.
    """
    if len(thresholds) < 3 or 32 not in thresholds:
        raise measure.MeasureError(f"flop thresholds at codes {sorted(thresholds)} leave out mid code or an end")
    values_found = np.array(list(thresholds.values()), float)
    if not (np.all(np.isfinite(values_found)) and np.isfinite(static_error)):
        raise measure.MeasureError("a flop threshold or the static error is not finite")
    lowest, highest, middle = values_found.min(), values_found.max(), thresholds[32]
    return float(min(static_error - lowest, highest - static_error)), middle, middle - lowest, highest - middle


# ------------------------------------------------------------------------------
# Presets
# ------------------------------------------------------------------------------

def dtc_preset(setting):
    (gain, _), delay = side_by_side((dtc_gain, setting), (reference_delay, setting))
    return {"gain": gain, "refbuf_delay": delay}


def presets(setting):
    """The oscillator preset in one thread, and the DTC and reference buffer presets beside it."""
    oscillator, dtc = side_by_side((oscillator_preset, setting), (dtc_preset, setting))
    return oscillator | dtc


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


def loop_deck(setting, preset, reference_edges, stop, saved, wave_file, fallback=False, switch=None):
    """The closed loop, on transistors or, with fallback, with the behavioural oscillator and dividers.

    With switch, the accumulator adds STEP_FRAC in place of FRAC_WORD from the first reference
    edge after that time.
    """
    band, vtune, gain = preset["band"], preset["vtune"], preset["gain"]
    levels = dict(zip(["b0", "b1", "b2", "b3", "b4"], bits(band, 5)))
    levels |= dict(zip(["t0", "t1", "t2"], bits(PUMP_TRIM, 3)))
    levels |= dict(zip(["o0", "o1", "o2", "o3", "o4", "o5"], bits(BBPD_TRIM, 6)))
    levels |= {"hold": 0, "en": 1}
    logic = cosim.accumulator(setting.folder, FRAC_WORD, gain, vdd="vlogic", vss="0",
                              step_frac=STEP_FRAC if switch is not None else None)
    if switch is not None:
        logic += (f"vselect frac_select_logic 0 pwl(0 0 {switch:.6e} 0 {switch + 50e-12:.6e} {setting.vdd:g})\n")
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
        "+ ck0 ck90 ck180 ck270 refck_logic divck_logic q_logic vdd 0 desqo",
        *[f"cload_{phase} {phase} 0 {LOAD_FF}f" for phase in PHASES],
        f"cload_divck divck_logic 0 {DIVCK_LOAD_FF}f",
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
    saved = ["v(xtop.fb)", "v(xtop.upb)", "v(xtop.dn)"]
    name = "align_fallback" if fallback else "align"
    deck = loop_deck(setting, preset, [], ALIGN_TIME, saved, f"{name}.txt", fallback)
    cosim.check_log(simulate(setting, name, "loop alignment", deck).log)
    time, wave = measure.read_columns(setting.folder / f"{name}.txt", ["fb", "upb", "dn"])
    edges = measure.crossings(time, wave["fb"], setting.vdd / 2)
    if edges.size == 0:
        raise SpiceError(f"the divider gave no edge in the first {ALIGN_TIME * 1e9:g} ns")
    before = time <= edges[0]
    if max(setting.vdd - wave["upb"][before].min(), wave["dn"][before].max()) > setting.vdd / 2:
        raise SpiceError("the pump was on before the first divider edge, so the loop did not start from its preset")
    return float(edges[0])


# ------------------------------------------------------------------------------
# Accumulator sequence
# ------------------------------------------------------------------------------

def accumulate(words):
    """mc after each reference edge from reset, and the residue it leaves: 1 twice, then each update's carry.

    words[n] is the frac word that the update on reference edge n adds.
    """
    carry, acc, total = [1, 1], [0.0, 0.0], 0
    for word in words:
        total += int(word)
        carry.append(total >> 16)
        total &= 0xFFFF
        acc.append(total / 65536)
    return carry, acc


def carries(frac_word, cycles):
    """The accumulator's mc at each reference edge from reset: 1 twice, then the carries."""
    return accumulate([frac_word] * cycles)


def divide_sequence(frac_word, count):
    """ckpre periods from each divider edge to the next, from its first edge."""
    carry, _ = carries(frac_word, count)
    return [15 + value for value in carry[:count]]


def feedback_offsets(words):
    """Where each DTC output edge lies against the steady grid of FRAC_WORD, in ckpre periods.

    Entry k belongs to the edge that reference edge k meets; the first two are the reset cycles.
    The accumulator's code pipeline answers two reference edges late and leaves reset at divide
    by 16 and code 0, so edges 2 and 3 come after 16 periods each. From edge 4 on, edge k
    follows the update that was made three reference edges before it, and the DTC adds its residue.
    """
    carry, acc = accumulate(words)
    ratio = 15 + FRAC_WORD / 65536
    position, offsets = 0.0, [0.0]
    for edge in range(2, len(words) + 2):
        position += 15 + carry[edge - 2]
        offsets.append(position + acc[edge - 2] - (edge - 1) * ratio)
    return np.array(offsets)


def steady_offset(frac_word, cycles=64):
    """Where the divider's steady edge grid sits after its first edge, in ckpre periods."""
    fraction = frac_word / 65536
    carry, acc = carries(frac_word, cycles)
    position, offsets = 0.0, []
    for edge in range(2, cycles):
        position += 15 + carry[edge - 2]
        offsets.append(position + acc[edge - 2] - (edge - 1) * (15 + fraction))
    return float(np.mean(offsets[2:]))


def step_start(step_edge, count):
    """The reference edge after which the ratio step first moves a DTC output edge.

    The accumulator adds STEP_FRAC from reference edge step_edge on. Returns the index of the
    last edge still on the old grid, which is where the model's frequency step starts.
    """
    words = [FRAC_WORD] * step_edge + [STEP_FRAC] * (count - step_edge)
    offsets = feedback_offsets(words) - steady_offset(FRAC_WORD)
    moved = np.flatnonzero(np.abs(offsets[2:]) > 1e-9) + 2
    if moved.size == 0:
        raise SpiceError(f"the ratio step at reference edge {step_edge} moves no edge within {count} edges")
    return int(moved[0] - 1)


# ------------------------------------------------------------------------------
# Closed-loop runs
# ------------------------------------------------------------------------------

def reference_grid(preset, first, phase, stop):
    """refin edges: the two reset cycles on the divider's own edges, then the steady grid moved later by phase.

    The accumulator leaves reset at divide by 16 for two cycles. The reference meets those two
    edges where they fall, so that the pump sees no error until the third edge, where the
    phase step is taken; from then on the edges lie on the steady grid.
    """
    delay = preset["refbuf_delay"]
    grid = first + steady_offset(FRAC_WORD) * CKPRE_PERIOD - delay + phase
    count = int((stop - grid - delay) / PERIOD) + 1
    edges = [first - delay, first + 16 * CKPRE_PERIOD - delay] + [grid + index * PERIOD for index in range(2, count)]
    if edges[0] + delay < RESET_RELEASE + RESET_MARGIN:
        # The accumulator would miss the first reference edge and add a third reset cycle.
        raise SpiceError(f"the first reference edge at {(edges[0] + delay) * 1e9:.2f} ns comes "
                         f"less than {RESET_MARGIN * 1e9:g} ns after the logic leaves reset")
    return edges


def closed_loop(setting, preset, first, phase, stop, name, saved, fallback=True, switch=None):
    """A run from the preset with its reference from reference_grid. Returns its waves."""
    reference = reference_grid(preset, first, phase, stop)
    deck = loop_deck(setting, preset, reference, stop, list(saved.values()), f"{name}.txt", fallback, switch)
    result = simulate(setting, name, "closed loop", deck)
    cosim.check_log(result.log)
    if result.points is None:
        raise SpiceError(f"the {name} run's log gives no point count")
    time, wave = measure.read_columns(setting.folder / f"{name}.txt", list(saved))
    return {"time": time, "wave": wave, "points": result.points, "reference": reference}


# The logic's own code and mc outputs, ahead of the top level's code hold
LOGIC_LINES = {f"c{index}": f"v(c{index})" for index in range(10)} | {"mc": "v(mc)"}


def code_lines(transistors):
    """Saved nodes of the code and mc as the DTC and prescaler take them, and on transistors every plate of the DTC."""
    lines = {f"held_c{index}": f"v(xtop.held_c{index})" for index in range(10)} | {"held_mc": "v(xtop.held_mc)"}
    if transistors:
        text = (ROOT / "analog" / "dtc.spice").read_text()
        plates = sorted(set(re.findall(r"(?im)^x\w+\s+(plate\w*)\s", text)))
        if not plates:
            raise SpiceError("the DTC netlist names no plate nodes")
        lines |= {plate: f"v(xtop.xdtc.{plate})" for plate in plates}
    return lines


LOOP_SAVED = {"refck": "v(xtop.refck)", "fb": "v(xtop.fb)", "vtune": "v(xtop.vtune)", "divout": "v(xtop.divout)"}
CHECK_SAVED = LOOP_SAVED | {"supply": "i(vdd)", "ckpre": "v(xtop.ckpre)", "upb": "v(xtop.upb)", "dn": "v(xtop.dn)"}


def settling_run(setting, preset, first, phase, stop, name, switch=None):
    return closed_loop(setting, preset, first, phase, stop, name, LOOP_SAVED | LOGIC_LINES | code_lines(False),
                       switch=switch)


def check_job(setting, preset):
    """Alignment and ten reference cycles on transistors alone, on a thread of their own."""
    first = first_feedback_edge(setting, preset)
    stop = first + steady_offset(FRAC_WORD) * CKPRE_PERIOD + PHASE_STEP + (CHECK_CYCLES + 0.5) * PERIOD
    return closed_loop(setting, preset, first, PHASE_STEP, stop, "check", CHECK_SAVED | LOGIC_LINES | code_lines(True),
                       fallback=False) | {"vtune_start": preset["vtune"]}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def edge_errors(setting, run_result):
    """Reference edges of whole cycles, and the DTC output minus refck at each."""
    time, wave = run_result["time"], run_result["wave"]
    reference = measure.crossings(time, wave["refck"], setting.vdd / 2)
    reference = reference[reference + PERIOD <= time[-1]]
    errors = measure.pair_edges(reference, measure.crossings(time, wave["fb"], setting.vdd / 2), PERIOD)
    return reference, errors


def lock_figures(setting, run_result):
    """Lock figures of the phase-step run; keeps its cycle-by-cycle error for the datasheet's plot."""
    time, wave = run_result["time"], run_result["wave"]
    error, errors, _ = measure.lock_error(time, wave["refck"], wave["fb"], setting.vdd / 2, PERIOD)
    reference, history = edge_errors(setting, run_result)
    away = np.flatnonzero(np.abs(history - errors.mean()) > SETTLED)
    settle = reference[away[-1] + 1] - reference[0] if away.size else 0.0
    vtune = measure.cycle_means(time, wave["vtune"], reference, PERIOD)
    np.savetxt(setting.folder / "loop_history.csv", np.column_stack([reference, history, vtune]),
               delimiter=",", header="reference edge (s), feedback minus reference (s), vtune over the cycle (V)")
    return {"initial_error_ps": history[2] * 1e12, "settle_ns": settle * 1e9, "lock_error_ps": error * 1e12,
            "static_error_ps": errors.mean() * 1e12}


def corrects(errors, vtune_means, vtune_start, shrink=CHECK_SHRINK, move=CHECK_MOVE):
    """Whether the loop corrects its error: the error falls back from its largest value by shrink,
    or vtune's cycle mean ends at least move past vtune_start the right way.

    errors are DTC output minus refck, and vtune_means the cycle means, over the cycles judged;
    vtune_start is the vtune that the run started from. An early DTC output (negative error)
    needs a slower oscillator, so vtune must fall. Returns the verdict, the last error over the
    largest, and the vtune move in the right direction.
    """
    errors, vtune_means = np.asarray(errors, float), np.asarray(vtune_means, float)
    if errors.size < 2 or errors.shape != vtune_means.shape:
        raise measure.MeasureError("the correction needs an error and a vtune mean for at least two cycles")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(vtune_means)) and np.isfinite(vtune_start)):
        raise measure.MeasureError("an error or a vtune value is not finite")
    direction = np.sign(np.mean(errors))
    if direction == 0 or np.any(np.sign(errors) != direction):
        raise measure.MeasureError("the error changes sign or is zero over the cycles judged")
    ratio = abs(errors[-1]) / np.max(np.abs(errors))
    moved = (vtune_means[-1] - vtune_start) * direction
    return bool(ratio <= 1 - shrink or moved >= move), float(ratio), float(moved)


def check_figures(setting, run_result):
    """Count, correction and power of the check run on transistors.

    The divider must count the accumulator's 16, 16 and then 15 or 16 ckpre periods. From the
    third cycle on, each down pulse must outlast its up pulse, and the error must fall back or
    vtune end below its start, so that a dead pump or a cut filter fails. The supply power over
    the cycles after the first CHECK_SKIP is the IP's power.
    """
    time, wave = run_result["time"], run_result["wave"]
    level = setting.vdd / 2
    counts = measure.divider_counts(time, wave["ckpre"], wave["divout"], level)
    expected = divide_sequence(FRAC_WORD, counts.size)
    reference, errors = edge_errors(setting, run_result)
    if reference.size < CHECK_CYCLES:
        raise SpiceError(f"the check run holds {reference.size} whole reference cycles")
    # Each cycle's pulses lie within a nanosecond of its reference edge, so the first window
    # may start at time zero where the first edge comes early.
    windows = [(max(edge - PERIOD / 2, time[0]), edge + PERIOD / 2) for edge in reference]
    # Output switch windows: up's while upb is low, down's while dn is high
    correction = (measure.pulse_widths(time, wave["dn"], level, windows)
                  - measure.pulse_widths(time, setting.vdd - wave["upb"], level, windows))
    vtune = measure.cycle_means(time, wave["vtune"], reference, PERIOD)
    corrected, ratio, moved = corrects(errors[CHECK_SKIP:], vtune[CHECK_SKIP:], run_result["vtune_start"])
    power = measure.mean_power(time, wave["supply"], setting.vdd, reference[CHECK_SKIP], reference[-1] + PERIOD / 2)
    print(f"check run, ckpre periods of each divider cycle: {' '.join(str(count) for count in counts)}",
          file=sys.stderr)
    print("check run, DTC output minus refck (ps): " + " ".join(f"{error * 1e12:.1f}" for error in errors),
          file=sys.stderr)
    print("check run, vtune cycle means (V): " + " ".join(f"{value:.5f}" for value in vtune), file=sys.stderr)
    return {"check_counts_ok": int(list(counts) == expected), "check_cycles": counts.size,
            "check_dn_minus_up_ps": np.mean(correction[CHECK_SKIP:]) * 1e12,
            "check_error_ratio": ratio, "check_vtune_move_mv": moved * 1e3,
            "check_sign_ok": int(np.all(correction[CHECK_SKIP:] > 0) and corrected),
            "power_mw": power * 1e3}


def code_margin(setting, run_result, lines):
    """Smallest time from a code, mc or plate transition to the next DTC input edge, in the run."""
    time, wave = run_result["time"], run_result["wave"]
    reference = measure.crossings(time, wave["refck"], setting.vdd / 2)
    if reference.size == 0:
        raise SpiceError("the run holds no reference edge")
    # The bridges settle from their undefined level at time zero, so only changes that the
    # logic makes from the first reference edge on are judged.
    return measure.settle_margin(time, {name: wave[name] for name in lines}, wave["divout"], wave["fb"],
                                 setting.vdd / 2, PERIOD, after=reference[0])


# ------------------------------------------------------------------------------
# Model against transistors
# ------------------------------------------------------------------------------

RATIO_STEP = (STEP_FRAC - FRAC_WORD) / 65536
# Search grid of the second-order fit (natural frequency in Hz, damping), the fewest points it
# takes, and the largest rms misfit, as a share of the response's peak, that still counts as a fit
FIT_HERTZ = np.geomspace(50e3, 10e6, 47)
FIT_DAMPING = np.geomspace(0.2, 5.0, 29)
FIT_POINTS = 20
FIT_MISFIT = 0.1
STEP_KINDS = ("phase", "ramp")


def comparison_model(setting):
    """The model's loop at this bench's ratio and pump trim, from the model bench's own block runs.

    The model bench's runs share names with the presets' (osc_cap, say), so they run in a
    folder of their own.
    """
    from desqo import modelbench
    folder = setting.folder / "comparison"
    folder.mkdir(exist_ok=True)
    return modelbench.comparison_loop(replace(setting, folder=folder), RATIO, PUMP_TRIM)


def fallback_gain(fit, vtune):
    """Kvco of the fallback oscillator at vtune in Hz/V, the slope of its quadratic, zero where it is held."""
    found = [fit[key] for key in ("fb_f1", "fb_f2", "fb_v0", "fb_vlo", "fb_vhi")] + [vtune]
    if not np.all(np.isfinite(found)) or fit["fb_vlo"] >= fit["fb_vhi"]:
        raise measure.MeasureError(f"the fallback oscillator's fit is garbled: {fit}, vtune {vtune}")
    if not fit["fb_vlo"] <= vtune <= fit["fb_vhi"]:
        return 0.0
    return float((fit["fb_f1"] + 2 * fit["fb_f2"] * (vtune - fit["fb_v0"])) * 1e9)


def gain_difference(fallback_hz_v, model_hz_v):
    """The fallback oscillator's Kvco less the model's, as a share of the model's, in percent."""
    if not (np.isfinite(fallback_hz_v) and np.isfinite(model_hz_v) and model_hz_v > 0):
        raise measure.MeasureError(f"Kvco of {fallback_hz_v:.4g} against a model's {model_hz_v:.4g} Hz/V")
    return float(100 * (fallback_hz_v / model_hz_v - 1))


def second_order(natural_hz, damping, count, period=PERIOD):
    """Error of a second-order loop at count whole periods after a unit phase step and a unit ramp.

    The error transfer is s^2 / (s^2 + 2 zeta w s + w^2). A phase step leaves the error at 1
    with slope -2 zeta w, and a ramp (the ratio step) leaves it at 0 with slope 1 a second.
    """
    omega = 2 * np.pi * natural_hz
    cycle = linalg.expm(np.array([[0.0, 1.0], [-omega ** 2, -2 * damping * omega]]) * period)
    state = np.array([[1.0, 0.0], [-2 * damping * omega, 1.0]])
    found = np.empty((count, 2))
    for index in range(count):
        found[index] = state[0]
        state = cycle @ state
    return found[:, 0], found[:, 1]


def fit_second_order(values, terms, period=PERIOD):
    """Natural frequency (Hz) and damping of the second-order loop whose step responses fit values.

    values are errors at whole periods from the first, and terms lists the steps in them as
    (kind, index), kind "phase" or "ramp", each of free size. The best point of the search grid
    is refined by least squares. Returns the natural frequency, the damping, each step's size
    (a ramp's per second) and the rms misfit as a share of the peak.
    """
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size < FIT_POINTS or not np.all(np.isfinite(values)):
        raise measure.MeasureError(f"a second-order fit needs at least {FIT_POINTS} finite values")
    if not terms or any(kind not in STEP_KINDS or not 0 <= index <= values.size - FIT_POINTS for kind, index in terms):
        raise measure.MeasureError(f"steps {terms} do not lie in {values.size} values")
    peak = np.max(np.abs(values))
    if peak == 0:
        raise measure.MeasureError("the response to fit is zero")

    def columns(point):
        natural, damping = np.exp(point)
        # the ramp's column is taken per radian so that both columns are of one size
        responses = dict(zip(STEP_KINDS, second_order(natural, damping, values.size, period)))
        responses["ramp"] = responses["ramp"] * 2 * np.pi * natural
        found = np.zeros((values.size, len(terms)))
        for column, (kind, index) in enumerate(terms):
            found[index:, column] = responses[kind][:values.size - index]
        return found

    def misfit(point):
        matrix = columns(point)
        return matrix @ np.linalg.lstsq(matrix, values / peak, rcond=None)[0] - values / peak

    grid = [(np.log(natural), np.log(damping)) for natural in FIT_HERTZ for damping in FIT_DAMPING]
    start = min(grid, key=lambda point: np.sum(misfit(point) ** 2))
    low, high = np.log([FIT_HERTZ[0], FIT_DAMPING[0]]), np.log([FIT_HERTZ[-1], FIT_DAMPING[-1]])
    best = optimize.least_squares(misfit, start, bounds=(low, high), x_scale=0.1, xtol=1e-10, ftol=1e-12).x
    margin = np.log([FIT_HERTZ[1] / FIT_HERTZ[0], FIT_DAMPING[1] / FIT_DAMPING[0]])
    if np.any(best - low < margin) or np.any(high - best < margin):
        raise measure.MeasureError(f"the second-order fit ends at the edge of its range: "
                                   f"{np.exp(best[0]) / 1e6:.4g} MHz, damping {np.exp(best[1]):.4g}")
    rms = float(np.sqrt(np.mean(misfit(best) ** 2)))
    if rms > FIT_MISFIT:
        raise measure.MeasureError(f"no second-order response fits: rms misfit {100 * rms:.1f}% of the peak")
    natural, damping = np.exp(best)
    sizes = np.linalg.lstsq(columns(best), values / peak, rcond=None)[0] * peak
    scale = np.array([2 * np.pi * natural if kind == "ramp" else 1.0 for kind, _ in terms])
    return float(natural), float(damping), sizes * scale, rms


def step_agreement(measured, modelled, size):
    """Largest difference of the transistor and model responses over the window, as a share of size, in percent."""
    measured, modelled = np.asarray(measured, float), np.asarray(modelled, float)
    if measured.size == 0 or measured.shape != modelled.shape:
        raise measure.MeasureError(f"{measured.size} transistor and {modelled.size} model points")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled)) and np.isfinite(size)):
        raise measure.MeasureError("a response is not finite")
    if size <= 0:
        raise measure.MeasureError(f"the step's size is {size:.4g}")
    return float(100 * np.max(np.abs(measured - modelled)) / size)


@dataclass
class StepComparison:
    window_pct: float                         # largest difference over the window, share of size_s
    size_s: float                             # the step's size, from the model alone
    measured: tuple                           # fitted natural frequency (Hz) and damping, transistors
    modelled: tuple                           # the same, model
    deviation: np.ndarray                     # transistor error from the lock point over the window
    answer: np.ndarray                        # model error over the window

    @property
    def natural_pct(self):
        return 100 * (self.measured[0] / self.modelled[0] - 1)

    @property
    def damping_pct(self):
        return 100 * (self.measured[1] / self.modelled[1] - 1)

    @property
    def figure(self):
        return max(self.window_pct, abs(self.natural_pct), abs(self.damping_pct))

    def printed(self, prefix):
        return {f"{prefix}_window_pct": self.window_pct, f"{prefix}_size_ps": self.size_s * 1e12,
                f"{prefix}_natural_khz": self.measured[0] / 1e3, f"{prefix}_model_natural_khz": self.modelled[0] / 1e3,
                f"{prefix}_damping": self.measured[1], f"{prefix}_model_damping": self.modelled[1],
                f"{prefix}_natural_pct": self.natural_pct, f"{prefix}_damping_pct": self.damping_pct}


def phase_step_error(errors, static_error, loop, step=PHASE_STEP, start=2):
    """The phase-step comparison from the run's errors at each reference edge, from the third edge on.

    The run's divider starts on the steady grid with the reference step later, and the loop
    locks static_error away from the grid, so the step from the lock point is step plus
    static_error, and the model answers that step. The window error is taken against step.
    """
    deviation = np.asarray(errors, float)[start:] - static_error
    if deviation.size < FIT_POINTS:
        raise measure.MeasureError(f"the phase-step run holds {deviation.size} edges after its start")
    answer = transfer.step_response(loop, "phase", np.arange(deviation.size) * PERIOD, step + static_error)
    window = step_agreement(deviation, answer, step)
    measured = fit_second_order(deviation, [("phase", 0)])[:2]
    modelled = fit_second_order(answer, [("phase", 0)])[:2]
    return StepComparison(window, step, measured, modelled, deviation, answer)


def frequency_step_error(errors, static_error, loop, step_edge, size=RATIO_STEP, start=2):
    """The ratio-step comparison from the run's errors, over the window from the last edge on the old grid.

    The run starts on the grid, static_error from the loop's lock point, so the model answers
    that start as a phase step from edge start as well as the ratio step from step_edge. The
    window error is taken against the peak of the model's answer to the ratio step alone.
    """
    errors = np.asarray(errors, float)
    if not start < step_edge <= errors.size - FIT_POINTS:
        raise measure.MeasureError(f"the step at edge {step_edge} lies outside the run's {errors.size} edges")
    deviation = errors[start:] - static_error
    cycles = np.arange(deviation.size) * PERIOD
    offset = step_edge - start
    settling = transfer.step_response(loop, "phase", cycles, static_error)
    ramp = transfer.step_response(loop, "frequency", cycles[:deviation.size - offset], size)
    answer = settling.copy()
    answer[offset:] += ramp
    peak = float(np.max(np.abs(ramp)))
    window = step_agreement(deviation[offset:], answer[offset:], peak)
    terms = [("phase", 0), ("ramp", offset)]
    measured = fit_second_order(deviation, terms)[:2]
    modelled = fit_second_order(answer, terms)[:2]
    return StepComparison(window, peak, measured, modelled, deviation[offset:], answer[offset:])


def write_steps(path, phase_errors, ratio_errors, static_error, step_edge, loop, source, fallback=None):
    """Both runs' errors at each reference edge, with the model's loop and the step, for the tests' cases.

    The shorter run's column ends in nan, so that each run keeps its whole window. fallback, the
    fallback oscillator's fit with its lock vtune, goes on a line of its own.
    """
    count = max(len(phase_errors), len(ratio_errors))
    columns = [np.pad(np.asarray(errors, float), (0, count - len(errors)), constant_values=np.nan)
               for errors in (phase_errors, ratio_errors)]
    values_found = (f"pump_amps={loop.pump_amps:.6g} r1_ohm={loop.r1_ohm:.6g} c1_farad={loop.c1_farad:.6g} "
                    f"c2_farad={loop.c2_farad:.6g} kvco_hz_v={loop.kvco_hz_v:.6g} ratio={loop.ratio:.6g} "
                    f"static_error={static_error:.6g} step_edge={step_edge}")
    np.savetxt(path, np.column_stack([np.arange(count)] + columns), fmt=["%d", "%.6e", "%.6e"], delimiter=",",
               header=f"Written by desqo/loop.py (write_steps) in the loop bench, {source}\n" + values_found +
                      ("\n" + " ".join(f"{key}={value:.6g}" for key, value in fallback.items()) if fallback else "") +
                      "\nreference edge, phase-step run DTC output minus refck (s), ratio-step run (s)")


def whole_run(column):
    """A run's errors up to its last edge; nan may only pad the end."""
    kept = np.flatnonzero(np.isfinite(column))
    if kept.size == 0 or kept[-1] != kept.size - 1 or np.any(~np.isnan(column[kept.size:])):
        raise ValueError("a run's errors hold a gap or a value that is not a number")
    return column[:kept.size]


def read_steps(path):
    """The errors and the model's loop that write_steps left, as (phase, ratio, static error, step edge, loop)."""
    text = Path(path).read_text().splitlines()
    found = [line for line in text if line.startswith("# pump_amps=")]
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: {len(found)} lines of loop values, not one")
    try:
        found = dict(item.split("=") for item in found[0][2:].split())
        data = np.loadtxt(path, delimiter=",", ndmin=2)
        loop = transfer.Loop(**{key: float(found[key]) for key in ("pump_amps", "r1_ohm", "c1_farad", "c2_farad",
                                                                  "kvco_hz_v", "ratio")})
        if data.shape[1] != 3 or not np.array_equal(data[:, 0], np.arange(data.shape[0])):
            raise ValueError("the columns are not edge, phase-step error and ratio-step error")
        return (whole_run(data[:, 1]), whole_run(data[:, 2]), float(found["static_error"]), int(found["step_edge"]),
                loop)
    except (KeyError, ValueError, transfer.TransferError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None


FALLBACK_KEYS = ("fb_f0", "fb_f1", "fb_f2", "fb_v0", "fb_vlo", "fb_vhi", "fb_cvt", "vtune")


def read_fallback(path):
    """The fallback oscillator's fit and lock vtune that write_steps left."""
    found = [line for line in Path(path).read_text().splitlines() if line.startswith("# fb_f0=")]
    if len(found) != 1:
        raise measure.MeasureError(f"{path}: {len(found)} lines of the fallback's fit, not one")
    try:
        found = dict(item.split("=") for item in found[0][2:].split())
        return {key: float(found[key]) for key in FALLBACK_KEYS}
    except (KeyError, ValueError) as error:
        raise measure.MeasureError(f"{path}: {error}") from None


def source_line(setting):
    """The run's corner and the commit it ran, for the header of a recorded case."""
    try:
        commit = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"], capture_output=True,
                                text=True, timeout=30, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        commit = "unknown"
    return f"corner {setting.corner}, commit {commit}"


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def print_figures(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}", flush=True)


def cost_run(setting, preset):
    """100 ns of the whole loop on transistors, whose cost decides the fallback."""
    first = first_feedback_edge(setting, preset)
    result = closed_loop(setting, preset, first, PHASE_STEP, COST_TIME, "cost", {"fb": "v(xtop.fb)"}, fallback=False)
    seconds = COSTS["cost"]
    print_figures({"cost_points": result["points"], "cost_cpu_s": seconds,
                   "projected_cpu_min": seconds * RUN_TIME / COST_TIME / 60})


def behavioural_note():
    """Which blocks of the top level the settling runs hold as behavioural views, and which on transistors."""
    text = re.sub(r"\n\+", " ", TOP.read_text())
    blocks = [line.split()[-1] for line in text.splitlines() if re.match(r"(?i)x\S+\s", line)]
    kept = [name for name in dict.fromkeys(blocks) if not name.startswith("sky130_") and name not in FALLBACK_CELLS]
    return (f"note: the phase-step and ratio-step runs hold the behavioural views of {', '.join(FALLBACK_CELLS)} "
            f"(analog/behavioural/) and {', '.join(kept)} on transistors; the check run holds every block on "
            f"transistors")


def bench(setting):
    FAILED.clear()
    source = source_line(setting)
    oscillator, dtc, first = Future(), Future(), Future()

    def preset():
        return oscillator.result() | dtc.result()

    # The settling runs share the fallback's alignment, which needs the oscillator and DTC presets
    def phase_chain():
        def aligned():
            handed(oscillator, oscillator_preset, setting)
            return first_feedback_edge(setting, preset(), fallback=True)

        start = handed(first, aligned)
        return settling_run(setting, preset(), start, PHASE_STEP, RUN_TIME, "fallback")

    def ratio_chain():
        handed(dtc, dtc_preset, setting)
        start = first.result()
        step_edge = int(np.ceil((STEP_AT - start) / PERIOD))
        switch = reference_grid(preset(), start, 0.0, STEP_AT + PERIOD)[step_edge] + preset()["refbuf_delay"] - PERIOD / 2
        stop = start + (step_edge + STEP_WINDOW / PERIOD + 3.5) * PERIOD
        return settling_run(setting, preset(), start, 0.0, stop, "ratio", switch), step_edge

    # The check run and the comparison's model runs together take less than a settling run,
    # so they share the third thread and the bench never holds more than three runs.
    def check_chain():
        flop = flop_thresholds(setting)
        check = check_job(setting, preset())
        began = clock.monotonic()
        model = comparison_model(setting)
        SPANS["comparison"] = (began - STARTED, clock.monotonic() - STARTED)
        return flop, check, model

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        chains = [pool.submit(guarded, chain) for chain in (phase_chain, ratio_chain, check_chain)]
        found = preset()
        print_figures({f"preset_{key}": float(found[key]) for key in ("band", "vmid", "vtune", "kvco", "common",
                                                                       "gain", "refbuf_delay", "bands_tried")})
        print_figures({"preset_cvt_ff": found["fit"]["fb_cvt"] * 1e15})
        phase, (ratio, step_edge), (flop, check, (loop, printed)) = [chain.result() for chain in chains]
    preset = found

    lock = lock_figures(setting, phase)
    static_error = lock["static_error_ps"] * 1e-12
    print_figures(lock)
    print_figures(check_figures(setting, check))

    # Model against transistors, and the fallback's oscillator against the model's
    fallback = fallback_gain(preset["fit"], preset["vtune"])
    print_figures(printed | {"model_bandwidth_mhz": transfer.bandwidth_hz(loop) / 1e6,
                             "model_peaking_db": transfer.peaking_db(loop),
                             "fallback_kvco_mhz_v": fallback / 1e6,
                             "fallback_kvco_error_pct": gain_difference(fallback, loop.kvco_hz_v)})
    if loop.band != preset["band"]:
        print(f"note: the model locks in band {loop.band} and the presets in band {preset['band']}, so the fallback's "
              f"Kvco is held against another band's", file=sys.stderr)
    _, phase_errors = edge_errors(setting, phase)
    phase_step = phase_step_error(phase_errors, static_error, loop)
    _, ratio_errors = edge_errors(setting, ratio)
    moved = step_start(step_edge, ratio_errors.size)
    ratio_step = frequency_step_error(ratio_errors, static_error, loop, moved)
    write_steps(setting.folder / "steps.csv", phase_errors, ratio_errors, static_error, moved, loop, source,
                preset["fit"] | {"vtune": preset["vtune"]})
    np.savetxt(setting.folder / "ratio_step.csv",
               np.column_stack([np.arange(ratio_step.answer.size) * PERIOD, ratio_step.deviation, ratio_step.answer]),
               delimiter=",", header="time after the step (s), transistor error from the lock point (s), model (s)")
    print_figures(phase_step.printed("phase_step") | ratio_step.printed("freq_step") |
                  {"ratio_step_edge": moved, "phase_step_error_pct": phase_step.figure,
                   "freq_step_error_pct": ratio_step.figure})
    print(behavioural_note(), file=sys.stderr)

    # Flop trim reach around the lock point
    margin, offset, early, late = flop_margin(flop, static_error)
    print_figures({"flop_offset_ps": offset * 1e12, "flop_reach_early_ps": early * 1e12,
                   "flop_reach_late_ps": late * 1e12, "flop_margin_ps": margin * 1e12})

    # Code and mc against the DTC edges
    margins = {"check": code_margin(setting, check, code_lines(True)),
               "fallback": code_margin(setting, phase, code_lines(False)),
               "ratio": code_margin(setting, ratio, code_lines(False))}
    for name, (value, line) in margins.items():
        print(f"{name} run: smallest code margin {value * 1e9:.2f} ns, on {line}", file=sys.stderr)
    # The logic's outputs ahead of the hold, for the record; the figure is taken where the blocks see them
    for name, run_result in (("check", check), ("fallback", phase), ("ratio", ratio)):
        value, line = code_margin(setting, run_result, LOGIC_LINES)
        print(f"{name} run: logic outputs' smallest margin {value * 1e9:.2f} ns, on {line}", file=sys.stderr)
    print_figures({"code_margin_ns": min(value for value, _ in margins.values()) * 1e9})


def print_costs(started):
    # The comparison's span holds runs of the model bench's code, whose waits are not kept
    for name, (begin, end) in sorted(SPANS.items(), key=lambda item: item[1]):
        wait = f", {WAITS[name] / 60:.1f} of them waiting for a slot" if name in WAITS else ", waits not kept"
        print(f"{name} run: {begin / 60:.1f} to {end / 60:.1f} min wall{wait}", file=sys.stderr)
    for name, seconds in sorted(COSTS.items()):
        print(f"cpu_{name}_s = {seconds:.1f}")
    # The comparison's runs are the model bench's own and go uncounted in COSTS; every ngspice
    # process of the bench is a child that has been waited for, so the rest of the children's
    # CPU time is theirs.
    total = children_cpu()
    print(f"cpu_comparison_s = {max(total - sum(COSTS.values()), 0.0):.1f}")
    print(f"cpu_total_min = {total / 60:.1f}")
    print(f"wall_min = {(clock.monotonic() - started) / 60:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Closed-loop bench: presets, settling runs, check run, comparison")
    parser.add_argument("--cost", action="store_true", help="time a 100 ns run of the whole loop and stop")
    arguments = parser.parse_args(argv)
    setting = Setting.from_environment()
    spice.RUNS_AHEAD = True
    started = clock.monotonic()
    try:
        if arguments.cost:
            cost_run(setting, presets(setting))
        else:
            bench(setting)
        return 0
    except (SpiceError, cosim.CosimError, ValueError, OSError) as error:
        print(f"loop bench failed at {setting.corner}: {error}", file=sys.stderr)
        return 1
    finally:
        print_costs(started)


if __name__ == "__main__":
    sys.exit(main())
