pocketwave function from power-up, both ranges

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin out en range iref vcc vddl 0 pocketwave vcc_op={vdd}

* power-up, EN at 20 ns, RANGE falls at 955 ns
vcc vcc 0 pwl(0 0 10n {vdd})
vddl vddl 0 pwl(0 0 10n {vddl})
iref 0 iref dc 100u
rref iref 0 1meg
ven endrive 0 pwl(0 0 20n 0 20.1n {vddl})
ren endrive en 200
vrange rangedrive 0 pwl(0 0 10n {vddl} 955n {vddl} 955.1n 0)
rrange rangedrive range 200

* 10 GHz tone at -20 dBm available, gated to 940-941.5 ns and 1490-1491.5 ns
* The cells start only once the line is up, so the current settles 750 to 850 ns after EN,
* and the range takes about 500 ns to settle through RNGS and the DC block.
* The gain reads within 0.002 dB of its settled value 0.2 ns after the tone starts, so a burst of
* 1.5 ns leaves 0.5 ns to settle and ten whole periods to measure.
venvelope envelope 0 pwl(0 0 940n 0 940.05n 0.06325 941.5n 0.06325 941.55n 0 1490n 0 1490.05n 0.06325 1491.5n 0.06325 1491.55n 0)
bemf emf 0 v = v(envelope)*sin(2*pi*10e9*time)
rsource emf src 50
cblock src rfin 100p
rload out 0 50

* KLU factors the extracted array several times faster.
.options method=gear reltol=1e-4 klu
.save v(emf) v(out) i(vcc) i(vddl)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=12

* The step limit only has to carry the quiet spans, because the truncation error
* already holds the step near 2.5 ps inside the bursts.
tran 5p 1492n 0 2n
wrdata func.txt v(emf) v(out) i(vcc) i(vddl)
.endc
.end
