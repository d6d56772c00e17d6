"""Tests of clsense.measure on synthetic waveforms."""

import pytest

from clsense.measure import (MeasureError, crossing, delay, read_wrdata, settled,
                             transition, value_at)

VDD = 1.2
NS = 1e-9


def ramp(start, length, low, high, stop=2 * NS, samples=401):
    """A straight ramp from low to high, held at both ends."""
    times = [stop * k / (samples - 1) for k in range(samples)]
    values = []
    for moment in times:
        share = min(1.0, max(0.0, (moment - start) / length))
        values.append(low + (high - low) * share)
    return times, values


# Delay

def test_delay_between_two_ramps():
    times, stimulus = ramp(0.2 * NS, 0.5 * NS, 0.0, VDD)
    _, response = ramp(0.25 * NS, 0.5 * NS, 0.0, VDD)
    assert delay(times, stimulus, response, VDD, True, True, 0.0) == pytest.approx(0.05 * NS, rel=1e-6)


def test_inverting_delay_takes_the_falling_response():
    times, stimulus = ramp(0.2 * NS, 0.5 * NS, 0.0, VDD)
    _, response = ramp(0.3 * NS, 0.5 * NS, VDD, 0.0)
    assert delay(times, stimulus, response, VDD, True, False, 0.0) == pytest.approx(0.1 * NS, rel=1e-6)
    with pytest.raises(MeasureError):
        delay(times, stimulus, response, VDD, True, True, 0.0)


def test_response_just_past_half_supply_is_measured():
    times, stimulus = ramp(0.2 * NS, 0.5 * NS, 0.0, VDD)
    _, response = ramp(0.2 * NS, 0.5 * NS, 0.0, 0.5 * VDD + 1e-4)
    assert delay(times, stimulus, response, VDD, True, True, 0.0) > 0


def test_response_just_short_of_half_supply_fails():
    times, stimulus = ramp(0.2 * NS, 0.5 * NS, 0.0, VDD)
    _, response = ramp(0.2 * NS, 0.5 * NS, 0.0, 0.5 * VDD - 1e-4)
    with pytest.raises(MeasureError):
        delay(times, stimulus, response, VDD, True, True, 0.0)


def test_flat_response_fails():
    times, stimulus = ramp(0.2 * NS, 0.5 * NS, 0.0, VDD)
    with pytest.raises(MeasureError):
        delay(times, stimulus, [0.0] * len(times), VDD, True, True, 0.0)


def test_crossing_before_the_start_is_not_taken():
    times, values = ramp(0.2 * NS, 0.2 * NS, 0.0, VDD)
    assert crossing(times, values, 0.6, True) == pytest.approx(0.3 * NS)
    with pytest.raises(MeasureError):
        crossing(times, values, 0.6, True, start=0.5 * NS)


# Transition

def test_rising_transition_is_twenty_to_eighty_percent():
    times, values = ramp(0.2 * NS, 1.0 * NS, 0.0, VDD)
    assert transition(times, values, VDD, True, 0.0) == pytest.approx(0.6 * NS, rel=1e-6)


def test_falling_transition_is_eighty_to_twenty_percent():
    times, values = ramp(0.2 * NS, 1.0 * NS, VDD, 0.0)
    assert transition(times, values, VDD, False, 0.0) == pytest.approx(0.6 * NS, rel=1e-6)


def test_rise_just_past_eighty_percent_is_measured():
    times, values = ramp(0.2 * NS, 0.5 * NS, 0.0, 0.8 * VDD + 1e-4)
    assert transition(times, values, VDD, True, 0.0) > 0


def test_rise_just_short_of_eighty_percent_fails():
    times, values = ramp(0.2 * NS, 0.5 * NS, 0.0, 0.8 * VDD - 1e-4)
    with pytest.raises(MeasureError):
        transition(times, values, VDD, True, 0.0)


def test_fall_just_past_twenty_percent_is_measured():
    times, values = ramp(0.2 * NS, 0.5 * NS, VDD, 0.2 * VDD - 1e-4)
    assert transition(times, values, VDD, False, 0.0) > 0


def test_fall_just_short_of_twenty_percent_fails():
    times, values = ramp(0.2 * NS, 0.5 * NS, VDD, 0.2 * VDD + 1e-4)
    with pytest.raises(MeasureError):
        transition(times, values, VDD, False, 0.0)


def test_transition_with_just_enough_samples_and_one_short():
    # three samples (2, 3 and 4 ns) lie between the 20 and 80 % crossings
    times = [k * NS for k in range(6)]
    values = [0.0, 0.1, 0.3, 0.6, 0.9, 1.2]
    assert transition(times, values, VDD, True, 0.0, least_points=3) > 0
    with pytest.raises(MeasureError, match="fewer than 4"):
        transition(times, values, VDD, True, 0.0, least_points=4)


def test_rise_that_starts_above_twenty_percent_fails():
    times, values = ramp(0.2 * NS, 0.5 * NS, 0.2 * VDD + 1e-4, VDD)
    with pytest.raises(MeasureError):
        transition(times, values, VDD, True, 0.0)


# Integral and settling

def test_settled_at_the_limit_and_just_past_it():
    times = [0.0, 1.0]
    assert settled(times, [1.17, 1.17], VDD, 0.03 + 1e-9, 0.5) == pytest.approx(1.17)
    with pytest.raises(MeasureError):
        settled(times, [1.17, 1.17], VDD, 0.03 - 1e-6, 0.5)


def test_value_outside_the_waveform_fails():
    with pytest.raises(MeasureError):
        value_at([0.0, 1.0], [0.0, 1.0], 1.5)


# Waveform files

def write(tmp_path, text):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    wave = read_wrdata(write(tmp_path, " time v(x) i(vvdd)\n 0 0 -1e-12\n 1e-9 1.2 -2e-12\n"))
    assert wave.time == [0.0, 1e-9]
    assert wave["v(x)"] == [0.0, 1.2]
    with pytest.raises(MeasureError):
        wave["v(y)"]


@pytest.mark.parametrize("text", [
    "",
    "0 0\n1e-9 1.2\n",
    " time v(x)\n 0 0\n 1e-9 garbled\n",
    " time v(x)\n 0 0\n 1e-9\n",
    " time v(x)\n 0 0\n 1e-9 nan\n",
    " time v(x)\n 0 0\n",
    " time v(x)\n 1e-9 0\n 0 1.2\n",
])
def test_garbled_waveform_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        read_wrdata(write(tmp_path, text))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(tmp_path / "absent.txt")
