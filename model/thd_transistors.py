#!/usr/bin/env python3
"""THD of the whole filter on transistors at 1.2 Vpp and 200 Hz, beside the model's, and its record."""

import argparse
import datetime
import subprocess
import sys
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
# the tone starts at the release of reset, 0.2 ms, and is read over four periods 1.5 ms later
WINDOW = (1.7e-3, 1.7e-3 + PERIODS / TONE)
FIGURES = ("thd_transistors_dbc", "thd_model_dbc", "amplitude_v")


def measure():
    run = spice.Run()
    model = run_model.build(run)
    include = agreement.kit_cells(run, [DECK, agreement.FIXTURE])
    run.simulate(DECK, ["thd.dat"], {"KIT_CELLS": str(include)})
    reads, values = agreement.read_once_a_period(run.folder / "thd.dat", *WINDOW)
    values = values - values.mean()
    return {
        "thd_transistors_dbc": thd_dbc(values, PERIODS),
        "thd_model_dbc": model.thd_dbc(frequency=TONE),
        "amplitude_v": tone_amplitude(values, PERIODS),
    }


def record(folder, corners, command, out):
    """Writes the record from the command logs of each corner's run."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True, check=True).stdout.strip()
    rows = []
    for corner in corners:
        log = Path(folder) / "spec" / "thd_transistors" / corner / "command.log"
        values = spice.printed(log.read_text()) if log.is_file() else {}
        if all(name in values for name in FIGURES):
            rows.append(f"| {corner} | {values['amplitude_v']:.3f} | "
                        f"{values['thd_transistors_dbc']:.1f} | {values['thd_model_dbc']:.1f} |")
        else:
            rows.append(f"| {corner} | | failed, see {log} | |")
    today = datetime.date.today().isoformat()
    text = f"""# THD on transistors

The whole filter in the 1 kHz range takes a 200 Hz tone of 1.2 Vpp differential through the bench's
1 kOhm a side, from the release of reset. After 1.5 ms of settling its output is read once a clock
period, 1 us before ph1 ends, as the ADC reads it, over four periods of the tone. The THD sums the
second to ninth harmonics of those 1,280 readings. The model's THD is that of the row `thd`, from
the same corner's block runs. Only the model's figure is judged by sign-off.

This record was made by `{command}` on {today} at commit {commit}, with the extracted OTA and the
other blocks from their schematics.

| Corner | Output amplitude, V peak | THD on transistors, dBc | THD of the model, dBc |
|---|---|---|---|
""" + "\n".join(rows) + "\n"
    Path(out).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", metavar="FOLDER", help="write the record from a finished run")
    parser.add_argument("--corners", nargs="+", default=[])
    parser.add_argument("--command", default="make thd-transistors")
    parser.add_argument("--out", default="doc/thd_transistors.md")
    args = parser.parse_args(argv)
    if args.record:
        record(args.record, args.corners, args.command, args.out)
        return 0
    try:
        result = measure()
    except (ModelError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, number in result.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
