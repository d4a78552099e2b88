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
     - headroom bench (not running yet, pw_csup not built)
   * - R2
     - At fast_cold and 3.6 V the -6 dBm output swing takes the upper HBT past 1.5 V.
     - high
     - Line clamped by the collector supply, VCAS kept below an even split.
     - headroom bench tone windows (not running yet)
   * - R3
     - The replica and its follower see 1.6 to 2.6 V.
     - high
     - Cascoded replica, loop closed through sg13_hv devices, no HBT collector on VCC.
     - headroom and bias benches (pw_bias not built)
   * - R4
     - The switch's off capacitance across R2 gives the base a negative input resistance.
     - high
     - No capacitor across R1, a 70 ohm rppd series base resistor and a floating 10k gate keep the input real part positive.
     - cell bench: lowest input real part 58.6 ohm and mu 1.030 at tt
   * - R5
     - The gain budget misses the high range at slow_hot and the low-range spread exceeds its window.
     - high
     - R1 of 5.6 ohm plus Ron, R2 of 55.6 ohm, Nx=4 lower HBT, short rppd.
     - cell bench gm and emitter impedance per corner; sparam bench (not running yet)
   * - R6
     - rsil's temperature coefficient lifts the 2 GHz gain at slow_hot.
     - high
     - rsil plus rppd terminations near 46 ohm.
     - sparam bench S21 at 2, 10 and 35 GHz (not running yet)
   * - R7
     - The degenerated Cin is half the first estimate.
     - medium
     - Pads sized from the cell bench's Cin (24 fF high range, 15 fF low range at tt).
     - bragg bench
   * - R8
     - VDDL 1.08 V against VCC 3.6 V is in no corner, and the shifter has no state with VDDL down.
     - medium
     - Function rows at both ends of VDDL, an explicit pull-down in the shifter.
     - function bench at VDDL 1.08 and 1.32 V (not running yet)
   * - R9
     - A large input coupling capacitor sets start-up and range settling.
     - low
     - 100 pF bench DC block, settling given as 5.3 x 100 ohm x C.
     - function bench start-up (not running yet)
   * - R10
     - A DC-coupled source at 0 V pulls the base line down.
     - low
     - RFIN's DC level is stated, the base drive is to be current-limited.
     - one run outside CI, not made yet
   * - S1
     - A RANGE fall drops the cell current at once while the pass device still supplies 18 mA, so the line rises faster than the clamp loop can follow, and at EN low the line stays near VCC.
     - high
     - RNG slowed by an R-C inside the bias block so VBB tracks, the collector supply switched off before the cells.
     - headroom bench RANGE and EN edges (open, blocks not built)
   * - S2
     - Slow MOS, -20 C, VDDL 1.08 V and VCC 3.6 V is in no function row, and a shifter that fails to flip leaves every Vce low.
     - high
     - Project row main_hi_shifter, and the headroom bench fails unless the VCC current confirms each enabled state.
     - function bench, headroom bench (open, whole amplifier not running)
   * - S3
     - A -10 dBm input with the high range selected drives the upper HBT to about 1.55 V peak.
     - high
     - Headroom tones at -10 dBm in both ranges, clamp lowered toward 2.2 V.
     - headroom bench (open, pw_csup not built)
