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
