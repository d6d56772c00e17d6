"""Tests of the result collection of blocks/pin_access, without OpenROAD."""

import importlib.util
import json
from pathlib import Path
from types import SimpleNamespace

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "blocks" / "pin_access" / "pin_access.py"
spec = importlib.util.spec_from_file_location("pin_access", SCRIPT)
pin_access = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pin_access)

PINS = {"cl_drv_1": ["D", "CLK", "X", "X_N"], "cl_drv_2": ["D", "CLK", "X", "X_N"]}


def result(offset, points=4):
    counts = {cell: {pin: {"points": points, "on_track": 2, "pattern": True} for pin in pins}
              for cell, pins in PINS.items()}
    return {"offset": offset, "openroad": "26Q2", "phase": 0.06, "gap": 9,
            "pins": PINS, "counts": counts, "errors": []}


def results(points=4):
    return {offset: result(offset, points) for offset in range(pin_access.OFFSETS)}


def write(path, text):
    path.write_text(text, encoding="utf-8")
    return path


# Collection

def test_rows_go_by_cell_offset_and_pin():
    rows, errors = pin_access.collect(results())
    assert errors == []
    assert len(rows) == 2 * pin_access.OFFSETS * 4
    assert [(row["cell"], row["offset"], row["pin"]) for row in rows[3:5]] == [
        ("cl_drv_1", 0, "X_N"), ("cl_drv_1", 1, "D")]
    assert pin_access.failed_pins(rows) == []


def test_zero_access_points_fail():
    runs = results()
    runs[5]["counts"]["cl_drv_2"]["CLK"]["points"] = 0
    rows, _ = pin_access.collect(runs)
    failures = pin_access.failed_pins(rows)
    assert [(row["cell"], row["offset"], row["pin"]) for row in failures] == [
        ("cl_drv_2", 5, "CLK")]


def test_one_access_point_passes():
    rows, _ = pin_access.collect(results(points=1))
    assert pin_access.failed_pins(rows) == []


def test_missing_pin_fails():
    runs = results()
    del runs[2]["counts"]["cl_drv_1"]["X_N"]
    with pytest.raises(pin_access.PinAccessError, match="offset 2 has no count of cl_drv_1/X_N"):
        pin_access.collect(runs)


def test_missing_offset_fails():
    runs = results()
    del runs[6]
    with pytest.raises(pin_access.PinAccessError, match="expected 0 to 6"):
        pin_access.collect(runs)


def test_pin_access_errors_are_kept():
    runs = results()
    runs[1]["counts"] = {}
    runs[1]["errors"] = ["[ERROR DRT-0073] No access point for cl_drv_2_1/D (cl_drv_2)."]
    assert pin_access.collect(runs) == ([], runs[1]["errors"])


# Result files

def test_result_file_reads_back(tmp_path):
    path = write(tmp_path / "result.json", json.dumps(result(3)))
    assert pin_access.read_result(path, 3) == result(3)


@pytest.mark.parametrize("text", [
    json.dumps(result(3))[:-40],
    "[]",
    json.dumps({**result(3), "counts": None}),
    json.dumps({**result(3), "pins": {"cl_drv_1": "D"}}),
])
def test_garbled_result_fails(tmp_path, text):
    path = write(tmp_path / "result.json", text)
    with pytest.raises(pin_access.PinAccessError, match="offset 3"):
        pin_access.read_result(path, 3)


def test_missing_result_fails(tmp_path):
    with pytest.raises(pin_access.PinAccessError, match="offset 3 wrote no result"):
        pin_access.read_result(tmp_path / "result.json", 3)


def test_result_of_another_offset_fails(tmp_path):
    path = write(tmp_path / "result.json", json.dumps(result(4)))
    with pytest.raises(pin_access.PinAccessError, match="for offset 4, not 3"):
        pin_access.read_result(path, 3)


def test_invalid_count_fails():
    runs = results()
    runs[0]["counts"]["cl_drv_2"]["X"]["points"] = "3"
    with pytest.raises(pin_access.PinAccessError, match="offset 0 cl_drv_2/X"):
        pin_access.collect(runs)


# Least count

@pytest.mark.parametrize("first, second", [(5, 3), (3, 5)])
def test_least_count(first, second):
    rows = [{"cell": "cl_drv_1", "offset": 0, "pin": "D", "points": first, "on_track": 1},
            {"cell": "cl_drv_1", "offset": 1, "pin": "D", "points": second, "on_track": 0}]
    assert pin_access.least_counts(rows) == {
        "cl_drv_1": {"least": 3, "at_least": 1, "off_track": 1, "pins": 2}}


# Rows in R0 and MX and abutted rows

KIT_PINS = {"sg13g2_a22oi_1": ["Y", "B1", "B2", "A2", "A1"], "sg13g2_xor2_1": ["B", "A", "X"],
            "sg13g2_and2_1": ["A", "B", "X"]}
PLAN = pin_access.row_plan(0)


def plan_row(name, offset=0):
    return next(row for row in pin_access.row_plan(offset) if row["name"] == name)


def row_result(row, offset, points=4):
    if row["arrangement"] == "apart":
        cells = list(PINS)
    else:
        ours = list(PINS) if row["order"] == "lef" else list(PINS)[::-1]
        cells = [row["kit"][0], *ours, row["kit"][1]]
    pins = {cell: PINS.get(cell, KIT_PINS.get(cell)) for cell in cells}
    counts = {cell: {pin: {"points": points, "on_track": 2, "pattern": True} for pin in names}
              for cell, names in pins.items()}
    return {"offset": offset, "openroad": "26Q2", "phase": 0.06,
            "gap": 9 if row["arrangement"] == "apart" else 0,
            "pins": pins, "counts": counts, "errors": [], "row": row["name"],
            "arrangement": row["arrangement"], "orientation": row["orientation"],
            "row_y": round(row["number"] * 3.78, 2),
            "row_phase": round(-row["number"] * 0.06 % 0.48, 2), "cells": cells}


def row_results(points=4):
    runs = {}
    for offset in range(pin_access.OFFSETS):
        for row in pin_access.row_plan(offset):
            runs.setdefault(row["name"], {})[offset] = row_result(row, offset, points)
    return runs


def failures(runs):
    rows, errors = pin_access.collect_rows(PLAN, runs)
    assert errors == []
    return [pin_access.failure_line(row) for row in pin_access.failed_pins(rows)]


def test_row_plan_covers_both_orientations_and_every_row_phase():
    plan = pin_access.row_plan(3)
    assert [row["name"] for row in plan] == [row["name"] for row in PLAN]
    assert len({row["name"] for row in plan}) == len(plan)
    assert [(row["orientation"], row["number"]) for row in plan
            if row["arrangement"] == "apart"] == [
        (orientation, number) for orientation in ("R0", "MX") for number in range(1, 9)]
    assert [(row["arrangement"], row["orientation"], row["number"]) for row in plan
            if row["arrangement"] != "apart"] == [
        ("abutted 1", "R0", 4), ("abutted 1", "MX", 5),
        ("abutted 2", "R0", 4), ("abutted 2", "MX", 5)]


def test_rows_are_marked_with_their_row():
    rows, errors = pin_access.collect_rows(PLAN, row_results())
    assert errors == []
    apart = 16 * pin_access.OFFSETS * 8
    abutted = 4 * pin_access.OFFSETS * 16
    assert len(rows) == apart + abutted
    mx = [row for row in rows if row["row"] == "apart_MX_2"]
    assert {(row["orientation"], row["row_phase"]) for row in mx} == {("MX", 0.36)}
    assert pin_access.failed_pins(rows) == []


def test_zero_access_points_in_an_mx_row_fail():
    runs = row_results()
    runs["apart_MX_2"][4]["counts"]["cl_drv_1"]["D"]["points"] = 0
    assert failures(runs) == [
        "cl_drv_1 pin D has no access point in the MX row at y phase 0.36 at offset 4"]


def test_zero_access_points_of_a_kit_pin_in_an_abutted_row_fail():
    runs = row_results()
    runs["abutted_1_MX"][2]["counts"]["sg13g2_xor2_1"]["A"]["points"] = 0
    assert failures(runs) == [
        "sg13g2_xor2_1 pin A has no access point in the abutted row 1 in MX at offset 2"]


def test_no_access_pattern_in_an_abutted_row_fails():
    runs = row_results()
    runs["abutted_2_R0"][6]["counts"]["cl_drv_2"]["CLK"]["pattern"] = False
    assert failures(runs) == [
        "cl_drv_2 pin CLK has no access pattern in the abutted row 2 in R0 at offset 6"]


def test_least_healthy_count_passes():
    rows, _ = pin_access.collect_rows(PLAN, row_results(points=3))
    assert pin_access.failed_pins(rows) == []
    assert set(pin_access.least_per_pin(rows).values()) == {3}


@pytest.mark.parametrize("first, second", [(5, 3), (3, 5)])
def test_least_count_per_pin_over_orientations(first, second):
    runs = row_results(points=9)
    runs["apart_R0_1"][2]["counts"]["cl_drv_1"]["X"]["points"] = first
    runs["apart_MX_8"][6]["counts"]["cl_drv_1"]["X"]["points"] = second
    runs["abutted_1_MX"][0]["counts"]["cl_drv_2"]["D"]["points"] = first
    runs["abutted_2_MX"][0]["counts"]["cl_drv_2"]["D"]["points"] = second
    rows, _ = pin_access.collect_rows(PLAN, runs)
    least = pin_access.least_per_pin(rows)
    assert least["cl_drv_1", "X"] == 3
    assert least["cl_drv_2", "D"] == 3
    assert least["cl_drv_1", "D"] == 9


@pytest.mark.parametrize("first, second", [(6, 4), (4, 6)])
def test_least_count_per_pin(first, second):
    rows = [{"cell": "cl_drv_2", "pin": "X", "points": first},
            {"cell": "cl_drv_2", "pin": "X_N", "points": 7},
            {"cell": "cl_drv_2", "pin": "X", "points": second}]
    assert pin_access.least_per_pin(rows) == {("cl_drv_2", "X"): 4, ("cl_drv_2", "X_N"): 7}


def test_missing_mx_row_fails():
    runs = row_results()
    del runs["apart_MX_5"]
    with pytest.raises(pin_access.PinAccessError, match=r"missing \['apart_MX_5'\]"):
        pin_access.collect_rows(PLAN, runs)


def test_missing_offset_of_an_abutted_row_fails():
    runs = row_results()
    del runs["abutted_2_MX"][3]
    with pytest.raises(pin_access.PinAccessError, match="row abutted_2_MX: .*expected 0 to 6"):
        pin_access.collect_rows(PLAN, runs)


def test_missing_kit_count_in_an_abutted_row_fails():
    runs = row_results()
    del runs["abutted_1_MX"][0]["counts"]["sg13g2_xor2_1"]["A"]
    with pytest.raises(pin_access.PinAccessError,
                       match="row abutted_1_MX: offset 0 has no count of sg13g2_xor2_1/A"):
        pin_access.collect_rows(PLAN, runs)


def test_abutted_row_in_another_order_fails():
    runs = row_results()
    runs["abutted_1_R0"][5]["cells"].reverse()
    with pytest.raises(pin_access.PinAccessError, match="row abutted_1_R0 at offset 5"):
        pin_access.collect_rows(PLAN, runs)


def test_row_apart_at_another_phase_fails():
    runs = row_results()
    runs["apart_R0_4"][2]["row_phase"] = 0.12
    with pytest.raises(pin_access.PinAccessError, match="apart_R0_4 lies at other y phases"):
        pin_access.collect_rows(PLAN, runs)


def test_rows_apart_without_every_phase_fail():
    runs = row_results()
    for result in runs["apart_MX_1"].values():
        result["row_phase"] = 0.36
    with pytest.raises(pin_access.PinAccessError, match="MX rows apart lie at 7 y phases"):
        pin_access.collect_rows(PLAN, runs)


def test_pin_access_errors_of_an_mx_row_are_kept():
    runs = row_results()
    runs["apart_MX_1"][1]["counts"] = {}
    runs["apart_MX_1"][1]["errors"] = ["[ERROR DRT-0073] No access point for cl_drv_1_1/CLK."]
    assert pin_access.collect_rows(PLAN, runs) == (
        [], ["MX row at y phase 0.42: [ERROR DRT-0073] No access point for cl_drv_1_1/CLK."])


# Row result files

@pytest.mark.parametrize("name", ["apart_MX_3", "abutted_2_MX"])
def test_row_result_reads_back(tmp_path, name):
    row = plan_row(name, 3)
    path = write(tmp_path / f"{name}.json", json.dumps(row_result(row, 3)))
    assert pin_access.read_row_result(path, 3, row) == row_result(row, 3)


@pytest.mark.parametrize("name", ["apart_MX_3", "abutted_2_MX"])
@pytest.mark.parametrize("field, value", [
    ("row", None),
    ("orientation", "R0"),
    ("row", "apart_R0_1"),
    ("row_phase", "0.30"),
    ("cells", ["cl_drv_1"]),
    ("cells", ["cl_drv_1", "cl_drv_1", "cl_drv_2"]),
])
def test_garbled_row_result_fails(tmp_path, name, field, value):
    row = plan_row(name, 3)
    result = row_result(row, 3)
    if value is None:
        del result[field]
    else:
        result[field] = value
    path = write(tmp_path / f"{name}.json", json.dumps(result))
    with pytest.raises(pin_access.PinAccessError, match="offset 3"):
        pin_access.read_row_result(path, 3, row)


def test_truncated_abutted_row_result_fails(tmp_path):
    row = plan_row("abutted_1_R0", 3)
    path = write(tmp_path / "abutted_1_R0.json", json.dumps(row_result(row, 3))[:-60])
    with pytest.raises(pin_access.PinAccessError, match="cannot read the result"):
        pin_access.read_row_result(path, 3, row)


def write_runs(work, skip=()):
    for offset in range(pin_access.OFFSETS):
        folder = work / f"offset_{offset}"
        folder.mkdir(parents=True, exist_ok=True)
        for row in pin_access.row_plan(offset):
            if (row["name"], offset) not in skip:
                write(folder / f"{row['name']}.json", json.dumps(row_result(row, offset)))


def test_runs_read_back(tmp_path):
    write_runs(tmp_path)
    statuses = dict.fromkeys(range(pin_access.OFFSETS), 0)
    arguments = SimpleNamespace(work=str(tmp_path))
    assert pin_access.read_runs(arguments, statuses) == row_results()


@pytest.mark.parametrize("name", ["apart_MX_7", "abutted_2_R0"])
def test_run_without_a_row_result_fails(tmp_path, name):
    write_runs(tmp_path, skip={(name, 4)})
    statuses = dict.fromkeys(range(pin_access.OFFSETS), 0)
    arguments = SimpleNamespace(work=str(tmp_path))
    with pytest.raises(pin_access.PinAccessError, match=f"offset 4 wrote no result .*{name}"):
        pin_access.read_runs(arguments, statuses)


# Report

def report(runs):
    rows, errors = pin_access.collect_rows(PLAN, runs)
    arguments = SimpleNamespace(lefs=[])
    setup = pin_access.report_setup(arguments, "24bd8b8", 0, PLAN, runs)
    return pin_access.format_report({**setup, "command": "make pin_access"}, rows, errors)


def test_report_has_mx_rows_abutted_rows_and_least_per_pin():
    runs = row_results()
    runs["apart_MX_3"][5]["counts"]["cl_drv_2"]["X_N"]["points"] = 3
    text = report(runs)
    lines = text.splitlines()
    assert lines[0] == "Generated by `make pin_access`, do not edit."
    assert "Cells apart in MX rows, access points/on track by y phase (um)" in lines
    assert "Abutted rows, least access points over the offsets" in lines
    assert "meet every y phase except 0.00 in R0 and 0.42 in MX." in " ".join(lines)
    assert any(line.split() == ["cl_drv_2", "X_N", "4", "3", "4", "3"] for line in lines)
    assert lines[-1] == "Result: every signal pin has access points and an access pattern."


def test_report_names_a_kit_pin_without_access():
    runs = row_results()
    runs["abutted_2_MX"][1]["counts"]["sg13g2_and2_1"]["X"]["points"] = 0
    lines = report(runs).splitlines()
    assert "sg13g2_and2_1 pin X has no access point in the abutted row 2 in MX at offset 1" in lines
    assert lines[-1].startswith("Result: FAIL, 1 signal pins")
