"""Runs that two benches of one sign-off run would otherwise repeat, made once.

The vco and model benches run the same tuning decks of the 16 bands at a corner, and the model and loop
benches the same detector-and-pump sweep and filter run. A run is keyed by the circuit that it simulates: its
deck with the header's text and the netlist's subcircuits that the deck instantiates written out in place of
their two include lines, so another cell, corner, deck or kit buffer is another key. The first bench to reach a
key makes the run in the sign-off run's shared folder under a file lock, a bench that reaches it meanwhile
waits on the lock, and every bench then reads the run's files from there. A run that failed leaves no mark of
completion, so the next bench to take the lock makes it again. Under `signoff sim` each bench has a build folder
of its own, so nothing is shared there.
"""

import fcntl
import hashlib
import os
import re
from pathlib import Path

import run_slots
from measure import MeasureError

DONE = "done"
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\.ends\b", re.I)


def subcircuits(netlist_text):
    """Each .subckt block of a netlist by its lower-case name."""
    blocks, name, lines = {}, None, []
    for line in netlist_text.splitlines():
        if name is None:
            match = _SUBCKT.match(line.strip())
            if match:
                name, lines = match[1].lower(), [line]
        else:
            lines.append(line)
            if _ENDS.match(line.strip()):
                if name in blocks:
                    raise MeasureError(f"the netlist defines subcircuit {name} twice")
                blocks[name] = "\n".join(lines)
                name = None
    if name is not None:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return blocks


def instantiated(text):
    """Names of the subcircuits that the x lines of a text call (the last word that is no parameter)."""
    names, card = set(), ""
    for line in text.splitlines() + [""]:
        if line.startswith("+"):
            card += " " + line[1:]
            continue
        words = card.split()
        if words and words[0][0] in "xX":
            called = [word for word in words[1:] if "=" not in word]
            if called:
                names.add(called[-1].lower())
        card = line
    return names


def closure(text, blocks):
    """The netlist's subcircuits that a text calls, directly or through each other, in name order."""
    found, todo = set(), instantiated(text) & set(blocks)
    while todo:
        name = todo.pop()
        found.add(name)
        todo |= (instantiated(blocks[name]) & set(blocks)) - found
    return [blocks[name] for name in sorted(found)]


def circuit_key(deck, header, netlist):
    """A hash of what a deck simulates, whichever bench folder its header and netlist were written to."""
    header, netlist = Path(header), Path(netlist)
    lines = []
    included = 0
    for line in deck.splitlines():
        words = line.split()
        target = words[1].strip("\"'") if len(words) == 2 and words[0].lower() == ".include" else None
        if target == str(header):
            lines.append(header.read_text())
            included += 1
        elif target == str(netlist):
            lines.extend(closure(deck, subcircuits(netlist.read_text())))
            included += 1
        else:
            lines.append(line)
    if included != 2:
        raise MeasureError("a shared run's deck must include the bench's header and netlist once each")
    return hashlib.sha256("\n".join(lines).encode()).hexdigest()[:24]


def shared_root():
    """The sign-off run's shared folder, beside the benches' own."""
    root = run_slots.signoff_run_folder()
    if root is None:
        raise MeasureError("not run by signoff: SIGNOFF_DIR unset")
    return root / "shared_runs"


def run_once(label, key, make, root=None):
    """The folder of the run LABEL-KEY, made by make(folder) in whichever bench comes first.

    make writes the run's files into the folder it is given and raises if the run failed."""
    root = Path(root) if root is not None else shared_root()
    folder = root / f"{label}-{key}"
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            if not (folder / DONE).is_file():
                make(folder)
                (folder / DONE).write_text(f"made by the bench in {os.environ.get('SIGNOFF_DIR', '?')}\n")
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
    return folder


def note(folder, label, shared):
    """A line in the bench's own folder that says where the run it read lies."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "shared_runs.txt", "a") as handle:
        handle.write(f"{label}: {shared}\n")
