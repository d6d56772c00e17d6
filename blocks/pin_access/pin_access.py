"""Pin access of the clsense cells as the block flow's detailed router sees it.

We check every cell of the given LEFs at each of the seven site offsets that a
0.48 um CoreSite can take against the 0.42 um Metal2 track grid, in R0 and MX
rows at every y phase and abutted to kit cells. Each offset is its own OpenROAD
run (offset_run.py), which places the cells in one row after another and runs
pin_access on each row as the flow's global_route.tcl calls it. This script
starts the runs, collects the access-point count of every signal pin into a
report and fails if any pin has no access point or no access pattern.

Run it from the repository root:

    python3 blocks/pin_access/pin_access.py --report blocks/pin_access/report.txt lef/cl_drv_1.lef lef/cl_drv_2.lef
"""

import argparse
import concurrent.futures
import hashlib
import json
import os
import shlex
import shutil
import subprocess
import sys
import textwrap

SITE = "CoreSite"
TRACK_LAYER = "Metal2"
OFFSETS = 7
ROW_LAYERS = ("Metal1", "Metal3")
ROW_PHASES = 8
ORIENTATIONS = ("R0", "MX")

# Kit cells at the left and right end of the two abutted rows, which hold our
# cells in LEF order and reversed. Each kit cell has a signal pin within
# 0.2 um of the edge it shares with our cells.
ABUTTED = (
    {"order": "lef", "kit": ("sg13g2_a22oi_1", "sg13g2_xor2_1")},
    {"order": "reversed", "kit": ("sg13g2_and2_1", "sg13g2_a22oi_1")},
)

# MIN_ROUTING_LAYER and MAX_ROUTING_LAYER of the platform's config.mk
ROUTING_LAYERS = "Metal2-Metal5"
GAP_SITES = 7
SUPPLY_TYPES = ("POWER", "GROUND")
WIDTH = 88

RUN_SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "offset_run.py")
LOG = "run.log"
RESULT_FIELDS = {"offset": int, "openroad": str, "phase": float, "gap": int,
                 "pins": dict, "counts": dict, "errors": list}
ROW_FIELDS = {"row": str, "arrangement": str, "orientation": str, "row_y": float,
              "row_phase": float, "cells": list}


class PinAccessError(Exception):
    pass


def parse_arguments():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("lefs", nargs="+", metavar="LEF", help="cell LEF abstracts")
    parser.add_argument("--platform",
                        help="ORFS platform folder (default $FLOW_HOME/platforms/ihp-sg13g2)")
    parser.add_argument("--report", help="report file (default: standard output only)")
    parser.add_argument("--work", default="build/pin_access",
                        help="folder of the run folders offset_K (default build/pin_access)")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="runs at a time (default: the cores this process may use)")
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        raise PinAccessError("--jobs must be at least 1")
    if arguments.platform is None:
        if not os.environ.get("FLOW_HOME"):
            raise PinAccessError("set FLOW_HOME or give --platform")
        arguments.platform = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2")
    return arguments


# Inputs

def check_file(path, what):
    if not os.path.isfile(path):
        raise PinAccessError(f"{what} {path} is missing")
    return path


def platform_files(platform):
    return {
        "technology LEF": os.path.join(platform, "lef", "sg13g2_tech.lef"),
        "stdcell LEF": os.path.join(platform, "lef", "sg13g2_stdcell.lef"),
        "track script": os.path.join(platform, "make_tracks.tcl"),
    }


def short_hash(path):
    with open(path, "rb") as file:
        return hashlib.sha256(file.read()).hexdigest()[:12]


def git(folder, *arguments):
    return subprocess.run(["git", "-C", folder, *arguments], check=True,
                          capture_output=True, text=True).stdout.strip()


def git_state(report_path):
    """Return the short commit of the script's work tree and its count of changed paths."""
    here = os.path.dirname(os.path.abspath(__file__))
    try:
        top = git(here, "rev-parse", "--show-toplevel")
        commit = git(top, "rev-parse", "--short", "HEAD")
        status = git(top, "status", "--porcelain").splitlines()
    except (OSError, subprocess.CalledProcessError) as error:
        raise PinAccessError(f"cannot read the git state of {here}: {error}") from None

    # Every run rewrites the report, so its own change does not count.
    own = os.path.relpath(os.path.abspath(report_path), top) if report_path else None
    return commit, sum(1 for line in status if line[3:] != own)


# Rows

def row_plan(offset):
    """Return the rows of the run at the offset, in report order.

    Row number n lies at y = n x the row height. The cells apart take rows 1
    to ROW_PHASES, which meet the horizontal tracks at every y phase. The
    abutted rows move up with the offset, like rows k + 1 and k + 2 of a block.
    """
    rows = []
    for orientation in ORIENTATIONS:
        for number in range(1, ROW_PHASES + 1):
            rows.append({"name": f"apart_{orientation}_{number}", "arrangement": "apart",
                         "orientation": orientation, "number": number})
    for index, abutted in enumerate(ABUTTED, 1):
        for number, orientation in enumerate(ORIENTATIONS, offset + 1):
            rows.append({"name": f"abutted_{index}_{orientation}",
                         "arrangement": f"abutted {index}", "orientation": orientation,
                         "number": number, **abutted})
    return rows


def row_file(folder, name):
    return os.path.join(folder, f"{name}.json")


def row_label(row):
    if row["arrangement"] == "apart":
        return f"{row['orientation']} row at y phase {row['row_phase']:.2f}"
    return f"{row['arrangement'].replace(' ', ' row ')} in {row['orientation']}"


# Offset runs

def start_run(offset, arguments):
    """Run offset_run.py for one offset and return its exit status."""
    folder = os.path.join(arguments.work, f"offset_{offset}")
    os.makedirs(folder, exist_ok=True)

    # A result left from an earlier run would pass for this one.
    for name in os.listdir(folder):
        if name.endswith((".json", ".odb")):
            os.remove(os.path.join(folder, name))

    command = ["openroad", "-python", RUN_SCRIPT, "--offset", str(offset),
               "--platform", arguments.platform, "--work", folder, *arguments.lefs]
    with open(os.path.join(folder, LOG), "w", encoding="utf-8") as log:
        return subprocess.run(command, stdin=subprocess.DEVNULL, stdout=log,
                              stderr=subprocess.STDOUT).returncode


def run_offsets(arguments):
    """Run every offset, at most --jobs at a time, and return the exit status of each."""
    workers = min(OFFSETS, arguments.jobs)
    with concurrent.futures.ThreadPoolExecutor(workers) as pool:
        statuses = pool.map(lambda offset: start_run(offset, arguments), range(OFFSETS))
        return dict(zip(range(OFFSETS), statuses))


def run_messages(folder):
    """Return the run's own error lines from its log, or the last lines if it has none."""
    try:
        with open(os.path.join(folder, LOG), encoding="utf-8", errors="replace") as file:
            lines = file.read().splitlines()
    except OSError:
        return []
    own = [line.removeprefix("pin_access: ") for line in lines if line.startswith("pin_access:")]
    return own or lines[-5:]


# Results

def read_result(path, offset):
    try:
        with open(path, encoding="utf-8") as file:
            result = json.load(file)
    except FileNotFoundError:
        raise PinAccessError(f"offset {offset} wrote no result {path}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise PinAccessError(f"cannot read the result {path} of offset {offset}: "
                             f"{error}") from None

    if not isinstance(result, dict):
        raise PinAccessError(f"the result {path} of offset {offset} is not a JSON object")
    for field, kind in RESULT_FIELDS.items():
        if not isinstance(result.get(field), kind):
            raise PinAccessError(f"the result {path} of offset {offset} has no valid "
                                 f"field {field}")
    texts = [*result["pins"].values(), result["errors"]]
    if not all(isinstance(text, list) and all(isinstance(line, str) for line in text)
               for text in texts):
        raise PinAccessError(f"the result {path} of offset {offset} has no valid pins or errors")
    if result["offset"] != offset:
        raise PinAccessError(f"the result {path} is for offset {result['offset']}, "
                             f"not {offset}")
    return result


def read_row_result(path, offset, row):
    """Read the result of one row of the plan, and check that it is that row's."""
    result = read_result(path, offset)
    where = f"the result {path} of offset {offset}"
    for field, kind in ROW_FIELDS.items():
        if not isinstance(result.get(field), kind):
            raise PinAccessError(f"{where} has no valid field {field}")
    found = (result["row"], result["arrangement"], result["orientation"])
    expected = (row["name"], row["arrangement"], row["orientation"])
    if found != expected:
        raise PinAccessError(f"{where} is for row {', '.join(found)}, "
                             f"not {', '.join(expected)}")
    cells = result["cells"]
    if (not all(isinstance(cell, str) for cell in cells) or len(set(cells)) != len(cells)
            or sorted(cells) != sorted(result["pins"])):
        raise PinAccessError(f"{where} places cells {cells} that do not match its pins")
    return result


def check_count(count, where):
    numbers = ("points", "on_track")
    if (not isinstance(count, dict)
            or any(type(count.get(field)) is not int or count[field] < 0 for field in numbers)
            or not isinstance(count.get("pattern"), bool)):
        raise PinAccessError(f"{where} has no valid count")
    return count


def collect(results):
    """Turn the results of the offset runs into report rows and pin_access error lines.

    The rows go by cell, then offset, then pin in LEF order. Any pin that a
    run places but does not count, or counts without placing, fails.
    """
    if sorted(results) != list(range(OFFSETS)):
        raise PinAccessError(f"results of offsets {sorted(results)}, "
                             f"expected 0 to {OFFSETS - 1}")
    pins = results[0]["pins"]
    if not pins or not all(pins.values()):
        raise PinAccessError("offset 0 places no cell or a cell without signal pins")
    errors = []
    for offset in range(OFFSETS):
        result = results[offset]
        if result["pins"] != pins:
            raise PinAccessError(f"offset {offset} places other cells or pins than offset 0")
        errors += result["errors"]
        if result["errors"]:
            continue
        for cell, names in pins.items():
            counts = result["counts"].get(cell)
            if not isinstance(counts, dict):
                raise PinAccessError(f"offset {offset} has no counts of {cell}")
            for name in names:
                if name not in counts:
                    raise PinAccessError(f"offset {offset} has no count of {cell}/{name}")
            for name in counts:
                if name not in names:
                    raise PinAccessError(f"offset {offset} counts {cell}/{name}, "
                                         "which is not a signal pin it placed")
        for cell in result["counts"]:
            if cell not in pins:
                raise PinAccessError(f"offset {offset} counts {cell}, which it did not place")
    if errors:
        return [], errors

    rows = []
    for cell, names in pins.items():
        for offset in range(OFFSETS):
            for name in names:
                count = check_count(results[offset]["counts"][cell][name],
                                    f"offset {offset} {cell}/{name}")
                rows.append({"cell": cell, "offset": offset, "pin": name,
                             "points": count["points"], "on_track": count["on_track"],
                             "pattern": count["pattern"]})
    return rows, []


def collect_rows(plan, results):
    """Collect the results of every row of the plan, given by row name and then offset.

    Each row is collected on its own, as collect does, and its report rows are
    marked with the row. Any row of the plan without results, or a result of
    a row that is not in the plan, fails.
    """
    names = [row["name"] for row in plan]
    if sorted(results) != sorted(names):
        missing = sorted(set(names) - set(results))
        extra = sorted(set(results) - set(names))
        raise PinAccessError(f"results of rows do not match the plan: missing {missing}, "
                             f"not planned {extra}")

    rows = []
    errors = []
    for row in plan:
        runs = results[row["name"]]
        try:
            row_rows, row_errors = collect(runs)
        except PinAccessError as error:
            raise PinAccessError(f"row {row['name']}: {error}") from None
        cells = runs[0]["cells"]
        for offset, result in runs.items():
            if result["cells"] != cells:
                raise PinAccessError(f"row {row['name']} at offset {offset} places "
                                     f"{result['cells']}, at offset 0 {cells}")
        if row["arrangement"] == "apart" and len({run["row_phase"] for run in runs.values()}) > 1:
            raise PinAccessError(f"row {row['name']} lies at other y phases at other offsets")

        for line in row_errors:
            errors.append(f"{row_label({**row, 'row_phase': runs[0]['row_phase']})}: {line}")
        for item in row_rows:
            item.update(row=row["name"], arrangement=row["arrangement"],
                        orientation=row["orientation"],
                        row_phase=runs[item["offset"]]["row_phase"])
        rows += row_rows

    # Each orientation must meet every y phase in its rows apart.
    for orientation in ORIENTATIONS:
        phases = {run["row_phase"] for row in plan
                  if row["arrangement"] == "apart" and row["orientation"] == orientation
                  for run in results[row["name"]].values()}
        if len(phases) != ROW_PHASES:
            raise PinAccessError(f"the {orientation} rows apart lie at {len(phases)} y phases, "
                                 f"expected {ROW_PHASES}")
    if errors:
        return [], errors
    return rows, []


def least_counts(rows):
    """Return the least access-point count of each cell and how many cases are at it."""
    summary = {}
    for cell in dict.fromkeys(row["cell"] for row in rows):
        cell_rows = [row for row in rows if row["cell"] == cell]
        least = min(row["points"] for row in cell_rows)
        summary[cell] = {
            "least": least,
            "at_least": sum(1 for row in cell_rows if row["points"] == least),
            "off_track": sum(1 for row in cell_rows if row["on_track"] == 0),
            "pins": len(cell_rows),
        }
    return summary


def least_per_pin(rows):
    """Return the least access-point count of each cell pin, in the order the rows give them."""
    least = {}
    for row in rows:
        key = (row["cell"], row["pin"])
        least[key] = min(least.get(key, row["points"]), row["points"])
    return least


def failed_pins(rows):
    return [row for row in rows if row["points"] == 0 or not row["pattern"]]


# Report

def format_table(table):
    widths = [max(len(row[column]) for row in table) for column in range(len(table[0]))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()
             for row in table]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines


def phase_list(phases):
    return ", ".join(f"{phase:.2f}" for phase in sorted(phases))


def apart_table(rows, orientation, cells, phases):
    found = {(row["cell"], row["offset"], row["pin"], row["row_phase"]): row for row in rows
             if row["arrangement"] == "apart" and row["orientation"] == orientation}
    table = [("cell", "offset", "pin", *(f"{phase:.2f}" for phase in phases))]
    for cell, pins in cells.items():
        for offset in range(OFFSETS):
            for pin in pins:
                entries = [found[cell, offset, pin, phase] for phase in phases]
                table.append((cell, str(offset), pin,
                              *(f"{entry['points']}/{entry['on_track']}" for entry in entries)))
    return format_table(table)


def abutted_table(rows, arrangements):
    table = [("row", "cell", "pin", *ORIENTATIONS)]
    for arrangement, sequence in arrangements.items():
        arrangement_rows = [row for row in rows if row["arrangement"] == arrangement]
        least = {orientation: least_per_pin(row for row in arrangement_rows
                                            if row["orientation"] == orientation)
                 for orientation in ORIENTATIONS}
        for cell in sequence:
            for key in least[ORIENTATIONS[0]]:
                if key[0] == cell:
                    table.append((arrangement.split()[-1], cell, key[1],
                                  *(str(least[orientation][key]) for orientation in ORIENTATIONS)))
    return format_table(table)


def pin_table(rows, cells):
    groups = {f"{orientation} apart": [row for row in rows if row["arrangement"] == "apart"
                                      and row["orientation"] == orientation]
              for orientation in ORIENTATIONS}
    groups["abutted"] = [row for row in rows if row["arrangement"] != "apart"]
    least = {name: least_per_pin(group) for name, group in groups.items()}
    overall = least_per_pin(rows)
    table = [("cell", "pin", *groups, "least")]
    for cell, pins in cells.items():
        for pin in pins:
            table.append((cell, pin, *(str(least[name][cell, pin]) for name in groups),
                          str(overall[cell, pin])))
    return format_table(table)


def format_report(setup, rows, errors):
    changes = setup["changes"]
    state = (f"work tree with changes ({changes} path{'s' if changes > 1 else ''})"
             if changes else "clean work tree")
    run_text = (
        f"Each site offset from 0 to {OFFSETS - 1} is its own OpenROAD run. It places the cells "
        "in one row after another and runs pin_access on each row, with the block cleared in "
        "between. Every master is placed at most once in a row, so every access point of a "
        "master pin belongs to that one instance. Offset k puts the cell origin "
        f"k x {setup['phase']:g} um to the right of a {TRACK_LAYER} track. The tracks come from "
        "the platform's make_tracks.tcl, the routing layers are "
        f"{ROUTING_LAYERS} as the platform sets them, and pin_access runs without options, "
        "as global_route.tcl calls it.")
    apart_text = (
        f"In the rows apart, every cell is placed once and neighbours are at least "
        f"{setup['gap']} sites apart, so no two instances share a track. initialize_floorplan "
        f"puts row n of a block at y = n x {setup['row_height']:g} um, and the horizontal "
        f"tracks of {' and '.join(ROW_LAYERS)} have a pitch of {setup['row_pitch']:g} um, so "
        f"the row's y modulo {setup['row_pitch']:g} um, its y phase, takes {ROW_PHASES} values "
        f"that repeat every {ROW_PHASES} rows. The cells apart are placed in rows 1 to "
        f"{ROW_PHASES}, once in R0 and once in MX (flipped about the x axis), which covers every "
        "offset at every y phase in both orientations. R0 and MX rows take turns in a block, "
        f"so its R0 rows meet {ROW_PHASES // 2} of these y phases and its MX rows the others.")
    sequences = [f"{' | '.join(sequence)} (abutted row {arrangement.split()[-1]})"
                 for arrangement, sequence in setup["arrangements"].items()]
    left_out = [f"{phase_list(phases)} in {orientation}"
                for orientation, phases in setup["left_out"].items() if phases]
    coverage = (f"every y phase except {' and '.join(left_out)}" if left_out
                else "every y phase in both orientations")
    abutted_text = (
        "The abutted rows place the cells with no gap between them and a kit cell at each "
        f"end: {' and '.join(sequences)}. Each kit cell has a signal pin within 0.2 um of the "
        "edge it shares with our cell. At offset k the cell next to the left kit cell is at "
        "offset k, so every cell of these rows meets all offsets over the runs. The R0 row is "
        f"row k + 1 and the MX row is row k + 2, so the abutted rows meet {coverage}.")
    lines = [
        f"Generated by `{setup['command']}`, do not edit.",
        "",
        f"Commit {setup['commit']}, {state}, OpenROAD {setup['openroad']}.",
        *(f"Cell LEF {path}, sha256 {short_hash(path)}." for path in setup["lefs"]),
        "",
    ]
    for text in (run_text, apart_text, abutted_text):
        lines += [*textwrap.wrap(text, WIDTH), ""]

    if errors:
        error_text = (
            "pin_access stopped with the errors below and wrote no access points in those "
            "rows. It names only the first pin without access points in each instance, so "
            "the later pins of those instances were not examined.")
        lines += [*textwrap.wrap(error_text, WIDTH), ""]
        lines += [f"    {line}" for line in errors] + [""]
        lines.append("Result: FAIL, pin_access failed.")
        return "\n".join(lines) + "\n"

    count_text = (
        "The router stops adding access points to a pin once it has three well separated "
        "ones, so three or more is healthy and fewer means that it ran out of candidates. "
        f"On track counts the points whose x lies on a {TRACK_LAYER} track. pin_access works "
        "out the access points of a cell on its own, once for each master, orientation and "
        "track offset, so a cell in an abutted row has the points it would have apart. The "
        "neighbours come in when the router picks one access pattern for each cell of the "
        "row, and the check fails if a pin is left without one. The router does not refuse "
        "a pattern whose vias conflict with a neighbour's, it only gives it a higher cost, "
        "so such a conflict is not caught here. In the last table, a case is one pin at one "
        "offset in one row.")
    lines += [*textwrap.wrap(count_text, WIDTH), ""]

    cells = setup["cells"]
    phases = sorted({row["row_phase"] for row in rows if row["arrangement"] == "apart"})
    for orientation in ORIENTATIONS:
        lines += [f"Cells apart in {orientation} rows, access points/on track by y phase (um)", ""]
        lines += apart_table(rows, orientation, cells, phases) + [""]

    lines += ["Abutted rows, least access points over the offsets", ""]
    lines += abutted_table(rows, setup["arrangements"]) + [""]

    own = [row for row in rows if row["cell"] in cells]
    lines += ["Least count per pin, over the offsets and y phases", ""]
    lines += pin_table(own, cells) + [""]

    lines += ["Least count per cell, over every row", ""]
    summary = [("cell", "least access points", "cases at the least", "cases with none on track")]
    for cell, least in least_counts(own).items():
        summary.append((cell, str(least["least"]), f"{least['at_least']} of {least['pins']}",
                        f"{least['off_track']} of {least['pins']}"))
    lines += format_table(summary)

    failures = failed_pins(rows)
    lines.append("")
    if failures:
        lines += [failure_line(row) for row in failures] + [""]
        lines.append(f"Result: FAIL, {len(failures)} signal pins have no access point "
                     "or no access pattern.")
    else:
        lines.append("Result: every signal pin has access points and an access pattern.")
    return "\n".join(lines) + "\n"


def failure_line(row):
    problem = "no access point" if row["points"] == 0 else "no access pattern"
    return (f"{row['cell']} pin {row['pin']} has {problem} in the {row_label(row)} "
            f"at offset {row['offset']}")


def read_runs(arguments, statuses):
    """Read the row results of every run, and raise the problems of all runs together."""
    results = {}
    problems = []
    for offset, status in statuses.items():
        folder = os.path.join(arguments.work, f"offset_{offset}")
        if status:
            problems.append(f"offset {offset} run exited with status {status}, "
                            f"log {os.path.join(folder, LOG)}")
            problems += [f"    {line}" for line in run_messages(folder)]
            continue
        for row in row_plan(offset):
            try:
                result = read_row_result(row_file(folder, row["name"]), offset, row)
            except PinAccessError as error:
                problems.append(str(error))
                continue
            results.setdefault(row["name"], {})[offset] = result
    if problems:
        raise PinAccessError("\n".join(problems))
    return results


def report_setup(arguments, commit, changes, plan, results):
    first = {name: runs[0] for name, runs in results.items()}
    apart = [row for row in plan if row["arrangement"] == "apart"]
    phases = {first[row["name"]]["row_phase"] for row in apart}
    step = min(phase for phase in phases if phase > 0)
    abutted = [row for row in plan if row["arrangement"] != "apart"]
    left_out = {}
    for orientation in ORIENTATIONS:
        met = {run["row_phase"] for row in abutted if row["orientation"] == orientation
               for run in results[row["name"]].values()}
        left_out[orientation] = phases - met
    return {
        "command": shlex.join(["python3", *sys.argv]),
        "commit": commit,
        "changes": changes,
        "openroad": first[apart[0]["name"]]["openroad"],
        "lefs": arguments.lefs,
        "phase": first[apart[0]["name"]]["phase"],
        "gap": min(run["gap"] for row in apart for run in results[row["name"]].values()),
        "row_height": first[apart[0]["name"]]["row_y"] / apart[0]["number"],
        "row_pitch": step * ROW_PHASES,
        "cells": first[apart[0]["name"]]["pins"],
        "arrangements": {row["arrangement"]: first[row["name"]]["cells"] for row in abutted},
        "left_out": left_out,
    }


def main():
    arguments = parse_arguments()
    for path in arguments.lefs:
        check_file(path, "cell LEF")
    for what, path in platform_files(arguments.platform).items():
        check_file(path, what)
    if shutil.which("openroad") is None:
        raise PinAccessError("openroad is not on PATH")
    commit, changes = git_state(arguments.report)

    # Runs
    statuses = run_offsets(arguments)
    results = read_runs(arguments, statuses)

    # Report
    plan = row_plan(0)
    rows, errors = collect_rows(plan, results)
    setup = report_setup(arguments, commit, changes, plan, results)
    report = format_report(setup, rows, errors)
    print(report, end="")
    if arguments.report:
        with open(arguments.report, "w", encoding="utf-8") as file:
            file.write(report)

    for line in errors:
        print(f"pin_access: {line}", file=sys.stderr)
    for row in failed_pins(rows):
        print(f"pin_access: {failure_line(row)}", file=sys.stderr)
    return 1 if errors or failed_pins(rows) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PinAccessError as error:
        for line in str(error).splitlines():
            print(f"pin_access: {line}", file=sys.stderr)
        sys.exit(1)
