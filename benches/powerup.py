#!/usr/bin/env python3
"""Output common mode of both OTAs at the end of reset, after a fast and a slow supply ramp.

The two ramps run side by side, each in its own ngspice, because each run of the logic's transistor
netlist spends over a minute expanding the kit cells before its transient starts.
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

TEMPLATE = ROOT / "benches" / "powerup_part.sp"
HOLD = 4 / figures.CLOCK_HZ

# name: supply ramp, stop time
RUNS = {
    "ramp_fast": (10e-6, 210e-6),
    "ramp_slow": (1e-3, 1.2e-3),
}


def simulate(run, kit, name):
    ramp, stop = RUNS[name]
    deck = run.write(f"powerup_{name}.sp", TEMPLATE.read_text())
    output = f"{name}.dat"
    run.simulate(deck, [output], {"KIT_CELLS": str(kit), "TRAMP": f"{ramp:g}", "STOP": f"{stop:g}",
                                  "OUTPUT": output})
    time, columns = figures.read_wrdata(run.folder / output, figures.VECTORS_PER_BENCH["powerup"])
    return (time, *(columns[name] for name in figures.VECTORS_PER_BENCH["powerup"]))


def main():
    try:
        run = spice.Run()
        kit = agreement.kit_cells(run, [TEMPLATE])
        with ThreadPoolExecutor(max_workers=len(RUNS)) as pool:
            runs = list(pool.map(lambda name: simulate(run, kit, name), RUNS))
        result = figures.powerup(runs, HOLD)
    except (ModelError, netlist.NetlistError, figures.BadWaveform) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
