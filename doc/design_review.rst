Design review
=============

The plan was reviewed before circuit work by working concrete cases through it. The table keeps each fault, its severity, the fix and the test that covers it. Cases S1 to S3 come from a second reading of the plan, F1 to F6 from the first landing, G1 to G7 from the whole-circuit landing, H1 to H5 from the plan for the corners and the layout, J1 to J8 from the review of the landing with the corners, layout, model and datasheet, K1 to K5 from a review of the plan for integration and the eight-cell variant, and L1 and L2 from whole-circuit runs of restarts and of the power-up order. The figures in the last column come from one run of ``signoff run signoff/pocketwave.toml`` with the extracted array (commit 725afd7), and L1's from the run named in the README's results (commit 5e257b1).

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
     - headroom bench, every state at VCC 3.6 V: 1.28 V (fast_cold) to 1.45 V (slow_hot) on the extracted array
   * - R2
     - At fast_cold and 3.6 V the -6 dBm output swing takes the upper HBT past 1.5 V.
     - high
     - Line clamped by the collector supply, VCAS kept below an even split.
     - headroom bench tone windows (runs; the tones are not the largest Vce of the run)
   * - R3
     - The replica and its follower see 1.6 to 2.6 V.
     - high
     - Cascoded replica, loop closed through sg13_hv devices, no HBT collector on VCC.
     - headroom bench reads every HBT of the bias leaves; bias bench gives 53.0 deg or more on the replica loop
   * - R4
     - The switch's off capacitance across R2 gives the base a negative input resistance.
     - high
     - No capacitor across R1. A 25 ohm and 31 fF damping branch, switched onto the base by a PMOS in the low range only, and a 10k floating gate keep the input real part positive.
     - cell bench: mu 1.11 to 1.13 and K 2.6 or more in both ranges at every corner, lowest input real part per range printed
   * - R5
     - The gain budget misses the high range at slow_hot and the low-range spread exceeds its window.
     - high
     - R1 of 7.0 ohm with a 150 um switch (Ron 4 to 5 ohm), R2 of 37.7 ohm, Nx=4 lower HBT, short rppd.
     - sparam bench on the extracted array: high range 10.39 dB or more, low range 3.38 to 5.51 dB
   * - R6
     - rsil's temperature coefficient lifts the 2 GHz gain at slow_hot.
     - high
     - Terminations of short rppd alone (50.2 ohm base, 44.4 ohm collector), whose head resistance has no process corner (G1).
     - sparam bench S21 at 2, 10 and 35 GHz: 10.51, 10.39 and 9.13 dB at slow_hot on the extracted array
   * - R7
     - The degenerated Cin is half the first estimate.
     - medium
     - Pads sized from the cell bench's Cin and the extracted feeds.
     - bragg bench
   * - R8
     - VDDL 1.08 V against VCC 3.6 V is in no corner, and the shifter has no state with VDDL down.
     - medium
     - Function rows at both ends of VDDL, an explicit pull-down in the shifter.
     - function bench at VDDL 1.08 and 1.32 V: within 0.001 dB at every corner, main_hi 10.36 dB or more
   * - R9
     - A large input coupling capacitor sets start-up and range settling.
     - low
     - 100 pF bench DC block, settling given as 5.3 x 100 ohm x C.
     - function bench start-up: 727 to 828 ns over the corners with 100 pF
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
     - main_hi_shifter met (11.45 dB at slow_cold, VCC 3.6 V, VDDL 1.08 V); headroom fails unless VCC's current confirms each state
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
     - Kept at 455 ohm. With the base resistor gone the high range's mu needs output loss, and damping at the cascode base lowered mu.
     - cell bench mu; substitutions in the design notes (mu 0.96 with 1.5 kohm); the planted fault that drops the shunt fails mu_cell
   * - F4
     - The constant-Q inductor ladder tilts from 1.10 L at 1 GHz to 0.905 L at 100 GHz.
     - low
     - None. The bragg bench states that it uses the 10 GHz inductance, and the sparam bench sees the whole tilt.
     - bragg bench printout
   * - F5
     - With ideal bias the high range was already short of bandwidth at slow_cold (33.5 GHz) and the low range had 0.15 dB of margin at slow_hot.
     - high
     - Closed by G1 to G3.
     - sparam bench on the extracted array: bw_hi 50.2 GHz or more, s21_lo 3.38 to 5.51 dB
   * - F6
     - The high range's gain follows VDDL through the switch's gate drive (0.6 dB from 1.08 to 1.32 V at tt with ideal bias).
     - medium
     - The switches' gate level (RNGS, 1.14 to 1.16 V) comes from a reference on VCC, and RNG only chooses.
     - main_hi at both ends of VDDL: identical within 0.001 dB at every corner
   * - G1
     - The terminations moved 17% each way over the corners, against the lines' image impedance, and the slow_hot edge fell to 21.9 GHz.
     - high
     - Short rppd terminations, no rsil share (any rsil share widened the mismatch), plain half sections at the ends.
     - sparam bench flat_hi_db and flat_lo_db: 1.41 and 0.93 dB at most on the extracted array
   * - G2
     - The range switch's Ron (17 to 21 ohm) was most of the high range's degeneration, so the high range spread 4.2 dB.
     - high
     - 150 um switch with R1 raised to 7.0 ohm, gate level from VCC.
     - s21_hi 10.39 to 13.51 dB; main_hi at both ends of VDDL
   * - G3
     - The 70 ohm base resistor halved cell 6's drive at 35 GHz.
     - high
     - Base resistor removed, low-range input held by the switched damping branch.
     - cell bench K and mu; sparam edge 50.2 GHz or more on the extracted array
   * - G4
     - The DC solution needed deck-level hints and failed in 4 of 30 mismatch samples.
     - high
     - Hints inside the bias and supply leaves and pocketwave, none inside pw_array, at the tt solution on nodes that do not follow RANGE, with the HBTs' thermal nodes included and the nodes that follow VCC written from the instance parameter vcc_op. Replica loop on the emitter, so a saturated replica has no second state. The replica's error amplifier sized for offset (one failing sample was a real 11 mV offset). A 1 Mohm pull-down on IREF. No bench carries a solver option.
     - 30 of 30 mismatch samples (11.38 to 12.45 dB high, 4.21 to 4.53 dB low); plain deck met at every corner; no run in the transient fallback
   * - G5
     - VCAS left the input HBT at zero collector-base voltage.
     - medium
     - VCAS servo on the replica's own middle node, 4% of the stack above the midpoint.
     - sparam bench Vce split: upper 0.86 to 1.00 V, lower 0.86 to 1.00 V
   * - G6
     - The VCAS amplifier rang with no measured margin, and the start-up waited 400 ns and overshot.
     - high
     - VCAS amplifier compensated and measured, ISUP filter cut, pass gate slewed, mirror kicks removed.
     - bias.pm_deg over three loops: 53.0 deg or more; start-up 747 to 847 ns; vce_max 1.45 V or less
   * - G7
     - The figures that already held were to be measured again after the rework.
     - low
     - None needed.
     - every row on the extracted array at every corner
   * - H1
     - Probes of nets inside the cells fail once the array is extracted.
     - high
     - M1 to M6 and E1 to E6 are ports of pw_array, labelled in its layout.
     - headroom and sparam benches on the extracted array
   * - H2
     - Hints on the cells' HBT thermal nodes are lost at extraction.
     - high
     - No hint names a node inside pw_array.
     - every bench on the extracted array, the mismatch run and the plain deck included (G4)
   * - H3
     - The VCAS offset was given three ways.
     - medium
     - The middle node sits slightly above the midpoint.
     - headroom bench: 1.45 V or less at VCC 3.6 V
   * - H4
     - rhigh moves the same way as rsil at the locked corner pairs.
     - medium
     - Terminations of short rppd alone.
     - sparam edge and flatness at every corner
   * - H5
     - A wider switch and a smaller base resistor together break the low range's stability.
     - high
     - The damping branch switched in for the low range only.
     - cell bench K, mu and lowest input real part in both ranges
   * - J1
     - With a 10 nF RFIN block the amplifier had not started 3 us after EN, and with 1 nF the VCC current overshot to 26.9 mA after EN and rang after a rising RANGE edge.
     - high
     - Open. A VBB driver holding the base taps was built and taken out, because the VDDL-first power-up then did not start (design notes, "The VBB driver was taken back out").
     - dcblock bench at 100 pF, 1 nF and 10 nF at every corner: with 10 nF start-up 5.40 us and +52% at tt, not settled 6 us after a rising RANGE edge; rows pending. bias_pm 53.1 deg or more with 100 pF and 76.2 deg or more with 10 nF
   * - J2
     - The gain peaked 1.4 dB at 200 MHz and fell 3 dB at 50 MHz, with S22 near 0 dB below 200 MHz.
     - medium
     - 15.6 pF output capacitor as the last section's shunt, a 17.6 pF termination return fed through 14 ohm, cell shunts at the same 780 ps time constant, and the collector feed tried as a current source (not kept, it did not start).
     - sparam bench's low-band sweep with 1 uF bench blocks: lower edge 25.5 MHz or less, peak 3.0 to 4.9 dB from VBB's impedance (pending)
   * - J3
     - The damping PMOS's well junction loaded every base tap and was in no simulation.
     - medium
     - The damping switch is an NMOS at the ground end of the branch, driven by the inverse range level RNGSN from pw_rngs, so a tap holds only the HBT base, metal and a capacitor plate.
     - bragg bench on the redrawn extracted array, 4.83 fF a base landing, Bragg frequencies 62.4 GHz or more; cell bench K, mu and input real part in both ranges
   * - J4
     - The sparam bench found no DC point at the crossing fast_hot_low.
     - medium
     - Open. It solved with the VBB driver, which was taken out.
     - ``make crossings`` was not run again on this design
   * - J5
     - The largest S22 from 2 to 35 GHz was -10.4 dB at fast_cold, and no row held it.
     - medium
     - Project rows s22_hi and s22_lo, and the output capacitor's lower plate as the last section's shunt.
     - sparam bench, s22 rows at every corner: -11.0 dB or less
   * - J6
     - The layout script's size parameters work only at their drawn values.
     - medium
     - Open: belongs to the eight-cell variant.
     - none yet
   * - J7
     - The model's band shape and low corner differ from the transistors.
     - medium
     - Open: belongs to the eight-cell variant's model work.
     - none yet
   * - J8
     - The schematic view of the array had no low-range DC solution at slow_hot.
     - medium
     - Open. Hints on the cells' thermal nodes solved it in the VBB driver's tree, which was taken out.
     - schematic bench (each range from a fresh ngspice on the schematic view): solves at tt, slow_cold and fast_cold, fails at slow_hot (pending)
   * - K1
     - After a RANGE edge a 10 nF block holds RFIN, so the taps stand about 41 mV off their level for about 1 us even with an ideal VBB source.
     - high
     - Open, with J1.
     - dcblock bench, RANGE edges: 143 to 192% overshoot with 10 nF (pending)
   * - K2
     - A 34 pF output capacitor would cost S22 and the locked bandwidth at slow_hot.
     - high
     - 15.6 pF, its lower plate (89 fF, an estimate until it is drawn) in place of the last section's pad, and a 17.6 pF termination return.
     - sparam bench: bw_hi 49.8 GHz or more, S22 -11.0 dB or less
   * - K3
     - A 300 pF VBB bypass in the old loop would land on the replica loop's crossover.
     - medium
     - Open. A 300 pF MOS bypass on the driven VBB took the peak to 0.5 dB but cost the plain deck's DC solution at tt, and was not kept.
     - bias bench with 100 pF and 10 nF blocks
   * - K4
     - The eight-cell variant's Vce row was judged below its rated output.
     - high
     - Open: belongs to the eight-cell variant.
     - none yet
   * - K5
     - Passives drawn inside the listed line leaves would never be simulated extracted.
     - high
     - Open: belongs to the drawing of the RF core.
     - none yet
   * - L1
     - After EN low or a VDDL dip, the range reference stayed off for tens of microseconds.
     - high
     - An inverter on RUN empties the core's gate line while RUN is low.
     - restart bench: 10.38 dB high, 3.39 to 5.55 dB low
   * - L2
     - With VDDL and EN high while VCC rises to 3.6 V, a cascode HBT exceeds the 1.5 V Vce limit.
     - high
     - None in the circuit: raise EN after VCC (datasheet, Power-up order).
     - no bench runs this order
