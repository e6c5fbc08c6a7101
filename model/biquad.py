"""Discrete-time model and capacitor sizing of the Kolvi switched-capacitor biquad."""

import math
from dataclasses import dataclass, replace

import numpy as np

FS = 64e3
UNIT = 0.5e-12

# cap_mim_m3_1 at the nominal corner: C = CA * (w + DW) * (l + DW), w and l in um
MIM_CA = 2e-15
MIM_DW = 0.15

# Estimated metal3 bottom plate to substrate, as a fraction of the MIM value
BOTTOM_PLATE = 0.02

# Unit width, so that a square instance is exactly Cu
UNIT_WIDTH = math.sqrt(UNIT / MIM_CA) - MIM_DW

# Prefilter at tt, per side (half circuit): R, and the capacitance to the
# differential ground, 2 Cdiff + Ccm + estimated bottom plate and wire load
PREFILTER_R = 283.0e3
PREFILTER_C = 57.3e-12

# The 100 Hz range runs the 1 kHz capacitors from fs/10 behind ten times the prefilter's R, so
# R C1 fs, and with it the loss of the prefilter, stays that of the 1 kHz range.
SLOW_DIVIDER = 10
SLOW_FS = FS / SLOW_DIVIDER
SLOW_PREFILTER_R = SLOW_DIVIDER * PREFILTER_R

TARGET_Q = 1 / math.sqrt(2)
TARGET_GAIN_DB = -3.0
TARGET_FREQUENCY = 1e3
# A peaks 0.3% under the output, room for rounding the drawn lengths
SWING_MARGIN = 1.003
LOW_RANGE = 4
PLAIN_BANK = 3


@dataclass(frozen=True)
class Capacitors:
    c1: float
    c2: float
    c3: float
    c4: float
    ca: float
    cb: float
    ca_bank: float = 0.0
    cb_bank: float = 0.0

    def with_bank(self):
        """The 250 Hz range, bank in parallel with CA and CB."""
        return replace(self, ca=self.ca + self.ca_bank, cb=self.cb + self.cb_bank,
                       ca_bank=0.0, cb_bank=0.0)


# Biquad
#
# Every capacitor samples in ph1 and empties into its summing node in ph2.
# With n the sample at the end of ph2 of period n:
#   VA(n) = VA(n-1) - C1/CA vin(n) - C2/CA VB(n-1)
#   VB(n) = VB(n-1) + C3/CB VA(n-1) - C4/CB VB(n-1)
# C1, C2 and C4 are cross-coupled (inverting), C3 is straight.

def denominator(caps, z):
    a2 = caps.c2 / caps.ca
    b3 = caps.c3 / caps.cb
    b4 = caps.c4 / caps.cb
    zi = 1 / z
    return 1 - (2 - b4) * zi + (1 - b4 + a2 * b3) * zi ** 2


def output_response(caps, frequency, fs=FS):
    """VB / vin of the biquad alone, at the sample instants."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fs)
    a1 = caps.c1 / caps.ca
    b3 = caps.c3 / caps.cb
    return -a1 * b3 / z / denominator(caps, z)


def integrator_a_response(caps, frequency, fs=FS):
    """VA / vin, from VB = C3/CB z^-1 VA / (1 - (1 - C4/CB) z^-1)."""
    z = np.exp(2j * np.pi * np.asarray(frequency, dtype=float) / fs)
    a1 = caps.c1 / caps.ca
    b4 = caps.c4 / caps.cb
    return -a1 * (1 - (1 - b4) / z) / denominator(caps, z)


def dc_gain(caps):
    return -caps.c1 / caps.c2


def poles(caps):
    a2 = caps.c2 / caps.ca
    b3 = caps.c3 / caps.cb
    b4 = caps.c4 / caps.cb
    return np.roots([1, -(2 - b4), 1 - b4 + a2 * b3])


def pole_f0_q(caps, fs=FS):
    """f0 and Q of the z-plane poles mapped to the s-plane by s = fs ln z.

    We size to this Q rather than the continuous-time formula, because the
    delayed damping through C4 raises the realized Q (0.707 where the formula
    gives 0.684 at 1 kHz) and by less in the 250 Hz range.
    """
    s1, s2 = (fs * np.log(complex(p)) for p in poles(caps))
    w0 = math.sqrt(abs(s1 * s2))
    return w0 / (2 * math.pi), w0 / -(s1 + s2).real


def continuous_f0_q(caps, fs=FS):
    f0 = fs * math.sqrt(caps.c2 * caps.c3 / (caps.ca * caps.cb)) / (2 * math.pi)
    q = math.sqrt(caps.c2 * caps.c3 * caps.cb / caps.ca) / caps.c4
    return f0, q


# Prefilter and hold

def prefilter_response(frequency, c1, r=PREFILTER_R, c=PREFILTER_C, fs=FS):
    """Half-circuit RC, loaded by C1 as a steady 1/(fs C1) to the differential ground."""
    f = np.asarray(frequency, dtype=float)
    return 1 / (1 + r * c1 * fs + 2j * np.pi * f * r * c)


def hold_response(frequency, fs=FS):
    """Zero-order hold over one clock period."""
    x = np.asarray(frequency, dtype=float) / fs
    return np.sinc(x) * np.exp(-1j * np.pi * x)


def chain_response(caps, frequency, fs=FS, r=PREFILTER_R, c=PREFILTER_C):
    # C1's bottom plate faces the prefilter and is emptied to vcm with it
    loading = caps.c1 * (1 + BOTTOM_PLATE)
    return (prefilter_response(frequency, loading, r, c, fs)
            * output_response(caps, frequency, fs) * hold_response(frequency, fs))


def chain_gain_db(caps, frequency, fs=FS, r=PREFILTER_R, c=PREFILTER_C):
    """Gain of the whole chain at frequency relative to its DC gain."""
    ratio = chain_response(caps, frequency, fs, r, c) / chain_response(caps, 0.0, fs, r, c)
    return 20 * math.log10(abs(complex(ratio)))


# Swing

def peak_gains(caps, fs=FS, points=20001):
    """Peak of |VA/vin| and |VB/vin| from DC to fs/2."""
    f = np.linspace(0, fs / 2, points)
    return (float(np.max(np.abs(integrator_a_response(caps, f, fs)))),
            float(np.max(np.abs(output_response(caps, f, fs)))))


def swing_ratio(caps, fs=FS):
    """Peak swing of integrator A over the peak swing of the output."""
    peak_a, peak_b = peak_gains(caps, fs)
    return peak_a / peak_b


# Sizing

def bisect(function, low, high, tolerance=1e-12, steps=200):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError("no sign change between %g and %g" % (low, high))
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
        if high - low < tolerance * abs(high):
            break
    return 0.5 * (low + high)


def solve_damped(frequency, unit, q, gain_db, fs, r, c):
    """CB = CA and C4 for pole Q and the chain gain at frequency, C1 = C2 = C3 = Cu."""
    def damped(cb):
        def q_error(c4):
            return pole_f0_q(Capacitors(unit, unit, unit, c4, cb, cb), fs)[1] - q

        # C4 below C2 C3 / CA puts the poles outside the unit circle
        c4 = bisect(q_error, 1.001 * unit * unit / cb, cb)
        return Capacitors(unit, unit, unit, c4, cb, cb)

    def gain_error(cb):
        return chain_gain_db(damped(cb), frequency, fs, r, c) - gain_db

    return damped(bisect(gain_error, 2 * unit, 400 * unit))


def solve_bank(caps, q, gain_db, frequency, fs, r, c):
    """Bank capacitors for pole Q and the chain gain at frequency, C4 kept."""
    def with_cb(cb):
        def q_error(ca):
            return pole_f0_q(replace(caps, ca=ca, cb=cb), fs)[1] - q
        return replace(caps, ca=bisect(q_error, 0.2 * cb, 20 * cb), cb=cb)

    def gain_error(cb):
        return chain_gain_db(with_cb(cb), frequency, fs, r, c) - gain_db

    total = with_cb(bisect(gain_error, caps.cb * 1.5, caps.cb * 10))
    return replace(caps, ca_bank=total.ca - caps.ca, cb_bank=total.cb - caps.cb)


def solve(unit=UNIT, q=TARGET_Q, gain_db=TARGET_GAIN_DB, frequency=TARGET_FREQUENCY,
          fs=FS, r=PREFILTER_R, c=PREFILTER_C, margin=SWING_MARGIN):
    """Capacitors of both ranges for unity DC gain, pole Q and the chain gain.

    We solve with C3 = Cu and CA = CB, then scale C3, CA and the CA bank
    together by the larger swing ratio of the two ranges. That leaves both
    transfer functions unchanged.
    """
    caps = solve_damped(frequency, unit, q, gain_db, fs, r, c)
    caps = solve_bank(caps, q, gain_db, frequency / LOW_RANGE, fs, r, c)
    scale = margin * max(swing_ratio(caps, fs), swing_ratio(caps.with_bank(), fs))
    return replace(caps, c3=caps.c3 * scale, ca=caps.ca * scale, ca_bank=caps.ca_bank * scale)


# Layout of each capacitor as equal instances near the unit length

def mim_capacitance(w, l, ca=MIM_CA, dw=MIM_DW):
    return ca * (w + dw) * (l + dw)


def instances(value, unit=UNIT, width=UNIT_WIDTH, grid=0.01):
    """Count and length of the equal instances (width UNIT_WIDTH) that make value."""
    count = max(1, round(value / unit))
    length = value / (count * MIM_CA * (width + MIM_DW)) - MIM_DW
    return count, round(length / grid) * grid


NAMES = ("c1", "c2", "c3", "c4", "ca", "cb", "ca_bank", "cb_bank")


def realized(caps):
    def build(value):
        if value == 0:
            return 0.0
        count, length = instances(value)
        return count * mim_capacitance(round(UNIT_WIDTH, 2), length)
    return Capacitors(*(build(getattr(caps, name)) for name in NAMES))


def report(caps, label, frequency, fs=FS, r=PREFILTER_R):
    f0, q = pole_f0_q(caps, fs)
    f0_ct, q_ct = continuous_f0_q(caps, fs)
    peak_a, peak_b = peak_gains(caps, fs)
    print(label)
    for name in NAMES:
        value = getattr(caps, name)
        if value:
            print("  %-7s = %8.4f pF  %7.4f Cu" % (name.upper(), value * 1e12, value / UNIT))
    print("  dc gain = %.4f" % dc_gain(caps))
    print("  pole f0 = %.1f Hz, Q = %.4f (continuous-time formula %.1f Hz, Q = %.4f)"
          % (f0, q, f0_ct, q_ct))
    print("  chain gain at %g Hz = %.4f dB" % (frequency, chain_gain_db(caps, frequency, fs, r)))
    print("  peak |VA/vin| = %.4f, peak |VB/vin| = %.4f" % (peak_a, peak_b))


def main():
    caps = solve()
    low = TARGET_FREQUENCY / LOW_RANGE
    report(caps, "1 kHz range, exact", TARGET_FREQUENCY)
    report(caps.with_bank(), "250 Hz range, exact", low)
    report(caps, "100 Hz range, exact, at fs/%d with R x %d" % (SLOW_DIVIDER, SLOW_DIVIDER),
           TARGET_FREQUENCY / SLOW_DIVIDER, SLOW_FS, SLOW_PREFILTER_R)
    plain = replace(caps, ca_bank=PLAIN_BANK * caps.ca, cb_bank=PLAIN_BANK * caps.cb)
    report(plain.with_bank(), "250 Hz range with a plain bank of %g CA and %g CB"
           % (PLAIN_BANK, PLAIN_BANK), low)

    print("instances of w = %.2f um" % UNIT_WIDTH)
    for name in NAMES:
        count, length = instances(getattr(caps, name))
        print("  %-7s %3d x l = %.2f um" % (name.upper(), count, length))

    drawn = realized(caps)
    report(drawn, "1 kHz range, drawn", TARGET_FREQUENCY)
    report(drawn.with_bank(), "250 Hz range, drawn", low)
    report(drawn, "100 Hz range, drawn, at fs/%d with R x %d" % (SLOW_DIVIDER, SLOW_DIVIDER),
           TARGET_FREQUENCY / SLOW_DIVIDER, SLOW_FS, SLOW_PREFILTER_R)


if __name__ == "__main__":
    main()
