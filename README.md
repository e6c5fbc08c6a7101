# Kolvi

Kolvi is the anti-alias low-pass filter of a wearable ECG and EMG recording chip on SKY130. It takes the
differential signal of the front-end amplifier, removes what lies above the cutoff that the pin `range_sel`
selects (1 kHz when low, 250 Hz when high), and hands a differential output to the ADC. It runs from one
supply of 1.62 to 1.98 V over 0 to 70 C, from a 64 kHz clock, and is specified for 68 dB of dynamic range
and at most 50 uA.

The signal passes a passive differential RC prefilter (res_high_po and cap_mim_m3_1, pole near 10 kHz),
which keeps tones near the clock from folding into the band, and then a fully differential
switched-capacitor biquad. The biquad is a two-integrator loop with a switched damping capacitor around
the second integrator, stray-insensitive and bottom-plate sampled, so its response is set by capacitor
ratios and the clock. Both integrators use the same two-stage Miller OTA. Its current sinks are
self-cascode composites (nfet_01v8 at the rail, nfet_01v8_lvt above it), which give cascode output
impedance in the little headroom that 1.62 V leaves, slow and cold.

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

## Results

Every row simulates the OTA's extracted netlist (`layout/kolvi_ota.tcl`); the other analog blocks are
simulated from their schematics, so signoff marks those rows "met on the schematic". The whole-filter
rows run the control logic as events: the flow's final netlist on the kit's functional cell models in
Icarus, inside ngspice through `d_cosim`, with transistor copies of its output buffers driving the
analog nets (`spice/kolvi_ctrl_events.spice`, built into `build/events` by `make events`).
`supply_current` and `powerup_cm` run the logic's transistors instead (`spice/kolvi_ctrl.spice`),
because its current and its asynchronous reset while the supply ramps are their figures. Corners are
tt 1.8 V 27 C, ss 1.62 V 0 C and ff 1.98 V 70 C, and mismatch rows ran 8 samples (start-up) or 4
(passband) at tt.

The figures come from `.ci/run` on a clean clone with an empty HOME and CI=true on 2026-12-26 at
commit f447e44 (run "CI f447e44"). It took 30.2 minutes of wall time and 169 minutes
of CPU on 8 cores and ended green: SIGNOFF PASS for `signoff/kolvi_ota.toml` (2 of 2 layout faults
caught by LVS) and SIGNOFF OPEN for `signoff/kolvi.toml`, with 22 of 24 rows met, the two rows of
the 100 Hz range not built yet (`signoff/pending`) and 5 of 5 planted faults caught, and 288
tests passed. The commits after it change run limits, comments and documents, and undo a power-up
bench that had run its two supply ramps side by side (a clean-clone run at commit 62c05d7 with it
took 34.1 minutes and 207 minutes of CPU, `doc/design_notes.md`).

| Row | Limit | Worst | Where | Logic | Status |
|---|---|---|---|---|---|
| ota_gain | at least 60 dB | 91.13 dB | ss | | met |
| ota_pm | at least 55 deg | 77.6 deg | ff | | met |
| cm_pm | at least 55 deg | 83.7 deg | ff | | met |
| startup | at most 50 us | 0.575 us | ss | | met |
| startup_mismatch | at most 50 us | 0 us | 8 samples | | met |
| passband | -0.5 to 0.5 dB | 0.035 dB (-0.001 to 0.035) | ss | events | met |
| passband_tt | -0.5 to 0.5 dB | 0.019 dB | tt | events | met |
| passband_mismatch | -0.5 to 0.5 dB | 0.023 dB (0.017 to 0.023) | sample 4 | events | met |
| range250_tt | -0.5 to 0.5 dB | 0.017 dB | tt | events | met |
| supply_current | at most 50 uA | 25.2 uA | tt | transistors | met |
| powerup_cm | at most 50 mV | 3.7 mV | ff | transistors | met |
| ready_margin | 0 to 1000 us | 484.4 us (484.4 to 515.6, 9 events) | tt, change to 250 Hz | events | met |
| thd | at most -66 dBc | -86.9 dBc | tt, model | | met |
| thd_stretch | at most -72 dBc | -86.9 dBc | tt, model | | met |
| dynamic_range | at least 68 dB at 70 C | 75.2 dB | ff, model | | met |
| agreement | -0.3 to 0.3 dB | -0.008 dB (-0.008 to -0.002) | tt | events | met |
| logic_bench | 0 failures | 0, RTL and flow netlist | | | met |
| logic_reset | 0 unknown outputs | 0, RTL and flow netlist | | | met |
| logic_setup_slow, logic_setup_fast | at least 0 ns | 15,619.7 and 15,623.4 ns | | | met |
| logic_hold_slow, logic_hold_fast | at least 0 ns | 0.852 and 0.109 ns | | | met |
| logic_route | 0 violations | 0 | | | met |
| range100_tt | -0.5 to 0.5 dB | not built | | | pending |
| ready_margin_100 | 0 to 1000 us | not built | | | pending |
| output_offset (stretch) | no limit | sigma 4.29 mV over 4 samples (-4.07, 2.16, -1.22, 5.86 mV) | | events | measured |

The `ready_margin` values by corner and event (release, change to 250 Hz, change back with the
step): tt 500.0, 484.4, 500.0 us; ss 500.0, 515.6, 515.6 us; ff 500.0, 500.0, 500.0 us. The counts
are centred on the transistors' settling at the three corners (`rtl/ready_counts.py`), and
`doc/convergence.md` shows that the solver options of CI move those settling times by at most one
clock period against reltol 1e-4 (`make convergence` at commit ffa5edf).

The planted faults all failed their rows: a cut start-up leg (`startup`), a reset that shorts CA and
CB (`powerup_cm`), the lower row of the input pair wired to vss in the layout (`ota_gain`), the C4
length slip (`dynamic_range`, the model) and the range request taken from the first synchroniser flop
(`logic_bench`), and in `signoff/kolvi_ota.toml` the input pair's lower row on vss and the sink
cascodes' gates on the ibias track (LVS).

### CPU time

A whole-filter run's cost is set by its view of the logic. `make cpu` runs the same 0.5 ms deck at
tt (supply ramp, reset, clock running) with each view, one after the other on an otherwise idle
machine; at commit f447e44 it read 45.5 s of CPU per ms of circuit with the logic as events and
362.8 s with its transistors. Of the latter, about 80 s a run go to expanding and parsing the kit
cells' subcircuits before the transient starts, and the transient itself takes about 230 s per ms
with device bypass. The event view runs the analog blocks at about their own cost once `xtrtol`
restores the trtol that ngspice lowers for XSPICE devices (`doc/design_notes.md`).

The rows hold 127.5 ms of circuit with the events (`passband` 7 runs of 6.5 ms, `sequence` 3 of
14.9 ms, `range250` 6, 6 and 14 ms, `agreement` 3 of 3.75 ms) and 4.7 ms with the transistors
(`supply` 0.5 ms at tt, `powerup` 0.21 and 1.2 ms at three corners), and the planted fault of
`powerup_cm` runs `powerup` again at every corner. `make signoff` runs `signoff/kolvi.toml` with two
jobs a core (`SIGNOFF_JOBS`), because signoff starts runs in the order of the rows and the longest,
`sequence`, would otherwise start last. In the run above the rows took 21 minutes and the planted
faults 7 more. `.ci/run` took 30.2 minutes of wall time and 169 minutes of CPU (`/usr/bin/time`
around it), so CI stays under 180 minutes of CPU and a 2-core machine would finish in about 90
minutes. The aim of 30 minutes on 8 cores stands in `signoff/pending` while CI takes longer.

### The drawn OTA

`signoff/kolvi_ota.toml` holds the OTA alone to DRC (the kit's KLayout deck and Magic's full rules), LVS,
extraction and its gain row. In the run above:

| Figure | Value |
|---|---|
| ota_gain, extracted, tt / ss / ff | 92.19 / 91.13 / 92.39 dB |
| Area | 13,482 um2 (135.5 by 99.5 um) |
| Wiring capacitance | 926 fF |

![kolvi_ota layout](doc/kolvi_ota_layout.png)

The input pair is four 5/2 units a side in common centroid (ABBA over BAAB), the self-cascode sinks are
interdigitated with their cascodes in the row above, the PMOS loads are interdigitated, and the CMFB
and the Miller columns mirror about the pair's axis. Dummies close every row. `layout/plot_layout.py`
draws the picture from the built GDS (`make plots`).

### Records outside CI

These records are make targets, too long for CI, and each names its run.

| Record | Command | Run | Content |
|---|---|---|---|
| `doc/convergence.md` | `make convergence` | commit ffa5edf | `passband` and `sequence` at tt under CI's solver options and under reltol 1e-4: fc_error_db moved 0.0004 dB and each settling time at most 15.6 us (one clock period) |
| `doc/thd_transistors.md` | `make thd-transistors` | commit 2aca73a, logic as events | whole-filter THD at 1.2 Vpp and 200 Hz: -96.1, -83.8 and -93.3 dBc at tt, ss and ff, beside the model's -86.9, -91.1 and -105.7 dBc; `doc/model.md` sets the model's terms against it |
| `doc/mismatch.md` | `make mismatch` | commit ffa5edf, logic as events | 30 fixed-seed samples at tt of `ota_ac`, `startup` and `passband`: OTA gain 92.19 dB mean, 0.038 dB sigma; cutoff error 0.019 dB mean, 0.0035 dB sigma, 0.025 dB worst; output offset 3.47 mV sigma, 7.89 mV worst; pair headroom 0.362 V mean, 1.6 mV sigma; start-up 0 us in every sample |
| `doc/response.png` | `make response`, `make datasheet-plots` | commit ffa5edf, logic as events | the response to a sum of tones in both ranges at tt, on the model's lines |
| `doc/crossings.md` | `make crossings` | commit 27786b4, before the control logic was in the top | block benches at the five crossings of supply, temperature and passive corners that the sign-off corners leave out; no row was missed, and the least headroom across the input pair was 0.236 V at ss 1.62 V 0 C with low resistors and capacitors |
| CPU per ms of each view | `make cpu` | commit f447e44 | above |

The datasheet, `doc/datasheet.md`, collects these figures with the timing of reset, range changes and
`ready`, and the plots of the response, the output noise, the THD spectrum and the aliasing, drawn by
`model/plot_datasheet.py` and `model/plot_response.py` (`make datasheet-plots`) from the model's tt fit
of the clean-clone run and the sum-of-tones record.

Block figures, from `signoff sim` runs on 2026-12-25 at commit a53b9fc, schematic, at tt / ss / ff:

| Block | Figure | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| kolvi_bias | ibias, each output | 1.003 uA | 0.813 uA | 1.303 uA | startup |
| kolvi_bias | supply current of the bias | 2.51 uA | 2.03 uA | 3.26 uA | startup |
| kolvi_clkgen | non-overlap gap | 16.3 ns | 22.5 ns | 12.3 ns | clkgen |
| kolvi_clkgen | lag of the delayed phases | 7.5 ns | 10.7 ns | 5.6 ns | clkgen |
| kolvi_clkgen | supply current at 64 kHz | 0.12 uA | 0.12 uA | 0.14 uA | clkgen |

Full-scale tone (`make full-scale`, 2026-12-25 at commit a53b9fc, before the control logic was in the
top, schematic, ss 1.62 V 0 C): 1.2 Vpp
differential at 490 Hz, peak excursion per side over the last two periods: integrator A 306.9 mV, output
(integrator B) 304.3 mV. At this frequency A runs 0.9% above the output, as the model predicts (1.9%);
over all frequencies the model puts A's peak gain at 0.992 of the output's peak gain, which
`tests/test_capacitors.py` checks in both ranges.

Capacitors (from `model/biquad.py`, 1 kHz range): C1 = C2 = 0.5 pF, C3 = 0.753 pF, C4 = 0.731 pF,
CA = 7.898 pF, CB = 5.243 pF; the 250 Hz range adds 22.26 pF to CA and 15.79 pF to CB.

## Commands

| Command | What it does |
|---|---|
| `make` | draws the OTA, runs the flow and builds the event view where they are missing or older than their sources, then runs every bench of the rows at the typical corner and prints their table, in `build/typical`; on a fresh clone at commit 646a2d1 it took 14.6 minutes on 8 cores and 57 minutes of CPU, with a 2-job record running beside it |
| `make check` | prints `signoff/pending`, draws the OTA, runs the control logic through the OpenROAD flow, builds the event view, runs `signoff run` on `signoff/kolvi_ota.toml` and `signoff/kolvi.toml`, and the tests; this is the test command |
| `make layout` | draws the OTA into `build/layout` with Magic |
| `make flow` | `kolvi_ctrl` through the stock OpenROAD flow (sky130hd) into `build/flow` |
| `make events` | compiles the event view of `kolvi_ctrl` (the flow's final netlist with the kit's cell models) with Icarus into `build/events` |
| `make convergence` | `passband` and `sequence` at tt under CI's solver options and tight ones, written to `doc/convergence.md` |
| `make cpu` | CPU per ms of circuit of a 0.5 ms run with each view of the logic |
| `make full-scale` | the full-scale 490 Hz tone at ss 1.62 V 0 C, with both integrators' peak swing |
| `make response` | the whole filter's response to a sum of tones in both ranges at tt, the transistor points of the response plot |
| `make thd-transistors` | the whole filter's THD at 200 Hz and 1.2 Vpp at tt, ss and ff beside the model's, written to `doc/thd_transistors.md` |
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
| `benches/` | ngspice decks and the scripts that read them: `figures.py` for the whole-filter decks, `logic.py` and `flow.py` for the control logic, `range250.py` and `powerup.py` for the benches of runs side by side; the whole-filter fixture `kolvi_top.inc` with `solver.inc`, and the two views of the logic with their clocks, `logic_events.inc` and `logic_gates.inc` |
| `model/` | the Python model (`kolvi_model.py`, `run_model.py`, block decks in `model/decks/`), the agreement bench, `biquad.py`, which sizes the capacitors, `write_biquad.py`, which types out the biquad netlist, and `thd_terms.py`, which runs the model's distortion terms one at a time |
| `layout/` | `kolvi_ota.tcl`, the Magic script that draws the OTA from the kit's device generators, and `plot_layout.py` |
| `signoff/` | `kolvi.toml` (the whole filter) and `kolvi_ota.toml` (the drawn OTA alone), their locked limits, and the pending list |
| `records/` | configurations and scripts of the records kept outside CI: the summaries of crossings and mismatch, the convergence record and the CPU time of each view |
| `tests/` | pytest tests, the control logic's testbenches in `tests/logic/`, and the planted faults in `tests/faults/` |
| `doc/` | `datasheet.md`, `model.md`, `design_review.rst` (review cases and their cover), `design_notes.md` (failures met and their fixes), the records and the plots |
