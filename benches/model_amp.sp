pocketwave model bench: transistor S21 at 10 GHz, both ranges

.include header.spice
.include cells.spice
.include pocketwave.spice

xdut rfin rfout en range iref vcc vddl 0 pocketwave vcc_op={vdd}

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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10

let icc = 0
op
let icc = -i(vcc)*1000
set i_hi_ma = "$&icc"
sp lin 1 10e9 10e9
wrdata amp_hi.txt s_1_1 s_2_1 s_1_2 s_2_2

alter vrange dc = 0
let icc = 0
op
let icc = -i(vcc)*1000
set i_lo_ma = "$&icc"
sp lin 1 10e9 10e9
wrdata amp_lo.txt s_1_1 s_2_1 s_1_2 s_2_2

echo "amp_i_vcc_hi_ma = $i_hi_ma"
echo "amp_i_vcc_lo_ma = $i_lo_ma"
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
