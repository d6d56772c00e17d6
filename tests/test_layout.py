import json

import klayout.db as db
import pytest

from clsense import layers
from clsense.devices import device_name
from clsense.layout import CellLayout, PlanError, Strip
from clsense.spice import read_subcircuit

ROW = json.loads(open("tech/row.json").read())
INVERTER = "tests/cases/inverter.spice"


def um(value):
    return int(round(value * 1000))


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


# Poly bridges and jumpers
INVERTER_NOR = "tests/cases/inverter_nor.spice"
N_ROW = "Y XN0 VSS XN1 Z XN2 VSS"
P_ROW = "Y XP0 VDD XP1 stack XP2 Z"


@pytest.fixture
def devices(tmp_path):
    fake_device(tmp_path, "sg13_lv_nmos", 0.5, 0.13)
    fake_device(tmp_path, "sg13_lv_pmos", 0.84, 0.13)
    return tmp_path


def inverter_nor(devices, pitches=(0.51, 0.51), **shifts):
    cell = CellLayout("test_inor", INVERTER_NOR, ROW, devices, sites=5)
    cell.frame()
    cell.place(N_ROW, P_ROW, pitches=list(pitches), left=0.2, bare=["stack"], **shifts)
    return cell


def poly_shapes(cell):
    return db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*layers.GATPOLY))).merged()


def test_bridge_below_joins_two_gates_under_a_lifted_strip(devices):
    cell = inverter_nor(devices, lift=0.23)
    cell.bridge_below("XN0", "XN2")
    poly = poly_shapes(cell)
    joined = [polygon for polygon in poly.each()
              if polygon.bbox().left <= um(cell.x("XN0")) and polygon.bbox().right >= um(cell.x("XN2"))]
    assert len(joined) == 1
    assert joined[0].bbox().bottom == um(0.22)


@pytest.mark.parametrize("lift", [0.0, 0.225])
def test_bridge_below_too_near_a_gate_end_fails(devices, lift):
    cell = inverter_nor(devices, lift=lift)
    with pytest.raises(PlanError, match="closer than 0.18 um to poly of B"):
        cell.bridge_below("XN0", "XN2")


def test_bridge_above_needs_a_dropped_strip(devices):
    inverter_nor(devices, drop=0.23).bridge_above("XP0", "XP2")
    with pytest.raises(PlanError, match="poly of B"):
        inverter_nor(devices, drop=0.225).bridge_above("XP0", "XP2")


@pytest.mark.parametrize("drop, fits", [(0.30, True), (0.295, False)])
def test_bridge_above_of_a_given_width(devices, drop, fits):
    cell = inverter_nor(devices, drop=drop)
    if not fits:
        with pytest.raises(PlanError, match="poly of B"):
            cell.bridge_above("XP0", "XP2", width=0.20)
        return
    cell.bridge_above("XP0", "XP2", width=0.20)
    joined = [polygon for polygon in poly_shapes(cell).each()
              if polygon.bbox().left <= um(cell.x("XP0")) and polygon.bbox().right >= um(cell.x("XP2"))]
    assert len(joined) == 1
    assert joined[0].bbox().top == um(3.56)


def test_bridge_of_two_nets_fails(devices):
    with pytest.raises(PlanError, match="different gates"):
        inverter_nor(devices, lift=0.23).bridge_below("XN0", "XN1")


def test_lifting_part_of_a_strip_leaves_the_overlap_to_the_shared_region(devices):
    cell = inverter_nor(devices, pitches=(0.55, 0.51), lift=0.10, lifted=("XN1", "XN2"))
    assert cell.activ_span("n", 0) == pytest.approx((0.48, 0.98))
    assert cell.activ_span("n", 1) == pytest.approx((0.58, 0.98))
    assert cell.activ_span("n", 2) == pytest.approx((0.58, 1.08))


def test_a_column_with_two_gates_fails(devices):
    cell = CellLayout("test_inor", INVERTER_NOR, ROW, devices, sites=5)
    with pytest.raises(PlanError, match="share a column but not a gate"):
        cell.place("Y XN0 VSS XN2 Z XN1 VSS", P_ROW, pitches=[0.51, 0.51], left=0.2, bare=["stack"])


def test_a_clean_jumper_gets_a_contact_and_a_pad_at_each_end(devices):
    cell = inverter_nor(devices, pitches=(1.2, 0.51))
    x = cell.x("XN0") + 0.6
    cell.jumper("Y", (x, 1.45), (x, 1.95))
    contacts = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*layers.CONT)))
    assert contacts.interacting(db.Region(db.Box(um(x) - 1, um(1.45) - 1, um(x) + 1, um(1.45) + 1))).count() == 1
    assert contacts.interacting(db.Region(db.Box(um(x) - 1, um(1.95) - 1, um(x) + 1, um(1.95) + 1))).count() == 1
    assert {"Y"} <= set(cell.nets)


def test_jumper_at_the_poly_space_passes_and_just_inside_it_fails(devices):
    cell = inverter_nor(devices, pitches=(1.2, 0.51))
    gate_edge = cell.x("XN1") - 0.065
    cell.jumper("Y", (gate_edge - 0.18 - 0.15, 1.45), (gate_edge - 0.18 - 0.15, 1.95))
    cell = inverter_nor(devices, pitches=(1.2, 0.51))
    with pytest.raises(PlanError, match="closer than 0.18 um to poly of B"):
        cell.jumper("Y", (gate_edge - 0.175 - 0.15, 1.45), (gate_edge - 0.175 - 0.15, 1.95))


def test_jumper_contact_near_a_diffusion_fails(devices):
    cell = inverter_nor(devices, pitches=(1.2, 0.51))
    x = cell.x("XN0") + 0.6
    with pytest.raises(PlanError, match="too close to a diffusion"):
        cell.jumper("Y", (x, 0.98 + 0.135 + 0.08), (x, 1.95))


def test_jumper_with_ends_off_one_line_fails(devices):
    cell = inverter_nor(devices, pitches=(1.2, 0.51))
    with pytest.raises(PlanError, match="share an x or a y"):
        cell.jumper("Y", (1.0, 1.45), (1.2, 1.95))


# Empty columns, lone gates and the VSS tie
LEGS = "tests/cases/legs.spice"
LEGS_N_ROW = "VSS XN0 Y XN1 VSS XN_DUMMY1 Y XN_DUMMY2 VSS"
LEGS_P_ROW = "VDD XP0 Y - - - - - -"
# XN0 and XN1 on either side of an empty NMOS column, which holds XP0
GAP_N_ROW = "VSS XN0 Y - Y XN1 VSS XN_DUMMY1 Y XN_DUMMY2 VSS"
GAP_P_ROW = "- - VDD XP0 Y - - - - - -"


def legs_cell(devices, n_row=LEGS_N_ROW, p_row=LEGS_P_ROW, pitches=(0.51, 0.51, 0.51), lift=0.11):
    cell = CellLayout("test_legs", LEGS, ROW, devices, sites=6)
    cell.frame()
    cell.place(n_row, p_row, pitches=list(pitches), left=0.2, lift=lift, lifted=("XN_DUMMY1", "XN_DUMMY2"))
    return cell


def test_strip_with_empty_columns():
    devices = read_subcircuit(LEGS).devices
    strip = Strip("p", LEGS_P_ROW, devices)
    assert [device.name if device else None for device in strip.devices] == ["XP0", None, None, None]
    assert strip.device(2) is None
    assert [region.left_net for region in strip.regions] == ["VDD", "Y", "-", "-", "-"]
    strip = Strip("n", "VSS XN0 Y - Y XN1 VSS", devices)
    assert [device.name if device else None for device in strip.devices] == ["XN0", None, "XN1"]


@pytest.mark.parametrize("row", [
    "VDD XP0 - - -",
    "- XP0 Y - -",
    "VDD XP0 Y - Y - -",
    "VDD XP0 Y - - - Y",
])
def test_misplaced_empty_regions_fail(row):
    with pytest.raises(PlanError, match="exactly where both of its columns are empty"):
        Strip("p", row, read_subcircuit(LEGS).devices)


def test_a_column_empty_in_both_strips_fails(devices):
    cell = CellLayout("test_inv", INVERTER, ROW, devices, sites=3)
    with pytest.raises(PlanError, match="column 1 is empty in both strips"):
        cell.place("VSS XN0 Y - -", "VDD XP0 Y - -", pitches=[0.51], left=0.2)


def test_diffusions_beside_an_empty_column_keep_the_activ_space(devices):
    cell = legs_cell(devices, GAP_N_ROW, GAP_P_ROW, pitches=(0.51, 0.51, 0.51, 0.51))
    end = cell.diffusion_end(cell.subcircuit.devices["XN0"])
    assert cell.x("XN1") - cell.x("XN0") - 2 * end == pytest.approx(0.21)
    with pytest.raises(PlanError, match="beside empty column 1 are closer than the Activ space"):
        legs_cell(devices, GAP_N_ROW, GAP_P_ROW, pitches=(0.51, 0.505, 0.51, 0.51))


@pytest.mark.parametrize("n_row, p_row, device, y", [(LEGS_N_ROW, LEGS_P_ROW, "XN1", 1.70),
                                                     (GAP_N_ROW, GAP_P_ROW, "XP0", 1.90)])
def test_gate_of_a_lone_device_runs_from_its_end_to_the_contact(devices, n_row, p_row, device, y):
    # The device's own poly ends 0.18 um past its diffusion, well short of the contact, so
    # only the drawn gate line can join the two.
    columns = len(n_row.split()) // 2
    cell = legs_cell(devices, n_row, p_row, pitches=[0.51] * (columns - 1))
    x = cell.gate(device, y)
    assert x == pytest.approx(cell.x(device))

    width = cell.subcircuit.devices[device].width
    if device.startswith("XN"):
        channel, low, high = cell.n_bottom + width / 2, cell.n_bottom - 0.18, y + 0.15
    else:
        channel, low, high = cell.p_top - width / 2, y - 0.15, cell.p_top + 0.18
    pieces = [polygon for polygon in poly_shapes(cell).each() if polygon.inside(db.Point(um(x), um(y)))]
    assert len(pieces) == 1
    assert pieces[0].inside(db.Point(um(x), um(channel)))
    assert (pieces[0].bbox().bottom, pieces[0].bbox().top) == (um(low), um(high))


@pytest.mark.parametrize("line, width", [(None, 0.13), (0.20, 0.20)])
def test_lone_gate_line_of_a_given_width(devices, line, width):
    cell = legs_cell(devices)
    x = cell.gate("XN1", 1.70, line=line)
    between = db.Region(db.Box(um(x - 0.2), um(1.40), um(x + 0.2), um(1.45)))
    assert (poly_shapes(cell) & between).bbox().width() == um(width)


def test_lone_gate_contact_beside_the_next_column_s_diffusion_fails(devices):
    cell = legs_cell(devices)
    x, y = cell.x("XN1"), cell.p_top - 0.42
    contact = db.Region(db.Box(um(x - 0.08), um(y - 0.08), um(x + 0.08), um(y + 0.08)))
    assert contact.separation_check(cell.activ(), um(0.14)).count() > 0
    with pytest.raises(PlanError):
        cell.gate("XN1", y)


@pytest.mark.parametrize("lift", [0.0, 0.105])
def test_tie_below_a_strip_not_lifted_enough_fails(devices, lift):
    cell = legs_cell(devices, lift=lift)
    with pytest.raises(PlanError, match="XN_DUMMY1: the NMOS strip must be lifted"):
        cell.tie_below("XN_DUMMY1", "XN_DUMMY2", cell.contact_x("n", 4))


def test_tie_below_reaches_the_vss_rail(devices):
    cell = legs_cell(devices, lift=0.11)
    x = cell.contact_x("n", 4)
    cell.tie_below("XN_DUMMY1", "XN_DUMMY2", x)

    # contact in the middle of its poly pad, which starts 0.07 um over the substrate tap
    y = 0.15 + 0.07 + 0.15
    centre = db.Point(um(x), um(y))
    contacts = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*layers.CONT)))
    assert [polygon.bbox() for polygon in contacts.each() if polygon.inside(centre)] == [
        db.Box(um(x - 0.08), um(y - 0.08), um(x + 0.08), um(y + 0.08))]

    poly = [polygon for polygon in poly_shapes(cell).each() if polygon.inside(centre)]
    assert len(poly) == 1
    for name in ("XN_DUMMY1", "XN_DUMMY2"):
        assert poly[0].inside(db.Point(um(cell.x(name)), um(cell.n_bottoms[cell.column_names[name]] + 0.25)))

    metal1 = db.Region()
    for shape in cell.nets["VSS"]:
        metal1.insert(shape)
    pieces = [polygon for polygon in metal1.merged().each() if polygon.inside(centre)]
    assert len(pieces) == 1
    assert pieces[0].inside(db.Point(um(x), 0))
    assert pieces[0].bbox().bottom == um(ROW["rails"]["vss"]["lower_y"])


# Split columns, narrow devices and the generator's other limits
# Y and Z held apart by a narrow device whose gate is on VDD, pulled down by A and C and up by D and B
SPLIT = """.subckt test_split A B C D Y Z VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN1 Y VDD Z VSS sg13_lv_nmos w=0.15u l=1.00u
XN2 Z C VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XN3 W D VSS VSS sg13_lv_nmos w=0.50u l=0.13u
XP0 Z B VDD VDD sg13_lv_pmos w=0.50u l=0.13u
XP1 Y D VDD VDD sg13_lv_pmos w=0.50u l=0.13u
.ends test_split
"""
SPLIT_N_ROW = "VSS XN0 Y XN1 Z XN2 VSS XN3 W"
SPLIT_P_ROW = "VDD XP1 Y - Z XP0 VDD - -"


def fake_narrow_device(folder, model, width, length):
    """A device narrower than a contact, as the Magic generator draws it: a dog bone whose
    ends are a contact wide and start POLY_TO_ACTIV from the gate."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(device_name(model, width, length))
    neck = um(length / 2 + 0.07)
    end = um(length / 2 + 0.37)
    cell.shapes(layout.layer(*layers.ACTIV)).insert(db.Box(-neck, -um(width / 2), neck, um(width / 2)))
    for sign in (-1, 1):
        cell.shapes(layout.layer(*layers.ACTIV)).insert(db.Box(sign * neck, -150, sign * end, 150))
    cell.shapes(layout.layer(*layers.GATPOLY)).insert(
        db.Box(-um(length / 2), -um(width / 2) - 180, um(length / 2), um(width / 2) + 180))
    layout.write(str(folder / f"{cell.name}.gds"))


@pytest.fixture
def split_devices(tmp_path):
    fake_device(tmp_path, "sg13_lv_nmos", 0.5, 0.13)
    fake_device(tmp_path, "sg13_lv_pmos", 0.5, 0.13)
    fake_narrow_device(tmp_path, "sg13_lv_nmos", 0.15, 1.0)
    (tmp_path / "split.spice").write_text(SPLIT)
    return tmp_path


def split_cell(devices, pitches=None, **options):
    cell = CellLayout("test_split", devices / "split.spice", ROW, devices, sites=9)
    cell.frame()
    if pitches is None:
        pitches = cell.least_pitches(SPLIT_N_ROW, SPLIT_P_ROW)
    options.setdefault("split", ["XN0", "XN2"])
    cell.place(SPLIT_N_ROW, SPLIT_P_ROW, pitches=pitches, left=0.2, **options)
    return cell


def test_least_pitches_place_the_cell_and_a_step_less_fails(split_devices):
    cell = split_cell(split_devices)
    pitches = cell.least_pitches(SPLIT_N_ROW, SPLIT_P_ROW)
    # the narrow device's contacts keep POLY_TO_ACTIV + CONTACT_IN_ACTIV from its gate
    assert pitches[0] == pytest.approx(0.065 + 2 * 0.22 + 0.5)
    for index in range(len(pitches)):
        tighter = list(pitches)
        tighter[index] -= 0.005
        with pytest.raises(PlanError):
            split_cell(split_devices, tighter)


def test_narrow_device_takes_contacts_beyond_its_neck(split_devices):
    cell = split_cell(split_devices)
    gate_edge = cell.x("XN1") - 0.5
    assert cell.contact_x("n", 1) == pytest.approx(gate_edge - 0.22)
    assert cell.n_top(1) == pytest.approx(0.48 + 0.30)
    assert cell.gate_end("n", 1) == pytest.approx(0.48 + 0.225 + 0.18)


def test_split_column_takes_a_contact_for_each_gate(split_devices):
    cell = split_cell(split_devices)
    low = cell.gate("XN0", 1.20)
    high = cell.gate("XP1", 1.68)
    assert low == high == cell.x("XN0")
    pieces = [polygon for polygon in poly_shapes(cell).each() if polygon.bbox().left <= um(low) <= polygon.bbox().right
              and polygon.bbox().bottom < um(2.0)]
    assert len(pieces) == 2


def test_split_contacts_closer_than_the_poly_space_fail(split_devices):
    cell = split_cell(split_devices)
    cell.gate("XN0", 1.20)
    with pytest.raises(PlanError, match="closer than 0.18 um to poly of A"):
        cell.gate("XP1", 1.675)


@pytest.mark.parametrize("split", [["XN0", "XN1", "XN2"], ["XN0", "XN2", "XN9"]])
def test_split_names_a_column_with_two_gates(split_devices, split):
    with pytest.raises(PlanError, match="split"):
        split_cell(split_devices, split=split)


def test_nets_with_a_single_contact(devices):
    cell = CellLayout("test_inor", INVERTER_NOR, ROW, devices, sites=5)
    cell.frame()
    cell.place(N_ROW, P_ROW, pitches=[0.51, 0.51], left=0.2, bare=["stack"], single=["Y", "VDD"])
    contacts = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*layers.CONT)))
    for net, index, bottom in (("Y", 0, 3.30 - 0.84 + 0.07), ("VDD", 1, 3.30 - 0.07 - 0.16)):
        x = cell.contact_x("p", index, net)
        found = [polygon.bbox() for polygon in contacts.each()
                 if polygon.bbox().center().x == um(x) and polygon.bbox().bottom > um(2.0)]
        assert [box.bottom for box in found] == [um(bottom)]


def test_nets_with_a_low_contact(devices):
    cell = CellLayout("test_inor", INVERTER_NOR, ROW, devices, sites=5)
    cell.frame()
    cell.place(N_ROW, P_ROW, pitches=[0.51, 0.51], left=0.2, bare=["stack"], low=["Z"])
    contacts = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*layers.CONT)))
    # at the rail side of each diffusion: above the NMOS strip's bottom, under the PMOS strip's top
    for kind, index, bottom in (("n", 2, 0.48 + 0.07), ("p", 3, 3.30 - 0.07 - 0.16)):
        x = cell.contact_x(kind, index, "Z")
        found = [polygon.bbox().bottom for polygon in contacts.each()
                 if polygon.bbox().center().x == um(x) and (polygon.bbox().bottom > um(2.0)) == (kind == "p")]
        assert found == [um(bottom)]
    # The NMOS strip's Metal1 ends 0.18 um under a wire at 1.02 um, so such a wire clears it.
    assert cell.strip_ends[("n", 2, "Z")][2] == pytest.approx(1.02 - 0.08 - 0.18)


@pytest.mark.parametrize("options", [{"low": ["Z"], "single": ["Z"]}, {"low": ["VSS"]}, {"low": ["W"]}])
def test_low_contact_of_a_rail_a_single_net_or_an_unknown_net_fails(devices, options):
    cell = CellLayout("test_inor", INVERTER_NOR, ROW, devices, sites=5)
    with pytest.raises(PlanError, match="low names"):
        cell.place(N_ROW, P_ROW, pitches=[0.51, 0.51], left=0.2, bare=["stack"], **options)


def test_break_between_regions_of_one_net(tmp_path):
    fake_device(tmp_path, "sg13_lv_nmos", 0.5, 0.13)
    fake_device(tmp_path, "sg13_lv_pmos", 0.84, 0.13)
    schematic = tmp_path / "pair.spice"
    schematic.write_text(".subckt pair A B Y Z VDD VSS\n"
                         "XN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                         "XN1 Z B VSS VSS sg13_lv_nmos w=0.5u l=0.13u\n"
                         "XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u\n"
                         "XP1 Z B VDD VDD sg13_lv_pmos w=0.84u l=0.13u\n.ends pair\n")
    n_row, p_row = "Y XN0 VSS | VSS XN1 Z", "Y XP0 VDD | VDD XP1 Z"
    cell = CellLayout("pair", schematic, ROW, tmp_path, sites=5)
    assert cell.least_pitches(n_row, p_row) == [1.02]
    cell.place(n_row, p_row, pitches=[1.02], left=0.2)
    assert [net for net, _ in cell.region_contacts("n", 1)] == ["VSS", "VSS"]
    cell = CellLayout("pair", schematic, ROW, tmp_path, sites=5)
    with pytest.raises(PlanError, match="break"):
        cell.place(n_row, p_row, pitches=[1.015], left=0.2)


def test_contacts_at_a_break_sit_in_their_own_diffusion(tmp_path):
    fake_device(tmp_path, "sg13_lv_nmos", 0.5, 0.13)
    fake_device(tmp_path, "sg13_lv_pmos", 0.84, 0.13)
    cell = CellLayout("test_inor", INVERTER_NOR, ROW, tmp_path, sites=5)
    cell.frame()
    cell.place("Y XN0 VSS | Z XN1 VSS XN2 Z", "Y XP0 VDD XP1 stack XP2 Z", pitches=[1.02, 0.51], left=0.2,
               bare=["stack"], lift={("XN1", "XN2"): 0.3})
    contacts = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*layers.CONT)))
    # VSS at the rail side of XN0's diffusion, Z in the middle of the lifted XN1's, not of their overlap
    for net, bottom in (("VSS", 0.48 + 0.07), ("Z", 0.78 + 0.25 - 0.08)):
        x = cell.contact_x("n", 1, net)
        found = [polygon.bbox() for polygon in contacts.each()
                 if polygon.bbox().center().x == um(x) and polygon.bbox().bottom < um(1.5)]
        assert [box.bottom for box in found] == [um(bottom)]


def test_joined_contact_on_the_grid(devices):
    cell = inverter_nor(devices, pitches=(0.515, 0.51))
    assert um(cell.contact_x("n", 1)) % 5 == 0


def test_bridge_brings_lone_gates_to_the_bar(devices):
    cell = legs_cell(devices)
    cell.bridge("XN_DUMMY1", "XN_DUMMY2", 1.60)
    bar = db.Point(um((cell.x("XN_DUMMY1") + cell.x("XN_DUMMY2")) / 2), um(1.60))
    pieces = [polygon for polygon in poly_shapes(cell).each() if polygon.inside(bar)]
    assert len(pieces) == 1
    for name in ("XN_DUMMY1", "XN_DUMMY2"):
        assert pieces[0].inside(db.Point(um(cell.x(name)), um(0.48 + 0.11 + 0.25)))


@pytest.mark.parametrize("pitch, fits", [(0.54, True), (0.535, False)])
def test_bar_above_takes_a_lone_nmos_gate_past_the_next_pmos(split_devices, pitch, fits):
    pitches = [1.005, 1.005, pitch]
    cell = split_cell(split_devices, pitches, drop={("XP0", "XP0"): 0.23})
    if fits:
        cell.bridge_above("XP1", "XN3")
    else:
        with pytest.raises(PlanError, match="diffusion"):
            cell.bridge_above("XP1", "XN3")


def test_bar_above_needs_the_pmos_between_dropped(split_devices):
    cell = split_cell(split_devices, [1.005, 1.005, 0.54], drop={("XP0", "XP0"): 0.225})
    with pytest.raises(PlanError, match="poly of B"):
        cell.bridge_above("XP1", "XN3")


@pytest.mark.parametrize("y, fits", [(0.48, True), (0.475, False)])
def test_gate_in_a_column_without_nmos_reaches_down_to_the_rail_s_metal_space(devices, y, fits):
    # the contact keeps its space to the NMOS diffusions on either side of the empty column
    cell = legs_cell(devices, GAP_N_ROW, GAP_P_ROW, pitches=(0.75, 0.75, 0.51, 0.51))
    if fits:
        cell.gate("XP0", y)
    else:
        with pytest.raises(PlanError, match="too close"):
            cell.gate("XP0", y)


def test_jumper_bends_with_contacts_at_its_ends_only(devices):
    cell = inverter_nor(devices, pitches=(1.2, 0.51))
    x = cell.x("XN0") + 0.6
    cell.jumper("Y", (x, 1.45), (x, 1.95), (x + 0.1, 1.95))
    contacts = db.Region(cell.top.begin_shapes_rec(cell.layout.layer(*layers.CONT)))
    window = db.Region(db.Box(um(x - 0.4), um(1.3), um(x + 0.1), um(2.1)))
    assert contacts.interacting(window).count() == 2
    with pytest.raises(PlanError, match="share an x or a y"):
        cell.jumper("Y", (x, 1.45), (x - 0.1, 1.95))


@pytest.mark.parametrize("model, width, fits", [("sg13_lv_nmos", 0.96, True), ("sg13_lv_nmos", 0.97, False),
                                                ("sg13_lv_pmos", 1.24, True), ("sg13_lv_pmos", 1.25, False)])
def test_diffusion_keeps_its_space_to_the_nwell_edge(tmp_path, model, width, fits):
    fake_device(tmp_path, model, width, 0.13)
    other = "sg13_lv_pmos" if model == "sg13_lv_nmos" else "sg13_lv_nmos"
    fake_device(tmp_path, other, 0.5, 0.13)
    schematic = tmp_path / "inv.spice"
    n_width, p_width = (width, 0.5) if model == "sg13_lv_nmos" else (0.5, width)
    schematic.write_text(".subckt inv A Y VDD VSS\n"
                         f"XN0 Y A VSS VSS sg13_lv_nmos w={n_width}u l=0.13u\n"
                         f"XP0 Y A VDD VDD sg13_lv_pmos w={p_width}u l=0.13u\n.ends inv\n")
    cell = CellLayout("inv", schematic, ROW, tmp_path, sites=3)
    if fits:
        cell.place("VSS XN0 Y", "VDD XP0 Y", pitches=[], left=0.2)
    else:
        with pytest.raises(PlanError, match="NWell"):
            cell.place("VSS XN0 Y", "VDD XP0 Y", pitches=[], left=0.2)
