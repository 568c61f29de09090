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


# ----------------------------------------------------------------------------
# run(): a stand-in ngspice on PATH
# ----------------------------------------------------------------------------
FAKE_NGSPICE = r'''#!/usr/bin/env python3
import sys
deck = open(sys.argv[-1]).read()
mode = open("mode").read().strip()
open("calls", "a").write("run\n")
if mode == "stiff":
    print("doAnalyses: TRAN:  Timestep too small; time = 4.8e-09, timestep = 2.5e-22: trouble with node \"ibias\"")
    print("run simulation(s) aborted")
    print("Error: incomplete or empty netlist")
    sys.exit(1)
if mode == "broken":
    print("Error: unknown subckt: tcam_sa")
    sys.exit(1)
open(sys.argv[-1].replace(".sp", ".txt"), "w").write("time v(a)\n0 0\n1e-9 1\n")
print("Transient iterations = 10")
print("Transient analysis time = 0.5")
'''


def fake_ngspice(tmp_path, monkeypatch, mode):
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(FAKE_NGSPICE)
    (tools / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}:" + __import__("os").environ["PATH"])
    monkeypatch.setattr(bench, "SPICEINIT", tools / "ngspice")    # any file: it is only copied
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "mode").write_text(mode)
    return folder


def test_run_reads_the_waves(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "plain")
    waves = bench.run(bench.Deck("t", "* h", saves=["v(a)"]), folder, "deck")
    assert list(waves["v(a)"]) == [0.0, 1.0]
    assert "reltol=1e-3" in (folder / "deck.sp").read_text()


def test_a_stopped_run_fails_once_with_the_message_of_ngspice(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "stiff")
    with pytest.raises(bench.SimulationError, match="Timestep too small; time = 4.8e-09"):
        bench.run(bench.Deck("t", "* h", saves=["v(a)"]), folder, "deck")
    assert (folder / "calls").read_text().count("run") == 1


def test_any_other_failure_is_not_retried(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "broken")
    with pytest.raises(bench.SimulationError, match="unknown subckt"):
        bench.run(bench.Deck("t", "* h", saves=["v(a)"]), folder, "deck")
    assert "reltol=1e-3" in (folder / "deck.sp").read_text()


def test_cold_decks_alone_take_the_pivot_tolerance():
    assert bench.cold_options("* corner\n.temp -40\n.param vdd=1.08\n") == bench.COLD_OPTIONS
    assert bench.cold_options("* corner\n.temp 85\n") == ""
    assert bench.cold_options(".temp 25\n.temp -40\n") == bench.COLD_OPTIONS
    assert bench.cold_options(".temp -40\n.temp 25\n") == ""
    assert bench.cold_options("* no temperature\n") == ""
    deck = bench.Deck("t", "* corner\n.temp -40", stop=1e-9, saves=["v(a)"])
    assert "pivtol=1e-18" in deck.text("t.txt")
    assert "pivtol" not in bench.Deck("t", "* corner\n.temp 85", stop=1e-9, saves=["v(a)"]).text("t.txt")


def test_singular_matrix_inside_a_completed_gmin_stepping_is_no_problem():
    recovered = ("Note: Starting dynamic gmin stepping\n"
                 "Warning: singular matrix:  check node x.net2\n"
                 "Note: Dynamic gmin stepping completed\n")
    assert bench.problem_lines(recovered) == []
    failed = ("Note: Starting dynamic gmin stepping\n"
              "Warning: singular matrix:  check node x.net2\n"
              "Warning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\n"
              "Note: True gmin stepping completed\n")
    assert bench.problem_lines(failed) == ["Warning: singular matrix:  check node x.net2"]
    unfinished = "Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node y\n"
    assert bench.problem_lines(unfinished) == ["Warning: singular matrix:  check node y"]
    transient = "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check node z\n"
    assert bench.problem_lines(transient) == ["Warning: singular matrix:  check node z"]
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 1e-9\nsource stepping failed\n"
    assert len(bench.problem_lines(stopped)) == 2
