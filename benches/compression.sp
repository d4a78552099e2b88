pocketwave compression at 10 GHz, stepped single tone

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin out en range iref vcc vddl 0 pocketwave

* stepped tone: ten levels, 1.5 ns each, from 1 ns
* Levels are the source's available power: -30 to 0 dBm high range, -26 to +5 dBm low range.
venvhi envhi 0 pwl(0.00n 0.00000 1.00n 0.00000 1.05n 0.02000 2.50n 0.02000 2.55n 0.03170 4.00n 0.03170 4.05n 0.05024 5.50n 0.05024 5.55n 0.07962 7.00n 0.07962 7.05n 0.11247 8.50n 0.11247 8.55n 0.15887 10.00n 0.15887 10.05n 0.22440 11.50n 0.22440 11.55n 0.31698 13.00n 0.31698 13.05n 0.44774 14.50n 0.44774 14.55n 0.63246)
venvlo envlo 0 pwl(0.00n 0.00000 1.00n 0.00000 1.05n 0.03170 2.50n 0.03170 2.55n 0.05024 4.00n 0.05024 4.05n 0.07962 5.50n 0.07962 5.55n 0.12619 7.00n 0.12619 7.05n 0.20000 8.50n 0.20000 8.55n 0.28251 10.00n 0.28251 10.05n 0.39905 11.50n 0.39905 11.55n 0.56368 13.00n 0.56368 13.05n 0.79621 14.50n 0.79621 14.55n 1.12468)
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


* KLU factors the extracted array about four times faster than the default solver
.options method=gear reltol=1e-4 klu
.save v(emf) v(out) i(vcc)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=12

* Each sweep must start enabled. Its current goes into a set variable, because
* the next analysis makes a new plot.
let icc_hi = 0
tran 2p 16n 0 2p
wrdata comp_hi.txt v(emf) v(out)
meas tran icc_hi avg i(vcc) from=0.5n to=0.95n
let icc = -icc_hi*1000
set i_hi_ma = "$&icc"

alter vrange dc = 0
alter vselect dc = 0
let icc_lo = 0
tran 2p 16n 0 2p
wrdata comp_lo.txt v(emf) v(out)
meas tran icc_lo avg i(vcc) from=0.5n to=0.95n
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
