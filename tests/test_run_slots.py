import os
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import run_slots  # noqa: E402
from run_slots import Slots  # noqa: E402


@pytest.fixture(autouse=True)
def quick(monkeypatch):
    monkeypatch.setattr(run_slots, "GRACE_S", 0.0)


def test_no_more_runs_at_once_than_slots(tmp_path, monkeypatch):
    slots = Slots(tmp_path, limit=2)
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def run():
        with slots.slot(0):
            with lock:
                state["now"] += 1
                state["most"] = max(state["most"], state["now"])
            time.sleep(0.05)
            with lock:
                state["now"] -= 1

    workers = [threading.Thread(target=run) for _ in range(6)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join(timeout=10)
    assert state == {"now": 0, "most": 2}
    assert os.listdir(tmp_path / "running") == [] and os.listdir(tmp_path / "waiting") == []


def test_the_best_priority_goes_first_then_the_earliest(tmp_path, monkeypatch):
    slots = Slots(tmp_path, limit=1)
    held = slots.acquire(5)
    order = []

    def run(priority, name):
        with slots.slot(priority):
            order.append(name)

    workers = []
    for priority, name in [(10, "late ten"), (0, "zero"), (10, "later ten"), (5, "five")]:
        workers.append(threading.Thread(target=run, args=(priority, name)))
        workers[-1].start()
        time.sleep(0.05)
    slots.release(held)
    for worker in workers:
        worker.join(timeout=10)
    assert order == ["zero", "five", "late ten", "later ten"]


def test_tickets_of_ended_processes_free_their_slots(tmp_path, monkeypatch):
    slots = Slots(tmp_path, limit=1)
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    dead = int(ended.stdout)
    (tmp_path / "running" / f"00-{time.time_ns():020d}-{dead}-1").touch()
    (tmp_path / "waiting" / f"00-{time.time_ns():020d}-{dead}-2").touch()
    done = []
    worker = threading.Thread(target=lambda: done.append(slots.acquire(10)))
    worker.start()
    worker.join(timeout=5)
    assert done and os.listdir(tmp_path / "running") == [done[0]]
    assert os.listdir(tmp_path / "waiting") == []


def test_a_file_that_is_no_ticket_raises(tmp_path):
    slots = Slots(tmp_path, limit=1)
    (tmp_path / "running" / "stray").touch()
    with pytest.raises(RuntimeError):
        slots.acquire(0)


@pytest.mark.parametrize("priority", [-1, 100])
def test_a_priority_outside_the_range_raises(tmp_path, priority):
    with pytest.raises(ValueError):
        Slots(tmp_path, limit=1).acquire(priority)


def test_the_slots_of_a_signoff_run_sit_beside_its_bench_folders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "loop" / "tt"))
    slots = run_slots.for_signoff_run()
    assert slots.folder == (tmp_path / "spec" / "run_slots").resolve()
    assert slots.limit == len(os.sched_getaffinity(0))
    monkeypatch.delenv("SIGNOFF_DIR")
    assert run_slots.for_signoff_run() is None


def test_worse_priorities_leave_slots_free_while_a_better_bench_runs(tmp_path, monkeypatch):
    slots = Slots(tmp_path, limit=8)
    slots.register(0)
    tens = []
    for _ in range(8):
        worker = threading.Thread(target=lambda: tens.append(slots.acquire(10)), daemon=True)
        worker.start()
    time.sleep(0.3)
    assert len(tens) == 5
    fives = []
    for _ in range(4):
        worker = threading.Thread(target=lambda: fives.append(slots.acquire(5)), daemon=True)
        worker.start()
    time.sleep(0.3)
    assert len(fives) == 2
    zero = slots.acquire(0)
    assert len(os.listdir(tmp_path / "running")) == 8
    for ticket in tens + fives + [zero]:
        slots.release(ticket)


@pytest.mark.parametrize("priority, kept", [(0, 0), (4, 0), (5, 1), (9, 1), (10, 3), (15, 3)])
def test_slots_kept_free_by_priority(priority, kept):
    assert run_slots.kept_free(priority) == kept


def test_a_small_machine_still_runs_the_worst_priority(tmp_path, monkeypatch):
    slots = Slots(tmp_path, limit=2)
    slots.register(0)
    first = slots.acquire(10)
    done = []
    worker = threading.Thread(target=lambda: done.append(slots.acquire(10)), daemon=True)
    worker.start()
    worker.join(timeout=0.3)
    assert done == []
    slots.release(first)
    worker.join(timeout=5)
    assert len(done) == 1
    slots.release(done[0])


def test_without_a_better_bench_or_run_the_worst_priority_takes_every_slot(tmp_path):
    slots = Slots(tmp_path, limit=4)
    tickets = [slots.acquire(10) for _ in range(4)]
    assert len(os.listdir(tmp_path / "running")) == 4
    for ticket in tickets:
        slots.release(ticket)


def test_a_better_run_keeps_slots_free(tmp_path):
    slots = Slots(tmp_path, limit=5)
    first = slots.acquire(0)
    assert [slots.acquire(10)] and len(os.listdir(tmp_path / "running")) == 2
    done = []
    worker = threading.Thread(target=lambda: done.append(slots.acquire(10)), daemon=True)
    worker.start()
    worker.join(timeout=0.3)
    assert done == []
    slots.release(first)
    worker.join(timeout=5)
    assert len(done) == 1


def test_no_worse_run_starts_in_the_grace_after_the_folder_was_made(tmp_path, monkeypatch):
    monkeypatch.setattr(run_slots, "GRACE_S", 0.5)
    slots = Slots(tmp_path, limit=4)
    started = time.time()
    slots.release(slots.acquire(0))
    assert time.time() - started < 0.2
    ten = slots.acquire(10)
    assert time.time() - slots.made >= 0.5
    slots.release(ten)


def test_a_registered_bench_that_ended_no_longer_keeps_slots(tmp_path):
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"], capture_output=True, text=True)
    (tmp_path / "benches").mkdir(parents=True)
    (tmp_path / "benches" / f"00-0-{int(ended.stdout)}").touch()
    slots = Slots(tmp_path, limit=2)
    tickets = [slots.acquire(10), slots.acquire(10)]
    assert os.listdir(tmp_path / "benches") == []
    for ticket in tickets:
        slots.release(ticket)
