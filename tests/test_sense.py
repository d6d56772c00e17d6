"""Tests of the sense bench's hand calculation (benches/sense_hand.py)."""

import math
import os
import tomllib
from pathlib import Path

import pytest

from benches.column import TIMER, read_loads
from benches.sense_hand import (AGREEMENT, CELL, CYCLE, START, WIDTH, HandError, agrees, bench_lines, calculate,
                                exposed_netlist, hand_growth, read_point, read_window)

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests/cases"
DECK = REPO / "benches/sense.sp"
PS = 1e-12
VDD = 1.2


# The sense deck

def test_deck_loses_its_title_and_end():
    lines = bench_lines(DECK)
    assert not any(line.strip().lower() == ".end" for line in lines)
    assert lines[0] != DECK.read_text().splitlines()[0]
    assert any(line.startswith(".meas tran sense_mv") for line in lines)


def test_missing_deck_fails(tmp_path):
    with pytest.raises(HandError, match="no sense deck"):
        bench_lines(tmp_path / "sense.sp")


# Inner nets as ports

def test_inner_nets_become_the_last_ports():
    text = exposed_netlist((CASES / "sense_column.spice").read_text(), CELL)
    line = next(line for line in text.splitlines() if line.lower().startswith(".subckt"))
    assert line.split()[-3:] == ["BL", "BL_N", "VG"]
    assert line.split()[2:8] == ["A", "B_N", "CLK", "REF", "SAE", "Y"]


def test_schematic_of_the_cell_takes_its_inner_nets():
    text = exposed_netlist((REPO / f"cells/{CELL}/{CELL}.spice").read_text(), CELL)
    assert f".subckt {CELL} A B_N CLK REF SAE Y VDD VSS BL BL_N VG" in text


@pytest.mark.parametrize("pattern, replacement, message", [
    (".subckt cl_sa_or2_1", ".subckt cl_sa_or2_2", "no single .subckt"),
    (".ends cl_sa_or2_1", "", "no .ends"),
    ("VDD VSS\n", "VDD VSS\n+ BL\n", "continues the .subckt line"),
    ("Y VDD VSS", "Y VDD VSS BL", "already a port"),
])
def test_broken_netlist_fails(pattern, replacement, message):
    text = (CASES / "sense_column.spice").read_text()
    assert pattern in text
    with pytest.raises(HandError, match=message):
        exposed_netlist(text.replace(pattern, replacement), CELL)


@pytest.mark.parametrize("comment", ["", "* legs into VG\n"])
def test_netlist_without_the_net_fails(comment):
    # a net named only in a comment is no net
    text = (CASES / "sense_column.spice").read_text().replace(" VG ", " VX ").replace("* legs\n", comment)
    with pytest.raises(HandError, match="no net VG"):
        exposed_netlist(text, CELL)


# Point run

POINT_LOG = """
Circuit: * cl_sa_or2_1 leg currents and bit-line capacitances at typ_1p20V_25C
current_bl = 2.208198342979e-05
current_bl_n = 1.123320171408e-05
capacitance_bl = 3.237137157586e-15
capacitance_between = 1.414915778476e-16
capacitance_bl_n = 2.498260066217e-15
"""


def test_point_log_reads():
    point = read_point(POINT_LOG)
    assert point == pytest.approx({"current_bl": 22.08198342979e-6, "current_bl_n": 11.23320171408e-6,
                                   "capacitance_bl": 3.237137157586e-15, "capacitance_bl_n": 2.498260066217e-15,
                                   "capacitance_between": 0.1414915778476e-15})


@pytest.mark.parametrize("pattern, replacement, message", [
    ("current_bl_n = 1.123320171408e-05\n", "", "no current_bl_n"),
    ("capacitance_between = 1.414915778476e-16", "", "no capacitance_between"),
    ("capacitance_bl = 3.237137157586e-15", "capacitance_bl = 3.2371o7e-15", "no number"),
    ("capacitance_bl = 3.237137157586e-15", "capacitance_bl = nan", "not finite"),
    ("capacitance_bl_n = 2.498260066217e-15", "capacitance_bl_n = -2.498260066217e-15", "not a capacitance"),
    ("capacitance_bl_n = 2.498260066217e-15", "capacitance_bl_n = 0.0", "not a capacitance"),
    ("current_bl = 2.208198342979e-05", "current_bl = 2.2e-05\ncurrent_bl = 2.3e-05", "printed twice"),
])
def test_garbled_point_log_fails(pattern, replacement, message):
    assert pattern in POINT_LOG
    with pytest.raises(HandError, match=message):
        read_point(POINT_LOG.replace(pattern, replacement))


def test_empty_point_log_fails():
    with pytest.raises(HandError, match="no current_bl"):
        read_point("")


# Window of the transient

def ramp(moment, start, length):
    return VDD * min(1.0, max(0.0, (moment - start) / length))


def write_waves(folder, names=None, cycles=CYCLE, growth=2.0e9, rows=None):
    """REF rises over 50 ps from 1 ns in every 1 ns cycle, so it passes 0.6 V 25 ps in, and
    V(BL_N) - V(BL) grows by growth volts a second from each REF crossing."""
    names = names or ["time", "v(ref)", "v(sae)", "v(xdut.bl)", "v(xdut.bl_n)", "v(xdut.vg)"]
    lines = [" ".join(names)]
    for k in range(cycles * 1000 + 1):
        moment = k * PS
        cycle, into = divmod(k, 1000)
        reference = ramp(into * PS, 500 * PS, 50 * PS) if cycle < cycles else 0.0
        since = max(0.0, into * PS - 525 * PS)
        values = [moment, reference, 0.0, VDD - growth * since, VDD, 0.1]
        lines.append(" ".join(f"{value:.12e}" for value in values))
    if rows is not None:
        lines = lines[:1] + rows
    (folder / "waves.txt").write_text("\n".join(lines) + "\n")
    return folder / "waves.txt"


def test_window_lies_after_the_third_reference_crossing(tmp_path):
    window = read_window(write_waves(tmp_path), VDD)
    crossing = 2000 * PS + 525 * PS
    assert window.start == pytest.approx(crossing + START, abs=1e-15)
    assert window.end == pytest.approx(crossing + START + WIDTH, abs=1e-15)
    assert window.differential == pytest.approx(2.0e9 * WIDTH, rel=1e-6)
    assert window.levels["ref"] == pytest.approx(VDD)
    assert window.levels["xdut.bl_n"] == pytest.approx(VDD)
    assert window.levels["xdut.bl"] == pytest.approx(VDD - 2.0e9 * (START + WIDTH / 2), rel=1e-6)


def test_reference_that_rises_only_twice_fails(tmp_path):
    with pytest.raises(HandError, match="does not rise through"):
        read_window(write_waves(tmp_path, cycles=2), VDD)


@pytest.mark.parametrize("rows", [["0.0 0.0 0.0 1.2 1.2 0.0", "1e-12 0.0 garbled 1.2 1.2 0.0"],
                                  ["0.0 0.0 0.0 1.2 1.2 0.0", "1e-12 0.0 0.0 1.2 1.2"],
                                  []])
def test_garbled_waves_fail(tmp_path, rows):
    with pytest.raises(HandError):
        read_window(write_waves(tmp_path, rows=rows), VDD)


def test_waves_without_a_bit_line_fail(tmp_path):
    names = ["time", "v(ref)", "v(sae)", "v(xdut.bl)", "v(xdut.blx)", "v(xdut.vg)"]
    with pytest.raises(HandError, match="no column 'v\\(xdut.bl_n\\)'"):
        read_window(write_waves(tmp_path, names=names), VDD)


def test_missing_waves_fail(tmp_path):
    with pytest.raises(HandError, match="no waveform file"):
        read_window(tmp_path / "waves.txt", VDD)


# Hand figure

def point(current=20e-6, current_n=10e-6, own=3e-15, own_n=2.5e-15, between=0.0):
    return {"current_bl": current, "current_bl_n": current_n, "capacitance_bl": own, "capacitance_bl_n": own_n,
            "capacitance_between": between}


def test_growth_is_current_times_time_over_capacitance():
    # 20 uA on 3 fF against 10 uA on 2.5 fF for 20 ps
    assert hand_growth(point(), 20 * PS) == pytest.approx((20 / 3 - 10 / 2.5) * 20e-3)


def test_growth_with_capacitance_between_the_bit_lines():
    # solve C [dV_BL, dV_BL_N] = -I by hand for each bit-line's fall
    own, own_n, between, current, current_n = 3e-15, 2.5e-15, 0.2e-15, 20e-6, 10e-6
    determinant = own * own_n - between ** 2
    fall = (current * own_n + between * current_n) / determinant
    fall_n = (current_n * own + between * current) / determinant
    assert fall * own - between * fall_n == pytest.approx(current)
    assert hand_growth(point(between=between), 20 * PS) == pytest.approx((fall - fall_n) * 20 * PS)
    assert hand_growth(point(between=between), 20 * PS) < hand_growth(point(), 20 * PS)


def test_exchanged_legs_give_the_opposite_sign():
    forward = hand_growth(point(own=2.5e-15), 20 * PS)
    backward = hand_growth(point(current=10e-6, current_n=20e-6, own=2.5e-15), 20 * PS)
    assert forward > 0
    assert backward == pytest.approx(-forward)


def test_capacitance_between_as_large_as_their_own_fails():
    with pytest.raises(HandError, match="not less than their own"):
        hand_growth(point(own=2e-15, own_n=2e-15, between=2e-15), 20 * PS)


# Agreement

@pytest.mark.parametrize("share, expected", [(1 + AGREEMENT - 1e-9, True), (1 + AGREEMENT + 1e-9, False),
                                             (1 - AGREEMENT + 1e-9, True), (1 - AGREEMENT - 1e-9, False)])
def test_agreement_at_its_limits(share, expected):
    assert agrees(0.040 * share, 0.040) is expected


@pytest.mark.parametrize("simulated, by_hand", [(0.080, 0.040), (0.040, 0.080), (-0.040, 0.040), (0.040, -0.040),
                                                (0.040, 0.0), (math.nan, 0.040), (0.040, math.inf)])
def test_factor_of_two_swapped_sign_or_no_figure_disagrees(simulated, by_hand):
    assert not agrees(simulated, by_hand)


# The hand calculation on the schematics
# This needs the kit and ngspice, and fails rather than skips without them.

def test_sense_deck_agrees_with_the_hand_figure(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    corner, window, point, by_hand = calculate("signoff/clsense.toml", "schematic", tmp_path,
                                               os.environ.get("PDK_ROOT", ""))
    assert corner.name == "typ_1p20V_25C"
    assert window.levels["xdut.vg"] < 0.25 * corner.vdd
    assert window.levels["sae"] < 0.1 * corner.vdd
    assert by_hand > 0
    assert agrees(window.differential, by_hand)
    assert not agrees(2 * window.differential, by_hand)
    assert not agrees(window.differential / 2, by_hand)
    assert not agrees(-window.differential, by_hand)


# Sense voltage

def test_every_sense_row_states_the_same_sense_voltage():
    config = tomllib.loads((REPO / "signoff/clsense.toml").read_text())
    limits = {row["name"]: row.get("min") for row in config["spec"] if row.get("figure") == "sense.sense_mv"}
    assert {"sense", "sense_reduced"} <= set(limits)
    assert len(set(limits.values())) == 1 and None not in limits.values()


def test_loaded_rails_stay_within_the_drivers_limit():
    config = tomllib.loads((REPO / "signoff/clsense.toml").read_text())
    row = next(row for row in config["spec"] if row["name"] == "sense_loaded")
    heaviest = max(row["at"]["load"])
    assert row["at"]["fanout"] and max(row["at"]["fanout"]) == 8
    totals = []
    for corner in row["corners"]:
        loads = read_loads(REPO / f"lib/clsense_{corner}.lib")
        pins = 8 * (loads.pins[CELL, "REF"] + loads.pins[CELL, "B_N"]) + loads.pins[TIMER, "REF"]
        limit = min(loads.x, loads.x_n)
        assert heaviest + pins <= limit
        totals.append((limit, heaviest + pins))
    least, total = min(totals)
    assert total >= 0.95 * least
