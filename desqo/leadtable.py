# ==============================================================================
# leadtable.py  Residue lead table of dtc_lms from the loop model
# ==============================================================================

"""Prints, or checks, the lead table in rtl/dtc_lms.sv.

dtc_lms advances the residue whose sign pairs with each flop decision by the phase of the
loop's error transfer (1 - H) at the residue sawtooth's fundamental. The table is indexed by
the residue's step per cycle in bins of 2^-8 and holds that phase in 2^-8 of a turn, from
the loop of a parameter set at one ratio and pump trim:
    python3 -m desqo.leadtable tests/cases/corner_typical.toml
    python3 -m desqo.leadtable tests/cases/corner_typical.toml --check rtl/dtc_lms.sv
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from model import params, transfer

BINS = 32
BIN_STEPS = 256
TURN = 256
# A lead past a quarter turn would pair the sign with the wrong half of the sawtooth
LEAD_LIMIT = TURN // 4
RATIO = 15.5
# A refreshed parameter set moves an entry by a step or so, 1.4 degrees, which moves K by
# under 0.01%, so a held table may differ from the model by one step
TOLERANCE = 1

ENTRY = re.compile(r"^\s*(5'd(\d+)|default)\s*:\s*lead_size\s*=\s*8'd(\d+)\s*;")
ASSIGNMENT = re.compile(r"\blead_size\s*=(?!=)")


class TableError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Table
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


def lead_table(corner, trim=transfer.TRIM_BASE, ratio=RATIO):
    """The phase of (1 - H) at each bin's middle step, in 2^-8 of a turn, at most a quarter turn."""
    loop = transfer.from_corner(corner, ratio, trim)
    steps = (np.arange(BINS) + 0.5) / BIN_STEPS
    phase = np.angle(transfer.error_transfer(loop, steps * loop.reference_hz)) / (2 * np.pi)
    return [int(min(LEAD_LIMIT, max(0, round(value * TURN)))) for value in phase]


def verilog(table):
    lines = [f"            5'd{index}:{' ' * (5 - len(str(index)))}lead_size = 8'd{value};"
             for index, value in enumerate(table[:-1])]
    return "\n".join(lines + [f"            default: lead_size = 8'd{table[-1]};"])


def rtl_table(path):
    """The table as the case statement in a source file holds it, every bin written out."""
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
            fallback = int(found.group(3))
        else:
            index = int(found.group(2))
            if index in entries:
                raise TableError(f"{path}:{number}: bin {index} written twice")
            entries[index] = int(found.group(3))
    if fallback is None or not entries:
        raise TableError(f"{path}: no lead table found")
    if sorted(entries) != list(range(BINS - 1)):
        raise TableError(f"{path}: lead table holds bins {sorted(entries)}, not 0 to {BINS - 2} and a default")
    return [entries[index] for index in range(BINS - 1)] + [fallback]


def matches(held, table, tolerance=TOLERANCE):
    return len(held) == len(table) and all(abs(a - b) <= tolerance for a, b in zip(held, table))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Lead table of dtc_lms from the loop model")
    parser.add_argument("corner", help="parameter set, as the model bench writes it")
    parser.add_argument("--trim", type=int, default=transfer.TRIM_BASE)
    parser.add_argument("--ratio", type=float, default=RATIO)
    parser.add_argument("--check", help="source file whose table must match")
    arguments = parser.parse_args(argv)
    try:
        table = lead_table(params.load(arguments.corner), arguments.trim, arguments.ratio)
        if arguments.check:
            held = rtl_table(arguments.check)
            if not matches(held, table):
                print(f"lead table of {arguments.check} differs:\n  held  {held}\n  model {table}", file=sys.stderr)
                return 1
            print(f"lead table of {arguments.check} matches")
        else:
            print(verilog(table))
    except (TableError, OSError, params.ParamsError, transfer.TransferError) as error:
        print(f"lead table failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
