# Crossing runs

This file is written by `doc/make_crossings.py` from the runs of `make crossings`. Each block's shortest bench ran at every combination of the corners below, 0 and 70 C, VDDH 1.8 and 3.3 V and VDDL 0.75 and 3.3 V, without mismatch. A figure is judged against the bound of the binding or own row that uses it. The netlist column gives what signoff simulated: the schematic, or the extracted layout (configured). Where a light and a heavy load both print a figure, both are shown in that order.

| Corner | Transistors and passives | Netlist |
|---|---|---|
| tt | typical transistors and passives | configured |
| ss_cold | slow transistors, slow passives | configured |
| ff_hot | fast transistors, fast passives | configured |
| ss_bcs | slow transistors, fast passives | configured |
| ff_wcs | fast transistors, slow passives | configured |

## Summary

360 of 360 runs met every bound.
No run missed a bound or failed.

## Runs

### function

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_mv 4.077, error_mv 4.984 | met |
| tt | 0.0 | 1.8 | 3.3 | error_mv 0.1018, error_mv 0.4404 | met |
| tt | 0.0 | 3.3 | 0.75 | error_mv 4.027, error_mv 4.91 | met |
| tt | 0.0 | 3.3 | 3.3 | error_mv 0.05105, error_mv 0.303 | met |
| tt | 70.0 | 1.8 | 0.75 | error_mv 0.9863, error_mv 1.114 | met |
| tt | 70.0 | 1.8 | 3.3 | error_mv 0.08438, error_mv 0.1159 | met |
| tt | 70.0 | 3.3 | 0.75 | error_mv 0.9186, error_mv 1.04 | met |
| tt | 70.0 | 3.3 | 3.3 | error_mv 0.01703, error_mv 0.04274 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_mv 4.257, error_mv 4.38 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_mv 0.4958, error_mv 0.1351 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_mv 4.165, error_mv 4.318 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_mv 0.3397, error_mv 0.07535 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_mv 0.9764, error_mv 1.1 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_mv 0.09482, error_mv 0.1254 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_mv 0.9075, error_mv 1.024 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_mv 0.02713, error_mv 0.05084 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_mv 4.758, error_mv 5.415 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_mv 0.09381, error_mv 0.1174 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_mv 4.714, error_mv 5.367 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_mv 0.04578, error_mv 0.06495 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_mv 1.093, error_mv 1.236 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_mv 0.07599, error_mv 0.1095 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_mv 1.03, error_mv 1.168 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_mv 0.01056, error_mv 0.03959 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_mv 4.296, error_mv 4.605 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_mv 0.363, error_mv 0.1566 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_mv 4.222, error_mv 4.543 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_mv 0.2484, error_mv 0.09651 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_mv 1.043, error_mv 1.176 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_mv 0.1182, error_mv 0.1524 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_mv 0.976, error_mv 1.1 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_mv 0.05238, error_mv 0.07943 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_mv 4.546, error_mv 5.178 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_mv 0.07771, error_mv 0.09898 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_mv 4.503, error_mv 5.132 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_mv 0.03005, error_mv 0.04715 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_mv 1.026, error_mv 1.16 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_mv 0.058, error_mv 0.0875 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_mv 0.9643, error_mv 1.094 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_mv 0.009598, error_mv 0.01619 | met |

### line

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | dvout_mv 0.6203 | met |
| tt | 0.0 | 1.8 | 3.3 | dvout_mv 0.6837 | met |
| tt | 0.0 | 3.3 | 0.75 | dvout_mv 0.6142 | met |
| tt | 0.0 | 3.3 | 3.3 | dvout_mv 0.6775 | met |
| tt | 70.0 | 1.8 | 0.75 | dvout_mv 0.1649 | met |
| tt | 70.0 | 1.8 | 3.3 | dvout_mv 0.1641 | met |
| tt | 70.0 | 3.3 | 0.75 | dvout_mv 0.1626 | met |
| tt | 70.0 | 3.3 | 3.3 | dvout_mv 0.1619 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | dvout_mv 0.06744 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | dvout_mv 0.06248 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | dvout_mv 0.06078 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | dvout_mv 0.06361 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | dvout_mv 0.1399 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | dvout_mv 0.1383 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | dvout_mv 0.1195 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | dvout_mv 0.1187 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | dvout_mv 0.096 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | dvout_mv 0.1002 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | dvout_mv 0.09556 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | dvout_mv 0.09979 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | dvout_mv 0.2613 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | dvout_mv 0.2638 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | dvout_mv 0.2613 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | dvout_mv 0.2637 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | dvout_mv 0.07996 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | dvout_mv 0.07815 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | dvout_mv 0.07957 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | dvout_mv 0.07776 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | dvout_mv 0.1277 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | dvout_mv 0.1254 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | dvout_mv 0.1277 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | dvout_mv 0.1253 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | dvout_mv 0.09049 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | dvout_mv 0.09448 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | dvout_mv 0.09657 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | dvout_mv 0.105 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | dvout_mv 0.3879 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | dvout_mv 0.3937 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | dvout_mv 0.3823 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | dvout_mv 0.3885 | met |

### startup

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 0, injector_na 1.398e-06, error_pct 4.705e-07, injector_na 1.398e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 7.784e-08, injector_na 1.398e-06, error_pct 1.47e-05, injector_na 1.398e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 1.739e-14, injector_na 1.947e-05, error_pct 3.632e-08, injector_na 1.944e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 8.455e-07, injector_na 1.947e-05, error_pct 1.424e-05, injector_na 1.944e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 1.862e-07, injector_na 6.356e-05, error_pct 2.068e-14, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 1.228e-06, injector_na 6.356e-05, error_pct 0, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 1.862e-07, injector_na 0.0003142, error_pct 3.712e-08, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 2.788e-07, injector_na 0.0003142, error_pct 2.063e-14, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 9.624e-06, injector_na 1.318e-06, error_pct 0.0001625, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 3.108e-05, injector_na 1.318e-06, error_pct 3.799e-05, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 4.605e-06, injector_na 2.877e-06, error_pct 8.853e-05, injector_na 2.878e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 3.364e-05, injector_na 2.877e-06, error_pct 1.987e-05, injector_na 2.878e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 4.595e-05, error_pct 0, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 1.372e-06, injector_na 4.595e-05, error_pct 0, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 2.06e-14, injector_na 7.779e-05, error_pct 0, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 2.057e-14, injector_na 7.779e-05, error_pct 0, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 1.563e-07, injector_na 2.309e-06, error_pct 0, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 3.88e-07, injector_na 2.309e-06, error_pct 1.723e-14, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 7.033e-07, injector_na 0.0006699, error_pct 1.737e-14, injector_na 0.0006699 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 1.704e-07, injector_na 0.0006699, error_pct 3.559e-08, injector_na 0.0006699 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 2.058e-14, injector_na 0.0001197, error_pct 0, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 6.998e-07, injector_na 0.0001197, error_pct 1.388e-06, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 2.779e-07, injector_na 0.002904, error_pct 1.429e-08, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 6.386e-07, injector_na 0.002904, error_pct 1.521e-06, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 0, injector_na 1.3e-06, error_pct 1.735e-14, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 9.211e-06, injector_na 1.3e-06, error_pct 1.723e-14, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 2.83e-07, injector_na 2.855e-06, error_pct 4.686e-07, injector_na 2.856e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 1.598e-05, injector_na 2.855e-06, error_pct 1.164e-06, injector_na 2.856e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 9.47e-07, injector_na 4.549e-05, error_pct 1.554e-08, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 4.622e-07, injector_na 4.549e-05, error_pct 0, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 1.132e-06, injector_na 7.702e-05, error_pct 2.896e-07, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 0, injector_na 7.702e-05, error_pct 3.656e-08, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 0, injector_na 2.445e-06, error_pct 1.478e-05, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 1.554e-07, injector_na 2.445e-06, error_pct 3.108e-06, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 5.663e-07, injector_na 0.0006993, error_pct 9.398e-06, injector_na 0.0006993 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 2.33e-07, injector_na 0.0006993, error_pct 1.553e-06, injector_na 0.0006993 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 0.0001228, error_pct 0, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 1.854e-07, injector_na 0.0001228, error_pct 0, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 4.062e-08, injector_na 0.003029, error_pct 1.145e-07, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 9.265e-08, injector_na 0.003029, error_pct 0, injector_na 0.003029 | met |

### bias_start

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 0.419, injector_na 1.398e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 0.4192, injector_na 1.399e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 0.1092, injector_na 1.947e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 0.02034, injector_na 1.947e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 0.0007344, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 3.253e-05, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 0.0001925, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 0.000242, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 0.05572, injector_na 1.345e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 0.3576, injector_na 1.327e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 0.3769, injector_na 2.878e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 0.3772, injector_na 2.877e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 0.5339, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 0.4356, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 0.009507, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 0.002164, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 0.002226, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 0.0001252, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 0.0001099, injector_na 0.0006699 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 0.0001157, injector_na 0.0006699 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 1.679e-05, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 2.329e-05, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 3.024e-05, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 3.543e-05, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 0.4287, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 0.3798, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 3.308e-05, injector_na 2.855e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 5.205e-05, injector_na 2.855e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 1.693e-05, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 2.465e-05, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 3.145e-05, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 3.585e-05, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 0.3934, injector_na 2.446e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 0.3946, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 0.3805, injector_na 0.0006993 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 0.3738, injector_na 0.0006993 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 0.01512, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 0.004324, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 0.0005268, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 0.0004017, injector_na 0.003029 | met |

### vddh_dip

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 0, injector_na 1.398e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 9.575e-08, injector_na 1.399e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 1.739e-14, injector_na 1.947e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 0, injector_na 1.947e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 1.18e-06, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 4.654e-07, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 0, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 3.516e-08, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 1.305e-05, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 1.201e-06, injector_na 2.877e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 4.918e-06, injector_na 2.877e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 4.186e-07, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 0, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 1.389e-06, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 1.321e-07, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 7.759e-07, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 7.736e-07, injector_na 0.0006699 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 4.156e-07, injector_na 0.0006699 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 3.404e-07, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 2.054e-14, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 3.705e-07, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 1.028e-06, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 7.806e-08, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 1.311e-06, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 2.34e-07, injector_na 2.855e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 3.101e-07, injector_na 2.855e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 9.733e-07, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 4.753e-08, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 5.555e-07, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 1.849e-07, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 6.211e-07, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 5.438e-07, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 1.508e-07, injector_na 0.0006993 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 2.646e-07, injector_na 0.0006993 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 2.062e-14, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 3.709e-07, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 1.932e-07, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 8.01e-07, injector_na 0.003029 | met |

### stability

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | phase_margin_deg 78.27, dc_gain_db 72.46, ugf_hz 2862, phase_margin_deg 84.52, dc_gain_db 72.01, ugf_hz 2888 | met |
| tt | 0.0 | 1.8 | 3.3 | phase_margin_deg 77.71, dc_gain_db 72.74, ugf_hz 2929, phase_margin_deg 84.22, dc_gain_db 72.49, ugf_hz 2968 | met |
| tt | 0.0 | 3.3 | 0.75 | phase_margin_deg 78.26, dc_gain_db 74.7, ugf_hz 2863, phase_margin_deg 84.52, dc_gain_db 75.03, ugf_hz 2890 | met |
| tt | 0.0 | 3.3 | 3.3 | phase_margin_deg 77.7, dc_gain_db 74.71, ugf_hz 2930, phase_margin_deg 84.21, dc_gain_db 75.11, ugf_hz 2970 | met |
| tt | 70.0 | 1.8 | 0.75 | phase_margin_deg 75.72, dc_gain_db 71.61, ugf_hz 3193, phase_margin_deg 84.3, dc_gain_db 71.58, ugf_hz 3267 | met |
| tt | 70.0 | 1.8 | 3.3 | phase_margin_deg 75.32, dc_gain_db 71.68, ugf_hz 3243, phase_margin_deg 84.17, dc_gain_db 71.8, ugf_hz 3323 | met |
| tt | 70.0 | 3.3 | 0.75 | phase_margin_deg 75.7, dc_gain_db 73.27, ugf_hz 3197, phase_margin_deg 84.29, dc_gain_db 73.93, ugf_hz 3271 | met |
| tt | 70.0 | 3.3 | 3.3 | phase_margin_deg 75.31, dc_gain_db 73.1, ugf_hz 3247, phase_margin_deg 84.16, dc_gain_db 73.85, ugf_hz 3328 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | phase_margin_deg 80.78, dc_gain_db 72.34, ugf_hz 2072, phase_margin_deg 85.41, dc_gain_db 71.58, ugf_hz 2083 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | phase_margin_deg 80.33, dc_gain_db 72.74, ugf_hz 2122, phase_margin_deg 85.16, dc_gain_db 72.24, ugf_hz 2144 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | phase_margin_deg 80.9, dc_gain_db 75.03, ugf_hz 2073, phase_margin_deg 85.41, dc_gain_db 75.27, ugf_hz 2085 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | phase_margin_deg 80.33, dc_gain_db 75.09, ugf_hz 2124, phase_margin_deg 85.15, dc_gain_db 75.4, ugf_hz 2145 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | phase_margin_deg 78.82, dc_gain_db 71.84, ugf_hz 2324, phase_margin_deg 85.22, dc_gain_db 71.55, ugf_hz 2363 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | phase_margin_deg 78.51, dc_gain_db 71.99, ugf_hz 2361, phase_margin_deg 85.12, dc_gain_db 71.87, ugf_hz 2404 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | phase_margin_deg 78.78, dc_gain_db 73.86, ugf_hz 2327, phase_margin_deg 85.22, dc_gain_db 74.38, ugf_hz 2366 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | phase_margin_deg 78.49, dc_gain_db 73.76, ugf_hz 2363, phase_margin_deg 85.11, dc_gain_db 74.36, ugf_hz 2406 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | phase_margin_deg 74.25, dc_gain_db 72.25, ugf_hz 4231, phase_margin_deg 83.25, dc_gain_db 72.05, ugf_hz 4302 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | phase_margin_deg 73.5, dc_gain_db 72.43, ugf_hz 4327, phase_margin_deg 82.86, dc_gain_db 72.39, ugf_hz 4421 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | phase_margin_deg 74.25, dc_gain_db 74.04, ugf_hz 4234, phase_margin_deg 83.24, dc_gain_db 74.46, ugf_hz 4305 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | phase_margin_deg 73.49, dc_gain_db 74, ugf_hz 4330, phase_margin_deg 82.86, dc_gain_db 74.49, ugf_hz 4424 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | phase_margin_deg 70.75, dc_gain_db 71.08, ugf_hz 4678, phase_margin_deg 82.96, dc_gain_db 71.29, ugf_hz 4852 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | phase_margin_deg 70.26, dc_gain_db 71.05, ugf_hz 4749, phase_margin_deg 82.8, dc_gain_db 71.41, ugf_hz 4937 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | phase_margin_deg 70.72, dc_gain_db 72.25, ugf_hz 4686, phase_margin_deg 82.95, dc_gain_db 73.08, ugf_hz 4860 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | phase_margin_deg 70.23, dc_gain_db 72.01, ugf_hz 4757, phase_margin_deg 82.79, dc_gain_db 72.95, ugf_hz 4946 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | phase_margin_deg 74.63, dc_gain_db 71.68, ugf_hz 4137, phase_margin_deg 83.42, dc_gain_db 70.98, ugf_hz 4200 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | phase_margin_deg 73.92, dc_gain_db 72.03, ugf_hz 4230, phase_margin_deg 83.08, dc_gain_db 71.6, ugf_hz 4317 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | phase_margin_deg 74.62, dc_gain_db 74.32, ugf_hz 4139, phase_margin_deg 83.41, dc_gain_db 74.65, ugf_hz 4202 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | phase_margin_deg 73.91, dc_gain_db 74.33, ugf_hz 4232, phase_margin_deg 83.07, dc_gain_db 74.73, ugf_hz 4320 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | phase_margin_deg 71.15, dc_gain_db 70.96, ugf_hz 4592, phase_margin_deg 83.15, dc_gain_db 70.78, ugf_hz 4753 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | phase_margin_deg 70.68, dc_gain_db 71.06, ugf_hz 4660, phase_margin_deg 83, dc_gain_db 71.06, ugf_hz 4835 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | phase_margin_deg 71.14, dc_gain_db 72.89, ugf_hz 4596, phase_margin_deg 83.15, dc_gain_db 73.53, ugf_hz 4757 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | phase_margin_deg 70.68, dc_gain_db 72.74, ugf_hz 4664, phase_margin_deg 83, dc_gain_db 73.46, ugf_hz 4839 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | phase_margin_deg 80.55, dc_gain_db 73, ugf_hz 2120, phase_margin_deg 85.29, dc_gain_db 72.72, ugf_hz 2134 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | phase_margin_deg 80.07, dc_gain_db 73.24, ugf_hz 2172, phase_margin_deg 85.01, dc_gain_db 73.12, ugf_hz 2195 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | phase_margin_deg 80.55, dc_gain_db 74.8, ugf_hz 2122, phase_margin_deg 85.29, dc_gain_db 75.12, ugf_hz 2136 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | phase_margin_deg 80.07, dc_gain_db 74.83, ugf_hz 2174, phase_margin_deg 85, dc_gain_db 75.22, ugf_hz 2197 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | phase_margin_deg 78.56, dc_gain_db 72.09, ugf_hz 2365, phase_margin_deg 85.09, dc_gain_db 72.16, ugf_hz 2408 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | phase_margin_deg 78.26, dc_gain_db 72.12, ugf_hz 2403, phase_margin_deg 84.98, dc_gain_db 72.34, ugf_hz 2450 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | phase_margin_deg 78.53, dc_gain_db 73.17, ugf_hz 2372, phase_margin_deg 85.08, dc_gain_db 73.88, ugf_hz 2415 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | phase_margin_deg 78.23, dc_gain_db 72.98, ugf_hz 2410, phase_margin_deg 84.97, dc_gain_db 73.79, ugf_hz 2457 | met |

### sequence

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | peak_v 0.6383, peak_v 0.6376 | met |
| tt | 0.0 | 1.8 | 3.3 | peak_v 0.6436, peak_v 0.6422 | met |
| tt | 0.0 | 3.3 | 0.75 | peak_v 0.6384, peak_v 0.6382 | met |
| tt | 0.0 | 3.3 | 3.3 | peak_v 0.6437, peak_v 0.6429 | met |
| tt | 70.0 | 1.8 | 0.75 | peak_v 0.5374, peak_v 0.5369 | met |
| tt | 70.0 | 1.8 | 3.3 | peak_v 0.5418, peak_v 0.5394 | met |
| tt | 70.0 | 3.3 | 0.75 | peak_v 0.5376, peak_v 0.5371 | met |
| tt | 70.0 | 3.3 | 3.3 | peak_v 0.542, peak_v 0.5396 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | peak_v 0.6398, peak_v 0.6394 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | peak_v 0.6436, peak_v 0.6437 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | peak_v 0.6406, peak_v 0.6395 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | peak_v 0.6444, peak_v 0.6438 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | peak_v 0.5392, peak_v 0.5387 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | peak_v 0.5438, peak_v 0.5397 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | peak_v 0.5393, peak_v 0.5388 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | peak_v 0.544, peak_v 0.5426 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | peak_v 0.6397, peak_v 0.6391 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | peak_v 0.6453, peak_v 0.6444 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | peak_v 0.6398, peak_v 0.6392 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | peak_v 0.6454, peak_v 0.6445 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | peak_v 0.5404, peak_v 0.5393 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | peak_v 0.5442, peak_v 0.5405 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | peak_v 0.5407, peak_v 0.5396 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | peak_v 0.5445, peak_v 0.5408 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | peak_v 0.6405, peak_v 0.6401 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | peak_v 0.6461, peak_v 0.6445 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | peak_v 0.641, peak_v 0.6402 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | peak_v 0.6468, peak_v 0.6446 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | peak_v 0.5416, peak_v 0.5398 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | peak_v 0.5452, peak_v 0.5423 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | peak_v 0.5417, peak_v 0.5399 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | peak_v 0.5454, peak_v 0.5425 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | peak_v 0.6392, peak_v 0.6385 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | peak_v 0.6436, peak_v 0.6436 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | peak_v 0.6393, peak_v 0.6386 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | peak_v 0.6437, peak_v 0.6437 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | peak_v 0.5383, peak_v 0.5382 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | peak_v 0.5429, peak_v 0.5407 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | peak_v 0.5387, peak_v 0.5386 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | peak_v 0.5433, peak_v 0.5412 | met |

### brownout

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | overshoot_mv 8.788e-06, overshoot_mv 0 | met |
| tt | 0.0 | 1.8 | 3.3 | overshoot_mv 32.11, overshoot_mv 30.05 | met |
| tt | 0.0 | 3.3 | 0.75 | overshoot_mv 2.22e-13, overshoot_mv 1.11e-13 | met |
| tt | 0.0 | 3.3 | 3.3 | overshoot_mv 32.15, overshoot_mv 30.19 | met |
| tt | 70.0 | 1.8 | 0.75 | overshoot_mv 8.889e-07, overshoot_mv 0 | met |
| tt | 70.0 | 1.8 | 3.3 | overshoot_mv 30.63, overshoot_mv 30.08 | met |
| tt | 70.0 | 3.3 | 0.75 | overshoot_mv 2e-06, overshoot_mv 0 | met |
| tt | 70.0 | 3.3 | 3.3 | overshoot_mv 30.7, overshoot_mv 30.16 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | overshoot_mv 0.0002287, overshoot_mv 0.003157 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | overshoot_mv 32.9, overshoot_mv 31.76 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | overshoot_mv 8.349e-05, overshoot_mv 0.001609 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | overshoot_mv 33.01, overshoot_mv 31.83 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | overshoot_mv 0, overshoot_mv -9.333e-06 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | overshoot_mv 31.59, overshoot_mv 31.39 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | overshoot_mv -2.13e-06, overshoot_mv -1.11e-13 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | overshoot_mv 31.65, overshoot_mv 31.48 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | overshoot_mv 9.127e-06, overshoot_mv -1.11e-13 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | overshoot_mv 31.48, overshoot_mv 29.48 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | overshoot_mv 1e-05, overshoot_mv -1.11e-13 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | overshoot_mv 31.52, overshoot_mv 29.54 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | overshoot_mv 0.04576, overshoot_mv 6.222e-06 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | overshoot_mv 30.07, overshoot_mv 29.28 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | overshoot_mv 0.04747, overshoot_mv 1.11e-13 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | overshoot_mv 30.14, overshoot_mv 29.36 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | overshoot_mv 7.556e-06, overshoot_mv -1.11e-13 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | overshoot_mv 36.1, overshoot_mv 35.88 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | overshoot_mv 1.11e-13, overshoot_mv 1.11e-13 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | overshoot_mv 36.18, overshoot_mv 35.94 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | overshoot_mv 0.02701, overshoot_mv 0 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | overshoot_mv 34.3, overshoot_mv 35.39 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | overshoot_mv 0.02752, overshoot_mv 3.24e-06 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | overshoot_mv 34.35, overshoot_mv 35.47 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | overshoot_mv 1.071e-05, overshoot_mv 0.0002193 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | overshoot_mv 27.72, overshoot_mv 25.05 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | overshoot_mv 1.814e-07, overshoot_mv 0.0001423 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | overshoot_mv 27.77, overshoot_mv 25.11 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | overshoot_mv 2.222e-07, overshoot_mv 0 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | overshoot_mv 26.58, overshoot_mv 24.93 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | overshoot_mv 9.333e-06, overshoot_mv 0 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | overshoot_mv 26.65, overshoot_mv 25.01 | met |

### dropout

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | overshoot_mv 1e-05 | met |
| tt | 0.0 | 1.8 | 3.3 | overshoot_mv 4e-05 | met |
| tt | 0.0 | 3.3 | 0.75 | overshoot_mv 0 | met |
| tt | 0.0 | 3.3 | 3.3 | overshoot_mv 3.186e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | overshoot_mv 1e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | overshoot_mv 2.729 | met |
| tt | 70.0 | 3.3 | 0.75 | overshoot_mv 1e-05 | met |
| tt | 70.0 | 3.3 | 3.3 | overshoot_mv 2.806 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | overshoot_mv 0.0001872 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | overshoot_mv 0.0007731 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | overshoot_mv 7.022e-05 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | overshoot_mv 0.00079 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | overshoot_mv -1.111e-06 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | overshoot_mv 2.791 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | overshoot_mv 2.445e-06 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | overshoot_mv 2.87 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | overshoot_mv 4.596e-05 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | overshoot_mv 0.3061 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | overshoot_mv 4.556e-05 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | overshoot_mv 0.3198 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | overshoot_mv 0.1414 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | overshoot_mv 4.349 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | overshoot_mv 0.147 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | overshoot_mv 4.395 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | overshoot_mv 1.111e-05 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | overshoot_mv 3.487 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | overshoot_mv 3.377e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | overshoot_mv 3.608 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | overshoot_mv 0.1036 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | overshoot_mv 9.076 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | overshoot_mv 0.1055 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | overshoot_mv 9.153 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | overshoot_mv -2.084e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | overshoot_mv 3e-05 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | overshoot_mv -8.354e-06 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | overshoot_mv 4e-05 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | overshoot_mv 1.02e-06 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | overshoot_mv 6.889e-05 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | overshoot_mv 3.933e-06 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | overshoot_mv 6.111e-05 | met |
