satreg VDDL that holds its pin a set gap above the output, at one load

.include header.spice
.include cells.spice

VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k

* VDDL's pin is the output plus the gap, and i(vgap) is its current. The pin
* starts 0.5 V higher and comes down onto the gap from 2 to 3 ms, because a
* pin 45 mV above the output from zero held the output at 16 mV at tt.
.param iload=0.1u gap=70m
VGAP vddl_base 0 pwl(0 {gap+0.5} 2m {gap+0.5} 3m {gap})
EL vddl vddl_base vout 0 1

BLOAD vout 0 i={iload}*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh) v(vddl) i(vgap)
tran 2u 4m 0 10u
let vref = v(xdut.vref)
let iddh = -i(vh)
let iddl = -i(vgap)
wrdata takeover_gap.txt vout vref iddh vddl iddl
.endc

.end
