#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py: average supply power at 200 MHz, random keys
# ----------------------------------------------------------------------------
"""Random ternary words are stored by .ic, then random keys are searched.

No word is written, so the valid bits stay clear and MATCH stays low: the
capture flops' outputs do not toggle. Every analog path, the search lines,
the sequencer's clocks and the flag capture run as in use.
"""

import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, macro, pattern, slice  # noqa: E402

SEED = 20261225
SEARCHES = 10
PERIOD = 5e-9


def main():
    corner = bench.Corner.from_environment()
    code, _ = slice.trim_die(corner, corner.folder / "trim")

    chance = random.Random(SEED)
    storage = {row: (chance.getrandbits(16), chance.getrandbits(16)) for row in range(pattern.WORDS)}
    cycles = [pattern.Cycle("reset")] + [pattern.Cycle("search", key=chance.getrandbits(16))
                                         for _ in range(SEARCHES)]
    run = macro.MacroRun(cycles, PERIOD, corner.vdd, code, storage=storage)
    deck, clock = run.deck(corner.header.read_text(), corner)
    waves = bench.run(deck, corner.folder / "power", "power")

    wrong = macro.wrong_flags(waves, clock, cycles, corner.vdd)
    branches = macro.branch_power(waves, clock.rise(1), clock.rise(len(cycles) - 1), corner.vdd)
    for branch, watts in branches.items():
        bench.figure(f"{branch}_mw", watts * 1e3, 4)
    bench.figure("supply_mw", sum(branches.values()) * 1e3, 4)
    bench.figure("wrong_flags", len(wrong))
    bench.figure("trim_code", code)


if __name__ == "__main__":
    bench.guarded(main, "power")
