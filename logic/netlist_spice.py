#!/usr/bin/env python3
"""Turn Yosys's gate-level Verilog of one module into a SPICE subcircuit of the kit's standard cells.

A module of the same netlist that the top instantiates becomes a subcircuit of its own.
Modules named with --switched get their VDD from the top's extra port vdds.
"""

import argparse
import os
import re
import sys

CELL_LIBRARY = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SUPPLIES = {"VDD": "vddd", "VSS": "vssd"}
SWITCHED_SUPPLY = "vdds"

# wire load estimate for a small placed block, in fF: a base per net and a share per pin
WIRE_BASE_FF = 1.0
WIRE_PER_PIN_FF = 0.5

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bdhoBDHO][0-9a-fA-FxXzZ_]+|\d+|\S")


class NetlistError(Exception):
    pass


def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE library, continuation lines included."""
    pins = {}
    lines = open(path).read().splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.lower().startswith(".subckt"):
            words = line.split()[1:]
            while index + 1 < len(lines) and lines[index + 1].startswith("+"):
                index += 1
                words += lines[index][1:].split()
            pins[words[0]] = [word for word in words[1:] if "=" not in word]
        index += 1
    return pins


def statements(text):
    """Statements of the Verilog text as token lists, comments removed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = TOKEN.findall(text)
    statement = []
    for token in tokens:
        if token in (";", "endmodule"):
            if statement or token == "endmodule":
                yield statement + ([token] if token == "endmodule" else [])
            statement = []
        else:
            statement.append(token)
    if statement:
        raise NetlistError(f"unterminated statement: {' '.join(statement[:8])}")


def name_of(token):
    return token[1:] if token.startswith("\\") else token


class Module:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.directions = {}
        self.ranges = {}
        self.instances = []
        self.aliases = []

    def bits(self, name):
        """Bit names of a declared signal, lowest index first."""
        if name not in self.ranges:
            return [name]
        high, low = self.ranges[name]
        step = 1 if high >= low else -1
        return [f"{name}[{index}]" for index in range(low, high + step, step)]


def parse_range(tokens, at):
    """A [high:low] range at tokens[at], returned with the index after it."""
    if at < len(tokens) and tokens[at] == "[":
        if tokens[at + 2] != ":" or tokens[at + 4] != "]":
            raise NetlistError(f"unsupported range: {' '.join(tokens[at:at + 5])}")
        return (int(tokens[at + 1]), int(tokens[at + 3])), at + 5
    return None, at


def parse_expression(module, tokens):
    """Bits of a connection expression: a name, a bit-select, a constant or a concatenation, high bit first."""
    if not tokens:
        return []
    if tokens[0] == "{":
        if tokens[-1] != "}":
            raise NetlistError(f"unsupported concatenation: {' '.join(tokens)}")
        bits, part = [], []
        for token in tokens[1:-1] + [","]:
            if token == ",":
                bits += parse_expression(module, part)
                part = []
            else:
                part.append(token)
        return bits
    if re.fullmatch(r"\d+'[bB][01xXzZ_]+", tokens[0]) and len(tokens) == 1:
        digits = tokens[0].split("'")[1][1:].replace("_", "")
        width = int(tokens[0].split("'")[0])
        digits = digits.rjust(width, "0")[-width:]
        return [f"1'b{digit}" for digit in digits]
    name = name_of(tokens[0])
    if len(tokens) == 1:
        return list(reversed(module.bits(name)))
    if len(tokens) == 4 and tokens[1] == "[" and tokens[3] == "]":
        return [f"{name}[{int(tokens[2])}]"]
    if len(tokens) == 6 and tokens[1] == "[" and tokens[3] == ":" and tokens[5] == "]":
        high, low = int(tokens[2]), int(tokens[4])
        step = -1 if high >= low else 1
        return [f"{name}[{index}]" for index in range(high, low + step, step)]
    raise NetlistError(f"unsupported expression: {' '.join(tokens)}")


def parse_modules(text):
    modules = {}
    module = None
    for statement in statements(text):
        keyword = statement[0]
        if keyword == "module":
            name = name_of(statement[1])
            ports = [name_of(token) for token in statement[3:-1] if token != ","] if len(statement) > 2 else []
            module = Module(name, ports)
            modules[name] = module
        elif keyword == "endmodule":
            if len(statement) > 1:
                raise NetlistError(f"text before endmodule: {' '.join(statement[:8])}")
            module = None
        elif module is None:
            raise NetlistError(f"statement outside a module: {' '.join(statement[:8])}")
        elif keyword in ("input", "output", "inout", "wire"):
            width, at = parse_range(statement, 1)
            for token in statement[at:]:
                if token == ",":
                    continue
                name = name_of(token)
                if width:
                    module.ranges[name] = width
                if keyword != "wire":
                    module.directions[name] = keyword
        elif keyword == "assign":
            equal = statement.index("=")
            left = parse_expression(module, statement[1:equal])
            right = parse_expression(module, statement[equal + 1:])
            if len(left) != len(right):
                raise NetlistError(f"assign of unequal widths: {' '.join(statement)}")
            module.aliases += list(zip(left, right))
        else:
            cell, instance = keyword, name_of(statement[1])
            if statement[2] != "(" or statement[-1] != ")":
                raise NetlistError(f"unsupported statement: {' '.join(statement[:8])}")
            connections = {}
            body = statement[3:-1]
            at = 0
            while at < len(body):
                if body[at] == ",":
                    at += 1
                    continue
                if body[at] != "." or body[at + 2] != "(":
                    raise NetlistError(f"{instance}: only named connections are supported")
                pin = body[at + 1]
                depth, end = 1, at + 3
                while depth:
                    depth += {"(": 1, ")": -1}.get(body[end], 0)
                    end += 1
                connections[pin] = parse_expression(module, body[at + 3:end - 1])
                at = end
            module.instances.append((cell, instance, connections))
    return modules


def parse(text, top):
    modules = parse_modules(text)
    if top not in modules:
        raise NetlistError(f"no module {top} in the netlist")
    return modules[top]


def reorder_ports(module, reference):
    """Give the module the port order of the reference, which must have the same ports and widths."""
    if sorted(module.ports) != sorted(reference.ports):
        raise NetlistError(f"{module.name}: ports differ from the reference netlist")
    for port in reference.ports:
        if module.bits(port) != reference.bits(port):
            raise NetlistError(f"{module.name}.{port}: width differs from the reference netlist")
    module.ports = list(reference.ports)


def spice_name(bit):
    return re.sub(r"[^A-Za-z0-9_]", "_", bit.replace("[", "_").replace("]", ""))


def convert(module, cell_pins, source, modules=None, switched=()):
    """The module as a subcircuit, preceded by one for each module of the netlist it instantiates."""
    modules = modules or {}
    children = []
    for cell, instance, _ in module.instances:
        if cell in modules and cell not in children:
            if modules[cell].instances and any(child in modules for child, _, _ in modules[cell].instances):
                raise NetlistError(f"{instance}: only one level of modules is supported")
            children.append(cell)
    unknown = set(switched) - set(children)
    if unknown:
        raise NetlistError(f"switched module {', '.join(sorted(unknown))} is not instantiated in {module.name}")
    texts = [convert_module(modules[child], cell_pins, source, {}, ()) for child in children]
    texts.append(convert_module(module, cell_pins, source, {child: modules[child] for child in children}, switched))
    return "\n".join(texts)


def convert_module(module, cell_pins, source, children, switched):
    port_bits = [bit for port in module.ports for bit in module.bits(port)]
    supplies = list(SUPPLIES.values()) + ([SWITCHED_SUPPLY] if switched else [])

    # Merge nets joined by assign
    parent = {}

    def find(bit):
        while parent.get(bit, bit) != bit:
            bit = parent[bit]
        return bit

    for left, right in module.aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in port_bits and right in port_bits:
            raise NetlistError(f"ports {left} and {right} are joined; run insbuf before writing the netlist")
        if left in port_bits or right.startswith("1'b"):
            left, right = right, left
        parent[left] = right

    names = {}
    used = set()

    def net(bit):
        bit = find(bit)
        if bit.startswith("1'b"):
            raise NetlistError(f"constant {bit} in the netlist; map constants to tie cells first")
        if bit not in names:
            name = spice_name(bit)
            while name.lower() in used and bit not in port_bits:
                name += "_"
            if name.lower() in used:
                raise NetlistError(f"two ports map to the SPICE name {name}")
            names[bit] = name
            used.add(name.lower())
        return names[bit]

    for bit in port_bits:
        net(bit)
    for supply in supplies:
        if supply in used:
            raise NetlistError(f"a signal is already named {supply}")
        used.add(supply)

    lines = [f"* {module.name}: standard cells, converted from {source}", "",
             ".subckt " + " ".join([module.name] + [names[bit] for bit in port_bits] + supplies)]
    pins = {}
    for cell, instance, connections in module.instances:
        nodes = []
        if cell in children:
            child = children[cell]
            unknown = set(connections) - set(child.ports)
            if unknown:
                raise NetlistError(f"{instance}: {cell} has no port {', '.join(sorted(unknown))}")
            for port in child.ports:
                width = len(child.bits(port))
                bits = list(reversed(connections.get(port) or []))
                if not bits:
                    bits = [f"open_{spice_name(instance)}_{spice_name(bit)}" for bit in child.bits(port)]
                if len(bits) != width:
                    raise NetlistError(f"{instance}.{port}: {len(bits)} bits for a port of {width}")
                nodes += [net(bit) for bit in bits]
            nodes += [SWITCHED_SUPPLY if cell in switched else SUPPLIES["VDD"], SUPPLIES["VSS"]]
        else:
            if cell not in cell_pins:
                raise NetlistError(f"{instance}: cell {cell} is not in the SPICE library")
            unknown = set(connections) - set(cell_pins[cell])
            if unknown:
                raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
            for pin in cell_pins[cell]:
                if pin in SUPPLIES:
                    nodes.append(SUPPLIES[pin])
                    continue
                bits = connections.get(pin) or []
                if len(bits) > 1:
                    raise NetlistError(f"{instance}.{pin}: a cell pin takes one bit")
                nodes.append(net(bits[0] if bits else f"open_{spice_name(instance)}_{pin}"))
        lines.append(f"x{spice_name(instance)} " + " ".join(nodes) + f" {cell}")
        for node in nodes:
            pins[node] = pins.get(node, 0) + 1

    lines.append("* wire load estimate")
    for bit in port_bits:
        pins[names[bit]] = pins.get(names[bit], 0) + 1
    for node, count in pins.items():
        if node not in supplies:
            lines.append(f"cw_{node} {node} vssd {WIRE_BASE_FF + WIRE_PER_PIN_FF * count:g}f")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="gate-level Verilog written by Yosys")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="polstep_dec")
    parser.add_argument("--cells", default=os.path.expandvars(CELL_LIBRARY), help="the kit's SPICE cell library")
    parser.add_argument("--ports-like", metavar="NETLIST",
                        help="a netlist whose top module gives the port order (the flow's writer reorders them)")
    parser.add_argument("--switched", action="append", default=[], metavar="MODULE",
                        help=f"a module of the netlist whose VDD is the top's port {SWITCHED_SUPPLY}")
    arguments = parser.parse_args(argv)
    try:
        if "$" in arguments.cells:
            raise NetlistError("PDK_ROOT is not set")
        modules = parse_modules(open(arguments.netlist).read())
        if arguments.top not in modules:
            raise NetlistError(f"no module {arguments.top} in the netlist")
        if arguments.ports_like:
            reorder_ports(modules[arguments.top], parse(open(arguments.ports_like).read(), arguments.top))
        text = convert(modules[arguments.top], read_cell_pins(arguments.cells), arguments.netlist,
                       modules, arguments.switched)
    except (NetlistError, OSError, IndexError, ValueError) as error:
        print(f"netlist_spice: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as output:
        output.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
