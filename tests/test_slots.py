# ==============================================================================
# test_slots.py  The machine-wide limit on ngspice runs
# ==============================================================================

import subprocess
import sys
import threading
from contextlib import contextmanager
from types import SimpleNamespace

import pytest

from desqo import loop, spice
from desqo.spice import MachineSlots, SpiceError

ROOT = spice.ROOT


def wait_for(condition, what):
    """Polls condition until it holds; a bounded count of polls, not a time, decides a miss."""
    event = threading.Event()
    for _ in range(2000):
        if condition():
            return
        event.wait(0.01)
    raise AssertionError(f"{what} did not happen")


def child(folder, count, script):
    """A Python process that makes MachineSlots(folder, count) as slots and runs script."""
    text = f"from desqo.spice import MachineSlots\nslots = MachineSlots({str(folder)!r}, {count})\n{script}"
    return subprocess.Popen([sys.executable, "-c", text], cwd=ROOT, stdout=subprocess.PIPE, stdin=subprocess.PIPE,
                            text=True)


def test_no_more_runs_than_slots_at_once(tmp_path):
    slots, lock, release = MachineSlots(tmp_path, 2, poll_seconds=0.01), threading.Lock(), threading.Event()
    state = {"inside": 0, "most": 0, "done": 0}

    def job():
        with slots.held():
            with lock:
                state["inside"] += 1
                state["most"] = max(state["most"], state["inside"])
            release.wait()
            with lock:
                state["inside"] -= 1
                state["done"] += 1

    threads = [threading.Thread(target=job, daemon=True) for _ in range(6)]
    for thread in threads:
        thread.start()
    wait_for(lambda: state["inside"] == 2, "two runs holding slots")
    release.set()
    for thread in threads:
        thread.join()
    assert state == {"inside": 0, "most": 2, "done": 6}


def test_slots_are_shared_between_processes_and_freed_by_a_killed_holder(tmp_path):
    holder = child(tmp_path, 1, "d = slots.take()\nprint(d is not None, flush=True)\ninput()")
    assert holder.stdout.readline().strip() == "True"
    slots = MachineSlots(tmp_path, 1)
    assert slots.take() is None
    holder.kill()
    holder.wait()
    taken = slots.take()
    assert taken is not None
    other = child(tmp_path, 1, "print(slots.take() is None)")
    assert other.communicate()[0].strip() == "True"


class Watched(MachineSlots):
    """Slots that note each thread that has asked for one, by looking for markers or by trying a slot."""

    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.tried = set()

    def first_waiting(self):
        self.tried.add(threading.current_thread().name)
        return super().first_waiting()

    def take(self):
        self.tried.add(threading.current_thread().name)
        return super().take()


@pytest.mark.parametrize("order", [("first", "other"), ("other", "first")])
def test_a_run_asked_for_first_takes_the_next_free_slot(tmp_path, order):
    slots, taken, release = Watched(tmp_path, 1, poll_seconds=0.01), [], threading.Event()

    def job(name):
        with slots.held(first=name == "first"):
            taken.append(name)
            release.wait()

    with slots.held():
        threads = {}
        for name in order:
            threads[name] = threading.Thread(target=job, args=(name,), name=name, daemon=True)
            threads[name].start()
            if name == "first":
                wait_for(lambda: list(tmp_path.glob("first-*")), "the first run's marker")
            else:
                wait_for(lambda: "other" in slots.tried, "the other run's try")
    wait_for(lambda: taken, "a run taking the freed slot")
    assert taken == ["first"]
    release.set()
    for thread in threads.values():
        thread.join()
    assert taken == ["first", "other"]
    assert not list(tmp_path.glob("first-*"))


def test_a_dead_process_marker_is_removed_and_holds_no_run_back(tmp_path):
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    marker = tmp_path / f"first-{int(ended.stdout)}-1"
    marker.touch()
    slots = MachineSlots(tmp_path, 1, poll_seconds=0.01)
    assert not slots.first_waiting()
    assert not marker.exists()
    with slots.held() as waited:
        assert waited >= 0


def test_a_live_marker_holds_other_runs_back(tmp_path):
    (tmp_path / f"first-{spice.os.getpid()}-1").touch()
    assert MachineSlots(tmp_path, 1).first_waiting()


def test_a_garbled_marker_fails(tmp_path):
    (tmp_path / "first-abc").touch()
    with pytest.raises(SpiceError, match="marker"):
        MachineSlots(tmp_path, 1).first_waiting()


@pytest.mark.parametrize("count", [0, -1, "8", 2.5, None])
def test_a_count_that_is_not_a_whole_number_of_slots_fails(tmp_path, count):
    with pytest.raises(SpiceError, match="slots"):
        MachineSlots(tmp_path, count)


def test_the_machine_limit_is_one_slot_a_core():
    assert spice.MACHINE.count == (spice.os.cpu_count() or 1)


@pytest.mark.parametrize("ahead", [True, False])
def test_a_run_holds_a_machine_slot_while_ngspice_runs(tmp_path, monkeypatch, ahead):
    held = []

    class Recorder:
        @contextmanager
        def held(self, first=False):
            held.append(["waiting", first])
            yield 2.5
            held[-1][0] = "released"

    monkeypatch.setattr(spice, "MACHINE", Recorder())
    monkeypatch.setattr(spice, "RUNS_AHEAD", ahead)
    setting = spice.Setting("typical", 1.8, 27.0, tmp_path / "header", tmp_path / "netlist", tmp_path)
    result = spice.run(setting, "divider", "two resistors", ["v1 a 0 dc 1", "r1 a b 1k", "r2 b 0 3k", ".op",
                                                             ".control", "run", "print v(b)", ".endc"])
    assert held == [["released", ahead]]
    assert result.waited_seconds == 2.5
    assert spice.values(result.log, ["v\\(b\\)"])["v\\(b\\)"] == pytest.approx(0.75)


def test_only_the_loop_bench_sends_its_runs_ahead(monkeypatch):
    seen = []
    monkeypatch.setattr(spice, "RUNS_AHEAD", False)
    monkeypatch.setattr(loop.Setting, "from_environment", classmethod(lambda cls: SimpleNamespace(corner="typical")))
    monkeypatch.setattr(loop, "bench", lambda setting: seen.append(spice.RUNS_AHEAD))
    assert loop.main([]) == 0
    assert seen == [True]
