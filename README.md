# pocketwave

pocketwave is a six-cell traveling-wave driver amplifier in IHP SG13G2, a hard IP block for an optical-link transceiver. It gives 9 dB of flat gain to 35 GHz in its high range and 3 to 6 dB in its low range. Cascode npn13G2 cells sit DC-coupled between two lumped 50 ohm artificial lines of 230 pH and about 90 fF per section, and each cell's base sits directly under its base-line landing (the near-zero base feed), so the feed adds only a few femtofarads to the section.

```
 RFIN --L/2--+---L---+---L--- ... ---+--L/2-- Rterm -- VBB (pw_bias)
             |       |               |
            cell1   cell2    ...    cell6      pw_array of pw_cell
             |       |               |
 VCS --Rterm-+---L---+---L--- ... ---+--L/2-- Cout -- RFOUT
 (pw_csup)
 EN, RANGE -- pw_pinbuf (VDDL) -- pw_lshift (VCC) -- ENH to pw_bias and pw_csup
```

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

## Results at typical

The whole amplifier does not simulate yet, because the bias generator and the collector supply are not built. The figures below come from the block benches of `signoff run signoff/pocketwave.toml` (schematic, every corner).

| Figure | Value | Run |
|---|---|---|
| Cell K, lowest 1 to 100 GHz | 2.32 at tt, 2.00 worst (fast_cold) | cell bench |
| Cell mu, lowest 1 to 100 GHz | 1.030 at tt, 1.026 worst (slow_cold) | cell bench |
| Line inductor Q, 1 to 100 GHz | 14.71 to 15.26 | inductor bench, tt |

Every row that is not met yet is in signoff/pending, with its reason.

## Use

    make          # netlists the xschem leaves into build/
    make test     # installs the Python packages, builds, runs pytest, signoff run and prints signoff/pending

`make sim` runs each bench at typical. The project needs the `signoff` command, which judges every bench against the specification's limits. Only SIGNOFF PASS is signed off.
