# quotabias-lna design notes

quotabias-lna is a two-stage current-reuse LNA for 2.15 GHz. M1 (nfet_01v8_lvt, 64 fingers of 5 um) is an inductively degenerated common source with the bondwire Ls1 in its source and the board inductor Lg at its gate. M2 (32 fingers of 5 um) is stacked on M1 and takes the same current through the spiral Ld, with its source bypassed by Cb. The follower M3 drives the 200 fF mixer load and, through Cout, the 50 ohm test port. The bias block sets the stack current with a 4-bit DAC from a current that IREF biases and that tracks temperature and the res corner, so that the tester can set the gain to 13 dB at each part.

Every figure below comes from the schematic with estimated wire loads. The hand figures were worked before the first runs, and the simulated ones beside them come from `make runs` (runs/oppoint.csv and runs/noise_shares_tt.txt, bench oppoint of runs/runs.toml) at tt and the typical code 6, unless another run is named.

## Blocks

| Block | File | Holds |
|---|---|---|
| lna_gain | circuit/lna_gain.sp | M1, M2, Cin, Cex (gate-source MIM), Cc, Cb, Rb1, Rb2, the loaders R1 (D1 to S2) and R2 (D2 to VDD) |
| lna_follower | circuit/lna_follower.sp | M3, the 2.5 mA sink M4, the gate stopper Rg, Cout |
| lna_bias | circuit/lna_bias.sp | NMOS reference, tracking current, DAC reference, fixed leg and DAC legs with their switches, PMOS sum mirror, M1 and M2 replicas, start-up clamp, VB2 level, VBF replica, TRIM pulls, bias decoupling |
| lna_core | circuit/lna_core.sp | the three blocks, Cdec with its damping branch (the drawn core replaces the former wire-load estimates) |
| lna | circuit/lna.sp | lna_core with Ld (14 nH) and Lo (22 nH), both Q 8 |
| coil | circuit/coil.sp | L with R = 2 pi 2.15 GHz L / Q, kept at DC |

The fixture (benches/fixture.sp) holds Lg (8 nH, Q 40), the Ls1 bondwire (1.5 nH, Q 30), the VDD bondwire (1 nH, Q 30), the VSS bondwire (0.5 nH, Q 30), 100 fF of pad capacitance at RFIN, the 200 fF mixer load, IREF (50 uA with 1 Mohm across it), the TRIM drivers (CMOS levels through 1 kohm, with an optional 1 ns edge, at the typical code 6 unless a testbench sets another) and the two 50 ohm ports. The pad capacitance and the mixer load go to die VSS, not to board ground.

## Operating point

| Quantity | Hand | Simulated |
|---|---|---|
| Tracking current | 0.3 V over 20 kohm, 15 uA | 15.4 uA |
| Stack current at code 6 | 2 x 8 x 15 uA / 3 x (11 + 6) = 1.36 mA | 1.448 mA |
| Follower current | 2.5 mA | 2.489 mA |
| Supply current | 1.36 + 2.5 + 0.5 = 4.4 mA | 4.439 mA (8.00 mW from the power testbench) |
| VB1 (Vgs1) | 0.63 V | 0.634 V |
| D1 | the 0.5 V level of VB2 less the offset of M2 to its replica | 0.507 V |
| S2 | D1 + 1.45 mA x (R1 in parallel with Ld's 24 ohm) = 0.53 V | 0.536 V |
| VB2 | 0.5 V + Vgs2 = 1.2 V | 1.217 V |
| D2 | VDD less 1.45 mA x (R2 in parallel with Lo's 37 ohm), 1.757 V | 1.756 V |
| MIX | D2 - Vgs3 = 0.93 V | 0.935 V |
| gm1, gm2, gm3 | 27.7, 25, 26 mS | 27.4, 24.4, 25.9 mS |

The tracking current comes from the bias_op testbench (runs/bias_op.csv) and the supply power from `signoff sim signoff/lna.toml power --corner tt`. The stack current is 4% above the DAC formula with the simulated tracking current (1.39 mA). We did not split this error further. The trim absorbs it, because the tester sets the gain and not the current.

M1 sees 0.51 V of Vds against a Vdsat of 0.08 V, and M2 sees 1.22 V against 0.10 V.

### Bias chain
IREF feeds a cascoded NMOS reference of 12 units, 4.17 uA each. One unit sinks the current of four long PMOS diodes (XMta1 to XMta4, 2 um by 4 um). Their Vsg less that of a wide PMOS in weak inversion (XMtf, 128 units of 2 um by 1 um, at about 1/35 of the diodes' density) falls across XRtrack, a res_high_po of 20 kohm. This tracking current feeds a second cascoded NMOS reference of three units, so a DAC unit is a third of it. The fixed leg holds 11 units and the bits 1, 2, 4 and 8. The PMOS sum mirror copies the total at twice its value into the M1 replica, eight single fingers of M1's size (1/8 of M1), which sets VB1. The stack current is therefore

I_stack = 2 x 8 x (I_track / 3) x (11 + code).

At a fixed current the gain falls with temperature, because the mobility falls, and rises with the sheet resistance of R1 and R2. The tracking current moves the other way. Its Vsg difference grows with temperature, and it flows in a res_high_po like R1 and R2. It is 15.4 uA at tt, 18.9 uA at ss_hot (+23%), 12.1 uA at ss_cold (-21%) and 12.2 uA at ff_cold (-21%), from the bias_op testbench. This halves the spread of the gain at a fixed code (see Trim).

The stack current follows IREF only through the Vsg of the long diodes. A 10% step of IREF moves it by 3.2 to 3.6% and the follower current by the full 10% (bias_step testbench, see Stability). XMtf sits in its own n-well tied to its source, so body effect stays out of the Vsg difference. The mismatch of the tracking current is small, because 0.3 V falls across XRtrack and the diodes have 32 um2 of gate.

The bias_op testbench (`signoff sim runs/runs.toml bias_op --corner C`, runs/bias_op.csv) gives the headroom of each critical device as |Vds| less |Vdsat|, the least of codes 0 and 15:

| Device | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| M1 | 0.38 V | 0.34 V | 0.32 V | 0.39 V |
| XMpco, the VB2 source | 0.46 V | 0.19 V | 0.33 V | 0.74 V |
| XMpo, the VB1 source | 1.01 V | 0.77 V | 0.79 V | 1.24 V |
| XMts, the sink of the tracking diodes | 0.41 V | 0.27 V | 0.17 V | 0.55 V |
| XMtf | 0.59 V | 0.35 V | 0.45 V | 0.83 V |
| XMb3c, the cascode of bit 3 at code 15 | 0.35 V | 0.18 V | 0.13 V | 0.50 V |
| XM2ra, the cascode of the M1 replica | 0.03 V | 0.00 V | 0.21 V | 0.09 V |

XM2ra sits at the edge of saturation at ss_hot and code 0, because its Vds is Vgs1 less the level of D1, as in any wide-swing cascode. Its current is still set by the loop. The replica's drain then sits a little higher than D1, which the trim absorbs. XMts has no cascode, because the diodes leave it only 0.3 V at ss_cold.

### VB2 and the wide-swing replica
The plan stacked a diode-connected M2 replica on a diode-connected M1 replica, so that D1 would equal VB1. The first runs showed this cannot work at 1.62 V. VB2 then sits at Vgs1 + Vgs2, which the kit puts at 1.45 to 1.87 V over the corners and codes, and leaves no room for the PMOS above it (Design failures). We therefore run M1's replica as a wide-swing mirror. Its gate is on the drain of its cascode (an M2 replica with gate VB2), and VB2 comes from its own branch: ten DAC units of current (50 uA at tt) through a diode-connected M2 replica on 9.9 kohm, so VB2 = 0.5 V + Vgs2 at tt. D1 then sits near 0.5 V, the M1 replica's drain tracks it, and the PMOS output that feeds the replica drives VB1 at about 0.65 V with plenty of room.

The level current follows the tracking current. D1 therefore sits lower at the cold high-res corners, where the 1.62 V supply leaves XMpco the least room, and higher at ss_hot, where the current is largest. The level current first came from IREF, and an IREF step then moved D1 by 50 mV ahead of the stack's own change (Design failures).

The VB2 level is not trimmed, so M2's Vgs at the extreme codes differs from the replica's by a few tens of mV. D1 moves from 0.54 V (ss_hot, code 0) to 0.39 V (ss_cold, code 15), where M1 still has 0.32 V above its Vdsat. VB2 is highest at ss_hot (1.27 V), where XMpco keeps 0.19 V above its Vdsat at 1.62 V. These come from the bias_op testbench.

## Gain split

| Stage | Hand | Simulated at 2.15 GHz |
|---|---|---|
| Gate voltage over port EMF | Q_in = 1 / (omega C_tot 2 Rs) = 1.85 with C_tot = Cgg1 + Cex = 0.40 pF | 1.08 |
| Stage 1, vd1 / vg1 | gm1 R1 = 27.6 mS x 129 ohm = 3.6 | 2.32 |
| Stage 2, vd2 / vd1 | gm2 R2 with the Cc divider (0.77) and Cb's 10 ohm (0.8), 2.0 | 1.82 |
| Follower into 50 ohm and 200 fF | gm3 RL / (1 + 1.2 gm3 RL) = 0.51 | 0.50 |
| S21 | 2 x 1.85 x 2.33 x 1.83 x 0.5 = 18.9 dB by hand, 13.3 dB with the simulated input gain | 13.20 dB |

The input is matched at the port, not at the gate. With Ls1 = 1.5 nH the real part at the gate is omega_T Ls1, about 100 ohm, and the pad capacitance, Cin and Lg bring it to 50 ohm at the port. The gate voltage is therefore 1.08 times the EMF rather than Q_in times. Stage 1 falls short of gm1 R1 because its source is degenerated and the D1 node holds the Ld tank and Cc in parallel with R1. We kept this match because it gives S11 of -10.8 dB at tt and better than -8.5 dB at every corner. A smaller Ls1 trades S11 for NF. In the first runs, made with ideal currents in place of the bias block, Ls1 = 1.2 nH gave about 0.2 dB less NF and S11 near -9.5 dB.

## Noise split

The output noise shares at 2.15 GHz, from runs/noise_shares_tt.txt:

| Source | Share | Added to F |
|---|---|---|
| Port resistor (the reference) | 46.6% | |
| M2 | 17.3% | 0.37 |
| M1 | 13.6% | 0.29 |
| R1 | 8.0% | 0.17 |
| R2 | 3.9% | 0.08 |
| M3 | 3.3% | 0.07 |
| Lg loss | 2.6% | 0.06 |
| Rg | 1.6% | 0.03 |
| M4 | 1.4% | 0.03 |

F is 1 / 0.466 = 2.15, or 3.32 dB at 2.15 GHz, and the band's largest is 3.43 dB (`signoff sim signoff/lna.toml noise --corner tt`). The hand budget of the plan was 2.3 to 2.8 dB. It took stage 1 at gm1 R1 of 1.5. With R1 = 65 ohm the first runs (ideal currents in place of the bias block) gave 4.4 to 5.6 dB at tt, with M2 the largest source. We therefore moved the excess gain into stage 1 (R1 = 129 ohm) and took R2 down to 141 ohm.

The worst corner is ss_hot at 3.75 dB (`signoff sim signoff/lna.toml noise --corner ss_hot`), with a margin of 0.25 dB to the 4.0 dB limit. This margin does not cover M1's gate resistance, which the kit's model and a C-only extraction leave out. With 9 ohm in series with M1's gate, about what fingers of 5 um contacted at one end give, ss_hot reads 4.14 dB and the trim moves from code 11 to 13 (signoff sim signoff/lna.toml noise --corner ss_hot on a copy of lna_gain.sp with that resistor). The layout must contact M1's fingers at both ends, and the extracted benches must add the drawn gate, RFIN and LS wiring resistance as noisy resistors. That work is on signoff/pending.

## P1dB

M2 compresses once its peak signal current nears the stack current. The current is the D2 swing over the D2 load (R2 in parallel with Lo's parallel loss, about 133 ohm). At the 1 dB point at tt (-23.6 dBm in, 13.2 dB of gain), the output is -11.4 dBm, or 85 mV peak, and D2 swings 168 mV, so M2's peak signal current is 1.27 mA against 1.45 mA of stack current.

The output compresses near a fixed level for a given current, so a trimmed part at 13 dB meets -25 dBm with margin wherever its current is not low. The worst is ss_cold at code 3 (0.92 mA), at -24.5 dBm (`signoff sim signoff/lna.toml p1db --corner ss_cold`). The p1db testbench at codes 0 and 15 at tt (runs/p1db_codes.csv) gives -20.6 dBm at code 0 (0.96 mA, 9.8 dB of gain) and -24.7 dBm at code 15 (2.15 mA, 15.8 dB).

### Noise against P1dB
R1 and R2 set the trade between the stage-2 noise share and P1dB. We ran two variants of lna_gain.sp with signoff sim at ss_hot (noise) and ss_cold (p1db), each keeping the trimmed gain at 13 dB:

| R1 | R2 | NF at ss_hot | P1dB at ss_cold |
|---|---|---|---|
| 129 ohm | 141 ohm (chosen) | 3.77 dB | -24.4 dBm |
| 140 ohm | 133 ohm | 3.65 dB | -24.9 dBm |
| 152 ohm | 124 ohm | 3.56 dB | -25.6 dBm |

Each 10 ohm moved from R2 to R1 buys about 0.1 dB of NF and costs about 0.5 dB of P1dB at the cold corner, where the trim lands on the lowest current. We chose the first, with 0.23 dB of NF margin and 0.6 dB of P1dB margin.

## Trim

| Corner | Code | Tone gain | S21 before trim (code 6) |
|---|---|---|---|
| tt | 6 | 13.16 dB | 13.20 dB |
| ss_hot | 12 | 13.04 dB | 11.14 dB |
| ss_cold | 3 | 12.86 dB | 14.38 dB |
| ff_cold | 2 | 12.89 dB | 14.86 dB |

The codes and tone gains come from `make trim` (runs/trim.csv) and the S21 at code 6 from `make sweep` (runs/code_sweep.csv). The spread of S21 is 3.7 dB before trim and 0.28 dB after (`signoff sim signoff/lna.toml sparam --corner tt,ss_hot,ss_cold,ff_cold`). Every corner keeps at least two codes below its code and three above. S21 over all 16 codes at each corner is in runs/code_sweep.csv and doc/plots/trim_sweep.png. The DAC reaches 5.8 to 6.2 dB at each corner, with steps from 0.76 dB (code 0 to 1 at ss_cold) down to 0.21 dB (code 14 to 15).

The tracking current halves the spread of the gain at a fixed code. With the first landing's bias (IREF alone, a fixed leg of 6.4 units and a 1/32 replica) the same runs gave:

| Corner | S21 at code 4, first landing | S21 at code 4, tracking current |
|---|---|---|
| tt | 13.27 dB | 12.31 dB |
| ss_hot | 9.59 dB | 10.24 dB |
| ss_cold | 16.16 dB | 13.45 dB |
| ff_cold | 16.56 dB | 13.99 dB |
| ff_hot_low | 9.68 dB | 10.34 dB |
| ss_cold_low | 12.25 dB | 11.38 dB |
| ff_cold_high | 17.00 dB | 14.38 dB |

The spread over the four corners falls from 6.97 to 3.75 dB, and over all seven from 7.41 to 4.14 dB. The corners come from `signoff sim runs/runs.toml sweep --corner C` (runs/code_sweep.csv) and the crossings from `signoff sim runs/crossings.toml sweep --corner C` (runs/crossings.csv). The first-landing crossings are S21 before trim from the sparam testbench at the same crossings. Of the 3.2 dB between ss_hot and ss_cold at code 4, 2.1 dB comes with the res and cap corners (ss_cold against ss_cold_low) and 1.1 dB with temperature and the cap corner (ss_cold_low against ss_hot).

### Mismatch and crossings
`signoff sim signoff/lna.toml trim --corner tt,ss_hot,ss_cold,ff_cold --samples 10` gives:

| Corner | Codes over 10 samples | Largest distance from 13 dB |
|---|---|---|
| tt | 4 to 6 | 0.18 dB (sample 9) |
| ss_hot | 10 to 13 | 0.13 dB (sample 10) |
| ss_cold | 2 to 4 | 0.26 dB (sample 4) |
| ff_cold | 1 to 3 | 0.28 dB (sample 1) |

The replica is eight single fingers, 6 um2 of gate against 1.5 um2 before, and the code moves by about one step over the samples. The crossings land as follows (`signoff sim runs/crossings.toml trim --corner C`, runs/crossings.csv):

| Crossing | Code | Tone gain | Distance from 13 dB |
|---|---|---|---|
| ff_hot_low | 12 | 12.90 dB | 0.10 dB |
| ss_cold_low | 8 | 12.89 dB | 0.11 dB |
| ff_cold_high | 2 | 13.25 dB | 0.25 dB |

### Moving the range
Two device counts set the range, so a change of the gain stage can be met in the bias. Each unit added to or taken from the fixed leg (XMfix1 to XMfix11, with the m of XMfixc) moves the code of every corner by one. A unit added to the DAC reference (XMdac1 to XMdac3, with the m of XMdacc) makes the DAC unit a quarter of the tracking current instead of a third, which scales the whole range down by 25%. XRtrack scales it continuously. The VB2 level follows the DAC unit, so XRlevel must move with the second count to keep D1 near 0.5 V.

### TRIM pins
The typical part lands on code 6, so the TRIM pulls set code 6 (TRIM1 and TRIM2 to VDD, TRIM0 and TRIM3 to VSS) when the pins are left open. The open-pin row gives the same S21 as code 6 driven within 0.001 dB at every corner (`signoff sim signoff/lna.toml open --corner tt,ss_hot,ss_cold,ff_cold`).

The pins drive the gates of the DAC switches, so a level between the rails acts as an analog current control. The trim_levels testbench (`signoff sim runs/runs.toml trim_levels --corner C`, runs/trim_levels.csv) sweeps one pin at a time through the 1 kohm driver, the others at code 6, and reads the pin voltage at 10% (VIL) and 90% (VIH) of the current step. The four pins agree within 4 mV.

| Corner | VIL | VIH |
|---|---|---|
| tt | 0.63 V | 0.92 V |
| ss_hot | 0.64 V | 0.99 V |
| ss_cold | 0.73 V | 0.98 V |
| ff_cold | 0.63 V | 0.86 V |

A tester must therefore drive a 0 below 0.63 V and a 1 above 1.0 V. The CMOS levels of the fixture (0 V and VDD) lie far outside this band.

## Stability

K is least near 20 GHz (1.078 to 1.091) and |Delta| is largest at 0.1 GHz (0.983 at ff_cold), where both ports are reactive (`signoff sim signoff/lna.toml stability --corner tt,ss_hot,ss_cold,ff_cold`, every code). The first runs gave K = 0.956 at ff_cold, code 2 and 0.83 GHz, from the series resonance of the VDD and VSS bondwires with Cdec (20 pF at cap low). A damping branch of 18 pF in series with 8.4 ohm across Cdec, near sqrt(L/C) of the bondwires, removes it.

The die VSS bondwire feeds the output current back into the input through the pad capacitance. At 0.5 nH it raises S21 by 0.61 to 1.09 dB (the project's vss_feedback row, `signoff sim signoff/lna.toml vss --corner tt,ss_hot,ss_cold,ff_cold`), and every row of the specification is run with it. At 1 nH, K falls to 0.86 at ff_cold, so the macro needs at most 0.5 nH from die VSS to board ground, for example two bondwires or a downbond.

### Bias loop and power-up
The bias block has no start-up state, because IREF comes from outside. The tracking current and the DAC reference are feed-forward, so the only loop is the wide-swing replica (M1's replica and its cascode), with a single high-impedance node at VB1 and 3.6 pF on it. The bias_step testbench steps IREF from 50 to 55 uA in 1 ns from a settled start, at codes 0 and 15, and reads the overshoot of the supply current as a share of its own step:

| Corner | Overshoot, worst code | Supply step | Stack step |
|---|---|---|---|
| tt | 0% | 6.4 to 7.5% | 3.3 to 3.5% |
| ss_hot | 0% | 5.9 to 7.1% | 3.3 to 3.6% |
| ss_cold | 0% | 6.7 to 7.8% | 3.3 to 3.4% |
| ff_cold | 0.37% (code 0) | 6.7 to 7.8% | 3.2 to 3.4% |

These come from `signoff sim signoff/lna.toml bias_step --corner tt,ss_hot,ss_cold,ff_cold`, against the bias_loop limit of 10%.

The power_up testbench (`signoff sim runs/runs.toml power_up --corner C`, runs/power_up.csv) ramps VDD in 1 us or in 10 ns and brings IREF up in 10 ns, 200 ns after VDD has reached its level. It reads the time from the end of the VDD ramp until the stack current stays within 1% of its final value, and the largest VB1. The two ramps agree within 15 ns and 3 mV, so the table gives the 1 us ramp:

| Corner | Settled, code 0 | Settled, code 15 | Largest VB1, code 0 | Largest VB1, code 15 |
|---|---|---|---|---|
| tt | 1.62 us | 1.56 us | 1.07 V | 1.47 V |
| ss_hot | 1.52 us | 1.46 us | 1.13 V | 1.50 V |
| ss_cold | 1.99 us | 1.90 us | 1.18 V | 1.54 V |
| ff_cold | 1.71 us | 1.63 us | 1.00 V | 1.43 V |

Once IREF arrives, the unit sink XMts pulls the gate of XMtf down from VDD, then the DAC, VB2 and VB1 come up within about 0.5 us. The rest is the tail of G1, which follows VB1 through Rb1 and the gate capacitance with a time constant near 0.2 us. Until VB2 is up, the replica's cascode is off and XMpo pulls VB1 toward VDD. The start-up clamp XMclamp (an NMOS diode from VB1 to VB2) lets that current charge VB2 and holds VB1 to 1.54 V at most. It is off in operation, where VB2 sits 0.58 V above VB1 at tt (runs/oppoint.csv).

## Layout

The core is drawn by layout/lna_core.tcl in Magic from the kit's device generators and is 378 x 308 um (116,355 um2). Every device size and count sits in the tables at the top of the script, and the rows, buses and tracks are computed from them. A table that does not add up to the sizes (the PMOS rows against the finger counts) stops the script, so no GDS is written. The signal path runs along the bottom, the bias block sits above it on the left and the decoupling capacitors fill the upper right. Two metal3 rails (VSS below VDD) run across the core at y = 120 to 126 um between the signal path and the rest.

| Region | Place (um) | Holds |
|---|---|---|
| Signal path | y 0 to 117 | Cin, M1 row with its replica, Cex and Rb1, Cc, R1, Rb2, M2 row over Cb, R2, Rg, M3 row, M4 row, Cout |
| Bias block | x 4 to 140, y 127 to 294 | risers, the two NMOS unit arrays, cascode row, switch row, four PMOS rows, two Mtf rows, Rtrack, Rref, Rdac, Rlevel, TRIM pulls |
| Decoupling field | x 142 to 378, y 133 to 308 | Cvb1, Cvb2 and Cvbf in one row, Cdec (7 x 2) above, Csnub (5 x 2) and Rsnub on top |

The bias block is built from the bottom up. Each row has its own tap ring and a channel of metal3 tracks above it, and a metal4 riser at the left edge joins the tracks of each net in every channel that holds it.

| Row (bottom to top) | Devices |
|---|---|
| Mirror array | XMref1 to XMref12, XMts, XMfl (two units), all on mirror_gate |
| DAC array | XMdac1 to XMdac3, XMfix1 to XMfix11, XMb0u1 to XMb3u8, XMlev1 and XMlev2, all on dac_gate |
| Cascode row | XMrefc, XMflc (gate IREF), XMdacc, XMfixc, XMb0c to XMb3c, XMlevc (gate dac_in), XM2ra, XM2rb, XMclamp |
| Switch row | XMb0s to XMb3s |
| Sum mirror, two rows | XMpd and XMpo |
| VB2 and VBF row | XMpco, XMpfo, XMpld, XMpfd |
| Tracking diodes | XMta1 to XMta4 |
| Mtf, two rows of 64 | XMtf, in its own n-wells |
| Top | XRref, XRdac, XRlevel, XRpull0 to XRpull3 (20 segments of 25 um each) |

XRtrack is one straight segment of 61 um right of the Mtf rows, between them and the VDD riser of the block. XMclamp (w 10 um) is drawn as two fingers of 5 um so that it fits the cascode row.

The ports are labelled on metal in the top cell. RFIN (left edge), LS, D1 (bottom edge) and RFOUT (right edge) are on the boundary, as are VDD and VSS (left ends of the rails), IREF and TRIM0 to TRIM3 (top edge). D2, S2 and MIX are labelled on their metal next to M2, Cb and the M4 row. The substrate is VSS and every row has its own tap ring.

### Signal path
RFIN lands on the metal4 spine of Cin. Cin's bottom plate (metal3) is G1 and reaches M1 on a metal3 strap 2 um wide, into a metal3 C that closes both gate bars. M1 is 64 fingers of 5 um at a 0.48 um pitch, in two halves of 32. The generator staggers the poly contacts at this length, one end a finger, so the script adds a poly bar at each end with a licon and an mcon on every finger. Each gate bar is 0.5 um wide, with metal1, metal2 and metal3 stacked on one footprint, and runs the length of the row. The top bar sits 0.6 um further out than the generator's contacts, with every finger drawn out to it, because the drain strips couple to whatever lies at their ends. The ring of an RF row is 1 um further from the devices than in the bias rows.

The metal1 on M1's strips covers only the top 20% of the drain strips and the bottom 55% of the source strips (70% on M2). Full strips side by side made more than half of the drain-source capacitance. The drain bus (metal2 and metal3) lies over the top end of the strips and the source bus over the lower half, 1.8 um apart. LS leaves the source buses through via3 arrays onto a metal4 strap 34 um wide and 88 um long that ends at the LS pin and also covers the bottom-plate strip of Cex. The two halves' sources join only through this strap, and their drains join on a metal4 bridge over the replica, so neither net runs on metal3 over it. D1 leaves the end of the drain bus of the right half on a metal4 column 2 um wide, 7 um from the LS strap, that feeds R1, the D1 pin and the top plate of Cc. M2 is drawn the same way, with S2 going down on metal4 onto the top plates of Cb. M3 has the same buses and gate bars, with full metal1 and no raised bar, and MIX goes right on metal4 over the drain bus of M4 to the spine of Cout.

### Matching
- The M1 replica (XM1r1 to XM1r8) is one row of eight fingers between the two halves of M1 in the same ring, 0.6 um from each half, with a 2-finger dummy at each end of the row. It sees the same finger pitch, gate bars and ring as M1. Its drains (even strips) join on metal2 between the buses and leave in one drop, its gate in another, and its sources drop to the ring.
- The mirror array is one row of 15 single-finger units with a dummy at each end. Each net's units are placed in mirrored pairs about the centre, one pair of each net in turn, and XMts sits at the centre, so the reference, XMts and XMfl all have their centroid at the centre.
- The DAC array is one row of 31 units with a dummy at each end, placed the same way. Three legs have an odd count. Bit 0 sits at the centre, with the odd units of the DAC reference and of the fixed leg on either side, so these two legs are off the centre by a third and by an eleventh of the 2.48 um unit pitch. Every other leg has its centroid at the centre.
- The sum mirror (XMpd, 48 fingers, and XMpo, 96) is cross-coupled over two rows, XMpd then XMpo on the first and XMpo then XMpd on the second, so both centroids are at the centre of the rows.
- In the VB2 and VBF row, XMpco, XMpfo and XMpld are split in halves placed symmetrically about XMpfd.
- Each PMOS row has a 2-finger dummy of its own size at each end, with gate, drain and source tied to its ring.
- XMtf sits in two n-wells of its own, whose tap rings are track_source. The rings are joined on metal1 and to XRtrack on metal2, and the wells keep 2 um from the VDD wells.
- The M4 sink row holds its replica XM4r between two halves of M4 (12 and 13 fingers), with a dummy at each end and one gate bar for all of them.

XRtrack is drawn 1 um wide, as the schematic has it, by the kit's 1.41 um generator with its minimum width lowered, because the kit has no 1 um generator. The kit's Magic technology file notes that only its discrete widths of this resistor (0.35 to 5.73 um) are allowed, so a kit width for XRtrack should be chosen in the schematic.

### Checks
`signoff run -j 2 signoff/lna_core.toml` passes DRC (the kit's KLayout deck and Magic's full rules), LVS, the s21_core row at the four corners and the layout fault (tests/faults/d1_via_missing.patch, caught by LVS as a drain net of M1 cut off from D1). It takes 61 s on this machine, of which DRC is 27 s and LVS 15 s. The extracted wiring capacitance (lna_core.wiring_fF) is 5944 fF. The table gives the extracted capacitance of the signal and bias nets, from build/extracted/lna_core.spice after `signoff extract signoff/lna_core.toml` (extracted layout).

| Net | Total | Largest parts |
|---|---|---|
| RFIN | 176 fF | 170 fF to G1, 6 fF to VSS |
| G1 | 272 fF | 170 fF to RFIN, 62 fF to VSS, 29 fF to LS, 11 fF to D1 |
| G2 | 60 fF | 25 fF to D1, 22 fF to VSS, 9 fF to S2, 5 fF to D2 |
| D1 | 81 fF | 31 fF to LS, 25 fF to G2, 13 fF to VSS, 11 fF to G1, 1 fF to the replica drain |
| S2 | 385 fF | 358 fF to VSS, 18 fF to D2, 9 fF to G2 |
| D2 | 35 fF | 18 fF to S2, 9 fF to VSS, 5 fF to G2 |
| MIX | 224 fF | 170 fF to RFOUT, 28 fF to VSS, 16 fF to VDD |
| RFOUT | 223 fF | 170 fF to MIX, 53 fF to VSS |
| VB1 | 398 fF | 192 fF to VSS, 84 fF to VDD, 64 fF to dac_sum, 25 fF to VB2 |
| VB2 | 308 fF | 191 fF to VSS, 39 fF to VBF, 25 fF to VB1, 21 fF to VDD |

Against the core drawn for the former bias, G1 to VSS is 62.2 fF (62.1 before), D1 to LS 31.0 fF (30.8) and D1 in total 81.3 fF (80.9). The small rise on D1 comes from the end strips of the eight-finger replica, which face the end drains of M1's halves across 0.6 um. RFOUT gains 1.3 fF because the core is 10 um wider. The wiring on VB1 and VB2 is small beside the 3.6 pF of MIM on each.

Most of what is left on the signal nets sits inside the devices or the capacitors and does not follow the wiring:
- D1 to LS and D2 to S2 come from the li strips of M1 and M2, which run side by side over the whole finger width.
- G1 to D1 and G2 to D2 come mostly from the gate fingers next to the drain strips.
- D1 to G2 is Cc's own, and part of G1 to LS is Cex's own. The extraction adds about 5% to every MIM between its own plates (170 fF on Cin and Cout). A bare unit from the generator shows the same, so it does not come from the metal4 bands of the arrays.
- About half of G1 to VSS is the bottom plate of Cin, which is G1 in the schematic's orientation. Most of the rest is the two gate bars of M1, which the low gate resistance needs.

### Extracted figures
The s21_core row of `signoff run -j 2 signoff/lna_core.toml` (extracted core with the coils, bondwires and fixture) gives the following.

| Corner | Code | S21 after trim | S11 over the band |
|---|---|---|---|
| tt | 8 | 12.94 dB | -8.19 dB |
| ss_hot | 15 | 12.89 dB | -9.41 dB |
| ss_cold | 5 | 12.89 dB | -6.76 dB |
| ff_cold | 4 | 12.92 dB | -7.33 dB |

The whole-amplifier testbenches run on the extracted core through the layout key in signoff/lna.toml. Against the schematic without the wire-load estimates (`--schematic`), they give:

| Figure | Schematic | Extracted | Command |
|---|---|---|---|
| S21 after trim, tt | 12.93 dB (code 5) | 12.94 dB (code 8) | `signoff sim signoff/lna.toml sparam --corner tt` |
| S21 before trim (code 6), tt | 13.35 dB | 12.19 dB | the same |
| S11 over the band, tt | -12.46 dB | -8.19 dB | the same |
| S21 after trim, ss_hot | 12.96 dB (code 11) | 12.89 dB (code 15) | `signoff sim signoff/lna.toml sparam --corner ss_hot` |
| S21 before trim (code 6), ss_hot | 11.31 dB | 10.21 dB | the same |
| S11 over the band, ss_hot | -15.06 dB | -9.41 dB | the same |

On the extracted core alone:

| Figure | Extracted | Command |
|---|---|---|
| Tester at tt | code 8, 12.90 dB, 0.10 dB from 13 dB | `signoff sim -j 2 signoff/lna.toml trim --corner tt` |
| Tester at tt, 10 mismatch samples | codes 7 to 10, at most 0.14 dB from 13 dB (sample 7) | the same |
| Overshoot after the IREF step, ss_cold | 0% at codes 0 and 15 | `signoff sim -j 2 signoff/lna.toml bias_step --corner ss_cold` |
| Supply and stack steps, ss_cold | 7.8% and 3.4% (code 0), 6.7% and 3.3% (code 15) | the same |

The extracted core loses 1.1 to 1.2 dB of untrimmed gain against the schematic, as the core drawn for the former bias did. With the finer DAC this moves every corner up by three to four codes. ss_hot then lands on the top code and stops 0.11 dB short of 13 dB, so the DAC has no code to spare there. A unit added to the fixed leg (Moving the range) would move every corner down by one code. At ss_cold, S11 on the extracted core is -6.76 dB, just outside the -7 dB limit, because the match follows the capacitance on G1 (Design failures, S11 after the input-stage rework). Both belong to the input stage, which is being resized, and are left to that work. The gate, RFIN and LS wiring resistance is not in these figures, because the extraction is C only. The same holds for the li left bare on the source strips, estimated at 0.3 ohm in M1's source and 0.1 ohm in M2's.

## What was not run

- The whole-amplifier sign-off on the extracted core. On the core as now drawn only the sparam (tt and ss_hot), trim (tt) and bias_step (ss_cold) testbenches were run, and every figure above the Layout section is from the schematic.
- The noise testbench on the core as now drawn. The last extracted figure, 3.90 dB at ss_hot, belongs to the core drawn for the former bias.
- The drawn gate, RFIN and LS wiring resistance as noisy resistors in the extracted benches.
- `signoff run` on the whole configuration with the tracking bias. Each testbench was run through signoff sim at the four corners instead.
- The Verilog-A model, its IIP3 and its S21 check.
- The planted circuit faults.
