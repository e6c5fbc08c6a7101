# Corner crossings

The sign-off corners pair slow process with the low supply and cold, and fast process with the high supply and hot. This record runs each block's shortest bench at the other crossings that the specification's ranges allow (1.62 to 1.98 V, 0 to 70 C), through the same cells and views as `signoff/kolvi.toml`, which `records/crossings.toml` includes. It is kept outside CI and is not a sign-off. Limits are the rows of the locked `signoff/kolvi.limits.toml`, and every verdict is signoff's.

Run: `make crossings` on 2026-12-25 at commit 27786b4 (work tree clean), as these commands:

```
signoff sim records/crossings.toml startup clkgen ota_ac ota_loop powerup passband --corner ss_1v62_0c_rclow --samples 0 -j 3 --out build/crossings/ss_1v62_0c_rclow
signoff sim records/crossings.toml startup clkgen ota_ac ota_loop powerup passband --corner ff_1v62_70c --samples 0 -j 3 --out build/crossings/ff_1v62_70c
signoff sim records/crossings.toml startup clkgen ota_ac ota_loop powerup --corner ff_1v98_70c_rchigh --samples 0 -j 3 --out build/crossings/ff_1v98_70c_rchigh
signoff sim records/crossings.toml startup clkgen ota_ac ota_loop powerup --corner ss_1v62_70c --samples 0 -j 3 --out build/crossings/ss_1v62_70c
signoff sim records/crossings.toml startup clkgen ota_ac ota_loop powerup --corner ff_1v98_0c --samples 0 -j 3 --out build/crossings/ff_1v98_0c
```

Views simulated, from signoff's last line: Schematic of kolvi_bias, sky130_fd_sc_hd__buf_1, kolvi_clkgen, kolvi_switch_wide, kolvi_switch and 4 more.

## Crossings

| Crossing | Process | Supply | Temperature | Resistors and capacitors | Benches |
|---|---|---|---|---|---|
| ss_1v62_0c_rclow | ss | 1.62 V | 0 C | low | startup, clkgen, ota_ac, ota_loop, powerup, passband |
| ff_1v62_70c | ff | 1.62 V | 70 C | typical | startup, clkgen, ota_ac, ota_loop, powerup, passband |
| ff_1v98_70c_rchigh | ff | 1.98 V | 70 C | high | startup, clkgen, ota_ac, ota_loop, powerup |
| ss_1v62_70c | ss | 1.62 V | 70 C | typical | startup, clkgen, ota_ac, ota_loop, powerup |
| ff_1v98_0c | ff | 1.98 V | 0 C | typical | startup, clkgen, ota_ac, ota_loop, powerup |

## Figures

Each value is as signoff printed it. A figure that a row judges is marked where signoff found the row missed, or could not judge it.

| Figure | Row and limit | ss_1v62_0c_rclow | ff_1v62_70c | ff_1v98_70c_rchigh | ss_1v62_70c | ff_1v98_0c |
|---|---|---|---|---|---|---|
| startup.settle_us | startup: at most 50 us | 0.325 | 0 | 0 | 0 | 0 |
| startup.ibias_ua |  | 1.0921 | 1.0611 | 0.97117 | 1.1286 | 0.92082 |
| startup.idd_bias_ua |  | 2.7312 | 2.6528 | 2.4277 | 2.8221 | 2.3022 |
| clkgen.fall_off1 |  | 2.5446e-05 | 2.5447e-05 | 2.5448e-05 | 2.5448e-05 | 2.5445e-05 |
| clkgen.fall_off2 |  | 2.5447e-05 | 2.5447e-05 | 2.5448e-05 | 2.5449e-05 | 2.5446e-05 |
| clkgen.fall_on1 |  | 2.5461e-05 | 2.5465e-05 | 2.5469e-05 | 2.5466e-05 | 2.5462e-05 |
| clkgen.fall_on2 |  | 2.5461e-05 | 2.5465e-05 | 2.5469e-05 | 2.5466e-05 | 2.5462e-05 |
| clkgen.fall_gap |  | 1.3355e-08 | 1.7539e-08 | 2.1052e-08 | 1.7691e-08 | 1.5583e-08 |
| clkgen.rise_off1 |  | 3.3258e-05 | 3.3259e-05 | 3.326e-05 | 3.326e-05 | 3.3258e-05 |
| clkgen.rise_off2 |  | 3.326e-05 | 3.326e-05 | 3.3261e-05 | 3.3261e-05 | 3.3259e-05 |
| clkgen.rise_on1 |  | 3.3273e-05 | 3.3278e-05 | 3.3282e-05 | 3.3279e-05 | 3.3274e-05 |
| clkgen.rise_on2 |  | 3.3273e-05 | 3.3278e-05 | 3.3282e-05 | 3.3279e-05 | 3.3274e-05 |
| clkgen.rise_gap |  | 1.3351e-08 | 1.7538e-08 | 2.1058e-08 | 1.7698e-08 | 1.5552e-08 |
| clkgen.gap_ns |  | 13.351 | 17.538 | 21.052 | 17.692 | 15.552 |
| clkgen.ph1_fall |  | 2.5439e-05 | 2.5439e-05 | 2.5438e-05 | 2.5439e-05 | 2.5438e-05 |
| clkgen.ph1d_fall |  | 2.5446e-05 | 2.5447e-05 | 2.5447e-05 | 2.5447e-05 | 2.5445e-05 |
| clkgen.ph2_fall |  | 3.3251e-05 | 3.3251e-05 | 3.3251e-05 | 3.3251e-05 | 3.3251e-05 |
| clkgen.ph2d_fall |  | 3.3258e-05 | 3.3259e-05 | 3.326e-05 | 3.326e-05 | 3.3258e-05 |
| clkgen.delay_ns |  | 6.7578 | 8.0525 | 9.0573 | 8.5317 | 6.8954 |
| clkgen.ph1b_rise |  | 2.5439e-05 | 2.5439e-05 | 2.5439e-05 | 2.5439e-05 | 2.5439e-05 |
| clkgen.ph1db_rise |  | 2.5446e-05 | 2.5447e-05 | 2.5448e-05 | 2.5448e-05 | 2.5445e-05 |
| clkgen.ph2b_rise |  | 3.3252e-05 | 3.3251e-05 | 3.3251e-05 | 3.3252e-05 | 3.3251e-05 |
| clkgen.ph2db_rise |  | 3.3259e-05 | 3.3259e-05 | 3.326e-05 | 3.326e-05 | 3.3258e-05 |
| clkgen.skew_ns |  | 0.58606 | 0.31243 | 0.25608 | 0.4429 | 0.27643 |
| clkgen.idd_avg |  | -1.0176e-07 | -1.1419e-07 | -1.6628e-07 | -1.1052e-07 | -1.4399e-07 |
| clkgen.idd_clk_ua |  | 0.10176 | 0.11419 | 0.16628 | 0.11052 | 0.14399 |
| ota_ac.idd_ua |  | 9.9942 | 10.003 | 10.015 | 9.9976 | 10.01 |
| ota_ac.out_cm |  | 0.80899 | 0.80811 | 0.98574 | 0.80861 | 0.98615 |
| ota_ac.tail_v |  | 0.29691 | 0.37805 | 0.53485 | 0.34229 | 0.48921 |
| ota_ac.first_v |  | 0.53288 | 0.67864 | 1.0389 | 0.65173 | 0.91957 |
| ota_ac.swing_p |  | 0.89997 | 0.89997 | 0.89998 | 0.89997 | 0.89998 |
| ota_ac.swing_n |  | -0.89997 | -0.89997 | -0.89998 | -0.89997 | -0.89998 |
| ota_ac.gain_db | ota_gain: at least 60 dB | 91.133 | 90.42 | 92.393 | 90.537 | 93.247 |
| ota_ac.gbw_hz |  | 1.0535e+06 | 8.2132e+05 | 7.6769e+05 | 8.0412e+05 | 1.0034e+06 |
| ota_ac.phase_at_gbw |  | -99.224 | -95.949 | -90.455 | -98.594 | -90.367 |
| ota_ac.flatness |  | 3.4827e-06 | 4.5096e-06 | 2.912e-06 | 4.0644e-06 | 2.5825e-06 |
| ota_ac.gain_swing_db |  | 88.145 | 86.845 | 90.011 | 87.148 | 90.937 |
| ota_loop.pm_dm_a1_1k |  | 94.511 | 98.224 | 104.82 | 95.562 | 104.36 |
| ota_loop.pm_dm_a1_250 |  | 94.138 | 98.021 | 104.77 | 95.274 | 104.29 |
| ota_loop.pm_dm_a2_1k |  | 94.403 | 96.494 | 102.15 | 94.671 | 101.84 |
| ota_loop.pm_dm_a2_250 |  | 92.082 | 95.684 | 102.1 | 92.971 | 101.73 |
| ota_loop.pm_dm_b1_1k |  | 82.138 | 84.459 | 89.857 | 82.48 | 89.77 |
| ota_loop.pm_dm_b1_250 |  | 81.483 | 83.99 | 89.566 | 81.937 | 89.439 |
| ota_loop.pm_dm_b2_1k |  | 87.058 | 86.263 | 90.501 | 85.979 | 90.48 |
| ota_loop.pm_dm_b2_250 |  | 81.873 | 83.199 | 88.439 | 81.659 | 88.364 |
| ota_loop.pm_deg | ota_pm: at least 55 deg | 81.483 | 83.199 | 88.439 | 81.659 | 88.364 |
| ota_loop.ugf_mhz |  | 0.79876 | 0.61921 | 0.57307 | 0.60923 | 0.74577 |
| ota_loop.pm_cm_a1_1k |  | 88.899 | 90.646 | 92.736 | 89.635 | 92.286 |
| ota_loop.pm_cm_a1_250 |  | 88.835 | 90.568 | 92.666 | 89.564 | 92.211 |
| ota_loop.pm_cm_a2_1k |  | 88.529 | 90.259 | 92.333 | 89.263 | 91.911 |
| ota_loop.pm_cm_a2_250 |  | 88.295 | 90 | 92.086 | 89.015 | 91.666 |
| ota_loop.pm_cm_b1_1k |  | 85.015 | 86.358 | 88.414 | 85.535 | 88.164 |
| ota_loop.pm_cm_b1_250 |  | 84.949 | 86.281 | 88.345 | 85.464 | 88.089 |
| ota_loop.pm_cm_b2_1k |  | 85.043 | 86.391 | 88.431 | 85.577 | 88.186 |
| ota_loop.pm_cm_b2_250 |  | 84.566 | 85.852 | 87.903 | 85.063 | 87.672 |
| ota_loop.cm_pm_deg | cm_pm: at least 55 deg | 84.566 | 85.852 | 87.903 | 85.063 | 87.672 |
| powerup.cm_error_mv | powerup_cm: at most 50 mV | 1.9324 | 2.2237 | 4.0899 | 1.1592 | 3.9762 |
| passband.dc_gain |  | -0.99187 | -0.98861 | not run | not run | not run |
| passband.tone_gain |  | 0.70244 | 0.70102 | not run | not run | not run |
| passband.fc_error_db | passband, passband_tt: -0.5 to 0.5 dB | 0.0031506 | 0.014052 | not run | not run | not run |
| passband.offset_mv |  | 0.00010806 | 0.00021846 | not run | not run | not run |

## Misses and failures

None. Every bench ran at every crossing and every row was met.
