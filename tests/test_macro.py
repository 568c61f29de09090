# ----------------------------------------------------------------------------
# test_macro.py: the whole-macro deck's stimulus and its flag check
# ----------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
import pytest

from tcam import bench, macro, pattern

VDD = 1.2
PERIOD = 5e-9


def corner(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    return bench.Corner("typ", "tt", VDD, 25.0, header, tmp_path / "cells.sp", tmp_path)


def pwl_points(deck_text, pin):
    line = next(line for line in deck_text.splitlines() if line.startswith(f"v_{pin} "))
    numbers = [float(x) for x in re.findall(r"[-+0-9.eE]+", line.split("pwl(")[1])]
    return list(zip(numbers[0::2], numbers[1::2]))


def first_change(points):
    """Start of the pin's first edge."""
    start = points[0][1]
    index = next(i for i, (_, value) in enumerate(points) if value != start)
    return points[index - 1][0]


def short_cycles():
    return [pattern.Cycle("reset"), pattern.Cycle("write", addr=3, data=0x00FF, care=0xFFFF),
            pattern.Cycle("search", key=0x00FF)]


def test_reset_is_held_through_clk_fall_and_other_pins_change_after_rise(tmp_path):
    run = macro.MacroRun(short_cycles(), PERIOD, VDD, code=8)
    deck, clock = run.deck("* header", corner(tmp_path))
    text = deck.text("waves.txt")
    # RST_N rises HOLD after the reset cycle's CLK fall, not after its rise
    assert first_change(pwl_points(text, "rst_n")) == pytest.approx(clock.fall(0) + bench.HOLD, abs=1e-13)
    # a write pin changes HOLD after CLK rise of the cycle before its own
    assert first_change(pwl_points(text, "cmd_write")) == pytest.approx(clock.rise(0) + bench.HOLD, abs=1e-13)
    assert first_change(pwl_points(text, "cmd_search")) == pytest.approx(clock.rise(1) + bench.HOLD, abs=1e-13)
    # both hold long enough: the next CLK rise is more than 2 ns later
    assert clock.rise(1) - (clock.fall(0) + bench.HOLD) > 2e-9
    # the bias pin carries its pad's capacitance
    assert "c_ibias_pad ibias 0 1p" in text.splitlines()


def flag_waves(clock, cycles, flipped=None):
    """Outputs that equal the reference flags, with one (cycle, name) flipped."""
    time = np.linspace(0, clock.fall(len(cycles) - 1) + 2e-9, 4000)
    names = [f"v(match_{i})" for i in range(pattern.WORDS)] + ["v(match_rsv)", "v(err)"]
    waves = {"time": time}
    for name in names:
        waves[name] = np.zeros_like(time)
    for index, (match, error) in enumerate(pattern.expected_flags(cycles)):
        start = clock.fall(index) + 0.2e-9
        levels = dict(zip(names, match + [error]))
        if flipped and flipped[0] == index:
            levels[flipped[1]] = 1 - levels[flipped[1]]
        for name, level in levels.items():
            waves[name][time >= start] = level * VDD
    return waves


def test_wrong_flags_counts_a_flipped_match_and_a_flipped_err():
    cycles = short_cycles()
    clock = bench.Clock(PERIOD, start=macro.SETTLE)
    assert macro.wrong_flags(flag_waves(clock, cycles), clock, cycles, VDD) == []
    wrong = macro.wrong_flags(flag_waves(clock, cycles, (2, "v(match_3)")), clock, cycles, VDD)
    assert wrong == [(2, "MATCH[3]", 1, 0)]
    wrong = macro.wrong_flags(flag_waves(clock, cycles, (1, "v(err)")), clock, cycles, VDD)
    assert wrong == [(1, "ERR", 0, 1)]


def test_wrong_flags_with_a_missing_output_fails():
    cycles = short_cycles()
    clock = bench.Clock(PERIOD, start=macro.SETTLE)
    waves = flag_waves(clock, cycles)
    del waves["v(err)"]
    with pytest.raises(KeyError):
        macro.wrong_flags(waves, clock, cycles, VDD)


def test_decision_windows_take_each_search_to_its_slowest_word():
    clock = bench.Clock(5e-9, start=4e-9)
    for delays in ([(2, 0, 1.2e-9), (2, 17, 1.6e-9), (3, 5, 1.9e-9)],
                   [(3, 5, 1.9e-9), (2, 17, 1.6e-9), (2, 0, 1.2e-9)]):
        windows = macro.decision_windows(clock, delays)
        assert windows == [pytest.approx((14e-9, 15.6e-9)), pytest.approx((19e-9, 20.9e-9))]


def test_the_run_lasts_until_the_last_cycle_is_read(tmp_path):
    cycles = short_cycles()
    deck, clock = macro.MacroRun(cycles, PERIOD, VDD, code=8).deck("* header", corner(tmp_path))
    assert deck.stop > clock.fall(len(cycles) - 1) + macro.OUTPUT_VALID


# ----------------------------------------------------------------------------
# power-up
# ----------------------------------------------------------------------------
def test_the_array_supply_ramps_from_zero_before_the_first_edge(tmp_path):
    deck, clock = macro.MacroRun(short_cycles(), PERIOD, VDD, code=8).deck("* header", corner(tmp_path))
    lines = deck.text("waves.txt").splitlines()
    ramp = pwl_points("\n".join(lines).replace("vsupply_arr", "v_arr"), "arr")
    assert ramp[0] == (0.0, 0.0) and ramp[-1] == pytest.approx((macro.RAMP, VDD))
    assert clock.rise(0) - macro.RAMP == pytest.approx(4e-9)
    assert "vm_arr vdd_arr vpwr_arr 0" in lines and "vm_seq vdd_seq vpwr 0" in lines


def test_every_stored_latch_is_measured_once_at_the_first_edge(tmp_path):
    deck, clock = macro.MacroRun(short_cycles(), PERIOD, VDD, code=8).deck("* header", corner(tmp_path))
    measures = deck.measures
    assert len(measures) == len({name for name, _, _ in measures}) == 17 * 16 * 4
    assert all(at == clock.rise(0) for _, _, at in measures)
    assert ("pu_16_15_yb", "v(xdut.xarr.xc16_15.yb)", clock.rise(0)) in measures
    assert not any("xc17_" in vector for _, vector, _ in measures)
    text = deck.text("waves.txt")
    assert "meas tran pu_3_7_xb find v(xdut.xarr.xc3_7.xb) at=" in text
    saves = [line for line in text.splitlines() if line.startswith("save ")]
    assert all(len(line.split()) <= 1 + bench.SAVE_LINE for line in saves)
    saved = " ".join(saves).split()
    assert "v(xdut.xarr.xc0_0.x)" in saved and "v(xdut.xarr.xc16_15.yb)" in saved and "v(vref)" in saved
    wrdata = next(line for line in text.splitlines() if line.startswith("wrdata "))
    assert "xarr" not in wrdata


def latch_values(levels=None, vdd=VDD):
    """Every stored latch resolved with x = y = 0, unless levels gives (row, column, side): (v, vb)."""
    values = {}
    for row in range(macro.STORED_ROWS):
        for column in range(pattern.WIDTH):
            for side in ("x", "y"):
                low, high = (levels or {}).get((row, column, side), (0.0, vdd))
                values[f"pu_{row}_{column}_{side}"] = low
                values[f"pu_{row}_{column}_{side}b"] = high
    return values


def test_unresolved_latches_are_counted_per_row():
    assert sum(macro.unresolved_cells(latch_values(), VDD).values()) == 0
    near = latch_values({(3, 5, "x"): (0.55, 0.65), (3, 9, "y"): (0.70, 0.52), (16, 0, "x"): (0.0, 0.59)})
    counts = macro.unresolved_cells(near, VDD)
    assert counts[3] == 2 and counts[16] == 1 and sum(counts.values()) == 3
    # a latch that resolved the other way is not near its balance point
    assert sum(macro.unresolved_cells(latch_values({(0, 0, "x"): (VDD, 0.0)}), VDD).values()) == 0
    with pytest.raises(bench.SimulationError):
        macro.require_power_up(near, VDD)
    missing = latch_values()
    del missing["pu_7_2_yb"]
    with pytest.raises(KeyError):
        macro.unresolved_cells(missing, VDD)


@pytest.mark.parametrize("x_bits, y_bits", [(0x0000, 0x0000), (0x8001, 0x0100), (0x0100, 0x8001)])
def test_the_reserved_row_is_read_back_side_by_side(x_bits, y_bits):
    levels = {}
    for column in range(pattern.WIDTH):
        if (x_bits >> column) & 1:
            levels[(pattern.RESERVED, column, "x")] = (VDD, 0.0)
        if (y_bits >> column) & 1:
            levels[(pattern.RESERVED, column, "y")] = (VDD, 0.0)
    assert macro.stored_sides(latch_values(levels), pattern.RESERVED, VDD) == (x_bits, y_bits)


def test_sides_match_as_the_compare_stacks_pull_the_line():
    assert macro.sides_match(0, 0, 0xFFFF) and macro.sides_match(0, 0, 0x0000)
    # x cares a 1: a key bit of 0 misses, 1 matches; y the reverse
    assert macro.sides_match(0x0001, 0, 0x0001) and not macro.sides_match(0x0001, 0, 0x0000)
    assert macro.sides_match(0, 0x0001, 0x0000) and not macro.sides_match(0, 0x0001, 0x0001)
    # agrees with the reference compare of a written word
    for data, care in pattern.macro_words():
        for key in pattern.macro_keys():
            x_bits, y_bits = data & care, ~data & care & pattern.MASK
            assert macro.sides_match(x_bits, y_bits, key) == pattern.matches(data, care, key)
    # x and y both high never match
    assert not any(macro.sides_match(0x0004, 0x0004, key) for key in (0, 0x0004, 0xFFFF))


# ----------------------------------------------------------------------------
# pin timing
# ----------------------------------------------------------------------------
def pin_waves(clock, cycles, edges):
    """Outputs low, each (output, cycle, delay after CLK rise, level) an edge."""
    time = np.linspace(0, clock.rise(len(cycles)), 20001)
    waves = {"time": time}
    for name in [f"match_{i}" for i in range(pattern.WORDS)] + ["match_rsv"]:
        waves[f"v({name})"] = np.zeros_like(time)
    for name, index, delay, level in edges:
        at = clock.rise(index) + delay
        ramp = np.clip((time - at) / 40e-12 + 0.5, 0, 1)
        wave = waves[f"v({name})"]
        waves[f"v({name})"] = wave + (level * VDD - wave) * ramp * (time >= at - 20e-12)
    return waves


@pytest.mark.parametrize("first, second", [(3.1e-9, 3.6e-9), (3.6e-9, 3.1e-9)])
def test_pin_delays_name_the_slowest_output_in_either_order(first, second):
    cycles = short_cycles()
    clock = bench.Clock(PERIOD, start=macro.SETTLE)
    waves = pin_waves(clock, cycles, [("match_3", 2, first, 1), ("match_7", 2, second, 1)])
    delays = macro.pin_delays(waves, clock, cycles, VDD)
    slowest = max(delays, key=lambda entry: entry[2])
    assert slowest[0] == 2 and slowest[1] == ("MATCH_7" if second > first else "MATCH_3")
    assert slowest[2] == pytest.approx(max(first, second), abs=2e-12)
    assert len(delays) == 2


def test_a_glitch_counts_by_its_last_edge_and_other_cycles_are_left_out():
    cycles = short_cycles()
    clock = bench.Clock(PERIOD, start=macro.SETTLE)
    # match_3 glitches low and back in the search; an edge in the write cycle is not a search's
    waves = pin_waves(clock, cycles, [("match_5", 1, 3.0e-9, 1), ("match_5", 1, 4.0e-9, 0),
                                      ("match_3", 2, 2.8e-9, 1), ("match_3", 2, 3.2e-9, 0),
                                      ("match_3", 2, 3.9e-9, 1)])
    delays = macro.pin_delays(waves, clock, cycles, VDD)
    assert [(index, name) for index, name, _ in delays] == [(2, "MATCH_3")]
    assert delays[0][2] == pytest.approx(3.9e-9, abs=2e-12)


def test_pin_delays_without_an_edge_or_an_output_fail():
    cycles = short_cycles()
    clock = bench.Clock(PERIOD, start=macro.SETTLE)
    with pytest.raises(macro.wf.MeasurementError, match="no MATCH edge"):
        macro.pin_delays(pin_waves(clock, cycles, []), clock, cycles, VDD)
    waves = pin_waves(clock, cycles, [("match_3", 2, 3.1e-9, 1)])
    del waves["v(match_rsv)"]
    with pytest.raises(KeyError):
        macro.pin_delays(waves, clock, cycles, VDD)
