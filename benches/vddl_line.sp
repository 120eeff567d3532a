satreg output change for VDDL ramped from 0.75 to 3.3 V, at one load

* Power-up with VDDL at 0.75 V, then a 40 ms ramp to 3.3 V and 1 ms held at
* the top. The output rises further while VDDL moves, in proportion to its
* rate. On the schematic at ss_cold and 5 uA that was 1.7 mV for a 3 ms ramp,
* 0.55 mV for 10 ms and 0.13 mV for 40 ms.
VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 10u 0.75 2m 0.75 42m 3.3 43m 3.3)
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
tran 2u 43m 0 40u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata vddl_line.txt vout vref iddh vddl
.endc

.end
