# Mismatch spread

The OTA's open-loop bench, the bias start-up and the whole-filter passband were run over 30 fixed-seed mismatch samples at tt_1v80_27c. Each value below is one sample's own, as signoff wrote it to values.csv, and the statistics are taken over the samples (sigma with n - 1). The record is kept outside CI and is not a sign-off.

Run: `make mismatch SAMPLES=30` on 2026-12-26 at commit ffa5edf (work tree clean), as

```
signoff sim records/mismatch.toml ota_ac startup passband --corner tt_1v80_27c --samples 30 -j 2 --out build/mismatch/runs
```

Samples 1 to 30 are signoff's fixed draws (its default seed). The nominal column is the run without mismatch that signoff makes beside them.

## Spread

| Figure | Unit | Nominal | Mean | Sigma | Least | Greatest | Worst | Worst sample | Worst is |
|---|---|---|---|---|---|---|---|---|---|
| ota_ac.gain_db | dB | 92.185 | 92.194 | 0.037806 | 92.115 | 92.276 | 92.115 | 27 | least |
| passband.fc_error_db | dB | 0.018841 | 0.018857 | 0.0034524 | 0.011673 | 0.025134 | 0.025134 | 13 | largest magnitude |
| passband.offset_mv | mV | 0.00021312 | -0.46712 | 3.4738 | -5.4852 | 7.8869 | 7.8869 | 29 | largest magnitude |
| startup.settle_us | us | 0 | 0 | 0 | 0 | 0 | 0 | 1 | greatest |
| ota_ac.tail_v | V | 0.41068 | 0.41097 | 0.00077741 | 0.40929 | 0.41251 | 0.40929 | 2 | least |
| ota_ac.first_v | V | 0.77229 | 0.77255 | 0.0017851 | 0.76951 | 0.77611 | 0.76951 | 23 | least |
| headroom across the input pair (first_v - tail_v) | V | 0.36161 | 0.36158 | 0.0016034 | 0.35819 | 0.36472 | 0.35819 | 18 | least |

## Samples

| Sample | gain_db | fc_error_db | offset_mv | settle_us | tail_v | first_v | headroom |
|---|---|---|---|---|---|---|---|
| 1 | 92.118 | 0.016682 | -4.0691 | 0 | 0.41104 | 0.77151 | 0.36047 |
| 2 | 92.162 | 0.023094 | 2.1635 | 0 | 0.40929 | 0.77087 | 0.36157 |
| 3 | 92.195 | 0.019337 | -1.2198 | 0 | 0.41121 | 0.77154 | 0.36034 |
| 4 | 92.244 | 0.023241 | 5.8598 | 0 | 0.41059 | 0.77418 | 0.36359 |
| 5 | 92.272 | 0.015781 | -0.74783 | 0 | 0.41226 | 0.776 | 0.36374 |
| 6 | 92.199 | 0.02324 | 0.73802 | 0 | 0.41077 | 0.77472 | 0.36395 |
| 7 | 92.234 | 0.015849 | -5.4007 | 0 | 0.41006 | 0.77478 | 0.36472 |
| 8 | 92.235 | 0.022777 | 0.88574 | 0 | 0.41126 | 0.77182 | 0.36056 |
| 9 | 92.211 | 0.019942 | -4.6353 | 0 | 0.41005 | 0.77137 | 0.36132 |
| 10 | 92.181 | 0.016687 | -4.3044 | 0 | 0.41125 | 0.77235 | 0.3611 |
| 11 | 92.19 | 0.011673 | -3.7159 | 0 | 0.41104 | 0.7722 | 0.36116 |
| 12 | 92.214 | 0.020275 | -4.0455 | 0 | 0.41024 | 0.77177 | 0.36153 |
| 13 | 92.213 | 0.025134 | 0.35208 | 0 | 0.41211 | 0.77563 | 0.36352 |
| 14 | 92.157 | 0.013286 | 0.41688 | 0 | 0.41088 | 0.77078 | 0.3599 |
| 15 | 92.177 | 0.020799 | 0.63702 | 0 | 0.41062 | 0.77397 | 0.36335 |
| 16 | 92.184 | 0.020099 | 4.6584 | 0 | 0.41186 | 0.77269 | 0.36084 |
| 17 | 92.206 | 0.015186 | -1.1037 | 0 | 0.41115 | 0.77178 | 0.36063 |
| 18 | 92.187 | 0.020865 | 0.88182 | 0 | 0.41251 | 0.7707 | 0.35819 |
| 19 | 92.215 | 0.02128 | 3.287 | 0 | 0.41134 | 0.77153 | 0.36019 |
| 20 | 92.152 | 0.02037 | 2.2227 | 0 | 0.41089 | 0.77301 | 0.36212 |
| 21 | 92.186 | 0.019542 | -2.2441 | 0 | 0.41081 | 0.77046 | 0.35965 |
| 22 | 92.161 | 0.018866 | -5.4852 | 0 | 0.41051 | 0.77284 | 0.36233 |
| 23 | 92.164 | 0.015144 | -1.1372 | 0 | 0.40964 | 0.76951 | 0.35987 |
| 24 | 92.197 | 0.016487 | -2.9787 | 0 | 0.41174 | 0.77347 | 0.36173 |
| 25 | 92.157 | 0.014502 | -2.2129 | 0 | 0.41018 | 0.77036 | 0.36017 |
| 26 | 92.19 | 0.016072 | 0.27764 | 0 | 0.41072 | 0.77193 | 0.36121 |
| 27 | 92.115 | 0.023984 | -3.2698 | 0 | 0.41206 | 0.77397 | 0.36191 |
| 28 | 92.276 | 0.019921 | -2.8723 | 0 | 0.41083 | 0.77411 | 0.36328 |
| 29 | 92.225 | 0.015221 | 7.8869 | 0 | 0.41188 | 0.77611 | 0.36423 |
| 30 | 92.191 | 0.020367 | 5.1613 | 0 | 0.41037 | 0.77061 | 0.36023 |

## Rows

The rows that signoff judged in the same run, in its own words.

| Row | Status | Value |
|---|---|---|
| ota_gain | met | 92.18501 dB (at least 60) at tt_1v80_27c |
| startup | met on the schematic | 0 us (at most 50) at tt_1v80_27c |
| startup_mismatch | met on the schematic | 0 us (at most 50) at tt_1v80_27c sample 1; 30 values from 0 to 0 |
| passband | met on the schematic | 0.0188413 dB (at least -0.5, at most 0.5) at tt_1v80_27c |
| passband_tt | met on the schematic | 0.0188413 dB (at least -0.5, at most 0.5) at tt_1v80_27c |
| passband_mismatch | met on the schematic | 0.025134 dB (at least -0.5, at most 0.5) at tt_1v80_27c sample 13; 30 values from 0.011673 to 0.025134 |
| output_offset | measured on the schematic | 3.47382 mV (no limit) at tt_1v80_27c, sigma of 30 samples |
| gain_samples | measured | 92.11796 dB (no limit) at tt_1v80_27c sample 1; 30 values from 92.115 to 92.276 |
| tail_samples | measured | 0.4110429 V (no limit) at tt_1v80_27c sample 1; 30 values from 0.40929 to 0.41251 |
| first_samples | measured | 0.7715092 V (no limit) at tt_1v80_27c sample 1; 30 values from 0.76951 to 0.77611 |
| offset_samples | measured on the schematic | -4.06908 mV (no limit) at tt_1v80_27c sample 1; 30 values from -5.4852 to 7.8869 |

## Failed and void samples

None. Every sample gave every figure.
