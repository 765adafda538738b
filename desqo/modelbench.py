# ==============================================================================
# modelbench.py  Block runs at one corner, then the model
# ==============================================================================

import heapq
import itertools
import math
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

from desqo import blocks, cosim, measure
from desqo.spice import Setting, SpiceError

ROOT = Path(__file__).resolve().parents[1]

# Relative DTC gain error that the spur sweep takes after LMS. lms_settle_us is the time
# from which the error stays within this bound, so the spur row is read at the bound itself.
K_ERROR_AFTER_LMS = 1e-3
# ngspice runs at once, one a core that this process may use unless set; the machine's run
# slots (desqo/spice.py) bound them again across every bench process
PROCESSES = int(os.environ.get("DESQO_MODEL_PROCESSES", len(os.sched_getaffinity(0))))
SOURCE = "ngspice runs of the schematic blocks at this corner (bench model); noise inputs are estimates"
# Ratios whose lock points the model reads: the fractional sweep and the integer mode
LOCK_RATIOS = tuple(float(ratio) for ratio in blocks.RATIOS) + (16.0,)

# Run priorities, most urgent first: the oscillator chain that the noise runs wait for
BANDS_FIRST, NOMINAL, NOISE, BLOCKS, OTHER_BANDS = range(5)


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


# ------------------------------------------------------------------------------
# Scheduling
# ------------------------------------------------------------------------------

class Slots:
    """Runs at most count ngspice processes at once and starts the waiting ones by priority."""

    def __init__(self, count):
        if count < 1:
            raise ValueError(f"{count} processes")
        self.free, self.waiting, self.order = count, [], itertools.count()
        self.lock = threading.Condition()

    @contextmanager
    def held(self, priority):
        with self.lock:
            ticket = (priority, next(self.order))
            heapq.heappush(self.waiting, ticket)
            while self.free == 0 or self.waiting[0] != ticket:
                self.lock.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.lock.notify_all()
        try:
            yield
        finally:
            with self.lock:
                self.free += 1
                self.lock.notify_all()


class Runs:
    """Starts block runs on threads, each taking a slot for its ngspice process, or in line without a pool."""

    def __init__(self, pool=None, slots=None):
        self.pool, self.slots = pool, slots

    def start(self, priority, function, *arguments):
        if self.pool is None:
            return Done(function(*arguments))
        if self.slots is None:
            return self.pool.submit(function, *arguments)

        def job():
            with self.slots.held(priority):
                return function(*arguments)
        return self.pool.submit(job)


class Done:
    def __init__(self, value):
        self.value = value

    def result(self):
        return self.value


# ------------------------------------------------------------------------------
# Oscillator
# ------------------------------------------------------------------------------

def band_sweep(setting, runs, vmid):
    """Every band's frequency and tank common mode at vmid, the four groups side by side."""
    probe, _ = runs.start(BANDS_FIRST, blocks.probe_common, setting, vmid).result()
    groups = [runs.start(BANDS_FIRST, blocks.sweep_group, setting, vmid, probe, group)
              for group in range(blocks.SWEEP_GROUPS)]
    band_hz, commons = np.zeros(blocks.BANDS), np.zeros(blocks.BANDS)
    for group in groups:
        bands, hertz, common, _ = group.result()
        band_hz[bands], commons[bands] = hertz, common
    if np.any(np.diff(band_hz) >= 0):
        raise measure.MeasureError(f"band frequencies do not fall with the band code: {band_hz}")
    return band_hz, commons


def tuned(setting, runs, vmid, commons, spans, bands, priority):
    """Coarse and fine tuning points of the given bands, as started runs."""
    return {band: runs.start(priority, blocks.tune_band, setting, f"osc_tune_{band}", band, vmid, commons[band],
                             *spans[band]) for band in bands}


def oscillator(vmid, band_hz, walks, farad):
    """The model's oscillator from the band sweep and each band's tuning points."""
    from model.params import Oscillator

    tune_v = [vmid if point is None else point for point in blocks.TUNE_POINTS]
    if np.any(np.diff(tune_v) <= 0):
        raise measure.MeasureError(f"vmid {vmid:.3f} V lies outside the tuning points {blocks.TUNE_POINTS}")
    tune_hz, dense_v, dense_hz = {}, {}, {}
    for band, (coarse, volts, hertz, _) in walks.items():
        middle = float(np.interp(vmid, volts, hertz))
        others = iter(coarse)
        tune_hz[band] = [middle if point is None else float(next(others)) for point in blocks.TUNE_POINTS]
        dense_v[band], dense_hz[band] = [float(volt) for volt in volts], [float(value) for value in hertz]
    return Oscillator(vmid=vmid, band_hz=[float(value) for value in band_hz], tune_v=tune_v, tune_hz=tune_hz,
                      vtune_farad=float(farad), dense_v=dense_v, dense_hz=dense_hz)


def lock_point(osc, band, target):
    vtune = osc.lock_vtune(band, target)
    if vtune is None:
        raise measure.MeasureError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    return vtune


def walk_common(walk, vtune):
    """The tank common mode that the walk read nearest vtune, which starts the runs there."""
    _, volts, _, commons = walk
    return float(commons[int(np.argmin(np.abs(np.asarray(volts) - vtune)))])


def walked(future):
    coarse, volts, hertz, commons, _ = future.result()
    return coarse, volts, hertz, commons


# ------------------------------------------------------------------------------
# The model's loop at one ratio
# ------------------------------------------------------------------------------

def comparison_loop(setting, ratio, trim, pool=None):
    """The model's loop at ratio and trim, from this corner's oscillator, filter and pump runs.

    The runs and the arithmetic are the model bench's own, cut to the band and lock point that
    the ratio needs and the nominal one, so a loop bench that compares the model with its
    transistor runs holds the very model that makes the bandwidth and peaking rows. Runs go on
    pool's threads where a pool is given, besides the calling thread's own. Returns the
    transfer.Loop and the figures to print.
    """
    from model import params, transfer

    runs = Runs(pool)
    vmid = blocks.measure_vmid(setting)
    filter_run = runs.start(BLOCKS, blocks.measure_filter, setting, vmid)
    pump_run = runs.start(BLOCKS, blocks.measure_pump, setting, vmid)
    band_hz, commons = band_sweep(setting, runs, vmid)
    target = blocks.oscillator_hz(ratio)
    band = int(blocks.band_choice(band_hz, target)[0])

    # The bench takes the oscillator's share of the vtune node at the nominal lock point for
    # every ratio, so that band is walked too where the ratio locks in another
    nominal_target = blocks.oscillator_hz(blocks.NOMINAL_RATIO)
    nominal = int(blocks.band_choice(band_hz, nominal_target)[0])
    spans = {band: (target, target)}
    spans[nominal] = (min(target, nominal_target), max(target, nominal_target)) if nominal == band else \
        (nominal_target, nominal_target)
    started = tuned(setting, runs, vmid, commons, spans, sorted(spans), NOMINAL)
    walks = {code: walked(run) for code, run in started.items()}
    part = oscillator(vmid, band_hz, walks, 1.0)
    vtune = lock_point(part, nominal, nominal_target)
    farad, _ = runs.start(NOISE, blocks.oscillator_farad, setting, nominal, vtune,
                          walk_common(walks[nominal], vtune)).result()
    r1, c1, hold, rest, _ = filter_run.result()
    part = oscillator(vmid, band_hz, {band: walks[band]}, farad + rest)
    up, down, _, _, _ = pump_run.result()

    parts = params.LoopParts(name=setting.corner, oscillator=part,
                             filter=params.Filter(r1_ohm=r1, c1_farad=c1, hold_ohm=hold),
                             pump=params.Pump(up_amps=[float(value) for value in up],
                                              down_amps=[float(value) for value in down], reset_s=math.nan))
    loop = transfer.from_corner(parts, ratio, trim)
    printed = {"model_band": loop.band, "model_vtune_v": loop.vtune, "model_kvco_mhz_v": loop.kvco_hz_v / 1e6,
               "model_c2_ff": loop.c2_farad * 1e15, "model_c2_oscillator_ff": farad * 1e15,
               "model_pump_ua": loop.pump_amps * 1e6, "model_r1_kohm": loop.r1_ohm / 1e3,
               "model_c1_pf": loop.c1_farad * 1e12}
    return loop, printed


# ------------------------------------------------------------------------------
# Every block at the corner
# ------------------------------------------------------------------------------

def corner_parameters(setting, processes=PROCESSES):
    """Every block measured at the setting's corner, as a params.Corner, with the figures to print."""
    with ThreadPoolExecutor(max_workers=32) as pool:
        return measured_corner(setting, Runs(pool, Slots(processes)))


def measured_corner(setting, runs):
    """corner_parameters() through runs, each block run started once its inputs are known."""
    from model import params

    printed = {}
    vmid = blocks.measure_vmid(setting)

    # Runs that need no oscillator figure, beside the band sweep
    dtc_run = runs.start(BLOCKS, blocks.measure_dtc, setting)
    filter_run = runs.start(BLOCKS, blocks.measure_filter, setting, vmid)
    pump_run = runs.start(BLOCKS, blocks.measure_pump, setting, vmid)
    divider_run = runs.start(BLOCKS, blocks.measure_divider, setting)
    flop_run = runs.start(BLOCKS, blocks.flop_noise, setting)
    output_run = runs.start(BLOCKS, blocks.output_jitter, setting)

    # Bands, then the tuning points about every lock point, the nominal band first
    band_hz, commons = band_sweep(setting, runs, vmid)
    picked, spans = blocks.band_targets(band_hz, LOCK_RATIOS)
    target = blocks.oscillator_hz(blocks.NOMINAL_RATIO)
    band = int(blocks.band_choice(band_hz, target)[0])
    walks = tuned(setting, runs, vmid, commons, spans, [band], NOMINAL)

    # Noise runs of the oscillator at the nominal lock point as soon as its band is walked,
    # and only then the other bands, which nothing waits for until the model
    nominal = walked(walks[band])
    vtune = lock_point(oscillator(vmid, band_hz, {band: nominal}, 1.0), band, target)
    common = walk_common(nominal, vtune)
    carrier = oscillator(vmid, band_hz, {band: nominal}, 1.0).frequency(band, vtune)
    isf_run = runs.start(NOISE, blocks.measure_isf, setting, common, band, vtune, carrier)
    farad_run = runs.start(NOISE, blocks.oscillator_farad, setting, band, vtune, common)
    walks |= tuned(setting, runs, vmid, commons, spans, [code for code in sorted(spans) if code != band],
                   OTHER_BANDS)

    # DTC, prescaler, detector and flop
    codes, delays, _, _ = dtc_run.result()
    step, inl, last = blocks.dtc_line(codes, delays, blocks.ckpre_period(blocks.RATIOS[0]))
    ramp = float(np.interp(last / 2, codes, delays))
    jitter_run = runs.start(BLOCKS, blocks.measure_jitter, setting, ramp)
    shift = float(delays[0]) + blocks.GUESS_INVERTER - blocks.GUESS_BUFFER
    edges_run = runs.start(BLOCKS, blocks.measure_edges, setting, vmid, shift)

    # Tank noise in two halves of the cycle, side by side
    phases, shifts, amplitude, tank_common, _ = isf_run.result()
    noise_phases = np.arange(blocks.NOISE_PHASES) / blocks.NOISE_PHASES
    halves = [noise_phases[: blocks.NOISE_PHASES // 2], noise_phases[blocks.NOISE_PHASES // 2:]]
    tank_runs = [runs.start(NOISE, blocks.measure_tank_noise, setting, band, vtune, tank_common, amplitude, half,
                            f"tank_noise_{index}") for index, half in enumerate(halves)]

    # Oscillator and the whole vtune node
    farad, _ = farad_run.result()
    r1, c1, hold, rest, _ = filter_run.result()
    osc = oscillator(vmid, band_hz, {code: walked(run) for code, run in walks.items()}, farad + rest)
    gains = {}
    for ratio, used in zip(LOCK_RATIOS, picked):
        lock = lock_point(osc, int(used), blocks.oscillator_hz(ratio))
        gains[ratio] = (int(used), lock, osc.gain(int(used), lock))
    low = min(gains, key=lambda ratio: gains[ratio][2])
    high = max(gains, key=lambda ratio: gains[ratio][2])
    sweep_at_vmid = max(abs(osc.frequency(code, vmid) - band_hz[code]) for code in walks)
    printed |= {"kvco_mhz_v": osc.gain(band, vtune) / 1e6,
                "kvco_min_mhz_v": gains[low][2] / 1e6, "kvco_min_ratio": low, "kvco_min_band": gains[low][0],
                "kvco_max_mhz_v": gains[high][2] / 1e6, "kvco_max_ratio": high, "kvco_max_band": gains[high][0],
                "vtune_ff": osc.vtune_farad * 1e15, "vtune_oscillator_ff": farad * 1e15, "vtune_rest_ff": rest * 1e15,
                "band_nominal": band, "vtune_lock_v": vtune, "bands_walked": len(walks),
                "tune_points": sum(len(walked(run)[1]) + len(walked(run)[0]) for run in walks.values()),
                "sweep_against_curve_mhz": sweep_at_vmid / 1e6, "r1_kohm": r1 / 1e3, "c1_pf": c1 * 1e12}

    # Pump at vmid
    up, down, frequency, density, _ = pump_run.result()
    white, corner = blocks.flicker_corner(frequency, density)
    mismatch = blocks.mismatch_pct(up, down)
    printed |= {"pump_ua": up[blocks.PUMP_TRIM] * 1e6, "pump_down_ua": down[blocks.PUMP_TRIM] * 1e6,
                "pump_mismatch_pct": float(np.max(np.abs(mismatch))),
                "pump_noise_pa_rthz": math.sqrt(white) * 1e12, "pump_flicker_khz": corner / 1e3}

    divider_delay, _ = divider_run.result()
    reset, buffer_delay, offset, trim_step, _ = edges_run.result()
    printed |= {"dtc_step_ps": step * 1e12, "dtc_inl_ps": inl * 1e12, "dtc_last_code": last,
                "divider_delay_ps": divider_delay * 1e12, "reset_ps": reset * 1e12,
                "refbuf_delay_ps": buffer_delay * 1e12, "flop_offset_ps": offset * 1e12,
                "flop_trim_step_ps": trim_step * 1e12}

    # Noise, all estimates. The DTC's ramp is taken as its whole delay at the middle code in
    # use, which is longer than the ramp itself, so its jitter errs high.
    dtc_jitter, divider_jitter, _ = jitter_run.result()
    flop_noise = flop_run.result()
    output_jitter, stages, _ = output_run.result()
    densities = []
    for tank_run in tank_runs:
        noise_frequency, half, _ = tank_run.result()
        densities.append(half)
    densities = np.concatenate(densities)
    dbc = blocks.oscillator_noise(phases, shifts, noise_frequency, densities, noise_phases, carrier)
    dbc_at_nominal = dbc + 20 * np.log10(blocks.oscillator_hz(blocks.NOMINAL_RATIO) / carrier)
    feedback_jitter = math.hypot(divider_jitter, output_jitter)
    printed |= {"dtc_jitter_fs": dtc_jitter * 1e15, "divider_jitter_fs": divider_jitter * 1e15,
                "output_jitter_fs": output_jitter * 1e15, "flop_noise_fs": flop_noise * 1e15,
                "vco_dbc_hz_1mhz": float(np.interp(6.0, np.log10(blocks.VCO_OFFSETS), dbc_at_nominal)),
                "vco_isf_peak_ps_fc": float(np.max(np.abs(shifts))) * 1e12 * 1e-15}
    printed |= {f"output_jitter_{name}_fs": value * 1e15 for name, value in stages.items()}

    parameters = params.Corner(
        name=setting.corner, source=SOURCE, temp_c=setting.temp,
        oscillator=osc,
        filter=params.Filter(r1_ohm=r1, c1_farad=c1, hold_ohm=hold),
        pump=params.Pump(up_amps=[float(value) for value in up], down_amps=[float(value) for value in down],
                         reset_s=reset),
        dtc=params.Dtc(codes=[int(code) for code in codes], delay_s=[float(value) for value in delays]),
        flop=params.Flop(offset_s=offset, trim_step_s=trim_step, noise_s=flop_noise),
        divider=params.Divider(mc_sample_periods=blocks.MC_SAMPLE_PERIODS, delay_s=divider_delay),
        noise=params.Noise(vco_offset_hz=[float(value) for value in blocks.VCO_OFFSETS],
                           vco_dbc_hz=[float(value) for value in dbc_at_nominal], pump_a2_hz=white,
                           pump_corner_hz=corner, dtc_jitter_s=dtc_jitter, divider_jitter_s=feedback_jitter,
                           output_jitter_s=output_jitter, pump_trim=blocks.PUMP_TRIM),
        edge_jitter_s=math.hypot(dtc_jitter, feedback_jitter),
        reference_delay_s=buffer_delay)
    return parameters.check(), printed


def main():
    started = time.monotonic()
    try:
        setting = Setting.from_environment()
    except SpiceError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    try:
        from model import params
        parameters, printed = corner_parameters(setting)
        path = setting.folder / "corner.toml"
        params.dump(parameters, path, f"Block parameters at {setting.corner}, written by the model bench")
    except (SpiceError, cosim.CosimError, measure.MeasureError, OSError, ImportError, ValueError) as error:
        print(f"model bench failed at {setting.corner}: {error}", file=sys.stderr)
        return 1
    blocks_cpu = cpu_seconds()
    blocks_wall = time.monotonic() - started
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")
    print(f"blocks_wall_s = {blocks_wall:.1f}")

    # Model figures, then lock and LMS from the logic around the event-driven loop
    try:
        from model import lockrun, report
    except ImportError as error:
        print(f"model bench failed at {setting.corner}: {error}", file=sys.stderr)
        return 1
    try:
        report.print_figures(report.figures(parameters, K_ERROR_AFTER_LMS))
        per_ratio, times = lockrun.lock_times(path, setting.folder / "lockrun")
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model bench failed at {setting.corner}: {error}", file=sys.stderr)
        return 1

    # Each lock run's figures, then the worst over the ratios, which the rows judge. A figure
    # that a run could not give is left unprinted, so its row fails.
    for ratio, figures in per_ratio.items():
        for name in lockrun.FIGURES:
            if figures[name] is not None:
                print(f"{name}_{str(ratio).replace('.', 'p')} = {figures[name]:.3f}")
    for name in lockrun.FIGURES:
        if times[name] is not None:
            print(f"{name} = {times[name]:.3f}")
            print(f"{name}_ratio = {times[name + '_ratio']:g}")
    for miss in times["misses"]:
        print(f"model bench at {setting.corner}: lock run: {miss}", file=sys.stderr)
    print(f"lockrun_cpu_s = {times['cpu_s']:.1f}")
    print(f"bench_wall_s = {time.monotonic() - started:.1f}")
    print("model: every figure comes from the model fed by schematic block runs; the oscillator phase noise "
          "and the pump, DTC, divider, output and flop noise are estimates", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
