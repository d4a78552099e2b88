# Crossings

The locked corners pair slow devices with wcs passives and fast devices with bcs passives, at fixed supplies. We also run the crossings that the specification's ranges allow, once and outside CI, with `make crossings`. It uses signoff/crossings/pocketwave.toml, which adds these corners to the project's configuration, and runs each bench with the extracted array at the new corners only. Logs go to build/crossings.

| Corner | Process | HBT, rppd, rsil, cmim | Temperature | VCC | VDDL |
|---|---|---|---|---|---|
| fast_hot | ff | bcs | 85 C | 3.6 V | 1.32 V |
| fast_hot_low | ff | bcs | 85 C | 3.0 V | 1.08 V |
| slow_devices_fast_passives | ss | HBT wcs, passives bcs | 27 C | 3.3 V | 1.2 V |
| fast_devices_slow_passives | ff | HBT bcs, passives wcs | 27 C | 3.3 V | 1.2 V |
| sf_cold | sf | typical | -20 C | 3.6 V | 1.08 V |
| fs_cold | fs | typical | -20 C | 3.6 V | 1.08 V |

## Results

All figures come from one run of `make crossings` on commit c844dba (the design of the signoff run in the datasheet).

| Corner | Bench | Figures |
|---|---|---|
| fast_hot | sparam | S21 12.18 dB high, 5.05 dB low, edges 66.0 and 71.0 GHz, S11 -20.7 dB or less, flatness 1.53 and 0.68 dB, K 29.0, mu 1.275 |
| fast_hot | headroom | largest Vce 1.28 V at VCC 3.6 V over every state |
| fast_hot | function | gain 12.09 dB high range, 5.03 dB low range, 76.7 mW, start-up 844 ns, the same at VDDL 1.08 and 1.32 V |
| fast_hot_low | sparam | no DC operating point: the run stopped in ngspice's transient fallback |
| fast_hot_low | function | gain 12.01 dB high range, 5.00 dB low range, 62.7 mW, start-up 853 ns |
| slow_devices_fast_passives | sparam | S21 11.33 dB high, 4.48 dB low, edges 57.9 and 68.9 GHz, S11 -20.2 dB or less, flatness 1.25 and 0.99 dB, K 26.3, mu 1.274 |
| fast_devices_slow_passives | sparam | S21 12.58 dB high, 4.29 dB low, edges 60.1 and 64.8 GHz, S11 -17.1 dB or less, flatness 0.77 and 0.95 dB, K 32.2, mu 1.210 |
| sf_cold | function | gain 12.45 dB high range, 4.61 dB low range, start-up 773 ns |
| fs_cold | function | gain 12.48 dB high range, 4.58 dB low range, start-up 813 ns |

Every figure that was measured meets its row. The level shifter flips at VDDL 1.08 V against VCC 3.6 V in both MOS skews. The high range's flatness at fast_hot (1.53 dB) is just over the 1.5 dB that we aim for, which no row holds.

## Failures

The sparam bench finds no DC operating point at fast_hot_low (fast devices, bcs, 85 C, VCC 3.0 V). The first Newton step sends the HBTs' thermal nodes to NaN, and dynamic gmin stepping, true gmin stepping, source stepping and the transient fallback all fail, with singular matrices in the replica's emitter string. The hints hold the tt solution, and this crossing is the furthest from it in temperature and process at once. A copy with the hints on VBB, the cells' bases and the replica's base lowered by 0.1 V failed the same way, so the cause is not diagnosed yet. The function bench at the same crossing starts from a power-up transient and meets its rows (12.01 dB high range, 5.00 dB low range), so the amplifier itself works there. fast_hot, which failed the same way before the hints were completed, now solves.
