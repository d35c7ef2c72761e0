import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import results  # noqa: E402


def test_worst_against_either_limit_in_both_orders():
    assert results.worst([3.0, 5.0], (None, 40)) == 5.0
    assert results.worst([5.0, 3.0], (None, 40)) == 5.0
    assert results.worst([0.9, 0.7], (0.7, None)) == 0.7
    assert results.worst([0.7, 0.9], (0.7, None)) == 0.7


def test_cell_marks_a_miss():
    assert results.cell([128.3], (None, 40), 1) == "**128.3 (unmet)**"
    assert results.cell([12.0], (None, 40), 1) == "12.0"
    assert results.cell([0.6], (0.7, None), 2) == "**0.60 (unmet)**"
    assert results.cell([], (None, 1), 1) == "-"


def test_values_by_corner_crossing_and_sample(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "static_error,tt,12.5,ps,schematic\n"
                    "bias_start_slow_cold,slow temp=-40,1.68,us,schematic\n"
                    "static_error_mismatch,tt sample 3,20.0,ps,schematic\n")
    values = results.read_values(path)
    assert values["static_error"]["tt"] == [12.5]
    assert values["bias_start_slow_cold"]["slow"] == [1.68]
    assert values["static_error_mismatch"]["tt"] == [20.0]


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value\nstatic_error,tt,twelve\n")
    with pytest.raises(ValueError):
        results.read_values(path)
    path.write_text("name,corner\nstatic_error,tt\n")
    with pytest.raises(ValueError):
        results.read_values(path)


def test_limit_text_of_each_kind_of_bound():
    assert results.limit_text((None, 40)) == "at most 40"
    assert results.limit_text((20, None)) == "at least 20"
    assert results.limit_text((0.8, 1.25)) == "0.8 to 1.25"
    assert results.limit_text((None, None)) == "none (printed)"


def test_a_row_with_no_value_stays_in_the_table():
    text = results.table({"static_error": {"tt": [12.5]}})
    assert "| static phase error after trim, worst of the mismatch samples (ps) | at most 40 | **no value** | - | - |" in text
    assert "| static phase error after trim, worst over the window (ps) | at most 40 | 12.5 | - | - |" in text
