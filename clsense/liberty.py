"""Reads and writes the Liberty files of the library.

The reader handles the subset that the kit's files and ours use: groups,
simple and complex attributes, quoted strings and backslash line
continuations. The writer formats the header after the kit's own Liberty.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from clsense.measure import MeasureError, value_at


class LibertyError(Exception):
    pass


@dataclass
class Group:
    kind: str
    arguments: list
    attributes: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def attribute(self, name, default=None):
        for key, value in self.attributes:
            if key == name:
                return value
        return default

    def children(self, kind, argument=None):
        return [group for group in self.groups
                if group.kind == kind and (argument is None or group.arguments[:1] == [argument])]

    def child(self, kind, argument=None):
        found = self.children(kind, argument)
        if len(found) != 1:
            name = kind if argument is None else f"{kind} ({argument})"
            raise LibertyError(f"{self.kind} ({', '.join(self.arguments)}): "
                               f"{len(found)} groups {name} where one is needed")
        return found[0]


TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


def tokens(text):
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise LibertyError(f"line {line}: unreadable text {text[position:position + 20]!r}")
        position = match.end()
        word = match.group()
        start = line
        line += word.count("\n")
        if word.isspace() or word.startswith(("/*", "//")) or word == "\\\n":
            continue
        yield word, start


def unquote(word):
    return word[1:-1] if word.startswith('"') else word


class Parser:
    def __init__(self, text, source):
        self.words = list(tokens(text))
        self.index = 0
        self.source = source

    def peek(self):
        if self.index >= len(self.words):
            raise LibertyError(f"{self.source}: the file ends inside a group")
        return self.words[self.index][0]

    def take(self, expected=None):
        word, line = self.words[self.index] if self.index < len(self.words) else (None, "end")
        if word is None or (expected is not None and word != expected):
            raise LibertyError(f"{self.source}:{line}: expected {expected or 'a word'}, found {word!r}")
        self.index += 1
        return word

    def arguments(self):
        self.take("(")
        values = []
        while self.peek() != ")":
            values.append(unquote(self.take()))
            if self.peek() == ",":
                self.take(",")
        self.take(")")
        return values

    def statement(self, group):
        name = self.take()
        if self.peek() == ":":
            self.take(":")
            group.attributes.append((name, unquote(self.take())))
            self.take(";")
            return
        values = self.arguments()
        if self.peek() == "{":
            child = Group(name, values)
            self.take("{")
            while self.peek() != "}":
                self.statement(child)
            self.take("}")
            group.groups.append(child)
            return
        group.attributes.append((name, values))
        self.take(";")


def parse(text, source="liberty"):
    parser = Parser(text, source)
    top = Group("file", [])
    parser.statement(top)
    if parser.index != len(parser.words):
        raise LibertyError(f"{source}: text after the library group")
    if len(top.groups) != 1 or top.groups[0].kind != "library":
        raise LibertyError(f"{source}: no library group")
    return top.groups[0]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no Liberty file")
    return parse(path.read_text(), str(path))


def numbers(text):
    try:
        return [float(word) for word in text.replace(",", " ").split()]
    except ValueError:
        raise LibertyError(f"unreadable numbers {text!r}") from None


def table(group):
    """Index lists and rows of values of one table group. A scalar table has no index and one value."""
    given = group.attribute("index_1")
    rows = [numbers(row) for row in group.attribute("values")]
    if given is None:
        if group.arguments != ["scalar"] or len(rows) != 1 or len(rows[0]) != 1:
            raise LibertyError(f"{group.kind}: a table without index_1 must be scalar, with one value")
        return [], None, rows[0]
    index_1 = numbers(given[0])
    index_2 = group.attribute("index_2")
    if index_2 is None:
        if len(rows) != 1 or len(rows[0]) != len(index_1):
            raise LibertyError(f"{group.kind}: values do not fit index_1")
        return index_1, None, rows[0]
    index_2 = numbers(index_2[0])
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LibertyError(f"{group.kind}: values do not fit index_1 and index_2")
    return index_1, index_2, rows


# Writer

def number(value):
    return f"{value:.6g}"


def index_text(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def table_lines(kind, template, index_1, rows, index_2=None, indent="        "):
    lines = [f"{indent}{kind} ({template}) {{", f"{indent}  index_1 ({index_text(index_1)});"]
    if index_2 is not None:
        lines.append(f"{indent}  index_2 ({index_text(index_2)});")
        body = [index_text(row) for row in rows]
    else:
        body = [index_text(rows)]
    lines.append(f"{indent}  values ( \\")
    for position, row in enumerate(body):
        ending = ", \\" if position < len(body) - 1 else " \\"
        lines.append(f"{indent}    {row}{ending}")
    lines += [f"{indent}  );", f"{indent}}}"]
    return lines


def scalar_lines(kind, value, indent="        "):
    return [f"{indent}{kind} (scalar) {{", f'{indent}  values ("{number(value)}");', f"{indent}}}"]


def flip_flop_lines(clock, next_state, indent="    "):
    return [f"{indent}ff (IQ, IQN) {{", f'{indent}  clocked_on : "{clock}";',
            f'{indent}  next_state : "{"".join(next_state.split())}";', f"{indent}}}"]


def header_lines(name, corner, slews, loads):
    """Library header with the kit's units, thresholds and operating conditions."""
    return [
        f"library ({name}) {{",
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_inout_pin_cap : 0.006;",
        "  default_input_pin_cap : 0.006;",
        "  default_output_pin_cap : 0;",
        f"  default_max_transition : {number(slews[-1])};",
        "  input_threshold_pct_fall : 50;",
        "  input_threshold_pct_rise : 50;",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        "  output_threshold_pct_fall : 50;",
        "  output_threshold_pct_rise : 50;",
        "  slew_derate_from_library : 1;",
        "  slew_lower_threshold_pct_fall : 20;",
        "  slew_lower_threshold_pct_rise : 20;",
        "  slew_upper_threshold_pct_fall : 80;",
        "  slew_upper_threshold_pct_rise : 80;",
        f"  operating_conditions ({name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {name};",
        "  lu_table_template (delay_template_5x5) {",
        "    variable_1 : input_net_transition;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index_text(slews)});",
        f"    index_2 ({index_text(loads)});",
        "  }",
        "  power_lut_template (power_template_5x5) {",
        "    variable_1 : input_transition_time;",
        "    variable_2 : total_output_net_capacitance;",
        f"    index_1 ({index_text(slews)});",
        f"    index_2 ({index_text(loads)});",
        "  }",
        "  power_lut_template (passive_power_template_5) {",
        "    variable_1 : input_transition_time;",
        f"    index_1 ({index_text(slews)});",
        "  }",
    ]


# Checks

def slews_past_index(library):
    """Output slews that pass the last input slew of their table at a load up to max_capacitance.

    A net whose slew passes the last point makes a timing tool extrapolate in every cell
    that the net drives. The written figures are rounded to six digits, which the check allows.
    """
    found = []
    for cell in library.children("cell"):
        for pin in cell.children("pin"):
            limit = pin.attribute("max_capacitance")
            for timing in pin.children("timing"):
                for group in timing.children("rise_transition") + timing.children("fall_transition"):
                    slews, loads, rows = table(group)
                    if loads is None:
                        raise LibertyError(f"{cell.arguments[0]} {pin.arguments[0]}: a slew table without loads")
                    largest = loads[-1] if limit is None else numbers(limit)[0]
                    try:
                        worst = max(max([value for load, value in zip(loads, row) if load <= largest]
                                        + [value_at(loads, row, largest)]) for row in rows)
                    except MeasureError:
                        raise LibertyError(f"{cell.arguments[0]} {pin.arguments[0]}: max_capacitance {largest:g} pF "
                                           "lies outside the table's loads") from None
                    if worst > slews[-1] * (1 + 1e-6):
                        found.append(f"{cell.arguments[0]} {pin.arguments[0]} from {timing.attribute('related_pin')} "
                                     f"{group.kind}: {worst:g} ns at up to {largest:g} pF, past {slews[-1]:g} ns")
    return found
