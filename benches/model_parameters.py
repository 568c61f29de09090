#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_parameters.py: the real-number model's parameters at a corner
# ----------------------------------------------------------------------------
"""Runs the model's block simulations and prints its parameters as figures,
for the datasheet and the budget rows. The miss level is read at the
untrimmed mid code.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, modelparams, trim  # noqa: E402


def model_figures(values):
    """The model's parameters that the datasheet and the budget rows read."""
    miss = values[f"i_code_{trim.MID_CODE}"] * values["r_stack"]
    bench.figure("i_code_ua", values[f"i_code_{trim.MID_CODE}"] * 1e6, 4)
    bench.figure("unit_current_ua", (values["i_code_15"] - values["i_code_0"]) / 15 * 1e6, 4)
    bench.figure("c_ml_ff", values["c_ml"] * 1e15, 4)
    bench.figure("c_rml_ff", values["c_rml"] * 1e15, 4)
    bench.figure("r_stack_kohm", values["r_stack"] * 1e-3, 4)
    bench.figure("stack_rc_ps", values["r_stack"] * values["c_ml"] * 1e12, 4)
    bench.figure("miss_level_mv", miss * 1e3, 4)
    bench.figure("v_fire_mv", values["v_fire"] * 1e3, 4)
    bench.figure("t_detect_ps", values["t_detect"] * 1e12, 4)
    bench.figure("t_latch_ps", values["t_latch"] * 1e12, 4)
    bench.figure("tau_latch_ps", values["tau_latch"] * 1e12, 4)
    bench.figure("latch_offset_mv", values["v_offset"] * 1e3, 4)


def main():
    corner = bench.Corner.from_environment()
    params, _ = modelparams.write_params(corner, corner.folder / "blocks")
    model_figures(modelparams.read_params(params))


if __name__ == "__main__":
    bench.guarded(main, "modelparams")
