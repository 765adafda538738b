# ==============================================================================
# test_coil.py  Inductance and Q of the coil model at 3.125 GHz
# ==============================================================================

import math
import re
import subprocess
from pathlib import Path

import pytest

COIL = Path(__file__).resolve().parents[1] / "analog" / "coil.spice"
HERTZ = 3.125e9


def differential_impedance(folder):
    """Real and imaginary parts of v(p, n) for 1 A driven into p and out of n."""
    deck = folder / "coil.sp"
    deck.write_text("\n".join([
        "coil impedance",
        f'.include "{COIL}"',
        "xcoil p n 0 coil",
        "idrive n p dc 0 ac 1",
        "rtie n 0 1e9",
        f".ac lin 1 {HERTZ} {HERTZ}",
        ".control", "set num_threads=1", "run",
        "let z = v(p) - v(n)",
        "print real(z) imag(z)",
        ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    real = re.search(r"real\(z\)\s*=\s*(\S+)", done.stdout)
    imaginary = re.search(r"imag\(z\)\s*=\s*(\S+)", done.stdout)
    assert real and imaginary, done.stdout
    return float(real[1]), float(imaginary[1])


def test_coil_has_a_q_of_11_and_about_3_nh(tmp_path):
    real, imaginary = differential_impedance(tmp_path)
    assert imaginary / real == pytest.approx(11, abs=0.5)
    assert imaginary / (2 * math.pi * HERTZ) == pytest.approx(3.0e-9, rel=0.06)
