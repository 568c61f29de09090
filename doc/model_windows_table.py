#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_windows_table.py: table of the model's predicted trim windows
# ----------------------------------------------------------------------------
"""Reads the command logs of `make model-windows` (one folder a corner,
supply and temperature) and prints doc/model-windows.md; with a folder for
pictures, draws the windows against code at each corner's own supply and
temperature (model_windows.png) and the delay at the mid code against
supply and temperature (model_delay.png)."""

import re
import sys
from pathlib import Path

FOLDER = re.compile(r"^(?P<corner>[a-z]+_[0-9p]+V_m?\d+C)_temp_(?P<temp>-?\d+(\.\d+)?)_vdd_(?P<vdd>\d+(\.\d+)?)$")
FIGURE = re.compile(r"^(window_codes|window_low|window_high|code|pass_code\d+|delay_code\d+_ns)\s*=\s*(\S+)\s*$")
CODES = 16
MID_CODE = 8
# each process corner's own supply and temperature, as signoff/tcam16x16.limits.toml has them
OWN = {"typ_1p20V_25C": (1.20, 25.0), "ss_1p08V_85C": (1.08, 85.0), "ss_1p08V_m40C": (1.08, -40.0),
       "ff_1p32V_85C": (1.32, 85.0), "sf_1p08V_m40C": (1.08, -40.0)}


class TableError(ValueError):
    """A run folder or log that the table cannot be read from."""


def read_run(log):
    """{figure: int} of one run's command log; window_codes is required,
    and the edges too where the window is not empty."""
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            name, text = match.groups()
            if name in figures:
                raise TableError(f"{log}: {name} printed twice")
            try:
                figures[name] = float(text) if name.startswith("delay") else int(text)
            except ValueError:
                raise TableError(f"{log}: {name} = {text} is not a number") from None
    if "window_codes" not in figures:
        raise TableError(f"{log}: no window_codes")
    if figures["window_codes"] > 0 and not {"window_low", "window_high"} <= set(figures):
        raise TableError(f"{log}: a window without its edges")
    return figures


def read_runs(folder):
    """{(corner, vdd, temp): figures} of every run folder under folder."""
    runs = {}
    for path in sorted(Path(folder).iterdir()):
        if not path.is_dir():
            continue
        match = FOLDER.match(path.name)
        if not match:
            raise TableError(f"{path.name}: not a corner, supply and temperature")
        key = (match.group("corner"), float(match.group("vdd")), float(match.group("temp")))
        runs[key] = read_run(path / "command.log")
    if not runs:
        raise TableError(f"{folder}: no runs")
    return runs


def cell(figures):
    if figures["window_codes"] == 0:
        return "none"
    return f"{figures['window_low']}-{figures['window_high']} ({figures['window_codes']})"


def table(runs):
    points = sorted({(vdd, temp) for _, vdd, temp in runs})
    corners = sorted({corner for corner, _, _ in runs})
    lines = ["| process corner | " + " | ".join(f"{vdd:.2f} V {temp:g} C" for vdd, temp in points) + " |",
             "|---|" + "---|" * len(points)]
    for corner in corners:
        row = [cell(runs[(corner, vdd, temp)]) if (corner, vdd, temp) in runs else "not run"
               for vdd, temp in points]
        lines.append(f"| {corner} | " + " | ".join(row) + " |")
    return "\n".join(lines) + "\n"


def plots(runs, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # windows against code at each corner's own supply and temperature
    own = [(corner, point) for corner, point in OWN.items() if (corner, *point) in runs]
    figure, axes = plt.subplots(figsize=(6, 2.4))
    for index, (corner, (vdd, temp)) in enumerate(own):
        figures = runs[(corner, vdd, temp)]
        passed = [code for code in range(CODES) if figures.get(f"pass_code{code}") == 1]
        axes.scatter(passed, [index] * len(passed), marker="s", s=40, color="tab:green")
    axes.set_yticks(range(len(own)), [f"{c.split('_')[0]} {v:.2f} V {t:g} C" for c, (v, t) in own])
    axes.set_xticks(range(CODES))
    axes.set_xlim(-0.5, CODES - 0.5)
    axes.set_xlabel("trim code")
    axes.set_title("codes passing the tester's two steps (model)", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(folder) / "model_windows.png", dpi=90)
    plt.close(figure)

    # delay at the mid code against supply and temperature
    # corners of one process share their models under the sweep: one panel each
    corners = sorted({corner.split("_")[0]: corner for corner, _, _ in sorted(runs, reverse=True)}.values())
    figure, axes = plt.subplots(1, len(corners), figsize=(2.2 * len(corners), 2.4), sharey=True)
    for axis, corner in zip(list(axes) if len(corners) > 1 else [axes], corners):
        for vdd in sorted({v for c, v, _ in runs if c == corner}):
            temps = sorted(t for c, v, t in runs if c == corner and v == vdd)
            delays = [runs[(corner, vdd, t)].get(f"delay_code{MID_CODE}_ns", float("nan")) for t in temps]
            axis.plot(temps, delays, marker="o", label=f"{vdd:.2f} V")
        axis.set_title(corner.split("_")[0], fontsize=9)
        axis.set_xlabel("temperature (C)")
    (axes[0] if len(corners) > 1 else axes).set_ylabel(f"search delay, code {MID_CODE} (ns)")
    (axes[-1] if len(corners) > 1 else axes).legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(folder) / "model_delay.png", dpi=90)
    plt.close(figure)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: model_windows_table.py RUN_FOLDER [PICTURE_FOLDER]")
    runs = read_runs(sys.argv[1])
    if len(sys.argv) == 3:
        plots(runs, sys.argv[2])
    narrowest = min(runs.items(), key=lambda item: item[1]["window_codes"])
    print("<!-- Generated by doc/model_windows_table.py from `make model-windows`; edit neither by hand. -->")
    print()
    print("Trim windows that the real-number model predicts: passing codes, low-high (width), "
          "at each process corner's models with the supply and temperature of the column.")
    print()
    print(table(runs))
    (corner, vdd, temp), figures = narrowest
    print(f"Narrowest: {figures['window_codes']} codes at {corner} models, {vdd:.2f} V, {temp:g} C.")


if __name__ == "__main__":
    main()
