# quotabias-lna

quotabias-lna is a 2.15 GHz current-reuse low-noise amplifier on SKY130, delivered as a hard macro with a 4-bit bias trim and the tester procedure that sets it. An inductively degenerated common source (M1) and a second common source stacked on it (M2) share one current through the spiral Ld. A source follower drives the on-chip mixer and the 50 ohm test port. A cascoded NMOS mirror fed from IREF sets the stack current, and a binary-weighted DAC on TRIM3 to TRIM0 trims it so that the tester can set each part to 13 dB.

```
 board/package         | macro lna (coils lumped)            | drawn core lna_core
 50 ohm - Lg - pad ---- RFIN -------------------------------- Cin --+-- M1 gate <- Rb1 <- VB1
                                                                    M1 source - LS - Ls1 bondwire - gnd
                        Ld (Q 8) between D1 and S2            D1 (M1 drain) - Cc - M2 gate <- Rb2 <- VB2
                                                              S2 (M2 source) - Cb - VSS, R1 from D1 to S2
                        Lo (Q 8) from D2 to VDD               D2 (M2 drain) - Rg - M3 gate, R2 from D2 to VDD
                                                              M3 source = MIX (200 fF) - Cout - RFOUT - 50 ohm
                                                              M4 sink under MIX (2.5 mA)
 IREF (50 uA) ----------------------------------------------- lna_bias: mirror, DAC, replicas -> VB1, VB2, VBF
 TRIM3..TRIM0 (CMOS) ---------------------------------------- DAC switches, open pins read code 4
 VDD - bondwire ------------------------------------------------ Cdec and its damping branch
 VSS - at most 0.5 nH to board ground
```

## Results

From `signoff run signoff/lna.toml` (spec/table.md). Every figure comes from the schematic with estimated wire loads. Nothing is extracted yet, and the model is not built. The figures at each corner are in doc/results.md.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21 at 2.15 GHz after trim | at least 11 dB | 12.69 dB | ss_cold | met |
| Noise figure over 2.1 to 2.2 GHz after trim | at most 4 dB | 3.77 dB | ss_hot | met |
| S11 over 2.1 to 2.2 GHz after trim | at most -7 dB | -8.50 dB | ss_cold | met |
| Input P1dB at 2.15 GHz after trim | at least -25 dBm | -24.36 dBm | ss_cold | met |
| Supply power at the trimmed code | at most 15 mW | 7.66 mW | tt | met |
| Least K from 0.1 to 20 GHz | at least 1 | 1.077 | ss_hot | met |
| Largest abs(Delta) from 0.1 to 20 GHz | at most 1 | 0.985 | ff_cold | met |
| Tone gain after trim, typical | at least 11 dB | 13.24 dB | tt | met |
| Tone gain after trim | at least 11 dB | 12.65 dB | ss_cold | met |
| Distance of the trimmed gain from 13 dB | at most 1 dB | 0.35 dB | ss_cold | met |
| The same over 10 mismatch samples | at most 1 dB | 0.34 dB | tt | met |
| Spread of S21 after trim | at most 2 dB | 0.69 dB | | met |
| Spread of S21 before trim | printed | 6.98 dB | | |
| Noise figure at typical (stretch) | at most 3 dB | 3.40 dB | tt | missed |
| S11 at typical (stretch) | at most -10 dB | -10.83 dB | tt | met |
| Model S21 against the transistors | at most 0.5 dB | | | not built |
| Input IP3, model | at least -16 dBm | | | not built |

The run ends in SIGNOFF OPEN, because the model rows stand on signoff/pending with the layout and the planted faults. Design notes are in doc/design.md, the datasheet in doc/datasheet.md, the review in doc/design_review.rst and the failures met in doc/failures.md.

## Set-up and use

The project needs the `signoff` command, which judges every row at every corner. Only a last line of SIGNOFF PASS is signed off. It also needs ngspice and the SKY130 kit under $PDK_ROOT, and Python 3.11 with the packages in requirements.txt, which the make targets install.

On a fresh machine, one command runs the main job and one passes the tests:

```
make signoff      # the whole sign-off run
make test         # the measurement tests, as .ci/run calls them
```

Other targets record runs outside CI: `make trim` (the tester at every corner, runs/trim.csv), `make sweep` (S21 over all codes), `make crossings`, `make runs` (all of them), `make plots` and `make datasheet`.

## Layout of the project

| Folder | Holds |
|---|---|
| circuit/ | one hand-written subcircuit a block |
| benches/ | the fixture, the ngspice testbenches and the trim search fragment |
| quotabias/ | S-parameter, noise and compression measurements, the trim search and the tester |
| tests/ | known-answer tests, with their decks in tests/cases/ |
| signoff/ | the configuration, the locked limits and the pending list |
| runs/ | recorded runs outside CI, each with the command that made it |
| doc/ | design notes, datasheet, review, failures and plots |
