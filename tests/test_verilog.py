"""Tests of the specify writer."""

import pytest

from clsense import liberty, verilog
from clsense.verilog import VerilogError

SMALL = "tests/cases/small.lib"
MODEL = "tests/cases/t_buf.v"


def generated(text=None):
    lines = verilog.specify_lines(liberty.read(SMALL), "t_buf", SMALL)
    return verilog.with_specify(text or open(MODEL).read(), lines, MODEL)


def test_delays_are_the_second_slew_and_load_entries():
    text = generated()
    assert "    (A => Y) = (0.0500, 0.0450);" in text.splitlines()
    assert text.index("endspecify") < text.index("endmodule")
    assert "assign Y = A;" in text


def test_writing_twice_changes_nothing():
    once = generated()
    assert generated(once) == once


def test_hand_written_specify_fails():
    text = open(MODEL).read().replace("endmodule", "  specify\n    (A => Y) = 1;\n  endspecify\nendmodule")
    with pytest.raises(VerilogError):
        generated(text)


def test_conditions_from_when():
    assert verilog.condition("!D&CLK") == "!D && CLK"
    assert verilog.condition("") == ""
    with pytest.raises(VerilogError):
        verilog.condition("D|CLK")


def test_missing_cell_or_model_fails(tmp_path):
    with pytest.raises(VerilogError):
        verilog.specify_lines(liberty.read(SMALL), "t_inv", SMALL)
    assert verilog.main([str(tmp_path / "t_buf.v"), "--lib", SMALL, "--out", str(tmp_path)]) == 1
