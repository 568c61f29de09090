# ----------------------------------------------------------------------------
# test_logic.py: logic bench and reset test scripts
# ----------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tcam import logic
from tests import load_bench

ROOT = Path(__file__).resolve().parent.parent
ROUND = ROOT / "tests" / "cases" / "model_params_round.txt"

seqreset = load_bench("seqreset")
seqbench = load_bench("seqbench")


# ----------------------------------------------------------------------------
# figures read from a bench's output
# ----------------------------------------------------------------------------
BENCH_TEXT = """FAIL 105.600 ns: all-match: MATCH
searches = 51
search_delay_ns = 1.2960
checks = 3633
failures = 2
seqbench.sv:357: $finish called at 546000 (1ps)
"""


def test_counts_are_read_from_their_own_lines():
    figures = logic.read_figures(BENCH_TEXT, ("failures", "checks", "searches"))
    assert figures == {"failures": 2, "checks": 3633, "searches": 51}
    assert logic.read_figures(BENCH_TEXT, ("search_delay_ns",), float) == {"search_delay_ns": 1.296}


@pytest.mark.parametrize("text", [
    BENCH_TEXT.replace("failures = 2\n", ""),                  # missing
    BENCH_TEXT.replace("failures = 2", "failures = two"),      # garbled
    BENCH_TEXT.replace("failures = 2", "failures = 2 of 9"),   # trailing words
    BENCH_TEXT.replace("failures = 2", "failures = -2"),       # not a count
    BENCH_TEXT + "failures = 0\n",                             # twice
    "",
])
def test_a_missing_or_garbled_failures_line_fails(text):
    with pytest.raises(logic.LogicError):
        logic.read_figures(text, ("failures", "checks"))


def test_a_garbled_delay_fails():
    with pytest.raises(logic.LogicError):
        logic.read_figures(BENCH_TEXT.replace("1.2960", "1.29.60"), ("search_delay_ns",), float)


RESET_TEXT = """unknown SEL[3] at 15.000 ns (after the reset)
reset_cycles = 2
check_points = 16
unknown_outputs = 7
"""


def test_reset_counts_are_read_and_a_missing_count_fails():
    figures = logic.read_figures(RESET_TEXT, ("reset_cycles", "check_points", "unknown_outputs"))
    assert figures == {"reset_cycles": 2, "check_points": 16, "unknown_outputs": 7}
    with pytest.raises(logic.LogicError):
        logic.read_figures(RESET_TEXT.replace("unknown_outputs = 7\n", ""), ("unknown_outputs",))
    with pytest.raises(logic.LogicError):
        logic.read_figures(RESET_TEXT.replace("= 7", "= x"), ("unknown_outputs",))


# ----------------------------------------------------------------------------
# the benches in Icarus
# ----------------------------------------------------------------------------
def test_the_bench_passes_the_sequencer_and_counts_its_checks(tmp_path):
    figures = seqbench.seqbench(ROUND, logic.TYPICAL_SDF, tmp_path, 7)
    assert figures["failures"] == 0
    assert figures["checks"] > 3000 and figures["searches"] > 40
    # SEN 0.22 ns after CLK rise, then t_release, the replica ramp, t_detect and t_latch
    assert figures["search_delay_ns"] == pytest.approx(0.22 + 0.1 + 50e-15 * 0.46 / 34e-6 * 1e9 + 0.2 + 0.1,
                                                       abs=0.003)


def test_the_bench_fails_flags_captured_on_the_wrong_edge(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "flags_on_wrong_edge.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    figures = seqbench.seqbench(ROUND, logic.TYPICAL_SDF, tmp_path / "run", 7,
                                sequencer=tmp_path / "rtl" / "tcam_seq.sv")
    assert figures["failures"] > 0


def test_the_bench_script_fails_on_a_bad_parameter_file(tmp_path):
    params = tmp_path / "params.txt"
    params.write_text(ROUND.read_text().replace("c_ml       50e-15", "c_ml fifty"))
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "seqbench.py"), "--params", str(params)],
                          capture_output=True, text=True, env={"SIGNOFF_DIR": str(tmp_path / "run"),
                                                               "PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert done.returncode != 0
    assert "failures" not in done.stdout


@pytest.mark.parametrize("cycles, unknown", [(0, True), (1, False)])
def test_the_reset_test_sees_unknown_outputs_only_without_reset(tmp_path, cycles, unknown):
    counts = seqreset.seqreset(ROUND, tmp_path, {"rtl": logic.RTL}, cycles=(cycles,))
    assert (counts["rtl"] > 0) == unknown


def test_the_reset_test_fails_without_its_netlist(tmp_path):
    with pytest.raises(logic.LogicError):
        seqreset.seqreset(ROUND, tmp_path, {"gate": tmp_path / "tcam_seq.v"})
