# Design notes

## Cell input went negative with the switch off

The first cell had no base resistor. In the low range the off switch's capacitance across R2 gave the base a negative real part above a few GHz, so mu of the cell fell below 1. A 70 ohm rppd in series with the base and a 10k rppd in the switch's gate (which lets the gate follow the source and cuts the off capacitance) keep the real part above 58 ohm at tt. The cost is about 1 dB of high-range gain at 35 GHz.

## Noise of the kit resistors

The noise bench compares each kit resistor (rppd, rsil, rhigh) with an ideal resistor of the same value. In a scratch run at tt all three gave a noise power ratio of 1.000 within 0.4%, so .noise counts them.

## Whole-amplifier decks loaded no cells

The first signoff run of the whole-amplifier decks failed with an unknown pw_pinbuf, because the cells file that signoff wrote for those decks was empty. signoff follows a deck's own `.include` lines when it collects cells, not the configuration's include list. Each whole-amplifier deck now includes netlist/pw_array.spice and netlist/pocketwave.spice itself, and the line inductor is a listed cell, so every leaf loads.

## The replica loop could not be broken through the top level

The replica's base was first fed from VBB inside pw_bias, so the loop closed inside the block and no bench could break it without moving the operating point. The replica's base feed is now its own port (VBBSENSE), tied to VBB at the termination in pocketwave.spice. The bias bench repeats the top level's instances and breaks the loop there with a large inductor and capacitor. The collector supply's loop breaks the same way at its C1 sense pin.

## The collector supply needs a current from the bias generator

The line ceiling is a current from the IREF mirror in rppd, and that mirror lives in pw_bias. pw_bias now sources 50 uA out of its ISUP port into pw_csup, which uses it for the reference and for its error amplifier's tail. With IREF open or the amplifier disabled, ISUP is zero and a 500k rhigh holds the pass gate at VCC.

## The function and headroom windows came before the bias had started

The first function run at tt read about 0.2 mA of VCC current in its quiet window at 150 ns, so the start-up measure failed. The replica mirror charges about 5 pF of gate through its isolation resistor, the replica loop then settles VBB against the 12.7 pF bypass, and since the line-first hold (below) the cells wait for the collector line as well. The current now settles within 2% 627 to 791 ns after EN over the corners. RNGS has a 100 ns time constant, so the low range needs about 500 ns after a RANGE edge. The function bench measures the high range at 900 to 950 ns and the low range at 1490 to 1500 ns, and the headroom bench's state windows leave the same times. The start-up row's limit (1000 ns) is unchanged.

## VCS rose with a fast VCC ramp while the amplifier was off

In the headroom bench at fast_cold, VCS reached 1.77 V at 20 ns with EN low, and an off cell's upper HBT saw 1.86 V. The 7.3 pF Miller capacitor and the pass device's own gate (about 17 pF in all) hold the pass gate near VCS while VCC ramps in 10 ns, so the 5 mm pass device conducts before its 10u gate pull-up can follow. Two changes fixed it. An hv NMOS crowbar on VCS, driven by the inverse of ENH, discharges VCS whenever ENH is low. The gate pull-up (MEN) is now 200u wide, so the gate follows the ramp. The largest Vce in the first 100 ns is now 0.47 to 0.67 V over the corners.

## The cells started against an empty line

With the crowbar in, the headroom run still peaked at 1.74 V at tt, 1.80 V at slow_cold and 1.82 V at slow_hot, during start-up. The cells came on before the collector line. With C1 near 0 V, VCAS (which is referenced to C1) settled near 0.8 V, the replica saturated and its loop wound VBB up to about 1.1 V. When the supply arrived, the cells drew about 30 mA, VCS went up to 3 V, and when VCAS caught up the current fell and the line jumped past the still-low cascode node. pw_bias now holds the replica loop off (an hv NMOS on its collector) until the line is above one NMOS threshold, sensed at C1 through a 100k rhigh. The same hold keeps the cells off with IREF open, where VBB used to sit at 0.82 V. The cost is a longer start-up (627 to 791 ns over the corners, against 1000 ns allowed) and a current overshoot of about 50% for 100 ns when the loop is released. The largest Vce is now 1.31 V at fast_cold, 1.39 V at tt and 1.48 V at slow_cold. At slow_hot it is 1.66 V, 440 ns after EN in the VDDL-first power-up, so the sequencing is not finished there.

## The line ceiling sat 10% high at wcs

rppd's corner moves the ceiling with it. With the first RREF the line sat at 2.43 to 2.46 V at slow_cold and slow_hot with VCC 3.6 V, which leaves the upper HBT no room for the swing. RREF was shortened so the ceiling is about 2.05 V at tt and 2.25 V at wcs. At VCC 3.0 V the slow corners stay fully on, below the ceiling.

## The DC solve of the whole circuit fails without hints

gmin and source stepping found no operating point of the whole amplifier at tt, and the transient fallback stopped with a timestep too small. With .nodeset hints on the bias and supply nodes (enable, mirror lines, replica collector, VBB, VCAS, the line and VCS), tt, slow_cold and fast_cold converge. slow_hot still did not, because of the HBTs' self-heating. Each npn13G2 has a thermal node whose voltage is its temperature rise in kelvin, and the first Newton steps from ambient overshoot it to NaN ("The temperature limiting function received NaN"), after which no fallback recovers. Hints on the 15 thermal nodes (6 K for a cell's lower HBT, 14 K for its cascode) make the solve converge directly. At slow_hot the solved point matches a 3 us transient from power-up within 1e-6 (20.2045 mA, VBB 0.8958 V, VCAS 1.6458 V, C1 1.9754 V). The bias bench's supply-loop cases at VCC 3.6 V and slow_hot, and a few mismatch samples, still fail the same way.

## The phase margin came out 360 degrees high

The first bias bench run at tt printed 436 degrees for the replica loop. The loop gain has a steep notch below its crossing, where numpy's unwrap lands a whole turn off. The margin is now folded into -180 to 180 degrees, and a test with two notch points checks that.
