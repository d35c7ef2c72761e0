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

    # two cycles of handshake in TRIM and in SEARCH, one of release and one of lock in ACQUIRE
    expected = bias_cycles + TRIM_LATENCY + SEARCH_LATENCY + sync_cycles + LOCK_LATENCY + 6
    assert result["cycles_to_lock"] == expected


@pytest.mark.parametrize("original, replacement", [
    ("COUNT_BITS'(BIAS_CYCLES - 1)", "COUNT_BITS'(BIAS_CYCLES - 2)"),       # bias wait a cycle short
    ("COUNT_BITS'(SYNC_CYCLES - 1)", "COUNT_BITS'(SYNC_CYCLES)"),           # sync pulse a cycle long
    ("next_step = RELEASE;", "next_step = ACQUIRE;"),                       # pump on as the preset goes
    ("else if (search_done && !search_start)", "else if (search_done)"),    # last search's done taken
    ("if (changed && search_failed)", "if (changed)"),                      # write leaves a trim failure
])
def test_wrong_design_fails(tmp_path, original, replacement):
    result = run_bench(tmp_path, rtl_bench.mutant(tmp_path, RTL, original, replacement))
    assert result["failures"] > 0


def test_register_left_out_of_reset_is_unknown(tmp_path):
    design = rtl_bench.mutant(tmp_path, RTL, "            out_en        <= 1'b0;\n", "")
    result = run_bench(tmp_path, design)
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
