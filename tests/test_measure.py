import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def square(freq, high_share, length, step=1e-12):
    time = np.arange(0, length, step)
    phase = (time * freq) % 1.0
    return time, np.where(phase < high_share, 1.0, 0.0)


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 0.0, 1.0])
    assert measure.crossings(time, value, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert measure.crossings(time, value, 0.25, "fall") == pytest.approx([1.75])
    assert len(measure.crossings(time, value, 0.25, "both")) == 3


def test_frequency_known_answer():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 2.8e9 * time)
    assert measure.frequency(time, value, 0.0) == pytest.approx(2.8e9, rel=1e-4)
    # half the frequency must not pass as the same
    assert measure.frequency(time, np.sin(np.pi * 2.8e9 * time), 0.0) == pytest.approx(1.4e9, rel=1e-4)


def test_duty_not_its_complement():
    time, value = square(1e9, 0.3, 20e-9)
    assert measure.duty(time, value, 0.5) == pytest.approx(0.3, abs=0.002)
    assert measure.duty(time, 1.0 - value, 0.5) == pytest.approx(0.7, abs=0.002)


def test_bad_inputs_raise():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 0], [0, 1], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.frequency([0, 1, 2], [0, 0, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.figure("x", float("nan"))
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1], 0.5, edge="up")


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    table = measure.read_table(good)
    assert list(table) == ["time", "v(a)"]
    assert table["v(a)"][2] == 3.0
    bad = tmp_path / "bad.txt"
    bad.write_text(" time v(a)\n 0 1\n 1e-9 oops\n 2e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(bad)
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.txt")


def test_run_ngspice_reports_errors(tmp_path):
    deck = "* broken\nv1 a 0 1\nr1 a 0 {undefinedparam}\n.op\n.end\n"
    with pytest.raises(measure.MeasureError):
        measure.run_ngspice(deck, tmp_path, "broken", timeout_s=60)
    good = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    assert "v(b) = 5.000000e-01" in measure.run_ngspice(good, tmp_path, "good", timeout_s=60)


def test_signoff_inputs_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(measure.MeasureError):
        measure.signoff_inputs()


class FakeNgspice:
    """Stands in for run_ngspice: writes a log per run and fails the runs named in `failing`."""

    def __init__(self, failing, log_text):
        self.failing = failing
        self.log_text = log_text
        self.runs = []

    def __call__(self, deck, folder, name, timeout_s=1800):
        self.runs.append((deck, name))
        (Path(folder) / f"{name}.log").write_text(self.log_text if name in self.failing else "done")
        if name in self.failing:
            raise measure.MeasureError(f"{name}: ngspice exited with 1")
        return "done"


def test_retry_only_after_an_operating_point_failure(tmp_path, monkeypatch):
    fake = FakeNgspice({"run"}, "Warning: source stepping failed\nError: Transient op failed, timestep too small")
    monkeypatch.setattr(measure, "run_ngspice", fake)
    assert measure.run_solving_op(["first", "second"], tmp_path, "run") == "done"
    assert fake.runs == [("first", "run"), ("second", "run_retry1")]


def test_no_retry_after_a_success(tmp_path, monkeypatch):
    fake = FakeNgspice(set(), "")
    monkeypatch.setattr(measure, "run_ngspice", fake)
    measure.run_solving_op(["first", "second"], tmp_path, "run")
    assert fake.runs == [("first", "run")]


def test_other_failures_and_a_second_failure_raise(tmp_path, monkeypatch):
    fake = FakeNgspice({"run"}, "Error: no such vector v(tank)")
    monkeypatch.setattr(measure, "run_ngspice", fake)
    with pytest.raises(measure.MeasureError):
        measure.run_solving_op(["first", "second"], tmp_path, "run")
    assert len(fake.runs) == 1
    fake = FakeNgspice({"run", "run_retry1"}, "Error: The operating point could not be simulated successfully.")
    monkeypatch.setattr(measure, "run_ngspice", fake)
    with pytest.raises(measure.MeasureError):
        measure.run_solving_op(["first", "second"], tmp_path, "run")
    assert len(fake.runs) == 2


def test_missing_log_raises(tmp_path, monkeypatch):
    def crashing(deck, folder, name, timeout_s=1800):
        raise measure.MeasureError("ngspice ran past its limit")
    monkeypatch.setattr(measure, "run_ngspice", crashing)
    with pytest.raises(measure.MeasureError):
        measure.run_solving_op(["first", "second"], tmp_path, "run")


# processor placement of ngspice runs

def test_runs_keep_off_the_reserved_processor_unless_asked_onto_it(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    allowed = {0, 1, 2, 3, 4}
    monkeypatch.setattr(measure.os, "sched_getaffinity", lambda pid: set(allowed))
    monkeypatch.setattr(measure, "KEEP_OFF_RESERVED", True)
    assert measure.placement(reserved=0) == {1, 2, 3, 4}
    with measure.on_reserved_processor():
        assert measure.placement(reserved=0) == {0}
    assert measure.placement(reserved=0) == {1, 2, 3, 4}
    monkeypatch.setattr(measure, "KEEP_OFF_RESERVED", False)
    assert measure.placement(reserved=0) is None
    with measure.on_reserved_processor():
        assert measure.placement(reserved=0) == {0}


def ended_process():
    import subprocess
    done = subprocess.Popen([sys.executable, "-c", "pass"])
    done.wait()
    return done.pid


def test_the_reservation_ends_with_its_process(tmp_path, monkeypatch):
    path = tmp_path / "reserved_by"
    assert not measure.reservation_ended(path)
    path.write_text(f"{os.getpid()}\n")
    assert not measure.reservation_ended(path)
    path.write_text(f"{ended_process()}\n")
    assert measure.reservation_ended(path)
    for garbled in ("", "twelve", "12 13", "-4"):
        path.write_text(garbled)
        with pytest.raises(measure.MeasureError):
            measure.reservation_ended(path)


def test_runs_take_the_reserved_processor_once_its_bench_has_ended(tmp_path, monkeypatch):
    run = tmp_path / "spec" / "loop" / "tt"
    run.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setattr(measure.os, "sched_getaffinity", lambda pid: {0, 1, 2, 3, 4})
    monkeypatch.setattr(measure, "KEEP_OFF_RESERVED", True)
    # no claim yet: the processor is kept
    assert measure.placement(reserved=0) == {1, 2, 3, 4}
    measure.claim_reserved_processor()
    claim = tmp_path / "spec" / "run_slots" / measure.RESERVATION
    assert claim.read_text() == f"{os.getpid()}\n"
    assert measure.placement(reserved=0) == {1, 2, 3, 4}
    claim.write_text(f"{ended_process()}\n")
    assert measure.placement(reserved=0) is None
    # the bench that holds it still runs on it alone
    with measure.on_reserved_processor():
        assert measure.placement(reserved=0) == {0}


def test_no_processor_is_kept_on_a_small_machine_or_outside_the_bench_set(monkeypatch):
    monkeypatch.setattr(measure.os, "sched_getaffinity", lambda pid: {0, 1})
    assert measure._reserved_processor() is None
    assert measure.placement(reserved=None) is None
    monkeypatch.setattr(measure.os, "sched_getaffinity", lambda pid: {2, 3, 4, 5})
    assert measure._reserved_processor() == 2
    with measure.on_reserved_processor():
        assert measure.placement(reserved=0) is None


def test_the_reservation_belongs_to_the_thread_that_asked():
    import threading
    seen = {}
    with measure.on_reserved_processor():
        worker = threading.Thread(target=lambda: seen.update(reserved=getattr(measure._thread, "reserved", False)))
        worker.start()
        worker.join()
        assert measure._thread.reserved
    assert seen == {"reserved": False}


def test_a_started_run_gets_its_processors():
    import subprocess
    processor = sorted(os.sched_getaffinity(0))[-1]
    done = subprocess.run([sys.executable, "-c", "import os; print(sorted(os.sched_getaffinity(0)))"],
                          capture_output=True, text=True, preexec_fn=measure._start_in({processor}), check=True)
    assert done.stdout.strip() == f"[{processor}]"


def test_a_run_waits_for_its_slot_at_the_bench_priority(tmp_path, monkeypatch):
    import contextlib
    import subprocess
    asked = []

    class Recorder:
        @contextlib.contextmanager
        def slot(self, priority):
            asked.append(priority)
            yield "ticket"

    monkeypatch.setattr(measure, "run_slots", lambda: Recorder())
    monkeypatch.setattr(measure, "NICENESS", 10)
    monkeypatch.setattr(measure.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, "done\n", ""))
    measure.run_ngspice("* deck\n.end\n", tmp_path, "first")
    monkeypatch.setattr(measure, "NICENESS", 0)
    measure.run_ngspice("* deck\n.end\n", tmp_path, "second")
    assert asked == [10, 0]


def test_the_typical_loop_bench_goes_before_the_other_loop_benches_and_they_before_the_rest():
    assert measure.loop_niceness("tt") < measure.loop_niceness("slow") == measure.loop_niceness("fast")
    assert measure.loop_niceness("fast") < 10


def test_the_short_benches_go_after_the_loop_benches_and_before_the_rest():
    assert measure.loop_niceness("slow") < measure.SHORT_NICENESS < 10


def test_a_boosted_run_goes_below_the_niceness_or_at_it_where_it_may_not(monkeypatch):
    import subprocess
    monkeypatch.setattr(measure, "NICENESS", 0)
    monkeypatch.setattr(measure, "BOOST", measure.CHAIN_BOOST)
    own = os.nice(0)
    done = subprocess.run([sys.executable, "-c", "import os; print(os.nice(0))"], capture_output=True, text=True,
                          preexec_fn=measure._start_in(None), check=True)
    permitted = subprocess.run([sys.executable, "-c", "import os; os.nice(-1)"], capture_output=True).returncode == 0
    assert int(done.stdout) == (own + measure.CHAIN_BOOST if permitted else own)
    monkeypatch.setattr(measure, "BOOST", 0)
    done = subprocess.run([sys.executable, "-c", "import os; print(os.nice(0))"], capture_output=True, text=True,
                          preexec_fn=measure._start_in(None), check=True)
    assert int(done.stdout) == own
