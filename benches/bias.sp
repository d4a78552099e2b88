pocketwave bias loops, loop gain and phase margin in both ranges

.include netlist/pw_array.spice

* The blocks of netlist/pocketwave.spice, repeated here so each loop can be broken between two nets:
* VBB and the replica's base feed, the replica's middle node and the VCAS amplifier's sense input,
* and C1 and the collector supply's sense pin.
xbufen en enl vddl 0 pw_pinbuf
xbufrng range rng vddl 0 pw_pinbuf
xshift enl enh vddl vcc 0 pw_lshift
xenable enh c1 kill run lgb vcc 0 pw_enable
xiref iref kill run ng pg isup vcc 0 pw_iref
xreplica pg ng kill lgb rngs vbbsense vcas vbb repm repe vcc 0 pw_replica
xvcas pg kill c1 repe repmsense vcas vcc 0 pw_vcas
xrngs rng run rngs rngsn vcc 0 pw_rngs
xsup vcc enh isup vcs c1sense 0 pw_csup
xbase rfin b1 b2 b3 b4 b5 b6 vbb 0 pw_base_line
xarray b1 b2 b3 b4 b5 b6 c1 c2 c3 c4 c5 c6 m1 m2 m3 m4 m5 m6 e1 e2 e3 e4 e5 e6
+ vcas rngs rngsn 0 pw_array
xcoll rfout c1 c2 c3 c4 c5 c6 vcs 0 pw_coll_line
cwvcas vcas 0 20f
cwrngs rngs 0 30f
cwvbb vbb 0 20f
cwvcs vcs 0 30f
cwenh enh 0 10f
cwin rfin 0 15f
cwout rfout 0 15f

* pocketwave's own operating-point hints, repeated with its blocks, at the corner's VCC
.nodeset v(enl)=1.2 v(kill)=0 v(lgb)=0.016 v(ng)=0.818
.nodeset v(xshift.n1)=0 v(xshift.down)=0.014 v(xshift.yb)=0 v(xshift.ab)=0
.nodeset v(xbufen.ab)=0
.nodeset v(isup)=1.06 v(vbb)=0.899 v(vcas)=1.91 v(repm)=1.045 v(vcs)=2.81
.nodeset v(c1)=1.97 v(c2)=1.97 v(c3)=1.97 v(c4)=1.97 v(c5)=1.97 v(c6)=1.97
.nodeset v(b1)=0.898 v(b2)=0.898 v(b3)=0.898 v(b4)=0.898 v(b5)=0.898 v(b6)=0.898 v(rfin)=0.898
.nodeset v(m1)=1.03 v(m2)=1.03 v(m3)=1.03 v(m4)=1.03 v(m5)=1.03 v(m6)=1.03
.nodeset v(enh)={vdd} v(run)={vdd-0.03} v(pg)={vdd-1.08} v(xshift.n2)={vdd}
.nodeset v(xiref.pgs)={vdd-1.08} v(xreplica.pgf)={vdd-1.08} v(xreplica.fd)={vdd-0.02}
.nodeset v(xenable.enhd)={vdd} v(xenable.nx)={vdd-0.02} v(xrngs.nb)={vdd-1.52}
.nodeset v(xsup.gate)={vdd > 3.15 ? vdd-0.93 : 0.03} v(xsup.n1)={vdd-1.12} v(xsup.n2)={vdd-1.42} v(xsup.rd)={vdd-1.63}

* loop breaks: the inductor closes each loop at DC, the capacitor injects the AC
lreplica vbb vbbsense 1e6
creplica injreplica vbbsense 1
vreplica injreplica 0 dc 0 ac 0
lvcas repm repmsense 1e6
cvcas injvcas repmsense 1
vvcas injvcas 0 dc 0 ac 0
lsupply c1 c1sense 1e6
csupply injsupply c1sense 1
vsupply injsupply 0 dc 0 ac 0

* ports, supplies, reference and pins
rsource src 0 50
cblock src rfin 100p
rload rfout 0 50
vcc vcc 0 dc {vdd}
vddl vddl 0 dc {vddl}
iref 0 iref dc 100u
rref iref 0 1meg
ven endrive 0 dc {vddl}
ren endrive en 200
vrange rangedrive 0 dc {vddl}
rrange rangedrive range 200

* Every ac solves its operating point again. keepopinfo writes that solution as a plot of its own,
* so each case needs one solve, not two.
.options keepopinfo

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=8

let vhigh = @vrange[dc]
let vnominal = @vcc[dc]

* The replica and VCAS loops run at the corner's VCC, the supply loop at 3.6 V where it regulates.
* VCC is altered before the supply cases and set back for the two 10 nF cases after them.
* The loops not being measured are closed by a short inductor and a negligible capacitor.
* Every case starts from no plot at all, so a failed analysis can't leave old vectors to read.
set loopof = ( replica replica vcas vcas supply supply replica replica )
set rangeof = ( hi lo hi lo hi lo hi lo )
foreach case 1 2 3 4 5 6 7 8
  destroy all
  set loop = $loopof[$case]
  set range = $rangeof[$case]
  let case = $case
  set block = ""
  if case >= 7
    set block = _10n
  end
  if case = 1 or case = 3 or case = 5 or case = 7
    alter vrange dc = $&vhigh
  else
    alter vrange dc = 0
  end
  alter lreplica = 1e-15
  alter creplica = 1e-21
  alter lvcas = 1e-15
  alter cvcas = 1e-21
  alter lsupply = 1e-15
  alter csupply = 1e-21
  alter @vreplica[acmag] = 0
  alter @vvcas[acmag] = 0
  alter @vsupply[acmag] = 0
  * the last two cases repeat the replica loop behind a 10 nF block, back at the corner's VCC
  if case >= 7
    alter vcc dc = $&vnominal
    alter cblock = 10e-9
  end
  if case <= 2 or case >= 7
    alter lreplica = 1e6
    alter creplica = 1
    alter @vreplica[acmag] = 1
  end
  if case = 3 or case = 4
    alter lvcas = 1e6
    alter cvcas = 1
    alter @vvcas[acmag] = 1
  end
  if case = 5 or case = 6
    alter vcc dc = 3.6
    alter lsupply = 1e6
    alter csupply = 1
    alter @vsupply[acmag] = 1
  end

  * loop gain, positive at DC for negative feedback
  ac dec 20 10 100e9
  if case <= 2 or case >= 7
    let gain = -v(vbb)/v(vbbsense)
  end
  if case = 3 or case = 4
    let gain = -v(repm)/v(repmsense)
  end
  if case = 5 or case = 6
    let gain = -v(c1)/v(c1sense)
  end
  wrdata loop_{$loop}_{$range}{$block}.txt gain

  * The loop counts only if the amplifier is enabled. The operating point is the plot before the ac one.
  setplot previous
  let icc = 0
  let enabled = 0
  let icc = -i(vcc)*1000
  let enabled = v(enh)/v(vcc)
  echo "i_vcc_{$loop}_{$range}{$block}_ma = $&icc"
  if icc < 15
    echo "amplifier not enabled, $loop loop, $range range"
    quit 1
  end
  * the transient fallback of a failed op has been seen to settle near 43 mA
  if icc > 30
    echo "operating point is wrong, $loop loop, $range range"
    quit 1
  end
  if enabled < 0.8
    echo "ENH is not high, $loop loop, $range range"
    quit 1
  end

end
.endc
.end
