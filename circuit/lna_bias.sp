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

* FIXED LEG
XMfix fixed_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2.115 l=1 m=6 mult=6 ad=0.6134 as=0.6134 pd=4.81 ps=4.81 ; 6.375 units, 0.5 % narrower for width effects
XMfixc dac_sum IREF fixed_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=6 mult=6 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; near the unit cascode density

* DAC BIT 0
XMb0u1 bit0_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb0c bit0_drain IREF bit0_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit
XMb0s dac_sum TRIM0 bit0_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger a unit, under 25 mV drop

* DAC BIT 1
XMb1u1 bit1_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb1u2 bit1_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb1c bit1_drain IREF bit1_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit
XMb1s dac_sum TRIM1 bit1_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2 mult=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger a unit, under 25 mV drop

* DAC BIT 2
XMb2u1 bit2_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb2u2 bit2_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb2u3 bit2_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb2u4 bit2_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb2c bit2_drain IREF bit2_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit
XMb2s dac_sum TRIM2 bit2_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4 mult=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger a unit, under 25 mV drop

* DAC BIT 3
XMb3u1 bit3_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb3u2 bit3_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb3u3 bit3_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb3u4 bit3_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb3u5 bit3_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb3u6 bit3_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb3u7 bit3_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb3u8 bit3_tap mirror_gate VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit, 4.17 uA
XMb3c bit3_drain IREF bit3_tap VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; one finger a unit
XMb3s dac_sum TRIM3 bit3_drain VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=8 mult=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger a unit, under 25 mV drop

* DAC SUM MIRROR
XMpd dac_sum dac_sum VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 240 um, Vdsat near 0.1 V at 89 uA
XMpo VB1 dac_sum VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=48 mult=48 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1:1 copy of the DAC sum

* STACK REPLICA
* M1r is wide swing: its gate is on the drain of its cascode XM2ra, so its drain sits at
* VB2 - Vgs2 like D1, and the PMOS above needs only Vgs1 of headroom.
XM2ra VB1 VB2 replica_drain VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1/32 of M2, cascode of M1r
XM1r replica_drain VB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=2 mult=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 1/32 of M1

* CASCODE BIAS
* VB2 is one M2 Vgs above a fixed 0.5 V. A diode stack on the M1 replica would put VB2 above
* 1.5 V at ss, where the 1.62 V supply leaves no room for the PMOS that feeds it.
XMpco VB2 follower_gate VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=1 m=12 mult=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 6 x XMpfd, 50 uA
XM2rb VB2 VB2 level_shift VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; M2 density at 1.6 mA, near code 5
XRlevel level_shift VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9     ; 9.9 kohm, D1 near 0.5 V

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
