#!/usr/bin/env python3
"""Phase margins of the loop gains that benches/ota_loop.sp writes, worst case over its configurations."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np


class BadLoop(Exception):
    pass


def read_complex(path):
    """Frequency and each complex vector of a wrdata file (a vector takes two columns of one name)."""
    path = Path(path)
    if not path.is_file():
        raise BadLoop(f"{path} is missing")
    lines = [line for line in path.read_text().split("\n") if line.strip()]
    if not lines:
        raise BadLoop(f"{path} is empty")
    header = lines[0].split()
    if not header or header[0] != "frequency" or len(header) % 2 != 1:
        raise BadLoop(f"{path} has no frequency column and pairs of columns")
    names = header[1::2]
    if names != header[2::2]:
        raise BadLoop(f"{path} has a column that isn't the real or imaginary part of a vector")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        raise BadLoop(f"{path} has a row that isn't numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(header):
        raise BadLoop(f"{path} has rows of the wrong length, or fewer than two")
    if not np.all(np.isfinite(table)):
        raise BadLoop(f"{path} holds a value that is not finite")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise BadLoop(f"{path} has frequencies out of order")
    return frequency, {name: table[:, 1 + 2 * k] + 1j * table[:, 2 + 2 * k] for k, name in enumerate(names)}


def margin(frequency, gain):
    """Unity-gain frequency and phase margin of a return ratio, which is positive at DC for negative feedback.

    The phase at each unity crossing is taken wrapped to +-180 degrees, because the common-mode loop turns
    by several quadrants below its crossing. A wrapped phase of -180 to 0 degrees gives 180 plus that
    phase. A positive one is read as a loop that has gone past -180 degrees, so its margin is negative.
    That misreads a real phase lead at the crossing as a failure, never the other way. The worst crossing
    is taken. A loop that is positive feedback at DC, or never falls to unity, has no margin.
    """
    if gain[0].real <= 0:
        raise BadLoop(f"the loop gain at {frequency[0]:g} Hz is {gain[0].real:.3g}, not negative feedback")
    magnitude = np.abs(gain)
    crossings = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(crossings) == 0:
        raise BadLoop("the loop gain never falls through unity")
    worst = None
    for k in crossings:
        share = math.log(magnitude[k]) / math.log(magnitude[k] / magnitude[k + 1])
        at = frequency[k] * (frequency[k + 1] / frequency[k]) ** share
        phase = np.angle(gain[k]) + share * np.angle(gain[k + 1] / gain[k])
        wrapped = math.degrees(math.remainder(phase, 2 * math.pi))
        pm = 180 + wrapped if wrapped <= 0 else wrapped - 180
        if worst is None or pm < worst[1]:
            worst = (at, pm)
    return worst


def figures(frequency, loops):
    """pm_deg, ugf_mhz and cm_pm_deg over every configuration; dm_ and cm_ name the two kinds of loop."""
    result = {}
    for kind in ("dm", "cm"):
        names = sorted(name for name in loops if name.startswith(f"t_{kind}_"))
        if not names:
            raise BadLoop(f"no {kind} loop gain")
        positive = [name for name in names if loops[name][0].real <= 0]
        if kind == "cm" and positive:
            # cm_pm_deg stays unprinted, so its row fails as unmeasured
            print(f"note: {', '.join(positive)} is not negative feedback at DC, so cm_pm_deg has no value",
                  file=sys.stderr)
            continue
        margins = {name: margin(frequency, loops[name]) for name in names}
        for name, (ugf, pm) in margins.items():
            result[f"pm_{name[2:]}"] = pm
        worst = min(margins.values(), key=lambda pair: pair[1])
        if kind == "dm":
            result["pm_deg"] = worst[1]
            result["ugf_mhz"] = min(ugf for ugf, _ in margins.values()) / 1e6
        else:
            result["cm_pm_deg"] = worst[1]
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata file, relative to SIGNOFF_DIR when it is set")
    args = parser.parse_args(argv)
    try:
        frequency, loops = read_complex(Path(os.environ.get("SIGNOFF_DIR", ".")) / args.file)
        result = figures(frequency, loops)
    except BadLoop as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
