#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro.py: trimmed whole-macro writes and searches at a corner
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, channel, macro, pattern, slice, trim  # noqa: E402
from tcam import waveform as wf  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mhz", type=float, default=200.0)
    parser.add_argument("--name", default="macro")
    arguments = parser.parse_args()
    name, period = arguments.name, 1e-6 / arguments.mhz
    corner = bench.Corner.from_environment()
    blocks = channel.corner_blocks(corner)

    # trim on the slice at 1.08 V 85 C, same die
    code, window = slice.trim_die(corner, corner.folder / "trim", blocks=blocks)
    bench.log(f"trim at {trim.TRIM_VDD} V {trim.TRIM_TEMP} C: code {code}, window {window.low}..{window.high}")

    # whole macro at the corner with that code
    cycles = pattern.macro_pattern()
    run = macro.MacroRun(cycles, period, corner.vdd, code, joint=blocks.joint)
    deck, clock = run.deck(corner.header.read_text(), corner)
    waves = bench.run(deck, corner.folder / "macro", "macro")
    wrong = macro.wrong_flags(waves, clock, cycles, corner.vdd)
    for index, flag, want, have in wrong:
        bench.log(f"cycle {index} ({cycles[index].kind}): {flag} is {have}, expected {want}")
    delays = macro.search_delays(waves, clock, cycles, corner.vdd, period, blocks.joint)
    worst = max(delays, key=lambda entry: entry[2])
    bench.log(f"slowest latched decision: cycle {worst[0]}, row {worst[1]}, {worst[2] * 1e9:.3f} ns")

    windows = macro.decision_windows(clock, delays)
    for node in ("vref", "xdut.vbp"):
        excursion = wf.excursion(waves["time"], waves[f"v({node})"], windows)
        bench.figure(f"{node.split('.')[-1]}_excursion_mv", excursion * 1e3, 4)

    bench.figure("wrong_flags", len(wrong))
    bench.figure("search_delay_ns", worst[2] * 1e9, 4)
    bench.figure("trim_code", code)
    bench.figure("trim_window_low", window.low)
    bench.figure("trim_window_high", window.high)
    bench.figure("trim_vdd", trim.TRIM_VDD)
    bench.figure("trim_temp", trim.TRIM_TEMP)


if __name__ == "__main__":
    bench.guarded(main, "macro")
