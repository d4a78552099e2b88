pocketwave S-parameters, both ranges

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin rfout en range iref vcc vddl 0 pocketwave

* ports, with the 100 pF DC block at RFIN
vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
cblock p1 rfin 100p
vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* supplies, reference and pins
vcc vcc 0 dc {vdd}
vddl vddl 0 dc {vddl}
iref 0 iref dc 100u
rref iref 0 1meg
ven endrive 0 dc {vddl}
ren endrive en 200
vrange rangedrive 0 dc {vddl}
rrange rangedrive range 200

* Operating-point hints. Without them the DC solve of the whole circuit fails at tt,
* because gmin stepping passes through states where the bias loops are half on.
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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=8

* Values go into set variables, because each analysis makes a new plot.
* high range
* A failed op makes no plot, so icc must read zero then, not an older value.
let icc = 0
op
let icc = -i(vcc)*1000
set i_hi_ma = "$&icc"
sp dec 40 1e9 100e9
wrdata sp_hi.txt s_1_1 s_2_1 s_1_2 s_2_2

* low range
alter vrange dc = 0
let icc = 0
op
let icc = -i(vcc)*1000
set i_lo_ma = "$&icc"
sp dec 40 1e9 100e9
wrdata sp_lo.txt s_1_1 s_2_1 s_1_2 s_2_2

* both ranges must run enabled, so a stuck shifter can't pass
echo "i_vcc_hi_ma = $i_hi_ma"
echo "i_vcc_lo_ma = $i_lo_ma"
if $i_hi_ma < 15
  echo "amplifier not enabled in the operating point, high range"
  quit 1
end
if $i_lo_ma < 15
  echo "amplifier not enabled in the operating point, low range"
  quit 1
end
.endc
.end
