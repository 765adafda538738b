# ==============================================================================
# modelbench.py  Block runs at one corner, then the model
# ==============================================================================

import math
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from desqo import blocks, cosim, measure
from desqo.spice import Setting, SpiceError

ROOT = Path(__file__).resolve().parents[1]

# Relative DTC gain error that the spur sweep takes after LMS. lms_settle_us is the time
# from which the error stays within this bound, so the spur row is read at the bound itself.
K_ERROR_AFTER_LMS = 1e-3
WORKERS = 3                                   # block runs beside the oscillator's
SOURCE = "ngspice runs of the schematic blocks at this corner (bench model); noise inputs are estimates"


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime


def corner_parameters(setting):
    """Every block measured at the setting's corner, as a params.Corner, with the figures to print."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return measured_corner(setting, pool)


def comparison_loop(setting, ratio, trim, pool=None):
    """The model's loop at ratio and trim, from this corner's oscillator, filter and pump runs.

    The runs and the arithmetic are the model bench's own, so a loop bench that compares the
    model with its transistor runs holds the very model that makes the bandwidth and peaking
    rows. Returns the transfer.Loop and the figures to print.
    """
    from model import params, transfer

    oscillator, _ = blocks.measure_oscillator(setting)
    target = blocks.oscillator_hz(ratio)
    band = int(blocks.band_choice(oscillator.band_hz, target)[0])
    vtune = blocks.lock_vtune(oscillator.tune_v, oscillator.tune_hz[band], target)
    if vtune is None:
        raise measure.MeasureError(f"band {band} does not reach {target / 1e9:.4f} GHz")
    r1, c1, hold, _ = blocks.measure_filter(setting, oscillator.vmid)
    up, down, _, _, _ = blocks.measure_pump(setting, vtune)
    parts = params.LoopParts(name=setting.corner, oscillator=oscillator,
                             filter=params.Filter(r1_ohm=r1, c1_farad=c1, hold_ohm=hold),
                             pump=params.Pump(up_amps=[float(value) for value in up],
                                              down_amps=[float(value) for value in down], reset_s=math.nan))
    loop = transfer.from_corner(parts, ratio, trim)
    printed = {"model_band": loop.band, "model_vtune_v": loop.vtune, "model_kvco_mhz_v": loop.kvco_hz_v / 1e6,
               "model_c2_ff": loop.c2_farad * 1e15, "model_pump_ua": loop.pump_amps * 1e6,
               "model_r1_kohm": loop.r1_ohm / 1e3, "model_c1_pf": loop.c1_farad * 1e12}
    return loop, printed


def measured_corner(setting, pool):
    """corner_parameters() on the threads of pool, each block run started once its inputs are known."""
    from model import params

    printed = {}

    # Runs that need no oscillator figure start first, beside the oscillator's
    dtc_run = pool.submit(blocks.measure_dtc, setting)
    divider_run = pool.submit(blocks.measure_divider, setting)
    flop_run = pool.submit(blocks.flop_noise, setting)

    # Oscillator and filter
    oscillator, common = blocks.measure_oscillator(setting)
    filter_run = pool.submit(blocks.measure_filter, setting, oscillator.vmid)
    target = blocks.oscillator_hz(blocks.NOMINAL_RATIO)
    band = int(blocks.band_choice(oscillator.band_hz, target)[0])
    vtune = blocks.lock_vtune(oscillator.tune_v, oscillator.tune_hz[band], target)
    gains = []
    for ratio in blocks.RATIOS:
        used = int(blocks.band_choice(oscillator.band_hz, blocks.oscillator_hz(ratio))[0])
        lock = blocks.lock_vtune(oscillator.tune_v, oscillator.tune_hz[used], blocks.oscillator_hz(ratio))
        if lock is None:
            print(f"note: ratio {ratio} lies outside the measured curve of band {used}", file=sys.stderr)
            continue
        gains.append(oscillator.gain(used, lock))
    printed |= {"kvco_mhz_v": oscillator.gain(band, vtune) / 1e6,
                "kvco_min_mhz_v": min(gains) / 1e6, "kvco_max_mhz_v": max(gains) / 1e6,
                "vtune_ff": oscillator.vtune_farad * 1e15, "band_nominal": band, "vtune_lock_v": vtune}

    # Oscillator noise runs, the longest chain, go first
    carrier = oscillator.frequency(band, vtune)
    isf_run = pool.submit(blocks.measure_isf, setting, common, band, vtune, carrier)
    pump_run = pool.submit(blocks.measure_pump, setting, vtune)
    r1, c1, hold, _ = filter_run.result()
    printed |= {"r1_kohm": r1 / 1e3, "c1_pf": c1 * 1e12}

    # Pump at the nominal lock point
    up, down, frequency, density, _ = pump_run.result()
    white, corner = blocks.flicker_corner(frequency, density)
    mismatch = blocks.mismatch_pct(up, down)
    printed |= {"pump_ua": up[blocks.PUMP_TRIM] * 1e6, "pump_down_ua": down[blocks.PUMP_TRIM] * 1e6,
                "pump_mismatch_pct": float(np.max(np.abs(mismatch))),
                "pump_noise_pa_rthz": math.sqrt(white) * 1e12, "pump_flicker_khz": corner / 1e3}

    # DTC, prescaler, detector and flop
    codes, delays, _, _ = dtc_run.result()
    step, inl, last = blocks.dtc_line(codes, delays, blocks.ckpre_period(blocks.RATIOS[0]))
    ramp = float(np.interp(last / 2, codes, delays))
    jitter_run = pool.submit(blocks.measure_jitter, setting, ramp)
    divider_delay, _ = divider_run.result()
    shift = float(delays[0]) + blocks.GUESS_INVERTER - blocks.GUESS_BUFFER
    reset, buffer_delay, offset, trim_step, _ = blocks.measure_edges(setting, vtune, shift)
    printed |= {"dtc_step_ps": step * 1e12, "dtc_inl_ps": inl * 1e12, "dtc_last_code": last,
                "divider_delay_ps": divider_delay * 1e12, "reset_ps": reset * 1e12,
                "refbuf_delay_ps": buffer_delay * 1e12, "flop_offset_ps": offset * 1e12,
                "flop_trim_step_ps": trim_step * 1e12}

    # Noise, all estimates. The DTC's ramp is taken as its whole delay at the middle code in
    # use, which is longer than the ramp itself, so its jitter errs high.
    dtc_jitter, divider_jitter, _ = jitter_run.result()
    flop_noise = flop_run.result()
    phases, shifts, amplitude, common, _ = isf_run.result()
    noise_phases = np.arange(blocks.NOISE_PHASES) / blocks.NOISE_PHASES
    noise_frequency, densities, _ = blocks.measure_tank_noise(setting, band, vtune, common, amplitude, noise_phases)
    dbc = blocks.oscillator_noise(phases, shifts, noise_frequency, densities, noise_phases, carrier)
    dbc_at_nominal = dbc + 20 * np.log10(blocks.oscillator_hz(blocks.NOMINAL_RATIO) / carrier)
    printed |= {"dtc_jitter_fs": dtc_jitter * 1e15, "divider_jitter_fs": divider_jitter * 1e15,
                "flop_noise_fs": flop_noise * 1e15,
                "vco_dbc_hz_1mhz": float(np.interp(6.0, np.log10(blocks.VCO_OFFSETS), dbc_at_nominal)),
                "vco_isf_peak_ps_fc": float(np.max(np.abs(shifts))) * 1e12 * 1e-15}

    parameters = params.Corner(
        name=setting.corner, source=SOURCE, temp_c=setting.temp,
        oscillator=oscillator,
        filter=params.Filter(r1_ohm=r1, c1_farad=c1, hold_ohm=hold),
        pump=params.Pump(up_amps=[float(value) for value in up], down_amps=[float(value) for value in down],
                         reset_s=reset),
        dtc=params.Dtc(codes=[int(code) for code in codes], delay_s=[float(value) for value in delays]),
        flop=params.Flop(offset_s=offset, trim_step_s=trim_step, noise_s=flop_noise),
        divider=params.Divider(mc_sample_periods=blocks.MC_SAMPLE_PERIODS, delay_s=divider_delay),
        noise=params.Noise(vco_offset_hz=[float(value) for value in blocks.VCO_OFFSETS],
                           vco_dbc_hz=[float(value) for value in dbc_at_nominal], pump_a2_hz=white,
                           pump_corner_hz=corner, dtc_jitter_s=dtc_jitter, divider_jitter_s=divider_jitter),
        edge_jitter_s=math.hypot(dtc_jitter, divider_jitter),
        reference_delay_s=buffer_delay)
    return parameters.check(), printed


def main():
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
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    print(f"blocks_cpu_s = {blocks_cpu:.1f}")

    # Model figures, then lock and LMS from the logic around the event-driven loop
    missing = [name for name in ("report.py", "lockrun.py") if not (ROOT / "model" / name).is_file()]
    if missing:
        print(f"model bench at {setting.corner}: model/{' and model/'.join(missing)} not there yet, so no model "
              f"figure is given; the block parameters are in {path}", file=sys.stderr)
        return 1
    try:
        from model import lockrun, report
    except ImportError as error:
        print(f"model bench failed at {setting.corner}: {error}", file=sys.stderr)
        return 1
    try:
        report.print_figures(report.figures(parameters, K_ERROR_AFTER_LMS))
        times = lockrun.lock_times(path, setting.folder / "lockrun")
    except (ValueError, RuntimeError, OSError) as error:
        print(f"model bench failed at {setting.corner}: {error}", file=sys.stderr)
        return 1
    print(f"lock_us = {times['lock_us']:.3f}")
    print(f"lms_settle_us = {times['lms_settle_us']:.3f}")
    print(f"lockrun_cpu_s = {times['cpu_s']:.1f}")
    print("model: every figure comes from the model fed by schematic block runs; the oscillator phase noise "
          "and the pump, DTC, divider and flop noise are estimates", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
