* Zero-current state of the beta multiplier, for the void-run test
.nodeset v(xdut.xbias.rs)=0 v(xdut.xbias.ng)=0 v(xdut.xbias.pg)={vdd}
