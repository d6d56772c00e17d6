"""LEF abstract of one clsense cell, written from its GDS and its Verilog model.

We merge the cell's Metal1 into connected shapes, and each shape that carries a
label on 8/25 becomes a PORT of the pin of that name. All other Metal1, and all
Via1 and Metal2, go under OBS, so the router sees every piece of metal. Signal
pin directions come from the Verilog model, and VDD and VSS are written as
abutting supply pins in the kit's style.
"""

import argparse
import decimal
import os
import re
import sys
import tempfile

import klayout.db as kdb

from clsense import layers

SUPPLY_USES = {"VDD": "POWER", "VSS": "GROUND"}
DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
NET_TYPES = {"wire", "reg", "logic", "signed", "unsigned", "tri", "supply0", "supply1"}


class LefError(Exception):
    pass


# Verilog ports

def read_ports(verilog_path, cell_name):
    """Return the cell's ports in declaration order, each with its LEF direction."""
    try:
        with open(verilog_path, encoding="utf-8") as file:
            source = file.read()
    except (OSError, UnicodeDecodeError) as error:
        raise LefError(f"cannot read Verilog model {verilog_path}: {error}") from None

    source = re.sub(r"/\*.*?\*/", " ", source, flags=re.DOTALL)
    source = re.sub(r"//[^\n]*", " ", source)
    module = re.search(rf"\bmodule\s+{re.escape(cell_name)}\b(.*?)\bendmodule\b",
                       source, flags=re.DOTALL)
    if module is None:
        raise LefError(f"{verilog_path} has no module {cell_name}")

    # Identifiers count as ports only between a direction keyword and the next
    # ';' or ')', which covers both the ANSI header and separate declarations.
    ports = {}
    direction = None
    for token in re.findall(r"[A-Za-z_][A-Za-z0-9_$]*|\[[^\]]*\]|[;,()]", module.group(1)):
        if token in DIRECTIONS:
            direction = DIRECTIONS[token]
        elif token in (";", ")"):
            direction = None
        elif direction is None or token in NET_TYPES or token == ",":
            continue
        elif token.startswith("["):
            raise LefError(f"{verilog_path}: vector port {token} is not supported")
        else:
            ports[token] = direction

    if not ports:
        raise LefError(f"{verilog_path}: module {cell_name} declares no ports")
    return ports


# Layout

def read_layout(gds_path, cell_name):
    if not os.path.isfile(gds_path):
        raise LefError(f"no layout at {gds_path}")
    layout = kdb.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise LefError(f"cannot read layout {gds_path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"{gds_path} has no cell {cell_name}")
    return layout, cell


def merged_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def top_labels(layout, cell, layer):
    """Labels of the top cell only, since labels in subcells name internal nets."""
    index = layout.find_layer(*layer)
    if index is None:
        return []
    labels = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            labels.append((shape.text.string, shape.text.trans.disp.to_p()))
    return sorted(labels, key=lambda label: (label[0], label[1].x, label[1].y))


# Coordinates

def micron_formatter(dbu):
    step = decimal.Decimal(repr(dbu))

    def micron(value):
        return f"{(value * step).normalize():f}"

    return micron


def shape_lines(polygons, micron, indent):
    """RECT lines for the rectangles of the polygons, POLYGON lines for any angled piece."""
    boxes = []
    angled = []
    for polygon in polygons:
        for piece in polygon.decompose_convex(kdb.Polygon.PO_horizontal):
            if piece.is_box():
                box = piece.bbox()
                boxes.append((box.bottom, box.left, box.top, box.right))
            else:
                angled.append(tuple((point.x, point.y) for point in piece.each_point_hull()))

    lines = []
    for bottom, left, top, right in sorted(boxes):
        lines.append(f"{indent}RECT {micron(left)} {micron(bottom)} {micron(right)} {micron(top)} ;")
    for points in sorted(angled):
        coordinates = " ".join(f"{micron(x)} {micron(y)}" for x, y in points)
        lines.append(f"{indent}POLYGON {coordinates} ;")
    return lines


def point_text(point, micron):
    return f"({micron(point.x)}, {micron(point.y)})"


# Abstract

def build_lef(gds_path, verilog_path, cell_name):
    """Return the LEF text, or raise LefError without writing anything."""
    ports = read_ports(verilog_path, cell_name)
    layout, cell = read_layout(gds_path, cell_name)
    micron = micron_formatter(layout.dbu)

    # boundary
    boundary = merged_region(layout, cell, layers.BOUNDARY)
    if boundary.is_empty():
        raise LefError(f"{cell_name} has no boundary on {layers.BOUNDARY[0]}/{layers.BOUNDARY[1]}")
    if not boundary.is_box():
        raise LefError(f"the boundary of {cell_name} is not a rectangle")
    size = boundary.bbox()
    if size.left != 0 or size.bottom != 0:
        raise LefError(f"the boundary of {cell_name} has its lower left at "
                       f"{point_text(size.p1, micron)}, not at the origin")

    # labels onto connected Metal1
    metal1 = list(merged_region(layout, cell, layers.METAL1).each())
    owners = {}
    for name, point in top_labels(layout, cell, layers.METAL1_TEXT):
        shapes = [number for number, polygon in enumerate(metal1) if polygon.inside(point)]
        if not shapes:
            raise LefError(f"label {name} at {point_text(point, micron)} lies on no Metal1")
        for number in shapes:
            owner = owners.setdefault(number, name)
            if owner != name:
                raise LefError(f"labels {owner} and {name} sit on one Metal1 shape "
                               f"(label {name} at {point_text(point, micron)})")

    labelled = set(owners.values())
    for name in ports:
        if name not in labelled:
            raise LefError(f"Verilog port {name} has no label in {gds_path}")
    for name in sorted(labelled):
        if name not in ports and name not in SUPPLY_USES:
            raise LefError(f"label {name} is no port of the Verilog model {verilog_path}")
    for name in SUPPLY_USES:
        if name not in labelled:
            raise LefError(f"{cell_name} has no {name} label")

    # macro header
    lines = [
        f"# Generated by python -m clsense.lef from {os.path.basename(gds_path)} and "
        f"{os.path.basename(verilog_path)}. Do not edit.",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        "  CLASS CORE ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {micron(size.width())} BY {micron(size.height())} ;",
        "  SYMMETRY X Y ;",
        "  SITE CoreSite ;",
    ]

    # pins
    for name in [*(port for port in ports if port not in SUPPLY_USES), *SUPPLY_USES]:
        lines.append(f"  PIN {name}")
        if name in SUPPLY_USES:
            lines += ["    DIRECTION INOUT ;", f"    USE {SUPPLY_USES[name]} ;", "    SHAPE ABUTMENT ;"]
        else:
            lines += [f"    DIRECTION {ports[name]} ;", "    USE SIGNAL ;"]
        for number in sorted(number for number, owner in owners.items() if owner == name):
            lines += ["    PORT", "      LAYER Metal1 ;"]
            lines += shape_lines([metal1[number]], micron, "        ")
            lines.append("    END")
        lines.append(f"  END {name}")

    # obstructions
    obstructions = [
        ("Metal1", [polygon for number, polygon in enumerate(metal1) if number not in owners]),
        ("Via1", list(merged_region(layout, cell, layers.VIA1).each())),
        ("Metal2", list(merged_region(layout, cell, layers.METAL2).each())),
    ]
    if any(polygons for _, polygons in obstructions):
        lines.append("  OBS")
        for layer_name, polygons in obstructions:
            if polygons:
                lines.append(f"    LAYER {layer_name} ;")
                lines += shape_lines(polygons, micron, "      ")
        lines.append("  END")

    lines += [f"END {cell_name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write_lef(gds_path, verilog_path, cell_name, out_path):
    text = build_lef(gds_path, verilog_path, cell_name)

    # Write beside the target and rename, so a failed write never leaves a partial LEF.
    folder = os.path.dirname(os.path.abspath(out_path))
    os.makedirs(folder, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=folder, prefix=".lef-", suffix=".tmp")
    try:
        with os.fdopen(handle, "w", encoding="utf-8", newline="\n") as file:
            file.write(text)
        os.replace(temporary, out_path)
    except BaseException:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clsense.lef",
                                     description="Write the LEF abstract of a clsense cell.")
    parser.add_argument("--gds", required=True, help="layout, build/gds/NAME.gds")
    parser.add_argument("--verilog", required=True, help="Verilog model, cells/NAME/NAME.v")
    parser.add_argument("--cell", required=True, help="cell name, the top cell of the layout")
    parser.add_argument("--out", required=True, help="LEF to write, lef/NAME.lef")
    arguments = parser.parse_args(argv)

    try:
        write_lef(arguments.gds, arguments.verilog, arguments.cell, arguments.out)
    except LefError as error:
        print(f"clsense.lef: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
