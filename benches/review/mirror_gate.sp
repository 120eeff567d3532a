satreg OTA mirror gate capacitance by ac current injection, extracted core

VH vddh_src 0 {vdd}
RH vddh_src vddh 10k
VL vddl_src 0 {vddl}
RL vddl_src vddl 1k

BLOAD vout 0 i=0.1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

* Probes use the extracted net names, so the deck runs on the extracted core only
* (the schematic names them xdut.xota.sink_gate and xdut.xota.leg_gate).
ISINK 0 xdut.xota_sink_gate dc 0 ac 0
ILEG 0 xdut.xota_leg_gate dc 0 ac 0

.control
option numdgt=7

* operating point from a power-up
optran 0 0 0 2u 4m 0
op
let vref = v(xdut.vref)
let iddh = -i(vh)
let running = vref ge 0.45 and vref le 0.75 and iddh gt 20n
set running = $&running

* the node's admittance at 100 kHz, near the mirror's own pole, where the
* loop has no gain left. Above a few MHz the channels of the 40 um stacks
* shield their lower devices and the capacitance reads low
alter isink acmag = 1
ac lin 1 100k 100k
let admittance = 1/v(xdut.xota_sink_gate)
let sink_gate_ff = imag(admittance)/(2*pi*frequency)*1e15
let sink_pole_khz = real(admittance)/(2*pi*sink_gate_ff*1e-15)*1e-3
set sink_gate_ff = $&sink_gate_ff
set sink_pole_khz = $&sink_pole_khz

alter isink acmag = 0
alter ileg acmag = 1
ac lin 1 100k 100k
let admittance = 1/v(xdut.xota_leg_gate)
let leg_gate_ff = imag(admittance)/(2*pi*frequency)*1e15
let leg_pole_khz = real(admittance)/(2*pi*leg_gate_ff*1e-15)*1e-3
set leg_gate_ff = $&leg_gate_ff
set leg_pole_khz = $&leg_pole_khz

* a dead generator prints nan
if $running
  echo sink_gate_ff = $sink_gate_ff
  echo sink_pole_khz = $sink_pole_khz
  echo leg_gate_ff = $leg_gate_ff
  echo leg_pole_khz = $leg_pole_khz
else
  echo sink_gate_ff = nan
  echo sink_pole_khz = nan
  echo leg_gate_ff = nan
  echo leg_pole_khz = nan
end
.endc

.end
