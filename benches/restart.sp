pocketwave restart after EN low and after a VDDL dip, one range a run

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

* 1 for the high-gain range, 0 for the low-gain range
.param range_high=1

xdut rfin out en range iref vcc vddl 0 pocketwave vcc_op={vdd}

* Cold start with EN high from the start: both supplies ramp from 0 in 100 ns.
* EN is low from 1.5 to 3.0 us. VDDL dips to 0 from 5.5 to 6.5 us with EN high, and the
* pin drivers, which run from VDDL, dip with it.
vcc vcc 0 pwl(0 0 100n {vdd})
vddl vddl 0 pwl(0 0 100n {vddl} 5.5u {vddl} 5.51u 0 6.5u 0 6.51u {vddl})
iref 0 iref dc 100u
rref iref 0 1meg
ven endrive 0 pwl(0 0 100n {vddl} 1.5u {vddl} 1.5001u 0 3.0u 0 3.0001u {vddl} 5.5u {vddl} 5.51u 0 6.5u 0 6.51u {vddl})
ren endrive en 200
vrange rangedrive 0 pwl(0 0 100n {range_high*vddl} 5.5u {range_high*vddl} 5.51u 0 6.5u 0 6.51u {range_high*vddl})
rrange rangedrive range 200

* 10 GHz bursts at -20 dBm available, 1.5 ns each: after the cold start (1.4 us),
* 2 us after EN rises (5.0 us) and 2 us after VDDL is back (8.51 us)
venvelope envelope 0 pwl(0 0 1.4u 0 1.40005u 0.06325 1.4015u 0.06325 1.40155u 0
+ 5.0u 0 5.00005u 0.06325 5.0015u 0.06325 5.00155u 0
+ 8.51u 0 8.51005u 0.06325 8.5115u 0.06325 8.51155u 0)
bemf emf 0 v = v(envelope)*sin(2*pi*10e9*time)
rsource emf src 50
cblock src rfin 100p
rload out 0 50

.options method=gear reltol=1e-4 klu
.save v(emf) v(out) v(xdut.xrngs.vref)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=12

* The truncation error holds the step near 2.5 ps inside the bursts; 2 ns carries the quiet spans.
tran 5p 8.512u 0 2n
wrdata restart.txt v(emf) v(out) v(xdut.xrngs.vref)
.endc
.end
