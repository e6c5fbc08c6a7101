# Kolvi model

The model predicts the filter's gain error, distortion, aliasing, clock feedthrough and noise in the
1 kHz range, and the response, noise and aliasing of the 250 Hz and 100 Hz ranges, from block
simulations at the corner being judged. It is built on the discrete-time transfer function of
`model/biquad.py`, written in charge so that the OTA's finite and level-dependent gain enters where
it acts. `model/run_model.py` runs the block decks, fits the parts and prints the figures. signoff
runs it as the command bench `model` at every corner, and again at 70 C for the dynamic range row.

## Difference equations

At the end of ph2 of period n the charge at each summing node is conserved. With the summing node
at x = -e(V), where e is the OTA's differential input error at output V, integrator A gives

    CA VA(n) + (CA + C1 + C2 + Cpa) e(VA(n)) = CA VA(n-1) + (CA + Cpa) e(VA(n-1)) - C1 u(n) - C2 VB(n-1)

and integrator B likewise with CB, C3 VA(n-1) and -C4 VB(n-1). Here u(n) is the differential
voltage that C1 holds at the end of ph1, and Cpa is the wire load on A's summing nodes. For e = 0
these are the equations of `model/biquad.py`. The output is VB as the ADC reads it, once a clock
period, so no hold response is applied.

## Fitted parts

Every deck in `model/decks/` includes the corner's header and netlist from signoff, so the OTA is
the extracted one.

| Part | Deck | What is fitted |
|---|---|---|
| Capacitors | `capacitors.sp` | each group and side of the biquad netlist's MIM instances, by AC current at the corner |
| OTA | `ota.sp` | gain at nine differential output levels up to 0.9 V, GBW with 3.5 pF a side, input-referred noise (`.noise`) |
| Switch | `switch.sp` | on-resistance from vcm - 0.3 V to vcm + 0.3 V, charge left on a C1 unit when a ph1 switch opens |
| Prefilter and C1 | `prefilter.sp` | held value of C1 over a DC staircase of +-0.6 V, held gain at 1, 63 and 65 kHz, output noise with C1 connected |
| Same, 100 Hz range | `prefilter.sp` at 6.4 kHz, slow section in | the same at 0.1, 6.3 and 6.5 kHz |
| Held levels of C1 | `prefilter.sp` with `held_levels` in place of `tones` | held value of C1 at six DC levels from -0.6 to +0.6 V under tight tolerances |

The OTA's 1/A(V) is fitted by a quartic and integrated to give e(V). The prefilter deck takes the C1
branch (capacitors, four switches a side and bottom plates) from `spice/kolvi_biquad.spice` line by
line, so a slip in that branch reaches the model. The prefilter's bypass gate is in place and on
(slow = 0, slow_b = vdd), as in the 1 kHz and 250 Hz ranges.

The staircase is fitted by a cubic and gives the branch's offset and gain, which carry the loss from
C1's loading (R C1 fs). Its curvature is not used, because under the deck's default tolerances it
is numerical (the model's THD read -86.9 dBc at tt from it, against the resolved figures below).
The curve of the branch comes from a third run of the deck at 64 kHz (`prefilter_levels`), in which six copies of the branch are held at +-0.2, +-0.4 and +-0.6 V
differential for 0.1 ms under reltol 1e-4 and trtol 1. The copies start settled from the operating
point, and each held value is averaged over the three ph1 edges after 0.05 ms. A fifth-order
polynomial through the six levels, divided by its own first-order term, gives the curve, and the
model scales it by the staircase's gain. The gain therefore keeps the tolerances of the tones, and
`fc_error_db`, which is their difference, stays as it was. The slow branch of the 100 Hz range has
no level run and is linear, because the model's THD is that of the 1 kHz range.

## Figures

| Figure | How it is found |
|---|---|
| `thd_dbc` | 20 periods of 1.2 Vpp differential at 200 Hz through the difference equations with e(V), the held-level curve of the sampling branch and the switch settling, second to ninth harmonics |
| `dr_db` | 0.424 V rms over the output noise from 0.5 Hz to 1 kHz |
| `gain_dc_db`, `gain_1k_db`, `fc_error_db` | held gain of the prefilter times the linearised biquad |
| `alias_63k_db`, `alias_65k_db` | held gain at the tone times the biquad's gain at the 1 kHz alias |
| `feedthrough_mv` | per-side output shift from the charge that A's four summing-side switches inject each period, q/C2 each |

The noise is an estimate, because ngspice has no periodic noise analysis. Each switched capacitor
contributes kT C of charge variance per side in each phase. The OTA's input noise from `.noise` acts
at its summing node through (CA + Cp)(1 - z^-1) + C1 + C2, and its white floor folds down from the
loop bandwidth in each phase. The prefilter's output noise is folded about every multiple of the
clock. Each source is shaped by its own discrete-time transfer to VB. The noise of vcm and of the
bias currents reaches both sides alike, so it is left out of the differential output. Clock
feedthrough is common mode for the same reason, and the differential output keeps only the
mismatch of the two sides.

## The 250 Hz and 100 Hz ranges

The 250 Hz range is the same fit with the bank capacitors added to CA and CB, at the same 64 kHz
clock and with the same sampling branch. The 100 Hz range keeps the 1 kHz capacitors and runs from
a filter clock of 6.4 kHz, with the prefilter's slow section in series (ten times the resistance),
so R C1 fs and with it the prefilter's loss stay those of the 1 kHz range. In discrete time it is
the 1 kHz range slowed ten times, and `model/biquad.py` gives the same chain gain at 100 Hz as at
1 kHz (-3.0007 dB for the drawn capacitors).

The 100 Hz range needs its own sampling branch, so `model/run_model.py` runs `prefilter.sp` a second
time with the clock at 6.4 kHz and slow = vdd, slow_b = 0. Every time and tone in the deck is a
number of clock periods, so the second run is the first one slowed ten times: staircase steps of 13
periods, tones at clock/64 and at the clock plus and minus clock/64 (100 Hz, 6.3 kHz and 6.5 kHz),
and 104 periods in all. It is the full transient of the prefilter, the C1 branch and `kolvi_clkgen`,
driven by a 6.4 kHz clock of 50% duty, which is what the divided filter clock gives. Its files keep
their own names in the run folder (`prefilter_100hz.sp`, `.log`, `.dat`, `_noise.dat`).

Each `Filter` takes its clock from its sampling branch. The kT/C charge of each capacitor (8 kT C / fs
per Hz), the folded floor of the OTA, the settling time of each phase and the clock images of the
prefilter's noise follow that clock. The prefilter's noise is folded from every image up to
2.56 MHz, 40 images each side at 64 kHz and 400 at 6.4 kHz. The noise band runs from 0.5 Hz to the
range's cutoff.

| Figure | How it is found |
|---|---|
| `gain_250hz_db`, `gain_100hz_db` | gain at the range's cutoff less its DC gain, both as held output over input (note that `gain_1k_db` is not taken relative to DC) |
| `noise_250hz_uv`, `noise_100hz_uv` | output noise from 0.5 Hz to the range's cutoff |
| `dr_250hz_db`, `dr_100hz_db` | 0.424 V rms over that noise |
| `alias_250hz_db`, `alias_100hz_db` | the higher in-band alias of the two tones one cutoff below and above the range's clock (63.75 and 64.25 kHz, 6.3 and 6.5 kHz), relative to the tone; both land at the cutoff |
| `gain_dc_100hz_db` | DC gain of the 100 Hz range |
| `prefilter_gain_100hz_db`, `prefilter_pole_100hz_khz` | DC gain of the slow sampling branch, and the pole of its one-pole fit |
| `prefilter_pole_khz` | pole of the one-pole fit of the 64 kHz sampling branch |

The 100 Hz range has simulated tones at every frequency that its figures need. The 250 Hz figures
need the 64 kHz branch at 250 Hz and at 63.75 and 64.25 kHz, where no tone was run, so they take its
one-pole fit. For the droop at 250 Hz we use the fit's shape and not its level, because the level
lies up to 0.01 dB off the staircase's DC gain.

From `signoff sim signoff/kolvi.toml model --corner tt_1v80_27c,ss_1v62_0c,ff_1v98_70c -j 2` on the
working tree at commit 986ba0e with uncommitted changes to the model, extracted OTA, other blocks
schematic. Its 1 kHz figures are those of the results below to every digit shown there, except
`thd_dbc` (-86.8, -91.2, -105.7, -87.0 and -103.8 dBc at tt, ss, ff, tt at 70 C and ss at 70 C). A tt run of
`signoff sim signoff/kolvi.toml model --corner tt_1v80_27c -j 1` on the working tree at commit 446db09,
with only the new prefilter ports in `prefilter.sp`, gave the same 1 kHz figures as this run to six
digits, `thd_dbc` included, so the new ranges leave the 1 kHz figures as they were.

| Figure | tt | ss | ff (70 C) | tt at 70 C | ss at 70 C |
|---|---|---|---|---|---|
| gain_250hz_db | -3.001 | -2.969 | -3.034 | -3.001 | -2.969 |
| noise_250hz_uv | 35.6 | 32.8 | 39.8 | 38.1 | 36.7 |
| dr_250hz_db | 81.5 | 82.2 | 80.6 | 80.9 | 81.3 |
| alias_250hz_db | -19.6 | -21.3 | -17.8 | -19.8 | -21.6 |
| gain_100hz_db | -2.999 | -2.978 | -3.018 | -3.001 | -2.988 |
| gain_dc_100hz_db | -0.083 | -0.102 | -0.061 | -0.085 | -0.107 |
| noise_100hz_uv | 64.4 | 58.4 | 73.0 | 69.1 | 65.6 |
| dr_100hz_db | 76.4 | 77.2 | 75.3 | 75.8 | 76.2 |
| alias_100hz_db | -19.4 | -21.1 | -17.6 | -19.7 | -21.4 |
| prefilter_pole_khz | 9.58 | 7.87 | 11.94 | 9.36 | 7.60 |
| prefilter_pole_100hz_khz | 0.961 | 0.791 | 1.198 | 0.939 | 0.763 |

The 100 Hz range follows the 1 kHz range closely, as it should. Its alias rejection lies within
0.05 dB of `alias_63k_db`, and its noise is 0.7 uV below the 1 kHz figure at tt. The slow branch's
pole is ten times lower than the fast one's to within 1%. The 6.4 kHz run costs 44 s of CPU at tt and
ff and 51 s at ss on one ngspice thread, measured by running the filled-in decks of this run again
under `/usr/bin/time` (the 64 kHz deck took 40 s at tt beside it). signoff runs the bench twice at
each corner, the second time at 70 C for the dynamic range row, so the 100 Hz range adds about 90 to
100 s of CPU to each corner.

## Results

From the model bench of run CI b048012 (`.ci/run` on a clean clone, README), with the OTA, the bias,
the clock generator and the prefilter extracted and the other blocks from their schematics. The
dynamic range row is judged at 70 C.

| Figure | tt | ss | ff (70 C) | tt at 70 C | ss at 70 C |
|---|---|---|---|---|---|
| thd_dbc | -128.3 | -110.8 | -120.6 | -126.9 | -116.2 |
| dr_db | 76.3 | 77.1 | 75.2 | 75.7 | 76.1 |
| noise_uv | 65.1 | 59.1 | 73.7 | 69.8 | 66.4 |
| gain_1k_db | -3.082 | -3.091 | -3.083 | -3.087 | -3.100 |
| fc_error_db | -0.003 | 0.005 | -0.021 | -0.006 | 0.004 |
| alias_63k_db | -19.9 | -21.5 | -18.1 | -20.1 | -21.8 |
| feedthrough_mv | 0.23 | 0.77 | 0.71 | 0.06 | 0.41 |

At tt the output noise splits into 30 uV from each of C1 and C2, 20 uV from each of C3 and C4,
34 uV from OTA A, 22 uV from OTA B and 3 uV from the prefilter. The THD lies far below the
specification's limit at every corner. Against the run at commit 860c6d8, with only the OTA drawn,
the drawn leaves moved fc_error_db by -0.005 dB at tt, -0.017 dB at ss and -0.003 dB at ff; the
extracted prefilter's pole lies 5% below its schematic's.

`thd_dbc` comes from the held-level fit. With the staircase's cubic it read -86.9, -91.1, -105.7,
-87.0 and -104.0 dBc, which was the numerical curvature of the staircase. On the working tree at
commit 00fb30a with the held levels added, the tt run took 421 s of CPU against 411 s without them
(both including the run at 70 C, on a loaded machine). The level run itself takes 22 s of CPU at
tt, so it adds about 45 s to each corner.

## Agreement with the transistors

The bench `agreement` (`model/agreement.py`) runs the model and then its own whole-filter deck,
`model/decks/agreement.sp`, which takes the whole-filter fixture with a 0.1 V peak 1 kHz tone from
the release of reset. After 1.5 ms of settling the output is read once a clock period, 1 us before
ph1 ends, and a sine fit over two periods gives its gain. The model's gain is the same quantity,
the held output over the input. The deck runs the control logic as events (`benches/logic_events.inc`).
signoff's netlist for a command bench carries the kit cells of the listed blocks only, so the script
adds the kit cells that the clock buffer and the event view's output buffers use from the kit's
library.

| Corner | Model, dB | Transistors, dB | gain_1k_error_db |
|---|---|---|---|
| tt | -3.0823 | -3.0747 | -0.0076 |
| ss | -3.0810 | -3.0776 | -0.0034 |
| ff | -3.0792 | -3.0770 | -0.0022 |

These come from the clean-clone run at commit f447e44 (README, Results), with the logic as events.

## Planted fault

`tests/faults/c4_length_decimal_slip.patch` lists C4 on both sides with l = 2.297 um in place of
22.97 um. The model reads the smaller C4 from the netlist, the poles move towards the unit circle
and the output noise rises to 320 to 400 uV. On a copy of commit 860c6d8 with the patch applied,
`signoff sim signoff/kolvi.toml model --corner tt_1v80_27c,ss_1v62_0c,ff_1v98_70c --at temp=70`
missed row dynamic_range at every corner, with 61.4, 62.4 and 60.4 dB.

## THD on transistors

`make thd-transistors` runs the whole filter at full scale and 200 Hz at the three corners and
writes the record "THD on transistors" beside the model's figures. Its window opens 3.2 ms after
the tone starts, 14 time constants of the 1 kHz poles. An earlier window, 1.5 ms after the start,
read the tone's onset (H5 above H3 at every corner). In the run at commit 2aca73a, with the logic as
events:

| Corner | Transistors, dBc | H3 | H5 | H7 | Model, dBc |
|---|---|---|---|---|---|
| tt | -96.1 | -107.7 | -99.0 | -101.2 | -86.9 |
| ss | -83.8 | -92.1 | -86.2 | -91.6 | -91.1 |
| ff | -93.3 | -96.5 | -97.8 | -103.4 | -105.7 |

The later window took 2.5 dB off at tt and 2.0 dB at ff and added 1.4 dB at ss against the record
at commit ecaf3f5, so the onset was not what set those readings. H5 still stands above H3 at tt and
ss, and the transistors rank ss worst where the model ranks tt worst.

`model/thd_transistors.py` does not split the model's THD, so `model/thd_terms.py` runs the model's
record with every term and with each term alone, the other two made linear, from the fit of each
corner (the model bench of run CI b048012, `python3 model/thd_terms.py` on its three
`model_fit.json`):

| Corner | Model | THD, dBc | H3, dBc | H5, dBc | H7, dBc |
|---|---|---|---|---|---|
| tt | all terms | -128.3 | -129.9 | -133.4 | -247.1 |
| tt | OTA gain curve alone | -124.8 | -124.9 | -152.7 | -260.8 |
| tt | sampling branch alone | -128.2 | -130.2 | -132.5 | -322.0 |
| ss | all terms | -110.8 | -111.5 | -119.3 | -231.7 |
| ss | OTA gain curve alone | -121.5 | -121.5 | -144.9 | -249.6 |
| ss | sampling branch alone | -109.0 | -109.4 | -119.8 | -322.6 |
| ff | all terms | -120.6 | -120.6 | -153.5 | -265.9 |
| ff | OTA gain curve alone | -122.3 | -122.3 | -155.5 | -261.2 |
| ff | sampling branch alone | -135.1 | -135.3 | -148.6 | -324.6 |

The switch settling alone stays below -300 dBc at every corner, because each phase leaves at least
93 time constants of two switches in series with the largest capacitor (C3 at ss, from the fit).
The seventh harmonic is below -230 dBc in every row, since the OTA's curve is a quartic and the
branch's curve a fifth-order polynomial. At tt the OTA's third harmonic and the branch's have
opposite signs and partly cancel. At ss the branch leads, with its fifth harmonic only 11 dB below
its third. This fits the prefilter's bypass gate, whose resistance peaks at the top of the swing at
ss.

### Resolution of the branch's curve

The held levels were run again with reltol 1e-5 in place of 1e-4 (the filled-in
`prefilter_levels.sp` of each corner's run, edited so and run with `ngspice -b`), and
`python3 model/thd_terms.py --levels` compared the two. The difference of the two curves' harmonics
is the resolution of the fit at the setting that the model runs.

| Corner | H3 at reltol 1e-4, dBc | H3 at reltol 1e-5, dBc | Difference, dBc | H5 at reltol 1e-4, dBc | H5 at reltol 1e-5, dBc | Difference, dBc |
|---|---|---|---|---|---|---|
| tt | -126.5 | -128.9 | -139.0 | -129.2 | -130.8 | -144.5 |
| ss | -108.2 | -107.9 | -138.2 | -117.2 | -116.7 | -141.8 |
| ff | -129.7 | -134.3 | -137.5 | -161.9 | -162.4 | -156.1 |

These are harmonics of the held curve alone at full scale, before the filter shapes them. The fit
is resolved to -137 dBc or better at every corner, 24 dB below the model's THD at tt and 28 dB below
it at ss, and 50 dB below the -86.9 dBc that the staircase's cubic gave at tt. The run at reltol 1e-5 takes 37 to 44 s of CPU against 22 s, so the model
keeps reltol 1e-4.

### What the model lacks

The record at commit 2aca73a above ran with `xtrtol=7`, which set a false floor; its H5 and H7
came from the time step. `make thd-transistors` at commit 90c7089 (`doc/thd_transistors.md`) ran
the whole filter with all four drawn leaves extracted and the logic held in the 1 kHz range by
sources, at each corner under trtol 1 and under trtol 1 with reltol 1e-4. THD or one of H3, H5 and
H7 moved by more than 1 dB between the two settings at every corner, so each row takes the tight
setting:

| Corner | Transistors, dBc | H3 | H5 | H7 | Model, dBc | Model less transistors, dB |
|---|---|---|---|---|---|---|
| tt | -109.8 | -110.7 | -117.8 | -127.3 | -128.4 | -18.6 |
| ss | -99.5 | -99.7 | -112.8 | -120.9 | -109.9 | -10.4 |
| ff | -120.9 | -123.6 | -133.1 | -129.9 | -119.9 | 1.0 |

The model's column is the row `thd` from the same commit's block runs, made by the same command.
The model lies within 6 dB of the transistors at ff only: it reads 18.6 dB less distortion at tt
and 10.4 dB less at ss, so it misses the aim there. Part of that gap may be numerical: the
harmonics of the record moved by up to 15.1 dB between its two settings (H7 at ss), and no third, tighter
setting shows the tight one converged. At tt and ss the transistors' THD is nearly all H3, which lies
10 to 18 dB above the model's whole THD. The static terms are resolved, the OTA's DC curve and the held
level of the sampling branch (above), so that difference lies in a mechanism that the model does
not have. Two dynamic ones fit odd harmonics. The first is charge that the integrators' switches
inject in proportion to the signal, and the second is the OTA's settling inside a phase through its
large-signal path (slewing and the level-dependent output stage), which the model takes as linear
with the small-signal GBW. Neither was traced here. A model of either would have to come from a
block run of the integrator with its switches over a phase, and not from a term tuned to the
record. The row `thd` stays the model's, and both the model and the transistors lie more than 30 dB
below the specification's -66 dBc at every corner.

## Fit file and plots

Every run of `model/run_model.py` also writes `model_fit.json` into its run folder. It holds the
fitted parts (capacitors with the CA and CB bank, the OTA's gain levels, GBW and noise spectrum, the
staircase, tones, noise spectrum and clock of both sampling branches, the held levels of the 64 kHz
branch, the switch figures) with the
corner name, temperature and supply, about 18 kB, and `read_fit` in `model/kolvi_model.py` rebuilds the same
`Filter` and figures from it. A missing or malformed file fails.

`make datasheet-plots RUN="..."` draws the datasheet's figures from the fit at tt and the response
records of `make response` (`MODEL_FIT` and `RESPONSE_RECORDS` override the paths):

| Plot | Content |
|---|---|
| `doc/noise.png` | output noise density of each source and the total in the 1 kHz range, and the total of the other two ranges, each with its rms from 0.5 Hz to its cutoff |
| `doc/thd.png` | spectrum of the 20-period record at 1.2 Vpp differential and 200 Hz, with its THD |
| `doc/aliasing.png` | held gain of tones from half to one and a half times the clock and the level of their alias in the band, 64 kHz (1 kHz and 250 Hz ranges) and 6.4 kHz (100 Hz range), with each range's rejection |
| `doc/response.png` | the three ranges' gain as the held output over the input, with the transistor points of `make response` |

The model knows the sampling branch's held gain only at DC, 1 kHz, 63 kHz and 65 kHz (DC, 100 Hz,
6.3 kHz and 6.5 kHz for the slow branch). The aliasing and response lines take it from a one-pole fit
through those four points, which lies within 0.01 dB of each of them at tt. The 100 Hz line stops at
3.2 kHz, half its clock, because a held output above that is an alias. The 250 Hz line is the same fit with the bank capacitors added to CA and CB,
so it carries the bank's fitted values but no wire load of the bank's switches.

The first `noise.png`, `thd.png` and `aliasing.png` come from
`signoff sim signoff/kolvi.toml model --corner tt_1v80_27c --samples 0 -j 1 --out build/model_tt`
at commit 5757dc5 (65.1 uV rms, -86.9 dBc, -19.5 and -19.8 dB at 63 and 65 kHz, as in the results
above). `thd.png` predates the held-level fit and has not been redrawn. `doc/response.png` has not been redrawn yet, because `make response` has not been run with the
control logic in the decks. In the 1 kHz range the model line lies within 0.015 dB of the transistor
points of an earlier response run at tt without the control logic, from 125 Hz to 2 kHz. Most of the
0.015 dB at 2 kHz is the hold's droop, which the records' tone fit of the continuous output includes
and the held model leaves out.
