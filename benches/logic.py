#!/usr/bin/env python3
"""Runs the kolvi_ctrl testbench and reset test in Icarus and prints their figures."""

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
    for top, sources, figure in runs:
        image = Path(folder) / (top + ".vvp")
        log = Path(folder) / (top + ".log")
        log.write_text("")
        sources = [str(path) for path in list(rtl) + sources]
        options = ["-D" + define for define in defines]
        run(["iverilog", "-g2012"] + options + ["-s", top, "-o", str(image)] + sources, folder, log)
        figures[figure] = read_figure(run(["vvp", "-n", str(image)], folder, log), figure)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", nargs="+", type=Path, default=RTL)
    args = parser.parse_args()

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if folder:
            figures = bench(folder, args.rtl)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                figures = bench(scratch, args.rtl)
    except BenchError as error:
        print("logic bench failed: %s" % error, file=sys.stderr)
        return 1

    for name, value in figures.items():
        print("%s = %d" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
