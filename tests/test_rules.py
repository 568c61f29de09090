# ----------------------------------------------------------------------------
# test_rules.py: LU.b and wide-metal spacing on made-up layouts
# ----------------------------------------------------------------------------
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

CASES = Path(__file__).parent / "cases"


def table(name):
    for line in (CASES / name).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            yield line.split()


def write(path, boxes):
    """boxes: (layer, datatype, left, bottom, right, top) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, datatype, *corners in boxes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def violated(path):
    _, findings = rules.check(path)
    return {finding.rule for finding in findings}


@pytest.mark.parametrize("name,rule,layer,width,neighbour,space,run,verdict", list(table("wide_metal.txt")))
def test_wide_metal(tmp_path, name, rule, layer, width, neighbour, space, run, verdict):
    number, datatype = map(int, layer.split("/"))
    width, neighbour, space, run = map(float, (width, neighbour, space, run))
    path = write(tmp_path / f"{name}.gds", [
        (number, datatype, 0, 0, run, width),
        (number, datatype, 0, width + space, run, width + space + neighbour),
    ])
    assert violated(path) == ({rule} if verdict == "fail" else set())


@pytest.mark.parametrize("name,reach,contacted,in_well,verdict", list(table("tie_reach.txt")))
def test_tie_reach(tmp_path, name, reach, contacted, in_well, verdict):
    reach = float(reach)
    boxes = [(1, 0, -1.0, 0, 0, 1.0), (14, 0, -1.1, -0.1, 0.1, 1.1), (1, 0, reach - 0.5, 0, reach, 1.0)]
    if contacted == "yes":
        boxes.append((6, 0, -0.58, 0.42, -0.42, 0.58))
    if in_well == "yes":
        boxes.append((31, 0, reach - 1.0, -0.5, reach + 0.5, 1.5))
    path = write(tmp_path / f"{name}.gds", boxes)
    assert violated(path) == ({"LU.b"} if verdict == "fail" else set())


def test_wide_line_beside_itself_in_both_orders(tmp_path):
    low = write(tmp_path / "low.gds", [(10, 0, 0, 0, 2, 0.4), (10, 0, 0, 0.6, 2, 0.8)])
    high = write(tmp_path / "high.gds", [(10, 0, 0, 0, 2, 0.2), (10, 0, 0, 0.4, 2, 0.8)])
    assert violated(low) == {"M2.e"}
    assert violated(high) == {"M2.e"}


def test_exit_status_and_findings(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", [(8, 0, 0, 0, 1.005, 0.305), (8, 0, 0, 0.525, 1.005, 0.685)])
    close = write(tmp_path / "close.gds", [(8, 0, 0, 0, 1.005, 0.305), (8, 0, 0, 0.520, 1.005, 0.680)])
    assert rules.main([str(clean)]) == 0
    assert rules.main([str(close)]) == 1
    printed = capsys.readouterr().out
    assert "M1.e" in printed and "0.215 um" in printed


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
    assert rules.main([str(garbled)]) == 2


def test_empty_or_unnamed_cell_fails(tmp_path):
    empty = tmp_path / "empty.gds"
    layout = db.Layout()
    layout.create_cell("nothing")
    layout.write(str(empty))
    assert rules.main([str(empty)]) == 2
    shapes = write(tmp_path / "shapes.gds", [(8, 0, 0, 0, 1, 1)])
    assert rules.main([str(shapes), "--cell", "other"]) == 2
