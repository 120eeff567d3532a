* satreg reference, vref = VBE + I0 Rs

.subckt satreg_ref vref vss

* Rs is seven units of the generator's R unit (R is two), so I0 Rs = 3.5 VT ln 2
XRS1 vref rs1 vss rhigh w=0.5u l=50u b=6
XRS2 rs1 rs2 vss rhigh w=0.5u l=50u b=6
XRS3 rs2 rs3 vss rhigh w=0.5u l=50u b=6
XRS4 rs3 rs4 vss rhigh w=0.5u l=50u b=6
XRS5 rs4 rs5 vss rhigh w=0.5u l=50u b=6
XRS6 rs5 rs6 vss rhigh w=0.5u l=50u b=6
XRS7 rs6 base vss rhigh w=0.5u l=50u b=6

* one emitter, VBE about 0.537 V at 8 nA; self-heating off, since at nA it
* only stalls the solver at the zero-current start
XQ1 base base vss vss npn13G2 Nx=1 selft=0

.ends satreg_ref
