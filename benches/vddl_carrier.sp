satreg output shift with 200 mV pp at 10 MHz added on the VDDL pin, 5 uA

* 10 MHz stands in for the carrier, because the models are quasi-static
VH vddh_src 0 pwl(0 {vdd} 1 {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 {vddl} 1 {vddl})
VRIP vddl_pin vddl_src dc 0 sin(0 100m 10meg 10u)
RL vddl_pin vddl 1k

BLOAD vout 0 i=5u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh)

* the power-up is the tran's operating point, a 2.5 ms transient from zero, so
* that only the ripple is simulated at the carrier's step
optran 0 0 0 2u 2.5m 0

* The shift settles with the loop. At ss_cold it still moved by 1.0 mV in the
* last 50 us of 150 us of ripple, so the ripple runs for 300 us with the step
* ceiling of the vddh_carrier bench. The samples are every 10 ns, so a mean
* over whole cycles has no ripple left in it.
tran 10n 310u 0 2n
linearize
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata vddl_carrier.txt vout vref iddh
.endc

.end
