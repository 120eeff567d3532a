# VDDL rejection, attempt 3: a larger Cc on the narrower pass device

Rows: `vddl_rejection`, `vddl_rejection_low`.

With the pass device of attempt 2, Cc was raised to hold vg against the overlap, to 5.5 pF and to 8 pF.

The cases `pass 150u by 1.5u, Cc 5.5 pF` and `pass 150u by 1.5u, Cc 8 pF` of `make pass-attempts` (`doc/pass_attempts.md`, schematic) gave -38.1 and -39.5 dB for `vddl_rejection` and -29.7 and -30.3 dB for `vddl_rejection_low`, all at ss_cold and 5 uA. The OTA slews vg up at I0 over Cc, so the `startup` row read 0.997% and 45.2% at ss_cold against at most 1%, and with 5 pF two of twenty mismatch samples of the `trip` bench at ss_cold had not settled by 2 ms (a run that was not kept). Even 8 pF leaves `vddl_rejection` 0.5 dB short, because the drain-conductance path remains. Cc stays at 4 pF.
