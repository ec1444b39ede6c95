#!/usr/bin/env python3
"""Write a gate netlist of sky130_fd_sc_hd cells as a SPICE subcircuit.

The netlist is Yosys's or the flow's final one. Each instance takes its pin order
from the kit's own .subckt line. VPWR and VPB go to the logic supply, VGND and VNB
to ground. An output left unconnected (the flow's clock-load cells, the tie cell's
other output) gets a node of its own. --ports-from takes the subcircuit's port order
from another netlist of the same module, because the flow writes its ports sorted.
"""

import argparse
import os
import re
import sys

POWER_PINS = {"VPWR": "power", "VPB": "power", "VGND": "ground", "VNB": "ground"}
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM", "Z"}
KIT_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def read_kit_subckts(path):
    """Return {cell: [pins]} from the kit's SPICE library."""
    subckts = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [f for f in fields[2:] if "=" not in f]
            subckts[fields[1]] = pins
    return subckts


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def split_statements(text):
    """Split on semicolons outside escaped identifiers."""
    statements = []
    current = []
    index = 0
    while index < len(text):
        char = text[index]
        if char == "\\":
            end = index
            while end < len(text) and not text[end].isspace():
                end += 1
            current.append(text[index:end])
            index = end
            continue
        if char == ";":
            statements.append("".join(current).strip())
            current = []
        else:
            current.append(char)
        index += 1
    if "".join(current).strip():
        statements.append("".join(current).strip())
    return statements


IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
NET_REF = re.compile(r"^(" + IDENT + r")\s*(?:\[\s*(\d+)\s*\])?$")
INSTANCE = re.compile(r"^(" + IDENT + r")\s+(" + IDENT + r")\s*\((.*)\)$", re.S)
PIN = re.compile(r"\.\s*([A-Za-z_][A-Za-z0-9_]*)\s*\(\s*(.*?)\s*\)\s*(?:,|$)", re.S)
DECLARATION = re.compile(r"^(input|output|inout|wire)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*(.*)$", re.S)


def clean_ident(name):
    return name[1:] if name.startswith("\\") else name


def parse_net(expression):
    """Return a (name, bit) key for a connection, bit None for a scalar."""
    match = NET_REF.match(expression.strip())
    if not match:
        raise NetlistError(f"unsupported connection expression: {expression!r}")
    name = clean_ident(match.group(1))
    bit = int(match.group(2)) if match.group(2) is not None else None
    return name, bit


def parse_verilog(text, top):
    statements = split_statements(strip_comments(text))
    module_ports = None
    ranges = {}
    directions = {}
    instances = []
    aliases = []
    inside = False

    for statement in statements:
        statement = " ".join(statement.split())
        if not statement:
            continue
        if statement.startswith("module "):
            match = re.match(r"module\s+(" + IDENT + r")\s*\((.*)\)$", statement, re.S)
            if not match:
                raise NetlistError(f"cannot read module header: {statement[:80]}")
            inside = clean_ident(match.group(1)) == top
            if inside:
                module_ports = [clean_ident(p.strip()) for p in match.group(2).split(",") if p.strip()]
            continue
        if statement.startswith("endmodule"):
            rest = statement[len("endmodule"):].strip()
            inside = False
            if not rest:
                continue
            statement = rest
            if statement.startswith("module "):
                raise NetlistError("one module per netlist is expected after flattening")
        if not inside:
            continue

        declaration = DECLARATION.match(statement)
        if declaration:
            kind, msb, lsb, names = declaration.groups()
            for name in names.split(","):
                name = clean_ident(name.strip())
                if msb is not None:
                    ranges[name] = (int(msb), int(lsb))
                if kind != "wire":
                    directions[name] = kind
            continue

        if statement.startswith("assign "):
            match = re.match(r"assign\s+(.*?)\s*=\s*(.*)$", statement)
            aliases.append((parse_net(match.group(1)), parse_net(match.group(2))))
            continue

        match = INSTANCE.match(statement)
        if not match:
            raise NetlistError(f"unsupported statement: {statement[:80]}")
        cell, name, body = match.groups()
        pins = {}
        for pin, expression in PIN.findall(body):
            if not expression:
                continue
            pins[pin] = parse_net(expression)
        instances.append((clean_ident(cell), clean_ident(name), pins))

    if module_ports is None:
        raise NetlistError(f"module {top} not found")
    return module_ports, ranges, directions, instances, aliases


class NetNames:
    """Map Verilog nets to unique SPICE node names."""

    def __init__(self, ports, ranges):
        self.parent = {}
        self.fixed = {}
        for port in ports:
            if port in ranges:
                msb, lsb = ranges[port]
                for bit in range(min(msb, lsb), max(msb, lsb) + 1):
                    self.fixed[(port, bit)] = f"{port}{bit}"
            else:
                self.fixed[(port, None)] = port
        self.names = {}
        self.used = {name.lower() for name in self.fixed.values()}

    def find(self, key):
        while self.parent.get(key, key) != key:
            key = self.parent[key]
        return key

    def join(self, first, second):
        a, b = self.find(first), self.find(second)
        if a == b:
            return
        if a in self.fixed and b in self.fixed:
            raise NetlistError(f"ports {a} and {b} are shorted by an assign; run insbuf")
        if b in self.fixed:
            a, b = b, a
        self.parent[b] = a

    def node(self, key):
        root = self.find(key)
        if root in self.fixed:
            return self.fixed[root]
        if root not in self.names:
            name, bit = root
            base = re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_") or "n"
            if bit is not None:
                base = f"{base}_{bit}"
            candidate = "n" + base if base[0].isdigit() or base.startswith("_") else base
            suffix = 1
            unique = candidate
            while unique.lower() in self.used:
                suffix += 1
                unique = f"{candidate}_{suffix}"
            self.used.add(unique.lower())
            self.names[root] = unique
        return self.names[root]


def port_nodes(ports, ranges):
    nodes = []
    for port in ports:
        if port in ranges:
            msb, lsb = ranges[port]
            nodes += [f"{port}{bit}" for bit in range(min(msb, lsb), max(msb, lsb) + 1)]
        else:
            nodes.append(port)
    return nodes


def port_order(ports, ranges, directions, order_path, top):
    """The ports in the order of the same module in order_path, which must declare them alike."""
    with open(order_path) as handle:
        order, order_ranges, order_directions = parse_verilog(handle.read(), top)[:3]
    for name in sorted(set(ports) | set(order)):
        if name not in order:
            raise NetlistError(f"port {name} of the netlist is not a port in {order_path}")
        if name not in ports:
            raise NetlistError(f"port {name} in {order_path} is not a port of the netlist")
        if ranges.get(name) != order_ranges.get(name) or directions.get(name) != order_directions.get(name):
            raise NetlistError(f"port {name} is declared differently in {order_path}")
    return order


def convert(verilog_path, kit_path, top, power, ground, ports_from=None):
    kit = read_kit_subckts(kit_path)
    with open(verilog_path) as handle:
        ports, ranges, directions, instances, aliases = parse_verilog(handle.read(), top)
    order = port_order(ports, ranges, directions, ports_from, top) if ports_from else ports

    nets = NetNames(ports, ranges)
    for left, right in aliases:
        nets.join(left, right)

    lines = []
    for cell, name, pins in instances:
        if cell not in kit:
            raise NetlistError(f"{name}: cell {cell} is not in {kit_path}")
        kit_pins = kit[cell]
        unknown = set(pins) - set(kit_pins)
        if unknown:
            raise NetlistError(f"{name}: pins {sorted(unknown)} are not pins of {cell}")
        nodes = []
        for pin in kit_pins:
            if pin in POWER_PINS:
                nodes.append(power if POWER_PINS[pin] == "power" else ground)
            elif pin in pins:
                nodes.append(nets.node(pins[pin]))
            elif pin in OUTPUT_PINS:
                nodes.append(nets.node((f"unused_{name}_{pin}", None)))
            else:
                raise NetlistError(f"{name}: input {pin} of {cell} is not connected")
        instance = "X" + re.sub(r"[^A-Za-z0-9_]", "_", name).strip("_")
        lines.append(" ".join([instance] + nodes + [cell]))

    header = [
        f"* generated by scripts/verilog_to_spice.py from {verilog_path}, do not edit",
        f"* {top}: {len(instances)} sky130_fd_sc_hd instances, pins in the order of {os.path.basename(kit_path)}",
    ]
    if ports_from:
        header.append(f"* ports in the order of {ports_from}")
    header.append("")
    subckt = " ".join([".subckt", top] + port_nodes(order, ranges) + [power, ground])
    body = wrap(subckt) + lines + [f".ends {top}", ""]
    return "\n".join(header + body)


def wrap(line, width=100):
    words = line.split()
    out = [words[0]]
    for word in words[1:]:
        if len(out[-1]) + 1 + len(word) > width:
            out.append("+ " + word)
        else:
            out[-1] += " " + word
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--top", default="kumux_sequencer")
    parser.add_argument("--power", default="vddd")
    parser.add_argument("--ground", default="vss")
    parser.add_argument("--kit-spice", help="default: $PDK_ROOT/" + KIT_SPICE)
    parser.add_argument("--ports-from", help="a netlist of the same module whose port order the subcircuit takes")
    args = parser.parse_args()

    kit_path = args.kit_spice
    if kit_path is None:
        if "PDK_ROOT" not in os.environ:
            sys.exit("verilog_to_spice: PDK_ROOT is not set")
        kit_path = os.path.join(os.environ["PDK_ROOT"], KIT_SPICE)
    if not os.path.isfile(kit_path):
        sys.exit(f"verilog_to_spice: kit netlist not found: {kit_path}")

    try:
        text = convert(args.verilog, kit_path, args.top, args.power, args.ground, args.ports_from)
    except NetlistError as error:
        sys.exit(f"verilog_to_spice: {error}")

    with open(args.spice, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    main()
