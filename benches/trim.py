#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim.py: trim slice window, margins and latch trip points
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, slice, trim  # noqa: E402
from tcam import waveform as wf  # noqa: E402


def excursion(waves, results, clock):
    """Largest move of the on-chip VREF from its value at CLK rise, through each decision."""
    worst = 0.0
    for index, (item, rows) in enumerate(results, start=1):
        start = clock.rise(index)
        settled = wf.value_at(waves["time"], waves["v(vref)"], start)
        stop = max(decision.latched_at for decision, _ in rows.values())
        low = -wf.window_max(waves["time"], -waves["v(vref)"], start, stop)
        high = wf.window_max(waves["time"], waves["v(vref)"], start, stop)
        worst = max(worst, settled - low, high - settled)
    return worst


def main():
    corner = bench.Corner.from_environment()

    # tester's trim of this die at 1.08 V 85 C
    code, tester_window = slice.trim_die(corner, corner.folder / "trim")
    bench.log(f"tester code {code}, window {tester_window.low}..{tester_window.high}")

    # second sweep at the corner: window and margins
    results, waves = slice.run_sweep(corner, corner.folder / "corner", "corner", corner.vdd, corner.temp,
                                     margins=True)
    window = trim.passing_window([result.passed for result in slice.code_results(results)])
    clock = slice.bench.Clock(slice.PERIOD, start=slice.SETTLE)

    # latch trip points of the observed rows, same die, at the corner
    trips = slice.trip_points(corner, corner.folder / "trip", code, corner.vdd, corner.temp)
    bench.log("trip points (V): " + ", ".join(f"{name} {value:.4f}" for name, value in trips.items()))

    def margins_at(wanted):
        worst, wrong = None, 0
        for item, rows in results:
            if item.code != wanted or item.purpose not in ("match", "miss"):
                continue
            for name in ("a", "b", "r"):
                decision, peak = rows[name]
                should_match = (name != "b") == (item.purpose == "match")
                if decision.match != should_match:
                    wrong += 1
                if not should_match:
                    margin = trips[name] - peak
                    worst = margin if worst is None else min(worst, margin)
        if worst is None:
            raise wf.MeasurementError(f"no one-mismatch search at code {wanted}")
        return worst, wrong

    margin, wrong = margins_at(code)
    untrimmed, _ = margins_at(trim.MID_CODE)
    matched = [rows[name][0] for item, rows in results if item.code == code and item.purpose == "match"
               for name in ("a", "r")]

    bench.figure("trim", "window_codes", window.width)
    bench.figure("trim", "margin_mv", margin * 1e3, 4)
    bench.figure("trim", "untrimmed_margin_mv", untrimmed * 1e3, 4)
    bench.figure("trim", "wrong_flags_at_code", wrong)
    bench.figure("trim", "matched_words_ok", int(all(decision.match for decision in matched)))
    bench.figure("trim", "vref_excursion_mv", excursion(waves, results, clock) * 1e3, 4)
    bench.figure("trim", "code", code)
    bench.figure("trim", "tester_window_codes", tester_window.width)
    bench.figure("trim", "trim_vdd", trim.TRIM_VDD)
    bench.figure("trim", "trim_temp", trim.TRIM_TEMP)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        bench.log(f"trim bench failed: {error}")
        sys.exit(1)
