#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# model_windows.py: trim window the real-number model predicts
# ----------------------------------------------------------------------------
"""The tester's procedure (tcam/trim.py) on the model at one supply and
temperature: the reserved word holds K, every code searches K at VREF and
K with one bit flipped at VREF - G, and the window is the widest run of
codes that pass both. The parameters come from block simulations here.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tcam import bench, logic, modelparams, trim  # noqa: E402
from tcam.pattern import BASE_KEY, MASK, RESERVED, Cycle  # noqa: E402

PERIOD = 5e-9


def steps():
    """(cycles, VREF shift, expected MATCH_RSV) of the procedure's two searches."""
    stored = [Cycle("reset"), Cycle("write", addr=RESERVED, data=BASE_KEY, care=MASK)]
    return [(stored + [Cycle("search", key=BASE_KEY)], 0.0, 1),
            (stored + [Cycle("search", key=BASE_KEY ^ 1)], -trim.GUARD_V, 0)]


def shifted(params, shift, folder):
    """A copy of the parameter file with VREF moved by shift."""
    values = modelparams.read_params(params)
    values["vref"] += shift
    path = folder / f"model_params_vref{shift * 1e3:+.0f}mV.txt"
    path.write_text(modelparams.params_text(values, f"VREF {shift * 1e3:+.0f} mV"))
    return path


def code_passes(code, files, sdf, folder):
    for (cycles, shift, expected), params in zip(steps(), files):
        _, found = logic.run_model(cycles, PERIOD, code, params, sdf, folder, f"code{code}_vref{shift * 1e3:+.0f}")
        match, reserved, error = found[len(cycles) - 1]
        if reserved != expected or error != 0 or match != 0:
            return False
    return True


def main():
    corner = bench.Corner.from_environment()
    params, sdf = modelparams.write_params(corner, corner.folder / "blocks")
    files = [shifted(params, shift, corner.folder) for _, shift, _ in steps()]
    passes = [code_passes(code, files, sdf, corner.folder / "model") for code in range(trim.CODES)]
    bench.log("passing codes: " + " ".join(str(code) for code, ok in enumerate(passes) if ok))
    try:
        window = trim.passing_window(passes)
    except trim.TrimError:
        bench.figure("window_codes", 0)
        return
    bench.figure("window_codes", window.width)
    bench.figure("window_low", window.low)
    bench.figure("window_high", window.high)
    bench.figure("code", window.centre)


if __name__ == "__main__":
    bench.guarded(main, "model_windows")
