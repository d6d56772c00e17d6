"""Threshold study of the sg13_lv devices, and the provisional reduced supply.

Each corner and temperature gets one ngspice deck that sweeps the gate of every
device size in the cells' schematics, and of the reference size, with the drain
50 mV from the source. The threshold is the gate voltage at which the drain
current reaches a fixed current times W/L. The highest threshold plus the
study's headroom gives the reduced supply, and the drivers' clock delays at ss
and 0.9 times that supply decide the temperature of the slow reduced corner.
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

from clsense import characterise
from clsense.characterise import CharacterisationError, Corner
from clsense.measure import MeasureError, delay, read_wrdata, settled

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
DEVICE_LINE = re.compile(r"\b(sg13_lv_[np]mos)\b")
SIZE_WORD = re.compile(r"\b([wl])=([0-9.]+)u\b")

# The delay runs use the characteriser's slew and load at the specify point, and a
# window 32 times its nominal one, which covers the slow reduced corner.
DELAY_SLEW = characterise.KIT_SLEWS[1]
DELAY_SCALE = 32


class ThresholdError(Exception):
    pass


ERRORS = (ThresholdError, CharacterisationError)


@dataclass(frozen=True)
class Device:
    model: str
    width: float
    length: float

    @property
    def label(self):
        return f"{self.model} {self.width:.2f}/{self.length:.2f}"

    @property
    def node(self):
        kind = "n" if self.model == "sg13_lv_nmos" else "p"
        return f"{kind}_{self.width:g}_{self.length:g}".replace(".", "p")


# Extraction

def constant_current(gate, current, target):
    """Gate voltage at which the current first reaches target, interpolated in log current."""
    if len(gate) != len(current) or len(gate) < 2:
        raise ThresholdError("a sweep needs two or more points, as many gate voltages as currents")
    if current[0] >= target:
        raise ThresholdError(f"the current is {current[0]:.3g} A, past {target:.3g} A, at the first gate "
                             f"voltage {gate[0]:.4g} V")
    for index in range(1, len(gate)):
        if current[index] >= target:
            v0, v1 = gate[index - 1], gate[index]
            i0, i1 = current[index - 1], current[index]
            if i0 > 0:
                share = math.log(target / i0) / math.log(i1 / i0)
            else:
                share = (target - i0) / (i1 - i0)
            return v0 + share * (v1 - v0)
    raise ThresholdError(f"the current never reaches {target:.3g} A up to {gate[-1]:.4g} V")


def extrapolated(gate, current, drain):
    """Threshold by extrapolating the linear-region current at its peak transconductance."""
    if len(gate) != len(current) or len(gate) < 3:
        raise ThresholdError("extrapolation needs three or more points")
    slopes = [(current[k + 1] - current[k - 1]) / (gate[k + 1] - gate[k - 1]) for k in range(1, len(gate) - 1)]
    peak = max(range(len(slopes)), key=lambda k: slopes[k])
    if slopes[peak] <= 0:
        raise ThresholdError("the current never rises with the gate voltage")
    k = peak + 1
    return gate[k] - current[k] / slopes[peak] - drain / 2


def highest(thresholds):
    """The key and value of the highest threshold; the first of equal ones."""
    if not thresholds:
        raise ThresholdError("no thresholds to pick from")
    key = max(thresholds, key=lambda name: thresholds[name])
    return key, thresholds[key]


def reduced_supply(threshold, headroom, step):
    """The threshold plus the headroom, rounded up to the step."""
    steps = math.ceil(round((threshold + headroom) / step, 6))
    return round(steps * step, 6)


def slower_temperature(delays):
    """The temperature whose slowest delay is the largest; the first of equal ones."""
    if not delays:
        raise ThresholdError("no delays to compare")
    return max(delays, key=lambda temperature: max(delays[temperature].values()))


def corner_name(role, vdd, temperature):
    volts = f"{vdd:.3f}".rstrip("0")
    volts = volts + "0" * (4 - len(volts))
    degrees = f"m{-temperature:g}" if temperature < 0 else f"{temperature:g}"
    return f"{role}_{volts.replace('.', 'p')}V_{degrees}C"


# Study

def read_study(path):
    path = Path(path)
    if not path.is_file():
        raise ThresholdError(f"{path}: no study file")
    with open(path, "rb") as stream:
        study = tomllib.load(stream)
    needed = ("processes", "temperatures", "reference", "current_per_square", "drain", "sweep_end",
              "sweep_step", "second_method", "headroom", "supply_step", "slow_share", "slow_temperatures",
              "drivers")
    missing = [key for key in needed if key not in study]
    if missing:
        raise ThresholdError(f"{path}: no {', '.join(missing)}")
    return study


def schematic_devices(paths):
    """Each distinct sg13_lv device size in the schematics."""
    found = set()
    for path in paths:
        for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
            if line.lstrip().startswith("*"):
                continue
            match = DEVICE_LINE.search(line)
            if not match:
                continue
            sizes = dict(SIZE_WORD.findall(line))
            if set(sizes) != {"w", "l"}:
                raise ThresholdError(f"{path}:{number}: {match.group(1)} without w and l in um")
            found.add(Device(match.group(1), float(sizes["w"]), float(sizes["l"])))
    return found


def study_devices(study, schematics):
    reference = study["reference"]
    devices = {Device(model, float(reference["width"]), float(reference["length"])) for model in DEVICES}
    devices |= schematic_devices(schematics)
    return sorted(devices, key=lambda device: (device.model, device.width, device.length))


def sweep_deck(study, devices, process, temperature, pdk_root):
    drain, end, step = study["drain"], study["sweep_end"], study["sweep_step"]
    lines = [f"* sg13_lv thresholds at mos_{process}, {temperature:g} C",
             f".lib {pdk_root}/ihp-sg13g2/{characterise.MODELS} mos_{process}",
             f".temp {temperature:g}",
             "vgn gn 0 0",
             "vgp gp 0 0"]
    for device in devices:
        n = device.model == "sg13_lv_nmos"
        lines += [f"x{device.node} d{device.node} {'gn' if n else 'gp'} 0 0 {device.model} "
                  f"w={device.width:g}u l={device.length:g}u",
                  f"vd{device.node} d{device.node} 0 {drain if n else -drain:g}"]
    body = []
    for kind, source, start, stop in (("n", "vgn", 0, end), ("p", "vgp", -end, 0)):
        members = [device for device in devices if device.node.startswith(kind)]
        body += [f"dc {source} {start:g} {stop:g} {step:g}",
                 f"wrdata sweep_{kind}.txt {' '.join(f'i(vd{device.node})' for device in members)}",
                 "destroy all"]
    return characterise.control(lines, body)


def sweep_thresholds(study, devices, folder):
    """Threshold of each device, and the second method's at the study's point, from one deck's sweeps."""
    found, second = {}, {}
    for kind in ("n", "p"):
        members = [device for device in devices if device.node.startswith(kind)]
        try:
            wave = read_wrdata(folder / f"sweep_{kind}.txt", scale="v-sweep")
            for device in members:
                current = wave[f"i(vd{device.node})"]
                if kind == "n":
                    gate, drawn = wave.time, [-value for value in current]
                else:
                    gate, drawn = [-value for value in reversed(wave.time)], list(reversed(current))
                target = study["current_per_square"] * device.width / device.length
                found[device] = constant_current(gate, drawn, target)
                second[device] = extrapolated(gate, drawn, study["drain"])
        except (MeasureError, ThresholdError) as error:
            raise ThresholdError(f"{folder}: {error}") from None
    return found, second


def delay_deck(cell, corner, pdk_root):
    body = []
    load = cell.loads[1]
    for number, arc in enumerate(arc for arc in characterise.arcs(cell) if arc.pin == "CLK"):
        ramp_time, start, window = characterise.edge_plan(DELAY_SLEW, load, DELAY_SCALE)
        sources = {pin: characterise.fixed([(0.0, corner.vdd * level)]) for pin, level in arc.side.items()}
        sources[arc.pin] = characterise.pulse(start, ramp_time, window, arc.positive, corner.vdd)
        body += characterise.transient_lines(
            sources, {output: load for output in cell.outputs}, start + 2 * window + characterise.LEAD,
            characterise.time_step(ramp_time, window), f"arc_{number}.txt",
            [f"v({characterise.node(arc.pin)})", f"v({characterise.node(arc.output)})"])
    title = f"{cell.name} clock delays at {corner.name}"
    return characterise.control(characterise.deck_head(cell, corner, title, pdk_root), body)


def measure_delays(cell, corner, folder):
    vdd, load = corner.vdd, cell.loads[1]
    result = {}
    for number, arc in enumerate(arc for arc in characterise.arcs(cell) if arc.pin == "CLK"):
        ramp_time, start, window = characterise.edge_plan(DELAY_SLEW, load, DELAY_SCALE)
        begin, middle, end = start * 1e-9, (start + window) * 1e-9, (start + 2 * window) * 1e-9
        try:
            wave = read_wrdata(folder / f"arc_{number}.txt")
            stimulus = wave[f"v({characterise.node(arc.pin)})"]
            response = wave[f"v({characterise.node(arc.output)})"]
            tolerance = characterise.SETTLE_TOLERANCE * vdd
            settled(wave.time, response, vdd, tolerance, middle)
            settled(wave.time, response, 0.0, tolerance, end)
            result[f"{arc.label} rise"] = delay(wave.time, stimulus, response, vdd, True, True, begin) * 1e9
            result[f"{arc.label} fall"] = delay(wave.time, stimulus, response, vdd, False, False, middle) * 1e9
        except MeasureError as error:
            raise ThresholdError(f"{folder}: {error}") from None
    return result


def run_study(study, schematics, cells_dir, netlists, lef_dir, work, workers, pdk_root):
    devices = study_devices(study, schematics)
    points = [(process, temperature) for process in study["processes"] for temperature in study["temperatures"]]

    def sweep(point):
        process, temperature = point
        folder = Path(work) / f"{process}_{temperature:g}"
        characterise.run_ngspice(folder, sweep_deck(study, devices, process, temperature, pdk_root), pdk_root)
        return point, sweep_thresholds(study, devices, folder)

    swept = dict(characterise.run_pool([functools.partial(sweep, point) for point in points], workers, ERRORS))
    thresholds = {(device, *point): value
                  for point, (found, _) in swept.items() for device, value in found.items()}

    where = study["second_method"]
    reference = Device(where["device"], float(study["reference"]["width"]), float(study["reference"]["length"]))
    at = (where["process"], where["temperature"])
    if at not in swept:
        raise ThresholdError(f"the second method's point {at} is not swept")
    comparison = (reference, at, swept[at][0][reference], swept[at][1][reference])

    (top_device, top_process, top_temperature), top = highest(thresholds)
    supply = reduced_supply(top, study["headroom"], study["supply_step"])
    slow_vdd = round(study["slow_share"] * supply, 6)

    cells = [characterise.read_cell(name, cells_dir, netlists, lef_dir) for name in study["drivers"]]

    def delays(cell, temperature):
        corner = Corner(corner_name("ss", slow_vdd, temperature), "ss", slow_vdd, temperature)
        folder = Path(work) / f"delay_{cell.name}_{temperature:g}"
        characterise.run_ngspice(folder, delay_deck(cell, corner, pdk_root), pdk_root)
        return temperature, cell.name, measure_delays(cell, corner, folder)

    measured = characterise.run_pool([functools.partial(delays, cell, temperature)
                                      for cell in cells for temperature in study["slow_temperatures"]],
                                     workers, ERRORS)
    by_temperature = {}
    for temperature, name, figures in measured:
        named = {f"{name} {key}": value for key, value in figures.items()}
        by_temperature.setdefault(temperature, {}).update(named)
    slow_temperature = slower_temperature(by_temperature)

    return {"devices": devices, "thresholds": thresholds, "comparison": comparison,
            "highest": (top_device, top_process, top_temperature, top), "supply": supply, "slow_vdd": slow_vdd,
            "delays": by_temperature, "slow_temperature": slow_temperature,
            "load": cells[0].loads[1]}


# Reports

def result_text(study, outcome, source):
    device, process, temperature, top = outcome["highest"]
    supply, slow_vdd, slow = outcome["supply"], outcome["slow_vdd"], outcome["slow_temperature"]
    reference, (at_process, at_temperature), first, second = outcome["comparison"]
    lines = [f"# Generated by python -m clsense.threshold from {source}; do not edit.",
             f"highest_threshold = {top:.4f}",
             f'highest_at = "{device.label} mos_{process} {temperature:g} C"',
             f"headroom = {study['headroom']:g}",
             f"supply = {supply:g}",
             f"slow_temperature = {slow:g}",
             "",
             "[second_method]",
             f'at = "{reference.label} mos_{at_process} {at_temperature:g} C"',
             f"constant_current = {first:.4f}",
             f"extrapolated = {second:.4f}",
             ""]
    for temperature, figures in outcome["delays"].items():
        lines.append(f'[delays."{temperature:g}"]')
        lines += [f'"{name}" = {value:.4f}' for name, value in figures.items()]
        lines.append("")
    lines += ["[[corner]]",
              f'name = "{corner_name("typ", supply, 25)}"',
              'process = "tt"',
              f"vdd = {supply:g}",
              "temp = 25",
              "",
              "[[corner]]",
              f'name = "{corner_name("slow", slow_vdd, slow)}"',
              'process = "ss"',
              f"vdd = {slow_vdd:g}",
              f"temp = {slow:g}",
              ""]
    return "\n".join(lines)


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def report_text(study, outcome, source):
    devices, thresholds = outcome["devices"], outcome["thresholds"]
    header = ["process", "temperature (C)"] + [device.label for device in devices]
    rows = [[f"mos_{process}", f"{temperature:g}"]
            + [f"{1000 * thresholds[device, process, temperature]:.0f}" for device in devices]
            for process in study["processes"] for temperature in study["temperatures"]]
    lines = [f".. Generated by python -m clsense.threshold from {source}; do not edit.", ""]
    lines += list_table("Constant-current threshold (mV), W/L in um", header, rows)

    reference, (process, temperature), first, second = outcome["comparison"]
    lines += list_table(f"Both methods for {reference.label} at mos_{process} and {temperature:g} C",
                        ["method", "threshold (mV)"],
                        [["constant current", f"{1000 * first:.0f}"],
                         ["extrapolation at peak transconductance", f"{1000 * second:.0f}"],
                         ["difference", f"{1000 * (second - first):+.0f}"]])

    delays = outcome["delays"]
    names = list(next(iter(delays.values())))
    rows = [[name] + [f"{delays[temperature][name] * 1000:.0f}" for temperature in delays] for name in names]
    rows.append(["slowest"] + [f"{max(delays[temperature].values()) * 1000:.0f}" for temperature in delays])
    title = (f"Clock delays (ps) at mos_ss and {outcome['slow_vdd']:g} V, input slew "
             f"{DELAY_SLEW * 1000:g} ps, load {outcome['load'] * 1000:g} fF")
    lines += list_table(title, ["arc"] + [f"{temperature:g} C" for temperature in delays], rows)

    device, process, temperature, top = outcome["highest"]
    supply, slow = outcome["supply"], outcome["slow_temperature"]
    lines += list_table("Reduced supply", ["figure", "value"], [
        ["highest threshold", f"{1000 * top:.0f} mV, {device.label} at mos_{process} and {temperature:g} C"],
        ["headroom", f"{1000 * study['headroom']:.0f} mV"],
        ["provisional reduced supply", f"{supply:.2f} V"],
        ["typical reduced corner", f"{corner_name('typ', supply, 25)} (mos_tt, {supply:g} V, 25 C)"],
        ["slow reduced corner", f"{corner_name('slow', outcome['slow_vdd'], slow)} "
                                f"(mos_ss, {outcome['slow_vdd']:g} V, {slow:g} C)"]])
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the sg13_lv thresholds and derive the reduced supply.")
    parser.add_argument("--study", default="studies/vth/study.toml")
    parser.add_argument("--cells-dir", default="cells")
    parser.add_argument("--netlists", default="build/extracted")
    parser.add_argument("--lef-dir", default="lef")
    parser.add_argument("--work", default="build/vth/runs")
    parser.add_argument("--out", default="build/vth")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    arguments = parser.parse_args(argv)
    pdk_root = os.environ.get("PDK_ROOT")
    try:
        if not pdk_root:
            raise ThresholdError("PDK_ROOT is not set")
        study = read_study(arguments.study)
        schematics = sorted(Path(arguments.cells_dir).glob("cl_*/cl_*.spice"))
        if not schematics:
            raise ThresholdError(f"{arguments.cells_dir}: no schematics")
        outcome = run_study(study, schematics, arguments.cells_dir, arguments.netlists, arguments.lef_dir,
                            arguments.work, max(1, arguments.jobs), pdk_root)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / "result.toml").write_text(result_text(study, outcome, arguments.study))
        (out / "thresholds.rst").write_text(report_text(study, outcome, arguments.study))
    except (*ERRORS, tomllib.TOMLDecodeError, OSError) as error:
        print(f"threshold: {error}", file=sys.stderr)
        return 1
    device, process, temperature, top = outcome["highest"]
    print(f"highest threshold {1000 * top:.0f} mV ({device.label}, mos_{process}, {temperature:g} C); "
          f"reduced supply {outcome['supply']:g} V; slow reduced corner at {outcome['slow_temperature']:g} C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
