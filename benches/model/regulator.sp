satreg model fit, whole regulator on its schematic over load and both supplies

.include header.spice
.include ip/satreg.spice
.include ip/satreg_bias.spice
.include ip/satreg_startup.spice
.include ip/satreg_ref.spice
.include ip/satreg_ota.spice
.include ip/satreg_clamp.spice

VH vddh_src 0 {vdd}
RH vddh_src vddh 10k
VL vddl_src 0 1.2
RL vddl_src vddl 1k

* load in uA
VIL iload_ua 0 5
BLOAD vout 0 i=v(iload_ua)*1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
option numdgt=7

* every operating point is the end of a 2.5 ms power-up from zero, because a
* plain one lands in the generator's zero-current state. At ss_cold a 2 ms
* power-up lands within 12 uV of a 4 ms one, and 1 ms is not yet settled
optran 0 0 0 2u 2.5m 0

* load
foreach load 0.1 0.3 1 2 5
  alter vil dc = $load
  op
  let vh = v(vddh)
  let vl = v(vddl)
  let vout = v(vout)
  let vref = v(xdut.vref)
  let iddh = -i(vh)
  echo "load corner $&vh $&vl $load $&vout $&vref $&iddh"
end

* VDDL down into dropout, both loads
foreach load 0.1 5
  alter vil dc = $load
  foreach vl 0.55 0.6 0.65 0.7 0.75 0.8 0.9 3.3
    alter vl dc = $vl
    op
    let vh = v(vddh)
    let vl = v(vddl)
    let vout = v(vout)
    let vref = v(xdut.vref)
    let iddh = -i(vh)
    echo "vddl corner $&vh $&vl $load $&vout $&vref $&iddh"
  end
end

* VDDH, 5 uA
alter vl dc = 1.2
foreach vh 1.8 2.3 2.8 3.3
  alter vh dc = $vh
  op
  let vh = v(vddh)
  let vl = v(vddl)
  let vout = v(vout)
  let vref = v(xdut.vref)
  let iddh = -i(vh)
  echo "vddh corner $&vh $&vl 5 $&vout $&vref $&iddh"
end
.endc

.end
