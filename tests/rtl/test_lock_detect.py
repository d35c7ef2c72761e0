"""The lock detector's Icarus testbench, and wrong designs that it must reject."""

from pathlib import Path

import pytest
import rtl_bench

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "lock_detect.sv"
COUNTER = (ROOT / "rtl" / "fb_counter.sv", ROOT / "rtl" / "count_sync.sv")
BENCH = ROOT / "tests" / "rtl" / "lock_detect_tb.sv"
NAMES = ("lock_cycles", "cycles", "unknown_outputs", "failures")
TOP = "lock_detect_tb"


def run_bench(folder, design=RTL, parameters=None):
    return rtl_bench.run(folder, [*COUNTER, design], BENCH, TOP, NAMES, parameters)


@pytest.mark.parametrize("seed", [9, 31337])
def test_lock_detect_passes(tmp_path, seed):
    result = run_bench(tmp_path, parameters={"SEED": seed})
    assert result["failures"] == 0
    assert result["unknown_outputs"] == 0
    assert result["cycles"] > 40_000
    assert result["lock_cycles"] == 4 * 128


@pytest.mark.parametrize("original, replacement", [
    ("slip > 12'sd1 || slip < -12'sd1", "slip > 12'sd2 || slip < -12'sd2"),       # loss at three counts
    ("logic signed [11:0] slip;", "logic [11:0]        slip;"),                    # slip read unsigned
    ("(timer == HIGH_READ && compare)", "(timer == HIGH_STOP && compare)"),        # second decision read
    ("count <= 12'(WINDOW + 1)", "count <= 12'(WINDOW + 2)"),                      # good window too wide
    ("if (timer == 12'(WINDOW - 1)) begin", "if (timer == 12'(WINDOW)) begin"),    # windows a cycle long
])
def test_wrong_design_fails(tmp_path, original, replacement):
    result = run_bench(tmp_path, rtl_bench.mutant(tmp_path, RTL, original, replacement))
    assert result["failures"] > 0


def test_register_left_out_of_reset_is_unknown(tmp_path):
    reset_end = "            cmp_enable   <= 1'b0;\n        end else"
    design = rtl_bench.mutant(tmp_path, RTL, "            tap          <= TAP_LOW;\n" + reset_end, reset_end)
    result = run_bench(tmp_path, design)
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
