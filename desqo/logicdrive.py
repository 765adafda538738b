# ==============================================================================
# logicdrive.py  Closed loop of desqo_ctrl and the model under cocotb
# ==============================================================================

import copy
import json
import os
from pathlib import Path

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

from model import params
from model.evloop import PERIOD, Controls, Loop

PS = 1e-12
RESET_RELEASE_PS = 1000
READ_ADDRESS = 3


# ------------------------------------------------------------------------------
# Case set-up
# ------------------------------------------------------------------------------

def case_corner(case):
    """The case's corner, with its deliberate changes to the blocks applied."""
    corner = copy.deepcopy(params.load(case["corner"]))
    mismatch = case.get("pump_mismatch", 0.0)
    if mismatch:
        corner.pump.up_amps = [amps * (1 + mismatch / 2) for amps in corner.pump.up_amps]
        corner.pump.down_amps = [amps * (1 - mismatch / 2) for amps in corner.pump.down_amps]
    if "pump_scale" in case:
        scale = case["pump_scale"]
        if not scale > 0:
            raise ValueError(f"pump scale {scale!r} is not positive")
        corner.pump.up_amps = [amps * scale for amps in corner.pump.up_amps]
        corner.pump.down_amps = [amps * scale for amps in corner.pump.down_amps]
    if "flop_offset_s" in case:
        corner.flop.offset_s = case["flop_offset_s"]
    if "dtc_scale" in case:
        first = corner.dtc.delay_s[0]
        corner.dtc.delay_s = [first + (delay - first) * case["dtc_scale"] for delay in corner.dtc.delay_s]
    return corner


def decode(word):
    fields = {}
    for name, width in (("code", 10), ("bbpd_trim", 6), ("pump_trim", 3), ("band", 5), ("mc", 1), ("hold", 1),
                        ("bias_en", 1), ("band_fail", 1), ("lms_fail", 1), ("lms_done", 1), ("lock", 1),
                        ("rdata", 16), ("outside", 1), ("unconverged", 1)):
        fields[name] = word & ((1 << width) - 1)
        word >>= width
    return fields


class Trace:
    """Changes of each watched output, as (cycle, value) pairs."""

    WATCHED = ("lock", "lms_done", "lms_fail", "band_fail", "band", "rdata", "outside", "unconverged")

    def __init__(self):
        self.changes = {name: [] for name in self.WATCHED}
        self.last = {}

    def add(self, cycle, fields, register_read=True):
        for name in self.WATCHED:
            if name == "rdata" and not register_read:
                continue
            if self.last.get(name) != fields[name]:
                self.changes[name].append((cycle, fields[name]))
                self.last[name] = fields[name]


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

async def run_case(top, case):
    """Reset, program and run one case; the traces of the logic's outputs.

    The model's time runs from the start of the case, and the logic's reference clock
    keeps its own grid, so the model's first reference edge is put on that grid.
    """
    corner = case_corner(case)
    seed = case.get("seed", 1)
    random = np.random.default_rng(seed)
    origin_ps = int(get_sim_time(unit="ps"))
    first_ps = next_reference_ps(origin_ps + RESET_RELEASE_PS)
    start_count = float(random.uniform(0, 16)) if case.get("random_phase") else 0.0
    loop = Loop(corner, seed=seed, first_reference=(first_ps - origin_ps) * PS, start_count=start_count)
    stuck = case.get("bbpd_stuck")
    stopped = case.get("divider_stopped", False)
    writes = {cycle: (address, data) for cycle, address, data in case.get("writes", [])}
    trace = Trace()

    # Reset, released before the case's first reference edge
    top.rst_n.value = 0
    top.bus.value = READ_ADDRESS << 16
    await Timer(RESET_RELEASE_PS, unit="ps")
    top.rst_n.value = 1

    controls = Controls(band=16, hold=1, bias_en=0)
    stamp = 0
    now_ps = origin_ps + RESET_RELEASE_PS
    # A case may end once lock has been held for this many cycles
    enough = case.get("stop_after_lock")
    held = 0
    for cycle in range(case["cycles"] + 1):
        result = loop.cycle(controls)
        edges = [] if stopped else [origin_ps + round(edge / PS) for edge in result.divider_edges]
        if len(edges) > 2:
            raise RuntimeError(f"{len(edges)} divider edges in one reference cycle")
        delays = [max(0, edge - now_ps) for edge in edges] + [0, 0]
        decision = (result.decision or 0) if stuck is None else stuck
        stamp ^= 1
        top.plan.value = (stamp << 67) | (decision << 66) | (len(edges) << 64) | (delays[0] << 32) | delays[1]

        # A write is set up in the cycle before the edge that takes it
        address, data = writes.get(cycle, (READ_ADDRESS, 0))
        top.bus.value = (int(cycle in writes) << 20) | (address << 16) | data

        # On to just after the next reference edge, where the logic's outputs have moved
        edge_ps = origin_ps + round(loop.reference_edge(loop.index - 1) / PS)
        await Timer(edge_ps + 1 - now_ps, unit="ps")
        now_ps = edge_ps + 1
        observed = top.observed.value
        try:
            fields = decode(int(observed))
        except ValueError:
            raise RuntimeError(f"unknown logic outputs after reference edge {cycle}: {observed}") from None
        trace.add(cycle, fields, register_read=writes.get(cycle, (READ_ADDRESS, 0))[0] == READ_ADDRESS)
        controls = Controls(band=fields["band"], pump_trim=fields["pump_trim"], bbpd_trim=fields["bbpd_trim"],
                            hold=fields["hold"], mc=fields["mc"], code=fields["code"], bias_en=fields["bias_en"])
        held = held + 1 if fields["lock"] else 0
        if enough and held > enough:
            break

    return {"name": case["name"], "changes": trace.changes, "cycles": cycle,
            "first_reference_us": (first_ps - origin_ps - RESET_RELEASE_PS) * 1e-6}


def next_reference_ps(after_ps):
    """The logic's first reference edge after a time, on its grid of HALF_PERIOD plus whole periods."""
    period_ps = round(PERIOD / PS)
    return period_ps // 2 + period_ps * ((after_ps - period_ps // 2) // period_ps + 1)


@cocotb.test()
async def cases(top):
    specification = json.loads(Path(os.environ["LOGIC_CASES"]).read_text())
    results = []
    for case in specification:
        try:
            results.append(await run_case(top, case))
        except Exception as error:  # a case that crashes is reported as failed, and the rest still run
            results.append({"name": case["name"], "error": f"{type(error).__name__}: {error}"})
        Path(os.environ["LOGIC_RESULTS"]).write_text(json.dumps(results))
