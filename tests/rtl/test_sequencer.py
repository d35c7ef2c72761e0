"""The sequencer's Icarus testbench, and wrong designs that it must reject."""

from pathlib import Path

import pytest
import rtl_bench

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "sequencer.sv"
BENCH = ROOT / "tests" / "rtl" / "sequencer_tb.sv"
NAMES = ("cycles_to_lock", "unknown_outputs", "failures")
TOP = "sequencer_tb"

# the bench's trim, search and lock latencies
TRIM_LATENCY = 40
SEARCH_LATENCY = 60
LOCK_LATENCY = 25


def run_bench(folder, design=RTL, parameters=None):
    return rtl_bench.run(folder, [design], BENCH, TOP, NAMES, parameters)


@pytest.mark.parametrize("bias_cycles, sync_cycles", [(300, 4), (20, 3), (7, 1)])
def test_sequencer_passes(tmp_path, bias_cycles, sync_cycles):
    result = run_bench(tmp_path, parameters={"BIAS_CYCLES": bias_cycles, "SYNC_CYCLES": sync_cycles})
    assert result == {"cycles_to_lock": result["cycles_to_lock"], "unknown_outputs": 0, "failures": 0}

    # search, sync and acquire, then the trim, sync and acquire again; two cycles of handshake in
    # SEARCH and in TRIM, one of release and one of lock in each ACQUIRE
    first_lock = SEARCH_LATENCY + 2 + sync_cycles + LOCK_LATENCY + 2
    after_trim = TRIM_LATENCY + 2 + sync_cycles + LOCK_LATENCY + 2
    assert result["cycles_to_lock"] == bias_cycles + first_lock + after_trim


@pytest.mark.parametrize("original, replacement", [
    ("COUNT_BITS'(BIAS_CYCLES - 1)", "COUNT_BITS'(BIAS_CYCLES - 2)"),       # bias wait a cycle short
    ("COUNT_BITS'(SYNC_CYCLES - 1)", "COUNT_BITS'(SYNC_CYCLES)"),           # sync pulse a cycle long
    ("next_step = RELEASE;", "next_step = ACQUIRE;"),                       # pump on as the preset goes
    ("else if (search_done && !search_start)", "else if (search_done)"),    # last search's done taken
    ("COUNT_BITS'(ACQUIRE_CYCLES - 1)", "COUNT_BITS'(ACQUIRE_CYCLES)"),     # acquire timer a cycle long
    ("assign third_loss = earlier_loss_age", "assign third_loss = last_loss_age"),  # fails on the second loss
    ("if (trimmed || override_en)", "if (1'b1)"),                          # no trim after the first lock
    ("trimmed <= 1'b0;\n            else", "trimmed <= trimmed;\n            else"),  # a new word keeps the trim
    ("if (restart || restart_after_trim)", "if (restart)"),                # a write in the trim forgotten
    ("next_preset = !(at_lock_point && !new_search);", "next_preset = 1'b1;"),  # vctrl preset after the trim
    ("            FAILED:\n                if (changed)", "            FAILED:\n                if (1'b0)"),
])
def test_wrong_design_fails(tmp_path, original, replacement):
    result = run_bench(tmp_path, rtl_bench.mutant(tmp_path, RTL, original, replacement))
    assert result["failures"] > 0


def test_register_left_out_of_reset_is_unknown(tmp_path):
    design = rtl_bench.mutant(tmp_path, RTL, "            out_en             <= 1'b0;\n", "")
    result = run_bench(tmp_path, design)
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
