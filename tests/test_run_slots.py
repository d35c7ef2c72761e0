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


def test_no_more_runs_at_once_than_slots(tmp_path, monkeypatch):
    monkeypatch.setattr(run_slots, "POLL_S", 0.01)
    slots = Slots(tmp_path, limit=2)
    lock = threading.Lock()
    state = {"now": 0, "most": 0}

    def run():
        with slots.slot(10):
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
    monkeypatch.setattr(run_slots, "POLL_S", 0.01)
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
    monkeypatch.setattr(run_slots, "POLL_S", 0.01)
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


def test_ngspice_runs_sets_the_number_of_slots(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "model" / "tt"))
    monkeypatch.setenv("NGSPICE_RUNS", "3")
    assert run_slots.for_signoff_run().limit == 3
    for garbled in ("0", "three"):
        monkeypatch.setenv("NGSPICE_RUNS", garbled)
        with pytest.raises(ValueError):
            run_slots.for_signoff_run()


def test_a_ticket_far_back_looks_again_less_often():
    assert run_slots.poll_interval(0, 8) == run_slots.POLL_S
    assert run_slots.poll_interval(7, 8) == run_slots.POLL_S
    assert run_slots.poll_interval(8, 8) == run_slots.FAR_POLL_S
    assert run_slots.poll_interval(40, 1) == run_slots.FAR_POLL_S
    assert run_slots.POLL_S < run_slots.FAR_POLL_S


def test_a_far_ticket_still_gets_its_slot(tmp_path, monkeypatch):
    monkeypatch.setattr(run_slots, "POLL_S", 0.01)
    monkeypatch.setattr(run_slots, "FAR_POLL_S", 0.05)
    slots = Slots(tmp_path, limit=1)
    held = slots.acquire(0)
    order = []

    def run(name):
        with slots.slot(10):
            order.append(name)

    workers = [threading.Thread(target=run, args=(f"run {index}",)) for index in range(4)]
    for worker in workers:
        worker.start()
        time.sleep(0.02)
    slots.release(held)
    for worker in workers:
        worker.join(timeout=10)
    assert order == [f"run {index}" for index in range(4)]


def test_a_ticket_taken_from_the_queue_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(run_slots, "POLL_S", 0.01)
    slots = Slots(tmp_path, limit=1)
    held = slots.acquire(0)
    errors = []

    def wait():
        try:
            slots.acquire(10)
        except RuntimeError as error:
            errors.append(str(error))

    worker = threading.Thread(target=wait)
    worker.start()
    time.sleep(0.1)
    for ticket in os.listdir(tmp_path / "waiting"):
        (tmp_path / "waiting" / ticket).unlink()
    worker.join(timeout=5)
    slots.release(held)
    assert errors and "left" in errors[0]


def test_the_typical_loop_bench_never_waits_and_counts_for_the_others(tmp_path, monkeypatch):
    monkeypatch.setattr(run_slots, "POLL_S", 0.01)
    slots = Slots(tmp_path, limit=1)
    held = slots.acquire(8)
    # granted at once though the only slot is taken, twice over
    first, second = slots.acquire(run_slots.AT_ONCE), slots.acquire(run_slots.AT_ONCE)
    assert sorted(os.listdir(tmp_path / "running")) == sorted([held, first, second])
    done = []
    worker = threading.Thread(target=lambda: done.append(slots.acquire(5)))
    worker.start()
    # the held slot's release leaves two typical runs over the limit, so the priority 5 run still waits
    slots.release(held)
    time.sleep(0.2)
    assert not done
    slots.release(first)
    time.sleep(0.2)
    assert not done
    slots.release(second)
    worker.join(timeout=5)
    assert len(done) == 1 and os.listdir(tmp_path / "running") == done
    # a priority of 1 waits like any other
    late = []
    other = threading.Thread(target=lambda: late.append(slots.acquire(1)))
    other.start()
    time.sleep(0.2)
    assert not late
    slots.release(done[0])
    other.join(timeout=5)
    assert len(late) == 1
