#!/usr/bin/env python3
"""Write a Yosys JSON netlist of sg13g2 stdcells as a SPICE subcircuit.

Pins follow the kit's .subckt lines, not Yosys's order, and every net gets an
estimated wire load. --buffer PORT=CELL puts a kit buffer behind an input port and
moves every load of that port onto the buffer's output, as the flow's clock tree and
buffering will: the port then sees one buffer input instead of some thirty gates.
"""
import argparse
import json
import re
import sys

# Wire load estimate, short local routing in a small block
WIRE_BASE_F = 1.0e-15
WIRE_PER_SINK_F = 0.5e-15

POWER_PINS = {"VDD": "VDD", "VSS": "VSS"}


def kit_pin_orders(spice_path):
    orders = {}
    with open(spice_path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                orders[fields[1]] = fields[2:]
    return orders


def spice_name(name, width, index):
    base = name.upper()
    return f"{base}{index}" if width > 1 else base


def write_subckt(module_name, module, orders, port_order, out, buffers=None, library=None):
    buffers = buffers or {}
    library = library or {}

    def cell_direction(kind, pin):
        return library.get(kind, {}).get("ports", {}).get(pin, {}).get("direction")

    nets = {}
    port_names = []
    for name, port in module["ports"].items():
        width = len(port["bits"])
        for position, bit in enumerate(port["bits"]):
            index = position + port.get("offset", 0)
            label = spice_name(name, width, index)
            if isinstance(bit, str):
                raise SystemExit(f"port {label} is tied to constant {bit}; add a tie cell")
            nets.setdefault(bit, label)
            port_names.append((name, width, index, label))

    # Ports in the order the analog side instantiates them, buses MSB first
    ordered = []
    for name in port_order:
        if name not in module["ports"]:
            raise SystemExit(f"port {name} is not in module {module_name}")
        width = len(module["ports"][name]["bits"])
        labels = [entry[3] for entry in port_names if entry[0] == name]
        ordered.extend(reversed(labels) if width > 1 else labels)
    if set(port_order) != set(module["ports"]):
        raise SystemExit(f"--ports must list every port of {module_name}")

    for name, net in module["netnames"].items():
        if net.get("hide_name"):
            continue
        width = len(net["bits"])
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in nets:
                label = re.sub(r"[^A-Za-z0-9_]", "_", name)
                nets[bit] = f"{label}_{position + net.get('offset', 0)}" if width > 1 else label

    # Buffered input ports: their loads move to the buffer's output net
    moved = {}
    for name, cell_kind in buffers.items():
        port = module["ports"].get(name)
        if port is None or port["direction"] != "input" or len(port["bits"]) != 1:
            raise SystemExit(f"--buffer {name}: not a one-bit input port of {module_name}")
        if cell_kind not in orders or orders[cell_kind] != ["X", "A", "VDD", "VSS"]:
            raise SystemExit(f"--buffer {name}: {cell_kind} is not a kit buffer with pins X A VDD VSS")
        bit = port["bits"][0]
        moved[bit] = (nets[bit], f"{nets[bit]}_BUF", cell_kind)

    def net_of(bit):
        if isinstance(bit, str):
            raise SystemExit(f"constant {bit} reached a cell pin; run hilomap")
        if bit in moved:
            return moved[bit][1]
        return nets.setdefault(bit, f"n{bit}")

    sinks = {}
    used = {entry[3] for entry in port_names}
    lines = []
    for number, (instance, cell) in enumerate(sorted(module["cells"].items()), start=1):
        kind = cell["type"]
        if kind not in orders:
            raise SystemExit(f"cell {kind} of {instance} is not in the kit's SPICE")
        connections = {pin: net_of(bits[0]) for pin, bits in cell["connections"].items()}
        pins = []
        for pin in orders[kind]:
            if pin in POWER_PINS:
                pins.append(POWER_PINS[pin])
            elif pin in connections:
                pins.append(connections[pin])
                used.add(connections[pin])
                if cell["port_directions"].get(pin) == "input":
                    sinks[connections[pin]] = sinks.get(connections[pin], 0) + 1
            elif cell_direction(kind, pin) == "output":
                # The flow's clock tree leaves the outputs of its dummy loads open
                pins.append(f"open_{number}_{pin}")
            else:
                raise SystemExit(f"pin {pin} of {instance} ({kind}) is unconnected")
        lines.append(f"X{number} {' '.join(pins)} {kind}")
    for port_net, buffered, cell_kind in moved.values():
        lines.append(f"Xbuf_{port_net} {buffered} {port_net} VDD VSS {cell_kind}")
        used.update((port_net, buffered))
        sinks[port_net] = sinks.get(port_net, 0) + 1

    out.write(f".subckt {module_name} {' '.join(ordered)} VDD VSS\n")
    for line in lines:
        out.write(line + "\n")

    # Wire loads
    for net in sorted(used):
        load = WIRE_BASE_F + WIRE_PER_SINK_F * sinks.get(net, 0)
        out.write(f"Cwire_{net} {net} VSS {load:.3e}\n")
    out.write(f".ends {module_name}\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("json_netlist")
    parser.add_argument("kit_spice")
    parser.add_argument("output")
    parser.add_argument("--ports", required=True, help="port names in subcircuit order")
    parser.add_argument("--buffer", action="append", default=[], metavar="PORT=CELL",
                        help="drive an input port's loads through a kit buffer")
    parser.add_argument("--name", help="subcircuit name, the top module's by default")
    args = parser.parse_args()

    with open(args.json_netlist) as handle:
        design = json.load(handle)
    buffers = {}
    for entry in args.buffer:
        name, _, cell_kind = entry.partition("=")
        if not name or not cell_kind:
            sys.exit(f"--buffer {entry}: expected PORT=CELL")
        buffers[name] = cell_kind
    orders = kit_pin_orders(args.kit_spice)
    if not orders:
        sys.exit(f"no .subckt lines in {args.kit_spice}")

    tops = [name for name, module in design["modules"].items()
            if module.get("attributes", {}).get("top")]
    if len(tops) != 1:
        sys.exit(f"expected one top module, found {tops}")

    name = args.name or tops[0]
    with open(args.output, "w") as out:
        out.write(f"* {name} mapped to sg13g2 stdcells; generated by scripts/netlist_spice.py, do not edit\n")
        write_subckt(name, design["modules"][tops[0]], orders, args.ports.split(), out, buffers,
                     design["modules"])


if __name__ == "__main__":
    main()
