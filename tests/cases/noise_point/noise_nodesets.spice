.nodeset v(vddh)=2.4995828
.nodeset v(vddh_src)=2.5
.nodeset v(vout)=0.60231511
.nodeset v(xdut.vref)=0.60240804
.nodeset v(xdut.xbias.xcff.1)=2.4995828
.nodeset v(xdut.xbias.xr1.dt)=0.0
.nodeset v(xdut.xref.base)=0.53771291
.nodeset v(xdut.xref.xq1.s1)=2.1588815e-10
.nodeset v(xdut.xref.xq1.t)=0.0
