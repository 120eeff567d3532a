* satreg gate clamp, a replica current limit on the pass device

.subckt satreg_clamp vddh ilim vg vout vss

* replica of the pass device at about 1/25000 of its W/L, so ilim (I0/4)
* trips it near 50 uA of pass current, ten times the largest load
XMR1 ilim vg rmid vss sg13_hv_nmos w=0.3u l=8u ng=1
XMR2 rmid vg vout vss sg13_hv_nmos w=0.3u l=8u ng=1

* pulls vg down once ilim falls a threshold below it; its well sits on vg
* so that it stays off with ilim at vddh in normal operation
XMC vss ilim vg vg sg13_hv_pmos w=1u l=1u ng=1

.ends satreg_clamp
