# ==============================================================================
# lockrun.py  Lock time and LMS settling from the logic in closed loop
# ==============================================================================

import argparse
import sys
import tempfile
from pathlib import Path

from model import params

RATIO = 15.625
RUN_US = 250.0


def lock_times(corner_path, folder=None, seed=41):
    """lock_us and lms_settle_us of desqo_ctrl at 15.625 around the model of one corner.

    Both count from the release of reset, with the band search starting from mid-scale.
    lock_us is where lock asserts for the last time before the end of a 250 us run, and
    lms_settle_us where lms_done is set for good and the DTC gain error, as a mean over 10 us
    windows, is within 0.1% from there on. A figure that the run cannot give is None, with
    the reason in misses; a run that does not finish raises RuntimeError.
    """
    from desqo import logicbench

    corner = params.load(corner_path)
    item = logicbench.case("lockrun", "typical", logicbench.cycles_of(RUN_US), RATIO, [], seed=seed)
    item["corner"] = str(Path(corner_path).resolve())
    with tempfile.TemporaryDirectory(prefix="lockrun") as scratch:
        work = Path(folder or scratch)
        logicbench.build(work)
        (result,), cpu = logicbench.simulate(work, [item], 0)
    if "error" in result:
        raise RuntimeError(f"the lock run did not finish: {result['error']}")

    changes, cycles = result["changes"], result["cycles"]
    start_us = result["first_reference_us"]
    figures = {"lock_us": None, "lms_settle_us": None, "cpu_s": cpu, "misses": []}
    held = logicbench.held_from(changes["lock"], cycles)
    if held is None:
        figures["misses"].append(f"lock is not asserted at the end of {RUN_US:g} us")
    else:
        figures["lock_us"] = start_us + held * logicbench.CYCLE_US

    word = logicbench.frac_word(RATIO)
    settled = logicbench.settle_cycle(corner, word, changes["rdata"], cycles)
    done = logicbench.held_from(changes["lms_done"], cycles)
    if settled is None:
        final = logicbench.window_errors(corner, word, changes["rdata"], cycles)[0][-1]
        figures["misses"].append(f"the DTC gain error is {final:.3f}% over the last window, not within 0.1% "
                                 f"by {RUN_US:g} us")
    elif done is None:
        figures["misses"].append(f"lms_done is not set at the end of {RUN_US:g} us")
    else:
        figures["lms_settle_us"] = start_us + max(settled, done) * logicbench.CYCLE_US
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lock time and LMS settling of the logic around the model")
    parser.add_argument("corner", help="corner parameter set (TOML)")
    parser.add_argument("--folder", help="keep the build and run files here")
    arguments = parser.parse_args(argv)
    try:
        figures = lock_times(arguments.corner, arguments.folder)
    except (params.ParamsError, RuntimeError, OSError) as error:
        print(f"lock run failed: {error}", file=sys.stderr)
        return 1
    for name in ("lock_us", "lms_settle_us"):
        if figures[name] is not None:
            print(f"{name} = {figures[name]:.2f}")
    for miss in figures["misses"]:
        print(f"lock run: {miss}", file=sys.stderr)
    print(f"lock run: {figures['cpu_s']:.0f} CPU s", file=sys.stderr)
    return 1 if figures["misses"] else 0


if __name__ == "__main__":
    sys.exit(main())
