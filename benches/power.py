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
from tcam import waveform as wf  # noqa: E402

SEED = 20261225
SEARCHES = 10
HALF = SEARCHES // 2
PERIOD = 5e-9
WRITE_PARTS = 2
# Each run of the writes stops this long before a CLK rise, once the cycle's
# outputs have been read, and the last one before the last write's rise: the
# halves' decks differ from HOLD after it.
QUIET = 0.5e-9
# The halves run on past their last CLK rise: ngspice ends on the .tran stop
# as printed, which can lie a rounding error below that rise.
TAIL = 0.1e-9


def halves(cycles, first):
    """The two searching patterns: the writes and each half of the searches.

    Every measured search comes after the search before it, with that
    search's key on the pins before its own, as in one unbroken run: the
    first half carries the second's first search at its end, and the second
    half the first's last search at its start. The first search after the
    writes drew 5 % more than after a search.
    """
    return [cycles[:first + HALF + 1], cycles[:first] + cycles[first + HALF - 1:]]


def measured(first):
    """Cycles measured in each half: every search but the last, as in one
    unbroken run, whose last search had no next key on the pins."""
    return [range(first, first + HALF), range(first + 1, first + SEARCHES - HALF)]


def end(clock, first):
    """Where both halves stop, after their last cycles."""
    return clock.rise(first + HALF + 1) + TAIL


def pauses(clock, first):
    """Where each run of the writes stops, the last one before the last
    write's CLK rise, which the halves share."""
    return [clock.rise((first - 1) * part // WRITE_PARTS) - QUIET for part in range(1, WRITE_PARTS + 1)]


def search_power(waves, clock, cycles, vdd):
    """{cycle: {branch: watts}} over each listed cycle, CLK rise to CLK rise."""
    missing = [f"i(vm_{branch})" for branch in macro.BRANCHES if f"i(vm_{branch})" not in waves]
    if "time" not in waves or missing:
        raise wf.MeasurementError("no vector " + ", ".join(missing or ["time"]))
    return {cycle: macro.branch_power(waves, clock.rise(cycle), clock.rise(cycle + 1), vdd) for cycle in cycles}


def summary(powers):
    """(average of each branch, average supply, highest less lowest supply)
    over per-search powers {branch: watts}, each search of one length."""
    if not powers:
        raise wf.MeasurementError("no search to average over")
    branches = {branch: sum(power[branch] for power in powers) / len(powers) for branch in macro.BRANCHES}
    totals = [sum(power.values()) for power in powers]
    return branches, sum(branches.values()), max(totals) - min(totals)


def wrong_flags(records, clock, patterns, start, vdd):
    """macro.wrong_flags() over both halves. The flags read before `start`
    lie in the writes that both records share and are counted once."""
    wrong = []
    for half, (waves, cycles) in enumerate(zip(records, patterns)):
        wrong += [flag for flag in macro.wrong_flags(waves, clock, cycles, vdd)
                  if half == 0 or clock.fall(flag[0]) + macro.OUTPUT_VALID > start]
    return wrong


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

    # decks
    patterns = halves(cycles, first)
    header = corner.header.read_text()
    built = [macro.MacroRun(half, PERIOD, corner.vdd, code, joint=blocks.joint).deck(header, corner)
             for half in patterns]
    decks = [deck for deck, _ in built]
    clock = built[0][1]
    for deck in decks:
        deck.stop = end(clock, first)
    stops = pauses(clock, first)

    # One run of every cycle took 27 to 30 CPU-minutes, 50 on a loaded
    # machine, where the writes alone took more than 25. The writes run in
    # parts, each resumed from the last one's snapshot, and the two halves
    # run side by side from the last.
    folder = corner.folder / "power"
    writes = bench.snapshot_run(decks[0], folder, "writes1", stops[0])
    macro.require_power_up(writes, corner.vdd)
    for part, pause in enumerate(stops[1:], start=2):
        waves = bench.resumed_run(decks[0], folder, f"writes{part}", f"writes{part - 1}{bench.SNAPSHOT_SUFFIX}",
                                  float(writes["time"][-1]), at=pause)
        writes = bench.joined(writes, waves)
    snapshot = f"writes{WRITE_PARTS}{bench.SNAPSHOT_SUFFIX}"
    start = float(writes["time"][-1])
    resumed = bench.side_by_side([(bench.resumed_run, (deck, folder, f"searches{half + 1}", snapshot, start))
                                  for half, deck in enumerate(decks)])
    records = [bench.joined(writes, waves) for waves in resumed]

    # figures
    wrong = wrong_flags(records, clock, patterns, start, corner.vdd)
    for index, name, want, have in wrong:
        bench.log(f"cycle {index}: {name} {have}, expected {want}")
    powers = []
    for half, (waves, cycles_measured) in enumerate(zip(records, measured(first))):
        for cycle, power in search_power(waves, clock, cycles_measured, corner.vdd).items():
            bench.log(f"half {half + 1}, key {patterns[half][cycle].key:04x}: {sum(power.values()) * 1e3:.4f} mW")
            powers.append(power)
    branches, supply, spread = summary(powers)
    for branch, watts in branches.items():
        bench.figure(f"{branch}_mw", watts * 1e3, 4)
    bench.figure("supply_mw", supply * 1e3, 4)
    bench.figure("supply_spread_mw", spread * 1e3, 4)
    bench.figure("wrong_flags", len(wrong))
    bench.figure("trim_code", code)


if __name__ == "__main__":
    bench.guarded(main, "power")
