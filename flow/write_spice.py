#!/usr/bin/env python3
"""Types out the flow's final netlist of kolvi_ctrl as a SPICE subcircuit of sky130_fd_sc_hd cells."""

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "kolvi_ctrl" / "base" / "6_final.v"
OUTPUT = ROOT / "spice" / "kolvi_ctrl.spice"
CELL_SPICE = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"

DESIGN = "kolvi_ctrl"
PORTS = ["clk", "rst_n", "range_sel1", "range_sel0", "clk_filter", "bank1", "bank1_b", "slow", "slow_b",
         "int_rst", "int_rst_b", "ready", "vdd", "vss"]
SUPPLIES = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
PREFIX = "sky130_fd_sc_hd__"

# output pins that may be left open, as on a clock tree's load cells
OUTPUTS = {"X", "Y", "Q", "Q_N", "HI", "LO", "COUT", "SUM", "GCLK"}

# Fill and tap cells hold no devices. Decaps do, so they are kept.
NO_DEVICES = re.compile(r"^sky130_fd_sc_hd__(fill|tapvpwrvgnd|tapvgnd|tap)\w*$")

IDENTIFIER = r"(?:\\\S+\s|[A-Za-z_][\w$]*)"
INSTANCE = re.compile(r"^\s*(%s\w+)\s+(%s)\s*\((.*)\)\s*$" % (PREFIX, IDENTIFIER), re.DOTALL)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(%s)?\s*\)" % IDENTIFIER)


class NetlistError(Exception):
    pass


def cell_ports(text):
    """Port order of every cell in the kit's SPICE library."""
    ports = {}
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt":
            ports[fields[1]] = [field for field in fields[2:] if "=" not in field]
    return ports


def transistor_counts(text):
    """Transistors in every cell of the kit's SPICE library."""
    counts = {}
    cell = None
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            cell = fields[1]
            counts[cell] = 0
        elif fields[0].lower() == ".ends":
            cell = None
        elif cell and fields[0][0] in "XxMm" and any("fet" in field for field in fields[1:]):
            counts[cell] += 1
    return counts


def net_name(identifier):
    """A SPICE-safe net name: escaped Verilog names lose the backslash, and odd characters
    become underscores, because ngspice reads $ as the start of a comment."""
    name = identifier.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def read_module(text, design=DESIGN):
    """Ports and instances (cell, name, {pin: net}) of one structural Verilog module."""
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.DOTALL)
    match = re.search(r"\bmodule\s+%s\s*\((.*?)\);(.*?)\bendmodule" % re.escape(design), text, re.DOTALL)
    if not match:
        raise NetlistError("module %s not found" % design)
    ports = [net_name(port) for port in match.group(1).split(",")]

    names = {}

    def unique(identifier):
        name = net_name(identifier)
        if names.setdefault(name, identifier.strip()) != identifier.strip():
            raise NetlistError("%s and %s both become %s" % (names[name], identifier.strip(), name))
        return name

    instances = []
    for statement in match.group(2).split(";"):
        statement = statement.strip()
        if not statement:
            continue
        keyword = statement.split()[0]
        if keyword in ("input", "output", "inout", "wire"):
            if "[" in statement.split("\\")[0]:
                raise NetlistError("buses are not expected: %s" % statement)
            continue
        if keyword == "assign":
            raise NetlistError("assign is not expected: %s" % statement)
        instance = INSTANCE.match(statement)
        if not instance:
            raise NetlistError("unreadable statement: %s" % statement[:80])
        cell, name, body = instance.groups()
        pins = {}
        for pin, net in CONNECTION.findall(body):
            pins[pin] = unique(net) if net else None
        if len(pins) != body.count("."):
            raise NetlistError("unreadable connections of %s" % name)
        instances.append((cell, unique(name), pins))
    return ports, instances


def subcircuit(ports, instances, library, script="flow/write_spice.py", design=DESIGN):
    """SPICE text of the module, and its cell and device counts."""
    missing = set(PORTS) - set(ports) - {"vdd", "vss"}
    if missing or len(ports) != len(PORTS) - 2:
        raise NetlistError("ports differ from %s: %s" % (" ".join(PORTS), " ".join(ports)))
    cells, transistor_count = library

    body = []
    kept = 0
    transistors = 0
    floating = 0
    for cell, name, pins in instances:
        if NO_DEVICES.match(cell):
            continue
        if cell not in cells:
            raise NetlistError("%s is not in the kit's SPICE library" % cell)
        nodes = []
        for port in cells[cell]:
            if port in SUPPLIES:
                nodes.append(SUPPLIES[port])
            elif pins.get(port):
                nodes.append(pins[port])
            elif port in OUTPUTS:
                floating += 1
                nodes.append("open_%d" % floating)
            else:
                raise NetlistError("input %s of %s is not connected" % (port, name))
        unknown = set(pins) - set(cells[cell])
        if unknown:
            raise NetlistError("%s has pins that %s lacks: %s" % (name, cell, " ".join(sorted(unknown))))
        body.append("X%s %s %s" % (name, " ".join(nodes), cell))
        kept += 1
        transistors += transistor_count[cell]

    lines = ["* Generated by %s from the OpenROAD flow's final netlist; do not edit" % script,
             "* %s: %d kit cells, %d transistors" % (design, kept, transistors),
             ".subckt %s %s" % (design, " ".join(PORTS))]
    lines += body
    lines.append(".ends %s" % design)
    return "\n".join(lines) + "\n", kept, transistors


def generate(netlist=NETLIST, pdk_root=None):
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise NetlistError("PDK_ROOT is not set")
    library_text = (Path(pdk_root) / CELL_SPICE).read_text()
    if not Path(netlist).is_file():
        raise NetlistError("%s is missing; run make flow" % netlist)
    ports, instances = read_module(Path(netlist).read_text())
    return subcircuit(ports, instances, (cell_ports(library_text), transistor_counts(library_text)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    args = parser.parse_args()
    try:
        text, cells, transistors = generate(args.netlist)
    except (NetlistError, OSError) as error:
        print("write_spice: %s" % error, file=sys.stderr)
        return 1
    args.out.write_text(text)
    print("%s: %d cells, %d transistors" % (args.out, cells, transistors))
    return 0


if __name__ == "__main__":
    sys.exit(main())
