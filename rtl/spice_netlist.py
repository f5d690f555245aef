#!/usr/bin/env python3
# ============================================================================
# spice_netlist.py  gate-level Verilog to a kit-cell SPICE subcircuit
# ============================================================================
"""Write the synthesised cdc_logic as one SPICE subcircuit of sky130_fd_sc_hd cells.

usage: spice_netlist.py NETLIST.v OUTPUT.spice [--cells KIT.spice]
"""

import argparse
import os
import re
import sys
from pathlib import Path

# ----------------------------------------------------------------------------
# Interface
# ----------------------------------------------------------------------------

TOP = "cdc_logic"

INPUTS = "clk rst_n cal trim_ld trim_in0 trim_in1 trim_in2 trim_in3 trim_in4 b".split()

OUTPUTS = (
    "ph1 ph2 ph1d ph2d isl lclk rst xa xb e1u_n e1d e2u_n e2d "
    "pa pb fa fb th bs frame trim0 trim1 trim2 trim3 trim4 ready"
).split()

PORTS = INPUTS + OUTPUTS

SUPPLY = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}

KIT_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class NetlistError(Exception):
    pass


def default_cells():
    """The kit's cell netlist under PDK_ROOT."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT_CELLS


# ----------------------------------------------------------------------------
# Kit pin order
# ----------------------------------------------------------------------------

def read_kit_pins(path):
    """Map each cell name to its pin list, in the kit's SPICE order."""
    pins = {}
    lines = Path(path).read_text().splitlines()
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
    if not pins:
        raise NetlistError(f"no .subckt found in {path}")
    return pins


# ----------------------------------------------------------------------------
# Gate-level Verilog
# ----------------------------------------------------------------------------

IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][A-Za-z0-9_$]*)"
NET_RE = re.compile(r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)(?:\s*\[\d+\])?|\d+'[bhdo][0-9a-fA-FxXzZ]+")

MODULE_RE = re.compile(r"\bmodule\s+(\S+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", re.S)
DECLARATION_RE = re.compile(r"^\s*(input|output|inout|wire)\b([^;]*);", re.M)
INSTANCE_RE = re.compile(rf"^\s*({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*?)\)\s*;", re.M | re.S)
PIN_RE = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


def clean_name(name):
    return name.strip().lstrip("\\").strip()


def node_name(net):
    """SPICE node for a Verilog net, with no brackets or dots."""
    net = clean_name(net)
    if not net:
        raise NetlistError("empty net name")
    if re.fullmatch(r"\d+'[bhdo][0-9a-fA-FxXzZ]+", net):
        raise NetlistError(f"constant {net} left in the netlist; map it to a tie cell")
    node = re.sub(r"\[(\d+)\]", r"_\1", net)
    node = re.sub(r"[^A-Za-z0-9_]", "_", node)
    node = re.sub(r"_+", "_", node)
    if node.startswith("_"):
        node = "n" + node
    return node


def parse_module(text):
    modules = MODULE_RE.findall(text)
    if len(modules) != 1:
        raise NetlistError(f"expected one module, found {len(modules)}")
    name, header, body = modules[0]
    if clean_name(name) != TOP:
        raise NetlistError(f"module is {clean_name(name)}, expected {TOP}")

    directions = {}
    for kind, names in DECLARATION_RE.findall(body):
        if kind == "wire":
            continue
        if re.match(r"\s*\[", names):
            raise NetlistError(f"bus port in '{kind}{names}'")
        for port in names.split(","):
            directions[clean_name(port)] = kind

    if re.search(r"^\s*assign\b", body, re.M):
        raise NetlistError("assign statement left in the netlist; insert buffers first")

    instances = []
    for cell, instance, connections in INSTANCE_RE.findall(body):
        cell = clean_name(cell)
        if cell in ("input", "output", "inout", "wire", "reg", "assign"):
            continue
        pins = {}
        for pin, net in PIN_RE.findall(connections):
            if not net:
                continue
            if not NET_RE.fullmatch(net):
                raise NetlistError(f"{clean_name(instance)}.{pin}: unsupported connection '{net}'")
            pins[pin] = net
        instances.append((cell, clean_name(instance), pins))

    header_ports = [clean_name(port) for port in header.split(",") if port.strip()]
    return header_ports, directions, instances


# ----------------------------------------------------------------------------
# SPICE writer
# ----------------------------------------------------------------------------

def wrap(words, width=78):
    lines, line = [], ""
    for word in words:
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def build(verilog_text, kit_pins):
    header_ports, directions, instances = parse_module(verilog_text)

    if sorted(header_ports) != sorted(PORTS):
        missing = sorted(set(PORTS) - set(header_ports))
        extra = sorted(set(header_ports) - set(PORTS))
        raise NetlistError(f"port mismatch, missing {missing}, unexpected {extra}")
    for port in PORTS:
        if port not in directions:
            raise NetlistError(f"port {port} has no direction")

    if not instances:
        raise NetlistError("no cell instances")

    nodes = {}
    for port in PORTS:
        nodes[port] = port

    def node(net):
        key = clean_name(net)
        if key not in nodes:
            candidate = node_name(key)
            if candidate in nodes.values() or candidate in ("VDD", "VSS"):
                raise NetlistError(f"node name {candidate} from '{key}' collides")
            nodes[key] = candidate
        return nodes[key]

    lines = []
    counts = {}
    for cell, instance, pins in instances:
        if cell not in kit_pins:
            raise NetlistError(f"{instance}: {cell} is not a kit cell")
        order = kit_pins[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {sorted(unknown)}")
        terminals = []
        for pin in order:
            if pin in SUPPLY:
                terminals.append(SUPPLY[pin])
            elif pin in pins:
                terminals.append(node(pins[pin]))
            elif pin in ("HI", "LO", "Q_N"):
                terminals.append(node_name(f"open_{instance}_{pin}"))
            else:
                raise NetlistError(f"{instance}: pin {pin} of {cell} is not connected")
        name = "X" + re.sub(r"[^A-Za-z0-9_]+", "_", instance)
        lines.append(" ".join([name] + terminals + [cell]))
        counts[cell] = counts.get(cell, 0) + 1

    names = [line.split()[0] for line in lines]
    if len(set(names)) != len(names):
        raise NetlistError("duplicate instance names")

    driven = set()
    for cell, instance, pins in instances:
        for pin, net in pins.items():
            if pin in ("X", "Y", "Q", "Q_N", "HI", "LO"):
                driven.add(node(net))
    undriven = [port for port in PORTS if directions[port] == "output" and port not in driven]
    if undriven:
        raise NetlistError(f"outputs with no driving cell: {undriven}")

    text = [
        "* " + "=" * 76,
        f"* {TOP}.spice  synthesised logic in sky130_fd_sc_hd cells",
        "* " + "=" * 76,
        f"* {len(lines)} cells, written by rtl/spice_netlist.py",
        "",
    ]
    text += wrap([".subckt", TOP, "VDD", "VSS"] + list(PORTS))
    text += lines
    text.append(f".ends {TOP}")
    return "\n".join(text) + "\n", counts


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--cells", type=Path, default=default_cells())
    args = parser.parse_args(argv)

    try:
        spice, counts = build(args.netlist.read_text(), read_kit_pins(args.cells))
    except (NetlistError, OSError) as error:
        print(f"spice_netlist: {error}", file=sys.stderr)
        return 1

    args.output.write_text(spice)
    total = sum(counts.values())
    print(f"{args.output}: {total} cells")
    for cell in sorted(counts):
        print(f"  {counts[cell]:4d}  {cell}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
