# ----------------------------------------------------------------------------
# cpu.py: ngspice CPU time of the sign-off runs
# ----------------------------------------------------------------------------
"""Sums the CPU seconds that each ngspice run wrote beside its log.

A sign-off run keeps each bench run in spec/BENCH/CORNER[_sample_N]/; every
deck of that run leaves NAME.begun as ngspice starts and NAME.cpu_s when it
ends. A deck stopped from outside (the bench's time-out) leaves no NAME.cpu_s,
so its CPU time is unknown: the report names it and calls its total
incomplete.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from .bench import BEGUN_SUFFIX, CPU_SUFFIX


class CpuError(RuntimeError):
    """No record, or a record that cannot be read."""


def deck_runs(top):
    """{(bench, run folder name, deck): CPU seconds} of every ngspice run below top."""
    return {(*_run_key(top, record), record.name[:-len(CPU_SUFFIX)]): _seconds(record)
            for record in sorted(Path(top).rglob(f"*{CPU_SUFFIX}"))}


def _seconds(record):
    try:
        return float(record.read_text())
    except ValueError:
        raise CpuError(f"{record}: not a number of seconds") from None


def bench_runs(top, required=True):
    """{(bench, run folder name): CPU seconds} over every record below top.

    A folder with no record fails unless required is False (a configuration
    whose checks run no ngspice, such as a layout's DRC and LVS alone).
    """
    runs = defaultdict(float)
    for record in sorted(Path(top).rglob(f"*{CPU_SUFFIX}")):
        runs[_run_key(top, record)] += _seconds(record)
    if not runs and required:
        raise CpuError(f"no {CPU_SUFFIX} record below {top}")
    return dict(runs)


def _run_key(top, path):
    parts = path.relative_to(top).parts
    if "spec" not in parts or len(parts) < parts.index("spec") + 4:
        raise CpuError(f"{path}: not inside spec/BENCH/RUN/")
    where = parts.index("spec")
    return parts[where + 1], parts[where + 2]


def stopped_decks(top):
    """[(bench, run folder name, deck)] of decks begun with no CPU record."""
    stopped = []
    for marker in sorted(Path(top).rglob(f"*{BEGUN_SUFFIX}")):
        name = marker.name[:-len(BEGUN_SUFFIX)]
        if not (marker.parent / f"{name}{CPU_SUFFIX}").exists():
            stopped.append((*_run_key(top, marker), name))
    return stopped


def summary(runs, stopped=(), decks=None):
    """Lines of the report: minutes per bench, longest bench run, longest
    ngspice run (of decks, where given), total, and the decks that left no
    record."""
    benches = defaultdict(float)
    for (bench, _), seconds in runs.items():
        benches[bench] += seconds
    lines = [f"{bench:<12} {seconds / 60:7.1f} CPU-minutes in {sum(1 for key in runs if key[0] == bench)} runs"
             for bench, seconds in sorted(benches.items())]
    (bench, run), longest = max(runs.items(), key=lambda item: item[1])
    lines.append(f"longest run  {longest / 60:7.1f} CPU-minutes ({bench} {run})")
    if decks:
        (bench, run, deck), longest = max(decks.items(), key=lambda item: item[1])
        lines.append(f"longest deck {longest / 60:7.1f} CPU-minutes ({bench} {run} {deck})")
    total = f"total        {sum(runs.values()) / 60:7.1f} CPU-minutes of ngspice"
    if stopped:
        lines += [f"no record    {bench} {run} {deck}: stopped before ngspice ended" for bench, run, deck in stopped]
        total += f", incomplete: {len(stopped)} stopped deck{'s' if len(stopped) > 1 else ''} not counted"
    lines.append(total)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice CPU time of sign-off runs")
    parser.add_argument("folders", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    runs, stopped, decks = {}, [], {}
    for folder in arguments.folders:
        if not folder.is_dir():
            raise CpuError(f"{folder}: no such sign-off folder")
        runs.update({(key[0], f"{folder.name}/{key[1]}"): value
                     for key, value in bench_runs(folder, required=False).items()})
        stopped += [(bench, f"{folder.name}/{run}", deck) for bench, run, deck in stopped_decks(folder)]
        decks.update({(bench, f"{folder.name}/{run}", deck): value
                      for (bench, run, deck), value in deck_runs(folder).items()})
    if not runs:
        raise CpuError("no " + CPU_SUFFIX + " record below " + ", ".join(map(str, arguments.folders)))
    print("\n".join(summary(runs, stopped, decks)))


if __name__ == "__main__":
    try:
        main()
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
