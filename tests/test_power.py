# ----------------------------------------------------------------------------
# test_power.py: split pattern and per-search power of the power bench
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tcam import bench, macro, pattern
from tcam import waveform as wf
from tests import load_bench

power = load_bench("power")
CLOCK = bench.Clock(5e-9, start=5e-9)
VDD = 1.2


def branch_waves(currents, cycles=4):
    """Branch currents held per cycle: currents {branch: [amps per cycle]},
    steps 1 fs wide at each CLK rise; other branches carry none."""
    time, points = [0.0], [0]
    for cycle in range(cycles):
        time += [CLOCK.rise(cycle) + 1e-15, CLOCK.rise(cycle + 1)]
        points += [cycle, cycle]
    waves = {"time": np.array(time)}
    for branch in macro.BRANCHES:
        amps = currents.get(branch, [0.0] * cycles)
        waves[f"i(vm_{branch})"] = np.array([amps[point] for point in points])
    return waves


def test_the_halves_share_the_writes_and_each_measured_search_follows_a_search():
    cycles = [pattern.Cycle("reset"), pattern.Cycle("write", addr=0, data=1, care=1)]
    first = len(cycles)
    cycles += [pattern.Cycle("search", key=key) for key in range(power.SEARCHES)]
    one, two = power.halves(cycles, first)
    assert [cycle.key for cycle in one[first:]] == [0, 1, 2, 3, 4, 5]
    assert [cycle.key for cycle in two[first:]] == [4, 5, 6, 7, 8, 9]
    assert one[:first] == two[:first] == cycles[:first]
    measured = power.measured(first)
    assert [one[cycle].key for cycle in measured[0]] + [two[cycle].key for cycle in measured[1]] == list(range(9))
    for half, cycles_measured in zip((one, two), measured):
        for cycle in cycles_measured:
            assert half[cycle + 1].kind == "search"
            assert half[cycle - 1].kind == "search" or cycle == first and half[cycle].key == 0


def test_the_writes_stop_where_the_macro_has_settled_and_before_the_halves_differ():
    first = 17
    stops = power.pauses(CLOCK, first)
    assert len(stops) == power.WRITE_PARTS and stops == sorted(stops)
    for stop in stops:
        cycle = round((stop - CLOCK.start) / CLOCK.period + 0.5)
        assert CLOCK.fall(cycle - 1) + macro.OUTPUT_VALID <= stop < CLOCK.rise(cycle)
    assert stops[-1] + 2 * bench.Deck("t", "* h").step <= CLOCK.rise(first - 1) + bench.HOLD
    assert CLOCK.rise(first - 2) < stops[-1] < CLOCK.rise(first - 1)


def test_the_halves_end_after_their_last_cycles_as_ngspice_reads_the_stop():
    first = 17
    stop = float(f"{power.end(CLOCK, first):.6g}")
    cycles = [pattern.Cycle("reset")] + [pattern.Cycle("write", addr=row) for row in range(16)]
    cycles += [pattern.Cycle("search", key=key) for key in range(power.SEARCHES)]
    for half, cycles_measured in zip(power.halves(cycles, first), power.measured(first)):
        assert CLOCK.rise(cycles_measured[-1] + 1) <= stop
        assert CLOCK.fall(len(half) - 1) + macro.OUTPUT_VALID < stop
    assert stop < CLOCK.rise(first + power.HALF + 1) + bench.HOLD


def test_each_search_takes_its_own_cycle_and_a_delivered_current_is_positive_power():
    waves = branch_waves({"arr": [0.0, -1e-3, -2e-3, 0.0], "seq": [0.0, -0.5e-3, 0.0, 0.0]})
    powers = power.search_power(waves, CLOCK, [1, 2], VDD)
    assert powers[1]["arr"] == pytest.approx(1.2e-3, rel=1e-5)
    assert powers[2]["arr"] == pytest.approx(2.4e-3, rel=1e-5)
    assert powers[1]["seq"] == pytest.approx(0.6e-3, rel=1e-5)
    assert powers[2]["seq"] == pytest.approx(0.0, abs=1e-9)
    assert powers[1]["ch"] == 0.0


def test_averages_and_spread_over_searches_in_either_order():
    low = {branch: 0.0 for branch in macro.BRANCHES} | {"arr": 1e-3, "seq": 0.2e-3}
    high = {branch: 0.0 for branch in macro.BRANCHES} | {"arr": 3e-3, "drv": 0.4e-3}
    for powers in ([low, high], [high, low]):
        branches, supply, spread = power.summary(powers)
        assert branches["arr"] == pytest.approx(2e-3) and branches["seq"] == pytest.approx(0.1e-3)
        assert branches["drv"] == pytest.approx(0.2e-3)
        assert supply == pytest.approx(2.3e-3)
        assert spread == pytest.approx(2.2e-3)
    assert power.summary([low])[2] == 0.0


def test_missing_or_garbled_currents_fail():
    waves = branch_waves({"arr": [-1e-3] * 4})
    with pytest.raises(wf.MeasurementError):
        power.summary([])
    missing = dict(waves)
    del missing["i(vm_ref)"]
    with pytest.raises(wf.MeasurementError, match="i\\(vm_ref\\)"):
        power.search_power(missing, CLOCK, [1], VDD)
    garbled = dict(waves, **{"i(vm_ch)": np.full(len(waves["time"]), np.nan)})
    with pytest.raises(wf.MeasurementError):
        power.search_power(garbled, CLOCK, [1], VDD)
    with pytest.raises(wf.MeasurementError):
        power.search_power(waves, CLOCK, [4], VDD)


def test_flags_read_before_the_halves_count_once(monkeypatch):
    start = CLOCK.rise(4) - 0.5e-9
    shared = [(2, "MATCH[0]", 0, 1)]
    found = {"one": shared + [(4, "ERR", 0, 1), (6, "MATCH[3]", 1, 0)],
             "two": shared + [(4, "ERR", 0, 1), (7, "MATCH[4]", 0, 1)]}
    monkeypatch.setattr(macro, "wrong_flags", lambda waves, clock, cycles, vdd: found[waves])
    wrong = power.wrong_flags(["one", "two"], CLOCK, [[], []], start, VDD)
    assert sorted(wrong) == sorted(found["one"] + found["two"][1:])
    monkeypatch.setattr(macro, "wrong_flags", lambda waves, clock, cycles, vdd: [])
    assert power.wrong_flags(["one", "two"], CLOCK, [[], []], start, VDD) == []
