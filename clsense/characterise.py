"""Characterises the library's cells with ngspice and writes one Liberty file per corner.

Every cell is simulated on the netlist that `signoff extract` writes. For each
cell and corner we write one deck per timing arc, which runs the whole slew and
load grid in one ngspice process, one deck for the pin capacitances, one for the
leakage states and one for each input whose toggling moves no output. A probe
deck of each cell and corner runs first. It sets how long the windows of the
others are and how fast their output edges will be, and ngspice's own error
control then places the time steps. The decks run in a pool of single-threaded
ngspice processes, each in its own folder, and write their waveforms with
wrdata. Delays, slews, charges and energies are measured here from those
waveforms (clsense.measure).

A cell that stores is a flip-flop in Liberty. Its timing view gives the cycle of
input rows that leads to each clock edge, and every clock arc is measured in the
second of two cycles, the first of which stores the other value. The rows are a
step apart, and the step at each load follows from the first slew's row of the
tables, so that row is measured first, again until the step that it gives agrees
with the one that it ran at. Its pins' capacitance and energy come from the rows
of that cycle, and its leakage from the states that a walk through the cycle
reaches.
"""

import argparse
import bisect
import concurrent.futures
import functools
import itertools
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from clsense import kit, liberty
from clsense.measure import MeasureError, delay, read_wrdata, settled, transition, value_at

# five of the kit's seven slew index points, in ns, which the 1.2 V corners use
KIT_SLEWS = [0.0186, 0.0966, 0.3294, 1.263, 2.5074]
SLEW_SHARE = 0.6            # the 20 to 80 % part of a straight ramp
CAPACITANCE_SLEW = KIT_SLEWS[1]
SUPPLIES = ("VDD", "VSS")
LEAD = 0.1                  # ns before the first edge and after the last window
SETTLE_TOLERANCE = 0.02     # share of the supply
MODELS = "libs.tech/ngspice/models/cornerMOSlv.lib"
OPTIONS = ".option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17 trtol=1"

# Each edge gets 1 ns plus 40 ns for every pF of load before the next one starts, which
# is about five output time constants of cl_drv_1 at the slow corner. An output that has
# not settled by then fails the table rather than leave a short delay in it.
SETTLE_BASE = 1.0
SETTLE_PER_PF = 40.0

# Near threshold a cell is tens of times slower, so a probe of each cell and corner
# measures how long its outputs take to settle, in windows 64 times the nominal ones,
# and every window and time step of that cell and corner is stretched by a whole factor
# that leaves a quarter more than the probe's slowest settling.
PROBE_SCALE = 64
SETTLE_MARGIN = 1.25

# ngspice's error control places the points of every edge, and each corner of an input
# ramp is a breakpoint after which it starts again from a tenth of the ramp. An output
# edge that starts in the middle of a slow ramp has no breakpoint, so the longest step
# is an eighth of the fastest output transition that the probe expects at that load.
# trtol=1 in OPTIONS, tighter than ngspice's 7, holds slews to a fraction of a
# picosecond at such steps. The step is also at most a two-hundredth of the window,
# because at a large load the next edge's energy depends on the tail of this one, whose
# current at the window's end is taken as leakage over the whole next window. The probe
# knows no output edge yet and only needs its settling to a quarter, so its step is half
# its input ramp.
STEPS_PER_EDGE = 8
PROBE_STEPS_PER_RAMP = 2
WINDOW_STEPS = 200
SHORTEST_STEP = 0.001       # ns
LEAST_EDGE_POINTS = 4       # samples that a measured 20 to 80 % transition must hold

# A flip-flop's row step follows from the first slew's row of its tables. That row runs first at
# the probe's estimate of the step, and again at each load where the step that it ran at is more
# than a tenth off the one that its figures give. A tenth of the step moves the delay by under 1 %
# (at slow_0p693V_m40C a step a third shorter moved the rise at 1 fF by 2 %).
STEP_AGREEMENT = 0.1
STEP_ROUNDS = 4


class CharacterisationError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    libs: list = field(default_factory=list)
    slews: list = field(default_factory=lambda: list(KIT_SLEWS))


@dataclass
class Cycle:
    """The rows that lead a sequential cell to its clock edge, and the rule of their step.

    Each row is a list of (pin, level), where a data input's level is None until a data state sets it.
    A row lasts delays times the slower output edge's delay plus transitions times its transition, at
    the first slew and the load being measured, and at least least ns. Every move but the measured
    clock edge has a slew of share times the row step at the load slew_load, and at least slew_least.
    """
    rows: list
    delays: float
    transitions: float
    least: float
    share: float
    slew_least: float
    slew_load: float


@dataclass
class FlipFlop:
    clock: str
    next_state: str
    data: list


@dataclass
class CellView:
    name: str
    inputs: list
    outputs: dict
    loads: list
    area: float
    netlist: Path
    ports: list
    flip_flop: FlipFlop = None
    cycle: Cycle = None


@dataclass
class Arc:
    pin: str
    output: str
    positive: bool
    side: dict

    @property
    def when(self):
        return when_text(self.side)

    @property
    def label(self):
        return f"{self.pin}-{self.output}"


@dataclass
class ClockArc:
    """The clock edge that stores a data state, and the edge that it makes at one output."""
    clock: str
    output: str
    rising: bool
    data: dict

    @property
    def when(self):
        return when_text(self.data)

    @property
    def edge(self):
        return "rise" if self.rising else "fall"

    @property
    def label(self):
        return f"{self.clock}-{self.output}-{self.edge}"


@dataclass
class Probe:
    """The window factor of a cell at a corner, and the output transitions that it saw."""
    scale: int
    transitions: dict       # (arc label, when, load) to the faster edge's 20 to 80 % time, in ns
    slowest: dict = field(default_factory=dict)     # (output, rising) to the data state of a clock arc
    delays: dict = field(default_factory=dict)      # as transitions, the clock arcs' delays
    steps: dict = field(default_factory=dict)       # load to the settled row step of a flip-flop, in ns
    first: dict = field(default_factory=dict)       # (output, rising) to the first slew's row of each table


@dataclass
class Job:
    kind: str
    cell: CellView
    corner: Corner
    folder: Path
    arc: Arc = None
    pin: str = None
    side: dict = None
    probe: Probe = None
    points: list = None     # (slew, load) indexes of a clock table, all of them when None
    steps: dict = None      # load to the row step of a flip-flop's transients, in ns
    transients: int = 0
    seconds: float = 0.0
    result: dict = None

    @property
    def scale(self):
        return self.probe.scale if self.probe else 1


# Configuration

def read_configuration(path):
    """Corners and cells of a signoff configuration, with its included files."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no configuration")
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    merged = {"corner": [], "library": data.get("library", {})}
    include = data.get("include")
    for included in ([include] if isinstance(include, str) else include or []):
        with open(included, "rb") as stream:
            merged["corner"] += tomllib.load(stream).get("corner", [])
    merged["corner"] += data.get("corner", [])

    # a corner's entries may be split over the locked file and ours
    corners = {}
    for entry in merged["corner"]:
        name = entry["name"]
        corner = corners.setdefault(name, {})
        for key, value in entry.items():
            if key in corner and corner[key] != value:
                raise CharacterisationError(f"{path}: corner {name} gives {key} twice")
            corner[key] = value
    result = []
    for name, entry in corners.items():
        missing = [key for key in ("process", "vdd", "temp", "lib") if entry.get(key) in (None, "", [])]
        if missing:
            raise CharacterisationError(f"{path}: corner {name} has no {', '.join(missing)}")
        result.append(Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]),
                             list(entry["lib"])))
    cells = merged["library"].get("cells")
    if not cells:
        raise CharacterisationError(f"{path}: no [library] cells")
    return result, list(cells)


def read_slew_index(path, corners):
    """Sets each corner's input slew index from the library's timing view."""
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"{path}: no library timing view")
    with open(path, "rb") as stream:
        index = tomllib.load(stream).get("slews", {})
    names = {corner.name for corner in corners}
    strangers = sorted(set(index) - names)
    if strangers:
        raise CharacterisationError(f"{path}: slews for {', '.join(strangers)}, which is no corner")
    for corner in corners:
        slews = index.get(corner.name)
        if (not isinstance(slews, list) or len(slews) != len(KIT_SLEWS)
                or not all(isinstance(slew, (int, float)) and slew > 0 for slew in slews)
                or slews != sorted(set(slews))):
            raise CharacterisationError(f"{path}: corner {corner.name} needs {len(KIT_SLEWS)} rising slews")
        corner.slews = [float(slew) for slew in slews]
    return corners


FUNCTION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9]*)|([!&|^()]))")


def function_words(function):
    words = [match.group().strip() for match in FUNCTION_TOKEN.finditer(function)]
    if "".join(words) != "".join(function.split()):
        raise CharacterisationError(f"unreadable function {function!r}")
    return words


def function_names(function):
    names = [word for word in function_words(function) if word not in ("!", "&", "|", "^", "(", ")")]
    return list(dict.fromkeys(names))


def evaluate(function, levels):
    """Value of a Liberty function for pin levels of 0 and 1.

    Precedence runs from ! through ^ and & to |, as in the kit's files.
    """
    words = function_words(function)
    position = 0

    def take():
        nonlocal position
        if position >= len(words):
            raise CharacterisationError(f"function {function!r} ends early")
        position += 1
        return words[position - 1]

    def peek():
        return words[position] if position < len(words) else None

    def operand():
        word = take()
        if word == "!":
            return 1 - operand()
        if word == "(":
            value = either()
            if take() != ")":
                raise CharacterisationError(f"function {function!r} lacks a )")
            return value
        if word not in levels:
            raise CharacterisationError(f"function {function!r} names {word!r}, which has no level")
        return int(bool(levels[word]))

    def chain(inner, operator, combine):
        def parse():
            value = inner()
            while peek() == operator:
                take()
                value = combine(value, inner())
            return value
        return parse

    exclusive = chain(operand, "^", lambda a, b: a ^ b)
    both = chain(exclusive, "&", lambda a, b: a & b)
    either = chain(both, "|", lambda a, b: a | b)
    value = either()
    if position != len(words):
        raise CharacterisationError(f"function {function!r} has text after its end")
    return value


def read_ports(netlist, name):
    if not netlist.is_file():
        raise CharacterisationError(f"{netlist}: no extracted netlist; run signoff extract first")
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacterisationError(f"{netlist}: no .subckt {name}")


def lef_area(path, name):
    dbu = 0.001
    try:
        _, macros = kit.read_lef(path, dbu)
    except (OSError, kit.KitError) as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if not macros.get(name, {}).get("size"):
        raise CharacterisationError(f"{path}: no SIZE in the LEF of {name}")
    width, height = macros[name]["size"]
    return round(width * height * dbu * dbu, 4)


def read_cell(name, cells_dir, netlist_dir, lef_dir):
    timing_path = Path(cells_dir) / name / "timing.toml"
    if not timing_path.is_file():
        raise CharacterisationError(f"{timing_path}: no timing view")
    with open(timing_path, "rb") as stream:
        timing = tomllib.load(stream)
    netlist = Path(netlist_dir) / f"{name}.spice"
    ports = read_ports(netlist, name)
    outputs = dict(timing.get("outputs", {}))
    loads = [float(load) for load in timing.get("loads", [])]
    if not outputs or len(loads) != 5 or loads != sorted(loads):
        raise CharacterisationError(f"{timing_path}: needs [outputs] and five rising loads")
    inputs = [port for port in ports if port not in outputs and port not in SUPPLIES]
    flip_flop = read_flip_flop(timing, timing_path, inputs)
    for output, function in outputs.items():
        if output not in ports:
            raise CharacterisationError(f"{timing_path}: output {output} is no port of {netlist}")
        if flip_flop:
            if "".join(function.split()) not in STORED:
                raise CharacterisationError(f"{timing_path}: {output} of a flip-flop is IQ or IQN, not {function!r}")
            continue
        strangers = [pin for pin in function_names(function) if pin not in inputs]
        if strangers:
            raise CharacterisationError(f"{timing_path}: {output} depends on {', '.join(strangers)}, no input")
    cycle = read_cycle(timing.get("cycle"), timing_path, inputs, flip_flop) if flip_flop else None
    area = lef_area(Path(lef_dir) / f"{name}.lef", name)
    return CellView(name, inputs, outputs, loads, area, netlist.resolve(), ports, flip_flop, cycle)


STORED = ("IQ", "IQN")
STEP_RULE = ("delays", "transitions", "least")
SLEW_RULE = ("share", "least", "load")
ROW_WORD = re.compile(r"([A-Za-z_][A-Za-z_0-9]*)(?:=([01]))?")


def read_flip_flop(timing, path, inputs):
    """The clock and next state of a cell that stores, or None for a combinational cell."""
    entry = timing.get("flip_flop")
    if entry is None:
        return None
    clock, next_state = entry.get("clocked_on"), entry.get("next_state")
    if not isinstance(clock, str) or clock not in inputs:
        raise CharacterisationError(f"{path}: clocked_on must name one input of {', '.join(inputs)}")
    if not isinstance(next_state, str):
        raise CharacterisationError(f"{path}: a flip-flop needs a next_state")
    data = function_names(next_state)
    strangers = [pin for pin in data if pin not in inputs or pin == clock]
    if not data or strangers:
        raise CharacterisationError(f"{path}: next_state {next_state!r} must depend on inputs other than {clock}")
    evaluate(next_state, dict.fromkeys(data, 0))
    return FlipFlop(clock, next_state, data)


def read_cycle(entry, path, inputs, flip_flop):
    if not isinstance(entry, dict) or not isinstance(entry.get("rows"), list) or not entry["rows"]:
        raise CharacterisationError(f"{path}: a flip-flop needs [cycle] rows")
    rows, named = [], []
    for text in entry["rows"]:
        if not isinstance(text, str) or not text.split():
            raise CharacterisationError(f"{path}: row {text!r} moves no input")
        row = []
        for word in text.split():
            match = ROW_WORD.fullmatch(word)
            if not match or match.group(1) not in inputs:
                raise CharacterisationError(f"{path}: row {text!r} has {word!r}, which sets no input")
            pin, level = match.group(1), match.group(2)
            if pin in (name for name, _ in row):
                raise CharacterisationError(f"{path}: row {text!r} names {pin} twice")
            if level is None and pin not in flip_flop.data:
                raise CharacterisationError(f"{path}: row {text!r} gives {pin}, no data input, no level")
            if pin == flip_flop.clock and level != "0":
                raise CharacterisationError(f"{path}: row {text!r} raises {pin}, which rises only at the edge")
            row.append((pin, None if level is None else int(level)))
            if level is None:
                named.append(pin)
        rows.append(row)
    if sorted(named) != sorted(flip_flop.data):
        raise CharacterisationError(f"{path}: each of {', '.join(flip_flop.data)} must take its data level in one row")
    figures = []
    for table, names in (("step", STEP_RULE), ("slew", SLEW_RULE)):
        rule = entry.get(table)
        if (not isinstance(rule, dict) or sorted(rule) != sorted(names)
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0
                           for value in rule.values())):
            raise CharacterisationError(f"{path}: [cycle.{table}] needs {', '.join(names)}, each above 0")
        figures += [float(rule[name]) for name in names]
    return Cycle(rows, *figures)


def states(pins):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


def arcs(cell):
    """Every input-to-output arc, with each side state that lets the input move the output."""
    found = []
    for output, function in cell.outputs.items():
        for pin in cell.inputs:
            others = [other for other in cell.inputs if other != pin]
            for side in states(others):
                low = evaluate(function, {**side, pin: 0})
                high = evaluate(function, {**side, pin: 1})
                if low != high:
                    found.append(Arc(pin, output, high == 1, side))
    return found


def clock_arcs(cell):
    """For each data state and output, the clock edge that stores the state from the other one."""
    found = []
    for output, function in cell.outputs.items():
        inverted = "".join(function.split()) == "IQN"
        for data in states(cell.flip_flop.data):
            stored = evaluate(cell.flip_flop.next_state, data)
            found.append(ClockArc(cell.flip_flop.clock, output, bool(stored) != inverted, data))
    return found


def storing(cell, value):
    """The first data state whose clock edge stores value."""
    for data in states(cell.flip_flop.data):
        if evaluate(cell.flip_flop.next_state, data) == value:
            return data
    raise CharacterisationError(f"{cell.name}: no data state stores {value}, so no clock edge moves an output")


def output_levels(cell, stored):
    return {output: stored if "".join(function.split()) == "IQ" else 1 - stored
            for output, function in cell.outputs.items()}


def quiet_states(cell, pin):
    """Side states in which toggling pin moves no output."""
    others = [other for other in cell.inputs if other != pin]
    return [side for side in states(others)
            if all(evaluate(function, {**side, pin: 0}) == evaluate(function, {**side, pin: 1})
                   for function in cell.outputs.values())]


# Decks

def node(port):
    return port.lower()


def pulse(start, ramp_time, width, rising, vdd):
    """Up and back down (or down and back up) with the given ramp, as PWL points in ns."""
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(0.0, low), (start, low), (start + ramp_time, high),
            (start + width, high), (start + width + ramp_time, low)]


def pwl_text(points, digits=6):
    return " ".join(f"{moment * 1e-9:.{digits}g} {level:.6g}" for moment, level in points)


def charge_node(source):
    return f"charge_{source}"


def integrator_lines(source):
    # ngspice integrates the source's current into a 1 F capacitor by the same rule as every
    # other charge in the circuit, so the charge that a load takes balances its C V2 at any
    # step. A sum over the sampled current drifts from it by a few percent of the cell's own
    # energy at the steps used here.
    charge = charge_node(source)
    return [f"f{charge} 0 {charge} {source} 1", f"c{charge} {charge} 0 1", f".ic v({charge})=0"]


def deck_head(cell, corner, title, pdk_root, source="pwl(0 0 1e-9 0)", integrated=()):
    lines = [f"* {title}",
             f".lib {pdk_root}/ihp-sg13g2/{MODELS} mos_{corner.process}",
             f".temp {corner.temp:g}",
             f'.include "{cell.netlist}"',
             f"xcell {' '.join(node(port) for port in cell.ports)} {cell.name}",
             f"vvdd vdd 0 {corner.vdd:g}",
             "vvss vss 0 0"]
    for pin in cell.inputs:
        lines.append(f"v{node(pin)} {node(pin)} 0 {source}")
    for output in cell.outputs:
        lines.append(f"cload_{node(output)} {node(output)} 0 1f")
    for name in integrated:
        lines += integrator_lines(name)
    lines.append(OPTIONS)
    return lines


def control(lines, body):
    # wrdata's default nine digits can print two close time points alike
    return lines + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
                    *body, "quit", ".endc", ".end", ""]


def settle_time(load, scale=1):
    return scale * (SETTLE_BASE + SETTLE_PER_PF * load)


def edge_plan(slew, load, scale=1):
    """Ramp time, edge start and window length of a two-edge transient, in ns."""
    ramp_time = slew / SLEW_SHARE
    window = ramp_time + settle_time(load, scale)
    return ramp_time, LEAD, window


def time_step(expected, window, steps=STEPS_PER_EDGE):
    """Longest step of a transient from the fastest edge expected in it, in ns."""
    step = expected / steps
    if step < SHORTEST_STEP:
        raise CharacterisationError(f"an output transition of {expected:.4g} ns would need a step "
                                    f"under the shortest, {SHORTEST_STEP} ns")
    return min(step, window / WINDOW_STEPS)


def expected_transition(job, load, arcs_in_deck):
    """The fastest output transition that the probe saw for these arcs, at a load between its two, in ns."""
    first, last = job.cell.loads[0], job.cell.loads[-1]
    share = (load - first) / (last - first)
    transitions = job.probe.transitions
    return min(transitions[arc.label, arc.when, first] * (1 - share) + transitions[arc.label, arc.when, last] * share
               for arc in arcs_in_deck)


def transient_lines(sources, loads, stop, step, wave_file, vectors, digits=6):
    lines = []
    for name, points in sources.items():
        lines.append(f"alter @v{node(name)}[pwl] = [ {pwl_text(points, digits)} ]")
    for name, load in loads.items():
        lines.append(f"alter cload_{node(name)} = {load * 1e-12:.6g}")
    lines += [f"tran {step * 1e-9:.6g} {stop * 1e-9:.6g} 0 {step * 1e-9:.6g}",
              f"wrdata {wave_file} {' '.join(vectors)}",
              "destroy all"]
    return lines


def fixed(points):
    # a constant PWL needs two distinct times
    return [(0.0, points[0][1]), (1.0, points[0][1])]


def table_deck(job, pdk_root):
    cell, corner, arc = job.cell, job.corner, job.arc
    body = []
    for i, slew in enumerate(corner.slews):
        for j, load in enumerate(cell.loads):
            ramp_time, start, window = edge_plan(slew, load, job.scale)
            sources = {pin: fixed([(0.0, corner.vdd * level)]) for pin, level in arc.side.items()}
            sources[arc.pin] = pulse(start, ramp_time, window, arc.positive, corner.vdd)
            loads = {output: load for output in cell.outputs}
            vectors = [f"v({node(arc.pin)})", *(f"v({node(output)})" for output in cell.outputs),
                       "i(vvdd)", f"v({charge_node('vvdd')})"]
            step = time_step(expected_transition(job, load, [arc]), window)
            body += transient_lines(sources, loads, start + 2 * window + LEAD, step, f"point_{i}_{j}.txt", vectors)
            job.transients += 1
    title = f"{cell.name} {arc.label} when {arc.when or 'always'} at {corner.name}"
    return control(deck_head(cell, corner, title, pdk_root, integrated=["vvdd"]), body)


def capacitance_deck(job, pdk_root):
    cell, corner = job.cell, job.corner
    body = []
    ramp_time, start, window = edge_plan(CAPACITANCE_SLEW, cell.loads[0], job.scale)
    step = time_step(expected_transition(job, cell.loads[0], arcs(cell)), window)
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for k, side in enumerate(states(others)):
            sources = {other: fixed([(0.0, corner.vdd * level)]) for other, level in side.items()}
            sources[pin] = pulse(start, ramp_time, window, True, corner.vdd)
            loads = {output: cell.loads[0] for output in cell.outputs}
            body += transient_lines(sources, loads, start + 2 * window + LEAD, step, f"pin_{pin}_{k}.txt",
                                    [f"v({node(pin)})", f"v({charge_node('v' + node(pin))})"])
            job.transients += 1
    title = f"{cell.name} pin capacitance at {corner.name}"
    integrated = [f"v{node(pin)}" for pin in cell.inputs]
    return control(deck_head(cell, corner, title, pdk_root, integrated=integrated), body)


def leakage_deck(job, pdk_root):
    cell, corner = job.cell, job.corner
    body = []
    for k, levels in enumerate(states(cell.inputs)):
        for pin in cell.inputs:
            body.append(f"alter v{node(pin)} dc = {corner.vdd * levels[pin]:g}")

        # every source counts, so that the gate leakage of a high input is included
        drawn = " + ".join([f"{corner.vdd:g} * i(vvdd)"]
                           + [f"{corner.vdd * levels[pin]:g} * i(v{node(pin)})" for pin in cell.inputs])
        body += ["op", f"let supply = {drawn}", f'echo "leakage {k} $&supply"', "destroy all"]
    title = f"{cell.name} leakage at {corner.name}"
    return control(deck_head(cell, corner, title, pdk_root, source="dc 0"), body)


def quiet_deck(job, pdk_root):
    cell, corner = job.cell, job.corner
    body = []
    for i, slew in enumerate(corner.slews):
        ramp_time, start, window = edge_plan(slew, cell.loads[0], job.scale)
        sources = {pin: fixed([(0.0, corner.vdd * level)]) for pin, level in job.side.items()}
        sources[job.pin] = pulse(start, ramp_time, window, True, corner.vdd)
        loads = {output: cell.loads[0] for output in cell.outputs}
        step = time_step(expected_transition(job, cell.loads[0], arcs(cell)), window)
        body += transient_lines(sources, loads, start + 2 * window + LEAD, step, f"quiet_{i}.txt",
                                [f"v({node(job.pin)})", "i(vvdd)", f"v({charge_node('vvdd')})"])
        job.transients += 1
    title = f"{cell.name} {job.pin} moving no output at {corner.name}"
    return control(deck_head(cell, corner, title, pdk_root, integrated=["vvdd"]), body)


def probe_points(cell):
    return [(arc, load) for arc in arcs(cell) for load in (cell.loads[0], cell.loads[-1])]


def probe_deck(job, pdk_root):
    cell, corner = job.cell, job.corner
    body = []
    for k, (arc, load) in enumerate(probe_points(cell)):
        ramp_time, start, window = edge_plan(corner.slews[-1], load, PROBE_SCALE)
        sources = {pin: fixed([(0.0, corner.vdd * level)]) for pin, level in arc.side.items()}
        sources[arc.pin] = pulse(start, ramp_time, window, arc.positive, corner.vdd)
        body += transient_lines(sources, {output: load for output in cell.outputs}, start + 2 * window + LEAD,
                                time_step(ramp_time, window, PROBE_STEPS_PER_RAMP), f"probe_{k}.txt",
                                [f"v({node(output)})" for output in cell.outputs])
        job.transients += 1
    return control(deck_head(cell, corner, f"{cell.name} settling probe at {corner.name}", pdk_root), body)


# Decks of cells that store

# The moves of a cell that stores come after a walk of hundreds of ns, where six digits would place
# a clock ramp up to half a ps early, and the leakage taken at its start would fall inside it.
MOVE_DIGITS = 12


def row_ramp(cell, steps):
    """Ramp of every move but the measured clock edge, in ns, from the row step at the rows' load
    along a straight line between the loads of steps."""
    cycle, loads = cell.cycle, sorted(steps)
    if len(loads) < 2:
        raise CharacterisationError(f"{cell.name}: the rows' slew needs the row step at two loads or more")
    low = min(max(bisect.bisect(loads, cycle.slew_load) - 1, 0), len(loads) - 2)
    near, far = loads[low], loads[low + 1]
    step = steps[near] + (steps[far] - steps[near]) * (cycle.slew_load - near) / (far - near)
    return max(cycle.slew_least, cycle.share * step) / SLEW_SHARE


def step_rule(cell, figures):
    """The row step that the (delay, transition) of each output edge gives, in ns."""
    cycle = cell.cycle
    return max([cycle.least] + [cycle.delays * delay + cycle.transitions * edge for delay, edge in figures])


def least_steps(cell):
    return dict.fromkeys(cell.loads, cell.cycle.least)


def estimated_steps(cell, probe):
    """The row step at each load from the probe's slowest data states, along a straight line
    between its two loads."""
    first, last = cell.loads[0], cell.loads[-1]
    steps = {}
    for load in cell.loads:
        share = (load - first) / (last - first)
        figures = []
        for (output, rising), data in probe.slowest.items():
            arc = ClockArc(cell.flip_flop.clock, output, rising, data)
            ends = [[found[arc.label, arc.when, load] for load in (first, last)]
                    for found in (probe.delays, probe.transitions)]
            figures.append(tuple(low * (1 - share) + high * share for low, high in ends))
        steps[load] = step_rule(cell, figures)
    return steps


@dataclass
class Window:
    begin: float    # time of the cycle's first row, in ns
    edge: float     # start of the clock ramp
    ramp: float
    end: float


def clock_plan(cell, corner, cycles, slew, load, steps, scale=1):
    """Moves of a transient that walks one cycle for each data state of cycles, its rows a step of
    steps apart, the last one's clock edge at the given slew, and the window of each clock edge, in ns.

    A move is (pin, level, start of its ramp, ramp). As in signoff's vectors, the moves of a row are
    centred on the row's time, and so is the clock edge of every cycle but the last, which comes a
    step after the last row. The last clock edge reaches 50 % a step and a whole ramp after that row,
    where signoff places the edge that it measures.
    """
    step, quick = steps[load], row_ramp(cell, steps)
    if step < 2 * quick:
        raise CharacterisationError(f"{cell.name}: a row step of {step:.4g} ns at {corner.name} is shorter than "
                                    f"two input ramps of {quick:.4g} ns")
    moves, windows, start = [], [], LEAD
    for k, data in enumerate(cycles):
        measured = k == len(cycles) - 1
        ramp = slew / SLEW_SHARE if measured else quick
        for i, row in enumerate(cell.cycle.rows):
            moves += [(pin, data[pin] if level is None else level, start + i * step - quick / 2, quick)
                      for pin, level in row]
        edge = start + len(cell.cycle.rows) * step + (ramp / 2 if measured else -ramp / 2)
        moves.append((cell.flip_flop.clock, 1, edge, ramp))
        end = edge + ramp + settle_time(load, scale)
        windows.append(Window(start, edge, ramp, end))
        start = end
    return moves, windows


def changes(moves):
    """The moves that change their pin's level, every pin starting from 0."""
    levels, found = {}, []
    for move in sorted(moves, key=lambda move: move[2]):
        if move[1] != levels.get(move[0], 0):
            levels[move[0]] = move[1]
            found.append(move)
    return found


def move_sources(cell, moves, vdd):
    sources = {pin: [(0.0, 0.0)] for pin in cell.inputs}
    for pin, level, begin, ramp in changes(moves):
        sources[pin] += [(begin, (1 - level) * vdd), (begin + ramp, level * vdd)]
    return {pin: points if len(points) > 1 else fixed(points) for pin, points in sources.items()}


def cycles_of(cell, arc):
    """A cycle that stores the other value, then the arc's own."""
    return [storing(cell, 1 - evaluate(cell.flip_flop.next_state, arc.data)), arc.data]


def clock_probe_points(cell):
    return [(arc, load) for arc in clock_arcs(cell) for load in (cell.loads[0], cell.loads[-1])]


def clock_probe_deck(job, pdk_root):
    cell, corner = job.cell, job.corner
    body = []
    for k, (arc, load) in enumerate(clock_probe_points(cell)):
        moves, windows = clock_plan(cell, corner, cycles_of(cell, arc), corner.slews[0], load, job.steps,
                                    PROBE_SCALE)
        # The clock ramps at the first slew but the step is the combinational probe's, from the last
        # one, because a step of half the first slew's ramp over the whole probe window costs ten
        # times as long, and ngspice's error control places the points of the edge itself.
        last = windows[-1]
        step = time_step(corner.slews[-1] / SLEW_SHARE, last.end - last.edge, PROBE_STEPS_PER_RAMP)
        body += transient_lines(move_sources(cell, moves, corner.vdd), {output: load for output in cell.outputs},
                                last.end + LEAD, step, f"probe_{k}.txt",
                                [f"v({node(arc.clock)})", *(f"v({node(output)})" for output in cell.outputs)],
                                MOVE_DIGITS)
        job.transients += 1
    return control(deck_head(cell, corner, f"{cell.name} settling probe at {corner.name}", pdk_root), body)


def table_points(job):
    if job.points is not None:
        return job.points
    return [(i, j) for i in range(len(job.corner.slews)) for j in range(len(job.cell.loads))]


def clock_table_deck(job, pdk_root):
    cell, corner, arc = job.cell, job.corner, job.arc
    body = []
    for i, j in table_points(job):
        slew, load = corner.slews[i], cell.loads[j]
        moves, windows = clock_plan(cell, corner, cycles_of(cell, arc), slew, load, job.steps, job.scale)
        last = windows[-1]
        step = time_step(expected_transition(job, load, [arc]), last.end - last.edge)
        vectors = [f"v({node(arc.clock)})", *(f"v({node(output)})" for output in cell.outputs),
                   "i(vvdd)", f"v({charge_node('vvdd')})"]
        body += transient_lines(move_sources(cell, moves, corner.vdd), {output: load for output in cell.outputs},
                                last.end + LEAD, step, f"point_{i}_{j}.txt", vectors, MOVE_DIGITS)
        job.transients += 1
    title = f"{cell.name} {arc.label} from {arc.when} at {corner.name}"
    return control(deck_head(cell, corner, title, pdk_root, integrated=["vvdd"]), body)


def cycle_deck(job, pdk_root):
    """Two equal cycles of each data state, so that no output moves in the second, whose moves give
    each input's capacitance and energy."""
    cell, corner = job.cell, job.corner
    load = cell.loads[0]
    body = []
    vectors = [*(f"v({node(pin)})" for pin in cell.inputs), *(f"v({node(output)})" for output in cell.outputs),
               *(f"v({charge_node('v' + node(pin))})" for pin in cell.inputs), "i(vvdd)", f"v({charge_node('vvdd')})"]
    for k, data in enumerate(states(cell.flip_flop.data)):
        moves, windows = clock_plan(cell, corner, [data, data], corner.slews[0], load, job.steps, job.scale)
        last = windows[-1]
        step = time_step(expected_transition(job, load, clock_arcs(cell)), last.end - last.edge)
        body += transient_lines(move_sources(cell, moves, corner.vdd), {output: load for output in cell.outputs},
                                last.end + LEAD, step, f"cycle_{k}.txt", vectors, MOVE_DIGITS)
        job.transients += 1
    integrated = ["vvdd"] + [f"v{node(pin)}" for pin in cell.inputs]
    return control(deck_head(cell, corner, f"{cell.name} cycles at {corner.name}", pdk_root, integrated=integrated),
                   body)


def leakage_walk(cell):
    """Data states of a walk that takes every data state from both stored values, so that it reaches
    every state of the cycle. Where no such step is left from the value now stored, it stores the other."""
    data_states = list(states(cell.flip_flop.data))
    left = [(value, data) for value in (0, 1) for data in data_states]
    walk = [storing(cell, 0)]
    stored = 0
    while left:
        data = next((data for value, data in left if value == stored), None)
        if data is None:
            data = storing(cell, 1 - stored)
        else:
            left.remove((stored, data))
        walk.append(data)
        stored = evaluate(cell.flip_flop.next_state, data)
    return walk


def leakage_stops(cell, windows, walk, steps):
    """The first time of each distinct state of the walk, with its input and output levels, in ns.

    A state is taken at the end of its row, just before the next row's ramps start, and a clock edge's
    state at the end of its window. The first cycle starts from an unknown stored value and is skipped.
    """
    step, quick = steps[cell.loads[0]], row_ramp(cell, steps)
    clock, found = cell.flip_flop.clock, {}
    levels = dict.fromkeys(cell.inputs, 0)
    stored = None
    for k, (data, window) in enumerate(zip(walk, windows)):
        for i, row in enumerate(cell.cycle.rows):
            levels |= {pin: data[pin] if level is None else level for pin, level in row}
            moment = window.begin + (i + 1) * step - quick
            if k:
                found.setdefault(tuple(levels.values()) + (stored,),
                                 (moment, dict(levels), output_levels(cell, stored)))
        levels[clock] = 1
        stored = evaluate(cell.flip_flop.next_state, data)
        if k:
            found.setdefault(tuple(levels.values()) + (stored,),
                             (window.end - quick, dict(levels), output_levels(cell, stored)))
    return sorted(found.values(), key=lambda stop: stop[0])


def walk_plan(job):
    """Moves and clock windows of the leakage walk, and its stops."""
    cell, corner = job.cell, job.corner
    walk = leakage_walk(cell)
    moves, windows = clock_plan(cell, corner, walk, corner.slews[0], cell.loads[0], job.steps, job.scale)
    return moves, windows, leakage_stops(cell, windows, walk, job.steps)


def state_walk_deck(job, pdk_root):
    """The walk, stopped at each state to save every node's voltage for the operating points."""
    cell, corner = job.cell, job.corner
    moves, windows, stops = walk_plan(job)
    step = time_step(row_ramp(cell, job.steps), windows[-1].end - windows[-1].edge, PROBE_STEPS_PER_RAMP)
    body = [f"alter @v{node(pin)}[pwl] = [ {pwl_text(points, MOVE_DIGITS)} ]"
            for pin, points in move_sources(cell, moves, corner.vdd).items()]
    body += [f"alter cload_{node(output)} = {cell.loads[0] * 1e-12:.6g}" for output in cell.outputs]
    body += [f"stop when time = {moment * 1e-9:.9g}" for moment, _, _ in stops]
    body.append(f"tran {step * 1e-9:.6g} {(stops[-1][0] + LEAD) * 1e-9:.6g} 0 {step * 1e-9:.6g}")
    for k in range(len(stops)):
        body += [f"wrnodev state_{k}.nodes", "resume"]
    job.transients += 1
    return control(deck_head(cell, corner, f"{cell.name} walk through its states at {corner.name}", pdk_root), body)


NODE_LINE = re.compile(r"^\.ic v\((\S+)\)\s*=\s*(\S+)")


def state_nets(cell, k):
    return {port: f"{node(port)}_{k}" for port in cell.ports} | {"VSS": "0"}


def state_leakage_lines(job, pdk_root):
    """Every state of the walk in its own copy of the cell, solved in one operating point from the
    node voltages that the walk saved, since a stored state has a metastable solution too."""
    cell, corner = job.cell, job.corner
    lines = [f"* {cell.name} leakage of each state at {corner.name}",
             f".lib {pdk_root}/ihp-sg13g2/{MODELS} mos_{corner.process}",
             f".temp {corner.temp:g}",
             f'.include "{cell.netlist}"']
    body = ["op"]
    for k, (_, levels, outputs) in enumerate(walk_plan(job)[2]):
        nets = state_nets(cell, k)
        lines += [f"xcell{k} {' '.join(nets[port] for port in cell.ports)} {cell.name}",
                  f"vvdd_{k} {nets['VDD']} 0 {corner.vdd:g}"]
        lines += [f"v{nets[pin]} {nets[pin]} 0 {corner.vdd * levels[pin]:g}" for pin in cell.inputs]
        saved = job.folder / f"state_{k}.nodes"
        if not saved.is_file():
            raise CharacterisationError(f"{saved}: the walk saved no node voltages")
        for line in saved.read_text().splitlines():
            match = NODE_LINE.match(line.strip())
            if match and match.group(1).startswith("xcell."):
                lines.append(f".nodeset v(xcell{k}.{match.group(1)[6:]})={match.group(2)}")
            elif match and match.group(1) in {node(output): output for output in cell.outputs}:
                lines.append(f".nodeset v({match.group(1)}_{k})={match.group(2)}")
        drawn = " + ".join([f"{corner.vdd:g} * i(vvdd_{k})"]
                           + [f"{corner.vdd * levels[pin]:g} * i(v{nets[pin]})" for pin in cell.inputs])
        body += [f"let supply = {drawn}", f'echo "leakage {k} $&supply"']
        for output in cell.outputs:
            body += [f"let level = v({nets[output]})", f'echo "level {k} {output} $&level"']

    # The transients' OPTIONS are left out, because with their reltol of 1e-4 the operating point of
    # these copies ends nanoamperes off at the reduced supply. When Newton's 100 iterations run out,
    # ngspice falls back to gmin stepping, which forgets the nodesets and lands on the metastable
    # point, so it gets ten times as many.
    lines.append(".option itl1=1000")
    return control(lines, body)


DECKS = {"probe": probe_deck, "table": table_deck, "capacitance": capacitance_deck, "leakage": leakage_deck,
         "quiet": quiet_deck, "clock_probe": clock_probe_deck, "first_row": clock_table_deck, "clock": clock_table_deck,
         "cycle": cycle_deck, "state_leakage": state_walk_deck}


# Measurements

def edge_energy(wave, vdd, begin, end, quiet=None):
    """Energy drawn from VDD between begin and end, less the leakage at begin or at quiet, in pJ."""
    times = wave.time
    charge = wave[f"v({charge_node('vvdd')})"]
    drawn = value_at(times, charge, begin) - value_at(times, charge, end)
    leakage = -value_at(times, wave["i(vvdd)"], begin if quiet is None else quiet)
    return vdd * (drawn - leakage * (end - begin)) * 1e12


def settling_time(times, values, target, tolerance, begin, end):
    """Time after begin at which the waveform last leaves the band around target before end."""
    settled(times, values, target, tolerance, end)
    last = begin
    for moment, value in zip(times, values):
        if begin < moment <= end and abs(value - target) > tolerance:
            last = moment
    return last - begin


def window_scale(settling, load):
    """The least whole factor of the nominal window that covers the margin over a settling time in ns."""
    return max(1, math.ceil(round(SETTLE_MARGIN * settling / settle_time(load), 6)))


def measure_probe(job):
    """The window factor of a cell at a corner, from the slowest settling of any output, and the
    faster transition of each arc's output at each probed load."""
    vdd = job.corner.vdd
    scale = 1
    transitions = {}
    for k, (arc, load) in enumerate(probe_points(job.cell)):
        wave = read_wrdata(job.folder / f"probe_{k}.txt")
        ramp_time, start, window = edge_plan(job.corner.slews[-1], load, PROBE_SCALE)
        edges = [(start, start + window), (start + window, start + 2 * window)]
        for output in job.cell.outputs:
            values = wave[f"v({node(output)})"]
            for begin, end in edges:
                before, after = (value_at(wave.time, values, moment * 1e-9) for moment in (begin, end))
                if abs(after - before) <= vdd / 2:
                    continue
                rail = vdd if after > before else 0.0
                try:
                    settling = settling_time(wave.time, values, rail, SETTLE_TOLERANCE * vdd,
                                             (begin + ramp_time) * 1e-9, end * 1e-9)
                except MeasureError as error:
                    raise MeasureError(f"{output} does not settle within the probe: {error}") from None
                scale = max(scale, window_scale(settling * 1e9, load))
                if output == arc.output:
                    edge = transition(wave.time, values, vdd, after > before, begin * 1e-9) * 1e9
                    key = (arc.label, arc.when, load)
                    transitions[key] = min(edge, transitions.get(key, edge))
        if (arc.label, arc.when, load) not in transitions:
            raise MeasureError(f"{arc.output} does not switch in the probe of {arc.label} at {load:g} pF")
    return Probe(scale, transitions)


def measure_table(job):
    cell, corner, arc = job.cell, job.corner, job.arc
    vdd = corner.vdd
    names = ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")
    result = {name: [[None] * len(cell.loads) for _ in corner.slews] for name in names}
    for i, slew in enumerate(corner.slews):
        for j, load in enumerate(cell.loads):
            wave = read_wrdata(job.folder / f"point_{i}_{j}.txt")
            ramp_time, start, window = edge_plan(slew, load, job.scale)
            times = wave.time
            stimulus, response = wave[f"v({node(arc.pin)})"], wave[f"v({node(arc.output)})"]
            begin, middle, end = start * 1e-9, (start + window) * 1e-9, (start + 2 * window) * 1e-9
            settled(times, response, 0.0, SETTLE_TOLERANCE * vdd, begin)
            settled(times, response, vdd, SETTLE_TOLERANCE * vdd, middle)
            settled(times, response, 0.0, SETTLE_TOLERANCE * vdd, end)
            result["cell_rise"][i][j] = delay(times, stimulus, response, vdd, arc.positive, True, begin) * 1e9
            result["rise_transition"][i][j] = transition(times, response, vdd, True, begin,
                                                         least_points=LEAST_EDGE_POINTS) * 1e9
            result["cell_fall"][i][j] = delay(times, stimulus, response, vdd, not arc.positive, False,
                                              middle) * 1e9
            result["fall_transition"][i][j] = transition(times, response, vdd, False, middle,
                                                         least_points=LEAST_EDGE_POINTS) * 1e9
            result["rise_power"][i][j] = shared_energy(wave, cell, vdd, load, begin, middle)
            result["fall_power"][i][j] = shared_energy(wave, cell, vdd, load, middle, end)
    return result


def shared_energy(wave, cell, vdd, load, begin, end):
    """Internal energy of one edge for each output that it switches, in pJ.

    Every output that rises charges its load from VDD, and that charge is the
    net's switching power, not the cell's. Where one input edge switches two
    outputs (D of a driver while CLK is high), each of the two arcs takes half of
    the rest, so that a power tool summing both arcs counts it once.
    """
    energy = edge_energy(wave, vdd, begin, end)
    switched = 0
    for output in cell.outputs:
        values = wave[f"v({node(output)})"]
        before, after = value_at(wave.time, values, begin), value_at(wave.time, values, end)
        if abs(after - before) > vdd / 2:
            switched += 1
            if after > before:
                energy -= load * vdd * vdd
    if switched == 0:
        raise MeasureError(f"no output switches between {begin:.4g} and {end:.4g} s")
    return energy / switched


def measure_capacitance(job):
    cell, corner = job.cell, job.corner
    vdd = corner.vdd
    ramp_time, start, window = edge_plan(CAPACITANCE_SLEW, cell.loads[0], job.scale)
    begin, middle, end = start * 1e-9, (start + window) * 1e-9, (start + 2 * window) * 1e-9
    result = {}
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        rises, falls = [], []
        for k, _ in enumerate(states(others)):
            wave = read_wrdata(job.folder / f"pin_{pin}_{k}.txt")
            charge = [value_at(wave.time, wave[f"v({charge_node('v' + node(pin))})"], moment)
                      for moment in (begin, middle, end)]
            settled(wave.time, wave[f"v({node(pin)})"], vdd, SETTLE_TOLERANCE * vdd, middle)

            # the source's current flows into its positive node, so charge delivered to the pin is negative
            rises.append((charge[0] - charge[1]) / vdd * 1e12)
            falls.append((charge[2] - charge[1]) / vdd * 1e12)
        if min(rises + falls) <= 0:
            raise CharacterisationError(f"{cell.name} {pin} at {corner.name}: a charge of zero or less")
        result[pin] = {"rise": rises, "fall": falls}
    return result


LEAKAGE_LINE = re.compile(r"^leakage (\d+) (\S+)\s*$")


def leakage_lines(job, log_text, count):
    """Current drawn in each of count states, from the log's leakage lines, in A."""
    found = {}
    for line in log_text.splitlines():
        match = LEAKAGE_LINE.match(line.strip())
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise CharacterisationError(f"{job.folder}: unreadable leakage line {line!r}") from None
    if sorted(found) != list(range(count)):
        raise CharacterisationError(f"{job.folder}: {len(found)} leakage states of {count} in the log")
    return found


def measure_leakage(job, log_text):
    expected = list(states(job.cell.inputs))
    found = leakage_lines(job, log_text, len(expected))

    # pW drawn from the supply and the inputs
    return [(levels, -found[k] * 1e12) for k, levels in enumerate(expected)]


def measure_quiet(job):
    vdd = job.corner.vdd
    rises, falls = [], []
    for i, slew in enumerate(job.corner.slews):
        wave = read_wrdata(job.folder / f"quiet_{i}.txt")
        ramp_time, start, window = edge_plan(slew, job.cell.loads[0], job.scale)
        begin, middle, end = start * 1e-9, (start + window) * 1e-9, (start + 2 * window) * 1e-9
        rises.append(edge_energy(wave, vdd, begin, middle))
        falls.append(edge_energy(wave, vdd, middle, end))
    return {"rise_power": rises, "fall_power": falls}


# Measurements of cells that store

def slowest_state(delays):
    """The data state whose delays, summed over the probe's loads, are the greatest.

    delays is a list of (data state, delays), and the first of equal states is taken.
    """
    if not delays:
        raise CharacterisationError("no data state to choose from")
    return max(delays, key=lambda item: sum(item[1]))[0]


def measure_clock_probe(job):
    """The window factor from the slowest settling of any clock edge, the transition and delay of each
    arc's edge, and for each edge of each output the data state whose delay is the greatest.

    The probe runs at the first slew, because an output whose clock ramps slowly has mostly settled
    by the end of the ramp, from which the settling is counted.
    """
    cell, corner, vdd = job.cell, job.corner, job.corner.vdd
    tolerance = SETTLE_TOLERANCE * vdd
    points = clock_probe_points(cell)
    scale, transitions, delays = 1, {}, {}
    for k, (arc, load) in enumerate(points):
        wave = read_wrdata(job.folder / f"probe_{k}.txt")
        cycles = cycles_of(cell, arc)
        _, windows = clock_plan(cell, corner, cycles, corner.slews[0], load, job.steps, PROBE_SCALE)
        values = wave[f"v({node(arc.output)})"]
        for data, window in zip(cycles, windows):
            rail = vdd * output_levels(cell, evaluate(cell.flip_flop.next_state, data))[arc.output]
            try:
                settling = settling_time(wave.time, values, rail, tolerance, (window.edge + window.ramp) * 1e-9,
                                         window.end * 1e-9)
            except MeasureError as error:
                raise MeasureError(f"{arc.output} does not {'rise' if rail else 'fall'} after {arc.clock} in the probe "
                                   f"of {when_text(data)} at {load:g} pF: {error}") from None
            scale = max(scale, window_scale(settling * 1e9, load))
        begin = windows[-1].edge * 1e-9
        transitions[arc.label, arc.when, load] = transition(wave.time, values, vdd, arc.rising, begin) * 1e9
        delays[arc.label, arc.when, load] = delay(wave.time, wave[f"v({node(arc.clock)})"], values, vdd, True,
                                                  arc.rising, begin) * 1e9
    slowest = {}
    for output, rising in dict.fromkeys((arc.output, arc.rising) for arc, _ in points):
        candidates = [(arc.data, [delays[arc.label, arc.when, load] for load in (cell.loads[0], cell.loads[-1])])
                      for arc in clock_arcs(cell) if (arc.output, arc.rising) == (output, rising)]
        slowest[output, rising] = slowest_state(candidates)
    return Probe(scale, transitions, slowest, delays)


def measure_clock_table(job):
    cell, corner, arc = job.cell, job.corner, job.arc
    vdd = corner.vdd
    tolerance = SETTLE_TOLERANCE * vdd
    names = (f"cell_{arc.edge}", f"{arc.edge}_transition", f"{arc.edge}_power")
    result = {name: [[None] * len(cell.loads) for _ in corner.slews] for name in names}
    for i, j in table_points(job):
        slew, load = corner.slews[i], cell.loads[j]
        wave = read_wrdata(job.folder / f"point_{i}_{j}.txt")
        _, windows = clock_plan(cell, corner, cycles_of(cell, arc), slew, load, job.steps, job.scale)
        begin, end = windows[-1].edge * 1e-9, windows[-1].end * 1e-9
        times, clock, response = wave.time, wave[f"v({node(arc.clock)})"], wave[f"v({node(arc.output)})"]
        settled(times, response, 0.0 if arc.rising else vdd, tolerance, begin)
        settled(times, response, vdd if arc.rising else 0.0, tolerance, end)
        result[names[0]][i][j] = delay(times, clock, response, vdd, True, arc.rising, begin) * 1e9
        result[names[1]][i][j] = transition(times, response, vdd, arc.rising, begin,
                                            least_points=LEAST_EDGE_POINTS) * 1e9
        result[names[2]][i][j] = shared_energy(wave, cell, vdd, load, begin, end)
    return result


def measure_cycle(job):
    """Charge over swing and energy of every input move of the second of two equal cycles.

    A move's energy is all that VDD gives until the next row starts, or to the end of the clock
    edge's window. The inputs that move in one row each take the whole of it, because signoff's
    arcs check compares each pin with the energy of a row that moves it. A power tool that adds up
    the precharge row's pins therefore counts that row's energy once for each of them.
    """
    cell, corner = job.cell, job.corner
    vdd = corner.vdd
    found = {pin: {"rise": [], "fall": [], "rise_power": [], "fall_power": []} for pin in cell.inputs}
    for k, data in enumerate(states(cell.flip_flop.data)):
        wave = read_wrdata(job.folder / f"cycle_{k}.txt")
        moves, windows = clock_plan(cell, corner, [data, data], corner.slews[0], cell.loads[0], job.steps, job.scale)
        quick = row_ramp(cell, job.steps)
        moved = [move for move in changes(moves) if move[2] > windows[0].end - quick]
        stored = output_levels(cell, evaluate(cell.flip_flop.next_state, data))
        for output, level in stored.items():
            settled(wave.time, wave[f"v({node(output)})"], vdd * level, SETTLE_TOLERANCE * vdd, windows[-1].end * 1e-9)
        # A row is shorter than the tail of the one before, so the leakage is taken where the first
        # cycle has settled.
        quiet = (windows[0].end - quick) * 1e-9
        starts = sorted({move[2] for move in moved})
        for begin, end in zip(starts, starts[1:] + [windows[-1].end]):
            together = [move for move in moved if move[2] == begin]
            energy = edge_energy(wave, vdd, begin * 1e-9, end * 1e-9, quiet)
            for pin, level, _, _ in together:
                charge = wave[f"v({charge_node('v' + node(pin))})"]
                drawn = value_at(wave.time, charge, end * 1e-9) - value_at(wave.time, charge, begin * 1e-9)

                # the source's current flows into its positive node, so charge delivered to the pin is negative
                edge = "rise" if level else "fall"
                found[pin][edge].append((-drawn if level else drawn) / vdd * 1e12)
                found[pin][f"{edge}_power"].append(energy)
    for pin, figures in found.items():
        if not figures["rise"] or not figures["fall"]:
            raise CharacterisationError(f"{cell.name} {pin} at {corner.name}: the cycle moves it one way or not at all")
        if min(figures["rise"] + figures["fall"]) <= 0:
            raise CharacterisationError(f"{cell.name} {pin} at {corner.name}: a charge of zero or less")
    return found


LEVEL_LINE = re.compile(r"^level (\d+) (\S+) (\S+)\s*$")


def measure_state_leakage(job, log_text):
    """pW drawn from the supply and the inputs in every state whose operating point holds its outputs."""
    cell, vdd = job.cell, job.corner.vdd
    stops = walk_plan(job)[2]
    powers = leakage_lines(job, log_text, len(stops))
    levels = {}
    for line in log_text.splitlines():
        match = LEVEL_LINE.match(line.strip())
        if match:
            try:
                levels[int(match.group(1)), match.group(2)] = float(match.group(3))
            except ValueError:
                raise CharacterisationError(f"{job.folder}: unreadable level line {line!r}") from None
    found = []
    for k, (_, inputs, outputs) in enumerate(stops):
        if any((k, output) not in levels for output in outputs):
            raise CharacterisationError(f"{job.folder}: no level of {', '.join(outputs)} in state {k}")
        if all(abs(levels[k, output] - vdd * level) <= SETTLE_TOLERANCE * vdd for output, level in outputs.items()):
            found.append((inputs | outputs, -powers[k] * 1e12))
    if not found:
        raise CharacterisationError(f"{job.folder}: no operating point of {cell.name} holds its outputs")
    return found


# Running

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b", re.I)


def spiceinit_lines(pdk_root):
    osdi = sorted(Path(pdk_root, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise CharacterisationError(f"{pdk_root}: no OSDI models of ihp-sg13g2")
    return ["set num_threads=1", *(f"osdi '{path}'" for path in osdi), ""]


def run_ngspice(folder, lines, pdk_root, ngspice="ngspice"):
    """Runs one deck in its own folder and returns the log, failing on an error line or exit status."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(spiceinit_lines(pdk_root)))
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "deck.sp").write_text("\n".join(lines))
    completed = subprocess.run([ngspice, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log_text = completed.stdout + completed.stderr
    (folder / "ngspice.log").write_text(log_text)
    errors = [line for line in log_text.splitlines() if ERROR_LINE.match(line)]
    if completed.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit status {completed.returncode}"
        raise CharacterisationError(f"{folder}: ngspice failed: {reason}")
    return log_text


def run_job(job, pdk_root, ngspice="ngspice"):
    lines = DECKS[job.kind](job, pdk_root)
    start = time.monotonic()
    try:
        log_text = run_ngspice(job.folder, lines, pdk_root, ngspice)
        if job.kind == "state_leakage":
            log_text = run_ngspice(job.folder / "operating_point", state_leakage_lines(job, pdk_root), pdk_root,
                                   ngspice)
    finally:
        job.seconds = time.monotonic() - start
    try:
        if job.kind == "probe":
            job.result = measure_probe(job)
        elif job.kind == "table":
            job.result = measure_table(job)
        elif job.kind == "capacitance":
            job.result = measure_capacitance(job)
        elif job.kind == "leakage":
            job.result = measure_leakage(job, log_text)
        elif job.kind == "quiet":
            job.result = measure_quiet(job)
        elif job.kind == "clock_probe":
            job.result = measure_clock_probe(job)
        elif job.kind in ("clock", "first_row"):
            job.result = measure_clock_table(job)
        elif job.kind == "cycle":
            job.result = measure_cycle(job)
        else:
            job.result = measure_state_leakage(job, log_text)
    except MeasureError as error:
        raise CharacterisationError(f"{job.folder}: {error}") from None
    return job


def plan_probes(cells, corners, work):
    return [Job("clock_probe" if cell.flip_flop else "probe", cell, corner,
                Path(work) / corner.name / cell.name / "probe", steps=least_steps(cell) if cell.flip_flop else None)
            for corner in corners for cell in cells]


def first_row_jobs(cell, corner, base, probe, steps, loads, round_number):
    """A job for each edge of each output, from its slowest data state, over the first slew at loads."""
    points = [(0, cell.loads.index(load)) for load in loads]
    jobs = []
    for (output, rising), data in probe.slowest.items():
        arc = ClockArc(cell.flip_flop.clock, output, rising, data)
        jobs.append(Job("first_row", cell, corner, base / f"{arc.clock}_{output}_{arc.edge}_round_{round_number}",
                        arc=arc, probe=probe, points=points, steps=steps))
    return jobs


def settle_steps(probe, jobs):
    """Keeps in the probe each load whose first row ran at a step within STEP_AGREEMENT of the one
    that its figures give, with that row's figures, and returns the new steps of the others."""
    cell, used = jobs[0].cell, jobs[0].steps
    again = {}
    for _, j in jobs[0].points:
        load = cell.loads[j]
        figures = [(job.result[f"cell_{job.arc.edge}"][0][j], job.result[f"{job.arc.edge}_transition"][0][j])
                   for job in jobs]
        wanted = step_rule(cell, figures)
        if abs(used[load] - wanted) > STEP_AGREEMENT * wanted:
            again[load] = wanted
            continue
        probe.steps[load] = used[load]
        for job in jobs:
            row = probe.first.setdefault((job.arc.output, job.arc.rising), {})
            for name, rows in job.result.items():
                row.setdefault(name, [None] * len(cell.loads))[j] = rows[0][j]
    return again


def run_first_rows(cells, corners, work, probes, workers, pdk_root):
    """Settles the row step of every flip-flop at each corner and load, and returns the jobs that ran."""
    pending = {(cell.name, corner.name): (cell, corner, estimated_steps(cell, probes[cell.name, corner.name]),
                                          cell.loads) for corner in corners for cell in cells if cell.flip_flop}
    done = []
    for round_number in range(1, STEP_ROUNDS + 1):
        if not pending:
            break
        rounds = {key: first_row_jobs(cell, corner, Path(work) / corner.name / cell.name, probes[key], steps,
                                      loads, round_number) for key, (cell, corner, steps, loads) in pending.items()}
        jobs = [job for group in rounds.values() for job in group]
        run_jobs(jobs, max(1, min(workers, len(jobs))), pdk_root)
        done += jobs
        pending = {key: (cell, corner, steps | again, list(again)) for key, (cell, corner, steps, _) in pending.items()
                   if (again := settle_steps(probes[key], rounds[key]))}
    if pending:
        unsettled = "; ".join(f"{cell.name} at {corner.name}, {', '.join(f'{load:g}' for load in loads)} pF"
                              for cell, corner, _, loads in pending.values())
        raise CharacterisationError(f"the row step still moves by more than {STEP_AGREEMENT:.0%} after "
                                    f"{STEP_ROUNDS} rounds: {unsettled}")
    return done


def plan_clock_jobs(cell, corner, base, probe):
    """The rest of each table after its first slew, the cycles and the leakage."""
    jobs = []
    rest = [(i, j) for i in range(1, len(corner.slews)) for j in range(len(cell.loads))]
    for (output, rising), data in probe.slowest.items():
        arc = ClockArc(cell.flip_flop.clock, output, rising, data)
        jobs.append(Job("clock", cell, corner, base / f"{arc.clock}_{output}_{arc.edge}", arc=arc, probe=probe,
                        points=rest, steps=probe.steps))
    jobs.append(Job("cycle", cell, corner, base / "cycle", probe=probe, steps=probe.steps))
    jobs.append(Job("state_leakage", cell, corner, base / "leakage", probe=probe, steps=probe.steps))
    return jobs


def plan_jobs(cells, corners, work, probes):
    jobs = []
    for corner in corners:
        for cell in cells:
            base = Path(work) / corner.name / cell.name
            probe = probes[cell.name, corner.name]
            if cell.flip_flop:
                jobs += plan_clock_jobs(cell, corner, base, probe)
                continue
            for arc in arcs(cell):
                folder = base / f"{arc.pin}_{arc.output}_{''.join(str(v) for v in arc.side.values())}"
                jobs.append(Job("table", cell, corner, folder, arc=arc, probe=probe))
            jobs.append(Job("capacitance", cell, corner, base / "capacitance", probe=probe))
            jobs.append(Job("leakage", cell, corner, base / "leakage"))
            for pin in cell.inputs:
                for side in quiet_states(cell, pin):
                    folder = base / f"{pin}_quiet_{''.join(str(v) for v in side.values())}"
                    jobs.append(Job("quiet", cell, corner, folder, pin=pin, side=side, probe=probe))
    return jobs


def run_pool(tasks, workers, errors=(CharacterisationError,)):
    """Results of the tasks, run at most workers at once, or one error that names every failure."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(task) for task in tasks]
        failures, results = [], []
        for future in futures:
            try:
                results.append(future.result())
            except errors as error:
                failures.append(str(error))
    if failures:
        raise CharacterisationError("\n".join(failures))
    return results


def run_jobs(jobs, workers, pdk_root):
    run_pool([functools.partial(run_job, job, pdk_root) for job in jobs], workers)


# Liberty

def mean(values):
    return sum(values) / len(values)


def capacitance_summary(rises, falls):
    """Liberty's capacitance figures of one pin from the charge of each side state, in pF."""
    return {"capacitance": mean(rises + falls),
            "rise_capacitance": mean(rises), "fall_capacitance": mean(falls),
            "rise_capacitance_range": (min(rises), max(rises)),
            "fall_capacitance_range": (min(falls), max(falls))}


def largest_load(loads, tables, last_slew):
    """The largest load, in pF, at which no output slew of the tables passes the last index point.

    Each table is a list of rows over the loads, one row an input slew. Between grid loads a
    timing tool interpolates, and the slowest slew at each load bounds every row's.
    """
    slowest = [max(row[j] for table in tables for row in table) for j in range(len(loads))]
    if slowest[0] > last_slew:
        raise CharacterisationError(f"an output slew of {slowest[0]:.4g} ns at the smallest load passes "
                                    f"the last index point, {last_slew:.4g} ns")
    for j in range(1, len(loads)):
        if slowest[j] > last_slew:
            share = (last_slew - slowest[j - 1]) / (slowest[j] - slowest[j - 1])
            load = loads[j - 1] + share * (loads[j] - loads[j - 1])

            # round down to 0.1 fF, so that the written figure stays inside
            return max(loads[j - 1], math.floor(load * 1e4) / 1e4)
    return loads[-1]


def when_text(levels):
    return "&".join(name if level else f"!{name}" for name, level in levels.items())


def sdf_text(levels):
    return " && ".join(f"{name} == 1'b{level}" for name, level in levels.items())


def leakage_power_lines(leakage):
    lines = [f"    cell_leakage_power : {liberty.number(mean([power for _, power in leakage]))};"]
    for levels, power in leakage:
        lines += ["    leakage_power () {", f"      value : {liberty.number(power)};",
                  f'      when : "{when_text(levels)}";', "    }"]
    return lines


def input_pin_lines(pin, corner, summary, clock=False):
    lines = [f"    pin ({pin}) {{"] + ["      clock : true;"] * clock
    lines += ['      direction : "input";', f"      max_transition : {liberty.number(corner.slews[-1])};"]
    lines += [f"      {name} : {liberty.number(summary[name])};"
              for name in ("capacitance", "rise_capacitance", "fall_capacitance")]
    lines += [f"      {name} ({liberty.number(summary[name][0])}, {liberty.number(summary[name][1])});"
              for name in ("rise_capacitance_range", "fall_capacitance_range")]
    return lines


def cell_lines(cell, corner, jobs):
    tables = [job for job in jobs if job.kind == "table"]
    capacitance = next(job for job in jobs if job.kind == "capacitance").result
    leakage = next(job for job in jobs if job.kind == "leakage").result
    quiet = [job for job in jobs if job.kind == "quiet"]

    lines = [f"  cell ({cell.name}) {{", f"    area : {liberty.number(cell.area)};"] + leakage_power_lines(leakage)
    for output, function in cell.outputs.items():
        slews = [job.result[name] for job in tables if job.arc.output == output
                 for name in ("rise_transition", "fall_transition")]
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{function.replace(" ", "")}";',
                  f"      min_capacitance : {liberty.number(cell.loads[0])};",
                  f"      max_capacitance : {liberty.number(largest_load(cell.loads, slews, corner.slews[-1]))};"]
        for job in [job for job in tables if job.arc.output == output]:
            arc = job.arc
            lines += ["      timing () {", f'        related_pin : "{arc.pin}";']
            if arc.side:
                lines += [f'        sdf_cond : "{sdf_text(arc.side)}";', f'        when : "{arc.when}";']
            lines += [f"        timing_sense : {'positive_unate' if arc.positive else 'negative_unate'};",
                      "        timing_type : combinational;"]
            for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += liberty.table_lines(name, "delay_template_5x5", corner.slews, job.result[name], cell.loads)
            lines.append("      }")
        for job in [job for job in tables if job.arc.output == output]:
            arc = job.arc
            lines += ["      internal_power () {", f'        related_pin : "{arc.pin}";']
            if arc.side:
                lines.append(f'        when : "{arc.when}";')
            for name in ("rise_power", "fall_power"):
                lines += liberty.table_lines(name, "power_template_5x5", corner.slews, job.result[name], cell.loads)
            lines.append("      }")
        lines.append("    }")

    for pin in cell.inputs:
        lines += input_pin_lines(pin, corner, capacitance_summary(capacitance[pin]["rise"], capacitance[pin]["fall"]))
        for job in [job for job in quiet if job.pin == pin]:
            lines += ["      internal_power () {"]
            if job.side:
                lines.append(f'        when : "{when_text(job.side)}";')
            for name in ("rise_power", "fall_power"):
                lines += liberty.table_lines(name, "passive_power_template_5", corner.slews, job.result[name])
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def whole_table(job):
    """A clock table with its first slew's row from the rounds that settled the row step."""
    found = {name: [list(row) for row in rows] for name, rows in job.result.items()}
    for name, row in job.probe.first.get((job.arc.output, job.arc.rising), {}).items():
        found[name][0] = list(row)
    missing = sorted({(i, j) for rows in found.values() for i, row in enumerate(rows) for j, value in enumerate(row)
                      if value is None})
    if missing:
        raise CharacterisationError(f"{job.cell.name} {job.arc.label} at {job.corner.name}: no figures at the "
                                    f"(slew, load) indexes {', '.join(map(str, missing))}")
    return found


def clock_cell_lines(cell, corner, jobs):
    """A flip-flop with one clock arc to each output, its cycle's pin figures and its states' leakage."""
    tables = {(job.arc.output, job.arc.rising): whole_table(job) for job in jobs if job.kind == "clock"}
    cycle = next(job for job in jobs if job.kind == "cycle").result
    leakage = next(job for job in jobs if job.kind == "state_leakage").result
    clock = cell.flip_flop.clock

    lines = [f"  cell ({cell.name}) {{", f"    area : {liberty.number(cell.area)};"] + leakage_power_lines(leakage)
    for output, function in cell.outputs.items():
        rise, fall = tables[output, True], tables[output, False]
        largest = largest_load(cell.loads, [rise["rise_transition"], fall["fall_transition"]], corner.slews[-1])
        lines += [f"    pin ({output}) {{", '      direction : "output";',
                  f'      function : "{"".join(function.split())}";',
                  f"      min_capacitance : {liberty.number(cell.loads[0])};",
                  f"      max_capacitance : {liberty.number(largest)};",
                  "      timing () {", f'        related_pin : "{clock}";',
                  "        timing_sense : non_unate;", "        timing_type : rising_edge;"]
        for name, result in (("cell_rise", rise), ("rise_transition", rise), ("cell_fall", fall),
                             ("fall_transition", fall)):
            lines += liberty.table_lines(name, "delay_template_5x5", corner.slews, result[name], cell.loads)
        lines += ["      }", "      internal_power () {", f'        related_pin : "{clock}";']
        lines += liberty.table_lines("rise_power", "power_template_5x5", corner.slews, rise["rise_power"], cell.loads)
        lines += liberty.table_lines("fall_power", "power_template_5x5", corner.slews, fall["fall_power"], cell.loads)
        lines += ["      }", "    }"]

    for pin in cell.inputs:
        figures = cycle[pin]
        lines += input_pin_lines(pin, corner, capacitance_summary(figures["rise"], figures["fall"]), pin == clock)
        lines += ["      internal_power () {", *liberty.scalar_lines("rise_power", mean(figures["rise_power"])),
                  *liberty.scalar_lines("fall_power", mean(figures["fall_power"])), "      }", "    }"]
    lines += liberty.flip_flop_lines(clock, cell.flip_flop.next_state)
    lines.append("  }")
    return lines


def library_text(corner, cells, jobs, source):
    name = f"clsense_{corner.name}"
    lines = [f"/* Generated by python -m clsense.characterise from {source}; do not edit. */", ""]
    lines += liberty.header_lines(name, corner, corner.slews, cells[0].loads)
    for cell in cells:
        writer = clock_cell_lines if cell.flip_flop else cell_lines
        lines += writer(cell, corner, [job for job in jobs if job.cell is cell and job.corner is corner])
    lines.append("}")
    return "\n".join(lines) + "\n"


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Characterise the library's cells into Liberty files.")
    parser.add_argument("--config", default="signoff/clsense.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--lef-dir", default="lef")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)),
                        help="ngspice processes at once (default: the number of cores)")
    parser.add_argument("--corner", action="append", help="only this corner (repeatable)")
    parser.add_argument("--cell", action="append", help="only this cell (repeatable)")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise CharacterisationError("PDK_ROOT is not set")
        corners, names = read_configuration(arguments.config)
        read_slew_index(Path(arguments.cells_dir) / "timing.toml", corners)
        if arguments.corner:
            unknown = sorted(set(arguments.corner) - {corner.name for corner in corners})
            if unknown:
                raise CharacterisationError(f"unknown corner {', '.join(unknown)}")
            corners = [corner for corner in corners if corner.name in arguments.corner]
        if arguments.cell:
            unknown = sorted(set(arguments.cell) - set(names))
            if unknown:
                raise CharacterisationError(f"{', '.join(unknown)} is no cell of {arguments.config}")
            names = [name for name in names if name in arguments.cell]
        cells = [read_cell(name, arguments.cells_dir, arguments.netlists, arguments.lef_dir) for name in names]
        start = time.monotonic()
        probes = plan_probes(cells, corners, arguments.work)
        run_jobs(probes, max(1, min(arguments.jobs, len(probes))), pdk_root)
        found = {(probe.cell.name, probe.corner.name): probe.result for probe in probes}
        first_rows = run_first_rows(cells, corners, arguments.work, found, arguments.jobs, pdk_root)
        jobs = plan_jobs(cells, corners, arguments.work, found)
        workers = max(1, min(arguments.jobs, len(jobs)))
        run_jobs(jobs, workers, pdk_root)
        elapsed = time.monotonic() - start
        jobs += probes + first_rows
        Path(arguments.out).mkdir(parents=True, exist_ok=True)
        for corner in corners:
            text = library_text(corner, cells, jobs, arguments.config)
            (Path(arguments.out) / Path(corner.libs[0]).name).write_text(text)
    except (CharacterisationError, liberty.LibertyError, tomllib.TOMLDecodeError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    for corner in corners:
        timed = [job for job in jobs if job.corner is corner and job.transients]
        count = sum(job.transients for job in timed)
        windows = ", ".join(f"{name} {probe.scale}" for (name, at), probe in found.items() if at == corner.name)
        print(f"{corner.name}: {count} transients, {sum(job.seconds for job in timed) / count:.2f} s each, "
              f"window factor {windows}")
    transients = sum(job.transients for job in jobs)
    print(f"characterised {len(cells)} cells at {len(corners)} corners: {transients} transients "
          f"in {len(jobs)} ngspice runs, {elapsed:.0f} s on {workers} workers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
