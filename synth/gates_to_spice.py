#!/usr/bin/env python3
import argparse
import re
import sys
import tomllib
from pathlib import Path

SUPPLIES = ("VDD", "VSS")

# The instance in spice/osatune.spice and in the benches connects the pins in this order, so the
# subcircuit keeps it whatever order the module lists its ports in
PORTS = ("clk", "pd", "n_0", "n_1", "n_2", "n_3", "n_4", "fb")

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d*'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|\d+|\S")
CONSTANT = re.compile(r"\d*'")
IDENTIFIER = re.compile(r"\\\S+|[A-Za-z_][\w$]*")
IGNORED = {"wire", "supply0", "supply1"}
BACKSLASH = "\\"


def kit_ports(spice_text):
    """{cell: [port, ...]} from the kit's stdcell SPICE."""
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)((?:[ \t]+\S+)*(?:\n\+[^\n]*)*)", spice_text):
        words = match[2].replace("\n+", " ").split()
        ports[match[1]] = [word for word in words if "=" not in word]
    return ports


def spice_name(name):
    """count[1] becomes count_1, and \\fb$_DFF_PP0_ becomes fb__DFF_PP0_."""
    name = name[1:] if name.startswith("\\") else name
    return re.sub(r"\W", "_", re.sub(r"\[(\d+)\]", r"_\1", name))


# PARSER
def tokens(verilog):
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", verilog, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    return TOKEN.findall(text)


def statements(words, top):
    """The module's port list and its statements, each a list of tokens."""
    for start in range(len(words) - 1):
        if words[start] == "module" and words[start + 1].lstrip("\\") == top:
            break
    else:
        raise ValueError(f"module {top} not found")
    try:
        stop = words.index("endmodule", start)
    except ValueError:
        raise ValueError(f"module {top} has no endmodule") from None
    body, found = words[start + 2:stop], []
    while body:
        end = body.index(";") if ";" in body else len(body)
        found.append(body[:end])
        body = body[end + 1:]
    header = found.pop(0) if found else []
    if header[:1] != ["("] or header[-1:] != [")"]:
        raise ValueError(f"module {top} has no port list")
    names = [word for word in header[1:-1] if word != ","]
    if not all(IDENTIFIER.fullmatch(name) for name in names) or {"input", "output", "inout"} & set(names):
        raise ValueError(f"module {top}: only a plain port list with separate declarations is read")
    return [name.lstrip("\\") for name in names], found


def bit_range(words):
    """[msb:lsb] at the front of a declaration, as the list of bits, or None, and the words left."""
    if words[:1] != ["["]:
        return None, words
    if len(words) < 5 or words[2] != ":" or words[4] != "]":
        raise ValueError(f"cannot read the range in {' '.join(words)}")
    msb, lsb = int(words[1]), int(words[3])
    step = 1 if lsb <= msb else -1
    return list(range(lsb, msb + step, step)), words[5:]


def net(words):
    """One net from a pin or assign expression: a name, perhaps with a bit select."""
    if len(words) == 1 and CONSTANT.match(words[0]):
        raise ValueError(f"constant {words[0]} left in the netlist")
    if len(words) == 1 and IDENTIFIER.fullmatch(words[0]):
        return words[0].lstrip("\\")
    if len(words) == 4 and IDENTIFIER.fullmatch(words[0]) and words[1] == "[" and words[2].isdigit() and words[3] == "]":
        return f"{words[0].lstrip(BACKSLASH)}[{words[2]}]"
    raise ValueError(f"cannot read the net {' '.join(words)}")


def connections(words, instance):
    """{pin: net} of a named connection list, '(' .A(x), .B(y) ')'. An empty pin maps to None."""
    if words[:1] != ["("] or words[-1:] != [")"]:
        raise ValueError(f"{instance}: cannot read its connections")
    found, rest = {}, words[1:-1]
    while rest:
        if rest[0] == ",":
            rest = rest[1:]
            continue
        if len(rest) < 4 or rest[0] != "." or rest[2] != "(":
            raise ValueError(f"{instance}: only named connections are read")
        depth, end = 0, 2
        for end in range(2, len(rest)):
            depth += {"(": 1, ")": -1}.get(rest[end], 0)
            if depth == 0:
                break
        if depth:
            raise ValueError(f"{instance}: unbalanced parentheses")
        inner = rest[3:end]
        if rest[1] in found:
            raise ValueError(f"{instance}: pin {rest[1]} connected twice")
        found[rest[1]] = net(inner) if inner else None
        rest = rest[end + 1:]
    return found


# NETLIST
def convert(verilog, ports, top, order=PORTS):
    header, body = statements(tokens(verilog), top)

    declared, instances, joins = {}, [], []
    for words in body:
        if not words:
            continue
        if words[0] in ("input", "output", "inout"):
            bits, names = bit_range(words[1:])
            for name in (word.lstrip("\\") for word in names if word != ","):
                declared[name] = bits
        elif words[0] in IGNORED:
            continue
        elif words[0] == "assign":
            if "=" not in words:
                raise ValueError(f"cannot read {' '.join(words)}")
            split = words.index("=")
            joins.append((net(words[1:split]), net(words[split + 1:])))
        elif len(words) > 2 and IDENTIFIER.fullmatch(words[0]) and IDENTIFIER.fullmatch(words[1]):
            instances.append((words[0], words[1].lstrip("\\"), connections(words[2:], words[1])))
        else:
            raise ValueError(f"cannot read {' '.join(words)}")

    # PORTS
    if missing := [name for name in header if name not in declared]:
        raise ValueError(f"port {missing[0]} has no declaration")
    if undeclared := [name for name in declared if name not in header]:
        raise ValueError(f"{undeclared[0]} is declared as a port but not in the port list")
    bits = {name if bit_list is None else f"{name}[{bit}]"
            for name, bit_list in declared.items() if name not in SUPPLIES for bit in (bit_list or [None])}
    named = {spice_name(bit): bit for bit in bits}
    if missing := [port for port in order if port not in named]:
        raise ValueError(f"module {top} lacks the port {', '.join(missing)}")
    if extra := sorted(name for name in named if name not in order):
        raise ValueError(f"module {top} has the port {', '.join(extra)}, which the instance does not connect")

    # ASSIGNS
    # A plain assign joins two nets. The joined net takes the port's name, and two ports joined
    # would need a short that a subcircuit cannot hold.
    alias = {}

    def root(name):
        while name in alias:
            name = alias[name]
        return name

    for left, right in joins:
        left, right = root(left), root(right)
        if left == right:
            continue
        if left in bits and right in bits:
            raise ValueError(f"assign joins the ports {left} and {right}")
        alias[left if right in bits else right] = right if right in bits else left

    # NAMES
    # SPICE names ignore case, so two Verilog nets must not meet in one SPICE node
    nodes = {}

    def node(name):
        name = root(name)
        spiced = spice_name(name)
        if spiced.upper() in SUPPLIES:
            raise ValueError(f"the signal {name} would share a node with the supply {spiced}")
        if nodes.setdefault(spiced.lower(), name) != name:
            raise ValueError(f"{nodes[spiced.lower()]} and {name} both become the node {spiced}")
        return spiced

    for bit in bits:
        node(bit)

    lines = [f".subckt {top} {' '.join([*order, *SUPPLIES])}"]
    seen = {}
    for cell, name, given in instances:
        if cell not in ports:
            raise ValueError(f"{cell} ({name}) is not in the kit's SPICE")
        if unknown := [pin for pin in given if pin not in ports[cell]]:
            raise ValueError(f"{name} ({cell}) has no pin {unknown[0]}")
        wires = []
        for pin in ports[cell]:
            if pin in SUPPLIES:
                wires.append(pin)
            elif given.get(pin):
                wires.append(node(given[pin]))
            else:
                raise ValueError(f"{name} ({cell}) has no connection on {pin}")
        instance = "x" + spice_name(name)
        if seen.setdefault(instance.lower(), name) != name:
            raise ValueError(f"{seen[instance.lower()]} and {name} both become the instance {instance}")
        lines.append(f"{instance} {' '.join(wires)} {cell}")
    if len(lines) == 1:
        raise ValueError("no kit cell in the netlist")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def cells_used(spice):
    return sorted({line.split()[-1] for line in spice.splitlines() if line.startswith("x")})


def bench_cells(config, bench):
    entries = [entry for entry in tomllib.loads(config).get("bench", []) if entry.get("name") == bench]
    if len(entries) != 1:
        raise ValueError(f"no single bench {bench} in the configuration")
    return entries[0].get("cell", [])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out a gate netlist as a SPICE subcircuit of kit cells.")
    parser.add_argument("verilog", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="divider")
    parser.add_argument("--config", type=Path, help="signoff configuration whose bench must list every kit cell used")
    parser.add_argument("--bench", default="power")
    args = parser.parse_args(argv)
    spice = convert(args.verilog.read_text(), kit_ports(args.kit_spice.read_text()), args.top)

    # A command bench simulates only the cells that it lists, so a cell that the flow newly picks
    # must be added to the list
    if args.config:
        listed = bench_cells(args.config.read_text(), args.bench)
        if unlisted := [cell for cell in cells_used(spice) if cell not in listed]:
            raise ValueError(f"bench {args.bench} of {args.config} does not list {', '.join(unlisted)}")

    note = f"* {args.top}: typed out by synth/gates_to_spice.py from {args.verilog}; generated, do not edit\n"
    args.output.write_text(note + spice)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"gates_to_spice: {error}")
