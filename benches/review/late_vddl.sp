satreg settling after a late VDDL, 1 ms after VDDH, at 0.1 uA

VH vddh_src 0 pwl(0 0 10u {vdd})
RH vddh_src vddh 10k
VL vddl_src 0 pwl(0 0 1m 0 1.01m {vddl})
RL vddl_src vddl 1k

BLOAD vout 0 i=0.1u*0.5*(1+tanh((v(vout)-50m)/10m))
CLOAD vout 0 20p

XDUT vddh vddl vout vout 0 satreg

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vout) v(xdut.vref) i(vh)

tran 0.5u 6m 0 2u
let vref = v(xdut.vref)
let iddh = -i(vh)
wrdata late_vddl.txt vout vref iddh

* final value and generator state over the last 0.5 ms
meas tran vout_final_v avg v(vout) from=5.5m to=6m
meas tran vref_v avg vref from=5.5m to=6m
meas tran iddh_a avg iddh from=5.5m to=6m
let running = vref_v ge 0.45 and vref_v le 0.75 and iddh_a gt 20n

* settled once the output stays within 1% of its final value, counted from
* the start of the VDDL edge at 1 ms
let deviation = abs(v(vout)/vout_final_v - 1)
meas tran settled_at when deviation=0.01 fall=last
let settle_ms = (settled_at - 1m)*1e3

* a dead generator prints nan
if running
  echo settle_ms = $&settle_ms
else
  echo settle_ms = nan
end
.endc

.end
