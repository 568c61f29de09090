# ----------------------------------------------------------------------------
# test_slice.py: trip points, code results and the slice's storage
# ----------------------------------------------------------------------------
import pytest

from tcam import search, slice, trim
from tcam import waveform as wf

VREF = 0.35


def staircase(trip):
    return [(VREF + offset, VREF + offset > trip) for offset in slice.TRIP_OFFSETS]


def test_trip_point_with_a_known_offset():
    trip = slice.trip_from_staircase(staircase(VREF - 0.025))
    assert trip == pytest.approx(VREF - 0.025, abs=1e-9)
    # a one-mismatch line peaking at VREF - 165 mV has 140 mV of margin, not 165
    assert (trip - (VREF - 0.165)) * 1e3 == pytest.approx(140, abs=1e-6)


def test_trip_point_above_vref():
    assert slice.trip_from_staircase(staircase(VREF + 0.012)) == pytest.approx(VREF + 0.010, abs=1e-9)


def test_trip_point_in_either_order():
    levels = staircase(VREF + 0.003)
    assert slice.trip_from_staircase(list(reversed(levels))) == slice.trip_from_staircase(levels)


def test_staircase_that_misses_the_trip_fails():
    with pytest.raises(wf.MeasurementError):
        slice.trip_from_staircase(staircase(VREF + 0.5))
    with pytest.raises(wf.MeasurementError):
        slice.trip_from_staircase(staircase(VREF - 0.5))


def test_non_monotonic_decisions_fail():
    levels = staircase(VREF)
    levels[0] = (levels[0][0], True)
    with pytest.raises(wf.MeasurementError):
        slice.trip_from_staircase(levels)


def decided(match):
    return search.Decision(match, 1e-9, 1e-9, 1e-9, 2e-9), 0.1


def test_code_results_need_the_replica_and_the_reserved_word():
    results = []
    for code in range(trim.CODES):
        for item in slice.sweep_searches(VREF, [code]):
            fast = code >= 4
            quiet = code <= 10
            if item.purpose == "match":
                rows = {"r": decided(fast), "p": decided(fast)}
            else:
                rows = {"r": decided(not quiet), "p": decided(True)}
            results.append((item, rows))
    code, window = trim.pick_code(slice.code_results(results))
    assert (window.low, window.high, code) == (4, 10, 7)


def test_storage_sets_every_cell_of_the_stored_rows():
    lines = slice.storage_ic("xslice")
    assert len(lines) == 3 * 16 * 4
    assert ".ic v(xslice.xc1_0.x)={1*vdd}" in lines or ".ic v(xslice.xc1_0.x)={0*vdd}" in lines
    flipped = [line for line in lines if "xc1_0." in line]
    kept = [line for line in lines if "xc0_0." in line]
    assert flipped != kept
