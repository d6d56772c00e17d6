"""Tests of the column decision bench (benches/column.py)."""

import re
from pathlib import Path

import pytest

from benches import column
from benches.column import (CELL, EVERY_PAIR, PLANS, SAMPLES, Cell, Column, ColumnError, Decision, Plan, amplifier_decision,
                            deck, figures, judge, measure_name, rail_load, read_loads, read_log)

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests/cases"
LOADS = CASES / "column_loads.lib"
VDD = 1.2


# Plans and timing

def test_every_pair_plan_takes_every_ordered_pair_of_states_once():
    sequence = EVERY_PAIR.sequence
    pairs = list(zip(sequence, sequence[1:]))
    assert sorted(pairs) == sorted((first, second) for first in ("00", "01", "10", "11") for second in ("00", "01", "10", "11"))


@pytest.mark.parametrize("plan", PLANS.values())
def test_first_cycle_and_the_cycle_after_the_pause_turn_one_leg_on_in_every_cell(plan):
    for cell in {cell for each in plan.columns for cell in each.cells}:
        assert cell.legs(plan.sequence[0]) == 1
        assert cell.legs(plan.sequence[plan.pause_before]) == 1
    assert 1 < plan.pause_before < len(plan.sequence)


@pytest.mark.parametrize("plan", PLANS.values())
def test_d_changes_only_while_clk_is_low(plan):
    edge = plan.timing.edge
    for cycle in range(1, len(plan.sequence)):
        assert plan.fall(cycle - 1) + edge < plan.change(cycle)
        assert plan.change(cycle) + edge < plan.rise(cycle)


def test_pause_lengthens_only_the_low_time_before_its_cycle():
    plan, timing = EVERY_PAIR, EVERY_PAIR.timing
    period = timing.low + timing.high
    assert plan.rise(plan.pause_before) - plan.rise(plan.pause_before - 1) == pytest.approx(period + timing.pause)
    assert plan.rise(plan.pause_before + 1) - plan.rise(plan.pause_before) == pytest.approx(period)
    assert plan.stop > plan.fall(len(plan.sequence) - 1)


def test_every_pair_plan_holds_both_kinds_of_cell_and_both_rail_loads():
    found = EVERY_PAIR.columns
    sizes = sorted(len(each.cells) for each in found)
    assert sizes[0] == 1 and sizes[-1] == 8
    eight = next(each for each in found if len(each.cells) == 8)
    assert sum(cell.own_driver for cell in eight.cells) == 4
    assert {cell.heavy_y for cell in eight.cells} == {False, True}
    assert {each.heavy_rails for each in found} == {False, True}
    assert {cell.own_driver for each in found if each.heavy_rails for cell in each.cells} == {False, True}


def test_samples_plan_takes_two_whole_columns_of_both_kinds_on_both_rail_loads():
    found = SAMPLES.columns
    assert [len(each.cells) for each in found] == [8, 8]
    assert sorted(each.heavy_rails for each in found) == [False, True]
    for each in found:
        assert sum(cell.own_driver for cell in each.cells) == 4


def test_samples_plan_turns_one_own_leg_on_from_either_previous_y():
    own = Cell(True, False)
    sequence = SAMPLES.sequence
    previous = {own.legs(sequence[cycle - 1]) > 0 for cycle in range(1, len(sequence)) if own.legs(sequence[cycle]) == 1}
    assert previous == {False, True}
    assert any(own.legs(state) == 0 for state in sequence)


# Loads from the Liberty

def test_loads_are_read_in_femtofarads():
    loads = read_loads(LOADS)
    assert (loads.x, loads.x_n, loads.y) == pytest.approx((200.0, 150.0, 250.0))
    assert loads.pins[CELL, "B_N"] == pytest.approx(2.0)
    assert loads.pins["cl_satim_1", "REF"] == pytest.approx(3.0)


@pytest.mark.parametrize("old, new, words", [
    ("max_capacitance : 0.15;", "", "X_N has no max_capacitance"),
    ("max_capacitance : 0.25;", "max_capacitance : 0.2x5;", "unreadable max_capacitance"),
    ("max_capacitance : 0.25;", "max_capacitance : 0;", "is no capacitance"),
    ("capacitance : 0.003;", "capacitance : nan;", "is no capacitance"),
    ("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);", r"\(1, pf\) is read"),
    ("cell (cl_satim_1) {", "cell (cl_satim_2) {", "cell \\(cl_satim_1\\)"),
    ("  }\n}\n", "  }\n", "ends inside a group"),
])
def test_missing_or_garbled_liberty_fails(tmp_path, old, new, words):
    text = LOADS.read_text()
    assert old in text
    (tmp_path / "loads.lib").write_text(text.replace(old, new))
    with pytest.raises(ColumnError, match=words):
        read_loads(tmp_path / "loads.lib")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(ColumnError, match="no Liberty file"):
        read_loads(tmp_path / "clsense_nokit.lib")


def test_light_rail_takes_wire_for_each_pin():
    assert rail_load(200.0, [1.0, 1.0, 3.0], False) == pytest.approx(3 * column.WIRE_FF)


def test_heavy_rail_takes_the_rest_of_the_drivers_limit():
    assert rail_load(200.0, [1.0, 1.0, 3.0], True) == pytest.approx(195.0)
    assert rail_load(200.0, [199.99], True) == pytest.approx(0.01)


@pytest.mark.parametrize("pins", [[200.0], [150.0, 50.01]])
def test_pins_at_or_past_the_drivers_limit_fail(pins):
    with pytest.raises(ColumnError, match="more than the driver's max_capacitance"):
        rail_load(200.0, pins, True)


# Deck

def rail_capacitor(text, name):
    found = re.search(rf"(?m)^c{name} {name} 0 (\S+)f$", text)
    assert found, f"no capacitor on {name}"
    return float(found.group(1))


def test_deck_loads_heavy_rails_to_the_liberty_limit():
    loads = read_loads(LOADS)
    text = deck("header.spice", "cells.spice", VDD, loads)
    assert rail_capacitor(text, "one_own_max_a") == pytest.approx(200.0 - 1.0)
    assert rail_capacitor(text, "one_own_max_b_n") == pytest.approx(150.0 - 2.0)
    assert rail_capacitor(text, "one_own_max_ref") == pytest.approx(200.0 - 0.5 - 3.0)
    assert rail_capacitor(text, "one_ref_max_ref") == pytest.approx(200.0 - 0.5 - 2.0 - 3.0)
    assert rail_capacitor(text, "eight_wire_ref") == pytest.approx(column.WIRE_FF * (8 + 4 + 1))
    assert rail_capacitor(text, "eight_wire_sae") == pytest.approx(column.WIRE_FF * 8)


def test_deck_ties_b_n_to_ref_or_to_its_own_driver():
    text = deck("header.spice", "cells.spice", VDD, read_loads(LOADS))
    assert re.search(rf"(?m)^xone_ref_wire_0 one_ref_wire_a one_ref_wire_ref one_ref_wire_clk one_ref_wire_ref .* {CELL}$", text)
    assert re.search(rf"(?m)^xone_own_max_0 one_own_max_a one_own_max_b_n one_own_max_clk one_own_max_ref .* {CELL}$", text)
    assert "xone_ref_wire_driver_b" not in text
    assert re.search(r"(?m)^xeight_wire_driver_ref vdd eight_wire_clk ", text)


def test_deck_drives_clk_and_d_through_kit_buffers_and_loads_y():
    loads = read_loads(LOADS)
    text = deck("header.spice", "cells.spice", VDD, loads)
    assert re.search(r"(?m)^xeight_wire_clock_buffer eight_wire_clk clk_in vdd 0 sg13g2_buf_4$", text)
    assert re.search(r"(?m)^xeight_wire_b_buffer eight_wire_db db_in vdd 0 sg13g2_buf_1$", text)
    assert re.search(r"(?m)^ceight_wire_y1 eight_wire_y1 0 250f$", text)
    assert re.search(rf"(?m)^ceight_wire_y0 eight_wire_y0 0 {column.LIGHT_Y_FF:g}f$", text)
    assert text.startswith(f"* {CELL}") and text.rstrip().endswith(".end")
    measures = re.findall(r"(?m)^\.meas tran (\w+) ", text)
    assert len(measures) == len(set(measures)) == 11 * len(EVERY_PAIR.sequence) * len(column.QUANTITIES)


def test_samples_deck_loads_the_heavy_column_and_measures_sixteen_cells():
    loads = read_loads(LOADS)
    text = deck("header.spice", "cells.spice", VDD, loads, SAMPLES)
    assert rail_capacitor(text, "eight_max_b_n") == pytest.approx(150.0 - 4 * 2.0)
    assert rail_capacitor(text, "eight_max_ref") == pytest.approx(200.0 - 8 * 0.5 - 4 * 2.0 - 3.0)
    assert rail_capacitor(text, "eight_wire_a") == pytest.approx(column.WIRE_FF * 8)
    assert not re.search(r"(?m)^ceight_\w+_y\d \S+ 0 250f$", text)
    measures = re.findall(r"(?m)^\.meas tran (\w+) ", text)
    assert len(measures) == len(set(measures)) == 16 * len(SAMPLES.sequence) * len(column.QUANTITIES)


# Log

ONE = Plan((Column("one", True, (Cell(True, False),)),), EVERY_PAIR.sequence, EVERY_PAIR.pause_before)


def log_for(levels, plan=ONE, vdd=VDD):
    """A log in which every cell decides as levels gives for each cycle (1, 0 or None for unresolved)."""
    lines = ["Circuit: column"]
    for each in plan.columns:
        for index, cell in enumerate(each.cells):
            for cycle, state in enumerate(plan.sequence):
                decided = levels(cell, cycle)
                outputs = {1: (vdd, 0.0), 0: (0.0, vdd), None: (vdd, vdd)}[decided]
                values = {"bl": vdd - 0.3, "bl_n": vdd - 0.3 + (0.1 if cell.legs(state) else -0.2),
                          "y": vdd * (decided or 0), "out1": outputs[0], "out2": outputs[1]}
                lines += [f"{measure_name(each, index, cycle, quantity)}  =  {values[quantity]:.6e}" for quantity in values]
    return "\n".join(lines) + "\n"


def right(cell, cycle):
    return int(cell.legs(ONE.sequence[cycle]) > 0)


def test_right_log_gives_every_decision_right():
    found = figures(judge(read_log(log_for(right), ONE), VDD, ONE), ONE)
    assert found == {"decision_right": 1, "wrong": 0, "single_leg_mv": pytest.approx(100.0), "wrong_one": 0}


def test_wrong_and_unresolved_decisions_are_counted():
    def levels(cell, cycle):
        return {0: 0, 12: None}.get(cycle, right(cell, cycle))

    found = figures(judge(read_log(log_for(levels), ONE), VDD, ONE), ONE)
    assert found["decision_right"] == 0
    assert found["wrong"] == found["wrong_one"] == 2


@pytest.mark.parametrize("edit, words", [
    (lambda log: "", "no one_0_0_bl"),
    (lambda log: re.sub(r"(?m)^one_0_16_out2 .*\n", "", log), "no one_0_16_out2"),
    (lambda log: log.replace("one_0_3_y  =  1", "one_0_3_y  =  x1"), "unreadable one_0_3_y"),
    (lambda log: re.sub(r"(?m)^(one_0_5_bl  =  ).*$", r"\1nan", log), "unreadable one_0_5_bl"),
    (lambda log: log + " .meas tran one_0_9_bl find v(xone_0.bl) when v(one_sae)=0.6 rise=10 failed!\n", "ngspice reported"),
    (lambda log: log + "doAnalyses: TRAN:  Timestep too small; time = 1.55e-07\n", "ngspice reported"),
])
def test_missing_or_garbled_log_fails(edit, words):
    with pytest.raises(ColumnError, match=words):
        read_log(edit(log_for(right)), ONE)


# Levels

@pytest.mark.parametrize("out1, out2, decided", [
    (0.81, 0.19, 1), (0.79, 0.19, None), (0.81, 0.21, None),
    (0.19, 0.81, 0), (0.21, 0.81, None), (0.19, 0.79, None),
    (0.9, 0.9, None), (0.1, 0.1, None),
])
def test_amplifier_is_resolved_only_past_both_levels(out1, out2, decided):
    assert amplifier_decision(out1 * VDD, out2 * VDD, VDD) == decided


@pytest.mark.parametrize("y, decided", [(0.51, 1), (0.49, 0)])
def test_y_is_read_at_half_the_supply(y, decided):
    each = Column("one", False, (Cell(False, False),))
    plan = Plan((each,), ONE.sequence, ONE.pause_before)
    values = {measure_name(each, 0, cycle, quantity): 0.0 for cycle in range(len(plan.sequence)) for quantity in column.QUANTITIES}
    values[measure_name(each, 0, 4, "y")] = y * VDD
    assert judge(values, VDD, plan)[4].y == decided


# Least one-leg differential

def decision(legs, diff, column_name="one"):
    return Decision(column_name, 0, 0, "00", int(legs > 0), legs, diff, 1, 1)


@pytest.mark.parametrize("order", [1, -1])
def test_least_one_leg_differential_in_both_orders(order):
    decisions = [decision(1, 0.110), decision(1, 0.095), decision(2, 0.050), decision(0, -0.300)][::order]
    assert figures(decisions, ONE)["single_leg_mv"] == pytest.approx(95.0)


def test_negative_one_leg_differential_is_the_least():
    assert figures([decision(1, 0.02), decision(1, -0.01)], ONE)["single_leg_mv"] == pytest.approx(-10.0)


@pytest.mark.parametrize("decisions, words", [([], "no decisions"), ([decision(2, 0.3), decision(0, -0.3)], "no one-leg cycle")])
def test_nothing_to_judge_fails(decisions, words):
    with pytest.raises(ColumnError, match=words):
        figures(decisions, ONE)


# Command

def fake_run(monkeypatch, log):
    decks = []

    def simulate(folder, text):
        decks.append(text)
        return log

    monkeypatch.setattr(column, "simulate", simulate)
    monkeypatch.setattr(column, "PLANS", {"every_pair": ONE, "samples": SAMPLES})
    return decks


def arguments(tmp_path):
    return ["--header", str(tmp_path / "header.spice"), "--netlist", str(tmp_path / "cells.spice"),
            "--dir", str(tmp_path / "run"), "--vdd", str(VDD), "--lib", str(LOADS)]


def test_command_prints_the_figures_and_keeps_the_decisions(tmp_path, capsys, monkeypatch):
    decks = fake_run(monkeypatch, log_for(right))
    assert column.main(arguments(tmp_path)) == 0
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))
    assert printed == {"decision_right": "1", "wrong": "0", "single_leg_mv": "100.0000", "wrong_one": "0"}
    assert len(decks) == 1 and f'.include "{tmp_path / "cells.spice"}"' in decks[0]
    assert len((tmp_path / "run/decisions.txt").read_text().splitlines()) == len(ONE.sequence) + 1


def test_unknown_plan_is_refused(tmp_path, capsys, monkeypatch):
    fake_run(monkeypatch, log_for(right))
    with pytest.raises(SystemExit):
        column.main(arguments(tmp_path) + ["--plan", "every_cycle"])


def test_failed_log_exits_non_zero_and_prints_no_figure(tmp_path, capsys, monkeypatch):
    fake_run(monkeypatch, "Error: no such vector one_0_0_bl\n")
    assert column.main(arguments(tmp_path)) == 1
    output = capsys.readouterr()
    assert "ngspice reported" in output.err and "decision_right" not in output.out


def test_failed_simulation_exits_non_zero(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(column, "PLANS", {"every_pair": ONE})
    (tmp_path / "header.spice").write_text(f".param vdd={VDD}\n.include nokit_models.lib\n")
    (tmp_path / "cells.spice").write_text("")
    assert column.main(arguments(tmp_path)) == 1
    assert "decision_right" not in capsys.readouterr().out
