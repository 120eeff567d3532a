satreg clamp trip, load raised from 5 to 640 uA in steps of a factor of sqrt(2)

VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 10u {vddl})
RL vddl_src vddl 1k

* load in uA, 5 uA until 2 ms, then one level every 250 us
VIL iload_ua 0 pwl(0 5 2.00m 5 2.01m 7.071 2.25m 7.071 2.26m 10 2.50m 10 2.51m 14.14 2.75m 14.14
+ 2.76m 20 3.00m 20 3.01m 28.28 3.25m 28.28 3.26m 40 3.50m 40 3.51m 56.57 3.75m 56.57 3.76m 80
+ 4.00m 80 4.01m 113.1 4.25m 113.1 4.26m 160 4.50m 160 4.51m 226.3 4.75m 226.3 4.76m 320
+ 5.00m 320 5.01m 452.5 5.25m 452.5 5.26m 640)
BLOAD vout 0 i=v(iload_ua)*1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh) v(iload_ua)
tran 2u 5.5m 0 5u
let vref = v(xdut.vref)
let iddh = -i(vh)
let iload = v(iload_ua)*1e-6
wrdata trip.txt vout vref iddh iload
.endc

.end
