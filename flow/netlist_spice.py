#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

TOP = "offset_cal"
PORTS = ["clk", "rst_n", "en", "cal_req", "cmp", "pwr_en", "fc", "cmp_clk", "half",
         "code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]", "ready"]
SUPPLIES = {"VDD": "dvdd", "VSS": "vss"}

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<constant>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+)
  | (?P<number>\d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[(),;.\[\]:=])
""", re.VERBOSE)


class NetlistError(Exception):
    pass


def library_cells(path):
    """Port order of every subcircuit in the cell library, and whether it holds devices."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    cells = {}
    current = None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1]
            cells[current] = {"ports": [word for word in words[2:] if "=" not in word], "devices": 0}
        elif keyword == ".ends":
            current = None
        elif current is not None:
            cells[current]["devices"] += 1
    if not cells:
        raise NetlistError(f"{path}: no subcircuits")
    return cells


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    position = 0
    line = 1
    result = []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise NetlistError(f"line {line}: cannot parse {text[position:position + 20]!r}")
        kind = match.lastgroup
        value = match.group()
        if kind != "space":
            result.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return result


class Parser:
    def __init__(self, text):
        self.items = tokens(text)
        self.index = 0

    def peek(self):
        if self.index >= len(self.items):
            raise NetlistError("unexpected end of netlist")
        return self.items[self.index]

    def take(self, expected=None):
        kind, value, line = self.peek()
        if expected is not None and value != expected:
            raise NetlistError(f"line {line}: expected {expected!r}, found {value!r}")
        self.index += 1
        return kind, value, line

    def identifier(self):
        kind, value, line = self.take()
        if kind == "escaped":
            return value[1:]
        if kind != "name":
            raise NetlistError(f"line {line}: expected a name, found {value!r}")
        return value

    def integer(self):
        kind, value, line = self.take()
        if kind != "number":
            raise NetlistError(f"line {line}: expected a number, found {value!r}")
        return int(value)

    def bit_range(self):
        if self.peek()[1] != "[":
            return None
        self.take("[")
        high = self.integer()
        self.take(":")
        low = self.integer()
        self.take("]")
        return high, low

    def names(self):
        result = [self.identifier()]
        while self.peek()[1] == ",":
            self.take(",")
            result.append(self.identifier())
        self.take(";")
        return result

    def net(self):
        """One connection: a scalar, a bus bit or nothing."""
        kind, value, line = self.peek()
        if value == ")":
            return None
        if kind == "constant":
            raise NetlistError(f"line {line}: constant {value} on a cell pin")
        # an escaped name keeps its backslash here, so it never meets a bus bit of the same spelling
        name = value if kind == "escaped" else self.identifier()
        if kind == "escaped":
            self.take()
        if self.peek()[1] == "[":
            self.take("[")
            bit = self.integer()
            self.take("]")
            name = f"{name}[{bit}]"
        return name

    def module(self):
        self.take("module")
        module = {"name": self.identifier(), "ports": [], "instances": []}
        self.take("(")
        self.identifier()
        while self.peek()[1] == ",":
            self.take(",")
            self.identifier()
        self.take(")")
        self.take(";")

        while True:
            kind, value, line = self.peek()
            if value == "endmodule":
                self.take()
                return module
            if value in ("input", "output", "inout"):
                self.take()
                width = self.bit_range()
                for name in self.names():
                    bits = [name] if width is None else [f"{name}[{bit}]" for bit in range(min(width), max(width) + 1)]
                    module["ports"].extend(bits)
            elif value == "wire":
                self.take()
                self.bit_range()
                self.names()
            elif kind in ("name", "escaped") and value not in ("assign", "module"):
                module["instances"].append(self.instance())
            else:
                raise NetlistError(f"line {line}: unsupported statement {value!r}")

    def instance(self):
        cell_line = self.peek()[2]
        cell = self.identifier()
        name = self.identifier()
        self.take("(")
        pins = {}
        while self.peek()[1] != ")":
            self.take(".")
            pin = self.identifier()
            self.take("(")
            if pin in pins:
                raise NetlistError(f"line {cell_line}: pin {pin} of {name} connected twice")
            pins[pin] = self.net()
            self.take(")")
            if self.peek()[1] == ",":
                self.take(",")
            elif self.peek()[1] != ")":
                kind, value, line = self.peek()
                raise NetlistError(f"line {line}: expected ',' or ')', found {value!r}")
        self.take(")")
        self.take(";")
        return {"cell": cell, "name": name, "pins": pins, "line": cell_line}


def parse(text):
    parser = Parser(text)
    modules = []
    while parser.index < len(parser.items):
        modules.append(parser.module())
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    return modules[0]


class Names:
    """SPICE node and instance names, unique without regard to case."""

    def __init__(self, reserved):
        self.taken = {name.lower() for name in reserved}
        self.assigned = {}

    def get(self, verilog):
        if verilog not in self.assigned:
            base = re.sub(r"[^A-Za-z0-9_]", "_", verilog).strip("_")
            # a node such as 000 could be read as ground, so every name starts with a letter
            if not base[:1].isalpha():
                base = "n" + base
            candidate = base
            suffix = 1
            while candidate.lower() in self.taken:
                candidate = f"{base}_{suffix}"
                suffix += 1
            self.taken.add(candidate.lower())
            self.assigned[verilog] = candidate
        return self.assigned[verilog]


def port_node(port):
    return re.sub(r"\[(\d+)\]$", r"\1", port)


def convert(verilog_text, cells, source_name):
    module = parse(verilog_text)
    if module["name"] != TOP:
        raise NetlistError(f"module is {module['name']}, expected {TOP}")
    signal_ports = [port for port in module["ports"] if port not in SUPPLIES]
    if sorted(signal_ports) != sorted(PORTS):
        raise NetlistError(f"ports {sorted(signal_ports)} differ from {sorted(PORTS)}")

    nodes = {port: port_node(port) for port in PORTS}
    nodes.update(SUPPLIES)
    nets = Names(list(nodes.values()))
    instances = Names([])

    lines = []
    left_out = {}
    for instance in module["instances"]:
        cell = cells.get(instance["cell"])
        if cell is None:
            raise NetlistError(f"line {instance['line']}: cell {instance['cell']} is not in the library")
        if cell["devices"] == 0:
            left_out[instance["cell"]] = left_out.get(instance["cell"], 0) + 1
            continue

        pins = dict(instance["pins"])
        for pin in SUPPLIES:
            if pin in cell["ports"] and pin not in pins:
                pins[pin] = pin
        unknown = sorted(set(pins) - set(cell["ports"]))
        if unknown:
            raise NetlistError(f"line {instance['line']}: {instance['cell']} has no pin {', '.join(unknown)}")
        missing = [pin for pin in cell["ports"] if pin not in pins]
        if missing:
            raise NetlistError(f"line {instance['line']}: {instance['name']} leaves {', '.join(missing)} out")

        connections = []
        for pin in cell["ports"]:
            net = pins[pin]
            if net is None:
                connections.append(nets.get(f"nc.{instance['name']}.{pin}"))
            elif net in nodes:
                connections.append(nodes[net])
            else:
                connections.append(nets.get(net))
        lines.append(f"x{instances.get(instance['name'])} {' '.join(connections)} {instance['cell']}")

    if not lines:
        raise NetlistError("no cells with devices")

    header = [f"* generated by flow/netlist_spice.py from the flow's routed netlist {source_name}; do not edit by hand"]
    for cell, count in sorted(left_out.items()):
        header.append(f"* {count} {cell} left out, the cell holds no devices")
    ports = " ".join([port_node(port) for port in PORTS] + list(SUPPLIES.values()))
    return "\n".join(header + [f".subckt {TOP} {ports}"] + lines + [f".ends {TOP}", ""])


def main():
    parser = argparse.ArgumentParser(description="write the routed calibration logic as a SPICE subcircuit on the kit's standard cells")
    parser.add_argument("verilog", help="routed verilog netlist")
    parser.add_argument("library", help="the kit's standard cell spice file")
    parser.add_argument("output", help="spice file to write")
    args = parser.parse_args()

    try:
        cells = library_cells(args.library)
        text = convert(Path(args.verilog).read_text(), cells, Path(args.verilog).name)
    except (NetlistError, OSError) as error:
        print(f"netlist_spice: {args.verilog}: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
