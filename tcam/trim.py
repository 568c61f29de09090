# ----------------------------------------------------------------------------
# trim.py: tester trim procedure and window picking
# ----------------------------------------------------------------------------
"""The tester's trim procedure.

The reserved word holds a key K with every bit cared. For each code the
tester searches K at VREF (the word must match within the deadline), then
K with one bit flipped at VREF - G (the word must miss, and DONE must fire).
The window is the widest run of passing codes and the code is its centre,
the lower of two centres. The die is trimmed at 1.08 V and 85 C.
"""

from dataclasses import dataclass

CODES = 16
GUARD_V = 0.200          # miss search runs at VREF - G
TRIM_VDD = 1.08          # tester's trim condition
TRIM_TEMP = 85
MID_CODE = 8             # untrimmed code


class TrimError(RuntimeError):
    """No code of the die passes both searches."""


@dataclass(frozen=True)
class CodeResult:
    code: int
    match_ok: bool
    miss_ok: bool

    @property
    def passed(self):
        return self.match_ok and self.miss_ok


@dataclass(frozen=True)
class Window:
    low: int
    high: int

    @property
    def width(self):
        return self.high - self.low + 1

    @property
    def centre(self):
        return (self.low + self.high) // 2


def passing_window(passes):
    """Widest run of passing codes; of equally wide runs, the lowest.

    passes is a sequence of booleans indexed by code. Raises TrimError when
    no code passes.
    """
    passes = [bool(value) for value in passes]
    if len(passes) != CODES:
        raise ValueError(f"expected {CODES} codes, got {len(passes)}")
    best = None
    start = None
    for code, passed in enumerate(passes + [False]):
        if passed and start is None:
            start = code
        elif not passed and start is not None:
            run = Window(start, code - 1)
            if best is None or run.width > best.width:
                best = run
            start = None
    if best is None:
        raise TrimError("no trim code passes both the match and the guard-banded miss search")
    return best


def pick_code(results):
    """Code and window from one CodeResult per code, in any order."""
    by_code = {result.code: result for result in results}
    if sorted(by_code) != list(range(CODES)):
        raise ValueError(f"results must cover codes 0 to {CODES - 1} exactly once")
    window = passing_window([by_code[code].passed for code in range(CODES)])
    return window.centre, window
