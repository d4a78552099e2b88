pocketwave headroom, every state at the corner's supply

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin out en range iref vcc vddl 0 pocketwave

* power-up with VCC first, later power-down and power-up with VDDL first
* Windows leave the bias 500 ns to start and the range 500 ns to settle.
vcc vcc 0 pwl(0 0 10n {vdd} 1750n {vdd} 1760n 0 1850n 0 1860n {vdd})
vddl vddl 0 pwl(0 0 50n 0 60n {vddl} 1750n {vddl} 1760n 0 1800n 0 1810n {vddl})

* IREF open from 1450 ns to 1760 ns, with EN raised while it is open
iref 0 iref pwl(0 100u 1450n 100u 1450.1n 0 1760n 0 1760.1n 100u)
rref iref 0 1meg

* EN and RANGE, 100 ps edges through 200 ohm
ven endrive 0 pwl(0 0 100n 0 100.1n {vddl} 1300n {vddl} 1300.1n 0 1460n 0 1460.1n {vddl} 1750n {vddl} 1760n 0 1870n 0 1870.1n {vddl})
ren endrive en 200
vrange rangedrive 0 pwl(0 0 50n 0 60n {vddl} 640n {vddl} 640.1n 0 1180n 0 1180.1n {vddl} 1750n {vddl} 1760n 0 1870n 0 1870.1n {vddl})
rrange rangedrive range 200

* 10 GHz tones: -17 dBm (about -6 dBm out, high range), then -10 dBm in each range
venvelope envelope 0 pwl(0 0 620n 0 620.05n 0.0892 625n 0.0892 625.05n 0.2 630n 0.2 630.05n 0 1170n 0 1170.05n 0.2 1175n 0.2 1175.05n 0)
bemf emf 0 v = v(envelope)*sin(2*pi*10e9*time)
rsource emf src 50
cblock src rfin 100p
rload out 0 50

* ground reference for HBTs whose emitter sits on GND
vground ground 0 dc 0

.options method=gear reltol=1e-4
.save i(vcc) v(out) v(ground)

.control
set num_threads=1

* Every HBT of the circuit as its collector net and emitter net, one HBT a line.
* An HBT whose emitter is on GND names the bench's net ground.
set hbts = ( )
foreach k 1 2 3 4 5 6
  set hbts = ( $hbts xdut.c{$k} xdut.xarray.x{$k}.mid )
  set hbts = ( $hbts xdut.xarray.x{$k}.mid xdut.xarray.x{$k}.emit )
end
set cell_hbts = $#hbts

* bias generator: replica, its cascode and the VCAS level diode
set hbts = ( $hbts xdut.xbias.rc2 xdut.xbias.repm )
set hbts = ( $hbts xdut.xbias.repm xdut.xbias.repe )
set hbts = ( $hbts xdut.vcas xdut.xbias.fb )

if $#hbts <= $cell_hbts
  echo "no HBT of the bias generator is listed"
  quit 1
end

let n = 1
while n <= $#hbts
  let m = n + 1
  save v($hbts[$&n]) v($hbts[$&m])
  let n = n + 2
end

tran 10p 2400n 0 200p

* largest Vce, the cells alone and every HBT
let vce_cells = 0
let vce_max = 0
let n = 1
while n <= $#hbts
  let m = n + 1
  let vce = vecmax(v($hbts[$&n]) - v($hbts[$&m]))
  if vce > vce_max
    let vce_max = vce
  end
  if n <= $cell_hbts
    let vce_cells = vce_max
  end
  let n = n + 2
end

* supply current in each state: the Vce figure counts only if every enabled state really ran
* windows: VDDL down, disabled, high range, low range, disabled again, IREF open, VDDL first
* The VDDL-down window opens 25 ns after VCC is up, once the VCS crowbar has discharged what the ramp put there.
compose starts values 35e-9 70e-9 600e-9 1150e-9 1400e-9 1700e-9 2350e-9
compose stops values 50e-9 100e-9 620e-9 1170e-9 1440e-9 1750e-9 2400e-9
compose enabled values 0 0 1 1 0 0 1
let icc = -i(vcc)
let failed = 0
let j = 0
while j < 7
  let t0 = starts[j]
  let t1 = stops[j]
  let inside = (time ge t0) and (time le t1)
  let least = vecmin(icc*inside + (1 - inside))*1000
  let most = vecmax(icc*inside)*1000
  if enabled[j] > 0
    if least < 15
      echo "state $&j should be enabled, but VCC draws only $&least mA"
      let failed = failed + 1
    end
  else
    if most > 1
      echo "state $&j should be off, but VCC draws $&most mA"
      let failed = failed + 1
    end
  end
  let j = j + 1
end

if failed > 0
  quit 1
end
echo "vce_cells_v = $&vce_cells"
echo "vce_max_v = $&vce_max"
.endc
.end
