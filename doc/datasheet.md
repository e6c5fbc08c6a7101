# Kolvi anti-alias filter

Kolvi is a fully differential switched-capacitor low-pass filter for the ADC of a wearable ECG and EMG
recording chip on SKY130. A passive RC prefilter near 10 kHz keeps tones near the 64 kHz clock from
folding into the band, and a two-integrator biquad sets a Butterworth cutoff of 1 kHz or, with
`range_sel` high, 250 Hz. It runs from one supply of 1.62 to 1.98 V over 0 to 70 C and draws about
25 uA. A small control block handles reset and range changes and raises `ready` when the output has
settled.

```
            kolvi_prefilter                kolvi_biquad
inp ──R──┬──────────────┐   C1  ┌───────────┐  C3  ┌───────────┐
         Cpre           ├──//──►│ A: ota +  ├──//─►│ B: ota +  ├──┬──► outp
inn ──R──┴──────────────┘       │ CA (bank) │      │ CB (bank) │  ├──► outn
                            ┌──►└───────────┘      └───────────┘  │
                            └──────────── C2 (//) ◄───────────────┘
                                         C4 damping around B
clk ──► kolvi_clkgen ──► ph1 ph1d ph2 ph2d and complements ──► switches, CMFB
rst_n, range_sel ──► kolvi_ctrl ──► range, int_rst, ready
kolvi_bias ──► ibias_a, ibias_b        kolvi_vcm ──► vcm
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| `inp`, `inn` | analog in | differential input, common mode VDD/2 |
| `outp`, `outn` | analog out | differential output of integrator B, common mode VDD/2, to the ADC's sampling capacitors |
| `clk` | digital in | 64 kHz clock, any duty cycle near 50% |
| `rst_n` | digital in | asynchronous reset, active low; empties both integrators |
| `range_sel` | digital in | 0 selects the 1 kHz range, 1 the 250 Hz range; asynchronous to `clk` |
| `ready` | digital out | high when the output has settled after a reset release or a range change |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply `vdd` | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | C |
| Clock frequency | | 64 | | kHz |
| Input signal, differential | | | 1.2 | Vpp |
| Source resistance, each side | | 1 | | kOhm |
| Load, each output to ground | | 2 | | pF |

The figures below were simulated with the source, load and clock of the last three rows: 1 kOhm in
series with each input, 2 pF on each output, and the clock through a kit buffer with real edges.

## Electrical characteristics

Each figure is marked by its netlist and by its view of the control logic. Extracted means the whole
filter with the OTA's extracted netlist and the other analog blocks from their schematics. Events
means the logic's final netlist run in Icarus inside ngspice, with transistor copies of its output
buffers, and transistors means its netlist of kit cells. Model means the Python model fitted from
block simulations of the same corner (`doc/model.md`). Min and max are taken over tt 1.8 V 27 C, ss
1.62 V 0 C and ff 1.98 V 70 C, and typ is tt. Runs are named under the table.

| Parameter | Conditions | Min | Typ | Max | Unit | Netlist, logic | Run |
|---|---|---|---|---|---|---|---|
| Supply current | clock running, inputs at rest | | 25.2 | | uA | extracted, transistors | F |
| DC gain | 1 kHz range, slope from 0 to +100 mV | -0.114 | -0.095 | -0.076 | dB | extracted, events | F |
| Gain at 1 kHz less DC gain, plus 3 dB | 1 kHz range | -0.001 | 0.019 | 0.035 | dB | extracted, events | F |
| Same, 4 mismatch samples at tt | 1 kHz range | 0.017 | | 0.023 | dB | extracted, events | F |
| Gain at 250 Hz less DC gain, plus 3 dB | 250 Hz range, tt only | | 0.017 | | dB | extracted, events | F |
| Output offset | untrimmed, 30 mismatch samples at tt | | 3.47 sigma | 7.89 worst | mV | extracted, events | C |
| THD | 1.2 Vpp differential, 200 Hz, 1 kHz range | -105.7 | -86.9 | -86.9 | dBc | model | F |
| THD | same, output read once a clock period | -96.1 | -96.1 | -83.8 | dBc | extracted, events | D |
| Output noise | 0.5 Hz to 1 kHz, 1 kHz range | 59.1 | 65.1 | 73.7 | uV rms | model, estimate | F |
| Output noise | same, at 70 C | 66.4 | 69.8 | 73.7 | uV rms | model, estimate | F |
| Dynamic range | 1.2 Vpp over the noise at 70 C | 75.2 | 75.7 | 76.1 | dB | model | F |
| Alias of a 63 kHz tone | into 1 kHz, relative to the tone | -21.1 | -19.5 | -17.6 | dB | model | F |
| Alias of a 65 kHz tone | into 1 kHz, relative to the tone | -21.4 | -19.8 | -17.9 | dB | model | F |
| Clock feedthrough | each output, common mode | 0.23 | 0.23 | 0.77 | mV | model | F |
| Model less transistors, gain at 1 kHz | 1 kHz range | -0.008 | -0.008 | -0.002 | dB | model and extracted, events | F |
| OTA DC gain | | 91.13 | 92.19 | 92.39 | dB | extracted OTA | F |
| OTA unity-gain frequency | open loop, 3.5 pF a side | 0.902 | 0.913 | 0.913 | MHz | extracted OTA | F |
| OTA phase margin | worst of both phases, ranges and integrators | 77.6 | 84.7 | 93.2 | deg | extracted OTA | F |
| Common-mode loop phase margin | same | 83.7 | 86.4 | 88.7 | deg | extracted OTA | F |
| Output common mode at the end of reset | fast and slow supply ramps | 1.05 | 2.87 | 3.71 | mV from VDD/2 | extracted, transistors | F |
| Bias current, each output | | 0.813 | 1.003 | 1.303 | uA | schematic | F |
| Bias start-up after the supply settles | 10 us and 1 ms ramps, 8 mismatch samples | 0 | 0 | 0.575 | us | schematic | F |

Runs:

- F: `.ci/run` on a clean clone at commit f447e44, 30.2 minutes, green (README, Results).
- C: `make mismatch SAMPLES=30` at commit ffa5edf, with the logic as events (`doc/mismatch.md`).
- D: `make thd-transistors` at commit 2aca73a (`doc/thd_transistors.md`), with the ready counts of
  before commit ffa5edf, which the tone does not see.

## Timing

`kolvi_ctrl` runs on `clk` and keeps the integrators empty whenever they could hold charge that no
longer belongs to the input. `rst_n` sets `int_rst` and clears `ready` at once, without a clock, and
its release passes two flops. `range_sel` passes two flops of its own, and every change of the
synchronised value starts a pulse of `int_rst` in which `range` switches. When `int_rst` releases,
a count for the selected range starts, and `ready` rises at its end. Each count is centred in the
1 ms that follows the output's settling to 0.1% on transistors at the three corners
(`rtl/ready_counts.py`).

| Event | Timing | Unit |
|---|---|---|
| `rst_n` low to `int_rst` high and `ready` low | asynchronous, gate delays | |
| `rst_n` high to `int_rst` low | 6 | clock periods |
| `range_sel` change to `int_rst` high | 2 to 3 | clock periods |
| `int_rst` pulse at a range change, `range` switching at its second period | 4 | clock periods |
| `int_rst` low to `ready` high, 1 kHz range | 137 (2.14 ms) | clock periods |
| `int_rst` low to `ready` high, 250 Hz range | 453 (7.08 ms) | clock periods |

The `sequence` bench judges these times in the whole filter with the logic as events, once per event
(row `ready_margin`, 0 to 1000 us from the output settling within 0.1% to `ready`). In run F the
output settled 1632 to 1648 us after the release of `int_rst` in the 1 kHz range and 6570 to 6601 us
in the 250 Hz range, and the margins were:

| Event | tt | ss | ff | Unit |
|---|---|---|---|---|
| release of `rst_n`, 1 kHz range, 100 mV DC | 500.0 | 500.0 | 500.0 | us |
| change to 250 Hz | 484.4 | 515.6 | 500.0 | us |
| change back to 1 kHz, 100 mV step one clock before | 500.0 | 515.6 | 500.0 | us |

Against reltol 1e-4 the solver options of these runs move each settling time by at most one clock
period (`doc/convergence.md`).

The output is held by integrator B and changes twice in each clock period. ph1 follows the high
half of `clk` and ph2 the low half, each after a non-overlap gap of 12 to 23 ns. At the start of ph1
C2 and C4 connect to the output and it steps, and at the start of ph2 integrator B takes its new
charge. The ADC should sample late in either phase, in the last 6 us before the `clk` edge that ends
it. At ss with 0.6 V of differential DC the output stepped 107.4 mV at
the start of ph1 and settled within 0.1 mV in 1.60 us, and 14.1 mV in 1.01 us at the start of ph2,
which leaves 6.17 us of each phase to sample in (bench `sampling`, `signoff sim` at commit 1fc3027,
before the control logic was in the top, a record older than this issue's runs).

## Layout

Only the OTA is drawn so far (`layout/kolvi_ota.tcl`). Its extracted netlist stands in every row.

| Part | Area | Source |
|---|---|---|
| `kolvi_ota`, drawn, each of two | 13,482 um2 (135.5 by 99.5 um) | Magic, `make layout` |
| `kolvi_ctrl`, placed and routed | 4,900 um2 (70 by 70 um die, 967 um2 of cells) | OpenROAD, `make flow` |
| MIM plates of the biquad, prefilter, vcm and clock generator | 72,700 um2 | sum of w times l in the netlists |

![kolvi_ota layout](kolvi_ota_layout.png)

## Curves

![Response of both ranges at tt](response.png)

The lines are the fitted model at tt of run F in each range, and the points the whole filter's
response to a sum of tones at tt with the logic as events (`make response` at commit ffa5edf).

The output noise, the THD spectrum and the aliasing below come from the same fit of run F.

![Output noise](noise.png)

The noise is an estimate. ngspice has no periodic noise analysis, so each block's `.noise` is shaped by
its transfer to the output and the sampled kT/C of every switched capacitor is added in each phase
(`doc/model.md`). Below about 10 Hz OTA A's flicker noise dominates. Above it the kT/C of C1 and C2 and
OTA A's folded white noise set the floor.

![THD spectrum](thd.png)

![Aliasing](aliasing.png)

A tone near the clock folds into the band with the prefilter's attenuation only, about 17 to 21 dB at
63 and 65 kHz. The system must keep such tones out ahead of the filter, or accept them at that level.

