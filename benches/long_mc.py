#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# long_mc.py: long Monte Carlo on the kit's statistical models
# ----------------------------------------------------------------------------
import argparse
import dataclasses
import importlib.util
import math
import os
import re
import resource
import subprocess
import sys
import time
from collections import deque
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tcam import bench, rsm  # noqa: E402

# The response-surface bench is loaded as a module, so its simulate(),
# supply and temperature extremes and fixed code serve both benches alike.
SPEC = importlib.util.spec_from_file_location("rsm_bench", ROOT / "benches" / "rsm.py")
rsm_bench = importlib.util.module_from_spec(SPEC)
sys.modules["rsm_bench"] = rsm_bench
SPEC.loader.exec_module(rsm_bench)

FIGURES = rsm_bench.FIGURES      # sign of worse
LIBRARY = rsm_bench.LIBRARY
SAMPLES = 200
WORKERS = 4
SEED_BASE = 1000                 # sample k runs with seed 1000 + k
DIE_PARAMETERS = ("nmos_vfbo", "nmos_ctl", "pmos_vfbo", "pmos_ctl")
SAMPLE_LINE = re.compile(r"mc sample (?P<sample>\d+) seed (?P<seed>\d+) vdd (?P<vdd>[-0-9.]+) "
                         r"temp (?P<temp>[-0-9.]+): (?P<rest>.*)$")


class MonteCarloError(ValueError):
    """A header, library or set of results the comparison cannot use."""


# ----------------------------------------------------------------------------
# statistical header
# ----------------------------------------------------------------------------
def library_section(library_text, name):
    match = re.search(rf"^\.LIB\s+{name}\s*$(.*?)^\.ENDL", library_text, re.M | re.S | re.I)
    if not match:
        raise MonteCarloError(f"no section {name} in the MOS corner library")
    return match.group(1)


def section_includes(text):
    return re.findall(r"^\s*\.include\s+(\S+)", text, re.M | re.I)


def statistical_lines(library_text, models):
    """The kit's global process and local mismatch sections, joined.

    mos_tt_stat draws the corner parameters with gauss() and then includes
    the plain device models; mos_tt_mismatch keeps typical corner parameters
    and includes device models that draw each instance's own shifts with
    agauss(). Both define the same subcircuits, so they cannot be loaded
    side by side: mos_tt_stat's parameters and statistics file are taken,
    and its plain models are swapped for the mismatch section's files.
    """
    stat = library_section(library_text, "mos_tt_stat")
    plain = set(section_includes(library_section(library_text, "mos_tt")))
    mismatch = section_includes(library_section(library_text, "mos_tt_mismatch"))
    parameters = [line.strip() for line in stat.splitlines() if re.match(r"^\s*\.param\s", line, re.I)]
    global_files = [name for name in section_includes(stat) if name not in plain]
    if not parameters or not global_files or not mismatch:
        raise MonteCarloError("the statistical or mismatch section lacks its parameters or files")
    return parameters + [f".include {Path(models) / name}" for name in global_files + mismatch]


def die_measures():
    """.meas lines that print the die's global corner parameters in the log."""
    return [f".meas tran die_{name} param={{sg13g2_lv_{name}}}" for name in DIE_PARAMETERS]


def sample_header(header_text, seed, library_text, models):
    """The corner's header with the kit's statistical models and a seed in
    place of its typical MOS section; a header without that section fails."""
    pattern = re.compile(r"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_tt\s*$", re.M | re.I)
    found = pattern.findall(header_text)
    if len(found) != 1:
        raise MonteCarloError(f"the header holds {len(found)} typical low-voltage MOS sections, not one")
    replacement = "\n".join(statistical_lines(library_text, models) + die_measures())
    text = pattern.sub(lambda _: replacement, header_text)
    lines = []
    for line in text.splitlines():
        if re.match(r"^\.option", line, re.I):
            line = re.sub(r"\s+seed\s*=\s*\S+", "", line, flags=re.I)
            if line.strip().lower() == ".option":
                continue
        lines.append(line)
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def die_values(log_text):
    """{parameter: value} of the die as the deck's measures printed it."""
    values = {}
    for name in DIE_PARAMETERS:
        match = re.search(rf"^die_{name}\s*=\s*([-+0-9.eE]+)", log_text, re.M)
        if not match:
            raise MonteCarloError(f"no die_{name} in the log")
        values[name] = float(match.group(1))
    return values


# ----------------------------------------------------------------------------
# statistics and comparison
# ----------------------------------------------------------------------------
def worst(values, sign):
    """The worst of values, where sign says which way is worse."""
    values = checked(values)
    return sign * max(sign * value for value in values)


def checked(values):
    values = list(values)
    if not values:
        raise MonteCarloError("no samples")
    for value in values:
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MonteCarloError(f"not a number: {value!r}")
    return values


def error_pct(predicted, simulated):
    if simulated == 0:
        raise MonteCarloError("a Monte Carlo worst of zero has no relative error")
    return abs(predicted - simulated) / abs(simulated) * 100


def statistics(values, sign):
    """Worst, mean and sample standard deviation of one figure."""
    values = np.array(checked(values), dtype=float)
    sigma = float(values.std(ddof=1)) if len(values) > 1 else 0.0
    return {"worst": worst(values.tolist(), sign), "mean": float(values.mean()), "sigma": sigma}


def compare(surface_worst, samples):
    """Per figure: the surface's 3-sigma prediction against the samples.

    samples holds each figure's list of values over the runs that gave one.
    """
    rows = {}
    for figure, sign in FIGURES.items():
        if figure not in surface_worst or figure not in samples:
            raise MonteCarloError(f"no {figure}")
        row = statistics(samples[figure], sign)
        row["surface_worst"] = float(surface_worst[figure])
        row["error_pct"] = error_pct(row["surface_worst"], row["worst"])
        rows[figure] = row
    return rows


def sample_line(sample, seed, vdd, temp, result):
    where = f"mc sample {sample} seed {seed} vdd {vdd:g} temp {temp:g}"
    if "error" in result:
        return f"{where}: failed ({result['error']})"
    figures = " ".join(f"{figure} {result[figure]:.6g}" for figure in FIGURES)
    die = " ".join(f"{name} {value:.6g}" for name, value in result["die"].items())
    return f"{where}: {figures} die {die}"


def write_line(line):
    """One log line in a single write, so that a worker's log cannot split it."""
    os.write(sys.stderr.fileno(), (line + "\n").encode())


def parse_sample_line(line):
    """(sample, seed, vdd, temp, {figure: value} or None for a failed run).

    A worker's unfinished log line can stand in front of a sample line, so
    the sample line is searched for, not matched from the start.
    """
    match = SAMPLE_LINE.search(line.strip())
    if not match:
        return None
    key = (int(match["sample"]), int(match["seed"]), float(match["vdd"]), float(match["temp"]))
    rest = match["rest"]
    if rest.startswith("failed"):
        return (*key, None)
    fields = rest.split(" die ")[0].split()
    if len(fields) != 2 * len(FIGURES):
        raise MonteCarloError(f"garbled sample line: {line.strip()}")
    values = {}
    for name, value in zip(fields[::2], fields[1::2]):
        try:
            values[name] = float(value)
        except ValueError:
            raise MonteCarloError(f"garbled sample line: {line.strip()}") from None
    if set(values) != set(FIGURES):
        raise MonteCarloError(f"garbled sample line: {line.strip()}")
    return (*key, values)


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------
def run_sample(job):
    """One die at one supply and temperature; a failure is returned, not raised."""
    corner, sample, seed, vdd, temp = job
    name = f"mc{sample:03d}_{vdd:g}V_{temp:g}C"
    try:
        header = corner.folder / name / "header.spice"
        header.parent.mkdir(parents=True, exist_ok=True)
        header.write_text(sample_header(corner.header.read_text(), seed, LIBRARY.read_text(), LIBRARY.parent))
        figures = rsm_bench.simulate((dataclasses.replace(corner, header=header), name, vdd, temp, None))
        figures["die"] = die_values((corner.folder / name / f"{name}.log").read_text())
        return figures
    except Exception as error:
        return {"error": " ".join(str(error).split())[:200]}


CHECK_DECK = """die check
{header}
vd d 0 0.6
vg g 0 0.6
x1 d g s1 0 sg13_lv_nmos w=1u l=0.13u
x2 d g s2 0 sg13_lv_nmos w=1u l=0.13u
x3 d g s3 0 sg13_lv_nmos w=1u l=0.13u mm_ok=0
x4 d g s4 0 sg13_lv_nmos w=1u l=0.13u mm_ok=0
vs1 s1 0 0
vs2 s2 0 0
vs3 s3 0 0
vs4 s4 0 0
.tran 0.1n 1n
.control
set num_threads=1
run
print @n.x1.nsg13_lv_nmos[delvto] @n.x2.nsg13_lv_nmos[delvto] @n.x3.nsg13_lv_nmos[delvto]
.endc
.end
"""


def die_check(corner, seed, name):
    """Global parameters and two instances' threshold shifts of one seed's die."""
    folder = corner.folder / "die_check"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(bench.SPICEINIT.read_text())
    header = sample_header(corner.header_at(corner.vdd, corner.temp), seed, LIBRARY.read_text(), LIBRARY.parent)
    (folder / f"{name}.sp").write_text(CHECK_DECK.format(header=header))
    environ = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(bench.PDK_ROOT), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environ,
                          capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    if done.returncode != 0 or bench.problem_lines(output):
        raise MonteCarloError(f"die check {name}: ngspice failed")
    shifts = re.findall(r"@n\.x(\d)\.nsg13_lv_nmos\[delvto\]\s*=\s*([-+0-9.eE]+)", output)
    if len(shifts) != 3:
        raise MonteCarloError(f"die check {name}: no threshold shifts printed")
    return die_values(output), {int(index): float(value) for index, value in shifts}


def check_statistics(corner):
    """The models must draw a new die for a new seed and the same die again
    for the same seed; two instances' mismatch must differ, and devices
    without mismatch must share the global draw (gauss() once a deck)."""
    first, first_shifts = die_check(corner, SEED_BASE, "seed_a")
    again, again_shifts = die_check(corner, SEED_BASE, "seed_a_again")
    other, other_shifts = die_check(corner, SEED_BASE + 1, "seed_b")
    for label, values, shifts in (("seed", first, first_shifts), ("same seed", again, again_shifts),
                                  ("next seed", other, other_shifts)):
        bench.log(f"die check, {label}: " + ", ".join(f"{key} {value:.6g}" for key, value in values.items())
                  + ", delvto " + ", ".join(f"x{index} {shift:.4g}" for index, shift in sorted(shifts.items())) + " V")
    if first != again or first_shifts != again_shifts:
        raise MonteCarloError("the same seed drew another die")
    if all(first[name] == other[name] for name in DIE_PARAMETERS) or first_shifts[1] == other_shifts[1]:
        raise MonteCarloError("another seed drew the same die")
    if first_shifts[1] == first_shifts[2] or first_shifts[3] != 0:
        raise MonteCarloError("the mismatch models gave no per-instance shift")


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------
def sample_runs(pool, corner, conditions, arguments, deadline):
    """(job, result) of every run in sample order.

    Samples go to the pool whole, a few ahead of the results. Past the
    deadline no further sample starts, and those started are finished.
    """
    queue = deque()
    sample = 0
    while True:
        while (sample < arguments.samples and len(queue) < arguments.workers + 2 * len(conditions)
               and (deadline is None or time.time() < deadline)):
            for vdd, temp in conditions:
                job = (corner, sample, SEED_BASE + sample, vdd, temp)
                queue.append((job, pool.submit(run_sample, job)))
            sample += 1
        if not queue:
            return
        job, future = queue.popleft()
        yield job, future.result()


def ngspice_cpu(folder):
    return sum(float(path.read_text()) for path in Path(folder).rglob(f"*{bench.CPU_SUFFIX}"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=int(os.environ.get("LONG_MC_SAMPLES", SAMPLES)))
    parser.add_argument("--workers", type=int, default=int(os.environ.get("LONG_MC_WORKERS", WORKERS)))
    parser.add_argument("--minutes", type=float, default=float(os.environ.get("LONG_MC_MINUTES", 0)))
    arguments = parser.parse_args()
    corner = bench.Corner.from_environment()
    started = time.time()
    bench.log(f"long Monte Carlo: {arguments.samples} samples, {arguments.workers} workers")
    check_statistics(corner)
    pool = ProcessPoolExecutor(arguments.workers)

    # worst supply and temperature of each figure
    worst_condition = rsm_bench.worst_conditions(pool, corner)
    conditions = sorted(set(worst_condition.values()))

    # surfaces and each figure's 3-sigma prediction
    surfaces = rsm_bench.fit_surfaces(pool, corner, worst_condition)
    surface_worst = {}
    for figure, sign in FIGURES.items():
        surface = surfaces[figure]
        vector = surface.worst_vector(sign)
        surface_worst[figure] = surface(vector)[0]
        bench.log(f"{figure} vector " + ", ".join(f"{a} {v:+.2f}" for a, v in zip(rsm.AXES, vector))
                  + f": predicted {surface_worst[figure]:.6g}")
    surface_cpu = ngspice_cpu(corner.folder)
    bench.log(f"surfaces: {time.time() - started:.0f} s wall, {surface_cpu:.0f} s ngspice CPU")

    # samples, each die at every figure's worst condition
    deadline = started + 60 * arguments.minutes if arguments.minutes else None
    values = {figure: [] for figure in FIGURES}
    failed = []
    dies = {}
    simulated = 0
    for (_, sample, seed, vdd, temp), result in sample_runs(pool, corner, conditions, arguments, deadline):
        simulated = max(simulated, sample + 1)
        write_line(sample_line(sample, seed, vdd, temp, result))
        if "error" in result:
            failed.append((sample, vdd, temp))
            continue
        dies.setdefault(sample, []).append(result["die"])
        for figure in FIGURES:
            if worst_condition[figure] == (vdd, temp):
                values[figure].append(result[figure])
    pool.shutdown()

    # one die a seed across conditions
    inconsistent = [sample for sample, seen in dies.items() if any(die != seen[0] for die in seen)]
    if inconsistent:
        bench.log("samples whose global parameters differ between conditions: "
                  + " ".join(str(sample) for sample in inconsistent))
    if failed:
        bench.log("failed runs: " + ", ".join(f"sample {s} at {v:g} V {t:g} C" for s, v, t in failed))

    rows = compare(surface_worst, values)
    wall = time.time() - started
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    bench.log(f"monte carlo: {wall:.0f} s wall, {ngspice_cpu(corner.folder) - surface_cpu:.0f} s ngspice CPU "
              f"in samples, {usage.ru_utime + usage.ru_stime:.0f} s CPU in all")
    for figure, row in rows.items():
        bench.log(f"{figure}: {len(values[figure])} samples at {worst_condition[figure][0]:g} V "
                  f"{worst_condition[figure][1]:g} C")
        bench.figure(f"{figure}_surface_worst", row["surface_worst"])
        bench.figure(f"{figure}_mc_worst", row["worst"])
        bench.figure(f"{figure}_mc_mean", row["mean"])
        bench.figure(f"{figure}_mc_sigma", row["sigma"])
        bench.figure(f"{figure}_error_pct", row["error_pct"], 4)
    bench.figure("worst_error_pct", max(row["error_pct"] for row in rows.values()), 4)
    if simulated < arguments.samples:
        bench.log(f"time budget of {arguments.minutes:g} minutes spent: {simulated} of {arguments.samples} samples run")
    bench.figure("samples", simulated)
    bench.figure("failed_samples", len(failed))
    bench.figure("inconsistent_dies", len(inconsistent))
    bench.figure("wall_s", wall, 5)
    bench.figure("cpu_s", usage.ru_utime + usage.ru_stime, 5)


if __name__ == "__main__":
    bench.guarded(main, "long_mc")
