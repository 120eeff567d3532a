satreg output change for VDDL stepped from 0.75 to 3.3 V, at one load

* Power-up with VDDL at 0.75 V held 3 ms, since the last 0.1 mV of the power-up
* takes that long at ss_cold, then 0.85, 1.2, 2.0 and 3.3 V, each step in 10 us
* and held 1 ms. The row is a static one, so the figure is the spread of the
* settled levels. Each step kicks the output through the pass device's gate
* overlap, and the kick is gone well within the hold.
VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 10u 0.75 3m 0.75 3.01m 0.85 4m 0.85 4.01m 1.2 5m 1.2 5.01m 2.0 6m 2.0 6.01m 3.3 7m 3.3)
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
tran 2u 7m 0 10u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata vddl_line.txt vout vref iddh vddl
.endc

.end
