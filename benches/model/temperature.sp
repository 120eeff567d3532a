satreg model fit, whole regulator on its schematic over temperature

.include header.spice
.include ip/satreg.spice
.include ip/satreg_bias.spice
.include ip/satreg_startup.spice
.include ip/satreg_ref.spice
.include ip/satreg_ota.spice
.include ip/satreg_clamp.spice
.include ip/satreg_detect.spice

* one power-up a temperature, then every point held for one hold after a 10 us
* edge. The tran step in the control section must equal the hold
.param hold=1m edge=10u

VH vddh_src 0 {vdd}
RH vddh_src vddh 10k

* VDDL 1.2 V in holds 1 and 2, then the bottom of its range, 0.1 uA in holds 3
* to 7 and 5 uA in holds 8 to 12
VL vddl_src 0 pwl(0 1.2 {2*hold} 1.2
+ {2*hold+edge} 0.6 {3*hold} 0.6 {3*hold+edge} 0.65 {4*hold} 0.65
+ {4*hold+edge} 0.7 {5*hold} 0.7 {5*hold+edge} 0.75 {6*hold} 0.75
+ {6*hold+edge} 0.8 {7*hold} 0.8
+ {7*hold+edge} 0.6 {8*hold} 0.6 {8*hold+edge} 0.65 {9*hold} 0.65
+ {9*hold+edge} 0.7 {10*hold} 0.7 {10*hold+edge} 0.75 {11*hold} 0.75
+ {11*hold+edge} 0.8)
RL vddl_src vddl 1k

* load in uA
VIL iload_ua 0 pwl(0 0.1 {1*hold} 0.1 {1*hold+edge} 5 {2*hold} 5
+ {2*hold+edge} 0.1 {7*hold} 0.1 {7*hold+edge} 5)
BLOAD vout 0 i=v(iload_ua)*1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
option numdgt=7

* the power-up is each tran's own operating point, 2.5 ms of transient from
* zero, because a plain one lands in the generator's zero-current state
optran 0 0 0 2u 2.5m 0

* interp puts sample k at k holds, the end of hold k, and noinit keeps the
* initial solution's node list out of the printed points
option interp noinit
save v(vout) v(xdut.vref) vh#branch v(vddh) v(vddl) v(iload_ua)

* both loads at every temperature, and the bottom of VDDL at both ends
foreach t 0 10 20 27 40 55 70
  option temp=$t
  set last = 2
  if $t = 0
    set last = 12
  end
  if $t = 70
    set last = 12
  end
  tran 1m {$last}m
  let vddh = v(vddh)
  let vddl = v(vddl)
  let load = v(iload_ua)
  let vout = v(vout)
  let vref = v(xdut.vref)
  let iddh = -i(vh)
  let k = 1
  while k <= $last
    let vh = vddh[k]
    let vl = vddl[k]
    let ua = load[k]
    let vo = vout[k]
    let vr = vref[k]
    let ih = iddh[k]
    if k <= 2
      echo "temperature $t $&vh $&vl $&ua $&vo $&vr $&ih"
    else
      echo "vddl $t $&vh $&vl $&ua $&vo $&vr $&ih"
    end
    let k = k + 1
  end
  destroy all
end
.endc

.end
