# ----------------------------------------------------------------------------
# search.py: per-search judgement of latched decisions
# ----------------------------------------------------------------------------
"""Reads one search out of the waveforms of a sense channel.

A channel's StrongARM moves one of its two outputs on every decision (side
edge 'rise' or 'fall', by the latch's reset state); the SR flag moves only
where the decision differs from its cleared state. The latched decision is
the later of the two.
"""

from dataclasses import dataclass

from . import waveform as wf

# A flag is read as the sequencer captures it if it is high this long before
# CLK fall. FLAG and DONE go straight into flops clocked a delay cell and a
# buffer after CLK fall (0.47 ns at ss 1.08 V 85 C on transistors), longer
# than the flops' setup (0.19 ns in the kit's slow Liberty), so a decision
# that lands by CLK fall is captured.
SETUP = 0.0

# the StrongARM inside each tcam_channel: both sides held high in reset
SA_INSTANCE = "xsa"
SA_SIDES = ("mb", "xb")
SA_EDGE = "fall"


def side_probes(channel, joint="."):
    """Vectors of the two latch sides of a channel instance path.

    joint comes between the latch's instance and its node: '.' in the
    schematic's hierarchy, '_' in a flat extraction (xsa_mb).
    """
    return [f"v({channel}.{SA_INSTANCE}{joint}{side})" for side in SA_SIDES]


def channel_decision(waves, channel, flag, vdd, rise_after, period, required=True, joint="."):
    """decision() of one channel, from its saved sides and flag."""
    first, second = side_probes(channel, joint)
    return decision(waves["time"], waves["v(clk)"], waves[first], waves[second], waves[flag],
                    vdd, rise_after, period, SA_EDGE, required)


@dataclass(frozen=True)
class Decision:
    match: bool          # flag high at the deadline, as the capture flop sees it
    decided_at: float    # StrongARM side moving, absolute time; None if it never moved
    latched_at: float    # later of the StrongARM and the flag's last move
    delay: float         # CLK rise 50% to latched decision 50%
    deadline: float      # capture setup before CLK fall, absolute time


def decision(time, clk, outp, outn, flag, vdd, rise_after, period, side_edge="rise", required=True):
    """The decision of the search whose CLK rises first after rise_after.

    With required, a latch that never decides raises MeasurementError;
    without, the result has decided_at None and the flag as captured.
    """
    half = vdd / 2
    t_rise = wf.first_crossing(time, clk, half, "rise", after=rise_after)
    t_fall = wf.first_crossing(time, clk, half, "fall", after=t_rise)
    sides = []
    for side in (outp, outn):
        try:
            sides.append(wf.first_crossing(time, side, half, side_edge, after=t_rise, before=t_fall))
        except wf.MeasurementError:
            pass
    deadline = t_fall - SETUP
    match = wf.value_at(time, flag, deadline) > half
    if not sides:
        if required:
            raise wf.MeasurementError(f"no latch decision between {t_rise:g} and {t_fall:g}")
        return Decision(match, None, None, None, deadline)
    decided = min(sides)
    moves = wf.crossings(time, flag, half, "both")
    moves = moves[(moves > t_rise) & (moves <= t_fall)]
    latched = max(decided, float(moves[-1])) if len(moves) else decided
    return Decision(match, decided, latched, latched - t_rise, deadline)


def window_peak(time, line, t_rise, result):
    """Largest match-line voltage from CLK rise to the latch decision (or the deadline)."""
    stop = result.decided_at if result.decided_at is not None else result.deadline
    return wf.window_max(time, line, t_rise, stop)
