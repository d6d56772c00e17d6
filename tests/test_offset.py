"""Tests of the offset bench, and of the offset rows' budget against the sense voltage."""

import importlib.util
import re
import tomllib
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests/cases"
CONFIG = REPO / "signoff/clsense.toml"
SCHEMATIC = REPO / "cells/cl_sa_or2_1/cl_sa_or2_1.spice"

specification = importlib.util.spec_from_file_location("offset", REPO / "benches/offset.py")
offset = importlib.util.module_from_spec(specification)
specification.loader.exec_module(offset)

VDD = 1.2
LAST_STEP_MV = 2 * offset.SEARCH_MV / 2 ** offset.STEPS


# Budget

def offset_rows(config):
    return {row["statistic"]: row for row in config.get("spec", []) if row.get("figure") == "offset.offset_mv"}


def test_offset_rows_and_noise_margin_fit_within_the_sense_voltage():
    text = CONFIG.read_text()
    config = tomllib.loads(text)
    rows = offset_rows(config)
    assert set(rows) == {"mean", "sigma"}, "one mean and one sigma row on offset.offset_mv"
    for row in rows.values():
        assert row["samples"] >= 30 and row["unit"] == "mV"
    mean, sigma = rows["mean"], rows["sigma"]
    assert mean["min"] < 0 < mean["max"]
    assert sorted(mean["corners"]) == sorted(sigma["corners"])

    senses = [row["min"] for row in config["spec"] if row.get("figure") == "sense.sense_mv" and "min" in row]
    assert senses, "no sense row with a min, which states the sense voltage"
    margin = re.search(r"noise margin of ([0-9.]+) mV", text)
    assert margin, "the comment beside the offset rows states no noise margin"

    worst_mean = max(-mean["min"], mean["max"])
    assert worst_mean + 4 * sigma["max"] + float(margin.group(1)) <= min(senses)


# Netlist

def test_probe_netlist_adds_both_bit_lines_as_ports():
    text = offset.probe_netlist(SCHEMATIC.read_text())
    assert re.search(r"(?m)^\.subckt cl_sa_or2_1 A B_N CLK REF SAE Y VDD VSS BL BL_N$", text)
    assert text.count("\n") == SCHEMATIC.read_text().count("\n")


def test_probe_netlist_puts_the_ports_before_parameters_and_ignores_case():
    text = ".subckt cl_sa_or2_1 a y vdd vss params: w=1\nm1 bl a bl_n vss nch\n.ends\n"
    assert offset.probe_netlist(text).split("\n")[0] == ".subckt cl_sa_or2_1 a y vdd vss BL BL_N params: w=1"


@pytest.mark.parametrize("text, words", [
    (".subckt cl_sa_or2_1 A Y\nm1 BL A x VSS nch\n.ends\n", "no net BL_N"),
    (".subckt cl_sa_or2_1 A Y\nm1 BLX A BL_N VSS nch\n.ends\n", "no net BL"),
    (".subckt cl_sa_or2_1 A Y BL\nm1 BL A BL_N VSS nch\n.ends\n", "already a port"),
    (".subckt cl_sa_or2_1 A Y\nm1 BL A BL_N VSS nch\n", "no .ends"),
    (".subckt cl_sa_or2_1 A\n+ Y\nm1 BL A BL_N VSS nch\n.ends\n", "continued"),
    (".subckt other A Y\nm1 BL A BL_N VSS nch\n.ends\n", "holds 0 subcircuits"),
    (".subckt cl_sa_or2_1 A\nm1 BL A BL_N VSS nch\n.ends\n.subckt cl_sa_or2_1 A\n.ends\n", "holds 2 subcircuits"),
])
def test_probe_netlist_refuses_a_netlist_it_cannot_probe(text, words):
    with pytest.raises(offset.OffsetError, match=words):
        offset.probe_netlist(text)


# Log of the search

def search_log(flip_high, flip_low, vdd=VDD, steps=offset.STEPS):
    """The records that the deck echoes for an ideal amplifier with these flip points in mV."""
    search = offset.SEARCH_MV / 1000
    bounds = {"high": [-search, search], "low": [-search, search]}
    lines = []
    for number in range(-2, steps):
        inputs = {}
        for state in bounds:
            low, high = bounds[state]
            inputs[state] = {-2: high, -1: low}.get(number, (low + high) / 2)
        decided = {"high": inputs["high"] > flip_high / 1000, "low": inputs["low"] > flip_low / 1000}
        levels = [vdd, vdd * decided["high"], 0.0, vdd * decided["low"]]
        lines.append(f"offset_step {number} {inputs['high']:.6g} {inputs['low']:.6g} " + " ".join(f"{level:.6g}" for level in levels))
        if number >= 0:
            for state in bounds:
                bounds[state] = [bounds[state][0], inputs[state]] if decided[state] else [inputs[state], bounds[state][1]]
    return "Circuit: offset search\n" + "\n".join(lines) + "\n"


def test_search_log_gives_both_flip_points():
    found = offset.replay(offset.read_steps(search_log(12.3, -31.7)), VDD)
    assert found["high"] == pytest.approx(12.3, abs=LAST_STEP_MV)
    assert found["low"] == pytest.approx(-31.7, abs=LAST_STEP_MV)


@pytest.mark.parametrize("edit, words", [
    (lambda log: "", "0 search records"),
    (lambda log: log.replace("offset_step 5 ", "offset_step 5 x"), "unreadable"),
    (lambda log: re.sub(r"(?m)^offset_step 7 (\S+)", r"offset_step 7 nan", log), "unreadable"),
    (lambda log: re.sub(rf"(?m)^offset_step {offset.STEPS - 1} .*\n", "", log), f"{offset.STEPS + 1} search records"),
    (lambda log: re.sub(r"(?m)^(offset_step 3 .*) \S+$", r"\1", log), f"{offset.STEPS + 1} search records"),
    (lambda log: log.replace("offset_step 4 ", "offset_step 6 ", 1), "in order"),
    (lambda log: re.sub(r"(?m)^offset_step 2 (\S+)", r"offset_step 2 0.0123", log), "the search asks for"),
    (lambda log: log + "Error: measure  y3  find(AT) : out of interval\n", "ngspice reported"),
    (lambda log: log + " meas tran y1 find v(y) at=5n failed!\n", "ngspice reported"),
    (lambda log: log + "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", "ngspice reported"),
])
def test_garbled_or_missing_log_fails(edit, words):
    with pytest.raises(offset.OffsetError, match=words):
        offset.replay(offset.read_steps(edit(search_log(12.3, -31.7))), VDD)


def test_failed_preset_fails():
    log = re.sub(r"(?m)^(offset_step 3 \S+ \S+ \S+ \S+) \S+", r"\1 1.2", search_log(5.0, 5.0))
    with pytest.raises(offset.OffsetError, match="preset"):
        offset.replay(offset.read_steps(log), VDD)


@pytest.mark.parametrize("flip_high, flip_low, worse", [(12.5, -30.0, -30.0), (-30.0, 12.5, -30.0), (30.0, -12.5, 30.0), (-12.5, 30.0, 30.0)])
def test_worse_state_is_the_one_farther_from_zero(flip_high, flip_low, worse):
    found = offset.replay(offset.read_steps(search_log(flip_high, flip_low)), VDD)
    assert offset.worse(found) == pytest.approx(worse, abs=LAST_STEP_MV)


# Runs of the deck on an ideal comparator

def comparator(folder, flip_high_mv, flip_low_mv):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "cells.spice"
    netlist.write_text((CASES / "offset_comparator.spice").read_text().replace(
        ".param flip_high=0 flip_low=0", f".param flip_high={flip_high_mv / 1000} flip_low={flip_low_mv / 1000}"))
    header = folder / "header.spice"
    header.write_text(f".param vdd={VDD}\n")
    return ["--header", str(header), "--netlist", str(netlist), "--dir", str(folder / "run"), "--vdd", str(VDD)]


def printed(output):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}


@pytest.mark.parametrize("flip_high, flip_low", [(12.5, -30.0), (-30.0, 12.5)])
def test_both_previous_states_in_both_orders(tmp_path, capsys, flip_high, flip_low):
    assert offset.main(comparator(tmp_path, flip_high, flip_low)) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["offset_from_high_mv"] == pytest.approx(flip_high, abs=LAST_STEP_MV)
    assert figures["offset_from_low_mv"] == pytest.approx(flip_low, abs=LAST_STEP_MV)
    assert figures["offset_mv"] == pytest.approx(-30.0, abs=LAST_STEP_MV)
    assert figures["offset_centre_mv"] == pytest.approx(-8.75, abs=LAST_STEP_MV)


@pytest.mark.parametrize("sign", [1, -1])
def test_flip_just_inside_the_search_range_is_found(tmp_path, capsys, sign):
    flip = sign * (offset.SEARCH_MV - 2 * LAST_STEP_MV)
    assert offset.main(comparator(tmp_path, flip, flip)) == 0
    assert printed(capsys.readouterr().out)["offset_mv"] == pytest.approx(flip, abs=LAST_STEP_MV)


@pytest.mark.parametrize("sign, words", [(1, "above the search range"), (-1, "below the search range")])
def test_flip_just_outside_the_search_range_fails(tmp_path, capsys, sign, words):
    flip = sign * (offset.SEARCH_MV + 2 * LAST_STEP_MV)
    assert offset.main(comparator(tmp_path, flip, 0.0)) == 1
    output = capsys.readouterr()
    assert words in output.err
    assert "offset_mv" not in output.out


def test_failed_simulation_exits_non_zero(tmp_path, capsys):
    arguments = comparator(tmp_path, 0.0, 0.0)
    Path(arguments[1]).write_text(f".param vdd={VDD}\n.include nokit_models.lib\n")
    assert offset.main(arguments) == 1
    assert "offset_mv" not in capsys.readouterr().out


# Repeat of a stalled run

STALLED = 'doAnalyses: TRAN:  Timestep too small; time = 2.48501e-07, timestep = 1.25e-20: trouble with node "xdut.tail"\n'


def fake_simulations(monkeypatch, logs):
    decks = []

    def simulate(folder, name, text):
        decks.append(text)
        return logs[len(decks) - 1]

    monkeypatch.setattr(offset, "simulate", simulate)
    return decks


def test_stalled_run_is_repeated_once_with_the_fallback_options(tmp_path, monkeypatch):
    decks = fake_simulations(monkeypatch, [STALLED, search_log(12.3, -31.7)])
    found = offset.run(tmp_path / "header.spice", SCHEMATIC, tmp_path, VDD)
    assert found["low"] == pytest.approx(-31.7, abs=LAST_STEP_MV)
    assert len(decks) == 2
    assert offset.FALLBACK_OPTIONS not in decks[0] and offset.FALLBACK_OPTIONS in decks[1]


@pytest.mark.parametrize("logs, count", [([STALLED, STALLED], 2), (["Error: no such vector y1\n", ""], 1)])
def test_run_that_fails_again_or_otherwise_fails(tmp_path, monkeypatch, logs, count):
    decks = fake_simulations(monkeypatch, logs)
    with pytest.raises(offset.OffsetError, match="ngspice reported"):
        offset.run(tmp_path / "header.spice", SCHEMATIC, tmp_path, VDD)
    assert len(decks) == count


# Second method

def test_staircase_finds_both_flip_points_of_an_ideal_comparator(tmp_path, capsys, monkeypatch):
    monkeypatch.syspath_prepend(str(REPO / "benches"))
    import offset_ramp

    monkeypatch.setattr(offset_ramp, "RANGE_MV", 20.0)
    comparator(tmp_path, -10.1, -13.9)
    assert offset_ramp.main([str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["ramp_from_high_mv"] == pytest.approx(-10.1, abs=offset_ramp.STAIR_MV / 2)
    assert figures["ramp_from_low_mv"] == pytest.approx(-13.9, abs=offset_ramp.STAIR_MV / 2)
    assert figures["ramp_changes_up"] > 1
    assert figures["apart_mv"] <= offset_ramp.AGREEMENT_MV
