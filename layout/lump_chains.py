#!/usr/bin/env python3
"""Magic's extraction of a drawn leaf with each resistor chain's wiring capacitance moved to its ends.

A leaf's resistors are drawn as chains of equal segments. Magic gives every node inside a chain its
own capacitance, so every such node becomes a state that the whole-filter transient must follow
through each clock edge, though its time constant lies far above anything the filter resolves. This
script writes the same devices with every capacitor end that sat inside a chain moved to the chain's
nearer end, by resistance (a pi section in place of the distributed line: the same total
capacitance and, to first order, the same Elmore delay). A capacitor whose two ends land on one node
carries no charge and is dropped; capacitors that land on one pair of nodes are summed. The written
file is a generated view: it says so in its first line, with the command and the input that made it.

    python3 layout/lump_chains.py build/extracted/kolvi_prefilter.spice build/lumped/kolvi_prefilter.spice
"""

import argparse
import heapq
import re
import sys
from collections import defaultdict
from pathlib import Path

RESISTOR = re.compile(r"sky130_fd_pr__res_\w+")
LENGTH = re.compile(r"\bl=([0-9.eE+-]+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


class LumpError(Exception):
    pass


def value(text):
    """A capacitance in farads from Magic's value, plain or with a unit prefix."""
    match = re.fullmatch(r"([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpna]?)F?", text)
    if not match:
        raise LumpError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def lines_of(text):
    """Logical lines, with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def parse(text):
    """The subcircuit line, device lines and capacitors (name, a, b, farads) of a flat netlist."""
    header = None
    devices, capacitors = [], []
    for line in lines_of(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if header is not None:
                raise LumpError("more than one subcircuit")
            header = words
        elif head == ".ends":
            continue
        elif head.startswith("c"):
            if len(words) != 4:
                raise LumpError(f"unreadable capacitor line: {line}")
            capacitors.append((words[0], words[1], words[2], value(words[3])))
        elif head.startswith("x"):
            devices.append(words)
        else:
            raise LumpError(f"unexpected line: {line}")
    if header is None:
        raise LumpError("no .subckt line")
    if not capacitors:
        raise LumpError("no capacitors: not an extraction with capacitance")
    return header, devices, capacitors


def chains(header, devices):
    """Each node inside a resistor chain mapped to its nearer kept node. A node is inside a chain when
    it is no port and every device terminal on it is an end of a resistor (a resistor's third node,
    its body, does not count); resistance is taken as each segment's drawn length."""
    ports = set(header[2:])
    ends = defaultdict(list)       # node -> [(other end, length)]
    other = set()                  # nodes on any terminal but a resistor's ends
    for words in devices:
        model = next((w for w in words[1:] if RESISTOR.fullmatch(w)), None)
        if model:
            a, b, body = words[1], words[2], words[3]
            found = LENGTH.search(" ".join(words))
            if not found:
                raise LumpError(f"resistor without l: {' '.join(words)}")
            length = float(found.group(1))
            if a != b:
                ends[a].append((b, length))
                ends[b].append((a, length))
            other.add(body)
        else:
            nodes = [w for w in words[1:] if "=" not in w][:-1]
            other.update(nodes)
    inside = {n for n in ends if n not in ports and n not in other}
    # nearest kept node by Dijkstra from every kept node at once; ties go to the name first in order
    best = {}
    queue = [(0.0, node, node) for node in sorted(ends) if node not in inside]
    heapq.heapify(queue)
    while queue:
        distance, node, kept = heapq.heappop(queue)
        if node in best:
            continue
        best[node] = kept
        for neighbour, length in ends[node]:
            if neighbour in inside and neighbour not in best:
                heapq.heappush(queue, (distance + length, neighbour, kept))
    missing = sorted(inside - best.keys())
    if missing:
        raise LumpError(f"chain nodes that reach no kept node: {', '.join(missing[:5])}")
    return {node: best[node] for node in inside}


def lump(text, source="", command=""):
    header, devices, capacitors = parse(text)
    mapping = chains(header, devices)
    total = sum(c for *_, c in capacitors)
    summed = defaultdict(float)
    for _, a, b, farads in capacitors:
        a, b = mapping.get(a, a), mapping.get(b, b)
        if a == b:
            continue
        summed[tuple(sorted((a, b)))] += farads
    kept = sum(summed.values())
    out = [f"* {header[1]}: generated by layout/lump_chains.py from {source}, not hand-written",
           f"* {command}",
           f"* {len(mapping)} chain nodes lumped to their ends; capacitance {kept * 1e15:.1f} fF "
           f"of Magic's {total * 1e15:.1f} fF (the rest sat across one lumped node)",
           " ".join(header)]
    out += [" ".join(words) for words in devices]
    for index, ((a, b), farads) in enumerate(sorted(summed.items())):
        out.append(f"Cl{index} {a} {b} {farads:.6g}")
    out.append(f".ends {header[1]}")
    return "\n".join(out) + "\n", len(mapping), kept, total


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extraction", type=Path)
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        text, nodes, kept, total = lump(args.extraction.read_text(), str(args.extraction),
                                        "python3 layout/lump_chains.py " + " ".join(sys.argv[1:]))
    except (LumpError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: {nodes} chain nodes lumped, {kept * 1e15:.1f} of {total * 1e15:.1f} fF kept")
    return 0


if __name__ == "__main__":
    sys.exit(main())
