# ----------------------------------------------------------------------------
# test_model_bench.py: the model and model-window benches' own checks
# ----------------------------------------------------------------------------
import pytest

from tcam import pattern, trim
from tests import load_bench

model = load_bench("model")
windows = load_bench("model_windows")


def right_outputs():
    """{cycle: (MATCH, MATCH_RSV, ERR)} as the reference has them."""
    found = {}
    for index, (flags, error) in enumerate(pattern.expected_flags(model.cycles())):
        found[index] = (sum(bit << word for word, bit in enumerate(flags[:-1])), flags[-1], error)
    return found


def test_writes_are_spaced_and_each_word_is_searched_twice():
    kinds = [cycle.kind for cycle in model.cycles()]
    assert kinds == ["reset", "write", "idle", "write", "search", "search"]
    searches = [cycle.key for cycle in model.cycles() if cycle.kind == "search"]
    # word 0 matches the first key and misses the second by one bit
    assert pattern.mismatched_bits(*model.WORDS[0], searches[0]) == 0
    assert pattern.mismatched_bits(*model.WORDS[0], searches[1]) == 1


def test_model_wrong_flags_counts_each_wrong_output_of_a_cycle():
    found = right_outputs()
    assert model.model_wrong_flags(found) == 0
    first_search = 4
    match, reserved, error = found[first_search]
    assert match == 1                       # word 0 alone matches the first key
    found[first_search] = (match ^ 0b11, reserved, 1)       # MATCH word and ERR
    assert model.model_wrong_flags(found) == 2
    found[first_search] = (match ^ 0b11, reserved ^ 1, 1)
    assert model.model_wrong_flags(found) == 3
    found[first_search] = (None, reserved, error)   # unknown MATCH
    assert model.model_wrong_flags(found) == 1


def test_the_miss_step_runs_below_vref_and_expects_a_miss():
    (match_cycles, match_shift, match_expected), (miss_cycles, miss_shift, miss_expected) = windows.steps()
    assert (match_shift, match_expected) == (0.0, 1)
    assert miss_shift == pytest.approx(-trim.GUARD_V)
    assert miss_expected == 0
    stored = [c for c in match_cycles if c.kind == "write"][0]
    assert stored.addr == pattern.RESERVED and stored.care == pattern.MASK
    assert pattern.mismatched_bits(stored.data, stored.care, miss_cycles[-1].key) == 1
    assert pattern.mismatched_bits(stored.data, stored.care, match_cycles[-1].key) == 0
