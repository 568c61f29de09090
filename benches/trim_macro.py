#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# trim_macro.py: the tester's trim on the whole macro's pins
# ----------------------------------------------------------------------------
"""The trim procedure run on the whole macro at 1.08 V and 85 C, read from
MATCH_RSV and ERR as a tester reads them, against the slice's trim of the
same die. Run outside CI (make trim-macro); its result is recorded in the
datasheet.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, channel, macro, pattern, slice, trim  # noqa: E402
from tcam import waveform as wf  # noqa: E402

PERIOD = 5e-9
RECORD_MINUTES = 90      # a recorded run outside CI, thirty-four cycles of the whole macro


def main():
    corner = bench.Corner.from_environment()
    blocks = channel.corner_blocks(corner)
    slice_code, slice_window = slice.trim_die(corner, corner.folder / "trim", blocks=blocks)

    key, flipped = pattern.BASE_KEY, pattern.BASE_KEY ^ (1 << slice.FLIP_COLUMN)
    cycles = [pattern.Cycle("reset"), pattern.Cycle("write", addr=pattern.RESERVED, data=key, care=0xFFFF)]
    codes, vrefs = [0, 0], [slice.VREF, slice.VREF]
    for code in range(trim.CODES):
        cycles += [pattern.Cycle("search", key=key), pattern.Cycle("search", key=flipped)]
        codes += [code, code]
        vrefs += [slice.VREF, slice.VREF - trim.GUARD_V]
    header = corner.header_at(trim.TRIM_VDD, trim.TRIM_TEMP)
    run = macro.MacroRun(cycles, PERIOD, trim.TRIM_VDD, 0, codes=codes, vrefs=vrefs, joint=blocks.joint)
    deck, clock = run.deck(header, corner)
    waves = bench.run(deck, corner.folder / "macro", "macro", cpu_limit_s=RECORD_MINUTES * 60)
    macro.require_power_up(waves, trim.TRIM_VDD)

    results = []
    for code in range(trim.CODES):
        read = []
        for index in (2 + 2 * code, 3 + 2 * code):
            at = clock.fall(index) + macro.OUTPUT_VALID
            match = wf.value_at(waves["time"], waves["v(match_rsv)"], at) > trim.TRIM_VDD / 2
            error = wf.value_at(waves["time"], waves["v(err)"], at) > trim.TRIM_VDD / 2
            read.append((match, error))
        (match_hit, match_error), (miss_hit, miss_error) = read
        results.append(trim.CodeResult(code, match_hit and not match_error, not miss_hit and not miss_error))
    bench.log("macro passes: " + "".join("1" if r.passed else "0" for r in results))
    code, window = trim.pick_code(results)
    bench.figure("macro_code", code)
    bench.figure("macro_window_low", window.low)
    bench.figure("macro_window_high", window.high)
    bench.figure("slice_code", slice_code)
    bench.figure("slice_window_low", slice_window.low)
    bench.figure("slice_window_high", slice_window.high)


if __name__ == "__main__":
    bench.guarded(main, "trim_macro")
