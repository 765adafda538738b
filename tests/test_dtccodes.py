# ==============================================================================
# test_dtccodes.py  Known-answer tests of the every-code DTC summary
# ==============================================================================

import numpy as np
import pytest

from desqo.dtccodes import linearity, main, read_delays, summarise
from desqo.measure import MeasureError

CODES = np.arange(1024)


def write(path, delays, header="code delay_ps"):
    lines = [header] + [f"{code} {delay}" for code, delay in enumerate(delays)]
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def test_a_straight_line_has_its_step_and_no_error():
    result = linearity(300 + 0.8 * CODES)
    assert result["range_ps"] == pytest.approx(818.4)
    assert result["lsb_ps"] == pytest.approx(0.8)
    assert abs(result["dnl_ps"]) < 1e-9
    assert abs(result["inl_ps"]) < 1e-9


def test_twice_the_step_gives_twice_the_range():
    assert linearity(300 + 1.6 * CODES)["range_ps"] == pytest.approx(1636.8)


def test_a_step_at_mid_code_is_found_with_its_sign():
    delays = 300 + 1.0 * CODES + 0.5 * (CODES >= 512)
    result = linearity(delays)
    lsb = 1023.5 / 1023
    assert result["lsb_ps"] == pytest.approx(lsb)
    assert result["dnl_code"] == 512
    assert result["dnl_ps"] == pytest.approx(1.5 - lsb)
    assert result["dnl_lsb"] == pytest.approx((1.5 - lsb) / lsb)
    assert result["inl_code"] == 511
    assert result["inl_ps"] == pytest.approx(511 - 511 * lsb)

    result = linearity(300 + 1.0 * CODES - 0.5 * (CODES >= 512))
    assert result["dnl_code"] == 512
    assert result["dnl_ps"] < -0.49


def test_the_worst_step_wins_in_either_order():
    early = 300 + 1.0 * CODES + 0.3 * (CODES >= 100) - 0.6 * (CODES >= 700)
    late = 300 + 1.0 * CODES + 0.6 * (CODES >= 100) - 0.3 * (CODES >= 700)
    assert linearity(early)["dnl_code"] == 700
    assert linearity(late)["dnl_code"] == 100


def test_a_step_backwards_shows_as_the_smallest_step():
    delays = 300 + 1.0 * CODES
    delays[640:] -= 1.4
    result = linearity(delays)
    assert result["step_code"] == 640
    assert result["smallest_step_ps"] == pytest.approx(-0.4)


def test_a_falling_or_short_curve_is_refused():
    with pytest.raises(MeasureError):
        linearity(300 - 1.0 * CODES)
    with pytest.raises(MeasureError):
        linearity([300, 301])
    with pytest.raises(MeasureError):
        linearity([300, np.nan, 302])


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def test_the_sweep_file_is_read_back(tmp_path):
    delays = 300 + 0.8 * CODES
    assert np.allclose(read_delays(write(tmp_path / "delays.txt", delays)), delays)


def test_missing_or_garbled_files_are_refused(tmp_path):
    delays = 300 + 0.8 * CODES
    with pytest.raises(MeasureError):
        read_delays(tmp_path / "none.txt")
    with pytest.raises(MeasureError):
        read_delays(write(tmp_path / "header.txt", delays, header="code delay"))
    with pytest.raises(MeasureError):
        read_delays(write(tmp_path / "short.txt", delays[:1000]))
    failed = delays.copy()
    failed[17] = -1
    with pytest.raises(MeasureError, match="code 17"):
        read_delays(write(tmp_path / "failed.txt", failed))
    path = write(tmp_path / "garbled.txt", delays)
    path.write_text(path.read_text().replace("5 304.0", "5 304.0 x"))
    with pytest.raises(MeasureError):
        read_delays(path)
    path.write_text(path.read_text().replace("5 304.0 x", "5 abc"))
    with pytest.raises(MeasureError):
        read_delays(path)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def test_a_corner_without_results_is_listed_as_failed(tmp_path):
    row = summarise("slow", tmp_path / "none.txt", tmp_path / "cpu.txt")
    assert row["status"].startswith("failed")
    assert row["cpu_s"] is None


def test_the_summary_fails_when_a_corner_failed(tmp_path):
    folder = tmp_path / "typical" / "spec" / "dtccodes" / "typical"
    folder.mkdir(parents=True)
    write(folder / "delays.txt", 300 + 0.8 * CODES)
    (tmp_path / "typical.cpu").write_text("812.5 3.5\n")
    (tmp_path / "typical.commit").write_text("82b2707-dirty\n")
    output = tmp_path / "summary.csv"
    assert main([str(tmp_path), str(output), "--corners", "typical"]) == 0
    text = output.read_text()
    assert "typical,ok,818.400,0.800" in text
    assert text.rstrip().endswith(",816.000,82b2707-dirty")
    assert main([str(tmp_path), str(output), "--corners", "typical,slow"]) == 1
    assert "slow,failed:" in output.read_text()
