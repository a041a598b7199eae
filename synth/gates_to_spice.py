#!/usr/bin/env python3
"""Type out a Yosys gate netlist as a SPICE subcircuit with the kit's port order and supply pins."""

import argparse
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")


def kit_ports(spice_text):
    """{cell: [port, ...]} from the kit's stdcell SPICE."""
    ports = {}
    for match in re.finditer(r"(?im)^\.subckt\s+(\S+)((?:[ \t]+\S+)*(?:\n\+[^\n]*)*)", spice_text):
        words = match[2].replace("\n+", " ").split()
        ports[match[1]] = [word for word in words if "=" not in word]
    return ports


def net_name(word):
    """count[1] becomes count_1; a constant is refused, since hilomap should have tied it."""
    word = word.strip()
    if re.fullmatch(r"\d+'[bhd][0-9a-fA-FxXzZ]+", word):
        raise ValueError(f"constant {word} left in the netlist")
    if word.startswith("\\"):
        word = word[1:]
    return re.sub(r"\[(\d+)\]", r"_\1", word).replace(".", "_")


def bus_bits(name, declarations):
    width = declarations.get(name)
    return [f"{name}_{bit}" for bit in range(width[1], width[0] - 1, -1)][::-1] if width else [name]


def convert(verilog, ports, top):
    text = re.sub(r"/\*.*?\*/", "", verilog, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    module = re.search(rf"module\s+{re.escape(top)}\s*\(([^)]*)\);(.*?)endmodule", text, re.S)
    if not module:
        raise ValueError(f"module {top} not found")
    body = module[2]
    declarations = {m[3]: (int(m[2]), int(m[1])) for m in re.finditer(r"(?:input|output)\s+\[(\d+):(\d+)\]\s+(\w+)\s*;", body)}
    header = []
    for name in (word.strip() for word in module[1].split(",")):
        header += bus_bits(name, {key: (low, high) for key, (low, high) in declarations.items()})
    lines = [f".subckt {top} {' '.join(header + list(SUPPLIES))}"]
    for assign in re.finditer(r"assign\s+(\S+)\s*=\s*(\S+)\s*;", body):
        raise ValueError(f"assign {assign[1]} = {assign[2]} left in the netlist")
    count = 0
    for cell, name, pins in re.findall(r"(sg13g2_\w+)\s+(\S+)\s*\((.*?)\)\s*;", body, re.S):
        if cell not in ports:
            raise ValueError(f"{cell} is not in the kit's SPICE")
        given = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", pins)}
        nodes = []
        for port in ports[cell]:
            if port in SUPPLIES:
                nodes.append(port)
            elif port in given:
                nodes.append(given[port])
            else:
                raise ValueError(f"{name} ({cell}) has no connection on {port}")
        lines.append(f"x{net_name(name).strip('_')}_{count} {' '.join(nodes)} {cell}")
        count += 1
    if not count:
        raise ValueError("no kit cell in the netlist")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog", type=Path)
    parser.add_argument("kit_spice", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--top", default="divider")
    args = parser.parse_args(argv)
    spice = convert(args.verilog.read_text(), kit_ports(args.kit_spice.read_text()), args.top)
    note = f"* {args.top}: gate netlist typed out by synth/gates_to_spice.py from {args.verilog.name}; generated, do not edit\n"
    args.output.write_text(note + spice)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"gates_to_spice: {error}")
