satreg review, the npn13G2 diode's small-signal conductance after a plain op and after optran

* XQ1 alone at I0, driven by a current source; only the diode's gpi and its
* noise matter here, so the corner's supplies are not used
I1 0 base dc 8n ac 1
C1 base 0 1p
XQ1 base base 0 0 npn13G2 Nx=1 selft=0

.control
option numdgt=7

* plain op: gpi is the diode's own
op
show q.xq1.qnpn13g2 : gpi
noise v(base) i1 dec 10 10 100k
setplot noise1
let density = onoise_spectrum[20]
echo "plain_op_density = $&density"
setplot const

* The same op found through a transient with 10 ns steps. ngspice 45's VBIC
* keeps the last step's capacitor conductance in gpi, so .noise reads low.
optran 0 0 0 10n 0.4m 0
op
show q.xq1.qnpn13g2 : gpi
noise v(base) i1 dec 10 10 100k
setplot noise3
let density = onoise_spectrum[20]
echo "after_optran_density = $&density"
.endc

.end
