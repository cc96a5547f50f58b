* Running point of the cascoded beta multiplier, so that every bench but startup starts biased
.nodeset v(xdut.xbias.rs)=0.13 v(xdut.xbias.ng)=0.93 v(xdut.xbias.pg)={vdd-1.07}
.nodeset v(xdut.xbias.n1)=0.53 v(xdut.xbias.n2)=0.54 v(xdut.xbias.p1)={vdd-0.63} v(xdut.xbias.p2)={vdd-0.63}
.nodeset v(xdut.xbias.vcp)={vdd-1.83} v(xdut.xbias.vcn)=1.51
* Bias nodes of the blocks, near their tt levels; without them the operating
* point after a TIE change can fail and restart the circuit from zero.
.nodeset v(xdut.ibpd)=0.84 v(xdut.pdct)=0.84 v(xdut.ibcs)=0.87 v(xdut.pcgp)=0.87 v(xdut.pcgn)=0.87
.nodeset v(xdut.icomp)=1.34 v(xdut.ibcas)=1.7 v(xdut.xpd.casg)=1.7
