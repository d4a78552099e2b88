pocketwave schematic view in a plain deck, one range from a fresh start

.include header.spice
.include cells.spice
.include pw_cell.spice
.include pw_array.spice
.include pocketwave.spice
.include range.spice

xdut rfin rfout en range iref vcc vddl 0 pocketwave vcc_op={vdd}

* a user's deck: supplies, reference, pins through 200 ohm, a 1 nF block and the loads
rsource src 0 50
cblock src rfin 1n
rload rfout 0 50
vcc vcc 0 dc {vdd}
vddl vddl 0 dc {vddl}
iref 0 iref dc 100u
ven endrive 0 dc {vddl}
ren endrive en 200
vrange rangedrive 0 dc {range_level}
rrange rangedrive range 200

.control
set num_threads=1
let icc = 0
op
let icc = -i(vcc)*1000
echo "i_vcc_ma = $&icc"
.endc
.end
