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

The first function run at tt read about 0.2 mA of VCC current in its quiet window at 150 ns, so the start-up measure failed. The replica mirror charges about 5 pF of gate through its 10k isolation resistor, and the replica loop then settles VBB against the 12.7 pF bypass, so the cells reach 2% of their final current only after about 420 ns at tt (455 ns at slow_hot). RNGS is slowed to a 100 ns time constant, so the low range needs about 500 ns after a RANGE edge. The function bench now measures the high range at 700 to 750 ns and the low range at 1290 to 1300 ns, and the headroom bench's state windows moved the same way. The start-up row's limit (1000 ns) still holds.

## VCS rose with a fast VCC ramp while the amplifier was off

In the headroom bench at fast_cold, VCS reached 1.77 V at 20 ns with EN low, and an off cell's upper HBT saw 1.86 V. The 7.3 pF Miller capacitor holds the pass gate near VCS while VCC ramps in 10 ns, so the 5 mm pass device conducts before its gate pull-up (an hv PMOS on ENH) can follow. pw_csup now has an hv NMOS crowbar on VCS, driven by the inverse of ENH, which takes that current and holds the line near ground whenever ENH is low. The same run then peaked at 1.60 V, during start-up rather than at power-up.

## The line ceiling sat 10% high at wcs

rppd's corner moves the ceiling with it. With the first RREF the line sat at 2.43 to 2.46 V at slow_cold and slow_hot with VCC 3.6 V, which leaves the upper HBT no room for the swing. RREF was shortened so the ceiling is about 2.05 V at tt and 2.25 V at wcs. At VCC 3.0 V the slow corners stay fully on, below the ceiling.

## The DC solve of the whole circuit fails without hints

gmin and source stepping found no operating point of the whole amplifier at tt, and the transient fallback stopped with a timestep too small. With .nodeset hints on the bias and supply nodes (enable, mirror lines, replica collector, VBB, VCAS, the line and VCS), tt, slow_cold and fast_cold converge. slow_hot still does not: every AC bench (sparam, noise, bias) fails there, while the transient benches start from a zero-volt operating point and run. This is open. The hints that failed at slow_hot are listed in the pending row.

## The phase margin came out 360 degrees high

The first bias bench run at tt printed 436 degrees for the replica loop. The loop gain has a steep notch below its crossing, where numpy's unwrap lands a whole turn off. The margin is now folded into -180 to 180 degrees, and a test with two notch points checks that.
