#!/usr/bin/env python3
"""Sizes the ready counts of kolvi_ctrl from the transistors' settling after int_rst releases, and
checks it against the model's."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import biquad  # noqa: E402

TOLERANCE = 1e-3
WINDOW = 1000e-6
# ready is judged at its first reading, once a filter period 0.5 us before ph1 falls; in the 64 kHz
# ranges that reading comes 7.3 us after the end of a count
READY_LAG = 7.3e-6
CLOCK = biquad.FS
PERIOD = 1 / CLOCK

# Settling to 0.1% after the release of int_rst in the whole filter with the event view of the logic,
# each event of the sequence benches at tt, ss and ff (runs named in doc/design_notes.md): the 1 kHz
# events of sequence, then the change out of 100 Hz of sequence100, and its two 100 Hz events.
CROSSINGS_US = {
    "1 kHz": [1647.93, 1647.93, 1647.93, 1632.31, 1647.93, 1647.93, 1647.94, 1647.94, 1663.56],
    "250 Hz": [6601.06, 6569.81, 6585.43],
    "100 Hz": [16484.27, 16483.88, 16484.27, 16483.88, 16484.27, 16483.88],
}

# Prefilter resistance and MIM density against tt: 308 kOhm for 283 kOhm at ss (the prefilter's
# own sizing), and the kit's camimc of 2.231 fF/um2 for 2.00 at cap high. The biquad is set by
# ratios and the clock, so only the prefilter moves with the corner.
CORNERS = {
    "tt": (1.0, 1.0),
    "ss": (308e3 / 283e3, 2.231 / 2.00),
}


@dataclass(frozen=True)
class Setting:
    """One range as the logic runs it: the capacitors, the filter clock as a division of clk, the
    prefilter's resistance against the fast section alone, and when the ADC reads the output.

    int_rst releases on a rising edge of the filter clock, and ph1 follows the filter clock, so the
    readings come READY_LAG after the release and then once a filter period, and in the 100 Hz range,
    whose ph1 lasts five periods of clk, the first comes four and a half periods of clk later.
    """
    caps: biquad.Capacitors
    divide: int
    resistance: float

    @property
    def fs(self):
        return CLOCK / self.divide

    @property
    def reading_offset(self):
        return READY_LAG + (self.divide - 1) / 2 * PERIOD

    def horizon(self):
        return 20e-3 * self.divide / 5 if self.divide > 1 else 20e-3

    def ready_reading(self, count):
        """Time from the release to the first reading that sees ready, count periods of clk after it."""
        periods = math.ceil((count * PERIOD - self.reading_offset) * self.fs - 1e-9)
        return self.reading_offset + max(periods, 0) / self.fs


def ranges():
    caps = biquad.realized(biquad.solve())
    return {"1 kHz": Setting(caps, 1, 1.0), "250 Hz": Setting(caps.with_bank(), 1, 1.0),
            "100 Hz": Setting(caps, 10, 10.0)}


def step_response(caps, r_scale=1.0, c_scale=1.0, fs=CLOCK, horizon=20e-3):
    """Output after each filter clock period, from empty integrators, for a unit input step at release.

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


def model_settling():
    """The model's worst settling over the corners in seconds, for each range."""
    found = {}
    for name, setting in ranges().items():
        periods = max(settling_periods(step_response(setting.caps, r * setting.resistance, c, setting.fs,
                                                     setting.horizon()))
                      for r, c in CORNERS.values())
        found[name] = periods / setting.fs
    return found


def margins_us(count, crossings, setting):
    """Margins in us of a count against crossings in s, both from the release of int_rst."""
    ready = setting.ready_reading(count)
    return [1e6 * (ready - crossing) for crossing in crossings]


def centred_count(crossings, setting, window=WINDOW):
    """The count whose margins straddle the middle of the window most closely; of two equally
    close, the later one."""
    if not crossings:
        raise ValueError("no crossings to centre on")
    middle = (min(crossings) + max(crossings)) / 2 + window / 2
    first = max(1, int((middle - 2 / setting.fs) * CLOCK))
    candidates = range(first, first + 4 * setting.divide + 2)
    return min(candidates, key=lambda count: (abs(setting.ready_reading(count) - middle), -count))


def counts(crossings=None):
    """The count in periods of clk for each range, centred on the transistors' crossings."""
    crossings = CROSSINGS_US if crossings is None else crossings
    settings = ranges()
    return {name: centred_count([1e-6 * value for value in values], settings[name])
            for name, values in crossings.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args()
    model = model_settling()
    settings = ranges()
    for name, count in counts().items():
        crossings = CROSSINGS_US[name]
        margins = margins_us(count, [1e-6 * value for value in crossings], settings[name])
        print("%-6s settles in %.3f to %.3f ms on transistors (model %.3f ms), ready count %d periods "
              "(%.3f ms), margins %.1f to %.1f us"
              % (name, min(crossings) / 1e3, max(crossings) / 1e3, model[name] * 1e3, count,
                 count * PERIOD * 1e3, min(margins), max(margins)))
    for name in settings:
        if name not in CROSSINGS_US:
            print("%-6s settles in %.3f ms in the model; no transistor crossings yet" % (name, model[name] * 1e3))


if __name__ == "__main__":
    main()
