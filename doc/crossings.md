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

All figures come from one run of `make crossings` on the design of this release.

| Corner | Bench | Figures |
|---|---|---|
| fast_hot | sparam | no DC operating point: the run stopped in ngspice's transient fallback |
| fast_hot | headroom | largest Vce 1.29 V at VCC 3.6 V over every state |
| fast_hot | function | gain 12.21 dB high range, 5.05 dB low range, 79.3 mW, start-up 809 ns, the same at VDDL 1.08 and 1.32 V |
| fast_hot_low | sparam | no DC operating point, as at fast_hot |
| fast_hot_low | function | gain 12.12 dB high range, 5.02 dB low range, 64.6 mW, start-up 824 ns |
| slow_devices_fast_passives | sparam | S21 11.40 dB high, 4.50 dB low, edges 58.3 and 68.9 GHz, S11 -20.2 dB or less, flatness 1.27 and 0.99 dB, K 26.0, mu 1.274 |
| fast_devices_slow_passives | sparam | S21 12.65 dB high, 4.31 dB low, edges 60.1 and 64.8 GHz, S11 -17.1 dB or less, flatness 0.77 and 0.95 dB, K 31.9, mu 1.210 |
| sf_cold | function | gain 12.51 dB high range, 4.62 dB low range, start-up 758 ns |
| fs_cold | function | gain 12.54 dB high range, 4.59 dB low range, start-up 796 ns |

Every figure that was measured meets its row. The level shifter flips at VDDL 1.08 V against VCC 3.6 V in both MOS skews.

## Failures

The sparam bench finds no DC operating point at fast_hot and fast_hot_low. This is the same weakness of the DC solve that keeps two mismatch samples and the plain deck at fast_cold open (design notes, The DC solution still steps gmin). The function bench at the same corners starts from a power-up transient and runs, and its gains (12.21 and 12.12 dB high range, 5.05 and 5.02 dB low range) lie inside the rows, so the amplifier itself works there. These two runs stay listed here until the DC solve is robust.
