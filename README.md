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

RESULTS_TABLE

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
