# ----------------------------------------------------------------------------
# test_crossings_table.py: crossing-corner tables from block logs
# ----------------------------------------------------------------------------
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "crossings_table", Path(__file__).resolve().parent.parent / "benches" / "blocks" / "crossings_table.py")
table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(table)


def full_logs(extra=None):
    logs = {f"{deck}_fs_1.08_85": "" for deck in table.FIGURES}
    logs.update(extra or {})
    return logs


def test_last_value_wins_and_trailing_words_are_ignored():
    values = table.read_log("ia = 1\nia = 2.5e-6\ntsa_match = 1.5E-10 targ= 3e-9 trig= 2e-9\nnoise line\n")
    assert values == {"ia": 2.5e-6, "tsa_match": 1.5e-10}


def test_condition_names():
    assert table.condition("sa_fs_1.08_-40") == ("sa", "fs 1.08 V -40 C")
    assert table.condition("seq_smoke_tt_1.2_25_rcbcs") == ("seq_smoke", "tt 1.2 V 25 C, passives bcs")
    with pytest.raises(table.TableError):
        table.condition("fs_1.08_85_rcsa")


def test_scaled_figures_land_in_their_deck_and_column():
    logs = full_logs({"sa_ff_1.32_-40": "tsa_match = 1.25e-10\ntsa_miss = 2.5e-10\nok = 1\n"})
    text = "\n".join(table.tables(logs))
    row = next(line for line in text.splitlines() if line.startswith("| ff 1.32 V -40 C"))
    assert row == "| ff 1.32 V -40 C | 125 | 250 | missing | 1 |"


def test_missing_deck_and_unknown_deck_fail():
    logs = full_logs()
    del logs["segen_fs_1.08_85"]
    with pytest.raises(table.TableError, match="segen"):
        table.tables(logs)
    with pytest.raises(table.TableError, match="nodeck"):
        table.tables(full_logs({"nodeck_tt_1.2_25": "x = 1\n"}))
