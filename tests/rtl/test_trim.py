"""The trim's Icarus testbench, and wrong designs that it must reject."""

from pathlib import Path

import pytest
import rtl_bench

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "trim.sv"
BENCH = ROOT / "tests" / "rtl" / "trim_tb.sv"
NAMES = ("cycles", "unknown_outputs", "failures")
TOP = "trim_tb"


def run_bench(folder, design=RTL, parameters=None):
    return rtl_bench.run(folder, [design], BENCH, TOP, NAMES, parameters)


@pytest.mark.parametrize("seed", [7, 1234])
def test_trim_passes(tmp_path, seed):
    result = run_bench(tmp_path, parameters={"SEED": seed})
    assert result == {"cycles": result["cycles"], "unknown_outputs": 0, "failures": 0}
    assert result["cycles"] > 1500


@pytest.mark.parametrize("original, replacement", [
    ("if (count == 6'(CYCLES)) begin", "if (count == 6'd1) begin"),           # decision read too early
    ("if (compare)\n", "if (!compare)\n"),                                    # steps with the drift
    ("steps == 5'(MAX_STEPS)", "steps == 5'(MAX_STEPS - 1)"),                 # gives up a step early
    ("fail      <= !changed;", "fail      <= 1'b0;"),                         # never fails
    ("state      <= PRESET;\n                            code",
     "state      <= INTEGRATE;\n                            code"),           # no preset between codes
    ("force_pfd <= 1'b1;", "force_pfd <= 1'b0;"),                             # detector left free
    ("tap       <= TAP_TCAP;\n                        code", "code"),         # window tap kept in the trim
])
def test_wrong_design_fails(tmp_path, original, replacement):
    result = run_bench(tmp_path, rtl_bench.mutant(tmp_path, RTL, original, replacement))
    assert result["failures"] > 0


def test_register_left_out_of_reset_is_unknown(tmp_path):
    design = rtl_bench.mutant(tmp_path, RTL, "            code       <= NOMINAL;\n            done", "            done")
    result = run_bench(tmp_path, design)
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
