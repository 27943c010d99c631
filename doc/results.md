# Results

Made by `make datasheet` from spec/values.csv and spec/table.md of `signoff run signoff/lna.toml`. Every figure comes from the schematic with estimated wire loads.

| Figure | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 2.15 GHz after trim | dB | 13.27 | 13.05 | 12.69 | 13.38 |
| S11 over 2.1 to 2.2 GHz, largest | dB | -10.83 | -12.67 | -8.497 | -9.344 |
| NF over 2.1 to 2.2 GHz, largest | dB | 3.399 | 3.77 | 3.275 | 2.824 |
| Input P1dB at 2.15 GHz | dBm | -23.62 | -22.96 | -24.36 | -24.15 |
| Tone gain after trim | dB | 13.24 | 13.02 | 12.65 | 13.34 |
| Distance from 13 dB | dB | 0.2373 | 0.0183 | 0.3548 | 0.3421 |
| Least K, 0.1 to 20 GHz |  | 1.08 | 1.077 | 1.081 | 1.083 |
| Largest abs(Delta), 0.1 to 20 GHz |  | 0.9771 | 0.9679 | 0.9731 | 0.9846 |
| S21 before trim (code 4) | dB | 13.27 | 9.586 | 16.16 | 16.56 |
| Supply power | mW | 7.657 |  |  |  |
| Open pins against code 4 | dB | 0.0002296 | 0.0003805 | 0.0003683 | 0.0009771 |
| S21 shift from the VSS bondwire | dB | 0.8165 | 0.5628 | 0.8755 | 1.204 |

Over 10 mismatch samples at tt the trimmed gain lies within 0.339 dB of 13 dB.

## Rows as the signoff run prints them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.15 GHz after trim | at least 11 | 12.692 | dB | ss_cold | 12.692 | 13.38 | met on the schematic |
| Noise figure over 2.1 to 2.2 GHz after trim, 50 ohm source | at most 4 | 3.7704 | dB | ss_hot | 2.824 | 3.7704 | met on the schematic |
| S11 over 2.1 to 2.2 GHz after trim | at most -7 | -8.4969 | dB | ss_cold | -12.668 | -8.4969 | met on the schematic |
| Input P1dB at 2.15 GHz after trim, eight 20 ns power steps | at least -25 | -24.355 | dBm | ss_cold | -24.355 | -22.956 | met on the schematic |
| Supply power at the trimmed code | at most 15 | 7.6571 | mW | tt | 7.6571 | 7.6571 | met on the schematic |
| Noise figure over 2.1 to 2.2 GHz at typical (stretch) | at most 3 | 3.3993 | dB | tt | 3.3993 | 3.3993 | missed on the schematic (stretch) |
| S11 over 2.1 to 2.2 GHz at typical (stretch) | at most -10 | -10.828 | dB | tt | -10.828 | -10.828 | met on the schematic (stretch) |
| Least Rollett factor K from 0.1 to 20 GHz | at least 1 | 1.0771 |  | ss_hot | 1.0771 | 1.0826 | met on the schematic |
| Largest \|Delta\| from 0.1 to 20 GHz | at most 1 | 0.9846 |  | ff_cold | 0.96795 | 0.9846 | met on the schematic |
| Tone gain at 2.15 GHz after trim, typical | at least 11 | 13.237 | dB | tt | 13.237 | 13.237 | met on the schematic |
| Tone gain at 2.15 GHz after trim | at least 11 | 12.645 | dB | ss_cold | 12.645 | 13.342 | met on the schematic |
| Distance \|gain - 13 dB\| of the trimmed tone gain | at most 1 | 0.3548 | dB | ss_cold | 0.0183 | 0.3548 | met on the schematic |
| Distance from the 13 dB target over mismatch samples | at most 1 | 0.3386 | dB | tt sample 4 | 0.0167 | 0.3386 | met on the schematic |
| Trim code chosen at ss_hot (printed for the code check) | no limit | 11 |  | ss_hot | 11 | 11 | measured on the schematic (stretch) |
| Trim code chosen at ff_cold (printed for the code check) | no limit | 0 |  | ff_cold | 0 | 0 | measured on the schematic (stretch) |
| S21 after trim at tt (spread input) | no limit | 13.274 |  | tt | 13.274 | 13.274 | measured on the schematic (stretch) |
| S21 after trim at ss_hot (spread input) | no limit | 13.052 |  | ss_hot | 13.052 | 13.052 | measured on the schematic (stretch) |
| S21 after trim at ss_cold (spread input) | no limit | 12.692 |  | ss_cold | 12.692 | 12.692 | measured on the schematic (stretch) |
| S21 after trim at ff_cold (spread input) | no limit | 13.38 |  | ff_cold | 13.38 | 13.38 | measured on the schematic (stretch) |
| S21 before trim at tt (spread input) | no limit | 13.274 |  | tt | 13.274 | 13.274 | measured on the schematic (stretch) |
| S21 before trim at ss_hot (spread input) | no limit | 9.5858 |  | ss_hot | 9.5858 | 9.5858 | measured on the schematic (stretch) |
| S21 before trim at ss_cold (spread input) | no limit | 16.161 |  | ss_cold | 16.161 | 16.161 | measured on the schematic (stretch) |
| S21 before trim at ff_cold (spread input) | no limit | 16.561 |  | ff_cold | 16.561 | 16.561 | measured on the schematic (stretch) |
| Model S21 at 2.15 GHz against the transistors | at most 0.5 |  | dB |  |  |  | not measured |
| Input IP3, tones of -30 dBm at 2.15 and 2.155 GHz, model | at least -16 |  | dBm |  |  |  | not measured |
| S21 at 2.15 GHz with the TRIM pins open, less S21 with the typical code driven | at most 0.1 | 0.00097711 | dB | ff_cold | 0.00022965 | 0.00097711 | met on the schematic |
| S21 shift at 2.15 GHz from the 0.5 nH VSS bondwire, typical code, at most one 1.5 dB trim step | at most 1.5 | 1.2039 | dB | ff_cold | 0.56283 | 1.2039 | met on the schematic |
