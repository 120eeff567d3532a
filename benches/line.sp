satreg line regulation, VDDH stepped from 1.8 to 3.3 V at 5 uA

* power-up at the corner's VDDH, then 1.8, 2.3, 2.8 and 3.3 V, each reached
* in 100 us and held 400 us so the loop settles
VH vddh_src 0 pwl(0 0 10u {vdd} 2m {vdd} 2.1m 1.8 2.5m 1.8 2.6m 2.3 3m 2.3 3.1m 2.8 3.5m 2.8 3.6m 3.3 4m 3.3)
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 10u {vddl})
RL vddl_src vddl 1k

BLOAD vout 0 i=5u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh) v(vddh)
tran 2u 4m 0 10u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata line.txt vout vref iddh vddh
.endc

.end
