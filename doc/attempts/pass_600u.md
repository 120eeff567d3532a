# VDDL rejection, attempt 1: a longer pass device at the old IC

Rows: `vddl_rejection`, `vddl_rejection_low`.

The pass device was made 600 um by 1.5 um, which keeps the IC of the 200 um by 0.45 um device, so that its drain conductance falls under 1% of its source transconductance with VDDL 0.16 V or more above the output. Cc stayed at 4 pF.

The case `pass 600u by 1.5u, Cc 4 pF` of `make pass-attempts` (`doc/pass_attempts.md`, schematic, every corner) gave -30.1 dB for `vddl_rejection` (tt, 5 uA) and -27.0 dB for `vddl_rejection_low` (ss_cold, 5 uA), against -40 and -30 dB. The drain conductance did fall: 0.89 uS against 198 uS of source transconductance at ss_cold, 5 uA and VDDL 0.85 V, in a trial deck that was not kept. The rejection did not follow, because the device's gate-drain overlap of 165 fF divides VDDL onto vg against Cc, and the follower passes vg on to the output between the loop's bandwidth and the output pole.
