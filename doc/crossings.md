# Crossing runs

This file is written by `doc/make_crossings.py` from the runs of `make crossings`. Each block's shortest bench, with `droop` and `vddh_step` beside them, ran at every combination of the corners below, 0 and 70 C, VDDH 1.8 and 3.3 V and VDDL 0.75 and 3.3 V, without mismatch. The VDDL detector's benches, `vddl_line` and `takeover_stability`, set VDDL themselves, so they ran at every combination of the corners, temperatures and VDDH levels only. A figure is judged against the bound of the binding or own row that uses it. The netlist column gives what signoff simulated: the schematic, or the extracted layout (configured). Where a light and a heavy load both print a figure, both are shown in that order. The `vddh_step` bench steps VDDH between 1.8 and 3.3 V itself, so its VDDH column gives only the level that it powers up at.

| Corner | Transistors and passives | Netlist |
|---|---|---|
| tt | typical transistors and passives | configured |
| ss_cold | slow transistors, slow passives | configured |
| ff_hot | fast transistors, fast passives | configured |
| ss_bcs | slow transistors, fast passives | configured |
| ff_wcs | fast transistors, slow passives | configured |

## Summary

480 of 480 runs met every bound.
No run missed a bound or failed.

## Runs

### function

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_mv 0.126, error_mv 0.5049 | met |
| tt | 0.0 | 1.8 | 3.3 | error_mv 0.124, error_mv 0.4985 | met |
| tt | 0.0 | 3.3 | 0.75 | error_mv 0.06954, error_mv 0.3591 | met |
| tt | 0.0 | 3.3 | 3.3 | error_mv 0.06808, error_mv 0.3537 | met |
| tt | 70.0 | 1.8 | 0.75 | error_mv 0.118, error_mv 0.1508 | met |
| tt | 70.0 | 1.8 | 3.3 | error_mv 0.1156, error_mv 0.1479 | met |
| tt | 70.0 | 3.3 | 0.75 | error_mv 0.04633, error_mv 0.07154 | met |
| tt | 70.0 | 3.3 | 3.3 | error_mv 0.04432, error_mv 0.06925 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_mv 0.1332, error_mv 0.1817 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_mv 0.1304, error_mv 0.1678 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_mv 0.07365, error_mv 0.1026 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_mv 0.07192, error_mv 0.09474 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_mv 0.1181, error_mv 0.1506 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_mv 0.1159, error_mv 0.1479 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_mv 0.04641, error_mv 0.07018 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_mv 0.04467, error_mv 0.06825 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_mv 0.1227, error_mv 0.148 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_mv 0.1207, error_mv 0.1453 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_mv 0.06893, error_mv 0.08754 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_mv 0.06737, error_mv 0.08562 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_mv 0.125, error_mv 0.1592 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_mv 0.122, error_mv 0.1557 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_mv 0.05554, error_mv 0.08322 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_mv 0.0528, error_mv 0.08023 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_mv 0.1531, error_mv 0.1814 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_mv 0.1509, error_mv 0.1783 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_mv 0.09399, error_mv 0.1126 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_mv 0.09247, error_mv 0.1107 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_mv 0.1419, error_mv 0.1779 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_mv 0.1396, error_mv 0.1751 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_mv 0.07196, error_mv 0.09883 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_mv 0.07016, error_mv 0.09677 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_mv 0.1036, error_mv 0.1307 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_mv 0.1016, error_mv 0.126 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_mv 0.05045, error_mv 0.06946 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_mv 0.04899, error_mv 0.06649 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_mv 0.1151, error_mv 0.1459 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_mv 0.1118, error_mv 0.142 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_mv 0.04401, error_mv 0.06895 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_mv 0.041, error_mv 0.06568 | met |

### line

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | dvout_mv 0.7358 | met |
| tt | 0.0 | 1.8 | 3.3 | dvout_mv 0.7352 | met |
| tt | 0.0 | 3.3 | 0.75 | dvout_mv 0.7282 | met |
| tt | 0.0 | 3.3 | 3.3 | dvout_mv 0.7281 | met |
| tt | 70.0 | 1.8 | 0.75 | dvout_mv 0.1701 | met |
| tt | 70.0 | 1.8 | 3.3 | dvout_mv 0.1695 | met |
| tt | 70.0 | 3.3 | 0.75 | dvout_mv 0.1675 | met |
| tt | 70.0 | 3.3 | 3.3 | dvout_mv 0.1669 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | dvout_mv 0.09478 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | dvout_mv 0.08348 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | dvout_mv 0.05209 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | dvout_mv 0.05722 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | dvout_mv 0.144 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | dvout_mv 0.1434 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | dvout_mv 0.1232 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | dvout_mv 0.123 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | dvout_mv 0.1082 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | dvout_mv 0.1074 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | dvout_mv 0.1075 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | dvout_mv 0.1068 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | dvout_mv 0.2699 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | dvout_mv 0.2693 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | dvout_mv 0.2698 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | dvout_mv 0.2692 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | dvout_mv 0.08683 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | dvout_mv 0.08562 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | dvout_mv 0.08625 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | dvout_mv 0.08512 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | dvout_mv 0.1315 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | dvout_mv 0.1307 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | dvout_mv 0.1314 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | dvout_mv 0.1306 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | dvout_mv 0.1054 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | dvout_mv 0.1037 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | dvout_mv 0.1049 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | dvout_mv 0.105 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | dvout_mv 0.399 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | dvout_mv 0.3987 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | dvout_mv 0.3974 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | dvout_mv 0.3971 | met |

### startup

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 7.02e-07, injector_na 1.398e-06, error_pct 2.587e-08, injector_na 1.398e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 0, injector_na 1.398e-06, error_pct 1.205e-07, injector_na 1.398e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 1.728e-14, injector_na 1.946e-05, error_pct 3.767e-08, injector_na 1.944e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 2.335e-07, injector_na 1.946e-05, error_pct 1.727e-14, injector_na 1.944e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 6.356e-05, error_pct 0, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 0, injector_na 6.356e-05, error_pct 1.039e-06, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 0, injector_na 0.0003142, error_pct 0, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 3.222e-07, injector_na 0.0003142, error_pct 2.063e-14, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 0.0001228, injector_na 1.318e-06, error_pct 0.00158, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 6.221e-05, injector_na 1.318e-06, error_pct 0.0008324, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 5.808e-05, injector_na 2.878e-06, error_pct 0.0008415, injector_na 2.878e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 3.208e-05, injector_na 2.878e-06, error_pct 0.000437, injector_na 2.878e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 4.595e-05, error_pct 9.273e-07, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 2.057e-14, injector_na 4.595e-05, error_pct 0, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 1.505e-08, injector_na 7.779e-05, error_pct 0, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 9.262e-08, injector_na 7.779e-05, error_pct 9.692e-07, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 6.972e-07, injector_na 2.308e-06, error_pct 1.761e-07, injector_na 2.308e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 7.625e-07, injector_na 2.308e-06, error_pct 1.287e-07, injector_na 2.308e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 4.655e-07, injector_na 0.0006698, error_pct 1.552e-07, injector_na 0.0006698 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 6.983e-07, injector_na 0.0006698, error_pct 0, injector_na 0.0006698 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 6.476e-07, injector_na 0.0001197, error_pct 1.11e-06, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 1.522e-06, injector_na 0.0001197, error_pct 1.418e-06, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 2.053e-14, injector_na 0.002904, error_pct 0, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 1.076e-06, injector_na 0.002904, error_pct 1.611e-06, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 3.61e-07, injector_na 1.3e-06, error_pct 1.723e-14, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 5.753e-07, injector_na 1.3e-06, error_pct 1.723e-14, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 4.175e-07, injector_na 2.855e-06, error_pct 1.722e-14, injector_na 2.855e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 1.548e-07, injector_na 2.855e-06, error_pct 7.58e-08, injector_na 2.856e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 1.849e-07, injector_na 4.549e-05, error_pct 4.413e-08, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 4.273e-08, injector_na 4.549e-05, error_pct 1.849e-06, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 0, injector_na 7.702e-05, error_pct 1.849e-06, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 0, injector_na 7.702e-05, error_pct 1.849e-06, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 1.469e-05, injector_na 2.444e-06, error_pct 0.0002672, injector_na 2.444e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 7.813e-06, injector_na 2.444e-06, error_pct 0.0001277, injector_na 2.444e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 5.555e-06, injector_na 0.0006993, error_pct 0.0001466, injector_na 0.0006992 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 3.224e-06, injector_na 0.0006993, error_pct 7.479e-05, injector_na 0.0006992 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 1.421e-06, injector_na 0.0001228, error_pct 0, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 3.709e-07, injector_na 0.0001228, error_pct 0, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 3.527e-07, injector_na 0.003029, error_pct 9.266e-07, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 0, injector_na 0.003029, error_pct 5.795e-07, injector_na 0.003029 | met |

### bias_start

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 0.3776, injector_na 1.399e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 0.3778, injector_na 1.398e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 0.3477, injector_na 1.946e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 0.335, injector_na 1.946e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 0.0056, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 0.003478, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 0.0002279, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 0.0002635, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 0.04629, injector_na 1.327e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 0.01221, injector_na 1.285e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 0.3365, injector_na 2.877e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 0.3378, injector_na 2.877e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 0.4927, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 0.4897, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 0.02518, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 0.01724, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 0.06768, injector_na 2.308e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 0.03103, injector_na 2.308e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 0.0001198, injector_na 0.0006698 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 0.0001259, injector_na 0.0006698 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 1.86e-05, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 2.017e-05, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 3.405e-05, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 3.449e-05, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 0.3953, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 0.3945, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 9.121e-05, injector_na 2.856e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 1.399e-05, injector_na 2.856e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 1.315e-05, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 1.677e-05, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 3.766e-05, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 3.926e-05, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 0.3512, injector_na 2.439e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 0.355, injector_na 2.439e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 0.348, injector_na 0.0006993 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 0.3486, injector_na 0.0006993 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 0.07266, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 0.04976, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 0.00207, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 0.001266, injector_na 0.003029 | met |

### vddh_dip

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | error_pct 1.012e-06, injector_na 1.398e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | error_pct 0, injector_na 1.399e-06 | met |
| tt | 0.0 | 3.3 | 0.75 | error_pct 1.728e-14, injector_na 1.946e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | error_pct 2.916e-08, injector_na 1.946e-05 | met |
| tt | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 6.356e-05 | met |
| tt | 70.0 | 1.8 | 3.3 | error_pct 2.064e-14, injector_na 6.356e-05 | met |
| tt | 70.0 | 3.3 | 0.75 | error_pct 1.041e-06, injector_na 0.0003142 | met |
| tt | 70.0 | 3.3 | 3.3 | error_pct 7.739e-07, injector_na 0.0003142 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | error_pct 3.107e-06, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | error_pct 1.157e-06, injector_na 1.318e-06 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | error_pct 1.553e-06, injector_na 2.878e-06 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | error_pct 2.1e-07, injector_na 2.878e-06 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | error_pct 2.057e-14, injector_na 4.595e-05 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | error_pct 2.057e-14, injector_na 7.779e-05 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | error_pct 1.385e-06, injector_na 7.779e-05 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | error_pct 3.431e-07, injector_na 2.308e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | error_pct 3.895e-07, injector_na 2.308e-06 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | error_pct 4.656e-07, injector_na 0.0006698 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | error_pct 1.019e-06, injector_na 0.0006698 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | error_pct 8.711e-07, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | error_pct 6.476e-07, injector_na 0.0001197 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | error_pct 2.053e-14, injector_na 0.002904 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | error_pct 1.11e-06, injector_na 0.002904 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | error_pct 3.578e-07, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | error_pct 1.008e-06, injector_na 1.3e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | error_pct 1.163e-06, injector_na 2.856e-06 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | error_pct 1.173e-06, injector_na 2.856e-06 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | error_pct 1.413e-06, injector_na 4.549e-05 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | error_pct 0, injector_na 7.702e-05 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | error_pct 2.052e-14, injector_na 7.702e-05 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | error_pct 4.887e-07, injector_na 2.444e-06 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | error_pct 0, injector_na 2.444e-06 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | error_pct 1.553e-06, injector_na 0.0006993 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | error_pct 0, injector_na 0.0006993 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | error_pct 0, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | error_pct 2.782e-07, injector_na 0.0001228 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | error_pct 8.666e-07, injector_na 0.003029 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | error_pct 0, injector_na 0.003029 | met |

### stability

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | phase_margin_deg 79.3, dc_gain_db 71.95, ugf_hz 2671, phase_margin_deg 84.85, dc_gain_db 71.13, ugf_hz 2667 | met |
| tt | 0.0 | 1.8 | 3.3 | phase_margin_deg 79.13, dc_gain_db 72.09, ugf_hz 2705, phase_margin_deg 84.74, dc_gain_db 71.44, ugf_hz 2738 | met |
| tt | 0.0 | 3.3 | 0.75 | phase_margin_deg 79.29, dc_gain_db 74.62, ugf_hz 2672, phase_margin_deg 84.85, dc_gain_db 74.83, ugf_hz 2669 | met |
| tt | 0.0 | 3.3 | 3.3 | phase_margin_deg 79.12, dc_gain_db 74.69, ugf_hz 2707, phase_margin_deg 84.73, dc_gain_db 75, ugf_hz 2740 | met |
| tt | 70.0 | 1.8 | 0.75 | phase_margin_deg 77.03, dc_gain_db 71.32, ugf_hz 2977, phase_margin_deg 84.74, dc_gain_db 71.09, ugf_hz 3033 | met |
| tt | 70.0 | 1.8 | 3.3 | phase_margin_deg 76.96, dc_gain_db 71.35, ugf_hz 2991, phase_margin_deg 84.7, dc_gain_db 71.18, ugf_hz 3057 | met |
| tt | 70.0 | 3.3 | 0.75 | phase_margin_deg 77.02, dc_gain_db 73.21, ugf_hz 2981, phase_margin_deg 84.73, dc_gain_db 73.79, ugf_hz 3037 | met |
| tt | 70.0 | 3.3 | 3.3 | phase_margin_deg 76.95, dc_gain_db 73.2, ugf_hz 2995, phase_margin_deg 84.7, dc_gain_db 73.81, ugf_hz 3061 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | phase_margin_deg 81.59, dc_gain_db 71.79, ugf_hz 1934, phase_margin_deg 85.7, dc_gain_db 70.66, ugf_hz 1924 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | phase_margin_deg 81.49, dc_gain_db 71.95, ugf_hz 1959, phase_margin_deg 85.61, dc_gain_db 71.02, ugf_hz 1978 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | phase_margin_deg 81.58, dc_gain_db 74.82, ugf_hz 1935, phase_margin_deg 85.7, dc_gain_db 74.95, ugf_hz 1926 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | phase_margin_deg 81.56, dc_gain_db 74.9, ugf_hz 1960, phase_margin_deg 85.6, dc_gain_db 75.15, ugf_hz 1979 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | phase_margin_deg 79.87, dc_gain_db 71.47, ugf_hz 2163, phase_margin_deg 85.62, dc_gain_db 71.02, ugf_hz 2193 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | phase_margin_deg 79.82, dc_gain_db 71.51, ugf_hz 2173, phase_margin_deg 85.59, dc_gain_db 71.13, ugf_hz 2210 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | phase_margin_deg 79.86, dc_gain_db 73.64, ugf_hz 2166, phase_margin_deg 85.6, dc_gain_db 74.12, ugf_hz 2196 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | phase_margin_deg 79.81, dc_gain_db 73.64, ugf_hz 2176, phase_margin_deg 85.57, dc_gain_db 74.15, ugf_hz 2213 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | phase_margin_deg 75.67, dc_gain_db 71.85, ugf_hz 3947, phase_margin_deg 83.65, dc_gain_db 71.27, ugf_hz 3961 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | phase_margin_deg 75.41, dc_gain_db 71.97, ugf_hz 4001, phase_margin_deg 83.48, dc_gain_db 71.55, ugf_hz 4075 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | phase_margin_deg 75.66, dc_gain_db 74.1, ugf_hz 3950, phase_margin_deg 83.65, dc_gain_db 74.38, ugf_hz 3964 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | phase_margin_deg 75.4, dc_gain_db 74.17, ugf_hz 4004, phase_margin_deg 83.48, dc_gain_db 74.56, ugf_hz 4078 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | phase_margin_deg 72.54, dc_gain_db 70.92, ugf_hz 4372, phase_margin_deg 83.49, dc_gain_db 70.89, ugf_hz 4503 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | phase_margin_deg 72.42, dc_gain_db 70.94, ugf_hz 4395, phase_margin_deg 83.44, dc_gain_db 70.97, ugf_hz 4540 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | phase_margin_deg 72.5, dc_gain_db 72.4, ugf_hz 4380, phase_margin_deg 83.49, dc_gain_db 73.1, ugf_hz 4511 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | phase_margin_deg 72.39, dc_gain_db 72.38, ugf_hz 4402, phase_margin_deg 83.43, dc_gain_db 73.11, ugf_hz 4549 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | phase_margin_deg 76.11, dc_gain_db 71.15, ugf_hz 3835, phase_margin_deg 83.88, dc_gain_db 70.05, ugf_hz 3843 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | phase_margin_deg 75.87, dc_gain_db 71.3, ugf_hz 3887, phase_margin_deg 83.73, dc_gain_db 70.41, ugf_hz 3955 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | phase_margin_deg 76.1, dc_gain_db 74.15, ugf_hz 3837, phase_margin_deg 83.87, dc_gain_db 74.37, ugf_hz 3846 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | phase_margin_deg 75.86, dc_gain_db 74.22, ugf_hz 3889, phase_margin_deg 83.72, dc_gain_db 74.56, ugf_hz 3958 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | phase_margin_deg 73.02, dc_gain_db 70.62, ugf_hz 4256, phase_margin_deg 83.77, dc_gain_db 70.28, ugf_hz 4378 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | phase_margin_deg 72.93, dc_gain_db 70.65, ugf_hz 4277, phase_margin_deg 83.68, dc_gain_db 70.38, ugf_hz 4413 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | phase_margin_deg 73.01, dc_gain_db 72.72, ugf_hz 4260, phase_margin_deg 83.73, dc_gain_db 73.32, ugf_hz 4382 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | phase_margin_deg 72.91, dc_gain_db 72.71, ugf_hz 4280, phase_margin_deg 83.67, dc_gain_db 73.33, ugf_hz 4417 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | phase_margin_deg 81.31, dc_gain_db 72.54, ugf_hz 1991, phase_margin_deg 85.54, dc_gain_db 71.9, ugf_hz 1984 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | phase_margin_deg 81.17, dc_gain_db 72.67, ugf_hz 2018, phase_margin_deg 85.43, dc_gain_db 72.18, ugf_hz 2038 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | phase_margin_deg 81.45, dc_gain_db 74.79, ugf_hz 1993, phase_margin_deg 85.54, dc_gain_db 74.98, ugf_hz 1986 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | phase_margin_deg 81.15, dc_gain_db 74.87, ugf_hz 2020, phase_margin_deg 85.43, dc_gain_db 75.17, ugf_hz 2040 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | phase_margin_deg 79.58, dc_gain_db 71.82, ugf_hz 2220, phase_margin_deg 85.46, dc_gain_db 71.66, ugf_hz 2253 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | phase_margin_deg 79.53, dc_gain_db 71.85, ugf_hz 2231, phase_margin_deg 85.41, dc_gain_db 71.75, ugf_hz 2270 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | phase_margin_deg 79.55, dc_gain_db 73.21, ugf_hz 2226, phase_margin_deg 85.44, dc_gain_db 73.79, ugf_hz 2259 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | phase_margin_deg 79.49, dc_gain_db 73.2, ugf_hz 2237, phase_margin_deg 85.4, dc_gain_db 73.81, ugf_hz 2277 | met |

### sequence

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | peak_v 0.6423, peak_v 0.6421 | met |
| tt | 0.0 | 1.8 | 3.3 | peak_v 0.6627, peak_v 0.6421 | met |
| tt | 0.0 | 3.3 | 0.75 | peak_v 0.6625, peak_v 0.6429 | met |
| tt | 0.0 | 3.3 | 3.3 | peak_v 0.6628, peak_v 0.6429 | met |
| tt | 70.0 | 1.8 | 0.75 | peak_v 0.5553, peak_v 0.5379 | met |
| tt | 70.0 | 1.8 | 3.3 | peak_v 0.5571, peak_v 0.5583 | met |
| tt | 70.0 | 3.3 | 0.75 | peak_v 0.5554, peak_v 0.5558 | met |
| tt | 70.0 | 3.3 | 3.3 | peak_v 0.5573, peak_v 0.5585 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | peak_v 0.6437, peak_v 0.6437 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | peak_v 0.6549, peak_v 0.6437 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | peak_v 0.6561, peak_v 0.6438 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | peak_v 0.6576, peak_v 0.6438 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | peak_v 0.5545, peak_v 0.5396 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | peak_v 0.5548, peak_v 0.5552 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | peak_v 0.5547, peak_v 0.5548 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | peak_v 0.555, peak_v 0.5555 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | peak_v 0.6443, peak_v 0.6443 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | peak_v 0.6713, peak_v 0.6443 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | peak_v 0.6669, peak_v 0.6444 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | peak_v 0.6714, peak_v 0.6444 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | peak_v 0.5595, peak_v 0.5598 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | peak_v 0.5666, peak_v 0.5695 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | peak_v 0.5598, peak_v 0.5601 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | peak_v 0.5669, peak_v 0.5699 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | peak_v 0.6445, peak_v 0.6445 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | peak_v 0.671, peak_v 0.6445 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | peak_v 0.6684, peak_v 0.6446 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | peak_v 0.671, peak_v 0.6446 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | peak_v 0.5607, peak_v 0.5615 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | peak_v 0.5665, peak_v 0.5695 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | peak_v 0.5608, peak_v 0.5616 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | peak_v 0.5667, peak_v 0.5696 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | peak_v 0.6436, peak_v 0.6436 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | peak_v 0.6519, peak_v 0.6436 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | peak_v 0.6572, peak_v 0.6437 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | peak_v 0.6585, peak_v 0.6437 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | peak_v 0.5539, peak_v 0.5392 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | peak_v 0.5546, peak_v 0.555 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | peak_v 0.5544, peak_v 0.5544 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | peak_v 0.5551, peak_v 0.5555 | met |

### brownout

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | overshoot_mv 1.11e-13, overshoot_mv 0 | met |
| tt | 0.0 | 1.8 | 3.3 | overshoot_mv 0.3187, overshoot_mv 4.685 | met |
| tt | 0.0 | 3.3 | 0.75 | overshoot_mv 8.505e-06, overshoot_mv 1.11e-13 | met |
| tt | 0.0 | 3.3 | 3.3 | overshoot_mv 0.2993, overshoot_mv 4.644 | met |
| tt | 70.0 | 1.8 | 0.75 | overshoot_mv 0, overshoot_mv 1.11e-13 | met |
| tt | 70.0 | 1.8 | 3.3 | overshoot_mv 0, overshoot_mv -1.11e-13 | met |
| tt | 70.0 | 3.3 | 0.75 | overshoot_mv 1.289e-05, overshoot_mv 0 | met |
| tt | 70.0 | 3.3 | 3.3 | overshoot_mv -1.11e-13, overshoot_mv -2.22e-13 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | overshoot_mv 0.002166, overshoot_mv 0.02634 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | overshoot_mv 0.001255, overshoot_mv 1.845 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | overshoot_mv 0.001072, overshoot_mv 0.0141 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | overshoot_mv 0.0006583, overshoot_mv 1.778 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | overshoot_mv 0, overshoot_mv -1e-05 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | overshoot_mv 0, overshoot_mv 5.728e-06 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | overshoot_mv 1.11e-13, overshoot_mv -9.417e-06 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | overshoot_mv 0, overshoot_mv -9.132e-06 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | overshoot_mv -1.11e-13, overshoot_mv -2.22e-13 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | overshoot_mv 3.229, overshoot_mv 7.378 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | overshoot_mv 0, overshoot_mv -1.11e-13 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | overshoot_mv 3.202, overshoot_mv 7.326 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | overshoot_mv 4.511e-05, overshoot_mv 4.444e-07 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | overshoot_mv 1.748, overshoot_mv 0.7645 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | overshoot_mv 0.00011, overshoot_mv 0 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | overshoot_mv 1.744, overshoot_mv 0.7359 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | overshoot_mv 2.182e-06, overshoot_mv 0 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | overshoot_mv 1.78, overshoot_mv 5.376 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | overshoot_mv 4.222e-06, overshoot_mv -1.11e-13 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | overshoot_mv 1.757, overshoot_mv 5.321 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | overshoot_mv 3e-05, overshoot_mv 1.11e-13 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | overshoot_mv 0.7595, overshoot_mv 7.778e-06 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | overshoot_mv 2e-05, overshoot_mv 0 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | overshoot_mv 0.7531, overshoot_mv 0 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | overshoot_mv 0.0002668, overshoot_mv 0.004603 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | overshoot_mv 0.0001712, overshoot_mv 3.576 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | overshoot_mv 0.0001088, overshoot_mv 0.00266 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | overshoot_mv 8.479e-05, overshoot_mv 3.513 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | overshoot_mv 8.325e-06, overshoot_mv -1e-05 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | overshoot_mv 9.334e-06, overshoot_mv -1.11e-13 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | overshoot_mv 0, overshoot_mv -1e-05 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | overshoot_mv 2.22e-13, overshoot_mv 0 | met |

### dropout

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | overshoot_mv 2.82e-06 | met |
| tt | 0.0 | 1.8 | 3.3 | overshoot_mv 0 | met |
| tt | 0.0 | 3.3 | 0.75 | overshoot_mv 1e-05 | met |
| tt | 0.0 | 3.3 | 3.3 | overshoot_mv 2.821e-06 | met |
| tt | 70.0 | 1.8 | 0.75 | overshoot_mv 0 | met |
| tt | 70.0 | 1.8 | 3.3 | overshoot_mv 0 | met |
| tt | 70.0 | 3.3 | 0.75 | overshoot_mv 2.384e-06 | met |
| tt | 70.0 | 3.3 | 3.3 | overshoot_mv 1.11e-13 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | overshoot_mv 0.002068 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | overshoot_mv 0.001148 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | overshoot_mv 0.001021 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | overshoot_mv 0.0005696 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | overshoot_mv 1.111e-06 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | overshoot_mv 1.11e-13 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | overshoot_mv 0 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | overshoot_mv 2.604e-06 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | overshoot_mv 3.147e-06 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | overshoot_mv 0.762 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | overshoot_mv 9.669e-06 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | overshoot_mv 0.6856 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | overshoot_mv 0.00803 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | overshoot_mv 0.5339 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | overshoot_mv 0.00852 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | overshoot_mv 0.5276 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | overshoot_mv 1e-05 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | overshoot_mv 7.778e-06 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | overshoot_mv 1.67e-05 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | overshoot_mv 1.133e-05 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | overshoot_mv 0.00155 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | overshoot_mv 0.03228 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | overshoot_mv 0.00167 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | overshoot_mv 0.03073 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | overshoot_mv 0.0002816 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | overshoot_mv 0.0001548 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | overshoot_mv 0.0001044 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | overshoot_mv 6.616e-05 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | overshoot_mv -3.816e-07 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | overshoot_mv 0 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | overshoot_mv 8.724e-06 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | overshoot_mv 4.555e-06 | met |

### droop

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | droop_mv 99.53, release_mv 84.46 | met |
| tt | 0.0 | 1.8 | 3.3 | droop_mv 98.18, release_mv 90.84 | met |
| tt | 0.0 | 3.3 | 0.75 | droop_mv 99.53, release_mv 84.43 | met |
| tt | 0.0 | 3.3 | 3.3 | droop_mv 98.18, release_mv 90.84 | met |
| tt | 70.0 | 1.8 | 0.75 | droop_mv 122.7, release_mv 110.5 | met |
| tt | 70.0 | 1.8 | 3.3 | droop_mv 121.8, release_mv 110 | met |
| tt | 70.0 | 3.3 | 0.75 | droop_mv 122.7, release_mv 110.5 | met |
| tt | 70.0 | 3.3 | 3.3 | droop_mv 121.8, release_mv 110 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | droop_mv 99.56, release_mv 84.68 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | droop_mv 98.2, release_mv 92.11 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | droop_mv 99.56, release_mv 84.64 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | droop_mv 98.19, release_mv 92.1 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | droop_mv 122.7, release_mv 112.3 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | droop_mv 121.8, release_mv 111.9 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | droop_mv 122.7, release_mv 112.3 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | droop_mv 121.8, release_mv 111.9 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | droop_mv 99.49, release_mv 82.76 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | droop_mv 98.19, release_mv 89.02 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | droop_mv 99.49, release_mv 82.72 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | droop_mv 98.19, release_mv 89.02 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | droop_mv 122.6, release_mv 107.8 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | droop_mv 121.7, release_mv 107.4 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | droop_mv 122.6, release_mv 107.8 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | droop_mv 121.7, release_mv 107.3 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | droop_mv 99.84, release_mv 83.01 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | droop_mv 98.47, release_mv 89.42 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | droop_mv 99.84, release_mv 82.97 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | droop_mv 98.46, release_mv 89.42 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | droop_mv 122.9, release_mv 108.2 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | droop_mv 122, release_mv 107.8 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | droop_mv 122.9, release_mv 108.2 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | droop_mv 122, release_mv 107.8 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | droop_mv 99.2, release_mv 84.43 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | droop_mv 97.9, release_mv 91.72 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | droop_mv 99.2, release_mv 84.38 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | droop_mv 97.9, release_mv 91.72 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | droop_mv 122.4, release_mv 111.9 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | droop_mv 121.5, release_mv 111.5 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | droop_mv 122.4, release_mv 111.9 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | droop_mv 121.5, release_mv 111.5 | met |

### vddh_step

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | 0.75 | excursion_mv 11.57, up_10us_mv 7.189, down_10us_mv 4.764, up_1us_mv 11.57, down_1us_mv 5.401, excursion_mv 11.23, up_10us_mv 7.459, down_10us_mv 5.506, up_1us_mv 11.23, down_1us_mv 4.781 | met |
| tt | 0.0 | 1.8 | 3.3 | excursion_mv 11.72, up_10us_mv 7.28, down_10us_mv 4.817, up_1us_mv 11.72, down_1us_mv 5.466, excursion_mv 11.54, up_10us_mv 7.662, down_10us_mv 5.642, up_1us_mv 11.54, down_1us_mv 4.893 | met |
| tt | 0.0 | 3.3 | 0.75 | excursion_mv 11.56, up_10us_mv 7.188, down_10us_mv 4.765, up_1us_mv 11.56, down_1us_mv 5.402, excursion_mv 11.23, up_10us_mv 7.459, down_10us_mv 5.507, up_1us_mv 11.23, down_1us_mv 4.783 | met |
| tt | 0.0 | 3.3 | 3.3 | excursion_mv 11.72, up_10us_mv 7.279, down_10us_mv 4.817, up_1us_mv 11.72, down_1us_mv 5.466, excursion_mv 11.53, up_10us_mv 7.66, down_10us_mv 5.642, up_1us_mv 11.53, down_1us_mv 4.893 | met |
| tt | 70.0 | 1.8 | 0.75 | excursion_mv 10.24, up_10us_mv 6.294, down_10us_mv 4.598, up_1us_mv 10.24, down_1us_mv 4.06, excursion_mv 10.22, up_10us_mv 6.989, down_10us_mv 5.678, up_1us_mv 10.22, down_1us_mv 4.875 | met |
| tt | 70.0 | 1.8 | 3.3 | excursion_mv 10.28, up_10us_mv 6.321, down_10us_mv 4.621, up_1us_mv 10.28, down_1us_mv 4.08, excursion_mv 10.29, up_10us_mv 7.043, down_10us_mv 5.722, up_1us_mv 10.29, down_1us_mv 4.916 | met |
| tt | 70.0 | 3.3 | 0.75 | excursion_mv 10.24, up_10us_mv 6.294, down_10us_mv 4.599, up_1us_mv 10.24, down_1us_mv 4.06, excursion_mv 10.22, up_10us_mv 6.989, down_10us_mv 5.677, up_1us_mv 10.22, down_1us_mv 4.875 | met |
| tt | 70.0 | 3.3 | 3.3 | excursion_mv 10.28, up_10us_mv 6.32, down_10us_mv 4.621, up_1us_mv 10.28, down_1us_mv 4.079, excursion_mv 10.29, up_10us_mv 7.043, down_10us_mv 5.722, up_1us_mv 10.29, down_1us_mv 4.916 | met |
| ss_cold | 0.0 | 1.8 | 0.75 | excursion_mv 10.81, up_10us_mv 6.941, down_10us_mv 4.114, up_1us_mv 10.81, down_1us_mv 7.129, excursion_mv 10.52, up_10us_mv 7.163, down_10us_mv 4.808, up_1us_mv 10.52, down_1us_mv 6.701 | met |
| ss_cold | 0.0 | 1.8 | 3.3 | excursion_mv 10.96, up_10us_mv 7.034, down_10us_mv 4.161, up_1us_mv 10.96, down_1us_mv 7.217, excursion_mv 10.82, up_10us_mv 7.36, down_10us_mv 4.933, up_1us_mv 10.82, down_1us_mv 6.856 | met |
| ss_cold | 0.0 | 3.3 | 0.75 | excursion_mv 10.82, up_10us_mv 6.944, down_10us_mv 4.113, up_1us_mv 10.82, down_1us_mv 7.131, excursion_mv 10.51, up_10us_mv 7.158, down_10us_mv 4.808, up_1us_mv 10.51, down_1us_mv 6.701 | met |
| ss_cold | 0.0 | 3.3 | 3.3 | excursion_mv 10.96, up_10us_mv 7.034, down_10us_mv 4.161, up_1us_mv 10.96, down_1us_mv 7.215, excursion_mv 10.82, up_10us_mv 7.356, down_10us_mv 4.932, up_1us_mv 10.82, down_1us_mv 6.856 | met |
| ss_cold | 70.0 | 1.8 | 0.75 | excursion_mv 9.764, up_10us_mv 5.994, down_10us_mv 4.017, up_1us_mv 9.764, down_1us_mv 5.627, excursion_mv 9.704, up_10us_mv 6.621, down_10us_mv 5.049, up_1us_mv 9.704, down_1us_mv 5.289 | met |
| ss_cold | 70.0 | 1.8 | 3.3 | excursion_mv 9.802, up_10us_mv 6.022, down_10us_mv 4.036, up_1us_mv 9.802, down_1us_mv 5.65, excursion_mv 9.769, up_10us_mv 6.669, down_10us_mv 5.087, up_1us_mv 9.769, down_1us_mv 5.32 | met |
| ss_cold | 70.0 | 3.3 | 0.75 | excursion_mv 9.763, up_10us_mv 5.993, down_10us_mv 4.016, up_1us_mv 9.763, down_1us_mv 5.628, excursion_mv 9.702, up_10us_mv 6.621, down_10us_mv 5.048, up_1us_mv 9.702, down_1us_mv 5.289 | met |
| ss_cold | 70.0 | 3.3 | 3.3 | excursion_mv 9.803, up_10us_mv 6.022, down_10us_mv 4.036, up_1us_mv 9.803, down_1us_mv 5.65, excursion_mv 9.769, up_10us_mv 6.669, down_10us_mv 5.088, up_1us_mv 9.769, down_1us_mv 5.319 | met |
| ff_hot | 0.0 | 1.8 | 0.75 | excursion_mv 12, up_10us_mv 7.514, down_10us_mv 5.568, up_1us_mv 12, down_1us_mv 3.968, excursion_mv 11.68, up_10us_mv 7.804, down_10us_mv 6.295, up_1us_mv 11.68, down_1us_mv 5.229 | met |
| ff_hot | 0.0 | 1.8 | 3.3 | excursion_mv 12.16, up_10us_mv 7.618, down_10us_mv 5.631, up_1us_mv 12.16, down_1us_mv 4.013, excursion_mv 12.02, up_10us_mv 8.03, down_10us_mv 6.452, up_1us_mv 12.02, down_1us_mv 5.371 | met |
| ff_hot | 0.0 | 3.3 | 0.75 | excursion_mv 11.99, up_10us_mv 7.518, down_10us_mv 5.568, up_1us_mv 11.99, down_1us_mv 3.967, excursion_mv 11.68, up_10us_mv 7.802, down_10us_mv 6.295, up_1us_mv 11.68, down_1us_mv 5.23 | met |
| ff_hot | 0.0 | 3.3 | 3.3 | excursion_mv 12.17, up_10us_mv 7.618, down_10us_mv 5.631, up_1us_mv 12.17, down_1us_mv 4.013, excursion_mv 12.02, up_10us_mv 8.028, down_10us_mv 6.451, up_1us_mv 12.02, down_1us_mv 5.37 | met |
| ff_hot | 70.0 | 1.8 | 0.75 | excursion_mv 10.29, up_10us_mv 6.687, down_10us_mv 5.332, up_1us_mv 10.29, down_1us_mv 3.917, excursion_mv 10.55, up_10us_mv 7.437, down_10us_mv 6.421, up_1us_mv 10.55, down_1us_mv 5.638 | met |
| ff_hot | 70.0 | 1.8 | 3.3 | excursion_mv 10.33, up_10us_mv 6.72, down_10us_mv 5.36, up_1us_mv 10.33, down_1us_mv 3.936, excursion_mv 10.63, up_10us_mv 7.496, down_10us_mv 6.474, up_1us_mv 10.63, down_1us_mv 5.685 | met |
| ff_hot | 70.0 | 3.3 | 0.75 | excursion_mv 10.28, up_10us_mv 6.687, down_10us_mv 5.333, up_1us_mv 10.28, down_1us_mv 3.917, excursion_mv 10.55, up_10us_mv 7.437, down_10us_mv 6.421, up_1us_mv 10.55, down_1us_mv 5.638 | met |
| ff_hot | 70.0 | 3.3 | 3.3 | excursion_mv 10.33, up_10us_mv 6.719, down_10us_mv 5.36, up_1us_mv 10.33, down_1us_mv 3.937, excursion_mv 10.63, up_10us_mv 7.496, down_10us_mv 6.472, up_1us_mv 10.63, down_1us_mv 5.686 | met |
| ss_bcs | 0.0 | 1.8 | 0.75 | excursion_mv 12, up_10us_mv 7.779, down_10us_mv 5.714, up_1us_mv 12, down_1us_mv 3.983, excursion_mv 11.79, up_10us_mv 8.044, down_10us_mv 6.399, up_1us_mv 11.79, down_1us_mv 5.167 | met |
| ss_bcs | 0.0 | 1.8 | 3.3 | excursion_mv 12.17, up_10us_mv 7.88, down_10us_mv 5.774, up_1us_mv 12.17, down_1us_mv 4.028, excursion_mv 12.16, up_10us_mv 8.28, down_10us_mv 6.559, up_1us_mv 12.16, down_1us_mv 5.307 | met |
| ss_bcs | 0.0 | 3.3 | 0.75 | excursion_mv 12, up_10us_mv 7.778, down_10us_mv 5.713, up_1us_mv 12, down_1us_mv 3.984, excursion_mv 11.79, up_10us_mv 8.044, down_10us_mv 6.399, up_1us_mv 11.79, down_1us_mv 5.167 | met |
| ss_bcs | 0.0 | 3.3 | 3.3 | excursion_mv 12.17, up_10us_mv 7.88, down_10us_mv 5.776, up_1us_mv 12.17, down_1us_mv 4.028, excursion_mv 12.16, up_10us_mv 8.282, down_10us_mv 6.556, up_1us_mv 12.16, down_1us_mv 5.306 | met |
| ss_bcs | 70.0 | 1.8 | 0.75 | excursion_mv 10.31, up_10us_mv 6.915, down_10us_mv 5.485, up_1us_mv 10.31, down_1us_mv 3.976, excursion_mv 10.7, up_10us_mv 7.644, down_10us_mv 6.531, up_1us_mv 10.7, down_1us_mv 5.613 | met |
| ss_bcs | 70.0 | 1.8 | 3.3 | excursion_mv 10.36, up_10us_mv 6.944, down_10us_mv 5.51, up_1us_mv 10.36, down_1us_mv 3.996, excursion_mv 10.78, up_10us_mv 7.703, down_10us_mv 6.581, up_1us_mv 10.78, down_1us_mv 5.659 | met |
| ss_bcs | 70.0 | 3.3 | 0.75 | excursion_mv 10.31, up_10us_mv 6.912, down_10us_mv 5.486, up_1us_mv 10.31, down_1us_mv 3.977, excursion_mv 10.7, up_10us_mv 7.642, down_10us_mv 6.53, up_1us_mv 10.7, down_1us_mv 5.613 | met |
| ss_bcs | 70.0 | 3.3 | 3.3 | excursion_mv 10.36, up_10us_mv 6.947, down_10us_mv 5.509, up_1us_mv 10.36, down_1us_mv 3.996, excursion_mv 10.78, up_10us_mv 7.701, down_10us_mv 6.581, up_1us_mv 10.78, down_1us_mv 5.659 | met |
| ff_wcs | 0.0 | 1.8 | 0.75 | excursion_mv 11.06, up_10us_mv 6.732, down_10us_mv 4.069, up_1us_mv 11.06, down_1us_mv 7.915, excursion_mv 10.64, up_10us_mv 6.948, down_10us_mv 4.786, up_1us_mv 10.64, down_1us_mv 7.443 | met |
| ff_wcs | 0.0 | 1.8 | 3.3 | excursion_mv 11.21, up_10us_mv 6.826, down_10us_mv 4.117, up_1us_mv 11.21, down_1us_mv 8.014, excursion_mv 10.93, up_10us_mv 7.14, down_10us_mv 4.909, up_1us_mv 10.93, down_1us_mv 7.615 | met |
| ff_wcs | 0.0 | 3.3 | 0.75 | excursion_mv 11.06, up_10us_mv 6.732, down_10us_mv 4.069, up_1us_mv 11.06, down_1us_mv 7.914, excursion_mv 10.64, up_10us_mv 6.947, down_10us_mv 4.786, up_1us_mv 10.64, down_1us_mv 7.443 | met |
| ff_wcs | 0.0 | 3.3 | 3.3 | excursion_mv 11.21, up_10us_mv 6.822, down_10us_mv 4.117, up_1us_mv 11.21, down_1us_mv 8.013, excursion_mv 10.93, up_10us_mv 7.139, down_10us_mv 4.909, up_1us_mv 10.93, down_1us_mv 7.613 | met |
| ff_wcs | 70.0 | 1.8 | 0.75 | excursion_mv 10.42, up_10us_mv 5.837, down_10us_mv 3.968, up_1us_mv 10.42, down_1us_mv 5.914, excursion_mv 10.08, up_10us_mv 6.456, down_10us_mv 5.015, up_1us_mv 10.08, down_1us_mv 5.583 | met |
| ff_wcs | 70.0 | 1.8 | 3.3 | excursion_mv 10.46, up_10us_mv 5.866, down_10us_mv 3.988, up_1us_mv 10.46, down_1us_mv 5.94, excursion_mv 10.15, up_10us_mv 6.506, down_10us_mv 5.056, up_1us_mv 10.15, down_1us_mv 5.616 | met |
| ff_wcs | 70.0 | 3.3 | 0.75 | excursion_mv 10.42, up_10us_mv 5.834, down_10us_mv 3.969, up_1us_mv 10.42, down_1us_mv 5.915, excursion_mv 10.08, up_10us_mv 6.457, down_10us_mv 5.014, up_1us_mv 10.08, down_1us_mv 5.584 | met |
| ff_wcs | 70.0 | 3.3 | 3.3 | excursion_mv 10.46, up_10us_mv 5.866, down_10us_mv 3.988, up_1us_mv 10.46, down_1us_mv 5.94, excursion_mv 10.15, up_10us_mv 6.506, down_10us_mv 5.055, up_1us_mv 10.15, down_1us_mv 5.615 | met |

### vddl_line

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | set by the bench | dvout_mv 0.001994, dvout_mv 0.00639 | met |
| tt | 0.0 | 3.3 | set by the bench | dvout_mv 0.00146, dvout_mv 0.00546 | met |
| tt | 70.0 | 1.8 | set by the bench | dvout_mv 0.00241, dvout_mv 0.00287 | met |
| tt | 70.0 | 3.3 | set by the bench | dvout_mv 0.002011, dvout_mv 0.00229 | met |
| ss_cold | 0.0 | 1.8 | set by the bench | dvout_mv 0.001886, dvout_mv 0.00285 | met |
| ss_cold | 0.0 | 3.3 | set by the bench | dvout_mv 0.001283, dvout_mv 0.001782 | met |
| ss_cold | 70.0 | 1.8 | set by the bench | dvout_mv 0.002149, dvout_mv 0.002672 | met |
| ss_cold | 70.0 | 3.3 | set by the bench | dvout_mv 0.001742, dvout_mv 0.00194 | met |
| ff_hot | 0.0 | 1.8 | set by the bench | dvout_mv 0.00202, dvout_mv 0.002715 | met |
| ff_hot | 0.0 | 3.3 | set by the bench | dvout_mv 0.00156, dvout_mv 0.001922 | met |
| ff_hot | 70.0 | 1.8 | set by the bench | dvout_mv 0.003038, dvout_mv 0.003589 | met |
| ff_hot | 70.0 | 3.3 | set by the bench | dvout_mv 0.002738, dvout_mv 0.003 | met |
| ss_bcs | 0.0 | 1.8 | set by the bench | dvout_mv 0.002156, dvout_mv 0.00312 | met |
| ss_bcs | 0.0 | 3.3 | set by the bench | dvout_mv 0.00152, dvout_mv 0.00191 | met |
| ss_bcs | 70.0 | 1.8 | set by the bench | dvout_mv 0.00228, dvout_mv 0.00284 | met |
| ss_bcs | 70.0 | 3.3 | set by the bench | dvout_mv 0.0018, dvout_mv 0.00206 | met |
| ff_wcs | 0.0 | 1.8 | set by the bench | dvout_mv 0.001828, dvout_mv 0.002479 | met |
| ff_wcs | 0.0 | 3.3 | set by the bench | dvout_mv 0.00143, dvout_mv 0.001797 | met |
| ff_wcs | 70.0 | 1.8 | set by the bench | dvout_mv 0.003266, dvout_mv 0.00389 | met |
| ff_wcs | 70.0 | 3.3 | set by the bench | dvout_mv 0.003015, dvout_mv 0.003279 | met |

### takeover_stability

| Corner | Temp (C) | VDDH (V) | VDDL (V) | Figures | Result |
|---|---|---|---|---|---|
| tt | 0.0 | 1.8 | set by the bench | phase_margin_deg 79.81, dc_gain_db 71.63, ugf_hz 2576, gap_mv 70, phase_margin_deg 74.75, dc_gain_db 58.78, ugf_hz 4455, gap_mv 45, phase_margin_deg 85.11, dc_gain_db 70.62, ugf_hz 2509, gap_mv 69.89, phase_margin_deg 83.39, dc_gain_db 57.82, ugf_hz 4057, gap_mv 45 | met |
| tt | 0.0 | 3.3 | set by the bench | phase_margin_deg 79.81, dc_gain_db 74.3, ugf_hz 2578, gap_mv 70, phase_margin_deg 74.74, dc_gain_db 59.15, ugf_hz 4462, gap_mv 45, phase_margin_deg 85.1, dc_gain_db 74.36, ugf_hz 2517, gap_mv 70.53, phase_margin_deg 83.38, dc_gain_db 58.35, ugf_hz 4064, gap_mv 45 | met |
| tt | 70.0 | 1.8 | set by the bench | phase_margin_deg 68.64, dc_gain_db 63.67, ugf_hz 5100, gap_mv 70, phase_margin_deg 75.73, dc_gain_db 54.3, ugf_hz 4186, gap_mv 45, phase_margin_deg 80.84, dc_gain_db 63.28, ugf_hz 5051, gap_mv 70, phase_margin_deg 84.92, dc_gain_db 53.34, ugf_hz 3781, gap_mv 45 | met |
| tt | 70.0 | 3.3 | set by the bench | phase_margin_deg 68.63, dc_gain_db 64.13, ugf_hz 5110, gap_mv 70, phase_margin_deg 75.85, dc_gain_db 54.52, ugf_hz 4196, gap_mv 45, phase_margin_deg 80.85, dc_gain_db 63.93, ugf_hz 5061, gap_mv 70, phase_margin_deg 84.95, dc_gain_db 53.66, ugf_hz 3789, gap_mv 45 | met |
| ss_cold | 0.0 | 1.8 | set by the bench | phase_margin_deg 81.96, dc_gain_db 71.47, ugf_hz 1865, gap_mv 70, phase_margin_deg 77.78, dc_gain_db 58.61, ugf_hz 3237, gap_mv 45, phase_margin_deg 85.9, dc_gain_db 70.14, ugf_hz 1812, gap_mv 70, phase_margin_deg 84.33, dc_gain_db 57.57, ugf_hz 2927, gap_mv 45 | met |
| ss_cold | 0.0 | 3.3 | set by the bench | phase_margin_deg 81.96, dc_gain_db 74.51, ugf_hz 1866, gap_mv 70, phase_margin_deg 77.77, dc_gain_db 59.02, ugf_hz 3242, gap_mv 45, phase_margin_deg 85.89, dc_gain_db 74.46, ugf_hz 1813, gap_mv 70, phase_margin_deg 84.32, dc_gain_db 58.18, ugf_hz 2932, gap_mv 45 | met |
| ss_cold | 70.0 | 1.8 | set by the bench | phase_margin_deg 72.82, dc_gain_db 63.49, ugf_hz 3738, gap_mv 70, phase_margin_deg 78.74, dc_gain_db 54.19, ugf_hz 3044, gap_mv 45, phase_margin_deg 82.1, dc_gain_db 63.04, ugf_hz 3659, gap_mv 70, phase_margin_deg 85.68, dc_gain_db 53.18, ugf_hz 2727, gap_mv 45 | met |
| ss_cold | 70.0 | 3.3 | set by the bench | phase_margin_deg 72.79, dc_gain_db 64, ugf_hz 3745, gap_mv 70, phase_margin_deg 78.72, dc_gain_db 54.44, ugf_hz 3050, gap_mv 45, phase_margin_deg 82.14, dc_gain_db 63.76, ugf_hz 3666, gap_mv 70, phase_margin_deg 85.67, dc_gain_db 53.53, ugf_hz 2732, gap_mv 45 | met |
| ff_hot | 0.0 | 1.8 | set by the bench | phase_margin_deg 76.34, dc_gain_db 71.54, ugf_hz 3812, gap_mv 70, phase_margin_deg 70, dc_gain_db 58.85, ugf_hz 6539, gap_mv 45, phase_margin_deg 83.97, dc_gain_db 70.79, ugf_hz 3736, gap_mv 70, phase_margin_deg 82.1, dc_gain_db 57.96, ugf_hz 6036, gap_mv 45 | met |
| ff_hot | 0.0 | 3.3 | set by the bench | phase_margin_deg 76.33, dc_gain_db 73.8, ugf_hz 3815, gap_mv 70, phase_margin_deg 69.98, dc_gain_db 59.17, ugf_hz 6549, gap_mv 45, phase_margin_deg 83.93, dc_gain_db 73.92, ugf_hz 3739, gap_mv 70, phase_margin_deg 82.11, dc_gain_db 58.41, ugf_hz 6047, gap_mv 45 | met |
| ff_hot | 70.0 | 1.8 | set by the bench | phase_margin_deg 62.42, dc_gain_db 63.66, ugf_hz 7375, gap_mv 70, phase_margin_deg 71.02, dc_gain_db 54.32, ugf_hz 6133, gap_mv 45, phase_margin_deg 79.16, dc_gain_db 63.34, ugf_hz 7481, gap_mv 70, phase_margin_deg 83.88, dc_gain_db 53.42, ugf_hz 5625, gap_mv 45 | met |
| ff_hot | 70.0 | 3.3 | set by the bench | phase_margin_deg 62.37, dc_gain_db 64.05, ugf_hz 7391, gap_mv 70, phase_margin_deg 70.99, dc_gain_db 54.5, ugf_hz 6148, gap_mv 45, phase_margin_deg 79.16, dc_gain_db 63.89, ugf_hz 7500, gap_mv 70, phase_margin_deg 83.87, dc_gain_db 53.7, ugf_hz 5639, gap_mv 45 | met |
| ss_bcs | 0.0 | 1.8 | set by the bench | phase_margin_deg 76.76, dc_gain_db 70.83, ugf_hz 3704, gap_mv 70, phase_margin_deg 70.74, dc_gain_db 58.17, ugf_hz 6349, gap_mv 45, phase_margin_deg 84.16, dc_gain_db 69.54, ugf_hz 3618, gap_mv 70, phase_margin_deg 82.54, dc_gain_db 57.13, ugf_hz 5810, gap_mv 45 | met |
| ss_bcs | 0.0 | 3.3 | set by the bench | phase_margin_deg 76.75, dc_gain_db 73.84, ugf_hz 3706, gap_mv 70, phase_margin_deg 70.72, dc_gain_db 58.58, ugf_hz 6359, gap_mv 45, phase_margin_deg 84.15, dc_gain_db 73.89, ugf_hz 3621, gap_mv 70, phase_margin_deg 82.53, dc_gain_db 57.75, ugf_hz 5820, gap_mv 45 | met |
| ss_bcs | 70.0 | 1.8 | set by the bench | phase_margin_deg 63.45, dc_gain_db 62.75, ugf_hz 7217, gap_mv 70, phase_margin_deg 71.66, dc_gain_db 53.83, ugf_hz 5955, gap_mv 45, phase_margin_deg 79.9, dc_gain_db 62.31, ugf_hz 7281, gap_mv 70, phase_margin_deg 84.21, dc_gain_db 52.82, ugf_hz 5408, gap_mv 45 | met |
| ss_bcs | 70.0 | 3.3 | set by the bench | phase_margin_deg 63.41, dc_gain_db 63.24, ugf_hz 7227, gap_mv 70, phase_margin_deg 71.64, dc_gain_db 54.07, ugf_hz 5964, gap_mv 45, phase_margin_deg 79.89, dc_gain_db 63.02, ugf_hz 7293, gap_mv 70, phase_margin_deg 84.2, dc_gain_db 53.18, ugf_hz 5417, gap_mv 45 | met |
| ff_wcs | 0.0 | 1.8 | set by the bench | phase_margin_deg 81.7, dc_gain_db 72.23, ugf_hz 1921, gap_mv 70, phase_margin_deg 77.26, dc_gain_db 59.28, ugf_hz 3337, gap_mv 45, phase_margin_deg 85.75, dc_gain_db 71.41, ugf_hz 1871, gap_mv 70, phase_margin_deg 84, dc_gain_db 58.39, ugf_hz 3042, gap_mv 45 | met |
| ff_wcs | 0.0 | 3.3 | set by the bench | phase_margin_deg 81.7, dc_gain_db 74.48, ugf_hz 1923, gap_mv 70, phase_margin_deg 77.24, dc_gain_db 59.6, ugf_hz 3343, gap_mv 45, phase_margin_deg 85.74, dc_gain_db 74.52, ugf_hz 1873, gap_mv 70, phase_margin_deg 83.98, dc_gain_db 58.84, ugf_hz 3048, gap_mv 45 | met |
| ff_wcs | 70.0 | 1.8 | set by the bench | phase_margin_deg 72.02, dc_gain_db 64.44, ugf_hz 3819, gap_mv 70, phase_margin_deg 78.32, dc_gain_db 54.67, ugf_hz 3133, gap_mv 45, phase_margin_deg 81.48, dc_gain_db 64.08, ugf_hz 3753, gap_mv 70, phase_margin_deg 85.44, dc_gain_db 53.77, ugf_hz 2831, gap_mv 45 | met |
| ff_wcs | 70.0 | 3.3 | set by the bench | phase_margin_deg 71.99, dc_gain_db 64.8, ugf_hz 3832, gap_mv 70, phase_margin_deg 78.29, dc_gain_db 54.85, ugf_hz 3144, gap_mv 45, phase_margin_deg 81.47, dc_gain_db 64.63, ugf_hz 3766, gap_mv 70, phase_margin_deg 85.42, dc_gain_db 54.03, ugf_hz 2841, gap_mv 45 | met |
