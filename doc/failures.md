# Design failures

Each note gives what failed, in which run, its cause and the fix. Every run is on the schematic unless the note names the layout or the extracted core.

## VB2 above the supply with a stacked replica
- Seen: with the M2 replica diode stacked on the M1 replica diode, VB2 came out at 1.45 to 1.71 V at tt and 1.52 to 1.87 V at ss. At ss_hot and ss_cold (1.62 V) the PMOS that feeds the replica left saturation at every code, and the stack current fell to 0.58 to 1.20 mA whatever the code (block testbench of lna_bias with M1, M2 and M4 as loads, all 16 codes at the four corners).
- Cause: VB2 = Vgs1 + Vgs2, and M2 carries body effect from its source at D1. Neither a body tie (60 mV) nor a wider M2 (w = 10 um a finger still needed 1.54 V) gives enough room.
- Fix: M1's replica runs as a wide-swing mirror with its cascode gate on VB2, and VB2 comes from its own branch as 0.5 V + Vgs2. VB2 is now 1.21 V at tt and 1.32 V at ss_cold, and the stack current follows the code at every corner.

## Narrow M2
- Seen: with M2 at 32 fingers of 0.8 um, its Vgs was 0.94 V at tt, and VB2 was 1.55 V with an ideal bias current.
- Cause: strong inversion at 59 uA/um with body effect.
- Fix: M2 is 32 fingers of 5 um (moderate inversion, gm2 of 24.5 mS).

## Noise figure of 4.4 to 5.6 dB at tt
- Seen: with R1 = 65 ohm (gm1 R1 near 1.5, as planned) and R2 = 243 ohm, NF was 4.4 to 5.6 dB at tt over 2.1 to 2.2 GHz, depending on Ls1 and Lg (first runs with ideal bias currents).
- Cause: stage 1 had too little gain for M2's noise. M2 gave 29% of the output noise, as much as the port resistor.
- Fix: R1 = 129 ohm, so stage 1 takes most of the gain, and R2 down to 141 ohm to keep the total near 13 dB at code 4. NF is now 3.40 dB at tt and 3.77 dB at ss_hot.

## Cold corners above 13 dB at code 0
- Seen: with R2 = 243 ohm, S21 at 0.85 mA was 15.6 dB at ss_cold (ideal bias currents). With R2 = 158 ohm and the bias block, ff_cold still read 14.14 dB at code 0, so its landing error would be 1.14 dB (sweep testbench at the four corners).
- Cause: at a fixed code the gain is 6.7 dB higher at ff_cold than at ss_hot, and the DAC reaches 7.7 dB, so the whole gain curve has to sit low enough for the cold corners to reach 13 dB at code 0.
- Fix: R2 = 141 ohm. The cold corners now land at code 0 with 12.7 and 13.4 dB, ss_hot at code 11 and tt at code 4. The margin at the cold end is small (doc/design.md, Trim).

## K below 1 at ff_cold
- Seen: k_min = 0.956 at ff_cold, code 2 and 0.83 GHz (signoff run signoff/lna.toml).
- Cause: the series resonance of the VDD and VSS bondwires (1.5 nH together) with Cdec, which is 20 pF at cap low and nearly lossless, couples the output to the input near 0.9 GHz. S12 rose from -50 to -35 dB there.
- Fix: a damping branch of 18 pF in series with 8.4 ohm across Cdec. k_min is now 1.077 to 1.083 at every corner, with its least near 20 GHz.

## K below 1 with a 1 nH VSS bondwire
- Seen: with the die VSS bondwire at 1 nH, k_min was 0.864 at ff_cold (stability testbench with lvss set to 1 nH, signoff sim).
- Cause: the output current returns through die VSS, and the pad capacitance to die VSS feeds the bounce into the gate.
- Fix: none in the circuit. The macro needs at most 0.5 nH from die VSS to board ground, and the fixture and every row use 0.5 nH.

## Trade of NF against P1dB
- Seen: moving 10 ohm from R2 to R1 gave about 0.1 dB less NF at ss_hot and 0.5 dB less P1dB at ss_cold. R1 = 140 ohm with R2 = 133 ohm gave -24.93 dBm at ss_cold, and R1 = 152 ohm with R2 = 124 ohm gave -25.64 dBm, which misses -25 dBm.
- Cause: the trimmed cold part runs at the lowest current, and its output compresses once M2's peak current nears the stack current.
- Fix: R1 = 129 ohm and R2 = 141 ohm, with -24.36 dBm at ss_cold and 3.77 dB at ss_hot.

## Gate resistance of M1
- Seen: 9 ohm in series with M1's gate raised NF at ss_hot from 3.77 to 4.14 dB and moved the trim from code 11 to 13 (noise testbench on a copy of lna_gain.sp, signoff sim).
- Cause: the kit's model has no gate resistance and a C-only extraction adds none, so the rows cannot see it.
- Fix: M1's fingers are contacted at both ends (3.3 ohm), and circuit/lna.sp holds the gate, RFIN and LS resistance of the planned drawing as noisy resistors (doc/design.md, Input loop resistance).

## NF of 4.2 dB at tt with the input loop resistance and the new loads
- Seen: with Cin's bottom plate on RFIN, 64 fF at RFIN, 20 fF at G1, and 3.35, 1.5 and 1.4 ohm of gate, RFIN and LS resistance, NF at tt and code 4 was 3.94 to 4.19 dB over the band, against 3.40 to 3.67 dB without the resistors (signoff sim of a parameterised copy of the blocks, tt).
- Cause: the real part of the input loop at the core's RFIN is only about 38 ohm, so each ohm in series cost about 0.09 dB, twice the first estimate. The 34 fF moved to RFIN and the 20 fF at G1 cost another 0.2 dB.
- Fix: wiring planned at 0.5 ohm (RFIN) and 0.4 ohm (LS), Cex from 200 to 72 fF, R1 171 ohm, R2 135 ohm and Cc 0.24 pF. NF at ss_hot is 3.48 dB.

## Narrow fingers for M1
- Seen: M1 as 128 fingers of 2.5 um (gate resistance 1.1 ohm) cut the stack current at tt and code 4 from 1.41 to 1.20 mA, and NF rose to 4.65 dB at 2.15 GHz (signoff sim of a parameterised copy, tt).
- Cause: M1's replica in lna_bias has 5 um fingers, and the narrow-width effect breaks the 1:32 ratio.
- Fix: M1 stays at 64 fingers of 5 um, with 3.3 ohm of gate resistance.

## Spirals resonating below the band
- Seen: with the coil's self-capacitance at 20.7 fF a nH, Ld of 14 nH (290 fF) and Lo of 22 nH (455 fF) gave S21 of -10.7 dB at tt and code 4 (signoff sim of a parameterised copy, tt).
- Cause: the spirals self-resonate at 2.5 and 1.6 GHz.
- Fix: Ld 10.35 nH and Lo 11.5 nH, retuned on 2.15 GHz with their capacitance counted.

## P1dB below -24 dBm with more stage-1 gain
- Seen: R1 of 183 ohm with R2 of 129 ohm gave -24.13 dBm at ss_cold, and R1 of 195 ohm with R2 of 123 ohm gave -24.48 dBm (`signoff sim signoff/lna.toml noise p1db --corner tt,ss_hot,ss_cold,ff_cold` on copies of lna_gain.sp).
- Cause: the trimmed cold parts run at code 1, and the stack compresses once M1's or M2's signal current nears it.
- Fix: R1 171 ohm and R2 135 ohm, with -23.69 dBm at ss_cold and 3.48 dB at ss_hot (doc/design.md, Noise against P1dB).

## K below 1 at the ff_cold_high crossing
- Seen: with Cex 32 fF, R1 159 ohm and Cc 0.29 pF, k_min was 0.883 at code 15 and 1.59 GHz at ff at -40 C with res and cap high (`python3 -m quotabias.record stability runs/crossings.toml runs/crossings.csv ff_hot_low ss_cold_low ff_cold_high`). The four locked corners read 1.047 or more.
- Cause: S21 reaches 21 dB at that crossing and code 15, and the die VSS bondwire makes S12 -23 dB near 1.6 GHz. With 0.25 nH in place of 0.5 nH, K was 1.98.
- Fix: Cex 72 fF and Cc 0.24 pF lower the input Q and the gain at the top codes, and R1 of 171 ohm keeps the NF. k_min there is now 1.064.

## |S11| above 1 near 35 MHz
- Seen: |S11| of 1.0001 at ss_cold code 15 and ff_cold codes 11 and 15 in the first cut. Doubling Rb1 to 86 kohm raised it to 1.0005, and 0.8 pF from the midpoint of Rb2 to VSS to 1.0004 (signoff sim of a parameterised copy at ss_cold and ff_cold, codes 0, 11 and 15).
- Cause: a negative real part at the input near the bias loop crossover, which Rb1 damps rather than feeds.
- Fix: Rb1 in two 21 kohm halves with 1.8 pF from the midpoint to VSS. s11_low_max is at most 0.9986 (stability testbench, four corners).

## Clamps against input overload
- Seen: the absolute maximum input power at ff_cold and code 0 stayed at -2 dBm with each of three clamp sets on an earlier cut (signoff sim of the overload testbench on parameterised copies, ff_cold, fixed_code=0): diode-connected 5 um lvt devices both ways across Lo, the same with a 2 um device from LS to G1, and the same with a pair across Ld.
- Cause: small clamps do not hold nodes that the tanks drive with milliamperes, and larger ones would load the tanks and the gate.
- Fix: none. The figures are in doc/design.md, Overload.

## Fixed-code P1dB at code 0
- Seen: `python3 -m quotabias.record p1db_fixed runs/runs.toml runs/p1db_codes.csv tt --at=fixed_code=0` failed with "gain never falls 1 dB below 9.237 dB".
- Cause: at 9 dB of gain, code 0 compresses above the -19 dBm top step of the p1db testbench.
- Fix: p1db_fixed steps from -34 to -13 dBm, 6 dB above the p1db testbench.

## Trim range under mismatch
- Seen: with the first landing's bias, 3 of the 40 mismatch samples of trim_mismatch landed more than 1 dB from 13 dB, the worst 1.47 dB at ff_cold sample 4 (`signoff run signoff/lna.toml`). Both cold corners landed on code 0, and the ff_cold_high crossing on code 0 at 13.72 dB.
- Cause: at a fixed code S21 spread over 7.0 dB (9.6 dB at ss_hot to 16.6 dB at ff_cold), as much as the DAC reached, so nothing was left below the cold corners. The 1.5 um2 M1 replica gave a stack-current sigma near 10%.
- Fix: a tracking current (a Vsg difference over a res_high_po) feeds the DAC, the replica is eight single fingers (1/8 of M1), and the DAC is 11 fixed units plus the code, each unit a third of the tracking current. The spread at code 4 is 3.75 dB, the corners land on codes 2 to 12 with steps under 0.8 dB, and the worst of the 40 samples is 0.28 dB at ff_cold (`signoff sim signoff/lna.toml trim --corner tt,ss_hot,ss_cold,ff_cold --samples 10`).

## Supply overshoot after an IREF step
- Seen: with the tracking current in place and the VB2 level current still taken from IREF, the supply current overshot its own step by 10.5% at ff_cold, code 15, 9.6% at ss_cold and 8.3% at tt (`signoff sim signoff/lna.toml bias_step --corner tt,ss_hot,ss_cold,ff_cold`). The bias_loop limit is 10%.
- Cause: the IREF step moved VB2 by 62 mV within about 50 ns, and D1 by 50 mV, while the stack's own change was only 3%. VB1 first rose with the DAC and then fell as the replica's drain followed VB2. G1 followed that hump through Rb1, so M1 overshot its final current by 40% of its step.
- Fix: the VB2 level current comes from ten DAC units instead of IREF. The worst overshoot is now 0.37% (ff_cold, code 0).

## Tracking current with low-threshold PMOS
- Seen: with the tracking diodes and XMtf as pfet_01v8_lvt, the tracking current rose by 18% at ss_hot and fell by 17% at ff_cold against tt, where pfet_01v8 gives +23% and -21% (`signoff sim runs/runs.toml bias_op --corner tt,ss_hot,ss_cold,ff_cold`).
- Cause: the low-threshold pair follows temperature and the fast process less. We had tried it to give the diodes' sink more room at ss_cold.
- Fix: pfet_01v8 with four diodes of 2 um by 4 um in place of two (half the overdrive) and no cascode on the sink. The sink keeps 0.17 V above its Vdsat at ss_cold.

## Tracking sink without headroom at ss_cold
- Seen: with two diodes of 2 um by 4 um and a cascoded sink, the diodes' gate sat at 0.19 V at ss_cold, so the sink and its cascode were in triode (ngspice rerun of the deck that `signoff sim runs/runs.toml power_up --corner ss_cold` wrote, with the bias nodes saved).
- Cause: the long PMOS diodes need 1.43 V of Vsg at ss_cold and 4.17 uA, out of 1.62 V.
- Fix: as in the note above.

## VB1 pulled toward VDD at power-up
- Seen: with VB2 fed from the DAC, VB1 rose to 1.78 V at tt, code 15, after IREF arrived (`signoff sim runs/runs.toml power_up --corner tt`). A clamp of 1 um by 1 um from VB1 to VB2 held it to 1.75 V.
- Cause: VB2 comes up about 50 ns after VB1. Until then the replica's cascode is off and XMpo drives VB1 toward VDD with twice the DAC sum.
- Fix: XMclamp of 10 um by 0.5 um, which takes that current into VB2. VB1 now peaks at 1.43 to 1.54 V over the corners at code 15 for some tens of ns, and G1 does not follow it. Not fixed further.

## Power-up settling
- Seen: the stack current settles to 1% 1.46 to 2.0 us after the VDD ramp ends, with IREF 200 ns late, the slowest ss_cold at code 0 (`signoff sim runs/runs.toml power_up --corner C`, runs/power_up.csv).
- Cause: the bias chain takes about 0.5 us after IREF, and G1 then follows VB1 through Rb1 and the input capacitance with a time constant near 0.2 us.
- Fix: none. The G1 time constant belongs to the input network, and a tester waits after power-up in any case.

## Tool behaviour met on the way
- sky130_fd_pr__res_high_po_5p73 with m=9 simulated as one resistor (129 ohm instead of 14.4 ohm), because the width wrapper nests a second subcircuit and the multiplier does not reach it. We use sky130_fd_pr__res_high_po with w and l, which takes m.
- The temp instance parameter of an ngspice resistor acted as an offset (temp=16.85 gave 317 K). @r[temp] reads zero before the first analysis. The port resistor is therefore set to 290 K through dtemp after an operating point (benches/source_290k.ctl).
- A vector that a let makes while an analysis plot is current is lost with that plot's destroy. The trim search and the open and vss testbenches make their vectors in the const plot first.
- In wrdata, stab_fwd_$code.txt is read as the variable code.txt. The stability testbench writes stab_fwd_{$code}.txt.
- signoff reads every line "name = number" of a run as a figure, and meas prints its result that way. A meas inside a loop then prints one name several times, which signoff reports as a range that quotabias.record cannot read. The testbenches send each meas line to /dev/null, and a failed meas still reaches the log.
- signoff sim lists at most 30 figures on its summary line and ends it with "and N more", which quotabias.record cannot read. A recorded testbench prints at most 30 figures.
- Two signoff sim runs of the same testbench share one build folder, so one of them loses its log. Runs that go side by side must be of different testbenches or use --out.
- Each meas in a control loop prints a "name = value" line, which signoff judges as a figure. The overload testbench takes its maxima from masked vectors with vecmax instead.
- In the same testbench, a let with the conditional operator (a > b ? a : b) over vecmax results gave wrong maxima, so the comparisons are if blocks.

## Gate stopper and snubber shorter than the poly resistor rule
- Seen: the first DRC run of the drawn core (Magic's full rules, layout/lna_core.tcl) flagged 'xhrpoly resistor width < 0.35 (P+ poly.1a)' on Rg, drawn as 3 x (5.73 x 0.3 um). At l = 0.5 um the generator still draws a body of 0.34 um and fails the same rule.
- Cause: the generator draws the resistor body 0.16 um shorter than l, and the body must be at least 0.35 um long.
- Fix: Rg and Rsnub are 0.51 um long in the schematic and the layout. Rg goes from 30 to 34 ohm (more damping), and Rsnub stays at 8.4 ohm.

## Staggered gate contacts on the input device
- Seen: the kit's generator with topc 1 and botc 1 drew M1's poly contacts at one end of each finger only, alternating top and bottom (nfet_01v8_lvt, l = 0.15 um, first layout trials).
- Cause: below 0.26 um of gate length the generator interleaves the contacts, because two pads per finger do not fit at the 0.48 um pitch.
- Fix: the layout script adds a poly bar at each end of every l = 0.15 um row, with a licon and an mcon on every finger, so every finger of M1 is contacted at both ends.

## Untrimmed gain lost in the extracted core
- Seen: on the extracted core, S21 before trim at tt is 11.88 dB against 13.43 dB for the schematic without wire loads, S11 is -8.18 dB against -12.27 dB, and ss_hot lands on code 15 with an NF of 3.92 dB against 3.79 dB at code 10 (signoff sim signoff/lna.toml sparam --corner tt and noise --corner ss_hot, with and without --schematic).
- Cause: the drawn G1 carries 285 fF (67 fF of it to VSS and 33 fF to LS), D1 126 fF and S2 403 fF, far above the former estimates of 15 to 30 fF a net.
- Fix, in part: the input stage was redrawn with short metal1 on the drain strips, narrow gate bars, the top gate bar raised from the strip ends and a narrow D1 column away from the LS strap. D1 to LS fell from 69 to 31 fF and G1 to D1 from 15 to 11 fF (signoff extract signoff/lna_core.toml). S21 before trim at tt is now 12.28 dB, and ss_hot lands on code 14 with an NF of 3.90 dB. S11 did not move (next note), so the input match must still be re-centred on the extracted core.

## S11 after the input-stage rework
- Seen: the rework above left S11 at tt at -8.18 dB (signoff sim signoff/lna.toml sparam --corner tt), while the untrimmed S21 rose from 11.88 to 12.28 dB.
- Cause: the match follows the capacitance from G1 to VSS, which fell only from 67 to 62 fF. About half of it is the bottom plate of Cin and most of the rest the two gate bars of M1. The deck of that run, rerun directly with ngspice at code 4, gives -7.91 dB over 2.1 to 2.2 GHz as drawn and -10.32 dB with the G1-to-VSS capacitor taken out of the extracted netlist. A metal2 shield under Cin tied to RFIN would move the plate's load to RFIN, but the same deck with 33 fF taken from G1 and 47 fF added at RFIN gives -7.05 dB, because RFIN is even more sensitive.
- Fix: none in the layout. The shield was not drawn. The match must take the drawn G1 load into account in the schematic.

## Raised gate bar against the generator's gate pads
- Seen: with the top gate bar of M1 and M2 raised 0.4 um from the strip ends, DRC flagged 378 'poly spacing < 0.21um (poly.2)' and 144 'Metal1 minimum area < 0.083um^2 (met1.6)' (signoff run signoff/lna_core.toml --only drc,lvs).
- Cause: below 0.26 um of gate length the generator always draws its own staggered gate pads, whatever topc and botc say, each with a small metal1 square. The raised bar left a poly notch of 0.07 um above the pads and their metal1 squares on their own.
- Fix: the bar is raised 0.6 um, so the notch is wider than 0.21 um, and the generator is called with viagate 0, so its pads carry no metal1. DRC and LVS pass.

## Replica of eight fingers in the input row
- Seen: with the eight-finger M1 replica between M1's halves at the former gaps of 1.6 um, and D1 and LS joined on metal3 over it, G1 to VSS rose from 62.07 to 62.49 fF, G1 to LS from 28.98 to 29.53 fF and D1 from 80.87 to 81.51 fF (signoff extract signoff/lna_core.toml, extracted layout, against the core drawn for the former bias).
- Cause: the replica made the row 2.9 um longer, so the gate bars and the bus joins grew, and five drain drops of the replica crossed the D1 bus and the top gate bar.
- Fix: gaps of 0.6 um on both sides of the replica and before the left dummy, the replica's drains joined on metal2 with one drop, D1 bridged over the replica on metal4 and LS joined through its strap only. G1 to VSS is now 62.23 fF, G1 to LS 28.66 fF and D1 81.31 fF. The rest on D1 comes from the replica's end strips facing M1's end drains.

## VB1 shorted to VSS by a shorter input row
- Seen: with all four gaps of the M1 row at 0.6 um, LVS merged VB1 into VSS (signoff extract signoff/lna_core.toml).
- Cause: the row ended 1 um further left, and the metal2 riser from the corner of its ring to the VSS rail then overlapped the metal2 of Rb1's VB1 head, whose place is set by the gate C.
- Fix: the gap before the right dummy stays at 1.6 um. DRC and LVS pass.

## Tracking resistor in four segments
- Seen: with XRtrack drawn as four series segments of 15.25 um, the extracted core landed tt on code 9 with 11.84 dB before trim (s21_core of signoff run signoff/lna_core.toml), and ss_hot on code 15 with 12.61 dB after trim (signoff sim signoff/lna.toml sparam --corner ss_hot). LVS passed.
- Cause: in the kit's model every segment has its own head, about 300 ohm at 1 um, so the four segments read about 6% above the schematic's single resistor and the tracking current fell by as much. LVS adds the lengths and does not see the heads.
- Fix: XRtrack is one straight segment of 61 um. The extracted core now lands tt on code 8 with 12.19 dB before trim and ss_hot on code 15 with 12.89 dB (signoff sim signoff/lna.toml sparam --corner tt and --corner ss_hot). ss_hot still has no code to spare (quotabias-lna design notes, Layout).

## MIM spacing in the resized gain stage
- Seen: the first drawing of the resized gain stage passed LVS but failed DRC with 6 'capm.2b_a' (KLayout) and 43 'capm.11' (Magic) errors. The VDD rail lay 0.8 um above the capacitor layer of Cfeed1, the metal3 heads of Rb1b 0.7 um from its plate, M2's gate C 0.6 um below Cc and the G2 head of Rb2 0.9 um above it (`signoff run signoff/lna_core.toml --only drc,lvs`).
- Cause: metal3 that is not a MIM's own bottom plate must keep 1.34 um from its capacitor layer, and the script had kept only the 0.3 um of plain metal3 spacing. A rail merged into the bottom plate counts as the plate.
- Fix: Cfeed1 sits 1.4 um below the VDD rail with its plate still merged into the VSS rail, the heads of Rb1a and Rb1b stand 1.4 um right of it, Cc sits 1.4 um above the gate bars and Rb2 2 um above Cc. DRC and LVS pass.

## Metal1 cover of the RF strips swapped
- Seen: working out Rls from the drawn core, M1's source strips carried metal1 and mcons over their bottom 0.9 um only (3 mcons) and the drain strips over their top 2.3 um (7 mcons), the reverse of the 55% source and 20% drain that the design notes give. The bare li came to 58 ohm a strip, 1.8 ohm in M1's source.
- Cause: the script gave the drain share to the generator's viasrc and the source share to viadrn, on the belief that the generator calls our drain strips its source. viasrc sets the bottom end of our source strips.
- Fix: the two parameters are exchanged for M1 and M2. Rls is 0.63 ohm, and the extracted D1 fell from 70.2 to 67.8 fF, D1 to LS from 31.0 to 29.4 fF and D2 from 35.1 to 31.6 fF (`signoff extract signoff/lna_core.toml`, extracted layout). DRC and LVS pass.

## Gate resistance above the plan
- Seen: from the drawn geometry, M1's gate resistance is 5.2 ohm against the 3.3 ohm planned.
- Cause: the plan counted the channel poly and one licon and mcon at each finger end. The drawing adds 0.71 um of 0.15 um poly from each finger's active edge out to the raised top bar (199 ohm a finger on average), 0.49 ohm in the gate bars and 0.29 ohm in the Cin strap and plates.
- Fix: none in the layout. circuit/lna.sp holds 5.2 ohm, and NF on the extracted core is at most 3.55 dB (ss_hot, `signoff sim signoff/lna.toml sparam noise p1db stability --corner tt,ss_hot,ss_cold,ff_cold -j 4`). A second licon row in each bar would take off about 0.6 ohm.

## Trim range on the extracted core
- Seen: with the fixed leg of 11 units, the extracted core landed tt on code 13, ss_cold on 7, ff_cold on 8, and ss_hot on the top code 15 at 12.01 dB, 0.99 dB short. 4 of the 40 mismatch samples missed 1 dB, the worst 1.12 dB at ss_hot (`signoff sim signoff/lna.toml trim --corner tt,ss_hot,ss_cold,ff_cold -j 4`, extracted layout).
- Cause: the extracted core has 1.33 dB less S21 than the schematic without wire loads at tt and code 8 (`signoff sim runs/runs.toml sweep --corner tt` with and without `--schematic`), and ss_hot sits where S21 rises by only 0.2 dB a unit. From the extracted sweeps at the four corners, 13 dB needs about 32 units at ss_hot and 18.3 at ss_cold, a spread of 13.5 codes against the 10 between codes 2 and 12.
- Fix, in part: 16 fixed units. tt lands on code 8, ss_cold on 2, ff_cold on 3, and ss_hot on 15 at 12.82 dB, 0.18 dB short. Every sample is within 0.41 dB (`signoff sim signoff/lna.toml trim --corner tt,ss_hot,ss_cold,ff_cold --samples 10 -j 4`). A DAC reference of two units instead of three would make the unit half the tracking current and fit the spread with a fixed leg of about 10 units, with XRlevel at two thirds of its value to keep D1 near 0.5 V. That belongs to the bias block and was not tried.

## Trim range short at the hot corners
- Seen: on the extracted core with a fixed leg of 16 units, ss_hot lands on code 15 (12.82 dB) with no code left above, its mismatch samples on codes 14 and 15, and the crossing ff_hot_low on code 15 at 1.09 dB from 13 dB (`signoff run signoff/lna.toml`, `make crossings`). With 11 units on the schematic, ss_hot already sat on code 14 and ff_hot_low sample 10 missed by 1.30 dB (`signoff sim runs/crossings.toml trim --corner ff_hot_low --schematic`, 10 samples).
- Cause: the DAC with a unit of a third of the tracking current spans only 5.0 to 5.5 dB a corner, while the corners and crossings spread over 4.7 dB at one code and the extracted core needs 1.3 dB more gain than the schematic. The fixed leg alone only shifts the window.
- Fix: not made on the drawn core. On the schematic, a unit of half the tracking current with a fixed leg of 7 units landed every corner and crossing within 0.42 dB on codes 1 to 14 (10 samples each), with steps of about 1.07 dB. It needs the DAC reference, the fixed leg and the VB2 level redrawn.

## Supply sensitivity of the tracking current
- Seen: from 1.62 to 1.98 V at a fixed code and temperature, the stack current moves 4.4 to 7.2 % and S21 0.60 to 0.69 dB, against 0.38 to 0.46 dB with the bias block's supply held (schematic, a supply sweep of the generated sparam deck). A part trimmed at 1.98 V and run at 1.62 V reads 0.89 dB off at ss_cold.
- Cause: the tracking sink XMts has no cascode, so its current follows its drain voltage, which moves with VDD through the PMOS diodes.
- Fix: none. A cascode on XMts has -3 mV of headroom at ss_cold. The trim is made at the part's own supply, and the error stays within the 1 dB row.

## T1's range would not reach ss_hot_caplow
- Seen: with the fixed leg of 16 units and a DAC unit of a third of the tracking current, ss_hot_caplow landed on code 15 at 11.71 dB and its ten samples on code 15 at 11.49 to 12.00 dB (`signoff sim signoff/lna.toml trim --corner ss_hot_caplow --samples 0`, extracted layout). T1's fix (a unit of half the tracking current and 7 fixed units) tops out at 11 tracking currents, which is code 7 of the new DAC. There the extracted core gives 11.98 dB at ss_hot_caplow and 12.17 dB at ff_hot_low (`signoff sim runs/crossings.toml sweep --corner C --samples 0`, extracted layout), so T1 would still miss 13 dB by about 1 dB at the new corner.
- Cause: 13 dB needs about 16 units of a third of the tracking current at ff_cold_high and about 44 at ss_hot_caplow, a ratio of 2.75. With 13 codes between 1 and 14, the fixed leg can be at most about 5 units of the DAC step.
- Fix: the DAC unit is the whole tracking current (one XMdac unit and one XMdacc finger) and the fixed leg is 4 units. The level branch keeps 50 uA at tt with one unit (XMlev1) into XMpld of 6 fingers, so XRlevel is unchanged. Every corner and crossing lands on codes 1 to 11.

## Coarse steps at the low codes
- Seen: ff_cold_high lands on code 1 at 12.49 dB (0.51 dB from 13 dB) and ff_cold on code 2 at 12.60 dB (0.40 dB). The steps are 1.55 dB from code 0 to 1 and 1.13 dB from 1 to 2 at ff_cold_high (`signoff sim runs/crossings.toml sweep --corner ff_cold_high --samples 0`, extracted layout).
- Cause: a linear 4-bit DAC with a 4-unit fixed leg steps the current by 1/(4 + code), 20 % at code 1, while the hot corners need 0.2 dB steps near code 11. The range and the step can't both be met with 16 linear codes.
- Fix: none. Every landing is within the 1 dB row. A finer step at the low codes needs a DAC whose step grows with the code, for example a second DAC for the low bits fed from the first, or a wider temperature and res tracking so that the range shrinks.

## TRIM levels move with the larger unit
- Seen: at ss_hot the trim_levels testbench reads VIL 0.71 to 0.72 V and VIH 1.21 V on every pin, against 0.64 and 0.99 V with the unit of a third of the tracking current (`signoff sim runs/runs.toml trim_levels --corner ss_hot --samples 0`, extracted layout). The same run at tt did not finish within signoff's 30 minute limit.
- Cause: each switch finger now carries three times the current, so it needs more gate drive before it stops limiting the bit.
- Fix: none yet. The CMOS levels of the fixture still lie outside the band. The VIH of Trim, TRIM pins in the design notes and runs/trim_levels.csv must be retaken, or the switches widened three times.

## Tester at a 20 ps step
- Seen: at ss_hot_caplow, code 15, a 20 ns tone run at a 20 ps step read 11.659 dB against 11.712 dB at 10 ps (the tester's deck run by hand with signoff's .spiceinit, extracted core of the four-corner cut).
- Cause: at 2.15 GHz a 20 ps step leaves 23 points a cycle, and the integration error takes 0.05 dB off the tone.
- Fix: the step stays at 10 ps, and the run is shortened instead to 10 ns read from 4 ns, which agrees with the 20 ns run within 0.001 dB at every corner (runs/tester_step.csv).

## First cut of the input ESD
- Seen: the first drawing of circuit/lna_esd.sp (four pd2nw_05v5 and four pw2nd_05v5 stripes of 0.45 x 12 um at RFIN, 5 x 5 um diodes on IREF and the TRIM pins, a clamp of 1600 um with a 150 kohm and 3.6 pF trigger) failed LVS on the clamp's trigger and gate nets and DRC on metal2 spacing beside it (`signoff run signoff/lna_core.toml`). With it in place, S11 at ss_cold rose to -7.23 dB and the small-signal trim put ff_cold on code 0 (`signoff sim signoff/lna.toml sparam --corner C`, extracted core), since the match was not yet re-tuned for the diodes. The HBM transient on the schematic did not finish within 30 minutes at tt, because the diode models carry about 1.4 A at 1 V with no series resistance and the step control stalls at the current peak. The kit's pd2nw_05v5 also fails its operating point when reverse-biased behind a large resistor, and m on the kit's diode subcircuit did not multiply its current.
- Cause: the block, its drawing and the re-tuned match were not finished together.
- Fix: none yet. The ESD block is left out of this cut and stands in signoff/pending (lna_esd, esd_fault).

## Discharge through the lumped gate resistance
- Seen: in the first HBM run on the schematic, the RFIN pad node reached 11.0 V at 1.28 A while the core's RFIN sat at 4.3 V and M1's oxide at 3.5 V (`signoff sim runs/runs.toml esd_hbm --corner tt --schematic`).
- Cause: circuit/lna.sp lumps M1's gate resistance (5.2 ohm) between the pad and the core's RFIN, so the discharge crosses it on its way to the diodes. On the die the diodes sit on the pad side of Cin and the gate resistance lies behind Cin.
- Fix: the HBM testbench reads the core's RFIN (gate_feed in circuit/lna.sp) and leaves the pad node out. For the small-signal rows the 5.2 ohm in series with the ESD's 58 fF changes nothing that we could see (its Q is about 240 at 2.15 GHz).

## Clamp testbench with RFIN on 50 ohm
- Seen: the esd testbench (2 kV into VDD) stopped with "Timestep too small" near 1 ns when RFIN was tied to ground through 50 ohm, and ran with RFIN open (`signoff sim signoff/lna.toml esd --corner tt --schematic`).
- Cause: the die VSS rises above RFIN through the VSS bondwire while the clamp conducts, and the kit's pw2nd_05v5 stalls the step control once it is forward biased by about 0.1 V (next note).
- Fix: RFIN, IREF and the TRIM pins float, as they do in a stress between VDD and VSS.

## Power-up transient stalls with the ESD diodes
- Seen: with the ESD block in place, the power_up testbench stopped with "Timestep too small" at t = 0 (kit diodes as they are), and at 9.15 ns of the 10 ns ramp once the diodes had a series resistance, always "with node xdut.xcore.g1" (`signoff sim runs/runs.toml power_up --corner tt --schematic`). Ramps of 20 ns and slower ran. Removing M1, Cin or Cex did not help, removing every pw2nd diode did, and one pw2nd_05v5 on its own behind 1 ohm stalls the same way on a 0 to 0.5 V ramp in 10 ns.
- Cause: the kit's pw2nd_05v5 model has a sidewall potential (php) of 0.2 V, and ngspice's forward sidewall capacitance past 0.1 V stalls the step control. The clamp's current lifts the die VSS by about 0.1 V above RFIN and RFOUT through the VSS bondwire, which forward-biases the VSS diodes there. The diodes' own rs of about 1e-10 ohm stalls the start.
- Fix: the power-up testbench gives the diodes the series resistance of the HBM testbench (benches/esd_diode_rs.ctl) and sets php of every pw2nd instance to 0.7 V after each reset (benches/esd_diode_php.ctl). With a grading coefficient of 0.0009 the reverse capacitance moves by under 0.2 %. The instance names are the schematic's, so the power-up run is on the schematic.

## Every transient stalls with the ESD diodes in place
- Seen: with the ESD block in the core, the p1db, power and power_up testbenches stopped with "Timestep too small" within the first picoseconds, and the stability testbench read k_low_min of -6761 at tt, from abs(S22) of 1.00015 at 10 MHz (`signoff sim signoff/lna.toml p1db stability power --corner tt,ss_cold --schematic`, and the same on the extracted core).
- Cause: the kit's junction diodes write rs_int per m2 and divide it by the area in um2, so each diode hides an internal node behind about 1e-10 ohm, which spoils the solution. The RFOUT diodes showed it in the AC run.
- Fix: every testbench of the core includes benches/esd_diode_rs.ctl, which gives the diodes the series resistance of the HBM testbench. k_low_min is now 80.7 at least (ff_cold, extracted) and every transient runs.

## RFOUT diodes against the P1dB steps
- Seen: with the series resistance in place, the p1db testbench still stopped near 121 ns, in its seventh step, at every corner tried (tt and ss_cold, schematic and extracted), and ran once the two 5 x 5 um RFOUT diodes were taken out (-22.36 dBm at tt, schematic).
- Cause: the output swing of the top steps forward-biases the pw2nd diode at RFOUT by 0.1 V, where the kit model's sidewall capacitance stalls ngspice (Power-up transient stalls with the ESD diodes). A plain diode card with a sidewall potential of 0.2 V does the same in ngspice-45, so the fault is the simulator's handling of that region.
- Fix: RFOUT has no diodes. It meets no gate, only Cout. The model's instance names differ on the extracted core, so the sidewall workaround of the power-up testbench cannot serve the rows.

## Input match with the ESD and Lg of 8 nH
- Seen: on the extracted core of the first ESD drawing, with the bond pad alone (40 fF) and Lg of 8 nH, S11 was -8.53 dB at ss_cold and -9.25 dB at ff_cold (`signoff sim signoff/lna.toml sparam noise --corner C --at cpad=40f`, extracted layout, fixture with a cpad parameter).
- Cause: the ESD diodes and their metal put about 125 fF at RFIN at tt, against the 60 fF that the smaller pad estimate gave back.
- Fix: Lg of 6.8 nH. S11 is -10.47 dB at worst (ff_cold) on the final drawing.

## Discharge path along the rails
- Seen: the first drawing of the ESD (six VDD stripes over Cin, the clamp right of Cout) passed DRC and LVS, but the discharge crossed about 300 um of the 2.9 um metal3 VDD rail to the clamp and back along the VSS rail, about 10 ohm by hand.
- Cause: the only free space for a clamp of 2400 um lay at the far end of the core from RFIN and the VSS pin. At 1.3 A, 10 ohm would put 13 V on the core's RFIN.
- Fix: the clamp is 3200 um in five rows in the free corner of the bias block, near the VSS pin, with metal5 and metal4 straps from the RFIN stripes to it and on to the VSS pin, 0.29 ohm by hand. The VDD side has eight stripes.

## Antenna fault hidden by the ESD diodes
- Seen: the planted fault trim0_diode_missing, which left out TRIM0's 1 um2 antenna diode, was no longer caught once the ESD diodes were drawn (`signoff run signoff/lna_core.toml`).
- Cause: the ESD diodes on TRIM0 sit at the pin's metal4 riser and protect the switch gate as an antenna diode does.
- Fix: the fault now leaves out every diode on TRIM0, the antenna diode and both ESD diodes. `make antenna` then finds 16 errors on TRIM0's riser.

## CI time with the input ESD
- Seen: a clean-clone `.ci/run` took 41.5 minutes on 8 cores and 167 CPU-minutes (user plus sys), against 22 minutes and 106 CPU-minutes for the cut before the ESD. By the wall time of each run folder, the tester's 55 searches took about 54 minutes, the model testbench about 6 minutes a corner, twice for the follower-sink fault, P1dB 16 and stability 10.
- Cause: mostly the clamp. Its 400 fingers are 400 of the 1043 transistors of the extracted core. The sign-off's p1db deck at tt, rerun by hand with ngspice and the sign-off's .spiceinit, took 197 CPU-seconds as it is and 120 with the clamp's 400 devices taken out of the extracted netlist. The ESD's 23 diodes and the one more reset at the start of every testbench were not measured apart.
- Fix: none in this cut. Fewer, wider clamp fingers (for example 200 of 16 um) would cut the transistor count, and the model testbench's two-tone run is the other large item.


## NF after trim above 4.0 dB at the hot res-high parts
- Seen: at ss, 1.62 V, 85 C with res and cap high, the noise testbench trimmed to code 5 and read 4.30 dB, and 4.18 dB at ff under the same conditions (`signoff sim signoff/lna_crossings.toml noise --corner ss_hot_high,ff_hot_high`, extracted layout, R2 135 ohm, Cc 0.24 pF, XMpd 48 fingers). The locked corners never showed it, because they pair the hot parts with res low.
- Cause: the trim sets 13 dB, so the stack current follows the gain for a current. R1 and R2 give the most of it at res high, so the hot res-high parts trimmed to a stack of about 2.0 mA, where M1 and M2 gave 18 % and 19 % of the output noise at 85 C.
- Fix: R2 102 ohm, Cc 0.32 pF and XMpd 36 fingers, after the three attempts below. The NF after trim is 3.88 dB at ss_hot_high and 3.74 dB at ff_hot_high, and P1dB is -24.45 dBm at ss_cold (the noise and p1db testbenches, extracted layout).

## NF attempt 1: a lower R2 alone
- Seen: R2 102 ohm with XMpd 38 fingers read 3.82 dB at ss_hot_high (code 6) and -23.59 dBm of P1dB at ss_cold, but ss_hot_caplow reached only 12.03 dB at code 15 and ff_hot_low 12.01 dB (`signoff sim` of noise, p1db and sweep on a copy of the project with the core redrawn, extracted layout).
- Cause: at 6 mA M1's Gm sits near 1/(omega Ls1), so the hot res-low cap-low parts gain only 0.08 dB a code at the top, and a lower gain for a current everywhere pushes them past code 15.
- Fix: not kept. The lower R2 stays, with a larger Cc to give those parts their gain back.

## NF attempt 2: a smaller Ls1
- Seen: Ls1 of 1.25 nH with Lg of 7.05 nH moved the 13 dB point of ss_hot_caplow from code 13.3 to 10.3 (`signoff sim` of sweep on a copy with the fixture changed, extracted layout). On top of attempt 1 it read 3.90 dB at ss_hot_high, with S11 of -9.99 dB at tt and -9.19 dB at ss_cold. With Cc 0.30 pF and Cex 50 fF as well, it read 3.91 dB at 13 dB, with S11 of -10.29 dB at tt and -9.48 dB at ss_cold (copies with the sizes edited into the extracted netlist).
- Cause: the real part at the gate, gm1 Ls1 / Ct, falls with Ls1, and the L-section of Lg and the RFIN capacitance no longer reaches 50 ohm. The higher gain also lands every part on less current.
- Fix: not kept. Ls1 stays at 1.5 nH.

## NF attempt 3: a larger Cc with R2 at 85 ohm
- Seen: Cc 0.40 pF with R2 85 ohm and XMpd 34 fingers read 3.73 dB at ss_hot_high and 2.94 dB at tt, with every part within the codes, but P1dB at ss_cold was -25.11 dBm (`signoff sim` of noise, sweep and p1db on a copy with the sizes edited into the extracted netlist).
- Cause: M2's signal current at a given output is the D2 swing over the D2 load, and the cold part trims to only 21 % more current with R2 37 % lower, so M2 reaches its bias current sooner.
- Fix: R2 102 ohm and Cc 0.32 pF, which trade 0.15 dB of the NF for 0.66 dB of P1dB.

## Overload testbench on the drawn core
- Seen: at ff_cold and code 15 the transient stopped at 53.9 ns, in the -16 dBm step, with too small a timestep at the die VSS, and then printed 0 V for every later step and 10 dBm as its highest step (`signoff sim runs/runs.toml overload --corner ff_cold --samples 0 --at fixed_code=15`, extracted layout). signoff reported the stop as an error. Copies of the deck with a 2 ps step or with Gear integration stopped at 40.4 and 40.5 ns. The deck also saves M3's gate under its schematic name, which the extracted netlist calls xfollower_g3.
- Cause: not found.
- Fix: none yet. No input power rating is given (doc/design.md, Overload).
