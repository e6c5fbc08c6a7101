#!/usr/bin/env python3
"""Times the routed kolvi_ctrl from build/flow at the slow and fast corners and counts its violations."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
DESIGN = "kolvi_ctrl"
RESULTS = Path("results") / "sky130hd" / DESIGN / "base"
REPORTS = Path("reports") / "sky130hd" / DESIGN / "base"
LIBERTY = Path("sky130A") / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# each corner's Liberty, as in flow/config.mk
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
DERATE = 0.05

# files the flow ran on, against their copies in build/flow/source
SOURCES = ["rtl/kolvi_ctrl.sv", "flow/config.mk", "flow/constraint.sdc"]
TIMEOUT = 300

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 6]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 6]"
"""

ANTENNA_SCRIPT = """\
read_db {odb}
check_antennas
"""


class BenchError(Exception):
    pass


def run(command, folder, log):
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                                stdin=subprocess.DEVNULL)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError("%s: %s" % (command[0], error))
    output = result.stdout + result.stderr
    Path(log).write_text(output)
    if result.returncode != 0:
        raise BenchError("%s exited with %d, see %s" % (command[0], result.returncode, log))
    return output


def one_number(text, pattern, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError("%s: expected one match, found %d" % (what, len(found)))
    try:
        return float(found[0])
    except ValueError:
        raise BenchError("%s: not a number: %s" % (what, found[0]))


def read_slacks(log):
    """Worst setup and hold slack in ns from the STA log."""
    if re.search(r"^(Error|\[ERROR)", log, re.MULTILINE):
        raise BenchError("OpenSTA reported an error")
    setup = one_number(log, r"^setup_slack (\S+)\s*$", "setup slack")
    hold = one_number(log, r"^hold_slack (\S+)\s*$", "hold slack")
    return setup, hold


def read_antennas(log):
    """Nets that break the antenna rule, from check_antennas."""
    return int(one_number(log, r"Found (\d+) net violations", "antenna net violations"))


def read_route_drc(report):
    """Markers in the detailed router's final DRC report; an empty report has none."""
    text = Path(report).read_text()
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if text.strip() and markers == 0:
        raise BenchError("unreadable DRC report %s" % report)
    return markers


def check_sources(work, root=ROOT):
    for name in SOURCES:
        used = Path(work) / "source" / name
        if not used.is_file():
            raise BenchError("%s is missing; run make flow" % used)
        if used.read_bytes() != (Path(root) / name).read_bytes():
            raise BenchError("%s changed since the flow ran; run make flow" % name)


def bench(work, folder, pdk_root):
    work = Path(work)
    check_sources(work)
    results = work / RESULTS
    for name in ("6_final.v", "6_final.spef", "6_final.sdc", "6_final.odb"):
        if not (results / name).is_file():
            raise BenchError("%s is missing; run make flow" % (results / name))

    figures = {}
    for corner, liberty in CORNERS.items():
        script = Path(folder) / ("sta_%s.tcl" % corner)
        script.write_text(STA_SCRIPT.format(
            liberty=Path(pdk_root) / LIBERTY / liberty, netlist=results / "6_final.v", design=DESIGN,
            spef=results / "6_final.spef", sdc=results / "6_final.sdc",
            early=1 - DERATE, late=1 + DERATE))
        log = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder,
                  Path(folder) / ("sta_%s.log" % corner))
        figures["setup_slack_%s_ns" % corner], figures["hold_slack_%s_ns" % corner] = read_slacks(log)

    script = Path(folder) / "antennas.tcl"
    script.write_text(ANTENNA_SCRIPT.format(odb=results / "6_final.odb"))
    log = run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(script)], folder,
              Path(folder) / "antennas.log")
    antennas = read_antennas(log)

    drc = work / REPORTS / "5_route_drc.rpt"
    if not drc.is_file():
        raise BenchError("%s is missing; run make flow" % drc)
    figures["violations"] = read_route_drc(drc) + antennas
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args()

    pdk_root = os.environ.get("PDK_ROOT")
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not pdk_root:
            raise BenchError("PDK_ROOT is not set")
        if folder:
            figures = bench(args.work, folder, pdk_root)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                figures = bench(args.work, scratch, pdk_root)
    except BenchError as error:
        print("flow bench failed: %s" % error, file=sys.stderr)
        return 1

    for name, value in figures.items():
        if name == "violations":
            print("%s = %d" % (name, value))
        else:
            print("%s = %.4f" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
