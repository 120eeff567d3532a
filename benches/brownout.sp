satreg brown-out, VDDL 10 mV under the output for 1 ms and back in 1 us, at both loads

VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k

* VDDL falls at 2 ms to 10 mV under the output sampled at 1.99 ms and
* returns to the corner's value at 3 ms, each edge in 1 us
VDIP dip 0 pwl(0 0 2m 0 2.001m 1 3m 1 3.001m 0)
BHOLD 0 held i=(time < 1.99m) ? 1m*(v(vout) - v(held)) : 0
CHOLD held 0 1n
BVL vddl_src 0 v={vddl}*min(1, time/10u) + (v(held) - 10m - {vddl})*v(dip)
RL vddl_src vddl 1k

.param iload=0.1u
BLOAD vout 0 i={iload}*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh) v(vddl)

tran 0.5u 4m 0 2u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata brownout_light.txt vout vref iddh vddl

alterparam iload=5u
reset
tran 0.5u 4m 0 2u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata brownout_heavy.txt vout vref iddh vddl
.endc

.end
