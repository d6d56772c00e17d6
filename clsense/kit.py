"""Row frame of the kit's sg13g2_stdcell library, measured from its GDS and LEF.

We measure every kit cell on the numbers that a cell must share to abut the others in a row:
the site, the Metal1 rails, the NWell and pSD edges, the use of nSD and the taps. The row value
of each number is the one the majority of cells has, and a cell with any other value makes the
reader fail with KitDisagreement naming the cell, unless KIT_EXCEPTIONS pins that number for it.
The result goes to tech/row.json in um on the 0.005 um grid, and our layout generator reads it.
"""

import argparse
import collections
import hashlib
import json
import os
import sys

import klayout.db as db

from . import layers

GRID_UM = 0.005
SITE_NAME = "CoreSite"
LIBRARY = "sg13g2_stdcell"
SUPPLY_NETS = {"GROUND": "vss", "POWER": "vdd"}


class KitError(Exception):
    """The kit could not be read into row rules."""


class KitReadError(KitError):
    """A file is missing or cannot be parsed."""


class KitDisagreement(KitError):
    """Cells disagree on a row-frame number, and .cells names them."""

    def __init__(self, problems):
        self.problems = list(problems)
        self.cells = sorted({cell for cell, _ in self.problems})
        lines = "\n  ".join(f"{cell}: {text}" for cell, text in self.problems)
        super().__init__(f"cells disagree with the row: {', '.join(self.cells)}\n  {lines}")


def default_paths():
    """GDS and LEF of the kit library under $PDK_ROOT."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    library = os.path.join(root, "ihp-sg13g2", "libs.ref", LIBRARY)
    return (os.path.join(library, "gds", LIBRARY + ".gds"),
            os.path.join(library, "lef", LIBRARY + ".lef"))


# Kit exceptions

# These reasons are copied into tech/row.json under the numbers they explain.
PSD_REASON = ("the pSD overhang past the cell side is longer or shorter than the row's; it has "
              "exactly the band's y-range, so what it covers past the side is the abutting "
              "cell's own pSD band, and the frame at the side is unchanged")
NWELL_REASON = ("NWell overhang past the cell side is longer than the row's; it spans exactly "
                "the band's y-range, so it lands inside the abutting cell's own NWell and the "
                "row frame is unchanged")
RAIL_REASON = ("the Metal1 rail runs past the cell side (sg13g2_nor3_2: VSS, 0.005 um on the "
               "right, in its LEF too: RECT 0 -0.22 4.325 0.22); it has the rail's y-range, so "
               "it overlaps the abutting cell's rail of the same net")

# Each value was read from the kit's GDS and LEF. Every one of them is an overhang past a side
# with exactly the y-range of its band, so it falls inside the neighbour's identical band and
# changes nothing that an abutting cell meets.
KIT_EXCEPTIONS = {
    "sg13g2_a21o_2": {"psd.pmos.overhang_right": 0.12},
    "sg13g2_and2_2": {"psd.tap.overhang_right": 0.03},
    "sg13g2_buf_1": {"psd.tap.overhang_left": 0.065,
                     "psd.pmos.overhang_left": 0.065},
    "sg13g2_buf_2": {"psd.pmos.overhang_right": 0.16},
    "sg13g2_buf_8": {"psd.tap.overhang_left": 0.24,
                     "psd.tap.overhang_right": 0.24,
                     "psd.pmos.overhang_left": 0.16,
                     "psd.pmos.overhang_right": 0.16},
    "sg13g2_decap_4": {"psd.pmos.overhang_left": 0.16},
    "sg13g2_dfrbp_1": {"psd.tap.overhang_right": 0.08,
                       "psd.pmos.overhang_right": 0.08},
    "sg13g2_dlhq_1": {"nwell.overhang_left": 0.25,
                      "nwell.overhang_right": 0.30},
    "sg13g2_dlhr_1": {"psd.tap.overhang_left": 0.08,
                      "psd.pmos.overhang_left": 0.08},
    "sg13g2_ebufn_2": {"psd.tap.overhang_left": 0.30,
                       "psd.tap.overhang_right": 0.30},
    "sg13g2_ebufn_4": {"psd.tap.overhang_right": 0.08,
                       "psd.pmos.overhang_right": 0.08},
    "sg13g2_inv_16": {"psd.tap.overhang_left": 0.065,
                      "psd.pmos.overhang_left": 0.065},
    "sg13g2_nor2b_1": {"nwell.overhang_left": 0.27,
                       "psd.pmos.overhang_left": 0.10},
    "sg13g2_nor2b_2": {"nwell.overhang_left": 0.27,
                       "psd.pmos.overhang_left": 0.10},
    "sg13g2_nor3_2": {"rails.vss.overhang_right": 0.005},
    "sg13g2_o21ai_1": {"nwell.overhang_right": 0.29},
    "sg13g2_slgcp_1": {"nwell.overhang_left": 0.30,
                       "nwell.overhang_right": 0.30,
                       "psd.tap.overhang_left": 0.30,
                       "psd.tap.overhang_right": 0.30,
                       "psd.pmos.overhang_left": 0.16,
                       "psd.pmos.overhang_right": 0.16},
    "sg13g2_xnor2_1": {"psd.tap.overhang_left": 0.08,
                       "psd.pmos.overhang_left": 0.08},
}


def exception_reason(key):
    """The heading under which tech/row.json explains a pinned number, and the reason."""
    if key.startswith("psd."):
        return "psd.*.overhang_*", PSD_REASON
    if key.startswith("nwell."):
        return "nwell.overhang_*", NWELL_REASON
    if key.startswith("rails.") and ".overhang_" in key:
        return key, RAIL_REASON
    return key, "listed in KIT_EXCEPTIONS of clsense/kit.py"


# Files

def require_file(path, kind):
    if not path or not os.path.isfile(path):
        raise KitReadError(f"{kind} file not found: {path}")


def file_sha256(path):
    with open(path, "rb") as file:
        return hashlib.sha256(file.read()).hexdigest()


def read_gds(path):
    """The layout of a GDS file, or KitReadError if it is missing or unreadable."""
    require_file(path, "GDS")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise KitReadError(f"cannot read GDS {path}: {error}") from None
    if layout.cells() == 0:
        raise KitReadError(f"GDS {path} holds no cells")
    return layout


def read_lef(path):
    """Sites and macros of a cell LEF, with lengths in um.

    Every site has a "size" (width, height). Every macro has a "size", "site", "class" and
    "pins", and every pin has a "use" and the "rects" of its ports as (layer, x0, y0, x1, y1).
    """
    require_file(path, "LEF")
    try:
        with open(path, encoding="utf-8", errors="strict") as file:
            text = file.read()
    except UnicodeDecodeError as error:
        raise KitReadError(f"cannot read LEF {path}: {error}") from None

    sites, macros = {}, {}
    blocks = []
    layer = None
    try:
        for line_number, line in enumerate(text.splitlines(), 1):
            words = line.split("#", 1)[0].replace(";", " ; ").split()
            if not words:
                continue
            keyword = words[0]
            closes_block = keyword == "END" and len(words) > 1
            kind, name, record = blocks[-1] if blocks else (None, None, None)

            # We skip PROPERTYDEFINITIONS and UNITS whole, because a property can begin with MACRO.
            if kind is None and keyword in ("PROPERTYDEFINITIONS", "UNITS"):
                blocks.append(("SKIP", keyword, {}))
            elif kind == "SKIP":
                if closes_block and words[1] == name:
                    blocks.pop()

            # blocks
            elif keyword == "SITE" and kind is None:
                sites[words[1]] = {}
                blocks.append(("SITE", words[1], sites[words[1]]))
            elif keyword == "MACRO" and kind is None:
                macros[words[1]] = {"pins": {}, "class": "", "site": None, "size": None}
                blocks.append(("MACRO", words[1], macros[words[1]]))
            elif keyword == "PIN" and kind == "MACRO":
                record["pins"][words[1]] = {"use": "", "rects": []}
                blocks.append(("PIN", words[1], record["pins"][words[1]]))
            elif keyword == "OBS" and kind == "MACRO":
                blocks.append(("OBS", "", {}))
            elif keyword == "PORT" and kind == "PIN":
                blocks.append(("PORT", "", record))
                layer = None
            elif keyword == "END":
                if closes_block and words[1] == "LIBRARY":
                    break
                if kind in ("PORT", "OBS") or (closes_block and words[1] == name):
                    blocks.pop()

            # statements
            elif keyword == "SIZE" and kind in ("SITE", "MACRO"):
                record["size"] = (float(words[1]), float(words[3]))
            elif keyword == "SITE" and kind == "MACRO":
                record["site"] = words[1]
            elif keyword == "CLASS" and kind == "MACRO":
                record["class"] = " ".join(word for word in words[1:] if word != ";")
            elif keyword == "USE" and kind == "PIN":
                record["use"] = words[1]
            elif keyword == "LAYER" and kind == "PORT":
                layer = words[1]
            elif keyword == "RECT" and kind == "PORT":
                values = [word for word in words[1:] if word != ";"]
                if values and values[0] == "MASK":
                    values = values[2:]
                x0, y0, x1, y1 = (float(value) for value in values[:4])
                record["rects"].append((layer, min(x0, x1), min(y0, y1),
                                        max(x0, x1), max(y0, y1)))
    except (IndexError, ValueError) as error:
        raise KitReadError(f"cannot parse LEF {path} line {line_number}: {error}") from None

    if not sites and not macros:
        raise KitReadError(f"LEF {path} holds no SITE and no MACRO")
    return {"sites": sites, "macros": macros}


def lef_rails(lef, dbu=0.001):
    """The Metal1 rail of every macro's VSS and VDD pin, as (bottom, top) in dbu or None.

    A rail is a Metal1 RECT of the USE GROUND (VSS) or USE POWER (VDD) pin that spans the
    whole macro width and contains y = 0 (VSS) or y = height (VDD).
    """
    rails = {}
    for name, macro in lef["macros"].items():
        rails[name] = found = {"vss": None, "vdd": None}
        if macro["size"] is None:
            continue
        width, height = (to_dbu(value, dbu) for value in macro["size"])
        for pin in macro["pins"].values():
            net = SUPPLY_NETS.get(pin["use"])
            if net is None:
                continue
            y = 0 if net == "vss" else height
            for layer, *corners in pin["rects"]:
                x0, y0, x1, y1 = (to_dbu(value, dbu) for value in corners)
                if layer == "Metal1" and x0 <= 0 and x1 >= width and y0 <= y <= y1:
                    found[net] = (y0, y1)
    return rails


# Geometry

def to_dbu(um, dbu):
    return round(um / dbu)


def merged_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def covered_spans(region, left, right, window):
    """The y-spans of the window over which the region covers all of left to right."""
    gaps = (db.Region(db.Box(left, window.bottom, right, window.top)) - region).merged()
    spans, y = [], window.bottom
    for gap_bottom, gap_top in sorted((gap.bbox().bottom, gap.bbox().top) for gap in gaps.each()):
        if gap_bottom > y:
            spans.append((y, gap_bottom))
        y = max(y, gap_top)
    if y < window.top:
        spans.append((y, window.top))
    return spans


def span_at(spans, y):
    return next((span for span in spans if span[0] <= y <= span[1]), None)


def only_span_within(spans, outer):
    """The one span that lies within outer, or None if there is not exactly one."""
    if outer is None:
        return None
    inside = [span for span in spans if outer[0] <= span[0] and span[1] <= outer[1]]
    return inside[0] if len(inside) == 1 else None


def overhang(region, band, side, far):
    """How far past the side at x = side, towards far, the region covers the whole band."""
    if band is None:
        return None
    gaps = (db.Region(db.Box(side, band[0], far, band[1])) - region).merged()
    if far < side:
        return side - max((gap.bbox().right for gap in gaps.each()), default=far)
    return min((gap.bbox().left for gap in gaps.each()), default=far) - side


def strays_past_sides(region, boundary, allowed, window):
    """True if the region reaches past a side of the boundary outside the allowed boxes."""
    between_sides = db.Region(db.Box(boundary.left, window.bottom, boundary.right, window.top))
    allowed = db.Region([box for box in allowed if box is not None])
    return not (region - between_sides - allowed).is_empty()


def covers(region, box):
    return box is not None and (db.Region(box) - region).is_empty()


def overlaps(region, box):
    return box is not None and not (region & db.Region(box)).is_empty()


def contacted(contacts, tap, rail):
    """True if a contact lies wholly where the tap and the rail overlap."""
    if tap is None or rail is None:
        return False
    return not contacts.inside(db.Region(tap & rail)).is_empty()


def measure_cell(layout, cell):
    """Measure the frame of one cell in dbu, with y taken from the bottom of its prBoundary.

    Returns the prBoundary box, the numbers that every cell must share, and the lower edge of
    the cell's full-width NWell. A cell without exactly one rectangular prBoundary raises
    KitDisagreement.
    """
    # We count the boundary shapes unmerged, because merging would join abutting pieces.
    index = layout.find_layer(*layers.BOUNDARY)
    outlines = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    shapes = list(outlines.each())
    if len(shapes) != 1 or not shapes[0].is_box():
        raise KitDisagreement([(cell.name, "needs exactly one rectangular prBoundary on "
                                f"189/4, has {outlines.count()} shape(s)")])
    boundary = outlines.bbox()
    x0, y0, x1, y1 = boundary.left, boundary.bottom, boundary.right, boundary.top
    window = (cell.bbox() + boundary).enlarged(1, 1)

    metal1 = merged_region(layout, cell, layers.METAL1)
    nwell = merged_region(layout, cell, layers.NWELL)
    psd = merged_region(layout, cell, layers.PSD)
    nsd = merged_region(layout, cell, layers.NSD)
    activ = merged_region(layout, cell, layers.ACTIV)
    contacts = merged_region(layout, cell, layers.CONT)
    numbers = {}

    def from_bottom(span):
        return None if span is None else (span[0] - y0, span[1] - y0)

    def band_box(span, left, right):
        return None if span is None else db.Box(left, span[0], right, span[1])

    def full_width(region):
        return covered_spans(region, x0, x1, window)

    def both_sides(left, right):
        return from_bottom(left) if left == right else ("sides differ",)

    def record_profiles(name, region):
        """Record the spans that each side shows its neighbour, read on the first dbu inside."""
        left = covered_spans(region, x0, x0 + 1, window)
        right = covered_spans(region, x1 - 1, x1, window)
        numbers[name + ".left_profile"] = tuple(from_bottom(span) for span in left)
        numbers[name + ".right_profile"] = tuple(from_bottom(span) for span in right)
        return left, right

    def record_overhangs(name, region, left_band, right_band):
        """Record how far the bands run on past the sides, and return the boxes covered there."""
        left = overhang(region, left_band, x0, window.left)
        right = overhang(region, right_band, x1, window.right)
        numbers[name + ".overhang_left"] = left
        numbers[name + ".overhang_right"] = right
        return [band_box(left_band, x0 - (left or 0), x0),
                band_box(right_band, x1, x1 + (right or 0))]

    # rails
    full_metal1 = full_width(metal1)
    rails = {"vss": span_at(full_metal1, y0), "vdd": span_at(full_metal1, y1)}
    allowed = []
    for net, rail in rails.items():
        numbers["rails." + net] = from_bottom(rail)
        allowed += record_overhangs("rails." + net, metal1, rail, rail)
    numbers["stray_past_sides.metal1"] = strays_past_sides(metal1, boundary, allowed, window)

    # NWell
    nwell_left, nwell_right = record_profiles("nwell", nwell)
    well_left, well_right = span_at(nwell_left, y1), span_at(nwell_right, y1)
    numbers["nwell.band"] = both_sides(well_left, well_right)
    allowed = record_overhangs("nwell", nwell, well_left, well_right)
    numbers["stray_past_sides.nwell"] = strays_past_sides(nwell, boundary, allowed, window)

    # The lower NWell edge steps up inside some cells (flip-flops, latches), which is no part
    # of the frame. We compare only the top of the full-width band and return its bottom.
    full_nwell = from_bottom(span_at(full_width(nwell), y1))
    numbers["nwell.full_width_upper"] = None if full_nwell is None else full_nwell[1]
    nwell_bottom = None if full_nwell is None else full_nwell[0]

    # pSD and nSD
    psd_left, psd_right = record_profiles("psd", psd)
    tap_left, tap_right = span_at(psd_left, y0), span_at(psd_right, y0)
    numbers["psd.tap"] = both_sides(tap_left, tap_right)
    allowed = record_overhangs("psd.tap", psd, tap_left, tap_right)
    pmos_left = only_span_within(psd_left, well_left)
    pmos_right = only_span_within(psd_right, well_right)
    numbers["psd.pmos"] = both_sides(pmos_left, pmos_right)
    allowed += record_overhangs("psd.pmos", psd, pmos_left, pmos_right)
    numbers["stray_past_sides.psd"] = strays_past_sides(psd, boundary, allowed, window)
    numbers["nsd.drawn"] = not nsd.is_empty()

    # taps
    full_activ = full_width(activ)
    substrate_tap, well_tap = span_at(full_activ, y0), span_at(full_activ, y1)
    numbers["taps.substrate"] = from_bottom(substrate_tap)
    numbers["taps.well"] = from_bottom(well_tap)
    substrate_box, well_box = band_box(substrate_tap, x0, x1), band_box(well_tap, x0, x1)
    vss_box, vdd_box = band_box(rails["vss"], x0, x1), band_box(rails["vdd"], x0, x1)
    numbers["taps.substrate.psd_covered"] = covers(psd, substrate_box)
    numbers["taps.substrate.contacted"] = contacted(contacts, substrate_box, vss_box)
    numbers["taps.well.in_nwell"] = covers(nwell, well_box)
    numbers["taps.well.psd_covered"] = overlaps(psd, well_box)
    numbers["taps.well.contacted"] = contacted(contacts, well_box, vdd_box)
    numbers["stray_past_sides.activ"] = strays_past_sides(activ, boundary, [], window)
    return boundary, numbers, nwell_bottom


# Units

def to_um(value, dbu):
    """A measured value (int, tuple, None, bool or text) in um on the grid."""
    if value is None or isinstance(value, (bool, str)):
        return value
    if isinstance(value, tuple):
        return [to_um(item, dbu) for item in value]
    return round(round(value * dbu / GRID_UM) * GRID_UM, 3)


def on_grid(value, dbu):
    if value is None or isinstance(value, (bool, str)):
        return True
    if isinstance(value, tuple):
        return all(on_grid(item, dbu) for item in value)
    steps = value * dbu / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def shown(value, dbu):
    um = to_um(value, dbu)
    return f"{um:g} um" if isinstance(um, float) else json.dumps(um)


def source_of(path):
    """Path and checksum of a kit file, with the path written from $PDK_ROOT when it is inside."""
    root = os.environ.get("PDK_ROOT")
    written = os.path.abspath(path)
    if root and written.startswith(os.path.abspath(root) + os.sep):
        written = "$PDK_ROOT/" + os.path.relpath(written, os.path.abspath(root))
    return {"path": written, "sha256": file_sha256(path)}


# Row

def lef_problems(measured, macros, rails, site_width, site_height, dbu):
    """Problems of cells whose prBoundary disagrees with the site or with their LEF MACRO."""
    problems = []
    for name, (boundary, _, _) in measured.items():
        width, height = boundary.width(), boundary.height()
        if (boundary.left, boundary.bottom) != (0, 0):
            problems.append((name, f"prBoundary starts at ({shown(boundary.left, dbu)}, "
                                   f"{shown(boundary.bottom, dbu)}), not at the origin"))
        if height != site_height:
            problems.append((name, f"prBoundary height {shown(height, dbu)}, "
                                   f"site height {shown(site_height, dbu)}"))
        if width % site_width:
            problems.append((name, f"prBoundary width {shown(width, dbu)} is not a multiple "
                                   f"of the site width {shown(site_width, dbu)}"))
        macro = macros.get(name)
        if macro is None:
            problems.append((name, "has no MACRO in the LEF"))
            continue
        if macro["size"] is None or \
                tuple(to_dbu(value, dbu) for value in macro["size"]) != (width, height):
            problems.append((name, f"LEF SIZE {macro['size']} differs from prBoundary "
                                   f"{shown(width, dbu)} x {shown(height, dbu)}"))
        if macro["site"] != SITE_NAME:
            problems.append((name, f"LEF SITE is {macro['site']}, not {SITE_NAME}"))
    for name in sorted(set(macros) - set(measured)):
        problems.append((name, "is a MACRO in the LEF but not a cell in the GDS"))

    # second measurement of the rails
    for name, (_, numbers, _) in measured.items():
        if name not in macros:
            continue
        for net in ("vss", "vdd"):
            in_lef, in_gds = rails[name][net], numbers["rails." + net]
            if in_lef != in_gds:
                problems.append((name, f"{net.upper()} rail in the LEF {shown(in_lef, dbu)}, "
                                       f"in the GDS {shown(in_gds, dbu)}"))
    return problems


def majority_row(measured, exceptions, dbu):
    """The row value of every number, which is the value of most cells not pinned on it.

    Returns the row, the pinned values that were needed as (cell, number, value in um), and
    the problems of the cells that disagree with the row or with their own exceptions.
    """
    keys = sorted({key for _, numbers, _ in measured.values() for key in numbers})
    row, pinned_values, problems = {}, [], []
    for key in keys:
        votes = collections.Counter(numbers[key] for name, (_, numbers, _) in measured.items()
                                    if key not in exceptions.get(name, {}))
        if not votes:
            raise KitError(f"no cell left to measure {key}")
        value, count = votes.most_common(1)[0]
        if count * 2 <= sum(votes.values()):
            split = "; ".join(f"{shown(other, dbu)}: {cells} cells"
                              for other, cells in votes.most_common())
            raise KitDisagreement([(name, f"{key} has no majority ({split})")
                                   for name in measured])
        if not on_grid(value, dbu):
            raise KitError(f"{key} = {shown(value, dbu)} is off the {GRID_UM:g} um grid")
        row[key] = value

        for name, (_, numbers, _) in measured.items():
            pinned = exceptions.get(name, {})
            got = numbers[key]
            if key not in pinned:
                if got != value:
                    problems.append((name, f"{key} is {shown(got, dbu)}, "
                                           f"the other cells have {shown(value, dbu)}"))
            elif to_um(got, dbu) != pinned[key]:
                problems.append((name, f"{key} is {shown(got, dbu)}; "
                                       f"its exception pins {pinned[key]}"))
            elif got == value:
                problems.append((name, f"{key} is pinned as an exception ({pinned[key]}) but "
                                       "agrees with the row; drop the exception"))
            else:
                pinned_values.append((name, key, to_um(got, dbu)))

    for name, pinned in exceptions.items():
        for key in pinned:
            if name in measured and key not in row:
                problems.append((name, f"exception for unknown number {key}"))
    return row, pinned_values, problems


def read_row_rules(gds=None, lef=None, exceptions=None):
    """Measure every cell of the library and return the row rules, as written to tech/row.json.

    A missing or unreadable file raises KitReadError. A cell that disagrees with the majority
    on a number raises KitDisagreement naming it, unless `exceptions` (KIT_EXCEPTIONS when not
    given) pins that number for the cell with the value it has.
    """
    if not gds or not lef:
        default_gds, default_lef = default_paths()
        gds = gds or default_gds
        lef = lef or default_lef
    if exceptions is None:
        exceptions = KIT_EXCEPTIONS
    require_file(gds, "GDS")
    require_file(lef, "LEF")
    layout = read_gds(gds)
    abstract = read_lef(lef)
    dbu = layout.dbu
    library = layout.meta_info_value("libname") or os.path.splitext(os.path.basename(gds))[0]

    # cells
    measured, problems = {}, []
    for cell in sorted((cell for cell in layout.each_cell() if cell.is_top()),
                       key=lambda cell: cell.name):
        try:
            measured[cell.name] = measure_cell(layout, cell)
        except KitDisagreement as error:
            problems += error.problems
    if problems:
        raise KitDisagreement(problems)

    # site and LEF
    site = abstract["sites"].get(SITE_NAME)
    if site is None or site.get("size") is None:
        raise KitReadError(f"LEF {lef} has no SITE {SITE_NAME} with a SIZE")
    site_width, site_height = (to_dbu(value, dbu) for value in site["size"])
    rails_from_lef = lef_rails(abstract, dbu)
    problems += lef_problems(measured, abstract["macros"], rails_from_lef,
                             site_width, site_height, dbu)

    # row
    row, pinned_values, row_problems = majority_row(measured, exceptions, dbu)
    problems += row_problems
    if problems:
        raise KitDisagreement(problems)

    # row checks
    for key in ("rails.vss", "rails.vdd", "nwell.band", "psd.tap", "psd.pmos",
                "taps.substrate", "taps.well"):
        if row[key] is None or isinstance(row[key][0], str):
            raise KitError(f"the cells have no {key}")
    rail_overhangs = {row[f"rails.{net}.overhang_{side}"]
                      for net in ("vss", "vdd") for side in ("left", "right")}
    if len(rail_overhangs) != 1:
        raise KitError(f"the rails' side overhangs differ: {rail_overhangs}")
    for name in ("psd", "nwell"):
        if row[name + ".left_profile"] != row[name + ".right_profile"]:
            raise KitError(f"{name} differs between left and right sides")

    # records
    without_taps = {}
    for name, (_, numbers, _) in measured.items():
        missing = [key for key in ("taps.substrate", "taps.well") if numbers[key] is None]
        if missing:
            without_taps[name] = missing
    exception_cells, exception_reasons = {}, {}
    for name, key, value in sorted(pinned_values):
        exception_cells.setdefault(name, {})[key] = value
        heading, reason = exception_reason(key)
        exception_reasons[heading] = reason
    lef_rail_widths = {rail[1] - rail[0] for name in measured
                       for rail in rails_from_lef[name].values()}
    special = sorted(name for name in measured
                     if "SPACER" in abstract["macros"][name]["class"]
                     or "ANTENNA" in abstract["macros"][name]["class"])
    raised = sorted(name for name, (_, _, nwell_bottom) in measured.items()
                    if nwell_bottom != row["nwell.band"][0])
    vss, vdd = row["rails.vss"], row["rails.vdd"]
    if vss[1] - vss[0] != vdd[1] - vdd[0]:
        raise KitError(f"VSS rail {shown(vss, dbu)} and VDD rail {shown(vdd, dbu)} "
                       "differ in width")

    def um(value):
        return to_um(value, dbu)

    return {
        "generated": "Generated by `make tech/row.json` (python -m clsense.kit) "
                     f"from {library}; do not edit this file by hand.",
        "library": library,
        "cells_read": len(measured),
        "sources": {"gds": source_of(gds), "lef": source_of(lef)},
        "units": f"um, on the {GRID_UM:g} um grid; y from the cell's bottom edge "
                 "(prBoundary 189/4), x from its sides",
        "site": {
            "name": SITE_NAME,
            "width": um(site_width),
            "height": um(site_height),
            "checked": "every cell's prBoundary has the site height, a width that is a "
                       "multiple of the site width, and the size of its LEF MACRO",
        },
        "rails": {
            "layer": "Metal1 %d/%d" % layers.METAL1,
            "width": um(vss[1] - vss[0]),
            "vss_centre_y": um((vss[0] + vss[1]) / 2),
            "vdd_centre_y": um((vdd[0] + vdd[1]) / 2),
            "vss": {"lower_y": um(vss[0]), "upper_y": um(vss[1])},
            "vdd": {"lower_y": um(vdd[0]), "upper_y": um(vdd[1])},
            "side_overhang": um(rail_overhangs.pop()),
            "full_width": True,
            "width_from_lef": [um(width) for width in sorted(lef_rail_widths)],
            "measured": "the full-width Metal1 band through the bottom (VSS) and top (VDD) "
                        "edge of the boundary; second measurement: the full-width Metal1 "
                        "RECT of the LEF VSS/VDD pins of every cell",
        },
        "nwell": {
            "layer": "NWell %d/%d" % layers.NWELL,
            "lower_y": um(row["nwell.band"][0]),
            "upper_y": um(row["nwell.band"][1]),
            "overhang_left": um(row["nwell.overhang_left"]),
            "overhang_right": um(row["nwell.overhang_right"]),
            "measured": "on the cell sides, where an abutting cell meets it; every cell "
                        "also has NWell across its full width up to upper_y",
            "cells_with_raised_interior_lower_edge": raised,
        },
        "psd": {
            "layer": "pSD %d/%d" % layers.PSD,
            "pmos": {"lower_y": um(row["psd.pmos"][0]),
                     "upper_y": um(row["psd.pmos"][1]),
                     "overhang_left": um(row["psd.pmos.overhang_left"]),
                     "overhang_right": um(row["psd.pmos.overhang_right"])},
            "tap": {"lower_y": um(row["psd.tap"][0]),
                    "upper_y": um(row["psd.tap"][1]),
                    "overhang_left": um(row["psd.tap.overhang_left"]),
                    "overhang_right": um(row["psd.tap.overhang_right"])},
            "side_profile": um(row["psd.left_profile"]),
            "measured": "on the cell sides; the side profile is every pSD y-range on a side "
                        "(both sides the same)",
        },
        "nsd": {
            "layer": "nSD %d/%d" % layers.NSD,
            "drawn": row["nsd.drawn"],
            "note": ("every cell draws nSD" if row["nsd.drawn"] else
                     f"no cell of {library} draws nSD; n+ is Activ outside pSD"),
        },
        "taps": {
            "substrate": {
                "layer": "Activ %d/%d" % layers.ACTIV,
                "lower_y": um(row["taps.substrate"][0]),
                "upper_y": um(row["taps.substrate"][1]),
                "full_width": True,
                "psd_covered": row["taps.substrate.psd_covered"],
                "contacted_to_vss": row["taps.substrate.contacted"],
            },
            "well": {
                "layer": "Activ %d/%d" % layers.ACTIV,
                "lower_y": um(row["taps.well"][0]),
                "upper_y": um(row["taps.well"][1]),
                "full_width": True,
                "psd_covered": row["taps.well.psd_covered"],
                "in_nwell": row["taps.well.in_nwell"],
                "contacted_to_vdd": row["taps.well.contacted"],
            },
            "every_cell_has_them": not without_taps,
            "cells_without": without_taps,
            "spacer_and_antenna_cells": {
                "cells": special,
                "have_both_taps": not set(special) & set(without_taps),
                "note": "LEF CLASS CORE SPACER or ANTENNACELL; they have both tap bands "
                        "like every other cell",
            },
        },
        "exceptions": {
            "note": "cells that differ from the row on the numbers listed (with the value "
                    "they have), pinned in clsense/kit.py KIT_EXCEPTIONS; on every other "
                    "number they agree",
            "cells": exception_cells,
            "why": exception_reasons,
        },
    }


def check(gds=None, lef=None, exceptions=None):
    """Raise KitDisagreement naming the cells that disagree with the row, or KitReadError."""
    read_row_rules(gds, lef, exceptions)


def write_row_json(rules, out):
    """Write beside the target and rename, to avoid a partial file after a failed write."""
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    partial = out + ".tmp"
    with open(partial, "w") as file:
        json.dump(rules, file, indent=2)
        file.write("\n")
    os.replace(partial, out)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m clsense.kit",
        description="Measure the row frame of sg13g2_stdcell into JSON.")
    parser.add_argument("--gds", help="default: the kit's GDS under $PDK_ROOT")
    parser.add_argument("--lef", help="default: the kit's LEF under $PDK_ROOT")
    parser.add_argument("--out", default=os.path.join("tech", "row.json"),
                        help="default: %(default)s")
    arguments = parser.parse_args(argv)

    try:
        rules = read_row_rules(arguments.gds, arguments.lef)
    except KitError as error:
        print(f"clsense.kit: error: {error}", file=sys.stderr)
        return 1
    write_row_json(rules, arguments.out)
    print(f"clsense.kit: {rules['cells_read']} cells of {rules['library']} read, "
          f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
