#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# macro.py: trimmed whole-macro writes and searches at a corner
# ----------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, channel, macro, pattern, slice, trim  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mhz", type=float, default=200.0)
    parser.add_argument("--name", default="macro")
    parser.add_argument("--gates-at", default="typ_1p20V_25C",
                        help="corner whose run keeps the whole sequencer on transistors ('none' for no corner)")
    arguments = parser.parse_args()
    period = 1e-6 / arguments.mhz
    corner = bench.Corner.from_environment()
    blocks = channel.corner_blocks(corner)

    # trim on the slice at 1.08 V 85 C, same die
    code, window = slice.trim_die(corner, corner.folder / "trim", blocks=blocks)
    bench.log(f"trim at {trim.TRIM_VDD} V {trim.TRIM_TEMP} C: code {code}, window {window.low}..{window.high}")

    # whole macro at the corner with that code
    cycles = pattern.macro_pattern()
    sequencer = bench.SEQ_NETLIST if corner.name == arguments.gates_at else macro.MIXED_SEQUENCER
    bench.log(f"sequencer: {sequencer}")
    run = macro.MacroRun(cycles, period, corner.vdd, code, joint=blocks.joint, sequencer=sequencer)
    deck, clock = run.deck(corner.header.read_text(), corner)
    waves = bench.run(deck, corner.folder / "macro", "macro")
    for figure, value in macro.judge(waves, clock, cycles, corner.vdd, period, blocks.joint).items():
        bench.figure(figure, value, 4)
    bench.figure("trim_code", code)
    bench.figure("trim_window_low", window.low)
    bench.figure("trim_window_high", window.high)
    bench.figure("trim_vdd", trim.TRIM_VDD)
    bench.figure("trim_temp", trim.TRIM_TEMP)


if __name__ == "__main__":
    bench.guarded(main, "macro")
