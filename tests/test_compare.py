"""Tests of the Liberty comparison."""

import pytest

from clsense import compare, liberty
from clsense.liberty import LibertyError


def library(delays=(0.1, 0.2), energy=0.004, capacitance=0.002, loads=(0.001, 0.3)):
    lines = ["library (a) {", "  cell (b) {", "    pin (A) {", f"      capacitance : {capacitance};", "    }",
             "    pin (Y) {", "      timing () {", '        related_pin : "A";']
    lines += liberty.table_lines("cell_rise", "t", [0.1, 2.5], [list(delays), list(delays)], list(loads))
    lines += ["      }", "      internal_power () {", '        related_pin : "A";']
    lines += liberty.table_lines("rise_power", "t", [0.1, 2.5], [[energy, energy], [energy, energy]], list(loads))
    lines += ["      }", "    }", "  }", "}"]
    return liberty.parse("\n".join(lines))


def outside(old, new):
    return [difference for difference in compare.differences(old, new) if difference.excess > 1]


def test_equal_files_have_no_difference():
    found = compare.differences(library(), library())
    assert len(found) == 9
    assert outside(library(), library()) == []


@pytest.mark.parametrize("new, count", [
    ((0.1, 0.200999), 0),       # 0.5 % of 0.2 ns is 1 ps, just inside
    ((0.1, 0.201001), 2),       # just past, in both rows
    ((0.100499, 0.2), 0),       # 0.5 ps is more than 0.5 % of 0.1 ns, just inside
    ((0.100501, 0.2), 2),       # just past
])
def test_delay_just_inside_and_past_its_tolerance(new, count):
    assert len(outside(library(), library(delays=new))) == count


@pytest.mark.parametrize("energy, count", [(0.0040399, 0), (0.0040401, 4), (0.0039601, 0), (0.0039599, 4)])
def test_energy_just_inside_and_past_one_percent(energy, count):
    assert len(outside(library(), library(energy=energy))) == count


def test_capacitance_just_past_one_percent():
    assert outside(library(), library(capacitance=0.0020199)) == []
    assert len(outside(library(), library(capacitance=0.0020201))) == 1


def test_largest_difference_of_each_kind_in_both_orders():
    old = library()
    for first, second in (((0.1, 0.2005), (0.1, 0.2009)), ((0.1, 0.2009), (0.1, 0.2005))):
        found = compare.differences(old, library(delays=first)) + compare.differences(old, library(delays=second))
        worst = compare.largest(found)
        assert worst["delay"].new == pytest.approx(0.2009)
        assert worst["energy"].excess == 0


def test_report_fails_past_the_tolerance():
    lines, passed = compare.report(compare.differences(library(), library(delays=(0.1, 0.21))))
    assert not passed
    assert lines[-1] == "2 of 9 figures outside their tolerance"
    assert compare.report(compare.differences(library(), library()))[1]


def test_other_index_fails():
    with pytest.raises(LibertyError, match="indexes differ"):
        compare.differences(library(), library(loads=(0.001, 0.6)))


def test_missing_table_fails():
    old = library()
    new = library()
    pin = new.groups[0].child("pin", "Y")
    pin.groups = [group for group in pin.groups if group.kind != "internal_power"]
    with pytest.raises(LibertyError, match="in one file only"):
        compare.differences(old, new)


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    good = tmp_path / "good.lib"
    good.write_text("library (a) {\n  cell (b) {\n    area : 1;\n  }\n}\n")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (a) {\n  cell (b) {\n")
    assert compare.main([str(good), str(tmp_path / "absent.lib")]) == 1
    assert compare.main([str(good), str(garbled)]) == 1
    assert compare.main([str(good), str(good)]) == 1
    assert "no figures" in capsys.readouterr().err
