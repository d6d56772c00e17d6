"""Tests of clsense.characterise, and of its figures against a second simulation."""

import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from clsense import characterise, liberty
from clsense.characterise import (Arc, CellView, CharacterisationError, Corner, Job, Probe, arcs,
                                  capacitance_summary, evaluate, largest_load, measure_leakage,
                                  quiet_states, read_cell, read_configuration, read_slew_index, run_job,
                                  shared_energy, time_step)
from clsense.measure import MeasureError, Waveforms

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"
TYPICAL = Corner("typ_1p20V_25C", "tt", 1.2, 25)


def driver_view(netlist=Path("absent.spice")):
    return CellView("t_drv", ["D", "CLK"], {"X": "D & CLK", "X_N": "!D & CLK"},
                    [0.001, 0.01, 0.05, 0.1, 0.3], 16.33, netlist, ["D", "CLK", "X", "X_N", "VDD", "VSS"])


# Functions and arcs

@pytest.mark.parametrize("function, levels, value", [
    ("!D & CLK", {"D": 0, "CLK": 1}, 1),
    ("!D & CLK", {"D": 1, "CLK": 1}, 0),
    ("!(D & CLK)", {"D": 1, "CLK": 0}, 1),
    ("A | B & C", {"A": 0, "B": 1, "C": 0}, 0),
    ("A | B & C", {"A": 1, "B": 0, "C": 0}, 1),
    ("A ^ B & C", {"A": 1, "B": 1, "C": 0}, 0),
    ("!A ^ B", {"A": 0, "B": 1}, 0),
])
def test_function_precedence(function, levels, value):
    assert evaluate(function, levels) == value


@pytest.mark.parametrize("function", ["D &", "D && CLK", "(D & CLK", "D CLK", "D + CLK", "E & CLK"])
def test_garbled_function_fails(function):
    with pytest.raises(CharacterisationError):
        evaluate(function, {"D": 1, "CLK": 1})


def test_driver_arcs_and_senses():
    found = {(arc.pin, arc.output): arc for arc in arcs(driver_view())}
    assert sorted(found) == [("CLK", "X"), ("CLK", "X_N"), ("D", "X"), ("D", "X_N")]
    assert found["D", "X_N"].positive is False
    assert found["D", "X"].positive is True
    assert found["CLK", "X"].when == "D"
    assert found["CLK", "X_N"].when == "!D"
    assert found["D", "X_N"].when == "CLK"


def test_xor_arc_has_both_side_states():
    view = CellView("t_xor", ["A", "B"], {"Y": "A ^ B"}, [0.001] * 5, 1.0, Path("x"), ["A", "B", "Y"])
    from_a = [arc for arc in arcs(view) if arc.pin == "A"]
    assert [(arc.when, arc.positive) for arc in from_a] == [("!B", True), ("B", False)]


def test_quiet_states_of_the_driver():
    view = driver_view()
    assert quiet_states(view, "D") == [{"CLK": 0}]
    assert quiet_states(view, "CLK") == []


# Configuration

LOCKED = '[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\n'
OWN = 'include = "locked.toml"\n[library]\ncells = ["c"]\n'


def configuration(tmp_path, monkeypatch, own):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "locked.toml").write_text(LOCKED)
    (tmp_path / "own.toml").write_text(OWN + own)
    return read_configuration("own.toml")


def test_corner_entries_merge_over_the_included_file(tmp_path, monkeypatch):
    corners, cells = configuration(tmp_path, monkeypatch, '[[corner]]\nname = "typ"\nlib = ["lib/typ.lib"]\n'
                                   '[[corner]]\nname = "fast"\nprocess = "ff"\nvdd = 1.32\ntemp = -40\n'
                                   'lib = ["lib/fast.lib"]\n')
    assert cells == ["c"]
    assert [(c.name, c.process, c.vdd, c.temp, c.libs) for c in corners] == [
        ("typ", "tt", 1.2, 25.0, ["lib/typ.lib"]), ("fast", "ff", 1.32, -40.0, ["lib/fast.lib"])]


@pytest.mark.parametrize("own", [
    "",
    '[[corner]]\nname = "typ"\nvdd = 1.1\nlib = ["lib/typ.lib"]\n',
    '[[corner]]\nname = "slow"\nprocess = "ss"\ntemp = 125\nlib = ["lib/slow.lib"]\n',
    '[[corner]]\nname = "typ"\nlib = []\n',
])
def test_corner_without_liberty_or_supply_or_with_two_supplies_fails(tmp_path, monkeypatch, own):
    with pytest.raises(CharacterisationError):
        configuration(tmp_path, monkeypatch, own)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        read_configuration(tmp_path / "absent.toml")


def two_corners():
    return [Corner("typ", "tt", 1.2, 25), Corner("slow", "ss", 0.7, -40)]


def test_every_corner_takes_its_own_slew_index(tmp_path):
    path = tmp_path / "timing.toml"
    path.write_text("[slews]\ntyp = [0.0186, 0.0966, 0.3294, 1.263, 2.5074]\nslow = [0.1, 0.4, 1.6, 6.4, 25.6]\n")
    typical, slow = read_slew_index(path, two_corners())
    assert typical.slews == characterise.KIT_SLEWS
    assert slow.slews == [0.1, 0.4, 1.6, 6.4, 25.6]


@pytest.mark.parametrize("text", [
    "[slews]\ntyp = [0.0186, 0.0966, 0.3294, 1.263, 2.5074]\n",
    "[slews]\ntyp = [0.1, 0.2, 0.3, 0.4, 0.5]\nslow = [0.1, 0.2, 0.3, 0.4, 0.5]\nfast = [0.1, 0.2, 0.3, 0.4, 0.5]\n",
    "[slews]\ntyp = [0.1, 0.2, 0.3, 0.4]\nslow = [0.1, 0.2, 0.3, 0.4, 0.5]\n",
    "[slews]\ntyp = [0.1, 0.2, 0.3, 0.5, 0.4]\nslow = [0.1, 0.2, 0.3, 0.4, 0.5]\n",
    "[slews]\ntyp = [0.0, 0.2, 0.3, 0.4, 0.5]\nslow = [0.1, 0.2, 0.3, 0.4, 0.5]\n",
    "[slews]\ntyp = [0.1, 0.2, 0.3, 0.4, \"0.5\"]\nslow = [0.1, 0.2, 0.3, 0.4, 0.5]\n",
])
def test_missing_unknown_or_garbled_slew_index_fails(tmp_path, text):
    path = tmp_path / "timing.toml"
    path.write_text(text)
    with pytest.raises(CharacterisationError):
        read_slew_index(path, two_corners())


def test_missing_library_timing_view_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        read_slew_index(tmp_path / "absent.toml", two_corners())


# Cell views

def cell_folder(tmp_path, timing, netlist=True, lef=True):
    (tmp_path / "cells" / "t_drv").mkdir(parents=True)
    (tmp_path / "cells" / "t_drv" / "timing.toml").write_text(timing)
    (tmp_path / "extracted").mkdir()
    if netlist:
        (tmp_path / "extracted" / "t_drv.spice").write_text(
            ".subckt t_drv D CLK X X_N VDD VSS\n.ends t_drv\n")
    (tmp_path / "lef").mkdir()
    if lef:
        (tmp_path / "lef" / "t_drv.lef").write_text("MACRO t_drv\n  SIZE 4.32 BY 3.78 ;\nEND t_drv\n")
    return [tmp_path / "cells", tmp_path / "extracted", tmp_path / "lef"]


TIMING = 'loads = [0.001, 0.01, 0.05, 0.1, 0.3]\n[outputs]\nX = "D & CLK"\nX_N = "!D & CLK"\n'


def test_cell_view_from_its_files(tmp_path):
    view = read_cell("t_drv", *cell_folder(tmp_path, TIMING))
    assert view.inputs == ["D", "CLK"]
    assert view.area == pytest.approx(16.3296)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacterisationError, match="no extracted netlist"):
        read_cell("t_drv", *cell_folder(tmp_path, TIMING, netlist=False))


def test_missing_lef_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        read_cell("t_drv", *cell_folder(tmp_path, TIMING, lef=False))


@pytest.mark.parametrize("timing", [
    'loads = [0.001, 0.01, 0.05, 0.1]\n[outputs]\nX = "D & CLK"\n',
    'loads = [0.01, 0.001, 0.05, 0.1, 0.3]\n[outputs]\nX = "D & CLK"\n',
    'loads = [0.001, 0.01, 0.05, 0.1, 0.3]\n[outputs]\nX = "D & EN"\n',
    'loads = [0.001, 0.01, 0.05, 0.1, 0.3]\n[outputs]\nY = "D & CLK"\n',
    'loads = [0.001, 0.01, 0.05, 0.1, 0.3]\n',
])
def test_bad_timing_view_fails(tmp_path, timing):
    with pytest.raises(CharacterisationError):
        read_cell("t_drv", *cell_folder(tmp_path, timing))


# Picks and parsing of results

def test_capacitance_range_in_both_orders():
    for rises, falls in (([1.0, 3.0], [2.0, 4.0]), ([3.0, 1.0], [4.0, 2.0])):
        summary = capacitance_summary(rises, falls)
        assert summary["rise_capacitance_range"] == (1.0, 3.0)
        assert summary["fall_capacitance_range"] == (2.0, 4.0)
        assert summary["capacitance"] == pytest.approx(2.5)


def edge(x, x_n):
    """One nanosecond edge that draws 1 pC from VDD, 1.2 pJ at 1.2 V."""
    return Waveforms(["time", "v(x)", "v(x_n)", "i(vvdd)", "v(charge_vvdd)"],
                     [[0.0, 1e-9], x, x_n, [0.0, -2e-3], [0.0, -1e-12]], "edge")


def test_energy_of_one_rising_output_less_its_load():
    assert shared_energy(edge([0.0, 1.2], [0.0, 0.0]), driver_view(), 1.2, 0.1, 0.0, 1e-9) == \
        pytest.approx(1.2 - 0.1 * 1.44)


def test_energy_of_two_switching_outputs_is_shared():
    for x, x_n in (([0.0, 1.2], [1.2, 0.0]), ([1.2, 0.0], [0.0, 1.2])):
        assert shared_energy(edge(x, x_n), driver_view(), 1.2, 0.1, 0.0, 1e-9) == \
            pytest.approx((1.2 - 0.1 * 1.44) / 2)


def test_energy_of_a_falling_output_keeps_the_whole_edge():
    assert shared_energy(edge([1.2, 0.0], [0.0, 0.0]), driver_view(), 1.2, 0.1, 0.0, 1e-9) == \
        pytest.approx(1.2)


def test_energy_with_no_switching_output_fails():
    with pytest.raises(MeasureError):
        shared_energy(edge([0.0, 0.4], [0.0, 0.0]), driver_view(), 1.2, 0.1, 0.0, 1e-9)


def test_energy_less_the_leakage_at_the_start():
    # 1 nA of leakage over the nanosecond is 1e-18 C, 1.2e-6 pJ at 1.2 V
    wave = Waveforms(["time", "i(vvdd)", "v(charge_vvdd)"], [[0.0, 1e-9], [-1e-9, -1e-9], [0.0, -2e-18]], "leak")
    assert characterise.edge_energy(wave, 1.2, 0.0, 1e-9) == pytest.approx(1.2e-6)


def test_energy_without_the_charge_of_the_integrator_fails():
    wave = Waveforms(["time", "i(vvdd)"], [[0.0, 1e-9], [0.0, -2e-3]], "edge")
    with pytest.raises(MeasureError, match="no column"):
        characterise.edge_energy(wave, 1.2, 0.0, 1e-9)


def leakage_job():
    return Job("leakage", driver_view(), TYPICAL, Path("leakage"))


def test_leakage_of_every_state():
    log = "\n".join(f"leakage {k} -{k + 1}e-10" for k in range(4))
    found = measure_leakage(leakage_job(), log)
    assert [power for _, power in found] == pytest.approx([100.0, 200.0, 300.0, 400.0])
    assert found[3][0] == {"D": 1, "CLK": 1}


@pytest.mark.parametrize("log", [
    "leakage 0 -1e-10\nleakage 1 -1e-10\nleakage 2 -1e-10\n",
    "leakage 0 -1e-10\nleakage 1 -1e-10\nleakage 2 -1e-10\nleakage 3 garbled\n",
    "",
])
def test_missing_or_garbled_leakage_fails(log):
    with pytest.raises(CharacterisationError):
        measure_leakage(leakage_job(), log)


# Settling probe

def test_settling_time_of_an_exponential_edge():
    times = [k * 1e-10 for k in range(1001)]
    values = [1.2 * (1 - math.exp(-t / 5e-9)) for t in times]

    # 2 % of the swing is left after ln(50) time constants
    assert characterise.settling_time(times, values, 1.2, 0.024, 0.0, 1e-7) == pytest.approx(
        5e-9 * math.log(50), abs=1e-10)


def test_settling_time_of_an_unsettled_edge_fails():
    times = [k * 1e-10 for k in range(1001)]
    values = [1.2 * (1 - math.exp(-t / 5e-8)) for t in times]
    with pytest.raises(MeasureError):
        characterise.settling_time(times, values, 1.2, 0.024, 0.0, 1e-7)


@pytest.mark.parametrize("settling, load, scale", [
    (0.0, 0.3, 1), (10.4, 0.3, 1), (10.41, 0.3, 2), (20.8, 0.3, 2), (20.81, 0.3, 3),
    (0.8, 0.0, 1), (0.81, 0.0, 2)])
def test_window_factor_just_inside_and_past_each_step(settling, load, scale):
    # the nominal window at 0.3 pF is 13 ns, and 1.25 times 10.4 ns just fills it
    assert characterise.window_scale(settling, load) == scale


def probe_job(tmp_path, time_constants):
    """A probe of the driver whose active output settles with the given time constant at each point, in ns."""
    view = driver_view()
    job = Job("probe", view, TYPICAL, tmp_path)
    for k, (arc, load) in enumerate(characterise.probe_points(view)):
        ramp_time, start, window = characterise.edge_plan(TYPICAL.slews[-1], load, characterise.PROBE_SCALE)
        tau = time_constants[k]
        times, active = [], []
        for step in range(4001):
            moment = (start + 2 * window + 0.1) * step / 4000
            rise, fall = start + ramp_time, start + window + ramp_time
            level = 0.0 if moment < rise else 1.2 * (1 - math.exp(-(moment - rise) / tau))
            if moment >= fall:
                level = 1.2 * (1 - math.exp(-(fall - rise) / tau)) * math.exp(-(moment - fall) / tau)
            times.append(moment * 1e-9)
            active.append(level)
        rows = ["time v(x) v(x_n)"]
        for moment, level in zip(times, active):
            x, x_n = (level, 0.0) if arc.output == "X" else (0.0, level)
            rows.append(f"{moment:.9e} {x:.6e} {x_n:.6e}")
        (tmp_path / f"probe_{k}.txt").write_text("\n".join(rows) + "\n")
    return job


def test_probe_takes_the_slowest_point_first_or_last(tmp_path):
    points = len(characterise.probe_points(driver_view()))

    # ln(50) time constants of 5 ns at 1 fF need 24 nominal windows of 1.04 ns, and of 10 ns at 0.3 pF, 4 of 13 ns
    for slow, tau, scale in ((0, 5.0, 24), (points - 1, 10.0, 4)):
        taus = [0.05] * points
        taus[slow] = tau
        assert characterise.measure_probe(probe_job(tmp_path, taus)).scale == scale


def test_probe_gives_each_arc_its_output_transition(tmp_path):
    # an exponential edge takes ln(4) time constants from 20 to 80 %
    view = driver_view()
    points = characterise.probe_points(view)
    taus = [0.5 if load == view.loads[0] else 0.05 for _, load in points]
    probe = characterise.measure_probe(probe_job(tmp_path, taus))
    for arc, load in points:
        if load == view.loads[0]:
            assert probe.transitions[arc.label, arc.when, load] == pytest.approx(0.5 * math.log(4), rel=0.01)
    assert len(probe.transitions) == len(points)


def test_probe_whose_arc_output_never_switches_fails(tmp_path):
    job = probe_job(tmp_path, [0.05] * len(characterise.probe_points(driver_view())))
    flat = [line.split()[0] + " 0 0" for line in (tmp_path / "probe_0.txt").read_text().splitlines()[1:]]
    (tmp_path / "probe_0.txt").write_text("\n".join(["time v(x) v(x_n)"] + flat) + "\n")
    with pytest.raises(MeasureError, match="does not switch"):
        characterise.measure_probe(job)


def test_probe_whose_output_never_settles_fails(tmp_path):
    points = len(characterise.probe_points(driver_view()))
    job = probe_job(tmp_path, [0.05] * (points - 1) + [400.0])
    with pytest.raises(MeasureError, match="does not settle within the probe"):
        characterise.measure_probe(job)


# Time step

@pytest.mark.parametrize("expected, window, step", [
    (0.008, 10.0, 0.001),       # just at the shortest step
    (0.04, 1.0, 0.005),         # just at a two-hundredth of the window
    (0.0399, 1.0, 0.0049875),   # just inside it
    (0.0401, 1.0, 0.005),       # just past it, so the window bounds the step
])
def test_step_just_inside_and_past_each_bound(expected, window, step):
    assert time_step(expected, window) == pytest.approx(step)


def test_edge_too_fast_for_the_shortest_step_fails():
    with pytest.raises(CharacterisationError, match="under the shortest"):
        time_step(0.0079, 10.0)


def test_expected_transition_between_the_probed_loads_in_both_orders():
    view = driver_view()
    middle = (view.loads[0] + view.loads[-1]) / 2
    for transitions in ([(0.05, 1.05), (0.1, 0.5)], [(0.1, 0.5), (0.05, 1.05)]):
        job = Job("table", view, TYPICAL, Path("run"), probe=probe_of(view, transitions))
        assert characterise.expected_transition(job, middle, arcs(view)) == pytest.approx(0.3)
        assert characterise.expected_transition(job, view.loads[0], arcs(view)) == pytest.approx(0.05)


def sparse_point(folder, corner):
    """A table point of the driver whose X rises and falls between two neighbouring samples."""
    ramp_time, start, window = characterise.edge_plan(corner.slews[0], 0.001)
    moments = [0.0, start, start + ramp_time, start + ramp_time + 0.001, start + window,
               start + window + ramp_time, start + window + ramp_time + 0.001, start + 2 * window + 0.1]
    d = [0.0, 0.0, 1.2, 1.2, 1.2, 0.0, 0.0, 0.0]
    x = [0.0, 0.0, 0.0, 1.2, 1.2, 1.2, 0.0, 0.0]
    rows = ["time v(d) v(x) v(x_n) i(vvdd) v(charge_vvdd)"]
    rows += [f"{moment * 1e-9:.9e} {a:g} {b:g} 0 0 0" for moment, a, b in zip(moments, d, x)]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "point_0_0.txt").write_text("\n".join(rows) + "\n")


def test_table_point_with_too_few_samples_on_an_edge_fails(tmp_path):
    view = driver_view()
    arc = Arc("D", "X", True, {"CLK": 1})
    job = Job("table", view, TYPICAL, tmp_path, arc=arc, probe=probe_of(view, [(0.05, 1.0)]))
    sparse_point(tmp_path, TYPICAL)
    with pytest.raises(MeasureError, match="fewer than 4"):
        characterise.measure_table(job)


# Output slews against the slew index

LOADS = [0.001, 0.01, 0.05, 0.1, 0.3]


def slew_table(slowest):
    """Five rows of output slews over LOADS, whose slowest row is the given one."""
    return [[value * share for value in slowest] for share in (0.2, 0.4, 0.6, 0.8, 1.0)]


@pytest.mark.parametrize("slowest, load", [
    ([0.1, 0.3, 1.0, 1.5, 2.5], 0.3),           # just inside at the largest load
    ([0.1, 0.3, 1.0, 1.5, 2.5001], 0.2999),     # just past it, cut by interpolation
    ([0.1, 0.3, 1.0, 1.5, 3.5], 0.2),
])
def test_largest_load_keeps_every_slew_inside_the_index(slowest, load):
    assert largest_load(LOADS, [slew_table(slowest)], 2.5) == pytest.approx(load)


def test_largest_load_from_the_slower_table_in_both_orders():
    fast, slow = slew_table([0.1, 0.3, 1.0, 1.5, 2.0]), slew_table([0.1, 0.3, 1.0, 1.5, 3.5])
    assert largest_load(LOADS, [fast, slow], 2.5) == largest_load(LOADS, [slow, fast], 2.5) == pytest.approx(0.2)


def test_slew_past_the_index_at_the_smallest_load_fails():
    with pytest.raises(CharacterisationError, match="smallest load"):
        largest_load(LOADS, [slew_table([2.5001, 3.0, 3.5, 4.0, 5.0])], 2.5)


# Runs with a stand-in for ngspice

def fake_kit(tmp_path):
    osdi = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    (osdi / "psp103.osdi").write_text("")
    return str(tmp_path / "pdk")


def fake_ngspice(tmp_path, body):
    path = tmp_path / "ngspice"
    path.write_text("#!/bin/sh\n" + body + "\n")
    path.chmod(0o755)
    return str(path)


@pytest.mark.parametrize("body", [
    'echo "Error: unknown subckt"',
    "exit 1",
    'echo "leakage 0 garbled"',
    "true",
])
def test_failed_or_garbled_ngspice_run_fails(tmp_path, body):
    job = Job("leakage", driver_view(), TYPICAL, tmp_path / "run")
    with pytest.raises(CharacterisationError):
        run_job(job, fake_kit(tmp_path), ngspice=fake_ngspice(tmp_path, body))


def probe_of(view, transitions):
    """A probe that saw these transitions, in ns, at the smallest and the largest load of every arc."""
    found = {}
    for k, arc in enumerate(arcs(view)):
        first, last = transitions[k % len(transitions)]
        found[arc.label, arc.when, view.loads[0]] = first
        found[arc.label, arc.when, view.loads[-1]] = last
    return Probe(1, found)


def test_table_run_without_waveforms_fails(tmp_path):
    arc = Arc("D", "X", True, {"CLK": 1})
    view = driver_view()
    job = Job("table", view, TYPICAL, tmp_path / "run", arc=arc, probe=probe_of(view, [(0.05, 1.0)]))
    with pytest.raises(CharacterisationError, match="no waveform file"):
        run_job(job, fake_kit(tmp_path), ngspice=fake_ngspice(tmp_path, "true"))


def test_kit_without_models_fails(tmp_path):
    job = Job("leakage", driver_view(), TYPICAL, tmp_path / "run")
    with pytest.raises(CharacterisationError, match="no OSDI"):
        run_job(job, str(tmp_path), ngspice=fake_ngspice(tmp_path, "true"))


# Second simulation of one delay and one pin capacitance
# These need the kit and `make build`, and fail rather than skip without them.

NETLIST = REPO / "build" / "extracted" / "cl_drv_1.spice"
TYPICAL_LIB = REPO / "lib" / "clsense_typ_1p20V_25C.lib"


def run_case(tmp_path, case, **values):
    pdk_root = os.environ.get("PDK_ROOT", "")
    text = (CASES / case).read_text()
    values = {"models": f"{pdk_root}/ihp-sg13g2/{characterise.MODELS}", "netlist": str(NETLIST), **values}
    for name, value in values.items():
        text = text.replace("{" + name + "}", value)
    (tmp_path / ".spiceinit").write_text("\n".join(characterise.spiceinit_lines(pdk_root)))
    (tmp_path / "deck.sp").write_text(text)
    assert NETLIST.is_file(), "run make build first"
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def driver_group(kind, pin, output):
    """The timing or internal_power group of cl_drv_1 from pin to output."""
    cell = liberty.read(TYPICAL_LIB).child("cell", "cl_drv_1")
    found = [group for group in cell.child("pin", output).children(kind) if group.attribute("related_pin") == pin]
    assert len(found) == 1
    return found[0]


def at_deck_point(group, kind):
    # the deck's point is the second slew and the third load of cl_drv_1
    return liberty.table(group.child(kind))[2][1][2]


def test_data_arcs_against_ngspice_measure(tmp_path):
    log = run_case(tmp_path, "drv_1_data_arcs.sp")
    measured = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)
                if name.startswith(("x_n_", "d_rise"))}
    assert len(measured) == 5, log

    x_n = driver_group("timing", "D", "X_N")
    point = {name: at_deck_point(x_n, name)
             for name in ("cell_fall", "cell_rise", "fall_transition", "rise_transition")}
    assert point["cell_fall"] == pytest.approx(measured["x_n_fall"] * 1e9, rel=0.02)
    assert point["cell_rise"] == pytest.approx(measured["x_n_rise"] * 1e9, rel=0.02)
    assert point["fall_transition"] == pytest.approx(measured["x_n_fall_slew"] * 1e9, rel=0.02)
    assert point["rise_transition"] == pytest.approx(measured["x_n_rise_slew"] * 1e9, rel=0.02)

    # the edges differ enough for a swap to show
    assert abs(point["cell_rise"] - point["cell_fall"]) > 0.2 * point["cell_fall"]

    # D rising raises X, whose load takes C V2 from VDD, and the two arcs share the rest
    supply = -1.2 * measured["d_rise_charge"] * 1e12
    internal = supply - 0.0648 * 1.2 ** 2
    shared = (at_deck_point(driver_group("internal_power", "D", "X"), "rise_power")
              + at_deck_point(driver_group("internal_power", "D", "X_N"), "fall_power"))
    assert shared == pytest.approx(internal, rel=0.05)


def test_pin_capacitance_against_small_signal_runs(tmp_path):
    charges = []
    for clk in ("0", "1.2"):
        log = run_case(tmp_path, "drv_1_capacitance.sp", clk=clk)
        points = [(float(bias), float(farad)) for bias, farad in
                  re.findall(r"^capacitance (\S+) (\S+)$", log, re.M)]
        assert len(points) == 25, log

        # charge over swing is the mean of C(V) over the swing
        charges.append(sum((v1 - v0) * (c0 + c1) / 2 for (v0, c0), (v1, c1) in zip(points, points[1:])) / 1.2)
    small_signal = sum(charges) / len(charges) * 1e12
    pin = liberty.read(TYPICAL_LIB).child("cell", "cl_drv_1").child("pin", "D")
    assert float(pin.attribute("capacitance")) == pytest.approx(small_signal, rel=0.1)
