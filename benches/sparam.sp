pocketwave S-parameters, both ranges

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin rfout en range iref vcc vddl 0 pocketwave vcc_op={vdd}

* ports, with the 100 pF DC block at RFIN
* The low band is swept with a 1 uF block, because 100 pF on 50 ohm would set a corner near 16 MHz.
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
option numdgt=8

* Values go into set variables, because each analysis makes a new plot.
* high range
* A failed op makes no plot, so icc must read zero then, not an older value.
let icc = 0
op
let icc = -i(vcc)*1000
set i_hi_ma = "$&icc"

* cell nodes through the array's ports, which keep their names once the array is extracted
wrdata op_hi.txt v(xdut.c1) v(xdut.m1) v(xdut.e1) v(xdut.c2) v(xdut.m2) v(xdut.e2) v(xdut.c3) v(xdut.m3) v(xdut.e3) v(xdut.c4) v(xdut.m4) v(xdut.e4) v(xdut.c5) v(xdut.m5) v(xdut.e5) v(xdut.c6) v(xdut.m6) v(xdut.e6)
sp dec 40 1e9 100e9
wrdata sp_hi.txt s_1_1 s_2_1 s_1_2 s_2_2
alter cblock = 1u
sp dec 40 10e6 2.2e9
wrdata sp_lf_hi.txt s_1_1 s_2_1 s_1_2 s_2_2
alter cblock = 100p

* low range
alter vrange dc = 0
let icc = 0
op
let icc = -i(vcc)*1000
set i_lo_ma = "$&icc"
wrdata op_lo.txt v(xdut.c1) v(xdut.m1) v(xdut.e1) v(xdut.c2) v(xdut.m2) v(xdut.e2) v(xdut.c3) v(xdut.m3) v(xdut.e3) v(xdut.c4) v(xdut.m4) v(xdut.e4) v(xdut.c5) v(xdut.m5) v(xdut.e5) v(xdut.c6) v(xdut.m6) v(xdut.e6)
sp dec 40 1e9 100e9
wrdata sp_lo.txt s_1_1 s_2_1 s_1_2 s_2_2
alter cblock = 1u
sp dec 40 10e6 2.2e9
wrdata sp_lf_lo.txt s_1_1 s_2_1 s_1_2 s_2_2
alter cblock = 100p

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
