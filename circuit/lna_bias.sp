.subckt lna_bias IREF TRIM0 TRIM1 TRIM2 TRIM3 VB1 VB2 VBF VDD VSS

* NMOS REFERENCE
* IREF drives the cascode gates and drops about 0.1 V in XRref to the mirror gates. This holds
* every unit near 0.25 V of Vds, as in the reference, and leaves room for the cascodes at ss_cold.
XRref IREF mirror_gate VSS sky130_fd_pr__res_high_po_0p35 l=1       ; about 2 kohm, 0.1 V cascode lift
XMrefc mirror_gate IREF reference_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit, weak inversion
XMref1 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMref2 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMref3 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMref4 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMref5 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMref6 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMref7 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMref8 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMref9 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMref10 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMref11 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMref12 reference_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA

* TRACKING CURRENT
* The Vsg of XMta1 to XMta4 less that of the wide XMtf falls across XRtrack, so the current rises
* with temperature and falls with the sheet resistance, while the gain at a fixed current does the
* opposite. XMtf sits in its own n-well tied to its source to keep body effect out of the difference.
* The sink XMts has no cascode, because the diodes leave it only 0.3 V at ss_cold.
XMts track_gate mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one reference unit, 4.17 uA
XMta1 track_gate track_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, strong inversion at 4.17 uA
XMta2 track_gate track_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, strong inversion at 4.17 uA
XMta3 track_gate track_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, strong inversion at 4.17 uA
XMta4 track_gate track_gate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, strong inversion at 4.17 uA
XMtf dac_in track_gate track_source track_source sky130_fd_pr__pfet_01v8 w=2 l=1 m=128 mult=128 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak inversion at 15 uA, 1/35 of the diodes' density
XRtrack VDD track_source VSS sky130_fd_pr__res_high_po w=1.41 l=86.5 ; 20 kohm, 0.3 V at 15 uA, a kit width

* DAC REFERENCE
* A DAC unit is the whole tracking current, 15 uA at tt. The range must span 3.2:1 in current
* between ff_cold_high and ff_hot_low, so the fixed leg is short and the unit large.
XRdac dac_in dac_gate VSS sky130_fd_pr__res_high_po_0p35 l=6        ; 6.5 kohm, 0.1 V cascode lift at 15 uA
XMdacc dac_gate dac_in dac_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit
XMdac1 dac_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt

* FIXED LEG
* Four units. One unit more or less moves every corner's code by one. A band pin will later add a
* few units beside these, each with its own cascode finger and switch on dac_sum, for which the
* DAC array and the cascode row leave room.
XMfix1 fixed_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMfix2 fixed_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMfix3 fixed_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMfix4 fixed_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMfixc dac_sum dac_in fixed_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit

* DAC BIT 0
XMb0u1 bit0_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb0c bit0_drain dac_in bit0_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit
XMb0s dac_sum TRIM0 bit0_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger a unit

* DAC BIT 1
XMb1u1 bit1_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb1u2 bit1_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb1c bit1_drain dac_in bit1_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit
XMb1s dac_sum TRIM1 bit1_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger a unit

* DAC BIT 2
XMb2u1 bit2_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb2u2 bit2_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb2u3 bit2_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb2u4 bit2_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb2c bit2_drain dac_in bit2_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit
XMb2s dac_sum TRIM2 bit2_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger a unit

* DAC BIT 3
XMb3u1 bit3_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb3u2 bit3_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb3u3 bit3_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb3u4 bit3_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb3u5 bit3_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb3u6 bit3_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb3u7 bit3_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb3u8 bit3_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMb3c bit3_drain dac_in bit3_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit
XMb3s dac_sum TRIM3 bit3_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger a unit

* ANTENNA DIODES
* Each TRIM net reaches only switch gates, through long metal4, so it gets a diode beside them.
XDtrim0 VSS TRIM0 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4     ; 1 um2, metal4 up to 2600 times the gate area
XDtrim1 VSS TRIM1 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4     ; 1 um2, metal4 up to 2600 times the gate area
XDtrim2 VSS TRIM2 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4     ; 1 um2, metal4 up to 2600 times the gate area
XDtrim3 VSS TRIM3 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4     ; 1 um2, metal4 up to 2600 times the gate area

* DAC SUM MIRROR
XMpd dac_sum dac_sum VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=36 mult=36 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 180 um, up to 360 uA at ss_hot and code 15
XMpo VB1 dac_sum VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=96 mult=96 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 8/3 of the DAC sum into the replica

* STACK REPLICA
* M1r is wide swing: its gate is on the drain of its cascode XM2ra, so its drain sits at
* VB2 - Vgs2 like D1, and the PMOS above needs only Vgs1 of headroom.
XM2ra VB1 VB2 replica_drain VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1/8 of M2, cascode of M1r
XM1r1 replica_drain VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger, 8 make 1/8 of M1
XM1r2 replica_drain VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger, 8 make 1/8 of M1
XM1r3 replica_drain VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger, 8 make 1/8 of M1
XM1r4 replica_drain VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger, 8 make 1/8 of M1
XM1r5 replica_drain VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger, 8 make 1/8 of M1
XM1r6 replica_drain VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger, 8 make 1/8 of M1
XM1r7 replica_drain VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger, 8 make 1/8 of M1
XM1r8 replica_drain VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger, 8 make 1/8 of M1

* START-UP CLAMP
* Until VB2 is up, XM2ra is off and XMpo pulls VB1 toward VDD. XMclamp then conducts from VB1
* into VB2 and helps to charge it. It stays off once VB2 sits above VB1, as it does at every code.
XMclamp VB1 VB1 VB2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; takes the full XMpo current near 0.9 V of Vgs

* CASCODE BIAS
* VB2 is one M2 Vgs above the drop of 10/3 DAC units of current in XRlevel, so D1 falls at the cold
* high-res corners, where the 1.62 V supply is tightest for XMpco, and rises at ss_hot, where
* the current is largest. A diode stack on the M1 replica would put VB2 above 1.5 V at ss.
XMlev1 level_tap dac_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 15 uA at tt
XMlevc level_gate dac_in level_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit
XMpld level_gate level_gate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; six fingers, one DAC unit
XMpco VB2 level_gate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=20 mult=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 10/3 of XMpld, 50 uA, wide for headroom at ss_hot
XM2rb VB2 VB2 level_shift VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; M2 density at 1.6 mA, near the tt code
XRlevel level_shift VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9     ; 9.9 kohm, D1 near 0.5 V at tt

* FOLLOWER SINK BIAS
XMfl follower_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 mult=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units, 8.3 uA
XMflc follower_gate IREF follower_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit
XMpfd follower_gate follower_gate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; two fingers, 8.3 uA
XMpfo VBF follower_gate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=24 mult=24 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 12 x XMpfd, 100 uA
XM4r VBF VBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1/25 of M4

* TRIM PULLS
* Open pins read code 4, the typical part's code.
XRpull0 TRIM0 VSS VSS sky130_fd_pr__res_high_po_0p35 l=500          ; about 500 kohm, weak against 1 kohm
XRpull1 TRIM1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=500          ; about 500 kohm, weak against 1 kohm
XRpull2 VDD TRIM2 VSS sky130_fd_pr__res_high_po_0p35 l=500          ; about 500 kohm, weak against 1 kohm
XRpull3 TRIM3 VSS VSS sky130_fd_pr__res_high_po_0p35 l=500          ; about 500 kohm, weak against 1 kohm

* DECOUPLING
XCvb1_1 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30                ; 1.8 pF at the largest side
XCvb1_2 VB1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30                ; 1.8 pF at the largest side
XCvb2_1 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30                ; 1.8 pF at the largest side
XCvb2_2 VB2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30                ; 1.8 pF at the largest side
XCvbf_1 VBF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30                ; 1.8 pF at the largest side
XCvbf_2 VBF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30                ; 1.8 pF at the largest side

.ends lna_bias
