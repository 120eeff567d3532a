# VDDL rejection, attempt 2: a narrower pass device

Rows: `vddl_rejection`, `vddl_rejection_low`.

The pass device was made 150 um by 1.5 um, with about 40 fF of gate-drain overlap, and the clamp's replica seven 0.3u/10u units so that the trip stays where it was. Its IC is about 1.3 at 5 uA. Cc stayed at 4 pF. This is the drawn core.

The case `as drawn: pass 150u by 1.5u, Cc 4 pF` of `make pass-attempts` (`doc/pass_attempts.md`, schematic) gave -36.7 dB for `vddl_rejection` and -29.0 dB for `vddl_rejection_low`, both at ss_cold and 5 uA, and `make results` gives -36.9 and -29.0 dB on the extracted core. The overlap path and the drain-conductance path are each near -43 dB at VDDL 0.85 V and add in phase. At VDDL 0.75 V, with 4.3 VT across the device, the drain conductance alone is near -32 dB.
