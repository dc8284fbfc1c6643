#!/usr/bin/env python3
"""Writes a gate-level Verilog netlist of kit cells as a SPICE subcircuit with explicit supply pins."""

import argparse
import os
import re
import sys
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
POWER_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}

MODULE = re.compile(r"^\s*module\s+(\S+)\s*\((.*?)\);", re.S | re.M)
DECLARATION = re.compile(r"^\s*(input|output|inout)\s+(?:\[(\d+):(\d+)\]\s+)?(\\\S+\s|\S+?)\s*;", re.M)
WIRE = re.compile(r"^\s*wire\s+(?:\[(\d+):(\d+)\]\s+)?(\\\S+\s|\S+?)\s*;", re.M)
INSTANCE = re.compile(r"^\s*(\S+)\s+(\\\S+\s|\S+)\s*\((.*?)\);", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[^()\s]*)\s*\)")
KEYWORDS = {"module", "input", "output", "inout", "wire", "reg", "assign", "endmodule"}


def node(name):
    """A SPICE node for a Verilog net: escapes dropped, bit selects and odd characters as underscores."""
    name = name.strip().lstrip("\\")
    if not name or re.match(r"^\d+'[bh]", name):
        raise ValueError(f"net {name!r} is not a named net")
    name = re.sub(r"[^A-Za-z0-9_]", "_", re.sub(r"\[(\d+)\]$", r"_\1", name)).lower()
    if name in ("vdd", "vdd_on", "vss"):
        raise ValueError(f"net {name} would join a supply")
    return name


def kit_pins(path=KIT_CELLS):
    """Pin order of every kit cell, from the kit's SPICE library."""
    pins, text = {}, re.sub(r"\n\+", " ", Path(path).read_text())
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    return pins


def bits(name, high, low):
    if not high:
        return [node(name)]
    step = -1 if int(high) >= int(low) else 1
    return [node(f"{name.strip()}[{bit}]") for bit in range(int(high), int(low) + step, step)]


def expand(expression, wires):
    """The nodes of a connection: a net, a bit, a slice, a whole vector or a concatenation of them."""
    expression = expression.strip()
    if expression.startswith("{") and expression.endswith("}"):
        return [bit for part in expression[1:-1].split(",") for bit in expand(part, wires)]
    whole = expression.lstrip("\\").strip()
    if whole in wires:
        return wires[whole]
    match = re.match(r"^(\S+)\[(\d+):(\d+)\]$", whole)
    if match and match[1] in wires:
        return bits(match[1], match[2], match[3])
    return [node(expression)]


def parse(verilog):
    """Each module's name, ports (nodes in declaration order, by port name), wire widths and body."""
    if re.search(r"^\s*assign\b", verilog, re.M):
        raise ValueError("the netlist holds an assign; map aliases to buffers first")
    modules = {}
    for match in MODULE.finditer(verilog):
        name = match[1].lstrip("\\")
        body = verilog[match.end():verilog.index("endmodule", match.end())]
        ports, wires = {}, {}
        for _, high, low, port in DECLARATION.findall(body):
            ports[port.strip().lstrip("\\")] = bits(port, high, low)
        for high, low, wire in WIRE.findall(body):
            wires[wire.strip().lstrip("\\")] = bits(wire, high, low)
        modules[name] = (ports, wires, body)
    if not modules:
        raise ValueError("the netlist holds no module")
    return modules


def subcircuit(name, module, modules, pins, always_on):
    ports, wires, body = module
    nodes = [bit for port in ports.values() for bit in port]
    if not nodes or len(set(nodes)) != len(nodes):
        raise ValueError(f"{name} has no ports, or two that map to one node")
    lines, count = [f".subckt {node(name)}_cells {' '.join(nodes)} vdd vdd_on vss"], 0
    for cell, instance, connections in INSTANCE.findall(body):
        if cell in KEYWORDS:
            continue
        label = node(instance)
        nets = {pin: expression for pin, expression in CONNECTION.findall(connections)}
        child = cell.lstrip("\\")
        if child in modules:
            inner = modules[child][0]
            row = []
            for pin, port in inner.items():
                connected = expand(nets.pop(pin), wires) if nets.get(pin, "").strip() else \
                    [f"open_{label}_{pin}_{index}" for index in range(len(port))]
                if len(connected) != len(port):
                    raise ValueError(f"{instance}.{pin} joins {len(connected)} nets to {len(port)} bits")
                row += connected
            supply = "vdd_on vdd_on" if child.split("$")[0] in always_on else "vdd vdd_on"
            lines.append(f"x{label} {' '.join(row)} {supply} vss {node(child)}_cells")
        elif cell in pins:
            row = []
            for pin in pins[cell]:
                if pin in POWER_PINS:
                    row.append(POWER_PINS[pin])
                elif nets.get(pin, "").strip():
                    row += expand(nets.pop(pin), wires)
                else:
                    nets.pop(pin, None)
                    row.append(f"open_{label}_{pin.lower()}")
            lines.append(f"x{label} {' '.join(row)} {cell}")
        else:
            raise ValueError(f"cell {cell} is not in the kit's SPICE library")
        if nets:
            raise ValueError(f"{instance} ({cell}) connects pins that it lacks: {', '.join(nets)}")
        count += 1
    if not count:
        raise ValueError(f"{name} holds no cell")
    return lines + [f".ends {node(name)}_cells"], count


def convert(verilog, top, pins, always_on=()):
    """Subcircuits NAME_cells for the top and its modules; cells on vdd, always-on modules on vdd_on."""
    modules = parse(verilog)
    if top not in modules:
        raise ValueError(f"the netlist has no module {top}")
    lines, total = [], 0
    for name, module in modules.items():
        body, count = subcircuit(name, module, modules, pins, always_on)
        lines += body
        total += count
    return lines, total


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog", type=Path)
    parser.add_argument("spice", type=Path)
    parser.add_argument("--top", required=True)
    parser.add_argument("--always-on", nargs="*", default=[])
    arguments = parser.parse_args()
    try:
        lines, count = convert(arguments.verilog.read_text(), arguments.top, kit_pins(), arguments.always_on)
    except ValueError as error:
        sys.exit(f"{arguments.verilog}: {error}")
    arguments.spice.write_text(f"* generated by flow/spice.py from {arguments.verilog.name}, {count} kit cells\n"
                               + "\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
