"""The fb counter's and synchroniser's Icarus testbench, and wrong designs that it must reject."""

from pathlib import Path

import pytest
import rtl_bench

ROOT = Path(__file__).resolve().parents[2]
COUNTER = ROOT / "rtl" / "fb_counter.sv"
SYNC = ROOT / "rtl" / "count_sync.sv"
BENCH = ROOT / "tests" / "rtl" / "fb_count_tb.sv"
NAMES = ("cycles", "unknown_outputs", "failures")
TOP = "fb_count_tb"

FALLING_SAMPLE = "negedge clk or negedge rst_n) begin\n        if (!rst_n) begin\n            sampled"
FALLING_COUNT = "negedge clk or negedge rst_n) begin\n        if (!rst_n)\n            count"


def run_bench(folder, designs=(COUNTER, SYNC), parameters=None):
    return rtl_bench.run(folder, designs, BENCH, TOP, NAMES, parameters)


def mutant(folder, design, original, replacement):
    """Both designs, with the one named changed."""
    path = rtl_bench.mutant(folder, design, original, replacement)
    return tuple(path if source == design else source for source in (COUNTER, SYNC))


@pytest.mark.parametrize("seed", [11, 4321])
def test_counter_and_sync_pass(tmp_path, seed):
    result = run_bench(tmp_path, parameters={"SEED": seed})
    assert result == {"cycles": result["cycles"], "unknown_outputs": 0, "failures": 0}
    assert result["cycles"] > 5000


@pytest.mark.parametrize("design, original, replacement", [
    (COUNTER, "next ^ (next >> 1)", "next ^ (next << 1)"),                 # not a Gray code
    (SYNC, "binary[i] = ^(synced >> i);", "binary[i] = ^(synced << i);"),  # converted from the far end
    (SYNC, FALLING_SAMPLE, "pos" + FALLING_SAMPLE[3:]),                    # sampled on lock's fb edges
    (SYNC, FALLING_COUNT, "pos" + FALLING_COUNT[3:]),                      # count moves at the rising edge
])
def test_wrong_design_fails(tmp_path, design, original, replacement):
    result = run_bench(tmp_path, mutant(tmp_path, design, original, replacement))
    assert result["failures"] > 0


@pytest.mark.parametrize("design, original, replacement", [
    (COUNTER, "        if (!rst_n)\n            gray <= '0;\n        else\n            gray",
     "        if (rst_n)\n            gray"),
    (SYNC, "        if (!rst_n)\n            count <= '0;\n        else\n            count",
     "        if (rst_n)\n            count"),
])
def test_register_left_out_of_reset_is_unknown(tmp_path, design, original, replacement):
    result = run_bench(tmp_path, mutant(tmp_path, design, original, replacement))
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
