satreg review, the vddh_carrier bench's shift over its first 70 us with step ceilings of 5, 2 and 1 ns

* the vddh_carrier bench's circuit, at 5 uA
VH vddh_src 0 pwl(0 {vdd} 1 {vdd})
VRIP vddh_pin vddh_src dc 0 sin(0 25m 10meg 10u)
RH vddh_pin vddh 10k
VL vddl_src 0 pwl(0 {vddl} 1 {vddl})
RL vddl_src vddl 1k

BLOAD vout 0 i=5u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
option numdgt=7
save v(vout)
optran 0 0 0 2u 2.5m 0

foreach ceiling 5n 2n 1n
  reset
  tran 10n 70u 0 $ceiling
  meas tran vout_before avg v(vout) from=5u to=10u
  meas tran vout_70us avg v(vout) from=60u to=70u
  let shift_mv = (vout_70us - vout_before) * 1e3
  echo "shift_70us_mv_$ceiling = $&shift_mv"
end
.endc

.end
