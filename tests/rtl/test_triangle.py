"""The triangle generator's Icarus testbench, and wrong designs that it must reject."""

from pathlib import Path

import pytest
import rtl_bench

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "triangle.sv"
BENCH = ROOT / "tests" / "rtl" / "triangle_tb.sv"
NAMES = ("peak_offset", "period", "periods", "cycles", "unknown_outputs", "failures")
TOP = "triangle_tb"


def run_bench(folder, design=RTL, parameters=None):
    return rtl_bench.run(folder, [design], BENCH, TOP, NAMES, parameters)


@pytest.mark.parametrize("seed", [5, 777])
def test_triangle_passes(tmp_path, seed):
    result = run_bench(tmp_path, parameters={"SEED": seed})
    assert result["failures"] == 0
    assert result["unknown_outputs"] == 0
    assert result["peak_offset"] == 1480 * 1587
    assert result["period"] == 2 * 1587
    assert result["periods"] >= 12
    assert result["cycles"] > 100_000


@pytest.mark.parametrize("original, replacement", [
    ("offset <= offset + step_held;", "offset <= offset + step;"),            # live step in the rise
    ("count < 17'(half_held)", "count < 17'(half)"),                          # live half
    ("count < 17'(half_held)", "count <= 17'(half_held)"),                    # one rise too many
    ("{half_held, 1'b0} - 17'd1", "{half_held, 1'b0}"),                       # period one edge long
    ("if (count == last) begin", "if (count == last || !enable) begin"),      # stops mid-period
])
def test_wrong_design_fails(tmp_path, original, replacement):
    result = run_bench(tmp_path, rtl_bench.mutant(tmp_path, RTL, original, replacement),
                       {"NOMINAL_PERIODS": 2, "RANDOM_CYCLES": 5000})
    assert result["failures"] > 0


def test_register_left_out_of_reset_is_unknown(tmp_path):
    design = rtl_bench.mutant(tmp_path, RTL, "            offset    <= '0;\n            active", "            active")
    result = run_bench(tmp_path, design, {"NOMINAL_PERIODS": 2, "RANDOM_CYCLES": 5000})
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
