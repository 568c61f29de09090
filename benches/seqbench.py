#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# seqbench.py: self-checking logic bench on the real-number model
# ----------------------------------------------------------------------------
"""Compiles benches/logic/seqbench.sv with the sequencer's RTL and the model
in Icarus and runs it. The model's parameters come from --params, or from
the block simulations at the corner (with the clock cells' delays there).
Prints failures, checks and the model's search delay at the bench's code.
"""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench  # noqa: E402
from tcam.logic import (MODEL, ROOT, RTL, TYPICAL_SDF, LogicError, compile_bench, read_figures,  # noqa: E402
                        run_bench, run_folder)

BENCH = ROOT / "benches" / "logic" / "seqbench.sv"


# ----------------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------------
def model_inputs(params, folder):
    """(parameter file, SDF): the given file, or the block simulations' at
    the corner. The clock-path delays are the rounded typical ones in both
    cases: the bench writes words back to back, which RTL runs right only
    where SEL moves after the valid bits' clock (see modelparams.CELLS)."""
    if params:
        params = Path(params).resolve()
        if not params.is_file():
            raise LogicError(f"no parameter file {params}")
        return params, TYPICAL_SDF
    from tcam import modelparams
    corner = bench.Corner.from_environment()
    params, _ = modelparams.write_params(corner, folder / "blocks")
    return params, TYPICAL_SDF


def seqbench(params, sdf, folder, trim, sequencer=RTL):
    """Runs the bench; returns its failures, checks and search delay."""
    vvp = compile_bench("seqbench", [BENCH, *MODEL, sequencer], sdf, folder, "seqbench")
    output = run_bench(vvp, [f"+model_params={params}", f"+trim={trim}"], folder, "seqbench")
    figures = read_figures(output, ("failures", "checks", "searches"))
    figures.update(read_figures(output, ("search_delay_ns",), float))
    if figures["checks"] == 0 or figures["searches"] == 0:
        raise LogicError("the bench checked nothing")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", help="model parameter file (default: block simulations at the corner)")
    parser.add_argument("--trim", type=int, default=7, help="trim code (default 7)")
    arguments = parser.parse_args()
    folder = run_folder("seqbench")
    folder.mkdir(parents=True, exist_ok=True)
    params, sdf = model_inputs(arguments.params, folder)
    figures = seqbench(params, sdf, folder, arguments.trim)
    bench.figure("failures", figures["failures"])
    bench.figure("checks", figures["checks"])
    bench.figure("search_delay_ns", figures["search_delay_ns"], 4)


if __name__ == "__main__":
    bench.guarded(main, "seqbench")
