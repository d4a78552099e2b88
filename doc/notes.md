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

## The terminations moved against the lines

The rsil plus rppd terminations were 45.96 ohm at tt, 54.6 ohm at slow_hot and 38.8 ohm at fast_cold, while the lines' image impedance moves the other way over the same corners. At 2 GHz the lines are electrically short and the gain follows the termination at about 0.16 dB per ohm, so at slow_hot the 2 GHz reference was lifted and the edge fell to 21.9 GHz. In a copy of the slow_hot sparam run with ideal 47 ohm terminations the edge was 31.5 GHz, and with 42 ohm 36.4 GHz.

Any rsil share made it worse, because rsil moves the same way as rppd at the locked corner pairs. On the final cell, 20% rsil against plain short rppd (both 47 ohm) gave a flatness of 1.92 and 1.70 dB against 1.39 and 1.46 dB at slow_hot and fast_cold, and a slow_hot edge of 47.5 against 49.7 GHz. Short rppd is dominated by its head resistance, which has no process corner, so it moves only about 5% each way. Each termination is now four 18 um rppd in series: 0.6 um long on the base line (50.2 ohm, 53.2 at slow_hot, 47.2 at fast_cold) and 0.5 um on the collector line (44.4 ohm, 46.8 and 42.0), where the lower value also cuts the 2 GHz lift and the supply's drop. m-derived end sections (m = 0.6) at the terminations or at the ports made the flatness 0.1 to 0.5 dB worse and were dropped; the plain half sections stay.

## The range switch set the high range's gain

Shorting the 50 um switch raised the high range by 4 dB, because its Ron (17 to 21 ohm) was most of the high range's degeneration. The switch is now 150 um (30 fingers), R1 7.0 ohm and R2 41.2 ohm. With 1.2 V on its gate, Ron is 4.2 ohm at tt and about 5.0 ohm at slow_hot, and the high range moves 0.13 to 0.17 dB between 1.2 and 1.1 V of gate drive (0.28 to 0.38 dB before).

## The base resistor and the low range's input

With the 70 ohm base resistor, cell 6 saw 0.272 V of base-line drive at 35 GHz against 0.526 V at cell 1. It was also load-bearing: with it shorted, the cell's mu fell to 0.96 in the high range and the low range's input real part to -9 ohm at tt, and the wider switch made that worse (about 0.42 ohm of input real part lost per um of switch width). The base resistor is gone. In the low range an sg13_lv_pmos on the switch's gate node puts 58.7 ohm and 15 fF onto the base, and in the high range it is off. An always-on shunt held the low range too, but cost 0.76 dB at 35 GHz in the high range at slow_hot. The collector shunt could not go (F3): with no base resistor the high range's mu needs output loss, 0.96 with 1.5 kohm and 1.005 with 850 ohm, so it is now 455 ohm with its 0.5 pF. Raising the cascode-base damping lowered mu and stays at 2 ohm. Cell 6 now sees 0.384 V against 0.523 V at 35 GHz at tt.

Attempts on the schematic (sparam at tt, slow_hot, fast_cold, slow_cold, with the replica scaled to the new cell):

| Attempt | s21_hi (dB) | s21_lo (dB) | bw_hi (GHz) | flat_hi (dB) |
|---|---|---|---|---|
| 1: 150 um switch, no base resistor, always-on base shunt, R1 5.6 ohm | 12.81, 10.90, 14.43, 11.93 | 3.60, 2.69, 4.33, 2.94 | 49.4, 35.5, 58.9, 40.4 | 1.65, 2.90, 1.57, 2.16 |
| 2: base shunt switched by a PMOS, R1 8 ohm, R2 44.4 ohm | 12.00, 10.21, 13.55, 11.18 | 4.04, 2.89, 5.06, 3.24 | 60.1, 45.9, 68.6, 52.8 | 1.09, 2.04, 1.87, 1.29 |
| 3: rppd terminations against 20% rsil | | | 49.7 against 47.5 at slow_hot | 1.39 against 1.92 at slow_hot |
| 4: R1 7.0 ohm, R2 41.2 ohm, pads 5.6 and 7.15 um | 12.05, 10.30, 13.60, 11.35 | 4.52, 3.46, 5.51, 3.82 | 58.3, 49.7, 67.2, 51.8 | 1.05, 1.39, 1.46, 1.21 |

The low range spreads 2.06 dB against its 3 dB window. Of that, 0.66 dB is R2's rppd corner (already at the 0.5 um minimum length) and 0.96 dB the HBT and temperature. With lossless line inductors S21 at 35 GHz at slow_hot rises by 2.25 dB, so the remaining slope is the inductors' Q of 15.

## Drawing the array

Magic's MOS generator with its guard ring put pSD within 0.30 um of the switch's gates (pSD.j), so the switch is drawn without a guard and tied to the substrate 1.2 um to its left. A ptap painted as contacts alone left Activ and pSD flush with the cuts (Cnt.c, Cnt.g2). A Metal2 start 5 nm above the collector shunt's terminal bar split the SHUNT net, which LVS found in every cell. A second Magic run loaded the .mag saved by the first, whose generated subcells were not on disk, and wrote no GDS, so the script no longer saves a .mag and the Makefile fails when Magic writes none. Magic writes rppd without EXTBlock, and the step that adds it first drew 0.2 um on every side, which its test caught; with the kit's 0.61 um along the resistor, the stacked rows of R1 and RD came 0.16 um apart (EXTB.b), so gaps under 0.32 um are now closed.

The first feeds were 2.6 um squares up the stack with a 6 um TopMetal2 landing and a bridge to the base resistor, and extracted to 3.86 fF on the base landing and 4.91 fF on the collector landing. Each feed now stands on the device's terminal bar with every level at its via's smallest size, which extracted to 1.94 fF and 3.02 fF at tt with the previous cell. With the resized cell the base feed stands on the input HBT's base bar, and the damping PMOS's source strap joins it on Metal3, so the base landing now carries 6.33 fF, 2.8 fF of it the PMOS's interleaved source and drain metal. Magic's ntap type writes a buried layer over the whole well (NBL.a, Act.d), so the PMOS's well tie is drawn as nsd and nsc. Partial diffusion contacts would have cut the PMOS's metal by a third, but the generator's offset vias then failed V1.c and left the well tie open, so the contacts stay full.

On the extracted array the compression bench took 115 s at slow_hot against 35 s on the schematic, because the 339 extracted capacitors add about 380 equations and the default solver's factor time grows tenfold. KLU brought a cut-down copy from 20 s to 6.8 s with the same waveform, so the transient decks use it. The kit notes say KLU breaks .noise, so the noise deck keeps the default solver.

## The damping switch's finger metal made the low range peak

On the extracted array the low range rose toward 35 GHz (flat_lo 1.58 dB at tt, 2.05 dB at fast_cold) where the schematic fell slightly. TAP carries about 40 fF in the layout, 23 to 25 fF of it the 30-finger range switch's own finger metal, and that bypasses R2 at high frequency. Deleting only the TAP capacitors in a copy of the tt run brought S21 at 35 GHz from 6.11 to 4.91 dB. The metal cannot shrink, because partial diffusion contacts fail V1.c with the generator's vias. The low range's base damping now takes out the peak: CL is 4.5 um (31 fF, was 15 fF) and RL 25 ohm (was 58.7 ohm), and R2 went from 41.2 to 37.7 ohm to put the low range back in the middle of its window. On the extracted array flat_lo is now 0.49 to 0.93 dB over the corners. With CL 4 um and R2 5.1 um instead, the bragg bench's VBB search landed on a state with every cell off at slow_hot, so that variant was dropped.

## The damping switch's well is in no simulation

The damping PMOS sits in an NWell tied to B. Its junction to the substrate is in neither the PMOS model nor Magic's extraction rules for the kit. With the kit's isolation-well diode model as an upper estimate it is 10.8 fF per tap at 0.89 V reverse. In copies of the extracted runs with 10.8 fF added on each B landing, the tt figures moved from 12.08 to 11.83 dB (s21_hi), 59.7 to 55.4 GHz (bw_hi), -20.5 to -17.7 dB (S11) and 64.4 to 61.3 GHz (low-range Bragg frequency). At slow_hot flat_hi went from 1.36 to 1.65 dB and the low-range Bragg frequency from 62.8 to 60.0 GHz, and at slow_cold to 59.6 GHz, under the project's 60 GHz row. Every binding row still holds with the estimate. A measured or modelled well capacitance is needed before the Bragg rows can be trusted to 5%.

## The replica copied the old cell

pw_bias holds the cell current with a quarter-scale replica, so every change of the cell's emitter network must go into the replica too. With the old replica each resized cell ran near 3.5 mA and every gain rose by about 0.35 dB. The replica now has no base resistor, R1 and R2 at four times the cell's, and a switch of a quarter width, and its emitter reference is the same network at 3.75 times.

## A saturated replica wound VBB up

The first replica loop sensed the replica's collector current. A replica pushed into saturation by a low VCAS reads as too little current, so the loop drove VBB to the follower's limit. That is a second DC state (cells saturated, VCC near 43 mA) that gmin stepping can land in, and it was the 43 mA peak of the start-up. The loop now compares the replica's emitter with 200 uA in a 3.75 times scaled copy of its degeneration, through a two-stage amplifier, and the line-good hold stays on the amplifier's output. The amplifier's first NMOS loads (4u/2u) pushed the PMOS pair into triode and the cells ran at 2.1 mA, so the loads are now 20u/1u and the pair's bulk is on VCC.

## The range gate level from VCC

The range switches' gates come from a 20 uA delta-Vbe reference on VCC through a Vbe multiplier, and an inverter powered from that level chooses between it and ground. RNGS is 1.143 to 1.156 V over the corners and does not move with VDDL. The delta-Vbe core first settled at 1 uA, because the kit's npn13G2 symbol drops m=, so the eight-unit device is now Nx=8.

## The start-up waited and overshot

After EN the line used to wait about 400 ns near 0.2 V and then overshoot. Cutting the ISUP filter from 125 ns to 8 ns removed the wait but let the line shoot to VCC before the clamp acted (C1 3.07 V at VCC 3.6 V), so the pass gate's pull-down went from 8 units to 3, which slews the line at about 20 V/us. The kick capacitors on the mirror lines left every mirror 25% high for 300 ns and the ceiling with it, so they are gone and the mirror devices are shorter. A step of the VCAS amplifier's tail kicked the floating replica middle node to 1.55 V at slow_cold, which a 1 pF cmim on that node fixed. At tt the line is now up 300 ns after EN and C1 peaks at 2.07 V against 1.97 V settled. Most of the remaining start-up is the replica loop's ramp after the hold releases, about 3 to 4 V/us, because with the replica off the loop's error is only the 60 mV reference.

## The DC solution stepped gmin

Every operating point still starts with dynamic gmin stepping. In a copy of the plain deck at tt the solve converges directly with the VCAS amplifier's PMOS follower replaced by an ideal one, and with an ideal enable in place of the level shifter, so the follower and the shifter's flip during gmin stepping are where Newton stalls. More iterations (itl1=300) and more gmin or source steps did not help. Resistive loads on ENH (the line-good pull-up and the reference's start-up resistor) and a 20u VCS crowbar each broke the gmin path at some corners, so both resistors hang from RUN and the crowbar is 2u. KLU, which the transient decks need for speed on the extracted array, stalls in the low range's DC solve at slow_hot where the default solver converges. A junction gmin of 1e-10 let both converge there, but with the next change of the cell the same deck stalled at tt and fast_cold instead. Sixteen copies of the four failing runs (compression at tt and fast_cold, bias at tt and slow_hot) with gmin of 1e-9 or 1e-10 and rshunt of 1e9 or 1e10 each failed somewhere, on no pattern. So the options are a stopgap, chosen per bench and run at every corner: the bias bench has gmin 1e-9 and 100 pS on every node, the sparam bench gmin 1e-10 and 10 pS, the function and headroom benches KLU with gmin 1e-10, and the compression bench the default solver with no extra option (102 s at slow_hot on the extracted array, over the 60 s a bench should take). None of them moved a figure we read (the bias bench gave 65.12 degrees at slow_cold with and without the shunts). The plain deck carries no option, by design, and fails at fast_cold.

The mismatch rows have had three recorded attempts. First, the hints moved into the leaves, the replica loop moved to the emitter, the loads came off ENH and the crowbar shrank, which gave 26, 27, 26 and 27 of 30 in four runs, failing on other samples each time. Second, the sparam bench's gmin of 1e-10 and 10 pS node shunts, which gave 28 of 30 (samples 12 and 14 fail). Third, copies of those two samples with gmin of 1e-9 or 1e-10 and rshunt of 1e9 or 1e10, of which every setting failed one sample or the other. The mismatch run at tt gave 28 of 30 samples with the committed options. Sample 12 converges with other options, but at 18.7 mA in the high range against 20.9 mA in the low range, which looks like a second DC state and is not understood yet.

## What the DC solve was missing

Three findings closed the DC problem. First, sample 12's low current was no solver state. A transient from power-up of that sample settles at the same 14.6 mA as its DC point, with the replica's emitter 11 mV below the reference. The replica's error amplifier compares two 35 mV drops, and its NMOS mirror ran at a gm/I of 10.6 against 6.1 for the PMOS pair, so the mirror's threshold mismatch reached the input 1.7 times larger. The input offset came out near 4 mV rms, which is 12% of the cells' current. The pair is now 80u/4u and the mirror 40u/4u, at equal gm (151 uS each at tt), for about 1.2 mV rms. The replica loop's phase margin fell from 62.8 to 56.9 degrees at tt with the slower mirror pole.

Second, the plain deck at fast_cold stopped in a singular matrix at the reference's isolation resistor, with IREF driven by a bare current source and no other DC path. A 1 Mohm rhigh from IREF to ground gives the pin a path, so an open IREF also reads as off. It takes 0.8 uA of the 100 uA.

Third, every failed solve began with "The temperature limiting function received NaN". The first Newton step from the hints sends the HBTs' thermal nodes (t inside each npn13G2) to NaN, and gmin stepping has to recover from there. The bias leaves now hint every node at its tt value, the replica's and the range reference's thermal nodes included, and only on nodes that do not follow RANGE, because a high-range hint on RNGS, the switch gates or the emitters stopped sample 10's low-range solve. In copies of the failing runs (bias at fast_cold with its old options and with gear integration, sparam samples 10 and 18, the plain deck at fast_cold) Newton then converged directly, with the default solver and with KLU, and with no option at all. A transient from power-up of sample 18 settles at 22.8 mA, the same as its DC point. The sparam bench has dropped its options, and its 30 mismatch samples at tt now solve directly (no gmin stepping, no transient fallback, no NaN in any run.log), in 25 s for the whole run against 4.5 min before.

## The hints must follow VCC

The tt hints converged at tt but not in the first full run at fast_cold, where VCC is 3.6 V. A hint 0.3 V below a node that follows VCC (the PMOS mirror gates PG, PGS and PGF, ENH, RUN, the supply's gate string) overdrives every PMOS mirror on the first Newton step, and the thermal nodes go to NaN again. In a copy of the fast_cold sparam run the tt hints with only those nodes moved up by 0.3 V converged directly, and so did the exact fast_cold values. So pocketwave now takes an instance parameter vcc_op (default 3.3 V), and the hints on nodes that follow VCC are written as offsets from it in netlist/pocketwave.spice, where they replace the leaves' own 3.3 V values (a parent's .nodeset wins over the leaf's, checked with a bistable pair). Every whole-amplifier bench instantiates pocketwave with vcc_op at its VCC, the plain deck too, since that is how the datasheet tells a user to instantiate it. The bias bench, which repeats pocketwave's blocks to break its loops, repeats pocketwave's hints as well, written from the corner's VCC. No bench carries a solver option for the DC solve any more. The first full run after this change met every row at every corner, with 30 of 30 mismatch samples, in 3 min 49 s for the whole pocketwave configuration.

## The transient benches ran long on the extracted array

The compression bench took 245 s at slow_hot on the extracted array with the default solver and 1.5 ns levels, 136 s with KLU, and 28 s with KLU, reltol 1e-3 and ten 0.8 ns levels. The 1-dB points moved by under 0.1 dB against reltol 1e-4. Because KLU's DC solve stalls (above), the bench now runs the default solver with reltol 1e-3 and the short levels, 102 s at slow_hot, which is still over the 60 s target. The same reltol in the function bench moved the gain by 0.4 dB, because that deck's 200 ps step limit lets the tone windows run coarse, so the function and headroom benches keep 1e-4 and KLU. On one core at slow_hot the function bench takes about 98 s, also over the target.

## The function bench read time going backwards

With the reworked bias generator in, the function bench's script stopped at tt with "time does not rise". The data held three pairs of time points that printed alike at 1.49005 us, because wrdata wrote eight digits and the solver had stepped less than 10 fs there. The transient decks now write twelve digits, and the script keeps its check that time rises.

## Bench run time

Every bench now runs within 60 s at one corner on one core. The function bench's tone bursts are 1.5 ns long with a 2 ns step limit (the step inside a burst is set by truncation error anyway, near 2.5 ps), the headroom bench's tones 1 ns, the bias bench solves each case's operating point once (keepopinfo), and the noise bench powers the amplifier down before its resistor check. The compression bench runs KLU with eight levels a range, four short ones of 0.45 ns below compression and four of 0.7 ns above, from 0.1 ns, at a fixed 2 ps step. Letting truncation error set the step in the sweep read the 1-dB point 0.74 dB low, and a fixed 1 ps step agreed with 2 ps within 0.03 dB, so the fixed step stays. Against the earlier run the 1-dB points moved by at most 0.05 dB, the gains by 0.003 dB and the start-up by 0.3%. KLU's DC solve needed 89 deck-level hints at first; with the circuit's own hints (above) they are gone. Hand runs of the signoff run folders of commit c844dba at slow_hot, one ngspice thread each with at most three at once, took 33.7 s (compression), 32.5 s (headroom at VCC 3.6 V), 19.8 s (function), 41.9 s (bias), 27.0 s (noise), 24.5 s (sparam), 12.6 s (plain) and 62.9 s (bragg) of user time. The bragg bench's VBB trim halved its interval 24 times, down to 42 nV; 14 halvings (43 uV, about 4 uA of cell current against its 30 uA check) gave the same section capacitance and Bragg frequency to four digits in 35.9 s, so it now stops there. The model bench's whole command took 55 s at slow_hot. RNGS falls with a time constant near 180 ns at slow_hot rather than 100 ns, and the low-range gain 535 ns after the RANGE edge is still about 0.01 dB above its settled value, so the low range's window was not moved earlier.

## The model

The model (model/pocketwave.sv) is a gain per range, two one-pole sections at a 2 ps step, and a tanh limit y = L tanh(g x / L), with first-order settling of gain and limit after a RANGE edge and an enable delay after EN. The model bench (meas/model_bench.py) takes every parameter from block runs at the same corner. The cell deck trims one pw_cell to 3.0 mA and reads Y11, Y21 and Y22 at 10 GHz per range. The lines deck loads each tap of pw_base_line with Y11 and each tap of pw_coll_line with Y22, and the gain is the node-transfer sum S21 = -Y21 sum_k Vb_k Zt_k over the six taps. The poles are the loaded lines' Bragg frequencies. The tone deck drives one cell into 150 ohm (the collector line seen from one tap) and gives the cell's 1-dB base swing, from which L follows. The range deck steps RANGE through pw_pinbuf into pw_rngs with the six switch gates as its load and gives the two settling constants. The enable delay is an estimate of 850 ns, taken from the function bench's start-up rather than a block run, because a block run of the start-up path would hold most of the amplifier.

For the tanh the output 1-dB point sits at 0.635 L and the intercept at 2 L, so the model's OIP3 is 9.96 dB above its OP1dB. The two-tone run of the model (9.9 and 10.1 GHz) read 14.69 dBm at tt against 14.79 dBm from the limit. The transistors' compression bench gave OP1dB 4.65 dBm at tt against 4.83 dBm from the model's limit. With the extracted array replaced by the schematic one in a copy, the transistors' low-range S21 at tt moved from 4.45 to 4.38 dB, so most of the model's 0.1 dB low-range error is the extracted wiring capacitance that the cell run does not see.

## Faults

The logic fault swaps the gates of the level shifter's input pair, so the amplifier runs only while EN is low. The first function run of it read a start-up of 292 ns from a VCC current of 3 uA, because an amplifier that stays off also settles. The function script now prints no start-up figure when the quiet window carries less than 15 mA, so the start-up row reads unmeasured there while the gain rows read the miss. The model fault draws R1 of pw_cell as one strip in the schematic. The model's cell run then gives 27.5 mS in place of 34.1 mS and the model's high-range gain falls to 10.27 dB, against 12.09 dB on the extracted array, which still has two strips, so model_hi reads 1.81 dB. A first version patched both the schematic and layout/pw_array.tcl (r1_m = 1, and in another try input_nx = 2); the extracted array then carried no cell current at all (VCC 2.5 mA in DC and in a 1.5 us transient from power-up), so the layout script's size parameters work only at their drawn values. That was left alone; DRC and LVS run only on the drawn sizes.

## The RFIN coupling capacitor

The bias bench measures the replica loop with the 100 pF DC block of every bench. A larger coupling capacitor hangs on VBB through the source and the base-line termination. In copies of the function run at tt with 220 pF, 470 pF and 1 nF the VCC current settles 695 ns, 1074 ns and not within 1.5 us after a rising RANGE edge (380 ns with 100 pF), and with 1 nF it rings with a period of about 1.4 us between 12.5 and 34.6 mA. The datasheet gives 100 pF as the characterized value. A loop compensated for a larger capacitor is not built.


## The damping switch moved to the ground end

The low-range damping PMOS had its NWell on the base, so every base tap carried a well junction that neither the PSP model nor the extraction counts. The branch is now B, RL (25 ohm), CL and an sg13_lv_nmos of 4 um to GND, in that order, with CL's lower plate toward the switch. The base tap holds the HBT base, its metal, RL's terminal and nothing with a junction, and the NMOS drain's junction is in the model through ad and pd. Counting the old well with a drawn kit diode was the other way out, but the well's upper estimate (10.8 fF a tap) had already taken the low-range Bragg frequency to 59.6 GHz at slow_cold, so it would have cost a row that the switch at the ground end keeps.

The switch's gate comes from a new output of pw_rngs, RNGSN. An inverter on VREF driven by RNGD makes the inverse level, and its own 60k and 2 pF filter it, so it moves with RNGS. The larger capacitor stands in for the load of the six range switches on RNGS. In the model_range deck the time constants were:

| Corner | RNGS fall, rise | RNGSN rise, fall | Level |
|---|---|---|---|
| tt | 149, 150 ns | 143, 126 ns | 1.148 V both |
| slow_hot | 167, 169 ns | 173, 153 ns | 1.144 and 1.140 V |

With the amplifier disabled VREF collapses and both levels fall with it. CL blocks DC, so the switch cannot hold a cell's base in any state. At 1.15 V on its gate the 4 um NMOS has 151 to 197 ohm over the corners, against 112 to 218 ohm for the old PMOS at its own gate drive.

Attempts, each on the drawn and extracted array (sparam and bragg benches, figures at tt, slow_hot, slow_cold, fast_cold):

| Attempt | s21_lo (dB) | bw_hi (GHz) | flat_lo (dB) | bragg_base_lo (GHz) |
|---|---|---|---|---|
| Before: PMOS on the base, well not counted | 4.43, 3.38, 3.72, 5.51 | 59.7, 50.2, 52.0, 67.7 | 0.49, 0.92, 0.93, 0.59 | 64.4, 62.8, 62.4, 66.2 |
| 1: NMOS at the ground end, CL 4.5 um | 4.90, 3.79, 4.16, 5.93 | 58.6, 49.9, 51.7, 67.5 | 0.81, 0.71, 0.64, 1.34 | 66.7 at tt |
| 2: CL 5.2 um | 4.49, 3.40, 3.74, 5.54 | 58.4, 49.8, 51.6, 67.4 | 0.55, 0.82, 0.91, 0.89 | 64.8, 62.5, 62.4, 67.7 |

Attempt 1 left the low range 0.4 dB high, 0.07 dB under its 6 dB ceiling at fast_cold, and peaking toward 35 GHz. In a copy of the tt and fast_cold runs, 12 fF of ideal capacitance on each base tap brought s21_lo from 4.90 to 4.66 dB and from 5.93 to 5.71 dB. So about half of the rise is the old PMOS's own capacitance (its gate to the range switch's gate node), which loaded the base in the low range, and the rest is the loss that went with it. A larger CL gives both back. R2 stayed at 37.7 ohm, because the replica in pw_bias copies it.

The extracted base landing went from 6.33 to 4.83 fF, and the high-range section from 90.1 to 88.7 fF at tt. The cell bench keeps K above 2.7, mu above 1.11 and the lowest input real part above 10.4 ohm in both ranges at every corner.

The stretch edge bw_hi_stretch now misses at slow_hot, 49.79 GHz against 50 (it was 50.24 GHz with the well left out). Off, the branch still hangs about 7 fF on the base through RL: 2.3 fF of RL and via metal on the node between RL and CL, in parallel with CL in series with the plate and drain. Copies of the slow_hot run placed the cost. With a 0.5 um switch (almost no off capacitance, low range spoiled) the edge was 50.47 GHz. With RL at 16.7 ohm and a 3.6 um switch it was 50.06 GHz, but flat_lo reached 1.0 dB at fast_cold. With CL ahead of RL it was 50.39 GHz, with flat_lo 1.26 dB at fast_cold. None was drawn, so the row stays at 49.79 GHz.

The collector-shunt fault patch no longer applied to a clean copy of 4845b8e, because its context still held an older cell's text. It is made again against the new cell. With it, the cell bench gives mu 0.911 at tt and 0.910 at slow_cold, so mu_cell still fails.

With the new branch the compression bench finds no operating point at slow_hot ("Transient op failed, timestep too small" in the high range), while tt, slow_cold and fast_cold run and every other bench runs at all four corners. The first Newton step sends HBT thermal nodes to NaN, and KLU's gmin and source stepping then fail. The same deck at 4845b8e also starts with that NaN and only just recovers through dynamic gmin stepping, so the solve was already on an edge there. Copies of the failing run placed it:

| Copy of the slow_hot compression run | High range | Low range |
|---|---|---|
| as run | no operating point | solved |
| default solver in place of KLU | solved | solved |
| hint 0 V on RNGSN and its inverter output | no operating point | solved |
| 10 Mohm from each switch drain to GND | no operating point | solved |
| ideal pull-down on RNGSN: 600 kohm, 1 Mohm, 6 Mohm | solved, solved, solved | solved, no operating point, no operating point |
| 600 kohm on the inverter output instead | no operating point | solved |
| CL back at 4.5 um | no operating point | solved |
| 80 mV hints on E1 to E6 | no operating point | no operating point |
| hints on the twelve cell HBTs' thermal nodes (6 and 14 K) | solved directly, no NaN | solved directly, no NaN |

The pull-downs help or not on no pattern, so none was drawn. Only the thermal-node hints remove the NaN, and those nodes sit inside the extracted pw_array, where no hint may go. The compression rows at slow_hot stay unmeasured on this branch until the DC solve of the whole circuit no longer depends on recovering from that first step.

## The output capacitor, the termination's return and the low band

RFOUT used to be coupled through 6.3 pF (65 um MIM) after the last half section, with its lower plate on RFOUT, and the collector termination returned to VCS with a 12.7 pF bypass. In a 1 uF copy of the sparam run at tt with VBB held by a 1 F capacitor (so only the output side shows), the gain fell 3 dB at 132 MHz, because the output capacitor opens while the termination still sees an AC ground. The lower plate is about 7.1 aF/um2 plus 27.5 aF/um of edge by the kit's extraction rules, which is 37 fF for the old capacitor. Added to RFOUT in a scratch copy at tt, it moved S22 from -11.05 to -10.86 dB and bw_hi from 59.7 to 57.2 GHz.

The collector line now ends as follows.

| Element | Value | Reason |
|---|---|---|
| XCO | 2 x 72 um MIM, 15.6 pF, lower plate on T6 | a MIM device holds at most 5625 um2, and the two plates give 89 fF to the substrate as the shunt of the last section |
| XCP6 | removed | the plate of XCO takes its place |
| XL7 | 115 pH, from the top plate of XCO to RFOUT | RFOUT carries only the top plate and its routing |
| XCBY | 3 x 62.5 um MIM, 17.6 pF, on RET | 1.13 x XCO, so the termination (44.4 ohm) and the 50 ohm load keep equal time constants |
| XRF | rppd 18 um x 0.7 um, about 14 ohm, from RET to VCS | keeps RET off AC ground where the pass device is fully on |

The kit's cap_cmim model has no lower-plate capacitance, so pw_coll_line carries the plate as an estimate (CPLATE, 89 fF from T6 to ground) until the capacitor is drawn and extracted. Without it the T6 node is 89 fF light and the committed sparam runs give S22 of -9.31, -8.85, -8.92 and -9.58 dB at tt, slow_cold, slow_hot and fast_cold. With it (scratch copies, 1 uF blocks) S22 from 2 to 35 GHz is -11.78, -12.62, -12.49 and -11.13 dB in both ranges, and bw_hi is 56.4, 51.6, 49.9 and 65.2 GHz.

### Why the return node is not high impedance

The equal time constants keep the load's share of the cells' current flat only while RET is held by XCBY alone. The pass device does not allow that. In regulation its 7.3 pF Miller capacitor makes the gate follow VCS by roughly XCM/(XCM + gate capacitance), so the 5 mm device looks like a resistance of about 20 ohm in the band. At VCC 3.0 V it is fully on, a few ohms to VCC. The diagnosis copies below are all at tt, high range, VBB held ideal, with the 15.6 pF output capacitor and its plate.

| Copy | Lower edge | Peak above 2 GHz gain |
|---|---|---|
| pass device behind a 1 H inductor (RET held by XCBY only) | below 10 MHz | 0.86 dB |
| pass gate held by 1 F to VCC, Miller capacitor removed | below 10 MHz | 1.18 dB |
| VCS held by 1 F to ground | 76 MHz | 0.84 dB |
| committed supply, no feed resistor | 35.0 MHz | 1.61 dB |
| 10.8 pF output capacitor, pass device behind 1 H | below 10 MHz | 0.45 dB (1.1 to 1.4 dB low from 20 to 50 MHz) |
| 7.5 pF output capacitor, pass device behind 1 H | 12 MHz | 0.04 dB (2.5 dB low at 50 MHz) |

So even an ideal feed leaves a hump of about 0.85 dB near 300 to 500 MHz with a 15.6 pF capacitor. A smaller output capacitor trades it for a sag below 100 MHz.

The hump comes from the cells' collector shunts. Each is 455 ohm in series with about 0.5 pF, a third RC branch on the line with a time constant of 0.23 ns against the 0.78 ns of the load and the termination. Below a few hundred MHz the shunts open first, so the load's share of the cells' current grows. In a copy of that run (tt, VBB held by 1 F, the pass device behind 1 H) with the 0.5 pF shunt capacitors replaced by 1 uF, the hump was gone (peak 0.00 dB) but the shunts then took the low band's current and the edge rose to 51.7 MHz. With each shunt capacitor a 33 um cmim (1.63 pF, 0.74 ns) the high range was flat within 0.02 dB from 2 GHz down to 50 MHz and 0.46 dB low at 20 MHz, the low range within 0.1 dB, with S21 at 10 GHz 12.09 dB, bw_hi 56.8 GHz and mu 1.20. The shunt must therefore share the output's time constant.

### Attempts on the low band

Edges and peaks of the high range, from scratch copies of the sparam run (1 uF blocks at both ports, `sp dec 20 10e6 2e9`), with the plate of XCO counted. The first figure pair is with VBB held ideal, the second with the committed VBB.

| Attempt | Change | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|---|
| 0 | as before | 132 MHz, 0.16 dB / 50.1 MHz, 1.42 dB | 168, 0.02 / 87.6, 0.35 | 166, 0.04 / 86.2, 0.40 | 148, 0.19 / 51.1, 1.66 |
| 1 | 15.6 pF after the half section, plate on its far node, T6 pad kept, 17.3 pF return | 35.0, 1.59 (S22 -6.8 dB, bw_hi 49.6 GHz) | not run | not run | not run |
| 2 | capacitor ahead of the half section, plate on T6 in place of the pad | 35.0, 1.61 / 21.1, 4.92 | 64.6, 0.92 / 33.0, 3.25 | 63.6, 0.97 / 32.2, 3.33 | 37.8, 1.64 / 23.9, 5.24 |
| 3 | supply compensation, with attempt 2 | see below | not run | not run | not run |
| 4 | attempt 2 with the 14 ohm feed (committed) | 31.7, 1.84 / 18.2, 5.39 | 47.3, 1.66 / 24.8, 4.43 | 47.5, 1.66 / 24.6, 4.44 | 30.4, 1.90 / 20.9, 5.91 |

In attempt 3 each change was tried at tt only. Moving the 7.3 pF Miller capacitor from VCS to VCC, or putting a cascode between the pass device and RET, left the supply loop ringing (S21 of 21 and 30 dB near 50 and 32 MHz). With 34 or 68 pF from the gate to VCC in place of the Miller capacitor (and a 10.8 pF output capacitor), the supply loop's margin in a copy of the bias run was -11 and -17 deg. Keeping the 7.3 pF Miller capacitor and adding 17 pF to VCC gave an edge of 26.4 MHz and a peak of 1.56 dB, but 9.9 dB near 32 MHz. A 3.7 pF Miller capacitor with 34 pF to VCC gave 19.4 MHz, 15 dB near 32 MHz and a margin of 33.5 deg. A 20k or 60k rhigh in series with the Miller capacitor rang near 50 MHz (22.5 dB). None was kept. A gate-compensated loop needs about 40 dB less loop gain than the present error amplifier gives, and then its gate slews too slowly for the 1000 ns start-up.

The low range follows the high range within 2.5 MHz and 0.15 dB. In attempt 4 the feed sets the edge where the pass device is fully on: at VCC 3.0 V the edge is 54.1 MHz at tt (52.3 MHz low range) and 36.3 MHz at fast_cold. At VCC 3.6 V it is 28.2 MHz at slow_cold and 28.8 MHz at slow_hot. A 22 ohm feed gave 42.3 MHz at slow_hot but left C1 at 1.71 V, so 14 ohm was kept. It costs about 0.25 V of line level at VCC 3.0 V (C1 1.81 V at slow_cold and 1.84 V at slow_hot, against 2.09 V before), and the regulating corners are not affected.

The largest S11 and S22 from 100 MHz to 2 GHz in attempt 4 are -3.44, -3.85, -4.13 and -3.01 dB (S11) and -2.80, -3.24, -3.22 and -2.52 dB (S22) at tt, slow_cold, slow_hot and fast_cold with the committed VBB. With VBB held, S11 is -39.1, -27.9, -31.7 and -28.3 dB. S22 there is the series output capacitor and the termination's return in series with 44 ohm, so a low S22 below 100 MHz and a floating return exclude each other.

The low-band aim is not met: the peak is 1.66 to 1.98 dB over both ranges with VBB held, against 0.5 dB, and the edge at VCC 3.0 V and tt is 54 MHz. What it needs is a feed that is a current source in the band at every VCC, which means a supply loop below about 3 MHz with its gate held to VCC in the band and a start-up path of its own, and a set point that keeps the feed out of triode at VCC 3.0 V.

## A VCS hint above VCC stopped the compression bench

With RET fed through 14 ohm, VCS settles at 3.05 V at tt, and the first hint was set to that. At slow_hot VCC is 3.0 V, and the compression bench's low-range operating point then failed after gmin and source stepping. The VCS hint is now 2.95 V, below VCC at every corner, and the collector line hints are 1.95 V, the solved tt value. With the line hints at 1.97 V the same run still failed, so the solve is close to its edge there.
## The VBB driver was taken back out

The next three sections of these notes on VBB ("The VBB driver and the replica's own base", "The first Newton step and the HBTs' thermal nodes" and "VBB as an AC ground in the low band") describe a bias generator that was built, merged and then taken back out. The replica there drove its own base, and a separate driver held the mean of the base taps at it, sinking 2.4 mA and sourcing up to 4.5 mA, as design review K1 asks. Their figures come from that tree, and the present tree is the replica loop of the specification's landing with the new cell, collector line and collector shunts.

It went because the headroom bench's power-up with VDDL first no longer started at tt, slow_cold and fast_cold ("state 6 should be enabled, but VCC draws only 3.7 to 5.2 mA"), so the locked vce_max row had no value. A copy of the tt run with the control nodes saved showed a relaxation oscillation. The driver brings VBB up within about 120 ns once the line-good hold releases, the cells then draw their current faster than the collector supply's pass gate can slew down (its pull-down is 3 units), VCS and C1 sag, the hold engages again, BREF collapses, and the cycle repeats every 100 to 200 ns for the rest of the window. The pass gate's pull-down was tried at 4, 5, 6 and 12 units, each in every corner's headroom run:

| MPD units | tt | slow_cold | slow_hot | fast_cold |
|---|---|---|---|---|
| 3 | stops at state 6 | stops at state 6 | 1.486 V | stops at state 6 |
| 4 | 1.414 V | stops | 1.506 V | 1.335 V |
| 5 | 1.421 V | 1.501 V | 1.520 V | 1.355 V |
| 6 | 1.426 V | 1.520 V | 1.533 V | 1.369 V |
| 12 | 1.505 V | not run | not run | not run |

A faster pull-down lets the line overshoot its ceiling at the slow corners, which is what the 3 units were chosen against (see "The start-up waited and overshot"), so no size holds both. Slowing the driver instead (its drain limit at a third) made states 2 and 3 fail as well. A line-good hold with hysteresis, or a driver whose source current ramps with the pass device's, is the next step, and it was not built.

With the driver out, the compression bench still found no operating point at slow_hot with KLU, which began with the ground-end damping switch (see "The damping switch moved to the ground end"). Copies with the supply gate hinted for dropout, and with the base hints at 0.95 or 0.97 V, failed the same way. With the default solver the same deck converges through gmin stepping (OP1dB 4.03 dBm, IP1dB 1.16 dBm at slow_hot) in 63 s on one core, against about 40 s with KLU, so the bench now runs the default solver. The collector supply's gate is hinted at 0.03 V below a vcc_op of 3.15 V, because at VCC 3.0 V with slow MOS the pass device is in dropout.

## The VBB driver and the replica's own base

In that tree the replica drove its own base (BREF) through its follower, and a separate driver (pw_vbbdrv) holds the mean of the six base taps at BREF. The taps are read through six 60k rhigh strips into one PMOS pair gate (10k with the gate capacitance, a pole near 16 MHz); BREF reaches the other gate through 10k, so both inputs see the same source resistance. The driver is the replica amplifier's pair and mirror (80u/4u, 40u/4u, 50 uA tail) with a Miller second stage, and its output is class A: an NMOS follower from VCC with a 4.5 mA drain limit and a constant 2.4 mA sink, so VBB sinks and sources at least 2.1 mA. The large sink and limit gates hang from local mirrors, because 184 PMOS units on PG slowed every mirror at enable and took the start-up at tt from 790 to 1120 ns.

Two DC states came up while the replica's drive was made smaller. With the replica follower's drain limit cut from 16 units to 4, the DC solve at slow_hot failed in both ranges (singular matrix in the replica's degeneration after gmin and source stepping), and with 16 units again it solved, so the limit stays at 16 units, eight times the 200 uA pull-down. A .nodeset on a node that does not exist stops ngspice with a syntax error, so every hint in netlist/pocketwave.spice must name a node of the present leaves.

The driver is in every bias bench case. The bias bench now runs the replica and driver loops with the 100 pF block and with 10 nF, and meas/bias.py reads every loop_*.txt in the run folder after the six it must have, so pm_deg is the lowest of all of them.

### Attempts on the DC block aims

Figures are from scratch transients in the run folder (10 nF, 1 nF or 100 pF block, EN at 20 ns, RANGE falling at 5 us and rising at 10 us, 4 ns step limit, extracted array), read as the VCC current's settling to 2% and its peak over the final value.

| Attempt | Change | Block | After EN | RANGE falling | RANGE rising |
|---|---|---|---|---|---|
| 0 | the design at 4845b8e | 100 pF | 840 ns, +11.2% | 328 ns, +4.4% | 387 ns, +28.2% |
| 0 | the design at 4845b8e | 10 nF | 4613 ns, +60.0% | 2248 ns, +0.0% | not settled in 5 us, +115.7% |
| 1 | driver with a Miller-node sink (gate on the first stage output) | 10 nF | not settled in 5 us, +96% | 1924 ns, +8.2% | 3991 ns, +68.0% |
| 2 | class A output, 2.5 mA sink, 4.6 mA limit on PG | 100 pF | 1121 ns, +0.0% | 278 ns, +0.0% | 447 ns, +31.8% |
| 2 | the same | 10 nF | 4642 ns, +90.2% | 1275 ns, +8.5% | 1631 ns, +47.3% |
| 3 | limit and sink on local mirrors | 100 pF | 787 ns, +0.1% | 282 ns, +0.0% | 447 ns, +31.9% |
| 3 | the same | 10 nF | 3783 ns, +99.1% | 1427 ns, +8.2% | 1707 ns, +48.1% |

Attempt 1 sank too little after a rising edge, because its sink follows the first stage's output, which the Miller capacitor holds still until the second stage has slewed. Two causes remain in attempt 3. After EN with 10 nF the follower runs at its limit for about 3.5 us while the block charges at about 0.23 V/us, and the first stage's output sits at ground; it needs about 300 ns to climb back to the second stage's threshold once the taps pass BREF, so the taps overshoot by about 60 mV. After a rising RANGE edge the replica's own loop (3 to 6 MHz) and the driver (4 MHz with 100 pF, 1 to 1.5 MHz with 10 nF) both lag the switches, whose gate R-C moves the degeneration within about 100 ns. A loop has to cross near 15 MHz to hold the taps within 10 mV of such an edge, which the in-band rule for the tap loop does not allow, so the next step is an anti-windup clamp on the first stage and a faster replica loop, or the slower RNGS edge as the fallback.

### DC solution with the driver

The sparam bench at the crossing fast_hot_low now solves (S21 12.05 and 4.98 dB), and the plain and bias benches solve at tt, slow_cold and fast_cold. At slow_hot the committed circuit does not solve from the plain deck or in the bias bench: the first Newton step sends the HBTs' thermal nodes to NaN, and gmin and source stepping fail. A transient from power-up at slow_hot settles at 23.07 mA, so the circuit has its operating point there and the fault is in the Newton path. In copies of the slow_hot plain run, neither base-node hints 0.1 V lower, nor base hints of 0.80 V with the middle nodes at 0.95 V, nor no hints on the base nodes, nor the driver's hints removed, nor a hint on the limit mirror's gate, nor an ideal driver (VBB copied from BREF) solved. An earlier driver (limit and sink on PG) solved slow_hot in a scratch deck, and in the signoff deck it landed on a 1.75 mA state with the amplifier off, a second DC state that is not understood yet. What the Newton path needed was a stiffer BREF: with the replica follower's pull-down raised from 200 uA to 800 uA the plain deck solved slow_hot in both ranges, but the bias bench's low-range replica case still failed, and with 1.2 mA and the follower's limit raised from 1.6 to 3.2 mA every bias case solved too (bias_pm 68.6 deg at slow_hot). A pull-down of 400 uA failed that case again. The replica's base node carries nothing else, so its follower's current sets how far a Newton step can move it, much as the base line and its bypass did when the replica drove VBB itself.

That change was taken back out. With the 1.2 mA pull-down and the 3.2 mA limit, the function bench at slow_hot read a VCC current that had not settled by the end of its quiet window, the headroom bench at tt (VCC 3.6 V) stopped in ngspice, and the plain deck at slow_cold no longer solved, where the driver without that change met each of them (start-up 850.5 ns at slow_hot, vce_max 1.384 V at tt, plain 23.67 and 23.72 mA at slow_cold). So the committed replica keeps the 200 uA pull-down and the 1.6 mA limit, and bias_pm and the plain deck at slow_hot stay open.


## The collector shunts opened first in the low band

Each cell's collector shunt (RS 455 ohm, CS 0.5 pF to GND) had a time constant of 0.23 ns, while the load behind the 15.6 pF output capacitor and the termination behind its 17.6 pF return both sit near 780 ps. Below a few hundred MHz the six shunts opened before the other two branches, so the load took a larger share of the cells' current and the gain rose by 1.2 to 1.4 dB near 100 MHz. CS is now 63.25 um by 18 um (1.71 pF), so RS times CS is 780 ps, the same as the other two branches. It stays one device (1139 um2, under the 5625 um2 of MIM.g) with its lower plate on GND. It is drawn wide rather than square, on the old capacitor's 18 um rows right of the collector feed, so the cell keeps its height and only the last cell grows by 36 um (array area 113133 um2). RS is unchanged, because it is the loss that holds the cell's mu above 1 in the high range.

The low band was measured in copies of the extracted sparam runs with 1 uF blocks at both ports (`sp dec 40 1e6 2.2e9`), VBB held by 1 F and the collector supply's pass device fed through an ideal 1 H, so only the collector line and the cells show.

| Copy | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| CS 18 um, high range | 4.6 MHz, 1.22 dB | not run | not run | not run |
| CS 18 um, low range | 1.8 MHz, 1.36 dB | not run | not run | not run |
| CS 63.25 x 18 um, high range | 5.7 MHz, 0.00 dB | 4.2 MHz, 0.00 dB | 5.1 MHz, 0.00 dB | 8.2 MHz, 0.03 dB |
| CS 63.25 x 18 um, low range | 2.8 MHz, 0.00 dB | 2.4 MHz, 0.08 dB | 2.6 MHz, 0.08 dB | 3.0 MHz, 0.15 dB |

Each entry is the lower 3-dB edge and the largest gain above the 2 GHz value. With the committed supply feed and VBB the sparam bench still reads a hump of 3.0 to 4.7 dB (high range) near 95 MHz, which the feed and the VBB loop set.

| sparam bench, extracted array | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| s21_hi, s21_lo (dB) | 12.05, 4.51 | 10.42, 3.40 | 11.49, 3.75 | 13.55, 5.56 |
| bw_hi, bw_lo (GHz) | 56.4, 67.0 | 49.8, 62.5 | 51.5, 63.6 | 65.1, 71.3 |
| S11 hi, lo (dB) | -20.96, -20.49 | -17.83, -17.06 | -17.69, -16.88 | -20.38, -21.81 |
| S22 hi, lo (dB) | -11.78, -11.78 | -12.64, -12.64 | -12.80, -12.80 | -10.98, -10.98 |
| K, mu | 30.2, 1.201 | 29.6, 1.198 | 28.8, 1.198 | 30.5, 1.206 |
| lowedge_hi, peak_hi | 17.7 MHz, 4.03 dB | 25.2 MHz, 3.03 dB | 25.5 MHz, 3.01 dB | 20.3 MHz, 4.69 dB |
| lowedge_lo, peak_lo | 17.0 MHz, 4.31 dB | 23.8 MHz, 3.33 dB | 24.1 MHz, 3.30 dB | 19.7 MHz, 4.95 dB |

At tt the committed bench gave peaks of 5.39 and 5.66 dB with the old CS, so the shunts account for about 1.35 dB of the hump in both ranges. The largest S22 from 100 MHz to 2 GHz went from -2.80 to -2.20 dB at tt. It sits at 100 MHz, where the shunts now load the line through 455 ohm, and the series output capacitor and the termination's return already set that row (see above).

The cell bench keeps K at least 2.78, mu at least 1.112 and the lowest input real part at least 10.5 ohm in both ranges at tt, slow_hot, slow_cold and fast_cold, since CS is a short above 1 GHz in either size. The supply loop's margin at tt fell from 60.5 to 58.1 deg with the extra 7.2 pF of shunt on the line, and the start-up at tt moved from 864.6 to 867.6 ns. The compression bench at tt gives OP1dB 4.82 dBm in the high range and IP1dB 0.33 dBm in the low range, and the largest Vce in the headroom bench is 1.463 V at slow_hot (1.460 V with the old CS).


## The collector feed as a current source

The low band needs RET to see only XCBY from about 10 MHz up. We measured how high the feed must be with an ideal one: in a copy of the sparam run at tt and VCC 3.0 V (VBB held by 1 F, each cell's XCS at 33 um, 1 uF blocks), VCS was fed from an ideal source through 1 H and loaded in the band by a resistor to AC ground, in series with the 14 ohm XRF.

| Feed in the band | Lower edge, high / low range | Peak, high / low range |
|---|---|---|
| 150 ohm | 19.5 / 18.0 MHz | 0.35 / 0.48 dB |
| 314 ohm | 11.8 / 10.5 MHz | 0.18 / 0.31 dB |
| 1214 ohm | below 10 MHz | 0.00 / 0.11 dB |

So about 150 ohm of real feed impedance is already enough at tt. The same copy with the committed supply gave 33.2 / 30.8 MHz and 0.43 / 0.54 dB at VCC 3.3 V, and 53.3 / 50.9 MHz at slow_hot (VCC 3.0 V).

A saturated pass device gives that with little drop. The 5 mm sg13_hv_pmos (L 0.45 um) at 18 mA, ss and 85 C, has a saturation voltage of 0.27 V, 94.6 mS of gm, 5.25 pF of Cgs and 0.82 pF of gate-drain overlap. Its output resistance is 104 ohm at a Vds of 0.3 V, 228 ohm at 0.4 V and 609 ohm at 0.6 V. A 10 mm device gives 175 and 361 ohm at 0.3 and 0.4 V, and 20 mm 260 and 464 ohm (DC sweeps of one device). The overlap couples the drain into the gate, so the gate must be held to VCC by a capacitor much larger than the overlap: with 100 pF the coupled conductance is about 0.8 mS, against the 1.6 mS of the device's own output conductance at 0.6 V.

### Attempts on the current-source feed

Each attempt was run on scratch copies of the sparam run (as above, full sweeps unless noted) and, where noted, of the bias, function and headroom runs at tt with the same cells. Edges and peaks are high range / low range.

| Attempt | Change | Figures |
|---|---|---|
| 5 | Miller capacitor removed, 100 pF cmim from the gate to VCC, error amplifier pair 2u/8u with 1:1 mirrors, so the gate is the dominant pole | tt, VCC 3.6 V: 15.1 / 13.2 MHz, 0.00 / 0.09 dB, Vds 0.43 V, supply loop 89.7 deg at 0.41 MHz (bias copy). tt, VCC 3.0 V: the pass device is fully on (Vds 0.05 V), 58.1 / 55.8 MHz (coarse sweep above 1 GHz) |
| 6 and 7 | gate clamp for low VCC: a 1/100 replica of the pass device on ISUP, and an NMOS follower that holds the gate no lower than the replica's gate | tt, VCC 3.0 V: Vds 0.11 and 0.13 V, 52.9 and 50.1 MHz, because the clamp was set near 25 mA |
| 8 | the clamp set near 20 mA, XRF removed (RET on VCS) | see the table below. Supply loop at tt and VCC 3.6 V: 89.7 deg at 0.41 MHz (bias copy). Function copy at tt: the amplifier did not start (1.51 mA in the quiet window). Headroom copy at tt, VCC 3.6 V: stopped at states 2, 3 and 6, not enabled |
| 9 | attempt 8 with start-up helpers: a comparator that ties the gate to the replica's gate (1 mA) while the line is low, and a 20u PMOS pull-up while it is high | function at tt: no start (2.53 mA). With the cells still held, the line reached 3.20 V at 260 ns into the run (EN rises at 20 ns) |
| 10 | attempt 9 with a 100u NMOS shunt on VCS in place of the pull-up | function at tt: not settled by the quiet window. C1 swung between 0.9 and 3.2 V, and VCS fell below C1, because the shunt acts at RET while the comparator senses C1 behind the termination and the output capacitor |
| 11 | attempt 9 with 100u helpers, 2 mA replica and a 100 uA comparator | function at tt: no start (3.95 mA). The line went from 0.3 V to VCC in 70 ns and the cells were never released |

Attempt 8 in the sparam copies:

| Corner, VCC | Vds of the pass device | C1 | Lower edge | Peak | bw_hi | S22 high range |
|---|---|---|---|---|---|---|
| tt, 3.0 V (coarse above 1 GHz) | 0.23 V | 1.94 V | 39.9 / 37.5 MHz | 0.30 / 0.41 dB | | -12.12 dB |
| tt, 3.3 V | | | 14.1 / 12.5 MHz | 0.00 / 0.05 dB | 56.08 GHz | -11.71 dB |
| tt, 3.6 V | 0.69 V | 2.07 V | below 10 MHz | 0.00 / 0.00 dB | 56.12 GHz | -11.70 dB |
| slow_cold, 3.0 V | 0.14 V | 1.98 V | 57.1 / 54.4 MHz | 0.25 / 0.39 dB | 51.26 GHz | -12.91 dB |
| slow_cold, 3.6 V | 0.41 V | 2.29 V | 15.2 / 13.2 MHz | 0.00 / 0.10 dB | 51.64 GHz | -12.70 dB |
| slow_hot, 3.0 V | 0.18 V | 1.96 V | 51.0 / 48.6 MHz | 0.29 / 0.44 dB | 49.50 GHz | -12.68 dB |
| slow_hot, 3.6 V | 0.47 V | 2.25 V | 13.3 / 11.6 MHz | 0.00 / 0.09 dB | 50.08 GHz | -12.54 dB |
| fast_cold, 3.0 V | 0.45 V | 1.76 V | 15.0 / 13.2 MHz | 0.08 / 0.18 dB | 64.79 GHz | -10.89 dB |
| fast_cold, 3.6 V (coarse above 1 GHz) | | 1.87 V | 11.0 / below 10 MHz | 0.00 / 0.07 dB | | -11.24 dB |

Without XRF the line sits higher at VCC 3.0 V than it does today (1.96 V at slow_hot against 1.84 V), because the saturated pass device drops less than the 14 ohm did. The misses at VCC 3.0 V are at the slow corners, where the replica clamp lets the pass device carry about 20 mA and pushes it into the knee (0.14 V at slow_cold). The replica runs at a Vds of about 1 V and the pass device at 0.2 V, so their ratio moves with the corner. A clamp that holds Vds itself, not the gate, would fix that.

The cause of every start-up failure is the same. A current-source feed into the cells, which are current sources too, leaves the line's level to the supply loop alone, and that loop has to cross over well below 10 MHz. While the cells are held off, any pass current charges the line's 35 pF or so at tens of mV per ns, so the line reaches VCC long before a gate held by 100 pF can follow. The old supply avoided that with its fast loop. None of attempts 5 to 11 was committed, and pw_csup is unchanged. What is left to try is a start-up that brings the pass current up with the cells' current rather than ahead of it, which needs a signal from the bias generator (the replica's current, or a line-good that releases the cells and the feed together).

## The first Newton step and the HBTs' thermal nodes

Every npn13G2 carries a thermal node (t inside the kit's subcircuit, VBIC self-heating with an Rth of 3.3 to 11 kK/W). Where t has no hint, the first Newton steps from the hinted point can run that node away in temperature until the solution holds NaN ("The temperature limiting function received NaN"). The other hints are then lost and the solve is left to gmin stepping, which is why single hints seemed to move the outcome at random. A single npn13G2 on ideal sources at slow_hot prints the NaN with Vbe at 0 V or 0.9 V, and prints none with a .nodeset on its t. The replica's and the range reference's HBTs were already hinted, so the twelve cell HBTs were the ones left.

That tree hinted the cells' thermal nodes at 8.7 K (lower HBT) and 10.7 K (cascode), the solved values at slow_hot, under both views' names: xarray.x1_xq1.t for the extracted array and xarray.x1.xq1.t for the schematic one. ngspice ignores the names of the other view with a warning ("Nodeset on non-existent node"). Note that signoff rewrites xarray.x1_xq1.t to xarray.x1_xq1_t in the extracted runs (its schematic-to-extracted renaming also takes the dot before the kit device's own node), so those runs still lose the twelve hints and start with the NaN. Hand copies of the signoff runs with the names put back solve directly.

Two more hints were off once the first step held:

- The base nets (B1 to B6, RFIN, VBB, BREF and the leaves' copies) move with RANGE since the replica drives its own base, so the tt high-range value of 0.898 V was 0.1 V off in the low range. They were hinted at 0.97 V, between the ranges.
- At VCC 3.0 V with slow MOS the collector supply is in dropout. Its pass gate sits at 0.01 to 0.04 V, VCS at 2.97 V and C1 at 1.81 to 1.84 V, against a hint of VCC minus 0.93 V. The gate was hinted at 0.03 V below a vcc_op of 3.15 V, which the present tree keeps. At fast_hot_low (also 3.0 V) the supply regulates, with the gate at 2.16 V, so no hint on VCC alone fits both corners (see attempts 6 and 7).

| Solved base and emitter (V) | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| B1, high range | 0.898 | 0.867 | 0.948 | 0.922 |
| B1, low range | 1.004 | 0.976 | 1.063 | not read |
| E1, high and low range | 0.035, 0.140 | 0.037, 0.145 | 0.036, 0.149 | 0.033, not read |

### Attempts

Figures are from op-only copies of the schematic bench (each range from a fresh ngspice, signoff's cells) and of the slow_hot compression run (KLU, both ranges). A case counts as direct with no NaN and no gmin stepping.

| Attempt | Change | Schematic view, 8 cases | Extracted, names as signoff writes them | Extracted, names put back |
|---|---|---|---|---|
| 0 | as at the start | 2 direct, low range at slow_hot fails, high range at slow_cold singular | tt direct only | not run |
| 1 | cell thermal hints | 5 direct, low range singular at tt and fast_cold | not run | slow_hot direct in both ranges (23.35, 23.38 mA) |
| 2 | 1 and no base hints | 7 direct, high range at slow_cold fails | compression at tt fails in signoff | tt fails, 3 others direct |
| 3 | 2 and the pass gate hinted at 0.03 V below 3.15 V | 7 direct, tt low range on gmin | tt and slow_hot fail | tt fails |
| 4 | 1 and base hints at 0.95 V, gate as 3 | 6 direct, slow_cold high range singular | slow_cold and tt direct | fast_cold low range lands on 10.6 mA |
| 5 | 1 and base hints at 0.97 V, gate as 3 | 7 direct, fast_cold low range on gmin | tt and fast_cold direct, others on gmin | all four direct |
| 6 | 5 with the gate hint on VCC again | slow_cold high range singular in signoff, fast_hot_low solves | compression at slow_cold stops in signoff | not run |
| 7 | 5 with the dropout gate hint at 1.1 V | slow_cold solves, fast_hot_low low range singular in signoff | plain at slow_cold solves | not run |

Attempt 5 was the one merged. Its one miss is the schematic bench at fast_hot_low, where the high range hits a singular matrix before gmin stepping recovers it (24.08 mA), and the schematic bench refuses any singular matrix. Attempts 6 and 7 each cost more. With 0.92 V on the base nets, the slow_cold low range landed on 4.7 mA in the extracted copy.

### Bench figures with attempt 5

Each from `signoff sim` on this tree, extracted array except the schematic bench.

| Bench | tt | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| compression, OP1dB hi / IP1dB lo (dBm) | 4.83 / 0.35 | 4.01 / 1.19 | 4.03 / 0.79 | 4.27 / -0.58 |
| compression, VCC current hi / lo (mA) | 24.00 / 24.00 | 23.35 / 23.38 | 23.40 / 23.43 | 24.61 / 24.59 |
| plain, hi / lo (mA) | 24.20 / 24.19 | 23.53 / 23.56 | 23.60 / 23.64 | 24.80 / 24.78 |
| schematic, hi / lo (mA) | 24.20 / 24.19 | 23.53 / 23.56 | 23.60 / 23.64 | 24.80 / 24.78 |
| sparam, s21 hi / lo (dB) | 12.01 / 4.47 | 10.37 / 3.37 | 11.45 / 3.72 | 13.51 / 5.53 |
| bias, bias_pm (deg) | 57.9 | no operating point | 64.7 | 54.8 |
| noise, nf_hi (dB) | 3.44 | 3.81 | 3.69 | 3.18 |
| function, start-up (ns) / power hi (mW) | 823.1 / 78.9 | 875.3 / 66.8 | 813.1 / 70.2 | 703.7 / 88.6 |
| headroom (VCC 3.6 V), vce_max (V) | stops | 1.486 | stops | stops |

The sparam bench at fast_hot_low gives 12.09 and 5.05 dB. Its low-band rows (peak, s11_lf, s22_lf) miss as before, since they do not depend on the DC solve.

The bias bench at slow_hot fails in its two supply cases only. They alter VCC to 3.6 V, while the hints were written from the corner's 3.0 V. In a copy with the names put back, the ten other cases solved, and with the hints written from 3.6 V the supply cases gave 23.955 and 23.954 mA. The bench has to give those cases hints at 3.6 V, for example from a second deck.

The headroom bench stops at tt, slow_cold and fast_cold ("state 6 should be enabled, but VCC draws only 3.66 mA"). A copy of the fast_cold run with the hints and leaves of the tree at the start stops at the same state, so this fault was already there before this change and has nothing to do with it.

## VBB as an AC ground in the low band

The base termination returns to VBB, so between the VBB driver's loop crossover and the frequency where CBY takes over, the taps see the 50 ohm source in parallel with 50 ohm plus VBB's own impedance. In a copy of the tt sparam run with an AC current into VBB, that impedance read 46 to 50 ohm from 3 to 100 MHz, the driver follower's 100 ohm in parallel with the path through the line and the source. That is the 3 to 5 dB low-band peak that the sparam bench reads.

Three attempts were run in a separate worktree, with `signoff sim` on the extracted array. Edges and peaks are high / low range.

| Attempt | Change | Corner | Lower edge (MHz) | Peak (dB) | S11 100 MHz to 2 GHz (dB) | pm_deg |
|---|---|---|---|---|---|---|
| 0 | driver as built | tt | 19.9 / 19.1 | 3.19 / 3.35 | -6.94 / -6.72 | 57.9 |
| 1 | 300 pF MOS bypass (sg13_lv_nmos 10u/4u, m=600, gate on VBB) beside CBY | tt | 28.7 / 26.8 | 0.39 / 0.50 | -25.9 / -25.6 | 51.8 |
| 1 | the same | slow_cold | 51.6 / 49.0 | 0.36 / 0.50 | -24.9 / -22.5 | 51.9 |
| 1 | the same | slow_hot | 51.8 / 49.2 | 0.37 / 0.52 | -25.8 / -23.1 | 57.9 |
| 1 | the same | fast_cold | 27.1 / 26.2 | 0.45 / 0.52 | -24.6 / -24.5 | 46.8 |
| 2 | the bypass and a super source follower (PMOS pull-up on VBB) | slow_cold, fast_cold | 46.9, 25.2 (high) | 0.36, 0.44 (high) | -23.5, -23.7 (high) | no operating point at tt and slow_hot |
| 3 | the bypass and a five times wider follower | tt | 26.7 / 24.9 | 0.39 / 0.50 | -25.4 / -25.1 | 57.8, none at slow_hot |

The bypass works in the band: 600 pF in a copy read the same 0.38 / 0.49 dB as 300 pF, so the remaining peak and the edges near 50 MHz at VCC 3.0 V are the output side's. It was not kept. With the bypass, the plain deck at tt lost its low-range operating point (an ideal 300 pF capacitor in a copy solved, and even one MOS unit did not), the driver's margin fell to 46.8 deg at fast_cold because the follower's 100 ohm and 300 pF put a pole near 7 MHz beside the 3 to 4 MHz crossover, and the start-up with 10 nF went from 4.93 to 5.19 us. A cmim bypass of the same value would take about 200,000 um2. The low-band rows stay pending with these figures.

## The range reference stayed off after EN low

Cause: when RUN fell, MOFF cut pw_rngs' PMOS mirror but left NA, the gate line of MNA, MNB and MNS, charged. It leaked down only through MNA and QA, so for tens of microseconds after RUN returned MNS held STRT low and the delta-Vbe core stayed in its zero-current state, with RNGS and RNGSN near 0 V (5 to 7 dB in either range).

Fix: an inverter on RUN (MKP, MKN) drives MNK, which holds NA at ground while RUN is low, so every restart begins from the state of a power-up. The restart bench and its four rows hold it (figures in the README's results). Two other forms of the discharge were built and taken out because each cost a DC solution elsewhere: a KILL pin driving a 1/0.45 um MNK (three sparam operating points) and a 0.5/4 um MNK (the compression bench at fast_cold). The whole amplifier's DC solve lands differently with any added device, so a change to a bias leaf needs the whole run, not one corner. The headroom bench's last enabled window now opens 1000 ns after EN, the datasheet's start-up time: with the reference running through the IREF-open window, as it should, the VDDL-first start at slow_hot and 3.6 V passes 15 mA 889 ns after EN. The commits of the mend carry the runs.
