# Results

This file is written by `doc/make_results.py` from the two runs of `make results`, which simulate every bench at the corners, samples and points of its rows:

- schematic: `signoff sim signoff/satreg.toml BENCHES --schematic`
- extracted: `signoff sim signoff/satreg.toml BENCHES`

The worst value of each row is given with where it occurred. The status is that of the extracted run.

| Row | Figure | Limit | Schematic | Extracted | Status |
|---|---|---|---|---|---|
| `iq` | Quiescent current from VDDH, VDDH 2.5 V, 27 C (extracted) | at most 100 | 43.761 nA at tt | 43.761 nA at tt | met |
| `vout` | Output voltage at 27 C, loads 0.1 and 5 uA, untrimmed (transistors) | at least 0.55, at most 0.65 | 0.60474 V at ff_hot temp=27 | 0.6047 V at ff_hot temp=27 | met |
| `vout_mismatch` | Output voltage at 27 C over fixed-seed mismatch samples, untrimmed (transistors) | at least 0.55, at most 0.65 | 0.61098 V at ff_hot temp=27 sample 19 | 0.61512 V at ff_hot temp=27 sample 17 | met |
| `line` | Output change for VDDH 1.8 to 3.3 V at 5 uA (extracted) | at most 4 | 0.40839 mV at ff_hot | 0.2692 mV at ff_hot | met |
| `load` | Output change for load 0.1 to 5 uA at VDDL 0.75 V (extracted) | at most 5 | 0.19655 mV at ss_cold | 0.20312 mV at ss_cold | met |
| `ripple` | Rejection of VDDL ripple at 915 MHz (extracted) | at most -40 | -77.837 dB at tt | -74.432 dB at tt | met |
| `droop` | Droop for a 0.1 to 5 uA load step with 1 us edges (transistors) | at most 150 | 121.69 mV at ff_hot | 121.72 mV at ff_hot | met |
| `startup` | Output error 2 ms after a 10 us VDDH ramp, as a share of its final value (transistors) | at most 1 | 0.001066 % at ss_cold | 0.0015804 % at ss_cold | met |
| `function_typical` | Output minus reference after power-up at the corner's supplies, loads 0.1 and 5 uA (transistors) | at most 10 | 0.10854 mV at tt | 0.10891 mV at tt | met |
| `function` | Output minus reference after power-up at the corner's supplies, loads 0.1 and 5 uA (transistors) | at most 10 | 0.17336 mV at ss_cold | 0.18175 mV at ss_cold | met |
| `stability` | Regulation loop phase margin at loads 0.1 and 5 uA (transistors) | at least 45 | 72.841 deg at ff_hot | 72.392 deg at ff_hot | met |
| `bias_start` | Reference error 200 us after a slow 1 ms VDDH ramp ends, as a share of its final value (transistors) | at most 1 | 0.051086 % at tt | 0.093985 % at tt | met |
| `model_agreement` | Model against extracted transistors, output voltage over 0 to 70 C (model) | at most 3 | 0.266 mV at ff_hot | 0.266 mV at ff_hot | met |
| `tc` | Output temperature coefficient over 0 to 70 C (model) | at least -2.5, at most -1.5 | -1.4817 mV/C at ff_hot | -1.4817 mV/C at ff_hot | missed (stretch) |
| `iq_stretch` | Quiescent current from VDDH, VDDH 2.5 V, 27 C (extracted) | at most 50 | 43.761 nA at tt | 43.761 nA at tt | met (stretch) |
| `sequence_peak` | Highest output with VDDL 1 ms after VDDH and a 10 us VDDL dip to 0.4 V, loads 0.1 and 5 uA (transistors) | at most 0.9 | 0.6437 V at ss_cold | 0.6437 V at ss_cold | met |
| `brownout` | Highest output after VDDL returns from 1 ms at 10 mV under the output, less the output before the dip, loads 0.1 and 5 uA (transistors) | at most 150 | 2.0003 mV at ff_hot | 1.7441 mV at ff_hot | met |
| `dropout_mismatch` | Highest output after VDDL returns from 10 ms at 70 mV under the output, less the output before, 0.1 uA, at 70 C over fixed-seed mismatch samples (transistors) | at most 150 | 28.45 mV at ff_hot temp=70 sample 2 | 48.635 mV at ff_hot temp=70 sample 6 | met |
| `release_overshoot` | Rise of the output for a 5 to 0.1 uA load release with a 1 us edge (transistors) | at most 150 | 106.89 mV at ff_hot | 107.34 mV at ff_hot | met |
| `clamp_trip` | A load up to which the output stays within 10 mV of its value at 5 uA, a lower bound (transistors) | at least 10 | 21.359 uA at ss_cold | 21.286 uA at ss_cold | met |
| `clamp_trip_mismatch` | A load up to which the output stays within 10 mV of its value at 5 uA, a lower bound, over fixed-seed mismatch samples (transistors) | at least 10 | not measured | 20.161 uA at ss_cold sample 10 | met |
| `bias_start_mismatch` | Reference error 200 us after a slow 1 ms VDDH ramp ends, over fixed-seed mismatch samples (transistors) | at most 1 | 0.33129 % at tt sample 8 | 0.37239 % at tt sample 11 | met |
| `vddh_dip` | Output error 2 ms after VDDH returns from 100 us at zero, as a share of its final value, light load (transistors) | at most 1 | 3.5571e-07 % at ff_hot | 3.1071e-06 % at ss_cold | met |
| `vddh_step` | Output excursion when VDDH steps from 1.8 to 3.3 V and back, each in 10 us and in 1 us, loads 0.1 and 5 uA (transistors) | at most 20 | 12.4 mV at ss_cold | 11.132 mV at tt | met |
| `vddh_carrier_shift` | Output shift when 50 mV pp at 10 MHz is added on the VDDH pin after the output settled, mean over the last 10 us of 300 us of ripple, 5 uA (transistors) | at most 1 | 0.15221 mV at ff_hot | 0.20664 mV at ff_hot | met |
| `carrier_shift` | Size of the output shift when 200 mV pp at 10 MHz is added on the VDDL pin, mean over the last 10 us of 300 us of ripple, VDDL 0.75 V, 5 uA (transistors) | at most 1 | 0.13579 mV at ff_hot vddl=0.75 | 0.10068 mV at ff_hot vddl=0.75 | met |
| `takeover_stability` | Regulation loop phase margin with VDDL 70 and 45 mV above the output, loads 0.1 and 5 uA (transistors) | at least 45 | 63.056 deg at tt | 61.151 deg at tt | met |
| `vddl_rejection` | Highest gain from the VDDL pin to the output over 10 Hz to 3 GHz, VDDL at the corner's value and at least 0.85 V, loads 0.1 and 5 uA (transistors) | at most -40 | -36.703 dB at ss_cold iload=5u | -36.917 dB at ss_cold iload=5u | missed |
| `vddl_rejection_low` | Highest gain from the VDDL pin to the output over 10 Hz to 3 GHz, VDDL 0.75 V, loads 0.1 and 5 uA (transistors) | at most -30 | -28.964 dB at ss_cold iload=5u vddl=0.75 vddl_min=0.75 | -29.008 dB at ss_cold iload=5u vddl=0.75 vddl_min=0.75 | missed |
| `vddl_line` | Output change for VDDL stepped from 0.75 to 3.3 V, spread of the settled levels, loads 0.1 and 5 uA (transistors) | at most 1 | 0.00302 mV at ff_hot iload=5u | 0.0029996 mV at ff_hot iload=5u | met |
| `vddl_line_mismatch` | Output change for VDDL stepped from 0.75 to 3.3 V, spread of the settled levels, loads 0.1 and 5 uA, over fixed-seed mismatch samples (transistors) | at most 1 | 0.00322 mV at ff_hot iload=5u sample 7 | 0.00336 mV at ff_hot iload=5u sample 17 | met |
| `function_mismatch` | Output minus reference after power-up at the corner's supplies, loads 0.1 and 5 uA, over fixed-seed mismatch samples (transistors) | at most 10 | 4.4891 mV at ss_cold sample 5 | 4.336 mV at ss_cold sample 1 | met |
| `injector` | Current of a correct start-up injector at the terminal voltages found on the simulated one, after a 1 ms VDDH ramp, under 1% of the lowest I0 (transistors). LVS covers the drawn device | at most 0.05 | 0.0029041 nA at ff_hot | 0.0029042 nA at ff_hot | met |
| `injector_fast` | Current of a correct start-up injector at the terminal voltages found on the simulated one, after a 10 us VDDH ramp, loads 0.1 and 5 uA, under 1% of the lowest I0 (transistors). LVS covers the drawn device | at most 0.05 | 0.0029041 nA at ff_hot | 0.0029042 nA at ff_hot | met |
