# Results

Made by `make datasheet` from spec/values.csv and spec/table.md of `signoff run signoff/lna.toml`. Every figure comes from the transistors of the extracted core (C only, layout/lna_core.tcl), with the coils, bondwires and the gate and wiring resistance of circuit/lna.sp attached.

| Figure | Unit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 at 2.15 GHz after trim | dB | 12.9 | 12.85 | 12.91 | 12.96 |
| S11 over 2.1 to 2.2 GHz, largest | dB | -11.82 | -13.57 | -10.53 | -10.52 |
| NF over 2.1 to 2.2 GHz, largest | dB | 3.293 | 3.554 | 2.947 | 2.775 |
| Input P1dB at 2.15 GHz | dBm | -21.95 | -21.76 | -23.49 | -22.3 |
| Tone gain after trim | dB | 13.08 | 12.82 | 12.87 | 12.92 |
| Distance from 13 dB | dB | 0.0792 | 0.1836 | 0.1314 | 0.0791 |
| Least K, 0.1 to 20 GHz |  | 1.154 | 1.138 | 1.159 | 1.172 |
| Largest abs(Delta), 0.1 to 20 GHz |  | 0.9753 | 0.9661 | 0.9713 | 0.9827 |
| S21 before trim (code 8) | dB | 13.12 | 11.64 | 14.59 | 14.2 |
| Supply power | mW | 9.015 |  |  |  |
| Open pins against code 8 driven | dB | 0.002701 | 0.002979 | 0.003649 | 0.00219 |
| S21 shift from the VSS bondwire | dB | 0.7235 | 0.5754 | 0.716 | 0.912 |
| Least K, 10 to 100 MHz |  | 992.9 | 1500 | 1286 | 630.2 |
| Largest abs(S11), 10 to 100 MHz |  | 0.9981 | 0.9977 | 0.9982 | 0.9985 |
| Supply current overshoot after a 10 % IREF step | % | 0 | 0 | 0 | 0.2362 |

In 40 mismatch samples at the four corners the trimmed gain lies within 0.414 dB of 13 dB.

## Rows as the signoff run prints them

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.15 GHz after trim | at least 11 | 12.85 | dB | ss_hot | 12.85 | 12.957 | met |
| Noise figure over 2.1 to 2.2 GHz after trim, 50 ohm source | at most 4 | 3.554 | dB | ss_hot | 2.7748 | 3.554 | met |
| S11 over 2.1 to 2.2 GHz after trim | at most -7 | -10.517 | dB | ff_cold | -13.568 | -10.517 | met |
| Input P1dB at 2.15 GHz after trim, eight 20 ns power steps | at least -25 | -23.494 | dBm | ss_cold | -23.494 | -21.761 | met |
| Supply power at the trimmed code | at most 15 | 9.0155 | mW | tt | 9.0155 | 9.0155 | met |
| Noise figure over 2.1 to 2.2 GHz at typical (stretch) | at most 3 | 3.2934 | dB | tt | 3.2934 | 3.2934 | missed (stretch) |
| S11 over 2.1 to 2.2 GHz at typical (stretch) | at most -10 | -11.816 | dB | tt | -11.816 | -11.816 | met (stretch) |
| Least Rollett factor K from 0.1 to 20 GHz | at least 1 | 1.1381 |  | ss_hot | 1.1381 | 1.1722 | met |
| Largest \|Delta\| from 0.1 to 20 GHz | at most 1 | 0.98268 |  | ff_cold | 0.96613 | 0.98268 | met |
| Overshoot of the supply current after a 10 % step of IREF, worst of trim codes 0 and 15 | at most 10 | 0.23622 | % | ff_cold | 0 | 0.23622 | met |
| Tone gain at 2.15 GHz after trim, typical | at least 11 | 13.079 | dB | tt | 13.079 | 13.079 | met |
| Tone gain at 2.15 GHz after trim | at least 11 | 12.816 | dB | ss_hot | 12.816 | 13.079 | met |
| Distance \|gain - 13 dB\| of the trimmed tone gain | at most 1 | 0.1836 | dB | ss_hot | 0.0791 | 0.1836 | met |
| Distance from the 13 dB target over mismatch samples | at most 1 | 0.4145 | dB | ss_hot sample 7 | 0.0056 | 0.4145 | met |
| Trim code chosen at ss_hot (printed for the code check) | no limit | 15 |  | ss_hot | 15 | 15 | measured (stretch) |
| Trim code chosen at ff_cold (printed for the code check) | no limit | 3 |  | ff_cold | 3 | 3 | measured (stretch) |
| S21 after trim at tt (spread input) | no limit | 12.897 |  | tt | 12.897 | 12.897 | measured (stretch) |
| S21 after trim at ss_hot (spread input) | no limit | 12.85 |  | ss_hot | 12.85 | 12.85 | measured (stretch) |
| S21 after trim at ss_cold (spread input) | no limit | 12.914 |  | ss_cold | 12.914 | 12.914 | measured (stretch) |
| S21 after trim at ff_cold (spread input) | no limit | 12.957 |  | ff_cold | 12.957 | 12.957 | measured (stretch) |
| S21 before trim at tt (spread input) | no limit | 13.115 |  | tt | 13.115 | 13.115 | measured (stretch) |
| S21 before trim at ss_hot (spread input) | no limit | 11.64 |  | ss_hot | 11.64 | 11.64 | measured (stretch) |
| S21 before trim at ss_cold (spread input) | no limit | 14.588 |  | ss_cold | 14.588 | 14.588 | measured (stretch) |
| S21 before trim at ff_cold (spread input) | no limit | 14.197 |  | ff_cold | 14.197 | 14.197 | measured (stretch) |
| Model S21 at 2.15 GHz against the transistors | at most 0.5 |  | dB |  |  |  | not measured |
| Input IP3, tones of -30 dBm at 2.15 and 2.155 GHz, model | at least -16 |  | dBm |  |  |  | not measured |
| S21 at 2.15 GHz with the TRIM pins open, less S21 with the typical code driven | at most 0.1 | 0.0036486 | dB | ss_cold | 0.0021901 | 0.0036486 | met |
| Least Rollett factor K from 10 to 100 MHz at every code, where the bias loops cross over | at least 1 | 630.17 |  | ff_cold | 630.17 | 1499.8 | met |
| Largest \|S11\| from 10 to 100 MHz at every code, below 1 where the input has no negative resistance | at most 1 | 0.99846 |  | ff_cold | 0.99767 | 0.99846 | met |
| S21 shift at 2.15 GHz from the 0.5 nH VSS bondwire, typical code, at most one 1.5 dB trim step | at most 1.5 | 0.91203 | dB | ff_cold | 0.57542 | 0.91203 | met |
