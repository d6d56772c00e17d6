import pytest

from clsense.spice import SchematicError, parse_size, read_subcircuit


def write(tmp_path, text):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return path


def test_reads_devices_and_continuations():
    cell = read_subcircuit("tests/cases/inverter.spice")
    assert cell.name == "test_inv"
    assert cell.ports == ["A", "Y", "VDD", "VSS"]
    assert cell.devices["XN0"].width == 0.5
    assert cell.devices["XP0"].width == 0.84
    assert cell.devices["XP0"].length == 0.13
    assert cell.devices["XP0"].kind == "p"


def test_sizes_in_every_unit():
    assert parse_size("0.5u") == 0.5
    assert parse_size("500n") == 0.5
    assert parse_size("5e-7") == 0.5
    with pytest.raises(SchematicError):
        parse_size("half")


def test_drivers_match_their_ports():
    for cell in ("cl_drv_1", "cl_drv_2"):
        subcircuit = read_subcircuit(f"cells/{cell}/{cell}.spice", cell)
        assert subcircuit.ports == ["D", "CLK", "X", "X_N", "VDD", "VSS"]


@pytest.mark.parametrize("text", [
    ".subckt c A VSS\nXN0 A A VSS VSS nokit_nmos w=1u l=0.13u\n.ends\n",
    ".subckt c A VSS\nXN0 A A VSS VSS sg13_lv_nmos l=0.13u\n.ends\n",
    ".subckt c A VSS\nXN0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=2\n.ends\n",
    ".subckt c A VSS\nXN0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n",
    ".subckt c A VSS\nXN0 A A VSS\n.ends\n",
    ".subckt c A VSS\nXN0 A A VSS VSS sg13_lv_nmos w l=0.13u\n.ends\n",
    ".subckt c A VSS\nXN0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\nXN0 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n",
    "+ w=1u\n",
    "",
])
def test_garbled_schematics_fail(tmp_path, text):
    with pytest.raises(SchematicError):
        read_subcircuit(write(tmp_path, text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(SchematicError):
        read_subcircuit(tmp_path / "none.spice")
