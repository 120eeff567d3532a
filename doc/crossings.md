# Crossing runs

This file is written by `doc/make_crossings.py` from the runs of `make crossings`. Each block's shortest bench, with `droop` and `vddh_step` beside them, ran at every combination of the corners below, 0 and 70 C, VDDH 1.8 and 3.3 V and VDDL 0.75 and 3.3 V, without mismatch. A figure is judged against the bound of the binding or own row that uses it. The netlist column gives what signoff simulated: the schematic, or the extracted layout (configured). Where a light and a heavy load both print a figure, both are shown in that order. The `vddh_step` bench steps VDDH between 1.8 and 3.3 V itself, so its VDDH column gives only the level that it powers up at.

| Corner | Transistors and passives | Netlist |
|---|---|---|
| tt | typical transistors and passives | configured |
| ss_cold | slow transistors, slow passives | configured |
| ff_hot | fast transistors, fast passives | configured |
| ss_bcs | slow transistors, fast passives | configured |
| ff_wcs | fast transistors, slow passives | configured |

## Summary

440 of 440 runs met every bound.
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
| tt | 70.0 | 1.8 | 3.3 | error_mv 0.08437, error_mv 0.1159 | met |
| tt | 70.0 | 3.3 | 0.75 | error_mv 0.9186, error_mv 1.04 | met |
| tt | 70.0 | 3.3 | 3.3 | error_mv 0.01703, error_mv 0.04274 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_mv 4.257, error_mv 4.38 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_mv 0.4958, error_mv 0.1351 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_mv 4.165, error_mv 4.318 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_mv 0.3397, error_mv 0.07535 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_mv 0.9764, error_mv 1.1 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_mv 0.09483, error_mv 0.1254 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_mv 0.9075, error_mv 1.024 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_mv 0.02713, error_mv 0.05085 | met |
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
| ff_wcs | 70.0 | 3.3 | 3.3 | error_mv 0.009594, error_mv 0.01619 | met |

### line

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | dvout_mv 0.6203 | met |
| tt | 0.0 | 1.8 | 3.3 | dvout_mv 0.6836 | met |
| tt | 0.0 | 3.3 | 0.75 | dvout_mv 0.614 | met |
| tt | 0.0 | 3.3 | 3.3 | dvout_mv 0.6773 | met |
| tt | 70.0 | 1.8 | 0.75 | dvout_mv 0.1648 | met |
| tt | 70.0 | 1.8 | 3.3 | dvout_mv 0.1641 | met |
| tt | 70.0 | 3.3 | 0.75 | dvout_mv 0.1625 | met |
| tt | 70.0 | 3.3 | 3.3 | dvout_mv 0.1618 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | dvout_mv 0.0668 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | dvout_mv 0.06179 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | dvout_mv 0.06141 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | dvout_mv 0.06429 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | dvout_mv 0.1396 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | dvout_mv 0.138 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | dvout_mv 0.1185 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | dvout_mv 0.1178 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | dvout_mv 0.096 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | dvout_mv 0.1002 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | dvout_mv 0.09556 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | dvout_mv 0.09979 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | dvout_mv 0.2613 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | dvout_mv 0.2638 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | dvout_mv 0.2613 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | dvout_mv 0.2637 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | dvout_mv 0.07997 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | dvout_mv 0.07815 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | dvout_mv 0.07956 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | dvout_mv 0.07775 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | dvout_mv 0.1277 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | dvout_mv 0.1254 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | dvout_mv 0.1277 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | dvout_mv 0.1253 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | dvout_mv 0.08988 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | dvout_mv 0.09383 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | dvout_mv 0.09719 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | dvout_mv 0.1056 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | dvout_mv 0.3876 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | dvout_mv 0.3934 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | dvout_mv 0.3814 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | dvout_mv 0.3876 | met |

### startup

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 0, injector_na 1.398e-06, error_pct 9.197e-07, injector_na 1.398e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 1.728e-14, injector_na 1.399e-06, error_pct 1.404e-05, injector_na 1.398e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 7.832e-08, injector_na 1.947e-05, error_pct 0, injector_na 1.944e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 5.833e-07, injector_na 1.947e-05, error_pct 1.528e-05, injector_na 1.944e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 9.311e-08, injector_na 6.356e-05, error_pct 2.068e-14, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 0, injector_na 6.356e-05, error_pct 0, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 6.709e-07, injector_na 0.0003142, error_pct 4.418e-07, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 0, injector_na 0.0003142, error_pct 0, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 9.805e-06, injector_na 1.318e-06, error_pct 0.0001634, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 3.262e-05, injector_na 1.318e-06, error_pct 3.804e-05, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 4.605e-06, injector_na 2.877e-06, error_pct 8.918e-05, injector_na 2.878e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 3.334e-05, injector_na 2.877e-06, error_pct 2.004e-05, injector_na 2.878e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 4.595e-05, error_pct 0, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 2.631e-07, injector_na 4.595e-05, error_pct 1.853e-06, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 8.628e-07, injector_na 7.779e-05, error_pct 0, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 2.779e-07, injector_na 7.779e-05, error_pct 0, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 2.678e-07, injector_na 2.309e-06, error_pct 0, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 3.028e-07, injector_na 2.309e-06, error_pct 0, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 2.918e-07, injector_na 0.0006699, error_pct 1.737e-14, injector_na 0.0006699 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 3.501e-07, injector_na 0.0006699, error_pct 3.414e-08, injector_na 0.0006699 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 0.0001197, error_pct 2.058e-14, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 1.758e-06, injector_na 0.0001197, error_pct 3.7e-07, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 5.558e-07, injector_na 0.002904, error_pct 4.526e-08, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 3.698e-07, injector_na 0.002904, error_pct 0, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 1.235e-06, injector_na 1.3e-06, error_pct 0, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 1.055e-05, injector_na 1.3e-06, error_pct 1.723e-14, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 3.817e-07, injector_na 2.855e-06, error_pct 1.763e-08, injector_na 2.856e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 1.589e-05, injector_na 2.855e-06, error_pct 2.447e-07, injector_na 2.856e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 1.019e-06, injector_na 4.549e-05, error_pct 2.057e-14, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 9.245e-08, injector_na 4.549e-05, error_pct 2.211e-08, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 0, injector_na 7.702e-05, error_pct 2.056e-14, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 4.018e-07, injector_na 7.702e-05, error_pct 0, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 0, injector_na 2.445e-06, error_pct 1.498e-05, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 3.826e-07, injector_na 2.445e-06, error_pct 2.232e-06, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 2.185e-06, injector_na 0.0006993, error_pct 1.095e-05, injector_na 0.0006993 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 1.725e-14, injector_na 0.0006993, error_pct 1.725e-14, injector_na 0.0006993 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 0.0001228, error_pct 2.812e-08, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 2.059e-14, injector_na 0.0001228, error_pct 2.059e-14, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 1.06e-06, injector_na 0.003029, error_pct 0, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 2.78e-07, injector_na 0.003029, error_pct 1.438e-08, injector_na 0.003029 | met |

### bias_start

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 0.4191, injector_na 1.398e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 0.4193, injector_na 1.398e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 0.1111, injector_na 1.947e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 0.02062, injector_na 1.947e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 0.0007609, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 4.127e-05, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 0.0001854, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 0.0002361, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 0.05437, injector_na 1.345e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 0.3566, injector_na 1.327e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 0.3769, injector_na 2.878e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 0.3772, injector_na 2.877e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 0.5343, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 0.4407, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 0.009606, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 0.002203, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 0.002333, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 0.0001367, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 0.0001091, injector_na 0.0006699 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 0.0001141, injector_na 0.0006699 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 1.579e-05, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 2.23e-05, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 3e-05, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 3.629e-05, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 0.4292, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 0.3821, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 3.22e-05, injector_na 2.855e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 5.152e-05, injector_na 2.855e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 1.714e-05, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 2.403e-05, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 3.147e-05, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 3.704e-05, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 0.3934, injector_na 2.446e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 0.3946, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 0.3805, injector_na 0.0006993 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 0.3739, injector_na 0.0006993 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 0.01518, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 0.004347, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 0.0005254, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 0.000406, injector_na 0.003029 | met |

### vddh_dip

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 0, injector_na 1.398e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 4.671e-07, injector_na 1.398e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 1.739e-14, injector_na 1.947e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 2.968e-07, injector_na 1.947e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 9.311e-08, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 2.064e-14, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 2.067e-14, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 0, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 6.537e-07, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 1.374e-05, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 0, injector_na 2.877e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 4.656e-06, injector_na 2.877e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 2.445e-07, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 1.241e-06, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 5.332e-08, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 7.816e-08, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 3.104e-07, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 3.907e-07, injector_na 0.0006699 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 1.723e-14, injector_na 0.0006699 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 2.058e-14, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 1.85e-06, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 1.311e-06, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 1.951e-07, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 0, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 1.009e-06, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 7.8e-08, injector_na 2.855e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 1.381e-06, injector_na 2.855e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 6.483e-07, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 9.245e-08, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 0, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 4.73e-07, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 7.823e-08, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 6.282e-07, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 2.404e-06, injector_na 0.0006993 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 7.658e-07, injector_na 0.0006993 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 9.272e-08, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 2.604e-07, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 1.085e-07, injector_na 0.003029 | met |

### stability

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | phase_margin_deg 78.29, dc_gain_db 72.46, ugf_hz 2862, phase_margin_deg 84.53, dc_gain_db 72.01, ugf_hz 2888 | met |
| tt | 0.0 | 1.8 | 3.3 | phase_margin_deg 77.71, dc_gain_db 72.74, ugf_hz 2929, phase_margin_deg 84.23, dc_gain_db 72.49, ugf_hz 2969 | met |
| tt | 0.0 | 3.3 | 0.75 | phase_margin_deg 78.26, dc_gain_db 74.7, ugf_hz 2863, phase_margin_deg 84.52, dc_gain_db 75.03, ugf_hz 2890 | met |
| tt | 0.0 | 3.3 | 3.3 | phase_margin_deg 77.71, dc_gain_db 74.71, ugf_hz 2930, phase_margin_deg 84.22, dc_gain_db 75.11, ugf_hz 2970 | met |
| tt | 70.0 | 1.8 | 0.75 | phase_margin_deg 75.7, dc_gain_db 71.61, ugf_hz 3193, phase_margin_deg 84.3, dc_gain_db 71.58, ugf_hz 3267 | met |
| tt | 70.0 | 1.8 | 3.3 | phase_margin_deg 75.32, dc_gain_db 71.68, ugf_hz 3243, phase_margin_deg 84.17, dc_gain_db 71.8, ugf_hz 3323 | met |
| tt | 70.0 | 3.3 | 0.75 | phase_margin_deg 75.68, dc_gain_db 73.27, ugf_hz 3197, phase_margin_deg 84.3, dc_gain_db 73.93, ugf_hz 3271 | met |
| tt | 70.0 | 3.3 | 3.3 | phase_margin_deg 75.31, dc_gain_db 73.1, ugf_hz 3247, phase_margin_deg 84.17, dc_gain_db 73.85, ugf_hz 3328 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | phase_margin_deg 80.78, dc_gain_db 72.34, ugf_hz 2072, phase_margin_deg 85.42, dc_gain_db 71.58, ugf_hz 2083 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | phase_margin_deg 80.33, dc_gain_db 72.74, ugf_hz 2122, phase_margin_deg 85.17, dc_gain_db 72.24, ugf_hz 2144 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | phase_margin_deg 80.77, dc_gain_db 75.03, ugf_hz 2073, phase_margin_deg 85.41, dc_gain_db 75.27, ugf_hz 2085 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | phase_margin_deg 80.32, dc_gain_db 75.09, ugf_hz 2124, phase_margin_deg 85.16, dc_gain_db 75.4, ugf_hz 2145 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | phase_margin_deg 78.79, dc_gain_db 71.84, ugf_hz 2324, phase_margin_deg 85.23, dc_gain_db 71.55, ugf_hz 2363 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | phase_margin_deg 78.53, dc_gain_db 71.99, ugf_hz 2361, phase_margin_deg 85.12, dc_gain_db 71.87, ugf_hz 2404 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | phase_margin_deg 78.85, dc_gain_db 73.86, ugf_hz 2327, phase_margin_deg 85.22, dc_gain_db 74.38, ugf_hz 2366 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | phase_margin_deg 78.5, dc_gain_db 73.76, ugf_hz 2363, phase_margin_deg 85.12, dc_gain_db 74.36, ugf_hz 2406 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | phase_margin_deg 74.25, dc_gain_db 72.25, ugf_hz 4231, phase_margin_deg 83.25, dc_gain_db 72.05, ugf_hz 4302 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | phase_margin_deg 73.51, dc_gain_db 72.43, ugf_hz 4327, phase_margin_deg 82.9, dc_gain_db 72.39, ugf_hz 4421 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | phase_margin_deg 74.24, dc_gain_db 74.04, ugf_hz 4234, phase_margin_deg 83.25, dc_gain_db 74.46, ugf_hz 4305 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | phase_margin_deg 73.5, dc_gain_db 74, ugf_hz 4330, phase_margin_deg 82.87, dc_gain_db 74.49, ugf_hz 4424 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | phase_margin_deg 70.75, dc_gain_db 71.08, ugf_hz 4678, phase_margin_deg 82.97, dc_gain_db 71.29, ugf_hz 4852 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | phase_margin_deg 70.26, dc_gain_db 71.05, ugf_hz 4749, phase_margin_deg 82.81, dc_gain_db 71.41, ugf_hz 4938 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | phase_margin_deg 70.72, dc_gain_db 72.25, ugf_hz 4686, phase_margin_deg 82.95, dc_gain_db 73.08, ugf_hz 4860 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | phase_margin_deg 70.23, dc_gain_db 72.01, ugf_hz 4757, phase_margin_deg 82.8, dc_gain_db 72.95, ugf_hz 4946 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | phase_margin_deg 74.62, dc_gain_db 71.68, ugf_hz 4137, phase_margin_deg 83.42, dc_gain_db 70.98, ugf_hz 4200 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | phase_margin_deg 73.92, dc_gain_db 72.03, ugf_hz 4230, phase_margin_deg 83.08, dc_gain_db 71.6, ugf_hz 4317 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | phase_margin_deg 74.62, dc_gain_db 74.32, ugf_hz 4139, phase_margin_deg 83.44, dc_gain_db 74.65, ugf_hz 4203 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | phase_margin_deg 73.91, dc_gain_db 74.33, ugf_hz 4232, phase_margin_deg 83.09, dc_gain_db 74.73, ugf_hz 4320 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | phase_margin_deg 71.17, dc_gain_db 70.96, ugf_hz 4593, phase_margin_deg 83.16, dc_gain_db 70.78, ugf_hz 4753 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | phase_margin_deg 70.68, dc_gain_db 71.06, ugf_hz 4660, phase_margin_deg 83.01, dc_gain_db 71.06, ugf_hz 4835 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | phase_margin_deg 71.14, dc_gain_db 72.89, ugf_hz 4596, phase_margin_deg 83.15, dc_gain_db 73.53, ugf_hz 4757 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | phase_margin_deg 70.66, dc_gain_db 72.74, ugf_hz 4664, phase_margin_deg 83.02, dc_gain_db 73.46, ugf_hz 4839 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | phase_margin_deg 80.55, dc_gain_db 73, ugf_hz 2120, phase_margin_deg 85.32, dc_gain_db 72.72, ugf_hz 2134 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | phase_margin_deg 80.07, dc_gain_db 73.24, ugf_hz 2172, phase_margin_deg 85.01, dc_gain_db 73.12, ugf_hz 2195 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | phase_margin_deg 80.54, dc_gain_db 74.8, ugf_hz 2122, phase_margin_deg 85.29, dc_gain_db 75.12, ugf_hz 2136 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | phase_margin_deg 80.06, dc_gain_db 74.83, ugf_hz 2174, phase_margin_deg 85.01, dc_gain_db 75.22, ugf_hz 2197 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | phase_margin_deg 78.56, dc_gain_db 72.09, ugf_hz 2365, phase_margin_deg 85.09, dc_gain_db 72.16, ugf_hz 2408 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | phase_margin_deg 78.26, dc_gain_db 72.12, ugf_hz 2403, phase_margin_deg 85, dc_gain_db 72.34, ugf_hz 2450 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | phase_margin_deg 78.55, dc_gain_db 73.17, ugf_hz 2372, phase_margin_deg 85.09, dc_gain_db 73.88, ugf_hz 2415 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | phase_margin_deg 78.23, dc_gain_db 72.98, ugf_hz 2410, phase_margin_deg 84.98, dc_gain_db 73.79, ugf_hz 2457 | met |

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
| tt | 0.0 | 1.8 | 0.75 | overshoot_mv 6.222e-06, overshoot_mv 0 | met |
| tt | 0.0 | 1.8 | 3.3 | overshoot_mv 32.11, overshoot_mv 30.05 | met |
| tt | 0.0 | 3.3 | 0.75 | overshoot_mv 1.11e-13, overshoot_mv 1.11e-13 | met |
| tt | 0.0 | 3.3 | 3.3 | overshoot_mv 32.15, overshoot_mv 30.19 | met |
| tt | 70.0 | 1.8 | 0.75 | overshoot_mv -1.11e-13, overshoot_mv 0 | met |
| tt | 70.0 | 1.8 | 3.3 | overshoot_mv 30.63, overshoot_mv 30.08 | met |
| tt | 70.0 | 3.3 | 0.75 | overshoot_mv 1.333e-06, overshoot_mv 1.11e-13 | met |
| tt | 70.0 | 3.3 | 3.3 | overshoot_mv 30.69, overshoot_mv 30.16 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | overshoot_mv 0.0002297, overshoot_mv 0.003175 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | overshoot_mv 32.89, overshoot_mv 31.76 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | overshoot_mv 8.39e-05, overshoot_mv 0.001631 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | overshoot_mv 33.01, overshoot_mv 31.83 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | overshoot_mv 0, overshoot_mv -1.11e-13 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | overshoot_mv 31.58, overshoot_mv 31.39 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | overshoot_mv 6.444e-06, overshoot_mv -1e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | overshoot_mv 31.65, overshoot_mv 31.48 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | overshoot_mv 9.556e-06, overshoot_mv -1.11e-13 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | overshoot_mv 31.48, overshoot_mv 29.48 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | overshoot_mv 1e-05, overshoot_mv -1.11e-13 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | overshoot_mv 31.53, overshoot_mv 29.54 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | overshoot_mv 0.04577, overshoot_mv -1.11e-13 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | overshoot_mv 30.07, overshoot_mv 29.28 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | overshoot_mv 0.04745, overshoot_mv 0 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | overshoot_mv 30.14, overshoot_mv 29.35 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | overshoot_mv 7.533e-06, overshoot_mv 0 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | overshoot_mv 36.1, overshoot_mv 35.88 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | overshoot_mv 3.556e-06, overshoot_mv 1.11e-13 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | overshoot_mv 36.18, overshoot_mv 35.94 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | overshoot_mv 0.02699, overshoot_mv 0 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | overshoot_mv 34.29, overshoot_mv 35.39 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | overshoot_mv 0.0275, overshoot_mv 0 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | overshoot_mv 34.36, overshoot_mv 35.47 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | overshoot_mv 8.728e-06, overshoot_mv 0.0002195 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | overshoot_mv 27.72, overshoot_mv 25.05 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | overshoot_mv 5.743e-06, overshoot_mv 0.0001392 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | overshoot_mv 27.77, overshoot_mv 25.11 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | overshoot_mv 6.219e-06, overshoot_mv 0 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | overshoot_mv 26.58, overshoot_mv 24.92 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | overshoot_mv -1.11e-13, overshoot_mv 0 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | overshoot_mv 26.65, overshoot_mv 25.01 | met |

### dropout

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | overshoot_mv 0 | met |
| tt | 0.0 | 1.8 | 3.3 | overshoot_mv 4e-05 | met |
| tt | 0.0 | 3.3 | 0.75 | overshoot_mv 0 | met |
| tt | 0.0 | 3.3 | 3.3 | overshoot_mv 3.522e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | overshoot_mv 7.778e-06 | met |
| tt | 70.0 | 1.8 | 3.3 | overshoot_mv 2.73 | met |
| tt | 70.0 | 3.3 | 0.75 | overshoot_mv 1.11e-13 | met |
| tt | 70.0 | 3.3 | 3.3 | overshoot_mv 2.805 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | overshoot_mv 0.0001961 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | overshoot_mv 0.000775 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | overshoot_mv 6.963e-05 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | overshoot_mv 0.0007919 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | overshoot_mv 0 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | overshoot_mv 2.793 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | overshoot_mv 1.995e-06 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | overshoot_mv 2.871 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | overshoot_mv 5.889e-05 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | overshoot_mv 0.3044 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | overshoot_mv 4.095e-05 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | overshoot_mv 0.3195 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | overshoot_mv 0.1378 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | overshoot_mv 4.344 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | overshoot_mv 0.1472 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | overshoot_mv 4.402 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | overshoot_mv 1.444e-05 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | overshoot_mv 3.486 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | overshoot_mv 1.427e-05 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | overshoot_mv 3.61 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | overshoot_mv 0.1071 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | overshoot_mv 9.073 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | overshoot_mv 0.1037 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | overshoot_mv 9.146 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | overshoot_mv 8.01e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | overshoot_mv 3e-05 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | overshoot_mv -6.605e-07 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | overshoot_mv 4.306e-05 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | overshoot_mv 0 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | overshoot_mv 6.279e-05 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | overshoot_mv 0 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | overshoot_mv 7e-05 | met |

### droop

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | droop_mv 99.43, release_mv 84.57 | met |
| tt | 0.0 | 1.8 | 3.3 | droop_mv 100.6, release_mv 92.18 | met |
| tt | 0.0 | 3.3 | 0.75 | droop_mv 99.43, release_mv 84.55 | met |
| tt | 0.0 | 3.3 | 3.3 | droop_mv 100.6, release_mv 92.18 | met |
| tt | 70.0 | 1.8 | 0.75 | droop_mv 123, release_mv 109.3 | met |
| tt | 70.0 | 1.8 | 3.3 | droop_mv 124.3, release_mv 111.1 | met |
| tt | 70.0 | 3.3 | 0.75 | droop_mv 123, release_mv 109.3 | met |
| tt | 70.0 | 3.3 | 3.3 | droop_mv 124.3, release_mv 111.1 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | droop_mv 99.34, release_mv 84.97 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | droop_mv 100.5, release_mv 93.52 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | droop_mv 99.34, release_mv 84.71 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | droop_mv 100.5, release_mv 93.48 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | droop_mv 122.9, release_mv 111.1 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | droop_mv 124.2, release_mv 113.1 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | droop_mv 122.9, release_mv 111.1 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | droop_mv 124.2, release_mv 113.1 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | droop_mv 99.48, release_mv 83.01 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | droop_mv 100.7, release_mv 90.23 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | droop_mv 99.48, release_mv 82.98 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | droop_mv 100.7, release_mv 90.23 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | droop_mv 123, release_mv 106.5 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | droop_mv 124.3, release_mv 108.3 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | droop_mv 123, release_mv 106.5 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | droop_mv 124.3, release_mv 108.2 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | droop_mv 99.49, release_mv 82.89 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | droop_mv 100.7, release_mv 90.36 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | droop_mv 99.49, release_mv 82.75 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | droop_mv 100.7, release_mv 90.33 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | droop_mv 123, release_mv 106.6 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | droop_mv 124.3, release_mv 108.4 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | droop_mv 123, release_mv 106.6 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | droop_mv 124.3, release_mv 108.4 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | droop_mv 99.33, release_mv 85.07 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | droop_mv 100.5, release_mv 93.41 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | droop_mv 99.32, release_mv 85.04 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | droop_mv 100.5, release_mv 93.4 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | droop_mv 122.9, release_mv 111 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | droop_mv 124.2, release_mv 113 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | droop_mv 122.9, release_mv 111 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | droop_mv 124.2, release_mv 113 | met |

### vddh_step

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | excursion_mv 10.09, up_10us_mv 6.608, down_10us_mv 4.671, up_1us_mv 10.09, down_1us_mv 6.076, excursion_mv 9.86, up_10us_mv 6.995, down_10us_mv 5.601, up_1us_mv 9.86, down_1us_mv 5.282 | met |
| tt | 0.0 | 1.8 | 3.3 | excursion_mv 11.42, up_10us_mv 7.155, down_10us_mv 4.851, up_1us_mv 11.42, down_1us_mv 7.398, excursion_mv 11.41, up_10us_mv 7.716, down_10us_mv 5.944, up_1us_mv 11.41, down_1us_mv 6.679 | met |
| tt | 0.0 | 3.3 | 0.75 | excursion_mv 10.09, up_10us_mv 6.611, down_10us_mv 4.673, up_1us_mv 10.09, down_1us_mv 6.077, excursion_mv 9.86, up_10us_mv 6.995, down_10us_mv 5.601, up_1us_mv 9.86, down_1us_mv 5.283 | met |
| tt | 0.0 | 3.3 | 3.3 | excursion_mv 11.42, up_10us_mv 7.156, down_10us_mv 4.85, up_1us_mv 11.42, down_1us_mv 7.399, excursion_mv 11.41, up_10us_mv 7.715, down_10us_mv 5.943, up_1us_mv 11.41, down_1us_mv 6.679 | met |
| tt | 70.0 | 1.8 | 0.75 | excursion_mv 9.682, up_10us_mv 6.055, down_10us_mv 4.501, up_1us_mv 9.682, down_1us_mv 5.554, excursion_mv 9.957, up_10us_mv 6.967, down_10us_mv 5.847, up_1us_mv 9.957, down_1us_mv 5.228 | met |
| tt | 70.0 | 1.8 | 3.3 | excursion_mv 9.96, up_10us_mv 6.194, down_10us_mv 4.581, up_1us_mv 9.96, down_1us_mv 5.784, excursion_mv 10.27, up_10us_mv 7.161, down_10us_mv 5.995, up_1us_mv 10.27, down_1us_mv 5.374 | met |
| tt | 70.0 | 3.3 | 0.75 | excursion_mv 9.685, up_10us_mv 6.06, down_10us_mv 4.502, up_1us_mv 9.685, down_1us_mv 5.555, excursion_mv 9.958, up_10us_mv 6.966, down_10us_mv 5.847, up_1us_mv 9.958, down_1us_mv 5.228 | met |
| tt | 70.0 | 3.3 | 3.3 | excursion_mv 9.959, up_10us_mv 6.195, down_10us_mv 4.581, up_1us_mv 9.959, down_1us_mv 5.784, excursion_mv 10.27, up_10us_mv 7.162, down_10us_mv 5.995, up_1us_mv 10.27, down_1us_mv 5.373 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | excursion_mv 9.541, up_10us_mv 6.428, down_10us_mv 4.106, up_1us_mv 9.541, down_1us_mv 7.396, excursion_mv 9.323, up_10us_mv 6.735, down_10us_mv 4.977, up_1us_mv 9.323, down_1us_mv 7.048 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | excursion_mv 10.75, up_10us_mv 6.966, down_10us_mv 4.591, up_1us_mv 10.75, down_1us_mv 8.981, excursion_mv 10.71, up_10us_mv 7.418, down_10us_mv 5.256, up_1us_mv 10.71, down_1us_mv 8.732 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | excursion_mv 9.541, up_10us_mv 6.427, down_10us_mv 4.106, up_1us_mv 9.541, down_1us_mv 7.396, excursion_mv 9.326, up_10us_mv 6.734, down_10us_mv 4.976, up_1us_mv 9.326, down_1us_mv 7.048 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | excursion_mv 10.75, up_10us_mv 6.966, down_10us_mv 4.592, up_1us_mv 10.75, down_1us_mv 8.981, excursion_mv 10.72, up_10us_mv 7.419, down_10us_mv 5.257, up_1us_mv 10.72, down_1us_mv 8.731 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | excursion_mv 9.292, up_10us_mv 5.82, down_10us_mv 3.994, up_1us_mv 9.292, down_1us_mv 7.168, excursion_mv 9.482, up_10us_mv 6.641, down_10us_mv 5.251, up_1us_mv 9.482, down_1us_mv 6.707 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | excursion_mv 9.553, up_10us_mv 5.951, down_10us_mv 4.064, up_1us_mv 9.553, down_1us_mv 7.454, excursion_mv 9.75, up_10us_mv 6.8, down_10us_mv 5.382, up_1us_mv 9.75, down_1us_mv 6.992 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | excursion_mv 9.287, up_10us_mv 5.82, down_10us_mv 3.994, up_1us_mv 9.287, down_1us_mv 7.168, excursion_mv 9.48, up_10us_mv 6.641, down_10us_mv 5.251, up_1us_mv 9.48, down_1us_mv 6.707 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | excursion_mv 9.554, up_10us_mv 5.95, down_10us_mv 4.065, up_1us_mv 9.554, down_1us_mv 7.452, excursion_mv 9.749, up_10us_mv 6.8, down_10us_mv 5.383, up_1us_mv 9.749, down_1us_mv 6.992 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | excursion_mv 10.27, up_10us_mv 6.818, down_10us_mv 5.313, up_1us_mv 10.27, down_1us_mv 4.195, excursion_mv 10.14, up_10us_mv 7.26, down_10us_mv 6.27, up_1us_mv 10.14, down_1us_mv 5.583 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | excursion_mv 11.81, up_10us_mv 7.423, down_10us_mv 5.567, up_1us_mv 11.81, down_1us_mv 5.271, excursion_mv 11.94, up_10us_mv 8.076, down_10us_mv 6.721, up_1us_mv 11.94, down_1us_mv 5.899 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | excursion_mv 10.27, up_10us_mv 6.82, down_10us_mv 5.313, up_1us_mv 10.27, down_1us_mv 4.195, excursion_mv 10.14, up_10us_mv 7.263, down_10us_mv 6.269, up_1us_mv 10.14, down_1us_mv 5.583 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | excursion_mv 11.81, up_10us_mv 7.422, down_10us_mv 5.567, up_1us_mv 11.81, down_1us_mv 5.274, excursion_mv 11.94, up_10us_mv 8.079, down_10us_mv 6.721, up_1us_mv 11.94, down_1us_mv 5.899 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | excursion_mv 9.643, up_10us_mv 6.349, down_10us_mv 5.106, up_1us_mv 9.643, down_1us_mv 3.902, excursion_mv 10.3, up_10us_mv 7.364, down_10us_mv 6.518, up_1us_mv 10.3, down_1us_mv 6.022 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | excursion_mv 9.923, up_10us_mv 6.502, down_10us_mv 5.204, up_1us_mv 9.923, down_1us_mv 3.976, excursion_mv 10.66, up_10us_mv 7.583, down_10us_mv 6.691, up_1us_mv 10.66, down_1us_mv 6.197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | excursion_mv 9.632, up_10us_mv 6.35, down_10us_mv 5.106, up_1us_mv 9.632, down_1us_mv 3.903, excursion_mv 10.3, up_10us_mv 7.364, down_10us_mv 6.518, up_1us_mv 10.3, down_1us_mv 6.022 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | excursion_mv 9.934, up_10us_mv 6.5, down_10us_mv 5.204, up_1us_mv 9.934, down_1us_mv 3.976, excursion_mv 10.66, up_10us_mv 7.583, down_10us_mv 6.691, up_1us_mv 10.66, down_1us_mv 6.197 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | excursion_mv 10.52, up_10us_mv 7.132, down_10us_mv 5.48, up_1us_mv 10.52, down_1us_mv 4.05, excursion_mv 10.52, up_10us_mv 7.562, down_10us_mv 6.415, up_1us_mv 10.52, down_1us_mv 5.535 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | excursion_mv 11.88, up_10us_mv 7.722, down_10us_mv 5.737, up_1us_mv 11.88, down_1us_mv 4.242, excursion_mv 12.15, up_10us_mv 8.348, down_10us_mv 6.85, up_1us_mv 12.15, down_1us_mv 5.836 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | excursion_mv 10.51, up_10us_mv 7.135, down_10us_mv 5.481, up_1us_mv 10.51, down_1us_mv 4.05, excursion_mv 10.51, up_10us_mv 7.563, down_10us_mv 6.415, up_1us_mv 10.51, down_1us_mv 5.535 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | excursion_mv 11.88, up_10us_mv 7.722, down_10us_mv 5.736, up_1us_mv 11.88, down_1us_mv 4.239, excursion_mv 12.15, up_10us_mv 8.347, down_10us_mv 6.848, up_1us_mv 12.15, down_1us_mv 5.836 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | excursion_mv 9.73, up_10us_mv 6.604, down_10us_mv 5.282, up_1us_mv 9.73, down_1us_mv 3.979, excursion_mv 10.56, up_10us_mv 7.603, down_10us_mv 6.658, up_1us_mv 10.56, down_1us_mv 6.018 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | excursion_mv 10.02, up_10us_mv 6.759, down_10us_mv 5.381, up_1us_mv 10.02, down_1us_mv 4.054, excursion_mv 10.89, up_10us_mv 7.82, down_10us_mv 6.831, up_1us_mv 10.89, down_1us_mv 6.19 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | excursion_mv 9.738, up_10us_mv 6.604, down_10us_mv 5.282, up_1us_mv 9.738, down_1us_mv 3.979, excursion_mv 10.56, up_10us_mv 7.604, down_10us_mv 6.659, up_1us_mv 10.56, down_1us_mv 6.019 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | excursion_mv 10.02, up_10us_mv 6.757, down_10us_mv 5.381, up_1us_mv 10.02, down_1us_mv 4.054, excursion_mv 10.89, up_10us_mv 7.82, down_10us_mv 6.831, up_1us_mv 10.89, down_1us_mv 6.19 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | excursion_mv 9.542, up_10us_mv 6.16, down_10us_mv 4.427, up_1us_mv 9.542, down_1us_mv 8.049, excursion_mv 9.168, up_10us_mv 6.449, down_10us_mv 4.928, up_1us_mv 9.168, down_1us_mv 7.377 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | excursion_mv 10.97, up_10us_mv 6.722, down_10us_mv 5.575, up_1us_mv 10.97, down_1us_mv 10.07, excursion_mv 10.78, up_10us_mv 7.183, down_10us_mv 5.223, up_1us_mv 10.78, down_1us_mv 9.531 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | excursion_mv 9.544, up_10us_mv 6.163, down_10us_mv 4.427, up_1us_mv 9.544, down_1us_mv 8.049, excursion_mv 9.168, up_10us_mv 6.448, down_10us_mv 4.928, up_1us_mv 9.168, down_1us_mv 7.376 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | excursion_mv 10.97, up_10us_mv 6.723, down_10us_mv 5.574, up_1us_mv 10.97, down_1us_mv 10.08, excursion_mv 10.78, up_10us_mv 7.183, down_10us_mv 5.223, up_1us_mv 10.78, down_1us_mv 9.531 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | excursion_mv 9.863, up_10us_mv 5.635, down_10us_mv 3.923, up_1us_mv 9.863, down_1us_mv 7.433, excursion_mv 9.676, up_10us_mv 6.423, down_10us_mv 5.19, up_1us_mv 9.676, down_1us_mv 6.987 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | excursion_mv 10.17, up_10us_mv 5.764, down_10us_mv 3.991, up_1us_mv 10.17, down_1us_mv 7.765, excursion_mv 10.01, up_10us_mv 6.604, down_10us_mv 5.322, up_1us_mv 10.01, down_1us_mv 7.318 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | excursion_mv 9.864, up_10us_mv 5.635, down_10us_mv 3.923, up_1us_mv 9.864, down_1us_mv 7.434, excursion_mv 9.675, up_10us_mv 6.423, down_10us_mv 5.191, up_1us_mv 9.675, down_1us_mv 6.987 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | excursion_mv 10.17, up_10us_mv 5.763, down_10us_mv 3.992, up_1us_mv 10.17, down_1us_mv 7.763, excursion_mv 10, up_10us_mv 6.605, down_10us_mv 5.323, up_1us_mv 10, down_1us_mv 7.318 | met |
