"""The band search's Icarus testbench, and wrong designs that it must reject."""

from pathlib import Path

import pytest
import rtl_bench

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "band_search.sv"
COUNTER = (ROOT / "rtl" / "fb_counter.sv", ROOT / "rtl" / "count_sync.sv")
BENCH = ROOT / "tests" / "rtl" / "band_search_tb.sv"
NAMES = ("sweep_off_nearest", "sweep_worst_excess", "search_cycles", "cycles", "unknown_outputs", "failures")
TOP = "band_search_tb"


def run_bench(folder, design=RTL, parameters=None):
    return rtl_bench.run(folder, [*COUNTER, design], BENCH, TOP, NAMES, parameters)


@pytest.mark.parametrize("seed", [5, 2024])
def test_band_search_passes(tmp_path, seed):
    result = run_bench(tmp_path, parameters={"SEED": seed})
    assert result["failures"] == 0
    assert result["unknown_outputs"] == 0
    assert result["cycles"] > 200_000
    # three short trials, two long counts and a half window, each after its settling time, where the
    # two long counts fall on one side of the target
    assert result["search_cycles"] == 3 * (16 + 128) + 2 * (16 + 512) + (16 + 256) + 1
    # the sweep's misses lie within the two long counts' resolution
    assert result["sweep_worst_excess"] < 2.0


@pytest.mark.parametrize("original, replacement", [
    ("assign fast = count > 12'(window);", "assign fast = count < 12'(window);"),  # fast and slow swapped
    ("if (timer == window - 10'd1) begin", "if (timer == window) begin"),          # windows a cycle long
    # neighbour on the far side
    ("band         <= band + 4'd1;\n                            phase        <= NEIGHBOUR;",
     "band         <= band - 4'd1;\n                            phase        <= NEIGHBOUR;"),
    ("distance >= chosen_distance", "distance <= chosen_distance"),                # keeps the farther code
    ("phase == SEARCH && !fast", "phase == CHOSEN && !fast"),                      # last bit never cleared
    ("phase == CHOSEN && count > TARGET", "1'b0"),                                 # last trial's count unused
    ("trial_distance < distance", "trial_distance > distance"),                    # keeps the farther code
    ("phase == FURTHER ? count << 1 : count", "count"),                            # half count not doubled
    ("window = HALF_WINDOW;", "window = LONG_WINDOW;"),                            # code beyond on the long window
    # long counts on past a neighbour that reads fast
    ("phase        <= FURTHER;\n                        end else",
     "phase        <= NEIGHBOUR;\n                        end else"),
    ("phase == CHOSEN && count < TARGET && band != 4'd0", "1'b0"),                 # no count after a drift
    ("band         <= band - 4'd1;", "band         <= band + 4'd1;"),              # code beyond on the far side
])
def test_wrong_design_fails(tmp_path, original, replacement):
    result = run_bench(tmp_path, rtl_bench.mutant(tmp_path, RTL, original, replacement), {"SWEEP_POINTS": 0})
    assert result["failures"] > 0


def test_register_left_out_of_reset_is_unknown(tmp_path):
    design = rtl_bench.mutant(tmp_path, RTL, "            band         <= FIRST_TRIAL;\n", "")
    result = run_bench(tmp_path, design, {"SWEEP_POINTS": 0})
    assert result["unknown_outputs"] > 0
    assert result["failures"] > 0
