satreg output excursion for VDDH steps between 1.8 and 3.3 V in 10 us and in 1 us, at both loads

* power-up at the corner's VDDH, settle at 1.8 V from 1.1 ms, then a step every
* millisecond: up and down in 10 us from 2 ms, up and down in 1 us from 4 ms
VH vddh_src 0 pwl(0 0 10u {vdd} 1m {vdd} 1.1m 1.8 2m 1.8 2.01m 3.3
+ 3m 3.3 3.01m 1.8 4m 1.8 4.001m 3.3 5m 3.3 5.001m 1.8)
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 10u {vddl})
RL vddl_src vddl 1k

.param iload=0.1u
BLOAD vout 0 i={iload}*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh)

tran 0.5u 6m 0 2u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata vddh_step_light.txt vout vref iddh

alterparam iload=5u
reset
tran 0.5u 6m 0 2u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata vddh_step_heavy.txt vout vref iddh
.endc

.end
