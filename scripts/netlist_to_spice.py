#!/usr/bin/env python3
"""Types a flat Yosys netlist of sky130_fd_sc_hd cells out as one SPICE subcircuit of kit cells."""
import argparse
import os
import re
import sys
import tomllib

KIT_PREFIX = "sky130_fd_sc_hd__"
TIE_CELL = "sky130_fd_sc_hd__conb_1"
SUPPLY_PINS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
SUBCIRCUIT_SUPPLIES = ["VDD", "VSS"]


class NetlistError(Exception):
    pass


# kit pin orders

def default_kit_spice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NetlistError("PDK_ROOT is not set and no --cells file was given")
    return os.path.join(root, "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def read_kit_pins(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read kit cells {path}: {error.strerror}")
    pins = {}
    for line in text.replace("\n+", " ").splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            pins[fields[1]] = fields[2:]
    if not pins:
        raise NetlistError(f"no .subckt in kit cells {path}")
    return pins


def read_extracted(path):
    """Kit cells that a signoff configuration simulates as extracted from the kit's layout."""
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise NetlistError(f"cannot read configuration {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise NetlistError(f"configuration {path} is not TOML: {error}")
    cells = config.get("cell", [])
    if not isinstance(cells, list):
        raise NetlistError(f"configuration {path}: cell is not a list of tables")
    return {cell.get("name") for cell in cells
            if isinstance(cell, dict) and str(cell.get("name", "")).startswith(KIT_PREFIX)
            and cell.get("parasitics") in ("c", "rc")}


def kit_cells_in(text):
    """Kit cells instantiated in SPICE text: the last word of each X line, continuation lines joined."""
    cells = set()
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            if len(words) < 2:
                raise NetlistError(f"instance line {line.strip()!r} names no subcircuit")
            if words[-1].startswith(KIT_PREFIX):
                cells.add(words[-1])
    return cells


def check_extracted(text, extracted, config):
    """The kit cells of a typed-out subcircuit must all be simulated as extracted."""
    missing = sorted(kit_cells_in(text) - extracted)
    if missing:
        raise NetlistError(f"{', '.join(missing)} not listed in {config} with parasitics, "
                           "so it would be simulated without junction areas or wiring")


# Verilog tokens

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<escaped>\\\S+)
  | (?P<number>\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+ | \d+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<symbol>[()\[\]{},;.:=])
  | (?P<operator>[~&|^!?+\-*/%<>#@])
""", re.VERBOSE)


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            line = text.count("\n", 0, position) + 1
            raise NetlistError(f"line {line}: cannot read {text[position:position + 20]!r}")
        position = match.end()
        kind = match.lastgroup
        if kind == "space":
            continue
        value = match.group()
        if kind == "escaped":
            kind, value = "name", value[1:]
        tokens.append((kind, value))
    return tokens


class Tokens:
    def __init__(self, tokens):
        self.tokens = tokens
        self.index = 0

    def peek(self):
        return self.tokens[self.index][1] if self.index < len(self.tokens) else None

    def take(self, expected=None):
        if self.index >= len(self.tokens):
            raise NetlistError("netlist ends early" + (f", expected {expected!r}" if expected else ""))
        kind, value = self.tokens[self.index]
        if expected is not None and value != expected:
            raise NetlistError(f"expected {expected!r}, found {value!r}")
        self.index += 1
        return value

    def name(self):
        if self.index >= len(self.tokens) or self.tokens[self.index][0] != "name":
            raise NetlistError(f"expected a name, found {self.peek()!r}")
        return self.take()

    def number(self):
        if self.index >= len(self.tokens) or not self.tokens[self.index][1].isdigit():
            raise NetlistError(f"expected a bit index, found {self.peek()!r}")
        return int(self.take())


def constant_bits(literal):
    """Bits of a sized Verilog constant, most significant first."""
    if "'" not in literal:
        raise NetlistError(f"unsized constant {literal} in a connection")
    size, value = literal.split("'")
    value = value.lstrip("sS")
    base, digits = value[0].lower(), value[1:].replace("_", "").lower()
    width = int(size) if size else 32
    bits = ""
    if base == "b":
        bits = digits
    elif base == "h":
        for digit in digits:
            bits += digit * 4 if digit in "xz?" else format(int(digit, 16), "04b")
    elif base == "o":
        for digit in digits:
            bits += digit * 3 if digit in "xz?" else format(int(digit, 8), "03b")
    else:
        if any(digit in "xz?" for digit in digits):
            raise NetlistError(f"constant {literal} has unknown bits")
        bits = format(int(digits), "b")
    bits = bits.rjust(width, "0")[-width:]
    if any(bit not in "01" for bit in bits):
        raise NetlistError(f"constant {literal} has x or z bits, which cannot be typed out")
    return [("const", bit) for bit in bits]


# module reader

class Module:
    def __init__(self, name):
        self.name = name
        self.port_order = []
        self.directions = {}
        self.ranges = {}
        self.cells = []
        self.assigns = []


def read_range(tokens):
    if tokens.peek() != "[":
        return None
    tokens.take("[")
    msb = tokens.number()
    tokens.take(":")
    lsb = tokens.number()
    tokens.take("]")
    return msb, lsb


def read_expression(tokens, module):
    """Bits of an expression, most significant first."""
    value = tokens.peek()
    if value == "{":
        tokens.take("{")
        bits = []
        while True:
            bits += read_expression(tokens, module)
            if tokens.peek() == ",":
                tokens.take(",")
                continue
            tokens.take("}")
            return bits
    kind = tokens.tokens[tokens.index][0] if tokens.index < len(tokens.tokens) else None
    if kind == "number":
        return constant_bits(tokens.take())
    if kind == "operator":
        raise NetlistError(f"operator {value} in a connection or assign, which cannot be resolved")
    name = tokens.name()
    if name not in module.ranges:
        raise NetlistError(f"{name} is used but never declared")
    declared = module.ranges[name]
    if tokens.peek() == "[":
        tokens.take("[")
        high = tokens.number()
        low = high
        if tokens.peek() == ":":
            tokens.take(":")
            low = tokens.number()
        tokens.take("]")
        if declared is None:
            raise NetlistError(f"{name} is a single bit but is indexed")
        step = -1 if high >= low else 1
        indices = list(range(high, low + step, step))
        span = range(min(declared), max(declared) + 1)
        if any(index not in span for index in indices):
            raise NetlistError(f"{name}[{high}:{low}] is outside its declaration")
        return [(name, index) for index in indices]
    if declared is None:
        return [(name, None)]
    msb, lsb = declared
    step = -1 if msb >= lsb else 1
    return [(name, index) for index in range(msb, lsb + step, step)]


def read_module(text):
    tokens = Tokens(tokenize(text))
    modules = []
    while tokens.peek() is not None:
        word = tokens.take()
        if word != "module":
            raise NetlistError(f"expected 'module', found {word!r}")
        modules.append(read_module_body(tokens))
    if len(modules) != 1:
        raise NetlistError(f"expected one flat module, found {len(modules)}")
    return modules[0]


def read_module_body(tokens):
    module = Module(tokens.name())
    tokens.take("(")
    while tokens.peek() != ")":
        module.port_order.append(tokens.name())
        if tokens.peek() == ",":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")

    while True:
        word = tokens.peek()
        if word is None:
            raise NetlistError(f"module {module.name} has no endmodule")
        if word == "endmodule":
            tokens.take()
            break
        if word in ("input", "output", "inout", "wire"):
            read_declaration(tokens, module)
        elif word == "assign":
            tokens.take()
            left = read_expression(tokens, module)
            tokens.take("=")
            if tokens.index < len(tokens.tokens) and tokens.tokens[tokens.index][0] == "operator":
                raise NetlistError(f"assign to {bit_name(left[0])} is an expression, which cannot be resolved")
            right = read_expression(tokens, module)
            if tokens.peek() != ";":
                raise NetlistError(f"assign to {bit_name(left[0])} is an expression, which cannot be resolved")
            tokens.take(";")
            if len(left) != len(right):
                raise NetlistError(f"assign to {bit_name(left[0])} joins {len(left)} bits to {len(right)}")
            module.assigns.append((left, right))
        else:
            read_instance(tokens, module)

    undeclared = [port for port in module.port_order if port not in module.directions]
    if undeclared:
        raise NetlistError(f"ports without direction: {', '.join(undeclared)}")
    return module


def read_declaration(tokens, module):
    kind = tokens.take()
    bits = read_range(tokens)
    while True:
        name = tokens.name()
        if kind != "wire":
            module.directions[name] = kind
        if name in module.ranges and module.ranges[name] != bits:
            raise NetlistError(f"{name} is declared with two widths")
        module.ranges[name] = bits
        if tokens.peek() == ",":
            tokens.take(",")
            continue
        tokens.take(";")
        return


def read_instance(tokens, module):
    cell_type = tokens.name()
    if tokens.peek() == "#":
        raise NetlistError(f"{cell_type} has parameters, which no kit cell takes")
    instance = tokens.name()
    tokens.take("(")
    pins = {}
    while tokens.peek() != ")":
        if tokens.peek() != ".":
            raise NetlistError(f"{instance}: connections must be by pin name")
        tokens.take(".")
        pin = tokens.name()
        tokens.take("(")
        if tokens.peek() == ")":
            bits = []
        else:
            bits = read_expression(tokens, module)
        tokens.take(")")
        if pin in pins:
            raise NetlistError(f"{instance}: pin {pin} connected twice")
        pins[pin] = bits
        if tokens.peek() == ",":
            tokens.take(",")
    tokens.take(")")
    tokens.take(";")
    module.cells.append((cell_type, instance, pins))


# nets

class Nets:
    """Union of the net bits joined by assigns, with the constant that ties a group if any."""

    def __init__(self):
        self.parent = {}
        self.constant = {}

    def find(self, bit):
        self.parent.setdefault(bit, bit)
        root = bit
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[bit] != root:
            self.parent[bit], bit = root, self.parent[bit]
        return root

    def join(self, first, second):
        if second[0] == "const":
            root = self.find(first)
            if self.constant.get(root, second[1]) != second[1]:
                raise NetlistError(f"{bit_name(first)} is tied to both 0 and 1")
            self.constant[root] = second[1]
            return
        if first[0] == "const":
            self.join(second, first)
            return
        one, two = self.find(first), self.find(second)
        if one == two:
            return
        values = {self.constant.get(one), self.constant.get(two)} - {None}
        if len(values) > 1:
            raise NetlistError(f"{bit_name(first)} is tied to both 0 and 1")
        self.parent[two] = one
        if values:
            self.constant[one] = values.pop()
        self.constant.pop(two, None)


def bit_name(bit):
    name, index = bit
    return name if index is None else f"{name}[{index}]"


def port_node(bit):
    name, index = bit
    return name if index is None else f"{name}{index}"


def internal_node(bit):
    name, index = bit
    text = name if index is None else f"{name}_{index}"
    text = re.sub(r"[^A-Za-z0-9_]", "_", text)
    return "n" + text if text[0].isdigit() or text[0] == "_" else text


def port_bits(module):
    bits = []
    for name in module.port_order:
        declared = module.ranges[name]
        if declared is None:
            bits.append((name, None))
        else:
            bits += [(name, index) for index in range(min(declared), max(declared) + 1)]
    return bits


# typer

def type_out(module, kit_pins, source):
    nets = Nets()
    for left, right in module.assigns:
        for target, value in zip(left, right):
            if target[0] == "const":
                raise NetlistError("assign to a constant")
            nets.join(target, value)

    node_of = {}
    taken = {supply.lower(): ("supply", supply) for supply in SUBCIRCUIT_SUPPLIES}
    tied = []

    def claim(root, base, exact=False):
        node = base
        suffix = 2
        while node.lower() in taken:
            if exact:
                raise NetlistError(f"port {node} collides with another net of the same name")
            node = f"{base}_{suffix}"
            suffix += 1
        taken[node.lower()] = root
        node_of[root] = node
        if root in nets.constant:
            tied.append(root)
        return node

    # ports
    ports = port_bits(module)
    for bit in ports:
        root = nets.find(bit)
        if root in node_of:
            raise NetlistError(f"ports {node_of[root]} and {port_node(bit)} are one net, "
                               "which a subcircuit cannot type; buffer one of them")
        if module.directions[bit[0]] != "output" and root in nets.constant:
            raise NetlistError(f"input {port_node(bit)} is tied to a constant")
        claim(root, port_node(bit), exact=True)

    # cells
    lines = []
    use_count = {}
    for cell_type, instance, pins in module.cells:
        if not cell_type.startswith(KIT_PREFIX):
            raise NetlistError(f"{instance} is a {cell_type}, not a sky130_fd_sc_hd cell")
        if cell_type not in kit_pins:
            raise NetlistError(f"{instance} is a {cell_type}, which the kit's SPICE does not have")
        order = kit_pins[cell_type]
        extra = sorted(set(pins) - set(order))
        if extra:
            raise NetlistError(f"{instance} ({cell_type}) has no pin {', '.join(extra)}")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                if pin in pins:
                    raise NetlistError(f"{instance} ({cell_type}) connects supply pin {pin}, "
                                       "which the typer ties itself")
                nodes.append(SUPPLY_PINS[pin])
                continue
            bits = pins.get(pin)
            if not bits:
                raise NetlistError(f"{instance} ({cell_type}) pin {pin} is unconnected")
            if len(bits) != 1:
                raise NetlistError(f"{instance} ({cell_type}) pin {pin} is connected to {len(bits)} bits")
            bit = bits[0]
            if bit[0] == "const":
                # each constant pin gets a tie cell of its own
                root = ("tie", len(node_of))
                nets.parent[root] = root
                nets.constant[root] = bit[1]
                claim(root, "tie_hi" if bit[1] == "1" else "tie_lo")
            else:
                root = nets.find(bit)
                if root not in node_of:
                    claim(root, internal_node(bit))
            nodes.append(node_of[root])
            use_count[root] = use_count.get(root, 0) + 1
        lines.append(("X" + re.sub(r"[^A-Za-z0-9_]", "_", instance), nodes, cell_type))

    # connectivity
    port_roots = {nets.find(bit) for bit in ports}
    for root, count in use_count.items():
        if count == 1 and root not in port_roots and root not in nets.constant:
            raise NetlistError(f"net {node_of[root]} touches a single cell pin")
    for bit in ports:
        root = nets.find(bit)
        if module.directions[bit[0]] == "output" and root not in use_count and root not in nets.constant:
            raise NetlistError(f"output {port_node(bit)} is driven by nothing")

    # tie cells
    if tied and TIE_CELL not in kit_pins:
        raise NetlistError(f"constants need {TIE_CELL}, which the kit's SPICE does not have")
    for number, root in enumerate(tied):
        level = "HI" if nets.constant[root] == "1" else "LO"
        nodes = []
        for pin in kit_pins[TIE_CELL]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif pin == level:
                nodes.append(node_of[root])
            else:
                nodes.append(claim(("open", number), "tie_open"))
        lines.append((f"XTIE{number}", nodes, TIE_CELL))

    names = [line[0].lower() for line in lines]
    if len(set(names)) != len(names):
        raise NetlistError("two instances share a name")

    out = [f"* {module.name}: typed out by scripts/netlist_to_spice.py from {source}",
           f".subckt {module.name} " + " ".join(port_node(bit) for bit in ports) + " "
           + " ".join(SUBCIRCUIT_SUPPLIES)]
    for name, nodes, cell_type in lines:
        out.append(f"{name} {' '.join(nodes)} {cell_type}")
    out.append(f".ends {module.name}")
    return "\n".join(out) + "\n"


def convert(netlist_path, kit_path):
    try:
        with open(netlist_path) as handle:
            text = handle.read()
    except OSError as error:
        raise NetlistError(f"cannot read netlist {netlist_path}: {error.strerror}")
    module = read_module(text)
    if not module.cells:
        raise NetlistError(f"module {module.name} has no cells")
    return type_out(module, read_kit_pins(kit_path), netlist_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="Yosys write_verilog -noattr output")
    parser.add_argument("spice", help="subcircuit to write")
    parser.add_argument("--cells", help="kit SPICE with the cells' pin orders (default from PDK_ROOT)")
    parser.add_argument("--extracted", metavar="CONFIG",
                        help="signoff configuration that must list every kit cell used with parasitics")
    args = parser.parse_args(argv)
    try:
        text = convert(args.netlist, args.cells or default_kit_spice())
        if args.extracted:
            check_extracted(text, read_extracted(args.extracted), args.extracted)
    except NetlistError as error:
        print(f"netlist_to_spice: {error}", file=sys.stderr)
        return 1
    directory = os.path.dirname(args.spice)
    if directory:
        os.makedirs(directory, exist_ok=True)
    with open(args.spice, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
