#!/usr/bin/env python3
"""THD of the whole filter on transistors at 1.2 Vpp and 200 Hz, beside the model's, and its record."""

import argparse
import datetime
import math
import subprocess
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import agreement  # noqa: E402
import netlist  # noqa: E402
import run_model  # noqa: E402
import spice  # noqa: E402
from kolvi_model import ModelError, thd_dbc, tone_amplitude  # noqa: E402

DECK = run_model.DECKS / "thd.sp"
TONE = 200.0
PERIODS = 4
# The tone starts at the release of reset, 0.2 ms, and is read over four periods 3.2 ms later, 14 time
# constants of the 1 kHz poles. A window 1.5 ms after the start read the tone's onset, not distortion.
WINDOW = (3.4e-3, 3.4e-3 + PERIODS / TONE)
FIGURES = ("thd_transistors_dbc", "thd_model_dbc", "amplitude_v")
# time-step control of each run: ngspice's trtol of 1, and the same with reltol 1e-4; a record row
# takes the looser setting only where THD and each odd harmonic move less than 1 dB between them
SETTINGS = {"trtol1": "trtol=1", "tight": "trtol=1 reltol=1e-4"}
BENCHES = {"trtol1": "thd_transistors", "tight": "thd_transistors_tight"}
AGREEMENT_DB = 1.0
# the fixture's step is the differential peak, so full scale is step = 0.6 in the deck
FULL_SCALE_PEAK = 0.6


def measure(setting):
    run = spice.Run()
    model = run_model.build(run)
    include = agreement.kit_cells(run, [DECK])
    run.simulate(DECK, ["thd.dat"], {"KIT_CELLS": str(include), "TIME_STEP": SETTINGS[setting]})
    reads, values = agreement.read_once_a_period(run.folder / "thd.dat", *WINDOW)
    values = values - values.mean()
    amplitude = tone_amplitude(values, PERIODS)
    if not 0.9 * FULL_SCALE_PEAK < amplitude < 1.1 * FULL_SCALE_PEAK:
        raise ModelError(f"the output tone is {amplitude:.3f} V peak, not full scale")
    return {
        "thd_transistors_dbc": thd_dbc(values, PERIODS),
        "thd_model_dbc": model.thd_dbc(frequency=TONE),
        "amplitude_v": amplitude,
    }


def harmonics(path):
    """Third, fifth and seventh harmonics of a corner's readings, in dBc."""
    reads, values = agreement.read_once_a_period(path, *WINDOW)
    values = values - values.mean()
    fundamental = tone_amplitude(values, PERIODS)
    return [20 * math.log10(tone_amplitude(values, h * PERIODS) / fundamental) for h in (3, 5, 7)]


def read_corner(folder, setting, corner):
    """THD, amplitude and the odd harmonics of one run, or None where the run left no figures."""
    run = Path(folder) / "spec" / BENCHES[setting] / corner
    log = run / "command.log"
    values = spice.printed(log.read_text()) if log.is_file() else {}
    if not all(name in values for name in FIGURES):
        return None
    try:
        odd = harmonics(run / "thd.dat")
    except (ModelError, OSError, ValueError):
        return None
    return {"thd": values["thd_transistors_dbc"], "odd": odd, "amplitude": values["amplitude_v"],
            "model": values["thd_model_dbc"]}


def chosen(loose, tight):
    """The setting that a record row takes: the looser where THD and H3, H5 and H7 each move less than
    AGREEMENT_DB against the tight run, else the tight; None where the tight run is missing."""
    if tight is None:
        return None
    if loose is None:
        return "tight"
    return "trtol1" if largest_move(loose, tight) < AGREEMENT_DB else "tight"


def largest_move(loose, tight):
    """The largest change of THD, H3, H5 and H7 between the two settings, in dB; None where a run is
    missing."""
    if loose is None or tight is None:
        return None
    moves = [abs(loose["thd"] - tight["thd"])] + [abs(a - b) for a, b in zip(loose["odd"], tight["odd"])]
    return max(moves)


def cells(found):
    if found is None:
        return "failed | | | "
    return f"{found['thd']:.1f} | " + " | ".join(f"{h:.1f}" for h in found["odd"])


def extracted_at(commit, config="signoff/kolvi.toml"):
    """The leaves with a layout key in the whole-filter configuration at a commit."""
    text = subprocess.run(["git", "show", f"{commit}:{config}"], capture_output=True, text=True,
                          check=True, cwd=Path(__file__).resolve().parents[1]).stdout
    return [cell["name"] for cell in tomllib.loads(text).get("cell", []) if cell.get("layout")]


def record(folder, corners, command, out, commit=None):
    """Writes the record from the command logs and waveforms of each corner's two runs."""
    if commit is None:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
    rows, taken, failed = [], [], []
    for corner in corners:
        loose = read_corner(folder, "trtol1", corner)
        tight = read_corner(folder, "tight", corner)
        setting = chosen(loose, tight)
        if setting is None:
            failed.append(corner)
            taken.append(f"| {corner} | failed | | |")
        else:
            found = loose if setting == "trtol1" else tight
            move = largest_move(loose, tight)
            moved = "trtol 1 failed" if move is None else f"{move:.1f}"
            taken.append(f"| {corner} | {found['amplitude']:.3f} | {found['thd']:.1f} | {found['model']:.1f} |"
                         f" {SETTINGS[setting]} | {moved} |")
        rows.append(f"| {corner} | {cells(loose)} | {cells(tight)} |")
    today = datetime.date.today().isoformat()
    leaves = extracted_at(commit)
    views = (", ".join(f"`{name}`" for name in leaves) + " extracted" if leaves else "no leaf extracted")
    text = f"""<!-- Generated by model/thd_transistors.py from a run of make thd-transistors. -->
# THD on transistors

The whole filter in the 1 kHz range takes a 200 Hz tone of 1.2 Vpp differential through the bench's
1 kOhm a side, from the release of reset. After 3.2 ms of settling its output is read once a clock
period, 1 us before ph1 ends, as the ADC reads it, over four periods of the tone. The THD sums the
second to ninth harmonics of those 1,280 readings. The model's THD is that of the row `thd`, from
the same corner's block runs. Only the model's figure is judged by sign-off.

Every corner ran twice, under ngspice's trtol of 1 and under trtol 1 with reltol 1e-4. A row takes
the looser setting only where THD and each of H3, H5 and H7 moved less than {AGREEMENT_DB:g} dB
between the two. The control logic is held in the 1 kHz range by a stand-in of sources and the
logic's output buffers (`benches/logic_fixed.inc`), because the event view's Icarus shim voids a run
whenever ngspice takes back a time point, which tight time-step control does often.

This record was made by `{command}` on {today} at commit {commit}, with {views} and the
other leaves from their schematics.

A row that takes the tight setting was not run against a tighter one, so its figures are not shown
to have converged; the last column gives the largest move of THD, H3, H5 and H7 between the two
settings.

| Corner | Output, V peak differential | THD on transistors, dBc | THD of the model, dBc | Setting | Largest move, dB |
|---|---|---|---|---|---|
""" + "\n".join(taken) + """

| Corner | trtol 1: THD, dBc | H3 | H5 | H7 | trtol 1, reltol 1e-4: THD, dBc | H3 | H5 | H7 |
|---|---|---|---|---|---|---|---|---|
""" + "\n".join(rows) + "\n"
    if failed:
        text += f"\nNo figure at {', '.join(failed)}: see the runs' command.log files.\n"
    Path(out).write_text(text)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", metavar="FOLDER", help="write the record from a finished run")
    parser.add_argument("--corners", nargs="+", default=[])
    parser.add_argument("--command", default="make thd-transistors")
    parser.add_argument("--out", default="doc/thd_transistors.md")
    parser.add_argument("--commit", help="commit of the run, when the record is written later")
    parser.add_argument("--setting", choices=sorted(SETTINGS), default="trtol1")
    args = parser.parse_args(argv)
    if args.record:
        failed = record(args.record, args.corners, args.command, args.out, args.commit)
        return 1 if failed else 0
    try:
        result = measure(args.setting)
    except (ModelError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
