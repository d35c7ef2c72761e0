"""The reference watchdog's Icarus testbench, and wrong designs that it must reject."""

from pathlib import Path

import pytest
import rtl_bench

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "ref_watch.sv"
BENCH = ROOT / "tests" / "rtl" / "ref_watch_tb.sv"
NAMES = ("false_stops", "stops_seen", "returns", "unknown_outputs", "failures")
TOP = "ref_watch_tb"


def run_bench(folder, design=RTL, parameters=None):
    return rtl_bench.run(folder, [design], BENCH, TOP, NAMES, parameters)


@pytest.mark.parametrize("seed", [3, 2024])
def test_ref_watch_passes(tmp_path, seed):
    result = run_bench(tmp_path, parameters={"SEED": seed})
    assert result == {"false_stops": 0, "stops_seen": 2, "returns": 2, "unknown_outputs": 0, "failures": 0}


@pytest.mark.parametrize("original, replacement", [
    ("gray_meta <= ref_gray;", "gray_meta <= {ref_clk, ref_clk};"),               # ref's own level, which aliases
    ("quiet != 5'(QUIET_EDGES - 1)", "quiet != 5'(QUIET_EDGES - 4)"),             # fires after 13 quiet edges
    ("returned    <= toggle_sync != toggle_seen;", "returned    <= 1'b0;"),       # the return never reported
    ("quiet   <= '0;\n                missing <= 1'b0;", "quiet   <= '0;"),       # missing never cleared
])
def test_wrong_design_fails(tmp_path, original, replacement):
    result = run_bench(tmp_path, rtl_bench.mutant(tmp_path, RTL, original, replacement))
    assert result["failures"] > 0


def test_register_left_out_of_reset_is_unknown(tmp_path):
    design = rtl_bench.mutant(tmp_path, RTL, "            missing     <= 1'b0;\n", "")
    result = run_bench(tmp_path, design)
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
