"""Reads a cell's schematic: one .subckt of sg13_lv_nmos and sg13_lv_pmos devices."""

import re
from dataclasses import dataclass
from pathlib import Path

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


class SchematicError(Exception):
    pass


@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    width: float
    length: float

    @property
    def kind(self):
        return MODELS[self.model]


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: dict


def parse_size(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", text.strip().lower())
    if not match:
        raise SchematicError(f"unreadable size {text!r}")
    scale = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}[match.group(2)]
    return round(float(match.group(1)) * scale, 4)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SchematicError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuit(path, name=None):
    path = Path(path)
    if not path.is_file():
        raise SchematicError(f"{path}: no such schematic")
    found = None
    current = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise SchematicError(f"{path}: nested .subckt {words[1]}")
            current = Subcircuit(words[1], words[2:], {})
        elif keyword == ".ends":
            if current is None:
                raise SchematicError(f"{path}: .ends without .subckt")
            if name is None or current.name == name:
                if found is not None:
                    raise SchematicError(f"{path}: more than one subcircuit")
                found = current
            current = None
        elif current is not None:
            device = parse_device(words, path)
            if device.name in current.devices:
                raise SchematicError(f"{path}: device {device.name} appears twice")
            current.devices[device.name] = device
    if current is not None:
        raise SchematicError(f"{path}: .subckt {current.name} has no .ends")
    if found is None:
        raise SchematicError(f"{path}: no subcircuit {name or ''}".rstrip())
    return found


def parse_device(words, path):
    if not words[0].upper().startswith(("X", "M")) or len(words) < 6:
        raise SchematicError(f"{path}: unreadable line {' '.join(words)!r}")
    name, drain, gate, source, bulk, model = words[:6]
    if model not in MODELS:
        raise SchematicError(f"{path}: {name} uses {model}, not an sg13_lv device")
    parameters = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        if not value:
            raise SchematicError(f"{path}: {name} has a parameter without a value ({word})")
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise SchematicError(f"{path}: {name} has no {key}")
    for key, value in parameters.items():
        if key in ("ng", "m") and value != "1":
            raise SchematicError(f"{path}: {name} has {key}={value}; draw one device a finger")
    return Device(name, drain, gate, source, bulk, model,
                  parse_size(parameters["w"]), parse_size(parameters["l"]))
