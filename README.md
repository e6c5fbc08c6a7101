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

Every row simulates the OTA's extracted netlist (`layout/kolvi_ota.tcl`) and the control logic's
gate-level netlist from the OpenROAD flow (`spice/kolvi_ctrl.spice`). The other analog blocks are
simulated from their schematics, so signoff marks those rows "met on the schematic". Corners are tt
1.8 V 27 C, ss 1.62 V 0 C and ff 1.98 V 70 C, and mismatch rows ran 8 samples (start-up) or 4
(passband) at tt.

The figures come from `.ci/run` on a clean clone with an empty HOME and CI=true on 2026-12-26 at
commit 03c2506 (run "CI 03c2506"). It took 97 minutes on 8 cores and ended green: SIGNOFF PASS for
`signoff/kolvi_ota.toml` and for `signoff/kolvi.toml` (22 of 22 rows, 5 of 5 planted faults caught) and
256 tests passed. The next commits read the tone of `passband`, `range250` and `agreement` over one
period instead of two, on the same waveforms up to the shorter stop time, and a clean-clone run at
commit 127614e (86 minutes) made them with trimmed clock edges: worst cutoff errors 0.063 dB (mismatch
sample 1), 0.028 dB (250 Hz) and agreement -0.020 dB. That run missed `ready_margin` (-15.6 us at ss),
because the trimmed edges moved the 250 Hz settling (`doc/design_notes.md`), and the edges of 03c2506
are back. No clean-clone run has been made at the last commit, whose benches are those of 03c2506 with
the one-period tone reading. At commit bd2f820 (benches as the last commit), `signoff sim
signoff/kolvi.toml passband agreement range250 --corner tt_1v80_27c --samples 0 -j 3` read 0.041 dB at
1 kHz (same DC gain and offset as run 03c2506, so the same waveform), 0.010 dB at 250 Hz and -0.001 dB
of agreement at tt.

| Row | Limit | Worst | Where | Run | Status |
|---|---|---|---|---|---|
| ota_gain | at least 60 dB | 91.13 dB | ss | CI 03c2506 | met |
| ota_pm | at least 55 deg | 77.6 deg | ff | CI 03c2506 | met |
| cm_pm | at least 55 deg | 83.7 deg | ff | CI 03c2506 | met |
| startup | at most 50 us | 0.575 us | ss | CI 03c2506 | met |
| startup_mismatch | at most 50 us | 0 us | 8 samples | CI 03c2506 | met |
| passband | -0.5 to 0.5 dB | 0.038 dB (0.016 to 0.038) | tt | CI 03c2506 | met |
| passband_tt | -0.5 to 0.5 dB | 0.038 dB | tt | CI 03c2506 | met |
| passband_mismatch | -0.5 to 0.5 dB | 0.054 dB (0.026 to 0.054) | sample 1 | CI 03c2506 | met |
| range250_tt | -0.5 to 0.5 dB | 0.009 dB | tt | CI 03c2506 | met |
| supply_current | at most 50 uA | 25.2 uA | tt | CI 03c2506 | met |
| powerup_cm | at most 50 mV | 3.7 mV | ff | CI 03c2506 | met |
| ready_margin | 0 to 1000 us | 109.4 us (109.4 to 703.1, 9 events) | tt, release | CI 03c2506 | met |
| thd | at most -66 dBc | -86.9 dBc | tt | CI 03c2506, model | met |
| thd_stretch | at most -72 dBc | -86.9 dBc | tt | CI 03c2506, model | met |
| dynamic_range | at least 68 dB at 70 C | 75.2 dB | ff | CI 03c2506, model | met |
| agreement | -0.3 to 0.3 dB | -0.019 dB (-0.019 to 0.018) | ff | CI 03c2506 | met |
| logic_bench | 0 failures | 0 | | CI 03c2506 | met |
| logic_reset | 0 unknown outputs | 0 | | CI 03c2506 | met |
| logic_setup_slow, logic_setup_fast | at least 0 ns | 15,618.8 and 15,623.3 ns | | CI 03c2506 | met |
| logic_hold_slow, logic_hold_fast | at least 0 ns | 0.795 and 0.104 ns | | CI 03c2506 | met |
| logic_route | 0 violations | 0 | | CI 03c2506 | met |
| output_offset (stretch) | no limit | sigma 3.43 mV over 4 samples (2.1, -6.0, -3.6, -3.5 mV) | | CI 03c2506 | measured |

The `ready_margin` values of 03c2506 by corner and event (release, change to 250 Hz, change back with
the step): tt 109.4, 453.1, 437.5 us; ss 453.1, 531.3, 453.1 us; ff 281.3, 703.1, 437.5 us.

The planted faults all failed their rows in both clean-clone runs: a cut start-up leg (`startup`), a
reset that shorts CA and CB (`powerup_cm`), the lower row of the input pair wired to vss in the layout
(`ota_gain`), the C4 length slip (`dynamic_range`, the model) and the range request taken from the first
synchroniser flop (`logic_bench`), and in `signoff/kolvi_ota.toml` the input pair's lower row on vss and
the sink cascodes' gates on the ibias track (LVS). `signoff/pending` lists what is open: the CI time.

### CPU time

The control logic's 111 kit cells hold 1,356 transistors, against 372 in the analog blocks, and ngspice
evaluates each at every Newton iteration. A 0.5 ms `supply` run at tt takes 100 s of CPU
(`/usr/bin/time` around `signoff sim signoff/kolvi.toml supply --corner tt_1v80_27c --samples 0 -j 1`
at commit 075a2be, whose clock edges the benches use), about 200 s for each ms of circuit against 27 s
before the logic was added. Device bypass takes 30% off that, and the clock edges
written out as breakpoints, which the flops need (`doc/design_notes.md`), add time points against
plain edges. The whole-filter benches of the rows hold about 118 ms of circuit (`passband` 7 runs of
5.5 ms, `sequence` 3 of 14.9 ms, `range250` 6, 6 and 10 ms, `agreement` 3 of 2.75 ms, `powerup` 3 of
1.4 ms). signoff queues the runs in the order of the rows, which would start the `sequence` runs only
when the `passband` runs end, so `make signoff` runs `signoff/kolvi.toml` with two jobs a core
(`SIGNOFF_JOBS`) and the longest runs share the cores from the start. Each whole-filter ngspice run
holds about 1.1 GB, so the 17 that run at once take about 19 GB. With 16 runs sharing 8 cores a run
takes about 285 s of CPU per ms of circuit. `.ci/run` took 97 minutes at commit 03c2506 and 86 minutes
at commit 127614e (shorter tone readings and trimmed clock edges, since undone), against the aim of 30
minutes, which stands open in `signoff/pending`.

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

`doc/crossings.md` holds the block benches at the five crossings of supply, temperature and passive
corners that the sign-off corners leave out (`make crossings`, at commit 27786b4, extracted OTA). No
row was missed. The least headroom across the input pair was 0.236 V (first-stage output less tail) at
ss 1.62 V 0 C with low resistors and capacitors. `doc/mismatch.md` holds 30 fixed-seed mismatch samples
at tt of `ota_ac`, `startup` and `passband` (`make mismatch`, same commit): OTA gain 92.19 dB mean,
0.038 dB sigma; cutoff error 0.018 dB mean, 0.0035 dB sigma, 0.025 dB worst; output offset 3.1 mV sigma,
8.2 mV worst; pair headroom 0.362 V mean, 1.6 mV sigma. The start-up figure read 0 us in every sample,
because the bias is already within 5% of its final current when the supply settles.

The datasheet, `doc/datasheet.md`, collects these figures with the timing of reset, range changes and
`ready`, and the plots of the response, the output noise, the THD spectrum and the aliasing, drawn by
`model/plot_datasheet.py` and `model/plot_response.py` (`make datasheet-plots`) from the model's tt fit
of the stopped CI run and the sum-of-tones record (`make response`).

Block figures, from `signoff sim` runs on 2026-12-25 at commit a53b9fc, schematic, at tt / ss / ff:

| Block | Figure | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| kolvi_bias | ibias, each output | 1.003 uA | 0.813 uA | 1.303 uA | startup |
| kolvi_bias | supply current of the bias | 2.51 uA | 2.03 uA | 3.26 uA | startup |
| kolvi_clkgen | non-overlap gap | 16.3 ns | 22.5 ns | 12.3 ns | clkgen |
| kolvi_clkgen | lag of the delayed phases | 7.5 ns | 10.7 ns | 5.6 ns | clkgen |
| kolvi_clkgen | supply current at 64 kHz | 0.12 uA | 0.12 uA | 0.14 uA | clkgen |

Full-scale tone (`make full-scale`, 2026-12-25 at commit a53b9fc, schematic, ss 1.62 V 0 C): 1.2 Vpp
differential at 490 Hz, peak excursion per side over the last two periods: integrator A 306.9 mV, output
(integrator B) 304.3 mV. At this frequency A runs 0.9% above the output, as the model predicts (1.9%);
over all frequencies the model puts A's peak gain at 0.992 of the output's peak gain, which
`tests/test_capacitors.py` checks in both ranges.

Capacitors (from `model/biquad.py`, 1 kHz range): C1 = C2 = 0.5 pF, C3 = 0.753 pF, C4 = 0.731 pF,
CA = 7.898 pF, CB = 5.243 pF; the 250 Hz range adds 22.26 pF to CA and 15.79 pF to CB.

CPU time at tt, one ngspice thread, measured with `/usr/bin/time` around `signoff sim signoff/kolvi.toml
BENCH --corner tt_1v80_27c --samples 0 -j 1` on 2026-12-25 at commit 0083bf4: `passband` 176 s
for 6.5 ms of circuit time (27 s/ms), `range250` 709 s for 26 ms (27 s/ms), inside the plan's budget of
40 s of CPU for each millisecond. The whole `signoff run -j 8` took 16 minutes.

## Commands

| Command | What it does |
|---|---|
| `make` | the benches at the typical corner and their table, in `build/typical` |
| `make check` | prints `signoff/pending`, draws the OTA, runs the control logic through the OpenROAD flow, runs `signoff run` on `signoff/kolvi_ota.toml` and `signoff/kolvi.toml`, and the tests; this is the test command |
| `make layout` | draws the OTA into `build/layout` with Magic |
| `make flow` | `kolvi_ctrl` through the stock OpenROAD flow (sky130hd) into `build/flow` |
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
packages of `requirements.txt` in `build/venv` and runs `make check`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: the leaves `kolvi_ota`, `kolvi_switch`, `kolvi_switch_wide`, `kolvi_bias`, `kolvi_vcm`, `kolvi_clkgen`, `kolvi_prefilter`, the parents `kolvi_biquad` and `kolvi`, and `kolvi_ctrl`, the control logic's gate-level netlist typed out by `flow/write_spice.py` |
| `rtl/` | `kolvi_ctrl.sv`, the control logic, and `ready_counts.py`, which sizes its ready counts from the model's settling |
| `flow/` | configuration, constraints and script of the OpenROAD flow, and the SPICE writer of its netlist |
| `benches/` | ngspice decks and the scripts that read them: `figures.py` for the whole-filter decks, `logic.py` and `flow.py` for the control logic, `range250.py` for the 250 Hz range's three runs |
| `model/` | the Python model (`kolvi_model.py`, `run_model.py`, block decks in `model/decks/`), the agreement bench, `biquad.py`, which sizes the capacitors, and `write_biquad.py`, which types out the biquad netlist |
| `layout/` | `kolvi_ota.tcl`, the Magic script that draws the OTA from the kit's device generators, and `plot_layout.py` |
| `signoff/` | `kolvi.toml` (the whole filter) and `kolvi_ota.toml` (the drawn OTA alone), their locked limits, and the pending list |
| `records/` | configurations and the summary script of the records kept outside CI |
| `tests/` | pytest tests, the control logic's testbenches in `tests/logic/`, and the planted faults in `tests/faults/` |
| `doc/` | `datasheet.md`, `model.md`, `design_review.rst` (review cases and their cover), `design_notes.md` (failures met and their fixes), the records and the plots |
