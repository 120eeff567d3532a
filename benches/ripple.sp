satreg rejection of VDDL ripple, small-signal from a checked operating point

VH vddh_src 0 {vdd}
RH vddh_src vddh 10k
VL vddl_src 0 dc {vddl} ac 1
RL vddl_src vddl 1k

BLOAD vout 0 i=5u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* the operating point is the end of a 4 ms power-up from zero, so the
* generator reaches its running state through its own start-up circuit
optran 0 0 0 2u 4m 0
op
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata ripple_op.txt vref iddh
ac dec 20 10 2g
wrdata ripple.txt vout vddl

* VDDH ripple for the datasheet, from the same operating point
alter vl acmag = 0
alter vh acmag = 1
ac dec 20 10 2g
wrdata ripple_vddh.txt vout vddh
.endc

.end
