#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model.py: real-number model against the transistors at a corner
# ----------------------------------------------------------------------------
"""The model's parameters come from block simulations made here, at this
corner; the transistors' search delay from a short run of the whole macro,
whose sequencer keeps its inner logic in Icarus and every cell at an analog
node or pin on transistors. Both search the same words at the same trim code, and the slowest latched
decision of the written words and the replica is compared.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, channel, logic, macro, modelparams  # noqa: E402
from tcam.pattern import BASE_KEY, MASK, Cycle, expected_flags  # noqa: E402

PERIOD = 5e-9
CODE = 8               # the untrimmed mid code, so that no trim run is needed
WORDS = {0: (BASE_KEY, MASK), 1: (BASE_KEY ^ 0x0100, MASK)}
KEYS = [BASE_KEY, BASE_KEY ^ 1]


def cycles():
    """Two words written an idle cycle apart (see modelparams.CELLS), then
    two searches: each word matched once and missed by one or two bits."""
    pattern = [Cycle("reset")]
    for row, (data, care) in WORDS.items():
        pattern += [Cycle("write", addr=row, data=data, care=care), Cycle("idle")]
    return pattern[:-1] + [Cycle("search", key=key) for key in KEYS]


def transistor_delay(corner, folder, blocks):
    run = macro.MacroRun(cycles(), PERIOD, corner.vdd, CODE, joint=blocks.joint, sequencer=macro.MIXED_SEQUENCER)
    deck, clock = run.deck(corner.header.read_text(), corner)
    waves = bench.run(deck, folder, "macro")
    macro.require_power_up(waves, corner.vdd)
    wrong = macro.wrong_flags(waves, clock, run.cycles, corner.vdd)
    bench.figure("transistor_wrong_flags", len(wrong))
    rows = sorted(WORDS) + [macro.REPLICA]
    delays = macro.search_delays(waves, clock, run.cycles, corner.vdd, PERIOD, blocks.joint, rows)
    for index, row, delay in delays:
        bench.log(f"transistors: cycle {index}, row {row}: {delay * 1e9:.3f} ns")
    return max(delay for _, _, delay in delays)


def model_wrong_flags(found):
    """MATCH, MATCH_RSV and ERR of the model's run that differ from the reference."""
    wrong = 0
    for index, (flags, error) in enumerate(expected_flags(cycles())):
        match, reserved, err = found[index]
        want = sum(bit << word for word, bit in enumerate(flags[:-1]))
        wrong += (match != want) + (reserved != flags[-1]) + (err != error)
    return wrong


def model_delay(params, sdf, folder):
    lines, found = logic.run_model(cycles(), PERIOD, CODE, params, sdf, folder)
    bench.figure("model_wrong_flags", model_wrong_flags(found))
    rows = set(WORDS) | {macro.REPLICA}
    delays = [(index, row, delay) for index, row, delay in lines if row in rows]
    if len(delays) != len(KEYS) * len(rows):
        raise bench.SimulationError(f"model: {len(delays)} decisions for {len(KEYS)} searches of {len(rows)} rows")
    for index, row, delay in delays:
        bench.log(f"model: cycle {index}, row {row}: {delay * 1e9:.3f} ns")
    return max(delay for _, _, delay in delays)


def main():
    corner = bench.Corner.from_environment()
    blocks = channel.corner_blocks(corner)
    params, sdf = modelparams.write_params(corner, corner.folder / "blocks")
    for name, value in modelparams.read_params(params).items():
        bench.log(f"{name:<10} {value:.6e}")

    model = model_delay(params, sdf, corner.folder / "model")
    transistors = transistor_delay(corner, corner.folder / "macro", blocks)

    bench.figure("model_search_delay_ns", model * 1e9, 4)
    bench.figure("transistor_search_delay_ns", transistors * 1e9, 4)
    bench.figure("delay_error_pct", 100 * abs(model - transistors) / transistors, 3)
    bench.figure("trim_code", CODE)


if __name__ == "__main__":
    bench.guarded(main, "model")
