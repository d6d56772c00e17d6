"""One OpenROAD run of the pin access check, for one site offset.

The run places the cells of the given LEFs in each row of pin_access.row_plan
in turn, at the given site offset against the Metal2 tracks, runs pin_access
as the flow's global_route.tcl calls it and counts the access points of the
row per master pin. Every master is placed at most once in a row and the block
is cleared between rows, so every access point of a master pin belongs to the
one instance of that master. pin_access.py starts seven of these runs:

    openroad -python blocks/pin_access/offset_run.py --offset 3 --platform PLATFORM --work build/pin_access/offset_3 lef/cl_drv_1.lef lef/cl_drv_2.lef

Each row writes its own result, ROW.json. The run exits non-zero only when it
cannot write a result. Errors of pin_access itself go into the row's result
for pin_access.py to report.
"""

import argparse
import json
import math
import os
import sys

import odb
import openroad
from openroad import Design, Tech

from pin_access import (GAP_SITES, OFFSETS, ROUTING_LAYERS, ROW_LAYERS, ROW_PHASES, SITE,
                        SUPPLY_TYPES, TRACK_LAYER, PinAccessError, check_file, platform_files,
                        row_file, row_plan)


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("lefs", nargs="+", metavar="LEF", help="cell LEF abstracts")
    parser.add_argument("--offset", type=int, required=True, choices=range(OFFSETS),
                        help="site offset of the cells against the Metal2 tracks")
    parser.add_argument("--platform", required=True, help="ORFS platform folder")
    parser.add_argument("--work", required=True, help="run folder for the results")
    return parser.parse_args()


def tcl(design, command):
    # evalTclString hands back a Tcl error message as if it were a result, so
    # every command is caught in Tcl and its status checked here.
    if design.evalTclString(f"catch {{{command}}} pin_access_result") != "0":
        message = design.evalTclString("set pin_access_result")
        raise PinAccessError(f"OpenROAD failed in `{command}`: {message}")


# Libraries

def read_lef(tech, path, what):
    check_file(path, what)
    try:
        tech.readLef(path)
    except RuntimeError as error:
        raise PinAccessError(f"OpenROAD could not read {what} {path}: {error}") from None


def read_libraries(tech, db, files, cell_lefs):
    read_lef(tech, files["technology LEF"], "technology LEF")
    read_lef(tech, files["stdcell LEF"], "stdcell LEF")
    sites = [library.findSite(SITE) for library in db.getLibs() if library.findSite(SITE)]
    if not sites:
        raise PinAccessError(f"no site {SITE} in the platform LEFs")

    cells = []
    for path in cell_lefs:
        known = {master.getName() for library in db.getLibs() for master in library.getMasters()}
        read_lef(tech, path, "cell LEF")
        masters = [master for library in db.getLibs() for master in library.getMasters()
                   if master.getName() not in known]
        if not masters:
            raise PinAccessError(f"no macro was read from {path}")
        for master in masters:
            check_master(master, path)
        cells += masters
    return sites[0], cells


def check_master(master, path):
    if master.getSite() is None or master.getSite().getName() != SITE:
        raise PinAccessError(f"{master.getName()} in {path} is not on {SITE}")
    if not signal_terms(master):
        raise PinAccessError(f"{master.getName()} in {path} has no signal pin")


def kit_master(db, name, stdcell_lef):
    master = db.findMaster(name)
    if master is None:
        raise PinAccessError(f"kit cell {name} is not in {stdcell_lef}")
    check_master(master, stdcell_lef)
    return master


def signal_terms(master):
    return [term for term in master.getMTerms() if term.getSigType() not in SUPPLY_TYPES]


# Rows

def sites_of(master, site):
    return math.ceil(master.getWidth() / site.getWidth())


def apart_placement(cells, site, offset):
    """Place each cell once, at the site offset, with slots of a whole number of OFFSETS sites."""
    widest = max(sites_of(master, site) for master in cells)
    slot = OFFSETS * math.ceil((widest + GAP_SITES) / OFFSETS)
    first = GAP_SITES + (offset - GAP_SITES) % OFFSETS
    return [(master, first + index * slot) for index, master in enumerate(cells)], slot - widest


def abutted_placement(cells, site, offset, left, right):
    """Place the kit cell left, the cells and the kit cell right with no gap.

    The cell next to the left kit cell sits at the site offset.
    """
    start = GAP_SITES + sites_of(left, site)
    start += (offset - start) % OFFSETS
    placement = [(left, start - sites_of(left, site))]
    x = start
    for master in [*cells, right]:
        placement.append((master, x))
        x += sites_of(master, site)
    return placement, 0


def row_sites(placement, site):
    master, x = placement[-1]
    return x + sites_of(master, site) + GAP_SITES


def clear_block(block):
    # pin_access reads the access points already in the database back in, so
    # the points of the last row are removed with its instances.
    for point in list(block.getAccessPoints()):
        odb.dbAccessPoint_destroy(point)
    for instance in list(block.getInsts()):
        odb.dbInst_destroy(instance)
    for net in list(block.getNets()):
        odb.dbNet_destroy(net)
    for row in list(block.getRows()):
        odb.dbRow_destroy(row)


def build_row(block, site, placement, orientation, number, offset):
    """Place the row with its lower edge at number x site height, and give every pin its own net."""
    width = site.getWidth()
    y = number * site.getHeight()
    odb.dbRow_create(block, "ROW", site, 0, y, orientation, "HORIZONTAL",
                     row_sites(placement, site), width)

    for master, x in placement:
        instance = odb.dbInst_create(block, master, f"{master.getName()}_{offset}")
        instance.setOrient(orientation)
        instance.setLocation(x * width, y)
        instance.setPlacementStatus("FIRM")
        box = instance.getBBox()
        if (box.xMin(), box.yMin()) != (x * width, y):
            raise PinAccessError(f"{instance.getName()} in {orientation} landed at "
                                 f"({box.xMin()}, {box.yMin()}), not ({x * width}, {y})")
        for iterm in instance.getITerms():
            term = iterm.getMTerm()
            net = odb.dbNet_create(block, f"{instance.getName()}_{term.getName()}")
            if term.getSigType() in SUPPLY_TYPES:
                net.setSigType(term.getSigType())
                net.setSpecial()
            iterm.connect(net)
    return y


# Tracks

def track_pitch(block, site):
    layer = block.getDb().getTech().findLayer(TRACK_LAYER)
    grid = block.findTrackGrid(layer) if layer else None
    if grid is None or grid.getNumGridPatternsX() != 1:
        raise PinAccessError(f"make_tracks.tcl gave no single x track pattern on {TRACK_LAYER}")
    origin, _, step = grid.getGridPatternX(0)
    if origin % step or step // math.gcd(step, site.getWidth()) != OFFSETS:
        raise PinAccessError(f"{TRACK_LAYER} tracks at {origin} + n x {step} do not give "
                             f"{OFFSETS} site offsets")
    return step


def row_pitch(block, site):
    """Return the y pitch of the tracks of ROW_LAYERS, which must give ROW_PHASES row phases."""
    steps = set()
    for name in ROW_LAYERS:
        layer = block.getDb().getTech().findLayer(name)
        grid = block.findTrackGrid(layer) if layer else None
        if grid is None or grid.getNumGridPatternsY() != 1:
            raise PinAccessError(f"make_tracks.tcl gave no single y track pattern on {name}")
        origin, _, step = grid.getGridPatternY(0)
        if origin % step:
            raise PinAccessError(f"{name} tracks start at {origin}, off their pitch {step}")
        steps.add(step)
    step = steps.pop()
    if steps or step // math.gcd(step, site.getHeight()) != ROW_PHASES:
        raise PinAccessError(f"the y tracks of {', '.join(ROW_LAYERS)} do not give "
                             f"{ROW_PHASES} row phases")
    return step


def run_pin_access(design):
    """Run pin_access and return the error lines it printed, if it failed."""
    design.evalTclString("utl::teeStringBegin")
    status = design.evalTclString("catch {pin_access} pin_access_result")
    log = design.evalTclString("utl::teeStringEnd")
    if status == "0":
        return []
    errors = [line for line in log.splitlines() if line.startswith("[ERROR")]
    return errors or [design.evalTclString("set pin_access_result")]


# Access points

def count_access(block, cells, pitch):
    """Count the access points of every signal pin, after checking one instance a master."""
    instances = {}
    for instance in block.getInsts():
        instances.setdefault(instance.getMaster().getName(), []).append(instance)
    for master in cells:
        placed = len(instances.get(master.getName(), []))
        if placed != 1:
            raise PinAccessError(f"{master.getName()} has {placed} instances, expected one")

    points = {}
    for point in block.getAccessPoints():
        pin = point.getMPin()
        if pin is None:
            raise PinAccessError("an access point belongs to no master pin")
        cell = pin.getMaster().getName()
        if cell not in instances:
            raise PinAccessError(f"an access point belongs to {cell}, which is not placed")
        points.setdefault((cell, pin.getMTerm().getName()), []).append(point)

    # An MX instance is flipped about its own x axis, so its x is that of R0.
    counts = {}
    for master in cells:
        cell = master.getName()
        instance = instances[cell][0]
        x = instance.getLocation()[0]
        counts[cell] = {}
        for term in signal_terms(master):
            found = points.get((cell, term.getName()), [])
            counts[cell][term.getName()] = {
                "points": len(found),
                "on_track": sum(1 for point in found if (x + point.getPoint()[0]) % pitch == 0),
                "pattern": bool(instance.findITerm(term.getName()).getPrefAccessPoints()),
            }
    return counts


def failing(counts):
    return any(count["points"] == 0 or not count["pattern"]
               for pins in counts.values() for count in pins.values())


def main():
    arguments = parse_arguments()
    for path in arguments.lefs:
        check_file(path, "cell LEF")
    files = platform_files(arguments.platform)
    tracks = check_file(files["track script"], "track script")
    os.makedirs(arguments.work, exist_ok=True)

    # Libraries and placements
    tech = Tech()
    db = tech.getDB()
    site, cells = read_libraries(tech, db, files, arguments.lefs)
    design = Design(tech)
    plan = []
    for row in row_plan(arguments.offset):
        if row["arrangement"] == "apart":
            row_cells = cells
            placement, gap = apart_placement(cells, site, arguments.offset)
        else:
            left, right = (kit_master(db, name, files["stdcell LEF"]) for name in row["kit"])
            row_cells = cells if row["order"] == "lef" else cells[::-1]
            placement, gap = abutted_placement(row_cells, site, arguments.offset, left, right)
        plan.append((row, placement, gap))

    # Block and tracks
    block = odb.dbBlock_create(odb.dbChip_create(db, db.getTech()), "pin_access")
    width = max(row_sites(placement, site) for _, placement, _ in plan) * site.getWidth()
    height = (max(row["number"] for row, _, _ in plan) + 2) * site.getHeight()
    block.setDieArea(odb.Rect(0, 0, width, height))
    tcl(design, f"source {{{tracks}}}")
    pitch = track_pitch(block, site)
    step = row_pitch(block, site)
    tcl(design, f"set_routing_layers -signal {ROUTING_LAYERS}")
    dbu = db.getTech().getDbUnitsPerMicron()

    # Rows
    for row, placement, gap in plan:
        clear_block(block)
        y = build_row(block, site, placement, row["orientation"], row["number"], arguments.offset)
        errors = run_pin_access(design)
        placed = [master for master, _ in placement]
        counts = {} if errors else count_access(block, placed, pitch)
        if errors or failing(counts):
            tcl(design, f"write_db {{{os.path.join(arguments.work, row['name'] + '.odb')}}}")

        result = {
            "offset": arguments.offset,
            "openroad": openroad.openroad_version(),
            "phase": site.getWidth() % pitch / dbu,
            "gap": gap,
            "pins": {master.getName(): [term.getName() for term in signal_terms(master)]
                     for master in placed},
            "counts": counts,
            "errors": errors,
            "row": row["name"],
            "arrangement": row["arrangement"],
            "orientation": row["orientation"],
            "row_y": y / dbu,
            "row_phase": y % step / dbu,
            "cells": [master.getName() for master in placed],
        }
        with open(row_file(arguments.work, row["name"]), "w", encoding="utf-8") as file:
            json.dump(result, file, indent=1)
            file.write("\n")
    return 0


def run():
    try:
        status = main()
    except PinAccessError as error:
        print(f"pin_access: {error}", file=sys.stderr)
        status = 1
    except SystemExit as stop:
        status = stop.code if isinstance(stop.code, int) else 1
    sys.stdout.flush()
    sys.stderr.flush()

    # openroad -python turns every SystemExit, even sys.exit(0), into status 1
    # with a traceback, so a failed run leaves through os._exit instead.
    if status:
        os._exit(status)


run()
