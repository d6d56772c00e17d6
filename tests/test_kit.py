"""Tests of clsense.kit, the row-rules reader."""

import json
import os
import random
import re

import klayout.db as db
import pytest

from clsense import kit, layers

REPO = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_GDS, KIT_LEF = kit.default_paths()
needs_kit = pytest.mark.skipif(
    not (os.path.isfile(KIT_GDS) and os.path.isfile(KIT_LEF)),
    reason="sg13g2_stdcell not found under $PDK_ROOT")

# ------------------------------------------------------------ a small library
# Three cells drawn in the kit's style (dbu 1 nm): prBoundary, full-width
# Metal1 rails, NWell, the two pSD bands, the substrate and well taps with
# contacts, and one transistor-like Activ per half.

H = 3780
CELLS = {"t_inv": 1440, "t_nand": 1920, "t_fill": 960}


def _draw(layout, name, w, vss_top=220):
    c = layout.create_cell(name)

    def box(lay, *b):
        c.shapes(layout.layer(*lay)).insert(db.Box(*b))
    box(layers.BOUNDARY, 0, 0, w, H)
    box(layers.METAL1, 0, -220, w, vss_top)
    box(layers.METAL1, 0, H - 220, w, H + 220)
    box(layers.METAL1, 330, 0, 590, 1210)          # a strap off the rail
    box(layers.NWELL, -240, 1750, w + 240, 4170)
    box(layers.PSD, -70, -180, w + 70, 180)
    box(layers.PSD, -70, 1760, w + 70, 3600)
    box(layers.ACTIV, 0, -150, w, 150)
    box(layers.ACTIV, 0, 3630, w, 3930)
    box(layers.ACTIV, 160, 590, w - 160, 1030)
    box(layers.ACTIV, 160, 2075, w - 160, 3195)
    for x in range(160, w, 480):
        box(layers.CONT, x, -80, x + 160, 80)
        box(layers.CONT, x, H - 80, x + 160, H + 80)
    return c


def _write_library(tmp_path, narrow=None):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, w in CELLS.items():
        _draw(layout, name, w, vss_top=200 if name == narrow else 220)
    gds = str(tmp_path / "lib.gds")
    layout.write(gds)
    lef = ["VERSION 5.7 ;", "SITE CoreSite", "  CLASS CORE ;",
           "  SIZE 0.48 BY 3.78 ;", "END CoreSite", ""]
    for name, w in CELLS.items():
        wu = w / 1000
        lef += ["MACRO %s" % name, "  CLASS CORE ;",
                "  SIZE %g BY 3.78 ;" % wu, "  SITE CoreSite ;",
                "  PIN VDD", "    USE POWER ;", "    PORT",
                "      LAYER Metal1 ;", "        RECT 0 3.56 %g 4 ;" % wu,
                "    END", "  END VDD",
                "  PIN VSS", "    USE GROUND ;", "    PORT",
                "      LAYER Metal1 ;", "        RECT 0 -0.22 %g 0.22 ;" % wu,
                "        RECT 0.33 -0.22 0.59 1.21 ;",
                "    END", "  END VSS", "END %s" % name, ""]
    lef.append("END LIBRARY")
    lef_path = tmp_path / "lib.lef"
    lef_path.write_text("\n".join(lef) + "\n")
    return gds, str(lef_path)


def test_small_library_gives_the_expected_numbers(tmp_path):
    gds, lef = _write_library(tmp_path)
    rules = kit.read_row_rules(gds, lef, exceptions={})
    assert list(rules)[0] == "generated"
    assert "make tech/row.json" in rules["generated"]
    assert rules["cells_read"] == 3
    assert rules["site"] == {**rules["site"], "name": "CoreSite",
                             "width": 0.48, "height": 3.78}
    r = rules["rails"]
    assert (r["width"], r["vss_centre_y"], r["vdd_centre_y"]) == \
        (0.44, 0.0, 3.78)
    assert r["side_overhang"] == 0.0 and r["width_from_lef"] == [0.44]
    nw = rules["nwell"]
    assert (nw["lower_y"], nw["upper_y"], nw["overhang_left"],
            nw["overhang_right"]) == (1.75, 4.17, 0.24, 0.24)
    assert rules["psd"]["pmos"] == {"lower_y": 1.76, "upper_y": 3.6,
                                    "overhang_left": 0.07,
                                    "overhang_right": 0.07}
    assert rules["psd"]["tap"] == {"lower_y": -0.18, "upper_y": 0.18,
                                   "overhang_left": 0.07,
                                   "overhang_right": 0.07}
    assert rules["nsd"]["drawn"] is False
    t = rules["taps"]
    assert (t["substrate"]["lower_y"], t["substrate"]["upper_y"]) == \
        (-0.15, 0.15)
    assert t["substrate"]["psd_covered"] is True
    assert t["substrate"]["contacted_to_vss"] is True
    assert (t["well"]["lower_y"], t["well"]["upper_y"]) == (3.63, 3.93)
    assert t["well"]["psd_covered"] is False and t["well"]["in_nwell"]
    assert t["every_cell_has_them"] is True and t["cells_without"] == {}
    assert rules["exceptions"]["cells"] == {}


def test_narrowed_vss_rail_fails_naming_the_cell(tmp_path):
    gds, lef = _write_library(tmp_path, narrow="t_nand")
    with pytest.raises(kit.KitDisagreement) as err:
        kit.read_row_rules(gds, lef, exceptions={})
    assert err.value.cells == ["t_nand"]
    assert "t_nand" in str(err.value) and "rails.vss" in str(err.value)
    assert "t_inv" not in str(err.value) and "t_fill" not in str(err.value)
    with pytest.raises(kit.KitDisagreement, match="t_nand"):
        kit.check(gds, lef, exceptions={})


def test_a_pinned_exception_is_allowed_and_listed(tmp_path):
    # The rail is also 0.42 in this cell's LEF: only the GDS is tested here.
    gds, lef = _write_library(tmp_path, narrow="t_nand")
    text = open(lef).read().replace(
        "RECT 0 -0.22 1.92 0.22", "RECT 0 -0.22 1.92 0.2")
    open(lef, "w").write(text)
    pinned = {"t_nand": {"rails.vss": [-0.22, 0.2]}}
    rules = kit.read_row_rules(gds, lef, exceptions=pinned)
    assert rules["exceptions"]["cells"] == pinned
    assert rules["rails"]["width"] == 0.44
    wrong = {"t_nand": {"rails.vss": [-0.22, 0.21]}}
    with pytest.raises(kit.KitDisagreement, match="t_nand"):
        kit.read_row_rules(gds, lef, exceptions=wrong)


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(20240611).randbytes(24))
    _, lef = _write_library(tmp_path)
    with pytest.raises(kit.KitReadError, match="garbled.gds"):
        kit.read_row_rules(str(gds), lef, exceptions={})


def test_missing_files_fail(tmp_path):
    gds, lef = _write_library(tmp_path)
    with pytest.raises(kit.KitReadError, match="not found"):
        kit.read_row_rules(str(tmp_path / "none.gds"), lef)
    with pytest.raises(kit.KitReadError, match="not found"):
        kit.read_row_rules(gds, str(tmp_path / "none.lef"))
    out = tmp_path / "row.json"
    assert kit.main(["--gds", str(tmp_path / "none.gds"), "--lef", lef,
                     "--out", str(out)]) == 1
    assert not out.exists()


# ------------------------------------------------------------ the kit itself

@pytest.fixture(scope="module")
def kit_rules():
    return kit.read_row_rules()


def _lef_rail_heights(path):
    """Heights of the full-width VDD/VSS pin RECTs, one per macro and net,
    read with a parser of its own (a second measurement)."""
    heights, macro, width, pin = {}, None, None, None
    for line in open(path):
        t = line.split()
        if not t:
            continue
        if t[0] == "MACRO":
            macro = t[1]
        elif t[0] == "SIZE" and macro:
            width = float(t[1])
        elif t[0] == "PIN" and macro:
            pin = t[1]
        elif t[0] == "END" and len(t) > 1 and t[1] == pin:
            pin = None
        elif t[0] == "RECT" and pin in ("VDD", "VSS"):
            x0, y0, x1, y1 = map(float, re.findall(r"-?[\d.]+", line)[:4])
            if x0 <= 0 and x1 >= width - 1e-9:
                heights[(macro, pin)] = round(y1 - y0, 3)
    return heights


@needs_kit
def test_kit_rail_width_agrees_with_lef(kit_rules):
    heights = _lef_rail_heights(KIT_LEF)
    assert len(heights) == 2 * kit_rules["cells_read"]
    assert set(heights.values()) == {kit_rules["rails"]["width"]}
    assert kit_rules["rails"]["width"] == 0.44


@needs_kit
def test_kit_numbers(kit_rules):
    assert kit_rules["cells_read"] == 84
    assert (kit_rules["site"]["width"], kit_rules["site"]["height"]) == \
        (0.48, 3.78)
    assert (kit_rules["rails"]["vss_centre_y"],
            kit_rules["rails"]["vdd_centre_y"]) == (0.0, 3.78)
    assert (kit_rules["nwell"]["lower_y"],
            kit_rules["nwell"]["upper_y"]) == (1.75, 4.17)


@needs_kit
def test_committed_row_json_is_current(kit_rules):
    with open(os.path.join(REPO, "tech", "row.json")) as f:
        committed = json.load(f)
    assert committed == json.loads(json.dumps(kit_rules))
