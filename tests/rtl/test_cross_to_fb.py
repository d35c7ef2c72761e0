"""The crossing to fb's Icarus testbench, and wrong designs that it must reject."""

from pathlib import Path

import pytest
import rtl_bench

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "cross_to_fb.sv"
BENCH = ROOT / "tests" / "rtl" / "cross_to_fb_tb.sv"
NAMES = ("changes", "transfers", "latency_max", "unknown_outputs", "failures")
TOP = "cross_to_fb_tb"
LATENCY_LIMIT = 12


def run_bench(folder, design=RTL, parameters=None):
    return rtl_bench.run(folder, [design], BENCH, TOP, NAMES, parameters)


# fb a little fast, a little slow, and 1 ps a cycle slow, whose edges creep through the reference's
@pytest.mark.parametrize("fb_period, seed", [(9930, 3), (10070, 8), (10001, 21)])
def test_crossing_passes(tmp_path, fb_period, seed):
    result = run_bench(tmp_path, parameters={"FB_PERIOD": fb_period, "SEED": seed})
    assert result["failures"] == 0
    assert result["unknown_outputs"] == 0
    assert result["changes"] > 1500
    assert result["transfers"] > 1000
    assert result["latency_max"] <= LATENCY_LIMIT


@pytest.mark.parametrize("original, replacement", [
    ("if (!busy && inputs != held)", "if (inputs != held)"),                  # copy moved in flight
    ("taken <= held;", "taken <= inputs;"),                                   # fb reads the live inputs
    ("request <= !request;", "request <= 1'b1;"),                             # a level, not a toggle
    pytest.param("            request_seen <= 1'b0;\n", "",                 # acknowledge not reset
                 marks=pytest.mark.xfail(strict=True, reason=(
                     "request_seen starts unknown but takes request_sync on the first fb edge, and "
                     "the held copy waits while the acknowledge is unknown, so no port shows it"))),
    ("taken        <= RESET_VALUE;", "taken        <= '0;"),                  # fb outputs reset to 0
])
def test_wrong_design_fails(tmp_path, original, replacement):
    result = run_bench(tmp_path, rtl_bench.mutant(tmp_path, RTL, original, replacement), {"BURSTS": 200})
    assert result["failures"] > 0


def test_register_left_out_of_reset_is_unknown(tmp_path):
    design = rtl_bench.mutant(tmp_path, RTL, "            taken        <= RESET_VALUE;\n", "")
    result = run_bench(tmp_path, design, {"BURSTS": 200})
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
