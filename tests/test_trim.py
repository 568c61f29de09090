# ----------------------------------------------------------------------------
# test_trim.py: window and code picking of the trim procedure
# ----------------------------------------------------------------------------
from pathlib import Path

import pytest

from tcam import trim

CASES = Path(__file__).parent / "cases"


def read_cases():
    for line in (CASES / "window_codes.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        bits, low, high, code = line.split()
        yield [bit == "1" for bit in bits], int(low), int(high), int(code)


@pytest.mark.parametrize("passes,low,high,code", list(read_cases()))
def test_window_cases(passes, low, high, code):
    window = trim.passing_window(passes)
    assert (window.low, window.high, window.centre) == (low, high, code)


def test_wider_run_wins_in_either_order():
    first_wide = [False] * 16
    first_wide[1:6] = [True] * 5
    first_wide[8:10] = [True] * 2
    second_wide = list(reversed(first_wide))
    assert trim.passing_window(first_wide).width == 5
    assert trim.passing_window(first_wide).low == 1
    assert trim.passing_window(second_wide).width == 5
    assert trim.passing_window(second_wide).low == 10


def test_lower_of_two_centres():
    passes = [False] * 16
    passes[4:8] = [True] * 4
    assert trim.passing_window(passes).centre == 5


def test_no_passing_code_is_a_clear_error():
    with pytest.raises(trim.TrimError, match="no trim code"):
        trim.passing_window([False] * 16)


def test_code_needs_both_searches():
    results = [trim.CodeResult(code, code >= 3, code <= 9) for code in range(16)]
    code, window = trim.pick_code(reversed(results))
    assert (window.low, window.high, code) == (3, 9, 6)
    swapped = [trim.CodeResult(code, code <= 9, code >= 3) for code in range(16)]
    assert trim.pick_code(swapped)[0] == 6


def test_incomplete_sweep_fails():
    with pytest.raises(ValueError):
        trim.pick_code([trim.CodeResult(code, True, True) for code in range(15)])
    with pytest.raises(ValueError):
        trim.passing_window([True] * 15)
