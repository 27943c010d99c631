# quotabias-lna design notes

quotabias-lna is a two-stage current-reuse LNA for 2.15 GHz. M1 (nfet_01v8_lvt, 64 fingers of 5 um) is an inductively degenerated common source with the bondwire Ls1 in its source and the board inductor Lg at its gate. M2 (32 fingers of 5 um) is stacked on M1 and takes the same current through the spiral Ld, with its source bypassed by Cb. The follower M3 drives the 200 fF mixer load and, through Cout, the 50 ohm test port. The bias block sets the stack current from IREF with a 4-bit DAC, so that the tester can set the gain to 13 dB at each part.

Every figure below comes from the schematic with estimated wire loads. The hand figures were worked before the first runs, and the simulated ones beside them come from `make runs` (runs/oppoint.csv and runs/noise_shares_tt.txt, bench oppoint of runs/runs.toml) at tt and the typical code 4, unless another run is named.

## Blocks

| Block | File | Holds |
|---|---|---|
| lna_gain | circuit/lna_gain.sp | M1, M2, Cin, Cex (gate-source MIM), Cc, Cb, Rb1, Rb2, the loaders R1 (D1 to S2) and R2 (D2 to VDD) |
| lna_follower | circuit/lna_follower.sp | M3, the 2.5 mA sink M4, the gate stopper Rg, Cout |
| lna_bias | circuit/lna_bias.sp | NMOS reference, fixed leg and DAC legs with their switches, PMOS sum mirror, M1 and M2 replicas, VB2 level, VBF replica, TRIM pulls, bias decoupling |
| lna_core | circuit/lna_core.sp | the three blocks, Cdec with its damping branch (the drawn core replaces the former wire-load estimates) |
| lna | circuit/lna.sp | lna_core with Ld (14 nH) and Lo (22 nH), both Q 8 |
| coil | circuit/coil.sp | L with R = 2 pi 2.15 GHz L / Q, kept at DC |

The fixture (benches/fixture.sp) holds Lg (8 nH, Q 40), the Ls1 bondwire (1.5 nH, Q 30), the VDD bondwire (1 nH, Q 30), the VSS bondwire (0.5 nH, Q 30), 100 fF of pad capacitance at RFIN, the 200 fF mixer load, IREF (50 uA with 1 Mohm across it), the TRIM drivers (CMOS levels through 1 kohm, with an optional 1 ns edge) and the two 50 ohm ports. The pad capacitance and the mixer load go to die VSS, not to board ground.

## Operating point

| Quantity | Hand | Simulated |
|---|---|---|
| Stack current at code 4 | 0.85 + 4 x 0.133 = 1.38 mA | 1.46 mA |
| Follower current | 2.5 mA | 2.49 mA |
| Supply current | 1.38 + 2.5 + 0.3 = 4.2 mA | 4.25 mA (7.66 mW from the power testbench) |
| VB1 (Vgs1) | 0.63 V | 0.635 V |
| D1 | the 0.5 V level of VB2 less the offset of M2 to its replica | 0.503 V |
| S2 | D1 + 1.46 mA x (R1 in parallel with Ld's 24 ohm) = 0.53 V | 0.532 V |
| VB2 | 0.5 V + Vgs2 = 1.2 V | 1.213 V |
| D2 | VDD less 1.46 mA x (R2 in parallel with Lo's 37 ohm), 1.757 V | 1.755 V |
| MIX | D2 - Vgs3 = 0.93 V | 0.935 V |
| gm1, gm2, gm3 | 27.7, 25, 26 mS | 27.6, 24.5, 25.9 mS |

The stack current is 6% above the DAC formula. About 1.5% comes from the 1 Mohm across the IREF source, and the rest from channel-length modulation in the PMOS sum mirror and the small difference between D1 and the replica's drain. The trim absorbs it, because the tester sets the gain and not the current.

M1 sees 0.50 V of Vds against a Vdsat of 0.08 V, and M2 sees 1.22 V against 0.10 V. The PMOS that feeds VB2 has 0.59 V of headroom at tt and keeps about 0.3 V at ss_cold and 1.62 V.

### VB2 and the wide-swing replica
The plan stacked a diode-connected M2 replica on a diode-connected M1 replica, so that D1 would equal VB1. The first runs showed this cannot work at 1.62 V. VB2 then sits at Vgs1 + Vgs2, which the kit puts at 1.45 to 1.87 V over the corners and codes, and leaves no room for the PMOS above it (doc/failures.md). We therefore run M1's replica as a wide-swing mirror. Its gate is on the drain of its cascode (an M2 replica with gate VB2), and VB2 comes from its own branch: a fixed 50 uA through a diode-connected M2 replica on 9.9 kohm, so VB2 = 0.5 V + Vgs2. D1 then sits near 0.5 V, the M1 replica's drain tracks it, and the PMOS output that feeds the replica drives VB1 at about 0.65 V with plenty of room.

The VB2 level is not trimmed, so M2's Vgs at the extreme codes differs from the replica's by a few tens of mV. D1 moves from 0.62 V (ff_cold, code 0) to 0.35 V (ss_hot, code 15), where M1 still has 2.8 times its Vdsat of 0.125 V. VB2 is 1.32 V at ss_cold, so the PMOS above it keeps 0.30 V at 1.62 V. These extremes come from the oppoint testbench with the code set by alterparam, run once by signoff sim at those corners.

## Gain split

| Stage | Hand | Simulated at 2.15 GHz |
|---|---|---|
| Gate voltage over port EMF | Q_in = 1 / (omega C_tot 2 Rs) = 1.85 with C_tot = Cgg1 + Cex = 0.40 pF | 1.08 |
| Stage 1, vd1 / vg1 | gm1 R1 = 27.6 mS x 129 ohm = 3.6 | 2.33 |
| Stage 2, vd2 / vd1 | gm2 R2 with the Cc divider (0.77) and Cb's 10 ohm (0.8), 2.0 | 1.83 |
| Follower into 50 ohm and 200 fF | gm3 RL / (1 + 1.2 gm3 RL) = 0.51 | 0.50 |
| S21 | 2 x 1.85 x 2.33 x 1.83 x 0.5 = 18.9 dB by hand, 13.3 dB with the simulated input gain | 13.27 dB |

The input is matched at the port, not at the gate. With Ls1 = 1.5 nH the real part at the gate is omega_T Ls1, about 100 ohm, and the pad capacitance, Cin and Lg bring it to 50 ohm at the port. The gate voltage is therefore 1.08 times the EMF rather than Q_in times. Stage 1 falls short of gm1 R1 because its source is degenerated and the D1 node holds the Ld tank and Cc in parallel with R1. We kept this match because it gives S11 of -10.8 dB at tt and better than -8.5 dB at every corner. A smaller Ls1 trades S11 for NF. In the first runs, made with ideal currents in place of the bias block, Ls1 = 1.2 nH gave about 0.2 dB less NF and S11 near -9.5 dB.

## Noise split

The output noise shares at 2.15 GHz, from runs/noise_shares_tt.txt:

| Source | Share | Added to F |
|---|---|---|
| Port resistor (the reference) | 46.9% | |
| M2 | 17.2% | 0.37 |
| M1 | 13.6% | 0.29 |
| R1 | 8.0% | 0.17 |
| R2 | 3.9% | 0.08 |
| M3 | 3.2% | 0.07 |
| Lg loss | 2.6% | 0.06 |
| Rg | 1.6% | 0.03 |
| M4 | 1.4% | 0.03 |

F is 1 / 0.469 = 2.13, or 3.29 dB at 2.15 GHz, and the band's largest is 3.40 dB at 2.2 GHz. The hand budget of the plan was 2.3 to 2.8 dB. It took stage 1 at gm1 R1 of 1.5. With R1 = 65 ohm the first runs (ideal currents in place of the bias block) gave 4.4 to 5.6 dB at tt, with M2 the largest source. We therefore moved the excess gain into stage 1 (R1 = 129 ohm) and took R2 down to 141 ohm.

The worst corner is ss_hot at 3.77 dB, with a margin of 0.23 dB to the 4.0 dB limit. This margin does not cover M1's gate resistance, which the kit's model and a C-only extraction leave out. With 9 ohm in series with M1's gate, about what fingers of 5 um contacted at one end give, ss_hot reads 4.14 dB and the trim moves from code 11 to 13 (signoff sim signoff/lna.toml noise --corner ss_hot on a copy of lna_gain.sp with that resistor). The layout must contact M1's fingers at both ends, and the extracted benches must add the drawn gate, RFIN and LS wiring resistance as noisy resistors. That work is on signoff/pending.

## P1dB

M2 compresses once its peak signal current nears the stack current. The current is the D2 swing over the D2 load (R2 in parallel with Lo's parallel loss, about 133 ohm). At the 1 dB point at tt (-23.6 dBm in, 13.2 dB of gain), the output is -11.4 dBm, or 85 mV peak, and D2 swings 168 mV, so M2's peak signal current is 1.27 mA against 1.46 mA of stack current.

The output compresses near a fixed level for a given current, so a trimmed part at 13 dB meets -25 dBm with margin wherever its current is not low. The worst is ss_cold at code 0 (0.88 mA), at -24.4 dBm. The p1db testbench at codes 0 and 15 at tt (runs/p1db_codes.csv) gives -20.1 dBm at code 0 (9.5 dB of gain) and -25.6 dBm at code 15 (17.3 dB).

### Noise against P1dB
R1 and R2 set the trade between the stage-2 noise share and P1dB. We ran two variants of lna_gain.sp with signoff sim at ss_hot (noise) and ss_cold (p1db), each keeping the trimmed gain at 13 dB:

| R1 | R2 | NF at ss_hot | P1dB at ss_cold |
|---|---|---|---|
| 129 ohm | 141 ohm (chosen) | 3.77 dB | -24.4 dBm |
| 140 ohm | 133 ohm | 3.65 dB | -24.9 dBm |
| 152 ohm | 124 ohm | 3.56 dB | -25.6 dBm |

Each 10 ohm moved from R2 to R1 buys about 0.1 dB of NF and costs about 0.5 dB of P1dB at the cold corner, where the trim lands on the lowest current. We chose the first, with 0.23 dB of NF margin and 0.6 dB of P1dB margin.

## Trim

| Corner | Code | Tone gain | S21 before trim (code 4) |
|---|---|---|---|
| tt | 4 | 13.20 dB | 13.27 dB |
| ss_hot | 11 | 12.98 dB | 9.59 dB |
| ss_cold | 0 | 12.59 dB | 16.16 dB |
| ff_cold | 0 | 13.31 dB | 16.56 dB |

These come from `make trim` (runs/trim.csv), and the untrimmed S21 from the signoff run. The spread of S21 is 6.9 dB before trim and 0.7 dB after. S21 over all 16 codes at each corner is in runs/code_sweep.csv and doc/plots/trim_sweep.png. The DAC reaches 7.8 dB at tt with steps from 1.2 dB (code 0 to 1) down to 0.2 dB (code 14 to 15).

The cold corners land at code 0, with 12.7 dB at ss_cold and 13.4 dB at ff_cold. There is no room left below, so a colder or higher-res part would land above 13.5 dB. The crossing ff at -40 C with res and cap high lands at code 0 with 13.72 dB (runs/crossings.csv), 0.28 dB inside the landing limit. Making the gain less dependent on temperature and the res corner would widen this margin, and it is the first thing to do if a later corner or the extracted layout moves the cold gain up.

The typical part lands on code 4, so the TRIM pulls set code 4 when the pins are left open. The open-pin row gives the same S21 as code 4 driven, within 0.001 dB at every corner.

## Stability

K is least near 20 GHz (1.077 to 1.083) and |Delta| is largest at 0.1 GHz (0.985 at ff_cold), where both ports are reactive. The first runs gave K = 0.956 at ff_cold, code 2 and 0.83 GHz, from the series resonance of the VDD and VSS bondwires with Cdec (20 pF at cap low). A damping branch of 18 pF in series with 8.4 ohm across Cdec, near sqrt(L/C) of the bondwires, removes it.

The die VSS bondwire feeds the output current back into the input through the pad capacitance. At 0.5 nH it raises S21 by 0.56 to 1.20 dB (the project's vss_feedback row), and every row of the specification is run with it. At 1 nH, K falls to 0.86 at ff_cold, so the macro needs at most 0.5 nH from die VSS to board ground, for example two bondwires or a downbond.

The bias block has no start-up state, because IREF comes from outside. Its only loop is the wide-swing replica (M1's replica and its cascode), which has a single high-impedance node at VB1 with 3.6 pF.

## Layout

The core is drawn by layout/lna_core.tcl in Magic from the kit's device generators and is 368 x 308 um. Every device size and count sits in the tables at the top of the script, and the rows, buses and tracks are computed from them. The signal path runs along the bottom, the bias block sits above it on the left and the decoupling capacitors fill the upper right. Two metal3 rails (VSS below VDD) run across the core at y = 120 to 126 um between the signal path and the rest.

| Region | Place (um) | Holds |
|---|---|---|
| Signal path | y 0 to 117 | Cin, M1 row with Cex and Rb1, Cc, R1, Rb2, M2 row over Cb, R2, Rg, M3 row, M4 row, Cout |
| Bias block | x 4 to 125, y 131 to 265 | risers, unit row, cascode row, switch row, three PMOS rows, Rref, Rlevel, TRIM pulls |
| Decoupling field | x 132 to 368, y 133 to 308 | Cvb1, Cvb2 and Cvbf in one row, Cdec (7 x 2) above, Csnub (5 x 2) and Rsnub on top |

The ports are labelled on metal in the top cell. RFIN (left edge), LS, D1 (bottom edge) and RFOUT (right edge) are on the boundary, as are VDD and VSS (left ends of the rails), IREF and TRIM0 to TRIM3 (top edge). D2, S2 and MIX are labelled on their metal next to M2, Cb and the M4 row. The substrate is VSS and every row has its own tap ring.

### Signal path
RFIN lands on the metal4 spine of Cin. Cin's bottom plate (metal3) is G1 and reaches M1 on a metal3 strap 2 um wide, into a metal3 C that closes both gate bars. M1 is 64 fingers of 5 um at a 0.48 um pitch, in two halves of 32. The generator staggers the poly contacts at this length, one end a finger, so the script adds a poly bar at each end with a licon and an mcon on every finger. Each gate bar is 0.5 um wide, with metal1, metal2 and metal3 stacked on one footprint, and runs the length of the row. The top bar sits 0.6 um further out than the generator's contacts, with every finger drawn out to it, because the drain strips couple to whatever lies at their ends. The ring of an RF row is 1 um further from the devices than in the bias rows.

The metal1 on M1's strips covers only the top 20% of the drain strips and the bottom 55% of the source strips (70% on M2). Full strips side by side made more than half of the drain-source capacitance. The drain bus (metal2 and metal3) lies over the top end of the strips and the source bus over the lower half, 1.8 um apart. LS leaves the source bus through a via3 array onto a metal4 strap 34 um wide and 88 um long that ends at the LS pin and also covers the bottom-plate strip of Cex. D1 leaves the end of the drain bus on a metal4 column 2 um wide, 7 um from the LS strap, that feeds R1, the D1 pin and the top plate of Cc. M2 is drawn the same way, with S2 going down on metal4 onto the top plates of Cb. M3 has the same buses and gate bars, with full metal1 and no raised bar, and MIX goes right on metal4 over the drain bus of M4 to the spine of Cout.

### Matching
- M1's replica (XM1r, 2 fingers) sits between the two halves of M1 in the same ring, with a 2-finger dummy at each end of the row. The replica's drains and gate leave upward on metal2 under the G1 bar, and its source drops to the ring.
- The M4 sink row holds its replica XM4r between two halves of M4 (12 and 13 fingers), with a dummy at each end and one gate bar for all of them.
- The DAC units, the fixed leg, the reference and the follower units form one row of single-finger devices with a dummy at each end. Each net's units are placed in mirrored pairs about the centre, one pair of each net in turn, and the odd unit of bit 0 sits at the centre, so every leg has its centroid at the centre of the row.
- The DAC sum mirror (Mpd and Mpo) is split into four halves on two PMOS rows and cross-coupled (Mpd then Mpo on the first row, Mpo then Mpd on the second).
- Each of the three PMOS rows (the two mirror rows and the row of Mpfo, Mpco and Mpfd) has a 2-finger dummy at each end, with gate, drain and source tied to the VDD ring.

### Checks
`signoff run signoff/lna_core.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS, the s21_core row at the four corners and the layout fault (tests/faults/d1_via_missing.patch, caught by LVS). It takes 35 s on this machine, of which DRC is 27 s and LVS 5 s. The extracted wiring capacitance (lna_core.wiring_fF) is 5093 fF. The table gives the extracted capacitance of the signal nets, from build/extracted/lna_core.spice after `signoff extract signoff/lna_core.toml` (extracted layout).

| Net | Total | Largest parts |
|---|---|---|
| RFIN | 176 fF | 170 fF to G1, 6 fF to VSS |
| G1 | 272 fF | 170 fF to RFIN, 62 fF to VSS, 29 fF to LS, 11 fF to D1 |
| G2 | 60 fF | 25 fF to D1, 22 fF to VSS, 9 fF to S2, 5 fF to D2 |
| D1 | 81 fF | 31 fF to LS, 25 fF to G2, 13 fF to VSS, 11 fF to G1 |
| S2 | 385 fF | 358 fF to VSS, 18 fF to D2, 9 fF to G2 |
| D2 | 35 fF | 18 fF to S2, 9 fF to VSS, 5 fF to G2 |
| MIX | 224 fF | 170 fF to RFOUT, 28 fF to VSS, 16 fF to VDD |
| RFOUT | 222 fF | 170 fF to MIX, 52 fF to VSS |

Most of what is left sits inside the devices or the capacitors and does not follow the wiring:
- D1 to LS and D2 to S2 come from the li strips of M1 and M2, which run side by side over the whole finger width.
- G1 to D1 and G2 to D2 come mostly from the gate fingers next to the drain strips.
- D1 to G2 is Cc's own, and part of G1 to LS is Cex's own. The extraction adds about 5% to every MIM between its own plates (170 fF on Cin and Cout). A bare unit from the generator shows the same, so it does not come from the metal4 bands of the arrays.
- About half of G1 to VSS is the bottom plate of Cin, which is G1 in the schematic's orientation. Most of the rest is the two gate bars of M1, which the low gate resistance needs.

### Extracted figures
The s21_core row of `signoff run signoff/lna_core.toml` (extracted core with the coils, bondwires and fixture) gives the following.

| Corner | Code | S21 after trim |
|---|---|---|
| tt | 5 | 12.90 dB |
| ss_hot | 14 | 13.04 dB |
| ss_cold | 1 | 12.78 dB |
| ff_cold | 1 | 13.35 dB |

The whole-amplifier testbenches run on the extracted core through the layout key in signoff/lna.toml. Against the schematic without the wire-load estimates (`--schematic`), they give:

| Figure | Schematic | Extracted | Command |
|---|---|---|---|
| S21 after trim, tt | 12.73 dB (code 3) | 12.90 dB (code 5) | `signoff sim signoff/lna.toml sparam --corner tt` |
| S21 before trim, tt | 13.43 dB | 12.28 dB | the same |
| S11 over the band, tt | -12.27 dB | -8.18 dB | the same |
| NF over the band, ss_hot | 3.79 dB (code 10) | 3.90 dB (code 14) | `signoff sim signoff/lna.toml noise --corner ss_hot` |

The extracted core loses 1.2 dB of untrimmed gain against the schematic. The first drawn core lost 1.5 dB (11.88 dB before trim at tt from the same command), landed on the top code at ss_hot and read 3.92 dB of NF there. ss_hot now lands on code 14 with one code to spare, and the noise margin there is 0.10 dB. S11 did not improve, because the match follows the capacitance on G1, which the layout could cut only from 67 to 62 fF (Design failures, S11 after the input-stage rework). The gate, RFIN and LS wiring resistance is not in these figures, because the extraction is C only. The same holds for the li left bare on the source strips, estimated at 0.3 ohm in M1's source and 0.1 ohm in M2's.

## What was not run

- The whole-amplifier sign-off on the extracted core. Only the sparam (tt) and noise (ss_hot) testbenches were run on it, and every figure above the Layout section is from the schematic.
- The drawn gate, RFIN and LS wiring resistance as noisy resistors in the extracted benches.
- The Verilog-A model, its IIP3 and its S21 check.
- The planted circuit faults.
