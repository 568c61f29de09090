# ----------------------------------------------------------------------------
# channel.py: the sense channel's netlist as the slice takes it
# ----------------------------------------------------------------------------
"""Reads the netlist that defines tcam_channel and says how the slice takes it.

The schematic's channel calls tcam_src and tcam_sa, so its latch sides are
xsa.mb and xsa.xb. Magic's extraction of the drawn channel is one flat
subcircuit whose nets keep the schematic's instance paths joined by '_'
(xsa_mb), with the schematic's port order.
"""

import re
from pathlib import Path

from . import search, slice

PORTS = ["ml", "vbp", "vbc", "srcon", "pre", "t0", "t1", "t2", "t3", "vref", "se", "clr", "flag", "vdd", "vss"]
CELL = "tcam_channel"
LATCH = "tcam_sa"
INLINE_COMMENT = re.compile(r"\s\$|;")


class NetlistError(ValueError):
    """The netlist does not define the channel as the slice calls it."""


def logical_lines(text):
    """Lines of a SPICE netlist with '+' continuations joined and comments
    (whole lines, and from ' $' or ';' on) dropped."""
    lines = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.split(raw)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every subcircuit, names and nets in lower case."""
    cells, current = {}, None
    for line in logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1] if len(words) > 1 else '?'} opens inside {current}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None:
            cells[current][1].append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current} never ends")
    return cells


def called(words):
    """Subcircuit that an instance line calls: its last word that is no parameter."""
    names = [word for word in words[1:] if "=" not in word]
    return names[-1] if words[0].startswith("x") and names else None


def slice_blocks(text):
    """The slice's Blocks for a netlist that defines the channel, flat or not."""
    cells = subcircuits(text)
    if CELL not in cells:
        raise NetlistError(f"no subcircuit {CELL}")
    ports, body = cells[CELL]
    if ports != PORTS:
        raise NetlistError(f"{CELL} ports are '{' '.join(ports)}', not '{' '.join(PORTS)}'")

    calls = {called(words) for words in body}
    if LATCH in calls:
        undefined = sorted(name for name in calls if name.startswith("tcam_") and name not in cells)
        if undefined:
            raise NetlistError(f"{CELL} calls " + ", ".join(undefined) + ", which the netlist lacks")
        return slice.Blocks(lacking(cells), ".")

    nets = {word for words in body for word in words[1:] if "=" not in word}
    flat = [f"{search.SA_INSTANCE}{slice.DRAWN_CHANNEL.joint}{side}" for side in search.SA_SIDES]
    missing = [net for net in flat if net not in nets]
    if missing:
        raise NetlistError(f"{CELL} neither calls tcam_sa nor has the latch's nets " + ", ".join(missing))
    return slice.Blocks(lacking(cells), slice.DRAWN_CHANNEL.joint)


def lacking(cells):
    """The slice's other schematics that the netlist does not define itself."""
    return tuple(name for name in slice.DRAWN_CHANNEL.schematics if Path(name).stem not in cells)


def corner_blocks(corner):
    """The slice's Blocks for the corner's netlist."""
    return slice_blocks(corner.netlist.read_text())
