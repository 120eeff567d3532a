satreg quiescent current from VDDH after power-up

* supplies through their source resistance
VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 10u {vddl})
RL vddl_src vddl 1k

* light load
BLOAD vout 0 i=0.1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh)
tran 2u 2m 0 10u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata quiescent.txt vout vref iddh
.endc

.end
