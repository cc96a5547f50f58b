* Zero-current state of the beta multiplier, for the void-run test. The
* operating point holds these nodes, since a .nodeset alone lets it climb back
* to the running point.
.ic v(xdut.xbias.rs)=0 v(xdut.xbias.n1)=0 v(xdut.xbias.n2)=0 v(xdut.xbias.ng)=0
.ic v(xdut.xbias.pg)={vdd} v(xdut.xbias.p1)={vdd} v(xdut.xbias.p2)={vdd}
