"""The logic bench's reset test on the controller, on copies with a register out of reset or a step skipped, and
without a source."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_controller_known_after_reset(tmp_path):
    result = logic.reset_test(tmp_path)
    assert result["unknown_outputs"] == 0
    assert result["failures"] == 0
    # 600 cycles into the search, then the whole sequence to lock and 600 cycles in lock
    assert 3000 < result["cycles"] < 8600


def test_offset_out_of_reset_is_unknown(tmp_path):
    text = (ROOT / "rtl" / "triangle.sv").read_text()
    line = "            offset    <= '0;\n"
    assert text.count(line) == 1
    design = tmp_path / "triangle.sv"
    design.write_text(text.replace(line, ""))
    sources = [design if source.name == "triangle.sv" else source for source in logic.SOURCES]
    result = logic.reset_test(tmp_path, sources)
    assert result["unknown_outputs"] == 1
    assert result["failures"] >= 1


def test_sequence_without_its_trim_fails(tmp_path):
    text = (ROOT / "rtl" / "sequencer.sv").read_text()
    line = "                    if (trimmed || override_en)\n"
    assert text.count(line) == 1
    design = tmp_path / "sequencer.sv"
    design.write_text(text.replace(line, "                    if (1'b1)\n"))
    sources = [design if source.name == "sequencer.sv" else source for source in logic.SOURCES]
    result = logic.reset_test(tmp_path, sources)
    assert result["unknown_outputs"] == 0
    assert result["failures"] == 1


def test_missing_module_fails(tmp_path):
    sources = [source for source in logic.SOURCES if source.name != "lock_detect.sv"]
    with pytest.raises(MeasureError):
        logic.reset_test(tmp_path, sources)


def test_case_names_are_read_in_order(tmp_path):
    names = logic.case_names()
    assert names[:3] == ["lock_at_27_3", "lock_at_28_0", "lock_at_28_7"]
    assert set(logic.TYPICAL_ONLY) <= set(names)
    assert len(set(names)) == len(names)


def test_case_file_without_the_typical_holds_fails(tmp_path):
    path = tmp_path / "test_controller.py"
    path.write_text("@cocotb.test()\nasync def lock_at_28_0(dut):\n    pass\n")
    with pytest.raises(MeasureError, match="hold_1ms"):
        logic.case_names(path)
    path.write_text("")
    with pytest.raises(MeasureError, match="no case"):
        logic.case_names(path)
