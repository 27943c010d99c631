.subckt lna_core RFIN LS D1 S2 D2 D1_CC D2_RG MIX RFOUT IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

Xgain RFIN LS D1 D1_CC S2 D2 G1 G2 VB1 VB2 VDD VSS lna_gain
Xfollower D2_RG MIX RFOUT VBF VDD VSS lna_follower
Xbias IREF TRIM0 TRIM1 TRIM2 TRIM3 VB1 VB2 VBF VDD VSS lna_bias
Xesd RFIN LS IREF TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS lna_esd

* SUPPLY DECOUPLING
XCdec VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=13 m=13    ; 23.4 pF, 20 pF at cap low
XCsnub VDD snub sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=10 m=10   ; 18 pF, damps the bondwire and Cdec resonance near 0.9 GHz
XRsnub snub VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.51 m=12     ; 8.4 ohm, near sqrt(L/C) of the supply bondwires, l at the drawn minimum

.ends lna_core
