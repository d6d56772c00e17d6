import pytest

from clsense.devices import device_name, distinct_devices, magic_script
from clsense.spice import SchematicError


def test_each_size_is_drawn_once():
    devices = distinct_devices(["cells/cl_drv_1/cl_drv_1.spice", "tests/cases/inverter.spice"])
    assert list(devices) == [device_name("sg13_lv_nmos", 0.5, 0.13), device_name("sg13_lv_pmos", 0.84, 0.13)]


def test_script_asks_for_bare_devices(tmp_path):
    script = magic_script({"n": ("sg13_lv_nmos", 0.5, 0.13)}, tmp_path)
    line = [text for text in script.splitlines() if text.startswith("draw_device")][0]
    assert line.startswith("draw_device sg13_lv_nmos n {w 0.5 l 0.13 ")
    for setting in ("guard 0", "viasrc 0", "viadrn 0", "viagate 0", "topc 0", "botc 0"):
        assert setting in line


def test_names_keep_sizes_apart():
    assert device_name("sg13_lv_nmos", 0.5, 0.13) == "sg13_lv_nmos_w0p500_l0p130"
    assert device_name("sg13_lv_nmos", 0.505, 0.13) != device_name("sg13_lv_nmos", 0.5, 0.13)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(SchematicError):
        distinct_devices([tmp_path / "none.spice"])
