#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_search.py: match lines, VREF and flags of two slice searches (a PNG)
# ----------------------------------------------------------------------------
"""Draws doc/search_typ.png from the waveforms of a trim bench's corner run.

usage: doc/plot_search.py CORNER_TXT CODE OUT.png
CORNER_TXT is corner/corner.txt of a plain trim run; CODE is the tester's
code that run printed. The two searches drawn are the run's own searches at
that code: the key that the reserved word matches, and the key with one bit
flipped, both against VREF.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from tcam import bench, slice  # noqa: E402
from tcam import waveform as wf  # noqa: E402


def main():
    wave_file, code, out = sys.argv[1], int(sys.argv[2]), sys.argv[3]
    waves = wf.read_wrdata(wave_file)
    searches = slice.corner_searches(code, slice.VREF, sample=False)
    # the judged pair follows the sweep: its last match search and its miss search
    judged = [index for index, item in enumerate(searches, start=1) if item.code == code]
    matches = [index for index in judged if searches[index - 1].purpose == "match"]
    misses = [index for index in judged if searches[index - 1].purpose == "miss"]
    if not matches or not misses:
        raise SystemExit(f"no match and miss search at code {code}")
    picked = [matches[-1], misses[-1]]
    clock = bench.Clock(slice.PERIOD, start=slice.SETTLE)
    time = waves["time"]
    figure, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, index in zip(axes, picked):
        start, stop = clock.rise(index) - 0.3e-9, clock.rise(index) + slice.PERIOD - 0.3e-9
        keep = (time >= start) & (time <= stop)
        t = (time[keep] - clock.rise(index)) * 1e9
        for name, label in (("v(clk)", "CLK"), ("v(xslice.ml_17)", "replica line"),
                            ("v(xslice.ml_16)", "reserved word's line"), ("v(xslice.ml_0)", "word a's line"),
                            ("v(vref)", "VREF"), ("v(flag_r)", "reserved flag")):
            axis.plot(t, waves[name][keep], label=label, linewidth=1)
        axis.set_title(f"code {code}: {searches[index - 1].purpose} search")
        axis.set_xlabel("time from CLK rise (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    main()
