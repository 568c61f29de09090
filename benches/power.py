#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# power.py: average supply power at 200 MHz, random keys
# ----------------------------------------------------------------------------
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, macro, pattern, slice  # noqa: E402

SEED = 20261225
SEARCHES = 10
PERIOD = 5e-9


def random_cycles():
    """Reset, sixteen random ternary writes, then random-key searches."""
    chance = random.Random(SEED)
    cycles = [pattern.Cycle("reset")]
    for addr in range(pattern.WORDS):
        cycles.append(pattern.Cycle("write", addr=addr, data=chance.getrandbits(16), care=chance.getrandbits(16)))
    cycles += [pattern.Cycle("search", key=chance.getrandbits(16)) for _ in range(SEARCHES)]
    return cycles


def main():
    corner = bench.Corner.from_environment()
    code, _ = slice.trim_die(corner, corner.folder / "trim")
    cycles = random_cycles()
    run = macro.MacroRun(cycles, PERIOD, corner.vdd, code)
    deck, clock = run.deck(corner.header.read_text(), corner)
    waves = bench.run(deck, corner.folder / "power", "power")
    wrong = macro.wrong_flags(waves, clock, cycles, corner.vdd)
    first = cycles.index(next(c for c in cycles if c.kind == "search"))
    branches = macro.branch_power(waves, clock.rise(first), clock.rise(len(cycles) - 1) + PERIOD, corner.vdd)
    for branch, watts in branches.items():
        bench.figure(f"{branch}_mw", watts * 1e3, 4)
    bench.figure("supply_mw", sum(branches.values()) * 1e3, 4)
    bench.figure("wrong_flags", len(wrong))
    bench.figure("trim_code", code)


if __name__ == "__main__":
    try:
        main()
    except Exception as error:
        bench.log(f"power bench failed: {error}")
        sys.exit(1)
