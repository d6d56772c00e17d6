"""Decisions of whole columns of cl_sa_or2_1 in every cycle, on the extracted netlists.

A plan is one ngspice run of several columns, each with its own drivers, REF driver, cl_satim_1 and kit
buffers on CLK and D, and rails from a few fF of wire a pin up to cl_drv_1's max_capacitance in the
corner's Liberty. The inputs walk the plan's cycles from the DC point, with a long precharge before one
of them, and every cell's decision is judged at the end of every evaluation.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from benches.offset import FAILURE
from clsense import liberty

CELL = "cl_sa_or2_1"
DRIVER = "cl_drv_1"
TIMER = "cl_satim_1"
CLOCK_BUFFER = "sg13g2_buf_4"
DATA_BUFFER = "sg13g2_buf_1"

WIRE_FF = 1.5
LIGHT_Y_FF = 1.0
HIGH_LEVEL = 0.8
LOW_LEVEL = 0.2
QUANTITIES = ("bl", "bl_n", "y", "out1", "out2")


class ColumnError(Exception):
    pass


# Timing

@dataclass(frozen=True)
class Timing:
    """Times in ns."""

    low: float
    high: float
    pause: float
    edge: float = 0.05
    step: float = 0.02


# At slow_1p08V_125C with the rails at max_capacitance SAE crosses 50 % 2.4 ns after CLK rises and
# REF falls to 5 % 2.1 ns after CLK falls. Against a period of 10 ns no differential moved by more than
# 0.2 mV. The differential at SAE needs steps of 20 ps at most, because at 30 ps it read 8 mV low and
# at 100 ps up to 30 mV.
TIMING = Timing(low=4.0, high=4.0, pause=30.0)


# Columns

@dataclass(frozen=True)
class Cell:
    """B_N takes the X_N rail of the B driver, or else the REF rail, which leaves B_N high."""

    own_driver: bool
    heavy_y: bool

    def legs(self, state):
        a, b = (int(level) for level in state)
        b_n = 1 - b if self.own_driver else 1
        return a + b_n


@dataclass(frozen=True)
class Column:
    name: str
    heavy_rails: bool
    cells: tuple

    @property
    def own_driver(self):
        return any(cell.own_driver for cell in self.cells)


def eight(heavy_y):
    """Four cells with B_N on the REF rail and four on their own driver, heavy_y(index) choosing Y's load."""
    return tuple(Cell(own, heavy_y(index)) for own in (False, True) for index in range(4))


# Plans

@dataclass(frozen=True)
class Plan:
    """Input states as A then B, one a cycle. CLK is low from the DC point until the first rise, the
    precharge before cycle pause_before is longer by the timing's pause, and D changes halfway through
    each low time."""

    columns: tuple
    sequence: tuple
    pause_before: int
    timing: Timing = TIMING

    def rise(self, cycle):
        timing = self.timing
        return timing.low + cycle * (timing.low + timing.high) + (timing.pause if cycle >= self.pause_before else 0.0)

    def fall(self, cycle):
        return self.rise(cycle) + self.timing.high

    def change(self, cycle):
        return self.fall(cycle - 1) + self.timing.low / 2 if cycle else 0.0

    @property
    def stop(self):
        return self.fall(len(self.sequence) - 1) + self.timing.edge


# Every ordered pair of states once, half the cells of the eight with Y at max_capacitance. The first
# cycle after the DC point and the one after the long precharge turn exactly one leg on in every cell.
EVERY_PAIR = Plan(
    columns=(Column("eight_wire", False, eight(lambda index: bool(index % 2))),
             Column("one_ref_wire", False, (Cell(False, False),)),
             Column("one_ref_max", True, (Cell(False, True),)),
             Column("one_own_max", True, (Cell(True, False),))),
    sequence=("00", "00", "01", "00", "10", "01", "01", "10", "10", "11", "01", "11", "00", "11", "11", "10", "00"),
    pause_before=12)

# Under mismatch every cell is a sample of its own, so this plan takes two whole columns and few
# cycles: one leg on in every cell after the DC point and after the long precharge, and one-leg
# cycles of the own-driver cells in steady clocking from either previous Y.
SAMPLES = Plan(
    columns=(Column("eight_wire", False, eight(lambda index: False)),
             Column("eight_max", True, eight(lambda index: False))),
    sequence=("00", "00", "01", "11", "00"),
    pause_before=4)

PLANS = {"every_pair": EVERY_PAIR, "samples": SAMPLES}


# Loads from the Liberty

@dataclass(frozen=True)
class Loads:
    """Capacitances in fF."""

    x: float
    x_n: float
    y: float
    pins: dict


def picofarads(library):
    unit = library.attribute("capacitive_load_unit")
    if unit is None or [word.lower() for word in unit] != ["1", "pf"]:
        raise ColumnError(f"the Liberty gives capacitance in {unit}, and (1, pf) is read")


def capacitance(library, cell, pin, kind):
    try:
        text = library.child("cell", cell).child("pin", pin).attribute(kind)
    except liberty.LibertyError as error:
        raise ColumnError(str(error)) from None
    if text is None:
        raise ColumnError(f"{cell} pin {pin} has no {kind}")
    try:
        value = float(text)
    except ValueError:
        raise ColumnError(f"{cell} pin {pin}: unreadable {kind} {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ColumnError(f"{cell} pin {pin}: {kind} {text} is no capacitance")
    return 1000 * value


def read_loads(path):
    try:
        library = liberty.read(path)
    except liberty.LibertyError as error:
        raise ColumnError(str(error)) from None
    picofarads(library)
    pins = {(cell, pin): capacitance(library, cell, pin, "capacitance")
            for cell, pin in ((CELL, "A"), (CELL, "B_N"), (CELL, "REF"), (TIMER, "REF"))}
    return Loads(capacitance(library, DRIVER, "X", "max_capacitance"),
                 capacitance(library, DRIVER, "X_N", "max_capacitance"),
                 capacitance(library, CELL, "Y", "max_capacitance"), pins)


def rail_load(limit, pins, heavy):
    """The wire on a rail in fF: WIRE_FF for each pin, or what takes the rail to its driver's limit."""
    if not heavy:
        return WIRE_FF * len(pins)
    wire = limit - sum(pins)
    if wire <= 0:
        raise ColumnError(f"the pins on a rail take {sum(pins):g} fF, more than the driver's max_capacitance of {limit:g} fF")
    return wire


# Deck

def pwl(levels, plan, vdd):
    edge = plan.timing.edge
    points = [f"0 {vdd * levels[0]:.6g}"]
    for cycle in range(1, len(levels)):
        if levels[cycle] != levels[cycle - 1]:
            start = plan.change(cycle)
            points += [f"{start:.6g}n {vdd * levels[cycle - 1]:.6g}", f"{start + edge:.6g}n {vdd * levels[cycle]:.6g}"]
    return " ".join(points)


def clock(plan, vdd):
    edge = plan.timing.edge
    points = ["0 0"]
    for cycle in range(len(plan.sequence)):
        rise, fall = plan.rise(cycle), plan.fall(cycle)
        points += [f"{rise:.6g}n 0", f"{rise + edge:.6g}n {vdd:.6g}",
                   f"{fall:.6g}n {vdd:.6g}", f"{fall + edge:.6g}n 0"]
    return " ".join(points)


def measure_name(column, index, cycle, quantity):
    return f"{column.name}_{index}_{cycle}_{quantity}"


def column_lines(column, loads):
    name = column.name
    count = len(column.cells)
    lines = [f"* {name}",
             f"x{name}_clock_buffer {name}_clk clk_in vdd 0 {CLOCK_BUFFER}",
             f"x{name}_a_buffer {name}_da da_in vdd 0 {DATA_BUFFER}",
             f"x{name}_driver_a {name}_da {name}_clk {name}_a {name}_a_n vdd 0 {DRIVER}",
             f"x{name}_driver_ref vdd {name}_clk {name}_ref {name}_ref_n vdd 0 {DRIVER}",
             f"x{name}_timer {name}_ref {name}_sae vdd 0 {TIMER}"]
    drivers = 2
    if column.own_driver:
        drivers += 1
        lines += [f"x{name}_b_buffer {name}_db db_in vdd 0 {DATA_BUFFER}",
                  f"x{name}_driver_b {name}_db {name}_clk {name}_b {name}_b_n vdd 0 {DRIVER}"]
    for index, cell in enumerate(column.cells):
        b_n = f"{name}_b_n" if cell.own_driver else f"{name}_ref"
        lines.append(f"x{name}_{index} {name}_a {b_n} {name}_clk {name}_ref {name}_sae {name}_y{index} vdd 0 {CELL}")
        lines.append(f"c{name}_y{index} {name}_y{index} 0 {loads.y if cell.heavy_y else LIGHT_Y_FF:.6g}f")

    own = sum(cell.own_driver for cell in column.cells)
    rails = {
        "a": rail_load(loads.x, [loads.pins[CELL, "A"]] * count, column.heavy_rails),
        "ref": rail_load(loads.x, [loads.pins[CELL, "REF"]] * count + [loads.pins[CELL, "B_N"]] * (count - own)
                         + [loads.pins[TIMER, "REF"]], column.heavy_rails),
    }
    if own:
        rails["b_n"] = rail_load(loads.x_n, [loads.pins[CELL, "B_N"]] * own, column.heavy_rails)
    for rail, wire in rails.items():
        lines.append(f"c{name}_{rail} {name}_{rail} 0 {wire:.6g}f")
    lines += [f"c{name}_sae {name}_sae 0 {WIRE_FF * count:.6g}f",
              f"c{name}_clk {name}_clk 0 {WIRE_FF * (count + drivers):.6g}f"]
    return lines


def measure_lines(column, plan, vdd):
    lines = []
    for index in range(len(column.cells)):
        cell = f"x{column.name}_{index}"
        for cycle in range(len(plan.sequence)):
            end = f"{plan.fall(cycle):.6g}n"
            crossing = f"when v({column.name}_sae)={vdd / 2:.6g} rise={cycle + 1}"
            lines += [f".meas tran {measure_name(column, index, cycle, 'bl')} find v({cell}.bl) {crossing}",
                      f".meas tran {measure_name(column, index, cycle, 'bl_n')} find v({cell}.bl_n) {crossing}",
                      f".meas tran {measure_name(column, index, cycle, 'y')} find v({column.name}_y{index}) at={end}",
                      f".meas tran {measure_name(column, index, cycle, 'out1')} find v({cell}.out1) at={end}",
                      f".meas tran {measure_name(column, index, cycle, 'out2')} find v({cell}.out2) at={end}"]
    return lines


def deck(header, netlist, vdd, loads, plan=EVERY_PAIR):
    a = [int(state[0]) for state in plan.sequence]
    b = [int(state[1]) for state in plan.sequence]
    lines = [f"* {CELL} column decisions in every cycle",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             "* Supply, clock and data from ideal edges",
             f"vvdd vdd 0 {vdd:.6g}",
             f"vclk clk_in 0 pwl({clock(plan, vdd)})",
             f"vda da_in 0 pwl({pwl(a, plan, vdd)})",
             f"vdb db_in 0 pwl({pwl(b, plan, vdd)})",
             ""]
    for column in plan.columns:
        lines += column_lines(column, loads) + [""]
    # Without minbreak a step can land within 1e-22 s of a CLK edge after the pause, and the run stops
    # with a timestep too small. The print step is also ngspice's largest step here.
    lines += ["* Read at SAE's crossing and at the end of each evaluation",
              ".option method=gear minbreak=1e-13",
              f".tran {plan.timing.step:.6g}n {plan.stop:.6g}n"]
    for column in plan.columns:
        lines += measure_lines(column, plan, vdd)
    return "\n".join(lines + [".end", ""])


# Log

MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def read_log(log, plan=EVERY_PAIR):
    """The measured values by name, every one that the deck asks for, or ColumnError."""
    if line := next((line.strip() for line in log.splitlines() if FAILURE.search(line)), None):
        raise ColumnError(f"ngspice reported: {line}")
    found = {match.group(1).lower(): match.group(2) for match in MEASURE.finditer(log)}
    values = {}
    for column in plan.columns:
        for index in range(len(column.cells)):
            for cycle in range(len(plan.sequence)):
                for quantity in QUANTITIES:
                    name = measure_name(column, index, cycle, quantity)
                    if name not in found:
                        raise ColumnError(f"the log holds no {name}")
                    try:
                        value = float(found[name])
                    except ValueError:
                        raise ColumnError(f"unreadable {name} = {found[name]}") from None
                    if not math.isfinite(value):
                        raise ColumnError(f"unreadable {name} = {found[name]}")
                    values[name] = value
    return values


# Judgement

@dataclass(frozen=True)
class Decision:
    column: str
    index: int
    cycle: int
    state: str
    expected: int
    legs: int
    diff: float
    y: object
    amplifier: object

    @property
    def right(self):
        return self.y == self.expected and self.amplifier == self.expected


def level(volts, vdd):
    """1 above HIGH_LEVEL of the supply, 0 below LOW_LEVEL, None between."""
    if volts > HIGH_LEVEL * vdd:
        return 1
    if volts < LOW_LEVEL * vdd:
        return 0
    return None


def amplifier_decision(out1, out2, vdd):
    """out2 low sets Y and out1 low resets it. Both high or both low is no decision."""
    out1, out2 = level(out1, vdd), level(out2, vdd)
    if (out1, out2) == (1, 0):
        return 1
    if (out1, out2) == (0, 1):
        return 0
    return None


def judge(values, vdd, plan=EVERY_PAIR):
    """Y is read as a logic level, since at max_capacitance it takes up to 3.6 ns to come within 20 %
    of VSS at slow_1p08V_125C. The amplifier's outputs must be resolved."""
    found = []
    for column in plan.columns:
        for index, cell in enumerate(column.cells):
            for cycle, state in enumerate(plan.sequence):
                read = {quantity: values[measure_name(column, index, cycle, quantity)] for quantity in QUANTITIES}
                legs = cell.legs(state)
                found.append(Decision(column.name, index, cycle, state, int(legs > 0), legs, read["bl_n"] - read["bl"],
                                      int(read["y"] > vdd / 2), amplifier_decision(read["out1"], read["out2"], vdd)))
    return found


def figures(decisions, plan=EVERY_PAIR):
    if not decisions:
        raise ColumnError("no decisions to judge")
    single = [decision.diff for decision in decisions if decision.legs == 1]
    if not single:
        raise ColumnError("no one-leg cycle among the decisions")
    wrong = [decision for decision in decisions if not decision.right]
    result = {"decision_right": int(not wrong), "wrong": len(wrong), "single_leg_mv": 1000 * min(single)}
    for column in plan.columns:
        result[f"wrong_{column.name}"] = sum(decision.column == column.name for decision in wrong)
    return result


def report(decisions):
    """One line for each decision, for the run's folder."""
    lines = ["column index cycle state legs expected y amplifier diff_mv right"]
    for decision in decisions:
        lines.append(f"{decision.column} {decision.index} {decision.cycle} {decision.state} {decision.legs} "
                     f"{decision.expected} {decision.y} {decision.amplifier} {1000 * decision.diff:.1f} {int(decision.right)}")
    return "\n".join(lines) + "\n"


# Run

def simulate(folder, text):
    (folder / "column.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "column.sp"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / "column.log").write_text(done.stdout)
    if done.returncode != 0:
        raise ColumnError(f"ngspice exited with {done.returncode}; see {folder / 'column.log'}")
    return done.stdout


def run(header, netlist, folder, vdd, lib, plan=EVERY_PAIR):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    loads = read_loads(lib)
    text = deck(Path(header).resolve(), Path(netlist).resolve(), vdd, loads, plan)
    decisions = judge(read_log(simulate(folder, text), plan), vdd, plan)
    (folder / "decisions.txt").write_text(report(decisions))
    return figures(decisions, plan)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--lib", help="the Liberty that gives the loads (default lib/clsense_CORNER.lib)")
    parser.add_argument("--plan", choices=sorted(PLANS), default="every_pair")
    args = parser.parse_args(argv)
    if None in (args.header, args.netlist, args.dir, args.vdd) or (args.lib is None and args.corner is None):
        parser.error("--header, --netlist, --dir, --vdd and --corner or --lib are needed where signoff does not set them")
    lib = args.lib or f"lib/clsense_{args.corner}.lib"
    try:
        found = run(args.header, args.netlist, args.dir, args.vdd, lib, PLANS[args.plan])
    except ColumnError as error:
        print(f"column: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
