"""Tests of the Liberty reader."""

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
