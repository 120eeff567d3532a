satreg model check, the drawn core as extracted

.include header.spice
.include cells.spice

VH vddh_src 0 {vdd}
RH vddh_src vddh 10k
VL vddl_src 0 {vddl}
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

* the corner's own point, both loads
foreach load 0.1 5
  alter vil dc = $load
  op
  let vh = v(vddh)
  let vl = v(vddl)
  let vout = v(vout)
  let vref = v(xdut.vref)
  let iddh = -i(vh)
  echo "core corner $&vh $&vl $load $&vout $&vref $&iddh"
end

* ends of both supply ranges, both loads, at 0, 27 and 70 C
let vdd = v(vddh_src)
set vdd = "$&vdd"
let vddl = v(vddl_src)
set vddl = "$&vddl"
foreach t 0 27 70
  option temp=$t
  foreach vh 1.8 3.3
    alter vh dc = $vh
    foreach vl 0.75 3.3
      alter vl dc = $vl
      foreach load 0.1 5
        alter vil dc = $load
        op
        let vh = v(vddh)
        let vl = v(vddl)
        let vout = v(vout)
        let vref = v(xdut.vref)
        let iddh = -i(vh)
        echo "core $t $&vh $&vl $load $&vout $&vref $&iddh"
      end
    end
  end
end
alter vh dc = $vdd
alter vl dc = $vddl

* temperature at the corner's supplies, both loads
foreach load 0.1 5
  alter vil dc = $load
  foreach t 0 10 27 45 70
    option temp=$t
    op
    let vh = v(vddh)
    let vl = v(vddl)
    let vout = v(vout)
    let vref = v(xdut.vref)
    let iddh = -i(vh)
    echo "core $t $&vh $&vl $load $&vout $&vref $&iddh"
  end
end
.endc

.end
