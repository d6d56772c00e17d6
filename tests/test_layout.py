import json

import klayout.db as db
import pytest

from clsense import layers
from clsense.devices import device_name
from clsense.layout import CellLayout, PlanError, Strip
from clsense.spice import read_subcircuit

ROW = json.loads(open("tech/row.json").read())
INVERTER = "tests/cases/inverter.spice"


def fake_device(folder, model, width, length):
    """Diffusion and gate as the Magic generator draws them, centred on the origin."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(device_name(model, width, length))
    end = int(round((length / 2 + 0.34) * 1000))
    half_width = int(round(width * 500))
    half_length = int(round(length * 500))
    cell.shapes(layout.layer(*layers.ACTIV)).insert(db.Box(-end, -half_width, end, half_width))
    cell.shapes(layout.layer(*layers.GATPOLY)).insert(
        db.Box(-half_length, -half_width - 180, half_length, half_width + 180))
    layout.write(str(folder / f"{cell.name}.gds"))


@pytest.fixture
def inverter(tmp_path):
    fake_device(tmp_path, "sg13_lv_nmos", 0.5, 0.13)
    fake_device(tmp_path, "sg13_lv_pmos", 0.84, 0.13)
    cell = CellLayout("test_inv", INVERTER, ROW, tmp_path, sites=3)
    cell.frame()
    cell.place("VSS XN0 Y", "VDD XP0 Y", pitches=[], left=0.2)
    return cell


def test_strip_with_a_break():
    devices = read_subcircuit("cells/cl_drv_1/cl_drv_1.spice").devices
    strip = Strip("p", "clk_b XP_CLKINV VDD XP_XDATA x_stack XP_XCLOCK X | X_N XP_NCLOCK xn_stack", devices)
    assert [region.joined for region in strip.regions] == [True, True, True, False, True]
    assert (strip.regions[3].left_net, strip.regions[3].right_net) == ("X", "X_N")


@pytest.mark.parametrize("row", [
    "VSS XN0 A",
    "VSS XP0 Y",
    "VSS XN0",
    "| VSS XN0 Y",
    "VSS XN9 Y",
])
def test_bad_strips_fail(row):
    with pytest.raises(PlanError):
        Strip("n", row, read_subcircuit(INVERTER).devices)


def test_devices_sit_on_the_row_frame(inverter):
    assert inverter.n_bottom == pytest.approx(0.48)
    assert inverter.p_top == pytest.approx(3.30)
    assert inverter.contact_x("n", 0) == pytest.approx(0.2 + 0.07 + 0.08)


def test_a_wired_inverter_gets_its_pins(inverter, tmp_path):
    inverter.through(1, "Y")
    gate = inverter.gate("XN0", 1.40, dx=-0.185)
    inverter.metal1("A", gate - 0.13, 1.32, gate + 0.13, 1.80)
    inverter.pin("A", gate, 1.40)
    inverter.pin("Y", inverter.contact_x("n", 1), 1.50)
    inverter.finish()
    inverter.write(tmp_path / "test_inv.gds")

    layout = db.Layout()
    layout.read(str(tmp_path / "test_inv.gds"))
    labels = {shape.text.string for shape in layout.top_cell().each_shape(layout.layer(*layers.METAL1_TEXT))}
    assert labels == {"A", "Y", "VDD", "VSS"}


def test_gate_contact_too_near_a_diffusion_fails(inverter):
    with pytest.raises(PlanError):
        inverter.gate("XN0", 1.10)
    with pytest.raises(PlanError):
        inverter.gate("XN0", inverter.p_top - 0.84 - 0.21)


def test_pin_off_metal_fails(inverter):
    inverter.pin("A", 0.05, 1.9)
    with pytest.raises(PlanError):
        inverter.finish()


def test_port_without_pin_fails(inverter):
    inverter.through(1, "Y")
    inverter.pin("Y", inverter.contact_x("n", 1), 1.50)
    with pytest.raises(PlanError, match="A"):
        inverter.finish()


def test_missing_device_fails(tmp_path):
    cell = CellLayout("test_inv", INVERTER, ROW, tmp_path, sites=3)
    with pytest.raises(PlanError, match="no Magic device"):
        cell.place("VSS XN0 Y", "VDD XP0 Y", pitches=[], left=0.2)


def test_narrow_break_fails(tmp_path):
    fake_device(tmp_path, "sg13_lv_nmos", 0.5, 0.13)
    fake_device(tmp_path, "sg13_lv_pmos", 0.84, 0.13)
    schematic = tmp_path / "pair.spice"
    schematic.write_text(".subckt pair A B Y Z VDD VSS\n"
                         "XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                         "XN1 Z B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                         "XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u\n"
                         "XP1 Z B VDD VDD sg13_lv_pmos w=0.84u l=0.13u\n.ends pair\n")
    cell = CellLayout("pair", schematic, ROW, tmp_path, sites=5)
    with pytest.raises(PlanError, match="break"):
        cell.place("VSS XN0 Y | Z XN1 VSS", "VDD XP0 Y | Z XP1 VDD", pitches=[1.0], left=0.2)
    cell = CellLayout("pair", schematic, ROW, tmp_path, sites=5)
    cell.place("VSS XN0 Y | Z XN1 VSS", "VDD XP0 Y | Z XP1 VDD", pitches=[1.02], left=0.2)
