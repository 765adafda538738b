# ==============================================================================
# logicbench.py  Self-checking bench of the logic around the model
# ==============================================================================

import argparse
import json
import os
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model import params
from model.evloop import PERIOD

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PENDING = ROOT / "signoff" / "pending"
# A case that fails and is not mended yet is listed in the pending list as logic_miss_NAME
MISS_PREFIX = "logic_miss_"
CORNERS = ("typical", "slow", "fast")
PROCESSES = 4

CYCLE_US = PERIOD * 1e6
LOCK_US = 40.0
# A sweep case stops once lock has held this long
LOCK_HELD_US = 5.0
K_ERROR_PCT = 0.1
LMS_US = 200.0
# K hunts by its last gear's step, and each K word's rounded codes give their own error. A
# fractional spur sees the mean over its measurement, so the error is judged as the mean
# over windows of this many cycles
GAIN_WINDOW = 1000
FRAC_ONE = 65536
K_ONE = 64
RESET_K = 40960

# Control register words: start, integer mode, LMS enable, and the band override bit
FRACTIONAL = 0b0101
INTEGER = 0b0111
OVERRIDE = 0b1000

# The logic leaves reset through a synchroniser, so set-up writes wait a few cycles
SETUP_CYCLE = 4


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Ratios and gains
# ------------------------------------------------------------------------------

def frac_word(ratio):
    word = round((ratio - 15) * FRAC_ONE)
    if not 0 <= word < FRAC_ONE:
        raise BenchError(f"ratio {ratio} has no fractional word")
    return word


def residues(word):
    """Every accumulator content that the ratio's word visits, as 16-bit words."""
    steps = FRAC_ONE // np.gcd(word, FRAC_ONE)
    return np.unique((np.arange(steps, dtype=np.int64) * word) % FRAC_ONE)


def ideal_gain(corner, word):
    """K in codes per ckpre period that puts the DTC delays of the ratio's residues on them, in least squares."""
    ckpre = PERIOD / (15 + word / FRAC_ONE)
    fractions = residues(word) / FRAC_ONE
    codes, delays = np.asarray(corner.dtc.codes, float), np.asarray(corner.dtc.delay_s, float)

    def misfit(gain):
        return np.interp(np.minimum(gain * fractions, codes[-1]), codes, delays) - delays[0] - fractions * ckpre

    gain = ckpre / corner.dtc.step_s
    for _ in range(30):
        slope = (misfit(gain * 1.0001) - misfit(gain)) / (gain * 0.0001)
        gain -= float(np.dot(slope, misfit(gain)) / np.dot(slope, slope))
    return gain


def gain_error_pct(corner, word, k_word):
    """Signed error of the DTC's delay per ckpre period at the codes that a K word gives, in percent.

    The codes are rounded as the logic rounds them, and the delay of each is the corner's,
    so the figure is the slope error that the fractional spur sees. With few residues a
    K word can lie some way off the ideal K while it gives the same codes.
    """
    acc = residues(word)
    ckpre = PERIOD / (15 + word / FRAC_ONE)
    codes = np.minimum((int(k_word) * acc + (1 << 21)) >> 22, 1023)
    delays = np.interp(codes, corner.dtc.codes, corner.dtc.delay_s)
    slope = np.polyfit(acc / FRAC_ONE, delays, 1)[0]
    return float((slope / ckpre - 1) * 100)


# ------------------------------------------------------------------------------
# Measurements on the traces
# ------------------------------------------------------------------------------

def value_at(changes, cycle):
    """The traced value in force at a cycle; changes are (cycle, value) pairs in order."""
    value = None
    for at, level in changes:
        if at > cycle:
            break
        value = level
    if value is None:
        raise BenchError(f"no traced value at cycle {cycle}")
    return value


def held_from(changes, cycles, after=0):
    """The first cycle at or after `after` from which the flag stays set up to cycles, or None."""
    before = [(cycle, level) for cycle, level in changes if cycle <= cycles]
    if not before or before[-1][1] != 1:
        return None
    return max(before[-1][0], after)


def lock_us(result, until=None):
    """Time from reset from which lock stays asserted up to cycle until (the run's end), or None."""
    held = held_from(result["changes"]["lock"], result["cycles"] if until is None else until)
    return None if held is None else result["first_reference_us"] + held * CYCLE_US


def rises(changes):
    return [cycle for cycle, level in changes if level == 1]


def steps(changes, cycles):
    """A traced value at every cycle from 0 to cycles, held between its changes."""
    if not changes or changes[0][0] > 0:
        raise BenchError("the trace does not start at cycle 0")
    values = np.empty(cycles + 1, dtype=np.int64)
    for (at, value), (until, _) in zip(changes, changes[1:] + [(cycles + 1, None)]):
        values[at:until] = value
    return values


def window_errors(corner, word, changes, cycles, window=GAIN_WINDOW):
    """Mean gain error in percent over each whole window of cycles, the last window ending at cycles."""
    words = steps(changes, cycles)
    table = {k_word: gain_error_pct(corner, word, k_word) for k_word in np.unique(words)}
    errors = np.array([table[k_word] for k_word in words])
    count = (cycles + 1) // window
    if count == 0:
        raise BenchError(f"{cycles} cycles hold no window of {window}")
    tail = errors[errors.size - count * window:]
    return tail.reshape(count, window).mean(axis=1), errors.size - count * window


def settle_cycle(corner, word, changes, cycles, tolerance_pct=K_ERROR_PCT, window=GAIN_WINDOW):
    """The first cycle from which every window's mean gain error stays within tolerance, or None."""
    means, first = window_errors(corner, word, changes, cycles, window)
    outside = np.flatnonzero(np.abs(means) > tolerance_pct)
    if outside.size == 0:
        return first
    if outside[-1] == means.size - 1:
        return None
    return first + (outside[-1] + 1) * window


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def corner_file(name):
    return str(CASES / f"corner_{name}.toml")


def case(name, corner, cycles, ratio=None, checks=(), **extra):
    """A case of the bench; a ratio of 16 runs in integer mode, any other writes its frac word."""
    writes = list(extra.pop("writes", []))
    if ratio == 16:
        writes.insert(0, (SETUP_CYCLE, 0, INTEGER))
    elif ratio is not None:
        writes.insert(0, (SETUP_CYCLE, 1, frac_word(ratio)))
    return {"name": name, "corner": corner_file(corner), "cycles": cycles, "ratio": ratio, "writes": writes,
            "checks": list(checks), **extra}


def cycles_of(micro):
    return int(round(micro / CYCLE_US))


def all_cases(corners=CORNERS, sweep_step_mhz=1):
    cases = []
    lms_run = cycles_of(LMS_US) + 10

    # Start from the mid-scale band
    for corner in corners:
        for ratio in (15.25, 15.625, 15.97, 16):
            checks = ["lock", "no_fail"] + ([] if ratio == 16 else ["gain", "lms_done"])
            cases.append(case(f"start_{ratio}_{corner}", corner, lms_run, ratio, checks, seed=11))

    # The pump at a quarter of its currents settles more slowly, and must lock later than the
    # same start at full pump. At slow the full pump's loop is overdamped and its tail is the
    # slower of the two, so there the quarter case only has to lock.
    for corner in corners:
        later = [] if corner == "slow" else [f"later_than:start_15.625_{corner}"]
        cases.append(case(f"start_15.625_pump_quarter_{corner}", corner, cycles_of(60), 15.625,
                          ["lock", "no_fail"] + later, pump_scale=0.25, seed=11))

    # Ratio and mode changes while locked. A change within the band's reach is tracked; a
    # larger one is followed by a restart (start cleared and set), which searches again.
    change = cycles_of(100)
    cases.append(case("ratio_step_small_typical", "typical", cycles_of(200), 15.625, ["lock_after:0", "no_fail"],
                      writes=[(change, 1, frac_word(15.60))], lock_after=[change], seed=12))
    cases.append(case("ratio_change_restart_typical", "typical", cycles_of(200), 15.625,
                      ["lock_after:0", "no_fail"],
                      writes=[(change, 1, frac_word(15.30)), (change + 1, 0, 0), (change + 2, 0, FRACTIONAL)],
                      lock_after=[change + 2], seed=12))
    to_integer, back = cycles_of(80), cycles_of(150)
    cases.append(case("integer_and_back_typical", "typical", cycles_of(230), 15.625,
                      ["lock_after:0", "lock_after:1", "no_fail"],
                      writes=[(to_integer, 0, 0), (to_integer + 1, 0, INTEGER), (back, 0, 0), (back + 1, 0, FRACTIONAL)],
                      lock_after=[to_integer + 1, back + 1], seed=13))

    # Words near an integer. 15.2501 is calibrated; LMS leaves the others' K as it was and
    # says so on its status
    for corner in corners:
        cases.append(case(f"near_integer_15.2501_{corner}", corner, lms_run, 15.2501,
                          ["lock", "no_fail", "gain", "lms_done"], seed=41))
        for ratio in (15.98, 15.99, 15.995, 15.9999):
            cases.append(case(f"near_integer_{ratio}_{corner}", corner, lms_run, ratio,
                              ["lock", "no_fail", "outside", "no_lms_done", "k_kept"], seed=41))

    # LMS at every pump trim the register allows, where the residue lead acts (15.97) and
    # where it does not (15.25)
    for corner in corners:
        for trim in range(8):
            for ratio in (15.25, 15.97):
                cases.append(case(f"lms_trim{trim}_{ratio}_{corner}", corner, lms_run, ratio,
                                  ["no_fail", "gain", "lms_done"], writes=[(SETUP_CYCLE + 1, 4, trim)], seed=43))

    # Ratio changes of more than a band while locked, with no restart written
    for first, second in ((15.97, 15.25), (16, 15.25), (15.25, 15.97)):
        writes = [(change, 1, frac_word(second))] + ([(change + 1, 0, FRACTIONAL)] if first == 16 else [])
        cases.append(case(f"ratio_change_{first}_to_{second}_typical", "typical", cycles_of(160), first,
                          ["lock_after:0", "lock_after:1", "no_fail"], writes=writes, lock_after=[0, change],
                          seed=42))

    # Failures that must be flagged
    cases.append(case("calibration_impossible_typical", "typical", cycles_of(250), 15.625, ["lms_fail"],
                      dtc_scale=0.3, seed=14))
    for level in (0, 1):
        cases.append(case(f"bbpd_stuck_{level}_typical", "typical", cycles_of(250), 15.625, ["lms_fail"],
                          bbpd_stuck=level, seed=15 + level))
    cases.append(case("divider_stopped_typical", "typical", cycles_of(50), 15.625, ["band_fail"],
                      divider_stopped=True, seed=17))

    # A band out of reach. The logic steps a band it searched toward the rail when vtune rails,
    # and a band set by register cannot step, so it raises band_fail without ever declaring lock.
    # The override bands are the nearest on each side whose tuning curve misses the target.
    cases.append(case("ratio_past_reach_typical", "typical", cycles_of(200), 15.625,
                      ["lock_after:0", "lock_after:1", "no_fail"],
                      writes=[(change, 1, frac_word(15.85))], lock_after=[0, change], seed=18))
    for corner in corners:
        for side in ("fast", "slow"):
            cases.append(case(f"band_set_past_reach_{side}_{corner}", corner, cycles_of(100), 15.625,
                              ["band_fail", "no_lock"], override_past_reach=side, seed=19))

    # Design review finding 1: pump mismatch, measured reset pulse, 20 ps flop offset
    for corner in corners:
        for ratio in (15.625, 15.97, 16):
            for mismatch in (0.05, -0.05):
                checks = ["lock", "no_fail"] + ([] if ratio == 16 else ["gain"])
                sign = "plus" if mismatch > 0 else "minus"
                cases.append(case(f"finding1_{ratio}_mismatch_{sign}5_{corner}", corner, lms_run, ratio, checks,
                                  pump_mismatch=mismatch, flop_offset_s=20e-12, seed=21))

    # Design review finding 4: every target in 1 MHz steps, random start phase
    for corner in corners:
        for step in range(0, 151, sweep_step_mhz):
            target_mhz = 3050 + step
            ratio = 16 if target_mhz == 3200 else target_mhz / 200
            cases.append(case(f"finding4_{target_mhz}mhz_{corner}", corner, cycles_of(LOCK_US + LOCK_HELD_US),
                              ratio, ["lock"], random_phase=True, seed=1000 + step,
                              stop_after_lock=cycles_of(LOCK_HELD_US)))

    # Design review finding 6: K preset 30% above and below
    for ratio in (15.30, 15.625, 15.97):
        for scale in (1.3, 0.7):
            name = f"finding6_{ratio}_k{'plus' if scale > 1 else 'minus'}30_typical"
            cases.append(case(name, "typical", lms_run, ratio, ["gain"], gain_preset=scale, seed=31))
    return cases


def band_past_reach(corner, ratio, side):
    """The band nearest the ratio's frequency whose whole tuning curve lies on one side of it."""
    osc = corner.oscillator
    target = 2 * ratio * 100e6
    missed = {}
    for band in range(params.BANDS):
        if side == "fast":
            margin = osc.frequency(band, osc.tune_v[0]) - target
        else:
            margin = target - osc.frequency(band, osc.tune_v[-1])
        if margin > 0:
            missed[band] = margin
    if not missed:
        raise BenchError(f"{corner.name}: every band reaches {target / 1e9:.4f} GHz from the {side} side")
    return min(missed, key=missed.get)


def prepare(cases):
    """Write each gain preset as a register write of the corner's ideal K, and each band override."""
    for item in cases:
        if "gain_preset" in item:
            corner = params.load(item["corner"])
            word = round(ideal_gain(corner, frac_word(item["ratio"])) * item["gain_preset"] * K_ONE)
            item["writes"].append((SETUP_CYCLE + 1, 3, min(word, FRAC_ONE - 1)))
        if "override_past_reach" in item:
            corner = params.load(item["corner"])
            band = band_past_reach(corner, item["ratio"], item["override_past_reach"])
            item["writes"] += [(SETUP_CYCLE + 1, 2, band), (SETUP_CYCLE + 2, 0, FRACTIONAL | OVERRIDE)]
    return cases


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

def judge(item, result, results=None):
    """The failed checks of one case, as words; empty when it passed.

    A check against another case reads that case's result from results, by name.
    """
    if "error" in result:
        return [f"did not run: {result['error']}"]
    changes, cycles = result["changes"], result["cycles"]
    start_us = result["first_reference_us"]
    misses = []
    for check in item["checks"]:
        if check == "lock":
            held, since = held_from(changes["lock"], cycles), lock_us(result)
            if held is not None and cycles - held < cycles_of(LOCK_HELD_US):
                misses.append(f"lock held for only {(cycles - held) * CYCLE_US:.1f} us at the end of the run")
            if since is None or since > LOCK_US:
                when = "never" if since is None else f"{since:.1f} us"
                misses.append(f"lock asserted and held from {when}, not within {LOCK_US:g} us")
        elif check.startswith("later_than:"):
            other = check.split(":", 1)[1]
            found = (results or {}).get(other)
            if found is None or "error" in found:
                misses.append(f"no result of {other} to compare its lock time with")
                continue
            # Both runs are judged up to the shorter one's end, so that a loss of lock later
            # in the longer run does not move its lock time
            horizon = min(cycles, found["cycles"])
            mine, theirs = lock_us(result, horizon), lock_us(found, horizon)
            if mine is None or theirs is None:
                misses.append(f"lock is not held at cycle {horizon} in this run or in {other}")
            elif mine <= theirs:
                misses.append(f"lock held from {mine:.2f} us, not later than {theirs:.2f} us in {other}")
        elif check.startswith("lock_after:"):
            index = int(check.split(":")[1])
            at = item["lock_after"][index]
            until = (item["lock_after"] + [cycles])[index + 1] - 1
            held = held_from(changes["lock"], until, after=at)
            if held is None or (held - at) * CYCLE_US > LOCK_US:
                misses.append(f"lock not held within {LOCK_US:g} us of the write at cycle {at} up to cycle {until}")
        elif check == "no_fail":
            for flag in ("lms_fail", "band_fail"):
                if rises(changes[flag]):
                    misses.append(f"{flag} rose at cycle {rises(changes[flag])[0]}")
        elif check == "lms_done":
            if not rises(changes["lms_done"]) or value_at(changes["lms_done"], cycles) != 1:
                misses.append("lms_done is not set at the end")
        elif check == "gain":
            corner = params.load(item["corner"])
            word = frac_word(item["ratio"])
            error = window_errors(corner, word, changes["rdata"], cycles)[0][-1]
            if abs(error) > K_ERROR_PCT:
                k_word = value_at(changes["rdata"], cycles)
                misses.append(f"K {k_word / K_ONE:.2f} (ideal {ideal_gain(corner, word):.2f}) leaves a gain error "
                              f"of {error:.3f}% over the last {GAIN_WINDOW * CYCLE_US:g} us to "
                              f"{start_us + cycles * CYCLE_US:.0f} us")
        elif check == "outside":
            if value_at(changes["outside"], cycles) != 1:
                misses.append("the status does not show the word outside the range that LMS serves")
        elif check == "no_lms_done":
            if rises(changes["lms_done"]):
                misses.append(f"lms_done rose at cycle {rises(changes['lms_done'])[0]} for a gain it has not shown")
        elif check == "k_kept":
            kept = {k_word for _, k_word in changes["rdata"]}
            if kept != {RESET_K}:
                misses.append(f"K moved from {RESET_K / K_ONE:g} to {value_at(changes['rdata'], cycles) / K_ONE:.2f}")
        elif check == "no_lock":
            if rises(changes["lock"]):
                misses.append(f"lock rose at cycle {rises(changes['lock'])[0]}")
        elif check in ("lms_fail", "band_fail"):
            if not rises(changes[check]):
                misses.append(f"{check} never rose")
        else:
            raise BenchError(f"unknown check {check}")
    return misses


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def build(folder, rtl=ROOT / "rtl"):
    """Compile desqo_ctrl under the bench's top for cocotb's Icarus flow."""
    from cocotb_tools.runner import get_runner
    sources = sorted(str(path) for path in Path(rtl).glob("*.sv"))
    if not any(Path(source).name == "desqo_ctrl.sv" for source in sources):
        raise BenchError("rtl/desqo_ctrl.sv is missing")
    runner = get_runner("icarus")
    runner.build(sources=sources + [str(ROOT / "desqo" / "logic_top.sv")], hdl_toplevel="logic_top",
                 build_dir=str(folder / "build"), build_args=["-g2012"], timescale=("1ps", "1ps"), always=True,
                 log_file=str(folder / "build.log"))
    return runner


def simulate(folder, cases, part):
    """One Icarus process over a list of cases; their results in order."""
    from cocotb_tools.runner import get_runner
    work = folder / f"part{part}"
    work.mkdir(parents=True, exist_ok=True)
    (work / "cases.json").write_text(json.dumps(cases))
    results = work / "results.json"
    results.unlink(missing_ok=True)
    environment = {"LOGIC_CASES": str(work / "cases.json"), "LOGIC_RESULTS": str(results)}
    # The runner hands the simulator this process's module path, which must hold the project
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    get_runner("icarus").test(test_module="desqo.logicdrive", hdl_toplevel="logic_top", hdl_toplevel_lang="verilog",
                              build_dir=str(folder / "build"), test_dir=str(work), extra_env=environment,
                              log_file=str(work / "run.log"), timescale=("1ps", "1ps"))
    found = json.loads(results.read_text()) if results.exists() else []
    names = [item["name"] for item in found]
    for item in cases:
        if item["name"] not in names:
            found.append({"name": item["name"], "error": f"no result; see {work / 'run.log'}"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return found, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


def run_cases(cases, folder, processes=PROCESSES, rtl=ROOT / "rtl"):
    """Every case, split over the processes; (case, misses) pairs in case order, and the results."""
    folder.mkdir(parents=True, exist_ok=True)
    build(folder, rtl)
    parts = [cases[index::processes] for index in range(processes)]
    parts = [part for part in parts if part]
    results = {}
    with ProcessPoolExecutor(max_workers=len(parts)) as pool:
        for found, _ in pool.map(simulate, [folder] * len(parts), parts, range(len(parts))):
            results |= {item["name"]: item for item in found}
    return [(item, judge(item, results[item["name"]], results)) for item in cases], results


def with_references(chosen, cases):
    """The chosen cases, with every case that one of their checks compares against added."""
    names = {item["name"] for item in chosen}
    wanted = {check.split(":", 1)[1] for item in chosen for check in item["checks"] if check.startswith("later_than:")}
    known = {item["name"] for item in cases}
    if wanted - known:
        raise BenchError(f"a check compares against no such case: {', '.join(sorted(wanted - known))}")
    return chosen + [item for item in cases if item["name"] in wanted - names]


def listed_misses(path=PENDING):
    """The logic bench's listed misses in the pending list, as case names and reasons."""
    misses = {}
    for line in Path(path).read_text().splitlines():
        if line.startswith(MISS_PREFIX):
            key, _, reason = line.partition(" ")
            if not reason.strip():
                raise BenchError(f"the listed miss {key} gives no reason")
            misses[key[len(MISS_PREFIX):]] = reason.strip()
    return misses


def tally(judged, misses):
    """Lines to print and the count of failures; a listed miss that fails is not counted, one that passes is."""
    lines, failed = [], 0
    names = {item["name"] for item, _ in judged}
    for name in sorted(set(misses) - names):
        lines.append(f"FAIL  {name}: listed as a miss, but the bench has no such case")
        failed += 1
    for item, found in judged:
        name = item["name"]
        if name in misses and found:
            lines.append(f"miss  {name} (listed): {'; '.join(found)}")
        elif name in misses:
            lines.append(f"FAIL  {name}: listed as a miss but passed; remove it from the pending list")
            failed += 1
        else:
            lines.append(f"{'FAIL' if found else 'pass'}  {name}" + (f": {'; '.join(found)}" if found else ""))
            failed += bool(found)
    return lines, failed


def reset_test():
    """The count of unknown outputs from the logic's Icarus reset test."""
    completed = subprocess.run(["make", "-s", "reset-test"], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(completed.stderr)
    for line in completed.stdout.splitlines():
        if line.startswith("unknown_outputs = "):
            return int(line.split("=")[1])
    raise BenchError(f"the reset test printed no unknown_outputs (exit {completed.returncode})")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Logic bench: desqo_ctrl in closed loop with the model")
    parser.add_argument("--only", help="run only the cases whose names contain this text")
    parser.add_argument("--rtl", default=str(ROOT / "rtl"), help="folder of the logic's sources")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logicbench")))
    arguments = parser.parse_args(argv)

    started = time.time()
    cases = prepare(all_cases())
    if arguments.only:
        chosen = [item for item in cases if arguments.only in item["name"]]
        try:
            cases = with_references(chosen, cases) if chosen else []
        except BenchError as error:
            print(f"logic bench failed: {error}", file=sys.stderr)
            return 1
    if not cases:
        print("logic bench: no case selected", file=sys.stderr)
        return 1
    try:
        misses = listed_misses()
        judged, _ = run_cases(cases, Path(arguments.folder), rtl=arguments.rtl)
        unknown = reset_test()
    except (BenchError, OSError, subprocess.SubprocessError, params.ParamsError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1

    lines, failed = tally(judged, misses if not arguments.only else
                          {name: reason for name, reason in misses.items() if arguments.only in name})
    for line in lines:
        print(line, file=sys.stderr)
    children = os.times()
    listed = sum(1 for line in lines if line.startswith("miss "))
    print(f"logic bench: {len(judged)} cases, {failed} failed, {listed} listed misses, "
          f"{time.time() - started:.0f} s wall, "
          f"{children.children_user + children.children_system + children.user:.0f} CPU s", file=sys.stderr)
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
