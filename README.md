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
rst_n, range_sel ──► kit buffers ──► range, int_rst (kolvi_ctrl later)
kolvi_bias ──► ibias_a, ibias_b        kolvi_vcm ──► vcm
```

## Results

Every figure below is from the schematic: no block is drawn yet, so the rows whose description says
"extracted" ran on the schematic OTA. The rows are the specification's, run by `signoff run
signoff/kolvi.toml -j 8` on 2026-12-25 at commit a53b9fc (verdict SIGNOFF OPEN, 16 minutes), and again by
`.ci/run` on a clean clone at commit 46a8e0a, with ngspice on one thread a run, which gave the same
figures (SIGNOFF OPEN, 15 minutes for the rows and faults). Corners are tt 1.8 V 27 C, ss 1.62 V 0 C and
ff 1.98 V 70 C; mismatch rows ran 8 samples (start-up) or 4 (passband) at tt.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| ota_gain | at least 60 dB | 89.34 dB | ss | met on the schematic |
| ota_pm | at least 55 deg | 77.6 deg | ff | met on the schematic |
| cm_pm | at least 55 deg | 84.1 deg | ff | met on the schematic |
| startup | at most 50 us | 0.575 us | ss | met on the schematic |
| startup_mismatch | at most 50 us | 0 us | 8 samples | met on the schematic |
| passband | -0.5 to 0.5 dB | 0.035 dB | ss | met on the schematic |
| passband_tt | -0.5 to 0.5 dB | 0.019 dB | tt | met on the schematic |
| passband_mismatch | -0.5 to 0.5 dB | 0.029 dB | 4 samples | met on the schematic |
| range250_tt | -0.5 to 0.5 dB | 0.021 dB | tt | met on the schematic |
| supply_current | at most 50 uA | 25.2 uA | tt | met on the schematic |
| powerup_cm | at most 50 mV | 3.3 mV | tt | met on the schematic |
| output_offset (stretch) | no limit | 3.8 mV sigma | 4 samples | measured |
| ready_margin, thd, thd_stretch, dynamic_range, agreement | | | | not measured: control logic and model not built |
| logic_bench, logic_reset, logic_setup/hold slow and fast, logic_route | | | | not measured: control logic not built |

The planted faults of `tests/faults/` (a cut start-up leg, and a reset that shorts CA and CB) were both
caught by the same run. `signoff/pending` lists every open row and part with its reason.

![Response at tt](doc/response.png)

`doc/response.png` is made by `model/plot_response.py` (`make plots`) from the model's response and the
two cutoff rows at tt of the run above.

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
| `make check` | prints `signoff/pending`, runs `signoff run signoff/kolvi.toml` and the tests; this is the test command |
| `make full-scale` | the full-scale 490 Hz tone at ss 1.62 V 0 C, with both integrators' peak swing |

The project needs `signoff`, the machine's sign-off command, besides ngspice and the SKY130 PDK in
`$PDK_ROOT`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, `signoff/pending`, which `make check` prints first.
`.ci/run` installs the Python packages of `requirements.txt` in `build/venv` and runs `make check`.

## Files

| Folder | Contents |
|---|---|
| `spice/` | one subcircuit a file: the leaves `kolvi_ota`, `kolvi_switch`, `kolvi_switch_wide`, `kolvi_bias`, `kolvi_vcm`, `kolvi_clkgen`, `kolvi_prefilter`, and the parents `kolvi_biquad` and `kolvi` |
| `benches/` | ngspice decks, and `figures.py`, which reads the waveforms of the whole-filter decks |
| `model/` | `biquad.py`, the discrete-time transfer function that sizes the capacitors, and `write_biquad.py`, which types out the biquad netlist from it |
| `signoff/` | `kolvi.toml`, the locked `kolvi.limits.toml` and the pending list |
| `tests/` | pytest tests, and the planted faults in `tests/faults/` |
| `doc/` | `design_review.rst` (review cases and their cover) and `design_notes.md` (failures met and their fixes) |
