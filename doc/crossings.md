# Crossing corners

This file is written by doc/crossings.py from the runs of `make crossings`
on revision cac351f, and the start-up bench's runs on revision 28600bf, which changed only that bench's step control
(`signoff sim benches/crossings.toml`, no mismatch, the op amp extracted
from its drawn core and the other blocks from their schematics); edit the
generator, not this file. Each block's shortest bench runs once at the
crossings that the specification's ranges allow, beside the three locked
corners of the sign-off run. Where a bench prints a figure more than once
(the start-up time for the 1 us and 1 ms ramps, the gain error of each
setting), every value is listed. A bench that stopped is marked "failed"
with the first line of its reason, and so is every run whose log shows an
analysis that stopped before its end, whatever figures it printed after
the stop. The stress bench runs at 3.0 V and 3.6 V at each corner, and the
start-up bench at 3.0 V and 3.6 V and at -40 C and 100 C, as its locked row
asks, so its runs keep only the process, resistor and capacitor corners of
each crossing.

| Corner | Process | VDDA | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_3v6_cold | ss | 3.6 V | -40 C | wcs |
| ff_3v0_hot | ff | 3.0 V | 100 C | bcs |
| ss_3v0_hot | ss | 3.0 V | 100 C | wcs |
| ff_3v6_cold | ff | 3.6 V | -40 C | bcs |
| sf | sf | 3.3 V | 27 C | typical |
| fs | fs | 3.3 V | 27 C | typical |
| res_wcs_cap_bcs | tt | 3.3 V | 27 C | resistors wcs, capacitors bcs |
| res_bcs_cap_wcs | tt | 3.3 V | 27 C | resistors bcs, capacitors wcs |

## stability

| Corner | pm_deg | ugf_mhz | a0_db | rzgm_p | rzgm_n |
|---|---|---|---|---|---|
| ss_3v6_cold | failed: stability failed: ngspice exited with 1 on settle.sp |  |  |  |  |
| ff_3v0_hot | 70.31 | 7.923 | 95.86 | 5.341 | 6.958 |
| ss_3v0_hot | 75.84 | 5.755 | 97.33 | 5.175 | 6.885 |
| ff_3v6_cold | 72.39 | 8.363 | 99.5 | 5.525 | 8.209 |
| sf | 74.25 | 6.936 | 98.39 | 5.342 | 7.451 |
| fs | 74.31 | 6.783 | 98.21 | 5.341 | 7.462 |
| res_wcs_cap_bcs | 71.54 | 6.673 | 98.38 | 5.351 | 7.497 |
| res_bcs_cap_wcs | 76.76 | 7.174 | 98.24 | 5.328 | 7.415 |

## bandwidth

| Corner | bw24_khz |
|---|---|
| ss_3v6_cold | 466.9 |
| ff_3v0_hot | 692.5 |
| ss_3v0_hot | failed: ac simulation(s) aborted |
| ff_3v6_cold | 705.1 |
| sf | 562.7 |
| fs | 556.9 |
| res_wcs_cap_bcs | 564.2 |
| res_bcs_cap_wcs | 568 |

## startup

| Corner | start_us |
|---|---|
| ss_3v6_cold, -40 C, 3.0 V | 4.114 / 0 |
| ss_3v6_cold, -40 C, 3.6 V | 3.038 / 0 |
| ss_3v6_cold, 100 C, 3.0 V | 2.231 / 0 |
| ss_3v6_cold, 100 C, 3.6 V | 2.644 / 0 |
| ff_3v0_hot, -40 C, 3.0 V | 2.909 / 0 |
| ff_3v0_hot, -40 C, 3.6 V | 2.454 / 0 |
| ff_3v0_hot, 100 C, 3.0 V | 1.663 / 0 |
| ff_3v0_hot, 100 C, 3.6 V | 2.153 / 0 |
| ss_3v0_hot, -40 C, 3.0 V | 4.114 / 0 |
| ss_3v0_hot, -40 C, 3.6 V | 3.038 / 0 |
| ss_3v0_hot, 100 C, 3.0 V | 2.231 / 0 |
| ss_3v0_hot, 100 C, 3.6 V | 2.644 / 0 |
| ff_3v6_cold, -40 C, 3.0 V | 2.909 / 0 |
| ff_3v6_cold, -40 C, 3.6 V | 2.454 / 0 |
| ff_3v6_cold, 100 C, 3.0 V | 1.663 / 0 |
| ff_3v6_cold, 100 C, 3.6 V | 2.153 / 0 |
| sf, -40 C, 3.0 V | 3.328 / 0 |
| sf, -40 C, 3.6 V | 2.689 / 0 |
| sf, 100 C, 3.0 V | 2.015 / 0 |
| sf, 100 C, 3.6 V | 2.368 / 0 |
| fs, -40 C, 3.0 V | 3.523 / 0 |
| fs, -40 C, 3.6 V | 2.76 / 0 |
| fs, 100 C, 3.0 V | 1.719 / 0 |
| fs, 100 C, 3.6 V | 2.41 / 0 |
| res_wcs_cap_bcs, -40 C, 3.0 V | 3.557 / 0 |
| res_wcs_cap_bcs, -40 C, 3.6 V | 2.839 / 0 |
| res_wcs_cap_bcs, 100 C, 3.0 V | 2.371 / 0 |
| res_wcs_cap_bcs, 100 C, 3.6 V | 2.536 / 0 |
| res_bcs_cap_wcs, -40 C, 3.0 V | 3.269 / 0 |
| res_bcs_cap_wcs, -40 C, 3.6 V | 2.599 / 0 |
| res_bcs_cap_wcs, 100 C, 3.0 V | 1.664 / 0 |
| res_bcs_cap_wcs, 100 C, 3.6 V | 2.224 / 0 |

## swing

| Corner | out_low_0db_v | out_high_0db_v | out_low_24db_v | out_high_24db_v |
|---|---|---|---|---|
| ss_3v6_cold, 3.0 V | 0.7668 | 1.97 | 0.1103 | 2.883 |
| ff_3v0_hot, 3.0 V | 0.5683 | 2.171 | 0.1472 | 2.855 |
| ss_3v0_hot, 3.0 V | 0.5754 | 2.017 | 0.1518 | 2.85 |
| ff_3v6_cold, 3.0 V | 0.7603 | 2.113 | 0.1072 | 2.888 |
| sf, 3.0 V | 0.6715 | 2.033 | 0.1229 | 2.871 |
| fs, 3.0 V | 0.672 | 2.095 | 0.1225 | 2.869 |
| res_wcs_cap_bcs, 3.0 V | 0.6695 | 2.066 | 0.1211 | 2.872 |
| res_bcs_cap_wcs, 3.0 V | 0.6746 | 2.061 | 0.1258 | 2.867 |

## trim_search

| Corner | untrimmed_uv | range_mv | offset_uv | cmp_share_uv |
|---|---|---|---|---|
| ss_3v6_cold | -32.92 | 15.51 | 44.54 | 0 |
| ff_3v0_hot | 7.98 | 21.56 | 54.06 | 0 |
| ss_3v0_hot | 25.88 | 21.82 | 177.2 | 0 |
| ff_3v6_cold | -27.67 | 15.07 | 31.39 | 0 |
| sf | -16.88 | 18.26 | 31.8 | 0 |
| fs | -24.69 | 18.71 | 39.49 | 0 |
| res_wcs_cap_bcs | -22.79 | 18.75 | 37.59 | 0 |
| res_bcs_cap_wcs | -18.84 | 18.25 | 33.76 | 0 |

## gain

| Corner | error_db |
|---|---|
| ss_3v6_cold | 3.111e-05 / 0.00197 / 0.0063 / 0.0142 / 0.0305 |
| ff_3v0_hot | 5.89e-05 / 0.00243 / 0.0076 / 0.0173 / 0.037 |
| ss_3v0_hot | 0.0003207 / 0.00116 / 0.0056 / 0.0136 / 0.0299 |
| ff_3v6_cold | 5.229e-05 / 0.00244 / 0.0076 / 0.0173 / 0.0371 |
| sf | 4.271e-05 / 0.00217 / 0.0069 / 0.0156 / 0.0335 |
| fs | 4.438e-05 / 0.00218 / 0.0069 / 0.0156 / 0.0335 |
| res_wcs_cap_bcs | 4.356e-05 / 0.00199 / 0.0063 / 0.0143 / 0.0306 |
| res_bcs_cap_wcs | 4.277e-05 / 0.00241 / 0.0076 / 0.0173 / 0.037 |

## stress

| Corner | vce_max_v | vbe_reverse_v | polarity_v |
|---|---|---|---|
| ss_3v6_cold, 3.0 V | 1.166 | 1.167 | 0.5889 |
| ss_3v6_cold, 3.6 V | 1.269 | 1.262 | 1.118 |
| ff_3v0_hot, 3.0 V | 1.081 | 1.035 | 0.8358 |
| ff_3v0_hot, 3.6 V | 1.174 | 1.33 | 1.366 |
| ss_3v0_hot, 3.0 V | 1.216 | 1.136 | 0.6876 |
| ss_3v0_hot, 3.6 V | 1.242 | 1.34 | 1.214 |
| ff_3v6_cold, 3.0 V | 1.044 | 1.063 | 0.731 |
| ff_3v6_cold, 3.6 V | 1.169 | 1.204 | 1.265 |
| sf, 3.0 V | 1.152 | 1.073 | 0.6759 |
| sf, 3.6 V | 1.224 | 1.232 | 1.205 |
| fs, 3.0 V | 1.105 | 1.189 | 0.7366 |
| fs, 3.6 V | 1.195 | 1.309 | 1.268 |
| res_wcs_cap_bcs, 3.0 V | 1.121 | 1.127 | 0.7086 |
| res_wcs_cap_bcs, 3.6 V | 1.207 | 1.268 | 1.239 |
| res_bcs_cap_wcs, 3.0 V | 1.14 | 1.137 | 0.7031 |
| res_bcs_cap_wcs, 3.6 V | 1.218 | 1.273 | 1.234 |
