"""Gate-level SPICE from a synthesised Verilog netlist."""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
CONSTANTS = {"1'b0": "VSS", "1'b1": "VDD", "1'h0": "VSS", "1'h1": "VDD"}

TOKEN = re.compile(r"\\\S+|[A-Za-z_][A-Za-z0-9_$]*|\d+'[bhdoBHDO][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{},;.:=#]")


class NetlistError(Exception):
    pass


def read_cells(path):
    """Return the pin order of every subcircuit in a SPICE library."""
    cells = {}
    text = Path(path).read_text()
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    if not cells:
        raise NetlistError(f"no subcircuit in {path}")
    return cells


def tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.S)
    position = 0
    found = []
    for match in TOKEN.finditer(text):
        if text[position:match.start()].strip():
            raise NetlistError(f"unexpected text {text[position:match.start()].strip()[:20]!r}")
        found.append(match.group())
        position = match.end()
    if text[position:].strip():
        raise NetlistError(f"unexpected text {text[position:].strip()[:20]!r}")
    return found


class Parser:
    def __init__(self, words):
        self.words = words
        self.index = 0

    def peek(self):
        return self.words[self.index] if self.index < len(self.words) else None

    def take(self, expected=None):
        word = self.peek()
        if word is None:
            raise NetlistError("netlist ends early")
        if expected is not None and word != expected:
            raise NetlistError(f"expected {expected!r}, found {word!r}")
        self.index += 1
        return word

    def name(self):
        word = self.take()
        if not re.match(r"\\\S+$|[A-Za-z_]", word):
            raise NetlistError(f"expected a name, found {word!r}")
        return word.lstrip("\\")

    def number(self):
        word = self.take()
        if not word.isdigit():
            raise NetlistError(f"expected a number, found {word!r}")
        return int(word)

    def range(self):
        if self.peek() != "[":
            return None
        self.take("[")
        high = self.number()
        self.take(":")
        low = self.number()
        self.take("]")
        return high, low

    def net(self, widths):
        """Return the bit names of one net expression."""
        word = self.peek()
        if word in CONSTANTS or re.match(r"\d+'", word or ""):
            word = self.take()
            if word not in CONSTANTS:
                raise NetlistError(f"constant {word} is wider than one bit")
            return [CONSTANTS[word]]
        if word == "{":
            self.take("{")
            bits = self.net(widths)
            while self.peek() == ",":
                self.take(",")
                bits += self.net(widths)
            self.take("}")
            return bits
        base = self.name()
        if base not in widths:
            raise NetlistError(f"net {base} is not declared")
        width = widths[base]
        if self.peek() == "[":
            self.take("[")
            high = self.number()
            low = high
            if self.peek() == ":":
                self.take(":")
                low = self.number()
            self.take("]")
            if width is None or not {high, low} <= set(bit_range(*width)):
                raise NetlistError(f"{base}[{high}:{low}] lies outside its declaration")
            return [f"{base}[{bit}]" for bit in bit_range(high, low)]
        if width is not None:
            return [f"{base}[{bit}]" for bit in bit_range(*width)]
        return [base]

    def separator(self, end):
        """Take the comma between two list items, or stop before the list's end."""
        if self.peek() != end:
            self.take(",")


def bit_range(high, low):
    step = -1 if high >= low else 1
    return list(range(high, low + step, step))


def parse(text):
    """Return the module's name, ports, cell instances and assignments."""
    parser = Parser(tokens(text))
    parser.take("module")
    module = parser.name()
    header = []
    parser.take("(")
    while parser.peek() != ")":
        header.append(parser.name())
        parser.separator(")")
    parser.take(")")
    parser.take(";")

    directions = {}
    widths = {}
    instances = []
    assigns = []
    while True:
        word = parser.peek()
        if word is None:
            raise NetlistError("no endmodule")
        if word == "endmodule":
            parser.take()
            break

        # Declarations
        if word in ("input", "output", "inout", "wire"):
            parser.take()
            width = parser.range()
            while True:
                name = parser.name()
                widths[name] = width
                if word != "wire":
                    directions[name] = word
                if parser.peek() != ",":
                    break
                parser.take(",")
            parser.take(";")
            continue

        # Continuous assignments join two nets
        if word == "assign":
            parser.take()
            left = parser.net(widths)
            parser.take("=")
            right = parser.net(widths)
            parser.take(";")
            if len(left) != len(right):
                raise NetlistError(f"assignment of {len(right)} bits to {len(left)}")
            assigns += zip(left, right)
            continue

        # Cell instances with named pins
        cell = parser.name()
        instance = parser.name()
        parser.take("(")
        pins = {}
        while parser.peek() != ")":
            parser.take(".")
            pin = parser.name()
            parser.take("(")
            if parser.peek() == ")":
                bits = []
            else:
                bits = parser.net(widths)
            parser.take(")")
            if len(bits) > 1:
                raise NetlistError(f"pin {instance}.{pin} takes {len(bits)} bits")
            if pin in pins:
                raise NetlistError(f"pin {instance}.{pin} connected twice")
            pins[pin] = bits[0] if bits else None
            parser.separator(")")
        parser.take(")")
        parser.take(";")
        instances.append((cell, instance, pins))

    if parser.peek() is not None:
        raise NetlistError("text after endmodule")
    missing = [name for name in header if name not in directions]
    if missing:
        raise NetlistError(f"ports without direction: {' '.join(missing)}")
    ports = {name: (directions[name], widths[name]) for name in header}
    return module, ports, instances, assigns


def spice_name(net):
    """Return a SPICE node name for one Verilog bit."""
    match = re.match(r"(.*)\[(\d+)\]$", net)
    if match:
        net = f"{match.group(1)}{match.group(2)}"
    return re.sub(r"[^A-Za-z0-9_]", "_", net)


def convert(text, cells, port_order, source="netlist"):
    """Return the SPICE subcircuit of a Verilog netlist."""
    module, ports, instances, assigns = parse(text)
    if sorted(port_order) != sorted(ports):
        raise NetlistError(f"ports {' '.join(sorted(ports))} differ from {' '.join(sorted(port_order))}")

    # Expand the ports into bits, lowest bit first
    port_bits = []
    for name in port_order:
        width = ports[name][1]
        if width is None:
            port_bits.append(name)
        else:
            port_bits += [f"{name}[{bit}]" for bit in sorted(bit_range(*width))]

    # Merge assigned nets, keeping a port or supply name for the merged net
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    keep = set(port_bits) | set(SUPPLIES)
    for left, right in assigns:
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in keep and right in keep:
            raise NetlistError(f"assignment shorts {left} and {right}")
        if left in keep:
            parent[right] = left
        else:
            parent[left] = right

    # Name every node once
    names = {}

    def node(net):
        net = root(net)
        if net in SUPPLIES:
            return net
        name = spice_name(net) if net in port_bits else "n_" + spice_name(net)
        if names.setdefault(name, net) != net:
            raise NetlistError(f"nets {names[name]} and {net} both become node {name}")
        return name

    lines = [
        f"* Gate-level netlist of {module}",
        f"* Generated by potra/gate_netlist.py from {source}, do not edit",
        "",
        f".subckt {module} {' '.join(SUPPLIES)} {' '.join(node(bit) for bit in port_bits)}",
    ]

    # Place every cell with its supply pins, leaving out fill and decap
    skipped = 0
    for cell, instance, pins in instances:
        if cell not in cells:
            raise NetlistError(f"cell {cell} of {instance} is not in the SPICE library")
        order = cells[cell]
        signals = [pin for pin in order if pin not in SUPPLIES]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise NetlistError(f"{instance} ({cell}) has no pin {' '.join(unknown)}")
        if not signals:
            skipped += 1
            continue
        nodes = []
        for pin in order:
            if pin in SUPPLIES:
                nodes.append(pin)
            elif pins.get(pin) is not None:
                nodes.append(node(pins[pin]))
            else:
                nodes.append(node(f"open_{instance}_{pin}"))
        lines.append(f"X{spice_name(instance)} {' '.join(nodes)} {cell}")

    lines += [".ends", ""]
    if skipped:
        lines.insert(2, f"* {skipped} fill and decap cells left out")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="synthesised netlist with explicit cells")
    parser.add_argument("cells", help="SPICE library of the standard cells")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--ports", required=True, help="port order of the subcircuit, buses by name")
    args = parser.parse_args(argv)

    try:
        text = convert(Path(args.verilog).read_text(), read_cells(args.cells), args.ports.split(),
                       Path(args.verilog).name)
    except (NetlistError, OSError) as error:
        print(f"gate_netlist: {error}", file=sys.stderr)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"gate_netlist: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
