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
# the tight copy's decks take ngspice's own trtol of 1 for XSPICE decks in place of CI's 7
CI_TRTOL = "set xtrtol=7"
TIGHT_TRTOL = "set xtrtol=1"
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
    for deck in (dest / "benches").glob("*.sp"):
        text = deck.read_text()
        if CI_TRTOL in text:
            deck.write_text(text.replace(CI_TRTOL, TIGHT_TRTOL))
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


def voided_reason(log, bench):
    """What the sim log says of a run that printed no figure, or a plain note where it says nothing."""
    prefix = f"{bench} {CORNER}: "
    if log is not None and Path(log).is_file():
        for line in Path(log).read_text(errors="replace").splitlines():
            if line.startswith(prefix) and "=" not in line:
                return line[len(prefix):].strip()
    return "no figure and no reason in the log"


def read_run(out, log=None):
    """The cutoff errors and the sequence events of one signoff sim folder. A bench that signoff voided
    gives None in place of its figures, and its reason from the sim log under "voided"."""
    spec = Path(out) / "spec"
    fc_errors, voided, events = {}, {}, []
    for bench in CUTOFF_BENCHES:
        fc_errors[bench] = summarise.printed(spec / bench / CORNER, "fc_error_db")
        if fc_errors[bench] is None:
            voided[bench] = voided_reason(log, bench)
    for bench in SEQUENCE_BENCHES:
        path = spec / bench / CORNER / "sequence.dat"
        if not path.is_file():
            voided[bench] = voided_reason(log, bench)
            found = [None] * len(EVENTS[bench])
        else:
            try:
                time, columns = figures.read_wrdata(path, figures.VECTORS_PER_BENCH["sequence"])
                found = figures.sequence_events(time, columns)
            except figures.BadWaveform as error:
                raise BadRecord(f"{bench}: {error}") from None
            if len(found) != len(EVENTS[bench]):
                raise BadRecord(f"{bench} has {len(found)} events, not {len(EVENTS[bench])}")
        for (name, ratio), event in zip(EVENTS[bench], found):
            events.append({"bench": bench, "name": name,
                           "tolerance_us": 0.5e6 * ratio / figures.CLOCK_HZ,
                           "settling_us": None if event is None else 1e6 * (event["settled"] - event["release"]),
                           "margin_us": None if event is None else event["margin_us"]})
    if not fc_errors and not events:
        raise BadRecord(f"{out} holds no run")
    return {"fc_error_db": fc_errors, "events": events, "voided": voided}


def difference(a, b):
    return None if a is None or b is None else a - b


def compare(ci, tight):
    """Moves of each figure under CI's options against the tight ones, those beyond tolerance, and the
    benches that one of the two runs lost."""
    if [(e["bench"], e["name"]) for e in ci["events"]] != [(e["bench"], e["name"]) for e in tight["events"]]:
        raise BadRecord("CI's run and the tight run hold different events")
    moves = {"fc_error_db": {bench: difference(ci["fc_error_db"][bench], tight["fc_error_db"][bench])
                             for bench in ci["fc_error_db"]},
             "settling_us": [difference(a["settling_us"], b["settling_us"])
                             for a, b in zip(ci["events"], tight["events"])]}
    beyond = []
    for bench, move in moves["fc_error_db"].items():
        if move is not None and abs(move) > FC_ERROR_TOLERANCE_DB:
            beyond.append(f"fc_error_db of {bench} moved {move:+.4f} dB")
    for event, move in zip(ci["events"], moves["settling_us"]):
        if move is not None and abs(move) > event["tolerance_us"]:
            beyond.append(f"the settling of {event['bench']}, {event['name']}, moved {move:+.1f} us")
    lost = [f"{bench} was voided in the {setting} run ({reason})"
            for setting, run in (("CI", ci), ("tight", tight)) for bench, reason in run["voided"].items()]
    return moves, beyond, lost


def signed(value, digits):
    """A difference with its sign, and no sign on a zero that rounds from below."""
    return f"{round(value, digits) + 0.0:+.{digits}f}"


def cell(value, digits):
    return "voided" if value is None else f"{value:.{digits}f}"


def signed_cell(value, digits):
    return "" if value is None else signed(value, digits)


def markdown(stamp, ci, tight, moves, beyond, lost):
    rows = [f"| fc_error_db ({bench}), dB | {cell(ci['fc_error_db'][bench], 4)} | "
            f"{cell(tight['fc_error_db'][bench], 4)} | {signed_cell(moves['fc_error_db'][bench], 4)} |"
            for bench in CUTOFF_BENCHES]
    for a, b, move in zip(ci["events"], tight["events"], moves["settling_us"]):
        rows.append(f"| settling after the {a['name']} ({a['bench']}), us | {cell(a['settling_us'], 1)} | "
                    f"{cell(b['settling_us'], 1)} | {signed_cell(move, 1)} |")
    for a, b in zip(ci["events"], tight["events"]):
        rows.append(f"| ready margin after the {a['name']} ({a['bench']}), us | {cell(a['margin_us'], 1)} | "
                    f"{cell(b['margin_us'], 1)} | {signed_cell(difference(a['margin_us'], b['margin_us']), 1)} |")
    if beyond:
        verdict = "Beyond tolerance: " + "; ".join(beyond) + "."
    elif lost:
        verdict = "Every figure that both runs read moved less than its tolerance."
    else:
        verdict = "Every figure moved less than its tolerance, so CI's options stand."
    if lost:
        verdict += " Not compared, because " + "; ".join(lost) + "."
    return f"""<!-- Generated by records/convergence.py from a run of make convergence. -->
# Numerical error of the cutoff and settling figures

`passband`, `range100`, `sequence` and `sequence100` ran at {CORNER} with the event view of the logic,
once under the solver options of CI (`benches/solver.inc`: KLU, abstol 1e-11, chgtol 1e-13) and once
under tight ones (reltol 1e-4, default abstol and chgtol, and ngspice's own trtol of 1 for XSPICE
decks where CI's decks set `xtrtol=7`). The event view turns device bypass off in both. A run that
signoff voided is listed below with its reason: the Icarus shim of `d_cosim` reports a time reversal
whenever ngspice takes back a time point after the logic has seen it (`doc/design_notes.md`).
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
        ci = read_run(folder / "ci", folder / "ci.log")
        tight = read_run(folder / "tight", folder / "tight.log")
        moves, beyond, lost = compare(ci, tight)
    except (BadRecord, summarise.BadRecord, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    args.out.write_text(markdown(stamp, ci, tight, moves, beyond, lost))
    print(f"{args.out}: " + ("within tolerance" if not (beyond or lost) else "; ".join(beyond + lost)))
    return 0 if not (beyond or lost) else 1


if __name__ == "__main__":
    sys.exit(main())
