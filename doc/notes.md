# Design notes

## Cell input went negative with the switch off

The first cell had no base resistor. In the low range the off switch's capacitance across R2 gave the base a negative real part above a few GHz, so mu of the cell fell below 1. A 70 ohm rppd in series with the base and a 10k rppd in the switch's gate (which lets the gate follow the source and cuts the off capacitance) keep the real part above 58 ohm at tt. The cost is about 1 dB of high-range gain at 35 GHz.

## Noise of the kit resistors

The noise bench compares each kit resistor (rppd, rsil, rhigh) with an ideal resistor of the same value. In a scratch run at tt all three gave a noise power ratio of 1.000 within 0.4%, so .noise counts them.

## Whole-amplifier decks loaded no cells

The first signoff run of the whole-amplifier decks failed with an unknown pw_pinbuf, because the cells file that signoff wrote for those decks was empty. The decks instantiate only the top level, so no leaf was picked up. This is not solved yet.
