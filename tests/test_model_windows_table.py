# ----------------------------------------------------------------------------
# test_model_windows_table.py: the model window table's reader
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_windows_table", ROOT / "doc" / "model_windows_table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)


def run(folder, name, text):
    path = folder / name
    path.mkdir()
    (path / "command.log").write_text(text)


def test_runs_are_keyed_and_tabled(tmp_path):
    run(tmp_path, "ss_1p08V_85C_temp_85.0_vdd_1.08", "noise\nwindow_codes = 12\nwindow_low = 0\nwindow_high = 11\n")
    run(tmp_path, "ss_1p08V_85C_temp_-40.0_vdd_1.32", "window_codes = 0\n")
    runs = table.read_runs(tmp_path)
    assert runs[("ss_1p08V_85C", 1.08, 85.0)]["window_high"] == 11
    text = table.table(runs)
    assert "| ss_1p08V_85C | 0-11 (12) | none |" in text
    # columns in supply order: 1.08 V before 1.32 V
    assert text.index("1.08 V 85 C") < text.index("1.32 V -40 C")


@pytest.mark.parametrize("text", ["", "window_codes = twelve\n", "window_codes = 3\n",
                                  "window_codes = 3\nwindow_low = 1\nwindow_high = 3\nwindow_codes = 3\n"])
def test_a_missing_or_garbled_log_fails(tmp_path, text):
    run(tmp_path, "typ_1p20V_25C_temp_25.0_vdd_1.20", text)
    with pytest.raises(table.TableError):
        table.read_runs(tmp_path)


def test_a_stray_folder_or_none_fails(tmp_path):
    with pytest.raises(table.TableError):
        table.read_runs(tmp_path)
    run(tmp_path, "somewhere_else", "window_codes = 0\n")
    with pytest.raises(table.TableError):
        table.read_runs(tmp_path)


def test_pictures_are_drawn_from_the_runs(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    for temp in ("-40.0", "85.0"):
        text = "window_codes = 2\nwindow_low = 3\nwindow_high = 4\npass_code3 = 1\npass_code4 = 1\ndelay_code8_ns = 1.5\n"
        run(runs, f"ss_1p08V_85C_temp_{temp}_vdd_1.08", text)
    table.plots(table.read_runs(runs), tmp_path)
    assert (tmp_path / "model_windows.png").stat().st_size > 1000
    assert (tmp_path / "model_delay.png").stat().st_size > 1000


def test_a_garbled_delay_fails(tmp_path):
    run(tmp_path, "typ_1p20V_25C_temp_25.0_vdd_1.20", "window_codes = 0\ndelay_code8_ns = 1.4.7\n")
    with pytest.raises(table.TableError):
        table.read_runs(tmp_path)


def test_the_typical_corner_is_read(tmp_path):
    run(tmp_path, "typ_1p20V_25C_temp_25.0_vdd_1.2", "window_codes = 16\nwindow_low = 0\nwindow_high = 15\n")
    assert table.read_runs(tmp_path)[("typ_1p20V_25C", 1.2, 25.0)]["window_codes"] == 16
