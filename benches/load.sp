satreg load regulation, load stepped from 0.1 to 5 uA at VDDL 0.75 V

VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 10u 0.75)
RL vddl_src vddl 1k

* five load levels in uA, each reached in 100 us and held 400 us so the loop settles
VIL iload_ua 0 pwl(0 0.1 2m 0.1 2.1m 0.5 2.5m 0.5 2.6m 1.5 3m 1.5 3.1m 3 3.5m 3 3.6m 5 4m 5)
BLOAD vout 0 i=v(iload_ua)*1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh) v(iload_ua)
tran 2u 4m 0 10u
let vref = v(xdut.vref)
let iddh = -i(vh)
let iload = v(iload_ua)*1e-6
wrdata load.txt vout vref iddh iload
.endc

.end
