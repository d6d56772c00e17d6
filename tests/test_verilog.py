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


# Flip-flops

FLIP_FLOP = "tests/cases/small_ff.lib"
FLIP_FLOP_MODEL = "tests/cases/t_sa_or2.v"


def flip_flop_lines(text=None):
    library = liberty.parse(text or open(FLIP_FLOP).read(), FLIP_FLOP)
    return verilog.specify_lines(library, "t_sa_or2", FLIP_FLOP)


def test_clock_arc_is_an_edge_path_to_the_next_state():
    assert "    (posedge SAE => (Y +: A | B_N)) = (0.5200, 0.3600);" in flip_flop_lines()
    text = verilog.with_specify(open(FLIP_FLOP_MODEL).read(), flip_flop_lines(), FLIP_FLOP_MODEL)
    assert text.index("always @(posedge SAE)") < text.index("\n  specify\n") < text.index("endmodule")


def test_inverted_output_and_falling_edge():
    text = open(FLIP_FLOP).read().replace('"IQ"', '"IQN"').replace("rising_edge", "falling_edge")
    assert "    (negedge SAE => (Y -: A | B_N)) = (0.5200, 0.3600);" in flip_flop_lines(text)


@pytest.mark.parametrize("old, new", [
    ('next_state : "A|B_N";', ""),
    ('next_state : "A|B_N";', 'next_state : "A+B_N";'),
    ('next_state : "A|B_N";', 'next_state : "A|";'),
    ('function : "IQ";', 'function : "A|B_N";'),
    ("ff (IQ, IQN) {", "latch (IQ, IQN) {"),
    ("rising_edge", "setup_rising"),
])
def test_clock_arc_without_a_readable_flip_flop_fails(old, new):
    text = open(FLIP_FLOP).read()
    assert old in text
    with pytest.raises(VerilogError):
        flip_flop_lines(text.replace(old, new))


def test_expressions_in_verilog():
    assert verilog.expression("!A&(B|C)") == "~A & (B | C)"
    assert verilog.expression("A ^ !B") == "A ^ ~B"
    for garbled in ("", "A + B", "A|B'", "A|", "(A", "A)", "A B", "!", "A!B"):
        with pytest.raises(VerilogError):
            verilog.expression(garbled)
