# ==============================================================================
# lockrun.py  Lock time and LMS settling from the logic in closed loop
# ==============================================================================

import argparse
import resource
import sys
import tempfile
from pathlib import Path

from model import params

# The 6.25 Gb/s ratio, both ends of the range that LMS serves, and a word near 1/3 whose
# residue pattern of three drifts slowly
RATIOS = (15.625, 15.25, 15.97, 15.3334)
RUN_US = 250.0
FIGURES = ("lock_us", "k_settle_us", "lms_done_us", "lms_settle_us")


def ratio_figures(corner, ratio, result, run_us=RUN_US):
    """The figures of one lock run, and what it could not give.

    Times count from the release of reset. lock_us is where lock asserts for the last time
    before the end of the run, k_settle_us the first time from which the DTC gain error, as
    a mean over 10 us windows, stays within 0.1%, lms_done_us where lms_done is set for good,
    and lms_settle_us the later of the two. A figure that the run cannot give is None, with
    its reason in misses.
    """
    from desqo import logicbench

    changes, cycles = result["changes"], result["cycles"]
    start_us = result["first_reference_us"]
    figures = {name: None for name in FIGURES} | {"misses": []}

    def time_of(cycle):
        return None if cycle is None else start_us + cycle * logicbench.CYCLE_US

    figures["lock_us"] = logicbench.lock_us(result)
    if figures["lock_us"] is None:
        figures["misses"].append(f"{ratio}: lock is not asserted at the end of {run_us:g} us")

    word = logicbench.frac_word(ratio)
    figures["k_settle_us"] = time_of(logicbench.settle_cycle(corner, word, changes["rdata"], cycles))
    if figures["k_settle_us"] is None:
        final = logicbench.window_errors(corner, word, changes["rdata"], cycles)[0][-1]
        figures["misses"].append(f"{ratio}: the DTC gain error is {final:.3f}% over the last window, "
                                 f"not within 0.1% by {run_us:g} us")
    figures["lms_done_us"] = time_of(logicbench.held_from(changes["lms_done"], cycles))
    if figures["lms_done_us"] is None:
        figures["misses"].append(f"{ratio}: lms_done is not set at the end of {run_us:g} us")
    if figures["k_settle_us"] is not None and figures["lms_done_us"] is not None:
        figures["lms_settle_us"] = max(figures["k_settle_us"], figures["lms_done_us"])
    return figures


def worst(per_ratio):
    """The latest of each figure over the ratios, and the ratio that gave it.

    A figure that any ratio could not give has no worst, so it is None and the ratio's
    reasons stand in misses.
    """
    if not per_ratio:
        raise ValueError("no lock run to judge")
    found = {"misses": [miss for figures in per_ratio.values() for miss in figures["misses"]]}
    for name in FIGURES:
        values = {ratio: figures[name] for ratio, figures in per_ratio.items()}
        if any(value is None for value in values.values()):
            found[name], found[f"{name}_ratio"] = None, None
        else:
            ratio = max(values, key=values.get)
            found[name], found[f"{name}_ratio"] = values[ratio], ratio
    return found


def lock_times(corner_path, folder=None, seed=41, ratios=RATIOS):
    """Lock and LMS figures of desqo_ctrl around the model of one corner at each ratio, and their worst.

    Every run starts from reset with the band search from mid-scale, and the runs go side by
    side, one process each. A run that does not finish raises RuntimeError.
    """
    from desqo import logicbench

    corner = params.load(corner_path)
    items = []
    for ratio in ratios:
        item = logicbench.case(f"lockrun_{ratio}", "typical", logicbench.cycles_of(RUN_US), ratio, [], seed=seed)
        item["corner"] = str(Path(corner_path).resolve())
        items.append(item)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with tempfile.TemporaryDirectory(prefix="lockrun") as scratch:
        work = Path(folder or scratch)
        _, results = logicbench.run_cases(items, work, processes=len(items))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    per_ratio = {}
    for item in items:
        result = results[item["name"]]
        if "error" in result:
            raise RuntimeError(f"the lock run at {item['ratio']} did not finish: {result['error']}")
        per_ratio[item["ratio"]] = ratio_figures(corner, item["ratio"], result)
    found = worst(per_ratio)
    found["cpu_s"] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return per_ratio, found


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock time and LMS settling of the logic around the model")
    parser.add_argument("corner", help="corner parameter set (TOML)")
    parser.add_argument("--folder", help="keep the build and run files here")
    arguments = parser.parse_args(argv)
    try:
        per_ratio, found = lock_times(arguments.corner, arguments.folder)
    except (params.ParamsError, RuntimeError, OSError) as error:
        print(f"lock run failed: {error}", file=sys.stderr)
        return 1
    for ratio, figures in per_ratio.items():
        print(f"{ratio}: " + ", ".join(f"{name} {figures[name]:.2f}" for name in FIGURES if figures[name] is not None))
    for name in FIGURES:
        if found[name] is not None:
            print(f"{name} = {found[name]:.2f} (at {found[name + '_ratio']})")
    for miss in found["misses"]:
        print(f"lock run: {miss}", file=sys.stderr)
    print(f"lock run: {found['cpu_s']:.0f} CPU s", file=sys.stderr)
    return 1 if found["misses"] else 0


if __name__ == "__main__":
    sys.exit(main())
