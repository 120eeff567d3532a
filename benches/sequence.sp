satreg supply sequence, VDDL 1 ms after VDDH, then a 10 us dip of VDDL to 0.4 V

VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 1m 0 1.01m {vddl} 2m {vddl} 2.001m 0.4 2.011m 0.4 2.012m {vddl})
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

tran 0.5u 3m 0 2u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata sequence_light.txt vout vref iddh

alterparam iload=5u
reset
tran 0.5u 3m 0 2u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata sequence_heavy.txt vout vref iddh
.endc

.end
