# Pass device and Cc against VDDL rejection

This file is written by `doc/make_pass_attempts.py` (`make pass-attempts`). Each case is a copy of the project with the pass device or Cc changed in `ip/satreg.spice`, run with `signoff sim signoff/satreg.toml vddl_rejection startup takeover_stability --schematic --samples 0` at every corner. Each figure is the worst over the corners and points of the row, with where it occurred. The limits are at most -40 dB, at most -30 dB, at most 1% and at least 45 degrees.

| Case | `vddl_rejection` | `vddl_rejection_low` | `startup` | `takeover_stability` |
|---|---|---|---|---|
| as drawn: pass 150u by 1.5u, Cc 4 pF | -36.7 dB at ss_cold iload=5u | -28.96 dB at ss_cold iload=5u vddl=0.75 vddl_min=0.75 | 0.001066 % at ss_cold | 63.06 deg at tt |
| pass 600u by 1.5u, Cc 4 pF | -30.1 dB at tt iload=5u | -27.03 dB at ss_cold iload=5u vddl=0.75 vddl_min=0.75 | 0.02277 % at ss_cold | 66.23 deg at tt |
| pass 150u by 1.5u, Cc 5.5 pF | -38.09 dB at ss_cold iload=5u | -29.67 dB at ss_cold iload=5u vddl=0.75 vddl_min=0.75 | 0.9971 % at ss_cold | 68.94 deg at tt |
| pass 150u by 1.5u, Cc 8 pF | -39.5 dB at ss_cold iload=5u | -30.32 dB at ss_cold iload=5u vddl=0.75 vddl_min=0.75 | 45.17 % at ss_cold | 74.84 deg at tt |
