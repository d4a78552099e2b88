pocketwave compression at 10 GHz, stepped single tone

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin out en range iref vcc vddl 0 pocketwave vcc_op={vdd}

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
* 0.7 dB low at tt. KLU would run faster, but its operating point fails at slow_hot with the
* ground-end damping switch, where the default solver converges.
.options method=gear reltol=1e-3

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
