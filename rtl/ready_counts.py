#!/usr/bin/env python3
"""Sizes the ready counts of kolvi_ctrl from the model's settling after int_rst releases."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import biquad  # noqa: E402

TOLERANCE = 1e-3
MARGIN = 400e-6
HORIZON = 20e-3

# Prefilter resistance and MIM density against tt: 308 kOhm for 283 kOhm at ss (the prefilter's
# own sizing), and the kit's camimc of 2.231 fF/um2 for 2.00 at cap high. The biquad is set by
# ratios and the clock, so only the prefilter moves with the corner.
CORNERS = {
    "tt": (1.0, 1.0),
    "ss": (308e3 / 283e3, 2.231 / 2.00),
}


def step_response(caps, r_scale=1.0, c_scale=1.0, fs=biquad.FS, horizon=HORIZON):
    """Output after each clock period, from empty integrators, for a unit input step at release.

    The prefilter starts from rest too, which is the worse case. C1 samples it at the end of
    ph1, half a period into each clock period.
    """
    c1 = caps.c1 * c_scale * (1 + biquad.BOTTOM_PLATE)
    r = biquad.PREFILTER_R * r_scale
    c = biquad.PREFILTER_C * c_scale
    gain = 1 / (1 + r * c1 * fs)
    tau = r * c * gain

    a1 = caps.c1 / caps.ca
    a2 = caps.c2 / caps.ca
    b3 = caps.c3 / caps.cb
    b4 = caps.c4 / caps.cb

    va = vb = 0.0
    output = []
    for n in range(1, int(round(horizon * fs)) + 1):
        vin = gain * (1 - math.exp(-(n - 0.5) / fs / tau))
        va, vb = va - a1 * vin - a2 * vb, vb + b3 * va - b4 * vb
        output.append(vb)
    return output


def settling_periods(output, tolerance=TOLERANCE):
    """Periods from release until the output enters and stays within tolerance of its last value."""
    if len(output) < 2:
        raise ValueError("too few samples")
    final = output[-1]
    if final == 0:
        raise ValueError("the response has no final value")
    last_outside = 0
    for n, value in enumerate(output, start=1):
        if abs(value - final) > tolerance * abs(final):
            last_outside = n
    if last_outside >= len(output) - 1:
        raise ValueError("the response has not settled within the horizon")
    return last_outside + 1


def ranges():
    caps = biquad.realized(biquad.solve())
    return {"1 kHz": caps, "250 Hz": caps.with_bank()}


def counts(margin=MARGIN, fs=biquad.FS):
    """Worst settling over the corners, and the count in clock periods, for each range."""
    result = {}
    for name, caps in ranges().items():
        settle = max(settling_periods(step_response(caps, *scales)) for scales in CORNERS.values())
        result[name] = (settle, settle + int(round(margin * fs)))
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    period = 1 / biquad.FS
    for name, (settle, count) in counts().items():
        print("%-6s settles in %3d periods (%.3f ms), ready count %3d periods (%.3f ms)"
              % (name, settle, settle * period * 1e3, count, count * period * 1e3))


if __name__ == "__main__":
    main()
