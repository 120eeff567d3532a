satreg model fit, whole regulator on its schematic over temperature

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

* both loads, then the bottom of VDDL at both ends
foreach load 0.1 5
  alter vil dc = $load
  foreach t 0 10 20 27 40 55 70
    option temp=$t
    op
    let vh = v(vddh)
    let vl = v(vddl)
    let vout = v(vout)
    let vref = v(xdut.vref)
    let iddh = -i(vh)
    echo "temperature $t $&vh $&vl $load $&vout $&vref $&iddh"
  end
end
foreach t 0 70
  option temp=$t
  foreach load 0.1 5
    alter vil dc = $load
    foreach vl 0.6 0.65 0.7 0.75 0.8
      alter vl dc = $vl
      op
      let vh = v(vddh)
      let vl = v(vddl)
      let vout = v(vout)
      let vref = v(xdut.vref)
      let iddh = -i(vh)
      echo "vddl $t $&vh $&vl $load $&vout $&vref $&iddh"
    end
  end
end
.endc

.end
