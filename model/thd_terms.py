#!/usr/bin/env python3
"""The model's THD at full scale and 200 Hz with all its distortion terms and with each alone, from
the fit files of model runs, beside the harmonics of the transistor THD record."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kolvi_model as km  # noqa: E402
import run_model  # noqa: E402

TONE = 200.0
PERIODS = 20
ODD = (3, 5, 7)
# a fifth-order fit of the held levels holds no seventh harmonic
LEVEL_HARMONICS = (3, 5)


def linear_ota(ota):
    return km.Ota(ota.levels, np.full_like(ota.gains, ota.dc_gain), ota.gbw, ota.noise_frequency,
                  ota.noise_density)


def linear_branch(branch):
    return km.SamplingBranch(branch.stair_in, branch.dc_gain * branch.stair_in, branch.tones,
                             branch.noise_frequency, branch.noise_density, branch.fs)


def linear_switch(switch):
    resistance = np.full_like(switch.resistance, switch.on_resistance(switch.vcm))
    return km.Switch(switch.levels, resistance, switch.charge_levels, switch.charge, switch.vcm)


def variants(model):
    """The model with every term, and with one term each while the others are made linear."""
    ota, branch, switch = model.ota, model.branch, model.switch
    flat = (linear_ota(ota), linear_branch(branch), linear_switch(switch))

    def build(parts):
        return km.Filter(model.parts, *parts, model.temperature)

    return {
        "all terms": model,
        "OTA gain curve alone": build((ota, flat[1], flat[2])),
        "sampling branch alone": build((flat[0], branch, flat[2])),
        "switch settling alone": build((flat[0], flat[1], switch)),
    }


def harmonics(model, amplitude=km.FULL_SCALE_PEAK, frequency=TONE, periods=PERIODS):
    """THD and the odd harmonics in dBc of the model's record."""
    record = model.record(amplitude, frequency, periods)
    record = record - record.mean()
    fundamental = km.tone_amplitude(record, periods)
    levels = [20 * math.log10(max(km.tone_amplitude(record, h * periods), 1e-300) / fundamental)
              for h in ODD]
    return km.thd_dbc(record, periods), levels


def branch_harmonics(level_in, level_out, amplitude=km.FULL_SCALE_PEAK, points=256):
    """H3 and H5 of the held levels' curve at a full-scale sine, each over the fundamental.

    The values are signed, because a static odd curve puts every harmonic in phase or in
    antiphase with the fundamental, and two settings are compared by their difference.
    """
    shape = km.level_shape(level_in, level_out)
    phase = 2 * np.pi * np.arange(points) / points
    held = sum(c * (amplitude * np.sin(phase)) ** k for k, c in enumerate(shape) if k)

    def component(h):
        return 2 * np.sum(held * np.sin(h * phase)) / points

    return [component(h) * (-1) ** ((h - 1) // 2) / component(1) for h in LEVEL_HARMONICS]


def decibels(value):
    return 20 * math.log10(max(abs(value), 1e-300))


def level_table(runs):
    """H3 and H5 of the held levels of each run of prefilter.sp at fixed levels, and the level of
    their difference from those of the first run."""
    rows, first = [], None
    for path in runs:
        levels = branch_harmonics(*run_model.read_levels(path))
        cells = [f"{decibels(level):.1f}" for level in levels]
        if first is None:
            first = levels
            cells += ["reference"] * len(levels)
        else:
            cells += [f"{decibels(level - reference):.1f}" for level, reference in zip(levels, first)]
        rows.append(f"| {path} | " + " | ".join(cells) + " |")
    names = [f"H{h}" for h in LEVEL_HARMONICS]
    head = ("| Run | " + " | ".join(f"{name}, dBc" for name in names) + " | "
            + " | ".join(f"{name} less the first, dBc" for name in names) + " |")
    return "\n".join([head, "|---|" + "---|" * 2 * len(names), *rows]) + "\n"


def table(fits):
    rows = []
    for path in fits:
        model, record = km.read_fit(path)
        for name, variant in variants(model).items():
            thd, levels = harmonics(variant)
            rows.append(f"| {record['corner']} | {name} | {thd:.1f} | "
                        + " | ".join(f"{level:.1f}" for level in levels) + " |")
    head = "| Corner | Model | THD, dBc | " + " | ".join(f"H{h}, dBc" for h in ODD) + " |"
    return "\n".join([head, "|---|---|---|" + "---|" * len(ODD), *rows]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("fits", nargs="*", type=Path, help="model_fit.json of each corner")
    parser.add_argument("--levels", nargs="+", type=Path, default=[],
                        help="prefilter_levels.dat of runs to compare, the first as the reference")
    args = parser.parse_args(argv)
    if not args.fits and not args.levels:
        parser.error("give fit files, held levels or both")
    try:
        if args.fits:
            print(table(args.fits), end="")
        if args.levels:
            print(level_table(args.levels), end="")
    except km.ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
