# ----------------------------------------------------------------------------
# logic.py: Icarus runs of the sequencer and the real-number model
# ----------------------------------------------------------------------------
import os
import re
import subprocess
from pathlib import Path

from . import bench

ROOT = bench.ROOT
KIT_VERILOG = bench.KIT / "libs.ref" / "sg13g2_stdcell" / "verilog"
KIT_MODELS = [KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v"]
MODEL = [ROOT / "model" / "tcam16x16_model.sv", ROOT / "model" / "tcam_model.sv"]
RTL = ROOT / "rtl" / "tcam_seq.sv"
GATE = ROOT / "build" / "synth" / "tcam_seq.v"
TYPICAL_SDF = ROOT / "tests" / "seq" / "tcam_seq_delays.sdf"
DELAY_BENCH = ROOT / "benches" / "logic" / "model_delay.sv"

# The kit models' notes on timing checks and ifnone paths are expected.
EXPECTED_NOTES = ("Timing checks are not supported", "ifnone with an edge")
RUN_LIMIT_S = 300


class LogicError(RuntimeError):
    """Icarus failed, or a bench's output is not what its script expects."""


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
def _run(command, folder, log_name, name):
    """One Icarus tool run in folder: (return code, output), kept in folder/log_name."""
    bench.log(" ".join(command))
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=RUN_LIMIT_S)
    except subprocess.TimeoutExpired:
        raise LogicError(f"{name}: {command[0]} took longer than {RUN_LIMIT_S} s") from None
    output = done.stdout + done.stderr
    (folder / log_name).write_text(output)
    return done.returncode, output


def compile_bench(top, sources, sdf, folder, name):
    """iverilog of sources with the kit models into folder/name.vvp."""
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-gspecify", f'-DSDF="{sdf}"', "-s", top, "-o", str(target),
               *map(str, sources), *map(str, KIT_MODELS)]
    code, output = _run(command, folder, f"{name}.compile.log", name)
    for line in output.splitlines():
        if not any(note in line for note in EXPECTED_NOTES):
            bench.log(line)
    if code != 0 or not target.exists():
        raise LogicError(f"{name}: iverilog failed ({code})")
    return target


def run_bench(vvp, plusargs, folder, name):
    """vvp of a compiled bench; returns its output, kept in folder/name.log."""
    code, output = _run(["vvp", "-n", str(vvp), *plusargs], folder, f"{name}.log", name)
    for line in output.splitlines():
        bench.log(line)
    if code != 0:
        raise LogicError(f"{name}: vvp failed ({code})")
    if "SDF ERROR" in output:
        raise LogicError(f"{name}: the clock-path delays were not annotated")
    return output


def read_figures(text, names, kind=int):
    """{name: value} of lines `name = value`, each exactly once and whole."""
    figures = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
        if len(lines) != 1:
            raise LogicError(f"{len(lines)} lines of {name}, one expected")
        number = r"\d+" if kind is int else r"[-+]?\d+(\.\d*)?([eE][-+]?\d+)?"
        found = re.fullmatch(rf"{name} = ({number})", lines[0])
        if not found:
            raise LogicError(f"garbled line: {lines[0]}")
        figures[name] = kind(found.group(1))
    return figures


def run_folder(default):
    folder = os.environ.get("SIGNOFF_DIR")
    return Path(folder) if folder else ROOT / "build" / default


# ----------------------------------------------------------------------------
# timed searches of the model
# ----------------------------------------------------------------------------
KINDS = {"reset": 0, "write": 1, "search": 2, "idle": 3, "refused": 4}
DECISION = re.compile(r"^decision\s+(\d+)\s+(\d+)\s+(-?\d+\.\d+)\s*$")
OUTPUTS = re.compile(r"^outputs\s+(\d+)\s+([0-9a-fA-FxXzZ]{4})\s+([01xXzZ])\s+([01xXzZ])\s*$")
MODEL_START_NS = 4.0          # first CLK rise, as the transistor benches have it


def cycles_text(cycles):
    return "".join(f"{KINDS[c.kind]} {c.addr} {c.data:04x} {c.care:04x} {c.key:04x}\n" for c in cycles)


def decisions(output):
    """[(cycle, row, delay in s)] from model_delay's `decision` lines."""
    found = []
    for line in output.splitlines():
        if line.startswith("decision"):
            match = DECISION.match(line)
            if not match:
                raise LogicError(f"unreadable line: {line!r}")
            found.append((int(match.group(1)), int(match.group(2)), float(match.group(3)) * 1e-9))
    if not found:
        raise LogicError("no decision in the model's output")
    return found


def outputs(output):
    """{cycle: (MATCH, MATCH_RSV, ERR)} from model_delay's `outputs` lines;
    an unknown value is None."""
    found = {}
    for line in output.splitlines():
        if line.startswith("outputs"):
            match = OUTPUTS.match(line)
            if not match:
                raise LogicError(f"unreadable line: {line!r}")
            values = [None if re.search("[xXzZ]", text) else int(text, 16) for text in match.groups()[1:]]
            found[int(match.group(1))] = tuple(values)
    if not found:
        raise LogicError("no outputs in the model's output")
    return found


def run_model(cycles, period, code, params, sdf, folder, name="model_delay"):
    """The cycles on the model at a trim code: (decisions(), outputs())."""
    folder = Path(folder).resolve()
    params, sdf = Path(params).resolve(), Path(sdf).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    stimulus = folder / f"{name}.cycles.txt"
    stimulus.write_text(cycles_text(cycles))
    vvp = compile_bench("model_delay", [DELAY_BENCH, *MODEL, RTL], sdf, folder, name)
    output = run_bench(vvp, [f"+cycles={stimulus}", f"+period={period * 1e9:g}", f"+start={MODEL_START_NS:g}",
                             f"+code={code}", f"+model_params={params}"], folder, name)
    found = outputs(output)
    if sorted(found) != list(range(len(cycles))):
        raise LogicError(f"{name}: outputs of cycles {sorted(found)}, {len(cycles)} expected")
    searched = any(cycle.kind == "search" for cycle in cycles)
    return (decisions(output) if searched else []), found
