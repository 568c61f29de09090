# ----------------------------------------------------------------------------
# test_long_mc.py: Monte Carlo statistics, header and record of known answer
# ----------------------------------------------------------------------------
import importlib.util
import math
import time
from concurrent.futures import Future
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


long_mc = load("long_mc", "benches/long_mc.py")
record = load("monte_carlo_table", "doc/monte_carlo_table.py")

LIBRARY = """* corners
.LIB mos_tt
  .param sg13g2_lv_nmos_ctl = 1.2
  .include plain_mod.lib
.ENDL mos_tt

.LIB mos_tt_mismatch
  .param sg13g2_lv_nmos_ctl = 1.2
  .include mm_values.lib
  .include mm_mod.lib
.ENDL mos_tt_mismatch

.LIB mos_tt_stat
  .param sg13g2_lv_nmos_ctl_norm = 1.2
  .param sg13g2_lv_pmos_ctl_norm = 1.9
  .include stat_draws.lib
  .include plain_mod.lib
.ENDL mos_tt_stat
"""

HEADER = """* typ_1p20V_25C
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.option seed=1 method=gear reltol=1e-3
.temp 25
.param vdd=1.2
"""


# ----------------------------------------------------------------------------
# worst, error and statistics
# ----------------------------------------------------------------------------
def test_worst_takes_the_sign_of_worse_in_either_order():
    assert long_mc.worst([1.0, 3.0, 2.0], +1) == 3.0
    assert long_mc.worst([3.0, 1.0, 2.0], +1) == 3.0
    assert long_mc.worst([0.2, 0.1, 0.15], -1) == 0.1
    assert long_mc.worst([0.1, 0.2, 0.15], -1) == 0.1


def test_error_is_relative_to_the_monte_carlo_worst():
    assert long_mc.error_pct(1.05, 1.0) == pytest.approx(5.0)
    assert long_mc.error_pct(0.95, 1.0) == pytest.approx(5.0)
    assert long_mc.error_pct(1.0, 0.5) == pytest.approx(100.0)
    assert long_mc.error_pct(-0.11, -0.1) == pytest.approx(10.0)
    with pytest.raises(long_mc.MonteCarloError):
        long_mc.error_pct(1.0, 0.0)


def test_compare_per_figure():
    samples = {"delay": [1.0e-9, 1.2e-9, 1.1e-9], "margin": [0.2, 0.1, 0.15], "power": [8e-4, 9e-4, 7e-4]}
    surface = {"delay": 1.26e-9, "margin": 0.09, "power": 9.9e-4}
    rows = long_mc.compare(surface, samples)
    assert rows["delay"]["worst"] == pytest.approx(1.2e-9)
    assert rows["delay"]["mean"] == pytest.approx(1.1e-9)
    assert rows["delay"]["sigma"] == pytest.approx(0.1e-9)
    assert rows["delay"]["error_pct"] == pytest.approx(5.0)
    assert rows["margin"]["worst"] == pytest.approx(0.1)
    assert rows["margin"]["error_pct"] == pytest.approx(10.0)
    assert rows["power"]["worst"] == pytest.approx(9e-4)
    assert rows["power"]["error_pct"] == pytest.approx(10.0)


@pytest.mark.parametrize("bad", [None, "0.1", math.nan, math.inf, True])
def test_a_garbled_value_fails(bad):
    with pytest.raises(long_mc.MonteCarloError):
        long_mc.statistics([0.1, bad, 0.2], -1)


def test_a_missing_figure_fails():
    samples = {"delay": [1e-9, 2e-9], "margin": [0.1, 0.2]}
    with pytest.raises(long_mc.MonteCarloError):
        long_mc.compare({"delay": 2e-9, "margin": 0.1, "power": 1e-3}, samples)
    samples["power"] = []
    with pytest.raises(long_mc.MonteCarloError):
        long_mc.compare({"delay": 2e-9, "margin": 0.1, "power": 1e-3}, samples)
    samples["power"] = [1e-3]
    with pytest.raises(long_mc.MonteCarloError):
        long_mc.compare({"delay": 2e-9, "margin": 0.1}, samples)


# ----------------------------------------------------------------------------
# statistical header
# ----------------------------------------------------------------------------
def test_header_takes_the_statistical_and_mismatch_models():
    text = long_mc.sample_header(HEADER, 1007, LIBRARY, "/kit/models")
    lines = text.splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt" not in lines
    assert ".lib /kit/models/cornerMOShv.lib mos_tt" in lines
    assert ".param sg13g2_lv_nmos_ctl_norm = 1.2" in lines
    assert ".param sg13g2_lv_pmos_ctl_norm = 1.9" in lines
    includes = [line.split()[1] for line in lines if line.startswith(".include")]
    assert includes == ["/kit/models/stat_draws.lib", "/kit/models/mm_values.lib", "/kit/models/mm_mod.lib"]
    assert ".option method=gear reltol=1e-3" in lines
    assert [line for line in lines if "seed" in line] == [".option seed=1007"]
    assert any(line.startswith(".meas tran die_nmos_ctl param=") for line in lines)
    # the statistics come before any device that uses them
    assert lines.index(".param sg13g2_lv_nmos_ctl_norm = 1.2") < lines.index(".lib /kit/models/cornerMOShv.lib mos_tt")


def test_header_without_the_typical_section_fails():
    with pytest.raises(long_mc.MonteCarloError):
        long_mc.sample_header(HEADER.replace("cornerMOSlv.lib mos_tt\n", "cornerMOSlv.lib mos_ss\n"), 1, LIBRARY, "/kit")
    twice = HEADER + ".lib /kit/models/cornerMOSlv.lib mos_tt\n"
    with pytest.raises(long_mc.MonteCarloError):
        long_mc.sample_header(twice, 1, LIBRARY, "/kit")


def test_library_without_a_statistical_section_fails():
    with pytest.raises(long_mc.MonteCarloError):
        long_mc.sample_header(HEADER, 1, LIBRARY.replace("mos_tt_stat", "mos_tt_other"), "/kit")


def test_kit_sections_combine():
    text = long_mc.LIBRARY.read_text()
    lines = long_mc.statistical_lines(text, long_mc.LIBRARY.parent)
    names = [Path(line.split()[1]).name for line in lines if line.startswith(".include")]
    assert names == ["sg13g2_moslv_stat.lib", "sg13g2_moslv_mismatch.lib", "sg13g2_moslv_mod_mismatch.lib"]
    assert any("sg13g2_lv_nmos_vfbo_norm" in line for line in lines)


def test_die_values_are_read_and_required():
    log = "die_nmos_vfbo        =  9.97e-01\ndie_nmos_ctl = 1.19\ndie_pmos_vfbo = 1.0\ndie_pmos_ctl = 2.1\n"
    assert long_mc.die_values(log) == {"nmos_vfbo": 0.997, "nmos_ctl": 1.19, "pmos_vfbo": 1.0, "pmos_ctl": 2.1}
    with pytest.raises(long_mc.MonteCarloError):
        long_mc.die_values(log.replace("die_pmos_ctl", "pmos_ctl"))


# ----------------------------------------------------------------------------
# sample lines and the run order
# ----------------------------------------------------------------------------
def test_sample_lines_round_trip():
    result = {"delay": 1.5e-9, "margin": 0.18, "power": 8e-4, "die": {"nmos_ctl": 1.2}}
    line = long_mc.sample_line(3, 1003, 1.08, -40.0, result)
    assert long_mc.parse_sample_line(line) == (3, 1003, 1.08, -40.0, {"delay": 1.5e-9, "margin": 0.18, "power": 8e-4})
    failed = long_mc.sample_line(4, 1004, 1.32, 85.0, {"error": "timestep too small"})
    assert long_mc.parse_sample_line(failed) == (4, 1004, 1.32, 85.0, None)
    assert long_mc.parse_sample_line("ngspice deck.sp") is None
    glued = "ngspice /run/mc129_1.08V_85C/mc129_1.08V_85C.sp" + line
    assert long_mc.parse_sample_line(glued)[:2] == (3, 1003)


@pytest.mark.parametrize("line", [
    "mc sample 1 seed 1001 vdd 1.08 temp 85: delay 1e-9 margin 0.1 die nmos_ctl 1",
    "mc sample 1 seed 1001 vdd 1.08 temp 85: delay 1e-9 margin x power 1e-3 die nmos_ctl 1",
    "mc sample 1 seed 1001 vdd 1.08 temp 85: delay 1e-9 margin 0.1 speed 1e-3 die nmos_ctl 1"])
def test_garbled_sample_lines_fail(line):
    with pytest.raises(long_mc.MonteCarloError):
        long_mc.parse_sample_line(line)


class DonePool:
    def submit(self, function, job):
        future = Future()
        future.set_result({"job": job[1:]})
        return future


class Arguments:
    samples = 3
    workers = 2


def test_samples_run_in_order_and_stop_at_the_deadline():
    conditions = [(1.08, -40.0), (1.08, 85.0)]
    runs = list(long_mc.sample_runs(DonePool(), "corner", conditions, Arguments, None))
    assert [job[1:] for job, _ in runs] == [(k, 1000 + k, *where) for k in range(3) for where in conditions]
    assert all(result["job"] == job[1:] for job, result in runs)
    assert list(long_mc.sample_runs(DonePool(), "corner", conditions, Arguments, time.time() - 1)) == []


# ----------------------------------------------------------------------------
# record
# ----------------------------------------------------------------------------
def log_text(failed=0):
    lines = ["delay: worst at 1.08 V -40.0 C", "margin: worst at 1.08 V 85.0 C", "power: worst at 1.32 V 85.0 C",
             "die check, seed: nmos_vfbo 0.99"]
    for sample in range(3):
        for vdd, temp in ((1.08, -40), (1.08, 85), (1.32, 85)):
            result = {"delay": (1.5 + 0.1 * sample) * 1e-9, "margin": 0.2 - 0.01 * sample, "power": 8e-4,
                      "die": {"nmos_ctl": 1.2}}
            if sample < failed and vdd == 1.08 and temp == 85:
                result = {"error": "timestep too small"}
            lines.append(long_mc.sample_line(sample, 1000 + sample, vdd, temp, result))
    for figure, values in (("delay", (1.7e-9, 1.7e-9, 1.6e-9, 1e-10, 0.0)), ("margin", (0.17, 0.18, 0.19, 0.01, 5.6)),
                           ("power", (8e-4, 8e-4, 8e-4, 0, 0.0))):
        for row, value in zip(("surface_worst", "mc_worst", "mc_mean", "mc_sigma", "error_pct"), values):
            lines.append(f"{figure}_{row} = {value}")
    lines += ["worst_error_pct = 5.6", "samples = 3", f"failed_samples = {failed}", "inconsistent_dies = 0",
              "wall_s = 600", "cpu_s = 1200"]
    return "\n".join(lines) + "\n"


def test_record_reads_each_figures_samples():
    read = record.read_log(log_text())
    assert record.samples_of(read, "margin") == pytest.approx([0.2, 0.19, 0.18])
    assert record.samples_of(read, "delay") == pytest.approx([1.5e-9, 1.6e-9, 1.7e-9])
    text = record.document(read, None)
    assert "| Monte Carlo worst | 180 |" in text
    assert "5.6 %, outside the 5 %" in text


def test_record_lists_failed_runs():
    read = record.read_log(log_text(failed=1))
    assert record.samples_of(read, "margin") == pytest.approx([0.19, 0.18])
    assert "sample 0 (seed 1000) at 1.08 V 85 C" in record.document(read, None)


def test_record_reads_a_sample_line_behind_a_worker_line():
    text = log_text().replace("mc sample 1 seed 1001 vdd 1.32", "ngspice /run/mc2/mc2.spmc sample 1 seed 1001 vdd 1.32")
    assert len(record.read_log(text)["runs"]) == 9


def test_record_needs_every_run_and_the_printed_worst():
    lines = [line for line in log_text().splitlines() if not line.startswith("mc sample 2 seed 1002 vdd 1.32")]
    with pytest.raises(record.RecordError):
        record.read_log("\n".join(lines))
    with pytest.raises(record.RecordError):
        record.read_log(log_text().replace("delay_mc_worst = 1.7e-09", "delay_mc_worst = 1.6e-09"))


def test_record_needs_every_figure_and_the_failed_count():
    with pytest.raises(record.RecordError):
        record.read_log(log_text().replace("power_mc_sigma = 0\n", ""))
    with pytest.raises(record.RecordError):
        record.read_log(log_text().replace("failed_samples = 0", "failed_samples = 1"))
    with pytest.raises(record.RecordError):
        record.read_log(log_text().replace("margin_mc_worst = 0.18", "margin_mc_worst = 0.18x"))
    with pytest.raises(record.RecordError):
        record.read_log(log_text().replace("margin: worst at 1.08 V 85.0 C\n", ""))
