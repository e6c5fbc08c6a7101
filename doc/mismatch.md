# Mismatch spread

The OTA's open-loop bench, the bias start-up and the whole-filter passband were run over 30 fixed-seed mismatch samples at tt_1v80_27c. Each value below is one sample's own, as signoff wrote it to values.csv, and the statistics are taken over the samples (sigma with n - 1). The record is kept outside CI and is not a sign-off.

Run: `make mismatch SAMPLES=30` on 2026-12-25 at commit 27786b4 (work tree clean), as

```
signoff sim records/mismatch.toml ota_ac startup passband --corner tt_1v80_27c --samples 30 -j 3 --out build/mismatch/runs
```

Samples 1 to 30 are signoff's fixed draws (its default seed). The nominal column is the run without mismatch that signoff makes beside them.

## Spread

| Figure | Unit | Nominal | Mean | Sigma | Least | Greatest | Worst | Worst sample | Worst is |
|---|---|---|---|---|---|---|---|---|---|
| ota_ac.gain_db | dB | 92.185 | 92.194 | 0.037806 | 92.115 | 92.276 | 92.115 | 27 | least |
| passband.fc_error_db | dB | 0.018842 | 0.018162 | 0.0034779 | 0.0080775 | 0.025095 | 0.025095 | 20 | largest magnitude |
| passband.offset_mv | mV | 0.00020951 | -0.6757 | 3.1452 | -8.2147 | 7.6683 | -8.2147 | 28 | largest magnitude |
| startup.settle_us | us | 0 | 0 | 0 | 0 | 0 | 0 | 1 | greatest |
| ota_ac.tail_v | V | 0.41068 | 0.41097 | 0.00077741 | 0.40929 | 0.41251 | 0.40929 | 2 | least |
| ota_ac.first_v | V | 0.77229 | 0.77255 | 0.0017851 | 0.76951 | 0.77611 | 0.76951 | 23 | least |
| headroom across the input pair (first_v - tail_v) | V | 0.36161 | 0.36158 | 0.0016034 | 0.35819 | 0.36472 | 0.35819 | 18 | least |

## Samples

| Sample | gain_db | fc_error_db | offset_mv | settle_us | tail_v | first_v | headroom |
|---|---|---|---|---|---|---|---|
| 1 | 92.118 | 0.017368 | -3.3502 | 0 | 0.41104 | 0.77151 | 0.36047 |
| 2 | 92.162 | 0.013031 | -4.3566 | 0 | 0.40929 | 0.77087 | 0.36157 |
| 3 | 92.195 | 0.016245 | 1.3478 | 0 | 0.41121 | 0.77154 | 0.36034 |
| 4 | 92.244 | 0.019359 | 0.075295 | 0 | 0.41059 | 0.77418 | 0.36359 |
| 5 | 92.272 | 0.014534 | -3.3129 | 0 | 0.41226 | 0.776 | 0.36374 |
| 6 | 92.199 | 0.017405 | -2.9371 | 0 | 0.41077 | 0.77472 | 0.36395 |
| 7 | 92.234 | 0.015931 | -1.6472 | 0 | 0.41006 | 0.77478 | 0.36472 |
| 8 | 92.235 | 0.014254 | -4.4985 | 0 | 0.41126 | 0.77182 | 0.36056 |
| 9 | 92.211 | 0.018259 | 1.5026 | 0 | 0.41005 | 0.77137 | 0.36132 |
| 10 | 92.181 | 0.021015 | -2.4891 | 0 | 0.41125 | 0.77235 | 0.3611 |
| 11 | 92.19 | 0.019404 | -0.60661 | 0 | 0.41104 | 0.7722 | 0.36116 |
| 12 | 92.214 | 0.015993 | -3.9376 | 0 | 0.41024 | 0.77177 | 0.36153 |
| 13 | 92.213 | 0.018431 | 3.2379 | 0 | 0.41211 | 0.77563 | 0.36352 |
| 14 | 92.157 | 0.019334 | 3.4275 | 0 | 0.41088 | 0.77078 | 0.3599 |
| 15 | 92.177 | 0.01848 | 0.20938 | 0 | 0.41062 | 0.77397 | 0.36335 |
| 16 | 92.184 | 0.024007 | 1.0508 | 0 | 0.41186 | 0.77269 | 0.36084 |
| 17 | 92.206 | 0.020238 | -1.172 | 0 | 0.41115 | 0.77178 | 0.36063 |
| 18 | 92.187 | 0.019605 | 1.7067 | 0 | 0.41251 | 0.7707 | 0.35819 |
| 19 | 92.215 | 0.018442 | 1.6856 | 0 | 0.41134 | 0.77153 | 0.36019 |
| 20 | 92.152 | 0.025095 | 7.6683 | 0 | 0.41089 | 0.77301 | 0.36212 |
| 21 | 92.186 | 0.015944 | -2.4939 | 0 | 0.41081 | 0.77046 | 0.35965 |
| 22 | 92.161 | 0.01483 | -2.7339 | 0 | 0.41051 | 0.77284 | 0.36233 |
| 23 | 92.164 | 0.021502 | 2.6256 | 0 | 0.40964 | 0.76951 | 0.35987 |
| 24 | 92.197 | 0.015603 | 2.1102 | 0 | 0.41174 | 0.77347 | 0.36173 |
| 25 | 92.157 | 0.021396 | -2.3527 | 0 | 0.41018 | 0.77036 | 0.36017 |
| 26 | 92.19 | 0.02092 | -1.1779 | 0 | 0.41072 | 0.77193 | 0.36121 |
| 27 | 92.115 | 0.0080775 | -3.3398 | 0 | 0.41206 | 0.77397 | 0.36191 |
| 28 | 92.276 | 0.017324 | -8.2147 | 0 | 0.41083 | 0.77411 | 0.36328 |
| 29 | 92.225 | 0.019888 | 1.2433 | 0 | 0.41188 | 0.77611 | 0.36423 |
| 30 | 92.191 | 0.022951 | 0.45847 | 0 | 0.41037 | 0.77061 | 0.36023 |

## Rows

The rows that signoff judged in the same run, in its own words.

| Row | Status | Value |
|---|---|---|
| ota_gain | met | 92.18501 dB (at least 60) at tt_1v80_27c |
| startup | met on the schematic | 0 us (at most 50) at tt_1v80_27c |
| startup_mismatch | met on the schematic | 0 us (at most 50) at tt_1v80_27c sample 1; 30 values from 0 to 0 |
| passband | met on the schematic | 0.0188415 dB (at least -0.5, at most 0.5) at tt_1v80_27c |
| passband_tt | met on the schematic | 0.0188415 dB (at least -0.5, at most 0.5) at tt_1v80_27c |
| passband_mismatch | met on the schematic | 0.0250946 dB (at least -0.5, at most 0.5) at tt_1v80_27c sample 20; 30 values from 0.0080775 to 0.025095 |
| output_offset | measured on the schematic | 3.145177 mV (no limit) at tt_1v80_27c, sigma of 30 samples |
| gain_samples | measured | 92.11796 dB (no limit) at tt_1v80_27c sample 1; 30 values from 92.115 to 92.276 |
| tail_samples | measured | 0.4110429 V (no limit) at tt_1v80_27c sample 1; 30 values from 0.40929 to 0.41251 |
| first_samples | measured | 0.7715092 V (no limit) at tt_1v80_27c sample 1; 30 values from 0.76951 to 0.77611 |
| offset_samples | measured on the schematic | -3.3502 mV (no limit) at tt_1v80_27c sample 1; 30 values from -8.2147 to 7.6683 |

## Failed and void samples

None. Every sample gave every figure.
