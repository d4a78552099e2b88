pocketwave in a plain deck: supplies, reference, pins and ports, no hints and no options

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin rfout en range iref vcc vddl 0 pocketwave vcc_op={vdd}

rsource src 0 50
cblock src rfin 100p
rload rfout 0 50
vcc vcc 0 dc {vdd}
vddl vddl 0 dc {vddl}
iref 0 iref dc 100u
ven en 0 dc {vddl}
vrange range 0 dc {vddl}

.control
set num_threads=1

* A failed op makes no plot, so icc must read zero then, not an older value.
let icc = 0
op
let icc = -i(vcc)*1000
set i_hi_ma = "$&icc"
alter vrange dc = 0
let icc = 0
op
let icc = -i(vcc)*1000
set i_lo_ma = "$&icc"

echo "i_vcc_hi_ma = $i_hi_ma"
echo "i_vcc_lo_ma = $i_lo_ma"
if $i_hi_ma < 15
  echo "no enabled operating point, high range"
  quit 1
end
if $i_lo_ma < 15
  echo "no enabled operating point, low range"
  quit 1
end
.endc
.end
