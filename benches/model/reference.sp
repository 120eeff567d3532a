satreg model fit, reference alone over current and temperature

.include header.spice
.include ip/satreg_ref.spice

IREF 0 vref dc 8n ac 1
XREF vref 0 satreg_ref

.control
option numdgt=7

* noise at 8 nA and the corner's temperature, against the model's own figure,
* because the kit's resistors have been known to run silent in .noise
noise v(vref) iref dec 1 1k 10k
setplot noise1
let density = onoise_spectrum[0]
echo "reference_noise corner 8 $&density"

foreach t 0 10 20 27 35 40 50 60 70
  option temp=$t
  foreach current 3 4 5 6 8 10 12 14 16
    let amps = $current * 1e-9
    set amps = "$&amps"
    alter iref dc = $amps
    op
    let vref = v(vref)
    let vbe = v(xref.base)
    echo "reference $t $current $&vref $&vbe"
  end
end
.endc

.end
