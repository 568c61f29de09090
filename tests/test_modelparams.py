# ----------------------------------------------------------------------------
# test_modelparams.py: model parameter fits on made-up block results
# ----------------------------------------------------------------------------
import math

import numpy as np
import pytest

from tcam import bench, logic, modelparams as mp
from tcam import waveform as wf

VDD = 1.2
NS = 1e-9


def edge(time, at, rising=True, width=20e-12):
    """A 0-to-VDD (or VDD-to-0) edge whose 50% point is at."""
    level = np.clip((time - at) / width + 0.5, 0, 1) * VDD
    return level if rising else VDD - level


# ----------------------------------------------------------------------------
# fits
# ----------------------------------------------------------------------------
def test_ramp_gives_slope_and_start():
    time = np.linspace(0, 5 * NS, 5001)
    line = np.clip((time - 1 * NS) * 0.5e9, 0, None)
    slope, start = mp.ramp(time, line, 0.1, 0.4, 0.0)
    assert slope == pytest.approx(0.5e9, rel=1e-3)
    assert start == pytest.approx(1 * NS, abs=2e-12)


def test_ramp_of_a_falling_line_fails():
    time = np.linspace(0, 5 * NS, 5001)
    with pytest.raises(wf.MeasurementError):
        mp.ramp(time, 1.0 - time * 0.1e9, 0.1, 0.4, 0.0)


def test_detector_fit_recovers_level_and_delay():
    slopes = [0.4e9, 0.6e9, 0.9e9]
    delays = [0.05 / s + 0.2 * NS for s in slopes]
    v_fire, t_detect = mp.detector_fit(slopes, delays)
    assert v_fire == pytest.approx(0.05, rel=1e-6)
    assert t_detect == pytest.approx(0.2 * NS, rel=1e-6)
    # reversed order: same answer
    assert mp.detector_fit(slopes[::-1], delays[::-1]) == pytest.approx((v_fire, t_detect))


def test_detector_fit_needs_two_ramps():
    with pytest.raises(mp.FitError):
        mp.detector_fit([0.5e9, 0.5e9], [0.3 * NS, 0.3 * NS])


def test_trip_offset_in_either_order():
    overdrives = [-0.02, -0.01, 0.0, 0.01, 0.02]
    flags = [False, False, False, True, True]
    assert mp.trip_offset(overdrives, flags) == pytest.approx(0.005)
    assert mp.trip_offset(overdrives[::-1], flags[::-1]) == pytest.approx(0.005)


@pytest.mark.parametrize("flags", [[False] * 4, [True] * 4, [False, True, False, True]])
def test_trip_offset_without_one_clean_change_fails(flags):
    with pytest.raises(mp.FitError):
        mp.trip_offset([-0.02, -0.01, 0.01, 0.02], flags)


def test_latch_fit_recovers_the_log_law():
    offset, t_latch, tau, v_latch = 0.02, 150e-12, 15e-12, 0.08
    drives = [-0.3, -0.003, 0.002, 0.004, 0.008, 0.016, 0.03, 0.3]
    overdrives = [offset + d for d in drives]
    delays = [t_latch + tau * math.log(max(1.0, v_latch / abs(d))) for d in drives]
    delays[0] = 90e-12          # the lower side is not fitted
    fitted = mp.latch_fit(overdrives, delays, offset)
    assert fitted == pytest.approx((t_latch, tau, v_latch), rel=1e-6)


def test_latch_fit_with_delay_falling_toward_the_trip_point_fails():
    drives = [0.002, 0.004, 0.008, 0.3]
    delays = [100e-12, 110e-12, 120e-12, 150e-12]
    with pytest.raises(mp.FitError):
        mp.latch_fit(drives, delays, 0.0)


def test_compliance_is_where_the_current_halves():
    levels = np.linspace(0, 1.2, 121)
    currents = np.where(levels < 1.0, 60e-6, 60e-6 * (1.2 - levels) / 0.2)
    assert mp.compliance(levels, currents, 60e-6) == pytest.approx(1.1, abs=1e-6)


def test_compliance_never_reached_fails():
    levels = np.linspace(0, 1.2, 13)
    with pytest.raises(mp.FitError):
        mp.compliance(levels, np.full(13, 60e-6), 60e-6)


# ----------------------------------------------------------------------------
# read-outs of made-up waveforms
# ----------------------------------------------------------------------------
def test_read_latches_takes_the_flag_for_a_set_and_the_side_for_a_kept_flag():
    time = np.linspace(0, 5 * NS, 50001)
    se = mp.LATCH_SE + 0.1 * NS
    waves = {"time": time, "v(se)": edge(time, se)}
    # latch 0 keeps its flag low, side mb falls 100 ps after SE
    waves["v(xsa0.mb)"] = edge(time, se + 100e-12, rising=False)
    waves["v(xsa0.xb)"] = np.full_like(time, VDD)
    waves["v(flag0)"] = np.zeros_like(time)
    # latch 1 sets its flag 160 ps after SE, its side xb falls at 120 ps
    waves["v(xsa1.mb)"] = np.full_like(time, VDD)
    waves["v(xsa1.xb)"] = edge(time, se + 120e-12, rising=False)
    waves["v(flag1)"] = edge(time, se + 160e-12)
    flags, delays = mp.read_latches(waves, VDD, [-0.1, 0.1])
    assert flags == [False, True]
    assert delays == pytest.approx([100e-12, 160e-12], abs=1e-12)


def test_read_latches_with_no_side_moving_fails():
    time = np.linspace(0, 5 * NS, 5001)
    waves = {"time": time, "v(se)": edge(time, 2 * NS), "v(xsa0.mb)": np.full_like(time, VDD),
             "v(xsa0.xb)": np.full_like(time, VDD), "v(flag0)": np.zeros_like(time)}
    with pytest.raises(mp.FitError):
        mp.read_latches(waves, VDD, [0.0])


def test_read_lines_measures_each_search():
    clock = bench.Clock(mp.PERIOD, start=mp.SETTLE)
    time = np.linspace(0, clock.fall(len(mp.LINE_CODES)), 200001)
    sen = np.zeros_like(time)
    clr = np.zeros_like(time)
    se = np.zeros_like(time)
    matched = np.zeros_like(time)
    replica = np.zeros_like(time)
    miss = np.zeros_like(time)
    for index, code in enumerate(mp.LINE_CODES):
        t_sen = clock.rise(index) + 0.2 * NS
        start = t_sen + 0.07 * NS
        slope = (0.4 + 0.04 * code) * 1e9
        t_vref = start + mp.VREF / (0.8 * slope)
        t_se = t_vref + 0.3 * NS
        window = (time >= clock.rise(index)) & (time < clock.fall(index) + 0.5 * NS)
        sen = np.where(window, edge(time, t_sen), sen)
        clr = np.where(window, edge(time, t_sen + 0.12 * NS), clr)
        se = np.where(window, edge(time, t_se), se)
        matched = np.where(window, np.clip((time - start) * slope, 0, 1.0), matched)
        replica = np.where(window, np.clip((time - start) * 0.8 * slope, 0, 1.0), replica)
        miss = np.where(window, np.full_like(time, 0.1 + 0.001 * code), miss)
    waves = {"time": time, "v(sen)": sen, "v(clr)": clr, "v(se)": se, "v(ml_0)": matched,
             "v(ml_17)": replica, "v(ml_1)": miss}
    searches = mp.read_lines(waves, clock, VDD)
    assert [s.code for s in searches] == list(mp.LINE_CODES)
    for s in searches:
        assert s.matched_slope == pytest.approx((0.4 + 0.04 * s.code) * 1e9, rel=2e-3)
        assert s.replica_slope == pytest.approx(0.8 * (0.4 + 0.04 * s.code) * 1e9, rel=2e-3)
        assert s.release == pytest.approx(0.07 * NS, abs=3e-12)
        assert s.clear == pytest.approx(0.12 * NS, abs=3e-12)
        assert s.detect == pytest.approx(0.3 * NS, abs=3e-12)
        assert s.miss_level == pytest.approx(0.1 + 0.001 * s.code, abs=1e-6)


# ----------------------------------------------------------------------------
# files
# ----------------------------------------------------------------------------
def test_params_text_lists_every_name_and_refuses_a_gap():
    values = {name: 1.0 for name in mp.NAMES}
    text = mp.params_text(values, "typ")
    assert [line.split()[0] for line in text.splitlines()[1:]] == mp.NAMES
    del values["t_detect"]
    with pytest.raises(mp.FitError):
        mp.params_text(values, "typ")


def test_sdf_writes_rise_and_fall_in_ns():
    delays = {name: (50e-12, 40e-12) for name in mp.CELLS}
    delays["search_gate"] = (101e-12, 88e-12)
    text = mp.sdf_text(delays, "typ")
    assert "(INSTANCE search_gate)" in text
    assert "(IOPATH CLK GCLK (0.1010) (0.0880))" in text
    del delays["search_buffer"]
    with pytest.raises(KeyError):
        mp.sdf_text(delays, "typ")


def test_decisions_are_read_in_seconds():
    output = "VCD info\ndecision 4 0 1.1840\ndecision 5 17 0.9000\n"
    found = logic.decisions(output)
    assert [(cycle, row) for cycle, row, _ in found] == [(4, 0), (5, 17)]
    assert [delay for _, _, delay in found] == pytest.approx([1.184e-9, 0.9e-9])


@pytest.mark.parametrize("output", ["", "nothing here\n", "decision 4 zero 1.0\n"])
def test_decisions_missing_or_garbled_fail(output):
    with pytest.raises(logic.LogicError):
        logic.decisions(output)


def test_params_read_back_as_written(tmp_path):
    values = {name: float(index) + 0.5 for index, name in enumerate(mp.NAMES)}
    path = tmp_path / "params.txt"
    path.write_text(mp.params_text(values, "typ"))
    assert mp.read_params(path) == values


@pytest.mark.parametrize("damage", [lambda t: t.replace("t_detect", "t_detekt"),
                                    lambda t: t.replace("c_ml       ", "c_ml       x"),
                                    lambda t: "\n".join(t.splitlines()[:-1])])
def test_params_garbled_or_cut_fail(tmp_path, damage):
    path = tmp_path / "params.txt"
    path.write_text(damage(mp.params_text({name: 1.0 for name in mp.NAMES}, "typ")))
    with pytest.raises(mp.FitError):
        mp.read_params(path)


def test_trip_bracket_and_levels_inside_it():
    assert mp.trip_bracket([0.05, 0.03, 0.1], [True, False, True]) == (0.03, 0.05)
    levels = mp.inside((0.03, 0.05), 3)
    assert levels == pytest.approx([0.035, 0.04, 0.045])
    assert all(0.03 < level < 0.05 for level in mp.inside((0.03, 0.05)))


def test_an_sdf_error_fails_the_run_although_vvp_exits_0(tmp_path):
    source = tmp_path / "sdf_error.sv"
    source.write_text('module sdf_error; initial $display("SDF ERROR: made up for the test"); endmodule\n')
    vvp = logic.compile_bench("sdf_error", [source], tmp_path / "none.sdf", tmp_path, "sdf_error")
    with pytest.raises(logic.LogicError, match="not annotated"):
        logic.run_bench(vvp, [], tmp_path, "sdf_error")
