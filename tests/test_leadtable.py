# ==============================================================================
# test_leadtable.py  Tests of the dtc_lms lead table and its generator
# ==============================================================================

import numpy as np
import pytest

from desqo import leadtable
from model import params, transfer

ROOT = leadtable.Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "tests" / "cases" / "corner_typical.toml"
RTL = ROOT / "rtl" / "dtc_lms.sv"


def test_rtl_table_is_the_generated_one():
    assert leadtable.matches(leadtable.rtl_table(RTL), leadtable.lead_table(params.load(TYPICAL)))
    assert leadtable.main([str(TYPICAL), "--check", str(RTL)]) == 0


# ------------------------------------------------------------------------------
# Bins as the logic reads them
# ------------------------------------------------------------------------------

def test_bins_of_ratios_near_both_integers():
    assert leadtable.step_bin(63570) == 7       # 15.97, step -0.03
    assert leadtable.step_bin(1966) == 7        # 15.03, step +0.03
    assert leadtable.step_bin(0x00FF) == 0
    assert leadtable.step_bin(0xFFFF) == 0
    assert leadtable.step_bin(0x1FFF) == 31
    assert leadtable.step_bin(0xE000) == 31


def test_short_patterns_take_no_lead():
    for frac in (16384, 40960, 32768, 49152, 0x2000, 0xDFFF):
        assert leadtable.step_bin(frac) is None


def test_word_outside_16_bits_fails():
    for frac in (-1, 1 << 16):
        with pytest.raises(leadtable.TableError):
            leadtable.step_bin(frac)


# ------------------------------------------------------------------------------
# Phase from the loop
# ------------------------------------------------------------------------------

def test_lead_is_the_error_phase_in_turns():
    corner = params.load(TYPICAL)
    table = leadtable.lead_table(corner)
    loop = transfer.from_corner(corner, leadtable.RATIO, transfer.TRIM_BASE)
    step = 7.5 / 256
    degrees = np.degrees(np.angle(transfer.error_transfer(loop, np.array([step * loop.reference_hz]))[0]))
    assert 15 < degrees < 35
    assert table[7] == round(degrees / 360 * 256)
    assert table[0] == leadtable.LEAD_LIMIT
    assert all(later <= earlier for earlier, later in zip(table, table[1:]))


def test_wider_loop_leads_more():
    corner = params.load(TYPICAL)
    assert sum(leadtable.lead_table(corner, trim=7)) > sum(leadtable.lead_table(corner, trim=3))


# ------------------------------------------------------------------------------
# Source tables
# ------------------------------------------------------------------------------

def test_changed_entry_fails_the_check(tmp_path):
    text = RTL.read_text()
    entry = "5'd7:    lead_size = 8'd"
    assert entry in text
    changed = tmp_path / "dtc_lms.sv"
    changed.write_text(text.replace(entry, entry + "1", 1))
    assert leadtable.main([str(TYPICAL), "--check", str(changed)]) == 1


def test_one_step_is_allowed_and_two_are_not():
    table = [64, 61, 47, 36]
    assert leadtable.matches([64, 60, 48, 36], table)
    assert not leadtable.matches([64, 61, 49, 36], table)
    assert not leadtable.matches([64, 61, 47, 34], table)
    assert not leadtable.matches(table[:3], table)


def test_source_without_a_table_fails(tmp_path):
    empty = tmp_path / "dtc_lms.sv"
    empty.write_text("module dtc_lms; endmodule\n")
    with pytest.raises(leadtable.TableError):
        leadtable.rtl_table(empty)
    assert leadtable.main([str(TYPICAL), "--check", str(empty)]) == 1
    assert leadtable.main([str(tmp_path / "missing.toml")]) == 1


def test_garbled_or_missing_entry_fails(tmp_path):
    text = RTL.read_text()
    entry = "5'd7:    lead_size = 8'd"
    for changed_text in (text.replace(entry, "5'd7:    lead_size = 8'h", 1),
                         text.replace(entry, "5'd9:    lead_size = 8'd", 1),
                         "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("5'd7:"))):
        changed = tmp_path / "dtc_lms.sv"
        changed.write_text(changed_text)
        with pytest.raises(leadtable.TableError):
            leadtable.rtl_table(changed)
        assert leadtable.main([str(TYPICAL), "--check", str(changed)]) == 1
