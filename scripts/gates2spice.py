#!/usr/bin/env python3
"""Type a flat Yosys gate netlist out as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}
CONSTANTS = {"0": "VSS", "1": "VDD"}

TOKEN = re.compile(
    r"\s*(?:(\\\S+)|(\d+'[bBhHdDoO][0-9a-fA-FxXzZ_]+)|([A-Za-z_][A-Za-z0-9_$]*)|(\d+)|(\S))"
)


class NetlistError(Exception):
    pass


def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    while True:
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            break
        position = match.end()
        escaped, constant, name, number, symbol = match.groups()
        if escaped:
            tokens.append(("name", escaped[1:]))
        elif constant:
            tokens.append(("const", constant))
        elif name:
            tokens.append(("name", name))
        elif number:
            tokens.append(("number", number))
        else:
            tokens.append(("symbol", symbol))
    if text[position:].strip():
        raise NetlistError(f"cannot read the netlist near {text[position:position + 40]!r}")
    return tokens


def split_statements(tokens):
    statement = []
    for token in tokens:
        if token == ("symbol", ";"):
            yield statement
            statement = []
        elif token == ("name", "endmodule"):
            if statement:
                yield statement
            yield [token]
            statement = []
        else:
            statement.append(token)
    if statement:
        raise NetlistError("netlist ends inside a statement")


def parse_reference(tokens):
    """One bit: a name, a name with an index, or a one-bit constant. None if empty."""
    if not tokens:
        return None
    kind, value = tokens[0]
    if kind == "const":
        width, digits = value.split("'")
        if int(width) != 1 or len(tokens) != 1:
            raise NetlistError(f"constant {value} is not one bit")
        digit = digits[1:].lower()
        if digit not in CONSTANTS:
            raise NetlistError(f"constant {value} is not 0 or 1")
        return ("const", digit)
    if kind != "name":
        raise NetlistError(f"unexpected {value!r} in a connection")
    if len(tokens) == 1:
        return (value, None)
    if (len(tokens) == 4 and tokens[1] == ("symbol", "[") and tokens[2][0] == "number"
            and tokens[3] == ("symbol", "]")):
        return (value, int(tokens[2][1]))
    raise NetlistError(f"connection {' '.join(t[1] for t in tokens)} is not a single bit")


def parse_verilog(text):
    module = None
    ports = {}
    instances = []
    assigns = []
    for statement in split_statements(tokenize(text)):
        if not statement:
            continue
        keyword = statement[0][1]

        if keyword == "module":
            module = statement[1][1]
        elif keyword == "endmodule":
            break
        elif keyword in ("input", "output", "inout"):
            rest = statement[1:]
            bits = [None]
            if rest[0] == ("symbol", "["):
                high, low = int(rest[1][1]), int(rest[3][1])
                bits = list(range(min(high, low), max(high, low) + 1))
                rest = rest[5:]
            for kind, name in rest:
                if kind == "name":
                    ports[name] = (keyword, bits)
        elif keyword in ("wire", "reg"):
            continue
        elif keyword == "assign":
            equals = statement.index(("symbol", "="))
            assigns.append((parse_reference(statement[1:equals]),
                            parse_reference(statement[equals + 1:])))
        else:
            instances.append(parse_instance(statement))

    if module is None:
        raise NetlistError("no module in the netlist")
    return module, ports, instances, assigns


def parse_instance(statement):
    if len(statement) < 4 or statement[2] != ("symbol", "(") or statement[-1] != ("symbol", ")"):
        raise NetlistError(f"cannot read instance {statement[:2]}")
    cell, name = statement[0][1], statement[1][1]
    body = statement[3:-1]
    pins = {}
    index = 0
    while index < len(body):
        if body[index] == ("symbol", ","):
            index += 1
            continue
        if body[index] != ("symbol", ".") or body[index + 2] != ("symbol", "("):
            raise NetlistError(f"instance {name} does not connect by pin name")
        pin = body[index + 1][1]
        depth, end = 1, index + 3
        while depth:
            if body[end] == ("symbol", "("):
                depth += 1
            elif body[end] == ("symbol", ")"):
                depth -= 1
            end += 1
        pins[pin] = parse_reference(body[index + 3:end - 1])
        index = end
    return cell, name, pins


def read_kit(path):
    """The kit's .subckt pin orders and transistor counts, by cell name."""
    orders, transistors = {}, {}
    current = None
    lines = Path(path).read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1]
            orders[current] = [f for f in fields[2:] if "=" not in f]
            transistors[current] = 0
        elif head == ".ends":
            current = None
        elif current and head[0] in "xm" and any("fet" in f for f in fields):
            transistors[current] += 1
    return orders, transistors


def node_name(reference, ports):
    name, bit = reference
    if name == "const":
        return CONSTANTS[bit]
    if name in ports:
        return name if bit is None else f"{name}{bit}"
    clean = re.sub(r"[^A-Za-z0-9_]", "_", name if bit is None else f"{name}_{bit}")
    return "n" + clean.strip("_")


def resolve_assigns(assigns, ports):
    """Merge nets joined by assign, keeping a port name (or a rail) where there is one."""
    alias = {}

    def find(node):
        while node in alias:
            node = alias[node]
        return node

    port_nodes = {node_name((n, b), ports) for n, (_, bits) in ports.items() for b in bits}
    fixed = port_nodes | set(CONSTANTS.values())
    for left, right in assigns:
        a, b = find(node_name(left, ports)), find(node_name(right, ports))
        if a == b:
            continue
        if a in fixed and b in fixed:
            raise NetlistError(f"assign joins {a} and {b}, which needs a buffer")
        if a in fixed:
            alias[b] = a
        else:
            alias[a] = b
    return find


def write_spice(module, ports, instances, assigns, orders, transistors, port_order):
    find = resolve_assigns(assigns, ports)

    expected = {node_name((n, b), ports) for n, (_, bits) in ports.items() for b in bits}
    listed = [p for p in port_order if p not in ("VDD", "VSS")]
    if sorted(listed) != sorted(expected) or "VDD" not in port_order or "VSS" not in port_order:
        raise NetlistError(f"port order {' '.join(port_order)} does not match the module's "
                           f"ports {' '.join(sorted(expected))} with VDD and VSS")

    lowered = {}
    lines = []
    cell_count = 0
    transistor_count = 0
    for cell, name, pins in instances:
        if cell not in orders:
            raise NetlistError(f"cell {cell} of instance {name} is not in the kit's SPICE")
        nodes = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pins.get(pin) is not None:
                node = find(node_name(pins[pin], ports))
                owner = lowered.setdefault(node.lower(), node)
                if owner != node:
                    raise NetlistError(f"nodes {owner} and {node} differ only in case")
                nodes.append(node)
            else:
                nodes.append(f"nc_{name.strip('_')}_{pin}")
        unknown = set(pins) - set(orders[cell])
        if unknown:
            raise NetlistError(f"instance {name} has pins {sorted(unknown)} that {cell} lacks")
        lines.append(wrap(f"x{name.strip('_')} " + " ".join(nodes) + f" {cell}"))
        cell_count += 1
        transistor_count += transistors[cell]

    header = [
        f"* {module}: gate netlist of sky130_fd_sc_hd cells",
        f"* {cell_count} cells, {transistor_count} transistors",
        "* the kit's sky130_fd_sc_hd.spice must be included beside this file",
        "",
        wrap(f".subckt {module} " + " ".join(port_order)),
    ]
    return "\n".join(header + lines + [f".ends {module}", ""]), cell_count, transistor_count


def wrap(line, width=100):
    words = line.split()
    out, current = [], words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            out.append(current)
            current = "+ " + word
        else:
            current += " " + word
    out.append(current)
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", help="flat gate netlist written by Yosys write_verilog")
    parser.add_argument("--kit", required=True, help="the kit's sky130_fd_sc_hd.spice")
    parser.add_argument("--ports", required=True, help="subcircuit port order, space separated")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()

    try:
        module, ports, instances, assigns = parse_verilog(Path(args.verilog).read_text())
        orders, transistors = read_kit(args.kit)
        text, cells, fets = write_spice(module, ports, instances, assigns, orders, transistors,
                                        args.ports.split())
    except (NetlistError, OSError) as error:
        print(f"gates2spice: {error}", file=sys.stderr)
        return 1

    Path(args.output).write_text(text)
    print(f"{module}: {cells} cells, {fets} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
