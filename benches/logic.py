#!/usr/bin/env python3
"""Runs the kolvi_ctrl testbench and reset test in Icarus, on the RTL and on the flow's final netlist,
and prints the figures of each."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "kolvi_ctrl.sv"]
TESTS = ROOT / "tests" / "logic"
NETLIST = ROOT / "build" / "flow" / "results" / "sky130hd" / "kolvi_ctrl" / "base" / "6_final.v"
CELL_VERILOG = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
# The kit's functional cell models take a unit delay each, so that the benches also see the reset
# reach the outputs through real gates.
NETLIST_DEFINES = ["FUNCTIONAL", "UNIT_DELAY=#1"]

# testbench: sources and the figure it prints
RUNS = [
    ("kolvi_ctrl_tb", [TESTS / "kolvi_ctrl_model.sv", TESTS / "kolvi_ctrl_tb.sv"], "failures"),
    ("kolvi_ctrl_reset_tb", [TESTS / "kolvi_ctrl_reset_tb.sv"], "unknown_outputs"),
]
TIMEOUT = 300


class BenchError(Exception):
    pass


def read_figure(log, name):
    """The count printed as 'name = N'; exactly one such line must be there."""
    values = re.findall(r"^%s = (\S+)\s*$" % re.escape(name), log, re.MULTILINE)
    if len(values) != 1:
        raise BenchError("expected one '%s = N' line, found %d" % (name, len(values)))
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError("'%s' is not a count: %s" % (name, values[0]))
    return int(values[0])


def run(command, folder, log):
    """Runs command in folder, keeps its output in log, and returns it."""
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError("%s: %s" % (command[0], error))
    output = result.stdout + result.stderr
    with open(log, "a") as handle:
        handle.write("$ %s\n%s" % (" ".join(map(str, command)), output))
    if result.returncode != 0:
        sys.stderr.write(output)
        raise BenchError("%s exited with %d" % (command[0], result.returncode))
    return result.stdout


def bench(folder, rtl=RTL, runs=RUNS, defines=()):
    figures = {}
    folder = Path(folder).resolve()
    for top, sources, figure in runs:
        image = folder / (top + ".vvp")
        log = folder / (top + ".log")
        log.write_text("")
        sources = [str(Path(path).resolve()) for path in list(rtl) + sources]
        options = ["-D" + define for define in defines]
        run(["iverilog", "-g2012"] + options + ["-s", top, "-o", str(image)] + sources, folder, log)
        figures[figure] = read_figure(run(["vvp", "-n", str(image)], folder, log), figure)
    return figures


def netlist_sources(netlist=NETLIST, pdk_root=None):
    """The flow's final netlist behind the kit's cell models; either missing fails."""
    pdk_root = pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    kit = Path(pdk_root) / CELL_VERILOG
    sources = [kit / "primitives.v", kit / "sky130_fd_sc_hd.v", Path(netlist)]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError("missing %s (run make flow)" % ", ".join(missing))
    return sources


def both_views(folder, rtl):
    """Figures of the RTL and of the flow's netlist, each in a folder of its own."""
    views = [("rtl", rtl, ()), ("netlist", netlist_sources(), NETLIST_DEFINES)]
    results = []
    for name, sources, defines in views:
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        results.append((name, bench(place, sources, defines=defines)))
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", nargs="+", type=Path, default=RTL)
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            results = both_views(folder, args.rtl)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                results = both_views(scratch, args.rtl)
    except BenchError as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        return 1

    # every value printed under a name is judged, so the RTL and the netlist are held to each row
    for view, figures in results:
        for name, value in figures.items():
            print("%s: %s = %d" % (view, name, value), file=sys.stderr)
            print("%s = %d" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
