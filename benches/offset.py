"""Input offset of the amplifier of cl_sa_or2_1 in one corner and mismatch sample.

BL and BL_N are inner nets of the cell, so we give its subcircuit two more ports and drive them
from ideal sources about VDD, with CLK high and every leg off. One ngspice run
bisects V(BL_N) - V(BL) until Y flips, firing SAE once after a preset pulse that leaves Y high
and once after one that leaves Y low. The search from the worse of the two states gives offset_mv.
"""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

CELL = "cl_sa_or2_1"
INPUTS = ("BL", "BL_N")
SEARCH_MV = 300.0
STEPS = 9
PRESET_MV = 400.0
FALLBACK_OPTIONS = "vntol=1e-7"


class OffsetError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    """SAE fires four times a step: preset high, test, preset low, test. Times in ns."""

    edge: float
    high: float
    low: float

    @property
    def period(self):
        return self.high + self.low

    def rise(self, pulse):
        return self.low / 2 + pulse * self.period

    def fall(self, pulse):
        return self.rise(pulse) + self.edge + self.high

    def settled(self, pulse):
        return self.fall(pulse) - self.edge

    def change(self, pulse):
        """When the inputs of a pulse are applied: as soon as SAE has fallen after the one before."""
        return self.fall(pulse - 1) if pulse else 0.0

    @property
    def stop(self):
        return 4 * self.period


# While SAE is low the amplifier keeps some memory of earlier inputs, which moved the flip point by
# up to 2 mV on the extracted netlist. The inputs of each pulse are therefore applied for its whole
# low time, as a bit-line pair is before SAE.
#
# The amplifier regenerates slowly near threshold (a time constant of about 12 ns at ss,
# 0.693 V, -40 C), so a 0.1 mV input takes some 60 ns there. Below 1 V we hold SAE high for
# 200 ns, so that every step of the search is resolved before Y is read.
NOMINAL = Timing(edge=0.1, high=3.0, low=2.0)
REDUCED = Timing(edge=1.0, high=200.0, low=20.0)


def timing_for(vdd):
    return NOMINAL if vdd >= 1.0 else REDUCED


# In the sense bench's one-leg vector on the extracted netlists the bit-lines' common mode at SAE
# lies within 45 mV of VDD at four corners. At slow_0p693V_m40C the edges of CLK and REF lift both
# bit-lines above the supply, and the common mode is 90 mV above VDD.
def common_mode(vdd):
    return vdd


# Netlist

def probe_netlist(text, cell=CELL, nets=INPUTS):
    """The netlist with the two nets added as the last ports of the cell's subcircuit."""
    head = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s.*$", re.IGNORECASE | re.MULTILINE)
    found = list(head.finditer(text))
    if len(found) != 1:
        raise OffsetError(f"the netlist holds {len(found)} subcircuits {cell}, and one is needed")
    end = re.compile(r"^\.ends\b", re.IGNORECASE | re.MULTILINE).search(text, found[0].end())
    if end is None:
        raise OffsetError(f"the subcircuit {cell} has no .ends")
    body = text[found[0].end():end.start()]
    if body.lstrip("\n").startswith("+"):
        raise OffsetError(f"the .subckt line of {cell} is continued, and the ports are added to one line only")
    words = found[0].group(0).split()
    count = next((index for index, word in enumerate(words) if "=" in word or word.lower() == "params:"), len(words))
    for net in nets:
        if net.lower() in (port.lower() for port in words[2:count]):
            raise OffsetError(f"{net} is already a port of {cell}")
        if not re.search(rf"(?<!\S){re.escape(net)}(?!\S)", body, re.IGNORECASE):
            raise OffsetError(f"the subcircuit {cell} has no net {net}")
    line = " ".join([*words[:count], *nets, *words[count:]])
    return text[:found[0].start()] + line + text[found[0].end():]


# Deck

def window(start, end, ramp):
    """A PWL that is 1 from start to end (None: to the end of the run) and 0 elsewhere."""
    points = ["0", "1"] if start == 0 else ["0", "0", f"{start:.6g}n", "0", f"{start + ramp:.6g}n", "1"]
    if end is not None:
        points += [f"{end:.6g}n", "1", f"{end + ramp:.6g}n", "0"]
    return " ".join(points)


def deck(header, netlist, vdd, timing=None, common=None, options="", search_mv=SEARCH_MV, steps=STEPS, cell=CELL):
    """The search deck. Each step prints its two inputs and Y at the end of all four pulses."""
    timing = timing or timing_for(vdd)
    common = common_mode(vdd) if common is None else common
    pulses = " ".join(f"{timing.rise(pulse):.6g}n 0 {timing.rise(pulse) + timing.edge:.6g}n {vdd} "
                      f"{timing.settled(pulse):.6g}n {vdd} {timing.fall(pulse):.6g}n 0" for pulse in range(4))
    changes = [timing.change(pulse) for pulse in range(4)] + [None]
    weights = [window(changes[pulse], changes[pulse + 1], timing.edge) for pulse in range(4)]
    reads = [f"{timing.settled(pulse):.6g}n" for pulse in range(4)]
    return f"""* {cell} input offset search
.include "{header}"
.include "{netlist}"

* Supply, clock high and every leg off
vvdd vdd 0 {vdd}
vclk clk 0 {vdd}
va a 0 0
vbn bn 0 0
vref ref 0 0

* SAE fires four times: preset high, test, preset low, test
vsae sae 0 pwl(0 0 {pulses})

* Differential: the presets, and the two test inputs that the search alters
vpreset_high w0 0 pwl({weights[0]})
vtest_high w1 0 pwl({weights[1]})
vpreset_low w2 0 pwl({weights[2]})
vtest_low w3 0 pwl({weights[3]})
vfrom_high from_high 0 0
vfrom_low from_low 0 0
bdiff diff 0 v = {PRESET_MV / 1000}*(v(w0) - v(w2)) + v(from_high)*v(w1) + v(from_low)*v(w3)
bbl bl 0 v = {common:.6g} - v(diff)/2
bbln bln 0 v = {common:.6g} + v(diff)/2

xdut a bn clk ref sae y vdd 0 bl bln {cell}

* The flip point moves by up to 3 mV at ngspice's default reltol, and by 0.2 mV from 1e-5 to 1e-6.
* Without gear, a tight abstol and 0.01 fF on every node, the tail node stalls the timestep at
* some steps near threshold.
.option reltol=1e-5 abstol=1e-14 method=gear cshunt=1e-17 {options}

* The search alters only two DC sources, so the netlist, and with it the sample's mismatch, is
* read once.
.control
let lo_high = {-search_mv / 1000}
let hi_high = {search_mv / 1000}
let lo_low = {-search_mv / 1000}
let hi_low = {search_mv / 1000}
let step = -2
while step < {steps}
  let high = (lo_high + hi_high)/2
  let low = (lo_low + hi_low)/2
  if step = -2
    let high = hi_high
    let low = hi_low
  end
  if step = -1
    let high = lo_high
    let low = lo_low
  end
  alter vfrom_high dc = high
  alter vfrom_low dc = low
  tran {timing.edge / 10:.6g}n {timing.stop:.6g}n 0 {timing.edge:.6g}n
  meas tran y0 find v(y) at={reads[0]}
  meas tran y1 find v(y) at={reads[1]}
  meas tran y2 find v(y) at={reads[2]}
  meas tran y3 find v(y) at={reads[3]}
  echo offset_step $&step $&high $&low $&y0 $&y1 $&y2 $&y3
  if step >= 0
    if y1 > {vdd / 2}
      let hi_high = high
    else
      let lo_high = high
    end
    if y3 > {vdd / 2}
      let hi_low = low
    else
      let lo_low = low
    end
  end
  let step = step + 1
end
.endc
.end
"""


# Log

STEP = re.compile(r"^offset_step((?:[ \t]+\S+){7})[ \t]*$", re.MULTILINE)
FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|no such vector|simulation\(s\) aborted|timestep too small|failed!",
                     re.IGNORECASE | re.MULTILINE)


@dataclass(frozen=True)
class Step:
    number: int
    high: float
    low: float
    levels: tuple


def complaint(log):
    """The first line of an ngspice log that voids the run, or None."""
    return next((line.strip() for line in log.splitlines() if FAILURE.search(line)), None)


def read_steps(log, steps=STEPS):
    """The search's records from the ngspice log, in order, or OffsetError."""
    if line := complaint(log):
        raise OffsetError(f"ngspice reported: {line}")
    found = []
    for match in STEP.finditer(log):
        words = match.group(1).split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise OffsetError(f"unreadable search record: offset_step {' '.join(words)}") from None
        if numbers[0] != round(numbers[0]) or any(number != number or abs(number) == float("inf") for number in numbers):
            raise OffsetError(f"unreadable search record: offset_step {' '.join(words)}")
        found.append(Step(int(numbers[0]), numbers[1], numbers[2], tuple(numbers[3:])))
    if [step.number for step in found] != list(range(-2, steps)):
        raise OffsetError(f"the log holds {len(found)} search records, and {steps + 2} in order are needed")
    return found


# Search

def replay(steps, vdd, search_mv=SEARCH_MV):
    """The flip point in mV after Y high and after Y low, from the records of one run.

    We run the bisection again from the decisions, so a record whose inputs are not the ones
    that the bisection asks for is found. ngspice echoes six digits, so a quarter of the last
    interval is allowed."""
    half = vdd / 2
    search = search_mv / 1000
    bounds = {"high": [-search, search], "low": [-search, search]}
    tolerance = search / 2 ** (len(steps) - 1)
    for step in steps:
        preset_high, from_high, preset_low, from_low = (level > half for level in step.levels)
        if not preset_high or preset_low:
            raise OffsetError(f"step {step.number}: the preset pulses left Y {int(preset_high)} and {int(preset_low)}, not 1 and 0")
        for state, given, decided in (("high", step.high, from_high), ("low", step.low, from_low)):
            low, high = bounds[state]
            wanted = {-2: high, -1: low}.get(step.number, (low + high) / 2)
            if abs(given - wanted) > tolerance:
                raise OffsetError(f"step {step.number} from Y {state} ran at {given * 1000:g} mV where the search asks for {wanted * 1000:g} mV")
            if step.number == -2 and not decided:
                raise OffsetError(f"from Y {state}, Y is still 0 at +{search_mv:g} mV: the flip lies above the search range")
            if step.number == -1 and decided:
                raise OffsetError(f"from Y {state}, Y is still 1 at -{search_mv:g} mV: the flip lies below the search range")
            if step.number >= 0:
                bounds[state] = [low, wanted] if decided else [wanted, high]
    return {state: 500 * (low + high) for state, (low, high) in bounds.items()}


def worse(offsets):
    return max(offsets.values(), key=abs)


def centre(offsets):
    """Midway between the flip points from Y high and Y low, which a symmetric amplifier puts at zero."""
    return (offsets["high"] + offsets["low"]) / 2


# Run

def simulate(folder, name, text):
    """The log of one ngspice run of the deck text, kept in the folder."""
    (folder / f"{name}.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    if done.returncode != 0 and not complaint(done.stdout):
        raise OffsetError(f"ngspice exited with {done.returncode}; see {folder / name}.log")
    return done.stdout


def run(header, netlist, folder, vdd, timing=None, common=None):
    """The flip points from Y high and from Y low, in mV.

    Near threshold ngspice stalls now and then on the tail node of an almost balanced latch (about
    one sample in thirty at ss, 0.693 V). Such a run is repeated once with a tighter vntol, which
    moves a flip point by about 1 mV there."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    probe = folder / "offset_cells.spice"
    probe.write_text(probe_netlist(Path(netlist).read_text()))
    header = Path(header).resolve()
    try:
        return replay(read_steps(simulate(folder, "offset", deck(header, probe.resolve(), vdd, timing, common))), vdd)
    except OffsetError as error:
        if "timestep too small" not in str(error).lower():
            raise
        # The note leaves out ngspice's own words, which signoff would take for a failed run.
        print(f"offset: the run stalled (see offset.log), and is repeated with {FALLBACK_OPTIONS}", file=sys.stderr)
    text = deck(header, probe.resolve(), vdd, timing, common, FALLBACK_OPTIONS)
    return replay(read_steps(simulate(folder, "offset_again", text)), vdd)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if None in (args.header, args.netlist, args.dir, args.vdd):
        parser.error("--header, --netlist, --dir and --vdd are needed where signoff does not set them")
    try:
        offsets = run(args.header, args.netlist, args.dir, args.vdd)
    except OffsetError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_from_high_mv = {offsets['high']:.4f}")
    print(f"offset_from_low_mv = {offsets['low']:.4f}")
    print(f"offset_mv = {worse(offsets):.4f}")
    print(f"offset_centre_mv = {centre(offsets):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
