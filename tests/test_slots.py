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
    """Slots that note each thread that has found a first run waiting."""

    def __init__(self, *arguments, **keywords):
        super().__init__(*arguments, **keywords)
        self.held_back = set()

    def first_waiting(self):
        found = super().first_waiting()
        if found:
            self.held_back.add(threading.current_thread().name)
        return found


@pytest.mark.parametrize("order", [("first", "other"), ("other", "first")])
def test_a_run_asked_for_first_takes_the_next_free_slot(tmp_path, order):
    slots, taken, release = Watched(tmp_path, 1, poll_seconds=0.01), [], threading.Event()

    def job(name):
        with slots.held(first=name == "first"):
            taken.append(name)
            release.wait()

    # The slot is freed once both runs wait and the other run has seen the first one's marker:
    # a run that looked just before the marker appeared may still take the next slot.
    with slots.held():
        threads = {}
        for name in order:
            threads[name] = threading.Thread(target=job, args=(name,), name=name, daemon=True)
            threads[name].start()
        wait_for(lambda: "other" in slots.held_back, "the other run held back by the first run's marker")
    wait_for(lambda: taken, "a run taking the freed slot")
    assert taken == ["first"]
    release.set()
    for thread in threads.values():
        thread.join()
    assert taken == ["first", "other"]
    assert not list(tmp_path.glob("first-*"))


def test_a_marker_of_an_ended_run_is_removed_and_holds_no_run_back(tmp_path):
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    marker = tmp_path / f"first-{int(ended.stdout)}-1"
    marker.touch()
    slots = MachineSlots(tmp_path, 1, poll_seconds=0.01)
    assert not slots.first_waiting()
    assert not marker.exists()
    with slots.held() as waited:
        assert waited >= 0


def test_an_unheld_marker_is_stale_even_when_its_process_number_is_alive(tmp_path):
    # A process number used again by another process must keep no run waiting
    marker = tmp_path / f"first-{spice.os.getpid()}-1"
    marker.touch()
    assert not MachineSlots(tmp_path, 1).first_waiting()
    assert not marker.exists()


def test_a_held_marker_holds_other_runs_back_until_its_holder_is_killed(tmp_path):
    holder = child(tmp_path, 1, "import fcntl, os\n"
                   "d = os.open(slots.folder / f'first-{os.getpid()}-1', os.O_RDWR | os.O_CREAT)\n"
                   "fcntl.flock(d, fcntl.LOCK_EX)\nprint('held', flush=True)\ninput()")
    assert holder.stdout.readline().strip() == "held"
    slots = MachineSlots(tmp_path, 1)
    assert slots.first_waiting()
    holder.kill()
    holder.wait()
    assert not slots.first_waiting()
    assert not list(tmp_path.glob("first-*"))


def test_a_run_asked_for_first_holds_its_marker_while_it_waits(tmp_path):
    slots, release = MachineSlots(tmp_path, 1, poll_seconds=0.01), threading.Event()
    other = MachineSlots(tmp_path, 1)

    def job():
        with slots.held(first=True):
            release.wait()

    with slots.held():
        thread = threading.Thread(target=job, daemon=True)
        thread.start()
        wait_for(lambda: list(tmp_path.glob("first-*")), "the first run's marker")
        assert other.first_waiting()
    wait_for(lambda: not list(tmp_path.glob("*first-*")), "the marker's removal once the slot is taken")
    assert not other.first_waiting()
    release.set()
    thread.join()


def test_a_garbled_marker_fails(tmp_path):
    (tmp_path / "first-abc").touch()
    with pytest.raises(SpiceError, match="marker"):
        MachineSlots(tmp_path, 1).first_waiting()


@pytest.mark.parametrize("count", [0, -1, "8", 2.5, None])
def test_a_count_that_is_not_a_whole_number_of_slots_fails(tmp_path, count):
    with pytest.raises(SpiceError, match="slots"):
        MachineSlots(tmp_path, count)


def test_the_machine_limit_is_one_slot_a_usable_core():
    assert spice.MACHINE.count == len(spice.os.sched_getaffinity(0))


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


def test_the_loop_bench_prints_only_the_waits_it_kept(monkeypatch, capsys):
    monkeypatch.setattr(loop, "SPANS", {"fallback": (60.0, 1920.0), "comparison": (1980.0, 2100.0)})
    monkeypatch.setattr(loop, "WAITS", {"fallback": 90.0})
    monkeypatch.setattr(loop, "COSTS", {"fallback": 1640.8})
    loop.print_costs(loop.STARTED)
    lines = capsys.readouterr().err.splitlines()
    assert "fallback run: 1.0 to 32.0 min wall, 1.5 of them waiting for a slot" in lines
    assert "comparison run: 33.0 to 35.0 min wall, waits not kept" in lines
