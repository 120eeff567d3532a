* satreg VDDL takeover detector, pulls vg down once VDDL comes within a few nVT of VSENSE

.subckt satreg_detect idet vddl vsense vg vss

* carrier low-pass on the VDDL input
* The detector must see the mean of VDDL, because its exponential pair would
* rectify the carrier. The corner near 150 kHz still follows a brown-out edge.
XRLP vddl vddl_avg vss rhigh w=0.5u l=30u b=11 $ about 1 MOhm, as XRFF
XCLP vddl_avg vss cap_cmim w=20u l=20u $ about 0.6 pF

* comparison pair on idet (I0/4), wells on the common source
XD1A sense vddl_avg idet idet sg13_hv_pmos w=2u l=10u ng=1 $ VDDL side, three units
XD1B sense vddl_avg idet idet sg13_hv_pmos w=2u l=10u ng=1
XD1C sense vddl_avg idet idet sg13_hv_pmos w=2u l=10u ng=1
XD2 mirror vsense idet idet sg13_hv_pmos w=2u l=10u ng=1 $ VSENSE side, one unit

* The mirror copies half the VSENSE side against the VDDL side, so with the
* 3:1 pair the VDDL side wins once VDDL is under VSENSE + nVT ln 6.
XN2A mirror mirror vss vss sg13_hv_nmos w=1u l=10u ng=1
XN2B mirror mirror vss vss sg13_hv_nmos w=1u l=10u ng=1
XN1 sense mirror vss vss sg13_hv_nmos w=1u l=10u ng=1

* the excess lands in XDM and pulls vg down five times over, 1.25 I0 at most
* Below the balance XN1 holds sense near VSS and XMS is off.
XDM sense sense vss vss sg13_hv_nmos w=1u l=2u ng=1
XMS vg sense vss vss sg13_hv_nmos w=5u l=2u ng=1 $ five times XDM, no more, for the phase margin at the onset

.ends satreg_detect
