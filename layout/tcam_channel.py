# ----------------------------------------------------------------------------
# tcam_channel.py: drawn match-line sense channel
# ----------------------------------------------------------------------------
import os
import statistics
import sys
from dataclasses import dataclass, field

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

CELL = "tcam_channel"
PORTS = "ml vbp vbc srcon pre t0 t1 t2 t3 vref se clr flag vdd vss".split()

# Latch nodes and the match line keep a free column either side of their
# risers, so that both sides of the latch see the same neighbours.
QUIET = {"ml", "vref", "dn", "dp", "tail", "mb", "xb", "sm", "sx"}

# The latch's two sides are drawn as mirror images about the cell's middle
# line, left net first, so that neither side carries more wire.
PAIRS = {"mb": "xb", "dp": "dn", "sm": "sx", "fn1": "qr1"}

# Nets that move while the latch decides; their tracks in the latch rows run
# the same length either side of the middle line.
AGGRESSORS = {"se", "seb", "sek", "tail", "ml", "vref"}

# The latch inputs are packed as a pair between vss shields: the clock
# tracks would otherwise kick vref, which all channels share.
INPUTS = {"vref": "ml"}

# Clock risers that pass the latch rows go up beside the latch, clear of its
# tracks.
OUTSIDE = {"se", "seb", "sek"}

# layers (GDS layer, datatype)
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
SUBSTRATE_MARK = (40, 0)

# geometry in nm, all on the 5 nm grid
DIFFUSION = 380        # inner source/drain width of the PCells
EDGE = 150             # centre of the outer contact column
DEVICE_GAP = 300       # active to active between devices of a row
TIE_GAP = 600          # device to tie: room for the tie's own implant
TIE_WIDTH = 300
TIE_HEIGHT = 600
TRACK = 420            # Metal2 track and Metal3 riser pitch
TRACK_SPACE = 260      # end to end on one track level
HALF_PAD = 145         # via centre to the end of its landing metal
SD_FIRST = 250         # first source/drain track above the active's bottom
GATE_FIRST = 750       # first gate track below the active's bottom
ZONE_GAP = 500         # source/drain track to the next row's gate track
RING_CLEARANCE = 800   # drawn parts to the guard ring's inner edge
RING_WIDTH = 300
MIN_TRACK = 720        # Metal2 and Metal3 minimum area at 0.2 um width
MIN_STUB = 600         # Metal1 minimum area at 0.16 um width
METAL1_SPACE = 180


@dataclass
class Device:
    """One PCell: diffusions left to right and the gate of each finger between them."""

    name: str
    kind: str
    finger: int
    length: int
    diffusions: list
    gates: list

    @property
    def width(self):
        return 2 * EDGE + len(self.gates) * (self.length + DIFFUSION)

    def diffusion_x(self, i):
        return EDGE + i * (self.length + DIFFUSION)

    def gate_x(self, i):
        return EDGE + DIFFUSION // 2 + self.length // 2 + i * (self.length + DIFFUSION)

    def parameters(self):
        fingers = len(self.gates)
        return {"w": f"{fingers * self.finger / 1000:g}u", "l": f"{self.length / 1000:g}u", "ng": str(fingers)}


@dataclass
class Row:
    kind: str
    devices: list
    y: int = 0
    x: list = field(default_factory=list)
    ties: list = field(default_factory=list)
    mirrored: bool = False

    @property
    def height(self):
        return max([TIE_HEIGHT] + [device.finger for device in self.devices])


def pmos(name, finger, length, diffusions, gates):
    return Device(name, "pmos", finger, length, diffusions.split(), gates.split())


def nmos(name, finger, length, diffusions, gates):
    return Device(name, "nmos", finger, length, diffusions.split(), gates.split())


# unit array
# Each unit is its own island, so every unit sees the same active and poly
# around it. The rows are point-symmetric about the bit 0 unit in the
# middle; a dummy with all terminals on vdd closes each row.
UNIT_PLAN = ["sa sa sa sa sa sa sa",
             "d3 d2 d3 sa d3 d2 d3",
             "sa sa d1 d0 d1 sa sa",
             "d3 d2 d3 sa d3 d2 d3",
             "sa sa sa sa sa sa sa"]


def unit_row(index, plan):
    dummy = [pmos(f"dummy{index}{side}", 1000, 300, "vdd vdd", "vdd") for side in "lr"]
    units = [pmos(f"unit{index}{column}", 1000, 300, f"vdd {drain}", "vbp") for column, drain in enumerate(plan.split())]
    return Row("pmos", [dummy[0], *units, dummy[1]])


def rows():
    source_logic_n = Row("nmos", [
        nmos("xi01n", 300, 130, "n0 vss n1", "t0 t1"),
        nmos("xi23n", 300, 130, "n2 vss n3", "t2 t3"),
        nmos("xien", 1000, 130, "sb vss", "srcon"),
        nmos("xkn", 800, 300, "srcon srcon", "vbp"),
    ])
    source_logic_p = Row("pmos", [
        pmos("xi01p", 300, 130, "n0 vdd n1", "t0 t1"),
        pmos("xi23p", 300, 130, "n2 vdd n3", "t2 t3"),
        pmos("xiep", 500, 130, "sb vdd", "srcon"),
        pmos("xkc", 1000, 130, "sb sb", "vbc"),
        pmos("xkp", 940, 300, "srcon srcon srcon srcon srcon", "vbp vbp vbp vbp"),
    ])
    # bit switches share sa: one finger strip, 1 + 2 + 4 + 8 fingers
    switches = Row("pmos", [
        pmos("xs", 500, 130, "d0 sa d1 sa d2 sa d2 sa d3 sa d3 sa d3 sa d3 sa",
             "n0 n1 n1 n2 n2 n2 n2 n3 n3 n3 n3 n3 n3 n3 n3"),
        pmos("xse", 2000, 130, "sc sa sc sa", "sb sb sb"),
        pmos("xmc", 4000, 130, "sc ml", "vbc"),
    ])
    units = [unit_row(index, plan) for index, plan in enumerate(UNIT_PLAN)]

    # sense enable inverters and line discharge
    clock_n = Row("nmos", [
        nmos("xmkn", 1000, 130, "sek vss", "se"),
        nmos("xmcn", 2000, 130, "seb vss seb", "se se"),
        nmos("xmp", 500, 130, "vss ml", "pre"),
    ])

    # integrator, kickback dummies and tail switch
    # The input pair is interdigitated as two mirrored halves, each one vref
    # and one ml finger, so that dp and dn see the same diffusion and wire.
    integrator = Row("pmos", mirrored=True, devices=[
        pmos("xmcp", 750, 130, "seb vdd", "se"),
        pmos("xmdp", 2000, 130, "sek sek", "vref"),
        pmos("xmtl", 2000, 130, "vdd tail vdd", "seb seb"),
        pmos("xmil", 2000, 130, "dp tail dn", "vref ml"),
        pmos("xmir", 2000, 130, "dp tail dn", "vref ml"),
        pmos("xmtr", 2000, 130, "vdd tail vdd", "seb seb"),
        pmos("xmdn", 2000, 130, "sek sek", "ml"),
        pmos("xmkp", 1000, 130, "vdd sek", "se"),
    ])

    # latch core, mb side left and xb side right
    core_n = Row("nmos", mirrored=True, devices=[
        nmos("xmrp", 300, 130, "dp vss", "seb"),
        nmos("xmim", 750, 130, "vss sm vss", "dp dp"),
        nmos("xmsn1", 500, 130, "fn1 vss", "mb"),
        nmos("xmlnm", 1000, 130, "sm mb sm", "xb xb"),
        nmos("xmlnx", 1000, 130, "sx xb sx", "mb mb"),
        nmos("xmrn1", 500, 130, "vss qr1", "xb"),
        nmos("xmix", 750, 130, "vss sx vss", "dn dn"),
        nmos("xmrn", 300, 130, "vss dn", "seb"),
    ])
    # xmrd and xmrp12 on xb face xmsp2 and xmsp13 on mb
    core_p = Row("pmos", mirrored=True, devices=[
        pmos("xmsp13", 1000, 130, "vdd fs1 flag", "clr qb"),
        pmos("xmsp2", 2000, 130, "vdd flag vdd", "mb mb"),
        pmos("xmhm", 300, 130, "vdd mb", "dp"),
        pmos("xmlpm", 500, 130, "mb vdd", "xb"),
        pmos("xmeq", 300, 130, "sm sx", "se"),
        pmos("xmlpx", 500, 130, "vdd xb", "mb"),
        pmos("xmhx", 300, 130, "xb vdd", "dn"),
        pmos("xmrd", 1750, 130, "vdd vdd vdd", "xb xb"),
        pmos("xmrp12", 500, 130, "vdd qb vdd", "xb flag"),
    ])

    # flag latch pull-down
    flag_n = Row("nmos", [
        nmos("xmsn23", 1000, 130, "fn1 flag vss", "qb clr"),
        nmos("xmrn2", 1000, 130, "qb qr1", "flag"),
    ])
    return [source_logic_n, source_logic_p, *units, switches, clock_n, integrator, core_n, core_p, flag_n]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(CELL)
        self.variants = {}

    def box(self, layer, x0, y0, x1, y1):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))

    def text(self, layer, name, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(name, db.Trans(x, y)))

    def device(self, device, x, y):
        # Static copies of the PCells, without their texts and the substrate
        # pin marker, which Magic would read as a p-well inside the n-well.
        key = (device.kind, device.finger, device.length, len(device.gates))
        if key not in self.variants:
            proxy = self.layout.create_cell(device.kind, "SG13_dev", device.parameters())
            static = self.layout.cell(self.layout.convert_cell_to_static(proxy.cell_index()))
            for index in self.layout.layer_indexes():
                shapes = static.shapes(index)
                if self.layout.get_info(index).to_s() == "40/0":
                    shapes.clear()
                else:
                    for shape in list(shapes.each(db.Shapes.STexts)):
                        shapes.erase(shape)
            self.variants[key] = static.cell_index()
        self.top.insert(db.CellInstArray(self.variants[key], db.Trans(x, y)))


class Zone:
    """Metal2 tracks of one row side, packed left edge first."""

    def __init__(self, side, mirrored=False):
        self.side = side
        self.mirrored = mirrored
        self.points = {}
        self.levels = {}

    def add(self, net, x, height=0):
        self.points.setdefault(net, []).append((x, height))

    def span(self, net, extra):
        xs = [x for x, _ in self.points[net]] + extra
        low, high = min(xs) - HALF_PAD, max(xs) + HALF_PAD
        if high - low < MIN_TRACK:
            middle = (low + high) // 10 * 5
            low, high = middle - MIN_TRACK // 2, middle + MIN_TRACK // 2
        return low, high

    def pack(self, extra):
        self.spans = {net: self.span(net, extra.get(net, [])) for net in self.points}
        ends = []
        for net in sorted(self.spans, key=lambda net: self.spans[net]):
            low, high = self.spans[net]
            level = next((i for i, end in enumerate(ends) if end + TRACK_SPACE <= low), len(ends))
            if level == len(ends):
                ends.append(high)
            ends[level] = high
            self.levels[net] = level
        return len(ends)

    def pack_mirrored(self, extra, axis, crossings, shield_x):
        """Pack a latch zone so that each pair sees the same neighbours.

        Aggressors run the same length either side of the axis. A pair
        whose tracks overlap takes two adjacent levels, with two levels
        either side kept free over both, so that each side has only the
        other near it; the inputs have instead one vss shield either side,
        run on to the vss riser at shield_x. Which side is lower alternates
        from one crossing of the pair to the next, counted in crossings.
        Pairs go in first, nearest the row.
        """
        self.spans = {net: self.span(net, extra.get(net, [])) for net in self.points}
        for net, (low, high) in self.spans.items():
            if net in AGGRESSORS:
                self.spans[net] = (min(low, 2 * axis - high), max(high, 2 * axis - low))
        units = [[left, right] for left, right in {**PAIRS, **INPUTS}.items() if left in self.spans and right in self.spans]
        paired = {net for unit in units for net in unit}
        units += [[net] for net in self.spans if net not in paired]
        self.shields = []
        taken = {}

        def free(level, low, high):
            return level < 0 or all(high + TRACK_SPACE <= other_low or low >= other_high + TRACK_SPACE
                                    for other_low, other_high in taken.get(level, []))

        used = 0
        for unit in sorted(units, key=lambda unit: (len(unit) == 1, min(self.spans[net] for net in unit))):
            spans = [self.spans[net] for net in unit]
            level = 0
            if len(unit) == 1 or free_apart(*spans):
                while not all(free(level, *span) for span in spans):
                    level += 1
                placed = [(net, level) for net in unit]
            else:
                crossings[unit[0]] = crossings.get(unit[0], 0) + 1
                if crossings[unit[0]] % 2 == 0:
                    unit.reverse()
                    spans.reverse()
                shielded = unit[0] in INPUTS or unit[1] in INPUTS
                cover = (min(spans[0][0], spans[1][0]), max(spans[0][1], spans[1][1]))
                if shielded:
                    cover = (min(cover[0], shield_x - HALF_PAD), max(cover[1], shield_x + HALF_PAD))
                guards = (-1, 2) if shielded else (-2, -1, 2, 3)
                level = int(shielded)
                while not (free(level, *spans[0]) and free(level + 1, *spans[1])
                           and all(free(level + guard, *cover) for guard in guards)):
                    level += 1
                placed = [(unit[0], level), (unit[1], level + 1)]
                for guard in [level + guard for guard in guards if level + guard >= 0]:
                    taken.setdefault(guard, []).append(cover)
                    if shielded:
                        self.shields.append((guard, *cover))
                used = max(used, level + guards[-1] + 1)
            for net, at in placed:
                taken.setdefault(at, []).append(self.spans[net])
                self.levels[net] = at
                used = max(used, at + 1)
        return used


def free_apart(first, second):
    return first[1] + TRACK_SPACE <= second[0] or second[1] + TRACK_SPACE <= first[0]


def place(all_rows):
    """x of each device and tie, each row centred on the widest."""
    for row in all_rows:
        x = 0
        row.ties = [x]
        x += TIE_WIDTH + TIE_GAP
        for device in row.devices:
            row.x.append(x)
            x += device.width + DEVICE_GAP
        row.ties.append(x - DEVICE_GAP + TIE_GAP)
    widest = max(row.ties[1] for row in all_rows)
    for row in all_rows:
        shift = (widest - row.ties[1]) // 10 * 5
        row.x = [x + shift for x in row.x]
        row.ties = [x + shift for x in row.ties]


def connect(all_rows):
    """The zones of each row: source/drain above, gates below."""
    zones = []
    for row in all_rows:
        gate, drain = Zone("gate", row.mirrored), Zone("drain", row.mirrored)
        tie = "vdd" if row.kind == "pmos" else "vss"
        for x in row.ties:
            drain.add(tie, x + TIE_WIDTH // 2, row.height)
        for device, x in zip(row.devices, row.x):
            for i, net in enumerate(device.diffusions):
                drain.add(net, x + device.diffusion_x(i), device.finger)
            for i, net in enumerate(device.gates):
                gate.add(net, x + device.gate_x(i))
        zones += [gate, drain]
    return zones


def main(path):
    drawing = Drawing()
    all_rows = rows()
    place(all_rows)
    zones = connect(all_rows)
    ring_left = min(row.ties[0] for row in all_rows) - RING_CLEARANCE - RING_WIDTH
    ring_right = max(row.ties[1] + TIE_WIDTH for row in all_rows) + RING_CLEARANCE

    # risers: one Metal3 column per net that spans zones or is a port
    reach = {}
    for index, zone in enumerate(zones):
        for net in zone.points:
            reach.setdefault(net, []).append(index)
    risen = {net: spans for net, spans in reach.items() if len(spans) > 1 or net in PORTS}
    core = next(row for row in all_rows if row.mirrored)
    axis = (core.ties[0] + core.ties[1] + TIE_WIDTH) // 10 * 5
    first, last = ring_left + RING_WIDTH + RING_CLEARANCE // 2, ring_right - RING_CLEARANCE // 2
    columns = sorted(axis + sign * (TRACK // 2 + k * TRACK) for sign in (-1, 1) for k in range(60)
                     if first <= axis + sign * (TRACK // 2 + k * TRACK) <= last)
    taken = {column: [] for column in columns}
    riser_x = {}

    def centre(net):
        return statistics.median(x for index in reach[net] for x, _ in zones[index].points[net])

    def apart(low, high, others, margin):
        return all(high + margin <= other_low or low >= other_high + margin for other_low, other_high, _ in others)

    def fits(column, net, low, high):
        if not apart(low, high, taken[column], 2):
            return False
        beside = [other for side in (column - TRACK, column + TRACK) for other in taken.get(side, [])
                  if net in QUIET or other[2] in QUIET]
        return apart(low, high, beside, 1)

    # latch pairs first, then the longest risers
    mirrored = {right: left for left, right in PAIRS.items()}
    for net in sorted(risen, key=lambda net: (net not in PAIRS, -(max(risen[net]) - min(risen[net])), net)):
        if net in riser_x:
            continue
        low, high = min(risen[net]), max(risen[net])
        if net in PAIRS or net in mirrored:
            left = net if net in PAIRS else mirrored[net]
            right = PAIRS[left]
            span = (min(risen[left] + risen[right]), max(risen[left] + risen[right]))
            free = [column for column in columns if column < axis - TRACK and fits(column, left, *span)
                    and fits(2 * axis - column, right, *span)]
            if not free:
                raise SystemExit(f"no free mirrored riser columns for {left} and {right}")
            column = min(free, key=lambda column: abs(column - centre(left)) + abs(2 * axis - column - centre(right)))
            for name, x in ((left, column), (right, 2 * axis - column)):
                taken[x].append((*span, name))
                riser_x[name] = x
            continue
        if net in OUTSIDE:
            latch = [x for pair in PAIRS.items() for name in pair for index in reach[name]
                     for x, _ in zones[index].points[name]] + [riser_x[name] for pair in PAIRS.items() for name in pair]
            free = [column for column in columns if not min(latch) - TRACK <= column <= max(latch) + TRACK
                    and fits(column, net, low, high)]
            if not free:
                raise SystemExit(f"no free riser column beside the latch for {net}")
            column = min(free, key=lambda column: abs(column - axis))
        else:
            free = [column for column in columns if fits(column, net, low, high)]
            if not free:
                raise SystemExit(f"no free riser column for {net}")
            column = min(free, key=lambda column: abs(column - centre(net)))
        taken[column].append((low, high, net))
        riser_x[net] = column

    # vss tracks also reach the guard ring on the left
    ring_x = ring_left + RING_WIDTH // 2
    levels = []
    crossings = {}
    for zone in zones:
        extra = {net: [riser_x[net]] for net in zone.points if net in riser_x}
        if "vss" in zone.points:
            extra.setdefault("vss", []).append(ring_x)
        if zone.mirrored:
            levels.append(zone.pack_mirrored(extra, axis, crossings, riser_x["vss"]))
        else:
            levels.append(zone.pack(extra))

    # rows upward, each above the last one's tracks and stripes
    floor = 0
    for index, row in enumerate(all_rows):
        gate_levels, drain_levels = levels[2 * index], levels[2 * index + 1]
        row.y = floor + GATE_FIRST + max(gate_levels - 1, 0) * TRACK
        drain_top = row.y + SD_FIRST + max(drain_levels - 1, 0) * TRACK
        floor = max(drain_top + ZONE_GAP, row.y + row.height + METAL1_SPACE + HALF_PAD)

    def track_y(index, net):
        return level_y(index, zones[index].levels[net])

    def level_y(index, level):
        row = all_rows[index // 2]
        if zones[index].side == "gate":
            return row.y - GATE_FIRST - level * TRACK
        return row.y + SD_FIRST + level * TRACK

    # devices, ties and wells
    for row in all_rows:
        for device, x in zip(row.devices, row.x):
            drawing.device(device, x, row.y)
        for x in row.ties:
            draw_tie(drawing, row, x)
        if row.kind == "pmos":
            right = row.x[-1] + row.devices[-1].width
            drawing.box(PSD, row.x[0] - 180, row.y - 300, right + 180, row.y + row.height + 300)
    draw_wells(drawing, all_rows)

    # gate contacts and stubs, diffusion stubs
    for index, zone in enumerate(zones):
        row = all_rows[index // 2]
        for net, points in zone.points.items():
            ty = track_y(index, net)
            for x, height in points:
                if zone.side == "gate":
                    draw_gate_contact(drawing, x, row.y, ty)
                else:
                    top = max(row.y + height, ty + HALF_PAD, row.y + MIN_STUB)
                    drawing.box(METAL1, x - 80, row.y, x + 80, top)
                    drawing.box(METAL1, x - 105, ty - HALF_PAD, x + 105, ty + HALF_PAD)
                drawing.box(VIA1, x - 95, ty - 95, x + 95, ty + 95)
            low, high = zone.spans[net]
            drawing.box(METAL2, low, ty - 100, high, ty + 100)
            if net == "vss":
                drawing.box(VIA1, ring_x - 95, ty - 95, ring_x + 95, ty + 95)
        for level, low, high in getattr(zone, "shields", []):
            ty = level_y(index, level)
            drawing.box(METAL2, low, ty - 100, high, ty + 100)
            drawing.box(VIA2, riser_x["vss"] - 95, ty - 95, riser_x["vss"] + 95, ty + 95)

    # risers and port labels
    for net, x in riser_x.items():
        ys = [track_y(index, net) for index in reach[net]]
        for ty in ys:
            drawing.box(VIA2, x - 95, ty - 95, x + 95, ty + 95)
        low, high = min(ys) - HALF_PAD, max(ys) + HALF_PAD
        if high - low < MIN_TRACK:
            high = low + MIN_TRACK
        drawing.box(METAL3, x - 100, low, x + 100, high)
        if net in PORTS:
            drawing.box(METAL3_PIN, x - 100, low, x + 100, high)
            drawing.text(METAL3_PIN, net, x, (low + high) // 10 * 5)
            drawing.text(METAL3_TEXT, net, x, (low + high) // 10 * 5)

    # guard ring
    bottom = min(track_y(index, net) for index, zone in enumerate(zones) for net in zone.points) - RING_CLEARANCE - RING_WIDTH
    top = max(track_y(index, net) for index, zone in enumerate(zones) for net in zone.points)
    top = max(top, max(row.y + row.height for row in all_rows)) + RING_CLEARANCE
    draw_ring(drawing, ring_left, bottom, ring_right + RING_WIDTH, top + RING_WIDTH)

    drawing.layout.write(path)
    box = drawing.top.dbbox()
    print(f"{CELL}: {box.width():.2f} um x {box.height():.2f} um, {box.area():.0f} um2, "
          f"{sum(len(row.devices) for row in all_rows)} PCells")


def draw_gate_contact(drawing, x, row_y, track):
    drawing.box(POLY, x - 150, row_y - 480, x + 150, row_y - 170)
    drawing.box(CONT, x - 80, row_y - 410, x + 80, row_y - 250)
    drawing.box(METAL1, x - 80, row_y - 460, x + 80, row_y - 200)
    drawing.box(METAL1, x - 80, track - HALF_PAD, x + 80, row_y - 200)
    drawing.box(METAL1, x - 105, track - HALF_PAD, x + 105, track + HALF_PAD)


def draw_tie(drawing, row, x):
    height = row.height
    drawing.box(ACTIV, x, row.y, x + TIE_WIDTH, row.y + height)
    count = (height - 140 + 180) // 340
    first = row.y + (height - (count * 340 - 180)) // 2
    for i in range(count):
        drawing.box(CONT, x + 70, first + i * 340, x + 230, first + i * 340 + 160)
    drawing.box(METAL1, x + 70, row.y, x + 230, row.y + height)
    if row.kind == "nmos":
        drawing.box(PSD, x - 100, row.y - 100, x + TIE_WIDTH + 100, row.y + height + 100)


def draw_wells(drawing, all_rows):
    """One n-well over each run of PMOS rows."""
    run = []
    for row in all_rows + [None]:
        if row is not None and row.kind == "pmos":
            run.append(row)
            continue
        if run:
            left = min(r.ties[0] for r in run) - 310
            right = max(r.ties[1] + TIE_WIDTH for r in run) + 310
            drawing.box(NWELL, left, run[0].y - 310, right, run[-1].y + run[-1].height + 310)
        run = []


def draw_ring(drawing, left, bottom, right, top):
    """P+ substrate ring on vss, with contacts every half micron."""
    width = RING_WIDTH
    sides = [(left, bottom, right, bottom + width), (left, top - width, right, top),
             (left, bottom, left + width, top), (right - width, bottom, right, top)]
    for x0, y0, x1, y1 in sides:
        drawing.box(ACTIV, x0, y0, x1, y1)
        drawing.box(PSD, x0 - 100, y0 - 100, x1 + 100, y1 + 100)
        drawing.box(METAL1, x0 + 20, y0 + 20, x1 - 20, y1 - 20)
        horizontal = x1 - x0 > y1 - y0
        length, first = ((x1 - x0), 200) if horizontal else ((y1 - y0), 700)
        for i in range((length - 2 * first - 160) // 500 + 1):
            along = first + i * 500
            cx, cy = (x0 + along, y0 + 70) if horizontal else (x0 + 70, y0 + along)
            drawing.box(CONT, cx, cy, cx + 160, cy + 160)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: tcam_channel.py OUT.gds")
    main(sys.argv[1])
