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

TONE = 200.0
PERIODS = 20
ODD = (3, 5, 7)


def linear_ota(ota):
    return km.Ota(ota.levels, np.full_like(ota.gains, ota.dc_gain), ota.gbw, ota.noise_frequency,
                  ota.noise_density)


def linear_branch(branch):
    _, gain, _, _ = branch.coefficients
    return km.SamplingBranch(branch.stair_in, gain * branch.stair_in, branch.tones,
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
    parser.add_argument("fits", nargs="+", type=Path, help="model_fit.json of each corner")
    args = parser.parse_args(argv)
    try:
        print(table(args.fits), end="")
    except km.ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
