# ----------------------------------------------------------------------------
# rules.py: substrate tie reach and wide-metal spacing check
# ----------------------------------------------------------------------------
import argparse
import math
import sys
from dataclasses import dataclass

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

TIE_REACH = 20.0       # um, LU.b
DISK_SIDES = 64        # the reach's circle, inscribed: exact along the axes, at most 25 nm short between

# rule, layer, line wider than, parallel run above, least space (um)
WIDE_RULES = [
    ("M1.e",  (8, 0),    0.30,  1.0,  0.22),
    ("M1.f",  (8, 0),   10.0,  10.0,  0.60),
    ("M2.e",  (10, 0),   0.39,  1.0,  0.24),
    ("M2.f",  (10, 0),  10.0,  10.0,  0.60),
    ("M3.e",  (30, 0),   0.39,  1.0,  0.24),
    ("M3.f",  (30, 0),  10.0,  10.0,  0.60),
    ("M4.e",  (50, 0),   0.39,  1.0,  0.24),
    ("M4.f",  (50, 0),  10.0,  10.0,  0.60),
    ("M5.e",  (67, 0),   0.39,  1.0,  0.24),
    ("M5.f",  (67, 0),  10.0,  10.0,  0.60),
    ("TM2.bR", (134, 0), 5.0,  50.0,  5.00),
]


class CannotCheck(RuntimeError):
    """The input is missing, unreadable or holds nothing to check."""


@dataclass
class Finding:
    rule: str
    box: db.DBox
    text: str

    def __str__(self):
        box = self.box
        return f"{self.rule:6} {self.text} at ({box.left:.3f}, {box.bottom:.3f}; {box.right:.3f}, {box.top:.3f})"


def read(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotCheck(f"{path}: cannot read: {str(error).splitlines()[0]}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CannotCheck(f"{path}: no cell {cell_name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise CannotCheck(f"{path}: {len(tops)} top cells; name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise CannotCheck(f"{path}: {cell.name} is empty")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def tie_reach(layout, cell):
    """LU.b: every part of N+ outside the n-well within reach of a contacted P+ tie."""
    activ, implant, well = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    nplus = activ - implant - well
    ties = ((activ & implant) - well).interacting(region(layout, cell, CONT))
    radius = TIE_REACH / layout.dbu
    disk = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / DISK_SIDES)),
                                round(radius * math.sin(2 * math.pi * k / DISK_SIDES))) for k in range(DISK_SIDES)])
    far = nplus - ties.minkowski_sum(disk) if not ties.is_empty() else nplus
    return [Finding("LU.b", piece.bbox().to_dtype(layout.dbu), f"N+ beyond {TIE_REACH:g} um of every substrate tie")
            for piece in far.each()]


def overlap(segment, other):
    """Length of segment projected onto other, where the two face each other."""
    direction = db.DVector(other.dx(), other.dy())
    direction = direction * (1 / direction.length())

    def along(point):
        return point.x * direction.x + point.y * direction.y

    low = max(min(along(segment.p1), along(segment.p2)), min(along(other.p1), along(other.p2)))
    high = min(max(along(segment.p1), along(segment.p2)), max(along(other.p1), along(other.p2)))
    return max(high - low, 0.0)


def wide_spacing(layout, cell, rule, layer, wider, run, space):
    """Space below the rule's between a line wider than 'wider' and its neighbour over a run above 'run'."""
    metal = region(layout, cell, layer)
    if metal.is_empty():
        return []
    half = round(wider / layout.dbu / 2)
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges() & metal.edges()
    pairs = metal.space_check(round(space / layout.dbu), False, db.Metrics.Projection, None, None, None)
    found = []
    for pair in pairs.each():
        for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
            parts = db.Edges([edge]) & wide_edges
            longest = max((overlap(part.to_dtype(layout.dbu), other.to_dtype(layout.dbu)) for part in parts.each()), default=0.0)
            if longest > run + 1e-9:
                measured = pair.distance() * layout.dbu
                found.append(Finding(rule, pair.bbox().to_dtype(layout.dbu),
                                     f"{measured:.3f} um beside a line wider than {wider:g} um over {longest:.3f} um, "
                                     f"needs {space:g} um"))
                break
    return found


def check(path, cell_name=None):
    layout, cell = read(path, cell_name)
    findings = tie_reach(layout, cell)
    for rule in WIDE_RULES:
        findings += wide_spacing(layout, cell, *rule)
    return cell.name, findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)
    try:
        name, findings = check(arguments.gds, arguments.cell)
    except CannotCheck as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for finding in findings:
        print(finding)
    rules = ", ".join(["LU.b"] + [rule for rule, *_ in WIDE_RULES])
    print(f"rules: {name}: {len(findings)} violation{'s' * (len(findings) != 1)} of {rules}")
    return 1 if findings else 0


if __name__ == "__main__":
    sys.exit(main())
