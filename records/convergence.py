#!/usr/bin/env python3
"""Numerical error of the settling figures: passband and sequence under CI's solver options beside
tight ones, written to doc/convergence.md."""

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
CORNER = "tt_1v80_27c"
BENCHES = ("passband", "sequence")
# the largest moves of CI's options against the tight ones that leave the figures trusted
FC_ERROR_TOLERANCE_DB = 0.005
SETTLING_TOLERANCE_US = 50.0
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
    """fc_error_db of passband and the events of sequence from one signoff sim folder."""
    spec = Path(out) / "spec"
    fc_error = summarise.printed(spec / "passband" / CORNER, "fc_error_db")
    if fc_error is None:
        raise BadRecord(f"{spec / 'passband' / CORNER} printed no fc_error_db")
    try:
        time, columns = figures.read_wrdata(spec / "sequence" / CORNER / "sequence.dat",
                                            figures.VECTORS_PER_BENCH["sequence"])
        events = figures.sequence_events(time, columns)
    except figures.BadWaveform as error:
        raise BadRecord(str(error)) from None
    return {"fc_error_db": fc_error,
            "settling_us": [1e6 * (event["settled"] - event["release"]) for event in events],
            "margin_us": [event["margin_us"] for event in events]}


def compare(ci, tight):
    """Moves of each figure under CI's options against the tight ones, and those beyond tolerance."""
    if len(ci["settling_us"]) != len(tight["settling_us"]):
        raise BadRecord(f"CI's run has {len(ci['settling_us'])} events and the tight run "
                        f"{len(tight['settling_us'])}")
    moves = {"fc_error_db": ci["fc_error_db"] - tight["fc_error_db"],
             "settling_us": [a - b for a, b in zip(ci["settling_us"], tight["settling_us"])]}
    beyond = []
    if abs(moves["fc_error_db"]) > FC_ERROR_TOLERANCE_DB:
        beyond.append(f"fc_error_db moved {moves['fc_error_db']:+.4f} dB")
    for number, move in enumerate(moves["settling_us"], start=1):
        if abs(move) > SETTLING_TOLERANCE_US:
            beyond.append(f"the settling of event {number} moved {move:+.1f} us")
    return moves, beyond


def signed(value, digits):
    """A difference with its sign, and no sign on a zero that rounds from below."""
    return f"{round(value, digits) + 0.0:+.{digits}f}"


EVENT_NAMES = ("release into 1 kHz", "change to 250 Hz", "change back to 1 kHz with the step")


def markdown(stamp, ci, tight, moves, beyond):
    rows = [f"| fc_error_db (passband), dB | {ci['fc_error_db']:.4f} | {tight['fc_error_db']:.4f} | "
            f"{signed(moves['fc_error_db'], 4)} |"]
    for number, (a, b, move) in enumerate(zip(ci["settling_us"], tight["settling_us"],
                                              moves["settling_us"])):
        name = EVENT_NAMES[number] if number < len(EVENT_NAMES) else f"event {number + 1}"
        rows.append(f"| settling after the {name}, us | {a:.1f} | {b:.1f} | {signed(move, 1)} |")
    for number, (a, b) in enumerate(zip(ci["margin_us"], tight["margin_us"])):
        name = EVENT_NAMES[number] if number < len(EVENT_NAMES) else f"event {number + 1}"
        rows.append(f"| ready margin after the {name}, us | {a:.1f} | {b:.1f} | {signed(a - b, 1)} |")
    verdict = ("Every figure moved less than its tolerance, so CI's options stand."
               if not beyond else "Beyond tolerance: " + "; ".join(beyond) + ".")
    return f"""<!-- Generated by records/convergence.py from a run of make convergence. -->
# Numerical error of the settling figures

`passband` and `sequence` ran at {CORNER} with the event view of the logic, once under the solver
options of CI (`benches/solver.inc`: KLU, abstol 1e-11, chgtol 1e-13) and once under tight ones
(reltol 1e-4, default abstol and chgtol). The event view turns device bypass off in both, and both
keep ngspice's trtol of 7. CI's options may move fc_error_db by {FC_ERROR_TOLERANCE_DB} dB and each
event's settling by {SETTLING_TOLERANCE_US:g} us. The settling runs from the release of `int_rst`
to the last entry into the 0.1% band.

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
