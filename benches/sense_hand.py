"""Hand calculation of cl_sa_or2_1's bit-line differential, compared with the sense bench.

The sense deck runs at typ_1p20V_25C in the one-leg vector with one cell, and we read how much
V(BL_N) - V(BL) grows over a short window early in the third evaluation, while VG is still low.
By hand that growth is (I_leg / C_BL - I_ref / C_BL_N) times the window, with the currents from
a DC run of the cell alone held at the deck's levels in the middle of the window, and each
bit-line's capacitance and the one between them from an AC run at that point. The rising REF
and VG also couple into the bit-lines through the legs, which we leave out, so the deck's
growth comes out 10 to 15 % under the hand figure.
"""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from clsense import characterise
from clsense.characterise import CharacterisationError
from clsense.measure import MeasureError, crossing, read_wrdata, value_at

CELL = "cl_sa_or2_1"
PARTS = ["cl_drv_1", "cl_satim_1", CELL]
DECK = "benches/sense.sp"
CORNER = "typ_1p20V_25C"
VECTOR = 1
FANOUT = 1
EXPOSED = ["BL", "BL_N", "VG"]

# The window starts 20 ps after REF's 50 % crossing in the third cycle and lasts 20 ps. At
# typ_1p20V_25C with one cell VG is then below 0.2 V and SAE is still low.
CYCLE = 3
START = 20e-12
WIDTH = 20e-12

# The capacitance is read at a frequency far below any pole of the held bit-line.
FREQUENCY = 1e8

# The differential grown in the deck must lie within this share of the hand figure.
AGREEMENT = 0.25

NETLISTS = {"schematic": "cells/{cell}/{cell}.spice", "extracted": "build/extracted/{cell}.spice"}
POINT_NAMES = ("current_bl", "current_bl_n", "capacitance_bl", "capacitance_bl_n", "capacitance_between")
VALUE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class HandError(Exception):
    pass


@dataclass
class Window:
    start: float
    end: float
    levels: dict
    differential: float


# Transient of the sense deck

def bench_lines(path):
    """The deck without its title and .end, to sit under our own header."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no sense deck")
    lines = path.read_text().splitlines()
    return [line for line in lines[1:] if line.strip().lower() != ".end"]


def corner_head(corner, title, pdk_root, netlists):
    lines = [f"* {title}",
             f".lib {pdk_root}/ihp-sg13g2/{characterise.MODELS} mos_{corner.process}",
             f".temp {corner.temp:g}"]
    return lines + [f'.include "{Path(netlist).resolve()}"' for netlist in netlists]


def transient_deck(corner, netlists, deck, pdk_root):
    lines = corner_head(corner, f"{CELL} sense bench for the hand calculation at {corner.name}", pdk_root, netlists)
    lines += bench_lines(deck)
    lines.append(f".param vdd={corner.vdd:g} vector={VECTOR} fanout={FANOUT}")
    body = ["run", "wrdata waves.txt v(ref) v(sae) v(xdut.bl) v(xdut.bl_n) v(xdut.vg)"]
    return characterise.control(lines, body)


def read_window(path, vdd):
    """Levels in the middle of the window, and the growth of V(BL_N) - V(BL) across it."""
    try:
        wave = read_wrdata(path)
        times = wave.time
        reference = wave["v(ref)"]
        moment = None
        for _ in range(CYCLE):
            moment = crossing(times, reference, vdd / 2, True, None if moment is None else moment + WIDTH)
        start, end = moment + START, moment + START + WIDTH
        middle = (start + end) / 2

        def differential(at):
            return value_at(times, wave["v(xdut.bl_n)"], at) - value_at(times, wave["v(xdut.bl)"], at)

        levels = {name: value_at(times, wave[f"v({name})"], middle)
                  for name in ("ref", "sae", "xdut.bl", "xdut.bl_n", "xdut.vg")}
        return Window(start, end, levels, differential(end) - differential(start))
    except MeasureError as error:
        raise HandError(f"{path}: {error}") from None


# Currents and capacitances at the middle of the window

def exposed_netlist(text, name, nets=EXPOSED):
    """The subcircuit with the given inner nets added as its last ports."""
    pattern = re.compile(rf"^(\.subckt\s+{re.escape(name)}\s.*)$", re.IGNORECASE | re.MULTILINE)
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise HandError(f"the netlist holds no single .subckt {name}")
    start = found[0].end()
    end = re.compile(r"^\.ends\b", re.IGNORECASE | re.MULTILINE).search(text, start)
    if end is None:
        raise HandError(f"the .subckt {name} has no .ends")
    body = text[start:end.start()]
    if body.lstrip("\n").startswith("+"):
        raise HandError(f"the netlist continues the .subckt line of {name}")
    ports = found[0].group(1).split()[2:]
    for net in nets:
        if net.lower() in (port.lower() for port in ports):
            raise HandError(f"{net} is already a port of {name}")
        if not re.search(rf"(?im)^[^*\n]*\s{re.escape(net)}(\s|$)", body):
            raise HandError(f"the .subckt {name} has no net {net}")
    return pattern.sub(lambda match: f"{match.group(1)} {' '.join(nets)}", text)


def point_deck(corner, netlist, levels, pdk_root):
    lines = corner_head(corner, f"{CELL} leg currents and bit-line capacitances at {corner.name}", pdk_root,
                        [netlist])
    lines += [f"xdut a b_n clk ref sae y vdd 0 {' '.join(net.lower() for net in EXPOSED)} {CELL}",
              f"vvdd vdd 0 {corner.vdd:g}",
              f"vclk clk 0 {corner.vdd:g}",
              "va a 0 0",
              f"vref ref 0 {levels['ref']:.6g}",
              f"vb_n b_n 0 {levels['ref']:.6g}",
              f"vsae sae 0 {levels['sae']:.6g}",
              f"vbl bl 0 dc {levels['xdut.bl']:.6g} ac 1",
              f"vbl_n bl_n 0 dc {levels['xdut.bl_n']:.6g} ac 0",
              f"vvg vg 0 {levels['xdut.vg']:.6g}",
              "cy y 0 2f"]
    omega = 2 * math.pi * FREQUENCY
    body = ["op",
            "let current_bl = -i(vbl)",
            "let current_bl_n = -i(vbl_n)",
            "print current_bl current_bl_n",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let capacitance_bl = -imag(i(vbl)) / {omega:.10g}",
            f"let capacitance_between = imag(i(vbl_n)) / {omega:.10g}",
            "print capacitance_bl capacitance_between",
            "alter vbl acmag=0",
            "alter vbl_n acmag=1",
            f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
            f"let capacitance_bl_n = -imag(i(vbl_n)) / {omega:.10g}",
            "print capacitance_bl_n"]
    return characterise.control(lines, body)


def read_point(text):
    """The leg currents (A) and bit-line capacitances (F) that the point deck printed."""
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() in POINT_NAMES:
            name = match.group(1).lower()
            if name in values:
                raise HandError(f"{name} is printed twice")
            try:
                values[name] = float(match.group(2))
            except ValueError:
                raise HandError(f"{name} has no number: {match.group(2)!r}") from None
            if not math.isfinite(values[name]):
                raise HandError(f"{name} is not finite")
    missing = [name for name in POINT_NAMES if name not in values]
    if missing:
        raise HandError(f"no {', '.join(missing)} in the point run")
    for name in ("capacitance_bl", "capacitance_bl_n"):
        if values[name] <= 0:
            raise HandError(f"{name} is {values[name]:.4g} F, not a capacitance")
    return values


# Hand figure and agreement

def hand_growth(point, width):
    """Growth of V(BL_N) - V(BL) in volts over width seconds at the point's currents.

    Each bit-line's capacitance is taken with the other held, so it holds the capacitance
    between them, which then couples their falls. That takes 7 % off the growth on the
    schematic, where it runs through the amplifier's floating tail, and a fifth once the
    wires beside each other are extracted.
    """
    current, current_n = point["current_bl"], point["current_bl_n"]
    own, own_n, between = point["capacitance_bl"], point["capacitance_bl_n"], point["capacitance_between"]
    determinant = own * own_n - between ** 2
    if determinant <= 0:
        raise HandError("the capacitance between the bit-lines is not less than their own")
    return (current * (own_n - between) - current_n * (own - between)) / determinant * width


def agrees(simulated, by_hand, share=AGREEMENT):
    if by_hand == 0 or not all(math.isfinite(value) for value in (simulated, by_hand)):
        return False
    return abs(simulated / by_hand - 1) <= share


# Run

def netlist_paths(kind):
    paths = [Path(NETLISTS[kind].format(cell=cell)) for cell in PARTS]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise HandError(f"no netlist {', '.join(missing)}")
    return paths


def calculate(configuration, kind, work, pdk_root):
    corners, _ = characterise.read_configuration(configuration)
    corner = next((one for one in corners if one.name == CORNER), None)
    if corner is None:
        raise HandError(f"{configuration}: no corner {CORNER}")
    netlists = netlist_paths(kind)
    work = Path(work)

    characterise.run_ngspice(work / "transient", transient_deck(corner, netlists, DECK, pdk_root), pdk_root)
    window = read_window(work / "transient" / "waves.txt", corner.vdd)

    exposed = work / "point" / f"{CELL}.spice"
    exposed.parent.mkdir(parents=True, exist_ok=True)
    exposed.write_text(exposed_netlist(netlists[-1].read_text(), CELL))
    log = characterise.run_ngspice(work / "point", point_deck(corner, exposed, window.levels, pdk_root), pdk_root)
    point = read_point(log)
    return corner, window, point, hand_growth(point, window.end - window.start)


def report(corner, kind, window, point, by_hand):
    simulated = window.differential
    rows = [("corner", corner.name),
            ("netlists", kind),
            ("vector, fanout", f"{VECTOR}, {FANOUT}"),
            ("window", f"{window.start * 1e12:.1f} to {window.end * 1e12:.1f} ps, "
                       f"from {START * 1e12:g} ps after REF's 50 % crossing in cycle {CYCLE}"),
            ("REF, SAE, VG in the middle", f"{window.levels['ref']:.3f} V, {window.levels['sae']:.3f} V, "
                                          f"{window.levels['xdut.vg']:.3f} V"),
            ("BL, BL_N in the middle", f"{window.levels['xdut.bl']:.3f} V, {window.levels['xdut.bl_n']:.3f} V"),
            ("current from BL, BL_N", f"{point['current_bl'] * 1e6:.1f} uA, {point['current_bl_n'] * 1e6:.1f} uA"),
            ("capacitance of BL, BL_N", f"{point['capacitance_bl'] * 1e15:.2f} fF, "
                                        f"{point['capacitance_bl_n'] * 1e15:.2f} fF"),
            ("capacitance between them", f"{point['capacitance_between'] * 1e15:.3f} fF"),
            ("growth by hand", f"{by_hand * 1000:.1f} mV"),
            ("growth in the deck", f"{simulated * 1000:.1f} mV"),
            ("deck over hand", f"{simulated / by_hand:.3f}" if by_hand else "n/a"),
            (f"within {AGREEMENT:g}", "yes" if agrees(simulated, by_hand) else "no")]
    width = max(len(name) for name, _ in rows)
    return "\n".join(f"{name:<{width}}  {value}" for name, value in rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m benches.sense_hand")
    parser.add_argument("--netlists", choices=sorted(NETLISTS), default="schematic")
    parser.add_argument("--config", default="signoff/clsense.toml")
    parser.add_argument("--out", default="build/sense_hand")
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise HandError("PDK_ROOT is not set")
        corner, window, point, by_hand = calculate(arguments.config, arguments.netlists, arguments.out, pdk_root)
    except (HandError, CharacterisationError, OSError) as error:
        print(f"sense_hand: {error}", file=sys.stderr)
        return 1
    print(report(corner, arguments.netlists, window, point, by_hand))
    return 0 if agrees(window.differential, by_hand) else 1


if __name__ == "__main__":
    sys.exit(main())
