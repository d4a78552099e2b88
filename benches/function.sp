pocketwave function from power-up, both ranges

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

xdut rfin out en range iref vcc vddl 0 pocketwave

* power-up, EN at 20 ns, RANGE falls at 755 ns
vcc vcc 0 pwl(0 0 10n {vdd})
vddl vddl 0 pwl(0 0 10n {vddl})
iref 0 iref dc 100u
rref iref 0 1meg
ven endrive 0 pwl(0 0 20n 0 20.1n {vddl})
ren endrive en 200
vrange rangedrive 0 pwl(0 0 10n {vddl} 755n {vddl} 755.1n 0)
rrange rangedrive range 200

* 10 GHz tone at -20 dBm available, gated to 740-750 ns and 1290-1300 ns
* The bias takes about 300 ns to start and the range about 500 ns to settle, through RNGS and the DC block.
venvelope envelope 0 pwl(0 0 740n 0 740.05n 0.06325 750n 0.06325 750.05n 0 1290n 0 1290.05n 0.06325 1300n 0.06325 1300.05n 0)
bemf emf 0 v = v(envelope)*sin(2*pi*10e9*time)
rsource emf src 50
cblock src rfin 100p
rload out 0 50

.options method=gear reltol=1e-4
.save v(emf) v(out) i(vcc) i(vddl)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=8

tran 5p 1300n 0 200p
wrdata func.txt v(emf) v(out) i(vcc) i(vddl)
.endc
.end
