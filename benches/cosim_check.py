#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cosim_check.py: mixed sequencer against the gate netlist, whole macro
# ----------------------------------------------------------------------------
"""The macro pattern at the corner twice, on one trim of the die: once with
the sequencer's gate netlist on transistors and once with its inner logic in
Icarus. Prints each figure of both runs and their difference.
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, channel, macro, pattern, slice  # noqa: E402

PERIOD = 5e-9


def cpu_figures(folder, name):
    """CPU seconds and transient iterations of one ngspice run, from its records."""
    seconds = float((folder / f"{name}{bench.CPU_SUFFIX}").read_text())
    found = re.search(r"Transient iterations\s*=\s*(\d+)", (folder / f"{name}.log").read_text())
    if not found:
        raise bench.SimulationError(f"{folder / name}.log: no transient iteration count")
    return {"cpu_s": seconds, "iterations": int(found.group(1))}


def main():
    corner = bench.Corner.from_environment()
    blocks = channel.corner_blocks(corner)
    code, _ = slice.trim_die(corner, corner.folder / "trim", blocks=blocks)
    cycles = pattern.macro_pattern()

    figures = {}
    for kind, sequencer in (("gates", bench.SEQ_NETLIST), ("mixed", macro.MIXED_SEQUENCER)):
        run = macro.MacroRun(cycles, PERIOD, corner.vdd, code, joint=blocks.joint, sequencer=sequencer)
        deck, clock = run.deck(corner.header.read_text(), corner)
        folder = corner.folder / kind
        waves = bench.run(deck, folder, kind)
        figures[kind] = macro.judge(waves, clock, cycles, corner.vdd, PERIOD, blocks.joint)
        figures[kind].update(cpu_figures(folder, kind))

    for name in figures["gates"]:
        gates, mixed = figures["gates"][name], figures["mixed"][name]
        bench.figure(f"gates_{name}", gates, 5)
        bench.figure(f"mixed_{name}", mixed, 5)
        bench.figure(f"difference_{name}", mixed - gates, 4)
    bench.figure("trim_code", code)


if __name__ == "__main__":
    bench.guarded(main, "cosim_check")
