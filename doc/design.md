# quotabias-lna design notes

quotabias-lna is a two-stage current-reuse LNA for 2.15 GHz. M1 (nfet_01v8_lvt, 64 fingers of 5 um) is an inductively degenerated common source with the bondwire Ls1 in its source and the board inductor Lg at its gate. M2 (32 fingers of 5 um) is stacked on M1 and takes the same current through the spiral Ld, with its source bypassed by Cb. The follower M3 drives the 200 fF mixer load and, through Cout, the 50 ohm test port. The bias block sets the stack current with a 4-bit DAC from a current that IREF biases and that tracks temperature and the res corner, so that the tester can set the gain to 13 dB at each part.

The signed-off figures come from the extracted core (Trim, Layout, and doc/datasheet.md from `signoff run signoff/lna.toml`). Several tables below were taken on the schematic of earlier cuts while the blocks were designed, and each says so and names its run. The hand figures were worked first.

## Blocks

| Block | File | Holds |
|---|---|---|
| lna_gain | circuit/lna_gain.sp | M1, M2, Cin, Cex (gate-source MIM), Cc, Cb, the split gate feed Rb1a, Rb1b and Cfeed1, Rb2, the loaders R1 (D1 to S2) and R2 (D2 to VDD) |
| lna_follower | circuit/lna_follower.sp | M3, the 2.5 mA sink M4, the gate stopper Rg, Cout |
| lna_bias | circuit/lna_bias.sp | NMOS reference, tracking current, DAC reference, fixed leg and DAC legs with their switches, PMOS sum mirror, M1 and M2 replicas, start-up clamp, VB2 level, VBF replica, TRIM pulls, bias decoupling |
| lna_esd | circuit/lna_esd.sp | RFIN diodes to VDD and from VSS, 5 x 5 um diodes on LS, RFOUT, IREF and the TRIM pins, the RC-triggered clamp from VDD to VSS |
| lna_core | circuit/lna_core.sp | the four blocks, Cdec with its damping branch (the drawn core replaces the former wire-load estimates) |
| lna | circuit/lna.sp | lna_core with Ld (10.35 nH) and Lo (11.5 nH), both Q 8, and the loop and gate resistance of M1, M2 and M3 |
| coil | circuit/coil.sp | L with a shunt C for its self-resonance and a series R that gives Q at 2.15 GHz, kept at DC |

The fixture (benches/fixture.sp) holds Lg (6.8 nH, Q 40), the Ls1 bondwire (1.5 nH, Q 30), the VDD bondwire (1 nH, Q 30), the VSS bondwire (0.5 nH, Q 30), 40 fF for the RFIN bond pad (Input ESD), the 200 fF mixer load, IREF (50 uA with 1 Mohm across it), the TRIM drivers (CMOS levels through 1 kohm, with an optional 1 ns edge, at the typical code 4 unless a testbench sets another) and the two 50 ohm ports. The pad capacitance and the mixer load go to die VSS, not to board ground.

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

The kit's MOS models have no gate resistance, and the C-only extraction adds none. The gate resistance of M1, M2 and M3 and the RFIN and LS wiring therefore sit in circuit/lna.sp, at the level above the core, so that they stay when the extracted core replaces the schematic. The core brings out the D1 end of Cc (D1_CC) and the D2 end of Rg (D2_RG), so that M2's gate resistance sits in series with Cc and M3's in series with Rg.

Each gate resistance is a kit res_generic_po of the fingers' equivalent squares, a kit poly contact resistance (mrcp1) for their licons, and an ideal part for the metal of the bars and feeds. The poly and the contacts follow the res corner and temperature. A finger of R = rp1 W / L fed through Ra at the top and Rb at the bottom reads (Ra Rb + (Ra + Rb) R / 3 + R^2 / 12) / (Ra + Rb + R), and the fingers of a device are in parallel (Layout, Input loop resistance as drawn). At typical sheet values:

| Device | Fingers | A finger | Poly | Contacts | Metal | Total |
|---|---|---|---|---|---|---|
| M1 | 64 of 5 um | 279 ohm | 3.22 ohm | 1.14 ohm | 0.85 ohm | 5.21 ohm |
| M2 | 64 of 2.5 um | 210 ohm | 2.13 ohm | 1.15 ohm | 0.5 ohm | 3.78 ohm |
| M3 | 16 of 5 um | 241 ohm | 10.52 ohm | 4.54 ohm | 0.7 ohm | 15.76 ohm |

M2 was 32 fingers of 5 um with 8.7 ohm, and is redrawn with fingers of half the width to cut its gate resistance. Rrfin (0.09 ohm) and Rls (0.63 ohm) are metal and stay ideal at their typical values.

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

The table was taken with a fixed leg of 11 units and a DAC unit of a third of the tracking current, before the range was moved twice (Layout, Trim). The stack current at code 6 would now be 30/17 of the figure in the table. XRtrack is now 1.41 um by 86.5 um, a width that the kit allows. It gives a tracking current of 15.371 uA at tt against 15.374 uA for the former 1 um by 61 um (schematic, `signoff sim runs/runs.toml bias_op --corner tt --schematic`). The tracking current comes from the bias_op testbench (runs/bias_op.csv) and the supply power from `signoff sim signoff/lna.toml power --corner tt`. The stack current is 4% above the DAC formula with the simulated tracking current (1.39 mA). We did not split this error further. The trim absorbs it, because the tester sets the gain and not the current.

M1 sees 0.51 V of Vds against a Vdsat of 0.08 V, and M2 sees 1.22 V against 0.10 V.

### Bias chain
IREF feeds a cascoded NMOS reference of 12 units, 4.17 uA each. One unit sinks the current of four long PMOS diodes (XMta1 to XMta4, 2 um by 4 um). Their Vsg less that of a wide PMOS in weak inversion (XMtf, 128 units of 2 um by 1 um, at about 1/35 of the diodes' density) falls across XRtrack, a res_high_po of 20 kohm. This tracking current feeds a second cascoded NMOS reference of one unit, so a DAC unit carries the whole tracking current. The fixed leg holds 4 units and the bits 1, 2, 4 and 8. The PMOS sum mirror (XMpd of 36 fingers into XMpo of 96) copies the total at 8/3 of its value into the M1 replica, eight single fingers of M1's size (1/8 of M1), which sets VB1. The stack current is therefore

I_stack = 8/3 x 8 x I_track x (4 + code),

about 2.6 mA at tt and code 4.

At a fixed current the gain falls with temperature, because the mobility falls, and rises with the sheet resistance of R1 and R2. The tracking current moves the other way. Its Vsg difference grows with temperature, and it flows in a res_high_po like R1 and R2. It is 15.4 uA at tt, 18.9 uA at ss_hot (+23%), 12.1 uA at ss_cold (-21%) and 12.2 uA at ff_cold (-21%), from the bias_op testbench. This halves the spread of the gain at a fixed code (see Trim).

The stack current follows IREF only through the Vsg of the long diodes. A 10% step of IREF moves it by 3.2 to 3.6% and the follower current by the full 10% (bias_step testbench, see Stability). XMtf sits in its own n-well tied to its source, so body effect stays out of the Vsg difference. The mismatch of the tracking current is small, because 0.3 V falls across XRtrack and the diodes have 32 um2 of gate.

The bias_op testbench (`signoff sim runs/runs.toml bias_op --corner C --schematic`, runs/bias_op.csv, schematic) gives the headroom of each critical device as |Vds| less |Vdsat|, the least of codes 0 and 15 (ss_hot_caplow reads as ss_hot):

| Device | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| M1 | 0.25 V | 0.17 V | 0.21 V | 0.32 V |
| XMpco, the VB2 source | 0.45 V | 0.19 V | 0.33 V | 0.74 V |
| XMpo, the VB1 source | 0.86 V | 0.59 V | 0.67 V | 1.12 V |
| XMts, the sink of the tracking diodes | 0.41 V | 0.27 V | 0.17 V | 0.55 V |
| XMtf | 0.47 V | 0.20 V | 0.36 V | 0.74 V |
| XMb3c, the cascode of bit 3 at code 15 | 0.15 V | -0.07 V | -0.01 V | 0.36 V |
| XM2ra, the cascode of the M1 replica | 0.06 V | 0.03 V | 0.23 V | 0.11 V |

M1's least headroom is at code 15, where the stack is largest and D1 lowest. XM2ra sits at the edge of saturation at ss_hot and code 0, because its Vds is Vgs1 less the level of D1, as in any wide-swing cascode. Its current is still set by the loop. The replica's drain then sits a little higher than D1, which the trim absorbs. XMts has no cascode, because the diodes leave it only 0.3 V at ss_cold.

### VB2 and the wide-swing replica
The plan stacked a diode-connected M2 replica on a diode-connected M1 replica, so that D1 would equal VB1. The first runs showed this cannot work at 1.62 V. VB2 then sits at Vgs1 + Vgs2, which the kit puts at 1.45 to 1.87 V over the corners and codes, and leaves no room for the PMOS above it (Design failures). We therefore run M1's replica as a wide-swing mirror. Its gate is on the drain of its cascode (an M2 replica with gate VB2), and VB2 comes from its own branch: 10/3 of a DAC unit (50 uA at tt, one unit mirrored from XMpld of 6 fingers into XMpco of 20) through a diode-connected M2 replica on 9.9 kohm, so VB2 = 0.5 V + Vgs2 at tt. D1 then sits near 0.5 V, the M1 replica's drain tracks it, and the PMOS output that feeds the replica drives VB1 at about 0.65 V with plenty of room.

The level current follows the tracking current. D1 therefore sits lower at the cold high-res corners, where the 1.62 V supply leaves XMpco the least room, and higher at ss_hot, where the current is largest. The level current first came from IREF, and an IREF step then moved D1 by 50 mV ahead of the stack's own change (Design failures).

The VB2 level is not trimmed, so M2's Vgs at the extreme codes differs from the replica's by a few tens of mV. D1 moves from 0.54 V (ss_hot, code 0) to 0.39 V (ss_cold, code 15), where M1 still has 0.32 V above its Vdsat. VB2 is highest at ss_hot (1.27 V), where XMpco keeps 0.19 V above its Vdsat at 1.62 V. These come from the bias_op testbench.

## Input match

The input is a series resonance of Lg + Ls1 with Cin and Ct = Cgs1 + Cex, and the Zin equation puts the real part gm1 Ls1 / Ct at the gate. With gm1 = 31.8 mS, Ls1 = 1.5 nH and Ct = 0.28 pF (Cgg1 206 fF and Cex 72 fF), that is about 170 ohm. The 164 fF of pad and RFIN load to die VSS and Lg form an L-section that brings it down to 50 ohm at the port, so the match is set at the pad and not at the gate. A 50 ohm real part at the gate is out of reach with that shunt capacitance, because the L-section can only step 50 ohm up.

We re-centred the input with the new loads by making Cex smaller (200 to 72 fF). This raises the gate voltage per source EMF, which lowers the noise of everything after M1, and moves the S11 minimum into the band. Lg and Ls1 stay at 8 and 1.5 nH. Cex of 32 fF gave 0.08 dB less NF at ss_hot, but K fell to 0.89 at the ff_cold_high crossing (doc/failures.md). A smaller Ls1 trades S11 for NF. In an earlier cut, Ls1 of 1.25 nH raised the gain, so ss_hot trimmed two codes lower and its NF did not improve (3.45 against 3.39 dB), while S11 at ff_cold rose to -7.7 dB. We kept 1.5 nH.

| Corner | S11 minimum | S11 at 2.1, 2.15, 2.2 GHz | S21 at 2.1 and 2.2 GHz |
|---|---|---|---|
| tt | -12.9 dB at 2.11 GHz | -12.9, -12.7, -12.1 dB | 13.42, 12.82 dB |
| ss_hot | -16.9 dB at 2.09 GHz | -16.9, -16.0, -14.6 dB | 13.27, 12.66 dB |
| ss_cold | -11.1 dB at 2.11 GHz | -11.1, -11.0, -10.6 dB | 13.23, 12.54 dB |
| ff_cold | -10.2 dB at 2.14 GHz | -10.1, -10.2, -10.0 dB | 13.03, 12.49 dB |

These are after trim, from the sparam testbench (`signoff sim signoff/lna.toml sparam --corner C`), on the cut before the input ESD. S21 still falls by 0.6 dB across the band. It peaks near 1.9 GHz, below the S11 minimum, where the gate voltage of the L-section is largest. In a parameterised copy of the blocks at tt and code 5, stage 1 peaks at 2.14 GHz and stage 2 at 2.10 GHz.

### With the input ESD
The ESD puts about 125 fF at RFIN at tt (Input ESD), in place of the 60 fF by which the bond pad alone is smaller than the former pad estimate. With Lg at 8 nH the worst S11 on the extracted core fell to -8.5 dB (ss_cold). Lg is now 6.8 nH, a standard value, chosen from sweeps of Lg and Ls1 on the extracted core (`signoff sim signoff/lna.toml sparam noise --corner C --at lg=...`), from 5 to 9 nH on the first ESD drawing and at 6.2 and 6.5 nH on the final one, where both gave a worse S11 at ff_cold (-9.72 and -10.18 dB), and more Ls1 lowered S11 but cost 0.4 to 0.9 dB of gain, which the hot corners need. With the present gain stage and sum mirror (Noise at the hot res-high parts), `signoff sim signoff/lna.toml sparam noise p1db stability power --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_caplow` gives (extracted layout):

| Corner | Code | S21 after trim | S11, worst in band | NF, worst in band | P1dB | K, least |
|---|---|---|---|---|---|---|
| tt | 4 | 13.30 dB | -13.03 dB | 3.08 dB | -22.65 dBm | 1.199 |
| ss_hot | 7 | 13.09 dB | -14.22 dB | 3.25 dB | -21.96 dBm | 1.160 |
| ss_cold | 2 | 13.21 dB | -11.62 dB | 2.80 dB | -24.45 dBm | 1.216 |
| ff_cold | 2 | 13.04 dB | -11.77 dB | 2.77 dB | -23.10 dBm | 1.238 |
| ss_hot_caplow | 12 | 13.06 dB | -16.75 dB | 3.10 dB | -21.81 dBm | 1.166 |

S11 holds -10 dB at every corner, with 1.62 dB to spare at ss_cold. The NF at tt is 3.08 dB, so the stretch of 3.0 dB at typical is missed by 0.08 dB.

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

The table was taken at an earlier cut with Cc of 0.24 pF and R2 of 135 ohm. Stage 1 takes most of the gain (R1 = 171 ohm). Cc (0.32 pF) forms a divider with Cgs2 and the G2 load, and R2 (102 ohm) keeps the stage-2 gain low, so that 13 dB takes more stack current (Noise at the hot res-high parts).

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

The output noise shares at 2.15 GHz, tt, code 8, with the drawn Rgate, Rrfin and Rls, from runs/noise_shares_tt.txt (schematic of the final circuit, because the extracted netlist renames the devices):

| Source | Share | Added to F |
|---|---|---|
| Port resistor (the reference) | 52.2 % | |
| M2 | 13.7 % | 0.26 |
| M1 | 11.2 % | 0.21 |
| R1 (body and heads) | 5.1 % | 0.10 |
| Rgate | 4.1 % | 0.08 |
| Lg loss | 2.9 % | 0.06 |
| M3 | 2.9 % | 0.05 |
| R2 (body and heads) | 2.6 % | 0.05 |
| Rg | 1.6 % | 0.03 |
| M4 | 1.2 % | 0.02 |
| Rb1b | 0.6 % | 0.01 |

F is 1 / 0.522 = 1.92, or 2.82 dB at 2.15 GHz on the schematic. On the extracted core with the present sizes the noise testbench gives 3.08 dB at tt and 3.25 dB at ss_hot as the largest over the band (`signoff sim signoff/lna.toml noise --corner C`), and 3.88 dB at the worst crossing (Noise at the hot res-high parts). Against the first cut's 3.77 dB without the gate and wiring resistance, the NF came back through a larger gate voltage (Cex 72 fF), more stage-1 gain (R1 from 129 to 171 ohm) and less stage-2 drive through the Cc divider. Rgate of 5.2 ohm, drawn, costs about 0.08 of F at tt.

## Noise at the hot res-high parts

The tester sets every part to 13 dB, so the stack current after trim is whatever 13 dB takes at that part's supply and temperature. The parts that need the least current at 85 C trim to the worst NF. These are the hot parts with res high, where R1 and R2 give the most gain for a current. The locked corners pair the hot parts with res low, which gives the least gain instead, so signoff/lna_crossings.toml holds the nf row at two crossings of its own, ss_hot_high and ff_hot_high (ss and ff at 1.62 V and 85 C, res and cap high). CI runs it with the other two configurations.

At these parts M1 and M2 give most of the noise after the source, so the NF follows the stack current that the trim lands on. The gain stage is therefore sized for a low gain for a current at every corner, so that every part trims to more current (doc/failures.md holds the sizes tried):
- R2 is 102 ohm, the drawn minimum of the 5.73 um resistor. A lower stage-2 gain costs little NF, because the noise of M2 and R2 reaches the input through stage 1.
- Cc is 0.32 pF. The hot parts with res and cap low (ss_hot_caplow, and the crossing ff_hot_low) already run M1 near the Gm of 1/(omega Ls1), where more current adds little gain, so they would not reach 13 dB with this R2 alone. A larger Cc raises stage 2 most where the MIM is smallest, and lowers M2's share of the noise.
- XMpd is 36 fingers, so that XMpo gives 8/3 of the DAC sum and the codes stay in range (Trim).

| Part | Code | S21 after trim | NF after trim | P1dB |
|---|---|---|---|---|
| ss_hot_high | 4 | 13.18 dB | 3.88 dB | -22.89 dBm |
| ff_hot_high | 4 | 13.24 dB | 3.74 dB | -22.28 dBm |
| tt | 4 | 13.30 dB | 3.08 dB | -22.65 dBm |
| ss_cold | 2 | 13.21 dB | 2.80 dB | -24.45 dBm |

The NF at the two crossings comes from `signoff sim signoff/lna_crossings.toml noise --corner C`. The other figures come from the sparam, noise and p1db testbenches of signoff/lna.toml, at tt and ss_cold and at the crossings in a configuration that adds their corners (extracted layout).

The landing matters at ss_hot_high. Code 4 gives 13.16 dB and 3.88 dB there, and code 3 gives 12.44 dB and 4.15 dB, so a part whose gain sits more than 0.2 dB higher at a fixed code would take code 3 and miss the row (NF at each code on a copy of the project with these sizes edited into the extracted netlist, which read 3.88 dB at code 4 as the drawn core does).

The other hot res-high parts read less: 3.80 dB at tt and 3.90 dB at ss with cap low (1.62 V, 85 C, res high, code 5 at 12.80 dB). The three crossings of runs/crossings.toml read 3.01 dB (ff_hot_low, code 12), 2.24 dB (ss_cold_low) and 2.86 dB (ff_cold_high, code 1), with S11 at most -10.75 dB (`signoff sim` of the noise and sparam testbenches with the two extra parts added to the corners of runs/crossings.toml, extracted layout). The cost is P1dB at the cold corners, which trim to little current into the low D2 load (Noise against P1dB), IIP3 at ss_cold (-15.06 dBm, model), and supply power: 10.41 mW at tt, and 15.3 mW at ss_hot_caplow on code 12, where the specification sets no limit.

## P1dB

M1 and M2 carry the same current, and the stack compresses once either signal current nears it. The trimmed cold parts run at the lowest current, so the cold corners set P1dB. With code 2 at both cold corners, P1dB is -24.45 dBm at ss_cold and -23.10 dBm at ff_cold (`signoff sim signoff/lna.toml p1db --corner C`, extracted layout). At tt the p1db_fixed testbench gives -17.98 dBm at code 0 and -23.92 dBm at code 15 (runs/p1db_codes.csv, schematic of an earlier cut). Its steps sit 6 dB above those of the p1db testbench, so that code 0 compresses inside them.

The measurement takes the lowest step as the small-signal gain, so it fails unless the two lowest steps agree in gain within 0.05 dB (quotabias/compression.py). With 3 dB steps a cubic's compression at the lowest step is about the drop to the next one, so this holds the reference within about 0.05 dB of the small-signal gain and P1dB within about 0.1 dB. At ss_cold, the corner of the lowest P1dB, the two lowest steps differ by 0.021 dB (extracted core, `signoff sim signoff/lna.toml p1db --corner ss_cold --samples 0`, before the ESD and the new bias). A tanh limiter whose lowest step lies 8 dB below its -10 dBm P1dB shows 0.13 dB between its lowest steps and would read 0.62 dB high unchecked. It now fails, and with ten steps from 20.5 dB below P1dB it reads -10.05 dBm (tests/test_compression.py).

### Noise against P1dB
R1 and R2 set the trade between the stage-2 noise share and P1dB. On the schematic of an earlier cut, with Cc of 0.24 pF and R2 near 135 ohm, each 12 ohm moved from R2 to R1 bought about 0.07 dB of NF at ss_hot and cost about 0.45 dB of P1dB at ss_cold (`signoff sim signoff/lna.toml noise p1db` on copies of lna_gain.sp with R1 and R2 changed).

M2's signal current at a given output is the D2 swing over the D2 load, so P1dB at the cold corners goes roughly with the trimmed stack current times that load. A lower R2 makes the trim land on more current, which takes most of it back, and a larger Cc makes it land on less. With R1 of 171 ohm, R2 of 102 ohm and Cc of 0.32 pF, P1dB is -24.45 dBm at ss_cold, 0.55 dB inside the specification's -25 dBm (Noise at the hot res-high parts).

## Overload

benches/overload.sp drives a 2.15 GHz tone through the 50 ohm source and Lg at a fixed code, from -20 to +10 dBm of available power in 2 dB steps of 20 ns. In each step it prints the largest voltage across three terminal pairs of each of M1, M2 and M3: gate to source, gate to drain and drain to source. It does not count a terminal against the substrate or its well.

No input power rating is given for this cut. On the drawn core at ff_cold and code 15, M2 sees 1.82 V from drain to source at -20 dBm and 1.87 V at -18 dBm. The transient then stops early in the -16 dBm step, after 1.93 V, with too small a timestep at the die VSS (`signoff sim runs/runs.toml overload --corner ff_cold --samples 0 --at fixed_code=15`, extracted layout). The same deck with a 2 ps step or with Gear integration stops at 40 ns. The testbench also reads M3's gate under its schematic name, which the extracted netlist calls xfollower_g3, so it prints no M3 figure on the extracted core.

runs/overload.csv holds the runs on the schematic of the cut before the drawn core, with a fixed leg of 11 units (`python3 -m quotabias.record overload runs/runs.toml runs/overload.csv CORNER --at=fixed_code=N`). They rate nothing on this cut.

At ff_cold and code 15, M2 has the largest Vds at small signal, because the supply is 1.98 V and D1 sits low at the highest current, so D2 swinging above VDD through Lo soon passes 1.98 V. The die supply passes 1.98 V at ff_cold from the bondwire ringing on the 1.98 V supply itself (1.99 V in the -20 dBm step on the drawn core). Diode-connected clamps at D2, G1 and D1 did not raise the limit of an earlier cut (doc/failures.md). Less DC Vds on M2 (Lo and R2 fed from a dropped and decoupled supply node) would help code 15 at ff_cold and needs a new core port.

## Trim

The DAC unit is the whole tracking current and the fixed leg is 4 units, so the stack current runs from 4 to 19 tracking currents over the codes. On the extracted core, `signoff sim signoff/lna.toml trim --corner C --samples 0` at the corners and `signoff sim runs/crossings.toml trim --corner C --samples 0` at the crossings give:

| Corner or crossing | Code | Tone gain | Distance from 13 dB |
|---|---|---|---|
| tt | 4 | 13.07 dB | 0.07 dB |
| ss_hot | 7 | 13.05 dB | 0.05 dB |
| ss_cold | 2 | 12.86 dB | 0.14 dB |
| ff_cold | 2 | 12.60 dB | 0.40 dB |
| ss_hot_caplow | 11 | 13.03 dB | 0.03 dB |
| ff_hot_low | 10 | 12.98 dB | 0.02 dB |
| ss_cold_low | 6 | 12.88 dB | 0.12 dB |
| ff_cold_high | 1 | 12.49 dB | 0.51 dB |

This table was taken before the gate resistance of M1, M2 and M3 went in. Every corner and crossing landed on codes 1 to 11. With the present R2, Cc and sum mirror the tester lands tt on code 4, ss_hot on 7, ss_cold on 2, ff_cold on 2 and ss_hot_caplow on 12, within 0.26 dB of 13 dB, and its ten mismatch samples at each corner on codes 1 to 14, within 0.51 dB (`signoff run signoff/lna.toml`, extracted layout), so every corner keeps a code to spare at both ends. The tester was not run at the crossings on this cut.

The range is set by the two ends. From the extracted sweeps, 13 dB needs about 5.0 units of the DAC sum at ff_cold_high, 15.6 at ss_hot_caplow and 15.9 at ff_hot_low, a ratio of 3.2, and this ratio has to fit between codes 1 and 14. Both hot crossings land on code 12 with three codes to spare, and ff_cold_high on code 1. A linear 4-bit DAC then steps the current by 1/(4 + code), so the steps are large at the low codes and small at the high ones:

| Corner or crossing | S21 at codes 0, 1, 2 | S21 at codes 10, 11, 12 |
|---|---|---|
| ff_cold_high | 11.70, 13.04, 14.01 dB | 17.22, 17.40, 17.55 dB |
| ss_hot_caplow | 6.63, 8.15, 9.25 dB | 12.75, 12.92, 13.06 dB |
| ff_hot_low | 7.18, 8.53, 9.51 dB | 12.71, 12.87, 13.02 dB |

These are from `signoff sim runs/crossings.toml sweep --corner C --samples 0` (extracted layout). At code 15 the two hot crossings reach 13.31 and 13.33 dB. The cold corners land with up to half a step of 1.0 to 1.35 dB, which is where the largest distances from 13 dB come from. A finer step at the low codes needs a DAC whose step grows with the code, or a tracking current that follows temperature and the res corner more closely, so that the range shrinks.

The supply power at tt and the trimmed code 4 is 10.41 mW (`signoff sim signoff/lna.toml power --corner tt`, extracted layout). At code 15 the stack carries 6.66 mA at ss_hot, where D1 sits at 0.35 V and M1 keeps 0.17 V above its Vdsat. XMb3c, the cascode of bit 3, is then 72 mV below its Vdsat, so the top codes at the hot corners carry less than the 7.6 mA of the formula. At ss_cold and code 15 D1 falls to 0.30 V, M1 keeps 0.21 V and XMb3c sits 10 mV below its Vdsat (`signoff sim runs/runs.toml bias_op --corner C --schematic`, schematic).

The tables below, up to Mismatch and crossings, come from schematic runs with a fixed leg of 11 units and a DAC unit of a third of the tracking current, and show how the tracking current works. It halves the spread of the gain at a fixed code. With the first landing's bias (IREF alone, a fixed leg of 6.4 units and a 1/32 replica) the same runs gave:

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
With 10 mismatch samples at the hot end and at the two corners that land lowest, `signoff sim signoff/lna.toml trim --corner C --samples 10` (extracted layout) gives:

| Corner | Codes over 10 samples | Tone gain over the samples | Largest distance from 13 dB |
|---|---|---|---|
| ss_hot_caplow | 9 to 14 | 12.90 to 13.06 dB | 0.11 dB (sample 5) |
| ss_cold | 2 to 3 | 12.71 to 13.38 dB | 0.38 dB (sample 7) |
| ff_cold | 2 to 3 | 12.73 to 13.41 dB | 0.41 dB (sample 2) |

The replica is eight single fingers and the DAC reference a single unit at the centre of the DAC array. At ss_hot_caplow, where a step is 0.2 dB, the samples spread over five codes, and the largest distance stays at half a step. At the cold corners the step is over 1 dB, so the samples move by one code and land within half a step. With the present sizes, `signoff run signoff/lna.toml` runs 10 samples at each of the five corners, and the largest distance is 0.51 dB (ss_cold, sample 1 on code 1, extracted layout). Before the range was moved, the samples landed within 0.41 dB at the four corners, and ss_hot_caplow's ten samples all sat on code 15 at 11.49 to 12.00 dB.

The crossings land as in the table of Trim. Their NF, S11, P1dB and K were taken only on the earlier range (runs/crossings.csv). At ff_cold_high, which lands lowest, P1dB is -22.67 dBm on code 1 (`signoff sim runs/crossings.toml p1db --corner ff_cold_high --samples 0`) and K is at least 1.170 with abs(Delta) at most 0.975 (`signoff sim runs/crossings.toml stability --corner ff_cold_high --samples 0`), both extracted.

### Moving the range
Two device counts set the range, so a change of the gain stage can be met in the bias. Each unit added to or taken from the fixed leg (XMfix1 to XMfix4, with the m of XMfixc) moves the code of every corner by one. A unit added to the DAC reference (XMdac1, with the m of XMdacc) halves the DAC unit and the whole range. XRtrack scales it continuously. The ratio of the sum mirror (XMpd against the 96 fingers of XMpo) scales the stack current of every code and leaves the DAC unit and the VB2 level as they are. The VB2 level follows the DAC unit, so XMpld or XRlevel must move with the second count to keep D1 near 0.5 V.

A second band will need about 1 dB less gain from the trim at the same code. We plan it as a few more fixed units on dac_sum, each with its own cascode finger and a switch driven by a band pin, so that the band moves every code by a fixed count. The pin is not added yet. The units go into the DAC array as a leg of their own, the cascodes into the cascode row and the switch beside XMb0s to XMb3s. The array has room for them (Layout, Matching).

### TRIM pins
The typical part lands on code 4 on the extracted core, so the TRIM pulls set code 4 (TRIM2 to VDD, TRIM0, TRIM1 and TRIM3 to VSS) when the pins are left open, and the fixture's typical code is 4. On the extracted core at tt, the open-pin row gives S21 within 0.003 dB of code 4 driven (`signoff sim signoff/lna.toml open --corner tt`). The other corners were not run with these pulls.

The pins drive the gates of the DAC switches, so a level between the rails acts as an analog current control. The trim_levels testbench (`signoff sim runs/runs.toml trim_levels --corner C`, runs/trim_levels.csv) sweeps one pin at a time through the 1 kohm driver, the others at the typical code, and reads the pin voltage at 10% (VIL) and 90% (VIH) of the current step. On the schematic of the cut before the drawn core the four pins agree within 4 mV:

| Corner | VIL | VIH |
|---|---|---|
| tt | 0.63 V | 0.92 V |
| ss_hot | 0.64 V | 0.99 V |
| ss_cold | 0.73 V | 0.98 V |
| ff_cold | 0.63 V | 0.86 V |

Drive the TRIM pins at CMOS levels (0 V and VDD). On the drawn core the pins switch at 0.71 to 0.72 V and 1.21 V at ss_hot (R25); the 0.63 V and 1.0 V levels come from the schematic of an earlier cut and do not hold. With the present R2, Cc and sum mirror, TRIM0 to TRIM2 switch at 0.715 to 0.720 V and 1.209 to 1.212 V at ss_hot (`signoff sim runs/runs.toml trim_levels --corner ss_hot --samples 0`, extracted layout). That run stopped at its 30-minute limit before TRIM3, and the other corners were not run on the drawn core.

## Stability

K is least at 1.116 (ss_hot, code 15, 20 GHz) over the four corners, and 1.064 at the ff_cold_high crossing (code 15, 1.59 GHz). |Delta| is largest at 0.1 GHz (0.985 at ff_cold), where both ports are reactive. These are from `signoff sim signoff/lna.toml stability --corner C` and runs/crossings.csv. The first runs gave K = 0.956 at ff_cold, code 2 and 0.83 GHz, from the series resonance of the VDD and VSS bondwires with Cdec (20 pF at cap low). A damping branch of 18 pF in series with 8.4 ohm across Cdec, near sqrt(L/C) of the bondwires, removes it.

The die VSS bondwire feeds the output current back into the input through the pad capacitance. At 0.5 nH it raises S21 by 0.60 to 1.09 dB (the project's vss_feedback row), and every row of the specification is run with it. It also sets S12 below the band. In an earlier cut at the ff_cold_high crossing and code 15, S12 was -23 dB near 1.6 GHz against -51 dB with an ideal VSS, and 0.25 nH lifted K there from 0.89 to 1.98. The macro needs at most 0.5 nH from die VSS to board ground, for example two bondwires or a downbond.

### Below 0.1 GHz
The stability testbench also runs from 10 to 100 MHz at every code and prints k_low_min and s11_low_max there, which the project's k_low and s11_low rows judge. |S11| peaks near 35 MHz, where the bias loops cross over and the input is nearly open. The first cut reached 1.0001 at ss_cold and ff_cold. Rb1 is now split into two 21 kohm halves with 1.8 pF (Cfeed1) from the midpoint to VSS, so that G1 sees 21 kohm to AC ground near the crossover. |S11| is then at most 0.9986 (ff_cold, code 15, 42 MHz) and K is above 400 over this range. The split costs about 0.03 dB of NF at ss_hot, and lengthens the settling after a code step from 0 to 15 at tt from 720 to 800 ns (runs/settle.csv).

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

## Input ESD

M1's gate oxide sits one MIM capacitor behind RFIN, so the input carries its own protection, circuit/lna_esd.sp in lna_core. A positive discharge at RFIN runs through the pd2nw diodes into VDD and on through an RC-triggered NMOS clamp into VSS. A negative one runs from VSS through the pw2nd diodes. The protection's capacitance sits at RFIN inside the match, so the fixture's pad capacitance now holds the bond pad alone (60 x 60 um of metal5 on metal4, 40 fF from the kit's Magic extraction values for metal4 over substrate), and Lg is 6.8 nH (Input match).

| Device | Size | Reason |
|---|---|---|
| XDrfinp1 to 8, RFIN to VDD | pd2nw_05v5, eight stripes of 0.45 x 12 um | the positive path also crosses the clamp and the rails, so this side gets the lower resistance |
| XDrfinn1 to 4, VSS to RFIN | pw2nd_05v5, four stripes of 0.45 x 12 um | at 0 V, so at its full zero-bias capacitance |
| Pin diodes | 5 x 5 um, to VDD and from VSS | IREF and TRIM0 to TRIM3 both ways, LS to VDD only (M1's source junctions serve the VSS side) |
| XRtrig, XCtrig | 150 kohm res_high_po, 3.6 pF MIM | 0.54 us, outlasts the 150 ns decay of a discharge |
| XMdrvp, XMdrvn | 40 um PMOS, 4 um NMOS, l 0.15 | the PMOS charges the clamp gate in about 1 ns |
| XMclampesd | nfet_01v8, 400 fingers of 8 um, l 0.15 | 3200 um carries 1.3 A at about 2 V of VDD, with room for the rails |

Stripes give junction edge, which carries the discharge, for little bottom area, which sets most of the capacitance. The eight VDD stripes have twice the edge of the kit's least ESD pad (sky130_ef_io__analog_minesd_pad, one 11 V diode of 50 um2 and 102 um a side), and the four VSS stripes as much.

RFOUT has no diodes. It meets no gate, only Cout, whose far plate MIX carries M3's source and M4's drain junctions to VSS. With 5 x 5 um diodes there, the p1db testbench stalled once the output swing forward-biased the pw2nd diode (doc/failures.md).

### Capacitance at RFIN

benches/esd_cap.sp holds the block alone with RFIN at 0 V and VDD at the corner's supply, next to the kit pad's two diodes at the same bias (`python3 -m quotabias.record esd_cap runs/runs.toml runs/esd.csv C --schematic`, runs/esd.csv, diode models):

| Corner | ESD diodes at RFIN | Kit's least ESD pad |
|---|---|---|
| tt | 66.7 fF | 84.0 fF |
| ss_hot | 76.6 fF | 96.9 fF |
| ss_cold | 71.8 fF | 91.3 fF |
| ff_cold | 56.3 fF | 70.3 fF |
| ss_hot_caplow | 76.6 fF | 96.9 fF |

The macro's diodes give 20 to 21 % less capacitance than the kit's least ESD pad at every corner, with the same edge to VSS and twice the edge to VDD. The drawing adds 58 fF of metal at RFIN (RFIN to VSS from 35.0 to 52.5 fF and to VDD from 0 to 40.5 fF, `signoff extract signoff/lna_core.toml`, extracted layout), most of it the generator's stripe metal beside its taps and the metal1 on the taps. At tt the ESD therefore puts about 125 fF at RFIN, where the former pad estimate held 60 fF more than the bond pad alone.

### Human-body discharge

benches/esd_hbm.sp discharges 100 pF charged to 2 kV through 1.5 kohm, with a 10 ns rise, into RFIN of the unpowered part in its package, with VSS grounded and every other pin open, in both polarities over 1 us (`signoff sim runs/runs.toml esd_hbm --corner C --schematic`, runs/esd.csv). The kit's junction diodes carry no working series resistance, so each gets one scaled from the kit's ESD diode model (benches/esd_diode_rs.ctl): 1.11 ohm for 100 um of junction edge, 4.46 ohm a stripe, 0.56 ohm for the eight stripes to VDD and 1.11 ohm for the four to VSS.

We hold every 1.8 V gate oxide below 3.96 V, twice the highest operating supply. The kit gives no rating of its gate oxide for a pulse of 150 ns, so we take a bound with a wide margin and cite no breakdown figure. The project's row esd_supply holds the die VDD to the same bound in a discharge into VDD.

| Corner | M1 oxide, positive | M1 oxide, negative | Core RFIN, positive | Core RFIN, negative | Die VDD, positive |
|---|---|---|---|---|---|
| tt | 3.07 V | 2.36 V | 3.76 V | 2.80 V | 1.98 V |
| ss_hot | 3.13 V | 2.34 V | 3.79 V | 2.74 V | 2.12 V |
| ss_cold | 3.26 V | 2.43 V | 3.90 V | 2.83 V | 2.07 V |
| ff_cold | 2.95 V | 2.36 V | 3.65 V | 2.83 V | 1.84 V |
| ss_hot_caplow | 3.01 V | 2.26 V | 3.79 V | 2.74 V | 2.73 V |

- The discharge peaks at 1.28 A. In the positive polarity the VDD diodes and the clamp each carry all of it, in the negative one the VSS diodes do, and the other side carries about 1 mA.
- M1's oxide sees the core's RFIN scaled by Cin over Cin and the gate's own capacitance, about 0.83.
- The metal of the path is not in the schematic. By hand from the drawing it is 0.29 ohm (0.15 ohm from the VDD stripes through metal5 and metal4 straps to the clamp, 0.14 ohm from the clamp back to the VSS pin), and a resistive grid over the drawn metal3 to metal5 gives 0.31 ohm. At 1.28 A that adds 0.4 V at the core's RFIN and 0.33 V at M1's oxide, which puts the worst at 3.59 V (ss_cold), 0.37 V inside the bound.
- The largest voltage across any two nets of the core is the core's RFIN to LS, 3.90 V at ss_cold (4.3 V with the rails). Between them sit Cin and Cex in series, and the 5 V pw2nd diodes to VSS, inside their rating.
- The clamp carries more than 10 mA for 729 to 743 ns, so it stays on through the whole decay.
- The three crossings read the same within 0.2 V (runs/esd.csv).

Compact models do not hold at these currents. The diodes' series resistance is scaled, not extracted, the rails are added by hand, and neither the clamp's snapback nor heating is modelled, so every figure in this section is an estimate. The schematic lumps M1's gate resistance ahead of the core's RFIN, so the pad node is left out (doc/failures.md).

### Clamp at power-up

The trigger constant is 0.54 us, so the supported VDD ramp is 5.5 us or slower, ten constants. The power_up testbench feeds VDD from a supply with 1 ohm of source resistance, so that a clamp that holds the supply down would show in the settling (runs/power_up.csv, `signoff sim runs/runs.toml power_up --corner C --schematic`, schematic because benches/esd_diode_php.ctl names the diode instances). The clamp counts as on while its gate is above 0.5 V.

| Corner | 5.5 us ramp, clamp gate | 10 ns ramp, supply peak | 10 ns ramp, clamp on | 10 ns ramp, settled | 5.5 us ramp, settled |
|---|---|---|---|---|---|
| tt | 0.20 V | 422 mA | 745 ns | 1.82 us | 1.75 us |
| ss_hot | 0.19 V | 327 mA | 697 ns | 1.69 us | 1.64 us |
| ss_cold | 0.23 V | 324 mA | 849 ns | 2.44 us | 2.17 us |
| ff_cold | 0.22 V | 553 mA | 837 ns | 2.02 us | 1.83 us |
| ss_hot_caplow | 0.18 V | 327 mA | 556 ns | 1.45 us | 1.38 us |

Settled is the time from the end of the ramp until the stack current stays within 1 % at code 0, and code 15 is faster at every corner. The supported ramp leaves the clamp gate at 0.23 V at most. A 10 ns ramp fires the clamp, which holds the die supply down by about 0.4 V for 0.6 to 0.85 us, and the part is up within 0.3 us of the time that it takes after a supported ramp. A 0.2 V step of the supply in 1 ns, 8 us after the ramp, lifts the clamp gate by at most 36 mV.

### Leakage

At 1.98 V with every pin at 0 V, the clamp leaks 0.30 nA at tt, 13 nA at ss_hot and ss_hot_caplow (85 C), and under 1 pA at the cold corners. The whole block leaks 6.3 nA at tt and 27.6 nA at ss_hot (runs/esd.csv, schematic). At the crossing ff_hot_low (ff, 85 C) it leaks 1.30 uA, almost all in the clamp driver's PMOS (40 um at l 0.15, gate at its source), which counts against a later power-down current.

## Layout

The core is drawn by layout/lna_core.tcl in Magic from the kit's device generators and is 378 x 315 um (118,970 um2). Every device size and count sits in the tables at the top of the script, and the rows, buses and tracks are computed from them. A table that does not add up to the sizes (the PMOS rows against the finger counts) stops the script, so no GDS is written. The signal path runs along the bottom, the bias block sits above it on the left and the decoupling capacitors fill the upper right. Two metal3 rails (VSS below VDD) run across the core at y = 122 to 128.4 um between the signal path and the rest. They sit 2 um higher than before, so that Cfeed1 fits over the input row.

| Region | Place (um) | Holds |
|---|---|---|
| Signal path | y 0 to 124 | Cin, M1 row with its replica, Cex, Rb1a, Rb1b and Cfeed1, Cc, R1, Rb2, M2 row over Cb, R2, Rg, M3 row, M4 row, Cout |
| Bias block | x 4 to 140, y 133 to 315 | risers, the two NMOS unit arrays, cascode row, switch row, four PMOS rows, two Mtf rows, Rtrack, Rref, Rdac, Rlevel, TRIM pulls |
| Decoupling field | x 142 to 378, y 135 to 309 | Cvb1, Cvb2 and Cvbf in one row, Cdec (7 x 2) above, Csnub (5 x 2) and Rsnub on top |
| Input ESD | RFIN stripes over Cin's top edge (x 20 to 36, y 116 to 128), clamp in the free corner of the bias block (x 93 to 135, y 133 to 192), driver and Ctrig right of Cout, Rtrig along the bottom edge, pin diodes beside their pins | the four VSS stripes left of the eight VDD stripes, the clamp as five rows of 80 fingers, metal5 and metal4 straps from the stripes to the clamp and on to the VSS pin |

The bias block is built from the bottom up. Each row has its own tap ring and a channel of metal3 tracks above it, and a metal4 riser at the left edge joins the tracks of each net in every channel that holds it.

| Row (bottom to top) | Devices |
|---|---|
| Mirror array | XMref1 to XMref12, XMts, XMfl (two units), all on mirror_gate |
| DAC array | XMdac1, XMfix1 to XMfix4, XMb0u1 to XMb3u8, XMlev1, all on dac_gate |
| Cascode row | XMrefc, XMflc (gate IREF), XMdacc, XMfixc, XMb0c to XMb3c, XMlevc (gate dac_in), XM2ra, XM2rb, XMclamp |
| Switch row | XMb0s to XMb3s |
| Sum mirror, two rows | XMpd and XMpo |
| VB2 and VBF row | XMpco, XMpfo, XMpld, XMpfd |
| Tracking diodes | XMta1 to XMta4 |
| Mtf, two rows of 64 | XMtf, in its own n-wells |
| Top | XRref, XRdac, XRlevel, XRpull0 to XRpull3 (20 segments of 25 um each) |

XRtrack is one straight segment, 1.41 um wide and 86.5 um long, right of the Mtf rows between them and the VDD riser of the block. It runs from just above the sum mirror to the top of the core, which it raises by 5 um. Series segments would each add a head of about 220 ohm at this width, which the schematic's single resistor does not have. XMclamp (w 10 um) is drawn as two fingers of 5 um so that it fits the cascode row. The TRIM pulls take their connections from the open code set at the top of the script.

The ports are labelled on metal in the top cell. RFIN (left edge), LS, D1 (bottom edge) and RFOUT (right edge) are on the boundary, as are VDD and VSS (left ends of the rails), IREF and TRIM0 to TRIM3 (top edge). D2, S2 and MIX are labelled on their metal next to M2, Cb and the M4 row. The substrate is VSS and every row has its own tap ring.

### ESD path
The discharge from RFIN must reach the clamp and the VSS pin through little metal, because 1 ohm at 1.3 A costs 1.3 V at the core's RFIN. The clamp sits near the VSS pin at the left end of the rails, and a metal5 strap over metal4 runs from a metal4 pad beside the RFIN stripes to it. A second strap leaves the clamp's sources over the bias block and down the left edge to the VSS pin. Neither crosses an RF net. By hand the path is 0.29 ohm: 0.15 ohm on the VDD side (taps, via stacks, strap and the clamp's drain columns) and 0.14 ohm on the VSS side. The sheet and via values are the kit's typical ones from its Magic technology file (metal3 and metal4 0.047, metal5 0.029 ohm per square, via3 3.41 and via4 0.38 ohm a cut). A grid of 0.5 um over the drawn metal3 to metal5 gives 0.31 ohm. The straps added 1.45 fF to RFIN, and the two extra stripes 8.6 fF.

### Signal path
RFIN enters on metal3 at the left edge into the bottom plates of Cin, so their 35 fF to the substrate load the pad side. The two top plates join on metal4 in the 3.8 um between the units, and one metal4 strap, 1.5 um wide and 8 um long, takes G1 between the units' bottom-plate strips to a metal4 riser over the metal3 C that closes both gate bars of M1. A via3 array runs up the whole C, so that the top bar is fed on metal4 as well. Cex (6 x 6 um) sits below the C, with its top plate on the same riser and its bottom-plate strip under the LS strap. The strap crosses no VSS metal, and the riser stands 0.6 um from M1's ring, where the C stood before.

M1 is 64 fingers of 5 um at a 0.48 um pitch, in two halves of 32. The generator staggers the poly contacts at this length, one end a finger, so the script adds a poly bar at each end with a licon and an mcon on every finger. Each gate bar is 0.5 um wide, with metal1, metal2 and metal3 stacked on one footprint, and runs the length of the row. The top bar sits 0.6 um further out than the generator's contacts, with every finger drawn out to it, because the drain strips couple to whatever lies at their ends. The ring of an RF row is 1 um further from the devices than in the bias rows.

The metal1 on M1's strips covers only the top 20% of the drain strips and the bottom 55% of the source strips (70% on M2). Full strips side by side made more than half of the drain-source capacitance. The drain bus (metal2 and metal3) lies over the top end of the strips and the source bus over the lower half, 1.8 um apart. LS leaves the source buses through via3 arrays onto a metal4 strap 34 um wide and 88 um long that ends at the LS pin and also covers the bottom-plate strip of Cex. The two halves' sources join only through this strap, and their drains join on a metal4 bridge over the replica, so neither net runs on metal3 over it. D1 leaves the end of the drain bus of the right half on a metal4 column 2 um wide, 7 um from the LS strap, that feeds R1, the D1 pin and the bottom plate of Cc. M2 is drawn the same way, with S2 going down on metal4 onto the top plates of Cb. M3 has the same buses and gate bars, with full metal1 and no raised bar, and MIX goes right on metal4 over the drain bus of M4 to the spine of Cout.

Rb1b rises from the right end of M1's top gate bar, and Rb1a comes down beside it to its VB1 head, which goes up on metal4 to the routing channel above the rails. Their top heads meet as bias_feed1 on the top plate of Cfeed1, which sits over the input row with its plate merged into the VSS rail. Cfeed1 is turned, so that its bottom-plate strip faces away from the resistors. Cc (12.5 x 12.5 um) is turned the same way, so that its bottom-plate strip lies on the top of the D1 column, and its top plate (G2) drops on metal4 to a via3 array on the metal3 C of M2. Rb2 runs 2 um above Cc. Other metal3 keeps 1.4 um from the capacitor layer of every MIM (capm.11).

### Matching
- The M1 replica (XM1r1 to XM1r8) is one row of eight fingers between the two halves of M1 in the same ring, 0.6 um from each half, with a 2-finger dummy at each end of the row. It sees the same finger pitch, gate bars and ring as M1. Its drains (even strips) join on metal2 between the buses and leave in one drop, its gate in another, and its sources drop to the ring.
- The mirror array is one row of 15 single-finger units with a dummy at each end. Each net's units are placed in mirrored pairs about the centre, one pair of each net in turn, and XMts sits at the centre, so the reference, XMts and XMfl all have their centroid at the centre.
- The DAC array is one row of 21 units with a dummy at each end, placed the same way. Three legs have a single unit. The DAC reference sits at the centre, with bit 0 and the level unit one 2.48 um pitch to either side. Every other leg has its centroid at the centre. The row had 36 units before the range was moved, so the block keeps room for about 15 more units, with their cascode fingers and switches in the rows above.
- The sum mirror (XMpd, 36 fingers, and XMpo, 96) is cross-coupled over two rows, XMpd then XMpo on the first and XMpo then XMpd on the second, so both centroids are at the centre of the rows.
- In the VB2 and VBF row, XMpco, XMpfo and XMpld are split in halves placed symmetrically about XMpfd.
- Each PMOS row has a 2-finger dummy of its own size at each end, with gate, drain and source tied to its ring.
- XMtf sits in two n-wells of its own, whose tap rings are track_source. The rings are joined on metal1 and to XRtrack on metal2, and the wells keep 2 um from the VDD wells.
- The M4 sink row holds its replica XM4r between two halves of M4 (12 and 13 fingers), with a dummy at each end and one gate bar for all of them.

### Input loop resistance as drawn
The resistors of circuit/lna.sp are worked out from the drawing with the kit's typical sheet and contact values (rp1 48.2, rl1 12.2, rm1 and rm2 0.125, rm3 and rm4 0.047 ohm/sq, rcp1 145.28, rcl1 9.3, rcvia 4.5, rcvia2 and rcvia3 3.41 ohm a cut). Each finger of M1 is a poly line of R = rp1 W / L = 48.2 x 5 / 0.15 = 1607 ohm with its gate load spread along it, fed from both ends. The top end adds 0.71 um of 0.15 um poly out to the raised bar (on every other finger partly through the generator's 0.33 um pad, 199 ohm on average), half a square into the bar, a licon and an mcon, Ra = 378 ohm. The bottom end adds 0.11 um of poly, Rb = 214 ohm. Such a line reads (Ra Rb + (Ra + Rb) R / 3 + R^2 / 12) / (Ra + Rb + R) = 279 ohm, so the 64 fingers give 4.36 ohm. The gate bars (metal1, metal2 and metal3 in parallel, 53.7 mohm a um) fed from the C and loaded finger by finger add 0.49 ohm, the via3 array on the C 0.07 ohm, and the Cin strap with the top plates 0.29 ohm (0.25 ohm of it in the strap). Rgate is therefore 5.2 ohm, against the 3.3 ohm planned, most of the difference in the poly out to the raised top bar. circuit/lna.sp now splits it into its poly (XRg1p), contacts (Rg1c) and metal (Rg1m), and M2 and M3 follow the same formula (Input loop resistance).

Rrfin is the metal3 path from the RFIN pin into Cin's bottom plates. A resistive grid of the drawn plates at 0.25 um, with the capacitor's current drawn evenly over its area, gives 0.09 ohm. The same grid gives 0.12 ohm for the LS strap from the source buses to the LS pin.

In M1's source, 7 of the 14 licon rows of a source strip lie above the metal1, and their current runs down bare li (0.17 um wide, 71.8 ohm a um) to the top mcon. Summed row by row, this is 13.2 ohm a strip, or 0.41 ohm for the 32 source strips. The 7 mcons and 5 via1 cuts of each strip add 0.07 ohm, the via2 and via3 arrays of the source buses 0.02 ohm and the LS strap 0.12 ohm, so Rls is 0.63 ohm. These figures are hand calculations from the drawing, not extracted. Magic extracts no resistance here.

### Checks
`signoff run signoff/lna_core.toml` ends in SIGNOFF PASS. It passes DRC (the kit's KLayout deck and Magic's full rules), LVS, the s21_core row at the four corners (12.85 dB at least, at ss_hot) and the layout fault (tests/faults/d1_via_missing.patch, caught by LVS as a drain net of M1 cut off from D1). It takes 33 s on this machine, of which DRC is 23 s and LVS 6 s. The extracted wiring capacitance (lna_core.wiring_fF) is 6033 fF.

The table gives the extracted capacitance of the signal nets, from build/extracted/lna_core.spice after `signoff extract signoff/lna_core.toml` (extracted layout).

| Net | Total | Largest parts |
|---|---|---|
| RFIN | 202 fF | 167 fF to G1, 35 fF to VSS |
| G1 | 233 fF | 167 fF to RFIN, 33 fF to VSS, 22 fF to LS, 10 fF to D1 |
| G2 | 41 fF | 15 fF to VSS, 12 fF to D1, 9 fF to S2, 5 fF to D2 |
| D1 | 68 fF | 29 fF to LS, 15 fF to VSS, 12 fF to G2, 10 fF to G1, 1 fF to the replica drain |
| S2 | 382 fF | 358 fF to VSS, 15 fF to D2, 9 fF to G2 |
| D2 | 32 fF | 15 fF to S2, 9 fF to VSS, 5 fF to G2, 3 fF to G3 |
| MIX | 224 fF | 170 fF to RFOUT, 28 fF to VSS, 16 fF to VDD, 7 fF to VBF |
| RFOUT | 223 fF | 170 fF to MIX, 53 fF to VSS |
| bias_feed1 | 85 fF | 83 fF to VSS |

Against the core drawn before the gain stage was resized, G1 to VSS fell from 62 to 33 fF, because Cin's bottom plate now sits on RFIN, which gained 35 fF to VSS. G2 fell from 60 to 41 fF with the smaller Cc and its bottom plate on D1. D1 fell from 81 to 68 fF and D2 from 35 to 32 fF. Part of that comes from the metal1 cover of the RF strips, which the script had swapped (Design failures). The 170 fF between the plates of Cin and of Cout is the extraction's own addition of about 5% to every MIM, and part of G1 to LS is Cex's own in the same way.

Most of what is left on the signal nets sits inside the devices or the capacitors and does not follow the wiring:
- D1 to LS and D2 to S2 come from the li strips of M1 and M2, which run side by side over the whole finger width.
- G1 to D1 and G2 to D2 come mostly from the gate fingers next to the drain strips.
- G1 to VSS is mostly the two gate bars of M1 and the C, which the low gate resistance needs.
- G2 to VSS and S2 is mostly M2's gate bars and fingers. G2 costs stage 2 part of its gain, because Cc divides with Cgs2 and this load.

### Extracted figures
The whole-amplifier testbenches run on the extracted core through the layout key in signoff/lna.toml, with the coils, bondwires, fixture and the input loop resistance above. The extracted core has 1.33 dB less S21 than the schematic without wire loads at tt and a fixed code (11.84 against 13.17 dB at code 8 with a fixed leg of 11, `signoff sim runs/runs.toml sweep --corner tt` with and without `--schematic`). With 11 fixed units the tester then landed tt on code 13 and ss_hot on code 15 at 12.01 dB, 0.99 dB short (Design failures). From the extracted sweeps, 13 dB needs about 32 units of DAC current at ss_hot, 23.5 at tt, 18.3 at ss_cold and 19.2 at ff_cold. This spread of 13.5 codes does not fit between codes 2 and 12, so the fixed leg cannot put ss_hot at code 12 or below and both cold corners at 2 or above. We chose 16 fixed units, which keeps both cold corners at code 2 or above and lets ss_hot sit on the top code a little short of 13 dB. The range was moved again for the fifth corner, ss_hot_caplow (Trim). The two tables below were taken before that, with 16 fixed units and a DAC unit of a third of the tracking current, so their codes and the figures that follow the code are those of the earlier cut.

`signoff sim signoff/lna.toml trim --corner tt,ss_hot,ss_cold,ff_cold --samples 10 -j 4` (extracted layout) gives:

| Corner | Code | Tone gain | Codes over 10 samples | Largest distance from 13 dB over the samples |
|---|---|---|---|---|
| tt | 8 | 13.08 dB | 6 to 9 | 0.10 dB (sample 1) |
| ss_hot | 15 | 12.82 dB | 14 to 15 | 0.41 dB (sample 7) |
| ss_cold | 2 | 12.87 dB | 1 to 4 | 0.19 dB (sample 2) |
| ff_cold | 3 | 12.92 dB | 1 to 5 | 0.16 dB (sample 4) |

`signoff sim signoff/lna.toml sparam noise p1db stability --corner tt,ss_hot,ss_cold,ff_cold -j 4` (extracted layout) gives:

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Code found by the S21 search | | 7 | 15 | 2 | 3 |
| S21 at 2.15 GHz after trim | at least 11 dB | 12.90 dB | 12.85 dB | 12.91 dB | 12.96 dB |
| S21 before trim (code 8) | | 13.12 dB | 11.64 dB | 14.59 dB | 14.20 dB |
| NF over 2.1 to 2.2 GHz, largest | at most 4.0 dB | 3.29 dB | 3.55 dB | 2.95 dB | 2.77 dB |
| S11 over 2.1 to 2.2 GHz, largest | at most -7 dB | -11.82 dB | -13.57 dB | -10.53 dB | -10.52 dB |
| Input P1dB at 2.15 GHz | at least -25 dBm | -21.95 dBm | -21.76 dBm | -23.49 dBm | -22.30 dBm |
| Least K, 0.1 to 20 GHz | above 1 | 1.154 | 1.138 | 1.159 | 1.172 |
| Largest abs(Delta), 0.1 to 20 GHz | below 1 | 0.975 | 0.966 | 0.971 | 0.983 |
| k_low_min, 10 to 100 MHz | above 1 | 993 | 1500 | 1286 | 630 |
| s11_low_max, 10 to 100 MHz | below 1 | 0.9981 | 0.9977 | 0.9982 | 0.9985 |

Every figure meets its limit, and S11 stays below -10.5 dB at every corner, so Cex stays at 72 fF. The input drawn before missed -7 dB at ss_cold (-6.76 dB). The spread of S21 after trim is 0.11 dB. At the ff_cold_high crossing, K is at least 1.17 and abs(Delta) at most 0.974 (`signoff sim runs/crossings.toml stability --corner ff_cold_high --samples 0`, run through quotabias.record, extracted layout). runs/crossings.csv was not rewritten. The rows of signoff/lna.toml that these benches do not cover also hold on the extracted core (`signoff sim signoff/lna.toml power bias_step vss --corner tt,ss_hot,ss_cold,ff_cold -j 4`). The supply power at the trimmed code is at most 10.09 mW (ss_hot), the IREF step overshoots by at most 0.24% (ff_cold, code 0), and the VSS bondwire shifts S21 by at most 0.91 dB (ff_cold).

The search of the sparam testbench uses small-signal S21 and lands tt on code 7, one below the tester's tone search, which sets the open code.

## Model

model/lna.va is a two-port Verilog-A model of the macro between RFIN, LS and RFOUT, compiled by OpenVAF and loaded by ngspice with pre_osdi. model/lna.sp wraps it in the pins of lna, with the pins that it does not model (MIX, IREF, TRIM3 to TRIM0) loaded to VSS. Its branches read like the equations:

- Input: Cpin from the gate node to VSS, then Rg, Cgs from gate to LS and a current gm1 vgs from LS to VSS. With the bondwire Ls1 outside, this is the series network of the Zin equation, Rg + gm1 Ls1 / Cgs + j omega Ls1 + 1 / (j omega Cgs).
- Gain: a current gain (vgs + c3 vgs^3) into a 1 ohm parallel tank (f0, Q), whose voltage drives a Norton source of 1 S behind Rout and the series Cout to RFOUT. c3 is signed, and the fit keeps its sign.
- Noise: a white voltage en in series with the input and a current in from the gate node to VSS, split into a part correlated with en through Gcor + j Bcor and an uncorrelated part. Bcor scales with frequency through a ddt.

The model testbench fits it at each corner to the extracted core at the code that the S21 search finds (tt lands on code 7 there, one below the tester's tone search):

1. S-parameters from 2.0 to 2.3 GHz in the fixture, with the coils and bondwires of benches/fixture.sp. The nine linear parameters are fitted from 2.05 to 2.25 GHz by least squares from 12 seeded starts.
2. Noise at 2.15 GHz from five source impedances at the RFIN pad, with Lg shorted. We solve for NFmin, Rn and Yopt and set en, in, Gcor and Bcor from them. The model's noise currents return through the VSS bondwire, so up to four rounds move the sources by what the model's own noise parameters still miss, until the pad NF agrees within 0.01 dB.
3. Two tones of -30 dBm at 2.15 and 2.155 GHz, settled for 10 ns, then one 200 ns beat (10 ps steps). The first c3 comes from the signed IM3 ratio and the model's gate swing. Up to four model two-tone runs scale c3 until the model's IIP3 is within 0.02 dB of the transistors'.

A fit by the compression steps would only restate P1dB (R4 in doc/design_review.rst). The two-tone run takes about two minutes of CPU a corner, and the whole model testbench about three.

`make model` (`signoff sim signoff/lna.toml model --corner C`, extracted layout and model, runs/model_fit.csv) gives:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Code | 7 | 15 | 2 | 3 |
| S21 at 2.15 GHz, transistors | 12.90 dB | 12.85 dB | 12.91 dB | 12.96 dB |
| abs(model S21 less transistor S21) | 0.0009 dB | 0.0005 dB | 0.0010 dB | 0.0010 dB |
| IIP3, transistors | -12.54 dBm | -12.20 dBm | -14.03 dBm | -12.88 dBm |
| IIP3, model (row iip3) | -12.53 dBm | -12.19 dBm | -14.02 dBm | -12.87 dBm |
| Sign of the cubic | compressive | compressive | compressive | compressive |
| NF in the fixture, transistors and model | 3.20 dB | 3.46 dB | 2.85 dB | 2.70 dB |
| NFmin at the pad | 2.90 dB | 3.17 dB | 2.55 dB | 2.41 dB |
| Rn | 107 ohm | 112 ohm | 92 ohm | 87 ohm |
| Gamma_opt | 0.780 at 45.1 deg | 0.765 at 44.7 deg | 0.788 at 46.4 deg | 0.789 at 45.3 deg |

The IM3 is compressive at every corner, and the worst IIP3 is at ss_cold, the corner with the lowest trimmed current, 2.0 dB above the -16 dBm limit. The RMS misfit of the four S-parameters over the fitted band is at most 0.0075. The split of the input's real part between Rg and gm1 Ls1 / Cgs is held loosely by the S-parameters: Rg runs from 0 to 30 ohm and gm1 from 14 to 38 mS across the corners while S11 stays fitted. The noise sources, not Rg, carry the input noise, so this costs nothing in NF.

### How far the model holds

`make model_wide` repeats the fit, then runs the model and the transistors over a wider set: S-parameters from 0.1 to 20 GHz, NF in the fixture from 1.5 to 3 GHz, and two tones from -40 to -20 dBm (`signoff sim runs/runs.toml model_wide --corner C`, extracted layout and model, runs/model_wide.csv). Where they part:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| S21 within 0.5 dB | 1.50 to 2.66 GHz | 1.59 to 2.66 GHz | 1.59 to 2.66 GHz | 1.59 to 2.52 GHz |
| Worst S21 error, 0.1 to 20 GHz | 6.06 dB | 5.83 dB | 6.03 dB | 5.36 dB |
| S11 within 0.1 (vector) | 0.1 to 20 GHz | 0.1 to 20 GHz | 1.89 to 20 GHz | 0.1 to 20 GHz |
| S22 within 0.1 (vector) | 0.1 to 2.82 GHz | 0.67 to 2.99 GHz | 0.1 to 2.82 GHz | 0.1 to 2.82 GHz |
| NF within 0.2 dB | 2.00 to 2.30 GHz | 2.00 to 2.30 GHz | 1.95 to 2.30 GHz | 1.85 to 2.30 GHz |
| Worst NF error, 1.5 to 3 GHz | 0.47 dB | 0.52 dB | 0.43 dB | 0.39 dB |
| IIP3 at -40 dBm tones, transistors and model | -12.15, -12.36 dBm | -11.76, -12.02 dBm | -13.87, -13.78 dBm | -12.52, -12.66 dBm |
| IIP3 at -25 dBm tones, transistors and model | -13.13, -13.02 dBm | -12.91, -12.65 dBm | -14.00, -14.68 dBm | -13.32, -13.32 dBm |
| IIP3 at -20 dBm tones, transistors and model | -12.21, -14.72 dBm | -12.14, -14.20 dBm | -12.35, -17.60 dBm | -12.19, -15.09 dBm |

So the model is a band model. S21 holds within 0.5 dB over about 1.6 to 2.5 GHz, a single tank standing in for the two tanks of the circuit, and parts by up to 6 dB outside. Its white noise sources, fitted at 2.15 GHz, hold NF within 0.2 dB over 2.0 to 2.3 GHz. Its IIP3 holds within 0.7 dB from -40 to -25 dBm a tone. At -20 dBm, near P1dB, the pure cubic compresses the fundamental 1.3 to 4.1 dB too far and reads IIP3 2.1 to 5.3 dB low, while the transistors' IM3 flattens. The model is not fit for compression or blocking studies above -25 dBm a tone.

### The fault the model rows catch

tests/faults/follower_sink_units.patch types the follower sink M4 with 12 units for 25, in the schematic and the layout alike, so LVS still passes. The trim makes up the lost gain with current: tt lands on code 15 at 12.59 dB and ss_cold on code 8 at 13.03 dB, so S21 meets its row. But the sink falls to about 1.2 mA, below the 1.7 mA that the 50 ohm port draws at the two-tone peaks, so the follower cuts off on each negative peak: IIP3 drops to -18.04 dBm at tt and -18.98 dBm at ss_cold, and the iip3 row fails (`signoff sim signoff/lna.toml model --corner tt,ss_cold` on a patched copy, extracted layout and model). Two slips of the tank Q (Lo and Ld at Q 80 for 8) were tried first and moved IIP3 at ss_cold by only 0.19 and 0.41 dB (to -13.83 and -14.43 dBm), since the trim takes the gain back, so they were not kept.

## What was not run

- The recorded runs after the range was moved for ss_hot_caplow, with the input ESD and with the present R2, Cc and sum mirror. runs/trim.csv, runs/code_sweep.csv, runs/crossings.csv, runs/oppoint.csv and runs/noise_shares_tt.txt come from the cut with a fixed leg of 16 units and a DAC unit of a third of the tracking current. The figures of Trim and of Noise at the hot res-high parts come from the runs that they name. runs/bias_op.csv is of the present circuit.
- P1dB and K at the three crossings of runs/crossings.toml with the present sizes, and the tester and its mismatch samples at the two hot res-high crossings, whose configuration holds the noise testbench alone.
- On the extracted core, as recorded runs: the overload, settle, trim_levels, p1db_fixed and gain_corners runs. The overload testbench ran by hand at ff_cold and code 15 and stopped at -16 dBm (Overload), the trim_levels testbench at ss_hot up to TRIM2 (TRIM pins), and the settle testbench at tt and ss_cold (doc/datasheet.md, Power-up and code changes). runs/overload.csv, runs/settle.csv, runs/trim_levels.csv, runs/p1db_codes.csv, runs/open_pins.csv and runs/gain_corners.csv come from the schematic of earlier cuts (a fixed leg of 11 units), as their netlist column says. runs/oppoint.csv and runs/noise_shares_tt.txt come from the schematic of the final circuit, because the extracted netlist renames the devices that they probe. runs/trim.csv, runs/code_sweep.csv and runs/crossings.csv are from the extracted core. runs/power_up.csv and runs/esd.csv are from the schematic with the input ESD.
- The metal part of the loop and gate resistance at the kit's resistance corners. Rrfin, Rls and the metal of the gate feeds hold their typical values at every corner, while the gate poly and its contacts follow the corner.
- Antenna rules are not in signoff's DRC. The project's own `make antenna` runs Magic's antenna check on the drawn core in CI and finds no error.
- A discharge into any pin but RFIN and VDD, a charged-device discharge, and the ESD on the extracted core. The HBM figures are estimates from the schematic, with the rails' metal added by hand.
- An overload run with the input ESD that reaches past -16 dBm, so no input power rating is given.
- The clamp under the die-supply ripple at -20 dBm in, other than through the p1db row.
- The datasheet was not generated again (README).
