satreg model fit, whole regulator on its schematic over load and both supplies

.include header.spice
.include ip/satreg.spice
.include ip/satreg_bias.spice
.include ip/satreg_startup.spice
.include ip/satreg_ref.spice
.include ip/satreg_ota.spice
.include ip/satreg_clamp.spice
.include ip/satreg_detect.spice

* one power-up, then every point held for one hold after a 10 us edge. The tran
* step in the control section must equal the hold, since a point is read at the
* end of its hold
.param hold=1m edge=10u

* VDDH, 5 uA at VDDL 1.2 V in holds 22 to 25
VH vddh_src 0 pwl(0 {vdd} {21*hold} {vdd}
+ {21*hold+edge} 1.8 {22*hold} 1.8
+ {22*hold+edge} 2.3 {23*hold} 2.3
+ {23*hold+edge} 2.8 {24*hold} 2.8
+ {24*hold+edge} 3.3)
RH vddh_src vddh 10k

* VDDL down into dropout, 0.1 uA in holds 6 to 13 and 5 uA in holds 14 to 21
VL vddl_src 0 pwl(0 1.2 {5*hold} 1.2
+ {5*hold+edge} 0.55 {6*hold} 0.55 {6*hold+edge} 0.6 {7*hold} 0.6
+ {7*hold+edge} 0.65 {8*hold} 0.65 {8*hold+edge} 0.7 {9*hold} 0.7
+ {9*hold+edge} 0.75 {10*hold} 0.75 {10*hold+edge} 0.8 {11*hold} 0.8
+ {11*hold+edge} 0.9 {12*hold} 0.9 {12*hold+edge} 3.3 {13*hold} 3.3
+ {13*hold+edge} 0.55 {14*hold} 0.55 {14*hold+edge} 0.6 {15*hold} 0.6
+ {15*hold+edge} 0.65 {16*hold} 0.65 {16*hold+edge} 0.7 {17*hold} 0.7
+ {17*hold+edge} 0.75 {18*hold} 0.75 {18*hold+edge} 0.8 {19*hold} 0.8
+ {19*hold+edge} 0.9 {20*hold} 0.9 {20*hold+edge} 3.3 {21*hold} 3.3
+ {21*hold+edge} 1.2)
RL vddl_src vddl 1k

* load in uA, stepped in holds 1 to 5
VIL iload_ua 0 pwl(0 0.1 {1*hold} 0.1
+ {1*hold+edge} 0.3 {2*hold} 0.3 {2*hold+edge} 1 {3*hold} 1
+ {3*hold+edge} 2 {4*hold} 2 {4*hold+edge} 5 {5*hold} 5
+ {5*hold+edge} 0.1 {13*hold} 0.1 {13*hold+edge} 5)
BLOAD vout 0 i=v(iload_ua)*1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
option numdgt=7

* the power-up is the tran's own operating point, 2.5 ms of transient from zero,
* because a plain one lands in the generator's zero-current state. At ss_cold a
* 2 ms power-up lands within 12 uV of a 4 ms one, and 1 ms is not yet settled
optran 0 0 0 2u 2.5m 0

* interp puts sample k at k holds, the end of hold k, and noinit keeps the
* initial solution's node list out of the printed points
option interp noinit
save v(vout) v(xdut.vref) vh#branch v(vddh) v(vddl) v(iload_ua)
tran 1m 25m

let vddh = v(vddh)
let vddl = v(vddl)
let load = v(iload_ua)
let vout = v(vout)
let vref = v(xdut.vref)
let iddh = -i(vh)
set tags = ( load load load load load vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddl vddh vddh vddh vddh )
let k = 1
foreach tag $tags
  let vh = vddh[k]
  let vl = vddl[k]
  let ua = load[k]
  let vo = vout[k]
  let vr = vref[k]
  let ih = iddh[k]
  echo "$tag corner $&vh $&vl $&ua $&vo $&vr $&ih"
  let k = k + 1
end
.endc

.end
