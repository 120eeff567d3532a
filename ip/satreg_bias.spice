* satreg bias: delta-VGS current generator and its copies of I0
.subckt satreg_bias vddh ngate isu iref itail ilim idet vss

* core pair, k2 = 2 k1
XM1 m1d ngate vss vss sg13_hv_nmos w=10u l=10u ng=1 $ 100 um2 for matching, weak inversion at I0
XM2A m2d ngate rtop vss sg13_hv_nmos w=10u l=10u ng=1 $ equal to M1, own instance for mismatch
XM2B m2d ngate rtop vss sg13_hv_nmos w=10u l=10u ng=1 $ equal to M1, own instance for mismatch

* R, two serpentine units of seven 50 um segments; Rs is seven of the same
XR1 rtop r1 vss rhigh w=0.5u l=50u b=6 $ VT ln2 / 8 nA at tt
XR2 r1 vss vss rhigh w=0.5u l=50u b=6 $ unit

* NMOS cascodes
XMC1 ngate ncas m1d vss sg13_hv_nmos w=10u l=2u ng=1 $ l=2u, shorter lengths raise VT here
XMC2 m2s ncas m2d vss sg13_hv_nmos w=10u l=2u ng=1 $ matched to MC1

* MC2 would hold off up to 2.6 V at VDDH 3.3 V, and its impact ionization current
* lands on the diode side and lifts I0 by about 1% at ff_hot. This shield takes
* the top of that drop. Its gate sits on p2 rather than vddh for headroom at 1.8 V.
XNS2 pgate p2 m2s vss sg13_hv_nmos w=4u l=0.5u ng=1 $ small gate, its capacitance on p2 slows pgate

* PMOS mirror, low-voltage cascode
XP1 p1 pgate vddh vddh sg13_hv_pmos w=10u l=10u ng=1 $ unit copy, 100 um2
XPC1 x1 pcas p1 vddh sg13_hv_pmos w=40u l=0.5u ng=4 $ wide and short for low VSG, leaves 0.18 V on XP1
XP2 p2 pgate vddh vddh sg13_hv_pmos w=10u l=10u ng=1 $ unit, diode side
XPC2 pgate pcas p2 vddh sg13_hv_pmos w=40u l=0.5u ng=4 $ matched to XPC1

* Gate-induced drain leakage of XPC1 into ngate grows steeply above 3 V and moves
* I0 by several tenths of a percent at ff_hot. The shield lifts the drain of XPC1.
XPS1 ngate vss x1 vddh sg13_hv_pmos w=2u l=4u ng=1 $ weak, so x1 sits about 1 V up

* cascode biases, about I0/10 each, both fed from ngate so that they come up with the injector
XMSINK pcas ngate vss vss sg13_hv_nmos w=1.1u l=10u ng=1 $ about I0/10
XPB1 pb1 pcas vddh vddh sg13_hv_pmos w=1u l=10u ng=1 $ 1/80 stack, sets 0.18 V on the mirror at ss_cold
XPB2 pb2 pcas pb1 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPB3 pb3 pcas pb2 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPB4 pb4 pcas pb3 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPB5 pb5 pcas pb4 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPB6 pb6 pcas pb5 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPB7 pb7 pcas pb6 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPB8 pcas pcas pb7 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPBC1 pc1 pcas vddh vddh sg13_hv_pmos w=1u l=10u ng=1 $ copy of the XPB stack into ncas
XPBC2 pc2 pcas pc1 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPBC3 pc3 pcas pc2 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPBC4 pc4 pcas pc3 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPBC5 pc5 pcas pc4 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPBC6 pc6 pcas pc5 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPBC7 pc7 pcas pc6 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XPBC8 ncas pcas pc7 vddh sg13_hv_pmos w=1u l=10u ng=1 $ stack
XNB ncas ncas nbx vss sg13_hv_nmos w=14u l=10u ng=2 $ sets MC1 VDS near 0.15 V at every corner
XNBB nbx nbx vss vss sg13_hv_nmos w=20u l=10u ng=2 $ tracks VGS of M1, gives M1 0.18 to 0.37 V

* A VDDH edge couples into ngate through the PMOS drain junctions and lifts I0.
* This cap feeds the same edge into the top of R, which holds M2 back by about as much.
XCFF cff rtop cap_cmim w=7u l=7u $ about 75 fF, sized for a 10 us edge on the extracted core

* XCFF takes VDDH through a low-pass, because carrier ripple on the top of R is
* rectified by M2 and lifts I0. The corner near 300 kHz still passes a 1 us edge.
XRFF vddh cff vss rhigh w=0.5u l=30u b=11 $ about 1 MOhm, folded to fit above the generator
XCFL cff vss cap_cmim w=33u l=10u $ about 0.5 pF

* copies of I0
XPREF pr pgate vddh vddh sg13_hv_pmos w=10u l=10u ng=1 $ unit, iref = I0
XPCREF xr pcas pr vddh sg13_hv_pmos w=40u l=0.5u ng=4 $ as XPC1
XPSREF iref vss xr xr sg13_hv_pmos w=2u l=4u ng=1 $ as XPS1, in a well of its own on xr so that VDDH edges do not couple into iref
XPTAIL pt pgate vddh vddh sg13_hv_pmos w=10u l=10u ng=1 $ unit, itail = I0
XPCTAIL itail pcas pt vddh sg13_hv_pmos w=40u l=0.5u ng=4 $ as XPC1, itail up to about 1.5 V at VDDH 1.8 V
XPLIM ilim pgate vddh vddh sg13_hv_pmos w=2.5u l=10u ng=1 $ I0/4, plain
XPDET idet pgate vddh vddh sg13_hv_pmos w=2.5u l=10u ng=1 $ I0/4 into the VDDL detector, plain
XPSU isu pgate vddh vddh sg13_hv_pmos w=40u l=10u ng=4 $ 4 I0, slews isu with a 1.5 V/10 us VDDH edge

.ends satreg_bias
