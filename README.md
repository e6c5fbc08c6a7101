# Kolvi

Kolvi is the anti-alias low-pass filter of a wearable ECG and EMG recording chip on SKY130. It takes the
differential signal of the front-end amplifier, removes what lies above the cutoff that the pins
`range_sel1` and `range_sel0` select (1 kHz, 250 Hz or 100 Hz), and hands a differential output to the
ADC. It runs from one supply of 1.62 to 1.98 V over 0 to 70 C, from a 64 kHz clock, and is specified
for 68 dB of dynamic range and at most 50 uA.

The signal passes a passive differential RC prefilter (res_high_po and cap_mim_m3_1, pole near 10 kHz),
which keeps tones near the clock from folding into the band, and then a fully differential
switched-capacitor biquad. The biquad is a two-integrator loop with a switched damping capacitor around
the second integrator, stray-insensitive and bottom-plate sampled, so its response is set by capacitor
ratios and the clock. Both integrators use the same two-stage Miller OTA. Its current sinks are
self-cascode composites (nfet_01v8 at the rail, nfet_01v8_lvt above it), which give cascode output
impedance in the little headroom that 1.62 V leaves, slow and cold.

The 250 Hz range switches a capacitor bank in parallel with both integrating capacitors. The 100 Hz
range is the 1 kHz range slowed ten times: the biquad keeps the 1 kHz capacitors and runs from the
clock divided by ten (6.4 kHz), and a second prefilter section of nine times the resistance, shorted by
a wide transmission gate in the other two ranges, moves the prefilter's pole to about 1 kHz.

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
| `outp`, `outn` | analog out | differential output, common mode VDD/2, to the ADC's sampling capacitors |
| `clk` | digital in | 64 kHz clock |
| `rst_n` | digital in | asynchronous reset, active low |
| `range_sel1`, `range_sel0` | digital in | range code, asynchronous to `clk`: 00 selects 1 kHz, 01 selects 250 Hz, 10 and 11 select 100 Hz |
| `ready` | digital out | high once the output has settled after a reset release or a range change |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

## Results

Every row simulates the extracted netlists of the four drawn leaves (`layout/`): the OTA and the bias
as Magic extracts them, the clock generator and the prefilter as Magic extracts them with each
resistor chain's capacitance moved to the chain's ends (`layout/lump_chains.py`, below). The
switches, the biquad's capacitor arrays and `kolvi_vcm` are not drawn yet.
signoff marks a row that uses any schematic "met on the schematic"; a row that runs only drawn leaves
reads "met". The whole-filter rows run the control logic
as events: the flow's final netlist on the kit's functional cell models in Icarus, inside ngspice
through `d_cosim`, with transistor copies of its output buffers driving the analog nets
(`spice/kolvi_ctrl_events.spice`, built into `build/events` by `make events`). `supply_current` runs
the logic's transistors instead (`spice/kolvi_ctrl.spice`), because its current is the figure, and
`powerup_cm` runs them on the fast supply ramp (below). Corners are tt 1.8 V 27 C, ss 1.62 V 0 C and ff
1.98 V 70 C, and mismatch rows ran 8 samples (start-up) or 4 (passband) at tt.

The table's figures come from `.ci/run` on a clean clone with an empty HOME and CI=true on 2026-12-27
at commit 02e0351 (run "CI 02e0351"), under `/usr/bin/time -v` on 8 cores, with the OTA, the bias, the
clock generator and the prefilter drawn and extracted in every whole-filter row (the clock generator
and the prefilter through their lumped extractions, below). It ended green: SIGNOFF PASS for each of
the four leaves' configurations and for `signoff/kolvi.toml`, with all 24 rows met and 5 of 5 planted
faults caught, and 414 tests passed. The switches, the two capacitor arrays and `kolvi_vcm` are still
schematics, so signoff marks every row that simulates them "met on the schematic"; the Status column
gives its words. The run before it, at commit a68cada with only the OTA drawn, had met every row too.

| Row | Limit | Worst | Where | Logic | Status |
|---|---|---|---|---|---|
| ota_gain | at least 60 dB | 91.13 dB | ss | | met (extracted OTA) |
| ota_pm | at least 55 deg | 77.6 deg | ff | | met on the schematic |
| cm_pm | at least 55 deg | 83.7 deg | ff | | met on the schematic |
| startup | at most 50 us | 0.925 us | ss | | met (extracted bias) |
| startup_mismatch | at most 50 us | 0 us | 8 samples | | met (extracted bias) |
| passband | -0.5 to 0.5 dB | 0.031 dB (-0.004 to 0.031) | ss | events | met on the schematic |
| passband_tt | -0.5 to 0.5 dB | 0.016 dB | tt | events | met on the schematic |
| passband_mismatch | -0.5 to 0.5 dB | 0.024 dB (0.009 to 0.024) | sample 2 | events | met on the schematic |
| range250_tt | -0.5 to 0.5 dB | 0.018 dB | tt | events | met on the schematic |
| range100_tt | -0.5 to 0.5 dB | 0.013 dB | tt | events | met on the schematic |
| supply_current | at most 50 uA | 25.4 uA | tt | transistors | met on the schematic |
| powerup_cm | at most 50 mV | 4.3 mV (1.04 to 4.30) | ff | transistors | met on the schematic |
| ready_margin | 0 to 1000 us | 500.0 us, every event at every corner | | events | met on the schematic |
| ready_margin_100 | 0 to 1000 us | 468.4 us (468.4 to 500.0, 9 events) | release into 100 Hz | events | met on the schematic |
| thd | at most -66 dBc | -109.9 dBc | ss, model | | met on the schematic |
| thd_stretch | at most -72 dBc | -109.9 dBc | ss, model | | met on the schematic |
| dynamic_range | at least 68 dB at 70 C | 75.2 dB | ff, model | | met on the schematic |
| agreement | -0.3 to 0.3 dB | -0.007 dB (-0.007 to -0.003) | tt | events | met on the schematic |
| logic_bench | 0 failures | 0, RTL and flow netlist | | | met |
| logic_reset | 0 unknown outputs | 0, RTL and flow netlist | | | met |
| logic_setup_slow, logic_setup_fast | at least 0 ns | 7,810.1 and 7,811.6 ns | | | met |
| logic_hold_slow, logic_hold_fast | at least 0 ns | 0.888 and 0.097 ns | | | met |
| logic_route | 0 violations | 0 | | | met |
| output_offset (stretch) | no limit | sigma 2.85 mV over 4 samples | | events | measured on the schematic |

The `ready_margin` values were 500.0 us for every event (release, change to 250 Hz, change back with
the step) at every corner. The `ready_margin_100` values were 468.4, 500.0 and 468.8 us at each corner
for its three events (release into 100 Hz, change to 1 kHz, change back into 100 Hz with the step).
The counts are centred on the transistors' settling at the three corners (`rtl/ready_counts.py`), and
`doc/convergence.md` holds the numerical error of those settling times.

The planted faults of `signoff/kolvi.toml` all failed their rows: a cut start-up leg (`startup`, 100 us
at every corner), a reset that shorts CA and CB (`powerup_cm`, 211 to 783 mV), the lower row of the
input pair wired to vss in the layout (`ota_gain`, -94.2 to -82.6 dB), the C4 length slip
(`dynamic_range`, the model, 60.4 to 62.4 dB) and the range request taken from the first synchroniser
flop (`logic_bench`, 33,855 failures). Each leaf's configuration catches its own (below).

### The three ranges

| Range | Code | Filter clock | Cutoff error, transistors at tt | Gain at the cutoff less DC, plus 3 dB, model tt / ss / ff | Output noise to the cutoff, model tt / ss / ff | Dynamic range at 70 C, model tt / ss / ff | Alias of a tone next to the clock, model tt / ss / ff | Prefilter pole, model tt / ss / ff | Ready count |
|---|---|---|---|---|---|---|---|---|---|
| 1 kHz | 00 | 64 kHz | 0.016 dB (passband) | -0.003 / 0.010 / -0.021 dB | 65.1 / 59.1 / 73.7 uV | 75.7 / 76.1 / 75.2 dB | -19.9 / -21.5 / -18.1 dB | 9.11 / 7.50 / 11.34 kHz | 137 (2.14 ms) |
| 250 Hz | 01 | 64 kHz | 0.018 dB (range250) | -0.001 / 0.030 / -0.034 dB | 35.6 / 32.8 / 39.8 uV | 80.9 / 81.3 / 80.6 dB | -20.1 / -21.7 / -18.2 dB | 9.11 / 7.50 / 11.34 kHz | 453 (7.08 ms) |
| 100 Hz | 1x | 6.4 kHz | 0.013 dB (range100) | -0.004 / 0.006 / -0.022 dB | 64.4 / 58.4 / 73.0 uV | 75.8 / 76.2 / 75.3 dB | -19.9 / -21.5 / -18.1 dB | 0.91 / 0.75 / 1.13 kHz | 1084 (16.94 ms) |

All figures are from run CI 02e0351: the transistor figures with four leaves extracted and events, the model's from
its fit at each corner (`doc/model.md`), the noise at the corner's own temperature and the dynamic
range at 70 C (1.2 Vpp differential over the noise from 0.5 Hz to the cutoff). The alias is the
larger of the two tones one cutoff below and above the range's clock, relative to the tone, and the
prefilter pole is that of the sampling branch's one-pole fit. The 100 Hz range follows the 1 kHz range
in every figure, as a copy slowed ten times should. Its prefilter pole lies within 0.2% of a tenth
of the fast one's at each corner.

Capacitors (from `model/biquad.py`, 1 kHz range): C1 = C2 = 0.5 pF, C3 = 0.753 pF, C4 = 0.731 pF,
CA = 7.898 pF, CB = 5.243 pF; the 250 Hz range adds 22.26 pF to CA and 15.79 pF to CB, and the 100 Hz
range adds no capacitor. The MIM plates of the biquad, prefilter, vcm and clock generator cover 72,700
um2 (w times l in the netlists) and the Miller capacitors of both OTAs 8,600 um2. The prefilter has
283 kOhm of res_high_po_0p35 a side in its fast section and 2.55 MOhm in its slow section, 4 and 36
segments of 70.15 um; the resistor bodies of the whole filter cover 2,512 um2, of which the slow
sections take 1,768 um2.

![Response of the three ranges at tt](doc/response.png)

The lines are the model's tt fit of run CI a68cada and the points the whole filter's response to a
sum of tones at tt with the logic as events (`make response` at commit f5ff9d0).

### Timing

`kolvi_ctrl` synchronises `rst_n` and each range pin through two flops. At a reset release or a change
of the synchronised code it raises `int_rst`, switches the bank, the prefilter section and the filter
clock one period later, and holds `int_rst` for four whole periods of the new filter clock. The filter
clock is `clk` through the kit's clock gate in the 1 kHz and 250 Hz ranges and `clk` divided by ten,
five periods high and five low, in the 100 Hz range, and the two sources are joined only while both
are low. `ready` rises when the count of the range, started at the release of `int_rst`, ends.

| Range | Filter clock | `int_rst` after a change into the range | Count from the release of `int_rst` to `ready` |
|---|---|---|---|
| 1 kHz | 64 kHz | 5 periods of `clk` (7 to 16 out of 100 Hz) | 137 periods (2.14 ms) |
| 250 Hz | 64 kHz | 5 periods (7 to 16 out of 100 Hz) | 453 periods (7.08 ms) |
| 100 Hz | 6.4 kHz | 48 periods | 1084 periods (16.94 ms) |

The datasheet has the full timing table and the margins of each event.

### Power-up with each view of the logic

`powerup` runs each supply ramp as its own run, side by side: the 1 ms ramp with the logic as events
and the 10 us ramp with the logic's transistors. `make powerup-views` ran both ramps with each view at
tt, ss and ff, again at half the time step, and the transistors' fast ramp at a quarter of it
(`doc/powerup_views.md`, commit 58fe96e). On the slow ramp the two views gave reset common modes within
0.17 mV of each other at every corner and at both time steps, and no figure moved by more than 0.031
mV between the steps, so the event view stands in for the transistors there. On the fast ramp the
event view read 3.28, 1.05 and 3.93 mV at tt, ss and ff and moved by at most 0.006 mV with the step,
while the transistors read 2.21, 2.74 and 2.11 mV at tt at the three steps. The transistor logic powers
up its clock gate's latch and its flops from undefined states, so which of the first filter clock
pulses pass depends on the numerics, and the fast ramp's common mode is still recovering when the 200
us of reset end. That ramp keeps the transistors, whose run is 0.21 ms long. In the runs at the full
step `int_rst` stayed within 2.4 mV of the supply and `int_rst_b` and `ready` within 2.1 mV of 0 V
from the moment the supply passed 0.9 V, in both views.

### CPU time

A whole-filter run's cost is set by its view of the logic, by the edges of the 64 kHz bench clock, each
of which is a cluster of small time steps, and now by the extracted leaves. `make cpu` at commit
f447e44 read 45.5 s of CPU per ms of circuit with the logic as events and 362.8 s with its
transistors (1,356 transistors then; the logic now has 2,413). In the 100 Hz range the bench clock
still runs, because the logic divides and counts it. The extractions of the clock generator and the
prefilter add about a third to a 0.5 ms whole-filter run's CPU with the same time points, most of it
the prefilter's 421 coupling capacitors (runs side by side at commit 64780b3, `doc/design_notes.md`),
and in the clean-clone run at commit ba0d37a every whole-filter run took about twice the CPU of run
a68cada. The whole-filter rows therefore simulate those two leaves through their lumped extractions
(below).

Clean-clone `.ci/run` runs with an empty HOME on 8 cores, under `/usr/bin/time -v`:

| Commit | Drawn leaves | Wall time | CPU time | Result |
|---|---|---|---|---|
| f450dbd | OTA | 34.3 min | 196 min (11,669 s user, 117 s system) | green |
| a68cada | OTA, with the 100 Hz range | 70.7 min | 342 min (20,361 s user, 155 s system) | green |
| b048012 | all four | stopped after about 95 min | | three benches timed out while records shared the machine |
| ba0d37a | all four | stopped after 40 min | | every whole-filter run took about twice the CPU of run a68cada; `sequence100` was projected past the hard limit of 120 minutes |
| 013e49f | OTA and bias in the whole-filter rows, all four alone | more than 50 min | | still running when this was written: the four leaves' configurations had ended SIGNOFF PASS, and `sequence100` was running |
| 19e5438 | all four, the clock generator and the prefilter lumped | not read | | failed: `signoff/kolvi_clkgen.toml` and `signoff/kolvi_prefilter.toml` counted no catch of their planted layout faults, whose builds had failed (`doc/design_notes.md`) |
| e500d0a | all four, the clock generator and the prefilter lumped | | | cut off when its machine was shut down |
| 02e0351 | all four, the clock generator and the prefilter lumped | 99.7 min, shared | 429 min (25,544 s user, 180 s system) | green; the six runs of `make thd-transistors` shared the 8 cores throughout (load average about 22) |
| 84cdd41 | all four, the clock generator and the prefilter lumped, one job a core | 114.9 min, shared | 602 min (35,871 s user, 230 s system) | green; the three tight runs of `make thd-transistors` shared the 8 cores, the last of them for its first 80 minutes |
| 307a8bd | all four, the clock generator and the prefilter lumped, one job a core | 64.4 min | 384 min (22,826 s user, 197 s system) | green, with nothing else running on the machine; lock not compared (see below) |
| f643d72 | all four, the clock generator and the prefilter lumped, one job a core | 61.5 min | 360 min (21,435 s user, 190 s system) | green, with nothing else running on the machine but four lock-only `signoff run --only lock` calls of under a second each; lock not compared (see below) |
| 8ecf03c | all four, the clock generator and the prefilter lumped, one job a core | 72.9 min | 434 min (25,832 s user, 210 s system) | green, the clone beside a copy of the locked files, so `lock` passed in all five configurations; nothing else of this project ran |

The clones of runs 307a8bd and f643d72 had no locked files beside them, so signoff printed their
`lock` check as N/A; where the project's CI runs, 307a8bd failed it (`doc/design_notes.md`).

Run CI 02e0351 is the first green run with all four leaves extracted in every whole-filter row. Its
figures are above what CI takes alone: it shared the machine with the six ngspice runs of the THD
record, so its wall time counts their share of the cores, and its CPU time is likely raised by the
crowding too. In 0.5 ms runs at tt side by side (`records/cpu.py` on the sources of commit dfebee2,
`doc/design_notes.md`), the lumped extractions of the clock generator and the prefilter took 181.3 s
of CPU per ms of circuit against 181.7 s with those two leaves as schematics.

CI is over both its aims, 30 minutes on 8 cores and 180 minutes of CPU, and stands in
`signoff/pending` with these figures. What was tried: `powerup` runs its costly slow ramp as events
(above), which took the transistors' 1.2 ms run out of the row and its planted fault; the bypass
gate's fault is caught on the prefilter alone in seconds instead of a `passband` run; the 0 V level is
read from the tone window's mean. A sine bench clock, which halved the time points of the 100 Hz
range, left the logic's clock edges up to 2 us late and was not taken (`doc/design_notes.md`).

### Drawn blocks

Four leaves are drawn, each by a short Magic script in `layout/` that places the kit's device
generators (and, for the clock generator, the kit's standard cells read from their GDS) in rows with
straight straps. Each has a configuration of its own that holds it alone to DRC (the kit's KLayout deck
and Magic's full rules), LVS, extraction and one row. The whole-filter rows simulate all four extracted.
The clock generator's and the prefilter's resistors are chains of equal segments, and Magic gives
every node inside a chain a capacitance of its own, a state that each whole-filter transient would
follow through every clock edge; `make layout` writes their extractions into `build/lumped/` with
each such capacitance moved to the chain's nearer end by resistance (a pi section for the line,
keeping 2,113.6 of the prefilter's 2,114.6 fF and 121.6 of the clock generator's 124.0 fF), and the
whole-filter rows simulate that through `extracted`, while each leaf's own configuration signs it off
on Magic's netlist. The switches, the two capacitor arrays of the biquad and `kolvi_vcm` are still
schematics. In run CI 02e0351 every leaf's configuration ended SIGNOFF PASS, with the same row
figures as in run CI 013e49f:

| Leaf | Configuration | Row, extracted, tt / ss / ff | Area | Wiring capacitance | Planted faults caught |
|---|---|---|---|---|---|
| `kolvi_ota` | `signoff/kolvi_ota.toml` | ota_gain 92.19 / 91.13 / 92.39 dB | 13,482 um2 | 926 fF | 2 of 2 (LVS) |
| `kolvi_bias` | `signoff/kolvi_bias.toml` | bias_startup 0 / 0.925 / 0 us | 1,668 um2 | 166 fF | 1 of 1 (start-up) |
| `kolvi_clkgen` | `signoff/kolvi_clkgen.toml` | clkgen_gap 19.75 / 27.62 / 14.86 ns | 1,720 um2 | 124 fF | 1 of 1 (LVS) |
| `kolvi_prefilter` | `signoff/kolvi_prefilter.toml` | prefilter_pole 9.20 / 7.58 / 11.44 kHz | 27,210 um2 | 2,115 fF | 2 of 2 (LVS, pole) |

The OTA's input pair is four 5/2 units a side in common centroid (ABBA over BAAB), its self-cascode
sinks are interdigitated with their cascodes in the row above, and the CMFB and Miller columns mirror
about the pair's axis. The bias puts its 1:4 pair in one row as N2 N2 N1 N2 N2 between dummies and its
PMOS mirror units interdigitated in one row, with the start-up devices and the kick capacitor apart.
The clock generator's kit cells stand in one row with a tap cell at each end and on each side of the
middle inverter, the two phase paths mirrored about it with each RC delay beside the inverter that it
feeds, so the two gaps match within 0.3%. The prefilter interleaves the two legs' 82 resistor segments
in one row with a dummy at each end, and draws the differential capacitor as sixteen 29.5 um MIM units
whose top plates alternate like a chessboard. With the section of the 100 Hz range in, its pole is
0.92 / 0.76 / 1.14 kHz. `layout/plot_layout.py` draws the pictures from the built GDS (`make plots`).

![kolvi_ota layout](doc/kolvi_ota_layout.png)
![kolvi_bias layout](doc/kolvi_bias_layout.png)
![kolvi_clkgen layout](doc/kolvi_clkgen_layout.png)
![kolvi_prefilter layout](doc/kolvi_prefilter_layout.png)

### Records outside CI

These records are make targets, too long for CI, and each names its run.

| Record | Command | Run | Content |
|---|---|---|---|
| `doc/convergence.md` | `make convergence` | commit ffa5edf (the run at commit a68cada: voided, see `signoff/pending`) | `passband` and `sequence` at tt under CI's solver options and under reltol 1e-4; the run at commit a68cada added `range100` and `sequence100`, and signoff voided its tight runs on the Icarus shim's time reversals |
| `doc/powerup_views.md` | `make powerup-views` | commit 58fe96e, bias and prefilter drawn | `powerup` with each view of the logic at three corners, at the full and half time step, and the transistors' fast ramp at a quarter of it: the slow ramp agrees, the fast ramp's transistor figure moves with the step (above) |
| `doc/thd_transistors.md` | `make thd-transistors` | commit 90c7089, all four leaves extracted, logic held | whole-filter THD at 1.2 Vpp and 200 Hz at each corner under trtol 1 and under trtol 1 with reltol 1e-4: a harmonic or the THD moved by more than 1 dB between them at every corner, so each row takes the tight setting, -109.8, -99.5 and -120.9 dBc at tt, ss and ff (`doc/model.md` compares the model) |
| `doc/mismatch.md` | `make mismatch` | commit ffa5edf, logic as events, two ranges | 30 fixed-seed samples at tt of `ota_ac`, `startup` and `passband`: OTA gain 92.19 dB mean, 0.038 dB sigma; cutoff error 0.019 dB mean, 0.0035 dB sigma, 0.025 dB worst; output offset 3.47 mV sigma, 7.89 mV worst; pair headroom 0.362 V mean, 1.6 mV sigma; start-up 0 us in every sample |
| `doc/response.png` | `make response`, `make datasheet-plots` | transistor points at commit f5ff9d0, model lines from run CI a68cada | the response to a sum of tones in the three ranges at tt, on the model's lines |
| `doc/crossings.md` | `make crossings` | commit 27786b4, before the control logic was in the top | block benches at the five crossings of supply, temperature and passive corners that the sign-off corners leave out; no row was missed, and the least headroom across the input pair was 0.236 V at ss 1.62 V 0 C with low resistors and capacitors |
| CPU per ms of each view | `make cpu` | commit f447e44 | above |

The datasheet, `doc/datasheet.md`, collects these figures with the timing of reset, range changes and
`ready`, and the plots of the response, the output noise, the THD spectrum and the aliasing, drawn by
`model/plot_datasheet.py` and `model/plot_response.py` (`make datasheet-plots`) from the model's tt fit
of the clean-clone run and the sum-of-tones record.

Block figures at tt / ss / ff, the drawn leaves extracted and alone in their own configurations:

| Block | Figure | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| kolvi_bias | ibias, each output, extracted | 1.003 uA | 0.812 uA | 1.303 uA | startup, CI 013e49f |
| kolvi_bias | supply current of the bias, extracted | 2.51 uA | 2.03 uA | 3.26 uA | startup, CI 013e49f |
| kolvi_clkgen | non-overlap gap, extracted | 19.8 ns | 27.6 ns | 14.9 ns | clkgen, CI 013e49f |
| kolvi_clkgen | lag of the delayed phases, extracted | 9.6 ns | 13.6 ns | 7.2 ns | clkgen, CI 013e49f |
| kolvi_clkgen | supply current at 64 kHz, extracted | 0.14 uA | 0.13 uA | 0.16 uA | clkgen, CI 013e49f |
| kolvi_prefilter | bypass gate resistance over vcm +- 0.3 V, schematic | 24 to 40 Ohm | 30 to 103 Ohm | 19 to 27 Ohm | bypass_gate, commit 5a72b02 |

Full-scale tone (`make full-scale`, 2026-12-25 at commit a53b9fc, before the control logic was in the
top, schematic, ss 1.62 V 0 C): 1.2 Vpp
differential at 490 Hz, peak excursion per side over the last two periods: integrator A 306.9 mV, output
(integrator B) 304.3 mV. At this frequency A runs 0.9% above the output, as the model predicts (1.9%);
over all frequencies the model puts A's peak gain at 0.992 of the output's peak gain, which
`tests/test_capacitors.py` checks in both capacitor sets.

## Commands

| Command | What it does |
|---|---|
| `make` | draws the OTA, runs the flow and builds the event view where they are missing or older than their sources, then runs every bench of the rows at the typical corner and prints their table, in `build/typical`; on a fresh clone at commit 646a2d1, before the 100 Hz benches, it took 14.6 minutes on 8 cores and 57 minutes of CPU, with a 2-job record running beside it |
| `make check` | prints `signoff/pending`, draws the four leaves, runs the control logic through the OpenROAD flow, builds the event view, runs `signoff run` on each drawn leaf's configuration (`signoff/kolvi_bias.toml`, `kolvi_clkgen.toml`, `kolvi_ota.toml`, `kolvi_prefilter.toml`) and then on `signoff/kolvi.toml`, and the tests; this is the test command |
| `make layout` | draws every leaf that has a script in `layout/` (the bias, the clock generator, the OTA and the prefilter) into `build/layout` with Magic, each with its log |
| `make flow` | `kolvi_ctrl` through the stock OpenROAD flow (sky130hd) into `build/flow` |
| `make events` | compiles the event view of `kolvi_ctrl` (the flow's final netlist with the kit's cell models) with Icarus into `build/events` |
| `make convergence` | `passband`, `range100`, `sequence` and `sequence100` at tt under CI's solver options and under reltol 1e-4, written to `doc/convergence.md` |
| `make powerup-views` | `powerup` with the logic as events beside its transistors at tt, ss and ff, both again at half the time step and the transistors' fast ramp at a quarter of it, written to `doc/powerup_views.md` |
| `make cpu` | CPU per ms of circuit of a 0.5 ms run with each view of the logic |
| `make full-scale` | the full-scale 490 Hz tone at ss 1.62 V 0 C, with both integrators' peak swing |
| `make response` | the whole filter's response to a sum of tones in the three ranges at tt, the transistor points of the response plot |
| `make thd-transistors` | the whole filter's THD at 200 Hz and 1.2 Vpp at tt, ss and ff under trtol 1 and under trtol 1 with reltol 1e-4, beside the model's, written to `doc/thd_transistors.md` |
| `make crossings` | block benches at the corner crossings, written to `doc/crossings.md` |
| `make mismatch` | 30 mismatch samples at tt, written to `doc/mismatch.md` |
| `make plots`, `make datasheet-plots` | the response, layout and model plots (`RUN=` names the run) |

The project needs `signoff`, the machine's sign-off command, besides ngspice, Magic, Netgen, KLayout,
Icarus Verilog, the OpenROAD flow in `$FLOW_HOME` and the SKY130 PDK in `$PDK_ROOT`. Its last line is
the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
the pending list, `signoff/pending`, which `make check` prints first. `.ci/run` installs the Python
packages of `requirements.txt` in `build/venv` and runs `make check`. The event view needs ngspice
built with XSPICE and Icarus's `libvvp` (ngspice's `ivlng`), as on this machine.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: the leaves `kolvi_ota`, `kolvi_switch`, `kolvi_switch_wide`, `kolvi_bias`, `kolvi_vcm`, `kolvi_clkgen`, `kolvi_prefilter`, the parents `kolvi_biquad` and `kolvi`, and two views of `kolvi_ctrl`: its gate-level netlist typed out by `flow/write_spice.py`, and the event view `kolvi_ctrl_events.spice` with the wrapper `kolvi_ctrl_events.sv` that fixes its port order for `d_cosim` |
| `rtl/` | `kolvi_ctrl.sv`, the control logic, and `ready_counts.py`, which centres its ready counts on the transistors' settling at three corners and checks them against the model's |
| `flow/` | configuration, constraints and script of the OpenROAD flow, and the SPICE writer of its netlist |
| `benches/` | ngspice decks and the scripts that read them: `figures.py` for the whole-filter decks, `logic.py` and `flow.py` for the control logic, `range_cutoff.py` (`range250`, `range100`) and `powerup.py` for runs side by side through `side_by_side.py`; the whole-filter fixture `kolvi_top.inc` with `solver.inc`, and the two views of the logic with their clocks, `logic_events.inc` and `logic_gates.inc`, and `logic_fixed.inc`, which holds the logic in the 1 kHz range with sources for the THD record; `prefilter_ac.sp`, the prefilter alone in AC |
| `model/` | the Python model (`kolvi_model.py`, `run_model.py`, block decks in `model/decks/`), the agreement bench, `biquad.py`, which sizes the capacitors, `write_biquad.py`, which types out the biquad netlist, and `thd_terms.py`, which runs the model's distortion terms one at a time |
| `layout/` | one Magic script for each drawn leaf (`kolvi_bias.tcl`, `kolvi_clkgen.tcl`, `kolvi_ota.tcl`, `kolvi_prefilter.tcl`), which places the kit's device generators and, for the clock generator, the kit's standard cells, the drawing helpers that they share (`draw.tcl`), and `plot_layout.py` |
| `signoff/` | `kolvi.toml` (the whole filter) and one configuration for each drawn leaf alone (`kolvi_bias.toml`, `kolvi_clkgen.toml`, `kolvi_ota.toml`, `kolvi_prefilter.toml`), their locked limits, and the pending list |
| `records/` | configurations and scripts of the records kept outside CI: the summaries of crossings and mismatch, the convergence record, the power-up record of both views, the 0 V level record and the CPU time of each view |
| `tests/` | pytest tests, the control logic's testbenches in `tests/logic/`, and the planted faults in `tests/faults/` |
| `doc/` | `datasheet.md`, `model.md`, `design_review.rst` (review cases and their cover), `design_notes.md` (failures met and their fixes), the records and the plots |
