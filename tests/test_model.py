# ----------------------------------------------------------------------------
# test_model.py: equations of the real-number model, one search each
# ----------------------------------------------------------------------------
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROBE = ROOT / "tests" / "cases" / "model_probe.sv"
MODEL = ROOT / "model" / "tcam_model.sv"
ROUND = ROOT / "tests" / "cases" / "model_params_round.txt"
SEN_RISE = 20.0         # ns, as in the probe
STEP = 1e-3             # ns, the model's time precision
TIME_TOLERANCE = 3 * STEP


def read_params(path):
    values = {}
    for line in path.read_text().splitlines():
        fields = line.split("#")[0].split()
        if fields:
            values[fields[0]] = float(fields[1])
    return values


ROUND_VALUES = read_params(ROUND)


@pytest.fixture(scope="module")
def probe(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    target = folder / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), str(PROBE), str(MODEL)], check=True)

    def run(values=None, text=None, plusargs=(), params=None):
        """One probe run on the round values with some replaced, or on a
        file's text, or on the file params (None for no plusarg)."""
        values = dict(ROUND_VALUES, **(values or {}))
        given = []
        if params is None:
            params = folder / "params.txt"
            params.write_text(text if text is not None else "".join(f"{k} {v!r}\n" for k, v in values.items()))
        if params:
            given = [f"+model_params={params}"]
        done = subprocess.run(["vvp", "-n", str(target), *given, *plusargs],
                              capture_output=True, text=True, timeout=60)
        return done, values

    return run


def search(probe, values=None, code=7, plusargs=()):
    done, values = probe(values, plusargs=(f"+trim={code}", *plusargs))
    assert done.returncode == 0, done.stdout + done.stderr
    se_at = float(re.search(r"^se_at = (\S+)$", done.stdout, re.M).group(1))
    rows = {}
    for found in re.finditer(r"^row (\d+) flag (\S) decided_at (\S+) line (\S+)$", done.stdout, re.M):
        rows[int(found.group(1))] = (found.group(2), float(found.group(3)), float(found.group(4)))
    assert sorted(rows) == list(range(18))
    return se_at, rows, values


# ----------------------------------------------------------------------------
# closed forms, in ns and V
# ----------------------------------------------------------------------------
def current(values, code):
    return values[f"i_code_{code}"]


def se_time(values, code):
    """SEN rise + t_release + C_RML (VREF + v_fire) / I + t_detect."""
    crossing = values["c_rml"] * (values["vref"] + values["v_fire"]) / current(values, code)
    return SEN_RISE + 1e9 * (values["t_release"] + crossing + values["t_detect"])


def sensed(values, code):
    """Time from the source turning on to SE, in seconds."""
    return values["c_rml"] * (values["vref"] + values["v_fire"]) / current(values, code) + values["t_detect"]


def latch_delay(values, overdrive):
    scale = max(1.0, values["v_latch"] / abs(overdrive))
    return 1e9 * (values["t_latch"] + values["tau_latch"] * math.log(scale))


def trip(values):
    return values["vref"] + values["v_offset"]


# ----------------------------------------------------------------------------
# matched line and sense enable
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code", [0, 7, 15])
def test_matched_line_decides_after_the_replica_ramp_detect_and_latch(probe, code):
    # C_RML apart from C_ML, so that the two cannot be swapped unseen
    se_at, rows, values = search(probe, {"c_rml": 60e-15}, code)
    assert se_at == pytest.approx(se_time(values, code), abs=TIME_TOLERANCE)
    line = current(values, code) * sensed(values, code) / values["c_ml"]
    flag, decided, level = rows[0]
    assert level == pytest.approx(line, rel=1e-6)
    assert flag == "1"
    assert decided == pytest.approx(se_time(values, code) + latch_delay(values, line - trip(values)),
                                    abs=TIME_TOLERANCE)
    replica = rows[17]
    assert replica[0] == "1"
    assert replica[2] == pytest.approx(current(values, code) * sensed(values, code) / values["c_rml"], rel=1e-6)


def test_matched_line_stops_at_v_top(probe):
    se_at, rows, values = search(probe, {"v_top": 0.5, "c_rml": 100e-15}, 15)
    assert rows[0][2] == pytest.approx(0.5, abs=1e-9)
    assert rows[0][0] == "1"


def test_higher_code_gives_earlier_sense_enable(probe):
    low, _, values = search(probe, code=3)
    high, _, _ = search(probe, code=12)
    assert high < low
    assert low == pytest.approx(se_time(values, 3), abs=TIME_TOLERANCE)
    assert high == pytest.approx(se_time(values, 12), abs=TIME_TOLERANCE)


# ----------------------------------------------------------------------------
# lines with mismatches
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("code", [0, 15])
def test_mismatched_lines_follow_i_r_over_n(probe, code):
    _, rows, values = search(probe, code=code)
    elapsed = sensed(values, code)
    for n in (1, 2, 5, 16):
        resistance = values["r_stack"] / n
        expected = current(values, code) * resistance * (1 - math.exp(-elapsed / (resistance * values["c_ml"])))
        assert rows[n][2] == pytest.approx(expected, rel=1e-6)
        assert rows[n][0] == "0"


def test_one_mismatch_settles_at_i_r_and_is_flagged_by_its_side_of_the_trip(probe):
    # A large replica capacitance, and SEN held long enough, leave the lines
    # 15 time constants or more to settle. I R is 0.24 V at code 0 and 0.6 V
    # at code 15, against a trip of 0.41 V.
    values = {"c_rml": 1e-12, "r_stack": 12e3}
    for code, flag in ((0, "0"), (15, "1")):
        _, rows, used = search(probe, values, code, plusargs=("+sen_ns=40",))
        level = current(used, code) * used["r_stack"]
        assert rows[1][2] == pytest.approx(level, rel=1e-5)
        assert rows[1][0] == flag
        # two mismatches halve it: 0.3 V at code 15 stays below the trip
        assert rows[2][2] == pytest.approx(level / 2, rel=1e-5)
        assert rows[2][0] == "0"


# ----------------------------------------------------------------------------
# latch
# ----------------------------------------------------------------------------
def test_latch_delay_grows_as_the_overdrive_shrinks(probe):
    # the matched line at code 7 reaches 0.596 V; the trip is moved under and over it
    line = current(ROUND_VALUES, 7) * sensed(ROUND_VALUES, 7) / ROUND_VALUES["c_ml"]
    delays = {}
    for overdrive in (0.2, 0.05, 0.01, 0.002, -0.002, -0.01, -0.05):
        offset = line - ROUND_VALUES["vref"] - overdrive
        se_at, rows, values = search(probe, {"v_offset": offset}, 7)
        flag, decided, _ = rows[0]
        assert flag == ("1" if overdrive > 0 else "0")
        assert decided - se_at == pytest.approx(latch_delay(values, overdrive), abs=TIME_TOLERANCE)
        delays[overdrive] = decided - se_at
    assert delays[0.2] == pytest.approx(1e9 * ROUND_VALUES["t_latch"], abs=TIME_TOLERANCE)
    assert delays[0.2] < delays[0.05] < delays[0.01] < delays[0.002]
    assert delays[-0.05] < delays[-0.01] < delays[-0.002]


# ----------------------------------------------------------------------------
# searches without SE, and unknown words
# ----------------------------------------------------------------------------
def test_done_stays_low_when_the_replica_never_reaches_its_level(probe):
    tiny = {f"i_code_{code}": 1e-9 for code in range(16)}
    se_at, rows, _ = search(probe, tiny, 15)
    assert se_at == 0.0
    assert all(flag == "0" and decided == 0.0 for flag, decided, _ in rows.values())


def test_done_stays_low_when_sen_falls_before_the_replica_fires(probe):
    # the replica reaches its level 0.78 ns after SEN rise at code 7
    se_at, rows, _ = search(probe, code=7, plusargs=("+sen_ns=0.5",))
    assert se_at == 0.0
    assert rows[17][0] == "0" and rows[0][0] == "0"


def test_an_unwritten_word_gives_an_unknown_flag(probe):
    _, rows, _ = search(probe, code=7, plusargs=("+unwritten=0",))
    assert rows[0][0] == "x"
    assert rows[17][0] == "1" and rows[1][0] == "0"


# ----------------------------------------------------------------------------
# parameter file
# ----------------------------------------------------------------------------
def params_text(drop=None, extra=""):
    return "".join(f"{name} {value!r}\n" for name, value in ROUND_VALUES.items() if name != drop) + extra


@pytest.mark.parametrize("text, message", [
    (params_text(drop="tau_latch"), "no tau_latch"),
    (params_text(extra="v_unknown 1\n"), "unknown name v_unknown"),
    (params_text(drop="c_ml", extra="c_ml 50f\n"), "not `name value`"),
    (params_text(drop="c_ml", extra="c_ml fifty\n"), "not `name value`"),
    (params_text(extra="vdd 1.2\n"), "vdd given twice"),
    (params_text(drop="c_ml", extra="c_ml 0\n"), "must be above 0"),
])
def test_a_bad_parameter_file_stops_the_model(probe, text, message):
    done, _ = probe(text=text)
    assert done.returncode != 0
    assert message in done.stdout + done.stderr


def test_comments_and_blank_lines_are_read_past(probe):
    text = "# parameters\n\n" + params_text().replace("vdd ", "vdd   ", 1).replace("\n", "  # note\n", 3)
    done, _ = probe(text=text)
    assert done.returncode == 0, done.stdout + done.stderr


def test_a_missing_parameter_file_stops_the_model(probe, tmp_path):
    done, _ = probe(params=tmp_path / "missing.txt")
    assert done.returncode != 0 and "cannot open" in done.stdout + done.stderr
    done, _ = probe(params=False)
    assert done.returncode != 0 and "no +model_params" in done.stdout + done.stderr
