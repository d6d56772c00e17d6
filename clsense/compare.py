"""Differences between two Liberty files of the same cells, figure by figure.

We use it after a change of the characteriser that should leave the figures
where they were. Both files must hold the same groups, tables and indexes, and
every figure is compared with its counterpart against the tolerance of its
kind. It prints the largest difference of each kind, measured against that
tolerance, and fails when any figure lies outside it.
"""

import argparse
import sys
from dataclasses import dataclass

from clsense import liberty
from clsense.liberty import LibertyError

KINDS = {
    "cell_rise": "delay", "cell_fall": "delay",
    "rise_transition": "slew", "fall_transition": "slew",
    "rise_power": "energy", "fall_power": "energy",
    "capacitance": "capacitance", "rise_capacitance": "capacitance", "fall_capacitance": "capacitance",
    "rise_capacitance_range": "capacitance", "fall_capacitance_range": "capacitance",
    "cell_leakage_power": "leakage", "value": "leakage",
}

# share of the committed figure, and the least allowance in the file's unit (ns for time)
TOLERANCES = {"delay": (0.005, 0.0005), "slew": (0.005, 0.0005), "energy": (0.01, 0.0),
              "capacitance": (0.01, 0.0), "leakage": (0.01, 0.0)}

# attributes that tell apart groups of one kind, such as the timing groups of a pin
IDENTITY = ("related_pin", "when", "timing_type")


@dataclass
class Difference:
    kind: str
    place: str
    old: float
    new: float

    @property
    def allowed(self):
        share, least = TOLERANCES[self.kind]
        return max(share * abs(self.old), least)

    @property
    def excess(self):
        """The difference as a share of its allowance, so that 1 is at the limit."""
        difference = abs(self.new - self.old)
        if self.allowed == 0:
            return 0.0 if difference == 0 else float("inf")
        return difference / self.allowed


def group_name(group):
    words = [f"{group.kind}({','.join(group.arguments)})"]
    words += [f"{name}={group.attribute(name)}" for name in IDENTITY if group.attribute(name) is not None]
    return " ".join(words)


def numbers_of(value):
    texts = value if isinstance(value, list) else [value]
    return [number for text in texts for number in liberty.numbers(text)]


def figures(group, place=""):
    """Every compared figure of a group, by its place, with its kind and value."""
    found = {}
    for name, value in group.attributes:
        if name in KINDS:
            for k, number in enumerate(numbers_of(value)):
                found[f"{place}/{name}[{k}]"] = (KINDS[name], number)
    seen = set()
    for child in group.groups:
        name = group_name(child)
        if name in seen:
            raise LibertyError(f"{place}: two groups {name}")
        seen.add(name)
        if child.kind in KINDS and child.attribute("values") is not None:
            index_1, index_2, rows = liberty.table(child)
            found[f"{place}/{name}/index"] = ("index", (tuple(index_1), tuple(index_2 or ())))
            flat = [value for row in rows for value in row] if index_2 is not None else rows
            for k, number in enumerate(flat):
                found[f"{place}/{name}[{k}]"] = (KINDS[child.kind], number)
        else:
            found.update(figures(child, f"{place}/{name}"))
    return found


def differences(old, new):
    """Every compared figure of two libraries, or an error where their structure differs."""
    before, after = figures(old), figures(new)
    missing = sorted(set(before) ^ set(after))
    if missing:
        raise LibertyError(f"{len(missing)} figures are in one file only, the first {missing[0]}")
    result = []
    for place, (kind, value) in before.items():
        if kind == "index":
            if after[place][1] != value:
                raise LibertyError(f"{place}: the indexes differ")
            continue
        result.append(Difference(kind, place, value, after[place][1]))
    return result


def largest(found):
    """The difference of each kind that comes nearest its tolerance, or passes it furthest."""
    worst = {}
    for difference in found:
        if difference.kind not in worst or difference.excess > worst[difference.kind].excess:
            worst[difference.kind] = difference
    return worst


def report(found):
    lines = []
    for kind, difference in sorted(largest(found).items()):
        change = difference.new - difference.old
        share = 100 * change / difference.old if difference.old else float("inf")
        lines.append(f"{kind}: largest {change:+.4g} ({share:+.3g} %, {difference.excess:.2f} of the "
                     f"tolerance) at {difference.place}, {difference.old:.6g} to {difference.new:.6g}")
    outside = [difference for difference in found if difference.excess > 1]
    lines.append(f"{len(outside)} of {len(found)} figures outside their tolerance")
    return lines, not outside


def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare two Liberty files figure by figure.")
    parser.add_argument("old", help="the committed Liberty file")
    parser.add_argument("new", help="the rebuilt Liberty file")
    arguments = parser.parse_args(argv)
    try:
        found = differences(liberty.read(arguments.old), liberty.read(arguments.new))
    except LibertyError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    if not found:
        print("compare: no figures to compare", file=sys.stderr)
        return 1
    lines, passed = report(found)
    print("\n".join(lines))
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
