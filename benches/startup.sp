satreg start-up, output 2 ms after a 10 us VDDH ramp, at both loads

VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 10u {vddl})
RL vddl_src vddl 1k

.param iload=0.1u
BLOAD vout 0 i={iload}*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

* the injector's current, on a copy of the device
.include benches/injector_copy.inc

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh) i(vinj)

tran 2u 4m 0 10u
let vref = v(xdut.vref)
let iddh = -i(vh)
let iinj = abs(i(vinj))
wrdata startup_light.txt vout vref iddh iinj

alterparam iload=5u
reset
tran 2u 4m 0 10u
let vref = v(xdut.vref)
let iddh = -i(vh)
let iinj = abs(i(vinj))
wrdata startup_heavy.txt vout vref iddh iinj
.endc

.end
