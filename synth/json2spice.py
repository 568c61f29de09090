# ----------------------------------------------------------------------------
# json2spice.py: Yosys JSON netlist to a kit-cell SPICE subcircuit
# ----------------------------------------------------------------------------
# usage: json2spice.py [--order PORT,PORT,...] NETLIST.json TOP OUTPUT.sp
#        [KIT_CELLS.spice]
# Bus bit i of port NAME becomes node NAME_i; VDD and VSS close the port list.
# --order fixes the port order and checks it names every port once.
# Instance pins follow the order of each kit .subckt line.
import json
import os
import re
import sys

# supply ports, last in the port list
SUPPLIES = ("VDD", "VSS")


def fail(message):
    sys.exit(f"json2spice: {message}")


# kit subcircuit pin orders and transistor counts
def read_subckt_pins(path):
    pins = {}
    transistors = {}
    current = None
    with open(path) as handle:
        lines = handle.read().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            current = words[1]
            pins[current] = [w for w in words[2:] if "=" not in w]
            transistors[current] = 0
        elif words and words[0].lower() == ".ends":
            current = None
        elif current and words and words[0][0] in "XxMm" and any(
                re.fullmatch(r"sg13_(lv|hv)_[np]mos", w) for w in words):
            multiplier = 1
            for word in words:
                if word.lower().startswith("m="):
                    multiplier = int(float(word[2:]))
            transistors[current] += multiplier
    return pins, transistors


# legal ngspice node names
def sanitise(name):
    name = name.lstrip("\\")
    name = re.sub(r"\[(\d+)\]", r"_\1", name)
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    name = re.sub(r"_+", "_", name).strip("_")
    if not name or not name[0].isalpha():
        name = "n" + name
    return name


# a cell's nodes in its kit subcircuit's pin order
def pin_nodes(cell_name, cell_type, connections, order, node_of):
    for pin in connections:
        if pin not in order:
            raise ValueError(f"cell {cell_name} ({cell_type}): pin {pin} not on its .subckt line")
    nodes = []
    for pin in order:
        if pin in SUPPLIES:
            nodes.append(pin)
            continue
        if pin not in connections:
            raise ValueError(f"cell {cell_name} ({cell_type}): pin {pin} unconnected")
        bits = connections[pin]
        if len(bits) != 1:
            raise ValueError(f"cell {cell_name} ({cell_type}): pin {pin} is {len(bits)} bits wide")
        bit = bits[0]
        if not isinstance(bit, int):
            raise ValueError(f"cell {cell_name} ({cell_type}): pin {pin} on constant {bit}; map it to a tie cell")
        if bit not in node_of:
            node_of[bit] = f"net{bit}"
        nodes.append(node_of[bit])
    return nodes


# internal nodes: public names first, then generated ones
def name_nets(netnames, node_of, used):
    for public in (True, False):
        for name, info in sorted(netnames.items()):
            if bool(info.get("hide_name", 0)) == public:
                continue
            bits = info["bits"]
            for index, bit in enumerate(bits):
                if not isinstance(bit, int) or bit in node_of:
                    continue
                base = sanitise(name) + (f"_{index}" if len(bits) > 1 else "")
                node, serial = base, 1
                while node in used:
                    node, serial = f"{base}_{serial}", serial + 1
                node_of[bit] = node
                used.add(node)


def main():
    arguments = sys.argv[1:]
    order = None
    if arguments[:1] == ["--order"]:
        if len(arguments) < 2:
            fail("--order needs a list")
        order = [name for name in arguments[1].split(",") if name]
        arguments = arguments[2:]
    if len(arguments) not in (3, 4):
        fail("usage: json2spice.py [--order PORT,...] NETLIST.json TOP OUTPUT.sp [KIT_CELLS.spice]")
    json_path, top, output = arguments[:3]
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = arguments[3] if len(arguments) == 4 else (
        f"{pdk_root}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    subckt_pins, subckt_transistors = read_subckt_pins(kit)
    with open(json_path) as handle:
        design = json.load(handle)
    if top not in design["modules"]:
        fail(f"module {top} not in {json_path}")
    module = design["modules"][top]

    # port nodes in declaration order
    ports = module["ports"]
    if order is not None:
        if sorted(order) != sorted(ports):
            fail(f"--order {sorted(order)} differs from the ports {sorted(ports)}")
    else:
        order = list(ports)
    node_of = {}
    port_nodes = []
    for port in order:
        bits = ports[port]["bits"]
        for index, bit in enumerate(bits):
            node = sanitise(port) + (f"_{index}" if len(bits) > 1 else "")
            if not isinstance(bit, int):
                fail(f"port {port} bit {index} is the constant {bit}")
            if bit in node_of:
                fail(f"port bit {node} is the same net as {node_of[bit]}")
            node_of[bit] = node
            port_nodes.append(node)
    for supply in SUPPLIES:
        if supply in port_nodes:
            fail(f"port {supply} clashes with a supply")
    used = set(port_nodes) | set(SUPPLIES)

    name_nets(module["netnames"], node_of, used)

    # instances in kit pin order
    lines = []
    instances = set()
    cell_count = 0
    transistor_count = 0
    for cell_name, cell in sorted(module["cells"].items()):
        cell_type = cell["type"]
        if cell_type not in subckt_pins:
            fail(f"cell {cell_name}: unknown kit cell {cell_type}")
        try:
            nodes = pin_nodes(cell_name, cell_type, cell["connections"], subckt_pins[cell_type], node_of)
        except ValueError as error:
            fail(str(error))
        instance, serial = "X" + sanitise(cell_name), 1
        while instance in instances:
            instance, serial = f"X{sanitise(cell_name)}_{serial}", serial + 1
        instances.add(instance)
        lines.append(f"{instance} {' '.join(nodes)} {cell_type}")
        cell_count += 1
        transistor_count += subckt_transistors[cell_type]

    # subcircuit
    with open(output, "w") as handle:
        handle.write(f"* {os.path.basename(output)}: {top} on kit standard cells\n")
        handle.write(f"* written by json2spice.py from {os.path.basename(json_path)}; "
                     f"{cell_count} cells, {transistor_count} transistors\n")
        handle.write(f".subckt {top}")
        width = len(top) + 8
        for node in port_nodes + list(SUPPLIES):
            if width + len(node) + 1 > 100:
                handle.write("\n+")
                width = 1
            handle.write(f" {node}")
            width += len(node) + 1
        handle.write("\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {top}\n")
    print(f"json2spice: {output}: {cell_count} cells, {transistor_count} transistors")


if __name__ == "__main__":
    main()
