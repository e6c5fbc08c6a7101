#!/usr/bin/env python3
"""Gain at 1 kHz in the 1 kHz range, the model's less a whole-filter transient's, at one corner."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402
import run_model  # noqa: E402
import spice  # noqa: E402
from kolvi_model import FS, ModelError  # noqa: E402

DECK = run_model.DECKS / "agreement.sp"
TONE = 1e3
AMPLITUDE = 0.1
# the tone starts at the release of reset, 0.2 ms, and is read over two periods 1.5 ms later
WINDOW = (1.7e-3, 3.7e-3)
# the ADC reads once a clock period, 1 us before ph1 ends
READ_EARLY = 1e-6


kit_cells = run_model.kit_cells


def read_once_a_period(path, start, stop):
    """The differential output as the ADC reads it, and the read times, inside a window."""
    time, columns = spice.read_columns(path, ["vd", "ph1"])
    edges = spice.falling_edges(time, columns["ph1"])
    inside = edges[(edges - READ_EARLY >= start) & (edges - READ_EARLY < stop)]
    expected = round((stop - start) * FS)
    if abs(len(inside) - expected) > 1:
        raise ModelError(f"{path.name} gives {len(inside)} readings in the window, not {expected}")
    reads = inside - READ_EARLY
    return reads, spice.held(time, columns["vd"], inside, READ_EARLY)


def transistor_gain_db(run):
    include = kit_cells(run, [DECK])
    run.simulate(DECK, ["agreement.dat"], {"KIT_CELLS": str(include)})
    reads, values = read_once_a_period(run.folder / "agreement.dat", *WINDOW)
    amplitude = run_model.sine_amplitude(reads, values, TONE)
    if amplitude < 1e-3 * AMPLITUDE:
        raise ModelError("the whole filter passes no tone")
    return 20 * math.log10(amplitude / AMPLITUDE)


def main():
    try:
        run = spice.Run()
        model = run_model.build(run)
        model_db = model.gain_db(TONE)
        transistors_db = transistor_gain_db(run)
    except (ModelError, netlist.NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    result = {
        "gain_1k_error_db": model_db - transistors_db,
        "gain_1k_model_db": model_db,
        "gain_1k_transistors_db": transistors_db,
    }
    for name, number in result.items():
        if not np.isfinite(number):
            print(f"error: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
