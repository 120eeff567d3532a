satreg model fit, operating point of the output noise run, after power-up

.include header.spice
.include ip/satreg.spice
.include ip/satreg_bias.spice
.include ip/satreg_startup.spice
.include ip/satreg_ref.spice
.include ip/satreg_ota.spice
.include ip/satreg_clamp.spice
.include ip/satreg_detect.spice

VH vddh_src 0 {vdd}
RH vddh_src vddh 10k
VL vddl_src 0 dc {vddl} ac 1
RL vddl_src vddl 1k

BLOAD vout 0 i=1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
option numdgt=7

* the end of a 2.5 ms power-up from zero, because a plain op lands in the
* generator's zero-current state
optran 0 0 0 2u 2.5m 0
op

* every node, for the nodesets of the noise run
print all
let vout = v(vout)
let vref = v(xdut.vref)
let iddh = -i(vh)
echo "noise_point corner $&vout $&vref $&iddh"
.endc

.end
