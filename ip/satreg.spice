* satreg, 0.6 V series regulator with a dual-supply split

.subckt satreg VDDH VDDL VOUT VSENSE VSS

* bias, start-up, reference
XBIAS VDDH ngate isu vref itail ilim idet VSS satreg_bias
XSTART VDDH isu ngate VSS satreg_startup
XREF vref VSS satreg_ref

* error amplifier and gate clamp
XOTA VDDH itail vref VSENSE vg VSS satreg_ota
XDET idet VDDL VSENSE vg VSS satreg_detect
XCLAMP ilim vg VOUT VSS satreg_clamp

* pass device on VDDL
* 1.5 um keeps its drain conductance under 1% of the source transconductance
* above 0.16 V, and 150 um keeps Cgd near 40 fF, which couples VDDL into vg
* past the loop's bandwidth. IC is about 1.3 at 5 uA.
XMP VDDL vg VOUT VSS sg13_hv_nmos w=150u l=1.5u ng=15

* Cc sets the loop's dominant pole; 4 pF keeps UGF under half the
* light-load output pole at ff_hot with the MIM at bcs. A larger Cc holds vg
* better against VDDL, but the OTA then slews it up too late at ss_cold.
XCC vg VSS cap_cmim w=52u l=52u

* local charge for carrier ripple
XCOUT VOUT VSS cap_cmim w=58u l=58u

.ends satreg
