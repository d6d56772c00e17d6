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
from clsense.measure import MeasureError, Waveforms, value_at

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


# Cells that store

FLIP_FLOP = '''loads = [0.001, 0.0234, 0.0648, 0.18, 0.3]
[outputs]
Y = "IQ"
[flip_flop]
clocked_on = "SAE"
next_state = "A | B_N"
[cycle]
rows = ["CLK=0 A=0 B_N=0 REF=0", "SAE=0", "CLK=1", "A B_N", "REF=1"]
[cycle.step]
delays = 4
transitions = 5
least = 0.2
[cycle.slew]
share = 0.005
least = 0.05
load = 0.002
'''
FLIP_FLOP_PORTS = "A B_N CLK REF SAE Y VDD VSS"


def flip_flop_folder(tmp_path, timing=FLIP_FLOP):
    (tmp_path / "cells" / "t_sa").mkdir(parents=True)
    (tmp_path / "cells" / "t_sa" / "timing.toml").write_text(timing)
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "t_sa.spice").write_text(f".subckt t_sa {FLIP_FLOP_PORTS}\n.ends t_sa\n")
    (tmp_path / "lef").mkdir()
    (tmp_path / "lef" / "t_sa.lef").write_text("MACRO t_sa\n  SIZE 10.8 BY 3.78 ;\nEND t_sa\n")
    return [tmp_path / "cells", tmp_path / "extracted", tmp_path / "lef"]


def flip_flop_view(tmp_path, timing=FLIP_FLOP):
    return read_cell("t_sa", *flip_flop_folder(tmp_path, timing))


def test_flip_flop_view_from_its_files(tmp_path):
    view = flip_flop_view(tmp_path)
    assert view.inputs == ["A", "B_N", "CLK", "REF", "SAE"]
    assert (view.flip_flop.clock, view.flip_flop.data) == ("SAE", ["A", "B_N"])
    assert view.cycle.rows[0] == [("CLK", 0), ("A", 0), ("B_N", 0), ("REF", 0)]
    assert view.cycle.rows[3] == [("A", None), ("B_N", None)]
    assert (view.cycle.delays, view.cycle.transitions, view.cycle.least) == (4, 5, 0.2)
    assert (view.cycle.share, view.cycle.slew_least, view.cycle.slew_load) == (0.005, 0.05, 0.002)


@pytest.mark.parametrize("old, new", [
    ('clocked_on = "SAE"\n', ""),
    ('clocked_on = "SAE"', 'clocked_on = "EN"'),
    ('next_state = "A | B_N"', 'next_state = "A | SAE"'),
    ('next_state = "A | B_N"', 'next_state = "A | C"'),
    ('next_state = "A | B_N"', 'next_state = "A |"'),
    ('next_state = "A | B_N"\n', ""),
    ('Y = "IQ"', 'Y = "A | B_N"'),
    ('rows = ["CLK=0 A=0 B_N=0 REF=0", "SAE=0", "CLK=1", "A B_N", "REF=1"]', "rows = []"),
    ('"REF=1"]', '"REF=2"]'),
    ('"REF=1"]', '"RST=1"]'),
    ('"REF=1"]', '"REF"]'),
    ('"REF=1"]', '"REF=1 REF=0"]'),
    ('"REF=1"]', '"REF=1", ""]'),
    ('"REF=1"]', '"REF=1 SAE=1"]'),
    ('"A B_N", ', '"A", '),
    ('"A B_N", ', '"A B_N", "A", '),
    ("least = 0.2", "least = 0"),
    ("least = 0.2", 'least = "0.2"'),
    ("least = 0.2", "least = true"),
    ("least = 0.2\n", ""),
    ("share = 0.005", "share = 0"),
    ("load = 0.002", "load = [0.002]"),
    ("load = 0.002\n", ""),
    ("[cycle.slew]\nshare = 0.005\nleast = 0.05\nload = 0.002\n", ""),
    ("delays = 4", "delays = -4"),
    ("transitions = 5", "transitions = 0"),
    ("transitions = 5", "transits = 5"),
    ("least = 0.2", "least = 0.2\ntyp_1p20V_25C = 0.2"),
    ("[cycle.step]\ndelays = 4\ntransitions = 5\nleast = 0.2\n", ""),
])
def test_missing_or_garbled_flip_flop_view_fails(tmp_path, old, new):
    assert old in FLIP_FLOP
    with pytest.raises(CharacterisationError):
        flip_flop_view(tmp_path, FLIP_FLOP.replace(old, new))


def test_each_data_state_makes_the_edge_of_its_stored_value(tmp_path):
    found = [(arc.when, arc.rising) for arc in characterise.clock_arcs(flip_flop_view(tmp_path))]
    assert found == [("!A&!B_N", False), ("!A&B_N", True), ("A&!B_N", True), ("A&B_N", True)]


def test_inverted_output_makes_the_other_edge(tmp_path):
    view = flip_flop_view(tmp_path, FLIP_FLOP.replace('Y = "IQ"', 'Y = "IQN"'))
    assert [arc.rising for arc in characterise.clock_arcs(view)] == [True, False, False, False]
    assert characterise.output_levels(view, 1) == {"Y": 0}


def test_next_state_that_never_stores_one_fails(tmp_path):
    view = flip_flop_view(tmp_path, FLIP_FLOP.replace('"A | B_N"', '"A & !A & B_N"'))
    assert characterise.storing(view, 0) == {"A": 0, "B_N": 0}
    with pytest.raises(CharacterisationError, match="stores 1"):
        characterise.storing(view, 1)


def even(view, step=0.2):
    return dict.fromkeys(view.loads, step)


@pytest.mark.parametrize("step, works", [(0.1667, True), (0.1666, False)])
def test_step_just_at_and_under_two_input_ramps(tmp_path, step, works):
    # the least slew of 50 ps is a ramp of 83.3 ps
    view = flip_flop_view(tmp_path)
    cycles = [{"A": 0, "B_N": 0}, {"A": 1, "B_N": 0}]
    if works:
        assert characterise.clock_plan(view, TYPICAL, cycles, 0.6, 0.001, even(view, step))[1][0].begin == 0.1
    else:
        with pytest.raises(CharacterisationError, match="shorter than two input ramps"):
            characterise.clock_plan(view, TYPICAL, cycles, 0.6, 0.001, even(view, step))


@pytest.mark.parametrize("step, slew", [(9.98, 0.05), (10.02, 0.0501)])
def test_row_slew_just_under_and_past_its_least(tmp_path, step, slew):
    view = flip_flop_view(tmp_path)
    assert characterise.row_ramp(view, even(view, step)) == pytest.approx(slew / characterise.SLEW_SHARE)


def test_row_slew_from_the_step_between_loads(tmp_path):
    # from 1 fF to 23.4 fF the step grows by 1 ns each fF
    view = flip_flop_view(tmp_path)
    steps = dict(zip(view.loads, [20.0, 42.4, 50.0, 60.0, 70.0]))
    assert characterise.row_ramp(view, steps) == pytest.approx(0.005 * 21.0 / characterise.SLEW_SHARE)

    # and past the smallest load the line goes on
    view.cycle.slew_load = 0.0
    assert characterise.row_ramp(view, steps) == pytest.approx(0.005 * 19.0 / characterise.SLEW_SHARE)
    with pytest.raises(CharacterisationError, match="two loads"):
        characterise.row_ramp(view, {0.001: 20.0})


def test_cycles_walk_their_rows_a_step_apart(tmp_path):
    view = flip_flop_view(tmp_path)
    load = view.loads[1]
    moves, windows = characterise.clock_plan(view, TYPICAL, [{"A": 0, "B_N": 0}, {"A": 1, "B_N": 0}], 0.6, load,
                                             even(view))
    quick = 0.05 / characterise.SLEW_SHARE
    first, second = windows

    # the first clock edge is a row of its own, the measured one reaches 50 % a step and a ramp after REF
    assert first.begin == characterise.LEAD
    assert first.edge == pytest.approx(characterise.LEAD + 5 * 0.2 - quick / 2)
    assert (first.ramp, second.ramp) == (pytest.approx(quick), pytest.approx(1.0))
    assert first.end == pytest.approx(first.edge + quick + characterise.settle_time(load))
    assert second.begin == first.end
    assert second.edge + 0.5 == pytest.approx(second.begin + 4 * 0.2 + 0.2 + 1.0)
    assert second.end == pytest.approx(second.edge + 1.0 + characterise.settle_time(load))

    # A rises in the fourth row of the second cycle, centred on its time, and B_N never moves
    a = [move for move in characterise.changes(moves) if move[0] == "A"]
    assert a == [("A", 1, pytest.approx(first.end + 3 * 0.2 - quick / 2), pytest.approx(quick))]
    sources = characterise.move_sources(view, moves, 1.2)
    assert sources["B_N"] == [(0.0, 0.0), (1.0, 0.0)]
    assert sources["SAE"][-2:] == [(pytest.approx(second.edge), 0.0), (pytest.approx(second.edge + 1.0), 1.2)]


def test_slowest_state_in_both_orders():
    fast, slow = ({"A": 1}, [0.3, 0.9]), ({"A": 0}, [0.35, 0.95])
    assert characterise.slowest_state([fast, slow]) == characterise.slowest_state([slow, fast]) == {"A": 0}

    # equal delays keep the first
    assert characterise.slowest_state([fast, ({"A": 0}, [0.9, 0.3])]) == {"A": 1}
    with pytest.raises(CharacterisationError):
        characterise.slowest_state([])


def test_step_rule_takes_the_slower_edge_in_both_orders(tmp_path):
    view = flip_flop_view(tmp_path)
    rise, fall = (0.2, 0.1), (0.1, 0.2)
    assert characterise.step_rule(view, [rise, fall]) == characterise.step_rule(view, [fall, rise])
    assert characterise.step_rule(view, [rise, fall]) == pytest.approx(4 * 0.1 + 5 * 0.2)


@pytest.mark.parametrize("delay, step", [(0.0251, 0.2004), (0.0249, 0.2)])
def test_step_rule_just_past_and_under_its_least(tmp_path, delay, step):
    # four delays and five transitions of 0.02 ns against the least of 0.2 ns
    assert characterise.step_rule(flip_flop_view(tmp_path), [(delay, 0.02)]) == pytest.approx(step)


def test_step_estimate_along_the_probe_loads(tmp_path):
    view = flip_flop_view(tmp_path)
    first, last = view.loads[0], view.loads[-1]
    rise = characterise.ClockArc("SAE", "Y", True, {"A": 0, "B_N": 1})
    fall = characterise.ClockArc("SAE", "Y", False, {"A": 0, "B_N": 0})
    probe = Probe(1, {}, {("Y", True): rise.data, ("Y", False): fall.data})
    for arc, delays, transitions in ((rise, (0.1, 1.0), (0.05, 1.5)), (fall, (0.2, 0.9), (0.02, 2.0))):
        for load, delay, transition in zip((first, last), delays, transitions):
            probe.delays[arc.label, arc.when, load] = delay
            probe.transitions[arc.label, arc.when, load] = transition
    steps = characterise.estimated_steps(view, probe)
    assert steps[first] == pytest.approx(4 * 0.2 + 5 * 0.02)
    assert steps[last] == pytest.approx(4 * 0.9 + 5 * 2.0)

    # a third of the way the fall is still the slower edge
    middle = first + (last - first) / 3
    view.loads[2] = middle
    fall = 4 * (0.2 + 0.7 / 3) + 5 * (0.02 + 1.98 / 3)
    assert characterise.estimated_steps(view, probe)[middle] == pytest.approx(fall)


def first_row_result(job, delays, transitions):
    edge = job.arc.edge
    rows = [[None] * 5 for _ in range(5)]
    found = {name: [list(row) for row in rows] for name in (f"cell_{edge}", f"{edge}_transition", f"{edge}_power")}
    for j, (delay, transition) in enumerate(zip(delays, transitions)):
        found[f"cell_{edge}"][0][j], found[f"{edge}_transition"][0][j] = delay, transition
        found[f"{edge}_power"][0][j] = 0.001 * (j + 1)
    return found


def first_rows(tmp_path, steps, rise_delays, fall_delays):
    view = flip_flop_view(tmp_path)
    probe = Probe(1, {}, {("Y", True): {"A": 0, "B_N": 1}, ("Y", False): {"A": 0, "B_N": 0}})
    jobs = characterise.first_row_jobs(view, TYPICAL, tmp_path, probe, steps, view.loads, 1)
    for job, delays in zip(jobs, (rise_delays, fall_delays)):
        job.result = first_row_result(job, delays, [0.01] * 5)
    return view, probe, jobs


@pytest.mark.parametrize("used, kept", [(1.0, True), (0.901, True), (0.899, False), (1.099, True),
                                        (1.101, False)])
def test_row_step_just_inside_and_past_its_agreement(tmp_path, used, kept):
    # the slower edge's delay of 0.2375 ns and transition of 0.01 ns give a step of 1 ns
    view = flip_flop_view(tmp_path)
    steps = dict(zip(view.loads, [used, 0.2, 0.2, 0.2, 0.2]))
    view, probe, jobs = first_rows(tmp_path / "run", steps, [0.2375, 0.03, 0.03, 0.03, 0.03], [0.1] + [0.03] * 4)
    assert [job.points for job in jobs] == [[(0, j) for j in range(5)]] * 2
    again = characterise.settle_steps(probe, jobs)
    assert (view.loads[0] not in again) == kept
    if kept:
        assert probe.steps[view.loads[0]] == used
        assert probe.first["Y", True]["cell_rise"][0] == 0.2375
        assert probe.first["Y", False]["fall_power"] == pytest.approx([0.001, 0.002, 0.003, 0.004, 0.005])
    else:
        assert again == {view.loads[0]: pytest.approx(1.0)}
        assert view.loads[0] not in probe.steps
    assert {load: probe.steps[load] for load in view.loads[1:]} == dict.fromkeys(view.loads[1:], 0.2)


def test_row_step_of_the_slower_edge_in_both_orders(tmp_path):
    slow, fast = [0.2375] + [0.03] * 4, [0.1] + [0.03] * 4
    for rise, fall in ((slow, fast), (fast, slow)):
        view = flip_flop_view(tmp_path / f"{rise[0]}")
        steps = dict(zip(view.loads, [0.5] + [0.2] * 4))
        view, probe, jobs = first_rows(tmp_path / f"{rise[0]}" / "run", steps, rise, fall)
        assert characterise.settle_steps(probe, jobs) == {view.loads[0]: pytest.approx(1.0)}


def test_first_rows_run_again_where_the_step_moved(tmp_path, monkeypatch):
    view = flip_flop_view(tmp_path)
    probe = Probe(1, {}, {("Y", True): {"A": 0, "B_N": 1}, ("Y", False): {"A": 0, "B_N": 0}})
    for label, when in (("SAE-Y-rise", "!A&B_N"), ("SAE-Y-fall", "!A&!B_N")):
        for load in (view.loads[0], view.loads[-1]):
            probe.delays[label, when, load], probe.transitions[label, when, load] = 0.01, 0.01
    ran = []

    # The delay at the largest load is 0.1 ns and a twentieth of the step, so the step runs from the
    # least 0.2 ns to 0.49 ns and 0.548 ns, within a tenth of the 0.5625 ns that it tends to.
    def run(jobs, workers, pdk_root):
        ran.append([(job.folder.name, job.points, job.steps[view.loads[-1]]) for job in jobs])
        for job in jobs:
            delays = [0.01] * 4 + [0.1 + job.steps.get(view.loads[-1], 0.2) / 20]
            job.result = first_row_result(job, delays, [0.01] * 5)

    monkeypatch.setattr(characterise, "run_jobs", run)
    jobs = characterise.run_first_rows([view], [TYPICAL], tmp_path / "work", {("t_sa", TYPICAL.name): probe}, 2, "")
    assert len(jobs) == 2 * len(ran) == 6
    assert ran[1] == [("SAE_Y_rise_round_2", [(0, 4)], pytest.approx(0.49)),
                      ("SAE_Y_fall_round_2", [(0, 4)], pytest.approx(0.49))]
    assert probe.steps[view.loads[-1]] == pytest.approx(0.548)
    assert probe.first["Y", True]["cell_rise"][-1] == pytest.approx(0.1 + 0.548 / 20)
    assert [probe.steps[load] for load in view.loads[:4]] == [0.2] * 4


def test_first_rows_that_never_settle_fail(tmp_path, monkeypatch):
    view = flip_flop_view(tmp_path)
    probe = Probe(1, {}, {("Y", True): {"A": 0, "B_N": 1}, ("Y", False): {"A": 0, "B_N": 0}})
    for label, when in (("SAE-Y-rise", "!A&B_N"), ("SAE-Y-fall", "!A&!B_N")):
        for load in (view.loads[0], view.loads[-1]):
            probe.delays[label, when, load], probe.transitions[label, when, load] = 0.01, 0.01

    # a delay that is always a third of the step asks for a step a third longer each round
    def run(jobs, workers, pdk_root):
        for job in jobs:
            job.result = first_row_result(job, [job.steps.get(load, 0.2) / 3 for load in view.loads], [0.0] * 5)

    monkeypatch.setattr(characterise, "run_jobs", run)
    with pytest.raises(CharacterisationError, match="t_sa at typ_1p20V_25C, 0.001, 0.0234, 0.0648, 0.18, 0.3 pF"):
        characterise.run_first_rows([view], [TYPICAL], tmp_path / "work", {("t_sa", TYPICAL.name): probe}, 2, "")


def test_clock_table_runs_only_its_points(tmp_path):
    arc = characterise.ClockArc("SAE", "Y", True, {"A": 1, "B_N": 0})
    job = flip_flop_job(tmp_path, "clock", arc)
    job.points = [(1, 0), (4, 3)]
    lines = characterise.clock_table_deck(job, "/pdk")
    assert [line.split()[1] for line in lines if line.startswith("wrdata")] == ["point_1_0.txt", "point_4_3.txt"]
    assert job.transients == 2

    # the clock ramp starts where its window says, to well under a femtosecond
    _, windows = characterise.clock_plan(job.cell, TYPICAL, characterise.cycles_of(job.cell, arc), TYPICAL.slews[4],
                                         job.cell.loads[3], job.steps)
    clock = [line for line in lines if line.startswith("alter @vsae")][-1]
    times = [float(word) for word in clock.split("= [")[1].split()[:-1:2]]
    assert min(abs(moment - windows[-1].edge * 1e-9) for moment in times) < 1e-18


def test_leakage_walk_reaches_every_data_state_from_both_values(tmp_path):
    view = flip_flop_view(tmp_path)
    walk = characterise.leakage_walk(view)
    pairs = {(characterise.evaluate("A | B_N", before), tuple(after.values())) for before, after in zip(walk, walk[1:])}
    assert pairs == {(value, data) for value in (0, 1) for data in ((0, 0), (0, 1), (1, 0), (1, 1))}

    moves, windows = characterise.clock_plan(view, TYPICAL, walk, TYPICAL.slews[0], view.loads[0], even(view))
    stops = characterise.leakage_stops(view, windows, walk, even(view))
    keys = [tuple(levels.values()) + tuple(outputs.values()) for _, levels, outputs in stops]
    assert len(keys) == len(set(keys)) == 24
    assert all(windows[0].end < moment for moment, _, _ in stops)
    assert ({"A": 1, "B_N": 0, "CLK": 1, "REF": 1, "SAE": 1}, {"Y": 1}) in [stop[1:] for stop in stops]


def flip_flop_job(tmp_path, kind, arc=None):
    view = flip_flop_view(tmp_path)
    found = {}
    for each in characterise.clock_arcs(view):
        for load in (view.loads[0], view.loads[-1]):
            found[each.label, each.when, load] = 0.05
    return Job(kind, view, TYPICAL, tmp_path / "run", arc=arc, probe=Probe(1, found),
               steps=characterise.least_steps(view))


def write_wave(path, names, functions, end, step=0.001, corners=()):
    """A wrdata file sampled every step ns up to end and at the corners of its ramps, as ngspice's
    breakpoints do, each column a function of the time in ns."""
    rows = [" ".join(["time", *names])]
    for moment in sorted({round(k * step, 9) for k in range(int(end / step) + 1)} | {round(c, 9) for c in corners}):
        rows.append(" ".join([f"{moment * 1e-9:.9e}"] + [f"{function(moment):.9e}" for function in functions]))
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")


def ramp(begin, duration, low, high):
    return lambda moment: low + (high - low) * min(1.0, max(0.0, (moment - begin) / duration))


def table_points(job, delay, duration, charge, start=0.0):
    """Points of a clock table whose output starts at start and moves over duration, delay after the clock's
    50 % point, while charge in C leaves VDD."""
    view, arc = job.cell, job.arc
    for i, slew in enumerate(TYPICAL.slews):
        for j, load in enumerate(view.loads):
            _, windows = characterise.clock_plan(view, TYPICAL, characterise.cycles_of(view, arc), slew, load,
                                                 job.steps)
            last = windows[-1]
            middle = last.edge + last.ramp / 2 + delay
            low, high = (start, 1.2) if arc.rising else (1.2 - start, 0.0)
            write_wave(job.folder / f"point_{i}_{j}.txt", ["v(sae)", "v(y)", "i(vvdd)", "v(charge_vvdd)"],
                       [ramp(last.edge, last.ramp, 0.0, 1.2), ramp(middle - duration / 2, duration, low, high),
                        lambda moment: 0.0, ramp(middle - duration / 2, duration, 0.0, -charge)],
                       last.end + 0.1, step=0.002)


def test_clock_table_from_synthetic_edges(tmp_path):
    arc = characterise.ClockArc("SAE", "Y", True, {"A": 1, "B_N": 0})
    job = flip_flop_job(tmp_path, "clock", arc)

    # a straight edge of 0.5 ns spends 0.3 ns between 20 and 80 %, and 10 fC at 1.2 V is 12 fJ
    table_points(job, 0.25, 0.5, 10e-15)
    result = characterise.measure_clock_table(job)
    assert sorted(result) == ["cell_rise", "rise_power", "rise_transition"]
    for i, j in ((0, 0), (4, 4)):
        load = job.cell.loads[j]
        assert result["cell_rise"][i][j] == pytest.approx(0.25, abs=2e-3)
        assert result["rise_transition"][i][j] == pytest.approx(0.3, abs=2e-3)
        assert result["rise_power"][i][j] == pytest.approx(0.012 - load * 1.44, abs=1e-5)


@pytest.mark.parametrize("start, works", [(0.023, True), (0.025, False)])
def test_clock_table_output_just_inside_and_past_its_starting_rail(tmp_path, start, works):
    # the band is 2 % of 1.2 V
    arc = characterise.ClockArc("SAE", "Y", False, {"A": 0, "B_N": 0})
    job = flip_flop_job(tmp_path, "clock", arc)
    table_points(job, 0.25, 0.5, 10e-15, start=start)
    if works:
        # the edge from 1.177 V crosses 0.6 V a little before its middle
        assert characterise.measure_clock_table(job)["cell_fall"][0][0] == pytest.approx(0.5 * 0.577 / 1.177, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="not within"):
            characterise.measure_clock_table(job)


def cycle_waves(job, capacitance, energy, lose=None):
    """The cycle job's waves: every input takes capacitance times its swing from its source, the
    moves of every row draw energy from VDD, and the output holds the stored value."""
    view = job.cell
    for k, data in enumerate(characterise.states(view.flip_flop.data)):
        moves, windows = characterise.clock_plan(view, TYPICAL, [data, data], TYPICAL.slews[0], view.loads[0],
                                                 even(view))
        moves = [move for move in characterise.changes(moves) if move[0] != lose]
        sources = characterise.move_sources(view, moves, 1.2)
        stored = 1.2 * characterise.evaluate("A | B_N", data)

        def level(points):
            times, values = zip(*points)
            return lambda moment: values[-1] if moment >= times[-1] else value_at(times, values, moment)

        def charge(pin):
            return lambda moment: -capacitance * 1e-12 * level(sources[pin])(moment)

        def drawn(moment):
            return -energy * 1e-12 / 1.2 * len({move[2] for move in moves if move[2] + move[3] <= moment})

        names = [f"v({pin.lower()})" for pin in view.inputs] + ["v(y)"]
        names += [f"v(charge_v{pin.lower()})" for pin in view.inputs] + ["i(vvdd)", "v(charge_vvdd)"]
        functions = [level(sources[pin]) for pin in view.inputs] + [lambda moment: stored]
        functions += [charge(pin) for pin in view.inputs] + [lambda moment: 0.0, drawn]
        corners = [moment for points in sources.values() for moment, _ in points if moment <= windows[-1].end]
        write_wave(job.folder / f"cycle_{k}.txt", names, functions, windows[-1].end + 0.1, corners=corners)


def test_cycle_gives_each_input_its_capacitance_and_energy(tmp_path):
    # a falling source takes the charge back, so the charge over swing is the same on both edges
    job = flip_flop_job(tmp_path, "cycle")
    cycle_waves(job, 0.002, 0.003)
    found = characterise.measure_cycle(job)
    for pin in job.cell.inputs:
        assert found[pin]["rise"] == pytest.approx([0.002] * len(found[pin]["rise"]), rel=1e-3)
        assert found[pin]["fall"] == pytest.approx([0.002] * len(found[pin]["fall"]), rel=1e-3)

    # the precharge row lowers CLK, REF and the literals that are 1, and each of them takes its energy
    assert found["CLK"]["fall_power"] == pytest.approx([0.003] * 4, rel=1e-3)
    assert found["A"]["fall_power"] == pytest.approx([0.003] * 2, rel=1e-3)
    assert found["SAE"]["rise_power"] == pytest.approx([0.003] * 4, rel=1e-3)


def test_cycle_that_never_lowers_an_input_fails(tmp_path):
    job = flip_flop_job(tmp_path, "cycle")
    cycle_waves(job, 0.002, 0.003, lose="REF")
    with pytest.raises(CharacterisationError, match="REF"):
        characterise.measure_cycle(job)


def walk_stops(view):
    walk = characterise.leakage_walk(view)
    windows = characterise.clock_plan(view, TYPICAL, walk, TYPICAL.slews[0], view.loads[0], even(view))[1]
    return characterise.leakage_stops(view, windows, walk, even(view))


def state_log(job, held=True, garble=None):
    """Leakage lines of 100 pW a state more than the last, with every other output at mid-rail unless held."""
    lines = []
    for k, (_, _, outputs) in enumerate(walk_stops(job.cell)):
        lines.append(f"leakage {k} -{(k + 1) * 1e-10}")
        level = 1.2 * outputs["Y"] if held or k % 2 else 0.6
        lines.append(f"level {k} Y {level}")
    text = "\n".join(lines)
    return text.replace(*garble) if garble else text


def test_state_leakage_keeps_the_states_that_hold(tmp_path):
    job = flip_flop_job(tmp_path, "state_leakage")
    everything = characterise.measure_state_leakage(job, state_log(job))
    assert len(everything) == 24
    assert everything[0][1] == pytest.approx(100.0)
    assert set(everything[0][0]) == {"A", "B_N", "CLK", "REF", "SAE", "Y"}
    held = characterise.measure_state_leakage(job, state_log(job, held=False))
    assert [power for _, power in held] == pytest.approx([200.0 * k for k in range(1, 13)])


@pytest.mark.parametrize("level, kept", [(1.177, 24), (1.175, 23)])
def test_state_that_holds_its_output_just_inside_and_past_the_band(tmp_path, level, kept):
    job = flip_flop_job(tmp_path, "state_leakage")
    stored = [k for k, (_, _, outputs) in enumerate(walk_stops(job.cell)) if outputs["Y"]]
    text = state_log(job).replace(f"level {stored[0]} Y 1.2", f"level {stored[0]} Y {level}")
    assert len(characterise.measure_state_leakage(job, text)) == kept


@pytest.mark.parametrize("garble", [("level 3 Y", "level 3 Q"), ("leakage 5 ", "leakage 55 "),
                                    ("level 2 Y 0.6", "level 2 Y garbled")])
def test_missing_or_garbled_state_leakage_fails(tmp_path, garble):
    job = flip_flop_job(tmp_path, "state_leakage")
    with pytest.raises(CharacterisationError):
        characterise.measure_state_leakage(job, state_log(job, held=False, garble=garble))


def test_no_state_that_holds_fails(tmp_path):
    job = flip_flop_job(tmp_path, "state_leakage")
    text = "\n".join(line.rsplit(" ", 1)[0] + " 0.6" if line.startswith("level") else line
                     for line in state_log(job).splitlines())
    with pytest.raises(CharacterisationError, match="holds its outputs"):
        characterise.measure_state_leakage(job, text)


@pytest.mark.parametrize("kind", ["clock_probe", "cycle", "state_leakage"])
def test_flip_flop_run_without_results_fails(tmp_path, kind):
    job = flip_flop_job(tmp_path, kind)
    with pytest.raises(CharacterisationError):
        run_job(job, fake_kit(tmp_path), ngspice=fake_ngspice(tmp_path, "true"))


def test_flip_flop_liberty_reads_back(tmp_path):
    view = flip_flop_view(tmp_path)
    rows = [[0.1 * (i + j + 1) for j in range(5)] for i in range(5)]
    probe, jobs = Probe(1, {}), []
    for rising in (True, False):
        edge = "rise" if rising else "fall"
        job = Job("clock", view, TYPICAL, tmp_path, arc=characterise.ClockArc("SAE", "Y", rising, {}), probe=probe)
        names = (f"cell_{edge}", f"{edge}_transition", f"{edge}_power")
        job.result = {name: [[None] * 5] + rows[1:] for name in names}
        probe.first["Y", rising] = {name: rows[0] for name in names}
        jobs.append(job)
    cycle = Job("cycle", view, TYPICAL, tmp_path)
    cycle.result = {pin: {"rise": [0.001, 0.002], "fall": [0.003], "rise_power": [0.01], "fall_power": [-0.002]}
                    for pin in view.inputs}
    leakage = Job("state_leakage", view, TYPICAL, tmp_path)
    leakage.result = [({"A": 1, "B_N": 0, "CLK": 1, "REF": 1, "SAE": 1, "Y": 1}, 100.0),
                      ({"A": 0, "B_N": 0, "CLK": 0, "REF": 0, "SAE": 0, "Y": 0}, 300.0)]
    lines = characterise.clock_cell_lines(view, TYPICAL, jobs + [cycle, leakage])
    cell = liberty.parse("library (t) {\n" + "\n".join(lines) + "\n}\n").child("cell", "t_sa")
    assert cell.attribute("cell_leakage_power") == "200"
    assert cell.child("ff").attribute("next_state") == "A|B_N"
    timing = cell.child("pin", "Y").child("timing")
    assert (timing.attribute("related_pin"), timing.attribute("timing_type")) == ("SAE", "rising_edge")
    assert cell.child("pin", "SAE").attribute("clock") == "true"
    assert cell.child("pin", "A").attribute("clock") is None
    assert cell.child("pin", "CLK").attribute("rise_capacitance") == "0.0015"
    assert cell.children("leakage_power")[0].attribute("when") == "A&!B_N&CLK&REF&SAE&Y"
    power = cell.child("pin", "CLK").child("internal_power")
    assert liberty.table(power.child("rise_power")) == ([], None, [pytest.approx(0.01)])
    _, _, values = liberty.table(timing.child("cell_rise"))
    assert [value for row in values for value in row] == pytest.approx([value for row in rows for value in row])

    # a point that no job measured
    probe.first["Y", False]["cell_fall"] = [0.1, 0.2, None, 0.4, 0.5]
    with pytest.raises(CharacterisationError, match=r"\(0, 2\)"):
        characterise.clock_cell_lines(view, TYPICAL, jobs + [cycle, leakage])


@pytest.mark.parametrize("table", [
    'rise_power (scalar) { values ("0.01, 0.02"); }',
    'rise_power (power_template_5x5) { values ("0.01"); }',
])
def test_table_without_index_that_is_no_scalar_fails(table):
    group = liberty.parse(f"library (t) {{ {table} }}").child("rise_power")
    with pytest.raises(liberty.LibertyError, match="scalar"):
        liberty.table(group)


def test_unknown_cell_fails(tmp_path, capsys):
    assert characterise.main(["--cell", "nocell", "--out", str(tmp_path)]) == 1
    assert "nocell is no cell" in capsys.readouterr().err
