# Results

This file is written by `doc/make_results.py` from the two runs of `make results`, which simulate every bench at the corners, samples and points of its rows:

- schematic: `signoff sim signoff/satreg.toml BENCHES --schematic`
- extracted: `signoff sim signoff/satreg.toml BENCHES`

The worst value of each row is given with where it occurred. The status is that of the extracted run.

| Row | Figure | Limit | Schematic | Extracted | Status |
|---|---|---|---|---|---|
| `iq` | Quiescent current from VDDH, VDDH 2.5 V, 27 C (extracted) | at most 100 | 41.685 nA at tt | 41.685 nA at tt | met |
| `vout` | Output voltage at 27 C, loads 0.1 and 5 uA, untrimmed (transistors) | at least 0.55, at most 0.65 | 0.60476 V at ff_hot temp=27 | 0.60472 V at ff_hot temp=27 | met |
| `vout_mismatch` | Output voltage at 27 C over fixed-seed mismatch samples, untrimmed (transistors) | at least 0.55, at most 0.65 | 0.59059 V at ss_cold temp=27 sample 13 | 0.61913 V at ff_hot temp=27 sample 12 | met |
| `line` | Output change for VDDH 1.8 to 3.3 V at 5 uA (extracted) | at most 4 | 0.40401 mV at ff_hot | 0.26373 mV at ff_hot | met |
| `load` | Output change for load 0.1 to 5 uA at VDDL 0.75 V (extracted) | at most 5 | 0.58236 mV at ss_cold | 0.62952 mV at ss_cold | met |
| `ripple` | Rejection of VDDL ripple at 915 MHz (extracted) | at most -40 | -64.425 dB at ff_hot | -58.475 dB at ff_hot | met |
| `droop` | Droop for a 0.1 to 5 uA load step with 1 us edges (transistors) | at most 150 | 124.4 mV at ff_hot | 124.35 mV at ff_hot | met |
| `startup` | Output error 2 ms after a 10 us VDDH ramp, as a share of its final value (transistors) | at most 1 | 0.00013699 % at ss_cold | 0.00016337 % at ss_cold | met |
| `function_typical` | Output minus reference after power-up at the corner's supplies, loads 0.1 and 5 uA (transistors) | at most 10 | 0.10218 mV at tt | 0.1025 mV at tt | met |
| `function` | Output minus reference after power-up at the corner's supplies, loads 0.1 and 5 uA (transistors) | at most 10 | 4.3987 mV at ss_cold | 4.3803 mV at ss_cold | met |
| `stability` | Regulation loop phase margin at loads 0.1 and 5 uA (transistors) | at least 45 | 70.763 deg at ff_hot | 70.228 deg at ff_hot | met |
| `bias_start` | Reference error 200 us after a slow 1 ms VDDH ramp ends, as a share of its final value (transistors) | at most 1 | 0.17981 % at ss_cold | 0.054368 % at ss_cold | met |
| `model_agreement` | Model against extracted transistors, output voltage over 0 to 70 C (model) | at most 3 | 0.2887 mV at ff_hot | 0.2887 mV at ff_hot | met |
| `tc` | Output temperature coefficient over 0 to 70 C (model) | at least -2.5, at most -1.5 | -1.4815 mV/C at ff_hot | -1.4815 mV/C at ff_hot | missed (stretch) |
| `iq_stretch` | Quiescent current from VDDH, VDDH 2.5 V, 27 C (extracted) | at most 50 | 41.685 nA at tt | 41.685 nA at tt | met (stretch) |
| `sequence_peak` | Highest output with VDDL 1 ms after VDDH and a 10 us VDDL dip to 0.4 V, loads 0.1 and 5 uA (transistors) | at most 0.9 | 0.63996 V at ss_cold | 0.6398 V at ss_cold | met |
| `brownout` | Highest output after VDDL returns from 1 ms at 10 mV under the output, less the output before the dip, loads 0.1 and 5 uA (transistors) | at most 150 | 32.476 mV at ff_hot | 30.139 mV at ff_hot | met |
| `dropout_mismatch` | Highest output after VDDL returns from 10 ms at 70 mV under the output, less the output before, 0.1 uA, at 70 C over fixed-seed mismatch samples (transistors) | at most 150 | 7.9146 mV at ff_hot temp=70 sample 19 | 5.4498 mV at ff_hot temp=70 sample 3 | met |
| `release_overshoot` | Rise of the output for a 5 to 0.1 uA load release with a 1 us edge (transistors) | at most 150 | 107.83 mV at ff_hot | 108.24 mV at ff_hot | met |
| `clamp_trip` | Highest load for which the output stays within 10 mV of its value at 5 uA (transistors) | at least 10 | 20.089 uA at ss_cold | 20.09 uA at ss_cold | met |
| `clamp_trip_mismatch` | Highest load for which the output stays within 10 mV of its value at 5 uA, over fixed-seed mismatch samples (transistors) | at least 10 | 14.21 uA at ss_cold sample 11 | 14.214 uA at ss_cold sample 5 | met |
| `bias_start_mismatch` | Reference error 200 us after a slow 1 ms VDDH ramp ends, over fixed-seed mismatch samples (transistors) | at most 1 | 0.31868 % at ss_cold sample 19 | 0.36597 % at tt sample 13 | met |
| `vddh_dip` | Output error 2 ms after VDDH returns from 100 us at zero, as a share of its final value, light load (transistors) | at most 1 | 1.3437e-06 % at ff_hot | 6.5372e-07 % at ss_cold | met |
| `vddh_step` | Output excursion when VDDH steps from 1.8 to 3.3 V and back, each in 10 us and in 1 us, loads 0.1 and 5 uA (transistors) | at most 20 | 11.389 mV at ss_cold | 10.853 mV at tt | met |
| `vddh_carrier_shift` | Output shift when 50 mV pp at 10 MHz is added on the VDDH pin after the output settled, mean over the last 10 us of 300 us of ripple, 5 uA (transistors) | at most 1 | 0.13234 mV at ff_hot | 0.18122 mV at ff_hot | met |
| `injector` | Current of a correct start-up injector at the terminal voltages found on the simulated one, after a 1 ms VDDH ramp, under 1% of the lowest I0 (transistors). LVS covers the drawn device | at most 0.05 | 0.0029042 nA at ff_hot | 0.0029044 nA at ff_hot | met |
| `injector_fast` | Current of a correct start-up injector at the terminal voltages found on the simulated one, after a 10 us VDDH ramp, loads 0.1 and 5 uA, under 1% of the lowest I0 (transistors). LVS covers the drawn device | at most 0.05 | 0.0029042 nA at ff_hot | 0.0029044 nA at ff_hot | met |
