#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rsm.py: per-figure worst-case vectors, trimmed, against Monte Carlo
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, channel, rsm, slice, trim  # noqa: E402

EXTREMES = [(1.08, -40.0), (1.08, 85.0), (1.32, -40.0), (1.32, 85.0)]
FIGURES = {"delay": +1, "margin": -1, "power": +1}       # sign of worse
FIXED_CODE = 12           # fast enough that every design point decides before CLK falls
SEED = 7
LIBRARY = bench.KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"


def simulate(job):
    corner, name, vdd, temp, vector = job
    extra = rsm.parameter_lines(vector, LIBRARY.read_text()) if vector is not None else []
    point = slice.run_point(corner, corner.folder / name, name, vdd, temp, FIXED_CODE, extra,
                            blocks=channel.corner_blocks(corner))
    return {"delay": point.delay, "margin": point.margin, "power": point.power}


def trimmed_window(job):
    corner, name, vector = job
    extra = rsm.parameter_lines(vector, LIBRARY.read_text())
    try:
        _, window = slice.trim_die(corner, corner.folder / name, extra, channel.corner_blocks(corner))
        return window.width
    except trim.TrimError:
        return 0


def worst_conditions(pool, corner):
    """{figure: (vdd, temp)} where each figure is worst at the nominal die."""
    nominal = list(pool.map(simulate, [(corner, f"ext{i}", v, t, None) for i, (v, t) in enumerate(EXTREMES)]))
    worst_condition = {}
    for figure, sign in FIGURES.items():
        index = max(range(len(EXTREMES)), key=lambda i: sign * nominal[i][figure])
        worst_condition[figure] = EXTREMES[index]
        bench.log(f"{figure}: worst at {EXTREMES[index][0]} V {EXTREMES[index][1]} C")
    return worst_condition


def fit_surfaces(pool, corner, worst_condition):
    """{figure: Surface} from a central composite design at each worst condition."""
    design = rsm.central_composite()
    runs = {}
    for vdd, temp in sorted(set(worst_condition.values())):
        jobs = [(corner, f"ccd_{vdd}_{temp}_{i}", vdd, temp, point) for i, point in enumerate(design)]
        runs[(vdd, temp)] = list(pool.map(simulate, jobs))
    return {figure: rsm.Surface.fit(design, [run[figure] for run in runs[worst_condition[figure]]])
            for figure in FIGURES}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--monte-carlo", type=int, default=10)
    parser.add_argument("--workers", type=int, default=min(2, os.cpu_count() or 1))
    arguments = parser.parse_args()
    corner = bench.Corner.from_environment()
    pool = ProcessPoolExecutor(arguments.workers)

    # external noise: worst supply and temperature of each figure
    worst_condition = worst_conditions(pool, corner)
    conditions = sorted(set(worst_condition.values()))

    # internal noise: central composite design at each condition
    surfaces = fit_surfaces(pool, corner, worst_condition)

    # each figure's 3-sigma vector: predicted, simulated, and trimmed
    vectors = {figure: surfaces[figure].worst_vector(sign) for figure, sign in FIGURES.items()}
    checks = list(pool.map(simulate, [(corner, f"vector_{figure}", *worst_condition[figure], vectors[figure])
                                      for figure in FIGURES]))
    windows = list(pool.map(trimmed_window, [(corner, f"trim_{figure}", vectors[figure]) for figure in FIGURES]))
    for (figure, vector), check, window in zip(vectors.items(), checks, windows):
        bench.log(f"{figure} vector " + ", ".join(f"{a} {v:+.2f}" for a, v in zip(rsm.AXES, vector))
                  + f": window {window} codes")
        bench.figure(f"{figure}_predicted", surfaces[figure](vector)[0])
        bench.figure(f"{figure}_simulated", check[figure])
        bench.figure(f"{figure}_window_codes", window)

    # short seeded Monte Carlo in the same space
    draws = np.random.default_rng(SEED).normal(size=(arguments.monte_carlo, len(rsm.AXES)))
    errors = []
    for vdd, temp in conditions:
        simulated = list(pool.map(simulate, [(corner, f"mc_{vdd}_{temp}_{i}", vdd, temp, draw)
                                             for i, draw in enumerate(draws)]))
        for figure, sign in FIGURES.items():
            if worst_condition[figure] != (vdd, temp):
                continue
            predicted = surfaces[figure](draws)
            worst_simulated = max(sign * run[figure] for run in simulated) * sign
            worst_predicted = max(sign * predicted) * sign
            error = abs(worst_predicted - worst_simulated) / abs(worst_simulated) * 100
            bench.log(f"{figure}: Monte Carlo worst {worst_simulated:.4g}, surface {worst_predicted:.4g}")
            errors.append(error)
    pool.shutdown()

    bench.figure("worst_case_window_codes", min(windows))
    bench.figure("worst_error_pct", max(errors), 4)


if __name__ == "__main__":
    bench.guarded(main, "rsm")
