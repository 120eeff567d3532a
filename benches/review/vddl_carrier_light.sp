satreg review, output shift with 200 mV pp at 10 MHz added on the VDDL pin, at 0.1 uA

* the vddl_carrier bench's circuit and steps, with only the load changed
VH vddh_src 0 pwl(0 {vdd} 1 {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 {vddl} 1 {vddl})
VRIP vddl_pin vddl_src dc 0 sin(0 100m 10meg 10u)
RL vddl_pin vddl 1k

BLOAD vout 0 i=0.1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
option numdgt=7
save v(vout) v(xdut.vref)
optran 0 0 0 2u 2.5m 0
tran 10n 310u 0 2n

meas tran vout_before avg v(vout) from=5u to=10u
meas tran vout_earlier avg v(vout) from=200u to=210u
meas tran vout_end avg v(vout) from=300u to=310u
meas tran vref_end avg v(xdut.vref) from=300u to=310u
let shift_mv = (vout_end - vout_before) * 1e3
let last_rise_mv = (vout_end - vout_earlier) * 1e3
echo "shift_mv = $&shift_mv"
echo "last_rise_mv = $&last_rise_mv"
echo "vref_end = $&vref_end"
.endc

.end
