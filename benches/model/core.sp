satreg model check, the drawn core as extracted

.include header.spice
.include cells.spice

* one power-up a temperature, then every point held for one hold after a 10 us
* edge. The tran step in the control section must equal the hold
.param hold=1m edge=10u

* the corner's supplies in holds 1 and 2, then the ends of both ranges in
* holds 3 to 10
VH vddh_src 0 pwl(0 {vdd} {2*hold} {vdd}
+ {2*hold+edge} 1.8 {6*hold} 1.8 {6*hold+edge} 3.3)
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 {vddl} {2*hold} {vddl}
+ {2*hold+edge} 0.75 {4*hold} 0.75 {4*hold+edge} 3.3 {6*hold} 3.3
+ {6*hold+edge} 0.75 {8*hold} 0.75 {8*hold+edge} 3.3)
RL vddl_src vddl 1k

* load in uA, 0.1 and 5 in every pair of holds
VIL iload_ua 0 pwl(0 0.1 {1*hold} 0.1 {1*hold+edge} 5 {2*hold} 5
+ {2*hold+edge} 0.1 {3*hold} 0.1 {3*hold+edge} 5 {4*hold} 5
+ {4*hold+edge} 0.1 {5*hold} 0.1 {5*hold+edge} 5 {6*hold} 5
+ {6*hold+edge} 0.1 {7*hold} 0.1 {7*hold+edge} 5 {8*hold} 5
+ {8*hold+edge} 0.1 {9*hold} 0.1 {9*hold+edge} 5)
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

* the corner's supplies at five temperatures, which hold the corner's own
* point, and the ends of both supply ranges at 0, 27 and 70 C
foreach t 0 10 27 45 70
  option temp=$t
  set last = 2
  if $t = 0
    set last = 10
  end
  if $t = 27
    set last = 10
  end
  if $t = 70
    set last = 10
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
    echo "core $t $&vh $&vl $&ua $&vo $&vr $&ih"
    let k = k + 1
  end
  destroy all
end
.endc

.end
