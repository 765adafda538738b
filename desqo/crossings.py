# ==============================================================================
# crossings.py  Summary of the block benches at the crossing corners
# ==============================================================================

import argparse
import datetime
import re
import sys
from pathlib import Path

from desqo.dtccodes import commit, read_commit, read_cpu

ROW = re.compile(r"^row (\S+), (.+?): (.*)$")


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------

def read_run(log_path, cpu_path, commit_path=None):
    """Rows, figures and state of one signoff sim run, from its printed log."""
    run = {"rows": [], "figures": [], "cpu_s": read_cpu(cpu_path), "state": "ran",
           "commit": (read_commit(commit_path) if commit_path else None) or ""}
    try:
        lines = Path(log_path).read_text().splitlines()
    except OSError:
        run["state"] = "no log: the run did not start"
        return run
    for line in lines:
        if found := ROW.match(line):
            run["rows"].append(found.groups())
        elif not line.startswith("Not a sign-off") and line.strip():
            run["figures"].append(line.strip())
    try:
        exited = Path(cpu_path).read_text()
    except OSError:
        exited = "no time record"
    if "exited with non-zero status" in exited or "no time record" in exited:
        run["state"] = "failed: " + (exited.splitlines()[0] if exited.strip() else "no time record")
    if not run["rows"]:
        run["state"] = "failed: no row was judged"
    return run


def missed(run):
    return [row for row in run["rows"] if not row[1].startswith("met")]


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def summary(runs):
    """Text of the summary for a dict of (bench, corner) to run."""
    lines = [f"{'bench':<12}{'corner':<15}{'met':>5}{'missed':>8}{'cpu_s':>9}  {'commit':<16}state"]
    for (bench, corner), run in runs.items():
        met = len(run["rows"]) - len(missed(run))
        cpu = f"{run['cpu_s']:.0f}" if run["cpu_s"] is not None else ""
        lines.append(f"{bench:<12}{corner:<15}{met:>5}{len(missed(run)):>8}{cpu:>9}  {run['commit']:<16}{run['state']}")

    lines += ["", "Rows missed or not measured", ""]
    found = [(bench, corner, row) for (bench, corner), run in runs.items() for row in missed(run)]
    lines += [f"{bench} at {corner}: {name}, {status}: {text}" for bench, corner, (name, status, text) in found] or ["none"]

    lines += ["", "Printed figures", ""]
    for run in runs.values():
        lines += run["figures"] or []
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Summarise the crossing runs")
    parser.add_argument("runs", help="folder of the runs, with BENCH.CORNER.log and BENCH.CORNER.cpu")
    parser.add_argument("output")
    parser.add_argument("names", nargs="+", metavar="BENCH.CORNER")
    options = parser.parse_args(arguments)

    runs = {}
    for name in options.names:
        bench, _, corner = name.partition(".")
        if not corner:
            parser.error(f"{name} is not BENCH.CORNER")
        runs[bench, corner] = read_run(Path(options.runs, f"{name}.log"), Path(options.runs, f"{name}.cpu"),
                                       Path(options.runs, f"{name}.commit"))

    stamp = f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"
    lines = [
        "Block benches at the crossing corners, schematic with estimated wire loads (ngspice, one thread a run)",
        f"Written by python3 -m desqo.crossings from the runs of make crossings, at commit {commit()}, {stamp}.",
        "Each run gives the commit it started from (-dirty: with local changes).",
        "",
    ] + summary(runs)
    Path(options.output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(run["state"] == "ran" and not missed(run) for run in runs.values()) else 1


if __name__ == "__main__":
    sys.exit(main())
