pocketwave S-parameters, both ranges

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

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=8

let vhigh = @vrange[dc]
let failed = 0

* high range
sp dec 40 1e9 100e9
wrdata sp_hi.txt s_1_1 s_2_1 s_1_2 s_2_2
op
let i_hi = -i(vcc)

* low range
alter vrange dc = 0
sp dec 40 1e9 100e9
wrdata sp_lo.txt s_1_1 s_2_1 s_1_2 s_2_2
op
let i_lo = -i(vcc)

* both ranges must run enabled, so a stuck shifter can't pass
let i_hi_ma = i_hi*1000
let i_lo_ma = i_lo*1000
echo "i_vcc_hi_ma = $&i_hi_ma"
echo "i_vcc_lo_ma = $&i_lo_ma"
if i_hi < 15m
  let failed = 1
end
if i_lo < 15m
  let failed = 1
end
if failed > 0
  echo "amplifier not enabled in the operating point"
  quit 1
end
.endc
.end
