# ----------------------------------------------------------------------------
# modelparams.py: real-number model parameters from block simulations
# ----------------------------------------------------------------------------
"""Block simulations at one corner, and the model parameters read from them.

Four blocks: the sources at every trim code; three lines (matched, one
miss, replica) with their channels and the SE generator, stepped through
four codes; the sense latch at set overdrives, in three passes that find its
trip point and then its delays; and the sequencer's clock cells on their
macro loads. The fits are plain functions of measured times and levels,
tested on their own.
"""

import math
from dataclasses import dataclass

import numpy as np

from . import bench
from . import waveform as wf
from .macro import VREF, storage_ic
from .pattern import BASE_KEY, WIDTH

CODES = 16
PERIOD = 5e-9
SETTLE = 4e-9
ML_WIRE = "16f"              # as the array's match-line wire
BLOCK_WIRE = "15.55f"        # as the macro's wires on se, clr, pre, srcon, vbp, vbc
SEN_WIRE = "60f"
LINE_CODES = (15, 10, 5, 0)  # one search each in the lines deck
LOW_LEVEL = 0.10             # ramp fit from here to VREF
# Latch overdrives: a coarse pass about VREF brackets the trip point, passes
# of twelve levels spread over the bracket narrow it to 0.5 mV, and a last
# pass about that point gives the delays.
COARSE = (-0.3, -0.1, -0.05, -0.03, -0.02, -0.01, 0.0, 0.01, 0.02, 0.03, 0.05, 0.1, 0.2, 0.3)
FINE_LEVELS = 12
TRIP_RESOLUTION = 0.5e-3
FINE_PASSES = 4
DRIVES = (-0.3, -0.03, -0.003, 0.002, 0.004, 0.008, 0.016, 0.03, 0.1, 0.3)
FIT_SMALL = 0.031            # latch overdrives up to this take part in the log fit
OTHER_CHANNELS = 15          # the macro's other channels, as load on the shared nets
OTHER_ML = "100f"

NAMES = (["vdd", "vref"] + [f"i_code_{code}" for code in range(CODES)]
         + ["c_ml", "c_rml", "r_stack", "v_top", "t_release", "t_clear", "v_fire", "t_detect",
            "t_latch", "tau_latch", "v_latch", "v_offset"])


class FitError(ValueError):
    """Measured points that a model parameter cannot be read from."""


# ----------------------------------------------------------------------------
# fits
# ----------------------------------------------------------------------------
def ramp(time, line, low, high, after):
    """(slope, start) of a rising line between two levels: start is where
    the straight line through both crossings meets 0 V."""
    t_low = wf.first_crossing(time, line, low, "rise", after=after)
    t_high = wf.first_crossing(time, line, high, "rise", after=t_low)
    if t_high <= t_low:
        raise FitError("line does not rise between its levels")
    slope = (high - low) / (t_high - t_low)
    return slope, t_low - low / slope


def detector_fit(slopes, delays):
    """(v_fire, t_detect) of delay = v_fire / slope + t_detect, least squares."""
    slopes, delays = np.asarray(slopes, float), np.asarray(delays, float)
    if len(slopes) < 2 or len(slopes) != len(delays) or np.ptp(1 / slopes) == 0:
        raise FitError("the detector fit needs two or more different ramps")
    v_fire, t_detect = np.polyfit(1 / slopes, delays, 1)
    return float(v_fire), float(t_detect)


def trip_bracket(overdrives, flags):
    """(highest overdrive that left the flag low, lowest that set it)."""
    low = [o for o, f in zip(overdrives, flags) if not f]
    high = [o for o, f in zip(overdrives, flags) if f]
    if not low or not high or max(low) >= min(high):
        raise FitError(f"flags do not change sign once over the overdrives: {list(zip(overdrives, flags))}")
    return max(low), min(high)


def trip_offset(overdrives, flags):
    """Latch trip point less VREF: midway across trip_bracket()."""
    return sum(trip_bracket(overdrives, flags)) / 2


def inside(bracket, count=FINE_LEVELS):
    """count levels spread evenly inside a bracket, ends excluded."""
    low, high = bracket
    return [low + (high - low) * (k + 1) / (count + 1) for k in range(count)]


def latch_fit(overdrives, delays, offset, small=FIT_SMALL):
    """(t_latch, tau_latch, v_latch) of
    delay = t_latch + tau_latch ln(max(1, v_latch / (overdrive - offset))).

    Only overdrives above the trip point take part: their decisions set the
    flag, and with the SR latch's own step they are the later ones. tau and
    the log's intercept come from the small overdrives, t_latch is the delay
    at the largest one, and v_latch is where the two meet."""
    drives = np.asarray(overdrives, float) - offset
    delays = np.asarray(delays, float)
    above = drives > 0
    drives, delays = drives[above], delays[above]
    near = drives <= small
    if near.sum() < 3:
        raise FitError("the latch fit needs three or more small overdrives above the trip point")
    slope, intercept = np.polyfit(np.log(drives[near]), delays[near], 1)
    tau = -slope
    if tau <= 0:
        raise FitError(f"latch delay does not grow as the overdrive shrinks (tau {tau:g})")
    t_latch = float(delays[np.argmax(drives)])
    return t_latch, float(tau), float(math.exp((intercept - t_latch) / tau))


def compliance(levels, currents, reference):
    """Highest line level at which the source still gives half its current at reference."""
    levels, currents = np.asarray(levels, float), np.asarray(currents, float)
    half = 0.5 * reference
    below = np.nonzero(currents < half)[0]
    below = below[levels[below] > levels[np.argmax(currents)]]
    if not len(below):
        raise FitError("the source never falls to half its current over the sweep")
    k = below[0]
    if k == 0:
        raise FitError("the source is below half its current at the sweep's start")
    fraction = (half - currents[k - 1]) / (currents[k] - currents[k - 1])
    return float(levels[k - 1] + fraction * (levels[k] - levels[k - 1]))


# ----------------------------------------------------------------------------
# common deck parts
# ----------------------------------------------------------------------------
def supplies():
    return ["vsupply vpwr 0 {vdd}", bench.IBIAS_SOURCE, bench.IBIAS_PAD,
            f"v_vref vref_src 0 {VREF:g}", "r_vref vref_src vref 100",
            "xbias ibias vbp vbc vref vpwr 0 tcam_bias",
            f"cw_vbp vbp 0 {BLOCK_WIRE}", f"cw_vbc vbc 0 {BLOCK_WIRE}", f"cw_vref vref 0 {BLOCK_WIRE}"]


def code_pins(code):
    return ["vpwr" if (code >> bit) & 1 else "0" for bit in range(4)]


def expand(lines, vdd):
    return [line.replace("{vdd}", f"{vdd:g}") for line in lines]


# ----------------------------------------------------------------------------
# sources: current per code at VREF, and the compliance at code 15
# ----------------------------------------------------------------------------
SWEEP_START, SWEEP_STOP = 2e-9, 22e-9


def sources_deck(corner):
    body = supplies()
    for code in range(CODES):
        body += [f"vm{code} mlm{code} 0 {VREF:g}",
                 f"xsrc{code} mlm{code} vbp vbc vpwr 0 " + " ".join(code_pins(code)) + " vpwr 0 tcam_src"]
    body += ["vsweep mls 0 pwl(0 0 {:g} 0 {:g} {{vdd}})".format(SWEEP_START, SWEEP_STOP),
             "xsrcs mls vbp vbc vpwr 0 " + " ".join(code_pins(CODES - 1)) + " vpwr 0 tcam_src"]
    saves = ["v(mls)", "i(vsweep)"] + [f"i(vm{code})" for code in range(CODES)]
    return bench.Deck("model parameters: source current per code", corner.header.read_text(),
                      bench.cell_includes(corner), expand(body, corner.vdd), stop=SWEEP_STOP,
                      step=0.1e-9, saves=saves)


def read_sources(waves):
    time = waves["time"]
    at = SWEEP_START - 0.2e-9
    currents = [wf.value_at(time, waves[f"i(vm{code})"], at) for code in range(CODES)]
    if any(current <= 0 for current in currents):
        raise FitError(f"a source does not charge its line: {currents}")
    sweep = waves["time"] >= SWEEP_START
    v_top = compliance(waves["v(mls)"][sweep], waves["i(vsweep)"][sweep], currents[-1])
    return currents, v_top


# ----------------------------------------------------------------------------
# lines: matched, one-miss and replica words searched at four codes
# ----------------------------------------------------------------------------
def word(row, data, care, replica=False):
    """Sixteen cells on ml_<row>; a user word's storage by .ic, word line low."""
    line = "vpwr" if replica else "0"
    lines = [f"xc{row}_{column} 0 vpwr 0 vpwr {line} sl_{column} slb_{column} ml_{row} vpwr 0 tcam_cell"
             for column in range(WIDTH)]
    if not replica:
        lines += storage_ic(f"xc{row}", data, care)
    lines.append(f"cw_ml_{row} ml_{row} 0 {ML_WIRE}")
    return lines


def lines_deck(corner):
    clock = bench.Clock(PERIOD, start=SETTLE)
    body = supplies()

    # search lines from the kit's drivers, key static
    for column in range(WIDTH):
        level = "vpwr" if (BASE_KEY >> column) & 1 else "0"
        body.append(f"xsl{column} {level} sl_{column} slb_{column} vpwr 0 tcam_sldrv")

    # SEN from the sequencer's gate and buffer
    body += bench.pin_source("clk", "clk", clock.events(len(LINE_CODES) + 1), 0, corner.vdd)
    body += ["xgate sen_g clk vpwr vpwr 0 sg13g2_lgcp_1", "xsenbuf sen sen_g vpwr 0 sg13g2_buf_8",
             f"cw_sen sen 0 {SEN_WIRE}"]

    # trim code stepped in each precharge
    for bit in range(4):
        events = [(clock.fall(index - 1) + 0.2e-9, (code >> bit) & 1)
                  for index, code in enumerate(LINE_CODES) if index > 0]
        body += bench.pin_source(f"trim{bit}", f"t{bit}", events, (LINE_CODES[0] >> bit) & 1, corner.vdd)

    # matched word, one-miss word (column 0), replica and SE generator
    body += word(0, BASE_KEY, (1 << WIDTH) - 1)
    body += word(1, BASE_KEY ^ 1, (1 << WIDTH) - 1)
    body += word(17, 0, 0, replica=True)
    for row, flag in ((0, "flag_0"), (1, "flag_1"), (17, "done")):
        body.append(f"xch{row} ml_{row} vbp vbc srcon pre t0 t1 t2 t3 vref se clr {flag} vpwr 0 tcam_channel")
    body.append("xsegen sen ml_17 vref done se clr srcon pre vpwr 0 tcam_segen")

    # the other channels on the shared nets
    for other in range(OTHER_CHANNELS):
        body += [f"xo{other} mlo{other} vbp vbc srcon pre t0 t1 t2 t3 vref se clr fo{other} vpwr 0 tcam_channel",
                 f"co{other} mlo{other} 0 {OTHER_ML}"]
    body += [f"cw_{net} {net} 0 {BLOCK_WIRE}" for net in ("se", "clr", "pre", "srcon", "t0", "t1", "t2", "t3")]

    saves = ["v(clk)", "v(sen)", "v(se)", "v(clr)", "v(ml_0)", "v(ml_1)", "v(ml_17)"]
    deck = bench.Deck("model parameters: lines, replica and SE generator", corner.header.read_text(),
                      bench.cell_includes(corner), expand(body, corner.vdd),
                      stop=clock.fall(len(LINE_CODES) - 1) + 0.5e-9, saves=saves)
    return deck, clock


@dataclass
class LineSearch:
    code: int
    matched_slope: float       # V/s
    replica_slope: float
    release: float             # SEN rise to the replica ramp's start
    clear: float               # SEN rise to clr rise
    detect: float              # replica at VREF to SE rise
    miss_level: float          # one-miss line at SE


def read_lines(waves, clock, vdd):
    time, half = waves["time"], vdd / 2
    searches = []
    for index, code in enumerate(LINE_CODES):
        rise = clock.rise(index)
        t_sen = wf.first_crossing(time, waves["v(sen)"], half, "rise", after=rise)
        t_clr = wf.first_crossing(time, waves["v(clr)"], half, "rise", after=t_sen - 0.05e-9)
        t_se = wf.first_crossing(time, waves["v(se)"], half, "rise", after=t_sen)
        matched, _ = ramp(time, waves["v(ml_0)"], LOW_LEVEL, VREF, t_sen)
        replica, start = ramp(time, waves["v(ml_17)"], LOW_LEVEL, VREF, t_sen)
        t_vref = wf.first_crossing(time, waves["v(ml_17)"], VREF, "rise", after=t_sen)
        if t_se <= t_vref:
            raise FitError(f"code {code}: SE rose before the replica reached VREF")
        searches.append(LineSearch(code, matched, replica, start - t_sen, t_clr - t_sen, t_se - t_vref,
                                   wf.value_at(time, waves["v(ml_1)"], t_se)))
    return searches


# ----------------------------------------------------------------------------
# latches at set overdrives
# ----------------------------------------------------------------------------
LATCH_CLEAR, LATCH_SE = 1.0e-9, 1.6e-9


def latch_deck(corner, overdrives):
    """One latch per overdrive, each with its own VREF branch: on a shared
    VREF node the latches' kick-back moved one another's trip points, and
    a level's flag changed with the levels beside it."""
    body = ["vsupply vpwr 0 {vdd}", f"v_vref vref_src 0 {VREF:g}",
            f"vclr clrin 0 pwl(0 0 {LATCH_CLEAR:g} 0 {LATCH_CLEAR + 50e-12:g} {{vdd}} "
            f"{LATCH_SE - 0.1e-9:g} {{vdd}} {LATCH_SE - 0.05e-9:g} 0)",
            f"vse sein 0 pwl(0 0 {LATCH_SE:g} 0 {LATCH_SE + 50e-12:g} {{vdd}})",
            "xbclr clr clrin vpwr 0 sg13g2_buf_4", "xbse se sein vpwr 0 sg13g2_buf_16",
            f"cw_se se 0 {BLOCK_WIRE}", f"cw_clr clr 0 {BLOCK_WIRE}"]
    for index in range(18):
        body += [f"r_vref{index} vref_src vref{index} 100", f"cw_vref{index} vref{index} 0 {BLOCK_WIRE}"]
        if index < len(overdrives):
            body += [f"vml{index} mlp{index} 0 {VREF + overdrives[index]:.6g}", f"rml{index} mlp{index} ml{index} 2k",
                     f"cml{index} ml{index} 0 {OTHER_ML}",
                     f"xsa{index} ml{index} vref{index} se clr flag{index} vpwr 0 tcam_sa"]
        else:
            body.append(f"xsa{index} 0 vref{index} se clr fl{index} vpwr 0 tcam_sa")
    saves = ["v(se)"]
    for index in range(len(overdrives)):
        saves += [f"v(flag{index})", f"v(xsa{index}.mb)", f"v(xsa{index}.xb)"]
    return bench.Deck("model parameters: latch delay against overdrive", corner.header.read_text(),
                      bench.cell_includes(corner), expand(body, corner.vdd), stop=LATCH_SE + 2.5e-9,
                      step=10e-12, saves=saves)


def read_latches(waves, vdd, overdrives):
    """(flags, delays): SE rise to the later of a side's fall and the flag's rise."""
    time, half = waves["time"], vdd / 2
    t_se = wf.first_crossing(time, waves["v(se)"], half, "rise", after=LATCH_SE - 0.1e-9)
    flags, delays = [], []
    for index in range(len(overdrives)):
        sides = []
        for side in ("mb", "xb"):
            try:
                sides.append(wf.first_crossing(time, waves[f"v(xsa{index}.{side})"], half, "fall", after=t_se))
            except wf.MeasurementError:
                pass
        if not sides:
            raise FitError(f"latch at {overdrives[index]:+g} V never decided")
        decided = min(sides)
        flag = wf.value_at(time, waves[f"v(flag{index})"], time[-1]) > half
        if flag:
            decided = max(decided, wf.first_crossing(time, waves[f"v(flag{index})"], half, "rise", after=t_se))
        flags.append(flag)
        delays.append(decided - t_se)
    return flags, delays


# ----------------------------------------------------------------------------
# sequencer clock cells on their macro loads
# ----------------------------------------------------------------------------
SEQ_WORD_LINES = 17


# The sequencer's 93 flops and latches leave its operating point to gmin and
# source stepping, which failed at several supplies and temperatures of the
# model's window record (ss -40 C at 1.20 V, ff at 1.08 and 1.20 V). The
# deck starts from zero instead, its supply ramped before the reset cycle.
SUPPLY_RAMP = 1e-9


def sequencer_deck(corner):
    """Cycle 0 resets, 1 writes word 0, 2 searches."""
    clock = bench.Clock(PERIOD, start=SETTLE)
    kinds = ["reset", "write", "search"]
    body = [f"vsupply vpwr 0 pwl(0 0 {SUPPLY_RAMP:g} {{vdd}})"]
    body += bench.pin_source("clk", "clk", clock.events(len(kinds) + 1), 0, corner.vdd)
    levels = {"rst_n": [0, 1, 1], "cmd_write": [0, 1, 0], "cmd_search": [0, 0, 1]}
    for pin, values in levels.items():
        edge = clock.fall if pin == "rst_n" else clock.rise
        events = [(edge(index - 1) + bench.HOLD, value) for index, value in enumerate(values) if index > 0]
        body += bench.pin_source(pin, pin, events, values[0], corner.vdd)
    inputs = ["clk", "rst_n", "cmd_search", "cmd_write"] + ["0"] * 5 + ["vpwr"] * (2 * WIDTH) + ["0"] * WIDTH
    outputs = ([f"flag_{row}" for row in range(17)] + ["done", "sen", "wclk"]
               + [f"sel_{row}" for row in range(17)] + [f"wx_{c}" for c in range(WIDTH)]
               + [f"wy_{c}" for c in range(WIDTH)] + [f"keyq_{c}" for c in range(WIDTH)]
               + [f"match_{w}" for w in range(16)] + ["match_rsv", "err"])
    body += [f"vflag_{row} flag_{row} 0 0" for row in range(17)] + ["vdone done 0 0"]
    body.append("xseq " + " ".join(inputs + outputs) + " vpwr 0 tcam_seq")
    body += [f"cw_sen sen 0 {SEN_WIRE}", "xsegen sen 0 vref 0 se clr srcon pre vpwr 0 tcam_segen",
             f"v_vref vref 0 {VREF:g}", f"cw_wclk wclk 0 {SEN_WIRE}"]
    body += [f"xwl{row} wclk sel_{row} wl_{row} vpwr 0 tcam_wldrv" for row in range(SEQ_WORD_LINES)]
    nodes = ["clk", "sen", "wclk", "xseq.search_gclk", "xseq.write_gclk", "xseq.clock_n",
             "xseq.valid_clock", "xseq.capture_delayed", "xseq.capture_clock"]
    includes = bench.cell_includes(corner) + [bench.SEQ_NETLIST]
    deck = bench.Deck("model parameters: sequencer clock cells", corner.header.read_text(), includes,
                      expand(body, corner.vdd), stop=clock.fall(len(kinds) - 1) + 1.5e-9,
                      step=20e-12, saves=[f"v({node})" for node in nodes], uic=True)
    return deck, clock


def read_sequencer(waves, clock, vdd):
    """{instance: (rise delay, fall delay)} of the clock cells, in seconds."""
    time, half = waves["time"], vdd / 2

    def at(node, edge, after):
        return wf.first_crossing(time, waves[f"v({node})"], half, edge, after=after)

    def pair(a, b, cycle, edge_a="rise", edge_b="rise", fall_a="fall", fall_b="fall", start=None):
        start = clock.rise(cycle) - 0.1e-9 if start is None else start
        rise = at(b, edge_b, at(a, edge_a, start)) - at(a, edge_a, start)
        fall = at(b, fall_b, at(a, fall_a, start)) - at(a, fall_a, start)
        return rise, fall

    delays = {
        "search_gate": pair("clk", "xseq.search_gclk", 2),
        "search_buffer": pair("xseq.search_gclk", "sen", 2),
        "write_gate": pair("clk", "xseq.write_gclk", 1),
        "write_buffer": pair("xseq.write_gclk", "wclk", 1),
        "clock_inverter": pair("clk", "xseq.clock_n", 1, "fall", "rise", "rise", "fall"),
        "valid_gate": pair("xseq.clock_n", "xseq.valid_clock", 1, start=clock.fall(1) - 0.1e-9),
        "capture_delay": pair("xseq.clock_n", "xseq.capture_delayed", 1, start=clock.fall(1) - 0.1e-9),
        "capture_buffer": pair("xseq.capture_delayed", "xseq.capture_clock", 1, start=clock.fall(1) - 0.1e-9),
    }
    for name, (rise, fall) in delays.items():
        if not 0 < rise < 2e-9 or not 0 < fall < 2e-9:
            raise FitError(f"{name}: delays {rise:g} / {fall:g} s out of range")
    return delays


# The sequencer's data paths (address latches, row decoder) have no delay in
# RTL. With these measured clock delays, SEL moves at WCLK's fall, ahead of
# the valid bits' clock, where on transistors the latch and decoder hold it
# back: a write followed by a write at another address sets the wrong valid
# bit in RTL alone. Benches on these delays space their writes.
CELLS = {"search_gate": ("sg13g2_lgcp_1", "CLK", "GCLK"), "search_buffer": ("sg13g2_buf_8", "A", "X"),
         "write_gate": ("sg13g2_lgcp_1", "CLK", "GCLK"), "write_buffer": ("sg13g2_buf_8", "A", "X"),
         "clock_inverter": ("sg13g2_inv_4", "A", "Y"), "valid_gate": ("sg13g2_lgcp_1", "CLK", "GCLK"),
         "capture_delay": ("sg13g2_dlygate4sd1_1", "A", "X"), "capture_buffer": ("sg13g2_buf_4", "A", "X")}


def sdf_text(delays, corner_name):
    """SDF of the sequencer's clock cells; delays in seconds, written in ns."""
    lines = [f"// tcam_seq clock cells at {corner_name}, from block simulations (tcam/modelparams.py)",
             "(DELAYFILE", ' (SDFVERSION "3.0")', ' (DESIGN "tcam_seq")', " (TIMESCALE 1ns)"]
    for instance, (cell, source, target) in CELLS.items():
        rise, fall = delays[instance]
        lines.append(f' (CELL (CELLTYPE "{cell}") (INSTANCE {instance})')
        lines.append(f"  (DELAY (ABSOLUTE (IOPATH {source} {target} ({rise * 1e9:.4f}) ({fall * 1e9:.4f})))))")
    lines.append(")")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# all together
# ----------------------------------------------------------------------------
def parameters(currents, v_top, searches, overdrives, flags, delays, vdd):
    """The model's parameters, {name: value} in SI units, from the read-outs."""
    by_code = dict(enumerate(currents))
    c_ml = float(np.mean([by_code[s.code] / s.matched_slope for s in searches]))
    c_rml = float(np.mean([by_code[s.code] / s.replica_slope for s in searches]))
    r_stack = float(np.mean([s.miss_level / by_code[s.code] for s in searches]))
    v_fire, t_detect = detector_fit([s.replica_slope for s in searches], [s.detect for s in searches])
    offset = trip_offset(overdrives, flags)
    t_latch, tau_latch, v_latch = latch_fit(overdrives, delays, offset)
    values = {"vdd": vdd, "vref": VREF, "c_ml": c_ml, "c_rml": c_rml, "r_stack": r_stack, "v_top": v_top,
              "t_release": float(np.mean([s.release for s in searches])),
              "t_clear": float(np.mean([s.clear for s in searches])),
              "v_fire": v_fire, "t_detect": t_detect, "t_latch": t_latch, "tau_latch": tau_latch,
              "v_latch": v_latch, "v_offset": offset}
    values.update({f"i_code_{code}": current for code, current in by_code.items()})
    return values


def params_text(values, corner_name):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError("parameters missing: " + ", ".join(missing))
    lines = [f"# tcam_model parameters at {corner_name}, from block simulations (tcam/modelparams.py)"]
    lines += [f"{name:<10} {values[name]:.6e}" for name in NAMES]
    return "\n".join(lines) + "\n"


def read_params(path):
    """{name: value} of a parameter file as params_text() writes it."""
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != 2 or words[0] not in NAMES or words[0] in values:
            raise FitError(f"{path} line {number}: not a new `name value`: {line!r}")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise FitError(f"{path} line {number}: {words[1]!r} is not a number") from None
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise FitError(f"{path}: no " + ", ".join(missing))
    return values


def extract(corner, folder):
    """Runs the block decks in folder: (parameters, clock-cell delays)."""
    waves = bench.run(sources_deck(corner), folder, "sources")
    currents, v_top = read_sources(waves)

    deck, clock = lines_deck(corner)
    searches = read_lines(bench.run(deck, folder, "lines"), clock, corner.vdd)

    flags, _ = read_latches(bench.run(latch_deck(corner, COARSE), folder, "latches_coarse"), corner.vdd, COARSE)
    bracket = trip_bracket(COARSE, flags)
    for step in range(FINE_PASSES):
        if bracket[1] - bracket[0] <= 2 * TRIP_RESOLUTION:
            break
        levels = [bracket[0]] + inside(bracket) + [bracket[1]]
        flags, _ = read_latches(bench.run(latch_deck(corner, levels), folder, f"latches_fine{step}"),
                                corner.vdd, levels)
        bracket = trip_bracket(levels, flags)
    if bracket[1] - bracket[0] > 2 * TRIP_RESOLUTION:
        raise FitError(f"trip point still between {bracket[0]:g} and {bracket[1]:g} V after {FINE_PASSES} passes")
    trip = sum(bracket) / 2
    overdrives = [trip + drive for drive in DRIVES]
    flags, delays = read_latches(bench.run(latch_deck(corner, overdrives), folder, "latches"), corner.vdd,
                                 overdrives)

    deck, clock = sequencer_deck(corner)
    cells = read_sequencer(bench.run(deck, folder, "sequencer"), clock, corner.vdd)

    for s in searches:
        bench.log(f"code {s.code:2d}: matched {s.matched_slope * 1e-9:.4f} V/ns, replica "
                  f"{s.replica_slope * 1e-9:.4f} V/ns, detect {s.detect * 1e9:.3f} ns, miss {s.miss_level:.3f} V")
    for overdrive, flag, delay in zip(overdrives, flags, delays):
        bench.log(f"latch at {overdrive * 1e3:+7.1f} mV: flag {int(flag)}, {delay * 1e12:.0f} ps")
    return parameters(currents, v_top, searches, overdrives, flags, delays, corner.vdd), cells


def write_params(corner, folder):
    """extract() into folder/model_params.txt and folder/model_delays.sdf; returns both paths."""
    values, cells = extract(corner, folder)
    params = folder / "model_params.txt"
    params.write_text(params_text(values, corner.name))
    sdf = folder / "model_delays.sdf"
    sdf.write_text(sdf_text(cells, corner.name))
    return params, sdf
