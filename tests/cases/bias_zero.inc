* Zero-current state of the beta multiplier and its mirrors, for the void-run
* test. The operating point holds these nodes, since a .nodeset alone lets it
* climb back to the running point. Holding the multiplier alone was enough
* until the power cell's schematic lost its estimated wire loads; since then the
* released operating point at tt climbs back unless the mirror outputs are held
* at zero current too.
.ic v(xdut.xbias.rs)=0 v(xdut.xbias.n1)=0 v(xdut.xbias.n2)=0 v(xdut.xbias.ng)=0
.ic v(xdut.xbias.pg)={vdd} v(xdut.xbias.p1)={vdd} v(xdut.xbias.p2)={vdd}
.ic v(xdut.xbias.opd)={vdd} v(xdut.xbias.ocs)={vdd} v(xdut.xbias.ocomp)={vdd} v(xdut.xbias.ocas)={vdd}
.ic v(xdut.ibpd)=0 v(xdut.ibcs)=0 v(xdut.icomp)=0 v(xdut.ibcas)=0
