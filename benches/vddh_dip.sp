satreg restart after VDDH falls to zero for 100 us and returns, light load

* power-up at 0, VDDH down to zero at 2 ms and back at 2.11 ms, 10 us edges
VH vddh_src 0 pwl(0 0 10u {vdd} 2m {vdd} 2.01m 0 2.11m 0 2.12m {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 10u {vddl})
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
tran 2u 5m 0 10u
let vref = v(xdut.vref)
let iddh = -i(vh)
let iinj = abs(i(vinj))
wrdata vddh_dip.txt vout vref iddh iinj
.endc

.end
