#!/usr/bin/env python3
"""Output common mode of both OTAs at the end of reset, after a fast and a slow supply ramp with rst_n
held low, and how well the reset holds while the supply rises.

Each ramp is its own ngspice run, side by side, because d_cosim does not survive a second analysis in
one run. The logic runs as events unless --view gates asks for its transistors.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402
import netlist  # noqa: E402
import side_by_side  # noqa: E402
import spice  # noqa: E402
from kolvi_model import ModelError  # noqa: E402

TEMPLATE = ROOT / "benches" / "powerup_part.sp"
HOLD = 4 / figures.CLOCK_HZ
VIEWS = {"events": "logic_events", "gates": "logic_gates"}

# name: supply ramp, stop time, largest time step
# The fast ramp's common mode is still recovering from the power-up at the end of its run, and with
# steps of 1 us its value moved by 0.5 mV with the logic's transistors; 0.1 us resolves it.
RAMPS = {
    "fast": (10e-6, 210e-6, 0.1e-6),
    "slow": (1e-3, 1.2e-3, 1e-6),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--view", choices=sorted(VIEWS), default="events")
    parser.add_argument("--gates-on", nargs="+", choices=sorted(RAMPS), default=[], metavar="RAMP",
                        help="ramps that run the logic's transistors whatever --view says")
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="scale of every largest time step, for the numerical error")
    parser.add_argument("--ramps", nargs="+", choices=sorted(RAMPS), default=sorted(RAMPS))
    args = parser.parse_args(argv)
    views = {ramp: VIEWS["gates" if ramp in args.gates_on else args.view] for ramp in args.ramps}
    names = figures.VECTORS_PER_BENCH["powerup"]
    runs = {f"ramp_{ramp}": {"TRAMP": f"{rise:g}", "STOP": f"{stop:g}", "VIEW": views[ramp],
                             "MAXSTEP": f"{step * args.step_scale:g}"}
            for ramp, (rise, stop, step) in RAMPS.items() if ramp in args.ramps}
    try:
        run = spice.Run()
        includes = [ROOT / "benches" / f"{view}.inc" for view in sorted(set(views.values()))]
        waves = side_by_side.simulate(run, TEMPLATE, runs, names, includes)
        result = {}
        for name, (time, columns) in waves.items():
            ramp = name.removeprefix("ramp_")
            single = figures.powerup([(time, columns["cm_a"], columns["cm_b"], columns["supply"])], HOLD)
            result[f"cm_error_{ramp}_mv"] = single["cm_error_mv"]
            for key, value in figures.reset_hold(time, columns).items():
                result[key.replace("_mv", f"_{ramp}_mv")] = value
        result["cm_error_mv"] = max(result[f"cm_error_{ramp}_mv"] for ramp in args.ramps)
    except (ModelError, netlist.NetlistError, figures.BadWaveform) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures.print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
