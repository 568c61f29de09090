# ----------------------------------------------------------------------------
# partition.py: sequencer split into kit cells and a d_cosim core
# ----------------------------------------------------------------------------
import argparse
import json
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from json2spice import SUPPLIES, name_nets, pin_nodes, read_subckt_pins, sanitise  # noqa: E402

DEFAULT_KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# kit cell families, named without the sg13g2_ prefix and drive suffix
# The delay cells (dlygate) are matched as clock tree before the latches (dl).
CLOCK_TREE = ("buf", "inv", "dlygate", "lgcp", "slgcp", "tie")
STORAGE = ("df", "dl", "sdf")
CLOCK_PINS = ("CLK", "GATE", "GATE_N")

# bridges and core
# The core's kit models carry no delays. The bridge delays and the 60 ps
# edge (the bench's pin edge) stand in for about one kit gate at typical.
# ngspice's XSPICE default of 1 ns for each would put a nanosecond on every
# crossing.
ADC_DELAY = "10p"
DAC_EDGE = "60p"
CORE_DELAY = "20p"
TRTOL = 7
ADC_MODEL = "tcam_seq_adc"
DAC_MODEL = "tcam_seq_dac"
CORE_MODEL = "tcam_seq_cosim"


class PartitionError(Exception):
    pass


def family(cell_type):
    base = re.sub(r"_\d+$", "", re.sub(r"^sg13g2_", "", cell_type))
    if base.startswith(CLOCK_TREE):
        return "clock"
    if base.startswith(STORAGE):
        return "storage"
    return "logic"


# ----------------------------------------------------------------------------
# netlist
# ----------------------------------------------------------------------------
class Netlist:
    def __init__(self, design, top):
        modules = design.get("modules") if isinstance(design, dict) else None
        if not isinstance(modules, dict):
            raise PartitionError("no modules in the netlist")
        if top not in modules:
            raise PartitionError(f"module {top} not in the netlist")
        module = modules[top]
        try:
            self.ports = {name: (port["direction"], list(port["bits"])) for name, port in module["ports"].items()}
            self.cells = {}
            for name, cell in module["cells"].items():
                directions = cell.get("port_directions")
                if not directions:
                    raise PartitionError(f"cell {name} ({cell['type']}): no pin directions")
                self.cells[name] = (cell["type"], dict(cell["connections"]), dict(directions))
            self.netnames = module["netnames"]
        except (KeyError, TypeError, AttributeError) as error:
            raise PartitionError(f"module {top} is not a Yosys netlist: {error!r}") from None

        self.driver = {}
        self.readers = {}
        for name, (direction, bits) in self.ports.items():
            for bit in bits:
                if not isinstance(bit, int):
                    continue
                if direction == "input":
                    self.drive(bit, ("port", name))
                else:
                    self.readers.setdefault(bit, []).append(("port", name))
        for name, (cell_type, connections, directions) in self.cells.items():
            for pin, bits in connections.items():
                if len(bits) != 1:
                    raise PartitionError(f"cell {name} ({cell_type}): pin {pin} is {len(bits)} bits wide")
                bit = bits[0]
                if pin not in directions:
                    raise PartitionError(f"cell {name} ({cell_type}): pin {pin} has no direction")
                if not isinstance(bit, int):
                    continue
                if directions[pin] == "output":
                    self.drive(bit, ("cell", name))
                else:
                    self.readers.setdefault(bit, []).append(("cell", name))

    def drive(self, bit, source):
        if bit in self.driver:
            raise PartitionError(f"net {bit} has two drivers, {self.driver[bit][1]} and {source[1]}")
        self.driver[bit] = source

    def bits_of(self, name, direction):
        _, connections, directions = self.cells[name]
        return [connections[pin][0] for pin in connections
                if directions[pin] == direction and isinstance(connections[pin][0], int)]

    def port_bits(self, names):
        bits = set()
        for name in names:
            if name not in self.ports:
                raise PartitionError(f"no port {name}")
            bits.update(bit for bit in self.ports[name][1] if isinstance(bit, int))
        return bits


# ----------------------------------------------------------------------------
# kept cells
# ----------------------------------------------------------------------------
def kept_cells(netlist, analog_inputs):
    """Cells that stay on transistors.

    A cell stays when it drives an output port or reads an analog input
    port. Clock-tree cells (buffers, inverters, delay cells, clock gates and
    ties) stay when a kept cell reads them, so that no clock reaching a kept
    cell passes a bridge. Flops and latches stay when a kept cell drives
    their clock, so that a register clocked on transistors is captured there.
    A logic cell fed only by kept cells stays too, rather than run out to the
    core and back.
    """
    output_bits = set()
    for name, (direction, bits) in netlist.ports.items():
        if direction != "input":
            output_bits.update(bit for bit in bits if isinstance(bit, int))
    analog_bits = netlist.port_bits(analog_inputs)
    for name in analog_inputs:
        if netlist.ports[name][0] != "input":
            raise PartitionError(f"analog port {name} is not an input")

    kept = set()
    for name in netlist.cells:
        if set(netlist.bits_of(name, "output")) & output_bits or set(netlist.bits_of(name, "input")) & analog_bits:
            kept.add(name)

    def driven_by_kept(bit):
        source = netlist.driver.get(bit)
        return source is not None and source[0] == "cell" and source[1] in kept

    changed = True
    while changed:
        changed = False
        for name, (cell_type, connections, directions) in netlist.cells.items():
            if name in kept:
                continue
            role = family(cell_type)
            outputs = netlist.bits_of(name, "output")
            inputs = netlist.bits_of(name, "input")
            if role == "clock":
                stays = any(reader[0] == "cell" and reader[1] in kept
                            for bit in outputs for reader in netlist.readers.get(bit, []))
            elif role == "storage":
                stays = any(pin in CLOCK_PINS and directions[pin] == "input" and driven_by_kept(bits[0])
                            for pin, bits in connections.items())
            else:
                stays = bool(inputs) and all(driven_by_kept(bit) for bit in inputs)
            if stays:
                kept.add(name)
                changed = True
    return kept


# ----------------------------------------------------------------------------
# node names
# ----------------------------------------------------------------------------
def port_nodes(netlist, order):
    """{bit: node} of the ports and the node list, as json2spice.py names them."""
    if sorted(order) != sorted(netlist.ports):
        raise PartitionError(f"--order {sorted(order)} differs from the ports {sorted(netlist.ports)}")
    node_of, nodes = {}, []
    for port in order:
        bits = netlist.ports[port][1]
        for index, bit in enumerate(bits):
            node = sanitise(port) + (f"_{index}" if len(bits) > 1 else "")
            if not isinstance(bit, int):
                raise PartitionError(f"port {port} bit {index} is the constant {bit}")
            if bit in node_of:
                raise PartitionError(f"port bit {node} is the same net as {node_of[bit]}")
            node_of[bit] = node
            nodes.append(node)
    for supply in SUPPLIES:
        if supply in nodes:
            raise PartitionError(f"port {supply} clashes with a supply")
    return node_of, nodes


def unique(base, used):
    name, serial = base, 1
    while name.lower() in used:
        name, serial = f"{base}_{serial}", serial + 1
    used.add(name.lower())
    return name


# ----------------------------------------------------------------------------
# outputs
# ----------------------------------------------------------------------------
def wrapped(head, words, width=100):
    lines, line = [], head
    for word in words:
        if len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line += " " + word
    return lines + [line]


def core_verilog(module_name, cells, netlist, node_of, inputs, outputs):
    names = [f"{node}," for node in inputs + outputs]
    names[-1] = names[-1].rstrip(",") + ");"
    lines = ["`timescale 1ns/1ps", ""]
    lines += [line.replace("+", " ", 1) for line in wrapped(f"module {module_name} (", names)]
    lines += [f"  input {node};" for node in inputs]
    lines += [f"  output {node};" for node in outputs]
    ports = set(inputs) | set(outputs)
    wires = {node_of[bit] for name in cells for direction in ("input", "output")
             for bit in netlist.bits_of(name, direction)}
    lines += [f"  wire {node};" for node in sorted(wires - ports)]
    used = set()
    for name in sorted(cells):
        cell_type, connections, _ = netlist.cells[name]
        pins = []
        for pin, (bit,) in sorted(connections.items()):
            if isinstance(bit, int):
                pins.append(f".{pin}({node_of[bit]})")
            elif bit in ("0", "1"):
                pins.append(f".{pin}(1'b{bit})")
            else:
                raise PartitionError(f"cell {name} ({cell_type}): pin {pin} on constant {bit}")
        lines.append(f"  {cell_type} {unique('u' + sanitise(name), used)} ({', '.join(pins)});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


def cell_line(name, netlist, node_of, subckt_pins, used):
    cell_type, connections, _ = netlist.cells[name]
    if cell_type not in subckt_pins:
        raise PartitionError(f"cell {name}: unknown kit cell {cell_type}")
    try:
        nodes = pin_nodes(name, cell_type, connections, subckt_pins[cell_type], node_of)
    except ValueError as error:
        raise PartitionError(str(error)) from None
    return f"{unique('X' + sanitise(name), used)} {' '.join(nodes)} {cell_type}"


def mixed_spice(top, nodes, kept_lines, adc_nodes, dac_nodes, digital, vvp, counts):
    lines = [f"* {top}_mixed.sp: {top} with its inner logic in a d_cosim core",
             f"* written by partition.py; kept {counts[0]} cells, {counts[1]} transistors; "
             f"moved {counts[2]} cells, {counts[3]} transistors",
             *wrapped(f".subckt {top}", nodes + list(SUPPLIES)), ""]
    lines += ["* bridges and core",
              f".model {ADC_MODEL} adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} "
              f"rise_delay={ADC_DELAY} fall_delay={ADC_DELAY}",
              f".model {DAC_MODEL} dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
              f"t_rise={DAC_EDGE} t_fall={DAC_EDGE}",
              f".model {CORE_MODEL} d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay={CORE_DELAY}", ""]
    lines += ["* kept cells", *kept_lines, ""]
    lines += ["* into the core"]
    lines += [f"aadc_{node} [{node}] [{digital[node]}] {ADC_MODEL}" for node in adc_nodes]
    lines += ["", "* out of the core"]
    lines += [f"adac_{node} [{digital[node]}] [{node}] {DAC_MODEL}" for node in dac_nodes]
    lines += ["", "* core"]
    vector_in = [digital[node] for node in adc_nodes]
    vector_out = [digital[node] for node in dac_nodes]
    lines += wrapped("acore", ["[", *vector_in, "]", "[", *vector_out, "]", CORE_MODEL])
    lines += [f".ends {top}", ""]
    lines += ["* With an XSPICE device in the circuit ngspice drops trtol from 7 to 1 for",
              "* every device, and the analog part steps as it would not on transistors",
              "* alone; xtrtol keeps 7.",
              ".control", f"set xtrtol={TRTOL}", ".endc", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# partition
# ----------------------------------------------------------------------------
def partition(design, top, order, analog_inputs, subckt_pins, subckt_transistors, vvp):
    """(core Verilog, mixed SPICE, summary) of one Yosys netlist."""
    netlist = Netlist(design, top)
    order = order or list(netlist.ports)
    node_of, nodes = port_nodes(netlist, order)
    name_nets(netlist.netnames, node_of, set(nodes) | set(SUPPLIES))
    for name, (cell_type, connections, _) in netlist.cells.items():
        if cell_type not in subckt_pins:
            raise PartitionError(f"cell {name}: unknown kit cell {cell_type}")
        for pin, (bit,) in connections.items():
            if isinstance(bit, int) and bit not in node_of:
                node_of[bit] = f"net{bit}"

    kept = kept_cells(netlist, analog_inputs)
    moved = set(netlist.cells) - kept
    if not moved:
        raise PartitionError("no cell moves to the core")

    # nets on both sides
    port_bits = netlist.port_bits(netlist.ports)

    def cells_on(bit):
        source = netlist.driver.get(bit, ("", ""))
        readers = netlist.readers.get(bit, [])
        return {name for kind, name in readers + [source] if kind == "cell"}

    adc_nodes, dac_nodes = [], []
    for bit in sorted(set(netlist.driver) | set(netlist.readers)):
        on = cells_on(bit)
        if not on & moved:
            continue
        source = netlist.driver.get(bit)
        if source is None:
            raise PartitionError(f"net {node_of[bit]} has no driver")
        if not (on & kept or bit in port_bits):
            continue
        if source[0] == "cell" and source[1] in moved:
            dac_nodes.append(node_of[bit])
        else:
            adc_nodes.append(node_of[bit])
    place = {node: index for index, node in enumerate(nodes)}

    def rank(node):
        return (place.get(node, len(place)), [int(part) if part.isdigit() else part
                                              for part in re.split(r"(\d+)", node)])
    adc_nodes.sort(key=rank)
    dac_nodes.sort(key=rank)

    used = {node.lower() for node in node_of.values()} | {supply.lower() for supply in SUPPLIES}
    digital = {node: unique(f"d_{node}", used) for node in adc_nodes + dac_nodes}
    instance_names = set()
    kept_lines = [cell_line(name, netlist, node_of, subckt_pins, instance_names) for name in sorted(kept)]
    counts = (len(kept), sum(subckt_transistors[netlist.cells[name][0]] for name in kept),
              len(moved), sum(subckt_transistors[netlist.cells[name][0]] for name in moved))
    core = core_verilog(f"{top}_core", moved, netlist, node_of, adc_nodes, dac_nodes)
    mixed = mixed_spice(top, nodes, kept_lines, adc_nodes, dac_nodes, digital, vvp, counts)
    summary = {"kept_cells": counts[0], "kept_transistors": counts[1], "moved_cells": counts[2],
               "moved_transistors": counts[3], "inputs": len(adc_nodes), "outputs": len(dac_nodes)}
    return core, mixed, summary


def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Split a kit-cell netlist into transistor cells and an Icarus d_cosim core.")
    parser.add_argument("--order", help="port order, comma-separated (default: declaration order)")
    parser.add_argument("--analog", default="", help="input ports driven by analog blocks, comma-separated")
    parser.add_argument("--kit", help="kit cells' SPICE library (default: under $PDK_ROOT)")
    parser.add_argument("netlist", help="Yosys JSON netlist")
    parser.add_argument("top")
    parser.add_argument("core", help="core Verilog to write")
    parser.add_argument("mixed", help="mixed SPICE subcircuit to write")
    parser.add_argument("vvp", help="compiled core as the mixed netlist names it")
    options = parser.parse_args(arguments)

    kit = options.kit or str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DEFAULT_KIT)
    try:
        subckt_pins, subckt_transistors = read_subckt_pins(kit)
        with open(options.netlist) as handle:
            design = json.load(handle)
        order = [name for name in options.order.split(",") if name] if options.order else None
        analog = [name for name in options.analog.split(",") if name]
        core, mixed, summary = partition(design, options.top, order, analog, subckt_pins, subckt_transistors,
                                         options.vvp)
    except (OSError, ValueError, PartitionError) as error:
        sys.exit(f"partition: {error}")
    Path(options.core).write_text(core)
    Path(options.mixed).write_text(mixed)
    print(f"partition: kept {summary['kept_cells']} cells, {summary['kept_transistors']} transistors; "
          f"moved {summary['moved_cells']} cells, {summary['moved_transistors']} transistors; "
          f"{summary['inputs']} bridges in, {summary['outputs']} out")


if __name__ == "__main__":
    main()
