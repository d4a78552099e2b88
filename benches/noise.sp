pocketwave noise figure, high range

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin out en range iref vcc vddl 0 pocketwave vcc_op={vdd}

vsrc emf 0 dc 0 ac 1
rsource emf src 50
cblock src rfin 100p
* the load is noiseless, so only the amplifier and the source count
rload out 0 50 noisy=0

vcc vcc 0 dc {vdd}
vddl vddl 0 dc {vddl}
iref 0 iref dc 100u
rref iref 0 1meg
ven endrive 0 dc {vddl}
ren endrive en 200
vrange rangedrive 0 dc {vddl}
rrange rangedrive range 200

* poly resistor noise check: each kit resistor against an ideal one of its own value
vpoly polyin 0 dc 1 ac 1
xrppd polyin n_rppd 0 rppd w=1e-6 l=4e-6 m=1 b=0
rrppd n_rppd 0 1k
xrsil polyin n_rsil 0 rsil w=1e-6 l=20e-6 m=1 b=0
rrsil n_rsil 0 1k
xrhigh polyin n_rhigh 0 rhigh w=1e-6 l=1e-6 m=1 b=0
rrhigh n_rhigh 0 1k
videal idealin 0 dc 0 ac 1
rideal idealin idealout 1k
rtie idealout 0 1k

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=8

* A failed op makes no plot, so icc must read zero then, not an older value.
let icc = 0
op
let icc = -i(vcc)
if icc < 15m
  echo "amplifier not enabled: VCC draws $&icc A"
  quit 1
end

* noise leaves its totals plot current, and the spectra are one plot back
noise v(out) vsrc dec 20 1e9 100e9
setplot previous
wrdata noise.txt inoise_spectrum

* kit resistors must be noisy: compare each with an ideal resistor of the same value
* A one-point noise sweep makes no totals plot, so these sweep two points and read the first.
* Every op and noise run solves the whole amplifier again, so it is powered down here
* and its all-zero operating point takes a few iterations in place of gmin stepping.
alter vcc dc = 0
alter vddl dc = 0
alter iref dc = 0
alter ven dc = 0
alter vrange dc = 0
foreach kind rppd rsil rhigh
  op
  let rkit = (v(polyin) - v(n_$kind))/(v(n_$kind)/1000)
  alter rideal = $&rkit
  noise v(idealout) videal lin 2 10e9 11e9
  setplot previous
  let ideal = onoise_spectrum[0]
  set ideal_value = $&ideal
  noise v(n_$kind) vpoly lin 2 10e9 11e9
  setplot previous
  let kit = onoise_spectrum[0]
  let ratio = (kit/$ideal_value)^2
  echo "noise_ratio_$kind = $&ratio"
  if abs(ratio - 1) > 0.2
    echo "$kind is not thermally noisy in .noise, so the noise figure can't be trusted"
    quit 1
  end
end
.endc
.end
