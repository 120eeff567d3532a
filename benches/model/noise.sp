satreg model fit, output noise of the whole regulator on its schematic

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

* the power-up's operating point, written by the bench from the noise_point run
.include noise_nodesets.spice

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* a plain op held by the nodesets, with optran left out. After optran, ngspice
* 45's VBIC keeps the capacitor conductance of the last time step in the
* small-signal values that .noise reads, so the reference diode's noise would
* follow the length of that step
op
print all
let vout = v(vout)
let vref = v(xdut.vref)
let iddh = -i(vh)
echo "noise corner $&vout $&vref $&iddh"
noise v(vout) vl dec 10 1 100meg
setplot noise1
wrdata noise.txt onoise_spectrum
.endc

.end
