# Design notes

Failures met while bringing up the first cut, each with its cause and fix. Figures are from schematic
runs of `signoff sim` at the corner named.

## OTA

**Second stable state in the open-loop bench.** The first DC servo of `ota_ac` fed each output back to the
opposite input, so the input common mode followed the output common mode. The pair turned off and both
outputs sat at 0 V. The servo now acts on the differential mode only and the inputs stay at vcm.

**CMFB control node without a DC path.** Inside `kolvi_ota` the node `ctrl` is touched only by
capacitors and gates. A 1 POhm fixture lost against switch leakage and gmin, `ctrl` sat near 0.9 V and the
outputs went to vss. The open-loop and loop benches now hold `ctrl` through 1 GOhm at the level that the
switched capacitors hold in steady state, which acts only below about 30 Hz. The whole-filter benches use
no fixture. They keep `rst_n` low for the first 200 us, which is long enough for the refresh capacitors to
pull `ctrl` to its level from whatever the operating point gave it (about 150 us in a transient at ss).

**Unwrapped common-mode phase.** In the common-mode loop the path through CA into the input pair turns the
phase by about 270 degrees at low frequency. Unwrapping from DC gave a margin of 451 degrees. The bench now
reads the phase wrapped to +-180 degrees at the unity crossing, with the sign of the loop gain taken at
1 mHz.

## Switches

**Minimum transmission gate too resistive at ss.** The first `kolvi_switch` (regular-threshold devices,
0.42/0.15) measured 877 kOhm at vcm at ss 1.62 V 0 C, because both devices sit at threshold at 0.81 V and
the narrow NMOS loses more to the narrow-width effect. It now uses LVT devices (47 kOhm worst case at ss).
The OTA's own CMFB switches still use regular-threshold devices, about 0.9 MOhm at ss into 0.1 pF, which is
90 ns and well inside a phase.

**Bank switches in the integrator feedback.** A minimum gate in series with the 22 pF bank capacitor gave a
time constant of microseconds inside the integrator's feedback. The range bank and the reset shorts of
the outputs use `kolvi_switch_wide`, ten times wider (2.4 kOhm at ss).

## Biquad sizing

**Delayed damping raises Q.** Sizing C4 from the continuous-time formula gives a pole Q of 0.73, because C4
samples in ph1 and transfers in ph2. C4 is sized for the Q of the z-plane poles.

**A plain 3x bank misses the 250 Hz cutoff.** Adding exactly 3 CA and 3 CB gives Q 0.689 and -3.42 dB at
250 Hz, most of the row's margin. `model/biquad.py` solves the bank for Q and gain instead (2.818 CA and
3.012 CB).

**Poles outside the unit circle.** With C4 below C2 C3/CA the poles leave the unit circle, so the solver
brackets C4 above that bound.

## Bias and clock

**Start-up detector drew too much current.** A dead-core detector with a long PMOS pull-up drew 0.86 uA at
ff for one 0.42/20 device. The leg now injects through a PMOS whose gate a MIM capacitor holds at vss at
power-up, and a mirror of the core pulls that gate to vdd once the core runs, so the leg draws only leakage.

**Bias current low.** With 200 kOhm in the core the outputs gave 0.93 uA at tt. The resistor is now about
188 kOhm (1.003 uA).

**Non-overlap gap short at ff.** The first gap RC (150 kOhm, 133 fF) gave 9.05 ns at ff. It is now 165 kOhm
and 167 fF (12.3 ns). The kit's delay cells were dropped for these RC delays, because about 35 of them
would be needed per path at the fast corner.

## Whole filter

**Filter stuck at start.** A bring-up bench of the biquad started with both OTA outputs at 0 V and the
filter passed nothing, because the operating point leaves each OTA's `ctrl` wherever gmin and switch
leakage put it. The whole-filter benches hold `rst_n` low for the first 200 us, the way the chip is reset
at power-up, and the refresh capacitors settle `ctrl` inside that time. No bench sets `ctrl` by hand.

**Whole-filter transient too slow.** The first `passband` run took 356 s of CPU for 6.5 ms at tt, 55 s for
each millisecond, above the plan's 40 s. The clock edges, not the signal, set the time step, with about
9,000 time points per millisecond and a quarter of them rejected. Three settings were tried on `passband`
against a run at reltol=1e-4 (fc_error_db 0.0184 dB at tt, 0.0331 dB at ss, schematic):

| Setting | CPU, relative | fc_error_db moved at tt | at ss |
|---|---|---|---|
| KLU | 0.76 | 0.0003 dB | 0.0002 dB |
| abstol=1e-11, chgtol=1e-13 | 0.76 | 0.001 dB | 0.002 dB |
| both, on separate .options lines | 0.57 | 0.001 dB | 0.002 dB |
| both, on one .options line | | 0.001 dB | 0.049 dB |
| trtol=10 | | 0.006 dB | 0.037 dB |
| trtol=20 with KLU | 0.51 | 0.025 dB | |

The fixture takes KLU and the two tolerances on separate lines. The times in this table and the
first 356 s are wall times of runs that, unknown to us then, used two threads each (next note). The row on one line shows an ngspice hazard: with `klu` and the tolerances on one `.options`
line the result moved at ss, so the fixture keeps them apart. trtol was not taken.

**Two threads per ngspice run.** `/usr/bin/time` around a `passband` run showed 427 s of user time in
215 s of wall time: ngspice evaluates devices on two OpenMP threads unless told otherwise, so every bench
held two cores and the wall times above understated the CPU. Each deck now sets `num_threads=1` in its
control block. At tt the `passband` run (6.5 ms) then took 176 s of CPU, 27 s for each millisecond, with
fc_error_db unchanged at 0.0194 dB (`signoff sim ... passband --corner tt_1v80_27c -j 1` on 2026-12-25).

**Common-mode loop gain is read at an inner node.** The CMFB loop closes inside `kolvi_ota`, so no break at
the pins opens it. `ota_loop` breaks it at `ctrl` through a 1 F capacitor and takes the loop gain as
-v(output CM)/v(ctrl). This leaves out the sense gate's share of the capacitive divider at `ctrl`, about
10%, so the loop gain reads slightly high and the margin slightly low.

**Output step at the start of each phase.** When ph1 starts, C2 and C4 connect to the output of
integrator B and share their charge with it, and the output jumps before the OTA pulls it back. The
`sampling` bench holds a 0.6 V differential DC input in the 1 kHz range and reads the output over the
last nine clock periods of a 2.95 ms run. At ss 1.62 V 0 C (`signoff sim signoff/kolvi.toml sampling
--corner ss_1v62_0c -j 1` on 2026-12-25 at commit 1fc3027, schematic) the output stepped by 107.4 mV at
the start of ph1 and was back within 0.1 mV of its end-of-phase value 1.60 us later. At the start of ph2
it stepped by 14.1 mV and settled in 1.01 us. That leaves 6.17 us of each 7.8 us phase in which the ADC
can sample. This run is at full scale.
The ADC must sample late in the phase, and the datasheet gives the window.

## OTA layout

`layout/kolvi_ota.tcl` draws the OTA from the kit's generators. These DRC failures were met on the way
(`signoff run signoff/kolvi_ota.toml`), each fixed in the script:

| Rule | Cause | Fix |
|---|---|---|
| capm.11 (Magic), capm.2b_a (KLayout) | The m3 strap to each Miller column's bottom plate ran 1.08 um from the capm edge, and the CMFB capacitors sat 1.25 um above the vdd track of the PMOS switch row. The rules want 1.34 um to unrelated m3 and 1.2 um from a bottom plate to m3. | The strap was moved down to y = -1.0 um and the four CMFB capacitors up by 0.6 um. |
| met1.6, m1.6 | The unused second gate pad of each minimum switch (0.29 by 0.23 um) is below the minimum m1 area of 0.083 um2. | The NMOS switches are drawn with `topc 0` and the PMOS switches with `botc 0`. |
| met1.2, m1.2 | With one gate contact the generator moves the diffusion off the cell centre, so via pads drawn at the old offsets came within 0.14 um of the moved pads. | The pin offsets are taken from the re-centred cell. |
| via2.4a (Magic), via2.5 (KLayout) | On each nulling resistor's top terminal the m2 strap ended 0.01 um past the via2. | The strap was extended by 0.2 um. |
| licon, ct.1_b, li.6 and some 1,500 more | A second run of the script loaded the `kolvi_ota.mag` left by the first and drew every device again on top of it. | The script empties `build/layout` before it draws. |

LVS matched at the first extraction. The extracted OTA has 180 fF from each output to its zero node,
where the Miller column's top-plate m4 runs over its own bottom plate outside the capm. That adds about
4.5% to the 4 pF Miller capacitance, and the unity-gain frequency at tt fell from 954 kHz on the schematic
to 913 kHz extracted.

**A layout fault that only LVS sees.** The first planted layout fault moved every sink cascode's gate
strap to the ibias track, so the sense cascode's gate sat on ibias instead of ctrl. LVS caught it, but
the whole filter did not notice. In steady state ctrl sits within a few mV of ibias, and the rail unit
below still follows ctrl, so `ota_ac` read 92.19 dB and `ota_loop` 84.7 deg and 86.5 deg at tt, the same
as the correct layout. The fault stays in `signoff/kolvi_ota.toml`, where LVS catches it. The whole-filter
configuration plants a slip that changes the circuit: the lower row of the input pair takes its sources
from the row's vss track, which LVS refuses and which drops `ota_gain` to -89.7 dB at tt.

## Records

**A small common-mode error read as a lost prefix.** At ss 1.62 V 0 C with low resistors and capacitors,
`make crossings` printed `powerup.cm_error_mv = 1.0476`, and signoff refused to judge it because a value
that far below a 50 mV limit looks like a figure printed without its prefix. The figure is in mV, so the
`powerup` bench lists it in `as_printed`.

## Control logic

**Testbench sampling too early for the gate netlist.** Run on the flow's final netlist with the kit's cell
models, the self-checking bench first read 131-period counts and reset mismatches. It sampled 1 ns after
each clock edge, before the gate outputs had moved. It now samples in the middle of each period and allows
100 ns after `rst_n` falls, and the RTL and the netlist both read 0 failures.

**The slowest corner for settling is not the slowest prefilter.** A test that assumed a slower prefilter
settles later failed: with three times the RC the 1 kHz range settled in 90 periods, not 106, because the
lag moves the ringing against the 0.1% band. `rtl/ready_counts.py` takes the latest settling over the
corners instead.

**The gate netlist costs ten times the analog circuit in every whole-filter run.** The 111 cells hold
1,356 transistors against 372 in the analog blocks, and ngspice evaluates each at every Newton iteration.
A 0.3 ms `supply` run at tt took 93 s of transient analysis against 8 s without the logic, with about the
same number of time points (`rusage` in the deck). Leaving out the clock-tree and hold buffers saved only
11% of the transistors. Device bypass (`.options bypass=1` in the whole-filter decks) brought the run to
65 s and moved fc_error_db by 0.015 dB at tt. `range250` is now three runs side by side, each from the
release of reset, so its longest run is 14 ms of circuit instead of 26 ms.

**The ready count ran wrong in the whole filter.** The first `sequence` runs with the gate netlist read
ready 68 periods after the release at tt instead of 132, and 156 at ss, and at ss a range change held
`int_rst` for 301 periods. A trace of every net of `kolvi_ctrl` alone showed the timer going 7, 24, 25
at tt and 7, 0, 1 at ss. Each D input was right before the edge, but ngspice took one 0.8 ns step across
the clock edge, in which the clock tree, the flops' outputs and the next D all moved, so some flops took
the new data. The bench clock now rises on a ramp written as points 0.1 ns apart for 4 ns, which are
breakpoints, and the same trace counts 7, 8, 9 (with and without device bypass). Lowering `trtol` to 1
instead stopped the count altogether. The finer edge costs about 40% more CPU in a whole-filter run,
and with it the 14.9 ms `sequence` runs and the 14 ms tone run of `range250` did not finish within
their 80-minute limits (commit d751667, eight simulations on the machine at once). Their limits are now
150 minutes.

**A mismatch sample that passed nothing.** In the clean-clone run at 2de5928, mismatch sample 1 of
`passband` at tt held its output near -0.8 mV for all 6.5 ms. Two causes were found. First, the benches
started from a fixed supply, and gmin stepping gave a DC solution with the clock generator's and the
logic's latches at mid-rail drawing 0.45 to 0.5 A (sample 1 and the nominal ss run). The whole-filter
benches now ramp the supply from 0 V in 10 us with `rst_n` low, as `powerup` and `sequence` did. That
alone did not mend sample 1: a trace of every net showed `state_0`, a set flop, falling on the clock's
falling edge at 274.4 us with its D low, leaving the one-hot state at 000 with `int_rst` high. ngspice had
crossed the plain 2 ns falling ramp in a 0.7 ns step, in which the leaf clock fell from 1.8 V to 0.03 V,
and the slave latch took the open master's data. The falling edge is now written out like the rising
edge. Points 0.2 ns apart on both edges count 132 periods at every corner and release `int_rst` in
samples 1 and 2 (2.6 ms and 0.36 ms runs with `signoff sim`); points 0.2 ns apart on the rising edge
alone stopped the count at tt, and 0.5 ns apart at ss. With both edges at 0.2 ns a run has about 15,400
time points per ms of circuit, against 20,000 with the rising edge alone at 0.1 ns.

**A trimmed clock edge moved the 250 Hz settling.** Nothing switches before the ramp reaches 0.4 VDD,
so commit 26c2e07 started the points at 0.8 ns and ended them at 3 ns. The 2.6 ms runs counted 132
periods at every corner with 34,300 time points against 40,200, and samples 1 and 2 released `int_rst`.
But in the clean-clone run at commit 127614e the `sequence` margins of the change to 250 Hz fell from
703, 531 and 453 us (ff, ss, tt, run at 03c2506) to 0, -15.6 and 484 us, and that of the release at tt
rose from 109 to 453 us. A read of that run's records (a short script over `sequence.dat` at each
corner) found `int_rst` released at 3.204 ms and `ready` rising at 10.157 ms at every corner, 445
periods as designed, so the margins moved with the output's entry into the 0.1% band. The output
overshoots its final value and comes back on the 250 Hz poles' tail, which decays with a time constant
of about 0.9 ms: it stood 0.26% above the final value at 9 ms and 0.11% at 10 ms at ss, 0.20% and
0.12% at ff, but 0.17% and 0.05% at tt, and left the band for good at 10.165 ms at ss. A change of a
few hundredths of a percent in that tail, or in the final value, moves the crossing by hundreds of
microseconds, and the stepping of the clock edges changed it that much; why is not found yet. The
trim is undone, so the benches run with the finer edge of the run at 03c2506. The 250 Hz count leaves
`ready` 400 us after the model's settling, which this spread can use up.

**CI over its two hours.** The clean-clone run at commit 03c2506 started the whole-filter runs of the
rows, all but `agreement`, within four minutes of each other, 16 ngspice runs on 8 cores. Sharing the caches, a run took
about 285 s of CPU per ms of circuit against 170 to 200 s alone: the 6.5 ms `passband` runs took 30
to 31 minutes of CPU and about 62 minutes of wall time, and the 14.9 ms `sequence` runs ended about
93 minutes after the start. The whole run took 97 minutes, inside CI's two hours with little room
(a CI run of an earlier commit, with the runs queued in row order, had not ended in two hours). The tone of
`passband`, `range250` and `agreement` is now read over one period instead of two, which takes the
whole-filter circuit time of the rows from about 132 ms to 118 ms. The run at commit 127614e, with
the trimmed edges above, took 86 minutes.

## Logic as events

The whole-filter benches other than `supply` and `powerup` run `kolvi_ctrl` as events: the flow's
final netlist on the kit's functional cell models in Icarus, inside ngspice through `d_cosim`, with
`adc_bridge` inputs at half the supply and `dac_bridge` outputs into transistor copies of the
netlist's output buffers (`spice/kolvi_ctrl_events.spice`). These failures were met on the way.

**The event view first cost twice the analog blocks.** The first `passband` run with events took
370 s of CPU for 6.5 ms at tt. In 1 ms runs of the same deck, replacing the logic by plain sources
gave 7,070 accepted time points and 30 s, the event view 13,633 points and 54 s. A lone idle
`adc_bridge`, or a `d_pullup` into a `d_inverter`, gave the same 13,448 points, and an RC circuit
went from 3,253 to 4,033 points with one `d_pullup` in it. ngspice lowers trtol from 7 to 1 in any
deck that holds an XSPICE device ('Reducing trtol to 1 for xspice A devices' in the log) and then
ignores `.options trtol`. The control variable `xtrtol` sets it back, so every deck with the event
view sets `xtrtol=7` before its analysis (checked by `tests/test_decks.py`), and the 1 ms run took
7,077 points and 32 s.

**Device bypass left a ragged tail and moved the cutoff figure.** With the event view at tt (trtol
still 1), `passband` read fc_error_db 0.0233 dB with bypass, 0.0184 dB without it and 0.0185 dB
with reltol 1e-4, and the offset -0.112 mV against 0.0002 mV. A `sequence` run with bypass settled
1460 us after the first release and 1648 us after the change back, with the tail stepping by up to
0.06% of the final value from one period to the next. Without bypass both settle in 1647.9 us, and
the two normalised step responses agree to 0.0005% over their whole course. The event view turns
bypass off. The transistor view of the logic keeps it, which takes 40% off its runs (7,926 Newton
iterations against 9,025 in 0.1 ms) and touches neither the supply current nor the reset common
mode.

**The slow second lobe after the power-up release was numerical.** At commit 8cb4167 the step after
the first release of `int_rst` had a second lobe of 0.33% at tt, against 0.17% for the change back,
and entered the 0.1% band 1.96 ms after the release. The `sequence` deck now also saves `vcm`, both
bias outputs, the start-up node `kick`, both CMFB control nodes and both output common modes. In the
run at tt without bypass none of them is still moving at the first release that is not moving at the
change back too: `kick` sits at 1.799999 V from well before the release, `vcm` dips to 0.89978 V at
both releases and is back at 0.89997 V 0.5 ms later, and `ctrl` of OTA A dips 2.2 mV at both and
recovers in the same time. The second lobe is 0.187% at both releases, the Butterworth's own, and
both settle in 1647.9 us. The extra lobe came from device bypass on the slow tail (note above), so
no longer reset is needed and the count needs no allowance for it.

**`.options` lines: the last one wins.** With `bypass=0` and then `bypass=1` a 0.1 ms run took the
Newton iterations of `bypass=1` alone, and the other order those of `bypass=0`. Each view of the
logic sets bypass, and `benches/solver.inc` leaves it alone.

**The transistor view slowed five times when included after the filter.** A 0.5 ms `supply` run at
tt took 139 s of CPU with the logic's netlist ahead of the filter in the deck and over 10 minutes
with the same lines after it: Newton needed 25 iterations a time point against 8. Every deck now
includes its view of the logic first.

**A testbench race after the counts changed.** With the counts at 137 and 453 periods the
self-checking bench read 11 failures, each 'ready rose -1 periods after the release', in the RTL and
the netlist alike. The bench judged the count at the falling clock edge after `ready` rose, and
where the random stimulus pulsed `rst_n` in that half period the counter had already been cleared.
It now judges the count at the rise itself. The planted fault of the range synchroniser still gives
685 failures.

**The tone over two periods again.** The same `passband` run at tt read 0.0344 dB over one period
and 0.0233 dB over two, because 1.5 ms after the tone starts its onset is still about 0.15% of the
tone. The benches read two periods, as the specification measures.

**CI just over its aim of 30 minutes.** With the logic as events the clean-clone `.ci/run` at commit
f447e44 took 30.2 minutes of wall time and 169 minutes of CPU on 8 cores, against 97 to 115 minutes
before. The rows took 21 minutes and the planted faults 7 more, most of it the fault of `powerup_cm`,
which runs `powerup` again at three corners with the logic's transistors. Each such run spends about
80 s expanding and parsing the kit cells' subcircuits before its transient starts. Running the two
supply ramps of `powerup` as two ngspice runs side by side cut the faults to 5.6 minutes, but in the
clean-clone run at commit 62c05d7 the three extra 1 GB runs sharing the cores slowed every other run
by about a third: the rows took 26 minutes, CI 34.1 minutes and 207 minutes of CPU, over the 180 that
a 2-core machine allows. The split is undone, and the CI time stays open at 30.2 minutes.

### Ready counts against the transistor crossings

The counts were 132 and 445 periods, from the model's settling plus 400 us. `sequence` with the event
view and without bypass read these settling times after the release of `int_rst` and these margins
(at tt in `make convergence` at commit 8cb4167 with this work uncommitted, at ss and ff with
`signoff sim ... sequence --corner ss_1v62_0c,ff_1v98_70c` at commit 2aca73a):

| Event | tt | ss | ff |
|---|---|---|---|
| release into 1 kHz, settling / margin, us | 1647.9 / 421.9 | 1647.9 / 421.9 | 1647.9 / 421.9 |
| change to 250 Hz | 6601.1 / 359.4 | 6569.8 / 390.6 | 6585.4 / 375.0 |
| change back to 1 kHz with the step | 1647.9 / 421.9 | 1632.3 / 437.5 | 1647.9 / 421.9 |

Every margin sat inside the window, the least at 359.4 us. `rtl/ready_counts.py` now centres each
count on the spread of these crossings, 500 us after their middle less the 7.3 us from the count's
end to the reading that sees `ready`. That gives 137 and 453 periods and margins of 500.0 to 515.6 us
at 1 kHz and 484.4 to 515.6 us at 250 Hz. The model settles within 1% of the transistors (1656 and
6547 us) and stays as the cross-check.

## Model

**Distortion from an unsettled staircase.** The first DC staircase of the prefilter deck alternated
±0.2, 0.4 and 0.6 V and was read 0.1 ms after each step. The prefilter (about 19 us at ss) had not settled,
so the fit showed HD2 near -68 dBc and THD -67.8 dBc at ss. The staircase now rises in equal 0.2 V steps
after a lead-in step, each held 13 clock periods, so the remaining lag is the same at every step and falls
into the offset term. THD went to -91 dBc at ss.

**Slow prefilter deck.** A full-scale 200 Hz tone made the deck 5.4 ms long (93 s of CPU). The DC
staircase to 1.63 ms takes about 12 s.

**ngspice control blocks.** Assigning to vector elements (`let x[0] = ...`) failed with `wr_singlescale`,
so the decks print scalars. `.noise` plots are numbered after earlier analyses, so noise runs first and is
read from `noise1`. "vector ... is not available" is only a warning in ngspice, so the model's log check
treats it as a failure.

**Kit cells missing from a command bench's netlist.** signoff's netlist for a command bench holds the kit
cells of the listed blocks only, so `conb_1` of the top was missing. The scripts copy the missing cells
from the kit's library and fail if one is absent.

**A fault that moved only the gain.** The PMOS gate of C1's input switch on `ph2db` cost 6.6 dB of gain
but moved neither THD nor the output-referred dynamic range, so it failed no model row. The planted model
fault is the C4 length slip instead (`tests/faults/c4_length_decimal_slip.patch`).

**Transistor THD at twice full scale.** The fixture's `step` is the differential peak, so `step=1.2` drove
2.4 Vpp and the first transistor record read -73 to -79 dBc with strong odd harmonics. The deck now uses
`step=0.6`, and the record script fails a tone more than 10% off 0.6 V peak.

## The 100 Hz range

The 100 Hz range runs the 1 kHz capacitors from `clk_filter`, the bench clock divided by ten in
`kolvi_ctrl`, and puts a second prefilter section of nine times the resistance in series. These
failures and findings were met on the way.

**A minimum bypass gate would set the distortion.** The gate that shorts the slow section carries the
signal in the 1 kHz and 250 Hz ranges, and HD3 of the prefilter is about 2 pi f C dR / 4 for a
resistance that moves by dR over the swing. A minimum LVT gate moves by some 20 kOhm over vcm +- 0.3 V at ss (-69 dBc at
200 Hz). The gate is four 12.5/0.15 nfets and eight 25/0.35 pfets a side. The `bypass_gate` bench
(`signoff sim signoff/kolvi.toml bypass_gate --corner tt_1v80_27c,ss_1v62_0c,ff_1v98_70c` at commit
5a72b02, schematic) read 24 to 40 Ohm at tt, 30 to 103 Ohm at ss and 19 to 27 Ohm at ff over the swing,
so 73 Ohm of spread at ss, which puts HD3 near -118 dBc.

**A placeholder read short.** The first `range250` and `range100` runs with the two range pins
stopped at once: `$SEL1` in `benches/range_part.sp` was read as `$SEL` followed by a 1, because the
deck filler takes names of capitals and underscores only. The placeholders are now `$SEL_HIGH` and
`$SEL_LOW`, and `tests/test_range_cutoff.py` checks that every placeholder of each run is filled.

**The 0 V level from the tone window.** The 0 V run or segment of each cutoff bench was replaced by the
mean of the tone window, which holds whole periods of the tone. The record configuration
`records/zero_level.toml` ran once beside `passband` (`signoff sim
records/zero_level.toml ... --corner tt_1v80_27c`, the passband runs on the tree of commit 9c0a131
and the range runs on that of commit 13a85fb, which mends only the placeholders). The window's mean
less the level of a separate 0 V run was -0.0247 mV at 1 kHz, -0.0082 mV at 250 Hz and -0.0047 mV at
100 Hz. Against the full-scale step of 0.6 V that is 0.004% at most, inside the 0.01% that the change
was held to. Against the benches' own 100 mV step the 1 kHz figure is 0.025%, which moves the DC gain,
and the cutoff error with it, by 0.002 dB. The cutoff errors of that run were 0.0194, 0.0175 and 0.0181
dB.

**The event view and the transistors at power-up.** `powerup` was meant to move to the event view once
both views gave the same reset common mode within 0.5 mV at every corner and ramp. With steps of at most
1 us the two differed by 0.84 mV after the fast ramp at tt (3.08 mV with events, 2.24 mV with
transistors, `records/powerup_views.py` at commit 9a6e5df). The common mode after the 10 us ramp is still
recovering from the power-up, with a time constant of about 50 us, when the 200 us of reset end, and
where it starts depends on the first filter clock edges. The event view's bridges switch at half the
nominal supply, so its first `clk_filter` edge came at 5.09 us (0.92 V of supply), and the transistor
logic's at 4.21 us (0.76 V). With steps of at most 0.1 us on the fast ramp the two read 3.19 and 2.71 mV
at tt, 1.05 and 0.56 mV at ss and 3.91 and 4.17 mV at ff, each pair within 0.5 mV, and the slow ramp
within 0.2 mV (commit e694399). But at half that step the transistor figure at tt moved to 2.20 mV, so
the difference rose to 0.99 mV, while the event view moved by 0.005 mV. The transistor logic powers up
its clock gate's latch and its flops from undefined states, and which of the first clock pulses pass
depends on the numerics. Agreement within 0.5 mV can't be shown, so `powerup` keeps the transistor
netlist. In every run `int_rst` stayed within 5.4 mV of the supply and `int_rst_b` and `ready` within
3.5 mV of 0 V from the moment the supply passed 0.9 V, in both views.

**A sine bench clock left the filter clock jittering.** Each edge of the 64 kHz bench clock is a cluster
of small time steps, because the pulse source's corners are breakpoints. In the 100 Hz range those
clusters are most of the work. A 64 kHz sine into the same kit buffer halved the time points of a 3 ms
run into the 100 Hz range (5,306 against 11,129), but ngspice crossed the buffer's edges in 4 us steps,
so the logic saw each clock edge up to 2 us late and `clk_filter` edges lagged `clk` by 0.26 to 2.0 us
from one period to the next. The bench clock stays a pulse with 2 ns edges.

### The 100 Hz ready count

The count is centred on the output's settling in `sequence100` at tt, ss and ff with the event view,
as the other two are, but the 100 Hz output is read only once a filter period, so every margin is a
multiple of 156.25 us and a count moves `ready` in the same steps. `rtl/ready_counts.py` takes the count
whose first reading with `ready` lies nearest 500 us after the middle of the crossings.

| Attempt | Count | Settling after release into 100 Hz, us (tt / ss / ff) | Settling after change back, us | Margins of the 100 Hz events, us | Margin of the change to 1 kHz, us | Run |
|---|---|---|---|---|---|---|
| 1 | 1087, from the plan | 16484.3 / 16484.3 / 16484.3 | 16483.9 / 16483.9 / 16483.9 | 624.6 to 625.0 | 500.0 / 500.0 / 484.4 | `signoff sim signoff/kolvi.toml sequence100` at tt on the tree of commit 9c0a131 and at ss and ff at commit c987db1 |
| 2 | 1084, centred | the same crossings | | 468.4 to 468.8, from the crossings | unchanged | the clean-clone run of CI (README) |

The model settles in 16.56 ms at its slowest corner, 0.5% after the transistors. Every crossing sat on
the same reading at all three corners, so the spread that the architecture feared (R25) did not arise
here; `make convergence` holds the numerical error of these crossings.

**The event view can't run under tighter tolerances.** `make convergence` was to compare CI's options
with reltol 1e-4 and ngspice's own trtol of 1 for XSPICE decks (`xtrtol=1`). At commit d61faf0 the
tight runs of `passband` and both `range100` runs stopped on 'time reversal ... in Icarus Shim VPI'
errors, 4, 5 and 12 of them, each where ngspice took back a time point by about 1 ns after the logic
had been told of it, and `sequence100` logged 825 such errors. `sequence` ran past its 60-minute
limit. With trtol back at 7 and reltol 1e-4, as the record at commit ffa5edf ran, the tight runs at
commit a68cada logged 4 such errors in `passband`, 9 and 342 in the two `range100` runs, 3 in
`sequence` and 244 in `sequence100`, and signoff voided them. `d_cosim` can't take Icarus back in
time, and since the logic now makes the filter clock it receives an event at every clock edge, each a
chance for a rejected step to follow it; the record at commit ffa5edf, when the filter clock came
from the bench, had none. CI's own runs showed no such error, but the numerical error of its cutoff
and settling figures is not shown for this design, and stands open in `signoff/pending`.

**CI doubled its CPU.** The clean-clone `.ci/run` at commit a68cada was green but took 70.7 minutes
of wall time and 342 minutes of CPU on 8 cores, against 34.3 and 196 at commit f450dbd. `ps`, read
every 20 s during the run, put 54 CPU-minutes in `sequence100`, 43 in `range250` and `range100`
together and 76 in `powerup` and its planted fault, whose logic now has 2,413 transistors in place of
1,356 (the divider, the clock gate and a second clock tree of `clkbuf_16` cells). Two findings on the
way. An event-view run can take more CPU than wall time, because `d_cosim` runs Icarus in a thread of
its own: the `range100` tone run took 1,135 s of CPU in 14 minutes. And a run's CPU grows when the
cores are shared: a 3 ms run into the 1 kHz range took 164 s with at most two other short runs on the
machine and 240 s beside eight other runs, with the same 28,071 time points. CI stands over its aims in `signoff/pending`.

## Drawn leaves

The bias, the clock generator and the prefilter are each drawn by a Magic script of their own in
`layout/`. These are the failures met on the way to a clean DRC and LVS; extraction failed on none.

**A via under the kick capacitor.** In the bias, a vss strap on the degeneration resistors' guard ring
put its via2 under the MIM plate of the start-up capacitor (Magic's `capm.8 - via2.4`). The strap moved
4 um to the left.

**Resistor rings misplaced by integer division.** The clock generator's first script lost the gap delay
from its list of resistors, and Tcl's `$l / 2` on an integer length put the guard rings half a segment
off. The list was completed and the division made floating point.

**MIM plates too close in the clock generator.** The two delay capacitors' bottom plates stood 0.6 um
apart where 1.2 um is needed (`capm.2b`), and one MIM sat 1.34 um from an unrelated metal3 bridge
(`capm.11`). The 9 by 9 um capacitor moved up 0.6 um and the vss bridge narrowed to 0.3 um.

**Contact enclosure at the ring ties.** The clock generator's nfet ring ties left the mcon with too little
metal1 around it (`m1.4`). The tie reaches 0.03 um past the ring.

**Via2 on narrow metal2 drops.** Every 0.2 um metal2 drop under a via2 in the clock generator was
narrower than the via's enclosure rule (`via2.4a`, 416 places). Each via2 gets a 0.28 by 0.38 um pad.

**Metal spacing and area at the prefilter's bypass gate.** The nfet gate runner inside its guard ring
came too close to the outer strap's via (`m1.2`), and the pfets' single gate contacts were below the
metal1 minimum area (`m1.6`). The runner moved outside the ring and each row of gate contacts is joined
by a bar.

**Via4 spacing at the capacitor array's spine.** Where the last column's strap of the sixteen MIM units is
on `outn`, its via4 came too close to the spine's. That strap joins the spine on metal4.

**The extracted prefilter's pole is 5% lower.** The drawn prefilter alone puts its pole at 9.20 kHz at
tt against 9.68 kHz for its schematic. Magic extracts 76 fF between the top and bottom plate layers
inside each 29.5 um unit, 1.22 pF of the 1.40 pF of wiring between `outp` and `outn`, and about 0.19
pF from each side to vss. The capacitance is the generator's unit, so it stays, and the row's window of
7 to 14 kHz holds 7.58 kHz at ss.

**The model lost its kit cells with the clock generator drawn.** The model's prefilter and switch decks
buffer their clock through `sky130_fd_sc_hd__buf_1`, and found its subcircuit in signoff's netlist
because the clock generator's schematic instantiates the kit's cells. The extraction of the drawn
clock generator is flat, so the model bench stopped on 'unknown subckt'. Those decks now take the
missing kit cells from the kit's library, as the whole-filter command benches already did.

**Power-up split by ramp.** The event view still could not be shown to agree with the transistors
within 0.5 mV after the 10 us ramp: in `make powerup-views` at commit 58fe96e the transistors read
2.21, 2.74 and 2.11 mV at tt at the full, half and quarter time step, and 1.11, 0.55 and 0.49 mV at ss,
while the events moved by 0.006 mV at most. After the 1 ms ramp the two views agreed within 0.17 mV at
every corner and at both steps, each figure moving 0.031 mV at most. The slow ramp was the costly one
(1.2 ms of circuit with 2,413 transistors of logic), so `powerup` now runs it with the logic as events
and the fast ramp, 0.21 ms, with the transistors, each its own run side by side.

**The prefilter's extraction costs a third more CPU.** A whole-filter run should gain at most 5% of
CPU from each extraction. Five 0.5 ms runs at tt with the logic as events (`records/cpu.py --views
logic_events` at commit 64780b3, each in a scratch copy of `signoff/kolvi.toml` that kept the layout
keys of the OTA and of one leaf, run side by side while the THD and power-up records shared the
machine) took, in s of CPU per ms of circuit:

| Extracted | CPU, s per ms | Time points |
|---|---|---|
| OTA | 106.0 | 4,008 |
| OTA and bias | 113.4 | 4,007 |
| OTA and clock generator | 120.6 | 4,105 |
| OTA and prefilter | 139.9 | 4,005 |
| all four | 141.6 | 4,100 |

The load inflates every figure about equally; the same run alone took 45.5 s per ms in `make cpu` at
commit f447e44. The bias costs within the spread of such runs, and the clock generator about 14%, 2.4%
of it more time points at its sharper extracted edges. The prefilter adds 32% with the same time
points. Its extraction holds 421 coupling capacitors between the 82 resistor nodes, the outputs and
the supplies, where the schematic had none, and each one couples two nodes of the circuit matrix
that were apart, so every time point costs more to solve. The couplings are real (the two legs are
interleaved to share a gradient), so they stay, and the CPU budget of CI stands in
`signoff/pending` with them.

**Three benches timed out in CI beside the records.** The clean-clone `.ci/run` at commit b048012 passed
the four leaves' configurations, but in `signoff/kolvi.toml` `range250`, all three `sequence` runs and
the tt run of `agreement` passed their time-outs of 60, 60 and 30 minutes. The THD and power-up records
and a few leaf checks were running beside it, which put the load near 21 on 8 cores while CI's own 16
jobs ran, and the extracted leaves add about a third to every whole-filter run's CPU. A `sequence`
run that took 16 to 18 minutes sharing the cores at commit a68cada had 24 minutes of CPU after 57
minutes of wall time. The time-outs of the whole-filter benches now leave about twice the time, and
CI ran again at commit ba0d37a with the records at the lowest priority. In that run every
whole-filter run took about twice the CPU of run a68cada even with the machine to itself (each
`passband` run had used 13 CPU-minutes after 31 minutes and was still running, against 6.7 for a
whole run at commit a68cada), and `sequence100`, started last, was projected to end after about 115
minutes on 8 cores, beyond what a slower submitting machine can finish inside CI's hard limit of 120
minutes. The run was stopped, and the whole-filter rows went back to the schematics of the clock
generator and the prefilter, which both stay drawn and signed off alone (commit 013e49f). A reduced
extraction of the prefilter, with its small couplings lumped to ground, would bring most of that CPU
back, and stands in `signoff/pending`.

**The THD record was set by the time step.** With `xtrtol=7` the whole filter's THD read -96.1, -83.8
and -93.3 dBc at tt, ss and ff (commit 2aca73a), with H5 above H3. Under trtol 1 it read -113.7, -98.8
and -105.8 dBc, with H3 leading at every corner (`make thd-transistors` at commit 205bee5). The event
view can't run under trtol 1 without the Icarus shim's time reversals, so the record now holds the
logic in the 1 kHz range with sources (`benches/logic_fixed.inc`), which the signal path can't tell
apart once reset is released. The model's old THD was the staircase fit's own numerical curvature;
fitted from six held levels under tight tolerances it reads 12 to 15 dB below the transistors
(`doc/model.md`).

**The prefilter's and clock generator's resistor chains, not their couplings, were the extraction's
cost, and lumped they cost nothing measurable.** Magic gives each node inside a drawn resistor chain
a capacitance of its own (76 such nodes in the prefilter, 16 in the clock generator), so each
becomes a state of the whole-filter transient, with a time constant of a few ns that nothing in the
filter resolves. `layout/lump_chains.py` writes Magic's extraction with every capacitor end inside a
chain moved to the chain's nearer end by resistance, a pi section in place of the distributed line,
which keeps the total capacitance and to first order the Elmore delay: 2,113.6 of the prefilter's
2,114.6 fF and 121.6 of the clock generator's 124.0 fF stay (the rest sat across one lumped node).
`make layout` writes it into `build/lumped/`, and the whole-filter rows simulate it through
`extracted`; each leaf's own configuration still signs off on Magic's netlist. Four 0.5 ms runs at
tt with the logic as events (`records/cpu.py --views logic_events` on the sources of commit dfebee2,
each in a scratch configuration, two at a time beside the six THD record runs on 8 cores)
took, in s of CPU per ms of circuit:

| Extracted | CPU, s per ms | Time points |
|---|---|---|
| OTA and bias | 181.7 | 4,007 |
| OTA, bias and prefilter (Magic's) | 188.6 | 4,008 |
| OTA, bias, prefilter lumped and clock generator (Magic's) | 193.5 | 4,100 |
| all four, prefilter and clock generator lumped | 181.3 | 4,129 |

The load inflates every figure (181.7 against 113.4 for the same run in the earlier table), and
the spread between runs of equal load is several per cent, so these runs do not repeat the earlier
table's 32% for the prefilter's own extraction; the lumped views are within that spread of the
schematics. A whole `passband` run at tt, side by side under the same load, took 16.4 minutes of wall
time with all four leaves extracted (two lumped) and 15.9 minutes with the clock generator and the
prefilter as schematics, 3% more, and read fc_error_db 0.0160 against 0.0199 dB (`signoff sim
signoff/kolvi.toml passband --corner tt_1v80_27c` on the sources of commit dfebee2, and the same
on the configuration before it).

**The planted layout faults of the clock generator and the prefilter stopped building.** Once `make
layout` also wrote the lumped views, the clean-clone `.ci/run` at commit 19e5438 failed
`kolvi_clkgen.toml` and `kolvi_prefilter.toml` on their faults: each fault rebuilds with `make
layout`, whose `signoff extract` refused the faulty layout (it does not match the schematic, which is
the point of the fault), so the build failed and signoff rightly counted no catch. `make layout` now
leaves no lumped view of a leaf whose layout `signoff extract` refuses and goes on; a whole-filter
check that needs that view then fails, and the leaf's own LVS says why (commit e500d0a).

**CI took 429 minutes of CPU at commit 02e0351, over its aim of 180; two cuts were measured and one
taken.** The clean-clone `.ci/run` at commit 02e0351 spent most of its CPU in the whole-filter
transients with the logic as events, and shared the machine with the six THD record runs, which
inflates every run's CPU (a table above). On a machine of two cores the same work would also pass
CI's hard limit of 120 minutes. Two things were tried:
- `make signoff` ran the whole-filter configuration with two jobs a core; it now runs one job a core
  (commit 7f6dca8), since a run's CPU grows when runs share a core. Its effect on the whole of CI is
  the next clean-clone run's figure, not measured alone.
- The bench clock. In the events view the clock pin is driven by a pulse through a kit buffer whose
  edges ngspice resolves like any other transistor's. Five 1.5 ms runs at tt (`records/cpu.py` in a
  scratch copy of the sources with the clock changed in each, beside the THD record runs, whose
  load inflates every figure alike) took, in s of CPU per ms of circuit:

| Range | Clock into `clk` | CPU, s per ms | Time points |
|---|---|---|---|
| 100 Hz | pulse through the kit buffer (today) | 25.75 | 5,894 |
| 100 Hz | pulse straight into the pin | 19.55 | 5,866 |
| 100 Hz | XSPICE digital oscillator | 17.0 | 3,025 |
| 1 kHz | pulse through the kit buffer (today) | 61.8 | 11,752 |
| 1 kHz | XSPICE digital oscillator | 45.8 | 10,847 |

  The digital oscillator's edges came late by up to 34 ns against an ideal 64 kHz clock (10 ns with
  a 0.2 us largest step), bounded and not accumulating, in a stand-alone run of the oscillator
  alone. Either unbuffered clock would cut a quarter to a third of the event-view runs' CPU, which is
  still not enough to bring CI under 180 minutes of CPU by itself; neither is in the benches yet,
  since each bench's figures would have to be shown unchanged against the record first. It stays
  the next step in the pending row `ci_time`.

**Neither setting of the THD record agreed with the other within 1 dB.** `make thd-transistors` at
commit 90c7089, all four drawn leaves extracted, ran each corner under trtol 1 and under trtol 1
with reltol 1e-4. THD moved by 1.1 to 8.0 dB between them and the odd harmonics by up to 15.1 dB (H7
at ss), so every row of `doc/thd_transistors.md` takes the tight setting. The tight runs took about
3.5 to 4 hours of wall time each, their last hour or so beside a clean-clone `.ci/run`, so a third,
tighter setting that would show the tight one converged was not run; the record says so in each
row's largest move, and the record stands in `signoff/pending`.

**CI failed at the lock check while clean clones here passed.** The locked copy of the limits came
to list the rows with the longest benches first, and `signoff/kolvi.limits.toml` still held the old
order, so every configuration that includes it failed `lock` where the project's CI runs (run
307a8bd, exit 2 after 3703 s). The clean clones here sit in `/tmp` with no locked files beside them,
where signoff prints the lock check as N/A, so they could not show it. Fix: commit f643d72 copies the
locked file again; before a CI run, `signoff run CONFIG --only lock` in the working tree, where the
locked files are beside it, stands in for the check that the clone cannot make.
