# ==============================================================================
# test_merge.py  Parallel MOS fingers merged in the command benches' cells
# ==============================================================================

import os
import re
import subprocess

import numpy as np
import pytest

from desqo.spice import Setting, SpiceError, cells_file, drawn_cells, merge_parallel, spice_number, without_mismatch

NFET = "sky130_fd_pr__nfet_01v8"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
DRAWN = {"cell", "c", "four", "one", "two", "inv"}

# Three fingers of one device, the second written with drain and source the other way round
# as Magic writes a finger that shares the next one's diffusion; then a wider one and one on
# another gate, which stay apart, and lines that are not MOS fingers.
FINGERS = f"""* extracted
.subckt cell d g g2 s b
X0 d g s b {NFET} ad=1 pd=2 as=3 ps=4 w=5 l=0.15
X1 s g d b {NFET} ad=3 pd=4 as=1 ps=2 w=5 l=0.15
X2 d g s b {NFET} ad=4 pd=5 as=6 ps=7 w=5 l=0.15
X3 d g s b {NFET} ad=1 pd=2 as=3 ps=4 w=6 l=0.15
X4 d g2 s b {NFET} ad=1 pd=2 as=3 ps=4 w=5 l=0.15
xm5 d g s b {NFET} w=5 l=0.15 nf=2 ad=1 as=1 pd=1 ps=1 $ a schematic device
C0 d s 1.5f
.ends cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        if re.match(r"(?i)^x\S*\s.*sky130_fd_pr__", line):
            words = line.split()
            found[words[0]] = (words[1:6], dict(re.findall(r"(\w+)=(\S+)", line)))
    return found


def test_parallel_fingers_become_one_device_with_the_mean_geometry():
    merged = devices(merge_parallel(FINGERS, DRAWN))
    nets, values = merged["X0"]
    assert nets == ["d", "g", "s", "b", NFET]
    # the reversed finger's drain area is its as: a swap left undone would give ad 2.667
    assert {key: float(values[key]) for key in ("ad", "as", "pd", "ps")} == {"ad": 2.0, "as": 4.0, "pd": 3.0, "ps": 5.0}
    assert values["m"] == values["mult"] == "3" and values["w"] == "5" and values["l"] == "0.15"
    assert "X1" not in merged and "X2" not in merged


def test_other_widths_gates_and_parameters_stay_apart():
    text = merge_parallel(FINGERS, DRAWN)
    merged = devices(text)
    assert set(merged) == {"X0", "X3", "X4", "xm5"}
    assert "m" not in merged["X3"][1] and merged["X3"][1]["w"] == "6"
    assert "m" not in merged["X4"][1] and merged["X4"][0][1] == "g2"
    assert f"xm5 d g s b {NFET} w=5 l=0.15 nf=2 ad=1 as=1 pd=1 ps=1 $ a schematic device" in text
    assert "C0 d s 1.5f" in text and text.startswith("* extracted\n.subckt cell d g g2 s b\n")
    assert text.rstrip().endswith(".ends cell")


def test_kit_cells_without_junction_geometry_stay_as_given():
    text = f".subckt inv a y vdd vss\nX0 vss a y vss {NFET} w=650000u l=150000u\nX1 y a vss vss {NFET} w=650000u l=150000u\n.ends\n"
    assert merge_parallel(text, DRAWN) == text


def test_a_repeated_parameter_keeps_the_line():
    text = f".subckt c d g s b\nX0 d g s b {NFET} ad=1 ad=2 pd=1 as=1 ps=1 w=1 l=1\nX1 d g s b {NFET} ad=1 pd=1 as=1 ps=1 w=1 l=1\n.ends\n"
    assert "ad=1 ad=2" in merge_parallel(text, DRAWN) and "m=" not in merge_parallel(text, DRAWN)


def test_only_the_drawn_cells_merge():
    assert drawn_cells() == {"iqdiv"}
    assert merge_parallel(FINGERS, {"iqdiv"}) == FINGERS
    assert "m=3" in merge_parallel(FINGERS.replace("subckt cell", "subckt IQDIV"), {"iqdiv"})


def test_fingers_in_different_cells_stay_apart():
    text = "".join(f".subckt {name} d g s b\nX0 d g s b {NFET} ad=1 pd=1 as=1 ps=1 w=1 l=1\n.ends\n" for name in ("one", "two"))
    assert merge_parallel(text, DRAWN).count(f"X0 d g s b {NFET} ") == 2
    assert "m=" not in merge_parallel(text, DRAWN)


def test_a_continued_line_stays_whole():
    fingers = f"X0 d g s b {NFET} ad=1 pd=1 as=1 ps=1 w=1 l=1\n+ nf=2\nX1 d g s b {NFET} ad=1 pd=1 as=1 ps=1 w=1 l=1\n"
    merged = merge_parallel(f".subckt c d g s b\n{fingers}.ends\n", DRAWN)
    assert f"X0 d g s b {NFET} ad=1 pd=1 as=1 ps=1 w=1 l=1\n+ nf=2\n" in merged and "m=" not in merged


def test_scale_suffixes_and_garbled_numbers():
    assert spice_number("2.3203k") == pytest.approx(2320.3)
    assert spice_number("650000u") == pytest.approx(0.65)
    assert spice_number("1.5meg") == pytest.approx(1.5e6)
    with pytest.raises(SpiceError):
        merge_parallel(f".subckt c d g s b\nX0 d g s b {NFET} ad=1.2.3 pd=1 as=1 ps=1 w=1 l=1\n.ends\n", DRAWN)
    with pytest.raises(SpiceError, match="inside a subcircuit"):
        merge_parallel(f".subckt c d g s b\nX0 d g s b {NFET} ad=1 pd=1 as=1 ps=1 w=1 l=1\n", DRAWN)
    with pytest.raises(SpiceError, match="inside another"):
        merge_parallel(".subckt c a\n.subckt d a\n.ends\n.ends\n", DRAWN)


def corner(tmp_path, switch):
    header = tmp_path / "header.spice"
    header.write_text("" if switch is None else f"* slow\n.param MC_MM_SWITCH={switch}\n")
    return Setting("slow", 1.71, 125.0, header, tmp_path / "cells.spice", tmp_path)


def test_fingers_stay_apart_when_the_kit_draws_mismatch(tmp_path):
    drawn = FINGERS.replace("subckt cell", "subckt iqdiv")
    assert without_mismatch(corner(tmp_path, 0))
    assert cells_file(corner(tmp_path, 0), drawn).read_text() == merge_parallel(drawn, {"iqdiv"}) != drawn
    assert not without_mismatch(corner(tmp_path, 1))
    assert cells_file(corner(tmp_path, 1), drawn).read_text() == drawn
    with pytest.raises(SpiceError, match="0 times"):
        without_mismatch(corner(tmp_path, None))


def test_merged_fingers_give_the_same_waveform_in_ngspice(tmp_path):
    # A drain driven through a resistor by a gate step: the four separate fingers and the merged
    # device must give one waveform; a merge that lost a finger would move it by a quarter.
    cell = (f".subckt four d g s b\n" + "".join(
        f"X{n} {'d g s' if n % 2 else 's g d'} b {NFET} ad=1.2 pd=6 as={1.2 + n} ps={6 + n} w=5 l=0.15\n" for n in range(4))
        + ".ends four\n")
    runs = {}
    for name, text in (("raw", cell), ("merged", merge_parallel(cell, DRAWN))):
        (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        deck = tmp_path / f"{name}.sp"
        deck.write_text("\n".join([
            "fingers", f".lib {PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice tt", text,
            "vdd vdd 0 1.8", "vg g 0 pulse(0 1.8 100p 50p 50p 1n 2n)", "rd vdd d 1k", "cd d 0 20f",
            "x1 d g 0 0 four", ".tran 1p 2n", ".control", "run", f"wrdata {name}.txt v(d) i(vdd)", ".endc", ".end", ""]))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(tmp_path)})
        assert done.returncode == 0, done.stdout + done.stderr
        data = np.loadtxt(tmp_path / f"{name}.txt")
        runs[name] = (data[:, 0], data[:, 1])
    grid = np.linspace(0, 2e-9, 401)
    raw, merged = (np.interp(grid, *runs[name]) for name in ("raw", "merged"))
    assert np.abs(raw - merged).max() < 1e-3
    assert raw.min() < 0.5 and raw.max() > 1.7
