#!/usr/bin/env python3
"""Types out spice/kolvi_biquad.spice from the capacitor values that model/biquad.py solves for."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import biquad as b  # noqa: E402

NETLIST = Path(__file__).resolve().parents[1] / "spice" / "kolvi_biquad.spice"


def cap_lines(caps, group, side, top, bottom):
    count, length = b.instances(getattr(caps, group.lower()))
    width = "%.2f" % b.UNIT_WIDTH
    out = []
    for k in range(1, count + 1):
        out.append("X%s_%s%d %s %s sky130_fd_pr__cap_mim_m3_1 w=%s l=%.2f" % (group.upper(), side.upper(), k, top, bottom, width, length))
    return out, count, length


def netlist():
    caps = b.solve()
    W = "%.2f" % b.UNIT_WIDTH

    def bp_value(group):
        return b.BOTTOM_PLATE * getattr(caps, group.lower())

    L = []
    L.append("* kolvi_biquad, typed out by model/write_biquad.py (edit the script, not this file)")
    L.append("* switched-capacitor biquad, two-integrator loop with C4 damping B")
    L.append(".subckt kolvi_biquad inp inn outp outn vcm ibias_a ibias_b ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db")
    L.append("+ bank1 bank1_b int_rst int_rst_b vdd vss")
    L.append("")
    L.append("* Each OTA's inn drives its outp, so CA_P runs from san to oap, and a capacitor from")
    L.append("* a p signal into an inn summing node is non-inverting.")
    L.append("* Input plates switch on the delayed phases and summing plates on the early ones, so")
    L.append("* the summing side always opens first.")
    L.append("* Every MIM has w = %s um and a length near the unit's (Cu = 0.5 pF), with the top" % W)
    L.append("* plate (c0) on the summing side, so ratios hold over the kit's MIM edge bias.")
    L.append("")
    L.append("* integrators")
    L.append("XA sap san oap oan vcm ibias_a ph1 ph1b ph2 ph2b vdd vss kolvi_ota")
    L.append("XB sbp sbn outp outn vcm ibias_b ph1 ph1b ph2 ph2b vdd vss kolvi_ota")
    L.append("")

    # switched capacitors: (group, side, source, summing node)
    switched = [
        ("c1", [("p", "inp", "sap"), ("n", "inn", "san")], "C1 samples the prefilter, cross-coupled for the inverting DC gain"),
        ("c2", [("p", "outp", "sap"), ("n", "outn", "san")], "C2 samples the output, cross-coupled for negative loop feedback"),
        ("c3", [("p", "oap", "sbn"), ("n", "oan", "sbp")], "C3 samples integrator A, straight"),
        ("c4", [("p", "outp", "sbp"), ("n", "outn", "sbn")], "C4 damps B, cross-coupled"),
    ]
    for group, sides, label in switched:
        L.append("* " + label)
        for side, source, summing in sides:
            x = "%s%s_in" % (group, side)
            y = "%s%s_sum" % (group, side)
            lines, count, length = cap_lines(caps, group, side, y, x)
            L.extend(lines)
            L.append("XS%s%s_1 %s %s ph1d ph1db vdd vss kolvi_switch" % (group.upper(), side.upper(), x, source))
            L.append("XS%s%s_2 %s vcm ph1 ph1b vdd vss kolvi_switch" % (group.upper(), side.upper(), y))
            L.append("XS%s%s_3 %s vcm ph2d ph2db vdd vss kolvi_switch" % (group.upper(), side.upper(), x))
            L.append("XS%s%s_4 %s %s ph2 ph2b vdd vss kolvi_switch" % (group.upper(), side.upper(), y, summing))
        L.append("")

    integ = [
        ("ca", [("p", "san", "oap"), ("n", "sap", "oan")], "CA"),
        ("cb", [("p", "sbn", "outp"), ("n", "sbp", "outn")], "CB"),
    ]
    for group, sides, label in integ:
        L.append("* " + label)
        for side, summing, output in sides:
            lines, count, length = cap_lines(caps, group, side, summing, output)
            L.extend(lines)
        L.append("")

    banks = [
        ("ca_bank", "ca", [("p", "san", "oap"), ("n", "sap", "oan")]),
        ("cb_bank", "cb", [("p", "sbn", "outp"), ("n", "sbp", "outn")]),
    ]
    for group, short, sides in banks:
        L.append("* %s bank 1, both plates on vcm when unselected so that it joins empty" % short.upper())
        for side, summing, output in sides:
            x = "%sx%s_top" % (short, side)
            y = "%sx%s_bottom" % (short, side)
            lines, count, length = cap_lines(caps, group, side, x, y)
            L.extend(lines)
            L.append("XS%sX%s_1 %s %s bank1 bank1_b vdd vss kolvi_switch_wide" % (short.upper(), side.upper(), x, summing))
            L.append("XS%sX%s_2 %s %s bank1 bank1_b vdd vss kolvi_switch_wide" % (short.upper(), side.upper(), y, output))
            L.append("XS%sX%s_3 %s vcm bank1_b bank1 vdd vss kolvi_switch" % (short.upper(), side.upper(), x))
            L.append("XS%sX%s_4 %s vcm bank1_b bank1 vdd vss kolvi_switch" % (short.upper(), side.upper(), y))
        L.append("")

    L.append("* reset")
    L.append("* We short each OTA's outputs rather than CA and CB, because CA and CB shorted with")
    L.append("* the summing nodes on vcm would hang four output sinks on the vcm divider.")
    for node in ("sap", "san", "sbp", "sbn"):
        L.append("XR%s %s vcm int_rst int_rst_b vdd vss kolvi_switch" % (node.upper(), node))
    L.append("XROA oap oan int_rst int_rst_b vdd vss kolvi_switch_wide")
    L.append("XROB outp outn int_rst int_rst_b vdd vss kolvi_switch_wide")
    L.append("")

    L.append("* estimated metal3 bottom plates, 2% of each capacitor with fringe and wiring, not extracted")
    for group, sides, label in switched:
        for side, source, summing in sides:
            L.append("CBP_%s%s %s%s_in vss %.1ff" % (group.upper(), side.upper(), group, side, bp_value(group) * 1e15))
    for group, sides, label in integ:
        for side, summing, output in sides:
            L.append("CBP_%s%s %s vss %.1ff" % (group.upper(), side.upper(), output, bp_value(group) * 1e15))
    for group, short, sides in banks:
        for side, summing, output in sides:
            L.append("CBP_%sX%s %sx%s_bottom vss %.1ff" % (short.upper(), side.upper(), short, side, bp_value(group) * 1e15))
    L.append("")
    L.append("* estimated wire loads, not extracted")
    for node in ("sap", "san", "sbp", "sbn"):
        L.append("CW_%s %s vss 30f" % (node.upper(), node))
    for node in ("oap", "oan", "outp", "outn"):
        L.append("CW_%s %s vss 60f" % (node.upper(), node))
    L.append(".ends kolvi_biquad")
    return "\n".join(L) + "\n"


if __name__ == "__main__":
    NETLIST.write_text(netlist())
