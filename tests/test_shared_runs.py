import multiprocessing
import sys
import time
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import shared_runs  # noqa: E402
from measure import MeasureError  # noqa: E402

NETLIST = """* cells
.subckt inner a b
r1 a b 1k
.ends inner
.subckt outer a b vdd
xi a mid inner
xj mid b
+ inner
.ends outer
.subckt unused a
r1 a 0 1
.ends unused
"""


def write_pair(folder, netlist=NETLIST, header="* tt\n.temp 27\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    return folder / "header.spice", folder / "cells.spice"


def deck_for(header, netlist, body="xdut in out vdd outer\nvin in 0 1\n"):
    return f'title\n.include "{header}"\n.include "{netlist}"\n{body}.end\n'


def test_closure_follows_nested_calls_and_continuation_lines():
    blocks = shared_runs.subcircuits(NETLIST)
    assert sorted(blocks) == ["inner", "outer", "unused"]
    found = shared_runs.closure("xdut in out vdd outer w=1u\n", blocks)
    assert [block.split()[1] for block in found] == ["inner", "outer"]
    assert shared_runs.instantiated("xa 1 2\n+ 3 cell\nxb 1 other l=2\n") == {"cell", "other"}


def test_same_circuit_in_two_folders_gives_one_key(tmp_path):
    first = deck_for(*write_pair(tmp_path / "vco"))
    second = deck_for(*write_pair(tmp_path / "model"))
    assert shared_runs.circuit_key(first, *write_pair(tmp_path / "vco")) == \
        shared_runs.circuit_key(second, *write_pair(tmp_path / "model"))


def test_unused_cell_leaves_the_key_and_a_used_one_moves_it(tmp_path):
    base = shared_runs.circuit_key(deck_for(*write_pair(tmp_path / "a")), *write_pair(tmp_path / "a"))
    unused = NETLIST.replace("r1 a 0 1", "r1 a 0 2")
    pair = write_pair(tmp_path / "b", unused)
    assert shared_runs.circuit_key(deck_for(*pair), *pair) == base
    used = NETLIST.replace("r1 a b 1k", "r1 a b 2k")
    pair = write_pair(tmp_path / "c", used)
    assert shared_runs.circuit_key(deck_for(*pair), *pair) != base
    pair = write_pair(tmp_path / "d", header="* slow\n.temp -40\n")
    assert shared_runs.circuit_key(deck_for(*pair), *pair) != base
    pair = write_pair(tmp_path / "e")
    assert shared_runs.circuit_key(deck_for(*pair, body="xdut in out vdd outer\nvin in 0 2\n"), *pair) != base


def test_deck_without_its_includes_or_with_a_broken_netlist_fails(tmp_path):
    header, netlist = write_pair(tmp_path)
    with pytest.raises(MeasureError):
        shared_runs.circuit_key("title\nxdut a b outer\n.end\n", header, netlist)
    header, netlist = write_pair(tmp_path / "broken", NETLIST.replace(".ends unused\n", ""))
    with pytest.raises(MeasureError):
        shared_runs.circuit_key(deck_for(header, netlist), header, netlist)


def _make_slowly(root, log):
    def make(folder):
        with open(log, "a") as handle:
            handle.write("made\n")
        time.sleep(0.5)
        (folder / "table.txt").write_text("1 2\n")
    return shared_runs.run_once("run", "key", make, root=root)


def test_two_benches_make_a_run_once(tmp_path):
    log = tmp_path / "log.txt"
    with multiprocessing.get_context("fork").Pool(2) as pool:
        folders = pool.starmap(_make_slowly, [(tmp_path / "shared", log)] * 2)
    assert folders[0] == folders[1]
    assert log.read_text() == "made\n"
    assert (folders[0] / "table.txt").read_text() == "1 2\n"


def test_failed_run_is_made_again(tmp_path):
    calls = []

    def fails(folder):
        calls.append("fail")
        raise MeasureError("no operating point")

    with pytest.raises(MeasureError):
        shared_runs.run_once("run", "key", fails, root=tmp_path)
    folder = shared_runs.run_once("run", "key", lambda folder: calls.append("made"), root=tmp_path)
    assert calls == ["fail", "made"]
    assert (folder / shared_runs.DONE).is_file()


def test_shared_root_lies_beside_the_bench_folders(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "spec" / "vco" / "tt"))
    assert shared_runs.shared_root() == (tmp_path / "spec" / "shared_runs").resolve()
    monkeypatch.delenv("SIGNOFF_DIR")
    with pytest.raises(MeasureError):
        shared_runs.shared_root()
