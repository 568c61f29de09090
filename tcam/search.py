# ----------------------------------------------------------------------------
# search.py: per-search judgement of latched decisions
# ----------------------------------------------------------------------------
"""Reads one search out of the waveforms of a sense channel.

A channel's StrongARM raises one of its two outputs on every decision; the
SR flag moves only where the decision differs from its cleared state. The
latched decision is the later of the two.
"""

from dataclasses import dataclass

from . import waveform as wf

SETUP = 0.1e-9           # capture setup before CLK fall


@dataclass(frozen=True)
class Decision:
    match: bool          # flag high at the deadline
    decided_at: float    # StrongARM side rising, absolute time
    latched_at: float    # later of the StrongARM and the flag's last move
    delay: float         # CLK rise 50% to latched decision 50%


def decision(time, clk, outp, outn, flag, vdd, rise_after, period):
    """The decision of the search whose CLK rises first after rise_after."""
    half = vdd / 2
    t_rise = wf.first_crossing(time, clk, half, "rise", after=rise_after)
    t_fall = wf.first_crossing(time, clk, half, "fall", after=t_rise)
    sides = []
    for side in (outp, outn):
        try:
            sides.append(wf.first_crossing(time, side, half, "rise", after=t_rise, before=t_fall))
        except wf.MeasurementError:
            pass
    if not sides:
        raise wf.MeasurementError(f"no latch decision between {t_rise:g} and {t_fall:g}")
    decided = min(sides)
    moves = wf.crossings(time, flag, half, "both")
    moves = moves[(moves > t_rise) & (moves <= t_fall)]
    latched = max(decided, float(moves[-1])) if len(moves) else decided
    deadline = t_fall - SETUP
    match = wf.value_at(time, flag, deadline) > half
    return Decision(match, decided, latched, latched - t_rise)


def window_peak(time, line, t_rise, decided):
    """Largest match-line voltage from CLK rise to the latch decision."""
    return wf.window_max(time, line, t_rise, decided)
