satreg output at zero and light load, extracted core

.include header.spice
.include cells.spice

VH vddh_src 0 {vdd}
RH vddh_src vddh 10k
VL vddl_src 0 {vddl}
RL vddl_src vddl 1k

* load in uA, released smoothly below 50 mV so it never pulls VOUT negative
VIL iload_ua 0 0
BLOAD vout 0 i=v(iload_ua)*1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
option numdgt=7
* every operating point is the end of a 4 ms power-up from zero, because a
* plain one lands in the generator's zero-current state
optran 0 0 0 2u 4m 0

* no load, 10 nA and 100 nA, below the specified minimum of 0.1 uA
foreach load 0 0.01 0.1
  alter vil dc = $load
  op
  let vh = v(vddh)
  let vl = v(vddl)
  let vout = v(vout)
  let vref = v(xdut.vref)
  let iddh = -i(vh)
  echo "light corner $&vh $&vl $load $&vout $&vref $&iddh"
end
.endc

.end
