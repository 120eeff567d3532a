satreg reference start-up on a slow 1 ms VDDH ramp

* both supplies ramp together over 1 ms
VH vddh_src 0 pwl(0 0 1m {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 1m {vddl})
RL vddl_src vddl 1k

BLOAD vout 0 i=0.1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

* the injector's current, on a copy of the device
.include benches/injector_copy.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh) i(vinj)
tran 2u 2m 0 10u
let vref = v(xdut.vref)
let iddh = -i(vh)
let iinj = abs(i(vinj))
wrdata bias_start.txt vout vref iddh iinj
.endc

.end
