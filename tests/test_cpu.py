# ----------------------------------------------------------------------------
# test_cpu.py: CPU-minute summary of sign-off runs
# ----------------------------------------------------------------------------
import pytest

from tcam import cpu


def record(top, bench, run, deck, seconds):
    folder = top / "spec" / bench / run / deck
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{deck}.cpu_s").write_text(seconds)


def test_runs_sum_their_decks(tmp_path):
    record(tmp_path, "trim", "typ_1p20V_25C", "trim", "60.0\n")
    record(tmp_path, "trim", "typ_1p20V_25C", "trip", "30.0\n")
    record(tmp_path, "macro", "ss_1p08V_85C", "macro", "600\n")
    runs = cpu.bench_runs(tmp_path)
    assert runs == {("trim", "typ_1p20V_25C"): 90.0, ("macro", "ss_1p08V_85C"): 600.0}


@pytest.mark.parametrize("first, second", [(120.0, 900.0), (900.0, 120.0)])
def test_the_longest_run_is_named_in_either_order(first, second):
    lines = cpu.summary({("trim", "a"): first, ("macro", "b"): second, ("power", "c"): 60.0})
    longest = "b" if second > first else "a"
    assert f"longest run     15.0 CPU-minutes" in lines[-2] and f" {longest})" in lines[-2]
    assert lines[-1].startswith("total           18.0 CPU-minutes")
    assert "macro" in lines[0] and "trim" in lines[2]


def test_no_record_fails(tmp_path):
    with pytest.raises(cpu.CpuError, match="no .cpu_s record"):
        cpu.bench_runs(tmp_path)


def test_a_garbled_record_fails(tmp_path):
    record(tmp_path, "trim", "typ", "trim", "twelve\n")
    with pytest.raises(cpu.CpuError, match="not a number"):
        cpu.bench_runs(tmp_path)


def test_a_record_outside_a_run_folder_fails(tmp_path):
    (tmp_path / "stray.cpu_s").write_text("1.0\n")
    with pytest.raises(cpu.CpuError, match="not inside"):
        cpu.bench_runs(tmp_path)


def test_a_configuration_without_simulations_adds_nothing(tmp_path, capsys):
    simulated, drawn = tmp_path / "macro", tmp_path / "channel"
    record(simulated, "trim", "typ", "trim", "120\n")
    drawn.mkdir()
    cpu.main([str(simulated), str(drawn)])
    assert "total            2.0 CPU-minutes" in capsys.readouterr().out
    with pytest.raises(cpu.CpuError, match="no .cpu_s record"):
        cpu.main([str(drawn)])
    with pytest.raises(cpu.CpuError, match="no such sign-off folder"):
        cpu.main([str(tmp_path / "missing")])


def begin(top, bench, run, deck):
    folder = top / "spec" / bench / run / deck
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{deck}.begun").write_text(f"{deck}.sp\n")


def test_a_deck_stopped_from_outside_is_named_and_the_total_called_incomplete(tmp_path, capsys):
    begin(tmp_path, "trim", "typ", "trim")
    record(tmp_path, "trim", "typ", "trim", "120\n")
    begin(tmp_path, "macro", "ss_1p08V_m40C", "macro")
    begin(tmp_path, "macro", "ff_1p32V_85C", "macro")
    assert cpu.stopped_decks(tmp_path) == [("macro", "ff_1p32V_85C", "macro"), ("macro", "ss_1p08V_m40C", "macro")]
    cpu.main([str(tmp_path)])
    out = capsys.readouterr().out.splitlines()
    assert "no record    macro " in out[-3] and "ff_1p32V_85C macro: stopped" in out[-3]
    assert out[-1].startswith("total            2.0 CPU-minutes") and "incomplete: 2 stopped decks" in out[-1]


def test_a_finished_deck_leaves_the_total_complete(tmp_path, capsys):
    begin(tmp_path, "trim", "typ", "trim")
    record(tmp_path, "trim", "typ", "trim", "60\n")
    assert cpu.stopped_decks(tmp_path) == []
    cpu.main([str(tmp_path)])
    assert "incomplete" not in capsys.readouterr().out


def test_a_marker_outside_a_run_folder_fails(tmp_path):
    (tmp_path / "stray.begun").write_text("stray.sp\n")
    with pytest.raises(cpu.CpuError, match="not inside"):
        cpu.stopped_decks(tmp_path)


@pytest.mark.parametrize("first, second", [(300.0, 1200.0), (1200.0, 300.0)])
def test_the_longest_ngspice_run_is_named_apart_from_the_longest_bench_run(tmp_path, capsys, first, second):
    record(tmp_path, "power", "typ", "writes", f"{first}\n")
    record(tmp_path, "power", "typ", "searches_1", f"{second}\n")
    record(tmp_path, "macro", "typ", "macro", "1320\n")
    decks = cpu.deck_runs(tmp_path)
    assert decks[("power", "typ", "searches_1")] == second
    cpu.main([str(tmp_path)])
    out = capsys.readouterr().out
    longest = "searches_1" if second > first else "writes"
    assert f"longest run     25.0 CPU-minutes (power {tmp_path.name}/typ)" in out
    assert f"longest deck    22.0 CPU-minutes (macro {tmp_path.name}/typ macro)" in out
    record(tmp_path, "macro", "typ", "macro", "60\n")
    cpu.main([str(tmp_path)])
    assert f"longest deck    20.0 CPU-minutes (power {tmp_path.name}/typ {longest})" in capsys.readouterr().out
