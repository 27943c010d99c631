.subckt lna_gain RFIN LS D1 D1_CC S2 D2 G1 G2 VB1 VB2 VDD VSS

* STAGE 1
XCin G1 RFIN sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2      ; 3.6 pF dc block, bottom plate on the low-impedance pad side
XCex G1 LS sky130_fd_pr__cap_mim_m3_1 w=6 l=6 mult=1 m=1          ; 72 fF, less input Q keeps K above 1 at code 15 and ff cold
XM1 D1 G1 LS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 mult=64 m=64 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 64 x 5 um for noise match at 1.5 mA
XRb1a VB1 bias_feed1 VSS sky130_fd_pr__res_high_po w=0.35 l=20.9   ; 21 kohm, half of the gate feed
XRb1b bias_feed1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=20.9   ; 21 kohm, damps G1 below 0.1 GHz with XCfeed1
XCfeed1 bias_feed1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=1 m=1 ; 1.8 pF, shorts the feed midpoint near the bias loop crossover
XR1 D1 S2 VSS sky130_fd_pr__res_high_po w=5.73 l=1.7 m=1            ; 171 ohm, stage 1 takes most of the gain

* STAGE 2
XCc G2 D1_CC sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 mult=1 m=1     ; 0.32 pF, divides with Cgs2, large enough that the hot cap-low parts reach 13 dB
XRb2 VB2 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=42              ; 43 kohm bias feed
XM2 D2 G2 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 mult=64 m=64 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 64 x 2.5 um, moderate inversion keeps VB2 low, short fingers for gate resistance
XCb S2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4         ; 7.2 pF source bypass
XR2 D2 VDD VSS sky130_fd_pr__res_high_po w=5.73 l=0.51              ; 102 ohm at the drawn minimum, so 13 dB takes more stack current

.ends lna_gain
