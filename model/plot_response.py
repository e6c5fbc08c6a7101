#!/usr/bin/env python3
"""Plots the filter's response for the README: the model's curves and the transistor figures of one run."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import biquad  # noqa: E402


def transistor_points(values):
    """Gain at the cutoff relative to DC, in dB, from the fc_error rows of a values.csv at tt."""
    points = {}
    with open(values, newline="") as stream:
        for row in csv.DictReader(stream):
            if row["where"] == "tt_1v80_27c" and row["row"] in ("passband_tt", "range250_tt"):
                frequency = 1e3 if row["row"] == "passband_tt" else 250.0
                points[frequency] = float(row["value"]) - 3
    if len(points) != 2:
        raise SystemExit(f"{values} lacks passband_tt or range250_tt at tt_1v80_27c")
    return points


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--run", required=True, help="name of that run, for the caption")
    parser.add_argument("--out", default="doc/response.png")
    args = parser.parse_args()

    caps = biquad.solve()
    frequency = np.logspace(1, np.log10(biquad.FS / 2), 400)
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for label, ranged in (("1 kHz range", caps), ("250 Hz range", caps.with_bank())):
        response = biquad.chain_response(ranged, frequency) / biquad.chain_response(ranged, 0.0)
        axis.semilogx(frequency, 20 * np.log10(np.abs(response)), label=f"{label}, model")
    for f, gain in transistor_points(args.values).items():
        axis.semilogx([f], [gain], "ko")
    axis.semilogx([], [], "ko", label="schematic, tt 1.8 V 27 C")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain relative to DC (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title(f"Kolvi response at tt ({args.run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.out)


if __name__ == "__main__":
    main()
