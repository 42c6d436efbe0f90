* initialised state, no uic: the flying capacitors at their parked charge, BELOW low with the
* StrongARM outputs at their reset level, VOUT above vset by voff plus the droop of the three
* reset cycles (idroop on COUT), so the window opens near vset
.param cout_est=700p
.param vc0={vset > 0.5 ? vset/2 : vset}
.param vic={voff + idroop*0.3u/cout_est}
.ic v(vout)={vset + vic} v(xdut.xpwr.t1)={vset} v(xdut.xpwr.b1)={vset - vc0}
+ v(xdut.xpwr.t2)={vset > 0.5 ? vset/2 : vset} v(xdut.xpwr.b2)=0
+ v(xdut.below)=0 v(xdut.xcmp.qb)={vdd} v(xdut.xcmp.op)=0 v(xdut.xcmp.on)=0
