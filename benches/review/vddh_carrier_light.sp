satreg review, output shift with 50 mV pp at 10 MHz added on the VDDH pin, at 0.1 uA

* the vddh_carrier bench's circuit and steps, with only the load or the length changed
VH vddh_src 0 pwl(0 {vdd} 1 {vdd})
VRIP vddh_pin vddh_src dc 0 sin(0 25m 10meg 10u)
RH vddh_pin vddh 10k
VL vddl_src 0 pwl(0 {vddl} 1 {vddl})
RL vddl_src vddl 1k

BLOAD vout 0 i=0.1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
option numdgt=7
save v(vout) v(xdut.vref)
optran 0 0 0 2u 2.5m 0
tran 10n 310u 0 2n

meas tran vout_before avg v(vout) from=5u to=10u
meas tran vout_end avg v(vout) from=300u to=310u
meas tran vout_300us avg v(vout) from=300u to=310u
meas tran vref_end avg v(xdut.vref) from=300u to=310u
let shift_mv = (vout_end - vout_before) * 1e3
let shift_300us_mv = (vout_300us - vout_before) * 1e3
echo "shift_mv = $&shift_mv"
echo "shift_300us_mv = $&shift_300us_mv"
echo "vref_end = $&vref_end"
.endc

.end
