Design review
=============

The plan was reviewed before circuit work by working concrete cases through it. The table keeps each fault, its severity, the fix and the test that covers it. Cases S1 to S3 come from a second reading of the plan.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test
   * - R1
     - With EN low at VCC 3.6 V the line sits at VCC and one HBT of each stack holds at least 1.8 V.
     - high
     - Collector supply block that is off whenever the mirror is off, with an rhigh bleed.
     - headroom bench, every state at VCC 3.6 V: 1.31 to 1.48 V at three corners, 1.66 V at slow_hot during the VDDL-first start-up (open)
   * - R2
     - At fast_cold and 3.6 V the -6 dBm output swing takes the upper HBT past 1.5 V.
     - high
     - Line clamped by the collector supply, VCAS kept below an even split.
     - headroom bench tone windows (runs; the tones are not the largest Vce of the run)
   * - R3
     - The replica and its follower see 1.6 to 2.6 V.
     - high
     - Cascoded replica, loop closed through sg13_hv devices, no HBT collector on VCC.
     - headroom bench reads QR1, QR2 and QL of pw_bias; bias bench gives 73 deg or more on the replica loop
   * - R4
     - The switch's off capacitance across R2 gives the base a negative input resistance.
     - high
     - No capacitor across R1, a 70 ohm rppd series base resistor and a floating 10k gate keep the input real part positive.
     - cell bench: lowest input real part 58.6 ohm and mu 1.030 at tt
   * - R5
     - The gain budget misses the high range at slow_hot and the low-range spread exceeds its window.
     - high
     - R1 of 5.6 ohm plus Ron, R2 of 55.6 ohm, Nx=4 lower HBT, short rppd.
     - cell bench gm and emitter impedance per corner; sparam bench: 8.82 dB high range at slow_hot (open), low range 3.03 to 5.30 dB
   * - R6
     - rsil's temperature coefficient lifts the 2 GHz gain at slow_hot.
     - high
     - rsil plus rppd terminations near 46 ohm.
     - sparam bench S21 at 2, 10 and 35 GHz: 10.55, 8.82 and 5.56 dB at slow_hot
   * - R7
     - The degenerated Cin is half the first estimate.
     - medium
     - Pads sized from the cell bench's Cin (24 fF high range, 15 fF low range at tt).
     - bragg bench
   * - R8
     - VDDL 1.08 V against VCC 3.6 V is in no corner, and the shifter has no state with VDDL down.
     - medium
     - Function rows at both ends of VDDL, an explicit pull-down in the shifter.
     - function bench at VDDL 1.08 and 1.32 V: 0.6 dB apart at slow_hot, main_hi missed there (8.79 dB)
   * - R9
     - A large input coupling capacitor sets start-up and range settling.
     - low
     - 100 pF bench DC block, settling given as 5.3 x 100 ohm x C.
     - function bench start-up: 627 to 791 ns over the corners with 100 pF
   * - R10
     - A DC-coupled source at 0 V pulls the base line down.
     - low
     - RFIN's DC level is stated. The base-drive follower's current is limited by its PMOS source.
     - one scratch run outside CI at tt with RFIN grounded: VBB falls to 0.10 V and the drive adds about 1.2 mA
   * - S1
     - A RANGE fall drops the cell current at once while the pass device still supplies 18 mA, so the line rises faster than the clamp loop can follow, and at EN low the line stays near VCC.
     - high
     - RNG slowed by an R-C inside the bias block so VBB tracks, the collector supply switched off before the cells.
     - headroom bench RANGE and EN edges. RNGS has a 100 ns time constant, the cells stay on 24 to 54 ns after ENH falls, and pw_csup cuts its pass device and crowbars VCS at once
   * - S2
     - Slow MOS, -20 C, VDDL 1.08 V and VCC 3.6 V is in no function row, and a shifter that fails to flip leaves every Vce low.
     - high
     - Project row main_hi_shifter, and the headroom bench fails unless the VCC current confirms each enabled state.
     - main_hi_shifter met (10.07 dB at slow_cold, VCC 3.6 V, VDDL 1.08 V); headroom fails unless VCC's current confirms each state
   * - S3
     - A -10 dBm input with the high range selected drives the upper HBT to about 1.55 V peak.
     - high
     - Headroom tones at -10 dBm in both ranges, clamp lowered toward 2.2 V.
     - headroom bench tones; the ceiling is about 2.05 V at tt and 2.25 V at wcs
   * - F1
     - The whole-amplifier decks loaded no leaf, because signoff writes a run's cells file from the deck's own includes and the two SPICE levels sat in the configuration's include list.
     - high
     - Each whole-amplifier deck includes pw_array.spice and pocketwave.spice itself, and the line inductor is a listed cell with its own schematic.
     - every whole-amplifier bench runs at tt
   * - F2
     - With no bias generator and no collector supply, no figure of the whole amplifier existed.
     - high
     - pw_bias and pw_csup first cuts to the planned structure.
     - main_typ_hi and main_typ_lo; every bench at every corner
   * - F3
     - Each cell's 1.5 kohm and 0.5 pF collector shunt loads the collector line with about 250 ohm, which costs near 0.4 dB of S21.
     - medium
     - None for the first cut. When the corners close, damping at the cascode base is weighed against it.
     - sparam S21 at 10 GHz with and without the shunt, once outside CI (not run yet)
   * - F4
     - The constant-Q inductor ladder tilts from 1.10 L at 1 GHz to 0.905 L at 100 GHz.
     - low
     - None. The bragg bench states that it uses the 10 GHz inductance, and the sparam bench sees the whole tilt.
     - bragg bench printout
   * - F5
     - With ideal bias the high range was already short of bandwidth at slow_cold (33.5 GHz) and the low range had 0.15 dB of margin at slow_hot.
     - high
     - Open for the corners work: end sections, the base resistor's pole with Cin, the collector shunt, and the low range's placement in its window.
     - sparam bench at every corner: bw_hi 32.3 GHz at slow_cold and 21.9 GHz at slow_hot, s21_lo 3.03 dB at slow_hot (open)
   * - F6
     - The high range's gain follows VDDL through the switch's gate drive (0.6 dB from 1.08 to 1.32 V at tt with ideal bias).
     - medium
     - Open for the corners work: count it in the budget, or drive the gate from a level that VDDL does not set.
     - main_hi at both ends of VDDL
