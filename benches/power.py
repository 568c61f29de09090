#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py: average supply power at 200 MHz, random keys
# ----------------------------------------------------------------------------
"""Sixteen random ternary words are written, then random keys are searched.

Power is averaged over the searches alone, every branch printed. The words
go in through the write port: storage set by .ic made the whole macro's
operating point fall back to gmin stepping, which had not finished after
five CPU-minutes (against 75 s without).
"""

import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, channel, macro, pattern, slice  # noqa: E402

SEED = 20261225
SEARCHES = 10
PERIOD = 5e-9


def main():
    corner = bench.Corner.from_environment()
    blocks = channel.corner_blocks(corner)
    code, _ = slice.trim_die(corner, corner.folder / "trim", blocks=blocks)

    chance = random.Random(SEED)
    words = [(chance.getrandbits(16), chance.getrandbits(16)) for _ in range(pattern.WORDS)]
    cycles = [pattern.Cycle("reset")]
    cycles += [pattern.Cycle("write", addr=addr, data=data, care=care) for addr, (data, care) in enumerate(words)]
    first = len(cycles)
    cycles += [pattern.Cycle("search", key=chance.getrandbits(16)) for _ in range(SEARCHES)]
    run = macro.MacroRun(cycles, PERIOD, corner.vdd, code, joint=blocks.joint)
    deck, clock = run.deck(corner.header.read_text(), corner)
    waves = bench.run(deck, corner.folder / "power", "power")

    wrong = macro.wrong_flags(waves, clock, cycles, corner.vdd)
    branches = macro.branch_power(waves, clock.rise(first), clock.rise(len(cycles) - 1), corner.vdd)
    for branch, watts in branches.items():
        bench.figure(f"{branch}_mw", watts * 1e3, 4)
    bench.figure("supply_mw", sum(branches.values()) * 1e3, 4)
    bench.figure("wrong_flags", len(wrong))
    bench.figure("trim_code", code)


if __name__ == "__main__":
    bench.guarded(main, "power")
