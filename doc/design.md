# quotabias-lna design notes

quotabias-lna is a two-stage current-reuse LNA for 2.15 GHz. M1 (nfet_01v8_lvt, 64 fingers of 5 um) is an inductively degenerated common source with the bondwire Ls1 in its source and the board inductor Lg at its gate. M2 (32 fingers of 5 um) is stacked on M1 and takes the same current through the spiral Ld, with its source bypassed by Cb. The follower M3 drives the 200 fF mixer load and, through Cout, the 50 ohm test port. The bias block sets the stack current from IREF with a 4-bit DAC, so that the tester can set the gain to 13 dB at each part.

Every figure below comes from the schematic with estimated wire loads and the input loop resistance of the planned drawing. Nothing is extracted yet. The hand figures were worked first, and the simulated ones beside them come from `signoff sim runs/runs.toml oppoint --corner tt --at code=6` (runs/oppoint.csv and runs/noise_shares_tt.txt) at tt and the trimmed code 6, unless another run is named.

## Blocks

| Block | File | Holds |
|---|---|---|
| lna_gain | circuit/lna_gain.sp | M1, M2, Cin, Cex (gate-source MIM), Cc, Cb, the split gate feed Rb1a, Rb1b and Cfeed1, Rb2, the loaders R1 (D1 to S2) and R2 (D2 to VDD) |
| lna_follower | circuit/lna_follower.sp | M3, the 2.5 mA sink M4, the gate stopper Rg, Cout |
| lna_bias | circuit/lna_bias.sp | NMOS reference, fixed leg and DAC legs with their switches, PMOS sum mirror, M1 and M2 replicas, VB2 level, VBF replica, TRIM pulls, bias decoupling |
| lna_core | circuit/lna_core.sp | the three blocks, Cdec with its damping branch, wire-load estimates |
| lna | circuit/lna.sp | lna_core with Ld (10.35 nH) and Lo (11.5 nH), both Q 8, and the input loop resistance Rrfin, Rgate and Rls |
| coil | circuit/coil.sp | L with a shunt C for its self-resonance and a series R that gives Q at 2.15 GHz, kept at DC |

The fixture (benches/fixture.sp) holds Lg (8 nH, Q 40), the Ls1 bondwire (1.5 nH, Q 30), the VDD bondwire (1 nH, Q 30), the VSS bondwire (0.5 nH, Q 30), 100 fF of pad capacitance at RFIN, the 200 fF mixer load, IREF (50 uA with 1 Mohm across it), the TRIM drivers (CMOS levels through 1 kohm, with an optional 1 ns edge) and the two 50 ohm ports. The pad capacitance and the mixer load go to die VSS, not to board ground.

Every MIM has its bottom plate (second terminal, met3) on the lower-impedance node: Cin on RFIN, Cex on LS, Cc on D1, Cout on RFOUT, and Cb, Cfeed1 and Cdec on VSS. G1 and G2 are ports of lna_gain, so that their loads sit with the others in the wire-load section of lna_core.

| Node | Estimate | Made of |
|---|---|---|
| RFIN | 64 fF | pad strap, and the two Cin bottom plates at 17 fF a 30 x 30 um unit |
| G1 | 20 fF | M1 gate straps at both finger ends and the met4 route from Cin |
| G2 | 12 fF | M2 gate straps and the Cc top plate |
| LS | 21 fF | M1 source bus and the Cex bottom plate |
| D1 | 19 fF | M1 drain bus and the Cc bottom plate |
| RFOUT | 54 fF | output strap and the two Cout bottom plates |

## Input loop resistance

The kit's MOS models have no gate resistance, and the C-only extraction adds none. Three ideal noisy resistors in circuit/lna.sp stand for it, at the level above the core, so that they stay when the extracted core replaces the schematic. The sheet and contact values are the typical ones of the kit's libs.tech/combined/rescap/res_typical__cap_typical.spice (rp1, rcp1, rcl1, rcvia to rcvia4, rm4, rm5).

M1's gate fingers are contacted at both ends, which gives one twelfth of the end-to-end finger resistance. Each finger end has one licon (145.28 ohm) and one mcon (9.3 ohm):

R_gate = rp1 W / (12 L n) + (rcp1 + rcl1) / (2 n) = 48.2 x 5 / (12 x 0.15 x 64) + (145.28 + 9.3) / 128 = 2.09 + 1.21 = 3.3 ohm

| Resistor | Value | Planned geometry |
|---|---|---|
| Rgate | 3.3 ohm | 64 poly fingers of 5 x 0.15 um, both ends contacted, as above |
| Rrfin | 0.5 ohm | pad to Cin in met5 (20 x 20 um, 0.03 ohm), via4 and via3 arrays of 40 cuts (0.09 ohm), Cin to the gate straps in met4 (30 x 15 um, 0.09 ohm), via3, via2 and via1 arrays of 40 cuts to met1 (0.28 ohm) |
| Rls | 0.4 ohm | M1 source bus in met2, via1 to via4 arrays of 40 cuts (0.29 ohm), met5 to the LS pad (40 x 20 um, 0.06 ohm) |

Rgate belongs behind Cin and is lumped ahead of it, because the core ends at RFIN. The shunt loads at G1 are small against Cgs1 and Cex, so the position changes little. The layout must draw at least the cut counts and widths above. At the kit's high resistance corner the same geometry gives 4.4 ohm for the gate, about 0.05 dB more NF. At tt the three resistors make 2.4 % (Rgate) and under 0.5 % each (Rrfin, Rls) of the output noise.

## Operating point

| Quantity | Hand | Simulated |
|---|---|---|
| Stack current at code 6 | 0.85 + 6 x 0.133 = 1.65 mA | 1.74 mA |
| Follower current | 2.5 mA | 2.49 mA |
| Supply current | 1.65 + 2.5 + 0.3 = 4.45 mA | 4.54 mA (8.18 mW from `signoff sim signoff/lna.toml power --corner tt`) |
| VB1 (Vgs1) | 0.64 V | 0.645 V |
| D1 | the 0.5 V level of VB2 less the offset of M2 to its replica | 0.507 V |
| S2 | D1 + 1.74 mA x (R1 in parallel with Ld's 10.4 ohm) = 0.524 V | 0.524 V |
| VB2 | 0.5 V + Vgs2 = 1.2 V | 1.213 V |
| D2 | VDD less 1.74 mA x (R2 in parallel with Lo's 9.7 ohm) = 1.784 V | 1.782 V |
| MIX | D2 - Vgs3 = 0.95 V | 0.959 V |
| gm1, gm2, gm3 | 31, 28, 26 mS | 31.8, 27.8, 25.9 mS |

The stack current is 5 % above the DAC formula, for the reasons given under the wide-swing replica below. The trim absorbs it, because the tester sets the gain and not the current.

M1 sees 0.51 V of Vds against a Vdsat of 0.085 V, and M2 sees 1.26 V against 0.10 V.

### VB2 and the wide-swing replica
The plan stacked a diode-connected M2 replica on a diode-connected M1 replica, so that D1 would equal VB1. The first runs showed this cannot work at 1.62 V. VB2 then sits at Vgs1 + Vgs2, which the kit puts at 1.45 to 1.87 V over the corners and codes, and leaves no room for the PMOS above it (doc/failures.md). We therefore run M1's replica as a wide-swing mirror. Its gate is on the drain of its cascode (an M2 replica with gate VB2), and VB2 comes from its own branch: a fixed 50 uA through a diode-connected M2 replica on 9.9 kohm, so VB2 = 0.5 V + Vgs2. D1 then sits near 0.5 V, the M1 replica's drain tracks it, and the PMOS output that feeds the replica drives VB1 at about 0.65 V with plenty of room. About 1.5 % of the excess current comes from the 1 Mohm across the IREF source, and the rest from channel-length modulation in the PMOS sum mirror and the small difference between D1 and the replica's drain.

The VB2 level is not trimmed, so M2's Vgs at the extreme codes differs from the replica's by a few tens of mV. D1 moves from 0.62 V (ff_cold, code 0) to 0.35 V (ss_hot, code 15), where M1 still has 2.8 times its Vdsat of 0.125 V. VB2 is 1.32 V at ss_cold, so the PMOS above it keeps 0.30 V at 1.62 V. These extremes come from the oppoint testbench of the first cut, whose bias block is unchanged.

## Input match

The input is a series resonance of Lg + Ls1 with Cin and Ct = Cgs1 + Cex, and the Zin equation puts the real part gm1 Ls1 / Ct at the gate. With gm1 = 31.8 mS, Ls1 = 1.5 nH and Ct = 0.28 pF (Cgg1 206 fF and Cex 72 fF), that is about 170 ohm. The 164 fF of pad and RFIN load to die VSS and Lg form an L-section that brings it down to 50 ohm at the port, so the match is set at the pad and not at the gate. A 50 ohm real part at the gate is out of reach with that shunt capacitance, because the L-section can only step 50 ohm up.

We re-centred the input with the new loads by making Cex smaller (200 to 72 fF). This raises the gate voltage per source EMF, which lowers the noise of everything after M1, and moves the S11 minimum into the band. Lg and Ls1 stay at 8 and 1.5 nH. Cex of 32 fF gave 0.08 dB less NF at ss_hot, but K fell to 0.89 at the ff_cold_high crossing (doc/failures.md). A smaller Ls1 trades S11 for NF. In an earlier cut, Ls1 of 1.25 nH raised the gain, so ss_hot trimmed two codes lower and its NF did not improve (3.45 against 3.39 dB), while S11 at ff_cold rose to -7.7 dB. We kept 1.5 nH.

| Corner | S11 minimum | S11 at 2.1, 2.15, 2.2 GHz | S21 at 2.1 and 2.2 GHz |
|---|---|---|---|
| tt | -12.9 dB at 2.11 GHz | -12.9, -12.7, -12.1 dB | 13.42, 12.82 dB |
| ss_hot | -16.9 dB at 2.09 GHz | -16.9, -16.0, -14.6 dB | 13.27, 12.66 dB |
| ss_cold | -11.1 dB at 2.11 GHz | -11.1, -11.0, -10.6 dB | 13.23, 12.54 dB |
| ff_cold | -10.2 dB at 2.14 GHz | -10.1, -10.2, -10.0 dB | 13.03, 12.49 dB |

These are after trim, from the sparam testbench (`signoff sim signoff/lna.toml sparam --corner C`). S21 still falls by 0.6 dB across the band. It peaks near 1.9 GHz, below the S11 minimum, where the gate voltage of the L-section is largest. In a parameterised copy of the blocks at tt and code 5, stage 1 peaks at 2.14 GHz and stage 2 at 2.10 GHz.

## Tanks

Ld and Lo carry a shunt capacitance for their self-resonance, at 20.7 fF a nH. That is the ratio of the kit's largest planar spiral, sky130_fd_pr__ind_05_220 in libs.ref/sky130_fd_pr/spice (9.92 nH with 205 fF across its terminals), whose turn-to-turn capacitance grows with its winding length as its inductance does. The coil's series R is set so that the coil with its capacitance has exactly Q 8 at 2.15 GHz, R = omega L (1 - omega^2 L C) / Q.

At the old values, Ld of 14 nH (290 fF) and Lo of 22 nH (455 fF) would self-resonate at 2.5 and 1.6 GHz. We retuned both tanks on 2.15 GHz at tt with the coil capacitance counted, which gives Ld = 10.35 nH (214 fF) and Lo = 11.5 nH (238 fF), both self-resonant near 3.1 GHz. The coil capacitance is 40 % of the D1 tank's capacitance and 50 % of the D2 tank's, so the tanks move less with the cap corner than before.

## Gain split

| Stage | Simulated at 2.15 GHz, tt, code 6 |
|---|---|
| Gate voltage over port EMF | 1.08 |
| Stage 1, vd1 / vg1 | 3.05 |
| Stage 2, vd2 / vd1, with the Cc to Cgs2 divider | 1.36 |
| Follower into 50 ohm and 200 fF | 0.50 |
| S21 | 2 x 1.08 x 3.05 x 1.36 x 0.50 = 13.1 dB (13.14 dB simulated) |

Stage 1 takes most of the gain (R1 = 171 ohm), and Cc of 0.24 pF forms a divider with Cgs2, so that M2 sees less swing for a given D1 swing. R2 is 135 ohm.

### What moves the gain
S21 at code 4 against one corner variable at a time, from `python3 -m quotabias.record oppoint runs/gain_corners.toml runs/gain_corners.csv ...` (runs/gain_corners.csv, corners in runs/gain_corners.toml):

| Corner | S21 | Gate | Stage 1 | Stage 2 | Follower | gm1 |
|---|---|---|---|---|---|---|
| tt, 27 C | 12.08 dB | 1.115 | 2.85 | 1.26 | 0.503 | 27.7 mS |
| tt, -40 C | 13.55 dB | 1.087 | 3.04 | 1.37 | 0.527 | 32.4 mS |
| tt, 85 C | 10.87 dB | 1.139 | 2.70 | 1.18 | 0.483 | 24.4 mS |
| res high, cap high | 14.02 dB | 1.074 | 3.17 | 1.46 | 0.506 | 27.9 mS |
| res high, cap low | 12.95 dB | 1.111 | 3.13 | 1.29 | 0.498 | 27.9 mS |
| res low, cap high | 10.80 dB | 1.122 | 2.55 | 1.20 | 0.507 | 27.6 mS |
| res low, cap low | 9.67 dB | 1.152 | 2.52 | 1.05 | 0.498 | 27.6 mS |
| ss, 1.8 V | 11.88 dB | 1.118 | 2.81 | 1.26 | 0.495 | 27.2 mS |
| ff, 1.8 V | 12.30 dB | 1.114 | 2.89 | 1.26 | 0.510 | 28.6 mS |
| tt, 1.62 V | 11.79 dB | 1.117 | 2.83 | 1.24 | 0.497 | 27.3 mS |

- Temperature moves S21 by 2.7 dB from -40 to 85 C. The stack current is held, so this is gm per current of all three devices (gm1 from 32.4 to 24.4 mS), spread over stage 1, stage 2 and the follower. The poly loads have a positive temperature coefficient and take back a little of it.
- The res corner moves S21 by 3.3 dB from low to high, through R1 and R2 in stage 1 and stage 2, and through D1, which sits 0.13 V higher at res high because the VB2 level resistor sets it.
- The cap corner moves S21 by 1.1 dB, almost all in stage 2, where the MIM Cc divides with the MOS Cgs2.
- Process and supply at a fixed code move it by under 0.3 dB, since the replica tracks the process.

A gain less dependent on temperature and the res corner would come from a bias whose gm follows one poly resistor, so that gm R stays constant. That change belongs to the bias block.

## Noise split

The output noise shares at 2.15 GHz, tt, code 6, from runs/noise_shares_tt.txt:

| Source | Share | Added to F |
|---|---|---|
| Port resistor (the reference) | 49.0 % | |
| M2 | 16.5 % | 0.34 |
| M1 | 12.1 % | 0.25 |
| R1 | 4.7 % | 0.10 |
| M3 | 3.5 % | 0.07 |
| R2 | 3.4 % | 0.07 |
| Lg loss | 2.7 % | 0.06 |
| Rgate | 2.4 % | 0.05 |
| Rg | 1.7 % | 0.04 |
| M4 | 1.5 % | 0.03 |
| Rb1b | 0.6 % | 0.01 |

F is 1 / 0.490 = 2.04, or 3.10 dB at 2.15 GHz, and the band's largest is 3.18 dB (noise testbench, tt). Stage 2 and the follower (M2, R2, M3, M4, Rg) make 27 % of the output noise.

The worst corner is ss_hot at 3.48 dB (`signoff sim signoff/lna.toml noise --corner ss_hot`), with the input loop resistance and the new loads counted. Against the first cut's 3.77 dB without them, the NF came back through a larger gate voltage (Cex 72 fF), more stage-1 gain (R1 from 129 to 171 ohm) and less stage-2 drive through the Cc divider.

## P1dB

M1 and M2 carry the same current, and the stack compresses once either signal current nears it. The trimmed cold parts run at the lowest current, so the cold corners set P1dB. With code 1 at both cold corners, P1dB is -23.69 dBm at ss_cold and -22.48 dBm at ff_cold (`signoff sim signoff/lna.toml p1db --corner C`). At tt the p1db_fixed testbench gives -17.98 dBm at code 0 and -23.92 dBm at code 15 (runs/p1db_codes.csv). Its steps sit 6 dB above those of the p1db testbench, so that code 0 compresses inside them.

### Noise against P1dB
R1 and R2 set the trade between the stage-2 noise share and P1dB. We ran three variants of lna_gain.sp through the noise and p1db testbenches at the four corners (`signoff sim signoff/lna.toml noise p1db --corner tt,ss_hot,ss_cold,ff_cold` on copies with R1 and R2 changed). Every variant trims to the same codes:

| R1 | R2 | NF at ss_hot | P1dB at ss_cold | P1dB at ff_cold |
|---|---|---|---|---|
| 159 ohm | 141 ohm | 3.56 dB | -23.16 dBm | -21.89 dBm |
| 171 ohm | 135 ohm (chosen) | 3.48 dB | -23.69 dBm | -22.48 dBm |
| 183 ohm | 129 ohm | 3.41 dB | -24.13 dBm | -23.03 dBm |
| 195 ohm | 123 ohm | 3.35 dB | -24.48 dBm | -23.48 dBm |

Each 12 ohm moved from R2 to R1 buys about 0.07 dB of NF and costs about 0.45 dB of P1dB at ss_cold. We chose the second row, with 0.52 dB of NF margin to the specification's 4.0 dB and 0.31 dB of P1dB margin to -24 dBm.

## Overload

benches/overload.sp drives a 2.15 GHz tone through the 50 ohm source and Lg at a fixed code, from -20 to +10 dBm of available power in 2 dB steps of 20 ns, and prints the largest voltage across any two terminals of M1, M2 and M3 in each step. The absolute maximum input power is the highest step at which none passes 1.98 V. The runs are in runs/overload.csv (`python3 -m quotabias.record overload runs/runs.toml runs/overload.csv CORNER --at=fixed_code=N`).

| Corner | Code | Absolute maximum | M1, M2, M3 at that step | Die supply at that step |
|---|---|---|---|---|
| tt | 6 (trimmed) | 0 dBm | 1.69, 1.79, 1.07 V | 1.82 V |
| ss_hot | 14 (trimmed) | 0 dBm | 1.69, 1.64, 1.08 V | 1.64 V |
| ss_cold | 1 (trimmed) | 0 dBm | 1.71, 1.67, 1.14 V | 1.64 V |
| ff_cold | 1 (trimmed) | 0 dBm | 1.96, 1.89, 1.09 V | 2.01 V |
| tt | 15 | 0 dBm | 1.68, 1.83, 1.08 V | 1.82 V |
| ss_hot | 15 | 0 dBm | 1.70, 1.65, 1.08 V | 1.64 V |
| ss_cold | 15 | 0 dBm | 1.74, 1.74, 1.15 V | 1.64 V |
| ff_cold | 15 | -10 dBm | 1.27, 1.98, 1.03 V | 2.00 V |

At ff_cold and code 1, M1 passes 1.98 V first, with 2.32 V at +2 dBm. In a pair-by-pair printout of an earlier cut at that corner, this was gate to drain, with G1 swinging 0.5 V below ground while D1 rang up to 1.6 V. At ff_cold and code 15, M2 already has 1.75 V of Vds at small signal, because the supply is 1.98 V and D1 sits low at the highest current, so D2 swinging above VDD through Lo soon passes 1.98 V. The 2 dB steps set the resolution of these figures. The die supply passes 1.98 V at ff_cold at every power, from the bondwire ringing on the 1.98 V supply itself. Diode-connected clamps at D2, G1 and D1 did not raise the limit (doc/failures.md). Less DC Vds on M2 (Lo and R2 fed from a dropped and decoupled supply node) would help code 15 at ff_cold and needs a new core port.

## Trim

| Corner | Code | Tone gain | S21 before trim (code 4) |
|---|---|---|---|
| tt | 6 | 13.10 dB | 12.08 dB |
| ss_hot | 14 | 12.95 dB | 8.97 dB |
| ss_cold | 1 | 12.86 dB | 15.04 dB |
| ff_cold | 1 | 12.75 dB | 14.76 dB |

These come from `make trim` (runs/trim.csv), and the untrimmed S21 from the sparam testbench. S21 over all 16 codes at each corner is in runs/code_sweep.csv (`python3 -m quotabias.record sweep runs/runs.toml runs/code_sweep.csv tt ss_hot ss_cold ff_cold`). The spread of S21 at code 4 is 6.1 dB, and the DAC reaches 7.2 dB at tt with steps from 1.15 dB (code 0 to 1) down to 0.19 dB (code 14 to 15).

The typical part lands on code 6, near the middle, and the cold corners on code 1, with one code to spare. Over 10 mismatch samples at each of the four corners, the trimmed gain lies within 0.40 dB of 13 dB (worst ss_cold, sample 7), from `signoff sim signoff/lna.toml trim --corner tt,ss_hot,ss_cold,ff_cold --samples 10`. The hot end has little room. ss_hot lands on code 14, and the ff_hot_low crossing lands on code 15 with 12.38 dB (runs/crossings.csv), 0.63 dB from the target. The ff_cold_high crossing lands on code 0 with 12.88 dB. With today's DAC range the whole spread just fits, so a wider range or a gain less dependent on temperature and the res corner must come before more margin is needed at either end.

The TRIM pulls in lna_bias still read code 4 when the pins are left open, which gives 12.08 dB at tt. They must move to code 6.

## Stability

K is least at 1.116 (ss_hot, code 15, 20 GHz) over the four corners, and 1.064 at the ff_cold_high crossing (code 15, 1.59 GHz). |Delta| is largest at 0.1 GHz (0.985 at ff_cold), where both ports are reactive. These are from `signoff sim signoff/lna.toml stability --corner C` and runs/crossings.csv. The first runs gave K = 0.956 at ff_cold, code 2 and 0.83 GHz, from the series resonance of the VDD and VSS bondwires with Cdec (20 pF at cap low). A damping branch of 18 pF in series with 8.4 ohm across Cdec, near sqrt(L/C) of the bondwires, removes it.

The die VSS bondwire feeds the output current back into the input through the pad capacitance. At 0.5 nH it raises S21 by 0.60 to 1.09 dB (the project's vss_feedback row), and every row of the specification is run with it. It also sets S12 below the band. In an earlier cut at the ff_cold_high crossing and code 15, S12 was -23 dB near 1.6 GHz against -51 dB with an ideal VSS, and 0.25 nH lifted K there from 0.89 to 1.98. The macro needs at most 0.5 nH from die VSS to board ground, for example two bondwires or a downbond.

### Below 0.1 GHz
The stability testbench also runs from 10 to 100 MHz at every code and prints k_low_min and s11_low_max there, which the project's k_low and s11_low rows judge. |S11| peaks near 35 MHz, where the bias loops cross over and the input is nearly open. The first cut reached 1.0001 at ss_cold and ff_cold. Rb1 is now split into two 21 kohm halves with 1.8 pF (Cfeed1) from the midpoint to VSS, so that G1 sees 21 kohm to AC ground near the crossover. |S11| is then at most 0.9986 (ff_cold, code 15, 42 MHz) and K is above 400 over this range. The split costs about 0.03 dB of NF at ss_hot, and lengthens the settling after a code step from 0 to 15 at tt from 720 to 800 ns (runs/settle.csv).

The bias block has no start-up state, because IREF comes from outside. Its only loop is the wide-swing replica (M1's replica and its cascode), which has a single high-impedance node at VB1 with 3.6 pF.

## What was not run

- The layout, extraction and extracted benches, so every figure is from the schematic, and the input loop resistance and wire loads are estimates from the planned drawing.
- The Verilog-A model, its IIP3 and its S21 check.
- The planted faults.
- The bias_step testbench of the bias_loop row.
