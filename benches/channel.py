#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# channel.py: drawn sense channel's margin in the trim slice
# ----------------------------------------------------------------------------
"""The trim slice with the drawn channel in every row that has one.

The extracted tcam_channel comes from the corner's netlist; the cells,
search-line driver, bias and SE generator come from their schematics, and
the merged stand-in row from the slice itself. The die is trimmed at
1.08 V and 85 C, then searched at the corner at the tester's code only.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, channel, slice  # noqa: E402


def main():
    corner = bench.Corner.from_environment()
    blocks = channel.corner_blocks(corner)
    bench.log(f"{channel.CELL} from {corner.netlist}, " + ("flat" if blocks.joint != "." else "hierarchical"))
    die = slice.trim_and_search(corner, sample=True, blocks=blocks)
    slice.print_code_figures(die)


if __name__ == "__main__":
    bench.guarded(main, "channel")
