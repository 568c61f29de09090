# ----------------------------------------------------------------------------
# macro.py: whole-macro transient and its flag and delay checks
# ----------------------------------------------------------------------------
"""The whole macro on transistors: the sequencer's gates, drivers, array,
channels, bias and SE generator, run through a list of cycles.

Every input pin changes HOLD after CLK rise for the next cycle, so each
cycle's inputs are set up for a whole clock before they are used and change
while the current cycle's word line or search is under way. RST_N alone
changes HOLD after CLK fall: a reset is held from CLK rise to CLK fall.
"""

from dataclasses import dataclass

from . import bench, search
from . import waveform as wf
from .pattern import RESERVED, WIDTH, WORDS, expected_flags

ROWS = 18
REPLICA = 17
STORED_ROWS = 17         # user rows and the reserved row; the replica's cells are tied
VREF = 0.40             # see the design notes, 'Windows cut off at code 0'
# The array's supply ramps from 0 V after the operating point, so that every
# storage latch leaves its balance point on its own asymmetry (the x and y
# nodes carry the compare devices' gates) instead of by round-off, all 544
# together, during the first edges.
RAMP = 1e-9
SETTLE = RAMP + 4e-9     # from the operating point to the first edge
OUTPUT_LOAD = "10f"
# MATCH, MATCH_RSV and ERR are read this long after CLK fall, before the next
# CLK rise: from the capture flops through the gating they took 1.23 ns at
# ss 1.08 V 85 C (seq_smoke block bench).
OUTPUT_VALID = 2.0e-9
BRANCHES = ["seq", "drv", "ch", "ref", "arr"]
# The sequencer with its inner logic in Icarus (d_cosim) and every cell that
# meets an analog node or a pin on transistors.
MIXED_SEQUENCER = bench.ROOT / "build" / "synth" / "tcam_seq_mixed.sp"


def pins():
    return (["clk", "rst_n", "cmd_search", "cmd_write"] + [f"addr_{i}" for i in range(5)]
            + [f"wdata_{i}" for i in range(WIDTH)] + [f"wcare_{i}" for i in range(WIDTH)]
            + [f"key_{i}" for i in range(WIDTH)])


def cycle_levels(cycle):
    """Pin levels that one cycle needs, as {pin: 0/1}."""
    levels = {"rst_n": int(cycle.kind != "reset"),
              "cmd_search": int(cycle.kind in ("search", "refused")),
              "cmd_write": int(cycle.kind in ("write", "refused"))}
    for bit in range(5):
        levels[f"addr_{bit}"] = (cycle.addr >> bit) & 1
    for bit in range(WIDTH):
        levels[f"wdata_{bit}"] = (cycle.data >> bit) & 1
        levels[f"wcare_{bit}"] = (cycle.care >> bit) & 1
        levels[f"key_{bit}"] = (cycle.key >> bit) & 1
    return levels


@dataclass
class MacroRun:
    cycles: list
    period: float
    vdd: float
    code: int
    vref: float = VREF
    codes: list = None           # trim code of each cycle, stepped in the precharge before it
    vrefs: list = None           # VREF of each cycle, stepped likewise
    joint: str = "."             # '_' where the channel is a flat extraction
    sequencer: object = None     # the sequencer's netlist, bench.SEQ_NETLIST unless given

    def deck(self, header, corner):
        clock = bench.Clock(self.period, start=SETTLE)
        codes = self.codes or [self.code] * len(self.cycles)
        vrefs = self.vrefs or [self.vref] * len(self.cycles)

        def before(index):                           # precharge ahead of cycle index
            return clock.fall(index - 1) + 0.2e-9

        points = [(0.0, vrefs[0])]
        for index in range(1, len(self.cycles)):
            if vrefs[index] != vrefs[index - 1]:
                points += [(before(index), vrefs[index - 1]), (before(index) + 0.1e-9, vrefs[index])]
        body = ["vsupply vpwr 0 {vdd}", f"vsupply_arr vpwr_arr 0 pwl(0 0 {RAMP:g} {{vdd}})",
                bench.IBIAS_SOURCE, bench.IBIAS_PAD,
                "v_vref vref_src 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")",
                "r_vref vref_src vref 100"]
        for branch in BRANCHES:                      # ammeters: current into the macro is negative
            body.append(f"vm_{branch} vdd_{branch} {'vpwr_arr' if branch == 'arr' else 'vpwr'} 0")
        body += bench.pin_source("clk", "clk", clock.events(len(self.cycles) + 1), 0, self.vdd)
        history = [cycle_levels(cycle) for cycle in self.cycles]
        for pin in pins()[1:]:
            edge = clock.fall if pin == "rst_n" else clock.rise
            events = [(edge(index - 1) + bench.HOLD, levels[pin])
                      for index, levels in enumerate(history) if index > 0]
            body += bench.pin_source(pin, pin, events, history[0][pin], self.vdd)
        for bit in range(4):
            events = [(before(index), (codes[index] >> bit) & 1) for index in range(1, len(self.cycles))]
            body += bench.pin_source(f"trim{bit}", f"trim_{bit}", events, (codes[0] >> bit) & 1, self.vdd)
        outputs = [f"match_{i}" for i in range(WORDS)] + ["match_rsv", "err"]
        body += [f"c_{name} {name} 0 {OUTPUT_LOAD}" for name in outputs]
        body.append("xdut " + " ".join(pins()) + " " + " ".join(f"trim_{b}" for b in range(4))
                    + " ibias vref " + " ".join(outputs)
                    + " vdd_seq vdd_drv vdd_ch vdd_ref vdd_arr 0 tcam16x16")
        body = [line.replace("{vdd}", f"{self.vdd:g}") for line in body]
        saves = (["v(clk)", "v(vref)", "v(xdut.vbp)", "v(xdut.sen)"] + [f"v({name})" for name in outputs]
                 + [f"i(vm_{b})" for b in BRANCHES])
        for row in range(ROWS):
            saves += [f"v(xdut.flag_{row})"] + search.side_probes(f"xdut.xch{row}", self.joint)
        includes = bench.cell_includes(corner) + [self.sequencer or bench.SEQ_NETLIST, bench.CIRCUIT / "tcam_array.sp",
                                                  bench.CIRCUIT / "tcam16x16.sp"]
        deck = bench.Deck("tcam16x16 whole macro", header, includes, body,
                          stop=clock.fall(len(self.cycles) - 1) + OUTPUT_VALID + 0.5e-9, saves=saves,
                          measures=power_up_measures(clock.rise(0)))
        return deck, clock


def power_up_measures(at):
    """Measures of every stored latch's four nodes at one instant."""
    return [(f"pu_{row}_{column}_{side}", f"v(xdut.xarr.xc{row}_{column}.{side})", at)
            for row in range(STORED_ROWS) for column in range(WIDTH) for side in ("x", "xb", "y", "yb")]


def unresolved_cells(waves, vdd):
    """{row: latches within VDD/2 of their balance point}, from power_up_measures."""
    counts = {}
    for row in range(STORED_ROWS):
        counts[row] = sum(abs(waves[f"pu_{row}_{column}_{side}"] - waves[f"pu_{row}_{column}_{side}b"]) < vdd / 2
                          for column in range(WIDTH) for side in ("x", "y"))
    return counts


def power_up(waves, vdd):
    """Latches still near their balance point at the first CLK edge, logged
    with what the unwritten reserved row powered up holding."""
    counts = unresolved_cells(waves, vdd)
    total = sum(counts.values())
    if total:
        bench.log("latches near their balance point at the first edge: "
                  + ", ".join(f"row {row} {count}" for row, count in counts.items() if count))
    else:
        bench.log(f"power-up: no latch of the {STORED_ROWS} stored rows near its balance point at the first edge")
    x_bits, y_bits = stored_sides(waves, RESERVED, vdd)
    bench.log(f"power-up: reserved row x {x_bits:04x}, y {y_bits:04x}")
    return total


def require_power_up(waves, vdd):
    """power_up() for benches without a row of their own: a run whose array
    started undefined is void."""
    if power_up(waves, vdd):
        raise bench.SimulationError("storage latches near their balance point at the first edge")


def reserved_decisions(waves, clock, cycles, vdd, period, joint="."):
    """Searches in which the reserved row's latch decided against the word its
    cells held at the first edge (the bench never writes it)."""
    if any(cycle.kind == "write" and cycle.addr == RESERVED for cycle in cycles):
        raise wf.MeasurementError("the reserved row is written: its power-up word no longer holds")
    x_bits, y_bits = stored_sides(waves, RESERVED, vdd)
    wrong = 0
    for index, cycle in enumerate(cycles):
        if cycle.kind != "search":
            continue
        decided = search.channel_decision(waves, f"xdut.xch{RESERVED}", f"v(xdut.flag_{RESERVED})", vdd,
                                          clock.rise(index) - period / 4, period, joint=joint)
        if decided.match != sides_match(x_bits, y_bits, cycle.key):
            bench.log(f"cycle {index}: reserved row decided {'match' if decided.match else 'miss'} "
                      f"against its power-up word")
            wrong += 1
    return wrong


def stored_sides(waves, row, vdd):
    """(x bits, y bits) that one row's cells held at the first edge, from power_up_measures."""
    x_bits = y_bits = 0
    for column in range(WIDTH):
        if waves[f"pu_{row}_{column}_x"] > vdd / 2:
            x_bits |= 1 << column
        if waves[f"pu_{row}_{column}_y"] > vdd / 2:
            y_bits |= 1 << column
    return x_bits, y_bits


def sides_match(x_bits, y_bits, key):
    """A row's compare: x pulls its line down on a key bit of 0, y on a 1."""
    return ((x_bits & ~key) | (y_bits & key)) & ((1 << WIDTH) - 1) == 0


def storage_ic(prefix, data, care, columns=range(WIDTH)):
    """.ic lines that store one ternary word in a row's cells (prefix xdut.xarr.xc<row>)."""
    lines = []
    for column in columns:
        bit, cared = (data >> column) & 1, (care >> column) & 1
        x, y = bit and cared, cared and not bit
        for node, level in (("x", x), ("xb", not x), ("y", y), ("yb", not y)):
            lines.append(f".ic v({prefix}_{column}.{node})={{{int(level)}*vdd}}")
    return lines


def wrong_flags(waves, clock, cycles, vdd):
    """Count of MATCH, MATCH_RSV and ERR values that differ from the reference, and the list."""
    time = waves["time"]
    wrong = []
    for index, (expected, error) in enumerate(expected_flags(cycles)):
        at = clock.fall(index) + OUTPUT_VALID
        outputs = [f"v(match_{i})" for i in range(WORDS)] + ["v(match_rsv)"]
        got = [int(wf.value_at(time, waves[name], at) > vdd / 2) for name in outputs]
        got_error = int(wf.value_at(time, waves["v(err)"], at) > vdd / 2)
        for word, (want, have) in enumerate(zip(expected, got)):
            if want != have:
                wrong.append((index, f"MATCH[{word}]" if word < WORDS else "MATCH_RSV", want, have))
        if error != got_error:
            wrong.append((index, "ERR", error, got_error))
    return wrong


def pin_delays(waves, clock, cycles, vdd):
    """CLK rise to the last MATCH or MATCH_RSV edge at the pins, in every search.

    Each output's last crossing of VDD/2 between the search's CLK rise and
    the next CLK rise (or the record's end) is taken; an output that keeps
    its level through the cycle adds nothing. Returns (cycle, output, delay).
    """
    time = waves["time"]
    outputs = [f"match_{i}" for i in range(WORDS)] + ["match_rsv"]
    delays = []
    for index, cycle in enumerate(cycles):
        if cycle.kind != "search":
            continue
        start, stop = clock.rise(index), min(clock.rise(index + 1), float(time[-1]))
        for name in outputs:
            edge = wf.last_crossing(time, waves[f"v({name})"], vdd / 2, start, stop)
            if edge is not None:
                delays.append((index, name.upper(), edge - start))
    if not delays:
        raise wf.MeasurementError("no MATCH edge in any search")
    return delays


def search_delays(waves, clock, cycles, vdd, period, joint=".", rows=None):
    """Latched-decision delay of every word (and the replica), or of rows, in every search."""
    delays = []
    for index, cycle in enumerate(cycles):
        if cycle.kind != "search":
            continue
        for row in rows if rows is not None else list(range(WORDS)) + [REPLICA]:
            decided = search.channel_decision(waves, f"xdut.xch{row}", f"v(xdut.flag_{row})", vdd,
                                              clock.rise(index) - period / 4, period, joint=joint)
            delays.append((index, row, decided.delay))
    return delays


def decision_windows(clock, delays):
    """(CLK rise, slowest latched decision) of each search, from search_delays()."""
    slowest = {}
    for index, _, delay in delays:
        slowest[index] = max(slowest.get(index, 0.0), delay)
    return [(clock.rise(index), clock.rise(index) + delay) for index, delay in sorted(slowest.items())]


def branch_power(waves, start, stop, vdd):
    return {branch: wf.supply_power(waves["time"], waves[f"i(vm_{branch})"], vdd, start, stop)
            for branch in BRANCHES}


def judge(waves, clock, cycles, vdd, period, joint="."):
    """Figures of a run of the macro pattern, in the bench's units, logged as read."""
    unresolved = power_up(waves, vdd)
    wrong = wrong_flags(waves, clock, cycles, vdd)
    for index, flag, want, have in wrong:
        bench.log(f"cycle {index} ({cycles[index].kind}): {flag} is {have}, expected {want}")
    delays = search_delays(waves, clock, cycles, vdd, period, joint)
    worst = max(delays, key=lambda entry: entry[2])
    bench.log(f"slowest latched decision: cycle {worst[0]}, row {worst[1]}, {worst[2] * 1e9:.3f} ns")
    pins = max(pin_delays(waves, clock, cycles, vdd), key=lambda entry: entry[2])
    bench.log(f"slowest pin: cycle {pins[0]}, {pins[1]}, {pins[2] * 1e9:.3f} ns after CLK rise, "
              f"{(pins[2] - period / 2) * 1e9:.3f} ns after CLK fall")
    windows = decision_windows(clock, delays)
    return {"wrong_flags": len(wrong),
            "search_delay_ns": worst[2] * 1e9,
            "match_pin_delay_ns": pins[2] * 1e9,
            "match_after_fall_ns": (pins[2] - period / 2) * 1e9,
            "vref_excursion_mv": wf.excursion(waves["time"], waves["v(vref)"], windows) * 1e3,
            "vbp_excursion_mv": wf.excursion(waves["time"], waves["v(xdut.vbp)"], windows) * 1e3,
            "unresolved_cells": unresolved,
            "reserved_wrong_decisions": reserved_decisions(waves, clock, cycles, vdd, period, joint)}
