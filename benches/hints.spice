* pocketwave operating-point hints for decks that instantiate the whole amplifier as xdut

* bias and supply nodes
* Without them the DC solve of the whole circuit fails at tt, because gmin stepping
* passes through states where the bias loops are half on.
.nodeset v(xdut.enh)={vdd} v(xdut.xbias.run)={vdd} v(xdut.xbias.kill)=0 v(xdut.xbias.lgb)=0 v(xdut.xsup.enb)=0
.nodeset v(xdut.xbias.ng)=0.8 v(xdut.xbias.pg)={vdd-1.1} v(xdut.xbias.pgs)={vdd-1.1} v(xdut.xbias.pgf)={vdd-1.1}
.nodeset v(xdut.xbias.repc)=2.0 v(xdut.xbias.fd)={vdd} v(xdut.vbb)=0.95 v(xdut.vcas)=1.75
.nodeset v(xdut.xbias.mids)=1.05 v(xdut.xbias.fb)=0.95 v(xdut.xbias.oa)=0.85 v(xdut.xbias.ob)=0.9 v(xdut.xbias.po)={vdd-1.3}
.nodeset v(xdut.c1)=2.0 v(xdut.vcs)=2.9 v(xdut.isup)=1.1 v(xdut.xsup.ref)=1.35 v(xdut.xsup.sense)=1.33

* HBT self-heating hints. Each npn13G2 has a thermal node whose voltage is its rise in kelvin.
* Started at ambient, the first Newton steps at slow_hot overshoot it to NaN and no fallback
* recovers, so each node is started near its rise at the operating point instead.
.nodeset v(xdut.xarray.x1.xq1.t)=6 v(xdut.xarray.x2.xq1.t)=6 v(xdut.xarray.x3.xq1.t)=6
.nodeset v(xdut.xarray.x4.xq1.t)=6 v(xdut.xarray.x5.xq1.t)=6 v(xdut.xarray.x6.xq1.t)=6
.nodeset v(xdut.xarray.x1.xq2.t)=14 v(xdut.xarray.x2.xq2.t)=14 v(xdut.xarray.x3.xq2.t)=14
.nodeset v(xdut.xarray.x4.xq2.t)=14 v(xdut.xarray.x5.xq2.t)=14 v(xdut.xarray.x6.xq2.t)=14
.nodeset v(xdut.xbias.xqr1.t)=6 v(xdut.xbias.xqr2.t)=6 v(xdut.xbias.xql.t)=0.2
