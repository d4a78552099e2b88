# pocketwave

pocketwave is a six-cell traveling-wave driver amplifier in IHP SG13G2, a hard IP block for an optical-link transceiver. It gives 9 dB of flat gain to 35 GHz in its high range and 3 to 6 dB in its low range. Cascode npn13G2 cells sit DC-coupled between two lumped 50 ohm artificial lines of 230 pH and about 90 fF per section, and each cell's base sits directly under its base-line landing (the near-zero base feed), so the feed adds only a few femtofarads to the section.

```
 RFIN --L/2--+---L---+---L--- ... ---+--L/2-- Rterm -- VBB <-- pw_bias (replica loop, VCAS, RNGS, ISUP)
             |       |               |                              |            |
            cell1   cell2    ...    cell6      pw_array of pw_cell  |  VCAS, RNGS to the cells
             |       |               |                              |  ISUP
 VCS --Rterm-+---L---+---L--- ... ---+--L/2-- Cout -- RFOUT         v
  ^                                                              pw_csup (pass device, line clamp)
  +-- pw_csup senses the line at C1                                 
 EN, RANGE -- pw_pinbuf (VDDL) -- pw_lshift (VCC) -- ENH to pw_bias and pw_csup
```

The bias generator (pw_bias) mirrors IREF into a replica of one cell at a quarter of its current and closes a loop through an hv NMOS follower onto VBB, so each cell carries 3 mA in both ranges. It also sets VCAS between the line and the emitters, slows RANGE into RNGS, and sources 50 uA (ISUP) into the collector supply. The collector supply (pw_csup) is an hv PMOS pass device from VCC to VCS that is fully on at low VCC and clamps the line's DC level to a ceiling made from ISUP in rppd at high VCC. When EN falls, the collector supply turns off and crowbars VCS at once, and the cells stay on for a short delay so they discharge the line. When EN rises, the replica loop is held off until the collector line is up, so the cells never start against an empty line, and with IREF open they stay off.

## Pins

| Pin | Description |
|---|---|
| RFIN | 50 ohm input, DC-coupled to the base line at VBB. The source must be AC-coupled |
| RFOUT | 50 ohm output, AC-coupled on chip |
| EN | VDDL CMOS, high turns the amplifier on |
| RANGE | VDDL CMOS, high selects the high-gain range |
| IREF | 100 uA reference current into the pin |
| VCC | 3.0 to 3.6 V |
| VDDL | 1.08 to 1.32 V logic supply |
| GND | ground and substrate |

## Results

The figures come from one run of `signoff run signoff/pocketwave.toml` on the schematic (every corner, with estimated wire loads). Each names its bench.

| Figure | tt | Worst corner | Bench |
|---|---|---|---|
| S21 at 10 GHz, high range | 11.19 dB | 8.82 dB, slow_hot (missed) | sparam |
| S21 at 10 GHz, low range | 4.31 dB | 3.03 dB slow_hot, 5.30 dB fast_cold | sparam |
| Upper 3-dB edge, high range | 37.2 GHz | 21.9 GHz slow_hot, 32.3 GHz slow_cold (missed) | sparam |
| Upper 3-dB edge, low range | 61.5 GHz | 36.5 GHz, slow_hot | sparam |
| Largest S11, 2 to 35 GHz | -19.9 dB high, -19.2 dB low | -14.0 dB, fast_cold low range | sparam |
| Amplifier K and mu, lowest 1 to 100 GHz | 76.0 and 1.203 | 74.7 and 1.187 | sparam |
| Gain in the transient, high and low range | 11.15 and 4.30 dB | 8.79 dB high (missed) and 3.01 dB low, slow_hot | function |
| Supply power, high range | 68.1 mW | | function |
| Start-up from EN, within 2% of VCC current | 705 ns | 791 ns, slow_cold | function |
| Output P1dB, high range | +5.0 dBm | +4.4 dBm, slow_hot | compression |
| Input P1dB, low range | +1.7 dBm | +0.3 dBm, fast_cold | compression |
| Largest HBT Vce at VCC 3.6 V, every state | 1.39 V | 1.66 V, slow_hot (missed) | headroom |
| Lowest loop phase margin | 54.9 deg | 52.2 deg, fast_cold (supply loop) | bias |
| Noise figure at 10 GHz, high range | 5.18 dB | 5.72 dB, slow_hot | noise |
| Base-line Bragg frequency, high range | 68.3 GHz | 65.3 GHz, slow_hot | bragg |
| Cell K and mu, lowest 1 to 100 GHz | 2.32 and 1.030 | 2.00 (fast_cold) and 1.026 (slow_cold) | cell |
| Line inductor Q, 1 to 100 GHz | 14.71 to 15.26 | | inductor |

The mismatch run at tt gives 10.92 to 11.41 dB in the high range and 4.13 to 4.32 dB in the low range over the 26 of 30 samples whose DC operating point converges. The missed rows, the four samples and the parts not built yet (layout, model, faults, datasheet) are listed in signoff/pending with their figures and reasons.

## Use

    make          # netlists the xschem leaves into build/
    make test     # installs the Python packages, builds, runs pytest, signoff run and prints signoff/pending

`make sim` runs each bench at typical. The project needs the `signoff` command, which judges every bench against the specification's limits. Only SIGNOFF PASS is signed off.
