pocketwave model parameters: range-switch gate level and its step response

.include header.spice
.include cells.spice

* RANGE pin through the pin buffer into the switch-gate generator, which drives the six cells' gates.
* RUN stands at VCC, as the enable block holds it once the amplifier is on.
xbuf range rng vddl 0 pw_pinbuf
xrngs rng vcc rngs rngsn vcc 0 pw_rngs
cwrngs rngs 0 30f
cwrngsn rngsn 0 30f

* gate load: the six cells at a nominal bias
x1 b c m1 e1 cascode rngs rngsn 0 pw_cell
x2 b c m2 e2 cascode rngs rngsn 0 pw_cell
x3 b c m3 e3 cascode rngs rngsn 0 pw_cell
x4 b c m4 e4 cascode rngs rngsn 0 pw_cell
x5 b c m5 e5 cascode rngs rngsn 0 pw_cell
x6 b c m6 e6 cascode rngs rngsn 0 pw_cell
vbb b 0 dc 0.9
vcas cascode 0 dc 2.0
vline c 0 dc {min(2.5, vdd - 1.1)}

* supplies, and RANGE from 200 ohm with 100 ps edges: low at 20 ns, high again at 1020 ns
vcc vcc 0 dc {vdd}
vddl vddl 0 dc {vddl}
vrange rangedrive 0 pulse({vddl} 0 20n 100p 100p 1000n 3000n)
rrange rangedrive range 200

.options method=gear reltol=1e-4
.save v(rngs) v(range)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10

tran 0.2n 2020n 0 0.5n
wrdata range_step.txt v(rngs) v(range)
.endc
.end
