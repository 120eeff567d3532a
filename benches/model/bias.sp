satreg model fit, bias block and start-up over temperature, each output on its next stage

.include header.spice
.include ip/satreg_bias.spice
.include ip/satreg_startup.spice
.include ip/satreg_ref.spice
.include ip/satreg_ota.spice
.include ip/satreg_clamp.spice
.include ip/satreg_detect.spice

VH vddh_src 0 {vdd}
RH vddh_src vddh 10k
VL vddl 0 {vddl}

XBIAS vddh ngate isu iref itail ilim idet 0 satreg_bias
XSTART vddh isu ngate 0 satreg_startup

* iref into the reference, through an ammeter
VREF iref vref 0
XREF vref 0 satreg_ref

* itail into the OTA with both inputs on vref, so that the tail sits where the
* pair holds it
VTAIL itail tail 0
XOTA vddh tail vref vref vg 0 satreg_ota

* idet into the VDDL detector, which stays off with VDDL clear of vref
XDET idet vddl vref vg 0 satreg_detect

* the output held on vref, as the loop holds it, and vg where a copy of the
* pass device carries 1 uA from it. EOUT only senses vref, and IPASS feeds the
* loop's own nodes, so neither draws current from an output being measured
EOUT vout 0 vref 0 1
IPASS vddl vg 1u
XPASS vg vg vout 0 sg13_hv_nmos w=150u l=1.5u ng=15

* ilim into the clamp, which leaves it near VDDH while the output regulates
XCLAMP ilim vg vout 0 satreg_clamp

.control
option numdgt=7

* every operating point is the end of a 2.5 ms power-up from zero, because a
* plain one lands in the generator's zero-current state. At ss_cold a 2 ms
* power-up lands within 12 uV of a 4 ms one, and 1 ms is not yet settled
optran 0 0 0 2u 2.5m 0

foreach t 0 10 20 27 35 40 50 60 70
  option temp=$t
  op
  let i0 = i(vref)
  let itail = i(vtail)
  let iddh = -i(vh)
  let vtail = v(tail)
  let vlim = v(ilim)
  echo "bias $t $&i0 $&itail $&iddh"
  let vr = v(vref)
  let vgate = v(vg)
  echo "bias_nodes $t $&vtail $&vlim $&vr $&vgate"
end
.endc

.end
