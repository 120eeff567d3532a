satreg deep dropout, VDDL 70 mV under the output for 10 ms and back in 1 us, light load

VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k

* VDDL falls at 2 ms to 70 mV under the output sampled at 1.99 ms and
* returns to the corner's value at 12 ms, each edge in 1 us
VDIP dip 0 pwl(0 0 2m 0 2.001m 1 12m 1 12.001m 0)
BHOLD 0 held i=(time < 1.99m) ? 1m*(v(vout) - v(held)) : 0
CHOLD held 0 1n
BVL vddl_src 0 v={vddl}*min(1, time/10u) + (v(held) - 70m - {vddl})*v(dip)
RL vddl_src vddl 1k

BLOAD vout 0 i=0.1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh) v(vddl)
tran 2u 13m 0 10u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata dropout.txt vout vref iddh vddl
.endc

.end
