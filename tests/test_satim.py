"""Tests of clsense.satim, and of the committed legs study against the Liberty files."""

import math
import re
import tomllib
from pathlib import Path

import pytest

from clsense import liberty
from clsense.characterise import Corner
from clsense.satim import (DUMMY, Fit, SatimError, agrees, detector_threshold, exposed_netlist, fit_line,
                           harmonic_current, measure_delays, read_study, variant_schematic)
from clsense.spice import read_subcircuit

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests/cases"
SCHEMATIC = REPO / "cells/cl_satim_1/cl_satim_1.spice"
STUDY = REPO / "studies/satim/study.toml"
LEGS = list(range(1, 9))
SLOPE = 2.5
INTERCEPT = 130.0
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def line_points(moved=None, displacement=0.0):
    return {legs: INTERCEPT + SLOPE * legs + (displacement if legs == moved else 0.0) for legs in LEGS}


# Line fit

def test_exact_line_gives_its_slope_and_intercept():
    fit = fit_line(line_points())
    assert fit.slope == pytest.approx(SLOPE)
    assert fit.intercept == pytest.approx(INTERCEPT)
    assert set(fit.residuals) == set(LEGS)
    assert all(value == pytest.approx(0.0, abs=1e-9) for value in fit.residuals.values())
    assert fit.linear(0.25)


@pytest.mark.parametrize("moved", [1, 4, 8])
def test_displaced_point_at_the_residual_limit(moved):
    # Moving one point by d moves its residual by d (1 - h), with h its leverage, and the
    # slope by d (x - mean) / spread, so the limit is where d (1 - h) = 0.25 times that slope.
    share = 0.25
    mean = sum(LEGS) / len(LEGS)
    spread = sum((legs - mean) ** 2 for legs in LEGS)
    leverage = 1 / len(LEGS) + (moved - mean) ** 2 / spread
    limit = share * SLOPE / ((1 - leverage) - share * (moved - mean) / spread)

    inside = fit_line(line_points(moved, limit * (1 - 1e-6)))
    past = fit_line(line_points(moved, limit * (1 + 1e-6)))
    for fit in (inside, past):
        assert max(fit.residuals, key=lambda legs: abs(fit.residuals[legs])) == moved
        assert fit.largest == pytest.approx(share * fit.slope, rel=1e-5)
    assert inside.linear(share)
    assert not past.linear(share)


@pytest.mark.parametrize("points", [{}, {1: 130.0}, {1: 130.0, 2: 132.5}])
def test_fewer_than_three_points_fail(points):
    with pytest.raises(SatimError, match="three or more"):
        fit_line(points)


@pytest.mark.parametrize("legs, value", [(2, math.nan), (2, math.inf), (2, "132.5"), (2, None), (2, True),
                                         (2.5, 132.5), ("2", 132.5)])
def test_garbled_delays_fail(legs, value):
    points = {1: 130.0, 3: 135.0, 4: 137.5, legs: value}
    with pytest.raises(SatimError):
        fit_line(points)


def test_falling_line_is_not_linear():
    fit = fit_line({legs: 200.0 - SLOPE * legs for legs in LEGS})
    assert fit.slope == pytest.approx(-SLOPE)
    assert fit.largest == pytest.approx(0.0, abs=1e-9)
    assert not fit.linear(0.25)


@pytest.mark.parametrize("residuals", [{1: 0.2, 2: -0.5}, {1: -0.5, 2: 0.2},
                                       {1: -0.2, 2: 0.5}, {1: 0.5, 2: -0.2}])
def test_largest_residual_in_both_orders(residuals):
    assert Fit(SLOPE, INTERCEPT, residuals).largest == 0.5


# Variants

def variant(tmp_path, legs, source=SCHEMATIC):
    text = variant_schematic(Path(source).read_text(), "cl_satim_1", legs)
    path = tmp_path / f"cl_satim_legs{legs}.spice"
    path.write_text(text)
    return text, read_subcircuit(path, f"cl_satim_legs{legs}")


@pytest.mark.parametrize("legs", [1, 8])
def test_variant_has_its_dummy_legs(tmp_path, legs):
    text, subcircuit = variant(tmp_path, legs)
    lines = text.splitlines()
    assert f"cl_satim_legs{legs}" in lines[0]
    assert lines[1].split()[:2] == [".subckt", f"cl_satim_legs{legs}"]
    assert lines[-1].split() == [".ends", f"cl_satim_legs{legs}"]

    dummies = [line.split()[0] for line in lines if line.startswith(DUMMY)]
    assert dummies == [f"{DUMMY}{number}" for number in range(1, legs + 1)]
    assert sorted(name for name in subcircuit.devices if name.startswith(DUMMY)) == sorted(dummies)

    committed = read_subcircuit(SCHEMATIC)
    others = [line for line in SCHEMATIC.read_text().splitlines()
              if line.startswith("X") and not line.startswith(DUMMY)]
    assert others and all(line in lines for line in others)
    assert subcircuit.ports == committed.ports
    assert ({name: device for name, device in subcircuit.devices.items() if not name.startswith(DUMMY)}
            == {name: device for name, device in committed.devices.items() if not name.startswith(DUMMY)})


def test_three_legs_give_the_committed_cell(tmp_path):
    _, subcircuit = variant(tmp_path, 3)
    committed = read_subcircuit(SCHEMATIC)
    assert subcircuit.ports == committed.ports
    assert subcircuit.devices == committed.devices


def test_schematic_without_a_dummy_leg_fails(tmp_path):
    with pytest.raises(SatimError, match="no dummy leg"):
        variant(tmp_path, 3, CASES / "satim_no_dummy.spice")


def test_schematic_of_another_subcircuit_fails(tmp_path):
    with pytest.raises(SatimError, match="test_satim"):
        variant(tmp_path, 3, CASES / "satim_other_name.spice")


@pytest.mark.parametrize("legs", [0, -1])
def test_variant_without_legs_fails(legs):
    with pytest.raises(SatimError, match="one or more"):
        variant_schematic(SCHEMATIC.read_text(), "cl_satim_1", legs)


# Exposed bit-line

EXTRACTED = """* cl_satim_legs1, extracted by Magic
.subckt cl_satim_legs1 REF SAE VDD VSS
X0 rbl REF VDD VDD sg13_lv_pmos w=0.84u l=0.13u
X1 rbl REF VSS VSS sg13_lv_nmos w=0.6u l=0.13u
X2 VSS VSS rbl VSS sg13_lv_nmos w=0.6u l=0.13u
X3 SAE rbl VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X4 SAE rbl VDD VDD sg13_lv_pmos w=0.84u l=0.13u
Cw0 REF rbl 2.8e-16
.ends cl_satim_legs1
.subckt cl_satim_legs8 REF SAE VDD VSS
X0 rbl REF VDD VDD sg13_lv_pmos w=0.84u l=0.13u
.ends cl_satim_legs8
"""


def test_bit_line_becomes_the_last_port():
    text = exposed_netlist(EXTRACTED, "cl_satim_legs1")
    before, after = EXTRACTED.splitlines(), text.splitlines()
    assert after[1] == ".subckt cl_satim_legs1 REF SAE VDD VSS rbl"
    assert after[:1] + after[2:] == before[:1] + before[2:]


def test_netlist_without_the_subcircuit_fails():
    with pytest.raises(SatimError, match="cl_satim_legs2"):
        exposed_netlist(EXTRACTED, "cl_satim_legs2")


def test_netlist_without_the_bit_line_fails():
    with pytest.raises(SatimError, match="no net rbl"):
        exposed_netlist(EXTRACTED.replace("rbl", "n1"), "cl_satim_legs1")


# Detector threshold and leg current

LEVELS = [k * 0.001 for k in range(1201)]


def test_detector_threshold_of_a_made_up_inverter():
    # VDD up to 0.5 V, then falling at -4, which meets the input at 3.2 / 5 = 0.64 V
    outputs = [min(1.2, max(0.0, 1.2 - 4 * (level - 0.5))) for level in LEVELS]
    assert detector_threshold(LEVELS, outputs) == pytest.approx(0.64, abs=1e-9)


def test_detector_that_stays_above_its_input_fails():
    with pytest.raises(SatimError, match="never falls"):
        detector_threshold(LEVELS[:1101], [1.2] * 1101)


def test_harmonic_mean_of_a_constant_current_is_that_current():
    assert harmonic_current(LEVELS, [-2e-4] * len(LEVELS), 0.64, 1.2) == pytest.approx(2e-4)


@pytest.mark.parametrize("levels, currents", [([0.0, 1.0], [1.0, 2.0]),
                                              ([0.0, 1.0, 2.0, 3.0], [1.0, 1.0, 2.0, 2.0])])
def test_harmonic_mean_of_two_levels(levels, currents):
    # By hand with the trapezoid rule: one step costs (1 / 1 + 1 / 2) / 2 = 0.75 over a span
    # of 1, which gives 4 / 3; each flat step of the longer sweep costs 1 or 0.5, so the total
    # is 2.25 over 3, again 4 / 3.
    assert harmonic_current(levels, currents, levels[0], levels[-1]) == pytest.approx(4 / 3)


def test_current_that_stops_in_the_swing_fails():
    currents = [1e-4] * len(LEVELS)
    currents[900] = 0.0
    with pytest.raises(SatimError, match="no current"):
        harmonic_current(LEVELS, currents, 0.64, 1.2)
    assert harmonic_current(LEVELS, currents, 0.91, 1.2) == pytest.approx(1e-4)


@pytest.mark.parametrize("low, high", [(0.6402, 0.6408), (0.64, 0.64005), (1.2, 0.64)])
def test_swing_of_fewer_than_two_points_fails(low, high):
    with pytest.raises(SatimError, match="fewer than two"):
        harmonic_current(LEVELS, [1e-4] * len(LEVELS), low, high)


# Study file

def test_committed_study_reads():
    study = read_study(STUDY)
    assert study["cell"] == "cl_satim_1"
    assert study["legs"] == LEGS
    assert study["hand_corner"] in study["corners"]


@pytest.mark.parametrize("pattern, replacement, message", [
    (r"^window = .*\n", "", "no window"),
    (r"^legs = .*$", "legs = [1, 2]", "three or more"),
    (r"^legs = .*$", "legs = [1, 3, 2, 4]", "rising"),
    (r"^legs = .*$", "legs = [1, 2, 2, 3]", "rising"),
    (r"^legs = .*$", "legs = [0, 1, 2]", "rising"),
    (r"^hand_corner = .*$", 'hand_corner = "fast_1p32V_m40C"', "not one of the corners"),
])
def test_broken_study_fails(tmp_path, pattern, replacement, message):
    text = STUDY.read_text()
    broken = re.sub(pattern, replacement, text, count=1, flags=re.MULTILINE)
    assert broken != text
    path = tmp_path / "study.toml"
    path.write_text(broken)
    with pytest.raises(SatimError, match=message):
        read_study(path)


def test_missing_study_fails(tmp_path):
    with pytest.raises(SatimError, match="no study file"):
        read_study(tmp_path / "study.toml")


# Delays from the waveforms

PS = 1e-12


def edge(moment, start, length, high=1.2, back=None):
    """A straight rise from 0 to high, and a straight fall back to 0 from back if given."""
    level = high * min(1.0, max(0.0, (moment - start) / length))
    if back is not None:
        level *= 1.0 - min(1.0, max(0.0, (moment - back) / length))
    return level


def write_delays(folder, responses, names=None):
    # REF rises over 31 ps from 100 ps, so it passes 0.6 V at 115.5 ps
    names = names or ["time", "v(ref)"] + [f"v(sae{count})" for count in responses]
    rows = [" ".join(names)]
    for k in range(2001):
        moment = k * PS
        values = [moment, edge(moment, 100 * PS, 31 * PS)] + [response(moment) for response in responses.values()]
        rows.append(" ".join(f"{value:.12e}" for value in values))
    (folder / "delays.txt").write_text("\n".join(rows) + "\n")


def sae(count, **options):
    # each leg starts SAE's 40 ps rise 2.5 ps later, so it passes 0.6 V at 220 ps + 2.5 ps a leg
    return lambda moment: edge(moment, (200 + 2.5 * count) * PS, 40 * PS, **options)


def test_delays_in_picoseconds(tmp_path):
    write_delays(tmp_path, {count: sae(count) for count in (1, 2, 3)})
    delays = measure_delays(TYPICAL, [1, 2, 3], tmp_path)
    assert delays == pytest.approx({1: 107.0, 2: 109.5, 3: 112.0}, abs=1e-6)


@pytest.mark.parametrize("options", [{"high": 1.0}, {"back": 600 * PS}])
def test_sae_that_does_not_settle_high_fails(tmp_path, options):
    write_delays(tmp_path, {1: sae(1), 2: sae(2, **options), 3: sae(3)})
    with pytest.raises(SatimError, match="not within"):
        measure_delays(TYPICAL, [1, 2, 3], tmp_path)


@pytest.mark.parametrize("text", ["time v(ref) v(sae1)\n0.0 0.0 0.0\n1e-12 garbled 0.0\n",
                                  "time v(ref) v(sae1)\n0.0 0.0 0.0\n1e-12 0.0\n",
                                  "v-sweep v(ref) v(sae1)\n0.0 0.0 0.0\n1e-12 0.0 0.0\n",
                                  "time v(ref) v(sae2)\n0.0 0.0 0.0\n1e-12 1.2 1.2\n",
                                  ""])
def test_garbled_delays_file_fails(tmp_path, text):
    (tmp_path / "delays.txt").write_text(text)
    with pytest.raises(SatimError):
        measure_delays(TYPICAL, [1], tmp_path)


def test_missing_delays_file_fails(tmp_path):
    with pytest.raises(SatimError, match="no waveform file"):
        measure_delays(TYPICAL, [1], tmp_path)


# Hand calculation against the simulated step

def hand_outcome(simulated, by_hand):
    line = fit_line({legs: 100.0 + simulated * legs for legs in LEGS})
    return {"hand": {"delay": by_hand, "line_fit": line}}


@pytest.mark.parametrize("simulated, expected", [(1.299, True), (1.301, False), (0.701, True), (0.699, False)])
def test_agreement_with_the_hand_step_at_its_limits(simulated, expected):
    study = {"hand_agreement": 0.3}
    assert agrees(study, hand_outcome(simulated, 1.0)) is expected


def test_a_step_twice_the_hand_one_disagrees():
    study = read_study(STUDY)
    assert not agrees(study, hand_outcome(2.6, 1.3))
    assert not agrees(study, hand_outcome(1.3, 2.6))


# The committed study

def study_corners():
    with open(STUDY, "rb") as stream:
        return tomllib.load(stream)["corners"]


@pytest.mark.parametrize("corner", study_corners())
def test_study_delay_matches_the_liberty(corner):
    # The study's own deck and the characteriser's table, both on the extracted cell
    study = read_study(STUDY)
    with open(REPO / "studies/satim/result.toml", "rb") as stream:
        result = tomllib.load(stream)
    legs = sum(1 for name in read_subcircuit(SCHEMATIC).devices if name.startswith(DUMMY))
    assert legs == 3
    assert result["load_pf"] == study["load"]
    slew = result["corner"][corner]["slew_ns"]
    delay = result["corner"][corner]["delay_ps"][study["legs"].index(legs)]

    library = liberty.read(REPO / "lib" / f"clsense_{corner}.lib")
    pin = library.child("cell", "cl_satim_1").child("pin", "SAE")
    timing = next(group for group in pin.children("timing") if group.attribute("related_pin") == "REF")
    slews, loads, rows = liberty.table(timing.child("cell_rise"))
    assert slew == slews[0]
    assert study["load"] in loads
    assert rows[0][loads.index(study["load"])] * 1000 == pytest.approx(delay, rel=0.01)
