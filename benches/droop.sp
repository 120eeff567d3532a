satreg droop and release for a 0.1 to 5 uA load step and back, with 1 us edges

VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 10u {vddl})
RL vddl_src vddl 1k

* load in uA
.include benches/droop_edges.inc
VIL iload_ua 0 pwl(0 0.1 {step_at} 0.1 {step_at+edge} 5 {release_at} 5 {release_at+edge} 0.1)
BLOAD vout 0 i=v(iload_ua)*1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh)
tran 0.2u 3.5m 0 0.5u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata droop.txt vout vref iddh
.endc

.end
