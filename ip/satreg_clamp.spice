* satreg gate clamp, a replica current limit on the pass device

.subckt satreg_clamp ilim vg vout vss

* replica of the pass device at about 1/25000 of its W/L, fed from ilim (I0/4).
* The output holds within 10 mV up to about 20 uA at ss_cold, 40 uA at tt and
* 160 uA at ff_hot, since the trip follows I0 and the replica's threshold
XMR1 ilim vg rmid vss sg13_hv_nmos w=0.3u l=8u ng=1
XMR2 rmid vg vout vss sg13_hv_nmos w=0.3u l=8u ng=1

* pulls vg down once ilim falls a threshold below it; its well sits on vg
* so that it stays off with ilim at vddh in normal operation
XMC vss ilim vg vg sg13_hv_pmos w=1u l=1u ng=1

.ends satreg_clamp
