# ----------------------------------------------------------------------------
# test_slice.py: trip points, code results and the slice's storage
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tcam import bench, search, slice, trim
from tcam import waveform as wf

VREF = 0.35


def bisected(trip):
    """Levels and decisions of a bisection about VREF on a latch tripping at trip."""
    level, levels = VREF, []
    for step in slice.BISECTION_STEPS + [0.0]:
        match = level > trip
        levels.append((level, match))
        level += -step if match else step
    return levels


def test_trip_point_with_a_known_offset():
    trip = slice.trip_from_levels(bisected(VREF - 0.025))
    assert trip == pytest.approx(VREF - 0.025, abs=slice.BISECTION_STEPS[-1])
    assert trip <= VREF - 0.025
    # a one-mismatch line peaking at VREF - 165 mV has 140 mV of margin, not 165
    assert (trip - (VREF - 0.165)) * 1e3 == pytest.approx(140, abs=1.25)


def test_trip_point_above_vref():
    trip = slice.trip_from_levels(bisected(VREF + 0.012))
    assert VREF + 0.012 - slice.BISECTION_STEPS[-1] <= trip <= VREF + 0.012


def test_trip_point_in_either_order():
    levels = bisected(VREF + 0.003)
    assert slice.trip_from_levels(list(reversed(levels))) == slice.trip_from_levels(levels)


def test_bisection_that_misses_the_trip_fails():
    with pytest.raises(wf.MeasurementError):
        slice.trip_from_levels(bisected(VREF + 0.5))
    with pytest.raises(wf.MeasurementError):
        slice.trip_from_levels(bisected(VREF - 0.5))


def test_non_monotonic_decisions_fail():
    levels = bisected(VREF)
    levels[0] = (VREF - 0.05, True)
    with pytest.raises(wf.MeasurementError):
        slice.trip_from_levels(levels)


def test_bisection_steps_move_the_level_by_each_step():
    clock = bench.Clock(slice.PERIOD, start=slice.SETTLE)
    lines = slice.bisection(clock, len(slice.BISECTION_STEPS) + 1, VREF, 1.2, ["a"])
    step = lines[0]
    values = [float(value) for value in step[step.index("(") + 1:-1].split()]
    times, heights = values[0::2] + [clock.rise(len(slice.BISECTION_STEPS) + 2)], values[1::2] + [0.0]
    area = [0.0]
    for index in range(1, len(times)):
        area.append(area[-1] + (times[index] - times[index - 1]) * (heights[index] + heights[index - 1]) / 2)
    moved = [wf.value_at(np.array(times), np.array(area), clock.rise(index + 1)) - wf.value_at(
        np.array(times), np.array(area), clock.rise(index)) for index in range(1, len(slice.BISECTION_STEPS) + 1)]
    assert moved == pytest.approx(slice.BISECTION_STEPS, rel=1e-5)
    assert any("u(v(flag_a)-0.6)" in line and "level_a" in line for line in lines)
    assert any(line.startswith("r_force_a force_a xslice.ml_0 ") for line in lines)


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


def test_storage_sets_the_flipped_column_of_the_stored_rows():
    lines = slice.storage_ic("xslice")
    assert len(lines) == 3 * 4
    assert all(f"_{slice.FLIP_COLUMN}." in line for line in lines)
    assert ".ic v(xslice.xc1_0.x)={1*vdd}" in lines or ".ic v(xslice.xc1_0.x)={0*vdd}" in lines
    flipped = [line for line in lines if "xc1_0." in line]
    kept = [line for line in lines if "xc0_0." in line]
    assert flipped != kept


def row(match, peak):
    return search.Decision(match, 1e-9, 1e-9, 1e-9, 2e-9), peak


def judged_searches(a_miss_peak, r_miss_peak, b_match_flag=False):
    flipped = slice.BASE_KEY ^ 1
    return [
        (slice.Search(7, slice.BASE_KEY, VREF, "match"),
         {"a": row(True, 0.52), "b": row(b_match_flag, 0.12), "r": row(True, 0.50), "p": row(True, 0.5)}),
        (slice.Search(7, flipped, VREF, "miss"),
         {"a": row(False, a_miss_peak), "b": row(True, 0.49), "r": row(False, r_miss_peak), "p": row(True, 0.5)}),
        (slice.Search(8, flipped, VREF, "miss"),
         {"a": row(False, 0.30), "b": row(True, 0.49), "r": row(False, 0.30), "p": row(True, 0.5)}),
    ]


def test_judge_takes_each_row_against_its_own_trip_point():
    trips = {"a": VREF - 0.025, "b": VREF, "r": VREF + 0.010}
    margin, matched, matched_vref, wrong = slice.judge(judged_searches(0.185, 0.14), trips, 7)
    assert margin * 1e3 == pytest.approx(140, abs=1e-6)          # row a: 325 mV trip less 185 mV
    assert matched * 1e3 == pytest.approx(140, abs=1e-6)         # row r: 500 mV less 360 mV trip
    assert matched_vref * 1e3 == pytest.approx(140, abs=1e-6)      # row b: 490 mV less VREF
    assert wrong == 0


def test_judge_worst_row_in_either_order():
    trips = {"a": VREF, "b": VREF, "r": VREF}
    first = slice.judge(judged_searches(0.20, 0.15), trips, 7)[0]
    second = slice.judge(judged_searches(0.15, 0.20), trips, 7)[0]
    assert first == pytest.approx(second) == pytest.approx(0.15)


def test_judge_counts_a_wrong_flag_and_needs_its_code():
    trips = {"a": VREF, "b": VREF, "r": VREF}
    assert slice.judge(judged_searches(0.2, 0.2, b_match_flag=True), trips, 7)[3] == 1
    with pytest.raises(wf.MeasurementError):
        slice.judge(judged_searches(0.2, 0.2), trips, 3)


@pytest.mark.parametrize("sign", [-1, 1])
def test_excursion_of_a_known_dip_or_bump_within_the_decision(sign):
    clock = slice.bench.Clock(5e-9, start=4e-9)
    time = np.linspace(0, 20e-9, 20001)
    vref = np.full_like(time, VREF) + sign * 0.008 * np.exp(-((time - 9.8e-9) / 0.1e-9) ** 2)
    vref += 0.020 * np.exp(-((time - 11.0e-9) / 0.1e-9) ** 2)          # after the decision: not counted
    decision = search.Decision(True, 10.5e-9, 10.6e-9, 1.6e-9, 11.4e-9)
    results = [(slice.Search(0, 0, VREF, "match"), {"r": (decision, 0.5)})]
    windows = slice.decision_windows(results, clock)
    assert windows == [pytest.approx((9e-9, 10.6e-9), rel=1e-9)]
    assert wf.excursion(time, vref, windows) * 1e3 == pytest.approx(8, abs=0.05)


def test_excursion_needs_a_window():
    with pytest.raises(wf.MeasurementError):
        wf.excursion(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [])


def test_corner_searches_of_a_sample_and_of_a_plain_run():
    sample = slice.corner_searches(5, VREF, sample=True)
    assert [(s.code, s.purpose, s.vref) for s in sample] == [(5, "match", VREF), (5, "miss", VREF)]
    assert sample[0].key != sample[1].key
    plain = slice.corner_searches(5, VREF, sample=False)
    sweep = slice.sweep_searches(VREF)
    assert plain[:len(sweep)] == sweep
    # the tester's code and the mid code are judged after the sweep, lower code first
    assert [(s.code, s.purpose) for s in plain[len(sweep):]] == [(5, "match"), (5, "miss"), (8, "match"), (8, "miss")]
    assert len(slice.corner_searches(trim.MID_CODE, VREF, sample=False)) == len(sweep) + 2


def test_bisection_reads_a_late_decision_as_the_step_does():
    clock = bench.Clock(slice.PERIOD, start=slice.SETTLE)
    time = np.linspace(0, 20e-9, 20001)
    late = np.where(time > clock.fall(1) + 0.1e-9, 1.2, 0.0)          # after the capture's deadline
    after = np.where(time > clock.fall(1) + 0.5e-9, 1.2, 0.0)         # after the step has begun
    waves = {"time": time, "v(flag_a)": late, "v(flag_b)": after}
    assert slice.bisection_read(waves, clock, 1, "a", 1.2)
    assert not slice.bisection_read(waves, clock, 1, "b", 1.2)


@pytest.mark.parametrize("late", [2.05e-9, 1.95e-9])
def test_timing_slack_takes_the_latest_decision_in_either_order(late):
    deadline = 2.3e-9
    early, later = search.Decision(True, 1e-9, 1.5e-9, 1.5e-9, deadline), search.Decision(True, 1e-9, late, late, deadline)
    for rows in ({"a": (early, 0.5), "r": (later, 0.5)}, {"a": (later, 0.5), "r": (early, 0.5)}):
        results = [(slice.Search(3, 0, VREF, "match"), rows), (slice.Search(3, 1, VREF, "miss"), {"a": (early, 0.1)})]
        assert slice.timing_slack(results, 3) == pytest.approx(deadline - late)
    undecided = search.Decision(False, None, None, None, deadline)
    assert slice.timing_slack([(slice.Search(3, 0, VREF, "match"), {"a": (undecided, 0.2)})], 3) is None
    with pytest.raises(wf.MeasurementError):
        slice.timing_slack(results, 4)
