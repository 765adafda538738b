# ==============================================================================
# dtccodes.py  Summary of the every-code DTC sweep
# ==============================================================================

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

import numpy as np

from desqo.measure import MeasureError

CODES = 1024
COLUMNS = ["corner", "status", "range_ps", "lsb_ps", "dnl_ps", "dnl_lsb", "dnl_code", "inl_ps", "inl_lsb",
           "inl_code", "smallest_step_ps", "step_code", "cpu_s", "commit"]


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_delays(path):
    """Delays in ps of codes 0 to 1023 from the sweep's delays.txt."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    if lines[0].split() != ["code", "delay_ps"]:
        raise MeasureError(f"{path}: the first line is not the header 'code delay_ps'")
    rows = [line.split() for line in lines[1:] if line.strip()]
    try:
        codes = np.array([int(row[0]) for row in rows])
        delays = np.array([float(row[1]) for row in rows])
    except (ValueError, IndexError):
        raise MeasureError(f"{path}: a line is not a code and a delay") from None
    if any(len(row) != 2 for row in rows):
        raise MeasureError(f"{path}: a line has more than a code and a delay")
    if not np.array_equal(codes, np.arange(CODES)):
        raise MeasureError(f"{path}: the codes are not 0 to {CODES - 1} in order")
    if not np.all(np.isfinite(delays)):
        raise MeasureError(f"{path}: a delay is not finite")
    failed = np.flatnonzero(delays <= 0)
    if failed.size:
        raise MeasureError(f"{path}: {failed.size} edges failed to measure, the first at code {failed[0]}")
    return delays


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def linearity(delays):
    """Range, step and the worst endpoint DNL and INL of a delay curve."""
    delays = np.asarray(delays, float)
    if delays.ndim != 1 or delays.size < 3 or not np.all(np.isfinite(delays)):
        raise MeasureError("the delays must be a finite curve of three or more codes")
    span = delays[-1] - delays[0]
    if span <= 0:
        raise MeasureError(f"the delay falls by {-span:.4g} ps from the first code to the last")
    lsb = span / (delays.size - 1)
    steps = np.diff(delays)
    dnl = steps - lsb
    inl = delays - delays[0] - lsb * np.arange(delays.size)
    dnl_code = int(np.argmax(np.abs(dnl))) + 1
    inl_code = int(np.argmax(np.abs(inl)))
    step_code = int(np.argmin(steps)) + 1
    return {
        "range_ps": span,
        "lsb_ps": lsb,
        "dnl_ps": dnl[dnl_code - 1],
        "dnl_lsb": dnl[dnl_code - 1] / lsb,
        "dnl_code": dnl_code,
        "inl_ps": inl[inl_code],
        "inl_lsb": inl[inl_code] / lsb,
        "inl_code": inl_code,
        "smallest_step_ps": steps[step_code - 1],
        "step_code": step_code,
    }


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def read_commit(path):
    """The commit that a run was started from, as git describe --dirty gave it, or None."""
    try:
        return Path(path).read_text().split()[0]
    except (OSError, IndexError):
        return None


def read_cpu(path):
    """CPU seconds from a file of GNU time's '%U %S' output, or None."""
    try:
        words = Path(path).read_text().split()
        return round(float(words[-2]) + float(words[-1]), 1)
    except (OSError, ValueError, IndexError):
        return None


def summarise(corner, delays_path, cpu_path, commit_path=None):
    row = {"corner": corner, "cpu_s": read_cpu(cpu_path), "commit": read_commit(commit_path) if commit_path else None}
    try:
        row.update(linearity(read_delays(delays_path)))
        row["status"] = "ok"
    except MeasureError as error:
        row["status"] = f"failed: {error}"
    return row


def formatted(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.3f}"
    return str(value).replace(",", ";")


def commit():
    try:
        found = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return found.stdout.strip() + " with local changes" * bool(changed.stdout.strip())


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Summarise the every-code DTC sweep")
    parser.add_argument("runs", help="folder with one sweep folder per corner")
    parser.add_argument("output", help="summary CSV to write")
    parser.add_argument("--corners", default="typical,slow,fast")
    options = parser.parse_args(arguments)

    rows = []
    for corner in options.corners.split(","):
        delays = Path(options.runs, corner, "spec", "dtccodes", corner, "delays.txt")
        rows.append(summarise(corner, delays, Path(options.runs, f"{corner}.cpu"), Path(options.runs, f"{corner}.commit")))

    lines = [
        "# DTC delay at every code, schematic with estimated wire loads (ngspice, one thread a corner)",
        "# written by python3 -m desqo.dtccodes from the runs of make dtc-every-code",
        f"# summarised at commit {commit()} on {datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC,"
        " each run's own commit in its row (-dirty: with local changes)",
        "# dnl and inl are endpoint figures, signed, at the code of largest magnitude",
        ",".join(COLUMNS),
    ]
    lines += [",".join(formatted(row.get(name)) for name in COLUMNS) for row in rows]
    Path(options.output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(row["status"] == "ok" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
