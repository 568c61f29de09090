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

from tcam import bench, slice, trim  # noqa: E402
from tcam import waveform as wf  # noqa: E402

def main():
    corner = bench.Corner.from_environment()
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # tester's trim of this die at 1.08 V 85 C
    code, tester_window = slice.trim_die(corner, corner.folder / "trim")
    bench.log(f"tester code {code}, window {tester_window.low}..{tester_window.high}")

    # searches at the corner
    searches = slice.corner_searches(code, slice.VREF, sample)
    results, waves, clock = slice.run_searches(corner, corner.folder / "corner", "corner", corner.vdd,
                                               corner.temp, searches)

    # latch trip points of the observed rows, same die, at the corner
    trips = slice.trip_points(corner, corner.folder / "trip", code, corner.vdd, corner.temp)
    bench.log("trip points (V): " + ", ".join(f"{name} {value:.4f}" for name, value in trips.items()))

    margin, matched, matched_vref, wrong = slice.judge(results, trips, code)
    bench.figure("margin_mv", margin * 1e3, 4)
    bench.figure("matched_margin_mv", matched * 1e3, 4)
    bench.figure("matched_minus_vref_mv", matched_vref * 1e3, 4)
    bench.figure("wrong_flags_at_code", wrong)
    slack = slice.timing_slack(results, code)
    if slack is None:
        bench.log(f"a latch never decided at code {code}: no timing slack to print")
    else:
        bench.figure("timing_slack_ns", slack * 1e9, 4)
    windows = slice.decision_windows(results, clock)
    bench.figure("vref_excursion_mv", wf.excursion(waves["time"], waves["v(vref)"], windows) * 1e3, 4)
    bench.figure("vbp_excursion_mv", wf.excursion(waves["time"], waves["v(xslice.vbp)"], windows) * 1e3, 4)
    bench.figure("code", code)
    bench.figure("tester_window_codes", tester_window.width)
    bench.figure("trim_vdd", trim.TRIM_VDD)
    bench.figure("trim_temp", trim.TRIM_TEMP)
    if not sample:
        window = trim.passing_window([r.passed for r in slice.code_results(results)])
        untrimmed, _, _, _ = slice.judge(results, trips, trim.MID_CODE)
        bench.figure("window_codes", window.width)
        bench.figure("untrimmed_margin_mv", untrimmed * 1e3, 4)


if __name__ == "__main__":
    bench.guarded(main, "trim")
