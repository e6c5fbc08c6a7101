#!/usr/bin/env python3
"""Cutoff error of the 250 Hz or the 100 Hz range from whole-filter runs side by side.

Each run starts at the power-up with reset, one at +100 mV DC and one with a 100 mV peak tone at the
range's cutoff. The DC gain is the slope from the tone window's mean, the output at 0 V, to the +100 mV
level. With --zero a third run at 0 V gives the 0 V level that the tone window's mean stands for.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
import netlist  # noqa: E402
import side_by_side  # noqa: E402
import spice  # noqa: E402
from kolvi_model import ModelError  # noqa: E402

TEMPLATE = ROOT / "benches" / "range_part.sp"
STEP = 0.1
PERIODS = 2


@dataclass(frozen=True)
class Range:
    code: tuple
    tone: float
    settle: float
    max_step: float
    sampled: bool


# The 250 Hz window opens 6 ms into the run; int_rst releases about 0.3 ms in. The 100 Hz window
# opens 15 ms after int_rst releases, about 1 ms in, and is read once a filter clock period, as the
# ADC reads it, where each reading holds for 78 us and a step of 4 us leaves nothing unresolved.
RANGES = {
    "250": Range(code=(0, 1), tone=250.0, settle=6e-3, max_step=1e-6, sampled=False),
    "100": Range(code=(1, 0), tone=100.0, settle=16.2e-3, max_step=4e-6, sampled=True),
}


def runs(setting, zero):
    levels = {"step": (STEP, 0.0, setting.settle),
              "tone": (0.0, STEP, setting.settle + PERIODS / setting.tone)}
    if zero:
        levels["zero"] = (0.0, 0.0, setting.settle)
    sel1, sel0 = setting.code
    return {name: {"LEVEL": f"{level:g}", "AMPLITUDE": f"{amplitude:g}", "TONE": f"{setting.tone:g}",
                   "STOP": f"{stop:g}", "MAXSTEP": f"{setting.max_step:g}", "SEL_HIGH": str(sel1),
                   "SEL_LOW": str(sel0)}
            for name, (level, amplitude, stop) in levels.items()}


def figures_of(setting, waves):
    if setting.sampled:
        result = figures.sampled_passband_runs(waves["step"], waves["tone"], setting.tone,
                                               setting.settle, STEP, PERIODS)
    else:
        result = figures.passband_runs(waves["step"], waves["tone"], setting.tone, setting.settle,
                                       STEP, PERIODS)
    if "zero" in waves:
        if setting.sampled:
            level = figures.sampled_level(waves["zero"], setting.settle)
        else:
            time, columns = waves["zero"]
            level = figures.dc_level(time, columns["vd"], setting.settle)
        result["zero_mv"] = 1e3 * level
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("range", choices=sorted(RANGES))
    parser.add_argument("--zero", action="store_true", help="add a run at 0 V")
    args = parser.parse_args(argv)
    setting = RANGES[args.range]
    try:
        run = spice.Run()
        waves = side_by_side.simulate(run, TEMPLATE, runs(setting, args.zero), ["vd", "ph1"])
        result = figures_of(setting, waves)
    except (ModelError, netlist.NetlistError, figures.BadWaveform) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
