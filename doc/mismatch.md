# Mismatch spread

The OTA's open-loop bench, the bias start-up and the whole-filter passband were run over 3 fixed-seed mismatch samples at tt_1v80_27c. Each value below is one sample's own, as signoff wrote it to values.csv, and the statistics are taken over the samples (sigma with n - 1). The record is kept outside CI and is not a sign-off.

**This is a trial of 3 samples, not the record.** It shows that the flow works; the record takes 30 (`make mismatch`).

Run: `make mismatch SAMPLES=3` on 2026-12-25 at commit 58510a9 (work tree clean), as

```
signoff sim records/mismatch.toml ota_ac startup passband --corner tt_1v80_27c --samples 3 -j 3 --out build/mismatch/runs
```

Samples 1 to 3 are signoff's fixed draws (its default seed). The nominal column is the run without mismatch that signoff makes beside them.

## Spread

| Figure | Unit | Nominal | Mean | Sigma | Least | Greatest | Worst | Worst sample | Worst is |
|---|---|---|---|---|---|---|---|---|---|
| ota_ac.gain_db | dB | 91.117 | 91.105 | 0.050478 | 91.055 | 91.156 | 91.055 | 2 | least |
| passband.fc_error_db | dB | 0.019452 | 0.020624 | 0.0074151 | 0.014906 | 0.029002 | 0.029002 | 3 | largest magnitude |
| passband.offset_mv | mV | 4.2018e-08 | -0.69318 | 5.4249 | -5.2401 | 5.3118 | 5.3118 | 3 | largest magnitude |
| startup.settle_us | us | 0 | 0 | 0 | 0 | 0 | 0 | 1 | greatest |
| ota_ac.tail_v | V | 0.41055 | 0.41077 | 0.0015658 | 0.409 | 0.41197 | 0.409 | 2 | least |
| ota_ac.first_v | V | 0.75844 | 0.7596 | 0.0016121 | 0.75809 | 0.7613 | 0.75809 | 1 | least |
| headroom across the input pair (first_v - tail_v) | V | 0.34789 | 0.34883 | 0.0018968 | 0.34673 | 0.35043 | 0.34673 | 1 | least |

## Samples

| Sample | gain_db | fc_error_db | offset_mv | settle_us | tail_v | first_v | headroom |
|---|---|---|---|---|---|---|---|
| 1 | 91.156 | 0.014906 | -5.2401 | 0 | 0.41135 | 0.75809 | 0.34673 |
| 2 | 91.055 | 0.017964 | -2.1513 | 0 | 0.409 | 0.75943 | 0.35043 |
| 3 | 91.105 | 0.029002 | 5.3118 | 0 | 0.41197 | 0.7613 | 0.34933 |

## Rows

The rows that signoff judged in the same run, in its own words.

| Row | Status | Value |
|---|---|---|
| ota_gain | met on the schematic | 91.11703 dB (at least 60) at tt_1v80_27c |
| startup | met on the schematic | 0 us (at most 50) at tt_1v80_27c |
| startup_mismatch | met on the schematic | 0 us (at most 50) at tt_1v80_27c sample 1; 3 values from 0 to 0 |
| passband | met on the schematic | 0.0194522 dB (at least -0.5, at most 0.5) at tt_1v80_27c |
| passband_tt | met on the schematic | 0.0194522 dB (at least -0.5, at most 0.5) at tt_1v80_27c |
| passband_mismatch | met on the schematic | 0.0290023 dB (at least -0.5, at most 0.5) at tt_1v80_27c sample 3; 3 values from 0.014906 to 0.029002 |
| output_offset | measured on the schematic | 5.42493 mV (no limit) at tt_1v80_27c, sigma of 3 samples |
| gain_samples | measured on the schematic | 91.15633 dB (no limit) at tt_1v80_27c sample 1; 3 values from 91.055 to 91.156 |
| tail_samples | measured on the schematic | 0.4113515 V (no limit) at tt_1v80_27c sample 1; 3 values from 0.409 to 0.41197 |
| first_samples | measured on the schematic | 0.7580852 V (no limit) at tt_1v80_27c sample 1; 3 values from 0.75809 to 0.7613 |
| offset_samples | measured on the schematic | -5.24007 mV (no limit) at tt_1v80_27c sample 1; 3 values from -5.2401 to 5.3118 |

## Failed and void samples

None. Every sample gave every figure.
