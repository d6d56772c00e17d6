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
"""

import argparse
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
class CellView:
    name: str
    inputs: list
    outputs: dict
    loads: list
    area: float
    netlist: Path
    ports: list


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
class Probe:
    """The window factor of a cell at a corner, and the output transitions that it saw."""
    scale: int
    transitions: dict       # (arc label, when, load) to the faster edge's 20 to 80 % time, in ns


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
    for output, function in outputs.items():
        if output not in ports:
            raise CharacterisationError(f"{timing_path}: output {output} is no port of {netlist}")
        strangers = [pin for pin in function_names(function) if pin not in inputs]
        if strangers:
            raise CharacterisationError(f"{timing_path}: {output} depends on {', '.join(strangers)}, no input")
    area = lef_area(Path(lef_dir) / f"{name}.lef", name)
    return CellView(name, inputs, outputs, loads, area, netlist.resolve(), ports)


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


def pwl_text(points):
    return " ".join(f"{moment * 1e-9:.6g} {level:.6g}" for moment, level in points)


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


def transient_lines(sources, loads, stop, step, wave_file, vectors):
    lines = []
    for name, points in sources.items():
        lines.append(f"alter @v{node(name)}[pwl] = [ {pwl_text(points)} ]")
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


DECKS = {"probe": probe_deck, "table": table_deck, "capacitance": capacitance_deck, "leakage": leakage_deck,
         "quiet": quiet_deck}


# Measurements

def edge_energy(wave, vdd, begin, end):
    """Energy drawn from VDD between begin and end, less the leakage at begin, in pJ."""
    times = wave.time
    charge = wave[f"v({charge_node('vvdd')})"]
    drawn = value_at(times, charge, begin) - value_at(times, charge, end)
    leakage = -value_at(times, wave["i(vvdd)"], begin)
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


def measure_leakage(job, log_text):
    found = {}
    for line in log_text.splitlines():
        match = LEAKAGE_LINE.match(line.strip())
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                raise CharacterisationError(f"{job.folder}: unreadable leakage line {line!r}") from None
    expected = list(states(job.cell.inputs))
    if sorted(found) != list(range(len(expected))):
        raise CharacterisationError(f"{job.folder}: {len(found)} leakage states of {len(expected)} in the log")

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
        else:
            job.result = measure_quiet(job)
    except MeasureError as error:
        raise CharacterisationError(f"{job.folder}: {error}") from None
    return job


def plan_probes(cells, corners, work):
    return [Job("probe", cell, corner, Path(work) / corner.name / cell.name / "probe")
            for corner in corners for cell in cells]


def plan_jobs(cells, corners, work, probes):
    jobs = []
    for corner in corners:
        for cell in cells:
            base = Path(work) / corner.name / cell.name
            probe = probes[cell.name, corner.name]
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


def cell_lines(cell, corner, jobs):
    tables = [job for job in jobs if job.kind == "table"]
    capacitance = next(job for job in jobs if job.kind == "capacitance").result
    leakage = next(job for job in jobs if job.kind == "leakage").result
    quiet = [job for job in jobs if job.kind == "quiet"]

    lines = [f"  cell ({cell.name}) {{", f"    area : {liberty.number(cell.area)};",
             f"    cell_leakage_power : {liberty.number(mean([power for _, power in leakage]))};"]
    for levels, power in leakage:
        lines += ["    leakage_power () {", f"      value : {liberty.number(power)};",
                  f'      when : "{when_text(levels)}";', "    }"]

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
        summary = capacitance_summary(capacitance[pin]["rise"], capacitance[pin]["fall"])
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      max_transition : {liberty.number(corner.slews[-1])};"]
        lines += [f"      {name} : {liberty.number(summary[name])};"
                  for name in ("capacitance", "rise_capacitance", "fall_capacitance")]
        lines += [f"      {name} ({liberty.number(summary[name][0])}, {liberty.number(summary[name][1])});"
                  for name in ("rise_capacitance_range", "fall_capacitance_range")]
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


def library_text(corner, cells, jobs, source):
    name = f"clsense_{corner.name}"
    lines = [f"/* Generated by python -m clsense.characterise from {source}; do not edit. */", ""]
    lines += liberty.header_lines(name, corner, corner.slews, cells[0].loads)
    for cell in cells:
        lines += cell_lines(cell, corner, [job for job in jobs if job.cell is cell and job.corner is corner])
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
        cells = [read_cell(name, arguments.cells_dir, arguments.netlists, arguments.lef_dir) for name in names]
        start = time.monotonic()
        probes = plan_probes(cells, corners, arguments.work)
        run_jobs(probes, max(1, min(arguments.jobs, len(probes))), pdk_root)
        found = {(probe.cell.name, probe.corner.name): probe.result for probe in probes}
        jobs = plan_jobs(cells, corners, arguments.work, found)
        workers = max(1, min(arguments.jobs, len(jobs)))
        run_jobs(jobs, workers, pdk_root)
        elapsed = time.monotonic() - start
        jobs += probes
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
