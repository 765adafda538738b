# ==============================================================================
# test_reset.py  Icarus reset test of desqo_ctrl against planted bugs
# ==============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
BENCH = "desqo_ctrl_reset_tb"


class ResetTestError(RuntimeError):
    pass


def copy_rtl(folder, patch=None):
    """Copy rtl/ into folder, with a patch from tests/cases applied to the copy."""
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    if patch:
        subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / patch)], cwd=folder, check=True)
    return folder / "rtl"


def unknown_outputs(rtl):
    """Compile and run the reset test on the sources in rtl, and return its figure."""
    sources = sorted(str(path) for path in rtl.glob("*.sv"))
    compiled = rtl.parent / f"{BENCH}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-s", BENCH, "-o", str(compiled), *sources,
                            str(rtl / "tb" / f"{BENCH}.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise ResetTestError(f"iverilog failed:\n{build.stdout}{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True, timeout=300)
    found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    if len(found) != 1:
        raise ResetTestError(f"no unknown_outputs line (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    count = int(found[0])
    if (count == 0) != (run.returncode == 0):
        raise ResetTestError(f"unknown_outputs = {count} with exit status {run.returncode}")
    return count


def test_design_has_no_unknown_output(tmp_path):
    assert unknown_outputs(copy_rtl(tmp_path)) == 0


@pytest.mark.parametrize("patch, expected", [("reset_pump_trim_unreset.patch", 1),
                                             ("reset_band_pump_trim_unreset.patch", 2)])
def test_unreset_outputs_are_counted(tmp_path, patch, expected):
    assert unknown_outputs(copy_rtl(tmp_path, patch)) == expected


def test_missing_module_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "race_counter.sv").unlink()
    with pytest.raises(ResetTestError, match="iverilog failed"):
        unknown_outputs(rtl)


def test_garbled_module_fails(tmp_path):
    rtl = copy_rtl(tmp_path)
    text = (rtl / "regs.sv").read_text()
    (rtl / "regs.sv").write_text(text[: len(text) // 2])
    with pytest.raises(ResetTestError, match="iverilog failed"):
        unknown_outputs(rtl)
