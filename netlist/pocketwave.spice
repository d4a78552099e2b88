* pocketwave traveling-wave driver amplifier

.subckt pocketwave RFIN RFOUT EN RANGE IREF VCC VDDL GND vcc_op=3.3

* pin logic
xbufen EN ENL VDDL GND pw_pinbuf
xbufrng RANGE RNG VDDL GND pw_pinbuf
xshift ENL ENH VDDL VCC GND pw_lshift

* bias and collector supply
* The line's DC level is sensed at C1, through the blocks' own series rhigh.
* The replica's base is fed from VBB at the termination, a Kelvin tap of its own.
xenable ENH C1 KILL RUN LGB VCC GND pw_enable
xiref IREF KILL RUN NG PG ISUP VCC GND pw_iref
xreplica PG NG KILL LGB RNGS VBB VCAS VBB REPM REPE VCC GND pw_replica
xvcas PG KILL C1 REPE REPM VCAS VCC GND pw_vcas
xrngs RNG RUN RNGS RNGSN VCC GND pw_rngs
xsup VCC ENH ISUP VCS C1 GND pw_csup

* operating-point hints on the nets between the blocks
* Values at tt, enabled, on nets that do not follow RANGE. Nets inside pw_array get none, because extraction renames them.
.nodeset v(enl)=1.2 v(kill)=0 v(lgb)=0.016 v(ng)=0.818
.nodeset v(xshift.n1)=0 v(xshift.down)=0.014 v(xshift.yb)=0 v(xshift.ab)=0
.nodeset v(xbufen.ab)=0
.nodeset v(isup)=1.06 v(vbb)=0.899 v(vcas)=1.91 v(repm)=1.045 v(vcs)=2.95
.nodeset v(c1)=1.95 v(c2)=1.95 v(c3)=1.95 v(c4)=1.95 v(c5)=1.95 v(c6)=1.95
.nodeset v(b1)=0.898 v(b2)=0.898 v(b3)=0.898 v(b4)=0.898 v(b5)=0.898 v(b6)=0.898 v(rfin)=0.898
.nodeset v(m1)=1.03 v(m2)=1.03 v(m3)=1.03 v(m4)=1.03 v(m5)=1.03 v(m6)=1.03

* Hints on nodes that follow VCC, which replace the leaves' own 3.3 V values. A hint 0.3 V off at
* VCC 3.6 V overdrives the PMOS mirrors on the first Newton step, and the HBTs' thermal nodes go to NaN.
* Instantiate with vcc_op at the deck's VCC.
.nodeset v(enh)={vcc_op} v(run)={vcc_op-0.03} v(pg)={vcc_op-1.08} v(xshift.n2)={vcc_op}
.nodeset v(xiref.pgs)={vcc_op-1.08} v(xreplica.pgf)={vcc_op-1.08} v(xreplica.fd)={vcc_op-0.02}
.nodeset v(xenable.enhd)={vcc_op} v(xenable.nx)={vcc_op-0.02} v(xrngs.nb)={vcc_op-1.52}
.nodeset v(xsup.gate)={vcc_op > 3.15 ? vcc_op-0.93 : 0.03} v(xsup.n1)={vcc_op-1.12} v(xsup.n2)={vcc_op-1.42} v(xsup.rd)={vcc_op-1.63}

* lines and array
xbase RFIN B1 B2 B3 B4 B5 B6 VBB GND pw_base_line
xarray B1 B2 B3 B4 B5 B6 C1 C2 C3 C4 C5 C6 M1 M2 M3 M4 M5 M6 E1 E2 E3 E4 E5 E6
+ VCAS RNGS RNGSN GND pw_array
xcoll RFOUT C1 C2 C3 C4 C5 C6 VCS GND pw_coll_line

* wire-load estimates, routing between the blocks
cwvcas VCAS GND 20f
cwrngs RNGS GND 30f
cwvbb VBB GND 20f
cwvcs VCS GND 30f
cwenh ENH GND 10f
cwin RFIN GND 15f
cwout RFOUT GND 15f
.ends pocketwave
