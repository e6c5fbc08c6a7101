#!/usr/bin/env python3
"""CPU time per ms of circuit of a 0.5 ms whole-filter run with each view of the control logic."""

import argparse
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import agreement  # noqa: E402
import netlist  # noqa: E402
import spice  # noqa: E402
from kolvi_model import ModelError  # noqa: E402

DECK = ROOT / "records" / "cpu.sp"
VIEWS = ("logic_events", "logic_gates")
CIRCUIT_MS = 0.5


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measure(run, view):
    """CPU seconds per ms of circuit and wall seconds of one run with a view of the logic."""
    kit = agreement.kit_cells(run, [DECK, ROOT / "benches" / f"{view}.inc"])
    output = f"{view}.dat"
    cpu, wall = children_cpu(), time.monotonic()
    printed = run.simulate(DECK, [output], {"KIT_CELLS": str(kit), "VIEW": view, "OUTPUT": output})
    if "time_points" not in printed:
        raise ModelError(f"{DECK.name} printed no time_points")
    return (children_cpu() - cpu) / CIRCUIT_MS, time.monotonic() - wall, printed["time_points"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--views", nargs="+", choices=VIEWS, default=list(VIEWS))
    args = parser.parse_args(argv)
    try:
        run = spice.Run()
        for view in args.views:
            cpu, wall, points = measure(run, view)
            name = view.removeprefix("logic_")
            print(f"cpu_per_ms_{name}_s = {cpu:.4g}")
            print(f"wall_{name}_s = {wall:.4g}")
            print(f"time_points_{name} = {points:.0f}")
    except (ModelError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
