#!/usr/bin/env python3
"""Numerical error of the cutoff and settling figures: passband, range100, sequence and sequence100
under CI's solver options beside tight ones, written to doc/convergence.md."""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "records"))
import figures  # noqa: E402
import summarise  # noqa: E402

SOLVER = Path("benches") / "solver.inc"
TIGHT = """* Tight solver options of the convergence record, written by records/convergence.py
.options klu
.options reltol=1e-4
"""
# The tight copy's decks keep trtol 7: with ngspice's trtol of 1 for XSPICE decks the Icarus shim of
# d_cosim reported time reversals when ngspice took back a time point, and the runs were voided.
CORNER = "tt_1v80_27c"
CUTOFF_BENCHES = ("passband", "range100")
SEQUENCE_BENCHES = ("sequence", "sequence100")
BENCHES = CUTOFF_BENCHES + SEQUENCE_BENCHES
# the largest move of a cutoff error under CI's options against the tight ones that leaves it trusted;
# a settling time may move by half of its filter clock period
FC_ERROR_TOLERANCE_DB = 0.005
# each event of a sequence bench, with its filter clock period in periods of the 64 kHz clock
EVENTS = {
    "sequence": [("release into 1 kHz", 1), ("change to 250 Hz", 1),
                 ("change back to 1 kHz with the step", 1)],
    "sequence100": [("release into 100 Hz", 10), ("change to 1 kHz", 1),
                    ("change back to 100 Hz with the step", 10)],
}
# built views that the copy takes from this tree
BUILT = ("layout", "events", "flow")


class BadRecord(Exception):
    pass


def tight_tree(root, dest):
    """A copy of the project's files with the tight solver options, sharing this tree's built views."""
    listing = subprocess.run(["git", "ls-files", "--cached", "--others", "--exclude-standard"],
                             cwd=root, capture_output=True, text=True, check=True).stdout.split("\n")
    if dest.exists():
        shutil.rmtree(dest)
    for name in filter(None, listing):
        source = root / name
        if source.is_file():
            target = dest / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    (dest / SOLVER).write_text(TIGHT)
    (dest / "build").mkdir(exist_ok=True)
    for name in BUILT:
        if not (root / "build" / name).exists():
            raise BadRecord(f"build/{name} is missing; run make first")
        os.symlink(root / "build" / name, dest / "build" / name)
    return dest


def simulate(tree, out, log):
    command = ["signoff", "sim", "signoff/kolvi.toml", *BENCHES, "--corner", CORNER, "--samples", "0",
               "-j", str(len(BENCHES)), "--out", str(out)]
    with open(log, "w") as stream:
        stream.write("$ " + " ".join(command) + "\n")
        stream.flush()
        result = subprocess.run(command, cwd=tree, stdout=stream, stderr=subprocess.STDOUT)
        stream.write(f"exit {result.returncode}\n")


def read_run(out):
    """The cutoff errors and the sequence events of one signoff sim folder."""
    spec = Path(out) / "spec"
    fc_errors = {}
    for bench in CUTOFF_BENCHES:
        value = summarise.printed(spec / bench / CORNER, "fc_error_db")
        if value is None:
            raise BadRecord(f"{spec / bench / CORNER} printed no fc_error_db")
        fc_errors[bench] = value
    events = []
    for bench in SEQUENCE_BENCHES:
        try:
            time, columns = figures.read_wrdata(spec / bench / CORNER / "sequence.dat",
                                                figures.VECTORS_PER_BENCH["sequence"])
            found = figures.sequence_events(time, columns)
        except figures.BadWaveform as error:
            raise BadRecord(f"{bench}: {error}") from None
        if len(found) != len(EVENTS[bench]):
            raise BadRecord(f"{bench} has {len(found)} events, not {len(EVENTS[bench])}")
        for (name, ratio), event in zip(EVENTS[bench], found):
            events.append({"bench": bench, "name": name,
                           "tolerance_us": 0.5e6 * ratio / figures.CLOCK_HZ,
                           "settling_us": 1e6 * (event["settled"] - event["release"]),
                           "margin_us": event["margin_us"]})
    return {"fc_error_db": fc_errors, "events": events}


def compare(ci, tight):
    """Moves of each figure under CI's options against the tight ones, and those beyond tolerance."""
    if [(e["bench"], e["name"]) for e in ci["events"]] != [(e["bench"], e["name"]) for e in tight["events"]]:
        raise BadRecord("CI's run and the tight run hold different events")
    moves = {"fc_error_db": {bench: ci["fc_error_db"][bench] - tight["fc_error_db"][bench]
                             for bench in ci["fc_error_db"]},
             "settling_us": [a["settling_us"] - b["settling_us"]
                             for a, b in zip(ci["events"], tight["events"])]}
    beyond = []
    for bench, move in moves["fc_error_db"].items():
        if abs(move) > FC_ERROR_TOLERANCE_DB:
            beyond.append(f"fc_error_db of {bench} moved {move:+.4f} dB")
    for event, move in zip(ci["events"], moves["settling_us"]):
        if abs(move) > event["tolerance_us"]:
            beyond.append(f"the settling of {event['bench']}, {event['name']}, moved {move:+.1f} us")
    return moves, beyond


def signed(value, digits):
    """A difference with its sign, and no sign on a zero that rounds from below."""
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def markdown(stamp, ci, tight, moves, beyond):
    rows = [f"| fc_error_db ({bench}), dB | {ci['fc_error_db'][bench]:.4f} | "
            f"{tight['fc_error_db'][bench]:.4f} | {signed(moves['fc_error_db'][bench], 4)} |"
            for bench in CUTOFF_BENCHES]
    for a, b, move in zip(ci["events"], tight["events"], moves["settling_us"]):
        rows.append(f"| settling after the {a['name']} ({a['bench']}), us | {a['settling_us']:.1f} | "
                    f"{b['settling_us']:.1f} | {signed(move, 1)} |")
    for a, b in zip(ci["events"], tight["events"]):
        rows.append(f"| ready margin after the {a['name']} ({a['bench']}), us | {a['margin_us']:.1f} | "
                    f"{b['margin_us']:.1f} | {signed(a['margin_us'] - b['margin_us'], 1)} |")
    verdict = ("Every figure moved less than its tolerance, so CI's options stand."
               if not beyond else "Beyond tolerance: " + "; ".join(beyond) + ".")
    return f"""<!-- Generated by records/convergence.py from a run of make convergence. -->
# Numerical error of the cutoff and settling figures

`passband`, `range100`, `sequence` and `sequence100` ran at {CORNER} with the event view of the logic,
once under the solver options of CI (`benches/solver.inc`: KLU, abstol 1e-11, chgtol 1e-13) and once
under tight ones (reltol 1e-4, default abstol and chgtol). Both keep trtol at 7 through `xtrtol`:
with the trtol of 1 that ngspice sets for XSPICE devices, the Icarus shim of `d_cosim` reported time
reversals when ngspice took back a time point, and those runs were voided (`doc/design_notes.md`).
The event view turns device bypass off in both.
CI's options may move a cutoff error by {FC_ERROR_TOLERANCE_DB} dB and each event's settling by half
a period of its filter clock (7.8 us at 64 kHz, 78.1 us at 6.4 kHz). The settling runs from the
release of `int_rst` to the last entry into the 0.1% band, read once a filter clock period.

This record was made by {summarise.stamp_text(stamp)}.

| Figure | CI's options | Tight | Difference |
|---|---|---|---|
""" + "\n".join(rows) + f"\n\n{verdict}\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "convergence")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "convergence.md")
    parser.add_argument("--command", default="make convergence")
    parser.add_argument("--summarise", action="store_true", help="only write the record of a finished run")
    args = parser.parse_args(argv)
    folder = args.folder.resolve()
    try:
        if not args.summarise:
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            summarise.write_stamp(folder / "stamp", args.command, ROOT)
            tree = tight_tree(ROOT, folder / "tight_tree")
            runs = [(ROOT, folder / "ci", folder / "ci.log"), (tree, folder / "tight", folder / "tight.log")]
            with ThreadPoolExecutor(max_workers=len(runs)) as pool:
                list(pool.map(lambda run: simulate(*run), runs))
        stamp = summarise.read_stamp(folder / "stamp")
        ci, tight = read_run(folder / "ci"), read_run(folder / "tight")
        moves, beyond = compare(ci, tight)
    except (BadRecord, summarise.BadRecord, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.write_text(markdown(stamp, ci, tight, moves, beyond))
    print(f"{args.out}: " + ("within tolerance" if not beyond else "; ".join(beyond)))
    return 0 if not beyond else 1


if __name__ == "__main__":
    sys.exit(main())
