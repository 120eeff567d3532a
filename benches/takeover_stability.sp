satreg loop gain by voltage injection between VOUT and VSENSE, VDDL held just above the output

.include header.spice
.include cells.spice

VH vddh_src 0 pwl(0 {vdd} 1 {vdd})
RH vddh_src vddh 10k

* vddl_source comes from the takeover_gap run at the same load and gap
.param iload=0.1u vddl_source=1
VL vddl_src 0 pwl(0 {vddl_source} 1 {vddl_source})
RL vddl_src vddl 1k

BLOAD vout 0 i={iload}*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

* injection: vsense = vout + vinj, so T = -v(vout)/v(vsense)
VINJ vsense vout dc 0 ac 1
XDUT vddh vddl vout vsense 0 satreg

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
wrdata takeover_stability_op.txt vref iddh vout vddl
ac dec 20 0.1 100meg
let vx = v(vout)
let vy = v(vsense)
wrdata takeover_stability.txt vx vy
.endc

.end
