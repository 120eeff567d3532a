* satreg, 0.6 V series regulator with a dual-supply split

.subckt satreg VDDH VDDL VOUT VSENSE VSS

* bias, start-up, reference
XBIAS VDDH ngate isu vref itail ilim VSS satreg_bias
XSTART VDDH isu ngate VSS satreg_startup
XREF vref VSS satreg_ref

* error amplifier and gate clamp
XOTA VDDH itail vref VSENSE VDDL vg VSS satreg_ota
XCLAMP ilim vg VOUT VSS satreg_clamp

* pass device on VDDL, weak inversion up to 5 uA so dropout stays near 4 VT
XMP VDDL vg VOUT VSS sg13_hv_nmos w=200u l=0.45u ng=20

* Cc sets the loop's dominant pole; 4 pF keeps UGF under half the
* light-load output pole at ff_hot with the MIM at bcs
XCC vg VSS cap_cmim w=52u l=52u

* local charge for carrier ripple
XCOUT VOUT VSS cap_cmim w=58u l=58u

.ends satreg
