pocketwave compression at 10 GHz, stepped single tone

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin out en range iref vcc vddl 0 pocketwave

* stepped tone, first level at 0.1 ns: four short levels of 0.45 ns, then four of 0.7 ns
* Levels are the source's available power: -30, -26, -22, -12, then -9 to 0 dBm in the high range,
* and -26, -22, -18, -7, then -4 to +5 dBm in the low range.
* Below compression the gain reads settled 0.15 ns into a level. Near the 1-dB point it keeps
* falling through the level, so the upper levels keep a 0.3 ns settle before four periods are read.
venvhi envhi 0 pwl(0.00n 0.00000 0.10n 0.00000 0.15n 0.02000 0.55n 0.02000 0.60n 0.03170 1.00n 0.03170 1.05n 0.05024 1.45n 0.05024 1.50n 0.15887 1.90n 0.15887 1.95n 0.22440 2.60n 0.22440 2.65n 0.31698 3.30n 0.31698 3.35n 0.44774 4.00n 0.44774 4.05n 0.63246)
venvlo envlo 0 pwl(0.00n 0.00000 0.10n 0.00000 0.15n 0.03170 0.55n 0.03170 0.60n 0.05024 1.00n 0.05024 1.05n 0.07962 1.45n 0.07962 1.50n 0.28251 1.90n 0.28251 1.95n 0.39905 2.60n 0.39905 2.65n 0.56368 3.30n 0.56368 3.35n 0.79621 4.00n 0.79621 4.05n 1.12468)
vselect select 0 dc 1
bemf emf 0 v = (v(select)*v(envhi) + (1 - v(select))*v(envlo))*sin(2*pi*10e9*time)
rsource emf src 50
cblock src rfin 100p
rload out 0 50

* supplies, reference and pins
vcc vcc 0 dc {vdd}
vddl vddl 0 dc {vddl}
iref 0 iref dc 100u
rref iref 0 1meg
ven endrive 0 dc {vddl}
ren endrive en 200
vrange rangedrive 0 dc {vddl}
rrange rangedrive range 200

* A reltol of 1e-3 moves the 1-dB points by under 0.1 dB against 1e-4 and runs three times faster.
* The sweep needs its fixed 2 ps step. Letting truncation error set the step read the 1-dB point
* 0.7 dB low at tt.
.options method=gear reltol=1e-3 klu

* DC hints for KLU, the high range's operating point at tt
* KLU factors the extracted array ten times faster than the default solver. From the circuit's own hints
* its DC solve fails at one corner or another, from these it converges at every corner. The replica's
* resistor string takes no hint, because KLU can't add the matrix element a hint on it needs.
* The hints only work as a set. With the tiny values rounded to zero, the low range's DC solve at
* slow_hot fell back from dynamic to true gmin stepping. When the bias circuit changes, take them again
* from an op at tt with the default solver (every node outside the array and the lines' sections).
.nodeset v(xdut.b1)=0.899 v(xdut.b2)=0.899 v(xdut.b3)=0.899 v(xdut.b4)=0.899 v(xdut.b5)=0.899 v(xdut.b6)=0.899
.nodeset v(xdut.c1)=1.967 v(xdut.c2)=1.967 v(xdut.c3)=1.967 v(xdut.c4)=1.967 v(xdut.c5)=1.967 v(xdut.c6)=1.967
.nodeset v(xdut.e1)=0.03514 v(xdut.e2)=0.03514 v(xdut.e3)=0.03514 v(xdut.e4)=0.03514 v(xdut.e5)=0.03514
.nodeset v(xdut.e6)=0.03514 v(xdut.enh)=3.3 v(xdut.enl)=1.2 v(xdut.isup)=1.061 v(xdut.kill)=3.025e-10
.nodeset v(xdut.lgb)=0.01554 v(xdut.m1)=1.031 v(xdut.m2)=1.031 v(xdut.m3)=1.031 v(xdut.m4)=1.031
.nodeset v(xdut.m5)=1.031 v(xdut.m6)=1.031 v(xdut.ng)=0.8175 v(xdut.pg)=2.221 v(xdut.repe)=0.03484
.nodeset v(xdut.repm)=1.045 v(xdut.rng)=1.2 v(xdut.rngs)=1.148 v(xdut.run)=3.269 v(xdut.vbb)=0.9005
.nodeset v(xdut.vcas)=1.911 v(xdut.vcs)=2.82
.nodeset v(xdut.xbufen.ab)=3.124e-07
.nodeset v(xdut.xbufrng.ab)=3.124e-07
.nodeset v(xdut.xenable.enhd)=3.3 v(xdut.xenable.lgs)=0.9834 v(xdut.xenable.nx)=3.275
.nodeset v(xdut.xiref.pgs)=2.221
.nodeset v(xdut.xreplica.cz)=0.7857 v(xdut.xreplica.ea)=0.7672 v(xdut.xreplica.eb)=0.7857
.nodeset v(xdut.xreplica.etail)=1.606 v(xdut.xreplica.fd)=3.285 v(xdut.xreplica.ncg)=3.195
.nodeset v(xdut.xreplica.pgf)=2.221 v(xdut.xreplica.rbase)=0.8991 v(xdut.xreplica.rc2)=1.851
.nodeset v(xdut.xreplica.refe)=0.03445 v(xdut.xreplica.repc)=1.875 v(xdut.xreplica.rgate)=1.148
.nodeset v(xdut.xreplica.rgr)=1.148 v(xdut.xreplica.rrtap)=0.01251 v(xdut.xreplica.rtap)=0.01267
.nodeset v(xdut.xrngs.na)=1.744 v(xdut.xrngs.nb)=1.782 v(xdut.xrngs.rngd)=1.149 v(xdut.xrngs.rx)=6.415e-08
.nodeset v(xdut.xrngs.sa)=0.7467 v(xdut.xrngs.sb)=0.6911 v(xdut.xrngs.sb1)=0.7469 v(xdut.xrngs.sc)=0.8201
.nodeset v(xdut.xrngs.scb)=0.7436 v(xdut.xrngs.strt)=0.01498 v(xdut.xrngs.vref)=1.149
.nodeset v(xdut.xshift.ab)=6.761e-08 v(xdut.xshift.down)=0.01389 v(xdut.xshift.n1)=4.242e-11
.nodeset v(xdut.xshift.n2)=3.3 v(xdut.xshift.yb)=7.796e-10
.nodeset v(xdut.xsup.enb)=7.237e-10 v(xdut.xsup.gate)=2.364 v(xdut.xsup.n1)=2.176 v(xdut.xsup.n2)=1.877
.nodeset v(xdut.xsup.n3)=1.184 v(xdut.xsup.rd)=1.668 v(xdut.xsup.ref)=1.393 v(xdut.xsup.sense)=1.307
.nodeset v(xdut.xsup.tail)=0.477
.nodeset v(xdut.xvcas.mids)=1.039 v(xdut.xvcas.oa)=1.134 v(xdut.xvcas.ob)=0.9079 v(xdut.xvcas.tail)=3.158
.save v(emf) v(out) i(vcc)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=12

* Each sweep must start enabled. Its current goes into a set variable, because
* the next analysis makes a new plot.
let icc_hi = 0
tran 2p 4.7n 0 2p
wrdata comp_hi.txt v(emf) v(out)
meas tran icc_hi avg i(vcc) from=0.02n to=0.08n
let icc = -icc_hi*1000
set i_hi_ma = "$&icc"

alter vrange dc = 0
alter vselect dc = 0
let icc_lo = 0
tran 2p 4.7n 0 2p
wrdata comp_lo.txt v(emf) v(out)
meas tran icc_lo avg i(vcc) from=0.02n to=0.08n
let icc = -icc_lo*1000
set i_lo_ma = "$&icc"

echo "i_vcc_hi_ma = $i_hi_ma"
echo "i_vcc_lo_ma = $i_lo_ma"
if $i_hi_ma < 15
  echo "amplifier not enabled, high range"
  quit 1
end
if $i_lo_ma < 15
  echo "amplifier not enabled, low range"
  quit 1
end

* A failed operating point that fell back to a transient one has settled near 43 mA.
if $i_hi_ma > 30
  echo "operating point is wrong, high range"
  quit 1
end
if $i_lo_ma > 30
  echo "operating point is wrong, low range"
  quit 1
end
.endc
.end
