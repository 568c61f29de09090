# ----------------------------------------------------------------------------
# test_bench.py: stimulus text, corner headers and the bench guard
# ----------------------------------------------------------------------------
import numpy as np
import pytest

from tcam import bench, waveform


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
if mode == "spin":
    while True:
        pass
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


def test_a_run_is_stopped_by_its_cpu_limit_and_leaves_its_records(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "spin")
    with pytest.raises(bench.SimulationError, match="limit of 1 CPU-seconds"):
        bench.run(bench.Deck("t", "* h", saves=["v(a)"]), folder, "deck", cpu_limit_s=1)
    assert (folder / "deck.begun").read_text() == "-b deck.sp\n"
    assert 0.9 <= float((folder / "deck.cpu_s").read_text()) < 5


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


# ----------------------------------------------------------------------------
# runs split at a snapshot: a stand-in ngspice that pauses and resumes
# ----------------------------------------------------------------------------
SNAPSHOT_NGSPICE = r'''#!/usr/bin/env python3
import os, re, sys, time
mode = open("mode").read().strip()
open("calls", "a").write(" ".join(sys.argv[1:]) + "\n")
if sys.argv[1] == "-b":
    if mode == "burn":
        open(f"../{sys.argv[2]}.here", "w").close()
        waited = time.time()
        while len([name for name in os.listdir("..") if name.endswith(".here")]) < 2:
            if time.time() - waited > 20:
                sys.exit(3)
            time.sleep(0.01)
        while time.process_time() < 0.5:
            pass
        sys.exit(0)
    deck = open(sys.argv[2]).read()
    at = float(re.search(r"^stop when time > (\S+)$", deck, re.M).group(1))
    wave = re.search(r"^wrdata (\S+)", deck, re.M).group(1)
    open(wave, "w").write(f"time v(a)\n0 0\n{at + 1e-11:.9g} 1\n")
    for name in re.findall(r"^meas tran (\S+) ", deck, re.M):
        print(f"{name}              =  2.500000e-01")
    if mode != "unsaved":
        snapshot = re.search(r"^snsave (\S+)$", deck, re.M).group(1)
        open(snapshot, "w").write(f"{at + 1e-11:.9g}")
        print(f"Snapshot saved to {snapshot}.")
    sys.exit(0)
commands = sys.stdin.read()
open("commands", "w").write(commands)
name, snapshot = re.search(r"^snload (\S+) (\S+)$", commands, re.M).groups()
if ".control" in open(name).read():
    print("Some error in the CKT setup fncts!")
if mode == "torn":
    print("Unable to read vector ckt->CKTrhs", file=sys.stderr)
start = 0.0 if mode == "over" else float(open(snapshot).read())
pause = re.search(r"^stop when time > (\S+)$", commands, re.M)
end = float(pause.group(1)) + 1e-11 if pause else start + 1e-9
wave = re.search(r"^wrdata (\S+)", commands, re.M).group(1)
open(wave, "w").write(f"time v(a)\n{start + 1e-11:.9g} 1\n{end:.9g} 0\n")
saved = re.search(r"^snsave (\S+)$", commands, re.M)
if saved:
    open(saved.group(1), "w").write(f"{end:.9g}")
    print(f"Snapshot saved to {saved.group(1)}.")
'''


def snapshot_ngspice(tmp_path, monkeypatch, mode):
    folder = fake_ngspice(tmp_path, monkeypatch, mode)
    (tmp_path / "tools" / "ngspice").write_text(SNAPSHOT_NGSPICE)
    return folder


def small_deck():
    return bench.Deck("t", "* h", body=["r1 a 0 1k"], stop=10e-9, saves=["v(a)"])


def test_a_snapshot_run_stops_just_past_its_instant_and_saves_its_state(tmp_path, monkeypatch):
    folder = snapshot_ngspice(tmp_path, monkeypatch, "plain")
    waves = bench.snapshot_run(small_deck(), folder, "writes", 5e-9)
    assert waves["time"][-1] == pytest.approx(5.01e-9)
    lines = (folder / "writes.sp").read_text().splitlines()
    assert lines.index("stop when time > 5e-09") + 1 == lines.index("run")
    assert lines.index("run") + 1 == lines.index("snsave writes.snap")
    assert (folder / "calls").read_text() == "-b writes.sp\n"


def test_a_run_that_saved_no_snapshot_fails(tmp_path, monkeypatch):
    folder = snapshot_ngspice(tmp_path, monkeypatch, "unsaved")
    with pytest.raises(bench.SimulationError, match="no snapshot saved"):
        bench.snapshot_run(small_deck(), folder, "writes", 5e-9)


def test_a_resumed_run_loads_the_snapshot_into_a_deck_without_control(tmp_path, monkeypatch):
    folder = snapshot_ngspice(tmp_path, monkeypatch, "plain")
    writes = bench.snapshot_run(small_deck(), folder, "writes", 5e-9)
    waves = bench.resumed_run(small_deck(), folder, "searches", "writes.snap", writes["time"][-1])
    assert waves["time"][0] == pytest.approx(5.02e-9)
    deck = (folder / "searches.sp").read_text()
    assert ".control" not in deck and ".save v(a)\n.end" in deck and "r1 a 0 1k" in deck
    commands = (folder / "commands").read_text().splitlines()
    assert commands.index("snload searches.sp writes.snap") < commands.index("resume") < commands.index("quit")
    assert (folder / "searches.cpu_s").is_file()


def test_a_chain_of_snapshots_runs_on_from_each(tmp_path, monkeypatch):
    folder = snapshot_ngspice(tmp_path, monkeypatch, "plain")
    first = bench.snapshot_run(small_deck(), folder, "writes1", 3e-9)
    second = bench.resumed_run(small_deck(), folder, "writes2", "writes1.snap", first["time"][-1], at=6e-9)
    commands = (folder / "commands").read_text().splitlines()
    assert commands.index("stop when time > 6e-09") < commands.index("resume") < commands.index("snsave writes2.snap")
    assert second["time"][-1] == pytest.approx(6.01e-9)
    last = bench.resumed_run(small_deck(), folder, "searches", "writes2.snap", second["time"][-1])
    assert last["time"][0] == pytest.approx(6.02e-9)
    assert list(bench.joined(bench.joined(first, second), last)["v(a)"]) == [0, 1, 1, 0, 1, 0]


def test_a_resumed_run_that_started_over_fails(tmp_path, monkeypatch):
    folder = snapshot_ngspice(tmp_path, monkeypatch, "plain")
    writes = bench.snapshot_run(small_deck(), folder, "writes", 5e-9)
    (folder / "mode").write_text("over")
    with pytest.raises(bench.SimulationError, match="not one step after the snapshot"):
        bench.resumed_run(small_deck(), folder, "searches", "writes.snap", writes["time"][-1])


def test_a_snapshot_loaded_in_part_fails_once(tmp_path, monkeypatch):
    folder = snapshot_ngspice(tmp_path, monkeypatch, "plain")
    writes = bench.snapshot_run(small_deck(), folder, "writes", 5e-9)
    (folder / "mode").write_text("torn")
    with pytest.raises(bench.SimulationError, match="Unable to read vector"):
        bench.resumed_run(small_deck(), folder, "searches", "writes.snap", writes["time"][-1])
    assert (folder / "calls").read_text().count("-p") == 1


def test_snapshot_messages_without_the_word_error_are_problems():
    assert bench.snapshot_problems("Snapshot saved to writes.snap.\nNote: No compatibility mode selected!\n") == []
    for line in ["size for vector ckt->CKTrhs is 0", "expected 800, but got 8 for ckt->CKTrhs",
                 "ckt->CKTirhs is NULL, zero written", "Warning: Only saving of tran analysis is implemented",
                 "Warning: snsave not implemented for XSPICE A devices."]:
        assert bench.snapshot_problems(line + "\n") == [line]
    assert bench.snapshot_problems("Some error in the CKT setup fncts!\n") == ["Some error in the CKT setup fncts!"]


def test_two_records_join_in_time():
    before = {"time": np.array([0.0, 1.0]), "v(a)": np.array([0.0, 0.5])}
    after = {"time": np.array([1.5, 2.0]), "v(a)": np.array([0.7, 1.0])}
    waves = bench.joined(before, after)
    assert list(waves["time"]) == [0.0, 1.0, 1.5, 2.0] and list(waves["v(a)"]) == [0.0, 0.5, 0.7, 1.0]
    with pytest.raises(waveform.MeasurementError, match="not after"):
        bench.joined(before, {"time": np.array([1.0, 2.0]), "v(a)": np.array([0.5, 1.0])})
    with pytest.raises(waveform.MeasurementError, match="v\\(b\\)"):
        bench.joined(before, {"time": np.array([1.5, 2.0]), "v(b)": np.array([0.7, 1.0])})
    assert bench.joined(dict(before, va=0.25), after)["va"] == 0.25


def test_runs_side_by_side_share_the_time_and_keep_their_own_cpu_seconds(tmp_path, monkeypatch):
    folder = snapshot_ngspice(tmp_path, monkeypatch, "burn")
    for name in ("a", "b"):
        (folder / name).mkdir()
        (folder / name / "mode").write_text("burn")
    results = bench.side_by_side([(bench.ngspice, (folder / name, "deck", ["-b", name])) for name in ("a", "b")])
    assert [code for code, _, _ in results] == [0, 0]
    for name in ("a", "b"):
        assert 0.4 < float((folder / name / "deck.cpu_s").read_text()) < 0.9


def test_a_failure_side_by_side_reaches_the_caller(tmp_path, monkeypatch):
    folder = fake_ngspice(tmp_path, monkeypatch, "stiff")
    with pytest.raises(bench.SimulationError, match="Timestep too small"):
        bench.side_by_side([(bench.run, (bench.Deck("t", "* h", saves=["v(a)"]), folder, "deck"))])


def test_measures_before_the_snapshot_are_the_saved_runs(tmp_path, monkeypatch):
    folder = snapshot_ngspice(tmp_path, monkeypatch, "plain")
    deck = small_deck()
    deck.measures = [("va", "v(a)", 2e-9)]
    waves = bench.snapshot_run(deck, folder, "writes", 5e-9)
    assert waves["va"] == 0.25
    assert "meas tran va find v(a) at=2e-09" in (folder / "writes.sp").read_text()
    resumed = bench.resumed_run(deck, folder, "searches", "writes.snap", waves["time"][-1])
    assert "va" not in resumed and "meas" not in (folder / "commands").read_text()
    assert bench.joined(waves, resumed)["va"] == 0.25


def test_measures_after_the_snapshot_are_refused(tmp_path, monkeypatch):
    folder = snapshot_ngspice(tmp_path, monkeypatch, "plain")
    deck = small_deck()
    deck.measures = [("va", "v(a)", 7e-9)]
    with pytest.raises(bench.SimulationError, match="measures after 5e-09 s"):
        bench.snapshot_run(deck, folder, "writes", 5e-9)
    with pytest.raises(bench.SimulationError, match="va"):
        bench.resumed_run(deck, folder, "searches", "writes.snap", 5.01e-9)
    assert not (folder / "calls").exists()


def test_measures_are_read_by_name_and_a_missing_or_garbled_one_fails():
    stdout = ("pu_0_0_x            =  1.200000e+00\n"
              "Error: measure  pu_0_0_xb  find : out of interval\n"
              "pu_0_0_y            =  3.100000e-03\n")
    assert bench.read_measures(stdout, ["pu_0_0_x", "pu_0_0_y"]) == {"pu_0_0_x": 1.2, "pu_0_0_y": 3.1e-3}
    with pytest.raises(bench.SimulationError, match="no value for measure pu_0_0_xb"):
        bench.read_measures(stdout, ["pu_0_0_x", "pu_0_0_xb"])
    with pytest.raises(bench.SimulationError, match="reads 'nan%'"):
        bench.read_measures("pu_0_0_x = nan%\n", ["pu_0_0_x"])
    deck = bench.Deck("t", "* h", stop=1e-9, saves=["v(a)"], measures=[("pu_b", "v(b)", 5e-10)])
    text = deck.text("t.txt")
    assert "save v(a) v(b)" in text and "wrdata t.txt v(a)" in text.replace("  ", " ")
    assert "meas tran pu_b find v(b) at=5e-10" in text


def test_long_save_lists_are_split_and_a_refused_save_fails_the_run():
    vectors = [f"v(n{index})" for index in range(250)]
    lines = bench.save_lines(vectors)
    assert [len(line.split()) - 1 for line in lines] == [100, 100, 50]
    assert " ".join(line[5:] for line in lines).split() == vectors
    assert bench.problem_lines("save: too many args.\n") == ["save: too many args."]
