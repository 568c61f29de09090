# ----------------------------------------------------------------------------
# test_bench.py: stimulus text, corner headers and the bench guard
# ----------------------------------------------------------------------------
import pytest

from tcam import bench


def test_pwl_edges_start_at_their_events():
    text = bench.pwl([(1e-9, 1), (3e-9, 0)], 0, 1.2, edge=50e-12)
    assert text == "pwl(0 0 1e-09 0 1.05e-09 1.2 3e-09 1.2 3.05e-09 0)"


def test_pwl_skips_repeated_levels_and_refuses_events_out_of_order():
    assert bench.pwl([(1e-9, 0)], 0, 1.2) == "pwl(0 0)"
    with pytest.raises(ValueError):
        bench.pwl([(2e-9, 1), (1e-9, 0)], 0, 1.2)


def test_header_moves_supply_and_temperature(tmp_path):
    header = tmp_path / "header.sp"
    header.write_text(".lib models tt\n.temp 25\n.param vdd=1.2\n")
    corner = bench.Corner("typ", "tt", 1.2, 25.0, header, tmp_path / "cells.sp", tmp_path)
    text = corner.header_at(1.08, 85)
    assert ".temp 85" in text and ".param vdd=1.08" in text and ".temp 25" not in text
    header.write_text(".lib models tt\n")
    with pytest.raises(bench.SimulationError):
        corner.header_at(1.08, 85)


def test_a_bench_that_raises_exits_non_zero(capsys):
    def broken():
        raise RuntimeError("no crossing")

    with pytest.raises(SystemExit) as stop:
        bench.guarded(broken, "macro")
    assert stop.value.code == 1
    assert "macro bench failed: no crossing" in capsys.readouterr().err


def test_a_bench_that_finishes_returns(capsys):
    bench.guarded(lambda: bench.figure("wrong_flags", 0), "macro")
    assert capsys.readouterr().out == "wrong_flags = 0\n"
