"""The modulator's Icarus testbench, and wrong designs and expectations that it must reject."""

from pathlib import Path

import pytest
import rtl_bench

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "mash11.sv"
BENCH = ROOT / "tests" / "rtl" / "mash11_tb.sv"
NAMES = ("cycles", "unknown_outputs", "failures")
TOP = "mash11_tb"


def run_bench(folder, design=RTL, parameters=None):
    return rtl_bench.run(folder, [design], BENCH, TOP, NAMES, parameters)


def pattern_parameter(ratios):
    value = 0
    for ratio in ratios:
        value = (value << 5) | ratio
    return f"40'h{value:010x}"


def test_modulator_passes(tmp_path):
    result = run_bench(tmp_path)
    assert result == {"cycles": result["cycles"], "unknown_outputs": 0, "failures": 0}
    assert result["cycles"] > 900_000


@pytest.mark.parametrize("ratios", [
    (28, 28, 29, 28, 28, 28, 29, 28),  # a 4-cycle pattern, which a MASH 1-1 cannot give at 28.25
    (28, 28, 28, 29, 28, 28, 29, 28),  # the right one, a cycle late
])
def test_wrong_pattern_fails(tmp_path, ratios):
    result = run_bench(tmp_path, parameters={"PATTERN": pattern_parameter(ratios), "LONG": 1024})
    assert result["failures"] > 0


def test_right_pattern_passes_short_run(tmp_path):
    ratios = (28, 28, 29, 28, 28, 29, 28, 28)
    result = run_bench(tmp_path, parameters={"PATTERN": pattern_parameter(ratios), "LONG": 1024})
    assert result["failures"] == 0


@pytest.mark.parametrize("original, replacement", [
    ("- 7'(carry2_last)", "+ 7'(carry2_last)"),                 # second stage added, not differenced
    ("7'(next2[25:24]) - 7'(carry2_last)", "7'(carry1)"),        # first order only
    ("23'h5ce3a1", "23'h000000"),                                # LFSR seeded with zero
    ("assign dither = dither_en & lfsr[0];", "assign dither = lfsr[0];"),  # dither never off
])
def test_wrong_design_fails(tmp_path, original, replacement):
    design = rtl_bench.mutant(tmp_path, RTL, original, replacement)
    result = run_bench(tmp_path, design, {"LONG": 4096})
    assert result["failures"] > 0


def test_register_left_out_of_reset_is_unknown(tmp_path):
    design = rtl_bench.mutant(tmp_path, RTL, "            sum2        <= '0;\n", "")
    result = run_bench(tmp_path, design, {"LONG": 1024})
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
