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
from tcam.pattern import BASE_KEY  # noqa: E402

OBSERVED = ("a", "b", "r")


def excursion(waves, results, clock):
    """Largest move of the on-chip VREF from its value at CLK rise, through each decision."""
    worst = 0.0
    time, vref = waves["time"], waves["v(vref)"]
    for index, (item, rows) in enumerate(results, start=1):
        start = clock.rise(index)
        settled = wf.value_at(time, vref, start)
        stop = max(decision.latched_at or decision.deadline for decision, _ in rows.values())
        worst = max(worst, wf.window_max(time, vref, start, stop) - settled,
                    settled + wf.window_max(time, -vref, start, stop))
    return worst


def judge(results, trips, code):
    """Worst one-mismatch margin, smallest matched margin and wrong flags at one code."""
    margin, matched, wrong = None, None, 0
    for item, rows in results:
        if item.code != code or item.purpose not in ("match", "miss"):
            continue
        for name in OBSERVED:
            decision, peak = rows[name]
            should_match = (name != "b") == (item.purpose == "match")
            wrong += decision.match != should_match
            if should_match:
                matched = peak - trips[name] if matched is None else min(matched, peak - trips[name])
            else:
                margin = trips[name] - peak if margin is None else min(margin, trips[name] - peak)
    if margin is None or matched is None:
        raise wf.MeasurementError(f"no matching and one-mismatch search at code {code}")
    return margin, matched, wrong


def main():
    corner = bench.Corner.from_environment()
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # tester's trim of this die at 1.08 V 85 C
    code, tester_window = slice.trim_die(corner, corner.folder / "trim")
    bench.log(f"tester code {code}, window {tester_window.low}..{tester_window.high}")

    # searches at the corner
    flipped = BASE_KEY ^ (1 << slice.FLIP_COLUMN)
    if sample:
        searches = [slice.Search(code, BASE_KEY, slice.VREF, "match"), slice.Search(code, flipped, slice.VREF, "miss")]
    else:
        searches = slice.sweep_searches(slice.VREF)
        for judged in sorted({code, trim.MID_CODE}):
            searches += [slice.Search(judged, BASE_KEY, slice.VREF, "match"),
                         slice.Search(judged, flipped, slice.VREF, "miss")]
    results, waves, clock = slice.run_searches(corner, corner.folder / "corner", "corner", corner.vdd,
                                               corner.temp, searches)

    # latch trip points of the observed rows, same die, at the corner
    trips = slice.trip_points(corner, corner.folder / "trip", code, corner.vdd, corner.temp)
    bench.log("trip points (V): " + ", ".join(f"{name} {value:.4f}" for name, value in trips.items()))

    margin, matched, wrong = judge(results, trips, code)
    bench.figure("margin_mv", margin * 1e3, 4)
    bench.figure("matched_margin_mv", matched * 1e3, 4)
    bench.figure("wrong_flags_at_code", wrong)
    bench.figure("vref_excursion_mv", excursion(waves, results, clock) * 1e3, 4)
    bench.figure("code", code)
    bench.figure("tester_window_codes", tester_window.width)
    bench.figure("trim_vdd", trim.TRIM_VDD)
    bench.figure("trim_temp", trim.TRIM_TEMP)
    if not sample:
        window = trim.passing_window([r.passed for r in slice.code_results(results)])
        untrimmed, _, _ = judge(results, trips, trim.MID_CODE)
        bench.figure("window_codes", window.width)
        bench.figure("untrimmed_margin_mv", untrimmed * 1e3, 4)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        bench.log(f"trim bench failed: {error}")
        sys.exit(1)
