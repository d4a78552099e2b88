* pocketwave traveling-wave driver amplifier

.subckt pocketwave RFIN RFOUT EN RANGE IREF VCC VDDL GND

* pin logic
xbufen EN ENL VDDL GND pw_pinbuf
xbufrng RANGE RNG VDDL GND pw_pinbuf
xshift ENL ENH VDDL VCC GND pw_lshift

* bias and collector supply
* The line's DC level is sensed at C1, through the blocks' own series rhigh.
* The replica's base is fed from VBB at the termination, a Kelvin tap of its own.
xbias IREF ENH RNG RNGS VBB VBB VCAS C1 ISUP VCC GND pw_bias
xsup VCC ENH ISUP VCS C1 GND pw_csup

* lines and array
xbase RFIN B1 B2 B3 B4 B5 B6 VBB GND pw_base_line
xarray B1 B2 B3 B4 B5 B6 C1 C2 C3 C4 C5 C6 M1 M2 M3 M4 M5 M6 E1 E2 E3 E4 E5 E6
+ VCAS RNGS GND pw_array
xcoll RFOUT C1 C2 C3 C4 C5 C6 VCS GND pw_coll_line

* wire-load estimates, routing between the blocks
cwvcas VCAS GND 20f
cwrngs RNGS GND 30f
cwvbb VBB GND 20f
cwvcs VCS GND 30f
cwenh ENH GND 10f
cwin RFIN GND 15f
cwout RFOUT GND 15f
.ends pocketwave
