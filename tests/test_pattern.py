# ----------------------------------------------------------------------------
# test_pattern.py: macro pattern coverage and reference flags
# ----------------------------------------------------------------------------
from tcam import pattern


def test_pattern_size():
    cycles = pattern.macro_pattern()
    assert sum(c.kind == "write" for c in cycles) == 16
    assert sum(c.kind == "search" for c in cycles) <= 12


def test_pattern_covers_the_specification():
    cover = pattern.coverage(pattern.macro_pattern())
    assert cover["all_match"]
    assert cover["single_bit_columns"] == set(range(16))
    assert cover["dont_care_word"]
    assert cover["every_word_toggles"]
    assert cover["adjacent_word_misses"]


def test_ternary_match():
    assert pattern.matches(0b1010, 0b1111, 0b1010)
    assert not pattern.matches(0b1010, 0b1111, 0b1011)
    assert pattern.matches(0b1010, 0b1110, 0b1011)
    assert pattern.matches(0, 0, 0xFFFF)


def test_expected_flags_of_a_short_sequence():
    cycles = [pattern.Cycle("reset"),
              pattern.Cycle("write", addr=3, data=0x00FF, care=0xFFFF),
              pattern.Cycle("search", key=0x00FF),
              pattern.Cycle("search", key=0x00FE),
              pattern.Cycle("write", addr=20, data=1, care=1),
              pattern.Cycle("idle")]
    flags = pattern.expected_flags(cycles)
    assert flags[2][0][3] == 1 and sum(flags[2][0]) == 1
    assert flags[3][0][3] == 0
    assert flags[4][1] == 1
    assert sum(flags[5][0]) == 0 and flags[5][1] == 0


def test_coverage_notices_a_missing_column():
    cycles = [c for c in pattern.macro_pattern() if not (c.kind == "search" and c.key == pattern.BASE_KEY ^ (1 << 15))]
    assert 15 not in pattern.coverage(cycles)["single_bit_columns"]
