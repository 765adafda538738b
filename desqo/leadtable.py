# ==============================================================================
# leadtable.py  Residue lead tables of dtc_lms from the loop model
# ==============================================================================

"""Prints, or checks, the lead tables in rtl/dtc_lms.sv.

dtc_lms advances the residue whose sign pairs with each flop decision by the phase of the
loop's error transfer (1 - H) at the residue sawtooth's fundamental. There is one table for
each pump trim code, indexed by the residue's step per cycle in bins of 2^-8, holding that
phase in 2^-8 of a turn. Each entry is the mean phase of the loops of the parameter sets
given, at the bin's middle step and at the ratio just below 16 that has that step:
    python3 -m desqo.leadtable tests/cases/corner_{typical,slow,fast}.toml
    python3 -m desqo.leadtable tests/cases/corner_{typical,slow,fast}.toml --check rtl/dtc_lms.sv
    python3 -m desqo.leadtable tests/cases/corner_{typical,slow,fast}.toml --spread
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from model import params, transfer

BINS = 32
TRIMS = transfer.TRIM_TOP + 1
BIN_STEPS = 256
TURN = 256
# A lead past a quarter turn would pair the sign with the wrong half of the sawtooth
LEAD_LIMIT = TURN // 4
# LMS serves steps of 7/256 and more, so bins below this one are never read while it runs
FIRST_SERVED = 7
# A refreshed parameter set moves an entry by a step or so, 1.4 degrees, which moves K by
# under 0.01%, so a held table may differ from the model by one step
TOLERANCE = 1

ENTRY = re.compile(r"^\s*(\{\s*3'd(\d+)\s*,\s*5'd(\d+)\s*\}|default)\s*:\s*lead_size\s*=\s*8'd(\d+)\s*;")
ASSIGNMENT = re.compile(r"\blead_size\s*=(?!=)")


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Bins as the logic reads them
# ------------------------------------------------------------------------------

def step_bin(frac):
    """The table bin that the logic reads for a frac word, or None where it takes no lead.

    This follows the logic, which sees frac[15:8] and takes the ones' complement of a step
    above one half rather than its negative.
    """
    if not 0 <= frac < 1 << 16:
        raise TableError(f"frac word {frac} is outside 16 bits")
    high = frac >> 8
    negative = bool(high & 0x80)
    middle = (high >> 5) & 0x3
    if middle != (0x3 if negative else 0):
        return None
    return (~high & 0x1F) if negative else (high & 0x1F)


def bin_step(index):
    return (index + 0.5) / BIN_STEPS


def bin_ratio(index):
    """The ratio inside the oscillator's range whose residue steps by the bin's middle step."""
    return 16 - bin_step(index)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def phases(corner, trim):
    """The phase of (1 - H) at each bin's middle step, in 2^-8 of a turn, unrounded."""
    if not (isinstance(trim, (int, np.integer)) and 0 <= trim < TRIMS):
        raise TableError(f"pump trim {trim!r} is not a code from 0 to {TRIMS - 1}")
    values = []
    for index in range(BINS):
        loop = transfer.from_corner(corner, bin_ratio(index), int(trim))
        response = transfer.error_transfer(loop, np.array([bin_step(index) * loop.reference_hz]))[0]
        values.append(np.angle(response) / (2 * np.pi) * TURN)
    return np.array(values)


def all_phases(corners):
    """Phases by set, trim and bin."""
    if not corners:
        raise TableError("no parameter set given")
    return np.array([[phases(corner, trim) for trim in range(TRIMS)] for corner in corners])


def lead_tables(corners):
    """One table per trim, each entry the sets' mean phase, rounded and held to a quarter turn."""
    mean = all_phases(corners).mean(axis=0)
    return [[int(min(LEAD_LIMIT, max(0, round(value)))) for value in row] for row in mean]


def spread(corners):
    """Per trim, the widest spread between the sets' phases over the bins that LMS serves, in steps."""
    values = np.clip(all_phases(corners)[:, :, FIRST_SERVED:], 0, LEAD_LIMIT)
    return list((values.max(axis=0) - values.min(axis=0)).max(axis=1))


def verilog(tables):
    lines = []
    for trim, table in enumerate(tables):
        for index, value in enumerate(table):
            label = "default" if (trim, index) == (TRIMS - 1, BINS - 1) else f"{{3'd{trim}, 5'd{index}}}"
            lines.append(f"            {label + ':':<15}lead_size = 8'd{value};")
    return "\n".join(lines)


def rtl_table(path):
    """The tables as the case statement in a source file holds them, every entry written out."""
    entries, fallback = {}, None
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        found = ENTRY.match(line)
        if not found:
            if ASSIGNMENT.search(line):
                raise TableError(f"{path}:{number}: lead table line not understood: {line.strip()}")
            continue
        if found.group(1) == "default":
            if fallback is not None:
                raise TableError(f"{path}:{number}: second default in the lead table")
            fallback = int(found.group(4))
        else:
            key = (int(found.group(2)), int(found.group(3)))
            if key in entries:
                raise TableError(f"{path}:{number}: trim {key[0]}, bin {key[1]} written twice")
            entries[key] = int(found.group(4))
    if fallback is None or not entries:
        raise TableError(f"{path}: no lead table found")
    expected = {(trim, index) for trim in range(TRIMS) for index in range(BINS)} - {(TRIMS - 1, BINS - 1)}
    if set(entries) != expected:
        missing, extra = sorted(expected - set(entries)), sorted(set(entries) - expected)
        raise TableError(f"{path}: lead table lacks {missing} and holds {extra} beside its default")
    entries[(TRIMS - 1, BINS - 1)] = fallback
    return [[entries[(trim, index)] for index in range(BINS)] for trim in range(TRIMS)]


def matches(held, tables, tolerance=TOLERANCE):
    return (len(held) == len(tables)
            and all(len(row) == len(model) and all(abs(a - b) <= tolerance for a, b in zip(row, model))
                    for row, model in zip(held, tables)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lead tables of dtc_lms from the loop model")
    parser.add_argument("corners", nargs="+", help="parameter sets, as the model bench writes them")
    action = parser.add_mutually_exclusive_group()
    action.add_argument("--check", help="source file whose tables must match")
    action.add_argument("--spread", action="store_true", help="print the sets' spread at each trim")
    arguments = parser.parse_args(argv)
    try:
        held = rtl_table(arguments.check) if arguments.check else None
        corners = [params.load(path) for path in arguments.corners]
        if arguments.spread:
            for trim, width in enumerate(spread(corners)):
                print(f"trim {trim}  spread {width:4.1f} steps ({width * 360 / TURN:4.1f} degrees)")
            return 0
        tables = lead_tables(corners)
        if held is not None:
            if not matches(held, tables):
                for trim, (row, model) in enumerate(zip(held, tables)):
                    if not matches([row], [model]):
                        print(f"lead table of {arguments.check} differs at trim {trim}:\n"
                              f"  held  {row}\n  model {model}", file=sys.stderr)
                return 1
            print(f"lead table of {arguments.check} matches")
        else:
            print(verilog(tables))
    except (TableError, OSError, params.ParamsError, transfer.TransferError) as error:
        print(f"lead table failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
