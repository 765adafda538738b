# ==============================================================================
# test_cosim.py  frac_accum acting in ngspice through d_cosim
# ==============================================================================

import resource
import subprocess
from pathlib import Path

import numpy as np
import pytest

from desqo import cosim
from desqo.measure import crossings, read_columns

DECK = Path(__file__).parent / "cases" / "accum_cosim.sp"
CORNERS = {"typical": ("tt", 1.8, 27), "slow": ("ss", 1.71, 125), "fast": ("ff", 1.89, -40)}
FRAC = 40960
GAIN = 640.0
RELEASE = 25e-9
LATENCY = 2
SETTLE = 1e-9
NODES = ["refck_logic"] + cosim.BITS

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def simulate(folder, netlist, corner="typical", timeout=600):
    """Run the deck at a corner with netlist as its accumulator. Returns the log and the CPU seconds."""
    process, vdd, temp = CORNERS[corner]
    deck = DECK.read_text()
    assert deck.count("sky130.lib.spice tt\n") == 1 and deck.count(".param vdd=1.8\n") == 1
    deck = deck.replace("sky130.lib.spice tt", f"sky130.lib.spice {process}")
    deck = deck.replace(".param vdd=1.8", f".param vdd={vdd}\n.temp {temp}")
    (folder / DECK.name).write_text(deck)
    (folder / "accum_cosim.spice").write_text(netlist)
    (folder / ".spiceinit").write_text(SPICEINIT)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=timeout)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = result.stdout + result.stderr
    (folder / "accum_cosim.log").write_text(log)
    assert result.returncode == 0, log[-2000:]
    return log, (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def expected_outputs(edges, switch=None, step_frac=None):
    """mc and code after each refck edge: the specified accumulator, LATENCY edges late.

    Updates on edges after switch add step_frac in place of FRAC.
    """
    updates = []
    acc = 0
    for edge in edges:
        if edge > RELEASE:
            word = step_frac if switch is not None and edge > switch else FRAC
            carry, acc = divmod(acc + word, 65536)
            updates.append((carry, min(int(np.floor(GAIN * acc / 65536 + 0.5)), 1023)))
        else:
            updates.append(None)
    expected = []
    for index in range(len(edges)):
        source = updates[index - LATENCY] if index >= LATENCY else None
        expected.append(source or (1, 0))
    return expected


# ------------------------------------------------------------------------------
# Normal run
# ------------------------------------------------------------------------------

def sampled_outputs(time, wave, edges, vdd):
    outputs = []
    for edge in edges:
        levels = {name: np.interp(edge + SETTLE, time, wave[name]) for name in cosim.BITS}
        assert all(level < 0.1 * vdd or level > 0.9 * vdd for level in levels.values()), levels
        code = sum(int(levels[f"c{bit}"] > vdd / 2) << bit for bit in range(10))
        outputs.append((int(levels["mc"] > vdd / 2), code))
    return outputs


@pytest.mark.parametrize("corner", CORNERS)
def test_sequence_and_delay(tmp_path, corner):
    vdd = CORNERS[corner][1]
    log, seconds = simulate(tmp_path, cosim.accumulator(tmp_path, FRAC, GAIN), corner)
    cosim.check_log(log)
    time, wave = read_columns(tmp_path / "accum_cosim.txt", NODES)

    edges = crossings(time, wave["refck_logic"], vdd / 2)
    assert edges.size == 19
    outputs = sampled_outputs(time, wave, edges, vdd)
    assert outputs == expected_outputs(edges)
    assert sum(mc for mc, _ in outputs[-8:]) == 5

    delays = []
    for name in cosim.BITS:
        for direction in ("rise", "fall"):
            for moment in crossings(time, wave[name], vdd / 2, direction):
                earlier = edges[edges < moment]
                if earlier.size:
                    delays.append(moment - earlier[-1])
    assert len(delays) > 40
    assert max(delays) < SETTLE
    print(f"{corner}: refck to c0..c9 and mc at vdd/2: {min(delays) * 1e12:.0f} to {max(delays) * 1e12:.0f} ps, "
          f"CPU {seconds:.1f} s")


def test_runs_from_a_folder_with_capitals(tmp_path):
    # ngspice lowercases the path given to d_cosim, so a clone under such a folder must still run
    folder = tmp_path / "DesignClone" / "Run"
    folder.mkdir(parents=True)
    log, _ = simulate(folder, cosim.accumulator(folder, FRAC, GAIN))
    cosim.check_log(log)
    time, wave = read_columns(folder / "accum_cosim.txt", NODES)
    assert crossings(time, wave["c9"], CORNERS["typical"][1] / 2).size > 0


# ------------------------------------------------------------------------------
# Ratio step
# ------------------------------------------------------------------------------

STEP_FRAC = 41984
SWITCH = 105e-9


def test_frac_switches_on_the_select_input(tmp_path):
    vdd = CORNERS["typical"][1]
    select = f"vselect frac_select_logic 0 pwl(0 0 {SWITCH:.4e} 0 {SWITCH + 50e-12:.4e} {{vdd}})\n"
    log, _ = simulate(tmp_path, cosim.accumulator(tmp_path, FRAC, GAIN, step_frac=STEP_FRAC) + select)
    cosim.check_log(log)
    time, wave = read_columns(tmp_path / "accum_cosim.txt", NODES)

    edges = crossings(time, wave["refck_logic"], vdd / 2)
    outputs = sampled_outputs(time, wave, edges, vdd)
    assert outputs == expected_outputs(edges, SWITCH, STEP_FRAC)
    assert outputs != expected_outputs(edges)
    assert outputs != expected_outputs(edges, SWITCH + 10e-9, STEP_FRAC)


def test_select_input_absent_without_a_step(tmp_path):
    assert "frac_select_logic" not in cosim.accumulator(tmp_path, FRAC, GAIN)
    assert "frac_select_logic" in cosim.accumulator(tmp_path, FRAC, GAIN, step_frac=STEP_FRAC)


# ------------------------------------------------------------------------------
# Garbled cases
# ------------------------------------------------------------------------------

def test_missing_vvp_is_reported(tmp_path):
    netlist = cosim.accumulator(tmp_path, FRAC, GAIN)
    compiled = list(tmp_path.glob("*.vvp"))
    assert len(compiled) == 1 and f'"{compiled[0].name}"' in netlist
    compiled[0].unlink()
    try:
        log, _ = simulate(tmp_path, netlist, timeout=180)
    except subprocess.TimeoutExpired:
        # A listed miss of the tool, not a pass: three runs in forty hung at time 0 here
        # (failures, note 4.14), which is why the benches call check_files before ngspice.
        pytest.xfail("tool: ngspice's Icarus shim hung at time 0 when its compiled file was missing")
    with pytest.raises(cosim.CosimError):
        cosim.check_log(log)


def test_check_files_finds_a_missing_compiled_file(tmp_path):
    netlist = cosim.accumulator(tmp_path, FRAC, GAIN)
    compiled = list(tmp_path.glob("*.vvp"))
    assert len(compiled) == 1
    cosim.check_files(tmp_path, netlist)
    cosim.check_files(tmp_path, "* a deck with no co-simulation\nr1 a 0 1k\n")
    compiled[0].unlink()
    with pytest.raises(cosim.CosimError, match=compiled[0].name):
        cosim.check_files(tmp_path, netlist)
    # The file is looked for in the run folder, not elsewhere
    other = tmp_path / "other"
    other.mkdir()
    with pytest.raises(cosim.CosimError):
        cosim.check_files(other, cosim.accumulator(tmp_path / "built", FRAC, GAIN))
    # A d_cosim model whose file is not given as the shim reads it is refused, not passed over
    garbled = netlist.replace('sim_args=["', 'sim_args=[ "')
    assert garbled != netlist
    with pytest.raises(cosim.CosimError, match="d_cosim model line"):
        cosim.check_files(tmp_path, garbled)


def test_wrong_port_count_is_reported(tmp_path):
    netlist = cosim.accumulator(tmp_path, FRAC, GAIN)
    instance = next(line for line in netlist.splitlines() if line.startswith("aaccum "))
    garbled = netlist.replace(instance, instance.replace(" accum_c0]", "]"))
    assert garbled != netlist
    log, _ = simulate(tmp_path, garbled)
    with pytest.raises(cosim.CosimError):
        cosim.check_log(log)


def test_compile_failure_raises(tmp_path, monkeypatch):
    broken = tmp_path / "frac_accum.sv"
    broken.write_text("module frac_accum (input logic clk;\nendmodule\n")
    monkeypatch.setattr(cosim, "RTL", broken)
    with pytest.raises(cosim.CosimError):
        cosim.accumulator(tmp_path / "run", FRAC, GAIN)


def test_arguments_out_of_range(tmp_path):
    for frac, gain, hold_code in ((65536, GAIN, 0), (FRAC, 1024.0, 0), (FRAC, GAIN, 1024)):
        with pytest.raises(ValueError):
            cosim.accumulator(tmp_path, frac, gain, hold_code=hold_code)
    for step_frac in (-1, 65536):
        with pytest.raises(ValueError):
            cosim.accumulator(tmp_path, FRAC, GAIN, step_frac=step_frac)
