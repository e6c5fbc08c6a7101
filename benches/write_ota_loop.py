#!/usr/bin/env python3
"""Types out benches/ota_loop.sp, the loop-gain deck of kolvi_ota in all eight integrator configurations."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import biquad  # noqa: E402

DECK = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent / "ota_loop.sp"
CAPS = biquad.solve()

HEAD = """\
* Each configuration is its own copy of the OTA with the integrator around it,
* switches held static, so one operating point and two AC runs cover all eight.
*
* Differential loop: Middlebrook's double injection at the OTA outputs, a
* voltage source in series (run 1) and a current into the load side (run 2),
* T = (Tv Ti - 1)/(Tv + Ti + 2) with Tv = -vx/vy and Ti = ix/iy.
*
* Common-mode loop: the CMFB loop closes inside the cell (outputs, sense
* capacitors, ctrl), so no break at the pins opens it. We break it at ctrl
* instead: a 1 F capacitor forces ctrl from the injection source and the loop
* gain is -v(output CM)/v(ctrl). This ignores the sense gate's share of the
* capacitive divider at ctrl, about 10 %, so the loop gain reads a little high
* and the margin a little low. The CM path through the integration capacitors
* into the input pair stays closed at this break and turns the phase up by
* about 270 deg between 1 mHz and 10 kHz, so the CM phase is read wrapped to
* +-180 deg at the unity crossing; the DC sign is taken at 1 mHz.
*
* DC paths: the summing nodes and ctrl carry only capacitors and gates. 1 GOhm
* fixtures give them the steady-state levels of the switched circuit: the
* summing nodes sit at vcm with differential feedback only (a CM path would let
* the input CM follow a collapsed output), and ctrl sits at output CM - vcm +
* v(ibias), the level the refresh capacitors hold. The fixtures act below
* about 30 Hz, far under every unity-gain frequency.
"""

def mim(name, a, b, cap_pf):
    side = math.sqrt(cap_pf * 500)
    return f"x{name} {a} {b} sky130_fd_pr__cap_mim_m3_1 w={side:.2f} l={side:.2f}"

def sampler(name, cap, in_ph1, sum_ph2, lines):
    # both plates switched, as in the biquad; delayed phases held with their early ones
    for s in "pn":
        n = f"{name}{s}"
        lines.append(mim(f"c{n}", f"{n}_sum", f"{n}_in", cap))
        src = in_ph1.replace("#", s); dst = sum_ph2.replace("#", s)
        lines.append(f"xs{n}1 {n}_in {src} ph1 ph1b vdd 0 kolvi_switch")
        lines.append(f"xs{n}2 {n}_sum vcm ph1 ph1b vdd 0 kolvi_switch")
        lines.append(f"xs{n}3 {n}_in vcm ph2 ph2b vdd 0 kolvi_switch")
        lines.append(f"xs{n}4 {n}_sum {dst} ph2 ph2b vdd 0 kolvi_switch")

def integrator(kind):
    L = []
    pf = 1e12
    cint, bank = (CAPS.ca * pf, CAPS.ca_bank * pf) if kind == "a" else (CAPS.cb * pf, CAPS.cb_bank * pf)
    L.append(f".subckt loop_{kind} ph1 ph1b ph2 ph2b rng rngb vcm vdd ibias injv inji dm=1")
    L.append("xdut sp sn op on vcm ibias ph1 ph1b ph2 ph2b vdd 0 kolvi_ota")
    L.append("")
    L.append("* injection in series with each output, x side at the OTA pin")
    L.append("einjp yp_m op injv 0 {0.5*dm}")
    L.append("einjn yn_m on injv 0 {-0.5*dm}")
    L.append("vamp yp yp_m 0")
    L.append("vamn yn yn_m 0")
    L.append("ginjp 0 yp inji 0 {0.5*dm}")
    L.append("ginjn 0 yn inji 0 {-0.5*dm}")
    L.append("eforce force 0 injv 0 {1-dm}")
    L.append("cforce force xdut.ctrl {1e-18 + 1 - dm}")
    L.append("")
    L.append("* DC fixtures")
    L.append("bctrl fixc 0 v = 0.5*(v(op)+v(on)) - v(vcm) + v(ibias)")
    L.append("rctrl fixc xdut.ctrl 1g")
    L.append("bsump fixp 0 v = v(vcm) - 0.5*(v(yp)-v(yn))")
    L.append("bsumn fixn 0 v = v(vcm) + 0.5*(v(yp)-v(yn))")
    L.append("rsump fixp sp 1g")
    L.append("rsumn fixn sn 1g")
    L.append("")
    L.append("* integration capacitors and range bank")
    L.append(mim("cintp", "sn", "yp", cint))
    L.append(mim("cintn", "sp", "yn", cint))
    for s, top, bot in (("p", "sn", "yp"), ("n", "sp", "yn")):
        L.append(mim(f"cbank{s}", f"bank{s}_top", f"bank{s}_bot", bank))
        L.append(f"xsbank{s}1 bank{s}_top {top} rng rngb vdd 0 kolvi_switch_wide")
        L.append(f"xsbank{s}2 bank{s}_bot {bot} rng rngb vdd 0 kolvi_switch_wide")
        L.append(f"xsbank{s}3 bank{s}_top vcm rngb rng vdd 0 kolvi_switch")
        L.append(f"xsbank{s}4 bank{s}_bot vcm rngb rng vdd 0 kolvi_switch")
    L.append("")
    if kind == "a":
        L.append("* C1 and C2 transfer into the summing nodes in ph2, C3 samples the output in ph1")
        sampler("c1", CAPS.c1 * pf, "vcm", "s#", L)
        sampler("c2", CAPS.c2 * pf, "vcm", "s#", L)
        sampler("c3", CAPS.c3 * pf, "y#", "vcm", L)
    else:
        L.append("* C3 and C4 transfer in ph2, C2 and C4 sample the output in ph1, ADC load")
        sampler("c3", CAPS.c3 * pf, "vcm", "s#", L)
        sampler("c4", CAPS.c4 * pf, "y#", "s#", L)
        sampler("c2", CAPS.c2 * pf, "y#", "vcm", L)
        L.append(mim("cadcp", "yp", "0", 2.0))
        L.append(mim("cadcn", "yn", "0", 2.0))
    L.append("")
    L.append("* estimated wire loads")
    L.append("cwsp sp 0 50f")
    L.append("cwsn sn 0 50f")
    L.append("cwyp yp 0 100f")
    L.append("cwyn yn 0 100f")
    L.append(f".ends loop_{kind}")
    return L

configs = []
for kind in "ab":
    for ph in (1, 2):
        for rng in ("1k", "250"):
            configs.append((kind, ph, rng))

out = []
out.append("kolvi_ota loop gain in both integrators, both phases and both ranges")
out.append("* typed out by benches/write_ota_loop.py (edit the script, not this file)")
out.append("")
out.append(HEAD)
out.append("")
for k in "ab":
    out += integrator(k)
    out.append("")
out.append("* supplies, bias and static phases")
out.append("vdd vdd 0 {vdd}")
out.append("vcm vcm 0 {vdd/2}")
out.append("vinjv injv 0 dc 0 ac 1")
out.append("vinji inji 0 dc 0 ac 0")
names = []
for kind, ph, rng in configs:
    for mode in ("dm", "cm"):
        n = f"{mode}_{kind}{ph}_{rng}"
        names.append((n, mode))
        p1, p1b, p2, p2b = ("vdd", "0", "0", "vdd") if ph == 1 else ("0", "vdd", "vdd", "0")
        r, rb = ("vdd", "0") if rng == "250" else ("0", "vdd")
        out.append(f"i{n} vdd ib_{n} 1u")
        out.append(f"x{n} {p1} {p1b} {p2} {p2b} {r} {rb} vcm vdd ib_{n} injv inji loop_{kind} dm={1 if mode=='dm' else 0}")
out.append("")
out.append(".control")
out.append("set num_threads=1")
saves = []
for n, mode in names:
    if mode == "dm":
        saves += [f"x{n}.op", f"x{n}.on", f"x{n}.yp", f"x{n}.yn", f"v.x{n}.vamp#branch", f"v.x{n}.vamn#branch"]
    else:
        saves += [f"x{n}.op", f"x{n}.on"]
out.append("save " + saves[0])
for s in saves[1:]:
    out.append("+ " + s)
out.append("")
out.append("* voltage injection")
out.append("ac dec 20 1m 100meg")
for n, mode in names:
    if mode == "dm":
        out.append(f"let tv_{n} = -(v(x{n}.op)-v(x{n}.on))/(v(x{n}.yp)-v(x{n}.yn))")
    else:
        out.append(f"let t_{n} = -0.5*(v(x{n}.op)+v(x{n}.on))")
out.append("")
out.append("* current injection")
out.append("alter @vinjv[acmag] = 0")
out.append("alter @vinji[acmag] = 1")
out.append("ac dec 20 1m 100meg")
for n, mode in names:
    if mode == "dm":
        out.append(f"let ix_{n} = 0.5*(i(v.x{n}.vamp)-i(v.x{n}.vamn))")
        out.append(f"let ti_{n} = ix_{n}/(0.5 - ix_{n})")
        out.append(f"let t_{n} = (ac1.tv_{n}*ti_{n} - 1)/(ac1.tv_{n} + ti_{n} + 2)")
    else:
        out.append(f"let t_{n} = ac1.t_{n}")
out.append("")
out.append("* loop gains, margins in benches/loop_margin.py")
out.append("set wr_singlescale")
out.append("set wr_vecnames")
out.append("wrdata loop.dat " + " ".join(f"t_{n}" for n, mode in names))
out.append(".endc")
out.append(".end")
DECK.write_text("\n".join(out) + "\n")
