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
