.subckt lna_gain RFIN LS D1 S2 D2 VB1 VB2 VDD VSS

* STAGE 1
XCin RFIN G1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2      ; 3.6 pF dc block, 20 ohm at 2.15 GHz
XCex G1 LS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=1 m=1        ; 0.2 pF brings Cgs1 toward Q_in of 2
XM1 D1 G1 LS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 mult=64 m=64 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 64 x 5 um for noise match at 1.5 mA
XRb1 VB1 G1 VSS sky130_fd_pr__res_high_po w=0.35 l=42              ; 43 kohm, under 0.1 dB of noise
XR1 D1 S2 VSS sky130_fd_pr__res_high_po w=5.73 l=1 m=1              ; 129 ohm, stage 1 takes most of the gain

* STAGE 2
XCc D1 G2 sky130_fd_pr__cap_mim_m3_1 w=16 l=16 mult=1 m=1         ; 0.5 pF, ten times Cgs2
XRb2 VB2 G2 VSS sky130_fd_pr__res_high_po w=0.35 l=42              ; 43 kohm bias feed
XM2 D2 G2 S2 VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 mult=32 m=32 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 32 x 5 um, moderate inversion keeps VB2 low
XCb S2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=4 m=4         ; 7.2 pF source bypass
XR2 D2 VDD VSS sky130_fd_pr__res_high_po w=5.73 l=1.2               ; 141 ohm, sets the tt gain near code 4

.ends lna_gain
