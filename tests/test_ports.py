# ==============================================================================
# test_ports.py  Every port of desqo_ctrl meets a port of the analog top level or the system
# ==============================================================================

import json
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "analog" / "desqo.spice"

# The logic's ports toward the system: the register bus, its reset and its status flags
SYSTEM = {"rst_n", "reg_write", "reg_addr", "reg_wdata", "reg_rdata", "lock", "lms_done", "lms_fail", "band_fail"}

# The logic's ports toward the analog top level, bit 0 first
WIRING = {
    "refck": ["refck_logic"],
    "divck": ["divck_logic"],
    "bbpd_q": ["q_logic"],
    "band": [f"b{bit}" for bit in range(5)],
    "pump_trim": [f"t{bit}" for bit in range(3)],
    "bbpd_trim": [f"o{bit}" for bit in range(6)],
    "hold": ["hold"],
    "bias_en": ["en"],
    "mc": ["mc"],
    "code": [f"c{bit}" for bit in range(10)],
}

KIT_BUFFER = re.compile(r"sky130_fd_sc_hd__(buf|clkbuf)_\d+")


def logic_ports(folder):
    """desqo_ctrl's ports as {name: (direction, width)}, elaborated by Yosys from rtl/."""
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise FileNotFoundError("rtl/ holds no SystemVerilog source")
    design = folder / "desqo_ctrl.json"
    result = subprocess.run(["yosys", "-q", "-p", f"read_slang {' '.join(sources)} --top desqo_ctrl; "
                             f"write_json {design}"], capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"yosys failed:\n{result.stdout}{result.stderr}")
    ports = json.loads(design.read_text())["modules"]["desqo_ctrl"]["ports"]
    return {name: (port["direction"], len(port["bits"])) for name, port in ports.items()}


def top_level(text):
    """The ports of subcircuit desqo and the lines of its body, continuation lines joined."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(r"(?i)^\.subckt\s+desqo\s", line)]
    if len(starts) != 1:
        raise ValueError(f"the top level holds {len(starts)} definitions of desqo, not one")
    body = []
    for line in lines[starts[0] + 1:]:
        if re.match(r"(?i)^\.ends\b", line):
            return lines[starts[0]].split()[2:], body
        if line.strip() and not line.startswith("*"):
            body.append(line.split("$")[0].split())
    raise ValueError("subcircuit desqo has no .ends")


def buffered_outputs(body):
    """Nodes driven by a kit buffer: its output is the last node before the cell name."""
    return {words[-2] for words in body if words[0].lower().startswith("x") and KIT_BUFFER.fullmatch(words[-1])}


def wiring_misses(logic, ports, body, wiring=WIRING):
    """Each logic port with no port of the top level to meet it, with the reason."""
    misses = []
    driven = buffered_outputs(body)
    for name, (direction, width) in logic.items():
        if name in SYSTEM:
            continue
        if name not in wiring:
            misses.append(f"{name}: neither a system port nor wired to the top level")
            continue
        if len(wiring[name]) != width:
            misses.append(f"{name}: {width} bits against {len(wiring[name])} top-level ports")
        for node in wiring[name]:
            if node not in ports:
                misses.append(f"{name}: the top level has no port {node}")
            elif direction == "input" and node not in driven:
                misses.append(f"{name}: top-level port {node} does not leave through a kit buffer")
            elif direction == "output" and node in driven:
                misses.append(f"{name}: top-level port {node} is driven inside the top level")
    return misses


def test_every_logic_port_meets_the_top_level(tmp_path):
    ports, body = top_level(TOP.read_text())
    assert wiring_misses(logic_ports(tmp_path), ports, body) == []


def test_the_table_names_only_ports_of_the_logic(tmp_path):
    logic = logic_ports(tmp_path)
    assert sorted(set(SYSTEM) | set(WIRING)) == sorted(logic)


def test_the_prescaler_bench_loads_its_output_as_the_top_level_and_the_loop_bench_do():
    """The 27 fF of the logic's divck input is written twice, in loop.py and in the prescaler bench."""
    from desqo import loop
    _, body = top_level(TOP.read_text())
    cells = [words[-1] for words in body if words[0].lower().startswith("x") and words[-2] == "divck_logic"]
    bench = (ROOT / "benches" / "prescaler.sp").read_text()
    buffers = re.findall(r"(?m)^xdivlog\s+out\s+0\s+0\s+vdd\s+vdd\s+divck\s+(\S+)\s*$", bench)
    loads = re.findall(r"(?m)^cdivck\s+divck\s+0\s+(\d+(?:\.\d+)?)f\b", bench)
    assert cells and buffers == cells
    assert [float(value) for value in loads] == [loop.DIVCK_LOAD_FF]


# ------------------------------------------------------------------------------
# The check itself, on small tops with a known answer
# ------------------------------------------------------------------------------

SMALL = """* a small top
.subckt desqo refin c0 mc
+ refck_logic vdd vss
xreflog refck vss vss vdd vdd refck_logic sky130_fd_sc_hd__buf_2  $ to the logic
xhold c0 busy vss vss vdd vdd held sky130_fd_sc_hd__dlxtn_1
.ends desqo
"""
SMALL_WIRING = {"refck": ["refck_logic"], "code": ["c0"], "mc": ["mc"]}


def test_a_wired_small_top_passes():
    ports, body = top_level(SMALL)
    assert ports == ["refin", "c0", "mc", "refck_logic", "vdd", "vss"]
    logic = {"refck": ("input", 1), "code": ("output", 1), "mc": ("output", 1), "rst_n": ("input", 1)}
    assert wiring_misses(logic, ports, body, SMALL_WIRING) == []


def test_a_missing_port_an_unbuffered_input_and_a_wrong_width_fail():
    ports, body = top_level(SMALL.replace("+ refck_logic", "+ refck_raw").replace("refck_logic sky", "refck_raw sky"))
    logic = {"refck": ("input", 1), "code": ("output", 2), "mc": ("input", 1), "spare": ("input", 1)}
    assert wiring_misses(logic, ports, body, SMALL_WIRING) == [
        "refck: the top level has no port refck_logic",
        "code: 2 bits against 1 top-level ports",
        "mc: top-level port mc does not leave through a kit buffer",
        "spare: neither a system port nor wired to the top level",
    ]


def test_an_output_driven_inside_the_top_fails():
    ports, body = top_level(SMALL)
    assert wiring_misses({"refck": ("output", 1)}, ports, body, SMALL_WIRING) == [
        "refck: top-level port refck_logic is driven inside the top level"]


@pytest.mark.parametrize("text", ["", SMALL.replace(".ends desqo", ""), SMALL + SMALL])
def test_a_missing_or_garbled_top_fails(text):
    with pytest.raises(ValueError):
        top_level(text)
