#!/usr/bin/env python3
"""Write a transistor-level SPICE subcircuit from a Yosys structural Verilog netlist."""

import argparse
import os
import re
import sys

KIT = "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell"
DEFAULT_CELLS = os.path.join(KIT, "spice", "sg13g2_stdcell.spice")
DEFAULT_LIBERTY = os.path.join(KIT, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
SUPPLIES = {"VDD": "dvdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


# CELL LIBRARIES

def read_cell_pins(path):
    """Pin order of every .subckt in a SPICE library."""
    if not os.path.isfile(path):
        raise NetlistError(f"cell library not found: {path}")
    cells = {}
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins = [field for field in fields[2:] if "=" not in field]
            cells[fields[1]] = pins
    if not cells:
        raise NetlistError(f"no .subckt found in {path}")
    return cells


def read_cell_bodies(path):
    """Text of every .subckt in a SPICE library, from its .subckt line to its .ends."""
    bodies = {}
    current = None
    with open(path) as handle:
        for raw in handle:
            fields = raw.split()
            if fields and fields[0].lower() == ".subckt" and len(fields) >= 2:
                current = fields[1]
                bodies[current] = []
            if current is not None:
                bodies[current].append(raw.rstrip("\n"))
                if fields and fields[0].lower() == ".ends":
                    current = None
    return bodies


def read_output_pins(path):
    """Output pins of every cell in a Liberty file."""
    if not os.path.isfile(path):
        raise NetlistError(f"Liberty file not found: {path}")
    outputs = {}
    cell = None
    pin = None
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
            if match:
                cell = match.group(1)
                outputs.setdefault(cell, set())
                pin = None
                continue
            match = re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line)
            if match:
                pin = match.group(1)
                continue
            match = re.match(r"\s*direction\s*:\s*\"?(\w+)\"?", line)
            if match and cell and pin and match.group(1) in ("output", "inout"):
                outputs[cell].add(pin)
    return outputs


# VERILOG TOKENS

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[bBhHdDoO][0-9a-fA-FxXzZ_?]+|\d+)
  | (?P<ident>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<punct>[()\[\]{}.,;:=#])
""", re.VERBOSE | re.DOTALL)


def tokenize(text):
    tokens = []
    position = 0
    line = 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            snippet = text[position:position + 30].splitlines()[0]
            raise NetlistError(f"line {line}: cannot parse near '{snippet}'")
        kind = match.lastgroup
        value = match.group(kind)
        if kind == "escaped":
            tokens.append(("ident", value[1:], line))
        elif kind not in ("space", "comment"):
            tokens.append((kind, value, line))
        line += value.count("\n")
        position = match.end()
    return tokens


def split_statements(tokens):
    statements = []
    current = []
    for token in tokens:
        if token[0] == "ident" and token[1] == "endmodule" and not current:
            statements.append([token])
            continue
        current.append(token)
        if token[1] == ";" and token[0] == "punct":
            statements.append(current)
            current = []
    if current:
        raise NetlistError(f"line {current[0][2]}: statement not closed by ';'")
    return statements


# NETLIST MODEL

class Module:
    def __init__(self, name, ports, line):
        self.name = name
        self.ports = ports
        self.line = line
        self.ranges = {}       # name -> (msb, lsb) or None for a scalar
        self.directions = {}
        self.assigns = []      # (lhs bits, rhs bits, line)
        self.instances = []    # (cell, name, {pin: bits or []}, line)


def parse_int(token):
    kind, value, line = token
    if kind != "number" or "'" in value:
        raise NetlistError(f"line {line}: expected an index, got '{value}'")
    return int(value)


def parse_range(tokens, index):
    """[msb:lsb] at tokens[index]; returns (range, next index)."""
    if index < len(tokens) and tokens[index][1] == "[":
        if index + 4 >= len(tokens) or tokens[index + 2][1] != ":" or tokens[index + 4][1] != "]":
            raise NetlistError(f"line {tokens[index][2]}: malformed range")
        return (parse_int(tokens[index + 1]), parse_int(tokens[index + 3])), index + 5
    return None, index


def constant_bits(token):
    kind, value, line = token
    if "'" not in value:
        raise NetlistError(f"line {line}: bare number '{value}' used as a net")
    width_text, rest = value.split("'", 1)
    base = rest[0].lower()
    digits = rest[1:].replace("_", "").lower()
    if base == "b":
        bits = digits
    elif base == "h":
        bits = "".join("x" * 4 if digit in "xz?" else format(int(digit, 16), "04b") for digit in digits)
    else:
        raise NetlistError(f"line {line}: constant '{value}' in an unsupported base")
    width = int(width_text) if width_text else len(bits)
    bits = bits.rjust(width, "0")[-width:]
    return [("const", bit, line) for bit in bits]


def bus_bits(module, name, line):
    if name not in module.ranges:
        raise NetlistError(f"line {line}: net '{name}' is not declared")
    bounds = module.ranges[name]
    if bounds is None:
        return [("net", name, None)]
    msb, lsb = bounds
    step = -1 if msb >= lsb else 1
    return [("net", name, index) for index in range(msb, lsb + step, step)]


def parse_expression(module, tokens, index):
    """One net expression; returns (bits MSB first, next index)."""
    if index >= len(tokens):
        raise NetlistError("unexpected end of statement")
    kind, value, line = tokens[index]
    if value == "{" and kind == "punct":
        bits = []
        index += 1
        while True:
            part, index = parse_expression(module, tokens, index)
            bits.extend(part)
            if index >= len(tokens):
                raise NetlistError(f"line {line}: concatenation not closed")
            if tokens[index][1] == ",":
                index += 1
                continue
            if tokens[index][1] == "}":
                return bits, index + 1
            raise NetlistError(f"line {tokens[index][2]}: unexpected '{tokens[index][1]}' in concatenation")
    if kind == "number":
        return constant_bits(tokens[index]), index + 1
    if kind != "ident":
        raise NetlistError(f"line {line}: expected a net, got '{value}'")
    name = value
    index += 1
    if index < len(tokens) and tokens[index][1] == "[":
        if name not in module.ranges or module.ranges[name] is None:
            raise NetlistError(f"line {line}: '{name}' is not a declared bus")
        msb, lsb = module.ranges[name]
        low, high = min(msb, lsb), max(msb, lsb)
        first = parse_int(tokens[index + 1]) if index + 1 < len(tokens) else None
        if index + 2 < len(tokens) and tokens[index + 2][1] == "]":
            selected = [first]
            index += 3
        elif index + 4 < len(tokens) and tokens[index + 2][1] == ":" and tokens[index + 4][1] == "]":
            last = parse_int(tokens[index + 3])
            step = -1 if first >= last else 1
            selected = list(range(first, last + step, step))
            index += 5
        else:
            raise NetlistError(f"line {line}: malformed select on '{name}'")
        for bit in selected:
            if not low <= bit <= high:
                raise NetlistError(f"line {line}: {name}[{bit}] is outside [{msb}:{lsb}]")
        return [("net", name, bit) for bit in selected], index
    return bus_bits(module, name, line), index


def parse_verilog(text):
    statements = split_statements(tokenize(text))
    modules = []
    module = None
    for statement in statements:
        kind, keyword, line = statement[0]
        if kind != "ident":
            raise NetlistError(f"line {line}: cannot parse statement starting with '{keyword}'")

        if keyword == "module":
            if module is not None:
                raise NetlistError(f"line {line}: module inside module '{module.name}'")
            if len(statement) < 3 or statement[1][0] != "ident":
                raise NetlistError(f"line {line}: malformed module header")
            ports = []
            if statement[2][1] == "(":
                for token in statement[3:-1]:
                    if token[1] in (",", ")"):
                        continue
                    if token[0] != "ident" or token[1] in ("input", "output", "inout", "wire"):
                        raise NetlistError(f"line {token[2]}: only a plain port list is supported in the module header")
                    ports.append(token[1])
            module = Module(statement[1][1], ports, line)
            continue

        if keyword == "endmodule":
            if module is None:
                raise NetlistError(f"line {line}: endmodule without module")
            modules.append(module)
            module = None
            continue

        if module is None:
            raise NetlistError(f"line {line}: '{keyword}' outside a module")

        if keyword in ("input", "output", "inout", "wire"):
            index = 1
            if index < len(statement) and statement[index][1] == "wire":
                index += 1
            bounds, index = parse_range(statement, index)
            names = [token for token in statement[index:-1] if token[1] != ","]
            if not names or any(token[0] != "ident" for token in names):
                raise NetlistError(f"line {line}: malformed '{keyword}' declaration")
            for _, name, _ in names:
                if name in module.ranges and module.ranges[name] != bounds:
                    raise NetlistError(f"line {line}: '{name}' declared with two widths")
                module.ranges[name] = bounds
                if keyword != "wire":
                    module.directions[name] = keyword
            continue

        if keyword == "assign":
            equals = [position for position, token in enumerate(statement) if token[1] == "="]
            if len(equals) != 1:
                raise NetlistError(f"line {line}: malformed assign")
            lhs, end = parse_expression(module, statement[:equals[0]], 1)
            if end != equals[0]:
                raise NetlistError(f"line {line}: malformed left side of assign")
            rhs, end = parse_expression(module, statement, equals[0] + 1)
            if end != len(statement) - 1:
                raise NetlistError(f"line {line}: assign right side is not a plain net expression")
            if len(lhs) != len(rhs):
                raise NetlistError(f"line {line}: assign of {len(rhs)} bits to {len(lhs)} bits")
            module.assigns.append((lhs, rhs, line))
            continue

        if keyword in ("reg", "always", "initial", "parameter", "localparam", "supply0", "supply1", "tri", "defparam"):
            raise NetlistError(f"line {line}: '{keyword}' is not structural netlist")

        # CELL INSTANCE
        if len(statement) < 4 or statement[1][0] != "ident" or statement[2][1] != "(":
            if len(statement) > 1 and statement[1][1] == "#":
                raise NetlistError(f"line {line}: parameterised instance of '{keyword}' is not supported")
            raise NetlistError(f"line {line}: cannot parse statement starting with '{keyword}'")
        cell, name = keyword, statement[1][1]
        connections = {}
        index = 3
        while index < len(statement) and statement[index][1] != ")":
            if connections:
                if statement[index][1] != ",":
                    raise NetlistError(f"line {statement[index][2]}: expected ',' between connections of '{name}'")
                index += 1
            if index >= len(statement) or statement[index][1] != "." or index + 2 >= len(statement) or statement[index + 2][1] != "(":
                raise NetlistError(f"line {statement[index][2]}: instance '{name}' must use named connections")
            pin = statement[index + 1][1]
            index += 3
            if statement[index][1] == ")":
                bits = []
            else:
                bits, index = parse_expression(module, statement, index)
                if index >= len(statement) or statement[index][1] != ")":
                    raise NetlistError(f"line {line}: malformed connection of pin {pin} on '{name}'")
            if pin in connections:
                raise NetlistError(f"line {line}: pin {pin} of '{name}' connected twice")
            connections[pin] = bits
            index += 1
        if index + 2 != len(statement):
            raise NetlistError(f"line {line}: trailing text after instance '{name}'")
        module.instances.append((cell, name, connections, line))

    if module is not None:
        raise NetlistError(f"module '{module.name}' has no endmodule")
    return modules


# NET NAMES

class Nets:
    """Union of net bits joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        while self.parent[bit] != bit:
            self.parent[bit] = self.parent[self.parent[bit]]
            bit = self.parent[bit]
        return bit

    def join(self, first, second, ports):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in ports and second in ports:
            raise NetlistError(f"assign joins two ports ({spice_label(first)} and {spice_label(second)}), "
                               "which a subcircuit cannot express")
        if second in ports:
            first, second = second, first
        self.parent[second] = first


def spice_label(bit):
    _, name, index = bit
    match = re.fullmatch(r"(.*)\[(\d+)\]", name)
    if index is None and match:
        name, index = match.group(1), int(match.group(2))
    label = re.sub(r"[^A-Za-z0-9_]", "_", name)
    if index is not None:
        label += str(index)
    if not re.match(r"[A-Za-z_]", label):
        label = "n" + label
    return label


def port_bits(module):
    bits = []
    for name in module.ports:
        if name not in module.directions:
            raise NetlistError(f"port '{name}' has no direction")
        if module.directions[name] == "inout":
            raise NetlistError(f"inout port '{name}' is not supported")
        bounds = module.ranges[name]
        if bounds is None:
            bits.append(("net", name, None))
        else:
            for index in range(min(bounds), max(bounds) + 1):
                bits.append(("net", name, index))
    return bits


# CONVERSION

def convert(text, cells, outputs, source_name, supplies=SUPPLIES, bodies=None):
    modules = parse_verilog(text)
    if len(modules) != 1:
        raise NetlistError(f"expected exactly one module, found {len(modules)}")
    module = modules[0]

    ports = port_bits(module)
    port_set = set(ports)
    nets = Nets()
    for lhs, rhs, line in module.assigns:
        for target, source in zip(lhs, rhs):
            if target[0] == "const":
                raise NetlistError(f"line {line}: assign to a constant")
            if source[0] == "const":
                raise NetlistError(f"line {line}: assign of constant {source[1]} to {spice_label(target)}; "
                                   "map constants to tie cells in synthesis")
            nets.join(target, source, port_set)

    taken = {}
    for supply in supplies.values():
        taken[supply.lower()] = None
    labels = {}

    def label(bit):
        root = nets.find(bit)
        if root in labels:
            return labels[root]
        name = spice_label(root)
        candidate = name
        serial = 1
        while candidate.lower() in taken:
            if root in port_set:
                raise NetlistError(f"port name '{name}' collides with another net")
            candidate = f"{name}_{serial}"
            serial += 1
        taken[candidate.lower()] = root
        labels[root] = candidate
        return candidate

    header = [label(bit) for bit in ports] + list(supplies.values())

    lines = []
    instance_names = set()
    unconnected = 0
    for cell, name, connections, line in module.instances:
        if cell not in cells:
            raise NetlistError(f"line {line}: unknown cell '{cell}' (instance '{name}')")
        order = cells[cell]
        for pin in connections:
            if pin not in order or pin in supplies:
                raise NetlistError(f"line {line}: cell '{cell}' has no signal pin '{pin}' (instance '{name}')")
        nodes = []
        for pin in order:
            if pin in supplies:
                nodes.append(supplies[pin])
                continue
            bits = connections.get(pin)
            if not bits:
                if pin in outputs.get(cell, set()):
                    unconnected += 1
                    nodes.append(label(("unconnected", f"unconnected_{unconnected}", None)))
                    continue
                raise NetlistError(f"line {line}: input pin {pin} of '{name}' ({cell}) is not connected")
            if len(bits) != 1:
                raise NetlistError(f"line {line}: pin {pin} of '{name}' gets {len(bits)} bits")
            bit = bits[0]
            if bit[0] == "const":
                raise NetlistError(f"line {line}: pin {pin} of '{name}' is tied to raw constant "
                                   f"{bit[1]}; map constants to tie cells in synthesis")
            nodes.append(label(bit))
        instance = "x" + re.sub(r"[^A-Za-z0-9_]", "_", name).lstrip("_")
        base = instance
        serial = 1
        while instance.lower() in instance_names:
            instance = f"{base}_{serial}"
            serial += 1
        instance_names.add(instance.lower())
        lines.append(" ".join([instance] + nodes + [cell]))

    if not lines:
        raise NetlistError(f"module '{module.name}' has no cell instances")

    output = [f"* Generated by scripts/verilog_to_spice.py from the Yosys netlist {source_name}",
              wrap(".subckt " + module.name + " " + " ".join(header))]
    if bodies is not None:
        # The kit cells are nested in the encoder's own scope, so the netlist stands
        # alone and its copies cannot clash with cells that other blocks pull in.
        for cell in sorted({entry.split()[-1] for entry in lines}):
            if cell not in bodies:
                raise NetlistError(f"no subckt text for cell '{cell}' in the cell library")
            output.extend(bodies[cell])
    output.extend(wrap(entry) for entry in lines)
    output.append(f".ends {module.name}")
    return "\n".join(output) + "\n"


def wrap(line, width=100):
    words = line.split()
    rows = [words[0]]
    for word in words[1:]:
        if len(rows[-1]) + 1 + len(word) > width:
            rows.append("+ " + word)
        else:
            rows[-1] += " " + word
    return "\n".join(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", default=DEFAULT_CELLS, help="SPICE library giving the pin order")
    parser.add_argument("--liberty", default=DEFAULT_LIBERTY, help="Liberty file giving the output pins")
    parser.add_argument("--no-embed", action="store_true", help="leave the kit cells out of the netlist")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.verilog) as handle:
            text = handle.read()
        bodies = None if arguments.no_embed else read_cell_bodies(arguments.cells)
        result = convert(text, read_cell_pins(arguments.cells), read_output_pins(arguments.liberty),
                         arguments.verilog, bodies=bodies)
    except (NetlistError, OSError) as error:
        print(f"verilog_to_spice: {arguments.verilog}: {error}", file=sys.stderr)
        return 1
    with open(arguments.spice, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
