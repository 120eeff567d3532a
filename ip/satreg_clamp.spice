* satreg gate clamp, a replica current limit on the pass device

.subckt satreg_clamp ilim vg vout vss

* replica of the pass device at about 1/23000 of its W/L, seven 10 um units, fed
* from ilim (I0/4). The trip follows I0 and the replica's threshold.
XMR1 ilim vg r1 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMR2 r1 vg r2 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMR3 r2 vg r3 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMR4 r3 vg r4 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMR5 r4 vg r5 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMR6 r5 vg r6 vss sg13_hv_nmos w=0.3u l=10u ng=1
XMR7 r6 vg vout vss sg13_hv_nmos w=0.3u l=10u ng=1

* pulls vg down once ilim falls a threshold below it; its well sits on vg
* so that it stays off with ilim at vddh in normal operation
XMC vss ilim vg vg sg13_hv_pmos w=1u l=1u ng=1

.ends satreg_clamp
