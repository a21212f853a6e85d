# ----------------------------------------------------------------------------
# test_verilog.py: specify blocks from a case Liberty
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from pexdiv import verilog
from pexdiv.verilog import MARK, VerilogError, limits, rewrite

CASES   = Path(__file__).resolve().parent / "cases" / "char"
LIBERTY = CASES / "case_typ.lib"
CELL    = "case_div2_1"
MODEL   = (CASES / "verilog" / f"{CELL}.v").read_text()
VALUES  = {"rise": 0.1254, "fall": 0.1786, "high": 0.0814, "low": 0.0936, "period": 0.8127}
BLOCK   = ["\tspecify",
           "\t\t(CLK => Q) = (0.125, 0.179);",
           "\t\t$width(posedge CLK, 0.081);",
           "\t\t$width(negedge CLK, 0.094);",
           "\t\t$period(posedge CLK, 0.813);",
           "\tendspecify"]


def edited(tmp_path, old, new):
    path = tmp_path / "case_typ.lib"
    text = LIBERTY.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_limits_take_the_middle_entry_and_the_first_width():
    assert limits(CELL, LIBERTY) == VALUES


def test_missing_liberty_fails():
    with pytest.raises(VerilogError, match=r"cannot read .*absent\.lib"):
        limits(CELL, CASES / "absent.lib")


def test_liberty_without_the_cell_fails():
    with pytest.raises(VerilogError, match=r"has no cell \(case_div2_2\)"):
        limits("case_div2_2", LIBERTY)


def test_liberty_without_min_pulse_width_fails(tmp_path):
    path = edited(tmp_path, "timing_type : min_pulse_width;", "timing_type : combinational;")
    with pytest.raises(VerilogError, match="CLK has 0 min_pulse_width groups, not one"):
        limits(CELL, path)


def test_liberty_without_min_period_fails(tmp_path):
    path = edited(tmp_path, "      min_period : 0.8127;\n", "")
    with pytest.raises(VerilogError, match="gives min_period 0 times, not once"):
        limits(CELL, path)


def test_table_value_that_is_no_number_fails(tmp_path):
    path = edited(tmp_path, "0.1254", "0.12x4")
    with pytest.raises(VerilogError, match="cell_rise holds a value that is no number"):
        limits(CELL, path)


# ----------------------------------------------------------------------------
# Rewrite
# ----------------------------------------------------------------------------

def test_specify_block_goes_in_once_before_endmodule():
    lines = rewrite(MODEL, VALUES, "case").splitlines()
    assert [line.strip() for line in lines].count(MARK.strip()) == 1
    start = lines.index("\tspecify")
    assert lines[start:start + len(BLOCK)] == BLOCK
    assert lines[start + len(BLOCK):start + len(BLOCK) + 2] == ["", "endmodule"]


def test_second_run_changes_nothing():
    once = rewrite(MODEL, VALUES, "case")
    assert rewrite(once, VALUES, "case") == once


def test_second_run_replaces_the_block():
    once = rewrite(MODEL, VALUES, "case")
    slower = rewrite(once, dict(VALUES, period=1.25), "case")
    assert slower.count("\tspecify\n") == 1
    assert "\t\t$period(posedge CLK, 1.250);\n" in slower
    assert "0.813" not in slower
    assert rewrite(slower, VALUES, "case") == once


def test_two_endmodule_lines_fail():
    with pytest.raises(VerilogError, match="case holds 2 endmodule lines, not one"):
        rewrite(MODEL + "\nmodule spare;\nendmodule\n", VALUES, "case")


def test_written_block_without_endspecify_fails():
    once = rewrite(MODEL, VALUES, "case")
    with pytest.raises(VerilogError, match="has no endspecify"):
        rewrite(once.replace("\tendspecify\n", ""), VALUES, "case")


def test_main_writes_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(verilog, "ROOT", CASES)
    out = tmp_path / "verilog" / f"{CELL}.v"
    assert verilog.main([CELL, "--liberty", str(LIBERTY), "--out", str(out)]) == 0
    assert out.read_text() == rewrite(MODEL, VALUES, "case")
