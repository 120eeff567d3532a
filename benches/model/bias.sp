satreg model fit, bias block and start-up alone over temperature

.include header.spice
.include ip/satreg_bias.spice
.include ip/satreg_startup.spice

VH vddh_src 0 {vdd}
RH vddh_src vddh 10k

XBIAS vddh ngate isu iref itail ilim 0 satreg_bias
XSTART vddh isu ngate 0 satreg_startup

* outputs held where the reference, the OTA tail and the clamp hold them
VREF iref 0 0.6
VTAIL itail 0 1.0
VLIM ilim 0 0.6

.control
option numdgt=7

* every operating point is the end of a 4 ms power-up from zero, because a
* plain one lands in the generator's zero-current state
optran 0 0 0 2u 4m 0

foreach t 0 10 20 27 35 40 50 60 70
  option temp=$t
  op
  let i0 = i(vref)
  let itail = i(vtail)
  let iddh = -i(vh)
  echo "bias $t $&i0 $&itail $&iddh"
end
.endc

.end
