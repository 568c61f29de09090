#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py: trim slice window, margins and latch trip points
# ----------------------------------------------------------------------------
"""Trims the die on the slice at 1.08 V and 85 C, then judges it at the corner.

A plain run sweeps every code again at the corner for the window, and takes
the margins at the tester's code and at code 8. A mismatch sample searches
only at the tester's code: the one-mismatch margin of every observed word
against its own latch's trip point, and the matching words' flags.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, channel, slice, trim  # noqa: E402

def main():
    corner = bench.Corner.from_environment()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    die = slice.trim_and_search(corner, sample, channel.corner_blocks(corner))
    slice.print_code_figures(die)
    if not sample:
        window = trim.passing_window([r.passed for r in slice.code_results(die.results)])
        untrimmed, _, _, _ = slice.judge(die.results, die.trips, trim.MID_CODE)
        bench.figure("window_codes", window.width)
        bench.figure("untrimmed_margin_mv", untrimmed * 1e3, 4)


if __name__ == "__main__":
    bench.guarded(main, "trim")
