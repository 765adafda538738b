# ==============================================================================
# test_leadtable.py  Tests of the dtc_lms lead tables and their generator
# ==============================================================================

import numpy as np
import pytest

from desqo import leadtable
from model import params, transfer

ROOT = leadtable.Path(__file__).resolve().parents[1]
SETS = [ROOT / "tests" / "cases" / f"corner_{name}.toml" for name in ("typical", "slow", "fast")]
RTL = ROOT / "rtl" / "dtc_lms.sv"
ENTRY = "{3'd3, 5'd7}:  lead_size = 8'd"


@pytest.fixture(scope="module")
def corners():
    return [params.load(path) for path in SETS]


@pytest.fixture(scope="module")
def tables(corners):
    return leadtable.lead_tables(corners)


def check(path):
    return leadtable.main([str(name) for name in SETS] + ["--check", str(path)])


# ------------------------------------------------------------------------------
# Source tables
# ------------------------------------------------------------------------------

def test_rtl_tables_are_the_generated_ones(tables):
    held = leadtable.rtl_table(RTL)
    assert len(held) == leadtable.TRIMS == 8
    for trim in range(leadtable.TRIMS):
        assert leadtable.matches([held[trim]], [tables[trim]]), f"trim {trim}"
    assert check(RTL) == 0


def test_changed_entry_fails_the_check(tmp_path):
    text = RTL.read_text()
    assert ENTRY in text
    for trim in (0, 3, 7):
        entry = ENTRY.replace("3'd3", f"3'd{trim}")
        changed = tmp_path / "dtc_lms.sv"
        changed.write_text(text.replace(entry, entry + "1", 1))
        assert check(changed) == 1


def test_one_step_is_allowed_and_two_are_not():
    table = [[64, 61, 47, 36], [64, 50, 33, 24]]
    assert leadtable.matches([[64, 60, 48, 36], [64, 51, 32, 24]], table)
    assert not leadtable.matches([[64, 61, 47, 36], [64, 50, 35, 24]], table)
    assert not leadtable.matches([[64, 61, 47, 34], [64, 50, 33, 24]], table)
    assert not leadtable.matches(table[:1], table)
    assert not leadtable.matches([table[0], table[1][:3]], table)


def test_trims_swapped_fail_the_check(tmp_path):
    text = RTL.read_text().replace("{3'd2, ", "{3'd9, ").replace("{3'd5, ", "{3'd2, ").replace("{3'd9, ", "{3'd5, ")
    changed = tmp_path / "dtc_lms.sv"
    changed.write_text(text)
    assert check(changed) == 1


def test_source_without_a_table_fails(tmp_path):
    empty = tmp_path / "dtc_lms.sv"
    empty.write_text("module dtc_lms; endmodule\n")
    with pytest.raises(leadtable.TableError):
        leadtable.rtl_table(empty)
    assert check(empty) == 1
    assert leadtable.main([str(tmp_path / "missing.toml")]) == 1
    assert leadtable.main([str(SETS[0]), "--check", str(tmp_path / "missing.sv")]) == 1


def test_garbled_or_missing_entry_fails(tmp_path):
    text = RTL.read_text()
    for changed_text in (text.replace(ENTRY, ENTRY.replace("8'd", "8'h"), 1),
                         text.replace(ENTRY, ENTRY.replace("5'd7", "5'd9"), 1),
                         text.replace(ENTRY, ENTRY.replace("3'd3", "3'd8"), 1),
                         text.replace("default:       lead_size", "{3'd7, 5'd31}: lead_size", 1),
                         "\n".join(line for line in text.splitlines() if not line.lstrip().startswith("{3'd3, 5'd7}"))):
        changed = tmp_path / "dtc_lms.sv"
        changed.write_text(changed_text)
        with pytest.raises(leadtable.TableError):
            leadtable.rtl_table(changed)
        assert check(changed) == 1


def test_printed_tables_read_back(tmp_path, tables):
    source = tmp_path / "dtc_lms.sv"
    source.write_text("case ({trim, step_bin})\n" + leadtable.verilog(tables) + "\nendcase\n")
    assert leadtable.rtl_table(source) == tables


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


def test_bin_ratio_has_the_bin_step():
    assert leadtable.bin_ratio(7) == pytest.approx(16 - 7.5 / 256)
    assert leadtable.step_bin(round((leadtable.bin_ratio(7) - 15) * 65536)) == 7


# ------------------------------------------------------------------------------
# Phase from the loop
# ------------------------------------------------------------------------------

def test_lead_is_the_mean_error_phase_in_turns(corners, tables):
    step = 7.5 / 256
    degrees = []
    for corner in corners:
        loop = transfer.from_corner(corner, 16 - step, 6)
        degrees.append(np.degrees(np.angle(transfer.error_transfer(loop, np.array([step * loop.reference_hz]))[0])))
    assert all(15 < value < 35 for value in degrees)
    assert tables[6][7] == round(np.mean(degrees) / 360 * 256)
    assert all(table[0] == leadtable.LEAD_LIMIT for table in tables)
    assert all(later <= earlier for table in tables for earlier, later in zip(table, table[1:]))


def test_narrower_loop_leads_less(corners, tables):
    # At 15.97 the sawtooth sits near the loop's bandwidth, and the pump current from
    # trim 7 to trim 0 falls by about half, so the lead falls to about half
    assert [table[7] for table in tables] == sorted(table[7] for table in tables)
    assert tables[0][7] < tables[3][7] < tables[6][7]
    assert 0.35 < tables[0][7] / tables[7][7] < 0.65
    for corner in corners:
        narrow, wide = leadtable.phases(corner, 0)[7], leadtable.phases(corner, 7)[7]
        assert 0 < narrow < wide < leadtable.LEAD_LIMIT


def test_one_set_gives_its_own_phase(corners):
    alone = leadtable.lead_tables(corners[:1])
    assert alone[6][7] == round(leadtable.phases(corners[0], 6)[7])


def test_spread_is_the_widest_gap_between_sets(corners):
    widths = leadtable.spread(corners)
    assert len(widths) == leadtable.TRIMS
    assert all(0 < width < 8 for width in widths)
    assert leadtable.spread(corners[:1]) == [0.0] * leadtable.TRIMS


def test_trim_outside_the_register_fails(corners):
    for trim in (-1, 8, 2.0):
        with pytest.raises(leadtable.TableError):
            leadtable.phases(corners[0], trim)
    with pytest.raises(leadtable.TableError):
        leadtable.lead_tables([])
