# ----------------------------------------------------------------------------
# test_search.py: latched decisions on synthetic channel waveforms
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tcam import search
from tcam import waveform as wf

VDD = 1.2
TIME = np.linspace(0, 6e-9, 6001)


def step(at, up=True):
    edge = np.interp(TIME, [at - 20e-12, at + 20e-12], [0, VDD])
    return edge if up else VDD - edge


def clock():
    return step(1e-9) - step(3.5e-9) + 0.0


def test_match_takes_the_later_flag():
    outp, outn = step(2.0e-9), np.zeros_like(TIME)
    flag = step(2.1e-9)
    got = search.decision(TIME, clock(), outp, outn, flag, VDD, 0, 5e-9)
    assert got.match
    assert got.delay == pytest.approx(1.1e-9, abs=2e-12)
    assert got.decided_at == pytest.approx(2.0e-9, abs=2e-12)


def test_miss_takes_the_latch_when_the_flag_cleared_earlier():
    outp, outn = np.zeros_like(TIME), step(1.9e-9)
    flag = step(1.5e-9, up=False)
    got = search.decision(TIME, clock(), outp, outn, flag, VDD, 0, 5e-9)
    assert not got.match
    assert got.delay == pytest.approx(0.9e-9, abs=2e-12)


def test_sides_in_either_order():
    first = search.decision(TIME, clock(), step(2.2e-9), step(2.6e-9), step(2.3e-9), VDD, 0, 5e-9)
    second = search.decision(TIME, clock(), step(2.6e-9), step(2.2e-9), step(2.3e-9), VDD, 0, 5e-9)
    assert first.decided_at == pytest.approx(2.2e-9, abs=2e-12)
    assert second.decided_at == pytest.approx(2.2e-9, abs=2e-12)


def test_late_flag_misses_the_deadline():
    got = search.decision(TIME, clock(), step(2.0e-9), np.zeros_like(TIME), step(3.55e-9), VDD, 0, 5e-9)
    assert not got.match
    assert got.delay == pytest.approx(1.0e-9, abs=2e-12)      # the flag's move after CLK fall is not its own
    got = search.decision(TIME, clock(), step(2.0e-9), np.zeros_like(TIME), step(3.45e-9), VDD, 0, 5e-9)
    assert got.match
    assert got.delay == pytest.approx(2.45e-9, abs=2e-12)


def test_no_decision_fails():
    zero = np.zeros_like(TIME)
    with pytest.raises(wf.MeasurementError):
        search.decision(TIME, clock(), zero, zero, zero, VDD, 0, 5e-9)


def test_decision_after_clock_fall_does_not_count():
    zero = np.zeros_like(TIME)
    with pytest.raises(wf.MeasurementError):
        search.decision(TIME, clock(), step(4.0e-9), zero, zero, VDD, 0, 5e-9)


def test_undecided_latch_is_read_at_the_deadline_when_allowed():
    zero = np.zeros_like(TIME)
    got = search.decision(TIME, clock(), zero, zero, step(2.0e-9), VDD, 0, 5e-9, required=False)
    assert got.decided_at is None and got.match
    assert got.deadline == pytest.approx(3.5e-9, abs=2e-12)


def test_flag_is_read_at_clock_fall():
    got = search.decision(TIME, clock(), step(2.0e-9), np.zeros_like(TIME), step(3.52e-9), VDD, 0, 5e-9)
    assert not got.match
    got = search.decision(TIME, clock(), step(2.0e-9), np.zeros_like(TIME), step(3.47e-9), VDD, 0, 5e-9)
    assert got.match


def test_window_peak_stops_at_the_decision():
    line = np.interp(TIME, [1e-9, 2e-9, 3e-9, 3.4e-9], [0, 0.12, 0.5, 0.6])
    decided = search.Decision(True, 2e-9, 2e-9, 1e-9, 3.4e-9)
    undecided = search.Decision(False, None, None, None, 3.4e-9)
    assert search.window_peak(TIME, line, 1e-9, decided) == pytest.approx(0.12, abs=1e-4)
    assert search.window_peak(TIME, line, 1e-9, undecided) == pytest.approx(0.6, abs=1e-4)


def test_falling_sides_of_a_latch_reset_high():
    high = np.full_like(TIME, VDD)
    got = search.decision(TIME, clock(), high, step(2.0e-9, up=False), step(2.2e-9), VDD, 0, 5e-9, "fall")
    assert got.decided_at == pytest.approx(2.0e-9, abs=2e-12)
    assert got.delay == pytest.approx(1.2e-9, abs=2e-12)
    with pytest.raises(wf.MeasurementError):
        search.decision(TIME, clock(), high, step(2.0e-9, up=False), step(2.2e-9), VDD, 0, 5e-9, "rise")
