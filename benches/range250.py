#!/usr/bin/env python3
"""Cutoff error of the 250 Hz range from three whole-filter runs side by side.

Each run starts at the release of reset: one at 0 V, one at +100 mV DC and one with a 100 mV peak
tone at 250 Hz. The DC gain is the slope between the first two after 6 ms, and the tone's gain is
read over two periods after 6 ms, as the passband bench reads the 1 kHz range in one run.
"""

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import agreement  # noqa: E402
import figures  # noqa: E402
import netlist  # noqa: E402
import spice  # noqa: E402
from kolvi_model import ModelError  # noqa: E402

TEMPLATE = ROOT / "benches" / "range250_part.sp"
TONE = 250.0
STEP = 0.1
SETTLE = 6e-3
PERIODS = 2

# name: differential DC level, tone peak, stop time
RUNS = {
    "zero": (0.0, 0.0, SETTLE),
    "step": (STEP, 0.0, SETTLE),
    "tone": (0.0, STEP, SETTLE + PERIODS / TONE),
}


def simulate(run, kit, name):
    level, amplitude, stop = RUNS[name]
    deck = run.write(f"range250_{name}.sp", TEMPLATE.read_text())
    output = f"{name}.dat"
    run.simulate(deck, [output], {"KIT_CELLS": str(kit), "LEVEL": f"{level:g}",
                                  "AMPLITUDE": f"{amplitude:g}", "STOP": f"{stop:g}",
                                  "OUTPUT": output})
    return figures.read_wrdata(run.folder / output, ["vd"])


def main():
    try:
        run = spice.Run()
        kit = agreement.kit_cells(run, [TEMPLATE])
        with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
            futures = {name: pool.submit(simulate, run, kit, name) for name in RUNS}
            waves = {name: future.result() for name, future in futures.items()}
        result = figures.passband_runs(waves["zero"], waves["step"], waves["tone"], TONE, SETTLE,
                                       STEP, PERIODS)
    except (ModelError, netlist.NetlistError, figures.BadWaveform) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
