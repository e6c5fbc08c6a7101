# Kolvi model

The model predicts the filter's gain error, distortion, aliasing, clock feedthrough and noise in the
1 kHz range from block simulations at the corner being judged. It is built on the discrete-time
transfer function of `model/biquad.py`, written in charge so that the OTA's finite and
level-dependent gain enters where it acts. `model/run_model.py` runs the block decks, fits the parts
and prints the figures. signoff runs it as the command bench `model` at every corner, and again at
70 C for the dynamic range row.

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

The OTA's 1/A(V) is fitted by a quartic and integrated to give e(V). The prefilter deck takes the C1
branch (capacitors, four switches a side and bottom plates) from `spice/kolvi_biquad.spice` line by
line, so a slip in that branch reaches the model. Its staircase is fitted by a cubic, which carries
the gain loss from C1's loading (R C1 fs) and any level dependence of the prefilter and the switches
into the long record.

## Figures

| Figure | How it is found |
|---|---|
| `thd_dbc` | 20 periods of 1.2 Vpp differential at 200 Hz through the difference equations with e(V), the staircase cubic and the switch settling, second to ninth harmonics |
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

## Results

From `signoff sim signoff/kolvi.toml model --corner CORNER -j 1` on 2026-12-25 at commit 860c6d8
(tt just before it, with the same decks and model), extracted OTA, other blocks schematic. The
dynamic range row is judged at 70 C. Each corner took 40 to 60 s of CPU.

| Figure | tt | ss | ff (70 C) | tt at 70 C | ss at 70 C |
|---|---|---|---|---|---|
| thd_dbc | -86.9 | -91.1 | -105.7 | -87.0 | -104.0 |
| dr_db | 76.3 | 77.1 | 75.2 | 75.7 | 76.1 |
| noise_uv | 65.1 | 59.1 | 73.7 | 69.8 | 66.4 |
| gain_1k_db | -3.082 | -3.081 | -3.079 | -3.086 | -3.094 |
| fc_error_db | 0.001 | 0.022 | -0.018 | -0.001 | 0.011 |
| alias_63k_db | -19.5 | -21.1 | -17.6 | -19.7 | -21.4 |
| feedthrough_mv | 0.23 | 0.77 | 0.71 | 0.06 | 0.41 |

At tt the output noise splits into 30 uV from each of C1 and C2, 20 uV from each of C3 and C4,
34 uV from OTA A, 22 uV from OTA B and 3 uV from the prefilter. The THD lies far below the
specification's limit at every corner. Its spread from corner to corner comes from the staircase
fit, which resolves the held value to about 1e-5 of full scale, so figures below about -85 dBc say
only that the distortion is that small.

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
corner (`signoff sim signoff/kolvi.toml model --corner tt_1v80_27c,ss_1v62_0c,ff_1v98_70c` at commit
2aca73a, then `python3 model/thd_terms.py` on the three `model_fit.json`):

| Corner | Model | THD, dBc | H3, dBc | H5, dBc |
|---|---|---|---|---|
| tt | all terms | -86.9 | -86.9 | -152.6 |
| tt | OTA gain curve alone | -124.9 | -124.9 | -152.7 |
| tt | sampling branch alone | -86.8 | -86.8 | below -300 |
| tt | switch settling alone | -302.8 | -314.5 | below -300 |
| ss | all terms | -91.1 | -91.1 | -144.9 |
| ss | OTA gain curve alone | -121.5 | -121.5 | -144.9 |
| ss | sampling branch alone | -91.4 | -91.4 | below -300 |
| ff | all terms | -105.7 | -105.7 | -155.5 |
| ff | OTA gain curve alone | -122.3 | -122.3 | -155.5 |
| ff | sampling branch alone | -104.6 | -104.6 | below -300 |

The switch settling is linear at every corner to below -300 dBc, because each phase leaves at least
93 time constants of two switches in series with the largest capacitor (C3 at ss, from the fit). The model's THD is the third-order term of the sampling
branch's staircase, about 1e-5 of full scale and at the edge of what the staircase fit resolves, and
its H5 comes only from the OTA's gain curve, below -144 dBc. The transistors show H5 at -86 to -99
dBc, 50 dB above anything the model holds, and H3 21 dB below the model's at tt, 1 dB below it at ss
and 9 dB above it at ff. Their
distortion therefore comes from a mechanism that the model does not have. The static terms, the OTA's
DC curve and the held staircase, are in it. A dynamic one, such as charge that the switches inject in
proportion to the signal or the OTA's settling through the signal-dependent switch resistance inside
a phase, is not. This was not traced further, because both lie 18 dB or more below the
specification's -66 dBc. The row `thd` stays the model's. Against the transistors the model reads 9.2 dB high at tt and
7.3 dB and 12.4 dB low at ss and ff, and that is its error on this figure.

## Fit file and plots

Every run of `model/run_model.py` also writes `model_fit.json` into its run folder. It holds the
fitted parts (capacitors with the CA and CB bank, the OTA's gain levels, GBW and noise spectrum, the
sampling branch's staircase, tones and noise spectrum, the switch figures) with the corner name,
temperature and supply, about 13 kB, and `read_fit` in `model/kolvi_model.py` rebuilds the same
`Filter` and figures from it. A missing or malformed file fails.

`make datasheet-plots RUN="..."` draws the datasheet's figures from the fit at tt and the response
records of `make response` (`MODEL_FIT` and `RESPONSE_RECORDS` override the paths):

| Plot | Content |
|---|---|
| `doc/noise.png` | output noise density of each source and the total, 1 kHz range, with the rms from 0.5 Hz to 1 kHz |
| `doc/thd.png` | spectrum of the 20-period record at 1.2 Vpp differential and 200 Hz, with its THD |
| `doc/aliasing.png` | held gain of tones from 32 to 96 kHz and the level of their alias in the band |
| `doc/response.png` | both ranges' gain as the held output over the input, with the transistor points |

The model knows the sampling branch's held gain only at DC, 1 kHz, 63 kHz and 65 kHz. The aliasing
and response lines take it from a one-pole fit through those four points, which lies within 0.01 dB
of each of them at tt. The 250 Hz line is the same fit with the bank capacitors added to CA and CB,
so it carries the bank's fitted values but no wire load of the bank's switches.

The first `noise.png`, `thd.png` and `aliasing.png` come from
`signoff sim signoff/kolvi.toml model --corner tt_1v80_27c --samples 0 -j 1 --out build/model_tt`
at commit 5757dc5 (65.1 uV rms, -86.9 dBc, -19.5 and -19.8 dB at 63 and 65 kHz, as in the results
above). `doc/response.png` has not been redrawn yet, because `make response` has not been run with the
control logic in the decks. In the 1 kHz range the model line lies within 0.015 dB of the transistor
points of an earlier response run at tt without the control logic, from 125 Hz to 2 kHz. Most of the
0.015 dB at 2 kHz is the hold's droop, which the records' tone fit of the continuous output includes
and the held model leaves out.
