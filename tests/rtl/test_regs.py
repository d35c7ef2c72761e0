"""The register block's Icarus testbench, and wrong designs that it must reject."""

from pathlib import Path

import pytest
import rtl_bench

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "regs.sv"
BENCH = ROOT / "tests" / "rtl" / "regs_tb.sv"
NAMES = ("writes", "accepted_writes", "refused_writes", "changes", "unknown_outputs", "failures")
TOP = "regs_tb"


def run_bench(folder, design=RTL, parameters=None):
    return rtl_bench.run(folder, [design], BENCH, TOP, NAMES, parameters)


@pytest.mark.parametrize("seed", [11, 2024])
def test_regs_pass(tmp_path, seed):
    result = run_bench(tmp_path, parameters={"SEED": seed})
    assert result["failures"] == 0
    assert result["unknown_outputs"] == 0
    assert result["writes"] > 1500
    assert result["accepted_writes"] > 500
    assert result["refused_writes"] > 50


@pytest.mark.parametrize("original, replacement", [
    ("48'd200 <= 48'(next_word)", "48'd200 < 48'(next_word)"),           # depth limit one LSB short
    ("next_word <= WORD_MAX", "next_word < WORD_MAX"),                    # 28.7 itself refused
    ("bottom_in_range = !next_spread ||", "bottom_in_range = !spread_en ||"),  # enabling spread unchecked
    ("shallow = !next_spread ||", "shallow = 1'b1 ||"),                   # depth never checked
    ("changed <= (accept &&", "changed <= (configures &&"),               # pulses on a refused write
    ("accept && address == CONTROL && hold)", "1'b0)"),                   # override writes never wait
    ("(new_en && {new_band, new_trim}", "(1'b1 && {new_band, new_trim}"), # band moves count with override off
    ("end else if (waiting && !hold)", "end else if (waiting)"),          # waiting write taken in the hold
    ("refused <= !accept;", "refused <= refused | !accept;"),             # refused never cleared
])
def test_wrong_design_fails(tmp_path, original, replacement):
    result = run_bench(tmp_path, rtl_bench.mutant(tmp_path, RTL, original, replacement), {"RANDOM_WRITES": 500})
    assert result["failures"] > 0


def test_register_left_out_of_reset_is_unknown(tmp_path):
    design = rtl_bench.mutant(tmp_path, RTL, "            override_trim <= 5'd16;\n", "")
    result = run_bench(tmp_path, design, {"RANDOM_WRITES": 500})
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
