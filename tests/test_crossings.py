# ==============================================================================
# test_crossings.py  Tests of the crossing-run summary
# ==============================================================================

from desqo.crossings import main, read_run

MET = """bbpd slow_cold: trim_below_ps=41.2, trim_above_ps=39.9
row bbpd_trim_below, met on the schematic: 41.2 ps (at least 38) at slow_cold
row bbpd_trim_above, met on the schematic: 39.9 ps (at least 38) at slow_cold
Not a sign-off. Schematic of bbpd; runs in build/crossings/bbpd.slow_cold/spec
"""

MISSED = """dtc fast_hot: range_ps=701.5
row dtc_range, missed on the schematic: 701.5 ps (at least 720) at fast_hot
Not a sign-off. Schematic of dtc; runs in build/crossings/dtc.fast_hot/spec
"""


def test_a_run_that_met_its_rows(tmp_path):
    (tmp_path / "bbpd.slow_cold.log").write_text(MET)
    (tmp_path / "bbpd.slow_cold.cpu").write_text("150.2 1.3\n")
    run = read_run(tmp_path / "bbpd.slow_cold.log", tmp_path / "bbpd.slow_cold.cpu")
    assert run["state"] == "ran"
    assert run["cpu_s"] == 151.5
    assert [row[0] for row in run["rows"]] == ["bbpd_trim_below", "bbpd_trim_above"]
    assert run["figures"] == ["bbpd slow_cold: trim_below_ps=41.2, trim_above_ps=39.9"]


def test_a_missed_row_or_a_failed_run_fails_the_summary(tmp_path):
    (tmp_path / "bbpd.slow_cold.log").write_text(MET)
    (tmp_path / "bbpd.slow_cold.cpu").write_text("150.2 1.3\n")
    arguments = [str(tmp_path), str(tmp_path / "summary.txt"), "bbpd.slow_cold"]
    assert main(arguments) == 0

    (tmp_path / "dtc.fast_hot.log").write_text(MISSED)
    (tmp_path / "dtc.fast_hot.cpu").write_text("Command exited with non-zero status 1\n80.0 0.5\n")
    arguments = [str(tmp_path), str(tmp_path / "summary.txt"), "bbpd.slow_cold", "dtc.fast_hot", "bbpd.fast_hot"]
    assert main(arguments) == 1
    text = (tmp_path / "summary.txt").read_text()
    assert "dtc at fast_hot: dtc_range, missed on the schematic: 701.5 ps" in text
    assert "failed: Command exited with non-zero status 1" in text
    assert "no log: the run did not start" in text


def test_a_log_without_rows_is_a_failure(tmp_path):
    (tmp_path / "vco.slow_cold.log").write_text("Error: the deck failed\n")
    (tmp_path / "vco.slow_cold.cpu").write_text("10.0 0.1\n")
    run = read_run(tmp_path / "vco.slow_cold.log", tmp_path / "vco.slow_cold.cpu")
    assert run["state"].startswith("failed")
