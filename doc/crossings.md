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
| tt | 0.0 | 3.3 | 3.3 | error_mv 0.05102, error_mv 0.3029 | met |
| tt | 70.0 | 1.8 | 0.75 | error_mv 0.9862, error_mv 1.114 | met |
| tt | 70.0 | 1.8 | 3.3 | error_mv 0.08436, error_mv 0.1158 | met |
| tt | 70.0 | 3.3 | 0.75 | error_mv 0.9186, error_mv 1.04 | met |
| tt | 70.0 | 3.3 | 3.3 | error_mv 0.01701, error_mv 0.04271 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_mv 4.257, error_mv 4.38 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_mv 0.4957, error_mv 0.1351 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_mv 4.165, error_mv 4.318 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_mv 0.3397, error_mv 0.07529 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_mv 0.9764, error_mv 1.1 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_mv 0.0948, error_mv 0.1254 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_mv 0.9075, error_mv 1.024 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_mv 0.0271, error_mv 0.0508 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_mv 4.758, error_mv 5.415 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_mv 0.09378, error_mv 0.1174 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_mv 4.714, error_mv 5.367 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_mv 0.04576, error_mv 0.06492 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_mv 1.093, error_mv 1.236 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_mv 0.07597, error_mv 0.1095 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_mv 1.03, error_mv 1.168 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_mv 0.01054, error_mv 0.03957 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_mv 4.296, error_mv 4.605 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_mv 0.363, error_mv 0.1565 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_mv 4.222, error_mv 4.543 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_mv 0.2483, error_mv 0.09648 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_mv 1.043, error_mv 1.176 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_mv 0.1182, error_mv 0.1523 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_mv 0.976, error_mv 1.1 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_mv 0.05236, error_mv 0.07941 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_mv 4.546, error_mv 5.178 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_mv 0.07767, error_mv 0.09894 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_mv 4.503, error_mv 5.132 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_mv 0.03001, error_mv 0.04712 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_mv 1.026, error_mv 1.16 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_mv 0.05798, error_mv 0.08747 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_mv 0.9643, error_mv 1.094 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_mv 0.009624, error_mv 0.01616 | met |

### line

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | dvout_mv 0.6235 | met |
| tt | 0.0 | 1.8 | 3.3 | dvout_mv 0.6866 | met |
| tt | 0.0 | 3.3 | 0.75 | dvout_mv 0.6255 | met |
| tt | 0.0 | 3.3 | 3.3 | dvout_mv 0.6873 | met |
| tt | 70.0 | 1.8 | 0.75 | dvout_mv 0.1661 | met |
| tt | 70.0 | 1.8 | 3.3 | dvout_mv 0.1651 | met |
| tt | 70.0 | 3.3 | 0.75 | dvout_mv 0.1664 | met |
| tt | 70.0 | 3.3 | 3.3 | dvout_mv 0.1652 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | dvout_mv 0.09422 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | dvout_mv 0.08883 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | dvout_mv 0.1184 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | dvout_mv 0.1095 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | dvout_mv 0.1536 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | dvout_mv 0.151 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | dvout_mv 0.1672 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | dvout_mv 0.1629 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | dvout_mv 0.09603 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | dvout_mv 0.1002 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | dvout_mv 0.09554 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | dvout_mv 0.0997 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | dvout_mv 0.2613 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | dvout_mv 0.2638 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | dvout_mv 0.2613 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | dvout_mv 0.2637 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | dvout_mv 0.08 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | dvout_mv 0.07817 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | dvout_mv 0.07965 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | dvout_mv 0.07775 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | dvout_mv 0.1277 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | dvout_mv 0.1254 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | dvout_mv 0.1277 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | dvout_mv 0.1253 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | dvout_mv 0.1143 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | dvout_mv 0.1183 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | dvout_mv 0.1284 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | dvout_mv 0.1269 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | dvout_mv 0.4015 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | dvout_mv 0.4064 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | dvout_mv 0.4384 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | dvout_mv 0.4412 | met |

### startup

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 3.916e-07, injector_na 1.399e-06, error_pct 1.543e-06, injector_na 1.398e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 5.395e-07, injector_na 1.398e-06, error_pct 1.404e-05, injector_na 1.398e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 3.916e-07, injector_na 1.947e-05, error_pct 2.385e-08, injector_na 1.944e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 1.557e-07, injector_na 1.947e-05, error_pct 1.402e-05, injector_na 1.944e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 6.75e-07, injector_na 6.356e-05, error_pct 8.483e-09, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 5.633e-07, injector_na 6.356e-05, error_pct 1.719e-08, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 3.756e-07, injector_na 0.0003142, error_pct 2.067e-14, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 1.58e-06, injector_na 0.0003142, error_pct 3.4e-08, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 1.044e-05, injector_na 1.318e-06, error_pct 0.000159, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 3.086e-05, injector_na 1.318e-06, error_pct 3.71e-05, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 3.122e-06, injector_na 2.877e-06, error_pct 8.673e-05, injector_na 2.878e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 3.313e-05, injector_na 2.877e-06, error_pct 1.932e-05, injector_na 2.878e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 9.28e-08, injector_na 4.595e-05, error_pct 3.605e-08, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 3.706e-07, injector_na 4.595e-05, error_pct 2.057e-14, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 9.277e-08, injector_na 7.779e-05, error_pct 2.06e-14, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 0, injector_na 7.779e-05, error_pct 1.182e-06, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 5.82e-07, injector_na 2.309e-06, error_pct 1.737e-14, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 9.872e-07, injector_na 2.309e-06, error_pct 1.821e-08, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 0, injector_na 0.0006699, error_pct 3.129e-07, injector_na 0.0006699 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 7.758e-08, injector_na 0.0006699, error_pct 7.758e-07, injector_na 0.0006699 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 9.768e-07, injector_na 0.0001197, error_pct 0, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 3.7e-07, injector_na 0.0001197, error_pct 0, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 1.218e-07, injector_na 0.002904, error_pct 2.057e-14, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 1.664e-06, injector_na 0.002904, error_pct 1.017e-06, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 6.747e-07, injector_na 1.3e-06, error_pct 0, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 9.511e-06, injector_na 1.3e-06, error_pct 1.723e-14, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 3.05e-07, injector_na 2.855e-06, error_pct 1.395e-08, injector_na 2.856e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 1.577e-05, injector_na 2.855e-06, error_pct 0, injector_na 2.856e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 1.809e-07, injector_na 4.549e-05, error_pct 2.787e-08, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 4.622e-07, injector_na 4.549e-05, error_pct 2.053e-14, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 0, injector_na 7.702e-05, error_pct 0, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 1.83e-07, injector_na 7.702e-05, error_pct 1.849e-06, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 0, injector_na 2.445e-06, error_pct 1.45e-05, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 1.725e-14, injector_na 2.445e-06, error_pct 3.108e-06, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 8.694e-08, injector_na 0.0006993, error_pct 7.829e-06, injector_na 0.0006993 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 1.725e-14, injector_na 0.0006993, error_pct 1.553e-06, injector_na 0.0006993 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 0.0001228, error_pct 2.063e-14, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 7.978e-07, injector_na 0.0001228, error_pct 0, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 1.072e-06, injector_na 0.003029, error_pct 1.013e-08, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 1.576e-06, injector_na 0.003029, error_pct 0, injector_na 0.003029 | met |

### bias_start

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 0.418, injector_na 1.398e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 0.4181, injector_na 1.399e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 0.0688, injector_na 1.947e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 0.01366, injector_na 1.947e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 0.0004809, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 0.0001068, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 0.0003939, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 0.0004383, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 0.07374, injector_na 1.342e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 0.3657, injector_na 1.326e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 0.3757, injector_na 2.877e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 0.3759, injector_na 2.877e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 0.5284, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 0.38, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 0.00667, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 0.0008253, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 0.001563, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 4.155e-05, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 0.0001757, injector_na 0.0006699 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 0.0001786, injector_na 0.0006699 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 2.486e-05, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 3.183e-05, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 5.073e-05, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 5.688e-05, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 0.4245, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 0.3641, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 7.72e-05, injector_na 2.855e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 9.263e-05, injector_na 2.855e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 3.006e-05, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 3.882e-05, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 5.518e-05, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 5.999e-05, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 0.3927, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 0.3937, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 0.3784, injector_na 0.0006993 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 0.3681, injector_na 0.0006993 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 0.01325, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 0.003769, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 0.0002085, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 0.0006237, injector_na 0.003029 | met |

### vddh_dip

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 8.726e-08, injector_na 1.399e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 9.389e-07, injector_na 1.398e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 3.494e-07, injector_na 1.947e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 0, injector_na 1.947e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 1.117e-06, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 4.648e-07, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 2.067e-14, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 9.292e-08, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 1.665e-07, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 1.404e-05, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 2.656e-07, injector_na 2.877e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 4.354e-06, injector_na 2.877e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 1.279e-07, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 4.511e-07, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 0, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 0, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 7.455e-07, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 1.723e-14, injector_na 2.309e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 1.735e-14, injector_na 0.0006699 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 7.758e-08, injector_na 0.0006699 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 9.002e-07, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 1.28e-06, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 0, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 1.79e-06, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 8.824e-07, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 1.552e-06, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 6.242e-07, injector_na 2.855e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 8.527e-07, injector_na 2.855e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 1.204e-06, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 1.849e-07, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 0, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 3.697e-07, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 3.474e-14, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 9.812e-08, injector_na 2.445e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 3.882e-07, injector_na 0.0006993 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 1.398e-06, injector_na 0.0006993 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 1.854e-06, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 7.367e-07, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 1.343e-06, injector_na 0.003029 | met |

### stability

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | phase_margin_deg 78.3, dc_gain_db 72.46, ugf_hz 2862, phase_margin_deg 84.52, dc_gain_db 72.01, ugf_hz 2888 | met |
| tt | 0.0 | 1.8 | 3.3 | phase_margin_deg 77.71, dc_gain_db 72.74, ugf_hz 2929, phase_margin_deg 84.22, dc_gain_db 72.49, ugf_hz 2968 | met |
| tt | 0.0 | 3.3 | 0.75 | phase_margin_deg 78.27, dc_gain_db 74.7, ugf_hz 2863, phase_margin_deg 84.52, dc_gain_db 75.03, ugf_hz 2890 | met |
| tt | 0.0 | 3.3 | 3.3 | phase_margin_deg 77.7, dc_gain_db 74.71, ugf_hz 2930, phase_margin_deg 84.21, dc_gain_db 75.11, ugf_hz 2970 | met |
| tt | 70.0 | 1.8 | 0.75 | phase_margin_deg 75.7, dc_gain_db 71.61, ugf_hz 3193, phase_margin_deg 84.3, dc_gain_db 71.58, ugf_hz 3267 | met |
| tt | 70.0 | 1.8 | 3.3 | phase_margin_deg 75.32, dc_gain_db 71.68, ugf_hz 3243, phase_margin_deg 84.17, dc_gain_db 71.8, ugf_hz 3323 | met |
| tt | 70.0 | 3.3 | 0.75 | phase_margin_deg 75.68, dc_gain_db 73.27, ugf_hz 3197, phase_margin_deg 84.29, dc_gain_db 73.93, ugf_hz 3271 | met |
| tt | 70.0 | 3.3 | 3.3 | phase_margin_deg 75.32, dc_gain_db 73.1, ugf_hz 3247, phase_margin_deg 84.16, dc_gain_db 73.85, ugf_hz 3328 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | phase_margin_deg 80.79, dc_gain_db 72.34, ugf_hz 2072, phase_margin_deg 85.41, dc_gain_db 71.58, ugf_hz 2083 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | phase_margin_deg 80.34, dc_gain_db 72.74, ugf_hz 2122, phase_margin_deg 85.16, dc_gain_db 72.24, ugf_hz 2144 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | phase_margin_deg 80.77, dc_gain_db 75.03, ugf_hz 2073, phase_margin_deg 85.41, dc_gain_db 75.27, ugf_hz 2085 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | phase_margin_deg 80.41, dc_gain_db 75.09, ugf_hz 2124, phase_margin_deg 85.15, dc_gain_db 75.4, ugf_hz 2145 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | phase_margin_deg 78.8, dc_gain_db 71.84, ugf_hz 2324, phase_margin_deg 85.22, dc_gain_db 71.55, ugf_hz 2363 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | phase_margin_deg 78.51, dc_gain_db 71.99, ugf_hz 2361, phase_margin_deg 85.12, dc_gain_db 71.87, ugf_hz 2404 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | phase_margin_deg 78.78, dc_gain_db 73.86, ugf_hz 2327, phase_margin_deg 85.22, dc_gain_db 74.38, ugf_hz 2366 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | phase_margin_deg 78.5, dc_gain_db 73.76, ugf_hz 2363, phase_margin_deg 85.11, dc_gain_db 74.36, ugf_hz 2406 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | phase_margin_deg 74.25, dc_gain_db 72.25, ugf_hz 4231, phase_margin_deg 83.25, dc_gain_db 72.05, ugf_hz 4302 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | phase_margin_deg 73.53, dc_gain_db 72.43, ugf_hz 4327, phase_margin_deg 82.86, dc_gain_db 72.39, ugf_hz 4421 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | phase_margin_deg 74.24, dc_gain_db 74.04, ugf_hz 4234, phase_margin_deg 83.24, dc_gain_db 74.46, ugf_hz 4305 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | phase_margin_deg 73.49, dc_gain_db 74, ugf_hz 4330, phase_margin_deg 82.86, dc_gain_db 74.49, ugf_hz 4424 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | phase_margin_deg 70.76, dc_gain_db 71.08, ugf_hz 4678, phase_margin_deg 82.96, dc_gain_db 71.29, ugf_hz 4852 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | phase_margin_deg 70.25, dc_gain_db 71.05, ugf_hz 4749, phase_margin_deg 82.8, dc_gain_db 71.41, ugf_hz 4937 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | phase_margin_deg 70.72, dc_gain_db 72.25, ugf_hz 4686, phase_margin_deg 82.95, dc_gain_db 73.08, ugf_hz 4860 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | phase_margin_deg 70.23, dc_gain_db 72.01, ugf_hz 4757, phase_margin_deg 82.79, dc_gain_db 72.95, ugf_hz 4946 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | phase_margin_deg 74.62, dc_gain_db 71.68, ugf_hz 4137, phase_margin_deg 83.42, dc_gain_db 70.98, ugf_hz 4200 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | phase_margin_deg 73.92, dc_gain_db 72.03, ugf_hz 4230, phase_margin_deg 83.08, dc_gain_db 71.6, ugf_hz 4317 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | phase_margin_deg 74.64, dc_gain_db 74.32, ugf_hz 4139, phase_margin_deg 83.41, dc_gain_db 74.65, ugf_hz 4202 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | phase_margin_deg 73.91, dc_gain_db 74.33, ugf_hz 4232, phase_margin_deg 83.07, dc_gain_db 74.73, ugf_hz 4320 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | phase_margin_deg 71.16, dc_gain_db 70.96, ugf_hz 4592, phase_margin_deg 83.15, dc_gain_db 70.78, ugf_hz 4753 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | phase_margin_deg 70.68, dc_gain_db 71.06, ugf_hz 4660, phase_margin_deg 83, dc_gain_db 71.06, ugf_hz 4834 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | phase_margin_deg 71.14, dc_gain_db 72.89, ugf_hz 4596, phase_margin_deg 83.15, dc_gain_db 73.53, ugf_hz 4757 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | phase_margin_deg 70.66, dc_gain_db 72.74, ugf_hz 4664, phase_margin_deg 83, dc_gain_db 73.46, ugf_hz 4838 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | phase_margin_deg 80.55, dc_gain_db 73, ugf_hz 2120, phase_margin_deg 85.29, dc_gain_db 72.72, ugf_hz 2134 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | phase_margin_deg 80.08, dc_gain_db 73.24, ugf_hz 2172, phase_margin_deg 85.01, dc_gain_db 73.12, ugf_hz 2195 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | phase_margin_deg 80.54, dc_gain_db 74.8, ugf_hz 2122, phase_margin_deg 85.29, dc_gain_db 75.12, ugf_hz 2136 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | phase_margin_deg 80.07, dc_gain_db 74.83, ugf_hz 2174, phase_margin_deg 85, dc_gain_db 75.22, ugf_hz 2197 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | phase_margin_deg 78.55, dc_gain_db 72.09, ugf_hz 2365, phase_margin_deg 85.09, dc_gain_db 72.16, ugf_hz 2408 | met |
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
| tt | 70.0 | 1.8 | 3.3 | peak_v 0.5417, peak_v 0.5394 | met |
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
| tt | 0.0 | 1.8 | 0.75 | overshoot_mv 4.444e-07, overshoot_mv 0 | met |
| tt | 0.0 | 1.8 | 3.3 | overshoot_mv 32.11, overshoot_mv 30.07 | met |
| tt | 0.0 | 3.3 | 0.75 | overshoot_mv -1.11e-13, overshoot_mv 0 | met |
| tt | 0.0 | 3.3 | 3.3 | overshoot_mv 32.16, overshoot_mv 30.2 | met |
| tt | 70.0 | 1.8 | 0.75 | overshoot_mv 1.11e-13, overshoot_mv -1.11e-13 | met |
| tt | 70.0 | 1.8 | 3.3 | overshoot_mv 30.64, overshoot_mv 30.09 | met |
| tt | 70.0 | 3.3 | 0.75 | overshoot_mv 6.982e-06, overshoot_mv 1.11e-13 | met |
| tt | 70.0 | 3.3 | 3.3 | overshoot_mv 30.69, overshoot_mv 30.17 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | overshoot_mv 0.0002178, overshoot_mv 0.003084 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | overshoot_mv 32.9, overshoot_mv 31.76 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | overshoot_mv 7.743e-05, overshoot_mv 0.00158 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | overshoot_mv 33.02, overshoot_mv 31.84 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | overshoot_mv 9.556e-06, overshoot_mv -9.158e-06 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | overshoot_mv 31.59, overshoot_mv 31.39 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | overshoot_mv 4.047e-06, overshoot_mv -1.11e-13 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | overshoot_mv 31.65, overshoot_mv 31.48 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | overshoot_mv 1.11e-13, overshoot_mv -1.11e-13 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | overshoot_mv 31.49, overshoot_mv 29.5 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | overshoot_mv 3.909e-06, overshoot_mv -1.11e-13 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | overshoot_mv 31.53, overshoot_mv 29.55 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | overshoot_mv 0.04568, overshoot_mv 0 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | overshoot_mv 30.08, overshoot_mv 29.29 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | overshoot_mv 0.04743, overshoot_mv 0 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | overshoot_mv 30.13, overshoot_mv 29.37 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | overshoot_mv 1.11e-13, overshoot_mv 6.024e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | overshoot_mv 36.09, overshoot_mv 35.89 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | overshoot_mv 1e-05, overshoot_mv 1.11e-13 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | overshoot_mv 36.18, overshoot_mv 35.95 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | overshoot_mv 0.02703, overshoot_mv 0 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | overshoot_mv 34.31, overshoot_mv 35.4 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | overshoot_mv 0.02755, overshoot_mv 1.11e-13 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | overshoot_mv 34.36, overshoot_mv 35.47 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | overshoot_mv 3.044e-06, overshoot_mv 0.0002253 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | overshoot_mv 27.73, overshoot_mv 25.06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | overshoot_mv 4.485e-07, overshoot_mv 0.0001343 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | overshoot_mv 27.78, overshoot_mv 25.13 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | overshoot_mv 9.333e-06, overshoot_mv -1e-05 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | overshoot_mv 26.59, overshoot_mv 24.93 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | overshoot_mv 1e-05, overshoot_mv -5.309e-06 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | overshoot_mv 26.65, overshoot_mv 25.02 | met |

### dropout

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | overshoot_mv 5.636e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | overshoot_mv 4.773e-05 | met |
| tt | 0.0 | 3.3 | 0.75 | overshoot_mv 0 | met |
| tt | 0.0 | 3.3 | 3.3 | overshoot_mv 3.778e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | overshoot_mv 5.556e-06 | met |
| tt | 70.0 | 1.8 | 3.3 | overshoot_mv 2.728 | met |
| tt | 70.0 | 3.3 | 0.75 | overshoot_mv 0 | met |
| tt | 70.0 | 3.3 | 3.3 | overshoot_mv 2.797 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | overshoot_mv 0.0001848 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | overshoot_mv 0.000768 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | overshoot_mv 7.376e-05 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | overshoot_mv 0.0007908 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | overshoot_mv 6.667e-06 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | overshoot_mv 2.792 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | overshoot_mv 0 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | overshoot_mv 2.87 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | overshoot_mv 4.077e-05 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | overshoot_mv 0.3032 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | overshoot_mv 4e-05 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | overshoot_mv 0.3198 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | overshoot_mv 0.1418 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | overshoot_mv 4.346 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | overshoot_mv 0.1469 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | overshoot_mv 4.398 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | overshoot_mv 1.222e-05 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | overshoot_mv 3.486 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | overshoot_mv 1.667e-05 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | overshoot_mv 3.609 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | overshoot_mv 0.1071 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | overshoot_mv 9.076 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | overshoot_mv 0.1016 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | overshoot_mv 9.15 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | overshoot_mv -1.395e-07 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | overshoot_mv 2.177e-05 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | overshoot_mv -6.704e-06 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | overshoot_mv 2.46e-05 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | overshoot_mv 6.525e-06 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | overshoot_mv 6.333e-05 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | overshoot_mv -2.301e-06 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | overshoot_mv 6.998e-05 | met |
