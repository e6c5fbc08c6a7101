# Corner crossings

The sign-off corners pair slow process with the low supply and cold, and fast process with the high supply and hot. This record runs each block's shortest bench at the other crossings that the specification's ranges allow (1.62 to 1.98 V, 0 to 70 C), through the same cells and views as `signoff/kolvi.toml`, which `records/crossings.toml` includes. It is kept outside CI and is not a sign-off. Limits are the rows of the locked `signoff/kolvi.limits.toml`, and every verdict is signoff's.

Run: `make crossings` on 2026-12-25 at commit 58510a9 (work tree clean), as these commands:

```
signoff sim records/crossings.toml startup clkgen ota_ac ota_loop powerup passband --corner ss_1v62_0c_rclow --samples 0 -j 3 --out build/crossings/ss_1v62_0c_rclow
signoff sim records/crossings.toml startup clkgen ota_ac ota_loop powerup passband --corner ff_1v62_70c --samples 0 -j 3 --out build/crossings/ff_1v62_70c
signoff sim records/crossings.toml startup clkgen ota_ac ota_loop powerup --corner ff_1v98_70c_rchigh --samples 0 -j 3 --out build/crossings/ff_1v98_70c_rchigh
signoff sim records/crossings.toml startup clkgen ota_ac ota_loop powerup --corner ss_1v62_70c --samples 0 -j 3 --out build/crossings/ss_1v62_70c
signoff sim records/crossings.toml startup clkgen ota_ac ota_loop powerup --corner ff_1v98_0c --samples 0 -j 3 --out build/crossings/ff_1v98_0c
```

Views simulated, from signoff's last line: Schematic of kolvi_bias, sky130_fd_sc_hd__buf_1, kolvi_clkgen, kolvi_ota, kolvi_switch_wide and 5 more.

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
| ota_ac.idd_ua |  | 9.994 | 10.003 | 10.015 | 9.9975 | 10.01 |
| ota_ac.out_cm |  | 0.80898 | 0.80809 | 0.98572 | 0.80859 | 0.98613 |
| ota_ac.tail_v |  | 0.29678 | 0.37791 | 0.53473 | 0.34217 | 0.48909 |
| ota_ac.first_v |  | 0.51978 | 0.66393 | 1.0243 | 0.63824 | 0.90544 |
| ota_ac.swing_p |  | 0.89997 | 0.89997 | 0.89997 | 0.89997 | 0.89998 |
| ota_ac.swing_n |  | -0.89997 | -0.89997 | -0.89997 | -0.89997 | -0.89998 |
| ota_ac.gain_db | ota_gain: at least 60 dB | 90.04 | 89.28 | 91.328 | 89.499 | 92.233 |
| ota_ac.gbw_hz |  | 1.1055e+06 | 8.5674e+05 | 7.9582e+05 | 8.4012e+05 | 1.0487e+06 |
| ota_ac.phase_at_gbw |  | -99.109 | -95.917 | -90.391 | -98.494 | -90.226 |
| ota_ac.flatness |  | 2.9224e-06 | 3.4166e-06 | 1.535e-06 | 3.3707e-06 | 1.3037e-06 |
| ota_ac.gain_swing_db |  | 87.815 | 86.793 | 90.128 | 86.947 | 91.109 |
| ota_loop.pm_dm_a1_1k |  | 95.34 | 98.872 | 105.51 | 96.281 | 105.15 |
| ota_loop.pm_dm_a1_250 |  | 94.987 | 98.672 | 105.44 | 95.994 | 105.07 |
| ota_loop.pm_dm_a2_1k |  | 95.148 | 97.069 | 102.74 | 95.331 | 102.54 |
| ota_loop.pm_dm_a2_250 |  | 92.822 | 96.285 | 102.72 | 93.639 | 102.47 |
| ota_loop.pm_dm_b1_1k |  | 82.453 | 84.546 | 89.99 | 82.687 | 89.987 |
| ota_loop.pm_dm_b1_250 |  | 81.84 | 84.097 | 89.71 | 82.176 | 89.664 |
| ota_loop.pm_dm_b2_1k |  | 87.444 | 86.371 | 90.626 | 86.241 | 90.679 |
| ota_loop.pm_dm_b2_250 |  | 82.212 | 83.3 | 88.567 | 81.899 | 88.574 |
| ota_loop.pm_deg | ota_pm: at least 55 deg | 81.84 | 83.3 | 88.567 | 81.899 | 88.574 |
| ota_loop.ugf_mhz |  | 0.84242 | 0.64827 | 0.59715 | 0.63811 | 0.78137 |
| ota_loop.pm_cm_a1_1k |  | 89.498 | 91.174 | 93.215 | 90.176 | 92.825 |
| ota_loop.pm_cm_a1_250 |  | 89.432 | 91.095 | 93.144 | 90.104 | 92.749 |
| ota_loop.pm_cm_a2_1k |  | 89.124 | 90.781 | 92.806 | 89.797 | 92.444 |
| ota_loop.pm_cm_a2_250 |  | 88.888 | 90.517 | 92.555 | 89.546 | 92.196 |
| ota_loop.pm_cm_b1_1k |  | 85.478 | 86.747 | 88.772 | 85.943 | 88.583 |
| ota_loop.pm_cm_b1_250 |  | 85.412 | 86.668 | 88.701 | 85.871 | 88.507 |
| ota_loop.pm_cm_b2_1k |  | 85.508 | 86.781 | 88.79 | 85.983 | 88.606 |
| ota_loop.pm_cm_b2_250 |  | 85.027 | 86.232 | 88.254 | 85.463 | 88.085 |
| ota_loop.cm_pm_deg | cm_pm: at least 55 deg | 85.027 | 86.232 | 88.254 | 85.463 | 88.085 |
| powerup.cm_error_mv | powerup_cm: at most 50 mV | 1.0476 (not judged) | 2.6035 | 3.4489 | 1.9256 | 3.5377 |
| passband.dc_gain |  | -0.99179 | -0.9886 | not run | not run | not run |
| passband.tone_gain |  | 0.70238 | 0.70091 | not run | not run | not run |
| passband.fc_error_db | passband, passband_tt: -0.5 to 0.5 dB | 0.0030835 | 0.012886 | not run | not run | not run |
| passband.offset_mv |  | -1.683e-09 | 4.9506e-09 | not run | not run | not run |

## Misses and failures

- ss_1v62_0c_rclow, row powerup_cm not measured: cm_error_mv is 1.0476 against at most 50 mV, so it seems not to be printed in mV; if it is right, give the [[bench]] as_printed = ["cm_error_mv"]
