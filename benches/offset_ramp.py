"""The offset of one sample found twice: by the offset bench's bisection, and by a slow staircase of the
input differential with SAE clocked once per stair, first upwards and then downwards.

It reads the header and netlist of one run folder of the offset bench, so the sample is signoff's own,
and fails unless the two methods agree within a millivolt, which is two stairs.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import offset

RANGE_MV = offset.SEARCH_MV
STAIR_MV = 0.5
AGREEMENT_MV = 1.0


def supply(header):
    found = re.findall(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$", header)
    if not found:
        raise offset.OffsetError("the header sets no vdd")
    return float(found[-1])


def stairs(range_mv, stair_mv):
    """The differential of each SAE pulse in V: upwards from -range to +range, then back down."""
    count = round(2 * range_mv / stair_mv)
    upwards = [(-range_mv + stair_mv * index) / 1000 for index in range(count + 1)]
    return upwards + upwards[-2::-1]


def deck(header, netlist, vdd, levels, timing):
    """SAE fires once per stair, and each stair starts as soon as SAE has fallen, as in the bisection."""
    points = ["0 " + f"{levels[0]:.7g}"]
    for pulse, level in enumerate(levels[1:], start=1):
        points += [f"{timing.change(pulse):.6g}n {levels[pulse - 1]:.7g}", f"{timing.change(pulse) + timing.edge:.6g}n {level:.7g}"]
    staircase = "\n".join("+ " + " ".join(points[start:start + 8]) for start in range(0, len(points), 8))
    return f"""* {offset.CELL} offset by a staircase of the input
.include "{header}"
.include "{netlist}"

* Supply, clock high and every leg off
vvdd vdd 0 {vdd}
vclk clk 0 {vdd}
va a 0 0
vbn bn 0 0
vref ref 0 0

* SAE once per stair, and the stairs
vsae sae 0 pulse(0 {vdd} {timing.rise(0):.6g}n {timing.edge:.6g}n {timing.edge:.6g}n {timing.high - timing.edge:.6g}n {timing.period:.6g}n)
vdiff diff 0 pwl(
{staircase}
+ )
bbl bl 0 v = {offset.common_mode(vdd):.6g} - v(diff)/2
bbln bln 0 v = {offset.common_mode(vdd):.6g} + v(diff)/2

xdut a bn clk ref sae y vdd 0 bl bln {offset.CELL}

.option reltol=1e-5 abstol=1e-14 method=gear cshunt=1e-17

.control
tran {timing.edge / 10:.6g}n {len(levels) * timing.period:.6g}n 0 {timing.edge:.6g}n
let pulse = 0
while pulse < {len(levels)}
  let read = {timing.settled(0) * 1e-9:.9g} + pulse*{timing.period * 1e-9:.9g}
  meas tran level find v(diff) at=$&read
  meas tran decision find v(y) at=$&read
  echo ramp_pulse $&pulse $&level $&decision
  let pulse = pulse + 1
end
.endc
.end
"""


PULSE = re.compile(r"^ramp_pulse[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", re.MULTILINE)


def flips(log, levels, vdd):
    """The flip point in mV from Y low (the first rise on the way up) and from Y high (the first fall on
    the way down), each to within one stair, and the number of changes of Y on the way up.

    Between the two flip points Y changes at every pulse when the flip point from Y high lies above
    the one from Y low, so only the first change in each direction is a flip from a known state."""
    if line := offset.complaint(log):
        raise offset.OffsetError(f"ngspice reported: {line}")
    records = [tuple(map(float, match.groups())) for match in PULSE.finditer(log)]
    if [round(record[0]) for record in records] != list(range(len(levels))):
        raise offset.OffsetError(f"the log holds {len(records)} pulses, and {len(levels)} in order are needed")
    for (_, level, _), wanted in zip(records, levels):
        if abs(level - wanted) > 1e-6:
            raise offset.OffsetError(f"a stair was read at {level * 1000:g} mV, not {wanted * 1000:g} mV")
    decisions = [record[2] > vdd / 2 for record in records]
    middle = len(levels) // 2
    found = {}
    for state, part, before in (("low", range(0, middle + 1), False), ("high", range(middle, len(levels)), True)):
        changes = [index for index in part[1:] if decisions[index] != decisions[index - 1]]
        if decisions[part[0]] != before or not changes:
            way = "up" if state == "low" else "down"
            raise offset.OffsetError(f"on the way {way} Y starts at {int(decisions[part[0]])} and changes {len(changes)} times")
        found[state] = 500 * (levels[changes[0]] + levels[changes[0] - 1])
        found[f"changes_{state}"] = len(changes)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("folder", help="a run folder of the offset bench, with header.spice and cells.spice")
    args = parser.parse_args(argv)
    folder = Path(args.folder).resolve()
    # Outside signoff, ngspice takes signoff's start-up file of the same run, which loads the kit's compiled models.
    start_up = folder.parents[2] / "spice" if len(folder.parents) > 2 else folder
    if "SPICE_USERINIT_DIR" not in os.environ and (start_up / ".spiceinit").is_file():
        os.environ["SPICE_USERINIT_DIR"] = str(start_up)
    work = folder / "ramp"
    work.mkdir(exist_ok=True)
    try:
        vdd = supply((folder / "header.spice").read_text())
        bisection = offset.run(folder / "header.spice", folder / "cells.spice", work, vdd)
        levels = stairs(RANGE_MV, STAIR_MV)
        deck_path = work / "ramp.sp"
        deck_path.write_text(deck(folder / "header.spice", work / "offset_cells.spice", vdd, levels, offset.timing_for(vdd)))
        done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        (work / "ramp.log").write_text(done.stdout)
        if done.returncode != 0:
            raise offset.OffsetError(f"ngspice exited with {done.returncode}; see {work / 'ramp.log'}")
        ramp = flips(done.stdout, levels, vdd)
    except (OSError, offset.OffsetError) as error:
        print(f"offset_ramp: {error}", file=sys.stderr)
        return 1
    for state in ("high", "low"):
        print(f"offset_from_{state}_mv = {bisection[state]:.4f}")
        print(f"ramp_from_{state}_mv = {ramp[state]:.4f}")
    print(f"ramp_changes_up = {ramp['changes_low']}")
    print(f"ramp_changes_down = {ramp['changes_high']}")
    apart = max(abs(bisection[state] - ramp[state]) for state in ("high", "low"))
    print(f"apart_mv = {apart:.4f}")
    if apart > AGREEMENT_MV:
        print(f"offset_ramp: the bisection and the staircase differ by {apart:.3f} mV, more than {AGREEMENT_MV:g} mV", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
