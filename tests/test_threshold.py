"""Tests of clsense.threshold, and of the committed study against the configuration and Liberty."""

import math
import tomllib
from pathlib import Path

import pytest

from clsense import liberty, threshold
from clsense.characterise import read_configuration
from clsense.threshold import (Device, ThresholdError, constant_current, corner_name, extrapolated, highest,
                               reduced_supply, schematic_devices, slower_temperature, sweep_thresholds)

REPO = Path(__file__).resolve().parent.parent
STUDY = {"current_per_square": 100e-9, "drain": 0.05}
NMOS = Device("sg13_lv_nmos", 1.0, 0.13)
PMOS = Device("sg13_lv_pmos", 1.0, 0.13)


def subthreshold(threshold, target, points=1201, step=0.001, slope=0.04):
    """Gate voltages and an exponential current that passes target at threshold."""
    gate = [k * step for k in range(points)]
    return gate, [target * math.exp((v - threshold) / slope) for v in gate]


# Constant-current threshold

def test_exponential_curve_gives_its_threshold():
    gate, current = subthreshold(0.4567, 1e-6)
    assert constant_current(gate, current, 1e-6) == pytest.approx(0.4567, abs=1e-6)


def test_curve_that_just_reaches_the_current():
    gate, current = subthreshold(1.2, 1e-6)
    assert current[-1] == pytest.approx(1e-6)
    current[-1] = 1e-6
    assert constant_current(gate, current, 1e-6) == pytest.approx(1.2, abs=1e-9)


def test_curve_that_never_reaches_the_current_fails():
    gate, current = subthreshold(1.2, 1e-6)
    current[-1] = 0.999e-6
    with pytest.raises(ThresholdError, match="never reaches"):
        constant_current(gate, current, 1e-6)


def test_curve_already_past_the_current_fails():
    gate, current = subthreshold(-0.001, 1e-6)
    with pytest.raises(ThresholdError, match="first gate voltage"):
        constant_current(gate, current, 1e-6)


def test_linear_interpolation_from_zero_current():
    assert constant_current([0.0, 0.1, 0.2], [0.0, 0.0, 2e-6], 1e-6) == pytest.approx(0.15)


# Extrapolation at peak transconductance

def test_extrapolation_of_a_linear_region_curve():
    # zero up to the threshold plus half the drain voltage, then a slope that degrades
    threshold, drain, slope = 0.5, 0.05, 1e-4
    start = threshold + drain / 2
    gate = [k * 0.001 for k in range(1201)]
    current = [0.0 if v <= start else slope * (v - start) if v <= 0.8
               else slope * (0.8 - start) + 0.5 * slope * (v - 0.8) for v in gate]
    assert extrapolated(gate, current, drain) == pytest.approx(threshold, abs=1e-6)


def test_extrapolation_of_a_flat_curve_fails():
    with pytest.raises(ThresholdError):
        extrapolated([0.0, 0.1, 0.2, 0.3], [1e-9] * 4, 0.05)


# Picks

def test_highest_in_both_orders():
    assert highest({"a": 0.55, "b": 0.57}) == ("b", 0.57)
    assert highest({"b": 0.57, "a": 0.55}) == ("b", 0.57)


def test_highest_of_nothing_fails():
    with pytest.raises(ThresholdError):
        highest({})


def test_slower_temperature_in_both_orders():
    assert slower_temperature({-40: {"x": 2.9, "y": 1.7}, 125: {"x": 1.4, "y": 0.9}}) == -40
    assert slower_temperature({125: {"x": 1.4, "y": 3.0}, -40: {"x": 2.9, "y": 1.7}}) == 125


@pytest.mark.parametrize("threshold, supply", [(0.57, 0.77), (0.5694, 0.77), (0.5701, 0.78)])
def test_supply_rounds_up_to_ten_millivolts(threshold, supply):
    assert reduced_supply(threshold, 0.2, 0.01) == supply


@pytest.mark.parametrize("role, vdd, temperature, name", [
    ("typ", 0.77, 25, "typ_0p77V_25C"), ("slow", 0.693, -40, "slow_0p693V_m40C"),
    ("slow", 1.08, 125, "slow_1p08V_125C"), ("fast", 1.32, -40, "fast_1p32V_m40C")])
def test_corner_names_follow_the_kit(role, vdd, temperature, name):
    assert corner_name(role, vdd, temperature) == name


# Inputs

def test_schematic_devices(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("* XN1 a b c d sg13_lv_nmos w=9u l=9u\n"
                    "XN1 y a VSS VSS sg13_lv_nmos w=0.50u l=0.13u\n"
                    "XN2 y b VSS VSS sg13_lv_nmos w=0.50u l=0.13u\n"
                    "XP1 y a VDD VDD sg13_lv_pmos w=0.84u l=0.13u\n")
    assert schematic_devices([path]) == {Device("sg13_lv_nmos", 0.5, 0.13), Device("sg13_lv_pmos", 0.84, 0.13)}


def test_schematic_device_without_a_size_fails(tmp_path):
    path = tmp_path / "cell.spice"
    path.write_text("XN1 y a VSS VSS sg13_lv_nmos w=0.50u\n")
    with pytest.raises(ThresholdError, match="without w and l"):
        schematic_devices([path])


def write_sweeps(folder, n_text=None, p_text=None):
    gate = [k * 0.001 for k in range(1201)]
    n_rows = [f"{v:.6e} {-1e-7 / 0.13 * math.exp((v - 0.45) / 0.04):.6e}" for v in gate]
    p_rows = [f"{-v:.6e} {1e-7 / 0.13 * math.exp((v - 0.47) / 0.04):.6e}" for v in reversed(gate)]
    (folder / "sweep_n.txt").write_text(n_text if n_text is not None else
                                        "\n".join([f"v-sweep i(vd{NMOS.node})"] + n_rows) + "\n")
    (folder / "sweep_p.txt").write_text(p_text if p_text is not None else
                                        "\n".join([f"v-sweep i(vd{PMOS.node})"] + p_rows) + "\n")


def test_sweeps_give_both_thresholds(tmp_path):
    write_sweeps(tmp_path)
    found, _ = sweep_thresholds(STUDY, [NMOS, PMOS], tmp_path)
    assert found[NMOS] == pytest.approx(0.45, abs=1e-5)
    assert found[PMOS] == pytest.approx(0.47, abs=1e-5)


@pytest.mark.parametrize("text", ["v-sweep i(vdn_1_0p13)\n0.0 -1e-15\n0.001 garbled\n",
                                  "v-sweep i(vdn_1_0p13)\n0.0 -1e-15 2.0\n0.001 -1e-15\n",
                                  "time i(vdn_1_0p13)\n0.0 -1e-15\n0.001 -1e-15\n",
                                  "v-sweep i(vdother)\n0.0 -1e-15\n0.001 -1e-15\n",
                                  ""])
def test_garbled_sweep_fails(tmp_path, text):
    write_sweeps(tmp_path, n_text=text)
    with pytest.raises(ThresholdError):
        sweep_thresholds(STUDY, [NMOS, PMOS], tmp_path)


def test_missing_sweep_fails(tmp_path):
    write_sweeps(tmp_path)
    (tmp_path / "sweep_p.txt").unlink()
    with pytest.raises(ThresholdError, match="no waveform file"):
        sweep_thresholds(STUDY, [NMOS, PMOS], tmp_path)


# The committed study

def committed_result():
    with open(REPO / "studies/vth/result.toml", "rb") as stream:
        return tomllib.load(stream)


def test_reduced_corners_are_the_study_s():
    result = committed_result()
    corners, _ = read_configuration(REPO / "signoff/clsense.toml")
    configured = {corner.name: (corner.process, corner.vdd, corner.temp) for corner in corners}
    for entry in result["corner"]:
        assert configured.get(entry["name"]) == (entry["process"], entry["vdd"], entry["temp"])
    with open(REPO / "studies/vth/study.toml", "rb") as stream:
        study = tomllib.load(stream)
    typical, slow = result["corner"]
    assert typical["vdd"] == result["supply"]
    assert slow["vdd"] == pytest.approx(study["slow_share"] * result["supply"], abs=1e-9)
    assert slow["temp"] == result["slow_temperature"]


def test_extrapolated_threshold_lies_above_the_constant_current_one():
    # 100 nA times W/L is a weak-inversion current, so the extrapolated strong-inversion
    # threshold is the higher one, by about 100 mV
    second = committed_result()["second_method"]
    assert 0.05 < second["extrapolated"] - second["constant_current"] < 0.15


def test_study_delays_match_the_slow_reduced_liberty():
    # The study's own transient and the characteriser's table at the same point
    result = committed_result()
    slow = result["corner"][1]
    delays = result["delays"][f"{result['slow_temperature']:g}"]
    library = liberty.read(REPO / "lib" / f"clsense_{slow['name']}.lib")
    for cell in ("cl_drv_1", "cl_drv_2"):
        for output in ("X", "X_N"):
            pin = library.child("cell", cell).child("pin", output)
            timing = next(group for group in pin.children("timing") if group.attribute("related_pin") == "CLK")
            for edge in ("rise", "fall"):
                slews, loads, rows = liberty.table(timing.child(f"cell_{edge}"))
                row = rows[slews.index(threshold.DELAY_SLEW)]
                assert row[1] == pytest.approx(delays[f"{cell} CLK-{output} {edge}"], rel=0.02)
