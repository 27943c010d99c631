# quotabias-lna

quotabias-lna is a 2.15 GHz current-reuse low-noise amplifier on SKY130, delivered as a hard macro with a 4-bit bias trim and the tester procedure that sets it. An inductively degenerated common source (M1) and a second common source stacked on it (M2) share one current through the spiral Ld. A source follower drives the on-chip mixer and the 50 ohm test port. A cascoded NMOS mirror fed from IREF sets the stack current, and a binary-weighted DAC on TRIM3 to TRIM0 trims it so that the tester can set each part to 13 dB.

```
 board/package         | macro lna (coils lumped)            | drawn core lna_core
 50 ohm - Lg - pad ---- RFIN ---- ESD diodes to VDD and VSS - Cin --+-- M1 gate <- Rb1 <- VB1
                                                                    M1 source - LS - Ls1 bondwire - gnd
                        Ld (Q 8) between D1 and S2            D1 (M1 drain), R1 from D1 to S2
                        D1 - M2 gate resistance - D1_CC       D1_CC - Cc - M2 gate <- Rb2 <- VB2
                                                              S2 (M2 source) - Cb - VSS
                        Lo (Q 8) from D2 to VDD               D2 (M2 drain), R2 from D2 to VDD
                        D2 - M3 gate resistance - D2_RG       D2_RG - Rg - M3 gate
                                                              M3 source = MIX (200 fF) - Cout - RFOUT - 50 ohm
                                                              M4 sink under MIX (2.5 mA)
 IREF (50 uA) ----------------------------------------------- lna_bias: mirror, tracking DAC, replicas -> VB1, VB2, VBF
 TRIM3..TRIM0 (CMOS) ---------------------------------------- DAC switches, open pins read code 4
 VDD - bondwire ------------------------------------------------ Cdec and its damping branch, RC-triggered ESD clamp
 VSS - at most 0.5 nH to board ground
```

## Results

From `signoff run signoff/lna.toml`, which simulates every row on the extracted core (C only, drawn by layout/lna_core.tcl) with the coils, the bondwires and the drawn gate and wiring resistance of circuit/lna.sp attached. The drawn core passes DRC, LVS and its own row s21_core in `signoff run signoff/lna_core.toml`. The two model rows come from the Verilog-A model in model/lna.va, fitted at each corner to the extracted core by the model testbench. `make datasheet` writes doc/datasheet.md from the last sign-off run and the recorded runs. The committed datasheet still shows the four-corner cut, before the trim range, the gate resistance, the antenna diodes and the present R2, Cc and sum mirror of this cut, because the recorded runs that it reads (trim, sweep, curves, crossings, TRIM levels, overload) were not yet taken again at five corners. It does not show the input ESD either, and the curve plots in doc/plots (S-parameters, noise, compression, trim sweep, IM3) come from the same recorded runs. Only doc/plots/layout.png shows this cut's drawing. The ESD's capacitance at RFIN is given below and in doc/design.md (Input ESD) until the datasheet is generated again.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| S21 at 2.15 GHz after trim | at least 11 dB | 13.04 dB | ff_cold | extracted | met |
| Noise figure over 2.1 to 2.2 GHz after trim | at most 4 dB | 3.25 dB | ss_hot | extracted | met |
| The same at the hot res-high crossings (project's configuration) | at most 4 dB | 3.88 dB | ss_hot_high | extracted | met |
| S11 over 2.1 to 2.2 GHz after trim | at most -7 dB | -11.62 dB | ss_cold | extracted | met |
| Input P1dB at 2.15 GHz after trim | at least -25 dBm | -24.45 dBm | ss_cold | extracted | met |
| Supply power at the trimmed code | at most 15 mW | 10.41 mW | tt | extracted | met |
| Least K from 0.1 to 20 GHz | at least 1 | 1.160 | ss_hot | extracted | met |
| Largest abs(Delta) from 0.1 to 20 GHz | at most 1 | 0.984 | ff_cold | extracted | met |
| Supply current overshoot after a 10 % IREF step | at most 10 % | 0.19 % | ff_cold | extracted | met |
| Tone gain after trim, typical | at least 11 dB | 13.26 dB | tt | extracted | met |
| Tone gain after trim | at least 11 dB | 13.00 dB | ff_cold | extracted | met |
| Distance of the trimmed gain from 13 dB | at most 1 dB | 0.26 dB | tt | extracted | met |
| The same over 10 mismatch samples at each corner | at most 1 dB | 0.51 dB | ss_cold | extracted | met |
| Spread of S21 after trim | at most 2 dB | 0.26 dB | | extracted | met |
| Spread of S21 before trim | printed | 4.03 dB | | extracted | |
| Noise figure at typical (stretch) | at most 3 dB | 3.08 dB | tt | extracted | missed |
| S11 at typical (stretch) | at most -10 dB | -13.03 dB | tt | extracted | met |
| Model S21 against the transistors | at most 0.5 dB | 0.0011 dB | ff_cold | model | met |
| Input IP3, two tones of -30 dBm | at least -16 dBm | -15.06 dBm | ss_cold | model | met |
| Die VDD in a 2 kV discharge into VDD (project's row) | at most 3.96 V | 2.12 V | ss_hot_caplow | extracted | met |

Every row runs at five corners: tt, ss_hot, ss_cold, ff_cold and ss_hot_caplow (ss, 1.62 V, 85 C, res and cap low), with 10 mismatch samples of the tester at each. The hot parts with res high trim to the least current at 85 C and so to the worst NF, so signoff/lna_crossings.toml holds the nf row at ss_hot_high and ff_hot_high (ss and ff, 1.62 V, 85 C, res and cap high), where it reads 3.88 and 3.74 dB (doc/design.md, Noise at the hot res-high parts). To meet it, R2 is 102 ohm, Cc 0.32 pF and the sum mirror 96:36, so that 13 dB takes more stack current at every corner. In the sign-off run the tester lands tt on code 4, ss_hot on 7, ss_cold on 2, ff_cold on 2 and ss_hot_caplow on 12, and the mismatch samples on codes 1 to 14, so every corner has a code to spare at both ends. The tester sets the code at the supply and temperature at which the part will run. Every figure after trim holds for that code under those conditions. A code set at other conditions and held is not covered, because the gain at a fixed code moves with temperature and supply (doc/design.md, What moves the gain). The gate resistance of M1, M2 and M3 is in every row as kit poly and contact resistors that follow the res corner, and the drawn core passes the project's own antenna check (`make antenna`).

The project's own rows (open pins, the VSS bondwire, K and abs(S11) from 10 to 100 MHz) are met too. On this cut the S21 search lands the three crossings of runs/crossings.toml on codes 1 (ff_cold_high) to 12 (ff_hot_low), with NF of 3.01 dB at most and S11 of -10.75 dB at most (`signoff sim runs/crossings.toml noise sparam sweep`, extracted). Their P1dB and K, the tester at the crossings, the recorded code sweep and the curves were not run again on this cut.

The input ESD (circuit/lna_esd.sp, drawn in the core) puts eight pd2nw stripes from RFIN to VDD and four pw2nd stripes from VSS to RFIN, 5 x 5 um diodes on LS, IREF and the TRIM pins, and an RC-triggered clamp of 3200 um from VDD to VSS with a trigger constant of 0.54 us. The supported VDD ramp is 5.5 us or slower. Its diodes put 56 to 77 fF on RFIN over the corners, 20 % less than the kit's least ESD pad at the same bias (runs/esd.csv, schematic), and the drawing adds 58 fF of metal there. The fixture's pad capacitance is the bond pad alone (40 fF), and Lg is 6.8 nH. In a 2 kV human-body discharge into RFIN, M1's gate oxide sees at most 3.26 V on the schematic and 3.59 V with the drawn rails' 0.3 ohm added by hand, against a bound of 3.96 V, twice the highest supply (ss_cold, positive; 2.43 V negative). These are estimates, because compact models do not hold at these currents (doc/design.md, Input ESD). RFOUT has no diodes.

The model's IIP3 is within 0.02 dB of the transistors' own two-tone run at every corner, and its IM3 is compressive at each. IIP3 and P1dB are lowest at ss_cold, 0.94 and 0.55 dB inside their rows, the cost of the low R2 and the large Cc that hold the NF at the hot parts. The three planted circuit faults are caught: the Ld capacitance typed in pF by row s21, the follower sink drawn with 12 units for 25 by row iip3 while S21 still meets its row, and the clamp trigger's capacitor tied to VDD by row esd_supply (13.6 V against 3.96 V). With the present sizes the follower-sink fault reads -19.29 dBm of IIP3 at ss_cold against the -16 dBm row.

The IP has no on-chip logic. The trim bits are pins that the tester procedure drives, so there is no RTL, no Icarus reset test and no OpenROAD flow.

`signoff run signoff/lna_core.toml` ends in SIGNOFF PASS (DRC, LVS, s21_core and both layout faults). `signoff run signoff/lna.toml` ends in SIGNOFF PASS (19 of 19 rows, 3 of 3 faults), and `signoff run signoff/lna_crossings.toml` in SIGNOFF PASS (its nf row). signoff/pending is empty. A clean-clone `.ci/run` with an empty HOME took 35.4 minutes on 8 cores and 158 CPU-minutes (user plus sys), far above the 80 CPU-minutes that leave room for the second band. Of the wall time, the rows of signoff/lna.toml took 1013 s and its three faults 775 s, most of that the follower-sink fault's model testbench at five corners. The clamp's 400 fingers are 400 of the 1043 transistors of the extracted core, which every transistor run solves. The sign-off's p1db deck at tt, rerun by hand with ngspice on the cut before, took 197 CPU-seconds as it is and 120 with the clamp's 400 devices taken out of the extracted netlist, so fewer and wider clamp fingers are the first cut to make. Design notes are in doc/design.md, the datasheet in doc/datasheet.md, the review in doc/design_review.rst and the failures met in doc/failures.md.

## Set-up and use

The project needs the `signoff` command, which judges every row at every corner. Only a last line of SIGNOFF PASS is signed off. It also needs ngspice, OpenVAF (which compiles the Verilog-A model), Magic, Netgen and KLayout, the SKY130 kit under $PDK_ROOT, and Python 3.11 with the packages in requirements.txt, which the make targets install.

On a fresh machine, one command runs the main job and one passes the tests:

```
make signoff      # draws the core, then signs off lna_core, the whole amplifier and its crossings
make test         # the measurement tests, as .ci/run calls them
```

Other targets record runs outside CI: `make trim` (the tester at every corner, runs/trim.csv), `make sweep` (S21 and supply current over all codes), `make curves` (S21, S11 and NF from 1.5 to 3 GHz after trim), `make crossings`, `make esd` (the HBM discharge, the ESD capacitance and leakage on the schematic, runs/esd.csv), `make runs` (all of them), `make model` (the model's fit at every corner, runs/model_fit.csv), `make model_wide` (the model against the transistors from 0.1 to 20 GHz, NF from 1.5 to 3 GHz and two tones from -40 to -20 dBm, runs/model_wide.csv), `make layout` (the drawn core into build/layout), `make layout_plot`, `make plots` and `make datasheet`.

## Layout of the project

| Folder | Holds |
|---|---|
| circuit/ | one hand-written subcircuit a block |
| benches/ | the fixture, the ngspice testbenches and the trim search fragment |
| quotabias/ | S-parameter, noise, compression and two-tone measurements, the trim search, the tester, the model fit and the datasheet generator |
| model/ | the Verilog-A model and its subcircuit wrapper |
| tests/ | known-answer tests, with their decks in tests/cases/ |
| layout/ | the Magic script that draws lna_core, and its plot script |
| signoff/ | the three configurations (the core, the whole amplifier and its hot res-high crossings), the locked limits and the pending list |
| tests/faults/ | the planted faults, patches applied to a copy |
| runs/ | recorded runs outside CI, each with the command that made it |
| doc/ | design notes, datasheet, review, failures and plots |
