* pocketwave line inductor, lumped R-L ladder with Q near 15 from 1 to 100 GHz

* A flat Q needs the series resistance to rise in proportion to f. Nine R||L
* rungs with corners half a decade apart (0.1 GHz to 1 THz) give that slope,
* and the rung inductance tilts as f^-0.0424, where 0.0424 = (2/pi) atan(1/15)
* is the phase shortfall of a Q = 15 constant-phase element.
* L0 = 0.797 l and lrung = 0.050 l put the 10 GHz inductance at l.
* The inductance follows the same tilt, about 1.10 l at 1 GHz and 0.905 l at 100 GHz.
.subckt pw_line_ind A B l=230p
.param tilt = 0.0424
.param lrung = {0.050*l}
.func lk(fc) {lrung*pow(fc/10e9, -tilt)}
.func rk(fc) {6.283185*fc*lk(fc)}

* series part
l0 A n1 {0.797*l}

* rungs, R = 2 pi f_k L_k
l1 n1 n2 {lk(0.1e9)}
r1 n1 n2 {rk(0.1e9)}
l2 n2 n3 {lk(0.316e9)}
r2 n2 n3 {rk(0.316e9)}
l3 n3 n4 {lk(1e9)}
r3 n3 n4 {rk(1e9)}
l4 n4 n5 {lk(3.16e9)}
r4 n4 n5 {rk(3.16e9)}
l5 n5 n6 {lk(10e9)}
r5 n5 n6 {rk(10e9)}
l6 n6 n7 {lk(31.6e9)}
r6 n6 n7 {rk(31.6e9)}
l7 n7 n8 {lk(100e9)}
r7 n7 n8 {rk(100e9)}
l8 n8 n9 {lk(316e9)}
r8 n8 n9 {rk(316e9)}
l9 n9 B {lk(1e12)}
r9 n9 B {rk(1e12)}
.ends pw_line_ind
