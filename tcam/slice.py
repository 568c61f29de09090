# ----------------------------------------------------------------------------
# slice.py: trim sweeps and latch trip points on the trim slice
# ----------------------------------------------------------------------------
"""The trim slice: reserved word r, replica p and user words a and b.

r and a store KEY all cared; b stores KEY with column 0 flipped. A search of
KEY therefore matches r and a and misses b by one bit; a search of KEY with
column 0 flipped does the opposite. Column 0 goes through the real key latch.
"""

from dataclasses import dataclass

from . import bench, macro, search, trim
from . import waveform as wf
from .pattern import BASE_KEY

ROWS = {"a": 0, "b": 1, "r": 16, "p": 17}
FLAG_PIN = {"a": "flag_a", "b": "flag_b", "r": "flag_r", "p": "done"}
FLIP_COLUMN = 0
VREF = macro.VREF
PERIOD = 5e-9
SETTLE = 4e-9            # from the operating point to the first search


@dataclass(frozen=True)
class Blocks:
    """Where the slice's blocks come from.

    By default the corner's netlist holds every block. A drawn channel's
    netlist holds tcam_channel alone, flat, so the slice's other blocks come
    from their schematics and its latch sides are named xsa_mb and xsa_xb.
    """
    schematics: tuple = ()
    joint: str = "."

    def includes(self, corner):
        return ([corner.netlist] + [bench.CIRCUIT / name for name in self.schematics]
                + [bench.STDCELLS, bench.CIRCUIT / "tcam_slice.sp"])


SCHEMATIC = Blocks()
DRAWN_CHANNEL = Blocks(("tcam_cell.sp", "tcam_sldrv.sp", "tcam_bias.sp", "tcam_segen.sp"), "_")


def stored_words():
    return {"a": (BASE_KEY, 0xFFFF), "b": (BASE_KEY ^ (1 << FLIP_COLUMN), 0xFFFF),
            "r": (BASE_KEY, 0xFFFF), "p": (0, 0)}


def storage_ic(instance):
    """.ic lines that set each slice row's stored ternary word."""
    lines = []
    for name, (data, care) in stored_words().items():
        if name != "p":                              # the replica is tied don't-care
            lines += macro.storage_ic(f"{instance}.xc{ROWS[name]}", data, care, [FLIP_COLUMN])
    return lines


@dataclass(frozen=True)
class Search:
    code: int
    key: int
    vref: float
    purpose: str         # 'match', 'miss_guard', 'miss'


def sweep_searches(vref, codes=range(trim.CODES), margins=False):
    """Two searches a code (three with the margin search at VREF)."""
    flipped = BASE_KEY ^ (1 << FLIP_COLUMN)
    searches = []
    for code in codes:
        searches.append(Search(code, BASE_KEY, vref, "match"))
        searches.append(Search(code, flipped, vref - trim.GUARD_V, "miss_guard"))
        if margins:
            searches.append(Search(code, flipped, vref, "miss"))
    return searches


def judged_searches(code, vref):
    """A match and a one-bit miss search at one code, both against VREF."""
    return [Search(code, BASE_KEY, vref, "match"), Search(code, BASE_KEY ^ (1 << FLIP_COLUMN), vref, "miss")]


def corner_searches(code, vref, sample):
    """The trim bench's searches at the corner: a sample judges the tester's
    code alone; a plain run sweeps every code, then judges the tester's code
    and the mid code."""
    if sample:
        return judged_searches(code, vref)
    searches = sweep_searches(vref)
    for judged in sorted({code, trim.MID_CODE}):
        searches += judged_searches(judged, vref)
    return searches


def probes(instance, blocks=SCHEMATIC):
    saves = ["v(clk)", "v(vref)", f"v({instance}.vbp)", "i(vsupply)"]
    for name, row in ROWS.items():
        saves.append(f"v({instance}.ml_{row})")
        saves.append(f"v({FLAG_PIN[name]})")
        saves += search.side_probes(f"{instance}.xch{row}", blocks.joint)
    return saves


def slice_deck(header, corner, searches, vdd, bisect=(), blocks=SCHEMATIC):
    """One transient over the searches; bisect names rows whose lines are forced."""
    clock = bench.Clock(PERIOD, start=SETTLE)
    cycles = len(searches) + 1                       # a first search settles the latches
    body = ["vsupply vpwr 0 {vdd}", bench.IBIAS_SOURCE, bench.IBIAS_PAD]
    body += bench.pin_source("clk", "clk", clock.events(cycles + 1), 0, vdd)
    body += bench.pin_source("search", "cmd_search", [], 1, vdd)

    def before(index):                               # precharge ahead of search index
        return clock.fall(index) + 0.2e-9

    key_events, trim_events = [], {bit: [] for bit in range(4)}
    vref_points = [(0.0, searches[0].vref)]
    for index, item in enumerate(searches, start=1):
        key_events.append((clock.rise(index - 1) + bench.HOLD, (item.key >> FLIP_COLUMN) & 1))
        for bit in range(4):
            trim_events[bit].append((before(index - 1), (item.code >> bit) & 1))
        vref_points += [(before(index - 1), vref_points[-1][1]), (before(index - 1) + 0.1e-9, item.vref)]
    first = searches[0]
    body += bench.pin_source(f"key{FLIP_COLUMN}", f"key_{FLIP_COLUMN}", key_events,
                             (BASE_KEY >> FLIP_COLUMN) & 1, vdd)
    for bit in range(4):
        body += bench.pin_source(f"trim{bit}", f"trim_{bit}", trim_events[bit], (first.code >> bit) & 1, vdd)
    body.append("v_vref vref_src 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in vref_points) + ")")
    body.append("r_vref vref_src vref 100")
    body.append(f"xslice clk cmd_search key_{FLIP_COLUMN} " + " ".join(f"trim_{b}" for b in range(4))
                + " ibias vref flag_a flag_b flag_r done vpwr 0 tcam_slice")
    body += storage_ic("xslice")
    if bisect:
        body += bisection(clock, len(searches), searches[0].vref, vdd, bisect)
    deck = bench.Deck("tcam16x16 trim slice", header, blocks.includes(corner), body,
                      stop=clock.fall(cycles) + 0.5e-9,
                      saves=probes("xslice", blocks) + [f"v(level_{name})" for name in bisect])
    return deck, clock


def read_searches(waves, clock, searches, vdd, blocks=SCHEMATIC):
    """Decision of every observed row, and each line's peak, per search.

    A latch that never decides (a code too slow for the clock) is read as
    the capture flop reads its flag at the deadline.
    """
    time = waves["time"]
    results = []
    for index, item in enumerate(searches, start=1):
        after = clock.rise(index) - PERIOD / 4
        row_results = {}
        for name, row in ROWS.items():
            decided = search.channel_decision(waves, f"xslice.xch{row}", f"v({FLAG_PIN[name]})",
                                              vdd, after, PERIOD, required=False, joint=blocks.joint)
            peak = search.window_peak(time, waves[f"v(xslice.ml_{row})"], clock.rise(index), decided)
            row_results[name] = (decided, peak)
        results.append((item, row_results))
    return results


def code_results(results):
    """Tester pass or fail of each code from the reserved word and DONE."""
    by_code = {}
    for item, rows in results:
        reserved, done = rows["r"][0], rows["p"][0]
        entry = by_code.setdefault(item.code, {})
        if item.purpose == "match":
            entry["match"] = reserved.match and done.match
        elif item.purpose == "miss_guard":
            entry["miss"] = (not reserved.match) and done.match
    return [trim.CodeResult(code, entry.get("match", False), entry.get("miss", False))
            for code, entry in sorted(by_code.items())]


def run_searches(corner, folder, name, vdd, temp, searches, extra=(), blocks=SCHEMATIC):
    """One transient over the searches at vdd and temp; (results, waves, clock)."""
    header = corner.header_at(vdd, temp) + "\n" + "\n".join(extra)
    deck, clock = slice_deck(header, corner, searches, vdd, blocks=blocks)
    deck.body = [line.replace("{vdd}", f"{vdd:g}") for line in deck.body]
    waves = bench.run(deck, folder, name)
    return read_searches(waves, clock, searches, vdd, blocks), waves, clock


def run_sweep(corner, folder, name, vdd, temp, margins=False, codes=range(trim.CODES), vref=VREF,
              extra=(), blocks=SCHEMATIC):
    searches = sweep_searches(vref, codes, margins)
    results, waves, _ = run_searches(corner, folder, name, vdd, temp, searches, extra, blocks)
    return results, waves


def trim_die(corner, folder, extra=(), blocks=SCHEMATIC):
    """The tester's trim of this die at 1.08 V and 85 C: (code, window)."""
    results, _ = run_sweep(corner, folder, "trim", trim.TRIM_VDD, trim.TRIM_TEMP, extra=extra, blocks=blocks)
    return trim.pick_code(code_results(results))


@dataclass(frozen=True)
class Point:
    delay: float         # reserved word's latched decision after CLK, matching search
    margin: float        # VREF less the highest one-mismatch line peak
    power: float         # slice supply power over the two searches


def run_point(corner, folder, name, vdd, temp, code, extra=(), vref=VREF, blocks=SCHEMATIC):
    """One matching and one one-mismatch search at a fixed code."""
    flipped = BASE_KEY ^ (1 << FLIP_COLUMN)
    searches = [Search(code, BASE_KEY, vref, "match"), Search(code, flipped, vref, "miss")]
    results, waves, clock = run_searches(corner, folder, name, vdd, temp, searches, extra, blocks)
    (_, matching), (_, missing) = results
    if not (matching["r"][0].match and matching["a"][0].match and not matching["b"][0].match
            and not missing["r"][0].match and not missing["a"][0].match and missing["b"][0].match):
        bench.log(f"{name}: wrong flags at code {code}; figures kept for the surface")
    if matching["r"][0].delay is None:
        raise wf.MeasurementError(f"{name}: the reserved word's latch never decided at code {code}")
    peak = max(matching["b"][1], missing["r"][1], missing["a"][1])
    power = wf.supply_power(waves["time"], waves["i(vsupply)"], vdd, clock.rise(1), clock.rise(3))
    return Point(matching["r"][0].delay, vref - peak, power)


# Bisection of each forced line about VREF: the first search at VREF, then a
# step of 40 mV halved each search, down if the latch read a match and up if
# it read a miss. Seven searches cover VREF +-79 mV to 1.25 mV. The sa block
# bench's samples trip within a few mV of VREF, and the slice's samples on
# the first cut spread over -45 to +15 mV.
BISECTION_STEPS = [0.040 / 2 ** step for step in range(6)]
BISECTION_CAP = 1e-12
BISECTION_READ = 0.3e-9  # after CLK fall, where each step begins
OBSERVED = ("a", "b", "r")


def bisection(clock, count, start, vdd, rows):
    """Bench lines that force each named row's line to its bisection level.

    Each level is held on an ideal capacitor. In the precharge after search
    k, a current reads that row's flag and moves the level by the k-th step,
    so the next search sees it, all in one transient. The level reaches the
    line through 1 Ohm.
    """
    points = [(0.0, 0.0)]
    for index in range(1, min(count, len(BISECTION_STEPS) + 1)):
        begin, end = clock.fall(index) + BISECTION_READ, clock.rise(index + 1) - 0.6e-9
        height = BISECTION_STEPS[index - 1] / (end - begin - bench.EDGE)
        points += [(begin, 0.0), (begin + bench.EDGE, height), (end - bench.EDGE, height), (end, 0.0)]
    lines = ["v_step step 0 pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")",
             f"v_level_start level_start 0 {start:g}"]
    for name in rows:
        flag, row = FLAG_PIN[name], ROWS[name]
        lines += [f"c_level_{name} level_{name} 0 {BISECTION_CAP:g}",
                  f"r_level_{name} level_{name} level_start 1e12",
                  f"b_level_{name} 0 level_{name} i={BISECTION_CAP:g}*v(step)*(1-2*u(v({flag})-{vdd / 2:g}))",
                  f"e_force_{name} force_{name} 0 level_{name} 0 1",
                  f"r_force_{name} force_{name} xslice.ml_{row} 1"]
    return lines


def bisection_read(waves, clock, index, name, vdd):
    """The decision a bisection step takes: the row's flag as the step's current reads it.

    A decision near the trip point can come after the capture's deadline;
    the trip point is where the latch's decision changes sign, whenever it
    lands before the precharge, so the flag is read where the step begins.
    """
    return wf.value_at(waves["time"], waves[f"v({FLAG_PIN[name]})"], clock.fall(index) + BISECTION_READ) > vdd / 2


def trip_points(corner, folder, code, vdd, temp, vref=VREF, blocks=SCHEMATIC):
    """Each observed row's latch trip voltage on this die at the corner.

    The lines of rows a, b and r are forced, each by its own bisection, one
    level a search; the trip point lies between the highest level read as a
    miss and the lowest read as a match. Returns the lower bound of each,
    which makes the margin taken from it the smaller one.
    """
    header = corner.header_at(vdd, temp)
    searches = [Search(code, BASE_KEY, vref, "trip") for _ in range(len(BISECTION_STEPS) + 1)]
    deck, clock = slice_deck(header, corner, searches, vdd, OBSERVED, blocks)
    deck.body = [line.replace("{vdd}", f"{vdd:g}") for line in deck.body]
    waves = bench.run(deck, folder, "trip")
    time = waves["time"]
    trips = {}
    for name in OBSERVED:
        levels = [(wf.value_at(time, waves[f"v(level_{name})"], clock.rise(index)), bisection_read(waves, clock, index, name, vdd))
                  for index in range(1, len(searches) + 1)]
        bench.log(f"trip search, row {name}: " + ", ".join(f"{level * 1e3:.2f} mV {'match' if match else 'miss'}"
                                                            for level, match in levels))
        trips[name] = trip_from_levels(levels)
    return trips


def trip_from_levels(levels):
    """Lower bound of the trip point from (input level, decided match) pairs."""
    misses = [level for level, match in levels if not match]
    matches = [level for level, match in levels if match]
    if not misses or not matches:
        raise wf.MeasurementError("the forced levels do not straddle the latch trip point")
    if max(misses) > min(matches):
        raise wf.MeasurementError("latch decisions are not monotonic over the forced levels")
    return max(misses)


# ----------------------------------------------------------------------------
# judgement at the corner
# ----------------------------------------------------------------------------


def decision_windows(results, clock):
    """(CLK rise, last decision) of each search, the window a bias excursion counts in."""
    windows = []
    for index, (item, rows) in enumerate(results, start=1):
        stop = max(decision.latched_at or decision.deadline for decision, _ in rows.values())
        windows.append((clock.rise(index), stop))
    return windows


def timing_slack(results, code):
    """Smallest time from a decision to the capture's deadline at one code, over
    every row and DONE in the matching and one-mismatch searches; a latch
    that never decided counts as the whole deadline missed (None)."""
    slack = None
    for item, rows in results:
        if item.code != code or item.purpose not in ("match", "miss"):
            continue
        for decision, _ in rows.values():
            if decision.latched_at is None:
                return None
            left = decision.deadline - decision.latched_at
            slack = left if slack is None else min(slack, left)
    if slack is None:
        raise wf.MeasurementError(f"no matching and one-mismatch search at code {code}")
    return slack


def judge(results, trips, code):
    """Worst one-mismatch margin, smallest matched margin and wrong flags at one code.

    The matched margin is the all-cared matching line at its latch's decision
    less that latch's trip point; matched_vref is the same line less VREF.
    """
    margin, matched, matched_vref, wrong = None, None, None, 0
    for item, rows in results:
        if item.code != code or item.purpose not in ("match", "miss"):
            continue
        for name in OBSERVED:
            decision, peak = rows[name]
            should_match = (name != "b") == (item.purpose == "match")
            wrong += decision.match != should_match
            if should_match:
                matched = peak - trips[name] if matched is None else min(matched, peak - trips[name])
                above = peak - item.vref
                matched_vref = above if matched_vref is None else min(matched_vref, above)
            else:
                margin = trips[name] - peak if margin is None else min(margin, trips[name] - peak)
    if margin is None or matched is None:
        raise wf.MeasurementError(f"no matching and one-mismatch search at code {code}")
    return margin, matched, matched_vref, wrong


# ----------------------------------------------------------------------------
# one die, trimmed and judged
# ----------------------------------------------------------------------------
@dataclass
class Die:
    code: int
    tester_window: trim.Window
    results: list
    waves: dict
    clock: bench.Clock
    trips: dict


def trim_and_search(corner, sample, blocks=SCHEMATIC):
    """The tester's trim of this die at 1.08 V 85 C, then its searches and
    its observed latches' trip points at the corner."""
    code, tester_window = trim_die(corner, corner.folder / "trim", blocks=blocks)
    bench.log(f"tester code {code}, window {tester_window.low}..{tester_window.high}")

    searches = corner_searches(code, VREF, sample)
    results, waves, clock = run_searches(corner, corner.folder / "corner", "corner", corner.vdd,
                                         corner.temp, searches, blocks=blocks)

    trips = trip_points(corner, corner.folder / "trip", code, corner.vdd, corner.temp, blocks=blocks)
    bench.log("trip points (V): " + ", ".join(f"{name} {value:.4f}" for name, value in trips.items()))
    return Die(code, tester_window, results, waves, clock, trips)


def print_code_figures(die):
    """The die's figures at the tester's code, and where it was trimmed."""
    margin, matched, matched_vref, wrong = judge(die.results, die.trips, die.code)
    bench.figure("margin_mv", margin * 1e3, 4)
    bench.figure("matched_margin_mv", matched * 1e3, 4)
    bench.figure("matched_minus_vref_mv", matched_vref * 1e3, 4)
    bench.figure("wrong_flags_at_code", wrong)
    slack = timing_slack(die.results, die.code)
    if slack is None:
        bench.log(f"a latch never decided at code {die.code}: no timing slack to print")
    else:
        bench.figure("timing_slack_ns", slack * 1e9, 4)
    windows = decision_windows(die.results, die.clock)
    time = die.waves["time"]
    bench.figure("vref_excursion_mv", wf.excursion(time, die.waves["v(vref)"], windows) * 1e3, 4)
    bench.figure("vbp_excursion_mv", wf.excursion(time, die.waves["v(xslice.vbp)"], windows) * 1e3, 4)
    bench.figure("code", die.code)
    bench.figure("tester_window_codes", die.tester_window.width)
    bench.figure("trim_vdd", trim.TRIM_VDD)
    bench.figure("trim_temp", trim.TRIM_TEMP)
