#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# seqreset.py: reset from power-up, RTL and gate netlist
# ----------------------------------------------------------------------------
"""Runs benches/logic/seqreset.sv on the sequencer's RTL and on its gate
netlist (build/synth/tcam_seq.v, from `make seq`), each with one and with
two reset cycles, and prints the output bits found unknown in all four runs.
The model's parameters do not change what is known; the round ones serve.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, logic  # noqa: E402

BENCH = bench.ROOT / "benches" / "logic" / "seqreset.sv"
ROUND_PARAMS = bench.ROOT / "tests" / "cases" / "model_params_round.txt"
RESET_CYCLES = (1, 2)


def unknown_outputs(vvp, params, cycles, folder, name):
    """Output bits unknown at any check point of one run."""
    output = logic.run_bench(vvp, [f"+model_params={params}", f"+reset_cycles={cycles}"], folder, name)
    figures = logic.read_figures(output, ("reset_cycles", "check_points", "unknown_outputs"))
    if figures["reset_cycles"] != cycles or figures["check_points"] == 0:
        raise logic.LogicError(f"{name}: ran {figures['reset_cycles']} reset cycles at "
                                  f"{figures['check_points']} check points")
    return figures["unknown_outputs"]


def seqreset(params, folder, netlists, cycles=RESET_CYCLES):
    """{netlist name: unknown output bits summed over the reset lengths}."""
    counts = {}
    for name, sequencer in netlists.items():
        if not Path(sequencer).is_file():
            raise logic.LogicError(f"no {name} sequencer {sequencer} (make seq builds the netlist)")
        vvp = logic.compile_bench("seqreset", [BENCH, *logic.MODEL, sequencer], logic.TYPICAL_SDF,
                                     folder, f"seqreset_{name}")
        counts[name] = sum(unknown_outputs(vvp, params, length, folder, f"seqreset_{name}_{length}")
                           for length in cycles)
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default=str(ROUND_PARAMS), help="model parameter file")
    arguments = parser.parse_args()
    params = Path(arguments.params).resolve()
    if not params.is_file():
        raise logic.LogicError(f"no parameter file {params}")
    folder = logic.run_folder("seqreset")
    folder.mkdir(parents=True, exist_ok=True)
    counts = seqreset(params, folder, {"rtl": logic.RTL, "gate": logic.GATE})
    bench.figure("unknown_outputs", sum(counts.values()))
    for name, count in counts.items():
        bench.figure(f"unknown_outputs_{name}", count)


if __name__ == "__main__":
    bench.guarded(main, "seqreset")
