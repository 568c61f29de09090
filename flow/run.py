#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py: tcam_seq through the stock OpenROAD flow
# ----------------------------------------------------------------------------
import argparse
import json
import math
import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PROJECT_DIR = FLOW_DIR.parent
CONFIG = FLOW_DIR / "config.mk"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGE_PATH = Path("ihp-sg13g2") / "tcam_seq" / "base"
FLOW_FOLDERS = ("logs", "objects", "reports", "results")
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
FLOW_LIMIT_S = 30 * 60
UNCONSTRAINED_NS = 1e6       # the timer's slack where no path is timed
OVERALL_TOLERANCE_NS = 1e-3

# ----------------------------------------------------------------------------
# run-time Tcl
# ----------------------------------------------------------------------------
TRACKS_TCL = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

FASTROUTE_TCL = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# The stock CTS step clones clock inverters next to their loads; cloned, the
# sixteen key-latch inverters would load CLK and force a tree ahead of the
# clock gates.
CTS_PRE_TCL = """\
set_dont_touch [get_cells clock_inverter]
"""

# The RTL clocks the flag capture flops a delay cell and a buffer after CLK
# fall. The clock_n tree puts its two levels ahead of the delay cell, and
# MATCH then misses its 2.0 ns at the slow corner, so the cell takes clock_n
# itself, as in the RTL.
CTS_POST_TCL = """\
set block [ord::get_db_block]
set pin [[$block findInst capture_delay] findITerm A]
$pin disconnect
$pin connect [$block findNet clock_n]
"""

CORNER_SLACK_TCL = """\
foreach corner $::env(CORNERS) {
  utl::metric_float "timing__setup__ws__corner:$corner" [sta::worst_slack -max -corner $corner]
  utl::metric_float "timing__hold__ws__corner:$corner" [sta::worst_slack -min -corner $corner]
}
"""

RUN_TIME_FILES = {
    "tracks.tcl": TRACKS_TCL,
    "fastroute.tcl": FASTROUTE_TCL,
    "cts_pre.tcl": CTS_PRE_TCL,
    "cts_post.tcl": CTS_POST_TCL,
    "corner_slack.tcl": CORNER_SLACK_TCL,
}


class FlowError(RuntimeError):
    """The flow failed, or one of its reports cannot be read."""


def log(message):
    print(message, file=sys.stderr, flush=True)


# ----------------------------------------------------------------------------
# metrics
# ----------------------------------------------------------------------------
def read_metrics(text, source):
    """A flow metrics file (JSON object of name to value)."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{source}: not a table of metrics")
    return metrics


def number(metrics, name, source):
    if name not in metrics:
        raise FlowError(f"{source}: no {name}")
    value = metrics[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{source}: {name} is {value!r}, not a number")
    return float(value)


def slack(metrics, name, source):
    value = number(metrics, name, source)
    if abs(value) >= UNCONSTRAINED_NS:
        raise FlowError(f"{source}: {name} is {value:g}: nothing timed")
    return value


def corner_slacks(metrics, source="final report"):
    """Worst setup and hold slack (ns) of each corner, {(check, corner): ns}.

    The worst over the corners must equal the flow's own overall figure, so
    that a corner left out of the per-corner metrics cannot go unseen.
    """
    found = {}
    for check in CHECKS:
        for corner in CORNERS:
            found[check, corner] = slack(metrics, f"finish__timing__{check}__ws__corner:{corner}", source)
        overall = slack(metrics, f"finish__timing__{check}__ws", source)
        worst = min(found[check, corner] for corner in CORNERS)
        if abs(worst - overall) > OVERALL_TOLERANCE_NS:
            raise FlowError(f"{source}: worst {check} slack of the corners {worst:g} ns "
                            f"is not the flow's {overall:g} ns")
    return found


def route_violations(metrics, source="detailed route"):
    value = number(metrics, "detailedroute__route__drc_errors", source)
    if value < 0 or value != int(value):
        raise FlowError(f"{source}: {value:g} violations")
    return int(value)


def figures(final_metrics, route_metrics):
    """The bench's figures, in print order."""
    slacks = corner_slacks(final_metrics)
    lines = []
    for check in CHECKS:
        lines.append((f"{check}_slack_ns", min(slacks[check, corner] for corner in CORNERS)))
    for check in CHECKS:
        for corner in CORNERS:
            lines.append((f"{check}_slack_{corner}_ns", slacks[check, corner]))
    lines.append(("route_violations", route_violations(route_metrics)))
    return lines


def figure_line(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.4f}"


# ----------------------------------------------------------------------------
# flow
# ----------------------------------------------------------------------------
def work_folder(given):
    if given:
        return Path(given).resolve()
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve()
    return PROJECT_DIR / "build" / "flow"


def prepare(work):
    work.mkdir(parents=True, exist_ok=True)
    for name in FLOW_FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    for name, text in RUN_TIME_FILES.items():
        (work / name).write_text(text)


def run_flow(work, cores):
    makefile = FLOW_HOME / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow at {makefile}")
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={cores}"]
    # Yosys's abc hangs with a long TMPDIR.
    environ = dict(os.environ, TMPDIR="/tmp")
    log_path = work / "flow.log"
    log(" ".join(command))
    log(f"log: {log_path}")
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(command, cwd=work, env=environ, stdout=log_file,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=FLOW_LIMIT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"flow took longer than {FLOW_LIMIT_S} s") from None
    if code != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"flow failed ({code}):\n" + "\n".join(tail))


def stage_file(work, folder, name):
    path = work / folder / STAGE_PATH / name
    if not path.is_file():
        raise FlowError(f"no {path}")
    return path


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser(description="tcam_seq through the stock OpenROAD flow")
    parser.add_argument("--work", help="work folder (default: $SIGNOFF_DIR, else build/flow)")
    arguments = parser.parse_args()

    work = work_folder(arguments.work)
    cores = len(os.sched_getaffinity(0))
    prepare(work)

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_flow(work, cores)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_s = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    log(f"flow: {time.monotonic() - start:.0f} s wall, {cpu_s:.0f} s CPU on {cores} cores")

    stage_file(work, "results", "6_final.odb")
    final_path = stage_file(work, "logs", "6_report.json")
    route_path = stage_file(work, "logs", "5_2_route.json")
    final_metrics = read_metrics(final_path.read_text(), final_path)
    route_metrics = read_metrics(route_path.read_text(), route_path)
    cells = number(final_metrics, "finish__design__instance__count__stdcell", final_path)
    fill = number(final_metrics, "finish__design__instance__count__class:fill_cell", final_path)
    log(f"cells: {cells:.0f}, and {fill:.0f} fill cells")

    for name, value in figures(final_metrics, route_metrics):
        print(figure_line(name, value), flush=True)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        log(f"flow bench failed: {error}")
        sys.exit(1)
