* satreg error amplifier, current-mirror OTA on I0
.subckt satreg_ota vddh itail inp inn out vss

* input pair
* Wells sit on the common source to avoid body effect, since a cascoded tail does not fit at 1.8 V.
XM1 sink_gate inp itail itail sg13_hv_pmos w=10u l=10u ng=1  $ 100 um2 for offset, near weak inversion at I0/2
XM2 leg_gate inn itail itail sg13_hv_pmos w=10u l=10u ng=1   $ matches XM1

* inp side, mirrored straight to out
XM3_1 sink_gate sink_gate sink_diode_1 vss sg13_hv_nmos w=1u l=10u ng=1  $ 40 um stack, gate node 199 fF extracted at tt
XM3_2 sink_diode_1 sink_gate sink_diode_2 vss sg13_hv_nmos w=1u l=10u ng=1
XM3_3 sink_diode_2 sink_gate sink_diode_3 vss sg13_hv_nmos w=1u l=10u ng=1
XM3_4 sink_diode_3 sink_gate vss vss sg13_hv_nmos w=1u l=10u ng=1
XM4_1 out sink_gate sink_out_1 vss sg13_hv_nmos w=1u l=10u ng=1  $ B = 1, long for output resistance
XM4_2 sink_out_1 sink_gate sink_out_2 vss sg13_hv_nmos w=1u l=10u ng=1
XM4_3 sink_out_2 sink_gate sink_out_3 vss sg13_hv_nmos w=1u l=10u ng=1
XM4_4 sink_out_3 sink_gate vss vss sg13_hv_nmos w=1u l=10u ng=1

* inn side, folded up through a cascode
XM5_1 leg_gate leg_gate leg_diode_1 vss sg13_hv_nmos w=1u l=10u ng=1  $ same as XM3
XM5_2 leg_diode_1 leg_gate leg_diode_2 vss sg13_hv_nmos w=1u l=10u ng=1
XM5_3 leg_diode_2 leg_gate leg_diode_3 vss sg13_hv_nmos w=1u l=10u ng=1
XM5_4 leg_diode_3 leg_gate vss vss sg13_hv_nmos w=1u l=10u ng=1
XM6_1 cascode leg_gate leg_mirror_1 vss sg13_hv_nmos w=1u l=10u ng=1  $ B = 1
XM6_2 leg_mirror_1 leg_gate leg_mirror_2 vss sg13_hv_nmos w=1u l=10u ng=1
XM6_3 leg_mirror_2 leg_gate leg_mirror_3 vss sg13_hv_nmos w=1u l=10u ng=1
XM6_4 leg_mirror_3 leg_gate vss vss sg13_hv_nmos w=1u l=10u ng=1
* The cascode gate rides on the common source, so XM6 keeps about the diode voltage
* on its drain and the leg no longer follows VDDH.
XM7 pmos_gate itail cascode vss sg13_hv_nmos w=2u l=10u ng=1  $ sets XM6 drain near 0.5 V

* output source mirror
XM8_1 pmos_gate pmos_gate pmos_diode_1 vddh sg13_hv_pmos w=1u l=10u ng=1  $ 20 um stack, saturated 0.15 V below VDDH
XM8_2 pmos_diode_1 pmos_gate vddh vddh sg13_hv_pmos w=1u l=10u ng=1
XM9_1 out pmos_gate pmos_out_1 vddh sg13_hv_pmos w=1u l=10u ng=1  $ Early voltage about 1 kV at out 1.4 V
XM9_2 pmos_out_1 pmos_gate vddh vddh sg13_hv_pmos w=1u l=10u ng=1

.ends satreg_ota
