# ----------------------------------------------------------------------------
# test_waveform.py: measurements on waveforms of known answer
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from tcam import waveform as wf

CASES = Path(__file__).parent / "cases"


def ramp(t0, t1, v0, v1, time):
    return np.interp(time, [t0, t1], [v0, v1])


TIME = np.linspace(0, 10e-9, 1001)


# crossings
def test_rise_and_fall_crossings_are_interpolated():
    clk = ramp(1e-9, 1.1e-9, 0, 1.2, TIME) - ramp(6e-9, 6.1e-9, 0, 1.2, TIME)
    assert wf.crossings(TIME, clk, 0.6, "rise") == pytest.approx([1.05e-9], abs=1e-13)
    assert wf.crossings(TIME, clk, 0.6, "fall") == pytest.approx([6.05e-9], abs=1e-13)
    assert len(wf.crossings(TIME, clk, 0.6, "both")) == 2


def test_swapped_edge_finds_the_other_crossing():
    clk = ramp(1e-9, 1.1e-9, 0, 1.2, TIME) - ramp(6e-9, 6.1e-9, 0, 1.2, TIME)
    assert wf.first_crossing(TIME, clk, 0.6, "fall") == pytest.approx(6.05e-9, abs=1e-13)
    with pytest.raises(wf.MeasurementError):
        wf.first_crossing(TIME, clk, 0.6, "rise", after=2e-9)


def test_unknown_edge_fails():
    with pytest.raises(wf.MeasurementError):
        wf.crossings(TIME, TIME, 0.5, "up")


# delays
@pytest.mark.parametrize("late", [1.2e-9, 2.4e-9])
def test_delay_of_known_value(late):
    clk = ramp(1e-9, 1.1e-9, 0, 1.2, TIME)
    flag = ramp(1.05e-9 + late - 0.05e-9, 1.05e-9 + late + 0.05e-9, 0, 1.2, TIME)
    assert wf.delay(TIME, clk, flag, 0.6, 0.6) == pytest.approx(late, rel=1e-3)


def test_delay_with_falling_stop_edge():
    clk = ramp(1e-9, 1.1e-9, 0, 1.2, TIME)
    flag = 1.2 - ramp(2.0e-9, 2.2e-9, 0, 1.2, TIME)
    assert wf.delay(TIME, clk, flag, 0.6, 0.6, "rise", "fall") == pytest.approx(1.05e-9, rel=1e-3)
    with pytest.raises(wf.MeasurementError):
        wf.delay(TIME, clk, flag, 0.6, 0.6, "rise", "rise")


def test_stop_before_start_is_not_a_delay():
    clk = ramp(5e-9, 5.1e-9, 0, 1.2, TIME)
    flag = ramp(2e-9, 2.1e-9, 0, 1.2, TIME)
    with pytest.raises(wf.MeasurementError):
        wf.delay(TIME, clk, flag, 0.6, 0.6)


# window maximum
def test_window_max_sees_a_peak_inside():
    line = 0.15 * np.exp(-((TIME - 4e-9) / 0.5e-9) ** 2)
    assert wf.window_max(TIME, line, 3e-9, 5e-9) == pytest.approx(0.15, rel=1e-3)
    assert wf.window_max(TIME, line, 6e-9, 8e-9) < 0.01


def test_window_max_interpolates_its_ends():
    line = ramp(0, 10e-9, 0, 1.0, TIME)
    assert wf.window_max(TIME, line, 2e-9, 4.05e-9) == pytest.approx(0.405, abs=1e-6)


def test_window_outside_record_fails():
    with pytest.raises(wf.MeasurementError):
        wf.window_max(TIME, TIME, 9e-9, 11e-9)
    with pytest.raises(wf.MeasurementError):
        wf.window_max(TIME, TIME, 4e-9, 3e-9)


# power
def test_supply_power_sign_and_value():
    current = np.where((TIME > 2e-9) & (TIME <= 7e-9), -2e-3, 0.0)
    power = wf.supply_power(TIME, current, 1.2, 0, 10e-9)
    assert power == pytest.approx(1.2 * 2e-3 * 0.5, rel=5e-3)
    assert wf.supply_power(TIME, -current, 1.2, 0, 10e-9) == pytest.approx(-power)


def test_average_of_window():
    assert wf.average(TIME, ramp(0, 10e-9, 0, 1, TIME), 2e-9, 4e-9) == pytest.approx(0.3, rel=1e-6)


# input files
def test_read_wrdata_known_file():
    waves = wf.read_wrdata(CASES / "two_edges_wrdata.txt", ["v(flag)"])
    assert wf.delay(waves["time"], waves["v(clk)"], waves["v(flag)"], 0.6, 0.6) == pytest.approx(1.05e-9)


@pytest.mark.parametrize("name", ["garbled_wrdata.txt", "ragged_wrdata.txt", "absent.txt"])
def test_bad_files_fail(name):
    with pytest.raises(wf.MeasurementError):
        wf.read_wrdata(CASES / name)


def test_missing_vector_fails():
    with pytest.raises(wf.MeasurementError):
        wf.read_wrdata(CASES / "two_edges_wrdata.txt", ["v(done)"])


def test_time_must_increase():
    with pytest.raises(wf.MeasurementError):
        wf.crossings([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(wf.MeasurementError):
        wf.crossings([0, 1, 2], [0, np.nan, 0], 0.5)
