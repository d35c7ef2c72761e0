"""Running ngspice from a command bench, and reading what it writes."""

import math
import os
import re
import subprocess
import threading
from contextlib import contextmanager, nullcontext
from pathlib import Path

import numpy as np

import run_slots as run_slots_module


class MeasureError(RuntimeError):
    pass


# ngspice lines that make a run worthless
_ERROR = re.compile(
    r"^\s*(error\b|fatal\b)|simulation\(s\) aborted|timestep too small|"
    r"no such vector|unable to open|undefined parameter|too (few|many) parameters|"
    r"simulation has already run",
    re.I | re.M)


# what ngspice prints when it finds no operating point
OP_FAILURE = re.compile(r"Transient op failed|operating point could not be simulated|source stepping failed")


def found_no_op(folder, name):
    """Whether the log of run NAME says that ngspice found no operating point."""
    log = Path(folder) / f"{name}.log"
    return log.is_file() and bool(OP_FAILURE.search(log.read_text()))


def run_solving_op(decks, folder, name, timeout_s=3600):
    """Run the first deck, and the next one each time ngspice found no operating point.

    The decks must hold the same circuit on other solver settings, so a retry changes no figure. The
    retries' logs are NAME_retry1.log and on. Any other failure, or a failure of the last deck, raises."""
    for attempt, deck in enumerate(decks):
        run_name = f"{name}_retry{attempt}" if attempt else name
        try:
            return run_ngspice(deck, folder, run_name, timeout_s)
        except MeasureError:
            if attempt == len(decks) - 1 or not found_no_op(folder, run_name):
                raise
        print(f"# {run_name}: no operating point on these solver settings, so it is solved again", flush=True)
    raise MeasureError(f"{name}: no deck to run")


def signoff_inputs():
    """The header and netlist that signoff hands a command bench, and its run folder."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not run by signoff: " + ", ".join(missing) + " unset")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    return header, netlist, folder


# Benches run ngspice at a lower priority, so that the loop benches, the longest, have the machine first
# while it is short of cores: the typical corner's, whose hold run sets the CI time, sets it to 0, and
# the other corners' set it to 5.
NICENESS = 10

# A bench whose runs are each a few minutes of one processor (the divider_tank benches, about two
# minutes a run) takes 8, so that its runs do not queue behind every longer run ticketed before them.
SHORT_NICENESS = 8

# A bench whose runs wait for each other in a long chain (the model bench: its divider ladder one rung
# at a time after its top band's tuning curve, and its control, noise and controller runs after the
# lock points) takes 8 as well: each run of a chain is ticketed only when the one before it ends, and
# at 10 it queues behind every run ticketed before it.
CHAIN_NICENESS = 8

# A bench of one long run (the trim bench, about ten minutes of one processor a run) takes 9, so that
# its runs start before the short ones (the vco bench's bands, the detector-and-pump and divider runs)
# that fill the end of a sign-off run. At 10, in the clean-clone CI run at 7d0d6bb, seven of the
# thirteen trim runs still waited 88 minutes in, behind 45 band runs.
LONG_NICENESS = 9


def loop_niceness(corner):
    """The loop bench's niceness, and its runs' slot priority, at a corner."""
    return 0 if corner == "tt" else 5


# The sign-off's own ngspice benches (bias, buffer, filter, comparator, cosim) and pytest take no run
# slots and run at niceness 0, so in the first minutes they shared the cores evenly with the typical
# loop bench: its band runs took 227 s of wall for 128 s of processor time in the clean-clone CI run at
# b868310. The typical loop bench's runs therefore go at BOOST below its niceness, where the process
# may raise its priority, and at its niceness where it may not.
CHAIN_BOOST = -5
BOOST = 0


def _reserved_processor():
    allowed = sorted(os.sched_getaffinity(0))
    return allowed[0] if len(allowed) >= 4 else None


# The typical corner's loop bench holds the longest chain of runs in a sign-off run: its settling run
# and then its hold run, one after the other. A process that shares its core with others runs slower,
# even at a higher priority: the hold run took 4.9 s of processor time a nanosecond beside a running CI
# against 2.9 s alone. So on a machine of four or more processors the lowest one is kept for those two
# runs (on_reserved_processor), and every other ngspice run keeps off it while KEEP_OFF_RESERVED is
# set and that bench still runs (reservation_ended); the typical loop bench clears it for its
# oscillator runs, since they come before either.
RESERVED = _reserved_processor()
KEEP_OFF_RESERVED = True
_thread = threading.local()

# The typical loop bench writes its process number into this file of the sign-off run's slot folder
# (claim_reserved_processor). Once that process has ended, runs no longer keep off the reserved
# processor, which would otherwise stand idle for the rest of the sign-off run.
RESERVATION = "reserved_by"


def _reservation_file():
    root = run_slots_module.signoff_run_folder()
    return root / "run_slots" / RESERVATION if root else None


def claim_reserved_processor():
    """Name this process as the one that the reserved processor is kept for, inside a sign-off run."""
    path = _reservation_file()
    if path is not None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(f"{os.getpid()}\n")


def reservation_ended(path=None):
    """Whether the process that the reserved processor is kept for has ended. Without a claim (outside
    a sign-off run, or before the typical loop bench has made it) the processor stays kept."""
    path = _reservation_file() if path is None else Path(path)
    if path is None or not path.is_file():
        return False
    text = path.read_text().strip()
    if not re.fullmatch(r"[0-9]+", text):
        raise MeasureError(f"{path} holds {text!r}, not a process number")
    return not run_slots_module._alive(int(text))


@contextmanager
def on_reserved_processor():
    """ngspice runs started by this thread inside the block run on the reserved processor alone."""
    _thread.reserved = True
    try:
        yield
    finally:
        _thread.reserved = False


def placement(reserved=RESERVED):
    """The processors that a new ngspice run of this thread may use, or None for those of the bench."""
    allowed = os.sched_getaffinity(0)
    if reserved is None or reserved not in allowed:
        return None
    if getattr(_thread, "reserved", False):
        return {reserved}
    if KEEP_OFF_RESERVED and not reservation_ended():
        return allowed - {reserved}
    return None


_slots = None


def run_slots():
    """The sign-off run's slots (run_slots), made on first use, or None outside a sign-off run."""
    global _slots
    if _slots is None:
        _slots = run_slots_module.for_signoff_run() or False
    return _slots or None


def _start_in(processors):
    def start():
        try:
            os.nice(NICENESS + BOOST)
        except PermissionError:
            os.nice(NICENESS)
        if processors:
            os.sched_setaffinity(0, processors)
    return start


def run_ngspice(deck, folder, name, timeout_s=3600):
    """Write the deck as NAME.sp in the folder, run ngspice in batch mode there, and return its log.

    A run that times out, exits non-zero or prints an error line raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    slots = run_slots()
    try:
        with slots.slot(NICENESS) if slots else nullcontext():
            done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                                  timeout=timeout_s, preexec_fn=_start_in(placement()))
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{path}: ngspice ran past {timeout_s} s") from None
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise MeasureError(f"{path}: ngspice exited with {done.returncode}; see {log}")
    if match := _ERROR.search(text):
        line = text[match.start():].split("\n", 1)[0].strip()
        raise MeasureError(f"{path}: {line}; see {log}")
    return text


def read_table(path):
    """Read an ngspice wrdata file written with wr_vecnames and wr_singlescale set.

    Returns a dict of column name to numpy array; the first column is the scale."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise MeasureError(f"{path}: {len(names)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    return {name: data[:, column] for column, name in enumerate(names)}


def crossings(time, value, level, edge="rise"):
    """Times at which the value crosses the level, linearly interpolated. edge is rise, fall or both."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("crossings needs two equal one-dimensional arrays")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    above = value > level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        change = change[above[change + 1]]
    elif edge == "fall":
        change = change[~above[change + 1]]
    elif edge != "both":
        raise MeasureError(f"edge must be rise, fall or both, not {edge}")
    t0, t1, v0, v1 = time[change], time[change + 1], value[change], value[change + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, level, t_from=0.0, edges=2):
    """Mean frequency from the rising crossings after t_from; at least `edges` crossings are needed."""
    rises = crossings(time, value, level, "rise")
    rises = rises[rises >= t_from]
    if len(rises) < max(edges, 2):
        raise MeasureError(f"{len(rises)} rising crossings of {level} after {t_from}, too few for a frequency")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def duty(time, value, level, t_from=0.0):
    """Share of whole periods, rising edge to rising edge, that the value spends above the level."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    rises = rises[rises >= t_from]
    if len(rises) < 2:
        raise MeasureError("fewer than two rising crossings, so no whole period")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling crossings in the period from {start:.4g} s")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


def figure(name, value, digits=6):
    """Print a figure as signoff reads it; a value that is not a finite number raises."""
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        raise MeasureError(f"bad figure name {name!r}")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    print(f"{name} = {value:.{digits}g}", flush=True)
    return value
