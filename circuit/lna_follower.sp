.subckt lna_follower D2 MIX RFOUT VBF VDD VSS

XRg D2 G3 VSS sky130_fd_pr__res_high_po w=5.73 l=0.51 m=3           ; 34 ohm stopper against follower negative resistance, l at the drawn minimum
XM3 VDD G3 MIX VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 mult=16 m=16 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; 80 um, gm3 near 25 mS at 2.5 mA
XM4 MIX VBF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 mult=25 m=25 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2.5 mA sink, 25 x the VBF replica
XCout MIX RFOUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=2 m=2    ; 3.6 pF to the 50 ohm port

.ends lna_follower
