#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# routed_sen.py: routed against synthesised sequencer in the whole macro
# ----------------------------------------------------------------------------
"""The whole macro at the corner, once with the synthesised sequencer and
once with the stock flow's routed netlist (cells only, no wire parasitics),
at a fixed trim code: CLK to SEN at the SE generator, and the search delay.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, channel, macro  # noqa: E402
from tcam import waveform as wf  # noqa: E402
from tcam.pattern import BASE_KEY, MASK, Cycle  # noqa: E402

PERIOD = 5e-9
CODE = 6                # the tester's code at 1.08 V 85 C in the trim bench's plain run
ROUTED = bench.ROOT / "build" / "flow" / "tcam_seq_routed.sp"
CYCLES = [Cycle("reset"), Cycle("write", addr=0, data=BASE_KEY, care=MASK),
          Cycle("search", key=BASE_KEY), Cycle("search", key=BASE_KEY ^ 1)]


def clk_to_sen(waves, clock, vdd):
    """CLK rise to SEN rise, 50% to 50%, of every search."""
    time, half = waves["time"], vdd / 2
    delays = []
    for index, cycle in enumerate(CYCLES):
        if cycle.kind == "search":
            start = wf.first_crossing(time, waves["v(clk)"], half, "rise", after=clock.rise(index) - PERIOD / 4)
            delays.append(wf.first_crossing(time, waves["v(xdut.sen)"], half, "rise", after=start) - start)
    return delays


def main():
    corner = bench.Corner.from_environment()
    blocks = channel.corner_blocks(corner)
    if not ROUTED.is_file():
        raise bench.SimulationError(f"no routed netlist {ROUTED} (make routed-sen builds it)")
    for name, netlist in (("synthesised", bench.SEQ_NETLIST), ("routed", ROUTED)):
        run = macro.MacroRun(CYCLES, PERIOD, corner.vdd, CODE, joint=blocks.joint, sequencer=netlist)
        deck, clock = run.deck(corner.header.read_text(), corner)
        waves = bench.run(deck, corner.folder / name, name)
        macro.require_power_up(waves, corner.vdd)
        sen = clk_to_sen(waves, clock, corner.vdd)
        delays = macro.search_delays(waves, clock, CYCLES, corner.vdd, PERIOD, blocks.joint, [0, macro.REPLICA])
        bench.figure(f"{name}_clk_to_sen_ns", max(sen) * 1e9, 4)
        bench.figure(f"{name}_search_delay_ns", max(d for _, _, d in delays) * 1e9, 4)
        bench.figure(f"{name}_wrong_flags", len(macro.wrong_flags(waves, clock, CYCLES, corner.vdd)))


if __name__ == "__main__":
    bench.guarded(main, "routed_sen")
