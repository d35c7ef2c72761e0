"""A limit on the ngspice runs of one sign-off run that go at once, granted by priority.

Every bench of a sign-off run starts at once, and with some forty ngspice processes on eight
processors each one shares its core with several others. A process that shares its core runs slower
for the same work: the typical hold run took 4.9 s of processor time a nanosecond beside a running CI
and 2.9 s alone. So a run waits for one of as many slots as the machine has processors, and the
waiting run of the best priority (the lowest niceness, then the earliest) goes first.

The slots are files in a folder that every bench of the run shares: a ticket waits in waiting/ and
moves to running/ when it is granted, under an flock on the folder's lock file. A ticket names its
process, and tickets of processes that have ended are dropped, so a bench that dies frees its slots."""

import fcntl
import os
import threading
import time
from contextlib import contextmanager
from pathlib import Path

POLL_S = 0.2
# A ticket with at least as many tickets ahead of it as there are slots cannot be granted before
# one of those is, so it looks again less often: in the clean-clone CI run at 7d0d6bb some hundred
# waiting tickets, each looking five times a second, kept the benches' Python processes at about a
# quarter of a processor.
FAR_POLL_S = 2.0


# A ticket of this priority, the typical loop bench's, is granted at once, even past the limit, and
# counts against the limit for every other. The slots are taken by whichever benches ask first, and
# the sign-off's own ngspice benches (bias, buffer, filter, comparator, cosim) run beside them without
# slots: in a clean-clone CI run at 4adcbcc the detector-and-pump benches took all eight slots at the
# start and, at niceness 10 among those benches, held them for over ten minutes, while the typical
# loop bench's four band runs waited and then went one at a time, 685 s after the start.
AT_ONCE = 0


def poll_interval(ahead, limit):
    """Seconds until a waiting ticket with AHEAD tickets in front of it looks again."""
    return FAR_POLL_S if ahead >= limit else POLL_S


def processors():
    return len(os.sched_getaffinity(0))


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


class Slots:
    def __init__(self, folder, limit=None):
        self.folder = Path(folder)
        self.limit = processors() if limit is None else limit
        if self.limit < 1:
            raise ValueError(f"a limit of {self.limit} slots")
        self.waiting = self.folder / "waiting"
        self.running = self.folder / "running"
        for path in (self.waiting, self.running):
            path.mkdir(parents=True, exist_ok=True)

    @contextmanager
    def _locked(self):
        with open(self.folder / "lock", "a") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    def _tickets(self, path):
        """The tickets in a folder whose process still runs, the others removed."""
        kept = []
        for ticket in sorted(os.listdir(path)):
            try:
                pid = int(ticket.split("-")[2])
            except (IndexError, ValueError):
                raise RuntimeError(f"{path / ticket} is not a ticket of this folder") from None
            if _alive(pid):
                kept.append(ticket)
            else:
                (path / ticket).unlink(missing_ok=True)
        return kept

    def acquire(self, priority):
        """Wait for a slot and return its ticket. A lower priority number goes first, and AT_ONCE does
        not wait."""
        if not 0 <= int(priority) <= 99:
            raise ValueError(f"priority {priority} outside 0 to 99")
        ticket = f"{int(priority):02d}-{time.time_ns():020d}-{os.getpid()}-{threading.get_ident()}"
        with self._locked():
            (self.waiting / ticket).touch()
        while True:
            with self._locked():
                running = self._tickets(self.running)
                waiting = self._tickets(self.waiting)
                if int(priority) == AT_ONCE or ticket in waiting[:max(self.limit - len(running), 0)]:
                    (self.waiting / ticket).rename(self.running / ticket)
                    return ticket
                if ticket not in waiting:
                    raise RuntimeError(f"ticket {ticket} left {self.waiting} while it waited")
                ahead = waiting.index(ticket)
            time.sleep(poll_interval(ahead, self.limit))

    def release(self, ticket):
        with self._locked():
            (self.running / ticket).unlink(missing_ok=True)

    @contextmanager
    def slot(self, priority):
        ticket = self.acquire(priority)
        try:
            yield ticket
        finally:
            self.release(ticket)


def signoff_run_folder():
    """The folder of the sign-off run that started this bench, which holds every bench's folder
    (SIGNOFF_DIR is spec/BENCH/CORNER), or None outside one."""
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder).resolve().parents[1] if folder else None


def for_signoff_run():
    """The slots of the sign-off run that started this bench, or None outside one. NGSPICE_RUNS sets
    another number of slots than the machine's processors."""
    root = signoff_run_folder()
    if root is None:
        return None
    limit = os.environ.get("NGSPICE_RUNS")
    return Slots(root / "run_slots", int(limit) if limit else None)
