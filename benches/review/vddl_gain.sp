satreg gain from VDDL to the output at 5 uA, small-signal from a checked operating point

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

* operating point from a 4 ms power-up, as in the ripple bench
optran 0 0 0 2u 4m 0
op
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata vddl_gain_op.txt vref iddh
ac dec 20 1 1meg
wrdata vddl_gain.txt vout vddl
.endc

.end
