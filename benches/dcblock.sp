pocketwave start-up and range settling behind a large RFIN DC block

.include netlist/pw_array.spice
.include netlist/pocketwave.spice

.param cblock=10n

xdut rfin out en range iref vcc vddl 0 pocketwave vcc_op={vdd}

* power-up, EN at 20 ns, RANGE falls at 6.02 us and rises at 12.02 us
vcc vcc 0 pwl(0 0 10n {vdd})
vddl vddl 0 pwl(0 0 10n {vddl})
iref 0 iref dc 100u
rref iref 0 1meg
ven endrive 0 pwl(0 0 20n 0 20.1n {vddl})
ren endrive en 200
vrange rangedrive 0 pwl(0 0 10n {vddl} 6.02u {vddl} 6.0201u 0 12.02u 0 12.0201u {vddl})
rrange rangedrive range 200

* the user's DC block, no tone
rsource 0 src 50
cblock src rfin {cblock}
rload out 0 50

.options method=gear reltol=1e-4 klu
.save i(vcc) v(rfin) v(xdut.vbb)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=12

* With no tone the current moves on a 100 ns scale, so a 10 ns step limit resolves every peak.
tran 1n 18.02u 0 10n
wrdata dcblock.txt i(vcc) v(rfin) v(xdut.vbb)
.endc
.end
