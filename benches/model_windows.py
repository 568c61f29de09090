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
from tcam.macro import REPLICA  # noqa: E402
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


def code_result(code, files, sdf, folder):
    """(passed, delay): both steps' flags, and the match step's slowest
    decision after CLK rise (reserved word or replica)."""
    passed, delay = True, None
    for (cycles, shift, expected), params in zip(steps(), files):
        decisions, found = logic.run_model(cycles, PERIOD, code, params, sdf, folder,
                                           f"code{code}_vref{shift * 1e3:+.0f}")
        match, reserved, error = found[len(cycles) - 1]
        passed = passed and reserved == expected and error == 0 and match == 0
        if shift == 0.0:
            rows = [d for index, row, d in decisions if index == len(cycles) - 1 and row in (RESERVED, REPLICA)]
            delay = max(rows) if len(rows) == 2 else None
    return passed, delay


def main():
    corner = bench.Corner.from_environment()
    params, sdf = modelparams.write_params(corner, corner.folder / "blocks")
    files = [shifted(params, shift, corner.folder) for _, shift, _ in steps()]
    results = [code_result(code, files, sdf, corner.folder / "model") for code in range(trim.CODES)]
    passes = [passed for passed, _ in results]
    bench.log("passing codes: " + " ".join(str(code) for code, ok in enumerate(passes) if ok))
    for code, (passed, delay) in enumerate(results):
        bench.figure(f"pass_code{code}", int(passed))
        if delay is not None:
            bench.figure(f"delay_code{code}_ns", delay * 1e9, 4)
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
