"""Study of cl_satim_1's REF to SAE delay against its number of dummy legs.

Each variant is cl_satim_1's schematic with its dummy legs written N times, drawn with
the cell's own plan and extracted by `signoff extract` on a configuration written for the
variants. One ngspice deck a corner drives every variant from one REF ramp, and a straight
line is fitted to the delays. At one corner the step per leg of the replica bit-line's fall
to the detector's threshold is compared with a hand calculation, whose capacitance, swing
and current come from short runs of the extracted variants with the bit-line held by a
source.
"""

import argparse
import functools
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from clsense import characterise, layout
from clsense.characterise import CharacterisationError
from clsense.measure import MeasureError, crossing, delay, read_wrdata, settled
from clsense.threshold import list_table

DUMMY = "XN_DUMMY"
BIT_LINE = "rbl"
PLAN = "cells/{cell}/plan.py"
SCHEMATIC = "cells/{cell}/{cell}.spice"

# The hand calculation's runs: the detector's transfer in 1 mV steps, and the bit-line
# pulled from VDD to the detector's threshold in 100 ps, short against the leakage.
SWEEP_STEP = 0.001      # V
RAMP = 0.1              # ns
RAMP_STEP = 0.0005      # ns


class SatimError(Exception):
    pass


ERRORS = (SatimError, CharacterisationError)


@dataclass
class Fit:
    slope: float
    intercept: float
    residuals: dict

    @property
    def largest(self):
        return max(abs(value) for value in self.residuals.values())

    def linear(self, share):
        """True when every residual lies within share of the slope."""
        return self.slope > 0 and self.largest <= share * self.slope


# Study file

def read_study(path):
    path = Path(path)
    if not path.is_file():
        raise SatimError(f"{path}: no study file")
    with open(path, "rb") as stream:
        study = tomllib.load(stream)
    needed = ("cell", "legs", "corners", "load", "window", "longest_step", "residual_share",
              "hand_corner", "hand_agreement")
    missing = [key for key in needed if key not in study]
    if missing:
        raise SatimError(f"{path}: no {', '.join(missing)}")
    legs = study["legs"]
    if (not isinstance(legs, list) or len(legs) < 3
            or not all(isinstance(n, int) and not isinstance(n, bool) and n > 0 for n in legs)
            or legs != sorted(set(legs))):
        raise SatimError(f"{path}: legs must be three or more rising counts, each 1 or more")
    corners = study["corners"]
    if not isinstance(corners, list) or not corners or not all(isinstance(name, str) for name in corners):
        raise SatimError(f"{path}: corners must be a list of corner names")
    if study["hand_corner"] not in corners:
        raise SatimError(f"{path}: the hand corner {study['hand_corner']} is not one of the corners")
    return study


def variant_name(cell, legs):
    return f"{cell.removesuffix('_1')}_legs{legs}"


# Variants

def variant_schematic(text, cell, legs):
    """The cell's schematic with its dummy legs written legs times, as a subcircuit of its own."""
    if not isinstance(legs, int) or legs < 1:
        raise SatimError(f"a variant needs one or more dummy legs, not {legs!r}")
    name = variant_name(cell, legs)
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise SatimError(f"the schematic of {cell} continues a line, and a variant needs one line a device")
    body = lines[1:] if lines and lines[0].startswith("*") else lines
    out = [f"* {name}: {cell} with {legs} dummy legs, written by python -m clsense.satim"]
    pattern = None
    subcircuit = False
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            if words[1:2] != [cell]:
                raise SatimError(f"the schematic holds .subckt {words[1] if len(words) > 1 else ''}, not {cell}")
            subcircuit = True
            out.append(" ".join([words[0], name] + words[2:]))
        elif words and words[0].lower() == ".ends":
            out.append(f"{words[0]} {name}")
        elif words and words[0].upper().startswith(DUMMY):
            if pattern is None:
                pattern = words
                out += [" ".join([f"{DUMMY}{number}"] + words[1:]) for number in range(1, legs + 1)]
            elif words[1:] != pattern[1:]:
                raise SatimError(f"the dummy legs of {cell} differ ({words[0]} and {pattern[0]}), "
                                 "so a variant cannot repeat one of them")
        else:
            out.append(line)
    if not subcircuit:
        raise SatimError(f"the schematic of {cell} has no .subckt")
    if pattern is None:
        raise SatimError(f"the schematic of {cell} has no dummy leg ({DUMMY}...)")
    return "\n".join(out) + "\n"


def extract_configuration(names, folder):
    cells = ", ".join(f'"{name}"' for name in names)
    return "\n".join([
        "# Generated by python -m clsense.satim: the study's variants, for signoff extract",
        'kind = "cells"',
        'kit = "ihp-sg13g2"',
        "",
        "[library]",
        f"cells = [{cells}]",
        f'layout = "{folder}/gds/{{cell}}.gds"',
        f'schematic = "{folder}/schematics/{{cell}}.spice"',
        ""])


def write_variants(study, out, devices="build/devices", row="tech/row.json"):
    cell = study["cell"]
    text = Path(SCHEMATIC.format(cell=cell)).read_text()
    out = Path(out)
    (out / "schematics").mkdir(parents=True, exist_ok=True)
    names = []
    for legs in study["legs"]:
        name = variant_name(cell, legs)
        schematic = out / "schematics" / f"{name}.spice"
        schematic.write_text(variant_schematic(text, cell, legs))
        try:
            layout.build(name, row_path=row, device_dir=devices, out_dir=out / "gds",
                         plan_path=PLAN.format(cell=cell), schematic=schematic)
        except layout.PlanError as error:
            raise SatimError(f"{name}: {error}") from None
        names.append(name)
    (out / "extract.toml").write_text(extract_configuration(names, out.as_posix()))
    return names


# Delay runs

def corner_head(corner, title, pdk_root, netlists):
    lines = [f"* {title}",
             f".lib {pdk_root}/ihp-sg13g2/{characterise.MODELS} mos_{corner.process}",
             f".temp {corner.temp:g}"]
    lines += [f'.include "{Path(netlist).resolve()}"' for netlist in netlists]
    return lines + [f"vvdd vdd 0 {corner.vdd:g}"]


def delay_deck(study, corner, netlists, pdk_root):
    """All variants on one REF ramp at the corner's fastest slew, each with the study's SAE load."""
    ramp = corner.slews[0] / characterise.SLEW_SHARE
    start = characterise.LEAD
    lines = corner_head(corner, f"{study['cell']} delay against dummy legs at {corner.name}", pdk_root,
                        netlists.values())
    lines.append(f"vref ref 0 pwl(0 0 {start * 1e-9:.6g} 0 {(start + ramp) * 1e-9:.6g} {corner.vdd:g})")
    for legs in netlists:
        name = variant_name(study["cell"], legs)
        lines += [f"x{legs} ref sae{legs} vdd 0 {name}", f"cload{legs} sae{legs} 0 {study['load'] * 1e-12:.6g}"]
    lines.append(characterise.OPTIONS)
    stop = start + ramp + study["window"]
    step = study["longest_step"]
    vectors = " ".join(["v(ref)"] + [f"v(sae{legs})" for legs in netlists]
                       + [f"v(x{legs}.{BIT_LINE})" for legs in netlists])
    body = [f"tran {step * 1e-9:.6g} {stop * 1e-9:.6g} 0 {step * 1e-9:.6g}", f"wrdata delays.txt {vectors}"]
    return characterise.control(lines, body)


def measure_delays(corner, legs, folder):
    """REF to SAE delay of each variant, in ps, after checking that SAE has settled high."""
    try:
        wave = read_wrdata(Path(folder) / "delays.txt")
        stimulus = wave["v(ref)"]
        end = wave.time[-1]
        result = {}
        for count in legs:
            response = wave[f"v(sae{count})"]
            settled(wave.time, response, corner.vdd, characterise.SETTLE_TOLERANCE * corner.vdd, end)
            result[count] = delay(wave.time, stimulus, response, corner.vdd, True, True, 0.0) * 1e12
    except MeasureError as error:
        raise SatimError(f"{folder}: {error}") from None
    return result


def measure_line_delays(corner, legs, folder, threshold):
    """Time from REF at half the supply to the bit-line's fall through the threshold, in ps."""
    try:
        wave = read_wrdata(Path(folder) / "delays.txt")
        cause = crossing(wave.time, wave["v(ref)"], corner.vdd / 2, True)
        return {count: (crossing(wave.time, wave[f"v(x{count}.{BIT_LINE})"], threshold, False) - cause) * 1e12
                for count in legs}
    except MeasureError as error:
        raise SatimError(f"{folder}: {error}") from None


# Fit

def fit_line(points):
    """Least-squares line through (legs, delay) points, with each point's residual."""
    if not isinstance(points, dict) or len(points) < 3:
        raise SatimError("a fit needs three or more points")
    for legs, value in points.items():
        if not isinstance(legs, int) or isinstance(legs, bool):
            raise SatimError(f"leg count {legs!r} is not a whole number")
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise SatimError(f"the delay at {legs} legs, {value!r}, is not a finite number")
    count = len(points)
    mean_legs = sum(points) / count
    mean_delay = sum(points.values()) / count
    spread = sum((legs - mean_legs) ** 2 for legs in points)
    slope = sum((legs - mean_legs) * (value - mean_delay) for legs, value in points.items()) / spread
    intercept = mean_delay - slope * mean_legs
    residuals = {legs: value - (intercept + slope * legs) for legs, value in points.items()}
    return Fit(slope, intercept, residuals)


# Hand calculation

def exposed_netlist(text, name):
    """The extracted subcircuit with the replica bit-line added as its last port."""
    pattern = re.compile(rf"^(\.subckt\s+{re.escape(name)}\s.*)$", re.IGNORECASE | re.MULTILINE)
    found = list(pattern.finditer(text))
    if len(found) != 1:
        raise SatimError(f"the extracted netlist holds no single .subckt {name}")
    start = found[0].end()
    end = re.compile(r"^\.ends\b", re.IGNORECASE | re.MULTILINE).search(text, start)
    if end is None:
        raise SatimError(f"the extracted netlist's .subckt {name} has no .ends")
    body = text[start:end.start()]
    if body.lstrip("\n").startswith("+"):
        raise SatimError(f"the extracted netlist continues the .subckt line of {name}")
    if not re.search(rf"\s{BIT_LINE}\s", body):
        raise SatimError(f"the extracted netlist of {name} has no net {BIT_LINE}")
    return pattern.sub(lambda match: f"{match.group(1)} {BIT_LINE}", text)


def expose(study, legs, netlists, folder):
    paths = {}
    for count in legs:
        name = variant_name(study["cell"], count)
        path = Path(folder) / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(exposed_netlist(Path(netlists[count]).read_text(), name))
        paths[count] = path
    return paths


def hand_deck_head(study, corner, legs, paths, pdk_root, title, source=None):
    """REF at VDD and each variant's bit-line on a source of its own, at VDD unless source is given."""
    lines = corner_head(corner, title, pdk_root, paths.values())
    lines.append(f"vref ref 0 {corner.vdd:g}")
    for count in legs:
        lines += [f"x{count} ref sae{count} vdd 0 line{count} {variant_name(study['cell'], count)}",
                  f"vline{count} line{count} 0 {source or f'{corner.vdd:g}'}"]
    return lines


def transfer_deck(study, corner, legs, paths, pdk_root):
    lines = hand_deck_head(study, corner, legs, paths, pdk_root,
                           f"{study['cell']} detector transfer and leg current at {corner.name}")
    few = legs[0]
    body = [f"dc vline{few} 0 {corner.vdd:g} {SWEEP_STEP:g}", f"wrdata transfer.txt v(sae{few}) i(vline{few})"]
    return characterise.control(lines + [characterise.OPTIONS], body)


def charge_deck(study, corner, legs, paths, threshold, pdk_root):
    ramp = (f"pwl(0 {corner.vdd:g} {characterise.LEAD * 1e-9:.6g} {corner.vdd:g} "
            f"{(characterise.LEAD + RAMP) * 1e-9:.6g} {threshold:.6g})")
    lines = hand_deck_head(study, corner, legs, paths, pdk_root,
                           f"{study['cell']} bit-line charge from VDD to the detector threshold at {corner.name}",
                           source=ramp)
    for count in legs:
        lines += characterise.integrator_lines(f"vline{count}")
    lines.append(characterise.OPTIONS)
    stop = characterise.LEAD + RAMP
    charges = " ".join(f"v({characterise.charge_node(f'vline{count}')})" for count in legs)
    body = [f"tran {RAMP_STEP * 1e-9:.6g} {stop * 1e-9:.6g} 0 {RAMP_STEP * 1e-9:.6g}", f"wrdata charge.txt {charges}"]
    return characterise.control(lines, body)


def detector_threshold(levels, outputs):
    """The input level at which the detector's output equals its input."""
    differences = [output - level for level, output in zip(levels, outputs)]
    try:
        return crossing(levels, differences, 0.0, False)
    except MeasureError:
        raise SatimError("the detector's output never falls through its input") from None


def harmonic_current(levels, currents, low, high):
    """Harmonic mean of the current over the levels from low to high, as a discharge at it takes."""
    inside = [(level, abs(current)) for level, current in zip(levels, currents) if low <= level <= high]
    if len(inside) < 2:
        raise SatimError(f"fewer than two sweep points between {low:.4g} and {high:.4g} V")
    if any(current <= 0 for _, current in inside):
        raise SatimError("the leg carries no current at some level of the swing")
    span = inside[-1][0] - inside[0][0]
    spent = sum((b[0] - a[0]) * (1 / a[1] + 1 / b[1]) / 2 for a, b in zip(inside, inside[1:]))
    return span / spent


def hand_calculation(study, corner, netlists, work, pdk_root):
    legs = [study["legs"][0], study["legs"][-1]]
    folder = Path(work) / "hand"
    paths = expose(study, legs, netlists, folder / "netlists")

    characterise.run_ngspice(folder / "transfer", transfer_deck(study, corner, legs, paths, pdk_root), pdk_root)
    try:
        wave = read_wrdata(folder / "transfer" / "transfer.txt", scale="v-sweep")
        levels, outputs, currents = wave.time, wave[f"v(sae{legs[0]})"], wave[f"i(vline{legs[0]})"]
    except MeasureError as error:
        raise SatimError(str(error)) from None
    threshold = detector_threshold(levels, outputs)
    current = harmonic_current(levels, currents, threshold, corner.vdd)

    characterise.run_ngspice(folder / "charge", charge_deck(study, corner, legs, paths, threshold, pdk_root),
                             pdk_root)
    try:
        wave = read_wrdata(folder / "charge" / "charge.txt")
        charges = [wave[f"v({characterise.charge_node(f'vline{count}')})"][-1] for count in legs]
    except MeasureError as error:
        raise SatimError(str(error)) from None
    swing = corner.vdd - threshold
    charge = abs(charges[1] - charges[0]) / (legs[1] - legs[0])
    capacitance = charge / swing
    return {"legs": legs, "threshold": threshold, "swing": swing, "capacitance": capacitance,
            "current": current, "delay": capacitance * swing / current * 1e12}


# Study

def corners_of(study, configuration, slews):
    corners, _ = characterise.read_configuration(configuration)
    characterise.read_slew_index(slews, corners)
    by_name = {corner.name: corner for corner in corners}
    missing = [name for name in study["corners"] if name not in by_name]
    if missing:
        raise SatimError(f"{configuration}: no corner {', '.join(missing)}")
    return [by_name[name] for name in study["corners"]]


def run_study(study, configuration, slews, netlist_dir, work, workers, pdk_root):
    corners = corners_of(study, configuration, slews)
    netlists = {}
    for legs in study["legs"]:
        path = Path(netlist_dir) / f"{variant_name(study['cell'], legs)}.spice"
        if not path.is_file():
            raise SatimError(f"{path}: no extracted variant")
        netlists[legs] = path

    def delays(corner):
        folder = Path(work) / corner.name
        characterise.run_ngspice(folder, delay_deck(study, corner, netlists, pdk_root), pdk_root)
        return corner.name, measure_delays(corner, study["legs"], folder)

    hand_corner = next(corner for corner in corners if corner.name == study["hand_corner"])
    tasks = [functools.partial(delays, corner) for corner in corners]
    tasks.append(lambda: ("hand", hand_calculation(study, hand_corner, netlists, work, pdk_root)))
    results = dict(characterise.run_pool(tasks, workers, ERRORS))
    hand = results.pop("hand")
    fits = {name: fit_line(results[name]) for name in study["corners"]}
    line = measure_line_delays(hand_corner, study["legs"], Path(work) / hand_corner.name, hand["threshold"])
    hand["line_fit"] = fit_line(line)
    return {"corners": corners, "delays": results, "fits": fits, "hand": hand}


# Reports

def agrees(study, outcome):
    return abs(outcome["hand"]["line_fit"].slope / outcome["hand"]["delay"] - 1) <= study["hand_agreement"]


def result_text(study, outcome, source):
    share = study["residual_share"]
    lines = [f"# Generated by python -m clsense.satim from {source}; do not edit.",
             f'cell = "{study["cell"]}"', f"load_pf = {study['load']:g}", ""]
    for corner in outcome["corners"]:
        fit = outcome["fits"][corner.name]
        lines += [f'[corner."{corner.name}"]',
                  f"slew_ns = {corner.slews[0]:g}",
                  f"ps_per_leg = {fit.slope:.3f}",
                  f"intercept_ps = {fit.intercept:.3f}",
                  f"largest_residual_ps = {fit.largest:.3f}",
                  f"linear = {'true' if fit.linear(share) else 'false'}",
                  "delay_ps = [" + ", ".join(f"{outcome['delays'][corner.name][legs]:.3f}"
                                             for legs in study["legs"]) + "]",
                  ""]
    hand = outcome["hand"]
    line = hand["line_fit"].slope
    lines += ["[hand]",
              f'corner = "{study["hand_corner"]}"',
              f"legs = [{hand['legs'][0]}, {hand['legs'][1]}]",
              f"detector_threshold_v = {hand['threshold']:.4f}",
              f"capacitance_ff = {hand['capacitance'] * 1e15:.4f}",
              f"current_ua = {hand['current'] * 1e6:.3f}",
              f"ps_per_leg = {hand['delay']:.3f}",
              f"simulated_ps_per_leg = {line:.3f}",
              f"simulated_over_hand = {line / hand['delay']:.3f}",
              f"agrees = {'true' if agrees(study, outcome) else 'false'}",
              f"sae_over_line = {outcome['fits'][study['hand_corner']].slope / line:.3f}",
              ""]
    return "\n".join(lines)


def report_text(study, outcome, source):
    corners = [corner.name for corner in outcome["corners"]]
    lines = [f".. Generated by python -m clsense.satim from {source}; do not edit.", ""]
    rows = [[str(legs)] + [f"{outcome['delays'][name][legs]:.2f}" for name in corners] for legs in study["legs"]]
    rows.append(["REF slew (ps)"] + [f"{corner.slews[0] * 1000:g}" for corner in outcome["corners"]])
    lines += list_table(f"REF to SAE delay (ps), SAE load {study['load'] * 1000:g} fF",
                        ["dummy legs"] + corners, rows)
    share = study["residual_share"]
    rows = []
    for name in corners:
        fit = outcome["fits"][name]
        rows.append([name, f"{fit.slope:.2f}", f"{fit.intercept:.2f}", f"{fit.largest:.2f}",
                     f"{fit.largest / fit.slope:.2f}" if fit.slope > 0 else "n/a",
                     "yes" if fit.linear(share) else "no"])
    lines += list_table(f"Fitted line, linear where the largest residual is at most {share:g} of the delay per leg",
                        ["corner", "delay per leg (ps)", "intercept (ps)", "largest residual (ps)",
                         "residual over delay per leg", "linear"], rows)
    hand = outcome["hand"]
    line = hand["line_fit"]
    sae = outcome["fits"][study["hand_corner"]].slope
    lines += list_table(f"Step per leg of the bit-line's fall to the detector threshold at {study['hand_corner']}, "
                        f"between {hand['legs'][0]} and {hand['legs'][1]} legs", ["figure", "value"], [
                            ["detector threshold", f"{hand['threshold'] * 1000:.0f} mV"],
                            ["swing from VDD", f"{hand['swing'] * 1000:.0f} mV"],
                            ["capacitance of one dummy leg", f"{hand['capacitance'] * 1e15:.3f} fF"],
                            ["leg current, harmonic mean over the swing", f"{hand['current'] * 1e6:.1f} uA"],
                            ["step by hand", f"{hand['delay']:.2f} ps"],
                            ["step simulated", f"{line.slope:.2f} ps, largest residual {line.largest:.2f} ps"],
                            ["simulated over hand", f"{line.slope / hand['delay']:.2f}"],
                            [f"within {study['hand_agreement']:g} of one", "yes" if agrees(study, outcome) else "no"],
                            ["SAE's step over the bit-line's", f"{sae / line.slope:.2f}"]])
    return "\n".join(lines)


def plot_svg(study, outcome):
    """Delay against dummy legs, one panel a corner, each with its fitted line."""
    width, height, margin = 300, 220, 50
    legs = study["legs"]
    panels = []
    for number, corner in enumerate(outcome["corners"]):
        delays = outcome["delays"][corner.name]
        fit = outcome["fits"][corner.name]
        left, top = (number % 2) * (width + margin) + margin, (number // 2) * (height + margin) + 30
        low, high = min(delays.values()), max(delays.values())
        pad = (high - low) * 0.1 or 1.0
        low, high = low - pad, high + pad

        def x(count):
            return left + (count - legs[0]) / (legs[-1] - legs[0]) * width

        def y(value):
            return top + height - (value - low) / (high - low) * height

        panels += [f'<rect x="{left}" y="{top}" width="{width}" height="{height}" fill="none" stroke="black"/>',
                   f'<text x="{left + width / 2}" y="{top - 8}" text-anchor="middle">{corner.name}, '
                   f'{fit.slope:.2f} ps per leg</text>',
                   f'<line x1="{x(legs[0]):.1f}" y1="{y(fit.intercept + fit.slope * legs[0]):.1f}" '
                   f'x2="{x(legs[-1]):.1f}" y2="{y(fit.intercept + fit.slope * legs[-1]):.1f}" stroke="grey"/>']
        for count in legs:
            panels += [f'<circle cx="{x(count):.1f}" cy="{y(delays[count]):.1f}" r="3"/>',
                       f'<text x="{x(count):.1f}" y="{top + height + 15}" text-anchor="middle">{count}</text>']
        for value in (low + pad, high - pad):
            panels.append(f'<text x="{left - 5}" y="{y(value) + 4:.1f}" text-anchor="end">{value:.1f}</text>')
    total_width, total_height = 2 * (width + margin) + margin, 2 * (height + margin) + 40
    return "\n".join([f'<svg xmlns="http://www.w3.org/2000/svg" width="{total_width}" height="{total_height}" '
                      'font-family="sans-serif" font-size="11">',
                      '<rect width="100%" height="100%" fill="white"/>',
                      f'<text x="{total_width / 2}" y="{total_height - 8}" text-anchor="middle">'
                      'REF to SAE delay (ps) against dummy legs</text>',
                      *panels, "</svg>", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m clsense.satim")
    parser.add_argument("command", choices=["variants", "run"])
    parser.add_argument("--study", default="studies/satim/study.toml")
    parser.add_argument("--config", default="signoff/clsense.toml")
    parser.add_argument("--slews", default="cells/timing.toml")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--devices", default="build/devices")
    parser.add_argument("--out", default="build/satim")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        study = read_study(arguments.study)
        out = Path(arguments.out)
        if arguments.command == "variants":
            names = write_variants(study, out, arguments.devices)
            print(f"satim: {len(names)} variants in {out}")
            return 0
        if not pdk_root:
            raise SatimError("PDK_ROOT is not set")
        outcome = run_study(study, arguments.config, arguments.slews, arguments.netlists, out / "runs",
                            max(1, arguments.jobs), pdk_root)
        (out / "result.toml").write_text(result_text(study, outcome, arguments.study))
        (out / "legs.rst").write_text(report_text(study, outcome, arguments.study))
        (out / "legs.svg").write_text(plot_svg(study, outcome))
    except (*ERRORS, tomllib.TOMLDecodeError, OSError) as error:
        print(f"satim: {error}", file=sys.stderr)
        return 1
    for corner in outcome["corners"]:
        fit = outcome["fits"][corner.name]
        print(f"{corner.name}: {fit.slope:.2f} ps per leg, largest residual {fit.largest:.2f} ps")
    hand = outcome["hand"]
    print(f"by hand at {study['hand_corner']}: {hand['delay']:.2f} ps per leg")
    return 0


if __name__ == "__main__":
    sys.exit(main())
