"""Tests of the Liberty reader."""

from pathlib import Path

import pytest

from clsense import liberty
from clsense.liberty import LibertyError

SMALL = "tests/cases/small.lib"


def test_reads_groups_attributes_and_tables():
    library = liberty.read(SMALL)
    assert library.arguments == ["small"]
    assert library.attribute("capacitive_load_unit") == ["1", "pf"]
    cell = library.child("cell", "t_buf")
    assert cell.attribute("area") == "5.4432"
    timing = cell.child("pin", "Y").child("timing")
    index_1, index_2, rows = liberty.table(timing.child("cell_rise"))
    assert index_1 == [0.01, 0.1]
    assert index_2 == [0.001, 0.01]
    assert rows == [[0.02, 0.04], [0.03, 0.05]]
    assert liberty.table(timing.child("cell_fall"))[2][1] == [0.025, 0.045]


def test_missing_group_fails():
    with pytest.raises(LibertyError):
        liberty.read(SMALL).child("cell", "t_inv")


@pytest.mark.parametrize("text", [
    "library (a) {\n  cell (b) {\n",
    "library (a) {\n  area : 1;\n}\nlibrary (b) {\n}\n",
    "cell (a) {\n}\n",
    'library (a) {\n  name : "open\n}\n',
    "library (a) {\n  cell (b) }\n",
])
def test_garbled_text_fails(text):
    with pytest.raises(LibertyError):
        liberty.parse(text)


def test_values_that_do_not_fit_the_index_fail():
    text = ('library (a) {\n  t (x) {\n    index_1 ("1, 2");\n    index_2 ("1, 2");\n'
            '    values ("1, 2", "3");\n  }\n}\n')
    with pytest.raises(LibertyError):
        liberty.table(liberty.parse(text).child("t"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(LibertyError):
        liberty.read(tmp_path / "absent.lib")


def test_table_lines_read_back():
    lines = ["library (a) {"] + liberty.table_lines("cell_rise", "t", [0.1, 0.2], [[1, 2], [3, 4]], [5, 6]) + ["}"]
    group = liberty.parse("\n".join(lines)).child("cell_rise")
    assert liberty.table(group) == ([0.1, 0.2], [5.0, 6.0], [[1.0, 2.0], [3.0, 4.0]])


def slew_library(largest_slew, max_capacitance):
    """One output pin whose slowest slew at the largest load is the given one, in ns."""
    lines = ["library (a) {", "  cell (b) {", "    pin (Y) {", f"      max_capacitance : {max_capacitance};",
             "      timing () {", '        related_pin : "A";']
    lines += liberty.table_lines("rise_transition", "t", [0.1, 2.5], [[0.05, 1.0], [0.08, largest_slew]],
                                 [0.001, 0.3])
    lines += ["      }", "    }", "  }", "}"]
    return liberty.parse("\n".join(lines))


def test_output_slew_just_inside_the_index_passes():
    assert liberty.slews_past_index(slew_library(2.5, 0.3)) == []


def test_output_slew_just_past_the_index_is_found():
    found = liberty.slews_past_index(slew_library(2.5001, 0.3))
    assert len(found) == 1 and "b Y from A rise_transition" in found[0]


def test_output_slew_past_the_index_beyond_max_capacitance_passes():
    # on the line from 0.08 ns at 1 fF to 3.7 ns at 0.3 pF the slew passes 2.5 ns between 0.2 and 0.201 pF
    assert liberty.slews_past_index(slew_library(3.7, 0.2)) == []
    assert len(liberty.slews_past_index(slew_library(3.7, 0.201))) == 1


def test_max_capacitance_beyond_the_table_fails():
    with pytest.raises(LibertyError):
        liberty.slews_past_index(slew_library(2.0, 0.4))


@pytest.mark.parametrize("path", sorted(Path(__file__).resolve().parent.parent.glob("lib/*.lib")),
                         ids=lambda path: path.stem)
def test_committed_tables_cover_their_output_slews(path):
    assert liberty.slews_past_index(liberty.read(path)) == []
