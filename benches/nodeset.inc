* Running point of the beta multiplier, so that every bench but startup starts biased
.nodeset v(xdut.xbias.rs)=0.13 v(xdut.xbias.ng)=0.85 v(xdut.xbias.pg)={vdd-1.05}
