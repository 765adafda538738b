# ==============================================================================
# test_logicbench.py  Known-answer tests of the logic bench's measurements
# ==============================================================================

import pytest

from desqo import logicbench as bench
from desqo.logicdrive import case_corner, decode, next_reference_ps
from model import params
from model.evloop import PERIOD

STEP = 1e-12


def linear_corner(step=STEP):
    """A corner whose DTC is a straight line of step per code; nothing else is read."""
    corner = params.load(bench.corner_file("typical"))
    corner.dtc = params.Dtc(codes=[0, 1023], delay_s=[300e-12, 300e-12 + 1023 * step])
    return corner


# ------------------------------------------------------------------------------
# Ratios and gains
# ------------------------------------------------------------------------------

def test_frac_words():
    assert bench.frac_word(15.625) == 40960
    assert bench.frac_word(15.97) == 63570
    assert bench.frac_word(15.25) == 16384
    for ratio in (16, 14.9):
        with pytest.raises(bench.BenchError):
            bench.frac_word(ratio)


def test_residues_of_simple_ratios():
    assert list(bench.residues(40960)) == [8192 * index for index in range(8)]
    assert list(bench.residues(16384)) == [0, 16384, 32768, 49152]


def test_ideal_gain_of_a_straight_dtc():
    ckpre = PERIOD / 15.625
    assert bench.ideal_gain(linear_corner(), 40960) == pytest.approx(ckpre / STEP, rel=1e-6)
    assert bench.ideal_gain(linear_corner(2 * STEP), 40960) == pytest.approx(ckpre / (2 * STEP), rel=1e-6)


def test_gain_error_has_the_sign_of_the_gain_error():
    corner = linear_corner()
    ideal = PERIOD / 15.625 / STEP
    assert bench.gain_error_pct(corner, 40960, round(ideal * 64)) == pytest.approx(0, abs=0.02)
    assert bench.gain_error_pct(corner, 40960, round(ideal * 1.01 * 64)) == pytest.approx(1.0, abs=0.05)
    assert bench.gain_error_pct(corner, 40960, round(ideal * 0.98 * 64)) == pytest.approx(-2.0, abs=0.05)


# ------------------------------------------------------------------------------
# Traces
# ------------------------------------------------------------------------------

def test_steps_hold_values_between_changes():
    assert list(bench.steps([(0, 5), (2, 7), (4, 1)], 5)) == [5, 5, 7, 7, 1, 1]
    with pytest.raises(bench.BenchError):
        bench.steps([(3, 5)], 5)
    with pytest.raises(bench.BenchError):
        bench.steps([], 5)


def test_held_from_takes_the_last_rise():
    assert bench.held_from([(0, 0), (100, 1), (200, 0), (300, 1)], 1000) == 300
    assert bench.held_from([(0, 0), (100, 1), (200, 0)], 1000) is None
    assert bench.held_from([(0, 0), (100, 1)], 1000, after=500) == 500
    assert bench.held_from([(0, 0), (700, 1)], 1000, after=500) == 700
    assert bench.held_from([], 1000) is None
    # Held up to a cycle before a later drop
    assert bench.held_from([(0, 0), (100, 1), (200, 0), (300, 1)], 199) == 100
    assert bench.held_from([(0, 0), (100, 1), (200, 0), (300, 1)], 250) is None


def test_value_at_and_rises():
    changes = [(0, 0), (10, 1), (20, 0), (30, 1)]
    assert [bench.value_at(changes, cycle) for cycle in (0, 9, 10, 25, 99)] == [0, 0, 1, 0, 1]
    assert bench.rises(changes) == [10, 30]
    with pytest.raises(bench.BenchError):
        bench.value_at([(5, 1)], 2)


def test_settling_is_the_window_after_the_last_bad_one():
    corner = linear_corner()
    good = round(PERIOD / 15.625 / STEP * 64)
    bad = round(good * 1.01)
    cycles = 9999
    assert bench.settle_cycle(corner, 40960, [(0, bad), (3500, good)], cycles, window=1000) == 4000
    # The same two values the other way round never settle
    assert bench.settle_cycle(corner, 40960, [(0, good), (3500, bad)], cycles, window=1000) is None
    errors, first = bench.window_errors(corner, 40960, [(0, bad), (3500, good)], cycles, window=1000)
    assert first == 0 and errors.size == 10
    assert errors[0] == pytest.approx(1.0, abs=0.05)
    assert errors[3] == pytest.approx(0.5, abs=0.05)


# ------------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------------

def result(lock, cycles=5000, **flags):
    changes = {"lock": lock, "lms_done": [(0, 0)], "lms_fail": [(0, 0)], "band_fail": [(0, 0)],
               "rdata": [(0, 40960)]}
    changes |= flags
    return {"name": "case", "changes": changes, "cycles": cycles, "first_reference_us": 0.004}


def test_lock_check_against_forty_microseconds():
    item = bench.case("case", "typical", 5000, 15.625, ["lock"])
    assert bench.judge(item, result([(0, 0), (3990, 1)])) == []
    assert bench.judge(item, result([(0, 0), (4010, 1)])) != []
    assert bench.judge(item, result([(0, 0), (1000, 1), (4500, 0)])) != []
    # Lock must also have held for 5 us when the run ends
    assert bench.judge(item, result([(0, 0), (3900, 1)], cycles=4400)) == []
    assert bench.judge(item, result([(0, 0), (3900, 1)], cycles=4300)) != []


def test_lock_time_is_where_lock_last_rose():
    assert bench.lock_us(result([(0, 0), (3000, 1)])) == pytest.approx(30.004)
    assert bench.lock_us(result([(0, 0), (1000, 1), (1500, 0), (2500, 1)])) == pytest.approx(25.004)
    assert bench.lock_us(result([(0, 0), (1000, 1), (1500, 0)])) is None


def test_lock_later_than_another_case():
    item = bench.case("quarter", "typical", 5000, 15.625, ["later_than:nominal"])
    early, late = result([(0, 0), (3000, 1)]), result([(0, 0), (3050, 1)])
    assert bench.judge(item, late, {"nominal": early}) == []
    assert "held from 30.00 us, not later than 30.50 us" in bench.judge(item, early, {"nominal": late})[0]
    assert bench.judge(item, early, {"nominal": early}) != []
    # The other case missing, crashed or never locked fails the check
    assert "no result of nominal" in bench.judge(item, late, {})[0]
    assert bench.judge(item, late) != []
    assert bench.judge(item, late, {"nominal": {"name": "nominal", "error": "crashed"}}) != []
    assert bench.judge(item, late, {"nominal": result([(0, 0)])}) != []
    assert bench.judge(item, result([(0, 0)]), {"nominal": early}) != []


def test_compared_lock_times_end_with_the_shorter_run():
    # The nominal run is longer and loses lock after the quarter run has ended; its lock
    # time up to that end still counts, both ways
    item = bench.case("quarter", "typical", 5000, 15.625, ["later_than:nominal"])
    quarter = result([(0, 0), (3050, 1)], cycles=5000)
    nominal = result([(0, 0), (3000, 1), (9000, 0), (9100, 1)], cycles=20000)
    assert bench.judge(item, quarter, {"nominal": nominal}) == []
    early = result([(0, 0), (2950, 1)], cycles=5000)
    assert "not later than 30.00 us" in bench.judge(item, early, {"nominal": nominal})[0]
    assert bench.lock_us(nominal) == pytest.approx(91.004)
    assert bench.lock_us(nominal, 5000) == pytest.approx(30.004)


def test_compared_cases_are_run_with_a_subset():
    cases = bench.all_cases()
    chosen = [item for item in cases if item["name"] == "start_15.625_pump_quarter_typical"]
    names = [item["name"] for item in bench.with_references(chosen, cases)]
    assert names == ["start_15.625_pump_quarter_typical", "start_15.625_typical"]
    both = [item for item in cases if item["name"] in ("start_15.625_pump_quarter_typical", "start_15.625_typical")]
    assert len(bench.with_references(both, cases)) == 2
    with pytest.raises(bench.BenchError):
        bench.with_references([bench.case("case", "typical", 10, 15.625, ["later_than:missing"])], cases)


def test_quarter_pump_cases_compare_with_the_nominal_start():
    cases = {item["name"]: item for item in bench.all_cases()}
    for corner in ("typical", "fast"):
        item = cases[f"start_15.625_pump_quarter_{corner}"]
        assert item["pump_scale"] == 0.25 and f"later_than:start_15.625_{corner}" in item["checks"]
        assert item["seed"] == cases[f"start_15.625_{corner}"]["seed"]
    assert "lock" in cases["start_15.625_pump_quarter_slow"]["checks"]


def test_failure_flags_are_judged_both_ways():
    item = bench.case("case", "typical", 5000, 15.625, ["lms_fail"])
    assert bench.judge(item, result([(0, 0)], lms_fail=[(0, 0), (900, 1)])) == []
    assert bench.judge(item, result([(0, 0)])) != []
    quiet = bench.case("case", "typical", 5000, 15.625, ["no_fail"])
    assert bench.judge(quiet, result([(0, 0)])) == []
    assert bench.judge(quiet, result([(0, 0)], band_fail=[(0, 0), (10, 1)])) != []


def test_no_lock_check_fails_on_any_rise():
    item = bench.case("case", "typical", 5000, 15.625, ["no_lock"])
    assert bench.judge(item, result([(0, 0)])) == []
    assert bench.judge(item, result([(0, 0), (3000, 1), (3100, 0)])) != []


def test_word_outside_lms_checks():
    item = bench.case("case", "typical", 5000, 15.9999, ["outside", "no_lms_done", "k_kept"])
    assert bench.judge(item, result([(0, 0)], outside=[(0, 0), (5, 1)])) == []
    assert len(bench.judge(item, result([(0, 0)], outside=[(0, 1), (5, 0)]))) == 1
    assert len(bench.judge(item, result([(0, 0)], outside=[(0, 1)], lms_done=[(0, 0), (900, 1), (950, 0)]))) == 1
    moved = bench.judge(item, result([(0, 0)], outside=[(0, 1)], rdata=[(0, 40960), (700, 40961), (800, 40960)]))
    assert len(moved) == 1 and "K moved from 640" in moved[0]
    assert bench.judge(item, result([(0, 0)], outside=[(0, 1)], rdata=[(0, 40000)])) != []
    with pytest.raises(bench.BenchError):
        bench.judge(item, result([(0, 0)], outside=[]))


def test_a_case_that_did_not_run_fails():
    item = bench.case("case", "typical", 5000, 15.625, ["lock"])
    assert bench.judge(item, {"name": "case", "error": "crashed"}) == ["did not run: crashed"]
    with pytest.raises(bench.BenchError):
        bench.judge(bench.case("case", "typical", 5000, 15.625, ["nonsense"]), result([(0, 0)]))


def test_case_list_names_are_unique():
    names = [item["name"] for item in bench.all_cases()]
    assert len(names) == len(set(names))
    assert sum(name.startswith("finding4_") for name in names) == 151 * 3


def test_band_past_reach_is_the_nearest_band_that_misses():
    corner = params.load(bench.corner_file("typical"))
    osc, target = corner.oscillator, 2 * 15.625 * 100e6
    fast = bench.band_past_reach(corner, 15.625, "fast")
    assert osc.frequency(fast, osc.tune_v[0]) > target >= osc.frequency(fast + 1, osc.tune_v[0])
    slow = bench.band_past_reach(corner, 15.625, "slow")
    assert osc.frequency(slow, osc.tune_v[-1]) < target <= osc.frequency(slow - 1, osc.tune_v[-1])
    assert fast < slow


def test_band_past_reach_fails_where_every_band_reaches():
    corner = params.load(bench.corner_file("typical"))
    target = 2 * 15.625 * 100e6
    spread = [target + 100e6 * (volts - corner.oscillator.vmid) for volts in corner.oscillator.tune_v]
    corner.oscillator.band_hz = [target] * params.BANDS
    corner.oscillator.tune_hz = {0: spread}
    for side in ("fast", "slow"):
        with pytest.raises(bench.BenchError):
            bench.band_past_reach(corner, 15.625, side)


# ------------------------------------------------------------------------------
# Driver arithmetic
# ------------------------------------------------------------------------------

def test_observed_word_decodes_field_by_field():
    word = 40960 << 31 | 1 << 30 | 1 << 27 | 1 << 25 | 13 << 19 | 5 << 16 | 33 << 10 | 777
    fields = decode(word)
    assert (fields["rdata"], fields["lock"], fields["band_fail"], fields["hold"]) == (40960, 1, 1, 1)
    assert (fields["band"], fields["pump_trim"], fields["bbpd_trim"], fields["code"]) == (13, 5, 33, 777)
    assert (fields["lms_done"], fields["lms_fail"], fields["mc"], fields["bias_en"]) == (0, 0, 0, 0)
    assert (fields["outside"], fields["unconverged"]) == (0, 0)
    fields = decode(1 << 48 | 40961 << 31)
    assert (fields["outside"], fields["unconverged"], fields["rdata"]) == (0, 1, 40961)
    fields = decode(1 << 47)
    assert (fields["outside"], fields["unconverged"], fields["rdata"]) == (1, 0, 0)


def test_pump_scale_applies_to_both_sides_at_every_trim():
    nominal = params.load(bench.corner_file("typical"))
    scaled = case_corner({"corner": bench.corner_file("typical"), "pump_scale": 0.25})
    assert scaled.pump.up_amps == pytest.approx([amps / 4 for amps in nominal.pump.up_amps])
    assert scaled.pump.down_amps == pytest.approx([amps / 4 for amps in nominal.pump.down_amps])
    assert case_corner({"corner": bench.corner_file("typical")}).pump.up_amps == nominal.pump.up_amps
    for scale in (0, -0.25, float("nan")):
        with pytest.raises(ValueError):
            case_corner({"corner": bench.corner_file("typical"), "pump_scale": scale})


def test_reference_grid_of_the_logic_top():
    assert next_reference_ps(1000) == 5000
    assert next_reference_ps(5000) == 15000
    assert next_reference_ps(14999) == 15000


# ------------------------------------------------------------------------------
# Listed misses
# ------------------------------------------------------------------------------

def test_listed_misses_read_from_the_pending_list(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("desqo:spec:iq   not drawn\nlogic_miss_case_b   K 0.2% off at trim 0\nother   row\n")
    assert bench.listed_misses(pending) == {"case_b": "K 0.2% off at trim 0"}
    pending.write_text("logic_miss_case_b\n")
    with pytest.raises(bench.BenchError):
        bench.listed_misses(pending)
    with pytest.raises(OSError):
        bench.listed_misses(tmp_path / "missing")


def test_tally_counts_unlisted_failures_and_listed_passes():
    judged = [({"name": "case_a"}, []), ({"name": "case_b"}, ["K off"]), ({"name": "case_c"}, ["late"])]
    lines, failed = bench.tally(judged, {"case_b": "reason"})
    assert failed == 1 and lines[1].startswith("miss  case_b (listed)") and lines[2].startswith("FAIL  case_c")
    lines, failed = bench.tally(judged, {"case_a": "reason", "case_b": "reason", "case_c": "reason"})
    assert failed == 1 and "listed as a miss but passed" in lines[0]
    lines, failed = bench.tally(judged, {"case_b": "reason", "case_c": "reason", "case_z": "reason"})
    assert failed == 1 and "no such case" in lines[0]
