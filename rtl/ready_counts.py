#!/usr/bin/env python3
"""Sizes the ready counts of kolvi_ctrl from the transistors' settling after int_rst releases, and
checks it against the model's."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import biquad  # noqa: E402

TOLERANCE = 1e-3
HORIZON = 20e-3

# Settling to 0.1% after the release of int_rst in the whole filter with the event view of the logic,
# each event of the sequence bench at tt, ss and ff (runs named in doc/design_notes.md).
CROSSINGS_US = {
    "1 kHz": [1647.93, 1647.93, 1647.93, 1632.31, 1647.93, 1647.93],
    "250 Hz": [6601.06, 6569.81, 6585.43],
}
# ready is judged from settling to its first reading, once a period 0.5 us before ph1 falls; that
# reading comes 7.3 us after the count's last period.
READY_LAG = 7.3e-6
WINDOW = 1000e-6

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


def model_settling(fs=biquad.FS):
    """The model's worst settling over the corners in clock periods, for each range."""
    return {name: max(settling_periods(step_response(caps, *scales)) for scales in CORNERS.values())
            for name, caps in ranges().items()}


def centred_count(crossings, fs=biquad.FS, window=WINDOW, lag=READY_LAG):
    """The count whose margins, ready less settling, straddle the middle of the window."""
    if not crossings:
        raise ValueError("no crossings to centre on")
    middle = (min(crossings) + max(crossings)) / 2
    return int(round((middle + window / 2 - lag) * fs))


def margins_us(count, crossings, fs=biquad.FS, lag=READY_LAG):
    """Margins in us of a count against crossings in s."""
    return [1e6 * (count / fs + lag - crossing) for crossing in crossings]


def counts(crossings=None, fs=biquad.FS):
    """The count in clock periods for each range, centred on the transistors' crossings."""
    crossings = CROSSINGS_US if crossings is None else crossings
    return {name: centred_count([1e-6 * value for value in values], fs)
            for name, values in crossings.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    period = 1 / biquad.FS
    model = model_settling()
    for name, count in counts().items():
        crossings = CROSSINGS_US[name]
        margins = margins_us(count, [1e-6 * value for value in crossings])
        print("%-6s settles in %.3f to %.3f ms on transistors (model %.3f ms), ready count %d periods "
              "(%.3f ms), margins %.1f to %.1f us"
              % (name, min(crossings) / 1e3, max(crossings) / 1e3, model[name] * period * 1e3, count,
                 count * period * 1e3, min(margins), max(margins)))


if __name__ == "__main__":
    main()
