satreg worst rejection of VDDL from 10 Hz to 3 GHz, small-signal from a checked operating point

* VDDL sits at the corner's vddl, but never under vddl_min
.param vddl_min=0.85
VH vddh_src 0 pwl(0 {vdd} 1 {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 dc {max(vddl, vddl_min)} ac 1 pwl(0 {max(vddl, vddl_min)} 1 {max(vddl, vddl_min)})
RL vddl_src vddl 1k

.param iload=0.1u
BLOAD vout 0 i={iload}*0.5*(1+tanh((v(vout)-50m)/10m))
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
wrdata vddl_rejection_op.txt vref iddh
ac dec 40 10 3g
wrdata vddl_rejection.txt vout vddl
.endc

.end
