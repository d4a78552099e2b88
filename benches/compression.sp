pocketwave compression at 10 GHz, stepped single tone

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin out en range iref vcc vddl 0 pocketwave

* stepped tone: ten levels, 0.8 ns each, from 0.5 ns
* Levels are the source's available power: -30 to 0 dBm high range, -26 to +5 dBm low range.
venvhi envhi 0 pwl(0.00n 0.00000 0.50n 0.00000 0.55n 0.02000 1.30n 0.02000 1.35n 0.03170 2.10n 0.03170 2.15n 0.05024 2.90n 0.05024 2.95n 0.07962 3.70n 0.07962 3.75n 0.11247 4.50n 0.11247 4.55n 0.15887 5.30n 0.15887 5.35n 0.22440 6.10n 0.22440 6.15n 0.31698 6.90n 0.31698 6.95n 0.44774 7.70n 0.44774 7.75n 0.63246)
venvlo envlo 0 pwl(0.00n 0.00000 0.50n 0.00000 0.55n 0.03170 1.30n 0.03170 1.35n 0.05024 2.10n 0.05024 2.15n 0.07962 2.90n 0.07962 2.95n 0.12619 3.70n 0.12619 3.75n 0.20000 4.50n 0.20000 4.55n 0.28251 5.30n 0.28251 5.35n 0.39905 6.10n 0.39905 6.15n 0.56368 6.90n 0.56368 6.95n 0.79621 7.70n 0.79621 7.75n 1.12468)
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
* KLU would be faster again, but its DC solve stalls at one corner or another.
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
tran 2p 8.6n 0 2p
wrdata comp_hi.txt v(emf) v(out)
meas tran icc_hi avg i(vcc) from=0.2n to=0.45n
let icc = -icc_hi*1000
set i_hi_ma = "$&icc"

alter vrange dc = 0
alter vselect dc = 0
let icc_lo = 0
tran 2p 8.6n 0 2p
wrdata comp_lo.txt v(emf) v(out)
meas tran icc_lo avg i(vcc) from=0.2n to=0.45n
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
.endc
.end
