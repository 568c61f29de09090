# ----------------------------------------------------------------------------
# cpu.py: ngspice CPU time of the sign-off runs
# ----------------------------------------------------------------------------
"""Sums the CPU seconds that each ngspice run wrote beside its log.

A sign-off run keeps each bench run in spec/BENCH/CORNER[_sample_N]/; every
deck of that run leaves NAME.cpu_s. Prints the minutes per bench, the
longest bench run and the total.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

from .bench import CPU_SUFFIX


class CpuError(RuntimeError):
    """No record, or a record that cannot be read."""


def bench_runs(top, required=True):
    """{(bench, run folder name): CPU seconds} over every record below top.

    A folder with no record fails unless required is False (a configuration
    whose checks run no ngspice, such as a layout's DRC and LVS alone).
    """
    runs = defaultdict(float)
    for record in sorted(Path(top).rglob(f"*{CPU_SUFFIX}")):
        parts = record.relative_to(top).parts
        if "spec" not in parts or len(parts) < parts.index("spec") + 4:
            raise CpuError(f"{record}: not inside spec/BENCH/RUN/")
        where = parts.index("spec")
        try:
            seconds = float(record.read_text())
        except ValueError:
            raise CpuError(f"{record}: not a number of seconds") from None
        runs[(parts[where + 1], parts[where + 2])] += seconds
    if not runs and required:
        raise CpuError(f"no {CPU_SUFFIX} record below {top}")
    return dict(runs)


def summary(runs):
    """Lines of the report: minutes per bench, longest run, total."""
    benches = defaultdict(float)
    for (bench, _), seconds in runs.items():
        benches[bench] += seconds
    lines = [f"{bench:<12} {seconds / 60:7.1f} CPU-minutes in {sum(1 for key in runs if key[0] == bench)} runs"
             for bench, seconds in sorted(benches.items())]
    (bench, run), longest = max(runs.items(), key=lambda item: item[1])
    lines.append(f"longest run  {longest / 60:7.1f} CPU-minutes ({bench} {run})")
    lines.append(f"total        {sum(runs.values()) / 60:7.1f} CPU-minutes of ngspice")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="ngspice CPU time of sign-off runs")
    parser.add_argument("folders", nargs="+", type=Path)
    arguments = parser.parse_args(argv)
    runs = {}
    for folder in arguments.folders:
        if not folder.is_dir():
            raise CpuError(f"{folder}: no such sign-off folder")
        runs.update({(key[0], f"{folder.name}/{key[1]}"): value
                     for key, value in bench_runs(folder, required=False).items()})
    if not runs:
        raise CpuError("no " + CPU_SUFFIX + " record below " + ", ".join(map(str, arguments.folders)))
    print("\n".join(summary(runs)))


if __name__ == "__main__":
    try:
        main()
    except CpuError as error:
        print(f"cpu: {error}", file=sys.stderr)
        sys.exit(1)
