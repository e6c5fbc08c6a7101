import math
import re
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import biquad  # noqa: E402

NETLIST = ROOT / "spice" / "kolvi_biquad.spice"
GROUPS = {"C1": "c1", "C2": "c2", "C3": "c3", "C4": "c4", "CA": "ca", "CB": "cb",
          "CA_BANK": "ca_bank", "CB_BANK": "cb_bank"}
INSTANCE = re.compile(r"^X(C1|C2|C3|C4|CA|CB|CA_BANK|CB_BANK)_([PN])(\d+)$", re.IGNORECASE)
MIM = "sky130_fd_pr__cap_mim_m3_1"


class NetlistError(Exception):
    pass


# Netlist reading

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def parse_capacitors(text):
    """Capacitors of the biquad, summed per group and side from the MIM instances."""
    totals = {}
    for line in logical_lines(text):
        words = line.split()
        lowered = [word.lower() for word in words]
        if MIM not in lowered:
            continue
        match = INSTANCE.match(words[0])
        if not match:
            raise NetlistError(f"MIM instance {words[0]} belongs to no capacitor group")
        parameters = {}
        for word in words[lowered.index(MIM) + 1:]:
            key, _, value = word.partition("=")
            parameters[key.lower()] = value
        try:
            w = float(parameters["w"])
            l = float(parameters["l"])
        except (KeyError, ValueError):
            raise NetlistError(f"{words[0]} has no readable w and l: {line}") from None
        if w <= 0 or l <= 0:
            raise NetlistError(f"{words[0]} has a size that is not positive")
        key = (GROUPS[match.group(1).upper()], match.group(2).lower())
        totals[key] = totals.get(key, 0.0) + biquad.mim_capacitance(w, l)

    values = {}
    for name in GROUPS.values():
        sides = [totals.get((name, side)) for side in ("p", "n")]
        if None in sides:
            raise NetlistError(f"{name.upper()} is missing on one side or both")
        if not math.isclose(sides[0], sides[1], rel_tol=1e-9):
            raise NetlistError(f"{name.upper()} differs between the sides: {sides}")
        values[name] = sides[0]
    return biquad.Capacitors(**values)


def netlist_capacitors():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing")
    try:
        return parse_capacitors(NETLIST.read_text())
    except NetlistError as error:
        pytest.fail(f"{NETLIST}: {error}")


# Netlist against the discrete-time equations

@pytest.mark.parametrize("bank, fs", [(False, biquad.FS), (True, biquad.FS), (False, biquad.SLOW_FS)],
                         ids=["1k", "250", "100"])
def test_integrator_a_stays_within_output_swing(bank, fs):
    caps = netlist_capacitors()
    if bank:
        caps = caps.with_bank()
    peak_a, peak_b = biquad.peak_gains(caps, fs)
    assert peak_b > 0.99
    assert peak_a <= peak_b, f"integrator A peaks at {peak_a / peak_b:.4f} of the output's swing"


@pytest.mark.parametrize("bank, frequency, fs, r", [
    (False, 1e3, biquad.FS, biquad.PREFILTER_R),
    (True, 250.0, biquad.FS, biquad.PREFILTER_R),
    (False, 100.0, biquad.SLOW_FS, biquad.SLOW_PREFILTER_R),
], ids=["1k", "250", "100"])
def test_netlist_response(bank, frequency, fs, r):
    caps = netlist_capacitors()
    if bank:
        caps = caps.with_bank()
    assert biquad.dc_gain(caps) == pytest.approx(-1.0, abs=1e-6)
    assert biquad.pole_f0_q(caps, fs)[1] == pytest.approx(biquad.TARGET_Q, abs=0.005)
    assert biquad.chain_gain_db(caps, frequency, fs, r) == pytest.approx(-3.0, abs=0.02)


def test_100hz_range_is_the_1k_range_slowed_ten_times():
    # the chain depends on f/fs, R C1 fs and f R C only, so all three scale away
    caps = netlist_capacitors()
    slow = dict(fs=biquad.SLOW_FS, r=biquad.SLOW_PREFILTER_R)
    assert biquad.SLOW_FS == 6.4e3 and biquad.SLOW_PREFILTER_R == pytest.approx(2.83e6)
    for f in (0.0, 30.0, 100.0, 250.0, 1e3):
        assert biquad.chain_gain_db(caps, f, **slow) == pytest.approx(biquad.chain_gain_db(caps, 10 * f),
                                                                    abs=1e-9)
    assert biquad.pole_f0_q(caps, biquad.SLOW_FS)[0] == pytest.approx(
        biquad.pole_f0_q(caps)[0] / 10, rel=1e-9)
    assert biquad.chain_gain_db(caps, 100.0, **slow) == pytest.approx(-3.0007, abs=5e-4)


def test_100hz_range_needs_the_slow_prefilter():
    # the fast R at fs/10 leaves out the prefilter's droop at 100 Hz, 10 log(1 + (100 / 990)^2)
    caps = netlist_capacitors()
    slow = biquad.chain_gain_db(caps, 100.0, biquad.SLOW_FS, biquad.SLOW_PREFILTER_R)
    fast = biquad.chain_gain_db(caps, 100.0, biquad.SLOW_FS, biquad.PREFILTER_R)
    assert fast - slow == pytest.approx(0.0437, abs=0.002)
    # and R C1 fs, the prefilter's loss at DC, is that of the 1 kHz range only with the slow R
    loss = abs(complex(biquad.prefilter_response(0.0, caps.c1)))
    assert abs(complex(biquad.prefilter_response(0.0, caps.c1, biquad.SLOW_PREFILTER_R,
                                                 fs=biquad.SLOW_FS))) == pytest.approx(loss, rel=1e-12)
    assert abs(complex(biquad.prefilter_response(0.0, caps.c1, fs=biquad.SLOW_FS))) > loss + 0.007


def test_netlist_matches_model():
    drawn = netlist_capacitors()
    sized = biquad.solve()
    for name in GROUPS.values():
        assert getattr(drawn, name) == pytest.approx(getattr(sized, name), rel=2e-3), name


# Parser

GOOD = """* test
.subckt t a b
XC1_P1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1_N1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
"""


def complete(text):
    for name in ("C2", "C3", "C4", "CA", "CB", "CA_BANK", "CB_BANK"):
        for side in "PN":
            text += f"X{name}_{side}1 a b {MIM} w=15.66 l=15.66\n"
            text += f"X{name}_{side}2 a b {MIM} w=15.66 l=15.66\n"
    return text + ".ends\n"


def test_parser_sums_instances():
    caps = parse_capacitors(complete(GOOD))
    unit = biquad.mim_capacitance(15.66, 15.66)
    assert caps.c1 == pytest.approx(unit)
    assert caps.cb_bank == pytest.approx(2 * unit)
    assert unit == pytest.approx(0.5e-12, rel=1e-3)


@pytest.mark.parametrize("change", [
    ("XC1_N1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66", "XC1_N1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=abc"),
    ("XC1_N1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66", "XC1_N1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66"),
    ("XC1_N1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66", "XC1_N1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=16"),
    ("XC1_N1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66", "XCX_N1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66"),
    ("XC1_N1 a b sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66", "* gone"),
], ids=["garbled", "no-length", "unequal-sides", "unknown-group", "missing-side"])
def test_parser_rejects_bad_netlist(change):
    with pytest.raises(NetlistError):
        parse_capacitors(complete(GOOD).replace(*change))


def test_missing_netlist_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "NETLIST", tmp_path / "none.spice")
    with pytest.raises(pytest.fail.Exception):
        netlist_capacitors()


# Model, known answers worked by hand

def plain(c1=1.0, c2=1.0, c3=1.0, c4=2.0, ca=10.0, cb=10.0):
    return biquad.Capacitors(c1, c2, c3, c4, ca, cb)


def test_dc_gain_is_inverting_ratio():
    assert complex(biquad.output_response(plain(), 0.0)) == pytest.approx(-1.0)
    assert complex(biquad.output_response(plain(c1=2.0), 0.0)) == pytest.approx(-2.0)
    assert biquad.dc_gain(plain(c1=2.0)) == pytest.approx(-2.0)


def test_integrator_a_dc_gain():
    # -C1 C4 / (C2 C3)
    assert complex(biquad.integrator_a_response(plain(), 0.0)) == pytest.approx(-2.0)
    assert complex(biquad.integrator_a_response(plain(c3=2.0), 0.0)) == pytest.approx(-1.0)


def test_nyquist_gain():
    # z = -1: 0.01 / (1 + 1.8 + 0.81), sign flipped by the odd delay
    assert complex(biquad.output_response(plain(), biquad.FS / 2)) == pytest.approx(0.01 / 3.61)


def test_double_pole():
    # z^2 - 1.8 z + 0.81 has a double pole at 0.9: Q = 0.5, f0 = fs ln(1/0.9) / 2 pi
    f0, q = biquad.pole_f0_q(plain())
    assert q == pytest.approx(0.5, abs=1e-6)
    assert f0 == pytest.approx(1073.19, abs=0.01)


def test_continuous_time_limit():
    f0, q = biquad.continuous_f0_q(plain())
    assert f0 == pytest.approx(biquad.FS / (20 * math.pi))
    assert q == pytest.approx(0.5)
    slow = plain(ca=400.0, cb=400.0, c4=1.0)
    assert biquad.pole_f0_q(slow)[0] == pytest.approx(biquad.continuous_f0_q(slow)[0], rel=2e-3)


def test_prefilter_known_points():
    r, c, c1 = 100e3, 50e-12, 1e-12
    loss = r * c1 * biquad.FS
    assert abs(complex(biquad.prefilter_response(0.0, c1, r, c))) == pytest.approx(1 / (1 + loss))
    pole = (1 + loss) / (2 * math.pi * r * c)
    value = complex(biquad.prefilter_response(pole, c1, r, c))
    assert abs(value) == pytest.approx(1 / (math.sqrt(2) * (1 + loss)))
    assert math.degrees(np.angle(value)) == pytest.approx(-45.0)


def test_hold_known_points():
    half = complex(biquad.hold_response(biquad.FS / 2))
    assert abs(half) == pytest.approx(2 / math.pi)
    assert np.angle(half) == pytest.approx(-math.pi / 2)
    assert abs(complex(biquad.hold_response(biquad.FS))) == pytest.approx(0.0, abs=1e-12)


def test_solution_meets_its_targets():
    caps = biquad.solve()
    assert caps.c1 == caps.c2 == biquad.UNIT
    for ranged, frequency in ((caps, 1e3), (caps.with_bank(), 250.0)):
        assert biquad.pole_f0_q(ranged)[1] == pytest.approx(biquad.TARGET_Q, abs=1e-6)
        assert biquad.chain_gain_db(ranged, frequency) == pytest.approx(-3.0, abs=1e-6)
        peak_a, peak_b = biquad.peak_gains(ranged)
        assert peak_a < peak_b
    # a scaled copy of integrator A has the same transfer function
    scaled = replace(caps, c3=2 * caps.c3, ca=2 * caps.ca)
    assert complex(biquad.output_response(scaled, 700.0)) == pytest.approx(
        complex(biquad.output_response(caps, 700.0)))
    # the hand estimate: f0 = fs sqrt(C2 C3 / (CA CB)) / 2 pi within a few percent of 1 kHz
    assert biquad.continuous_f0_q(caps)[0] == pytest.approx(1e3, rel=0.05)
