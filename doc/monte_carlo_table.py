#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# monte_carlo_table.py: long Monte Carlo record from its log
# ----------------------------------------------------------------------------
import argparse
import importlib.util
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("long_mc", ROOT / "benches" / "long_mc.py")
long_mc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(long_mc)

UNITS = {"delay": ("ns", 1e9), "margin": ("mV", 1e3), "power": ("uW", 1e6)}
NAMES = {"delay": "Search delay", "margin": "One-mismatch margin", "power": "Slice power"}
ROWS = (("surface_worst", "Response surface, 3-sigma vector"), ("mc_worst", "Monte Carlo worst"),
        ("mc_mean", "Monte Carlo mean"), ("mc_sigma", "Monte Carlo standard deviation"))
TOTALS = ("worst_error_pct", "samples", "failed_samples", "inconsistent_dies", "wall_s", "cpu_s")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
CONDITION = re.compile(r"^(delay|margin|power): worst at ([-0-9.]+) V ([-0-9.]+) C$")
VECTOR = re.compile(r"^(delay|margin|power) vector (.*): predicted \S+$")
STRETCH_PCT = 5


class RecordError(ValueError):
    """A log that the record cannot be written from."""


# ----------------------------------------------------------------------------
# log
# ----------------------------------------------------------------------------
def read_log(text):
    """Figures, each figure's condition and vector, die checks, sample runs
    and the log's notes; every figure the record needs must be there."""
    figures, conditions, vectors, checks, runs, notes = {}, {}, {}, [], [], []
    for line in text.splitlines():
        line = line.strip()
        if match := FIGURE.match(line):
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"garbled figure: {line}") from None
        elif match := CONDITION.match(line):
            conditions[match[1]] = (float(match[2]), float(match[3]))
        elif match := VECTOR.match(line):
            vectors[match[1]] = match[2]
        elif line.startswith("die check, "):
            checks.append(line[len("die check, "):])
        elif "mc sample " in line:
            try:
                runs.append(long_mc.parse_sample_line(line))
            except long_mc.MonteCarloError as error:
                raise RecordError(str(error)) from None
            if runs[-1] is None:
                raise RecordError(f"garbled sample line: {line}")
        elif line.startswith(("failed runs:", "time budget", "samples whose", "monte carlo:", "surfaces:")):
            notes.append(line)
    needed = [f"{figure}_{row}" for figure in long_mc.FIGURES for row, _ in ROWS]
    needed += [f"{figure}_error_pct" for figure in long_mc.FIGURES] + list(TOTALS)
    missing = [name for name in needed if name not in figures]
    missing += [f"{figure} condition" for figure in long_mc.FIGURES if figure not in conditions]
    if missing:
        raise RecordError("missing from the log: " + ", ".join(missing))
    failed = sum(1 for run in runs if run[4] is None)
    if failed != figures["failed_samples"]:
        raise RecordError(f"{failed} failed sample lines against failed_samples = {figures['failed_samples']:g}")
    expected = int(figures["samples"]) * len(set(conditions.values()))
    if len(runs) != expected:
        raise RecordError(f"{len(runs)} sample lines where {expected} runs were made")
    read = {"figures": figures, "conditions": conditions, "vectors": vectors, "checks": checks,
            "runs": runs, "notes": notes}
    for figure, sign in long_mc.FIGURES.items():
        printed = figures[f"{figure}_mc_worst"]
        try:
            found = long_mc.worst(samples_of(read, figure), sign)
        except long_mc.MonteCarloError as error:
            raise RecordError(f"{figure}: {error}") from None
        if abs(found - printed) > 1e-4 * abs(printed):
            raise RecordError(f"the sample lines' worst {figure} is not the printed {printed:g}")
    return read


def samples_of(record, figure):
    """The figure's values over the runs at its worst condition."""
    where = record["conditions"][figure]
    return [values[figure] for _, _, vdd, temp, values in record["runs"]
            if values is not None and (vdd, temp) == where]


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------
def figure_table(record, figure):
    unit, scale = UNITS[figure]
    figures = record["figures"]
    vdd, temp = record["conditions"][figure]
    count = len(samples_of(record, figure))
    lines = [f"{NAMES[figure]} at {vdd:.2f} V and {temp:g} C over {count} samples:", "",
             f"| Quantity | Value ({unit}) |", "|---|---:|"]
    lines += [f"| {label} | {figures[f'{figure}_{row}'] * scale:.4g} |" for row, label in ROWS]
    spread = figures[f"{figure}_mc_mean"] + 3 * long_mc.FIGURES[figure] * figures[f"{figure}_mc_sigma"]
    lines += [f"| Monte Carlo mean, three standard deviations toward worse | {spread * scale:.4g} |"]
    lines += [f"| Error of the surface's worst case | {figures[f'{figure}_error_pct']:.3g} % |", ""]
    return lines


def document(record, histogram):
    figures = record["figures"]
    samples, failed = int(figures["samples"]), int(figures["failed_samples"])
    worst = figures["worst_error_pct"]
    met = "within" if worst <= STRETCH_PCT else "outside"
    lines = ["<!-- Generated by doc/monte_carlo_table.py from the log of `make monte-carlo`; "
             "edit neither by hand. -->", "", "# tcam16x16 long Monte Carlo", "",
             "## 1. Method", "",
             f"Each of {samples} samples is one die drawn by the kit's own statistical models, global process "
             "and local mismatch together. The typical low-voltage MOS section of the corner header is replaced "
             "by the kit's statistical section, whose corner parameters are drawn with gauss() once a deck, and "
             "its device models by the mismatch section's, which draw each instance's threshold, current factor, "
             "width and length with agauss(). Sample k runs with seed 1000 + k, so the same die is simulated "
             "at every condition. The trim slice runs one matching and one one-mismatch search at the fixed "
             "code 12, and each figure is taken at its worst supply and temperature.", "",
             "The response surfaces are fitted over the four corner-scaled shifts of NMOS and PMOS threshold "
             "and current factor, not over the kit's statistical parameters. The kit's corner sections move many "
             "correlated parameters together, and a screened subset of them would have needed a two-level "
             "design of its own in CI.", ""]
    if any(note.startswith("time budget") for note in record["notes"]):
        lines += [f"This run holds {samples} samples, not the {long_mc.SAMPLES} that the target runs, because "
                  "its time budget ran out first.", ""]
    lines += ["## 2. Results", "",
              f"The largest error of a surface's worst case against the Monte Carlo worst is {worst:.3g} %, "
              f"{met} the {STRETCH_PCT} % of the stretch row.", ""]
    for figure in long_mc.FIGURES:
        lines += figure_table(record, figure)
    if histogram:
        lines += [f"![One-mismatch margin over the samples]({histogram})", ""]
    runs = "run" if failed == 1 else "runs"
    lines += ["## 3. Runs", "",
              f"{samples} samples were simulated at {len(set(record['conditions'].values()))} conditions each, "
              f"and {failed} {runs} gave no figure. A failed run is counted and never run again.", ""]
    failed_runs = [f"sample {sample} (seed {seed}) at {vdd:.2f} V {temp:g} C"
                   for sample, seed, vdd, temp, values in record["runs"] if values is None]
    if failed_runs:
        lines += ["The failed runs are:", ""] + [f"- {run}" for run in failed_runs] + [""]
    if figures["inconsistent_dies"]:
        lines += [f"{int(figures['inconsistent_dies'])} samples drew different global parameters at "
                  "different conditions.", ""]
    else:
        lines += ["Every sample drew the same global parameters at each of its conditions.", ""]
    lines += [f"The whole bench took {figures['wall_s'] / 60:.0f} minutes of wall time and "
              f"{figures['cpu_s'] / 60:.0f} CPU-minutes, the response surfaces' runs included.", ""]
    timing = [note for note in record["notes"] if note.startswith(("surfaces:", "monte carlo:"))]
    if timing:
        lines += ["The bench logged its parts as:", "", "```", *timing, "```", ""]
    if record["checks"]:
        lines += ["A check deck of four equal NMOS devices, two of them without mismatch (mm_ok=0), was run "
                  "twice with the first sample's seed and once with the next. Its global parameters and each "
                  "device's threshold shift (delvto) are:", ""]
        lines += [f"- {check}" for check in record["checks"]] + [""]
    if record["vectors"]:
        lines += ["Each figure's 3-sigma vector on its surface, in sigma units, is:", ""]
        lines += [f"- {figure}: {vector}" for figure, vector in record["vectors"].items()] + [""]
    return "\n".join(lines)


def histogram(record, path):
    """The margin's histogram; False where matplotlib is missing."""
    try:
        import matplotlib
    except ImportError:
        return False
    matplotlib.use("Agg")
    import matplotlib.pyplot as plot

    unit, scale = UNITS["margin"]
    values = [value * scale for value in samples_of(record, "margin")]
    figure, axes = plot.subplots(figsize=(5, 3), dpi=100)
    axes.hist(values, bins=20, color="0.6", edgecolor="0.3")
    axes.axvline(record["figures"]["margin_surface_worst"] * scale, color="C3", label="surface, 3-sigma")
    axes.axvline(record["figures"]["margin_mc_worst"] * scale, color="C0", linestyle="--", label="Monte Carlo worst")
    vdd, temp = record["conditions"]["margin"]
    axes.set_xlabel(f"one-mismatch margin ({unit}), {vdd:.2f} V {temp:g} C")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plot.close(figure)
    return True


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("log")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    arguments = parser.parse_args()
    record = read_log(Path(arguments.log).read_text())
    out = Path(arguments.out)
    drawn = histogram(record, out / "margin_mc.png")
    if not drawn:
        print("matplotlib is not installed: no margin histogram", file=sys.stderr)
    (out / "monte-carlo.md").write_text(document(record, "margin_mc.png" if drawn else None))


if __name__ == "__main__":
    main()
