# Kolvi anti-alias filter

Kolvi is a fully differential switched-capacitor low-pass filter for the ADC of a wearable ECG and EMG
recording chip on SKY130. A passive RC prefilter near 10 kHz keeps tones near the 64 kHz clock from
folding into the band, and a two-integrator biquad sets a Butterworth cutoff of 1 kHz, 250 Hz or
100 Hz, chosen by the pins `range_sel1` and `range_sel0`. In the 100 Hz range the biquad runs from
the clock divided by ten with the 1 kHz capacitors, and the prefilter's resistance rises ten times. It
runs from one supply of 1.62 to 1.98 V over 0 to 70 C and draws about 25 uA. A small control block
handles reset and range changes, makes the filter clock, and raises `ready` when the output has
settled.

```
            kolvi_prefilter                kolvi_biquad
inp ──R──┬──────────────┐   C1  ┌───────────┐  C3  ┌───────────┐
         Cpre           ├──//──►│ A: ota +  ├──//─►│ B: ota +  ├──┬──► outp
inn ──R──┴──────────────┘       │ CA (bank) │      │ CB (bank) │  ├──► outn
                            ┌──►└───────────┘      └───────────┘  │
                            └──────────── C2 (//) ◄───────────────┘
                                         C4 damping around B
clk_filter ──► kolvi_clkgen ──► ph1 ph1d ph2 ph2d and complements ──► switches, CMFB
clk, rst_n, range_sel1:0 ──► kolvi_ctrl ──► clk_filter (clk or clk/10), bank1, slow, int_rst, ready
kolvi_bias ──► ibias_a, ibias_b        kolvi_vcm ──► vcm
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | analog in | differential input, common mode VDD/2 |
| `outp`, `outn` | analog out | differential output of integrator B, common mode VDD/2, to the ADC's sampling capacitors |
| `clk` | digital in | 64 kHz clock, any duty cycle near 50% |
| `rst_n` | digital in | asynchronous reset, active low; empties both integrators |
| `range_sel1`, `range_sel0` | digital in | range code, asynchronous to `clk` (table below) |
| `ready` | digital out | high when the output has settled after a reset release or a range change |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

| `range_sel1` | `range_sel0` | Cutoff | Filter clock | Capacitors | Prefilter |
|---|---|---|---|---|---|
| 0 | 0 | 1 kHz | 64 kHz | C1 to C4, CA, CB | fast section, pole near 10 kHz |
| 0 | 1 | 250 Hz | 64 kHz | bank 1 in parallel with CA and CB | fast section |
| 1 | x | 100 Hz | 6.4 kHz | C1 to C4, CA, CB | both sections, pole near 1 kHz |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Clock frequency | | 64 | | kHz |
| Input signal, differential | | | 1.2 | Vpp |
| Source resistance, each side | | 1 | | kOhm |
| Load, each output to ground | | 2 | 2 | pF |

The figures below were simulated with the source, load and clock of the last three rows: 1 kOhm in
series with each input, 2 pF on each output, and the clock through a kit buffer with real edges.

## Electrical characteristics

Each figure is marked by its netlist and by its view of the control logic. Extracted means the whole
filter with the extracted netlists of the four drawn leaves (run H) and the other analog blocks from
their schematics. Events
means the logic's final netlist run in Icarus inside ngspice, with transistor copies of its output
buffers, and transistors means its netlist of kit cells. Model means the Python model fitted from
block simulations of the same corner (`doc/model.md`). Min and max are taken over tt 1.8 V 27 C, ss
1.62 V 0 C and ff 1.98 V 70 C, and typ is tt. Runs are named under the table.

| Parameter | Conditions | Min | Typ | Max | Unit | Netlist, logic | Run |
|---|---|---|---|---|---|---|---|
| Supply current | clock running, inputs at rest | | 25.4 | | uA | extracted, transistors | H |
| DC gain | 1 kHz range, slope from the 0 V level to +100 mV | -0.115 | -0.096 | -0.078 | dB | extracted, events | H |
| Gain at 1 kHz less DC gain, plus 3 dB | 1 kHz range | -0.004 | 0.016 | 0.031 | dB | extracted, events | H |
| Same, 4 mismatch samples at tt | 1 kHz range | 0.009 | | 0.024 | dB | extracted, events | H |
| Gain at 250 Hz less DC gain, plus 3 dB | 250 Hz range, tt only | | 0.018 | | dB | extracted, events | H |
| Gain at 100 Hz less DC gain, plus 3 dB | 100 Hz range, tt only | | 0.013 | | dB | extracted, events | H |
| Gain at the cutoff less DC gain, plus 3 dB | 1 kHz range | -0.021 | -0.003 | 0.010 | dB | model | H |
| Same | 250 Hz range | -0.034 | -0.001 | 0.030 | dB | model | H |
| Same | 100 Hz range | -0.022 | -0.004 | 0.006 | dB | model | H |
| Output offset | untrimmed, 30 mismatch samples at tt | | 3.47 sigma | 7.89 worst | mV | extracted, events | C |
| THD | 1.2 Vpp differential, 200 Hz, 1 kHz range | -128.4 | -128.4 | -109.9 | dBc | model | H |
| THD | same, output read once a clock period, trtol 1 with reltol 1e-4 | -120.9 | -109.8 | -99.5 | dBc | extracted, logic held | D |
| Output noise | 0.5 Hz to 1 kHz, 1 kHz range | 59.1 | 65.1 | 73.7 | uV rms | model, estimate | | H |
| Same, at 70 C | 1 kHz range | 66.4 | 69.8 | 73.7 | uV rms | model, estimate | | H |
| Output noise | 0.5 Hz to 250 Hz, 250 Hz range | 32.8 | 35.6 | 39.8 | uV rms | model, estimate | | H |
| Same, at 70 C | 250 Hz range | 36.7 | 38.1 | 39.8 | uV rms | model, estimate | | H |
| Output noise | 0.5 Hz to 100 Hz, 100 Hz range | 58.4 | 64.4 | 73.0 | uV rms | model, estimate | | H |
| Same, at 70 C | 100 Hz range | 65.6 | 69.1 | 73.0 | uV rms | model, estimate | | H |
| Dynamic range | 1.2 Vpp over the noise at 70 C, 1 kHz range | 75.2 | 75.7 | 76.1 | dB | model | | H |
| Same | 250 Hz range | 80.6 | 80.9 | 81.3 | dB | model | | H |
| Same | 100 Hz range | 75.3 | 75.8 | 76.2 | dB | model | | H |
| Alias of a 63 kHz tone | into 1 kHz, relative to the tone | -21.5 | -19.9 | -18.1 | dB | model | | H |
| Alias of a 65 kHz tone | into 1 kHz, relative to the tone | -21.8 | -20.2 | -18.3 | dB | model | H |
| Alias of a tone next to the clock | 250 Hz range, 63.75 and 64.25 kHz into 250 Hz, the larger | -21.7 | -20.1 | -18.2 | dB | model | H |
| Same | 100 Hz range, 6.3 and 6.5 kHz into 100 Hz, the larger | -21.5 | -19.9 | -18.1 | dB | model | | H |
| Prefilter pole | 1 kHz and 250 Hz ranges, with C1's loading | 7.50 | 9.11 | 11.34 | kHz | model, extracted prefilter | H |
| Same | 100 Hz range | 0.75 | 0.91 | 1.13 | kHz | model, extracted prefilter | | H |
| Prefilter bypass gate | resistance over vcm +- 0.3 V | 19 | | 103 | Ohm | schematic | B |
| Clock feedthrough | each output, common mode | 0.23 | 0.23 | 0.77 | mV | model | | H |
| Model less transistors, gain at 1 kHz | 1 kHz range | -0.007 | -0.007 | -0.003 | dB | model and extracted, events | H |
| OTA DC gain | | 91.13 | 92.19 | 92.39 | dB | extracted OTA | | H |
| OTA unity-gain frequency | open loop, 3.5 pF a side, fixed 1 uA bias from an ideal source in place of `kolvi_bias` | 0.902 | 0.913 | 0.913 | MHz | extracted OTA | | H |
| OTA phase margin | worst of both phases, capacitor sets and integrators | 77.6 | 84.7 | 93.2 | deg | extracted OTA | | H |
| Common-mode loop phase margin | same | 83.7 | 86.4 | 88.7 | deg | extracted OTA | | H |
| Output common mode at the end of reset | 10 us and 1 ms supply ramps, `rst_n` held low for 200 us after the ramp ends | 1.04 | 2.35 | 4.30 | mV from VDD/2 | extracted, transistors on the 10 us ramp and events on the 1 ms ramp | H |
| Bias current, each output | | 0.812 | 1.003 | 1.303 | uA | extracted bias | H |
| Bias start-up after the supply settles | 10 us and 1 ms ramps, 8 mismatch samples | 0 | 0 | 0.925 | us | extracted bias | H |

The 100 Hz range shares every part with the 1 kHz range, so its figures repeat that range's at a
tenth of the frequency. The prefilter's pole in it lies within 0.2% of a tenth of the fast pole.

Runs:

- H: `.ci/run` on a clean clone at commit 02e0351, green, with all four drawn leaves extracted in every
  whole-filter row (the clock generator and the prefilter through their lumped extractions) and the
  switches, the capacitor arrays and `kolvi_vcm` from their schematics.
- G: `.ci/run` on a clean clone at commit b048012, with all four drawn leaves extracted: each leaf's
  own configuration ended SIGNOFF PASS and the model bench ran at every corner, but three
  whole-filter benches timed out while records shared the machine, so its transistor figures are not
  used here. The leaves' figures were the same in the runs at commits ba0d37a and 013e49f.
- F: `.ci/run` on a clean clone at commit a68cada, 70.7 minutes, green, with only the OTA drawn.
- C: `make mismatch SAMPLES=30` at commit ffa5edf, with the logic as events, before the 100 Hz range
  (`doc/mismatch.md`).
- D: `make thd-transistors` at commit 90c7089, with all four drawn leaves extracted, the switches,
  the capacitor arrays and `kolvi_vcm` from their schematics and the logic held in the 1 kHz range
  by sources, under trtol 1 and under trtol 1 with reltol 1e-4; every corner's figure moved by more
  than 1 dB between them, so the row gives the tight setting's (`doc/thd_transistors.md`).
- B: `signoff sim signoff/kolvi.toml bypass_gate` at the three corners, commit 5a72b02.

## Timing

`kolvi_ctrl` runs on `clk` and keeps the integrators empty whenever they could hold charge that no
longer belongs to the input. `rst_n` sets `int_rst` and clears `ready` at once, without a clock, and
its release passes two flops. Each range pin passes two flops of its own, and every change of the
synchronised code starts a pulse of `int_rst`. One period into the pulse the bank and the prefilter
section take the new range, the filter clock moves to its new source where the range needs it, and
the pulse then holds for four whole periods of the new filter clock, so that every switched
capacitor is emptied in whole phases. A code that changes again during the pulse restarts it. When
`int_rst` releases, a count for the selected range starts, and `ready` rises at its end. Each count
is centred in the 1 ms that follows the output's settling to 0.1% on transistors at the three corners
(`rtl/ready_counts.py`).

The filter clock `clk_filter` is `clk` passed through the kit's clock gate in the 1 kHz and 250 Hz
ranges, and `clk` divided by ten, five periods high and five low, in the 100 Hz range. The two
sources are joined only while both are low, so no phase of `clk_filter` is cut short at a switch.

| Event | Timing | Unit |
|---|---|---|
| `rst_n` low to `int_rst` high and `ready` low | asynchronous, gate delays | |
| `rst_n` high to `int_rst` low, 1 kHz or 250 Hz range | 7 | clock periods |
| `rst_n` high to `int_rst` low, 100 Hz range | 50 | clock periods |
| range pin change to `int_rst` high | 2 to 3 | clock periods |
| `int_rst` pulse, change between 1 kHz and 250 Hz | 5 | clock periods |
| `int_rst` pulse, change into 100 Hz | 48 | clock periods |
| `int_rst` pulse, change out of 100 Hz | 7 to 16, with the phase of the divided clock | clock periods |
| `int_rst` low to `ready` high, 1 kHz range | 137 (2.14 ms) | clock periods |
| `int_rst` low to `ready` high, 250 Hz range | 453 (7.08 ms) | clock periods |
| `int_rst` low to `ready` high, 100 Hz range | 1084 (16.94 ms) | clock periods |

The release and pulse lengths were read from the `sequence` and `sequence100` runs at tt of run F,
and the pulse out of the 100 Hz range from the logic bench, whose changes fall at every phase of the
divided clock.

The `sequence` and `sequence100` benches judge these times in the whole filter with the logic as
events, once per event (rows `ready_margin` and `ready_margin_100`, 0 to 1000 us from the output
settling within 0.1% to `ready`). The output is read as the ADC reads it, once a filter clock period
0.5 us before ph1 ends, so in the 100 Hz range every margin moves in steps of 156.25 us. In run F the
output settled 1648 to 1664 us after the release of `int_rst` in the 1 kHz range, 6585 us in the
250 Hz range and 16484 us in the 100 Hz range, and the margins were:

| Event | tt | ss | ff | Unit |
|---|---|---|---|---|
| `sequence`: release of `rst_n`, 1 kHz range, 100 mV DC | 500.0 | 500.0 | 500.0 | us |
| `sequence`: change to 250 Hz | 500.0 | 500.0 | 500.0 | us |
| `sequence`: change back to 1 kHz, 100 mV step one clock before | 500.0 | 500.0 | 500.0 | us |
| `sequence100`: release of `rst_n`, 100 Hz range, 100 mV DC | 468.4 | 468.4 | 468.4 | us |
| `sequence100`: change to 1 kHz | 500.0 | 500.0 | 484.4 | us |
| `sequence100`: change back to 100 Hz, 100 mV step one clock before | 468.8 | 468.8 | 468.8 | us |

`doc/convergence.md` gives the numerical error of these settling times under tighter solver options.

The output is held by integrator B and changes twice in each filter clock period. ph1 follows the high
half of `clk_filter` and ph2 the low half, each after a non-overlap gap of 15 to 28 ns (the extracted clock generator alone, run G). At the start of
ph1 C2 and C4 connect to the output and it steps, and at the start of ph2 integrator B takes its new
charge. The ADC should sample late in either phase, in the last 6 us before the `clk_filter` edge that
ends it. At ss with 0.6 V of differential DC in the 1 kHz range the output stepped 107.4 mV at the
start of ph1 and settled within 0.1 mV in 1.60 us, and 14.1 mV in 1.01 us at the start of ph2, which
leaves 6.17 us of each phase to sample in (bench `sampling`, `signoff sim` at commit 1fc3027, before the
control logic was in the top, a record older than the others here). In the 100 Hz range each phase
lasts 78 us, and the same settling leaves about 76 us.

## Layout

Four leaves are drawn, each by its own Magic script in `layout/` (`make layout`). The whole-filter
rows of the last commit simulate all four extracted, the clock generator and the prefilter with each
resistor chain's capacitance moved to the chain's ends (`layout/lump_chains.py`). The switches, the
biquad's capacitor arrays and `kolvi_vcm` are still schematics.

| Part | Area | Wiring capacitance | Source |
|---|---|---|---|
| `kolvi_ota`, drawn, each of two | 13,482 um2 (135.5 by 99.5 um) | 926 fF | Magic, run G |
| `kolvi_bias`, drawn | 1,668 um2 | 166 fF | Magic, run G |
| `kolvi_clkgen`, drawn | 1,720 um2 | 124 fF | Magic, run G |
| `kolvi_prefilter`, drawn | 27,210 um2 | 2,115 fF | Magic, run G |
| `kolvi_ctrl`, placed and routed | 4,900 um2 (70 by 70 um die, 2,185 um2 of cells) | | OpenROAD, `make flow`, run G |
| MIM plates of the biquad and vcm | 57,500 um2 | | sum of w times l in the netlists |
| MIM plates of the Miller capacitors, both OTAs | 8,600 um2 | | same |

The prefilter's area holds its sixteen 29.5 um MIM units, the two common-mode capacitors, the 82
resistor segments of both sections with their dummies (2.83 MOhm of res_high_po_0p35 a side) and the
bypass gates. The 100 Hz range adds the prefilter's two slow sections and their bypass gates, and no
capacitor.

![kolvi_ota layout](kolvi_ota_layout.png)
![kolvi_bias layout](kolvi_bias_layout.png)
![kolvi_clkgen layout](kolvi_clkgen_layout.png)
![kolvi_prefilter layout](kolvi_prefilter_layout.png)

## Curves

![Response of the three ranges at tt](response.png)

The lines are the fitted model at tt of run F in each range, and the points the whole filter's
response to a sum of tones at tt with the logic as events (`make response` at commit f5ff9d0).

The output noise, the THD spectrum and the aliasing below come from the same fit of run F.

![Output noise](noise.png)

The noise is an estimate. ngspice has no periodic noise analysis, so each block's `.noise` is shaped by
its transfer to the output and the sampled kT/C of every switched capacitor is added in each phase
(`doc/model.md`). Below about 10 Hz OTA A's flicker noise dominates. Above it the kT/C of C1 and C2 and
OTA A's folded white noise set the floor.

![THD spectrum](thd.png)

![Aliasing](aliasing.png)

A tone near the filter clock folds into the band with the prefilter's attenuation only, about 17 to
21 dB at the corners: tones near 64 kHz in the 1 kHz and 250 Hz ranges, and near 6.4 kHz in the 100 Hz
range, where the slow prefilter's pole near 1 kHz takes the place of the fast one near 10 kHz. The
system must keep such tones out ahead of the filter, or accept them at that level.
