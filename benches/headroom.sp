pocketwave headroom, every state at the corner's supply

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin out en range iref vcc vddl 0 pocketwave vcc_op={vdd}

* power-up with VCC first, later power-down and power-up with VDDL first
* Windows leave the cells 800 ns to start after EN (1000 ns, the datasheet's start-up time, after the
* VDDL-first power-up at 2170 ns) and the range 500 ns to settle.
vcc vcc 0 pwl(0 0 10n {vdd} 2050n {vdd} 2060n 0 2150n 0 2160n {vdd})
vddl vddl 0 pwl(0 0 50n 0 60n {vddl} 2050n {vddl} 2060n 0 2100n 0 2110n {vddl})

* IREF open from 1750 ns to 2060 ns, with EN raised while it is open
iref 0 iref pwl(0 100u 1750n 100u 1750.1n 0 2060n 0 2060.1n 100u)
rref iref 0 1meg

* EN and RANGE, 100 ps edges through 200 ohm
ven endrive 0 pwl(0 0 100n 0 100.1n {vddl} 1600n {vddl} 1600.1n 0 1760n 0 1760.1n {vddl} 2050n {vddl} 2060n 0 2170n 0 2170.1n {vddl})
ren endrive en 200
vrange rangedrive 0 pwl(0 0 50n 0 60n {vddl} 940n {vddl} 940.1n 0 1480n 0 1480.1n {vddl} 2050n {vddl} 2060n 0 2170n 0 2170.1n {vddl})
rrange rangedrive range 200

* 10 GHz tones: -17 dBm (about -6 dBm out, high range), then -10 dBm in each range
* Each tone's largest Vce is reached within 0.5 ns, so 1 ns of each is enough.
venvelope envelope 0 pwl(0 0 920n 0 920.05n 0.0892 921n 0.0892 921.05n 0.2 922n 0.2 922.05n 0 1470n 0 1470.05n 0.2 1471n 0.2 1471.05n 0)
bemf emf 0 v = v(envelope)*sin(2*pi*10e9*time)
rsource emf src 50
cblock src rfin 100p
rload out 0 50

* ground reference for HBTs whose emitter sits on GND
vground ground 0 dc 0

* KLU factors the extracted array several times faster.
.options method=gear reltol=1e-4 klu
.save i(vcc) v(out) v(ground)

.control
set num_threads=1

* Every HBT of the circuit as its collector net and emitter net, one HBT a line.
* An HBT whose emitter is on GND names the bench's net ground.
set hbts = ( )
foreach k 1 2 3 4 5 6
  set hbts = ( $hbts xdut.c{$k} xdut.m{$k} )
  set hbts = ( $hbts xdut.m{$k} xdut.e{$k} )
end
set cell_hbts = $#hbts

* bias generator: replica and its cascode, and the range reference's three diodes
set hbts = ( $hbts xdut.xreplica.rc2 xdut.repm )
set hbts = ( $hbts xdut.repm xdut.repe )
set hbts = ( $hbts xdut.xrngs.sa ground )
set hbts = ( $hbts xdut.xrngs.sb ground )
set hbts = ( $hbts xdut.xrngs.sc ground )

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

* Truncation error alone sets the step through the edges and tones, and the 2 ns limit
* only spaces the points through the settled states.
tran 10p 3220n 0 2n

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
compose starts values 35e-9 70e-9 900e-9 1450e-9 1700e-9 2000e-9 3170e-9
compose stops values 50e-9 100e-9 920e-9 1470e-9 1740e-9 2050e-9 3220e-9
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
