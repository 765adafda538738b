# ==============================================================================
# test_lockrun.py  Known-answer tests of the lock run's figures
# ==============================================================================

from pathlib import Path

import pytest

from desqo import logicbench as bench
from model import lockrun, params

CASES = Path(__file__).resolve().parent / "cases"
RATIO = 15.625
CYCLES = 25000
START_US = 0.005


@pytest.fixture(scope="module")
def corner():
    return params.load(CASES / "model_typical.toml")


def result(corner, lock_at, done_at, gain_at):
    """A run whose lock rises at lock_at, lms_done at done_at, and K is right from gain_at on."""
    ideal = round(bench.ideal_gain(corner, bench.frac_word(RATIO)) * bench.K_ONE)
    changes = {"lock": [(0, 0)] + ([(lock_at, 1)] if lock_at is not None else []),
               "lms_done": [(0, 0)] + ([(done_at, 1)] if done_at is not None else []),
               "rdata": [(0, round(ideal * 1.05))] + ([(gain_at, ideal)] if gain_at is not None else [])}
    return {"changes": changes, "cycles": CYCLES, "first_reference_us": START_US}


def test_figures_of_a_run(corner):
    found = lockrun.ratio_figures(corner, RATIO, result(corner, 3300, 8000, 5001))
    assert found["misses"] == []
    assert found["lock_us"] == pytest.approx(START_US + 33.0)
    # The gain settles with the window that starts where K turns right
    assert found["k_settle_us"] == pytest.approx(START_US + 50.01)
    assert found["lms_done_us"] == pytest.approx(START_US + 80.0)
    assert found["lms_settle_us"] == found["lms_done_us"]


def test_settling_is_the_later_of_gain_and_done(corner):
    found = lockrun.ratio_figures(corner, RATIO, result(corner, 3300, 3000, 5001))
    assert found["lms_done_us"] == pytest.approx(START_US + 30.0)
    assert found["lms_settle_us"] == found["k_settle_us"] == pytest.approx(START_US + 50.01)


@pytest.mark.parametrize("lock_at, done_at, gain_at, missing", [
    (None, 8000, 5001, "lock_us"), (3300, None, 5001, "lms_done_us"), (3300, 8000, None, "k_settle_us")])
def test_a_figure_the_run_cannot_give_is_a_miss(corner, lock_at, done_at, gain_at, missing):
    found = lockrun.ratio_figures(corner, RATIO, result(corner, lock_at, done_at, gain_at))
    assert found[missing] is None
    assert len(found["misses"]) == 1 and str(RATIO) in found["misses"][0]
    if missing != "lock_us":
        assert found["lms_settle_us"] is None


def test_a_garbled_run_fails(corner):
    broken = result(corner, 3300, 8000, 5001)
    del broken["changes"]["rdata"]
    with pytest.raises(KeyError):
        lockrun.ratio_figures(corner, RATIO, broken)


def figures(lock, settle):
    return {"lock_us": lock, "k_settle_us": settle, "lms_done_us": settle, "lms_settle_us": settle, "misses": []}


@pytest.mark.parametrize("order", [(15.25, 15.97), (15.97, 15.25)])
def test_worst_is_the_latest_in_either_order(order):
    values = {15.25: figures(31.0, 150.0), 15.97: figures(35.0, 120.0)}
    found = lockrun.worst({ratio: values[ratio] for ratio in order})
    assert (found["lock_us"], found["lock_us_ratio"]) == (35.0, 15.97)
    assert (found["lms_settle_us"], found["lms_settle_us_ratio"]) == (150.0, 15.25)


def test_worst_of_a_missing_figure_is_missing():
    missed = figures(None, 120.0) | {"misses": ["15.97: lock is not asserted"]}
    found = lockrun.worst({15.25: figures(31.0, 150.0), 15.97: missed})
    assert found["lock_us"] is None
    assert found["misses"] == ["15.97: lock is not asserted"]
    assert found["lms_settle_us"] == 150.0
    with pytest.raises(ValueError):
        lockrun.worst({})
